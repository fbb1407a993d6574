# ----------------------------------------------------------------------------
# test_slicer_measure.py   tests of the slicer measurements
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import slicer as measure  # noqa: E402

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
# Flip point and bisection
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


def test_narrow_follows_the_flip():
    # a threshold at +3.3 mV searched between -16 and +16 mV
    bracket = [-16.0, 16.0]
    for _ in range(10):
        middle = sum(bracket) / 2
        share = 1.0 if middle > 3.3 else 0.0
        bracket = measure.narrow(bracket, middle, share, rising=True)
    assert bracket[0] <= 3.3 <= bracket[1]
    assert bracket[1] - bracket[0] == pytest.approx(32 / 1024)


def test_narrow_falling_share():
    # a rising step sampled at +7 ps: an earlier step is decided high
    bracket = [-40.0, 40.0]
    for _ in range(12):
        middle = sum(bracket) / 2
        share = 1.0 if middle < 7.0 else 0.0
        bracket = measure.narrow(bracket, middle, share, rising=False)
    assert sum(bracket) / 2 == pytest.approx(7.0, abs=0.02)


@pytest.mark.parametrize("bracket, point, share", [
    ([0, 1], 2, 1), ([1, 0], 0.5, 1), ([0, 1], 0.5, None), ([0, 1], 0.5, 1.5), (None, 0.5, 1)])
def test_narrow_fails_on_bad_input(bracket, point, share):
    with pytest.raises(measure.MeasureError):
        measure.narrow(bracket, point, share)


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
