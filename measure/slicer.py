# ----------------------------------------------------------------------------
# slicer.py   decision, flip-point and code-search measurements of slicers
# ----------------------------------------------------------------------------

import math

import numpy as np


class MeasureError(ValueError):
    """A slicer measurement whose input is missing, garbled or out of range."""


# ============================================================================
# Decisions
# ============================================================================

def decisions(levels, vdd):
    """Output levels read after each decision, as 0 or 1.

    A level in the middle third of the supply is an undecided latch, which a
    search must not take for either answer, so it fails.
    """
    values = np.asarray([math.nan if level is None else level for level in levels], dtype=float)
    if values.size == 0:
        raise MeasureError("no decision was read")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a decision level is missing")
    if vdd <= 0:
        raise MeasureError(f"supply of {vdd} V")
    undecided = np.abs(values - vdd / 2) < vdd / 6
    if np.any(undecided):
        raise MeasureError(f"undecided output at {values[undecided][0]:.3f} V of {vdd} V")
    return (values > vdd / 2).astype(int)


def fraction_high(levels, vdd):
    """Share of decisions that were high."""
    return float(np.mean(decisions(levels, vdd)))


# ============================================================================
# Flip point
# ============================================================================

def flip_bracket(points, fractions):
    """Neighbouring points between which the share of high decisions crosses 0.5.

    The points must rise, and the shares must move one way only (either way),
    so that exactly one crossing exists.
    """
    x = np.asarray(points, dtype=float)
    y = np.asarray(fractions, dtype=float)
    if x.size < 2 or x.size != y.size:
        raise MeasureError(f"{x.size} points against {y.size} shares")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a point or share is missing")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("points do not rise")
    if np.any((y < 0) | (y > 1)):
        raise MeasureError("share outside 0 to 1")
    steps = np.diff(y)
    if np.any(steps > 0) and np.any(steps < 0):
        raise MeasureError("decisions are not monotonic in the swept value")
    above = y > 0.5
    at = y == 0.5
    if np.any(at):
        i = int(np.flatnonzero(at)[0])
        return (max(i - 1, 0), min(i + 1, x.size - 1)) if 0 < i < x.size - 1 else (i, i)
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size == 0:
        side = "high" if above[0] else "low"
        raise MeasureError(f"no flip inside {x[0]:g} to {x[-1]:g}, every decision {side}")
    i = int(changes[0])
    return i, i + 1


def flip_point(points, fractions):
    """The swept value at which half the decisions are high, interpolated linearly."""
    x = np.asarray(points, dtype=float)
    y = np.asarray(fractions, dtype=float)
    low, high = flip_bracket(x, y)
    if low == high:
        return float(x[low])
    return float(x[low] + (0.5 - y[low]) * (x[high] - x[low]) / (y[high] - y[low]))


# ============================================================================
# Sequences in one transient
# ============================================================================

def values_at(time, values, instants):
    """A waveform read at given instants, interpolated linearly between its points."""
    x = np.asarray(time, dtype=float)
    y = np.asarray(values, dtype=float)
    at = np.asarray(instants, dtype=float)
    if x.ndim != 1 or x.size < 2 or x.size != y.size:
        raise MeasureError(f"{x.size} time points against {y.size} values")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.all(np.isfinite(at))):
        raise MeasureError("a time point, value or instant is missing")
    if np.any(np.diff(x) < 0):
        raise MeasureError("time points do not rise")
    if at.size == 0:
        raise MeasureError("no instant to read")
    if np.any(at < x[0]) or np.any(at > x[-1]):
        raise MeasureError(f"an instant lies outside the run's {x[0]:.4g} to {x[-1]:.4g} s")
    return np.interp(at, x, y)


def crossing_near(time, values, level, rising, start, end):
    """The one crossing of level in the given direction between start and end.

    Linear interpolation between points, as ngspice's WHEN measure does. No
    crossing or more than one inside the window fails.
    """
    x = np.asarray(time, dtype=float)
    y = np.asarray(values, dtype=float) - level
    if x.ndim != 1 or x.size < 2 or x.size != y.size:
        raise MeasureError(f"{x.size} time points against {y.size} values")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a time point or value is missing")
    if not start < end:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s")
    if start < x[0] or end > x[-1]:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s outside the run")
    before, after = y[:-1], y[1:]
    if rising:
        found = np.flatnonzero((before < 0) & (after >= 0))
    else:
        found = np.flatnonzero((before > 0) & (after <= 0))
    times = x[found] + (x[found + 1] - x[found]) * (-before[found]) / (after[found] - before[found])
    times = times[(times >= start) & (times <= end)]
    if times.size != 1:
        kind = "rising" if rising else "falling"
        raise MeasureError(f"{times.size} {kind} crossings of {level:.4g} between {start:.4g} and {end:.4g} s")
    return float(times[0])


def stage_points(low, high, count, ends=False):
    """Points that one run tries inside a bracket, evenly spaced, with or without its ends."""
    if count < 1 or (ends and count < 2):
        raise MeasureError(f"{count} points")
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise MeasureError(f"bracket {low} to {high}")
    if ends:
        return [float(value) for value in np.linspace(low, high, count)]
    return [low + (high - low) * (index + 1) / (count + 1) for index in range(count)]


def interior_count(width, resolution, most):
    """Points inside a bracket for the next run, no more than the resolution needs."""
    if not (width > 0 and resolution > 0 and most >= 1):
        raise MeasureError(f"width {width}, resolution {resolution}, at most {most} points")
    return max(1, min(most, math.ceil(width / resolution - 1e-9) - 1))


def history_bounds(levels, decisions, first, bounds, tolerance=0.0):
    """Bounds on the threshold after a low and after a high decision, from a run of decisions.

    A StrongARM that leaves a trace of its last decision has two thresholds,
    one for each last decision. Every decision from index first on, with the
    decision before it known, bounds one of them: a high decision puts that
    threshold below its level, a low one above. bounds is [[low, high],
    [low, high]] for the two thresholds, and the narrowed copy is returned.
    Bounds that cross mean that the slicer remembers more than its last
    decision. Within tolerance the crossed pair is kept as the bracket, and
    further they fail.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.size != len(decisions) or levels.size <= first or first < 1:
        raise MeasureError(f"{levels.size} levels against {len(decisions)} decisions from index {first}")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("a level is missing")
    if any(value not in (0, 1) for value in decisions):
        raise MeasureError("a decision is not 0 or 1")
    narrowed = [list(map(float, bounds[0])), list(map(float, bounds[1]))]
    for index in range(first, levels.size):
        side = narrowed[int(decisions[index - 1])]
        if decisions[index]:
            side[1] = min(side[1], float(levels[index]))
        else:
            side[0] = max(side[0], float(levels[index]))
    for last, side in zip(("low", "high"), narrowed):
        low, high = side
        if low >= high:
            if low - high > tolerance:
                raise MeasureError(f"decisions after a {last} decision flip both ways between {high:g} and {low:g}")
            side[:] = [high, low]
    return narrowed


def through_first(values, wanted):
    """Count of leading values up to and including the first equal to wanted, or all of them."""
    values = list(values)
    if not values:
        raise MeasureError("no value to read")
    return values.index(wanted) + 1 if wanted in values else len(values)


def rising_bracket(points, decisions):
    """Neighbouring points between which decisions step from 0 to 1.

    Decisions must rise with the points. A search that finds them falling, or
    all equal, has no flip to narrow and fails.
    """
    if any(value not in (0, 1) for value in decisions):
        raise MeasureError("a decision is not 0 or 1")
    decisions = [int(value) for value in decisions]
    low, high = flip_bracket(points, decisions)
    if not (decisions[low] == 0 and decisions[high] == 1):
        raise MeasureError("decisions fall as the swept value rises")
    return low, high


# ============================================================================
# Code search
# ============================================================================

def approximation_step(code, bit, share):
    """Code after trying one bit of the offset calibration's search.

    The trial code holds the bit set. A bit is kept while the slicer still
    decides high with its inputs shorted, because a higher code raises the
    threshold.
    """
    if share is None or not 0 <= share <= 1:
        raise MeasureError(f"share {share} at code {code | (1 << bit)}")
    return code | (1 << bit) if share >= 0.5 else code


def end_of_range(code, bits):
    """A search that ends at either end of the range flags the slicer."""
    return code in (0, (1 << bits) - 1)


def successive_approximation(bits, high_at):
    """Trim code search, most significant bit first, and its flag."""
    if bits < 1:
        raise MeasureError(f"{bits} bits")
    code = 0
    for bit in reversed(range(bits)):
        code = approximation_step(code, bit, high_at(code | (1 << bit)))
    return code, end_of_range(code, bits)


# ============================================================================
# Transfers and worst values
# ============================================================================

def transfer(codes, thresholds):
    """Millivolts a code and the smaller span from the middle to either end.

    The middle is taken between the two codes next to half scale, as offset
    binary puts zero between them.
    """
    codes = sorted(codes)
    if len(codes) != 4 or any(thresholds.get(code) is None for code in codes):
        raise MeasureError("need thresholds at the two ends and the two middle codes")
    first, middle_low, middle_high, last = codes
    if middle_high != middle_low + 1 or last <= middle_high or first >= middle_low:
        raise MeasureError(f"codes {codes} are not two ends around the middle pair")
    values = {code: float(thresholds[code]) for code in codes}
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError("a threshold is missing")
    centre = (values[middle_low] + values[middle_high]) / 2
    per_code = (values[last] - values[first]) / (last - first)
    span_low = centre - values[first]
    span_high = values[last] - centre
    return {"per_code": per_code, "span_low": span_low, "span_high": span_high,
            "span": min(span_low, span_high)}


def per_code(first, last, thresholds):
    """Millivolts a code between the thresholds at two codes."""
    if last == first:
        raise MeasureError(f"codes {first} and {last} are the same")
    values = [thresholds.get(code) for code in (first, last)]
    if any(value is None or not math.isfinite(float(value)) for value in values):
        raise MeasureError(f"a threshold at code {first} or {last} is missing")
    return (float(values[1]) - float(values[0])) / (last - first)


def worst_magnitude(values):
    """Largest magnitude of a set of signed figures."""
    values = list(values)
    if not values or any(value is None for value in values):
        raise MeasureError("a figure is missing")
    array = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(array)):
        raise MeasureError("a figure is not a number")
    return float(np.max(np.abs(array)))
