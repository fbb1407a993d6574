# ----------------------------------------------------------------------------
# measure/energy.py   supply energy and energy per bit
# ----------------------------------------------------------------------------

import numpy as np


def energy(time, supply_volts, supply_current, t_start, t_stop):
    """Energy drawn from a supply between t_start and t_stop, in joules.

    E = integral of v(t) i(t) dt by the trapezoidal rule, with v and i
    interpolated at both ends. The current is positive from the source into the
    circuit. ngspice reports a voltage source's current flowing into its
    positive terminal, so pass -i(Vsupply) for a source that feeds the circuit.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(supply_current, dtype=float)
    volts = np.broadcast_to(np.asarray(supply_volts, dtype=float), time.shape) if np.ndim(supply_volts) == 0 \
        else np.asarray(supply_volts, dtype=float)
    if time.ndim != 1 or time.size < 2 or current.shape != time.shape or volts.shape != time.shape:
        raise ValueError(f"time, volts and current must be 1-D of equal length, "
                         f"got {time.shape}, {np.shape(supply_volts)} and {current.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current)) and np.all(np.isfinite(volts))):
        raise ValueError("time, volts or current holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    if not t_start < t_stop:
        raise ValueError(f"t_stop {t_stop:.6g} s is not after t_start {t_start:.6g} s")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"{t_start:.6g} to {t_stop:.6g} s leaves the run {time[0]:.6g} to {time[-1]:.6g} s")

    # Window with interpolated ends
    inside = (time > t_start) & (time < t_stop)
    window = np.concatenate(([t_start], time[inside], [t_stop]))
    power = np.interp(window, time, volts * current)
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(window)))


def pj_per_bit(energy_bit, energy_clock, bits, clock_share=1 / 16):
    """(E_bit + clock_share E_clock) / bits, in pJ/bit.

    A negative energy means a supply that returned energy, which here is a
    swapped current sign, so it is refused rather than netted off.
    """
    if not (np.isfinite(energy_bit) and np.isfinite(energy_clock)):
        raise ValueError("energies must be finite")
    if energy_bit < 0 or energy_clock < 0:
        raise ValueError(f"negative energy ({energy_bit:.4g} J, {energy_clock:.4g} J): check the current sign")
    if int(bits) != bits or bits <= 0:
        raise ValueError(f"bits must be a positive whole number, got {bits}")
    if not 0 <= clock_share <= 1:
        raise ValueError(f"clock_share {clock_share} is outside 0 to 1")
    return (energy_bit + clock_share * energy_clock) / bits * 1e12
