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


# ============================================================================
# Figures of a whole curve
# ============================================================================

PHASE_NAMES = ("i", "q", "ib", "qb")


def curve_figures(delays, duty, phases):
    """The curve's figures by name in print order, from each code's delay, duty error and phase rises.

    The duty error and the quadrature spacing error are the worst over the
    codes, the duty error with its sign.
    """
    delays = checked(delays, CODES)
    duty = checked(duty, CODES, name="duty errors")
    rows = np.asarray(phases, dtype=float)
    if rows.shape != (CODES, len(PHASE_NAMES)) or not np.all(np.isfinite(rows)):
        raise ValueError(f"phases: expected {CODES} rows of {len(PHASE_NAMES)} finite rises")
    steps = wrapped_steps(delays)
    worst_duty = float(duty[np.argmax(np.abs(duty))])
    errors = [spacing_error(row) for row in rows]
    worst = rows[int(np.argmax(errors))]
    spacing = np.mod(np.roll(worst, -1) - worst, PERIOD)
    figures = {"pi_codes": code_count(delays), "pi_periods": periods_covered(delays),
               "pi_nonmonotonic_steps": nonmonotonic_steps(delays), "pi_inl_ps": inl(delays),
               "pi_step_min_ps": float(np.min(steps)), "pi_step_max_ps": float(np.max(steps)),
               "pi_tphase_ps": float(delays[0]),
               "pi_dcd_ps": abs(worst_duty), "pi_dcd_signed_ps": worst_duty,
               "pi_quad_error_ps": float(max(errors))}
    for first, second, value in zip(PHASE_NAMES, PHASE_NAMES[1:] + PHASE_NAMES[:1], spacing):
        figures[f"pi_spacing_{first}_{second}_ps"] = float(value)
    return figures
