# ----------------------------------------------------------------------------
# test_model_training.py   offset calibration and deskew on the code circle
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import case as model_case
from model import prbs
from model.link import CODES, Link, Sampler, eye, eye_centres
from model.prbs import generate
from model.training import (GRID_GUARD, OFF_GRID, TrainingError, calibrate_case, calibrate_offset,
                            centring_error, deskew, edge, off_grid_skews, quarter_code, scan_errors, scan_stream,
                            sweep, train, train_bits, worst_of, worst_of_parts)

UNIT = 125e-12
CODE = 2 * UNIT / CODES


# ============================================================================
# Offset calibration
# ============================================================================

@pytest.mark.parametrize("offset", [0.040, -0.040, 0.0123, -0.0371])
@pytest.mark.parametrize("volts_per_code", [2e-3, -2e-3])
def test_trim_within_one_code(offset, volts_per_code):
    result = calibrate_offset(offset, volts_per_code)
    assert abs(result.residual) <= abs(volts_per_code) + 1e-12
    assert result.residual == pytest.approx(offset + result.code * volts_per_code)
    assert not result.flagged


def test_noise_picks_the_nearer_code():
    result = calibrate_offset(0.0105, -2e-3, noise=2e-3, decisions=4000)
    assert result.code == 5 and result.residual == pytest.approx(0.0005)


def test_offset_binary_convention():
    result = calibrate_offset(0.040, -2e-3, first_code=0, last_code=63, zero_code=32)
    assert result.code == 52 and result.residual == pytest.approx(0.0)


@pytest.mark.parametrize("offset, code", [(0.100, 31), (-0.100, -32)])
def test_offset_beyond_range_is_flagged(offset, code):
    result = calibrate_offset(offset, -2e-3)
    assert result.flagged and result.code == code


# ============================================================================
# Edge estimate
# ============================================================================

def test_edge_to_a_quarter_code():
    assert edge(9, 10, 11, 2, 6) == 9.5
    assert edge(9, 10, 11, 1, 5) == 9.75
    assert edge(9, 10, 11, 3, 4) == 9.0
    assert edge(-9, -10, -11, 1, 5) == -9.75
    assert edge(9, 10, 11, 30, 30) == 9.5
    assert edge(9, 10, 11, 3, None) == 9.5


# ============================================================================
# Deskew on synthetic eyes
# ============================================================================

def circular(codes):
    """Distance to the nearest multiple of 32 codes, where the slicers swap bits."""
    return (codes + CODES / 4) % (CODES / 2) - CODES / 4


def eyes(first_centre, second_centre, first_half=10.0, second_half=10.0, slope=6, cap=60):
    """Checker errors growing with the distance past each eye's edge, in codes."""
    def errors_at(code, previous=None):
        assert 0 <= code < CODES
        counts = []
        for centre, half in ((first_centre, first_half), (second_centre, second_half)):
            distance = abs((code - centre + CODES / 2) % CODES - CODES / 2)
            counts.append(min(cap, int(round(slope * max(0.0, distance - half)))))
        return min(counts)
    return errors_at


@pytest.mark.parametrize("centre", [62, 63, 0, 1, 62.5, 0.25])
def test_eyes_across_the_wrap(centre):
    result = deskew(eyes(centre, (centre + 32) % CODES))
    assert circular(result.centre - centre) == pytest.approx(0.0, abs=1e-9)
    assert circular(result.data_code - np.floor(centre + 0.5)) == 0
    assert result.scan_code == result.data_code


@pytest.mark.parametrize("skew", [-16, -8.25, 8.25, 16])
def test_skews_to_half_a_unit_interval(skew):
    centre = (20 + skew) % CODES
    result = deskew(eyes(centre, (centre + 32) % CODES))
    assert circular(result.centre - centre) == pytest.approx(0.0, abs=1e-9)


def test_lock_after_failed_tries():
    result = deskew(eyes(21, 53, 5, 5))
    assert result.eyes[0].lock == 16
    assert result.centre == pytest.approx(21)


def test_duty_error_is_split():
    result = deskew(eyes(10, 45))
    assert result.eyes[0].centre == pytest.approx(10) and result.eyes[1].centre == pytest.approx(45)
    assert result.centre == pytest.approx(11.5) and result.data_code == 12


@pytest.mark.parametrize("halves", [(12.0, 6.0), (6.0, 12.0)])
def test_unequal_eyes_in_either_order(halves):
    result = deskew(eyes(5, 39, *halves))
    assert result.centre == pytest.approx(6.0)
    assert {eye.centre for eye in result.eyes} == {5.0, 39.0}


def test_unequal_eyes_whichever_locks_first():
    first = deskew(eyes(2, 36, 9, 5))
    second = deskew(eyes(36, 2, 5, 9))
    assert first.centre == second.centre == pytest.approx(3.0)


def with_noise(errors_at, noisy):
    """Counts of errors_at with the codes in noisy reading one error instead of none."""
    def counted(code, previous=None):
        errors = errors_at(code, previous)
        return 1 if code in noisy and errors == 0 else errors
    return counted


@pytest.mark.parametrize("centre, noisy, code", [(12.5, {1}, 13), (51.5, {63}, 52)])
def test_noise_error_next_to_a_lock_at_the_edge(centre, noisy, code):
    # The lock at 0 is the eye's left edge for the first centre and its right
    # edge for the second, and one error on the eye's side must not end the side.
    clean = deskew(eyes(centre, (centre + 32) % CODES, 12.5, 12.5))
    result = deskew(with_noise(eyes(centre, (centre + 32) % CODES, 12.5, 12.5), noisy))
    assert result.eyes[0].lock == clean.eyes[0].lock == 0
    assert result.eyes[0].centre == clean.eyes[0].centre == centre
    assert result.data_code == clean.data_code == code


def test_noise_error_at_the_reach_leaves_the_side_open():
    def arcs(code, previous=None):
        inside = code <= 5 or 30 <= code or 14 <= code <= 27
        return 0 if inside else 6
    eye = deskew(with_noise(arcs, {34})).eyes[0]
    assert (eye.lock, eye.left, eye.right) == (0, -31.5, 5.5)


def test_closed_and_open_eyes_raise():
    with pytest.raises(TrainingError):
        deskew(lambda code, previous: 5)
    with pytest.raises(TrainingError):
        deskew(lambda code, previous: 0)


# ============================================================================
# Deskew on the link model
# ============================================================================

TIME = np.arange(0.0, 2e-9, 0.25e-12)


def model_link():
    shape = 1 - np.exp(-np.clip(TIME - 140e-12, 0, None) / 35e-12)
    return Link(TIME, 0.02 + 0.2 * shape, 0.22 - 0.2 * shape)


def sampler(path_offset=0.0, duty_error=0.0):
    """Interpolator blending i, q, ib, qb, the inverted phases late by the clock's duty error."""
    knots = np.array([0.0, 0.25, 0.5, 0.75, 1.0]) * 2 * UNIT + np.array([0, 0, 1, 1, 0]) * duty_error
    delays = np.interp(np.arange(CODES), np.arange(0, CODES + 1, CODES // 4), knots)
    # ckb follows ib for codes on i and q, and i for codes on ib and qb
    upper = np.arange(CODES) >= CODES // 2
    return Sampler(delays, 5e-12, path_offset, 0.12, duty_error=np.where(upper, -duty_error, duty_error))


BITS = generate(2 * 127 + 16)


@pytest.mark.parametrize("skew", [-0.5 * UNIT, -0.25 * UNIT, 0.0, 0.3 * UNIT, 0.5 * UNIT])
def test_model_centres_every_skew(skew):
    link, timing = model_link(), sampler(path_offset=-skew)
    result = train(link, timing, BITS)
    even, odd = centring_error(link, timing, result.data_code, BITS)
    # Half a code of rounding, and half a code of edge since this link's edges are sharp
    assert even < CODE and odd < CODE


def test_model_splits_the_clock_duty_error():
    link, timing = model_link(), sampler(duty_error=8e-12)
    result = train(link, timing, BITS)
    even, odd = centring_error(link, timing, result.data_code, BITS)
    assert even == pytest.approx(4e-12, abs=0.75 * CODE)
    assert odd == pytest.approx(4e-12, abs=0.75 * CODE)


# ============================================================================
# Interpolator's own duty error and the scan slicer's instant
# ============================================================================

def test_interpolator_duty_error_is_booked_whole_on_the_odd_slicer():
    # The scan slicer times its eyes on rising edges alone, so a falling edge
    # 6 ps late at every code leaves the whole 6 ps on the odd slicer.
    link = model_link()
    timing = sampler()
    own = Sampler(timing.data_delay, timing.sampling_instant, timing.path_offset, timing.vref,
                  duty_error=np.full(CODES, 6e-12))
    result = train(link, own, BITS)
    even, odd = centring_error(link, own, result.data_code, BITS)
    assert even < CODE
    assert odd == pytest.approx(6e-12, abs=0.75 * CODE)


@pytest.mark.parametrize("later", [3e-12, -3e-12])
def test_scan_instant_offsets_the_data_slicers(later):
    link = model_link()
    timing = sampler()
    scan_late = Sampler(timing.data_delay, timing.sampling_instant, timing.path_offset, timing.vref,
                        scan_sampling_instant=timing.sampling_instant + later)
    result = train(link, scan_late, BITS)
    centre = link_eye(link, scan_late, result.data_code)
    # Training centres the scan slicer, so the data slicers sit off by the difference
    assert centre == pytest.approx(later, abs=0.75 * CODE)


def link_eye(link, timing, code):
    return eye(link, timing, BITS, code).centre_even


# ============================================================================
# Training from a model case
# ============================================================================

def model_case_of(link, timing):
    return {"unit_interval": UNIT, "time": link.time.tolist(), "rise": link.rise.tolist(),
            "fall": link.fall.tolist(), "neighbour_rise": [], "neighbour_fall": [], "vref": timing.vref,
            "data_delay": timing.data_delay.tolist(), "duty_error": 0.0,
            "sampling_instant": timing.sampling_instant, "path_offset": timing.path_offset,
            "trim_lsb": -2.5e-3, "offsets": {"even": 0.04, "odd": -0.04, "scan": 0.003}}


def test_train_bits_follows_each_skew():
    link, timing = model_link(), sampler()
    case = model_case_of(link, timing)
    skews = [-0.5 * UNIT, 0.0, 0.5 * UNIT]
    trained = train_bits(case, skews)
    assert [entry["skew"] for entry in trained] == skews
    assert trained[1]["trim"] == {"even": 48, "odd": 16, "scan": 33}
    # Data half a UI later moves the code by 16 codes, on a circle of 32 where the slicers swap bits
    step = [(trained[k + 1]["data_code"] - trained[k]["data_code"]) % (CODES // 2) for k in range(2)]
    assert all(abs(value - 16) <= 1 for value in step)
    for entry in trained:
        assert entry["scan_code"] == entry["data_code"]


def test_train_bits_refuses_a_garbled_case():
    link, timing = model_link(), sampler()
    case = model_case_of(link, timing)
    del case["trim_lsb"]
    with pytest.raises(ValueError):
        train_bits(case, [0.0])
    case = model_case_of(link, timing)
    case["offsets"] = {"even": 0.0, "odd": 0.0}
    with pytest.raises(ValueError):
        train_bits(case, [0.0])


# ============================================================================
# Scan errors and eye centres read from one waveform
# ============================================================================

def stream_errors(link, timing, bits, noise):
    """errors_at from scan_stream, one waveform a visit."""
    order, period, state = prbs.PRBS7[0], 2 * UNIT, {}

    def errors_at(code, previous=None):
        start = timing.first_sample(code, "scan") % period
        if previous is not None:
            before = state["starts"][previous]
            start = before + (start - before + period / 2) % period - period / 2
        decided = scan_stream(link, timing, bits, start, noise=noise)
        if previous is None:
            if not decided[:order].any():
                return decided.size - order
            state["reference"] = prbs.extend(decided[:order], decided.size, order)
            state["starts"] = {}
        state["starts"][code] = start
        return prbs.check_locked(decided[order:], state["reference"][order:])
    return errors_at


def logged(errors_at):
    visits = []

    def logging(code, previous=None):
        errors = errors_at(code, previous)
        visits.append((code, previous, int(errors)))
        return errors
    return logging, visits


@pytest.mark.parametrize("noise", [0.0, 4e-3])
@pytest.mark.parametrize("skew", [-0.4137 * UNIT, 0.2291 * UNIT])
def test_scan_errors_equal_the_stream(skew, noise):
    link = model_link()
    timing = Sampler(sampler().data_delay, 5e-12, -skew, 0.12, duty_error=3e-12)
    tabled, tabled_visits = logged(scan_errors(link, timing, BITS, noise=noise))
    streamed, streamed_visits = logged(stream_errors(link, timing, BITS, noise))
    assert deskew(tabled) == deskew(streamed)
    assert tabled_visits == streamed_visits
    assert any(errors > 0 for _, _, errors in tabled_visits)


def test_eye_centres_equal_the_eye():
    link = model_link()
    timings = [sampler(path_offset=-0.31 * UNIT), sampler(path_offset=0.17 * UNIT, duty_error=5e-12)]
    codes = [7, 40]
    centres = eye_centres(link, timings, codes, BITS)
    for row, timing, code in zip(centres, timings, codes):
        result = eye(link, timing, BITS, code)
        assert tuple(row) == (result.centre_even, result.centre_odd)
    assert centres[0, 0] != centres[1, 0]
    with pytest.raises(ValueError):
        eye_centres(link, timings, codes[:1], BITS)


# ============================================================================
# Skews off the grid
# ============================================================================

def test_off_grid_skews_repeat_with_the_seed():
    first, again = off_grid_skews(UNIT), off_grid_skews(UNIT)
    assert first.size == OFF_GRID and np.array_equal(first, again)
    assert not np.array_equal(first, off_grid_skews(UNIT, seed=2))


def test_off_grid_skews_lie_between_grid_points():
    skews = off_grid_skews(UNIT)
    step = quarter_code(UNIT)
    assert step == pytest.approx(CODE / 4)
    quarters = skews / step
    assert np.all(np.abs(quarters - np.rint(quarters)) > GRID_GUARD)
    assert np.all(np.abs(skews) < 0.5 * UNIT)
    # Spread over the whole span, not bunched in a few quarter codes
    assert skews.min() < -0.4 * UNIT and skews.max() > 0.4 * UNIT
    assert np.unique(np.floor(quarters)).size > OFF_GRID // 2


def test_off_grid_skews_refuse_no_count():
    with pytest.raises(ValueError):
        off_grid_skews(UNIT, count=0)


def test_sweep_centres_skews_off_the_grid():
    link, timing = model_link(), sampler()
    case = model_case_of(link, timing)
    skews = off_grid_skews(UNIT, count=4)
    trained, errors = sweep(case, skews)
    assert [entry["skew"] for entry in trained] == list(skews)
    assert errors.shape == (4,) and np.all(errors < CODE)

    # Data later by a skew moves the code up by as many codes, on the circle of 32
    zero = train_bits(case, [0.0])[0]["data_code"]
    for skew, entry in zip(skews, trained):
        assert abs(circular(entry["data_code"] - zero - skew / CODE)) <= 1

    # Each error is the worse of the even and odd centring at its skew
    residuals = {slicer: trim.residual for slicer, trim in calibrate_case(case).items()}
    for skew, entry, error in zip(skews, trained, errors):
        skewed = model_case.sampler_of(case, residuals, skew)
        assert error == max(centring_error(link, skewed, entry["data_code"], model_case.patterns()["victim"]))


@pytest.mark.parametrize("key", ["vref", "data_delay", "offsets", "unit_interval"])
def test_sweep_refuses_a_missing_case_field(key):
    case = model_case_of(model_link(), sampler())
    del case[key]
    with pytest.raises(ValueError):
        sweep(case, off_grid_skews(UNIT, count=2))


# ============================================================================
# Worst centring
# ============================================================================

@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    errors = np.array([3e-12, 9e-12, 5e-12])[::order]
    skews = np.array([-10e-12, 20e-12, 40e-12])[::order]
    worst = worst_of("sweep", errors, skews)
    assert (worst.part, worst.error, worst.skew, worst.count) == ("sweep", 9e-12, 20e-12, 3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_part_in_either_order(order):
    parts = [worst_of("logic", [7e-12], [1e-12]), worst_of("off_grid", [11e-12, 2e-12], [3e-12, 5e-12])]
    worst = worst_of_parts(parts[::order])
    assert (worst.part, worst.error, worst.skew) == ("off_grid", 11e-12, 3e-12)


@pytest.mark.parametrize("errors, skews", [([], []), ([1e-12, 2e-12], [0.0]), ([np.nan], [0.0]),
                                           ([1e-12], [np.inf]), ([-1e-12], [0.0])])
def test_worst_refuses_garbled_errors(errors, skews):
    with pytest.raises(ValueError):
        worst_of("part", errors, skews)


def test_worst_of_no_part_fails():
    with pytest.raises(ValueError):
        worst_of_parts([])
