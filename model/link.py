# ----------------------------------------------------------------------------
# model/link.py   eye of a bit pattern from measured step responses
# ----------------------------------------------------------------------------

import dataclasses
import functools

import numpy as np
from scipy import signal

from measure import eye as eye_measure

UNIT_INTERVAL    = 125e-12      # s, 8 Gb/s
CODES            = 64           # interpolator codes a 250 ps clock period
SETTLE_TOLERANCE = 0.02         # of the swing, step ends against the other step's start
GRID_STEP        = 0.25e-12     # s, waveform grid for crossings
CHUNK            = 1 << 21      # interpolated points held at once


def _array(name, values, size=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or (size is not None and values.size != size):
        raise ValueError(f"{name} must be 1-D with {size or 'at least 2'} values, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinity")
    return values


# ============================================================================
# Step responses
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Link:
    """Step responses at the slicer input on one time grid, launched at t = 0.

    rise and fall are the victim's, each starting at its settled low or high
    level. Each neighbour gives its far-end rising and falling responses into
    the victim as a deviation from the victim's quiet level.
    """
    time:           np.ndarray
    rise:           np.ndarray
    fall:           np.ndarray
    neighbour_rise: tuple = ()
    neighbour_fall: tuple = ()
    unit_interval:  float = UNIT_INTERVAL
    duty_error:     float = 0.0         # s, even bits longer than odd bits at launch

    def __post_init__(self):
        time = _array("time", self.time)
        if time[0] != 0 or np.any(np.diff(time) <= 0):
            raise ValueError("time must start at 0 and rise strictly")
        size = time.size
        rise, fall = _array("rise", self.rise, size), _array("fall", self.fall, size)
        if len(self.neighbour_rise) != len(self.neighbour_fall):
            raise ValueError("every neighbour needs a rising and a falling response")
        neighbour_rise = tuple(_array(f"neighbour_rise[{i}]", r, size) for i, r in enumerate(self.neighbour_rise))
        neighbour_fall = tuple(_array(f"neighbour_fall[{i}]", f, size) for i, f in enumerate(self.neighbour_fall))
        if not self.unit_interval > 0 or abs(self.duty_error) >= self.unit_interval:
            raise ValueError("unit_interval must be positive and the duty error smaller")

        # Superposition holds only if each step settles where the other starts
        swing = fall[0] - rise[0]
        if not swing > 0:
            raise ValueError(f"falling step starts at {fall[0]:.4g} V, not above the rising step's {rise[0]:.4g} V")
        if time[-1] < 2 * self.unit_interval:
            raise ValueError("step responses must run for at least two UI")
        limit = SETTLE_TOLERANCE * swing
        for name, error in (("rise end against fall start", rise[-1] - fall[0]),
                            ("fall end against rise start", fall[-1] - rise[0])):
            if abs(error) > limit:
                raise ValueError(f"{name} differ by {error * 1e3:.2f} mV: steps not settled")
        for i, (r, f) in enumerate(zip(neighbour_rise, neighbour_fall)):
            for name, value in (("rise start", r[0]), ("fall start", f[0]), ("rise end", r[-1]), ("fall end", f[-1])):
                if abs(value) > limit:
                    raise ValueError(f"neighbour {i} {name} is {value * 1e3:.2f} mV, not the quiet level")

        # Close each step's end on the level the other starts from. A residual
        # within the tolerance above still adds up over a pattern's transitions
        # (2.5 mV a rise and fall pair at tt, from a tail that the 2.5 ns window
        # cuts off), so it is taken out by a ramp over the window.
        ramp = time / time[-1]
        rise, fall = rise + (fall[0] - rise[-1]) * ramp, fall + (rise[0] - fall[-1]) * ramp
        neighbour_rise = tuple(r - (r[-1] - r[0]) * ramp for r in neighbour_rise)
        neighbour_fall = tuple(f - (f[-1] - f[0]) * ramp for f in neighbour_fall)
        for name, value in (("time", time), ("rise", rise), ("fall", fall),
                            ("neighbour_rise", neighbour_rise), ("neighbour_fall", neighbour_fall)):
            object.__setattr__(self, name, value)

    # ------------------------------------------------------------------------
    # Levels and timing
    # ------------------------------------------------------------------------

    @property
    def low(self):
        return float(self.rise[0])

    @property
    def high(self):
        return float(self.fall[0])

    @functools.cached_property
    def delay(self):
        """Mean time of the rising and falling steps' crossings of mid-swing."""
        middle = 0.5 * (self.low + self.high)
        rise_at, _ = eye_measure.crossings(self.time, self.rise, middle)
        fall_at, _ = eye_measure.crossings(self.time, self.fall, middle)
        if rise_at.size == 0 or fall_at.size == 0:
            raise ValueError("a step response never crosses mid-swing")
        return float(0.5 * (rise_at[0] + fall_at[0]))

    def launch(self, index):
        """Launch time of bit index: k UI, odd bits later by half the duty error."""
        index = np.asarray(index)
        return index * self.unit_interval + 0.5 * self.duty_error * (index % 2)

    def step(self, response, elapsed):
        """A step response less its start, 0 before launch and settled after the grid."""
        return np.interp(elapsed, self.time, response - response[0], left=0.0, right=response[-1] - response[0])

    # ------------------------------------------------------------------------
    # Superposition
    # ------------------------------------------------------------------------

    def line(self, rise, fall, bits, time, delay=0.0):
        """v(t) = v(b0) + sum over transitions k of the step for b_k, shifted to launch(k) + delay."""
        bits = check_bits("bits", bits)
        time = np.asarray(time, dtype=float)
        volts = np.full(time.shape, rise[0] if bits[0] == 0 else fall[0], dtype=float)
        transitions = np.flatnonzero(bits[1:] != bits[:-1]) + 1
        launches = self.launch(transitions) + delay
        responses = [rise if bits[k] == 1 else fall for k in transitions]

        # Long sorted grid: interpolate each step only while it moves
        if time.ndim == 1 and time.size > 4096 and np.all(np.diff(time) > 0):
            settled = np.zeros(time.size + 1)
            for launch, response in zip(launches, responses):
                start = np.searchsorted(time, launch, side="left")
                stop = np.searchsorted(time, launch + self.time[-1], side="right")
                volts[start:stop] += self.step(response, time[start:stop] - launch)
                settled[stop] += response[-1] - response[0]
            return volts + np.cumsum(settled)[:-1]

        for response, level in ((rise, 1), (fall, 0)):
            chosen = launches[bits[transitions] == level]
            block = max(1, CHUNK // max(1, time.size))
            for first in range(0, chosen.size, block):
                elapsed = time.reshape(1, -1) - chosen[first:first + block].reshape(-1, 1)
                volts += self.step(response, elapsed.ravel()).reshape(elapsed.shape).sum(axis=0).reshape(time.shape)
        return volts

    def waveform(self, bits, neighbour_bits=None, time=None, neighbour_delay=0.0):
        """Victim waveform with the neighbours' far-end terms, on time (defaults to a fine grid)."""
        time = self.grid(len(bits)) if time is None else np.asarray(time, dtype=float)
        volts = self.line(self.rise, self.fall, bits, time)
        neighbour_bits = () if neighbour_bits is None else neighbour_bits
        if len(neighbour_bits) not in (0, len(self.neighbour_rise)):
            raise ValueError(f"{len(neighbour_bits)} neighbour patterns for {len(self.neighbour_rise)} neighbours")
        # A neighbour adds its transitions only. Its falling response may
        # start a tail's few mV off its rising one, and a line started at its
        # first bit's level would hold that offset over the whole pattern.
        for pattern, rise, fall in zip(neighbour_bits, self.neighbour_rise, self.neighbour_fall):
            first = rise[0] if check_bits("neighbour bits", pattern)[0] == 0 else fall[0]
            volts = volts + self.line(rise, fall, pattern, time, neighbour_delay) - first + rise[0]
        return volts

    def grid(self, count):
        """Fine time grid from 0 to one UI past the last bit's arrival."""
        stop = float(self.launch(count)) + self.delay + self.unit_interval
        return np.arange(0.0, stop + GRID_STEP, GRID_STEP)


def check_bits(name, bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} must be a non-empty 1-D array of 0 and 1")
    return bits.astype(np.int8)


# ============================================================================
# Sampling
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Sampler:
    """Sample timing and thresholds of the even, odd and scan slicers of one bit.

    Times are on the data's axis, where bit 0 is launched at 0. A code's first
    sample is t(code) + sampling_instant + path_offset, and every slicer then
    samples once every two UI. The odd slicer fires on the interpolator's
    falling edge, half a period plus that code's duty error after the rising
    one, so the duty error may be given for each code. The scan slicer carries
    the scan DAC on its offset nodes and has its own sampling instant.
    """
    data_delay:            np.ndarray        # s, data interpolator t(code), 64 codes
    sampling_instant:      float             # s, data slicer decision after ck's crossing
    path_offset:           float             # s, clock source edge against the data launch
    vref:                  float             # V
    duty_error:            object = 0.0      # s, odd slicer fires UI + duty_error after the even one, one or 64 values
    scan_delay:            np.ndarray = None  # s, scan interpolator t(code), data's when absent
    scan_sampling_instant: float = None      # s, scan slicer decision after sck's crossing, data's when absent
    even_offset:           float = 0.0       # V, residual input-referred offsets after trim
    odd_offset:            float = 0.0
    scan_offset:           float = 0.0
    unit_interval:         float = UNIT_INTERVAL

    def __post_init__(self):
        object.__setattr__(self, "data_delay", _array("data_delay", self.data_delay, CODES))
        scan = self.data_delay if self.scan_delay is None else _array("scan_delay", self.scan_delay, CODES)
        object.__setattr__(self, "scan_delay", scan)
        if self.scan_sampling_instant is None:
            object.__setattr__(self, "scan_sampling_instant", self.sampling_instant)
        duty = np.full(CODES, float(self.duty_error)) if np.ndim(self.duty_error) == 0 \
            else _array("duty_error", self.duty_error, CODES)
        if not np.all(np.isfinite(duty)):
            raise ValueError("duty_error must be finite")
        object.__setattr__(self, "duty_error", duty)
        for name in ("sampling_instant", "scan_sampling_instant", "path_offset", "vref",
                     "even_offset", "odd_offset", "scan_offset", "unit_interval"):
            if not np.isfinite(getattr(self, name)):
                raise ValueError(f"{name} must be finite")

    def first_sample(self, code, slicer="even"):
        """Time of a slicer's sample in the first clock period for a code."""
        code = int(code) % CODES
        base = self.sampling_instant + self.path_offset
        if slicer == "even":
            return float(self.data_delay[code] + base)
        if slicer == "odd":
            return float(self.data_delay[code] + base + self.unit_interval + self.duty_error[code])
        if slicer == "scan":
            return float(self.scan_delay[code] + self.scan_sampling_instant + self.path_offset)
        raise ValueError(f"no slicer {slicer!r}, only even, odd and scan")

    def threshold(self, slicer, scan_threshold=0.0):
        """vref + residual offset, and for the scan slicer + its DAC threshold."""
        offsets = {"even": self.even_offset, "odd": self.odd_offset, "scan": self.scan_offset + scan_threshold}
        return self.vref + offsets[slicer]


def sample_plan(link, sampler, code, count, slicer="even"):
    """Bits decided by a slicer in a pattern of count bits, and their sample times.

    A sample decides the bit whose middle (launch + delay + UI/2) lies nearest.
    Bits 0 and count - 1 are left out, so that one UI either side of every
    sample stays on the waveform.
    """
    period = 2 * link.unit_interval
    start = sampler.first_sample(code, slicer)
    middle = link.delay + 0.5 * link.unit_interval
    first = np.floor((middle - start) / period) - 1
    times = start + period * np.arange(first, first + count // 2 + 3)
    index = np.rint((times - middle) / link.unit_interval).astype(int)
    keep = (index >= 1) & (index <= count - 2)
    return index[keep], times[keep]


def sample_offset(link, sampler, code, slicer="even"):
    """Time from the launch of the bit a slicer decides to its sample."""
    index, times = sample_plan(link, sampler, code, 8, slicer)
    return float(times[0] - link.launch(index[0]))


def decisions(link, sampler, bits, code, neighbour_bits=None, slicer="even", scan_threshold=0.0):
    """A slicer's decisions v(t_s) - (vref + offset + scan threshold) > 0, with the bits they decide."""
    bits = check_bits("bits", bits)
    index, times = sample_plan(link, sampler, code, bits.size, slicer)
    volts = link.waveform(bits, neighbour_bits, times)
    return index, (volts - sampler.threshold(slicer, scan_threshold) > 0).astype(np.int8)


# ============================================================================
# Eye
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Eye:
    height:      float      # V, worst of even and odd, at the data phase
    width:       float      # s, worst of even and odd, at vref
    height_even: float
    height_odd:  float
    width_even:  float
    width_odd:   float
    centre_even: float      # s, middle of the opening after the even samples
    centre_odd:  float


def eye(link, sampler, bits, code, neighbour_bits=None):
    """Eye height at the data phase and width at vref, even and odd slicers together and apart."""
    bits = check_bits("bits", bits)
    time = link.grid(bits.size)
    volts = link.waveform(bits, neighbour_bits, time)
    ui = link.unit_interval

    plans = {slicer: sample_plan(link, sampler, code, bits.size, slicer) for slicer in ("even", "odd")}
    figures = {}
    for slicer, (index, times) in list(plans.items()) + [("both", _join(plans))]:
        figures[slicer] = (eye_measure.eye_height(time, volts, times, bits[index]),
                           eye_measure.eye_width(time, volts, times, bits[index], sampler.vref, ui),
                           eye_measure.eye_centre(time, volts, times, bits[index], sampler.vref, ui))
    return Eye(height=figures["both"][0], width=figures["both"][1],
               height_even=figures["even"][0], height_odd=figures["odd"][0],
               width_even=figures["even"][1], width_odd=figures["odd"][1],
               centre_even=figures["even"][2], centre_odd=figures["odd"][2])


def eye_centres(link, samplers, codes, bits, neighbour_bits=None):
    """Middle of the even and odd eyes at vref after their samples, one row a sampler and code.

    The waveform does not depend on the sampling, so it is summed once for
    all of them, and each row equals the centres that eye() gives.
    """
    bits = check_bits("bits", bits)
    samplers, codes = list(samplers), list(codes)
    if len(samplers) != len(codes):
        raise ValueError(f"{len(samplers)} samplers for {len(codes)} codes")
    time = link.grid(bits.size)
    volts = link.waveform(bits, neighbour_bits, time)
    centres = np.zeros((len(codes), 2))
    for row, (sampler, code) in enumerate(zip(samplers, codes)):
        for column, slicer in enumerate(("even", "odd")):
            index, times = sample_plan(link, sampler, code, bits.size, slicer)
            centres[row, column] = eye_measure.eye_centre(time, volts, times, bits[index], sampler.vref,
                                                          link.unit_interval)
    return centres


def _join(plans):
    index = np.concatenate([plan[0] for plan in plans.values()])
    times = np.concatenate([plan[1] for plan in plans.values()])
    return index, times


def eye_at_bits(link, sampler, bits, code, chosen, neighbour_bits=None):
    """Eye of the even and odd slicers on exactly the given bits, the worse of the two reported.

    chosen maps each slicer to the bit indices of the pattern that it must
    decide, with the pattern before them as their history. A chosen bit that
    the slicer does not decide at this code fails.
    """
    bits = check_bits("bits", bits)
    time = link.grid(bits.size)
    volts = link.waveform(bits, neighbour_bits, time)
    ui = link.unit_interval

    figures = {}
    for slicer in ("even", "odd"):
        wanted = np.unique(np.asarray(chosen[slicer], dtype=int))
        index, times = sample_plan(link, sampler, code, bits.size, slicer)
        keep = np.isin(index, wanted)
        if wanted.size == 0 or np.count_nonzero(keep) != wanted.size:
            missing = np.setdiff1d(wanted, index)
            raise ValueError(f"the {slicer} slicer does not decide bits {missing[:8].tolist()} at code {code}")
        index, times = index[keep], times[keep]
        figures[slicer] = (eye_measure.eye_height(time, volts, times, bits[index]),
                           eye_measure.eye_width(time, volts, times, bits[index], sampler.vref, ui),
                           eye_measure.eye_centre(time, volts, times, bits[index], sampler.vref, ui))
    even, odd = figures["even"], figures["odd"]
    return Eye(height=min(even[0], odd[0]), width=min(even[1], odd[1]),
               height_even=even[0], height_odd=odd[0], width_even=even[1], width_odd=odd[1],
               centre_even=even[2], centre_odd=odd[2])


# ============================================================================
# Clock lane crosstalk
# ============================================================================

# The clock lane is a 1010 pattern on a trace like a data bit's, between two
# neighbours of its own, so its crossings move as a data edge does. The
# neighbours' alignment against the clock is swept over one UI in these steps.
CLOCK_ALIGNMENTS = 16
CLOCK_START      = 4            # UI of start-up left out of the comparison
RECEIVER_POLES   = (5.3e9, 4.0e9)   # Hz, the clock receiver's two-pole low-pass (quad)


def low_pass(time, volts, poles):
    """First-order sections at the given poles, on a uniform grid, starting settled."""
    step = time[1] - time[0]
    for pole in poles:
        keep = np.exp(-2 * np.pi * pole * step)
        volts, _ = signal.lfilter([1 - keep], [1, -keep], volts, zi=[keep * volts[0]])
    return volts


def clock_crosstalk(link, neighbour_bits, count=128, alignments=CLOCK_ALIGNMENTS, poles=RECEIVER_POLES):
    """Largest move of a 1010 clock's crossings by the neighbours, worst alignment, after the receiver's low-pass.

    Taken on the link's own step responses, and read at the quiet clock's mean
    level, where the AC-coupled receiver slices it. Each quiet crossing is
    paired with the nearest crossing in the same direction.
    """
    neighbour_bits = tuple(check_bits(f"neighbour {i}", bits) for i, bits in enumerate(neighbour_bits))
    if not neighbour_bits or any(bits.size < count for bits in neighbour_bits):
        raise ValueError(f"each neighbour needs at least {count} bits")
    neighbour_bits = tuple(bits[:count] for bits in neighbour_bits)
    clock = np.arange(count, dtype=np.int8) % 2
    time = link.grid(count)
    steady = time > link.delay + CLOCK_START * link.unit_interval
    quiet_volts = low_pass(time, link.waveform(clock, None, time), poles)
    level = float(np.mean(quiet_volts[steady]))
    quiet, quiet_slope = eye_measure.crossings(time, quiet_volts, level)
    keep = (quiet > time[steady][0]) & (quiet < time[-1] - link.unit_interval)
    quiet, quiet_slope = quiet[keep], quiet_slope[keep]
    if quiet.size < count // 2:
        raise ValueError(f"the quiet clock crosses its mean {quiet.size} times in {count} UI")
    worst = 0.0
    for shift in np.arange(alignments) * link.unit_interval / alignments:
        volts = low_pass(time, link.waveform(clock, neighbour_bits, time, shift), poles)
        loud, loud_slope = eye_measure.crossings(time, volts, level)
        for rising in (True, False):
            mine, theirs = quiet[(quiet_slope > 0) == rising], loud[(loud_slope > 0) == rising]
            if theirs.size == 0:
                raise ValueError("the neighbours removed every clock crossing in one direction")
            nearest = np.abs(theirs[None, :] - mine[:, None]).min(axis=1)
            worst = max(worst, float(nearest.max()))
    return worst
