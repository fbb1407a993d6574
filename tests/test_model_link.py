# ----------------------------------------------------------------------------
# test_model_link.py   superposition, sampling and eye of the link model
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model.link import (CODES, Link, Sampler, clock_crosstalk, decisions, eye, eye_at_bits, sample_offset,
                        low_pass, sample_plan)
from model.prbs import generate

UNIT  = 125e-12
TIME  = np.arange(0.0, 2.5e-9, 0.25e-12)
LOW   = 0.02
HIGH  = 0.22
TAU   = 40e-12
DELAY = 150e-12


def first_order(time, delay=0.0, tau=TAU):
    return 1 - np.exp(-np.clip(time - delay, 0, None) / tau)


def bump(time, peak, at, width=12e-12):
    return peak * np.exp(-((time - at) / width) ** 2) * (time > 0)


def make_link(neighbours=((),), tau=TAU, delay=DELAY, duty_error=0.0):
    rise = LOW + (HIGH - LOW) * first_order(TIME, delay, tau)
    fall = HIGH - (HIGH - LOW) * first_order(TIME, delay, tau)
    return Link(TIME, rise, fall, *neighbours, duty_error=duty_error)


def uniform_sampler(**overrides):
    settings = dict(data_delay=np.arange(CODES) * 2 * UNIT / CODES, sampling_instant=5e-12,
                    path_offset=0.0, vref=0.5 * (LOW + HIGH))
    settings.update(overrides)
    return Sampler(**settings)


# ============================================================================
# Superposition
# ============================================================================

def test_single_transition_reproduces_the_step():
    link = make_link()
    bits = np.array([0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1])
    time = np.linspace(0.0, 2.8e-9, 2001)
    expected = np.interp(time - 3 * UNIT, TIME, link.rise, left=LOW)
    assert np.allclose(link.waveform(bits, time=time), expected, atol=1e-9)


def test_single_falling_transition_reproduces_the_step():
    link = make_link()
    bits = np.array([1, 1, 0] + [0] * 20)
    time = np.linspace(0.0, 2.8e-9, 2001)
    expected = np.interp(time - 2 * UNIT, TIME, link.fall, left=HIGH)
    assert np.allclose(link.waveform(bits, time=time), expected, atol=1e-9)


def test_alternating_pattern_matches_the_closed_form():
    link = make_link(delay=0.0)
    bits = np.arange(40) % 2
    ratio = np.exp(-UNIT / TAU)
    swing = HIGH - LOW
    # Settled 1010: a one ends at swing / (1 + r), a zero at swing r / (1 + r)
    top, bottom = LOW + swing / (1 + ratio), LOW + swing * ratio / (1 + ratio)
    k = 31
    ends = np.array([(k + 1) * UNIT, (k + 2) * UNIT])
    assert np.allclose(link.waveform(bits, time=ends), [top, bottom], atol=1e-9)
    # Halfway through the one, the level has gone from bottom toward HIGH
    middle = (k + 0.5) * UNIT
    expected = HIGH - (HIGH - bottom) * np.exp(-0.5 * UNIT / TAU)
    assert link.waveform(bits, time=[middle])[0] == pytest.approx(expected, abs=1e-9)


def test_neighbour_terms_add_with_their_sign_and_time():
    peak, at = 0.006, 60e-12
    rise_x, fall_x = bump(TIME, peak, at), bump(TIME, -peak, at)
    link = make_link(((rise_x, rise_x), (fall_x, fall_x)))
    quiet = np.zeros(20, dtype=int)
    first = np.zeros(20, dtype=int)
    first[5:] = 1
    second = np.ones(20, dtype=int)
    second[9:] = 0
    time = np.array([5 * UNIT + at, 9 * UNIT + at, 9 * UNIT + at + 7e-12, 12 * UNIT])
    volts = link.waveform(quiet, (first, second), time) - LOW
    assert volts[0] == pytest.approx(peak, abs=1e-9)
    assert volts[1] == pytest.approx(-peak, abs=1e-9)
    assert volts[2] == pytest.approx(-peak * np.exp(-(7 / 12) ** 2), abs=1e-9)
    assert volts[3] == pytest.approx(0.0, abs=1e-9)
    delayed = link.waveform(quiet, (first, second), time + 20e-12, neighbour_delay=20e-12) - LOW
    assert np.allclose(delayed, volts, atol=1e-9)


@pytest.mark.parametrize("start", [0, 1])
def test_neighbour_first_bit_adds_no_level(start):
    peak, at, tail = 0.006, 60e-12, -0.002
    rise_x, fall_x = bump(TIME, peak, at), bump(TIME, -peak, at) + tail
    link = make_link(((rise_x,), (fall_x,)))
    quiet = np.zeros(20, dtype=int)
    held = np.full(20, start)
    edge = held.copy()
    edge[8:] = 1 - start
    time = np.array([4 * UNIT, 8 * UNIT + at, 15 * UNIT])
    # 2 mV of tail at the fall's start would sit on the victim for the whole pattern
    assert link.waveform(quiet, (held,), time) - LOW == pytest.approx(0.0, abs=1e-9)
    volts = link.waveform(quiet, (edge,), time) - LOW
    assert volts[0] == pytest.approx(0.0, abs=1e-9) and volts[2] == pytest.approx(0.0, abs=1e-9)
    assert volts[1] == pytest.approx(peak if start == 0 else -peak, abs=1e-9)


def test_duty_error_moves_odd_launches():
    link = make_link(duty_error=8e-12)
    assert link.launch(np.array([0, 1, 2, 3])).tolist() == pytest.approx([0, 129e-12, 250e-12, 379e-12])


def test_bad_step_responses_raise():
    rise = LOW + (HIGH - LOW) * first_order(TIME)
    fall = HIGH - (HIGH - LOW) * first_order(TIME)
    with pytest.raises(ValueError):
        Link(TIME, rise, fall[:-1])
    with pytest.raises(ValueError):
        Link(TIME, rise * 0.8, fall)
    with pytest.raises(ValueError):
        Link(TIME, fall, rise)
    garbled = rise.copy()
    garbled[3] = np.nan
    with pytest.raises(ValueError):
        Link(TIME, garbled, fall)
    with pytest.raises(ValueError):
        Link(TIME, rise, fall, (np.zeros_like(TIME),), ())
    with pytest.raises(ValueError):
        Link(TIME, rise, fall, (np.full(TIME.size, 0.02),), (np.zeros_like(TIME),))


# ============================================================================
# Sampling
# ============================================================================

def test_sample_times_of_each_slicer():
    sampler = uniform_sampler(duty_error=3e-12, path_offset=20e-12, scan_delay=np.arange(CODES) * 2 * UNIT / CODES + 1e-12)
    assert sampler.first_sample(8) == pytest.approx(8 * 250e-12 / 64 + 25e-12)
    assert sampler.first_sample(8, "odd") == pytest.approx(8 * 250e-12 / 64 + 25e-12 + UNIT + 3e-12)
    assert sampler.first_sample(8, "scan") == pytest.approx(8 * 250e-12 / 64 + 26e-12)
    assert sampler.first_sample(72) == sampler.first_sample(8)
    with pytest.raises(ValueError):
        sampler.first_sample(8, "data")
    with pytest.raises(ValueError):
        uniform_sampler(data_delay=np.zeros(63))


def test_scan_slicer_samples_at_its_own_instant():
    sampler = uniform_sampler(path_offset=20e-12, scan_sampling_instant=7e-12)
    assert sampler.first_sample(8, "scan") == pytest.approx(8 * 250e-12 / 64 + 27e-12)
    assert sampler.first_sample(8) == pytest.approx(8 * 250e-12 / 64 + 25e-12)
    with pytest.raises(ValueError):
        uniform_sampler(scan_sampling_instant=float("nan"))


def centred_code(link, sampler):
    """Code whose even sample sits mid-bit, found from the model's own delay."""
    target = (link.delay + 0.5 * UNIT - sampler.sampling_instant) % (2 * UNIT)
    return int(round(target / (2 * UNIT / CODES))) % CODES


def test_decisions_at_the_centre_equal_the_bits():
    link, sampler = make_link(), uniform_sampler()
    bits = generate(100)
    code = centred_code(link, sampler)
    for slicer in ("even", "odd", "scan"):
        index, decided = decisions(link, sampler, bits, code, slicer=slicer)
        assert index.size >= 45 and np.array_equal(decided, bits[index])
    index, decided = decisions(link, sampler, bits, code)
    assert np.all(index % 2 == index[0] % 2)
    assert sample_offset(link, sampler, code) == pytest.approx(link.delay + 0.5 * UNIT, abs=2e-12)


def test_threshold_beyond_the_swing_decides_zeros():
    link, sampler = make_link(), uniform_sampler(even_offset=0.2)
    _, decided = decisions(link, sampler, generate(60), centred_code(link, sampler))
    assert not decided.any()
    _, decided = decisions(link, uniform_sampler(), generate(60), centred_code(link, sampler), slicer="scan",
                           scan_threshold=-0.2)
    assert decided.all()


def test_eye_of_a_slow_step_against_the_closed_form():
    link, sampler = make_link(), uniform_sampler()
    bits = generate(140)
    code = centred_code(link, sampler)
    result = eye(link, sampler, bits, code)
    # The next bit's step has not begun at the sample, so the worst one is a lone one after zeros
    elapsed = sample_offset(link, sampler, code) - DELAY
    assert elapsed < UNIT
    expected = (HIGH - LOW) * (1 - 2 * np.exp(-elapsed / TAU))
    assert result.height == pytest.approx(expected, abs=1e-6)
    assert 0.8 * UNIT < result.width < UNIT
    assert result.height_even == pytest.approx(result.height_odd, abs=2e-3)
    assert abs(result.centre_even) < 2 * UNIT / CODES


def test_eye_reports_the_worse_slicer():
    link = make_link()
    sampler = uniform_sampler(duty_error=20e-12)
    result = eye(link, sampler, generate(140), centred_code(link, sampler))
    # Each slicer's own opening is the same, but together they lose the duty error
    assert result.width_odd == pytest.approx(result.width_even, abs=0.5e-12)
    assert result.width == pytest.approx(result.width_even - 20e-12, abs=0.5e-12)
    assert result.centre_odd == pytest.approx(result.centre_even - 20e-12, abs=1e-12)


def test_long_grid_and_short_arrays_agree():
    link = make_link()
    bits = generate(150)
    grid = link.grid(bits.size)
    pieces = [link.waveform(bits, time=grid[i:i + 3000]) for i in range(0, grid.size, 3000)]
    assert grid.size > 4096
    assert np.allclose(link.waveform(bits, time=grid), np.concatenate(pieces), atol=1e-12)


def test_delay_is_the_mid_swing_crossing():
    link = make_link()
    assert link.delay == pytest.approx(DELAY + TAU * np.log(2), abs=0.01e-12)


# ============================================================================
# Eye on chosen bits
# ============================================================================

def chosen_bits(link, sampler, code, count, first=20, last=None):
    last = count - 20 if last is None else last
    chosen = {}
    for slicer in ("even", "odd"):
        index, _ = sample_plan(link, sampler, code, count, slicer)
        chosen[slicer] = index[(index >= first) & (index < last)]
    return chosen


def test_eye_at_every_bit_equals_the_eye():
    link, sampler = make_link(), uniform_sampler()
    bits = generate(140)
    code = centred_code(link, sampler)
    whole = eye(link, sampler, bits, code)
    chosen = chosen_bits(link, sampler, code, bits.size, first=1, last=bits.size - 1)
    result = eye_at_bits(link, sampler, bits, code, chosen)
    assert result.height_even == pytest.approx(whole.height_even, abs=1e-12)
    assert result.width_odd == pytest.approx(whole.width_odd, abs=1e-15)
    assert result.height == min(result.height_even, result.height_odd)


@pytest.mark.parametrize("early", ["even", "odd"])
def test_eye_at_bits_reports_the_worse_slicer_in_either_order(early):
    link = make_link()
    # Odd slicer 25 ps early, or even slicer 25 ps early with the odd one kept in place
    settings = {"odd": dict(duty_error=-25e-12), "even": dict(path_offset=-25e-12, duty_error=25e-12)}[early]
    sampler = uniform_sampler(**settings)
    code = centred_code(link, uniform_sampler())
    bits = generate(140)
    result = eye_at_bits(link, sampler, bits, code, chosen_bits(link, sampler, code, bits.size))
    worse, better = (result.height_odd, result.height_even) if early == "odd" else \
        (result.height_even, result.height_odd)
    assert worse < better - 0.01
    assert result.height == worse


def test_eye_at_bits_refuses_bits_of_the_other_slicer():
    link, sampler = make_link(), uniform_sampler()
    code = centred_code(link, sampler)
    bits = generate(140)
    chosen = chosen_bits(link, sampler, code, bits.size)
    with pytest.raises(ValueError):
        eye_at_bits(link, sampler, bits, code, {"even": chosen["odd"], "odd": chosen["even"]})
    with pytest.raises(ValueError):
        eye_at_bits(link, sampler, bits, code, {"even": chosen["even"], "odd": []})


# ============================================================================
# Clock lane crosstalk
# ============================================================================

def clock_slope():
    """Slope of the quiet 1010 clock at its mid-swing crossings."""
    link = make_link()
    clock = np.arange(64) % 2
    time = link.grid(64)
    volts = link.waveform(clock, None, time)
    above = volts >= 0.5 * (LOW + HIGH)
    index = np.flatnonzero(above[1:] != above[:-1])[10]
    return abs(volts[index + 1] - volts[index]) / (time[index + 1] - time[index])


def crosstalk_link(first, second):
    rise = (bump(TIME, first, 60e-12), bump(TIME, second, 60e-12))
    fall = (bump(TIME, -first, 60e-12), bump(TIME, -second, 60e-12))
    return make_link((rise, fall))


def test_clock_crosstalk_is_the_bump_over_the_slope():
    pattern = generate(200, 7, 1)
    one = clock_crosstalk(crosstalk_link(0.004, 0.0), (pattern, pattern), poles=())
    two = clock_crosstalk(crosstalk_link(0.008, 0.0), (pattern, pattern), poles=())
    expected = 0.004 / clock_slope()
    # A 12 ps bump on a 7.8 ps alignment grid peaks within 10 % of its top
    assert expected * 0.85 < one <= expected * 1.05
    assert two == pytest.approx(2 * one, rel=0.05)


def test_clock_crosstalk_neighbours_in_either_order():
    first, second = generate(200, 7, 1), generate(200, 7, 5)
    one = clock_crosstalk(crosstalk_link(0.006, 0.002), (first, second))
    other = clock_crosstalk(crosstalk_link(0.002, 0.006), (second, first))
    assert one == pytest.approx(other, rel=1e-9)
    assert one > clock_crosstalk(crosstalk_link(0.002, 0.002), (first, second))


def test_receiver_low_pass_narrows_a_short_bump():
    pattern = generate(200, 7, 1)
    link = crosstalk_link(0.004, 0.0)
    assert 0 < clock_crosstalk(link, (pattern, pattern)) < 0.8 * clock_crosstalk(link, (pattern, pattern), poles=())


def test_low_pass_of_a_step_follows_two_poles():
    time = np.arange(0.0, 1e-9, 0.25e-12)
    step = (time >= 100e-12).astype(float)
    one, two = low_pass(time, step, (4e9,)), low_pass(time, step, (4e9, 4e9))
    tau = 1 / (2 * np.pi * 4e9)
    later = time[-1] - 100e-12
    assert one[-1] == pytest.approx(1 - np.exp(-later / tau), abs=2e-3)
    assert two[-1] == pytest.approx(1 - (1 + later / tau) * np.exp(-later / tau), abs=2e-3)
    at = np.searchsorted(time, 100e-12 + tau)
    assert one[at] == pytest.approx(1 - np.exp(-1), abs=5e-3)


def test_clock_crosstalk_needs_neighbour_bits():
    link = crosstalk_link(0.004, 0.004)
    with pytest.raises(ValueError, match="at least"):
        clock_crosstalk(link, (generate(20, 7, 1), generate(200, 7, 2)))
    with pytest.raises(ValueError):
        clock_crosstalk(link, ())


def test_quiet_neighbours_move_no_crossing():
    pattern = generate(200, 7, 1)
    assert clock_crosstalk(crosstalk_link(0.0, 0.0), (pattern, pattern)) == pytest.approx(0.0, abs=1e-15)


def test_unsettled_tail_does_not_drift_over_a_pattern():
    rise = LOW + (HIGH - LOW) * first_order(TIME, DELAY)
    fall = HIGH - (HIGH - LOW) * first_order(TIME, DELAY) + 0.003 * TIME / TIME[-1]
    neighbour = 0.002 * TIME / TIME[-1]
    link = Link(TIME, rise, fall, (neighbour, neighbour), (-neighbour, neighbour))
    clock = np.arange(200) % 2
    quiet = np.zeros(200, dtype=int)
    time = np.array([20.5, 21.5, 180.5, 181.5]) * UNIT + DELAY + 100e-12
    first, second, late_first, late_second = link.waveform(clock, None, time)
    # 3 mV a rise and fall pair would add 240 mV over 80 pairs
    assert late_first == pytest.approx(first, abs=1e-4)
    assert late_second == pytest.approx(second, abs=1e-4)
    assert link.waveform(quiet, (clock, clock), time[2:]) == pytest.approx(LOW, abs=1e-4)
