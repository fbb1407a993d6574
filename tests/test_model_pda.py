# ----------------------------------------------------------------------------
# test_model_pda.py   peak-distortion analysis on known cursors
# ----------------------------------------------------------------------------

import itertools

import numpy as np
import pytest

from model.link import Link
from model.pda import elapsed, figures, pulse_cursors, worst_eye, worst_neighbour_phase

UNIT = 125e-12
TIME = np.arange(0.0, 1.5e-9, 0.25e-12)
LOW  = 0.01
SAMPLE = 1.5 * UNIT


def cursor_link(pre, main, swing, neighbours=((), ())):
    """Step through pre at 0.5 UI, pre + main at 1.5 UI and the swing at 2.5 UI."""
    knots = np.array([0.0, 0.5, 1.5, 2.5]) * UNIT
    rise = LOW + np.interp(TIME, knots, [0.0, pre, pre + main, swing])
    fall = LOW + swing - (rise - LOW)
    return Link(TIME, rise, fall, *neighbours)


@pytest.mark.parametrize("pre, main, swing, height", [
    (0.010, 0.150, 0.200, 0.150 - 0.010 - 0.040),
    (0.030, 0.190, 0.200, 0.190 - 0.030 - 0.020),
    (-0.015, 0.170, 0.200, 0.170 - 0.015 - 0.045),
])
def test_height_is_main_less_the_other_cursors(pre, main, swing, height):
    link = cursor_link(pre, main, swing)
    result = worst_eye(link, SAMPLE)
    assert result.height == pytest.approx(height, abs=1e-9)
    j, cursors = pulse_cursors(link, SAMPLE)
    assert cursors[j == 1][0] == pytest.approx(pre, abs=1e-12)
    assert cursors[j == 0][0] == pytest.approx(main, abs=1e-12)
    assert cursors[j == -1][0] == pytest.approx(swing - pre - main, abs=1e-12)


def test_unequal_edges_match_every_pattern():
    rise = LOW + 0.2 * (1 - np.exp(-np.clip(TIME - 60e-12, 0, None) / 35e-12))
    fall = LOW + 0.2 * np.exp(-np.clip(TIME - 75e-12, 0, None) / 55e-12)
    link = Link(TIME, rise, fall)
    sample = 150e-12
    j, _ = elapsed(link, sample)
    # Shorter window than the model's own: later taps have settled to well under a microvolt
    span = 9
    ones, zeros = [], []
    for pattern in itertools.product((0, 1), repeat=span):
        bits = np.array(pattern)
        main = span - 3
        volts = link.waveform(bits, time=[main * UNIT + sample])[0]
        (ones if bits[main] else zeros).append(volts)
    result = worst_eye(link, sample)
    assert result.worst_one == pytest.approx(min(ones), abs=1e-6)
    assert result.worst_zero == pytest.approx(max(zeros), abs=1e-6)


def test_neighbours_at_their_worst_phase():
    peak = 0.003
    centre, half = SAMPLE - UNIT / 2, UNIT / 4
    triangle = peak * np.clip(1 - np.abs(TIME - centre) / half, 0, None)
    crosstalk = ((triangle, triangle), (-triangle, -triangle))
    link = cursor_link(0.010, 0.150, 0.200, crosstalk)
    quiet = cursor_link(0.010, 0.150, 0.200)

    # Aligned neighbours put their crosstalk on the victim's edge, not on its sample
    assert worst_eye(link, SAMPLE).height == pytest.approx(worst_eye(quiet, SAMPLE).height, abs=1e-9)
    worst = worst_neighbour_phase(link, SAMPLE, steps=50)
    assert worst.neighbour_delay == pytest.approx(UNIT / 2, abs=1e-15)
    assert worst.height == pytest.approx(worst_eye(quiet, SAMPLE).height - 4 * peak, abs=1e-9)


def test_figures_in_millivolts_and_picoseconds():
    peak = 0.003
    centre, half = SAMPLE - UNIT / 2, UNIT / 4
    triangle = peak * np.clip(1 - np.abs(TIME - centre) / half, 0, None)
    link = cursor_link(0.010, 0.150, 0.200, ((triangle, triangle), (-triangle, -triangle)))
    result = figures(link, SAMPLE, steps=50)
    assert result["pda_height_mv"] == pytest.approx(100.0, abs=1e-6)
    assert result["pda_worst_phase_mv"] == pytest.approx(100.0 - 12.0, abs=1e-6)
    assert result["pda_worst_phase_ps"] == pytest.approx(62.5, abs=1e-6)
