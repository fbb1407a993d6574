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


def narrow(bracket, point, share, rising=True):
    """Half of a bisection bracket that still holds the flip.

    With rising set, the share of high decisions grows with the swept value,
    so a high share at the point puts the flip below it. A share of exactly
    0.5 counts as high, as it does in the code search.
    """
    if bracket is None or len(bracket) != 2:
        raise MeasureError(f"bracket {bracket}")
    low, high = (float(value) for value in bracket)
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise MeasureError(f"bracket {low} to {high}")
    if point is None or not low < point < high:
        raise MeasureError(f"point {point} outside {low} to {high}")
    if share is None or not 0 <= share <= 1:
        raise MeasureError(f"share {share}")
    flip_below = (share >= 0.5) == rising
    return [low, point] if flip_below else [point, high]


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
