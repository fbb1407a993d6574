# ----------------------------------------------------------------------------
# test_cosim_tables.py   slicer input tables of the lane emulation
# ----------------------------------------------------------------------------

import copy
import dataclasses

import numpy as np
import pytest

from cosim import run, tables
from model import prbs

UNIT   = 125e-12
CODE   = 2 * UNIT / tables.CODES
DELAY  = 100e-12
LOW    = 0.02
HIGH   = 0.22
TIME   = np.arange(0.0, 1e-9, 0.25e-12)


def ideal_case(**overrides):
    """A step that jumps at DELAY, an ideal interpolator and no neighbours."""
    rise = np.where(TIME >= DELAY, HIGH, LOW)
    case = {"unit_interval": UNIT, "time": TIME.tolist(), "rise": rise.tolist(),
            "fall": (HIGH + LOW - rise).tolist(), "neighbour_rise": [], "neighbour_fall": [],
            "vref": 0.5 * (LOW + HIGH), "data_delay": (np.arange(tables.CODES) * CODE).tolist(),
            "duty_error": 0.0, "sampling_instant": 7e-12, "path_offset": 0.0, "trim_lsb": 2.5e-3,
            "offsets": {"even": 0.03, "odd": -0.02, "scan": 0.001}}
    case.update(overrides)
    return case


def expected_volts(times):
    """+-100 mV of the bit in flight at each time, and the distance to its nearest transition."""
    pattern = prbs.generate(tables.PATTERN, 7, tables.VICTIM_SEED)
    position = (times - DELAY) / UNIT
    bits = pattern[np.floor(position).astype(int) % tables.PATTERN]
    edge = np.abs(position - np.rint(position)) * UNIT
    return (bits - 0.5) * (HIGH - LOW), edge


# ============================================================================
# Known tables
# ============================================================================

def test_ideal_step_gives_the_bit_at_every_sample():
    built = tables.build(ideal_case(), np.zeros(tables.BITS))
    sampler = built.samplers[0]
    for slicer in tables.SLICERS:
        times = tables.sample_times(sampler, slicer)
        volts, edge = expected_volts(times)
        found = built.volts[0, tables.SLICERS.index(slicer)]
        clear = edge > 0.5e-12
        assert np.allclose(found[clear], volts[clear], atol=1e-6)
        assert clear.mean() > 0.95


def test_sample_n_of_code_c_at_its_instant():
    case = ideal_case()
    sampler = tables.sampler_of(case)
    times = tables.sample_times(sampler, "odd")
    assert times[5, 3] == pytest.approx(5 * CODE + 7e-12 + UNIT + (3 + tables.FIRST_PERIOD) * 2 * UNIT)


def test_skew_delays_the_data_by_whole_codes():
    skews = np.zeros(tables.BITS)
    skews[3] = CODE
    built = tables.build(ideal_case(), skews)
    late, on_time = built.volts[3, 0], built.volts[0, 0]
    assert np.allclose(late[1:], on_time[:-1], atol=1e-6)
    assert not np.allclose(late[:-1], on_time[:-1], atol=1e-6)


def test_counts_in_tenths_of_a_millivolt():
    built = tables.build(ideal_case(), np.zeros(tables.BITS))
    counts = tables.table_counts(built)
    assert np.abs(counts).max() == 1000
    assert np.count_nonzero(np.abs(counts) == 1000) > 0.9 * counts.size


def test_sample_bits_follow_the_pattern():
    built = tables.build(ideal_case(), np.zeros(tables.BITS))
    volts, bits = built.volts[0, 0], built.bits[0, 0]
    decided = volts > 0
    assert np.mean(decided == bits) > 0.95


# ============================================================================
# Settings and files
# ============================================================================

def test_settings_words_in_microvolts(tmp_path):
    case = ideal_case()
    lane = tables.Lane.draw(3)
    built = tables.write(tmp_path, case, np.zeros(tables.BITS), lane)
    words = tables.settings_words(case, built, lane)
    assert words[0] == 2500 and words[1] in (1562, 1563)
    assert words[4] == 2000
    first = tables.GLOBAL_WORDS
    assert list(words[first:first + 3]) == [30000, -20000, 1000]
    lines = (tmp_path / "table.hex").read_text().split()
    assert len(lines) == tables.BITS * 3 * tables.CODES * tables.PATTERN
    assert all(len(line) == 4 for line in lines)


def test_low_level_and_window_file(tmp_path):
    case = ideal_case()
    built = tables.write(tmp_path, case, np.zeros(tables.BITS), tables.Lane.draw(3))
    words = tables.settings_words(case, built, tables.Lane.draw(3))
    assert words[5] == -100000
    lines = (tmp_path / "window.hex").read_text().split()
    assert len(lines) == (1 << tables.WINDOW_BITS) + tables.BITS * 3 * tables.CODES


# ============================================================================
# Windows of the transmitted stream
# ============================================================================

def test_window_holds_the_earliest_bit_first():
    bits = np.zeros(16, dtype=np.int8)
    bits[4] = 1
    assert tables.window_of(bits, 5) == 1 << 4
    assert tables.window_of(bits, 3) == 1 << 6
    assert tables.window_of(bits, 9) == 1 << 0


def test_every_window_but_zeros_has_a_position():
    pattern = prbs.generate(tables.PATTERN, 7, tables.VICTIM_SEED)
    positions = tables.window_positions(pattern)
    assert positions[0] == tables.NO_POSITION
    assert sorted(positions[1:]) == list(range(tables.PATTERN))
    # The all-ones seed begins 0000001, so the window ending on that one is decided at position 5
    assert positions[1 << 6] == 5


def test_window_lookup_returns_each_sample():
    """The lane emulation's lookup, n = 64 (position - first) mod 127, gives back every table sample."""
    skews = np.zeros(tables.BITS)
    skews[2] = 9 * CODE
    built = tables.build(ideal_case(), skews)
    words = tables.window_words(built)
    positions, first = words[:1 << tables.WINDOW_BITS], words[1 << tables.WINDOW_BITS:]
    first = first.reshape(tables.BITS, 3, tables.CODES)
    for bit in (0, 2):
        for slicer in range(3):
            for code in (0, 17, 63):
                windows = tables.window_of(built.pattern, built.index[bit, slicer, code])
                found = ((positions[windows] - first[bit, slicer, code]) % tables.PATTERN * 64) % tables.PATTERN
                assert np.array_equal(found, np.arange(tables.PATTERN))


def test_pattern_with_a_repeated_window_fails():
    pattern = prbs.generate(tables.PATTERN, 7, tables.VICTIM_SEED).copy()
    pattern[40] ^= 1
    with pytest.raises(tables.CaseError):
        tables.window_positions(pattern)


def test_samples_not_two_bits_apart_fail():
    built = tables.build(ideal_case(), np.zeros(tables.BITS))
    index = built.index.copy()
    index[3, 1, 5, 7] += 1
    with pytest.raises(tables.CaseError):
        tables.first_indices(dataclasses.replace(built, index=index))


def test_negative_values_are_twos_complement(tmp_path):
    tables.write_hex(tmp_path / "values.hex", [-1, 1, -1000], 4)
    assert (tmp_path / "values.hex").read_text().split() == ["ffff", "0001", "fc18"]


def test_given_scan_lsb_is_kept():
    assert tables.scan_lsb(ideal_case(scan_lsb=1.9e-3)) == 1.9e-3
    assert tables.scan_lsb(ideal_case()) * 64 >= 0.1


def test_lane_draw_is_fixed_by_its_seed():
    first, second = tables.Lane.draw(11), tables.Lane.draw(11)
    assert np.array_equal(first.phases, second.phases) and first.tx_phase == second.tx_phase
    assert not np.array_equal(first.phases, tables.Lane.draw(12).phases)


# ============================================================================
# Garbled input
# ============================================================================

@pytest.mark.parametrize("garble", [
    lambda case: case.pop("rise"),
    lambda case: case.pop("offsets"),
    lambda case: case["offsets"].pop("scan"),
    lambda case: case.update(data_delay=case["data_delay"][:40]),
    lambda case: case.update(data_delay=[float("nan")] * tables.CODES),
    lambda case: case.update(trim_lsb=-2.5e-3),
    lambda case: case.update(vref=float("inf")),
    lambda case: case.update(fall=case["rise"]),
])
def test_garbled_case_fails(garble):
    case = copy.deepcopy(ideal_case())
    garble(case)
    with pytest.raises(tables.CaseError):
        tables.build(case, np.zeros(tables.BITS))


def test_wrong_skew_count_fails():
    with pytest.raises(tables.CaseError):
        tables.build(ideal_case(), np.zeros(tables.BITS - 1))


def test_lane_out_of_range_fails():
    lane = tables.Lane.draw(1)
    lane.loop_delays[0] = 16
    with pytest.raises(tables.CaseError):
        lane.check()


def test_case_that_is_not_a_dict_fails():
    with pytest.raises(tables.CaseError):
        tables.check_case([1, 2, 3])


# ============================================================================
# Results of a cocotb run
# ============================================================================

RESULTS = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="test_a">
<testcase classname="test_a" name="first" />
<testcase classname="test_a" name="second"><failure message="wrong" /></testcase>
<testcase classname="test_b" name="third"><skipped /></testcase>
<testcase classname="test_b" name="fourth"><error message="crash" /></testcase>
</testsuite></testsuites>"""


def test_outcomes_of_every_case(tmp_path):
    (tmp_path / "results.xml").write_text(RESULTS)
    assert run.outcomes(tmp_path / "results.xml") == {
        "test_a.first": "passed", "test_a.second": "failed", "test_b.third": "failed", "test_b.fourth": "failed"}


def test_missing_results_fail(tmp_path):
    with pytest.raises(run.RunError):
        run.outcomes(tmp_path / "results.xml")


def test_garbled_results_fail(tmp_path):
    (tmp_path / "results.xml").write_text(RESULTS[:200])
    with pytest.raises(run.RunError):
        run.outcomes(tmp_path / "results.xml")
