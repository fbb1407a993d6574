# ----------------------------------------------------------------------------
# test_pi_measure.py   interpolator steps and INL on curves known by hand
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from blockruns.pi import controls
from measure.pi import (CODES, PERIOD, STEP, code_count, curve_figures, inl, nonmonotonic_steps,
                        spacing_error, unwrapped, wrapped_steps)

OFFSET = 180.0      # ps, a delay at code 0 that puts the wrap inside the curve


def ramp(step=STEP, offset=OFFSET):
    return np.mod(offset + step * np.arange(CODES), PERIOD)


# ============================================================================
# Perfect ramp
# ============================================================================

def test_perfect_ramp():
    delays = ramp()
    assert np.allclose(wrapped_steps(delays), STEP)
    assert nonmonotonic_steps(delays) == 0
    assert code_count(delays) == 64
    assert inl(delays) == pytest.approx(0.0, abs=1e-9)


def test_unwrapping_crosses_the_period():
    curve = unwrapped(ramp())
    assert curve[0] == pytest.approx(OFFSET)
    assert curve[-1] == pytest.approx(OFFSET + 63 * STEP)


# ============================================================================
# Faults that must be seen
# ============================================================================

def test_negative_step_is_not_read_as_a_long_one():
    delays = ramp()
    delays[21:] -= STEP + 2.0          # step 20 to 21 is -2 ps
    delays = np.mod(delays, PERIOD)
    steps = wrapped_steps(delays)
    assert steps[20] == pytest.approx(-2.0)
    assert steps[63] == pytest.approx(2 * STEP + 2.0)
    assert nonmonotonic_steps(delays) == 1
    assert code_count(delays) == 64


def test_zero_step_counts_as_nonmonotonic():
    delays = ramp()
    delays[31] = delays[30]
    assert nonmonotonic_steps(delays) >= 1


def test_double_step_is_caught():
    delays = ramp(step=2 * STEP)
    assert code_count(delays) == 0
    assert inl(delays) > 50.0


def test_half_step_is_caught():
    delays = ramp(step=STEP / 2)
    assert code_count(delays) == 0


def test_reversed_curve_is_caught():
    delays = ramp()[::-1]
    assert nonmonotonic_steps(delays) == 64
    assert code_count(delays) == 0


# ============================================================================
# Worst of unequal values, in both orders
# ============================================================================

@pytest.mark.parametrize("first,second", [(3.0, -5.0), (-5.0, 3.0)])
def test_inl_takes_the_larger_deviation(first, second):
    bumps = np.zeros(CODES)
    bumps[10], bumps[40] = first, second
    delays = np.mod(ramp() + bumps, PERIOD)
    mean = (first + second) / CODES
    assert inl(delays) == pytest.approx(5.0 + np.sign(-min(first, second)) * mean, abs=1e-9)


@pytest.mark.parametrize("order", [(0.0, 64.0, 125.0, 187.5), (0.0, 62.5, 121.0, 187.5)])
def test_spacing_error_takes_the_worst(order):
    expected = max(abs(s - 62.5) for s in np.diff(list(order) + [order[0] + 250.0]))
    assert spacing_error(order) == pytest.approx(expected)


def test_spacing_error_sign():
    assert spacing_error([0.0, 70.0, 125.0, 187.5]) == pytest.approx(7.5)


# ============================================================================
# Missing or garbled input
# ============================================================================

@pytest.mark.parametrize("function", [wrapped_steps, nonmonotonic_steps, code_count, inl, unwrapped])
@pytest.mark.parametrize("delays", [ramp()[:63], np.append(ramp(), 1.0), [], None, "garbled"])
def test_wrong_length_or_garbled_fails(function, delays):
    with pytest.raises((ValueError, TypeError)):
        function(delays)


@pytest.mark.parametrize("function", [wrapped_steps, nonmonotonic_steps, code_count, inl])
def test_missing_code_fails(function):
    delays = ramp()
    delays[17] = np.nan
    with pytest.raises(ValueError):
        function(delays)


# ============================================================================
# Code to control mapping
# ============================================================================


def weights(code):
    levels = controls(code)
    return np.array([levels[f"wt{j}"] for j in range(16)])


def test_each_code_step_moves_one_unit():
    for code in range(CODES):
        moved = np.count_nonzero(weights(code) != weights((code + 1) % CODES))
        assert moved == 1, code


def test_select_pairs_are_complementary():
    for code in range(CODES):
        levels = controls(code)
        assert levels["sel0"] + levels["sel1"] == 1
        assert levels["sel2"] + levels["sel3"] == 1


def test_quadrant_corners_are_pure_phases():
    assert controls(0)["sel0"] == 1 and weights(0).all()           # i alone
    assert controls(16)["sel2"] == 1 and not weights(16).any()     # q alone
    assert controls(32)["sel1"] == 1 and weights(32).all()         # ib alone
    assert controls(48)["sel3"] == 1 and not weights(48).any()     # qb alone


def test_top_unit_moves_first():
    assert weights(1)[15] == 0 and weights(1)[:15].all()
    assert weights(17)[15] == 1 and not weights(17)[:15].any()


@pytest.mark.parametrize("code", [-1, 64, 2.0, "5", None, True])
def test_bad_code_fails(code):
    with pytest.raises(ValueError):
        controls(code)


# ============================================================================
# Figures of a whole curve
# ============================================================================

QUADRATURE = (10.0, 72.5, 135.0, 197.5)      # ps, rises of i, q, ib and qb, exact spacing


def curve(duty=None, phases=None):
    duty = np.zeros(CODES) if duty is None else duty
    phases = np.tile(QUADRATURE, (CODES, 1)) if phases is None else phases
    return curve_figures(ramp(), duty, phases)


def test_figures_of_a_perfect_curve():
    figures = curve()
    assert figures["pi_codes"] == 64
    assert figures["pi_periods"] == pytest.approx(1.0)
    assert figures["pi_nonmonotonic_steps"] == 0
    assert figures["pi_inl_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["pi_step_min_ps"] == pytest.approx(STEP)
    assert figures["pi_step_max_ps"] == pytest.approx(STEP)
    assert figures["pi_tphase_ps"] == pytest.approx(OFFSET)
    assert figures["pi_quad_error_ps"] == pytest.approx(0.0, abs=1e-9)
    for name in ("i_q", "q_ib", "ib_qb", "qb_i"):
        assert figures[f"pi_spacing_{name}_ps"] == pytest.approx(62.5)


def test_figures_of_a_bent_curve():
    delays = ramp()
    delays[20:] = np.mod(delays[20:] + 1.5, PERIOD)       # step 19 to 20 is 1.5 ps long, the wrap 1.5 ps short
    figures = curve_figures(delays, np.zeros(CODES), np.tile(QUADRATURE, (CODES, 1)))
    assert figures["pi_step_max_ps"] == pytest.approx(STEP + 1.5)
    assert figures["pi_step_min_ps"] == pytest.approx(STEP - 1.5)
    assert figures["pi_codes"] == 64


@pytest.mark.parametrize("first,second", [(3.0, -5.0), (-5.0, 3.0)])
def test_duty_keeps_the_sign_of_the_worst(first, second):
    duty = np.zeros(CODES)
    duty[5], duty[50] = first, second
    figures = curve(duty=duty)
    assert figures["pi_dcd_ps"] == pytest.approx(5.0)
    assert figures["pi_dcd_signed_ps"] == pytest.approx(-5.0)


@pytest.mark.parametrize("bent", [3, 60])
def test_spacings_come_from_the_worst_code(bent):
    phases = np.tile(QUADRATURE, (CODES, 1))
    phases[bent, 1] += 4.0                                 # q late by 4 ps at one code
    phases[63 - bent, 2] += 1.0                            # ib late by 1 ps at another
    figures = curve(phases=phases)
    assert figures["pi_quad_error_ps"] == pytest.approx(4.0)
    assert figures["pi_spacing_i_q_ps"] == pytest.approx(66.5)
    assert figures["pi_spacing_q_ib_ps"] == pytest.approx(58.5)
    assert figures["pi_spacing_ib_qb_ps"] == pytest.approx(62.5)


@pytest.mark.parametrize("field", ["delays", "duty", "phases"])
@pytest.mark.parametrize("fault", ["short", "nan"])
def test_figures_of_a_garbled_curve_fail(field, fault):
    inputs = {"delays": ramp(), "duty": np.zeros(CODES), "phases": np.tile(QUADRATURE, (CODES, 1))}
    if fault == "short":
        inputs[field] = inputs[field][:-1]
    else:
        inputs[field] = np.array(inputs[field], dtype=float)
        inputs[field].flat[7] = np.nan
    with pytest.raises(ValueError):
        curve_figures(inputs["delays"], inputs["duty"], inputs["phases"])
