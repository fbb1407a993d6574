# ----------------------------------------------------------------------------
# test_channel.py   trace pulse response against the FFT of S21
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

import measure.channel as channel
from measure.channel import MeasurementError, compare, pulse, response_from_transfer
from spice import SimulationError

TAU    = 20e-12         # RC low-pass time constant
STEP   = channel.STEP
POINTS = 4000
TIME   = np.arange(POINTS) * STEP


# ============================================================================
# Known answer: first-order RC low-pass
# ============================================================================

def ramp_response(time):
    """RC response to a unit-slope ramp starting at zero."""
    time = np.maximum(time, 0.0)
    return time - TAU * (1.0 - np.exp(-time / TAU))


def rc_pulse_response(time, shift=0.0):
    """RC response to pulse(), built from four ramps, delayed by shift."""
    t = time - shift - channel.DELAY
    edge, width = channel.EDGE, channel.UNIT
    return (ramp_response(t) - ramp_response(t - edge)
            - ramp_response(t - width) + ramp_response(t - width - edge)) / edge


def rc_predicted():
    frequency = np.fft.rfftfreq(POINTS, STEP)[1:]
    transfer = 1.0 / (1.0 + 2j * np.pi * frequency * TAU)
    return response_from_transfer(frequency, transfer, pulse(TIME), STEP)


def test_rc_prediction_matches_closed_form():
    agreement = compare(TIME, rc_predicted(), TIME, rc_pulse_response(TIME))
    assert agreement.worst_error < 0.005
    assert abs(agreement.peak_error) < 0.002
    assert agreement.peak == pytest.approx(1 - np.exp(-(channel.UNIT - channel.EDGE / 2) / TAU), rel=0.01)
    assert agreement.holds()


def test_rc_factor_of_two_fails():
    agreement = compare(TIME, rc_predicted(), TIME, 2 * rc_pulse_response(TIME))
    assert agreement.peak_error == pytest.approx(1.0, abs=0.01)
    assert not agreement.holds()


def test_rc_half_fails():
    agreement = compare(TIME, rc_predicted(), TIME, 0.5 * rc_pulse_response(TIME))
    assert agreement.peak_error == pytest.approx(-0.5, abs=0.01)
    assert not agreement.holds()


@pytest.mark.parametrize("shift", [STEP, -STEP])
def test_rc_shift_of_one_step_fails(shift):
    agreement = compare(TIME, rc_predicted(), TIME, rc_pulse_response(TIME, shift))
    assert agreement.worst_error > channel.WORST_LIMIT
    assert not agreement.holds()


def test_inverted_response_fails():
    agreement = compare(TIME, rc_predicted(), TIME, -rc_pulse_response(TIME))
    assert agreement.peak_error == pytest.approx(-2.0, abs=0.01)
    assert not agreement.holds()


# ============================================================================
# Worst and peak picked in either order
# ============================================================================

def bump(centre, height):
    return height * np.exp(-0.5 * ((TIME - centre) / 5e-12) ** 2)


@pytest.mark.parametrize("first, second", [(0.03, -0.05), (-0.05, 0.03)])
def test_worst_difference_in_either_order(first, second):
    base = rc_pulse_response(TIME)
    simulated = base + bump(400e-12, first) + bump(900e-12, second)
    agreement = compare(TIME, base, TIME, simulated)
    larger_at = 400e-12 if abs(first) > abs(second) else 900e-12
    assert agreement.worst_error == pytest.approx(0.05, rel=0.02)
    assert agreement.worst_time == pytest.approx(larger_at, abs=STEP)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_peak_of_largest_magnitude(sign):
    predicted = sign * (bump(300e-12, 1.0) - bump(700e-12, 0.6))
    simulated = sign * (bump(300e-12, 1.02) - bump(700e-12, 0.6))
    agreement = compare(TIME, predicted, TIME, simulated)
    assert agreement.peak == pytest.approx(sign * 1.0, rel=1e-3)
    assert agreement.peak_error == pytest.approx(0.02, rel=0.02)


# ============================================================================
# Missing or garbled input
# ============================================================================

def test_nan_in_simulated_fails():
    simulated = rc_pulse_response(TIME)
    simulated[100] = np.nan
    with pytest.raises(MeasurementError):
        compare(TIME, rc_predicted(), TIME, simulated)


def test_truncated_simulation_fails():
    with pytest.raises(MeasurementError):
        compare(TIME, rc_predicted(), TIME[:-200], rc_pulse_response(TIME[:-200]))


def test_empty_simulation_fails():
    with pytest.raises(MeasurementError):
        compare(TIME, rc_predicted(), np.zeros(0), np.zeros(0))


def test_time_not_rising_fails():
    time = TIME.copy()
    time[[10, 11]] = time[[11, 10]]
    with pytest.raises(MeasurementError):
        compare(TIME, rc_predicted(), time, rc_pulse_response(TIME))


def test_transfer_of_wrong_length_fails():
    frequency = np.fft.rfftfreq(POINTS, STEP)[1:]
    with pytest.raises(MeasurementError):
        response_from_transfer(frequency, np.ones(frequency.size - 1), pulse(TIME), STEP)


def test_transfer_starting_above_first_bin_fails():
    frequency = np.fft.rfftfreq(POINTS, STEP)[2:]
    with pytest.raises(MeasurementError):
        response_from_transfer(frequency, np.ones(frequency.size), pulse(TIME), STEP)


def test_zero_prediction_fails():
    with pytest.raises(MeasurementError):
        compare(TIME, np.zeros(POINTS), TIME, rc_pulse_response(TIME))


# ============================================================================
# trace3 in ngspice
# ============================================================================

def test_trace_pulse_matches_fft_of_s21(tmp_path):
    agreement = channel.trace_agreement(tmp_path)
    assert 0.30 < agreement.peak < 0.45
    assert abs(agreement.peak_error) <= channel.PEAK_LIMIT
    assert agreement.worst_error <= channel.WORST_LIMIT


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError):
        channel.trace_agreement(tmp_path, netlist=tmp_path / "absent.sp")


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "garbled.sp"
    netlist.write_text(".subckt trace3 n1 n2 n3 f1 f2 f3 vss\nR1 n2 f2 {undefined_value}\n.ends trace3\n")
    with pytest.raises(SimulationError):
        channel.trace_agreement(tmp_path / "run", netlist=netlist)


def damaged_run(damage):
    """The project's runner, with each result damaged after ngspice has run."""
    real_run = channel.run

    def run(deck, corner, folder):
        result = real_run(deck, corner, folder)
        return damage(deck, result)
    return run


def test_truncated_transient_output_fails(tmp_path, monkeypatch):
    def cut(deck, result):
        if deck.name != "channel_pulse":
            return result
        keep = result.scale < 3e-9
        return dataclasses.replace(result, scale=result.scale[keep],
                                   vectors={k: v[keep] for k, v in result.vectors.items()})
    monkeypatch.setattr(channel, "run", damaged_run(cut))
    with pytest.raises(MeasurementError):
        channel.trace_agreement(tmp_path)


def test_truncated_ac_output_fails(tmp_path, monkeypatch):
    def cut(deck, result):
        if deck.name != "channel_s21":
            return result
        keep = result.scale < 20e9
        return dataclasses.replace(result, scale=result.scale[keep],
                                   vectors={k: v[keep] for k, v in result.vectors.items()})
    monkeypatch.setattr(channel, "run", damaged_run(cut))
    with pytest.raises(MeasurementError):
        channel.trace_agreement(tmp_path)


def test_garbled_ac_output_fails(tmp_path, monkeypatch):
    def spoil(deck, result):
        if deck.name != "channel_s21":
            return result
        vectors = dict(result.vectors)
        vectors["imag(v(f2))"] = np.full_like(vectors["imag(v(f2))"], np.nan)
        return dataclasses.replace(result, vectors=vectors)
    monkeypatch.setattr(channel, "run", damaged_run(spoil))
    with pytest.raises(MeasurementError):
        channel.trace_agreement(tmp_path)


def test_unreadable_data_file_fails(tmp_path):
    from spice.ngspice import Deck, read_vectors
    data = tmp_path / "garbled.dat"
    data.write_text(" time v(f2)\n 0.0 0.1\n 1e-12 not-a-number\n")
    with pytest.raises(SimulationError):
        read_vectors(data, Deck(name="garbled", body="", vectors=("v(f2)",), stop=1e-12))
