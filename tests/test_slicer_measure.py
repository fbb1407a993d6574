# ----------------------------------------------------------------------------
# test_slicer_measure.py   tests of the slicer measurements
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from blockruns import slicer as blocks  # noqa: E402
from measure import slicer as measure  # noqa: E402
from spice import SimulationError  # noqa: E402
from spice.ngspice import Result  # noqa: E402

VDD = 0.7


# ============================================================================
# Decisions
# ============================================================================

def test_decisions_read_rails():
    assert list(measure.decisions([0.69, 0.01, 0.7], VDD)) == [1, 0, 1]
    assert measure.fraction_high([0.7, 0.0, 0.7, 0.7], VDD) == pytest.approx(0.75)


@pytest.mark.parametrize("levels", [[], [0.35], [0.7, None], [math.nan], [0.7, 0.3]])
def test_decisions_fail_on_missing_or_undecided(levels):
    with pytest.raises(measure.MeasureError):
        measure.decisions(levels, VDD)


# ============================================================================
# Flip point
# ============================================================================

def test_flip_point_known_answer():
    # a flip at +1.25 mV, shares stepping from 0 to 1 across it
    points = [-2.0, -1.0, 0.0, 1.0, 2.0, 3.0]
    shares = [0, 0, 0, 0.25, 0.75, 1]
    assert measure.flip_point(points, shares) == pytest.approx(1.5)
    assert measure.flip_point(points, [1 - value for value in shares]) == pytest.approx(1.5)


def test_flip_point_keeps_sign_and_scale():
    points = [-8.0, -4.0, 0.0]
    assert measure.flip_point(points, [0, 1, 1]) == pytest.approx(-6.0)
    assert measure.flip_point([2 * value for value in points], [0, 1, 1]) == pytest.approx(-12.0)


@pytest.mark.parametrize("points, shares", [
    ([0, 1, 2], [0, 0, 0]),             # no flip inside
    ([0, 1, 2], [1, 1, 1]),
    ([0, 1, 2], [0, 1, 0]),             # not monotonic
    ([0, 2, 1], [0, 0.5, 1]),           # points do not rise
    ([0, 1, 2], [0, 1]),                # lengths differ
    ([0, 1, 2], [0, math.nan, 1]),      # garbled share
    ([0, 1, 2], [0, 2, 1]),
])
def test_flip_point_fails_on_bad_input(points, shares):
    with pytest.raises(measure.MeasureError):
        measure.flip_point(points, shares)


# ============================================================================
# Code search
# ============================================================================

def slicer_model(offset_mv, lsb_mv, bits=6):
    """Shorted-input decision of a slicer whose threshold rises lsb_mv a code."""
    middle = 1 << (bits - 1)

    def high_at(code):
        threshold = offset_mv + (code - middle + 0.5) * lsb_mv
        return 1.0 if threshold < 0 else 0.0
    return high_at


@pytest.mark.parametrize("offset, expected", [(40.0, 11), (-40.0, 51), (0.2, 31)])
def test_search_known_codes(offset, expected):
    code, flag = measure.successive_approximation(6, slicer_model(offset, 2.0))
    assert (code, flag) == (expected, False)
    residual = offset + (code - 32 + 0.5) * 2.0
    assert -2.0 <= residual < 0


@pytest.mark.parametrize("offset, expected", [(100.0, 0), (-100.0, 63)])
def test_search_flags_out_of_range(offset, expected):
    assert measure.successive_approximation(6, slicer_model(offset, 2.0)) == (expected, True)


def test_search_fails_on_missing_share():
    with pytest.raises(measure.MeasureError):
        measure.successive_approximation(6, lambda code: None)


# ============================================================================
# Transfers and worst values
# ============================================================================

def test_transfer_known_answer():
    thresholds = {0: -95.0, 31: -1.5, 32: 1.5, 63: 90.0}
    result = measure.transfer((0, 31, 32, 63), thresholds)
    assert result["per_code"] == pytest.approx(185 / 63)
    assert result["span_low"] == pytest.approx(95.0)
    assert result["span_high"] == pytest.approx(90.0)
    assert result["span"] == pytest.approx(90.0)
    swapped = measure.transfer((0, 31, 32, 63), {0: -90.0, 31: -1.5, 32: 1.5, 63: 95.0})
    assert swapped["span"] == pytest.approx(90.0)


def test_transfer_reversed_dac_reads_negative():
    result = measure.transfer((0, 31, 32, 63), {0: 90.0, 31: 1.5, 32: -1.5, 63: -90.0})
    assert result["per_code"] < 0 and result["span"] < 0


@pytest.mark.parametrize("thresholds", [{0: -9.0, 31: 0.0, 32: 1.0}, {0: -9.0, 31: 0.0, 32: 1.0, 63: None},
                                        {0: -9.0, 31: 0.0, 32: math.nan, 63: 9.0}])
def test_transfer_fails_on_missing(thresholds):
    with pytest.raises(measure.MeasureError):
        measure.transfer((0, 31, 32, 63), thresholds)


def test_worst_magnitude_both_orders():
    assert measure.worst_magnitude([1.0, -4.5, 3.0]) == pytest.approx(4.5)
    assert measure.worst_magnitude([3.0, -4.5, 1.0][::-1]) == pytest.approx(4.5)
    assert measure.worst_magnitude([-2.0, 5.0]) == pytest.approx(5.0)
    assert measure.worst_magnitude([5.0, -2.0]) == pytest.approx(5.0)


@pytest.mark.parametrize("values", [[], [1.0, None], [math.nan]])
def test_worst_magnitude_fails_on_missing(values):
    with pytest.raises(measure.MeasureError):
        measure.worst_magnitude(values)


# ============================================================================
# Millivolts a code between two codes
# ============================================================================

def test_per_code_known_answer():
    assert measure.per_code(0, 63, {0: -90.0, 63: 99.0}) == pytest.approx(3.0)


def test_per_code_keeps_the_sign_in_either_order():
    assert measure.per_code(63, 0, {0: -90.0, 63: 99.0}) == pytest.approx(3.0)
    assert measure.per_code(0, 63, {0: 99.0, 63: -90.0}) == pytest.approx(-3.0)


@pytest.mark.parametrize("thresholds", [{0: -90.0}, {0: -90.0, 63: None}, {0: -90.0, 63: math.nan}])
def test_per_code_missing_threshold_fails(thresholds):
    with pytest.raises(measure.MeasureError):
        measure.per_code(0, 63, thresholds)


# ============================================================================
# Sequences in one transient
# ============================================================================

def test_values_at_known_answer():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 0.7, 0.7, 0.0]
    assert list(measure.values_at(time, values, [0.5, 2.5, 1.0])) == pytest.approx([0.35, 0.35, 0.7])


@pytest.mark.parametrize("time, values, instants", [
    ([0.0, 1.0], [0.0, 0.7], [1.5]),            # after the run
    ([0.0, 1.0], [0.0, 0.7], [-0.1]),           # before it
    ([0.0, 1.0], [0.0, 0.7], []),               # nothing to read
    ([0.0, 1.0], [0.0], [0.5]),                 # lengths differ
    ([0.0, 1.0], [0.0, math.nan], [0.5]),       # garbled value
    ([1.0, 0.0], [0.0, 0.7], [0.5]),            # time runs back
])
def test_values_at_fails_on_bad_input(time, values, instants):
    with pytest.raises(measure.MeasureError):
        measure.values_at(time, values, instants)


def ramp(times, levels, step=0.1):
    """Piecewise linear waveform through the given corners on a fine grid."""
    grid = np.arange(times[0], times[-1] + step / 2, step)
    return grid, np.interp(grid, times, levels)


def test_crossing_near_both_directions():
    # rises through 0.35 at 12.5, falls through it at 42.5
    time, values = ramp([0.0, 10.0, 15.0, 40.0, 45.0, 60.0], [0.0, 0.0, 0.7, 0.7, 0.0, 0.0])
    assert measure.crossing_near(time, values, 0.35, True, 0.0, 30.0) == pytest.approx(12.5)
    assert measure.crossing_near(time, values, 0.35, False, 0.0, 60.0) == pytest.approx(42.5)
    # a level off the middle moves the two crossings apart, not together
    assert measure.crossing_near(time, values, 0.14, True, 0.0, 30.0) == pytest.approx(11.0)
    assert measure.crossing_near(time, values, 0.14, False, 30.0, 60.0) == pytest.approx(44.0)


@pytest.mark.parametrize("rising, start, end", [
    (True, 20.0, 40.0),          # no crossing inside
    (False, 0.0, 30.0),          # none in that direction
    (True, -5.0, 30.0),          # window before the run
    (True, 30.0, 20.0),          # window backwards
])
def test_crossing_near_fails_without_one_crossing(rising, start, end):
    time, values = ramp([0.0, 10.0, 15.0, 40.0, 45.0, 60.0], [0.0, 0.0, 0.7, 0.7, 0.0, 0.0])
    with pytest.raises(measure.MeasureError):
        measure.crossing_near(time, values, 0.35, rising, start, end)


def test_crossing_near_fails_on_two_crossings_or_garbled():
    time, values = ramp([0.0, 10.0, 15.0, 20.0, 25.0, 30.0, 35.0], [0.0, 0.0, 0.7, 0.7, 0.0, 0.0, 0.7])
    with pytest.raises(measure.MeasureError):
        measure.crossing_near(time, values, 0.35, True, 0.0, 35.0)
    values[50] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.crossing_near(time, values, 0.35, True, 0.0, 20.0)


def test_stage_points_inside_and_with_ends():
    assert measure.stage_points(-16.0, 16.0, 3) == pytest.approx([-8.0, 0.0, 8.0])
    assert measure.stage_points(-16.0, 16.0, 5, ends=True) == pytest.approx([-16.0, -8.0, 0.0, 8.0, 16.0])
    assert measure.stage_points(2.0, 3.0, 1) == pytest.approx([2.5])


@pytest.mark.parametrize("low, high, count, ends", [(1.0, 0.0, 3, False), (0.0, 1.0, 0, False),
                                                    (0.0, math.nan, 3, False), (0.0, 1.0, 1, True)])
def test_stage_points_fail_on_bad_bracket(low, high, count, ends):
    with pytest.raises(measure.MeasureError):
        measure.stage_points(low, high, count, ends=ends)


def test_interior_count_stops_at_the_resolution():
    assert measure.interior_count(8.0, 0.2, 3) == 3          # a full run
    assert measure.interior_count(0.5, 0.2, 3) == 2          # three parts of 0.167 suffice
    assert measure.interior_count(0.4, 0.2, 3) == 1          # two parts of 0.2 suffice
    assert measure.interior_count(0.21, 0.2, 3) == 1
    with pytest.raises(measure.MeasureError):
        measure.interior_count(0.0, 0.2, 3)


def test_stages_narrow_to_the_resolution():
    # a flip at +3.3 mV searched from a 32 mV bracket with three levels a run
    low, high, runs = -16.0, 16.0, 0
    while high - low > 0.2:
        levels = measure.stage_points(low, high, measure.interior_count(high - low, 0.2, 3))
        points = [low] + levels + [high]
        lower, upper = measure.rising_bracket(points, [0] + [int(level > 3.3) for level in levels] + [1])
        low, high, runs = points[lower], points[upper], runs + 1
    assert low < 3.3 < high and high - low <= 0.2
    assert runs == 4


def test_through_first_stops_at_the_first_wanted_value():
    assert measure.through_first([1, 1, 0, 1, 0], 0) == 3
    assert measure.through_first([0, 1, 1], 0) == 1
    assert measure.through_first([1, 1, 1], 0) == 3
    with pytest.raises(measure.MeasureError):
        measure.through_first([], 0)


def test_rising_bracket_known_answer():
    assert measure.rising_bracket([0.0, 1.0, 2.0, 3.0], [0, 0, 1, 1]) == (1, 2)
    assert measure.rising_bracket([-3.0, -1.0, 4.0], [0, 1, 1]) == (0, 1)


@pytest.mark.parametrize("decisions", [[1, 1, 0, 0],     # falling
                                       [0, 0, 0, 0],     # no flip
                                       [0, 1, 0, 1],     # not monotonic
                                       [0, 0.5, 1, 1],   # not a decision
                                       [0, 1, 1]])       # lengths differ
def test_rising_bracket_fails(decisions):
    with pytest.raises(measure.MeasureError):
        measure.rising_bracket([0.0, 1.0, 2.0, 3.0], decisions)


def hysteretic_slicer(after_low, after_high, levels, first_decision=1):
    """Decisions of a slicer whose threshold depends on its last decision."""
    decided = [first_decision]
    for level in levels[1:]:
        decided.append(int(level > (after_high if decided[-1] else after_low)))
    return decided


def test_history_bounds_known_answer():
    # thresholds of 1.3 after a low decision and 1.7 after a high one
    levels = [-2.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0, 3.0, 2.0, 1.5, 1.0]
    decided = hysteretic_slicer(1.3, 1.7, levels)
    infinite = [[-math.inf, math.inf], [-math.inf, math.inf]]
    (low_low, low_high), (high_low, high_high) = measure.history_bounds(levels, decided, 2, infinite)
    assert (low_low, low_high) == (1.0, 2.0)
    assert (high_low, high_high) == (1.5, 2.0)
    # the same slicer with the thresholds swapped reads them swapped
    decided = hysteretic_slicer(1.7, 1.3, levels)
    (low_low, low_high), (high_low, high_high) = measure.history_bounds(levels, decided, 2, infinite)
    assert low_low < 1.7 < low_high and high_low < 1.3 < high_high


def test_history_bounds_narrow_earlier_bounds():
    levels = [0.0, 0.0, 1.4, 1.6]
    bounds = measure.history_bounds(levels, [0, 0, 1, 1], 2, [[1.0, 2.0], [1.5, 2.0]])
    assert bounds == [[1.0, 1.4], [1.5, 1.6]]


@pytest.mark.parametrize("levels, decided, side", [
    ([0.0, 0.0, 1.0, 0.0, 1.02], [0, 0, 1, 0, 0], 0),     # after a low, high at 1.00 before low at 1.02
    ([0.0, 0.0, 1.02, 0.0, 1.0], [0, 0, 0, 0, 1], 0),     # after a low, low at 1.02 before high at 1.00
    ([2.0, 2.0, 1.0, 2.0, 1.02], [1, 1, 1, 1, 0], 1),     # after a high, high at 1.00 before low at 1.02
    ([2.0, 2.0, 1.02, 2.0, 1.0], [1, 1, 0, 1, 1], 1),     # after a high, low at 1.02 before high at 1.00
])
def test_history_bounds_keep_a_crossing_inside_the_tolerance(levels, decided, side):
    infinite = [[-math.inf, math.inf], [-math.inf, math.inf]]
    assert measure.history_bounds(levels, decided, 2, infinite, tolerance=0.05)[side] == pytest.approx([1.0, 1.02])
    with pytest.raises(measure.MeasureError, match="low" if side == 0 else "high"):
        measure.history_bounds(levels, decided, 2, infinite, tolerance=0.01)


@pytest.mark.parametrize("levels, decided, first", [
    ([0.0, 1.0, 0.0, 2.0], [0, 1, 0, 0], 1),         # after a low, high at 1 and low at 2
    ([0.0, 1.0], [0, 1, 1], 1),                       # lengths differ
    ([0.0, math.nan, 2.0], [0, 0, 1], 1),             # garbled level
    ([0.0, 1.0, 2.0], [0, 0.5, 1], 1),                # not a decision
    ([0.0, 1.0, 2.0], [0, 0, 1], 3),                  # nothing to read
])
def test_history_bounds_fail(levels, decided, first):
    with pytest.raises(measure.MeasureError):
        measure.history_bounds(levels, decided, first, [[-math.inf, math.inf], [-math.inf, math.inf]])


# ============================================================================
# Staircase and vernier readings
# ============================================================================

def synthetic_run(schedule, vref, sampled_ps, step_delay=3e-12, clock_delay=14e-12):
    """Waveforms of a vernier deck whose slicer samples at sampled_ps after ck's rise."""
    cycles = len(schedule)
    time = np.arange(0.0, blocks.edge_time(cycles) + 0.25e-12, 0.25e-12)
    clock = np.zeros_like(time)
    pad = np.full_like(time, schedule[0][0])
    q = np.zeros_like(time)
    decided = 0.0
    for cycle, (base, step) in enumerate(schedule):
        edge = blocks.edge_time(cycle) + clock_delay
        clock += np.interp(time, [edge - 5e-12, edge + 5e-12, edge + 120e-12, edge + 130e-12], [0, VDD, VDD, 0])
        pad = np.where(time >= edge - clock_delay - 100e-12, base, pad)
        if step is not None:
            crossing = blocks.edge_time(cycle) + step + step_delay
            other = 2 * vref - base
            pad = np.where(time >= crossing - 100e-12, np.interp(time, [crossing - 5e-12, crossing + 5e-12], [base, other]),
                           pad)
            now = other if crossing < edge + sampled_ps * 1e-12 else base
        else:
            now = base
        decided = VDD if now > vref else 0.0
        q = np.where(time >= edge + 20e-12, decided, q)
    return Result(measures={}, scale=time, vectors={"v(q0)": q, "v(inp0)": pad, "v(ck0)": clock}, folder=None)


@pytest.mark.parametrize("rising", [True, False])
def test_vernier_readings_known_answer(rising):
    vref, low, high = 0.12, 0.08, 0.16
    base = low if rising else high
    steps = [30e-12, 20e-12, 10e-12]                        # late to early, as the deck runs them
    schedule = [(base, None)] + [(base, step) for step in steps]
    readings = blocks.vernier_readings(synthetic_run(schedule, vref, sampled_ps=8.0), schedule, vref, VDD)
    assert [reading[0] for reading in readings] == [rising] * 3
    # step crossing 3 ps after its source time, ck 14 ps after its source edge
    assert [reading[2] for reading in readings] == pytest.approx([19.0, 9.0, -1.0], abs=0.01)
    # steps after the 8 ps instant leave the old state
    assert [reading[3] for reading in readings] == [1, 1, 0]


def test_vernier_readings_fail_on_a_missing_step():
    vref = 0.12
    schedule = [(0.08, None), (0.08, 20e-12)]
    run = synthetic_run(schedule, vref, sampled_ps=8.0)
    run.vectors["v(inp0)"][:] = 0.08
    with pytest.raises(measure.MeasureError):
        blocks.vernier_readings(run, schedule, vref, VDD)


def test_staircase_decisions_read_each_level():
    levels = [0.0, VDD, VDD, 0.0]
    time = np.arange(0.0, blocks.edge_time(len(levels)) + 1e-12, 1e-12)
    q = np.zeros_like(time)
    for index, level in enumerate(levels):
        q = np.where(time >= blocks.edge_time(index) + 20e-12, level, q)
    run = Result(measures={}, scale=time, vectors={"v(q0)": q}, folder=None)
    assert blocks.staircase_decisions(run, len(levels), VDD) == [0, 1, 1, 0]
    with pytest.raises(measure.MeasureError):
        blocks.staircase_decisions(run, len(levels) + 1, VDD)     # past the run's end


def test_threshold_sequence_reads_each_level_after_a_preset():
    bounds = [[-4.0, 4.0], [0.0, 8.0]]
    levels, reads = blocks.threshold_sequence(bounds, 3, 3)
    below, above = -4.0 - blocks.PRESET_MV, 8.0 + blocks.PRESET_MV
    assert levels == pytest.approx([below] * blocks.WARM_CYCLES + [-2.0, below, 0.0, below, 2.0,
                                                                   above, 6.0, above, 4.0, above, 2.0])
    assert reads == [2, 4, 6, 8, 10, 12]
    assert reads[0] == blocks.WARM_CYCLES
    levels, reads = blocks.threshold_sequence(bounds, 0, 1)
    assert levels == pytest.approx([above] * blocks.WARM_CYCLES + [4.0])
    assert reads == [2]


def test_span_sequence_reads_each_end_both_ways():
    levels, reads = blocks.span_sequence(-6.4, 6.4)
    read = [levels[index] for index in reads]
    assert read == pytest.approx([-6.4, -3.2, 0.0, 3.2, 6.4, 6.4, 3.2, 0.0, -3.2, -6.4])
    presets = [levels[index - 1] for index in reads]
    assert presets == pytest.approx([-6.4 - blocks.PRESET_MV] * 5 + [6.4 + blocks.PRESET_MV] * 5)


def firmness_slicer(after_low, after_high, levels, near=0.3, shift=0.25):
    """A hysteretic slicer whose threshold rises by shift after a decision on a level within near of its own."""
    decided, last = [0], math.inf
    for level in levels[1:]:
        threshold = (after_high if decided[-1] else after_low) + (shift if last < near else 0.0)
        decided.append(int(level > threshold))
        last = abs(level - threshold)
    return decided


def test_presets_read_the_firm_thresholds_of_a_slicer_that_remembers_firmness():
    infinite = [[-math.inf, math.inf], [-math.inf, math.inf]]
    # back to back, 1.52 follows a low decision 0.1 from its threshold and reads low 0.12 above a high at 1.40
    back_to_back = [-2.0, -2.0, 1.4, 3.0, 1.8, 1.52]
    assert firmness_slicer(1.3, 1.9, back_to_back) == [0, 0, 1, 1, 0, 0]
    with pytest.raises(measure.MeasureError):
        measure.history_bounds(back_to_back, firmness_slicer(1.3, 1.9, back_to_back), 2, infinite, tolerance=0.1)
    # after presets every read follows a firm decision and brackets the firm thresholds
    bounds = [[1.0, 1.8], [1.6, 2.4]]
    levels, reads = blocks.threshold_sequence(bounds, 3, 3)
    decided = firmness_slicer(1.3, 1.9, levels)
    assert [decided[index] for index in reads] == [0, 1, 1, 1, 1, 0]
    assert measure.history_bounds(levels, decided, 2, bounds, tolerance=0.1) == [[1.2, 1.4], [1.8, 2.0]]
    # a low at 1.6 after a high at 1.4, both after presets, still fails
    decided[reads[2]] = 0
    with pytest.raises(measure.MeasureError):
        measure.history_bounds(levels, decided, 2, bounds, tolerance=0.1)


def test_events_source_refuses_overlapping_ramps():
    text = blocks.events_source(0.1, [(100e-12, 0.2), (200e-12, 0.1)])
    assert text == "PWL(0 0.1 1e-10 0.1 1.15e-10 0.2 2e-10 0.2 2.15e-10 0.1)"
    with pytest.raises(SimulationError):
        blocks.events_source(0.1, [(100e-12, 0.2), (120e-12, 0.1)])


# ============================================================================
# Operating point
# ============================================================================

def nodesets_of(body):
    found = {}
    for line in body.splitlines():
        if line.startswith(".nodeset"):
            for item in line.split()[1:]:
                node, value = item.split("=", 1)
                found[node] = value
    return found


@pytest.mark.parametrize("vref", [0.12, 0.11])
def test_sequence_deck_starts_the_slicer_in_reset(vref):
    deck = blocks.staircase_deck("stair", blocks.Setup(vref=vref), [0.0, 1.0, -1.0])
    found = nodesets_of(deck.body)
    assert found["v(ck0)"] == "0" and found["v(clockin)"] == "0" and found["v(clockmid)"] == "{vdd}"
    assert found["v(xslicer0.ckn)"] == "{vdd}"
    assert float(found["v(xslicer0.tail)"]) == pytest.approx(vref + 0.02)
    assert found["v(tp0)"] == found["v(tn0)"] == "0.025"
    assert found["v(xslicer0.apb)"] == found["v(xslicer0.amb)"] == "{vdd}"
    assert found["v(xslicer0.ap)"] == found["v(xslicer0.am)"] == "0"
    # The keepers start balanced, so q and qb get no nodeset
    assert "v(q0)" not in found and "v(qb0)" not in found
    # Every top-level node named in a nodeset is a net of the deck
    nets = set()
    for line in deck.body.splitlines():
        if line and line[0] in "NRVX":
            nets.update(line.split()[1:])
    for node in found:
        name = node[2:-1]
        if "." not in name:
            assert name in nets, name


def test_decision_deck_sets_every_copy():
    setup = blocks.Setup(vref=0.12, cal=True)
    deck = blocks.decision_deck("two", setup, ["0.12", "0.13"], (1, 2))
    found = nodesets_of(deck.body)
    for k in (0, 1):
        assert found[f"v(ck{k})"] == "0" and found[f"v(xslicer{k}.ckn)"] == "{vdd}"
        assert float(found[f"v(xslicer{k}.tail)"]) == pytest.approx(0.14)
