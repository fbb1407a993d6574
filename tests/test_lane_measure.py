# ----------------------------------------------------------------------------
# test_lane_measure.py   demux words, alignment and lane figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import lane
from model.prbs import generate

UNIT   = 125e-12
PERIOD = 250e-12
STEP   = 1e-12
VDD    = 0.7
SENT   = generate(160, 7, 0b1111111)


def square(time, period, rise_at, edge=10e-12):
    """Clock from 0 to VDD, rising through VDD / 2 at rise_at + k period."""
    phase = np.mod(time - rise_at + edge / 2, period)
    return VDD * np.clip(np.minimum(phase, period / 2 + edge - phase) / edge, 0, 1)


# ============================================================================
# Crossings and demux words
# ============================================================================

def test_rising_crossings_of_a_clock():
    time = np.arange(0.0, 1e-9, STEP)
    edges = lane.rising_crossings(time, square(time, PERIOD, 60e-12), VDD / 2)
    assert np.allclose(edges, [60e-12, 310e-12, 560e-12, 810e-12], atol=1e-15)


def test_words_are_read_at_the_write_edges():
    time = np.arange(0.0, 4e-9, STEP)
    clock = square(time, 1e-9, 500e-12)
    # Output j holds bit j of word k from 100 ps after edge k - 1 on
    words = np.array([[1, 0, 1], [0, 1, 1], [1, 1, 0], [0, 0, 1]])
    outputs = []
    for j in range(3):
        level = np.zeros(time.size)
        for k, row in enumerate(words):
            level[time >= k * 1e-9 - 400e-12] = row[j] * VDD
        outputs.append(level)
    rows, edges = lane.demux_words(time, clock, outputs, VDD / 2, after=1e-9)
    assert np.allclose(edges, [1.5e-9, 2.5e-9, 3.5e-9], atol=1e-15)
    assert rows.tolist() == words[1:].tolist()


def test_words_need_an_edge_and_equal_axes():
    time = np.arange(0.0, 2e-9, STEP)
    with pytest.raises(ValueError):
        lane.demux_words(time, np.zeros(time.size), [np.zeros(time.size)], VDD / 2, 0.0)
    with pytest.raises(ValueError):
        lane.demux_words(time, square(time, 1e-9, 500e-12), [np.zeros(time.size - 1)], VDD / 2, 0.0)


# ============================================================================
# Framing of even and odd pairs
# ============================================================================

def received_words(latency, swapped=False):
    """Rows of e0 o0 e1 o1 ..., the serial stream delayed by latency bits."""
    serial = np.concatenate([np.zeros(latency, dtype=np.int8), SENT, np.zeros(16, dtype=np.int8)])
    serial = serial[:serial.size // 8 * 8]
    words = serial.reshape(-1, 8)
    return words[:, lane.PAIR_SWAP] if swapped else words


@pytest.mark.parametrize("swapped", [False, True])
def test_framing_finds_the_pair_order_and_latency(swapped):
    found = lane.frame_pairs(SENT, received_words(11, swapped), max_latency=24)
    assert (found.errors, found.swapped) == (0, swapped)
    assert np.array_equal(found.serial[found.latency:found.latency + SENT.size], SENT)
    assert found.bits >= 127


def test_framing_refuses_garbled_words():
    with pytest.raises(ValueError):
        lane.frame_pairs(SENT, received_words(3)[:, :6], max_latency=8)
    garbled = received_words(3).copy()
    garbled[2, 2] = 2
    with pytest.raises(ValueError):
        lane.frame_pairs(SENT, garbled, max_latency=8)


# ============================================================================
# Samples and the bits they decide
# ============================================================================

def lane_waveforms(count=120, sampling=20e-12, launch_zero=300e-12, delay=40e-12, shift=3):
    """Linear NRZ of SENT launched at launch_zero + (k + shift) UI, arriving delay later.

    The even clock rises at the middle of every second bit less the sampling
    instant, the odd clock half a period later. The odd input is the even
    input less 10 mV.
    """
    time = np.arange(0.0, (count + shift + 6) * UNIT + launch_zero, STEP)
    starts = launch_zero + delay + (np.arange(count) + shift) * UNIT
    levels = np.full(time.size, 0.05)
    for k in range(count):
        levels[time >= starts[k]] = 0.05 + 0.2 * SENT[k]
    edge = 20e-12
    kernel = np.ones(int(edge / STEP)) / int(edge / STEP)
    even_input = np.convolve(levels, kernel, mode="same")
    even_clock = square(time, PERIOD, launch_zero + delay + UNIT / 2 - sampling)
    odd_clock = square(time, PERIOD, launch_zero + delay + UNIT / 2 + UNIT - sampling)
    return time, even_clock, odd_clock, even_input, even_input - 0.01


def test_samples_lie_after_the_clock_and_read_each_input():
    time, even_clock, odd_clock, even_input, odd_input = lane_waveforms()
    window = (1e-9, time[-1] - 2 * UNIT)
    found = lane.samples(time, even_clock, odd_clock, even_input, odd_input, VDD / 2, 20e-12, 0.15, window)
    # Every sample at a bit's middle, 340 ps + (k + 3.5) UI
    slots = (found.times - 340e-12) / UNIT - 3.5
    assert np.allclose(slots, np.rint(slots), atol=1e-3)
    assert np.all(found.odd[1:] != found.odd[:-1])
    sent = slots < 120
    bits = SENT[np.rint(slots[sent]).astype(int)]
    assert np.array_equal(found.decisions[sent], bits)

    # A threshold between the two inputs' high levels splits them by slicer
    split = lane.samples(time, even_clock, odd_clock, even_input, odd_input, VDD / 2, 20e-12, 0.245, window)
    assert np.array_equal(split.decisions[sent], np.where(found.odd[sent], 0, bits))


def test_samples_must_alternate():
    time, even_clock, _, even_input, odd_input = lane_waveforms()
    slow = square(time, 2 * PERIOD, 465e-12 + UNIT)
    with pytest.raises(ValueError):
        lane.samples(time, even_clock, slow, even_input, odd_input, VDD / 2, 20e-12, 0.15,
                     (1e-9, time[-1] - 2 * UNIT))


def framing_of(serial, latency):
    return lane.Framing(errors=0, bits=serial.size, first=0, latency=latency, swapped=False, serial=serial)


def test_sample_latency_and_eye_bits_known_answer():
    time, even_clock, odd_clock, even_input, odd_input = lane_waveforms()
    found = lane.samples(time, even_clock, odd_clock, even_input, odd_input, VDD / 2, 20e-12, 0.15,
                         (1e-9, time[-1] - 2 * UNIT))
    # Sample i decides bit round(times / UI) - 6; the demux stream starts 5 bits before sent bit 0
    first_bit = int(round((found.times[0] - 340e-12) / UNIT - 3.5))
    serial = np.concatenate([np.ones(5, dtype=np.int8), SENT])
    framing = framing_of(serial, 5)
    latency, errors, count = lane.sample_latency(found, framing, max_latency=16, min_latency=-16)
    assert (latency, errors) == (first_bit + 5, 0)

    chosen = lane.eye_bits(found, framing, latency, 120, 8, 112, 300e-12, 40e-12, UNIT)
    assert chosen.shift == 3
    assert np.array_equal(chosen.slot - chosen.index, np.full(chosen.index.size, 3))
    assert chosen.index[0] == max(8, first_bit) and chosen.index[-1] <= 111
    assert np.array_equal(np.diff(chosen.index), np.ones(chosen.index.size - 1))


def test_eye_bits_refuse_a_wrong_latency():
    time, even_clock, odd_clock, even_input, odd_input = lane_waveforms()
    found = lane.samples(time, even_clock, odd_clock, even_input, odd_input, VDD / 2, 20e-12, 0.15,
                         (1e-9, time[-1] - 2 * UNIT))
    framing = framing_of(SENT, 0)
    latency, _, _ = lane.sample_latency(found, framing, max_latency=16, min_latency=-16)
    # A launch reference one UI late moves every slot by one
    chosen = lane.eye_bits(found, framing, latency, 120, 8, 112, 300e-12 + UNIT, 40e-12, UNIT)
    assert chosen.shift == 2

    # One sample moved by a UI gives a second transmit latency
    times = found.times.copy()
    times[40] += UNIT
    moved = lane.Samples(times, found.odd, found.decisions)
    with pytest.raises(ValueError):
        lane.eye_bits(moved, framing, latency, 120, 8, 112, 300e-12, 40e-12, UNIT)


def test_sample_latency_refuses_foreign_decisions():
    time, even_clock, odd_clock, even_input, odd_input = lane_waveforms()
    found = lane.samples(time, even_clock, odd_clock, even_input, odd_input, VDD / 2, 20e-12, 0.15,
                         (1e-9, time[-1] - 2 * UNIT))
    noise = np.random.default_rng(3).integers(0, 2, 200).astype(np.int8)
    with pytest.raises(ValueError):
        lane.sample_latency(found, framing_of(noise, 0), max_latency=8, min_latency=-8)


def test_slot_pattern_holds_the_first_and_last_words():
    sent = np.array([1, 0, 0, 0, 0, 0, 0, 1, 0, 1, 1, 0, 1, 1, 1, 0])
    line = lane.slot_pattern(sent, 3, 24)
    assert line[:3].tolist() == [0, 0, 1]
    assert line[3:19].tolist() == sent.tolist()
    assert line[19:].tolist() == [0, 1, 1, 0, 1]
    assert lane.slot_pattern(sent, -2, 4).tolist() == [0, 0, 0, 0]
    with pytest.raises(ValueError):
        lane.slot_pattern(sent[:12], 0, 8)
    with pytest.raises(ValueError):
        lane.slot_pattern(np.where(sent == 1, 2, 0), 0, 8)


# ============================================================================
# Eyes of the two slicers
# ============================================================================

@pytest.mark.parametrize("odd_drop", [0.03, -0.03])
def test_worse_slicer_eye_in_either_order(odd_drop):
    time, even_clock, odd_clock, even_input, _ = lane_waveforms()
    # Ones on the odd input lower or higher by odd_drop
    odd_input = np.where(even_input > 0.15, even_input - odd_drop, even_input)
    found = lane.samples(time, even_clock, odd_clock, even_input, odd_input, VDD / 2, 20e-12, 0.15,
                         (1e-9, time[-1] - 2 * UNIT))
    framing = framing_of(np.concatenate([np.ones(5, dtype=np.int8), SENT]), 5)
    latency, _, _ = lane.sample_latency(found, framing, max_latency=16, min_latency=-16)
    chosen = lane.eye_bits(found, framing, latency, 120, 8, 112, 300e-12, 40e-12, UNIT)
    eyes = lane.slicer_eyes(time, even_input, odd_input, chosen, SENT, 0.15, UNIT)
    assert eyes.height_even == pytest.approx(0.2, abs=1e-3)
    assert eyes.height_odd == pytest.approx(0.2 - odd_drop, abs=1e-3)
    assert eyes.height == pytest.approx(min(0.2, 0.2 - odd_drop), abs=1e-3)
    assert eyes.width == min(eyes.width_even, eyes.width_odd)
    assert eyes.width_even == pytest.approx(UNIT, abs=2e-12)


# ============================================================================
# Figures
# ============================================================================

def test_step_delay_is_the_mean_of_both_crossings():
    time = np.arange(0.0, 500e-12, STEP)
    rise = np.clip((time - 100e-12) / 40e-12, 0, 1) * 0.2
    fall = 0.2 - np.clip((time - 140e-12) / 40e-12, 0, 1) * 0.2
    # Rise crosses 0.1 V at 120 ps, fall at 160 ps
    assert lane.step_delay(time, rise, fall, 0.1) == pytest.approx(140e-12, abs=1e-15)
    assert lane.step_delay(time, rise, fall, 0.05) == pytest.approx(0.5 * (110e-12 + 170e-12), abs=1e-15)
    with pytest.raises(ValueError):
        lane.step_delay(time, rise, fall, 0.3)


def test_bit_count_between_samples():
    assert lane.bit_count(1e-9, 1e-9 + 100 * UNIT + 3e-12, UNIT) == 100
    with pytest.raises(ValueError):
        lane.bit_count(1e-9, 1e-9 + 100.5 * UNIT, UNIT)
    with pytest.raises(ValueError):
        lane.bit_count(2e-9, 1e-9, UNIT)
    with pytest.raises(ValueError):
        lane.bit_count(1e-9, float("nan"), UNIT)


def test_agreement_is_relative_to_the_transistors():
    assert lane.agreement_pct(0.09, 0.1) == pytest.approx(10.0)
    assert lane.agreement_pct(0.1, 0.09) == pytest.approx(11.111111, rel=1e-6)
    assert lane.agreement_pct(-0.01, 0.01) == pytest.approx(200.0)
    with pytest.raises(ValueError):
        lane.agreement_pct(0.1, 0.0)
    with pytest.raises(ValueError):
        lane.agreement_pct(float("nan"), 0.1)


def test_agreement_pairs_each_phase_with_its_own():
    # Lane 0.80 and 0.70 UI, model 0.70 and 0.90 UI: the worse phases agree, the phases do not
    found = lane.phase_agreement_pct(0.70, 0.90, 0.80, 0.70)
    assert found.even == pytest.approx(12.5)
    assert found.odd == pytest.approx(28.571429, rel=1e-6)
    assert found.worse == pytest.approx(28.571429, rel=1e-6)


def test_agreement_reports_the_worse_phase_in_both_orders():
    swapped = lane.phase_agreement_pct(0.90, 0.70, 0.70, 0.80)
    assert swapped.even == pytest.approx(28.571429, rel=1e-6)
    assert swapped.odd == pytest.approx(12.5)
    assert swapped.worse == pytest.approx(28.571429, rel=1e-6)
    # The model's phases crossed: equal worse phases, 12.5 and 14.3 % phase by phase
    crossed = lane.phase_agreement_pct(0.70, 0.80, 0.80, 0.70)
    assert crossed.worse == pytest.approx(14.285714, rel=1e-6)


def test_agreement_of_a_missing_phase_fails():
    with pytest.raises(ValueError):
        lane.phase_agreement_pct(0.7, float("nan"), 0.8, 0.7)
    with pytest.raises(ValueError):
        lane.phase_agreement_pct(0.7, 0.9, 0.8, 0.0)
    with pytest.raises((TypeError, ValueError)):
        lane.phase_agreement_pct(0.7, None, 0.8, 0.7)
