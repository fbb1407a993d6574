# ----------------------------------------------------------------------------
# measure/odd_phase.py   data clock edges, jitter, kickback and slicer decisions
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np

from measure import eye as eye_measure


def _times(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be 1-D, finite and hold at least 2 values, got shape {values.shape}")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} must rise strictly")
    return values


def _positive(name, value):
    value = float(value)
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be finite and positive, got {value}")
    return value


# ============================================================================
# Edges
# ============================================================================

def edges(time, volts, level, start, stop, rising=True):
    """Crossings of level in one direction between start and stop."""
    times, slopes = eye_measure.crossings(time, volts, level)
    keep = (slopes > 0 if rising else slopes < 0) & (times > start) & (times < stop)
    return times[keep]


@dataclasses.dataclass(frozen=True)
class Spread:
    mean:      float
    rms:       float        # about the mean
    peak:      float        # most less least

    @classmethod
    def of(cls, values):
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError("a spread needs a flat, finite, non-empty array")
        return cls(mean=float(values.mean()), rms=float(values.std()), peak=float(np.ptp(values)))


@dataclasses.dataclass(frozen=True)
class Jitter:
    period:    Spread       # s, edge to next edge
    error:     Spread       # s, each edge less an ideal clock of the given period, mean removed


def jitter(times, period):
    """Period and time-interval error of an edge train against a clock of the given period.

    An edge train that skips or doubles an edge fails, since its period would
    then be read across two cycles or half of one.
    """
    times, period = _times("edge times", times), _positive("period", period)
    periods = np.diff(times)
    if np.any(np.abs(periods / period - 1) > 0.4):
        raise ValueError(f"edge spacings of {periods.min():.4g} to {periods.max():.4g} s for a {period:.4g} s period")
    ideal = times[0] + period * np.arange(times.size)
    error = times - ideal
    return Jitter(period=Spread.of(periods), error=Spread.of(error - error.mean()))


def following(first, second, limit):
    """For each edge of first, the time to the next edge of second within limit.

    Edges of first with no edge of second within limit are dropped, and at
    least one must remain.
    """
    first, second, limit = _times("first", first), _times("second", second), _positive("limit", limit)
    index = np.searchsorted(second, first, side="left")
    found = index < second.size
    delays = np.full(first.size, np.inf)
    delays[found] = second[index[found]] - first[found]
    keep = delays <= limit
    if not np.any(keep):
        raise ValueError(f"no edge of second follows an edge of first within {limit:.4g} s")
    return first[keep], delays[keep]


def nearest(first, second, limit):
    """For each edge of first, the signed time to the nearest edge of second, which must lie within limit."""
    first, second, limit = _times("first", first), _times("second", second), _positive("limit", limit)
    index = np.clip(np.searchsorted(second, first), 1, second.size - 1)
    before, after = second[index - 1] - first, second[index] - first
    delays = np.where(np.abs(before) <= np.abs(after), before, after)
    if np.any(np.abs(delays) > limit):
        raise ValueError(f"an edge of first has no edge of second within {limit:.4g} s")
    return delays


# ============================================================================
# Eye against the sampling phase
# ============================================================================

def height_sweep(time, volts, sample_times, bits, offsets):
    """Eye height at the sample instants moved by each offset."""
    sample_times = np.asarray(sample_times, dtype=float)
    return np.array([eye_measure.eye_height(time, volts, sample_times + offset, bits) for offset in offsets])


def best_offset(offsets, heights):
    """Offset of the largest height, and that height.

    Of equal heights the first offset is taken, so the answer does not depend
    on the heights' order otherwise.
    """
    offsets, heights = np.asarray(offsets, dtype=float), np.asarray(heights, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or offsets.shape != heights.shape or not np.all(np.isfinite(heights)):
        raise ValueError("offsets and heights must be flat, finite and of equal, non-zero length")
    index = int(np.argmax(heights))
    return float(offsets[index]), float(heights[index])


# ============================================================================
# Kickback and decisions
# ============================================================================

def excursion(time, volts, edge_times, before, after):
    """Largest move of volts from its value before each edge, within after of the edge."""
    time, volts = eye_measure._waveform(time, volts)
    edge_times = _times("edge times", edge_times)
    before, after = _positive("before", before), _positive("after", after)
    if edge_times[0] - before < time[0] or edge_times[-1] + after > time[-1]:
        raise ValueError("an edge's window leaves the waveform")
    moves = np.empty(edge_times.size)
    for index, edge in enumerate(edge_times):
        rest = np.interp(edge - before, time, volts)
        window = (time >= edge) & (time <= edge + after)
        values = np.concatenate([[np.interp(edge, time, volts), np.interp(edge + after, time, volts)], volts[window]])
        deviation = values - rest
        moves[index] = deviation[np.argmax(np.abs(deviation))]
    return moves


def resolution(time, difference, edge_times, level, limit):
    """Time from each clock edge until |difference| first reaches level, inf when it does not within limit."""
    time, difference = eye_measure._waveform(time, difference)
    edge_times = _times("edge times", edge_times)
    level, limit = _positive("level", level), _positive("limit", limit)
    if edge_times[-1] + limit > time[-1]:
        raise ValueError("the last edge's window leaves the waveform")
    magnitude = np.abs(difference)
    delays = np.full(edge_times.size, np.inf)
    for index, edge in enumerate(edge_times):
        window = np.flatnonzero((time > edge) & (time <= edge + limit))
        above = window[magnitude[window] >= level]
        if above.size == 0:
            continue
        last = above[0]
        previous = max(last - 1, 0)
        m0, m1 = magnitude[previous], magnitude[last]
        crossed = time[last] if m1 == m0 else time[previous] + (level - m0) / (m1 - m0) * (time[last] - time[previous])
        delays[index] = max(crossed, edge) - edge
    return delays


def changes(time, difference, edge_times, limit):
    """Time from each clock edge to the next sign change of difference, inf when none comes within limit."""
    edge_times = _times("edge times", edge_times)
    limit = _positive("limit", limit)
    crossed, _ = eye_measure.crossings(time, difference, 0.0)
    delays = np.full(edge_times.size, np.inf)
    if crossed.size:
        index = np.searchsorted(crossed, edge_times, side="left")
        found = index < crossed.size
        delays[found] = crossed[index[found]] - edge_times[found]
    delays[delays > limit] = np.inf
    return delays
