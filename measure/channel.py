# ----------------------------------------------------------------------------
# measure/channel.py   trace pulse response against the FFT of S21
# ----------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import numpy as np

from spice import Corner, Deck, root, run

UNIT        = 125e-12       # one bit at 8 Gb/s
EDGE        = 10e-12        # source rise and fall, 0 to 100 %
DELAY       = 20e-12        # source start
STEP        = 1e-12         # FFT grid and transient print step
POINTS      = 8000          # FFT record of 8 ns, long enough for the skin tail to settle
TOP         = 100e9         # highest .ac frequency, see below
PEAK_LIMIT  = 0.03          # peak agreement, fraction of the peak
WORST_LIMIT = 0.02          # whole-response agreement, fraction of the peak


class MeasurementError(ValueError):
    """An input that a channel measurement can not use."""


# ============================================================================
# Input checks
# ============================================================================

def _vector(values, name, length=None, minimum=2):
    values = np.asarray(values)
    if values.ndim != 1 or values.size < minimum:
        raise MeasurementError(f"{name} must be 1-D with at least {minimum} points, got shape {values.shape}")
    if length is not None and values.size != length:
        raise MeasurementError(f"{name} has {values.size} points, expected {length}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds NaN or infinity")
    return values


def _rising(values, name):
    if np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{name} must rise strictly")
    return values


# ============================================================================
# Source and predicted response
# ============================================================================

def pulse(time, start=DELAY, width=UNIT, edge=EDGE, amplitude=1.0):
    """ngspice PULSE of one bit, width measured at half amplitude, linear edges."""
    time = _vector(np.asarray(time, dtype=float), "time", minimum=1)
    knots = [start, start + edge, start + width, start + width + edge]
    return amplitude * np.interp(time, knots, [0.0, 1.0, 1.0, 0.0], left=0.0, right=0.0)


def response_from_transfer(frequency, transfer, source, step):
    """Output of a linear network for a sampled source, by inverse FFT of transfer x source spectrum.

    transfer is V(out)/V(source) at each frequency. It is interpolated in real and
    imaginary parts onto the FFT bins, taken as zero above its last frequency, and
    its lowest point stands for DC, where a real network's transfer is real.
    """
    frequency = _rising(_vector(np.asarray(frequency, dtype=float), "frequency"), "frequency")
    transfer = _vector(np.asarray(transfer, dtype=complex), "transfer", length=frequency.size)
    source = _vector(np.asarray(source, dtype=float), "source", minimum=16)
    if not (np.isfinite(step) and step > 0):
        raise MeasurementError(f"step must be positive, got {step}")
    if frequency[0] <= 0:
        raise MeasurementError("frequency must be positive")

    bins = np.fft.rfftfreq(source.size, step)
    if frequency[0] > bins[1] * (1 + 1e-9):
        raise MeasurementError(f"transfer starts at {frequency[0]:.4g} Hz, above the first bin {bins[1]:.4g} Hz")

    inside = bins <= frequency[-1] * (1 + 1e-9)
    sampled = np.zeros(bins.size, dtype=complex)
    sampled[inside] = (np.interp(bins[inside], frequency, transfer.real)
                       + 1j * np.interp(bins[inside], frequency, transfer.imag))
    sampled[0] = transfer[0].real
    return np.fft.irfft(np.fft.rfft(source) * sampled, source.size)


# ============================================================================
# Agreement
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Agreement:
    peak:        float      # predicted value of largest magnitude, V
    peak_error:  float      # simulated peak over predicted peak, less one
    worst_error: float      # largest |simulated - predicted|, fraction of the peak
    worst_time:  float      # where the largest difference lies, s

    def holds(self, peak_limit=PEAK_LIMIT, worst_limit=WORST_LIMIT):
        return abs(self.peak_error) <= peak_limit and self.worst_error <= worst_limit


def compare(time, predicted, simulated_time, simulated):
    """Simulated waveform, resampled onto the predicted one's uniform grid, against it."""
    time = _rising(_vector(np.asarray(time, dtype=float), "time"), "time")
    predicted = _vector(np.asarray(predicted, dtype=float), "predicted", length=time.size)
    simulated_time = _rising(_vector(np.asarray(simulated_time, dtype=float), "simulated_time"),
                             "simulated_time")
    simulated = _vector(np.asarray(simulated, dtype=float), "simulated", length=simulated_time.size)
    tolerance = 1e-6 * (time[-1] - time[0])
    if simulated_time[0] > time[0] + tolerance or simulated_time[-1] < time[-1] - tolerance:
        raise MeasurementError(f"simulated waveform spans {simulated_time[0]:.4g} to {simulated_time[-1]:.4g} s, "
                               f"short of {time[0]:.4g} to {time[-1]:.4g} s")

    resampled = np.interp(time, simulated_time, simulated)
    peak = predicted[np.argmax(np.abs(predicted))]
    if peak == 0:
        raise MeasurementError("predicted response is zero")
    simulated_peak = resampled[np.argmax(np.abs(resampled))]
    difference = np.abs(resampled - predicted)
    worst = int(np.argmax(difference))
    return Agreement(peak=float(peak),
                     peak_error=float((simulated_peak - peak) / peak),
                     worst_error=float(difference[worst] / abs(peak)),
                     worst_time=float(time[worst]))


# ============================================================================
# Trace check
# ============================================================================
# Both decks drive line 2 of trace3 from 1 V behind 50 ohm, with every other
# end held at 50 ohm, so the .ac far-end voltage is V(f2)/V(source) directly.
# The .ac runs to 100 GHz, past the ladder's cutoff. Cutting S21 at 40 GHz
# would add about 1 % of ringing at the arrival of the pulse.

ENDS = """
Rsource source n2 50
Rn1     n1 0 50
Rn3     n3 0 50
Rf1     f1 0 50
Rf2     f2 0 50
Rf3     f3 0 50
Xtrace  n1 n2 n3 f1 f2 f3 0 trace3
"""


def trace_decks():
    bins = int(round(TOP * STEP * POINTS))
    stop = (POINTS - 1) * STEP
    tran = Deck(name="channel_pulse",
                body=(f"Vsource source 0 pulse(0 1 {DELAY:g} {EDGE:g} {EDGE:g} {UNIT - EDGE:g} 1)\n"
                      + ENDS + f".tran {STEP:g} {stop:g} 0 {STEP / 4:g}\n"),
                vectors=("v(f2)",), stop=stop)
    ac = Deck(name="channel_s21",
              body=("Vsource source 0 dc 0 ac 1\n" + ENDS
                    + f".ac lin {bins} {1 / (STEP * POINTS):g} {TOP:g}\n"),
              vectors=("real(v(f2))", "imag(v(f2))"))
    return tran, ac


def trace_corner(folder, netlist=None):
    """A corner for runs of trace3 alone, whose header holds no transistor models."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text("* no transistor models: the trace is R, L, K and C only\n.temp 25\n")
    netlist = Path(netlist).resolve() if netlist else root / "channel" / "trace3.sp"
    if not netlist.is_file():
        raise MeasurementError(f"{netlist} does not exist")
    return Corner(name="tt", process="tt", vdd=0.7, temp=25.0, rscale=1.0, cscale=1.0, wire=1.0,
                  header=header, netlist=netlist)


def trace_agreement(folder, netlist=None):
    """Pulse response of trace3 from .tran against the inverse FFT of its .ac transfer."""
    folder = Path(folder).resolve()
    corner = trace_corner(folder, netlist)
    tran_deck, ac_deck = trace_decks()
    transient = run(tran_deck, corner, folder)
    response = run(ac_deck, corner, folder)
    if response.scale.size == 0 or response.scale[-1] < TOP * (1 - 1e-6):
        raise MeasurementError(f".ac ended below {TOP:g} Hz")

    time = np.arange(POINTS) * STEP
    transfer = response.vectors["real(v(f2))"] + 1j * response.vectors["imag(v(f2))"]
    predicted = response_from_transfer(response.scale, transfer, pulse(time), STEP)
    return compare(time, predicted, transient.scale, transient.vectors["v(f2)"])
