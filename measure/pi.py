# ----------------------------------------------------------------------------
# measure/pi.py   interpolator steps, unwrapped delays and INL
# ----------------------------------------------------------------------------

import numpy as np

PERIOD = 250.0              # ps, one 4 GHz clock period
CODES  = 64
STEP   = PERIOD / CODES     # ps, 3.906 ps a code


# ============================================================================
# Input checks
# ============================================================================

def checked(values, count=None, name="delays"):
    """A finite float array of the expected length, or ValueError."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a flat list of numbers")
    if count is not None and array.size != count:
        raise ValueError(f"{name}: {array.size} values, expected {count}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds a missing or non-finite value")
    return array


# ============================================================================
# Phase of repeated crossings
# ============================================================================

def phase(crossings, origin, period=PERIOD):
    """Mean delay of crossings after the edges origin + n*period, in [0, period).

    Each crossing is wrapped against the first one before averaging, so crossings
    that straddle the wrap are not averaged to half a period.
    """
    times = checked(crossings, name="crossings")
    wrapped = np.mod(times - origin, period)
    spread = np.mod(wrapped - wrapped[0] + period / 2, period) - period / 2
    if np.max(np.abs(spread)) > period / 8:
        raise ValueError(f"crossings spread by {np.ptp(spread):.3g} ps, the waveform has not settled")
    return float(np.mod(wrapped[0] + np.mean(spread), period))


def high_time(rises, falls, period=PERIOD):
    """Mean time from each rising crossing to the next falling one."""
    rises, falls = checked(rises, name="rises"), checked(falls, name="falls")
    times = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            times.append(later[0] - rise)
    if not times:
        raise ValueError("no falling crossing follows a rising one")
    times = np.array(times)
    if np.any(times >= period):
        raise ValueError("a high time is longer than a period")
    return float(np.mean(times))


# ============================================================================
# Code curve
# ============================================================================

def wrapped_steps(delays):
    """((t(k+1) - t(k) + P/2) mod P) - P/2 for every code, with t(64) = t(0)."""
    delays = checked(delays, CODES)
    return np.mod(np.roll(delays, -1) - delays + PERIOD / 2, PERIOD) - PERIOD / 2


def nonmonotonic_steps(delays):
    """Count of wrapped steps of 0 ps or less."""
    return int(np.count_nonzero(wrapped_steps(delays) <= 0.0))


def periods_covered(delays):
    """Whole periods that the 64 wrapped steps add up to."""
    total = float(np.sum(wrapped_steps(delays)))
    return total / PERIOD


def code_count(delays):
    """64 when all codes were measured and their steps add up to exactly one period, else 0."""
    covered = periods_covered(delays)
    return CODES if abs(covered - 1.0) < 1e-9 else 0


def unwrapped(delays):
    """Delays t(0) + the sum of the wrapped steps before each code."""
    steps = wrapped_steps(delays)
    first = checked(delays, CODES)[0]
    return first + np.concatenate(([0.0], np.cumsum(steps[:-1])))


def inl(delays):
    """Largest |t(k) - k*P/64 - offset|, the offset being the mean deviation."""
    deviation = unwrapped(delays) - STEP * np.arange(CODES)
    deviation -= np.mean(deviation)
    return float(np.max(np.abs(deviation)))


def spacing_error(rises, period=PERIOD):
    """Largest |spacing - P/n| between phases listed in their order around the period."""
    times = checked(rises, name="phase crossings")
    spacing = np.mod(np.roll(times, -1) - times, period)
    return float(np.max(np.abs(spacing - period / times.size)))
