# ----------------------------------------------------------------------------
# test_pi_curve.py   pad source, run plan and reads of the curve runs
# ----------------------------------------------------------------------------

import re
import types

import numpy as np
import pytest

from blockruns import pi as block
from spice import Corner, SimulationError
from spice.ngspice import Result

LOW, HIGH = 0.05, 0.29       # V, settled far-end levels
GRID      = np.arange(0.0, 2.5e-9, 1e-12)


def ramp_step(start, delay, rise_time=20e-12):
    """A step from start to the other level, a straight ramp from delay to delay + rise_time."""
    other = HIGH if start == LOW else LOW
    return start + (other - start) * np.clip((GRID - delay) / rise_time, 0.0, 1.0)


def smooth_step(start, delay, width=12e-12):
    other = HIGH if start == LOW else LOW
    return start + (other - start) * 0.5 * (1 + np.tanh((GRID - delay) / width))


def steps(rise_delay=100e-12, fall_delay=100e-12):
    return types.SimpleNamespace(time=GRID, rise=ramp_step(LOW, rise_delay), fall=ramp_step(HIGH, fall_delay))


def smooth_steps():
    """Steps as a trace and its pads round them, whose harmonics fall off fast."""
    return types.SimpleNamespace(time=GRID, rise=smooth_step(LOW, 100e-12), fall=smooth_step(HIGH, 100e-12))


def crossing(time, volts, rising):
    middle = (LOW + HIGH) / 2
    index = np.flatnonzero((volts[:-1] < middle) & (volts[1:] >= middle)) if rising else \
        np.flatnonzero((volts[:-1] > middle) & (volts[1:] <= middle))
    assert index.size == 1
    k = index[0]
    return time[k] + (middle - volts[k]) * (time[k + 1] - time[k]) / (volts[k + 1] - volts[k])


# ============================================================================
# Far-end clock
# ============================================================================

def test_far_end_clock_of_ramp_steps():
    time, volts = block.far_end_clock(steps())
    assert time[0] == 0.0 and time[-1] == pytest.approx(block.PERIOD)
    assert volts[0] == volts[-1]
    assert np.min(volts) == pytest.approx(LOW, abs=1e-9) and np.max(volts) == pytest.approx(HIGH, abs=1e-9)
    # Rise through mid-swing 100 ps and half the ramp after the source rise, fall half a period later
    assert crossing(time, volts, True) == pytest.approx(block.ORIGIN + 110e-12, abs=1e-14)
    assert crossing(time, volts, False) == pytest.approx(block.ORIGIN + 235e-12, abs=1e-14)


@pytest.mark.parametrize("rise_delay,fall_delay", [(100e-12, 104e-12), (104e-12, 100e-12)])
def test_far_end_clock_keeps_each_edge_on_its_own_response(rise_delay, fall_delay):
    time, volts = block.far_end_clock(steps(rise_delay, fall_delay))
    rise = crossing(time, volts, True)
    fall = np.mod(crossing(time, volts, False), block.PERIOD)
    assert rise == pytest.approx(block.ORIGIN + rise_delay + 10e-12, abs=1e-14)
    assert fall - rise == pytest.approx(block.PERIOD / 2 + fall_delay - rise_delay, abs=1e-14)


def test_far_end_clock_of_slow_steps_overlaps_them():
    # Ramps of 1.25 half periods overlap, and the swing falls to (T - R) / R of the steps'
    slow = types.SimpleNamespace(time=GRID, rise=ramp_step(LOW, 100e-12, 156.25e-12),
                                 fall=ramp_step(HIGH, 100e-12, 156.25e-12))
    _, volts = block.far_end_clock(slow)
    assert np.max(volts) - np.min(volts) == pytest.approx(0.6 * (HIGH - LOW), rel=1e-3)
    assert np.mean(volts[:-1]) == pytest.approx((LOW + HIGH) / 2, abs=1e-6)


def test_far_end_clock_of_garbled_steps_fails():
    bad = steps()
    bad.rise = bad.rise.copy()
    bad.rise[300] = np.nan
    with pytest.raises(ValueError):
        block.far_end_clock(bad)
    with pytest.raises(ValueError):
        block.far_end_clock(types.SimpleNamespace(time=GRID, rise=ramp_step(LOW, 2.49e-9), fall=steps().fall))


# ============================================================================
# Pad source
# ============================================================================

def sine_sum(time, terms, mean=0.17):
    return mean + sum(amplitude * np.sin(2 * np.pi * n * time / block.PERIOD + np.radians(phase))
                      for n, (amplitude, phase) in enumerate(terms, start=1))


def test_harmonics_of_a_known_wave():
    time = np.linspace(0.0, block.PERIOD, 1001)
    terms = [(0.09, 30.0), (0.0, 0.0), (0.02, -75.0)]
    mean, found = block.harmonics(time, sine_sum(time, terms), 1e-6)
    assert mean == pytest.approx(0.17)
    assert len(found) == 3
    assert found[0] == pytest.approx((0.09, 30.0))
    assert found[1][0] == pytest.approx(0.0, abs=1e-9)
    assert found[2][0] == pytest.approx(0.02)
    assert np.mod(found[2][1] + 75.0 + 180.0, 360.0) - 180.0 == pytest.approx(0.0, abs=1e-6)


def test_harmonics_of_the_far_end_clock_stay_within_the_tolerance():
    time, volts = block.far_end_clock(smooth_steps())
    mean, terms = block.harmonics(time, volts, 0.25e-3)
    assert np.max(np.abs(sine_sum(time, terms, mean) - volts)) <= 0.25e-3
    assert mean == pytest.approx((LOW + HIGH) / 2, abs=1e-6)


@pytest.mark.parametrize("time,volts", [
    (np.linspace(0.0, 1.0, 11), np.linspace(0.0, 1.0, 11)),                      # not a closed period
    (np.array([0.0, 0.1, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]), np.zeros(10)),  # uneven grid
    (np.linspace(0.0, 1.0, 11), np.where(np.arange(11) == 4, np.nan, 0.0)),
    (np.linspace(0.0, 1.0, 5), np.zeros(5))])
def test_harmonics_of_garbled_input_fail(time, volts):
    with pytest.raises(ValueError):
        block.harmonics(time, volts)


def test_harmonics_of_a_square_wave_fail_within_few_terms():
    time = np.linspace(0.0, block.PERIOD, 1001)
    with pytest.raises(ValueError, match="harmonics miss"):
        block.harmonics(time, np.where((time > 0) & (time < block.PERIOD / 2), 0.3, 0.0), 0.25e-3, most=10)


def test_pad_source_is_twice_the_far_end_behind_50_ohm():
    time, volts = block.far_end_clock(smooth_steps())
    mean, terms = block.harmonics(time, volts)
    lines = block.pad_source(time, volts).split("\n")
    assert lines[0].split() == ["Vline0", "line1", "0", f"{2 * mean:.6g}"]
    assert lines[-1].split() == ["Rline", f"line{len(terms) + 1}", "clkpad", "50"]
    for count, (line, (amplitude, phase)) in enumerate(zip(lines[1:-1], terms), start=1):
        fields = re.search(r"SIN\((.*)\)", line)[1].split()
        assert float(fields[1]) == pytest.approx(2 * amplitude, rel=1e-5)
        assert float(fields[2]) == pytest.approx(count / block.PERIOD, rel=1e-5)
        assert line.split()[1:3] == [f"line{count + 1}", f"line{count}"]


# ============================================================================
# Plan and deck
# ============================================================================

def test_plans_read_every_code_once_after_a_step():
    plans = block.plans(runs=2, interpolators=4, start=3e-9)
    read = [code for plan in plans for codes in plan.groups for code in codes[1:]]
    assert sorted(read) == list(range(64))
    for plan in plans:
        for codes in plan.groups:
            assert all(np.mod(np.diff(codes), 64) == 1)
    assert plans[0].groups[0][0] == 63


def test_plans_that_share_codes_unevenly_fail():
    with pytest.raises(ValueError):
        block.plans(runs=3, interpolators=4)


def test_read_times_follow_the_hold():
    for periods in (2, 8):
        hold = periods * block.PERIOD
        assert block.change_time(1, 3e-9, hold) == pytest.approx(3e-9 + hold - block.PERIOD / 2)
        # The read period ends where the next code's change begins
        assert block.read_time(0, 3e-9, hold) + block.PERIOD == pytest.approx(block.change_time(1, 3e-9, hold))


@pytest.fixture
def corner(tmp_path):
    (tmp_path / "header.spice").write_text(".temp 25\n")
    (tmp_path / "cells.spice").write_text(".subckt slicer a\n.ends\n.subckt div2 a\n.ends\n")
    return Corner(name="tt", process="tt", vdd=0.7, temp=25.0, rscale=1.0, cscale=1.0, wire=1.0,
                  header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")


def test_deck_has_the_tree_the_loads_and_no_ideal_element(corner):
    plan = block.Plan(groups=[[63, 0, 1], [15, 16, 17], [31, 32, 33]], start=3e-9)
    deck = block.curve_deck("pi_curve0", plan, corner, block.far_end_clock(smooth_steps()))
    elements = [line.split()[0] for line in deck.body.split("\n") if line and line[0].isalpha()]
    assert not [name for name in elements if name[0].upper() in "BEFGHA"]
    assert "near=13" in deck.body
    assert deck.includes == ("analog/rxclk.sp", "analog/latch.sp")
    for index in range(3):
        latches = [line.split() for line in deck.body.split("\n") if line.endswith(" latch")
                   and line.split()[0].endswith(f"_{index}")]
        clocks = sorted(fields[2] for fields in latches)
        assert clocks == sorted([f"ck{index}"] * 2 + [f"ckb{index}"] * 3)
    assert deck.vectors == ()
    assert deck.stop == pytest.approx(3e-9 + 2 * block.HOLD + block.PERIOD / 2)


def test_deck_writes_the_path_through_the_chosen_interpolator(corner):
    plan = block.Plan(groups=[[63, 0, 1], [15, 16, 17]], start=3e-9)
    deck = block.curve_deck("pi_curve0", plan, corner, block.far_end_clock(smooth_steps()), path_index=1)
    assert "v(xpd1.la)" in deck.vectors and "v(clkpad)" in deck.vectors
    assert "v(xpd0.la)" not in deck.vectors


@pytest.mark.parametrize("count", [0, 16])
def test_deck_beyond_the_near_ports_fails(corner, count):
    plan = block.Plan(groups=[[63, 0]] * count, start=3e-9)
    with pytest.raises(ValueError):
        block.curve_deck("pi_curve0", plan, corner, block.far_end_clock(smooth_steps()))


# ============================================================================
# Reads of a run
# ============================================================================

def test_fall_after_the_rise_in_both_orders():
    assert block.first_fall_after(100.0, [230.0, 480.0]) == 230.0
    assert block.first_fall_after(100.0, [40.0, 290.0]) == 290.0
    with pytest.raises(SimulationError):
        block.first_fall_after(100.0, [40.0, None])


READ = block.read_time(0, 3e-9, block.HOLD) * 1e12      # ps, 3125 ps


def run_of(rise, falls):
    """A one-code run's measures, each in s after the read, from crossings in ps."""
    measures = {"ckrise0_0": (rise - READ) * 1e-12, "ckfall0_0_1": (falls[0] - READ) * 1e-12,
                "ckfall0_0_2": (falls[1] - READ) * 1e-12}
    for name, rise_at in zip(block.PHASES, (3135.0, 3197.5, 3260.0, 3322.5)):
        measures[f"{name}rise0"] = (rise_at - READ) * 1e-12
    return Result(measures=measures, scale=None, vectors={}, folder=None)


@pytest.mark.parametrize("rise,falls,delay,duty", [(3225.0, (3353.0, 3603.0), 217.5, 3.0),
                                                   (3365.0, (3237.0, 3487.0), 107.5, -3.0)])
def test_run_figures(rise, falls, delay, duty):
    plan = block.Plan(groups=[[4, 5]], start=3e-9)
    figures = block.run_figures(run_of(rise, falls), plan)
    assert list(figures) == [5]
    assert figures[5]["delay"] == pytest.approx(delay)
    assert figures[5]["duty"] == pytest.approx(duty)
    assert figures[5]["phases"] == pytest.approx([127.5, 190.0, 2.5, 65.0])


def test_deck_measures_from_the_read_time(corner):
    plan = block.Plan(groups=[[4, 5, 6]], start=3e-9)
    deck = block.curve_deck("pi_curve0", plan, corner, block.far_end_clock(smooth_steps()))
    found = re.findall(r"\.meas tran ckrise(\d)_0 trig at=(\S+) targ v\(ck0\) val=0.3500 rise=1 td=(\S+)", deck.body)
    assert [int(step) for step, _, _ in found] == [0, 1]
    assert [float(at) for _, at, _ in found] == pytest.approx([READ * 1e-12, READ * 1e-12 + 2 * block.PERIOD])
    assert all(at == td for _, at, td in found)


def test_run_figures_with_a_missing_measure_fail():
    plan = block.Plan(groups=[[4, 5]], start=3e-9)
    result = run_of(3100.0, (3228.0, 3478.0))
    del result.measures["ckrise0_0"]
    with pytest.raises(KeyError):
        block.run_figures(result, plan)


# ============================================================================
# Settled ckb spacing
# ============================================================================

def settled_run(groups, rise, rises):
    """Settled reads of every interpolator and period, ck's rise and ckb's two rises in ps after each read."""
    measures = {}
    for index in range(groups):
        for period in range(block.SETTLED):
            measures[f"ckset{period}_{index}"] = rise * 1e-12
            for count, at in zip((1, 2), rises):
                measures[f"ckbset{period}_{index}_{count}"] = at * 1e-12
    return Result(measures=measures, scale=None, vectors={}, folder=None)


@pytest.mark.parametrize("rise,rises,spacing", [(100.0, (223.0, 473.0), -2.0),
                                                (150.0, (20.0, 270.0), -5.0),
                                                (10.0, (138.0, 388.0), 3.0)])
def test_settled_spacing_pairs_the_first_ckb_rise_after_ck(rise, rises, spacing):
    plan = block.Plan(groups=[[4, 5], [20, 21]], start=3e-9)
    found = block.settled_spacing(settled_run(2, rise, rises), plan)
    assert found.shape == (2 * block.SETTLED,)
    assert found == pytest.approx(np.full(found.size, spacing))


def test_settled_spacing_with_no_later_ckb_rise_or_a_missing_measure_fails():
    plan = block.Plan(groups=[[4, 5]], start=3e-9)
    with pytest.raises(SimulationError):
        block.settled_spacing(settled_run(1, 200.0, (20.0, 150.0)), plan)
    result = settled_run(1, 100.0, (223.0, 473.0))
    del result.measures["ckbset0_0_2"]
    with pytest.raises(KeyError):
        block.settled_spacing(result, plan)


def test_settled_reads_end_before_the_first_code_change(corner):
    plan = block.Plan(groups=[[4, 5, 6]], start=3e-9)
    deck = block.curve_deck("pi_curve0", plan, corner, block.far_end_clock(smooth_steps()))
    found = re.findall(r"\.meas tran ckbset(\d)_0_1 trig at=(\S+) targ v\(ckb0\) val=0.3500 rise=1", deck.body)
    assert [int(period) for period, _ in found] == list(range(block.SETTLED))
    latest = max(float(at) for _, at in found)
    # ckb's rise that pairs the latest read's ck rise lies within 1.5 periods of the read
    assert latest + 1.5 * block.PERIOD <= block.change_time(0, 3e-9, block.HOLD) + 1e-15
    assert min(float(at) for _, at in found) == pytest.approx(latest - (block.SETTLED - 1) * block.PERIOD)
