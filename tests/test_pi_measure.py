# ----------------------------------------------------------------------------
# test_pi_measure.py   interpolator steps and INL on curves known by hand
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from blockruns.pi import PHASES, SETTLE, controls, settled_period
from measure.pi import (CODES, PERIOD, STEP, code_count, high_time, inl, nonmonotonic_steps,
                        phase, spacing_error, unwrapped, wrapped_steps)
from spice import SimulationError
from spice.ngspice import Result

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
# Crossing phase and high time
# ============================================================================

def test_phase_of_crossings_straddling_the_wrap():
    crossings = [1000.0 + 249.0, 1250.0 + 251.0, 1500.0 + 250.0]
    assert phase(crossings, origin=0.0) == pytest.approx(0.0, abs=1e-9) or \
        phase(crossings, origin=0.0) == pytest.approx(PERIOD, abs=1e-9)


def test_phase_of_crossings():
    assert phase([1037.5, 1287.5, 1537.5], origin=7.5) == pytest.approx(30.0)


def test_phase_refuses_unsettled_crossings():
    with pytest.raises(ValueError):
        phase([1000.0, 1290.0, 1500.0], origin=0.0)


def test_high_time():
    assert high_time([100.0, 350.0], [220.0, 470.0]) == pytest.approx(120.0)
    assert high_time([100.0, 350.0], [70.0, 232.0, 482.0]) == pytest.approx(132.0)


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


def test_missing_crossing_fails():
    with pytest.raises(ValueError):
        phase([1000.0, np.nan], origin=0.0)
    with pytest.raises(ValueError):
        high_time([100.0], [])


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
# Settled period of the clock lane phases
# ============================================================================

def phase_run(stop, drift=0.0):
    """A sine on each phase, a quarter period apart, rising drift volts a second."""
    period = PERIOD * 1e-12
    time = np.linspace(0.0, stop, int(stop / 1.3e-12))
    vectors = {f"v({name})": 0.35 + 0.3 * np.sin(2 * np.pi * (time / period - k / 4)) + drift * time
               for k, name in enumerate(PHASES)}
    return Result(measures={}, scale=time, vectors=vectors, folder=None)


def test_settled_period_starts_on_the_source_edge():
    stop = SETTLE + 2 * PERIOD * 1e-12
    time, waves = settled_period(phase_run(stop))
    assert time[0] == 0.0 and time[-1] == pytest.approx(PERIOD * 1e-12)
    # q lags i by a quarter period: i rises through 0.35 V at 0, q at 62.5 ps
    assert waves["i"][0] == pytest.approx(0.35, abs=1e-3)
    assert np.interp(62.5e-12, time, waves["q"]) == pytest.approx(0.35, abs=2e-3)
    assert waves["qb"][0] == pytest.approx(0.65, abs=1e-3)
    for wave in waves.values():
        assert wave[0] == wave[-1]


def test_unsettled_phases_fail():
    with pytest.raises(SimulationError, match="not settled"):
        settled_period(phase_run(SETTLE + 2 * PERIOD * 1e-12, drift=0.3 / (PERIOD * 1e-12)))


def test_short_phase_run_fails():
    with pytest.raises(SimulationError, match="ended"):
        settled_period(phase_run(SETTLE + 1.5 * PERIOD * 1e-12))


# ============================================================================
# Held codes
# ============================================================================

def test_held_codes_are_read_in_their_last_period(tmp_path):
    from blockruns import pi as block
    from spice import Corner
    (tmp_path / "header.spice").write_text(".temp 25\n")
    (tmp_path / "cells.spice").write_text(".subckt slicer a\n.ends\n.subckt div2 a\n.ends\n")
    corner = Corner(name="tt", process="tt", vdd=0.7, temp=25, rscale=1, cscale=1, wire=1,
                    header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    time = np.linspace(0, block.PERIOD, 5)
    phases = block.Phases(time=time, waves={phase: np.zeros(5) for phase in block.PHASES},
                          rises=np.zeros(4), supply=0.0)
    reads = {}
    for periods in (2, 8):
        deck = block.stepped_deck("held", [[0, 1, 2]], corner, phases, hold=periods * block.PERIOD)
        found = re.findall(r"ckrise(\d)_0 .* td=(\S+)", deck.body)
        reads[periods] = [float(value) for _, value in found]
        assert deck.stop == pytest.approx(block.START + 3 * periods * block.PERIOD + block.PERIOD / 2)
    # Two periods read the second; eight read the eighth, six periods later
    for step in range(3):
        assert reads[2][step] == pytest.approx(block.START + (2 * step + 0.5) * block.PERIOD, rel=1e-5)
        assert reads[8][step] == pytest.approx(block.START + (8 * step + 6.5) * block.PERIOD, rel=1e-5)
