# ----------------------------------------------------------------------------
# test_eye.py   eye height and width on waveforms known by hand
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure.eye import eye_centre, eye_height, eye_width

UNIT   = 125e-12
EDGE   = 40e-12         # linear edge, full swing
LOW    = 0.05
HIGH   = 0.25
STEP   = 0.1e-12
BITS   = np.array([0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1])


def nrz(bits, high=None):
    """Linear edges centred on the bit boundaries, ones at high[k] (HIGH when absent)."""
    high = np.full(bits.size, HIGH) if high is None else np.asarray(high)
    level = np.where(bits == 1, high, LOW)
    knots, values = [0.0], [level[0]]
    for k in range(1, bits.size):
        knots += [k * UNIT - EDGE / 2, k * UNIT + EDGE / 2]
        values += [level[k - 1], level[k]]
    knots.append(bits.size * UNIT)
    values.append(level[-1])
    time = np.arange(0.0, bits.size * UNIT + STEP / 2, STEP)
    return time, np.interp(time, knots, values)


def centres(indices, shift=0.0):
    indices = np.asarray(indices)
    return (indices + 0.5) * UNIT + shift


INNER = np.arange(1, BITS.size - 1)


# ============================================================================
# Known answers
# ============================================================================

def test_height_is_the_swing_at_the_bit_centres():
    time, volts = nrz(BITS)
    assert eye_height(time, volts, centres(INNER), BITS[INNER]) == pytest.approx(HIGH - LOW, abs=1e-9)


def test_height_inside_an_edge():
    time, volts = nrz(BITS)
    # 10 ps before the bit's end the edge has gone a quarter of the swing
    height = eye_height(time, volts, centres(INNER, UNIT / 2 - 10e-12), BITS[INNER])
    assert height == pytest.approx((HIGH - LOW) * 0.5, abs=1e-6)


def test_width_at_a_quarter_of_the_swing():
    time, volts = nrz(BITS)
    vref = LOW + 0.25 * (HIGH - LOW)
    # Zeros are narrower below vref by EDGE / 4 each side
    width = eye_width(time, volts, centres(INNER), BITS[INNER], vref, UNIT)
    assert width == pytest.approx(UNIT - EDGE / 2, abs=0.05e-12)


def test_width_at_three_quarters_of_the_swing():
    time, volts = nrz(BITS)
    vref = LOW + 0.75 * (HIGH - LOW)
    width = eye_width(time, volts, centres(INNER), BITS[INNER], vref, UNIT)
    assert width == pytest.approx(UNIT - EDGE / 2, abs=0.05e-12)


def test_width_does_not_depend_on_the_sample_phase_but_centre_does():
    time, volts = nrz(BITS)
    vref = 0.5 * (LOW + HIGH)
    late = 10e-12
    assert eye_width(time, volts, centres(INNER, late), BITS[INNER], vref, UNIT) == pytest.approx(UNIT, abs=0.05e-12)
    assert eye_centre(time, volts, centres(INNER, late), BITS[INNER], vref, UNIT) == pytest.approx(-late, abs=0.05e-12)


# ============================================================================
# Closed eyes
# ============================================================================

def test_closed_eye_gives_negative_figures():
    time, volts = nrz(BITS)
    labels = BITS[INNER].copy()
    labels[[1, 3]] ^= 1
    assert eye_height(time, volts, centres(INNER), labels) == pytest.approx(LOW - HIGH, abs=1e-9)
    assert eye_width(time, volts, centres(INNER), labels, 0.5 * (LOW + HIGH), UNIT) < 0


def test_sample_on_the_crossing_closes_the_width():
    time, volts = nrz(BITS)
    inner = INNER[:-1]
    width = eye_width(time, volts, centres(inner, UNIT / 2), BITS[inner], 0.5 * (LOW + HIGH), UNIT)
    assert width <= 0


# ============================================================================
# Worst of two sets, in both orders
# ============================================================================

@pytest.mark.parametrize("worse", ["even", "odd"])
def test_height_takes_the_worse_set_in_either_order(worse):
    high = np.full(BITS.size, HIGH)
    parity = 0 if worse == "even" else 1
    high[(np.arange(BITS.size) % 2 == parity) & (BITS == 1)] = HIGH - 0.03
    time, volts = nrz(BITS, high)
    even, odd = INNER[INNER % 2 == 0], INNER[INNER % 2 == 1]
    expected = HIGH - 0.03 - LOW
    alone = {"even": eye_height(time, volts, centres(even), BITS[even]),
             "odd": eye_height(time, volts, centres(odd), BITS[odd])}
    assert alone[worse] == pytest.approx(expected, abs=1e-9)
    assert min(alone.values()) == alone[worse]
    for first, second in ((even, odd), (odd, even)):
        both = np.concatenate([first, second])
        assert eye_height(time, volts, centres(both), BITS[both]) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("late", ["even", "odd"])
def test_width_takes_the_worse_set_in_either_order(late):
    time, volts = nrz(BITS)
    vref = 0.5 * (LOW + HIGH)
    shift = 12e-12
    even, odd = INNER[INNER % 2 == 0], INNER[INNER % 2 == 1]
    times = {"even": centres(even, shift if late == "even" else 0.0),
             "odd": centres(odd, shift if late == "odd" else 0.0)}
    for order in (("even", "odd"), ("odd", "even")):
        indices = np.concatenate([even if name == "even" else odd for name in order])
        sample_times = np.concatenate([times[name] for name in order])
        width = eye_width(time, volts, sample_times, BITS[indices], vref, UNIT)
        assert width == pytest.approx(UNIT - shift, abs=0.05e-12)


# ============================================================================
# Bad input
# ============================================================================

def test_bad_input_raises():
    time, volts = nrz(BITS)
    instants, labels = centres(INNER), BITS[INNER]
    with pytest.raises(ValueError):
        eye_height([], [], instants, labels)
    with pytest.raises(ValueError):
        eye_height(time, volts[:-1], instants, labels)
    with pytest.raises(ValueError):
        eye_height(time, volts, instants, labels[:-1])
    with pytest.raises(ValueError):
        eye_height(time, volts, [], [])
    garbled = volts.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        eye_height(time, garbled, instants, labels)
    with pytest.raises(ValueError):
        eye_height(time, volts, instants + BITS.size * UNIT, labels)
    with pytest.raises(ValueError):
        eye_width(time, volts, centres([0]), BITS[:1], 0.15, UNIT)
    with pytest.raises(ValueError):
        eye_height(time, volts, instants, labels + 1)
    with pytest.raises(ValueError):
        eye_height(time, volts, instants, np.ones_like(labels))
    with pytest.raises(ValueError):
        eye_width(time, volts, instants, labels, np.nan, UNIT)
