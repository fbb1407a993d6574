# ----------------------------------------------------------------------------
# test_odd_phase.py   clock jitter, kickback and decision times known by hand
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import odd_phase

PERIOD = 250e-12
STEP   = 0.1e-12
EDGE   = 10e-12


def clock(rises, falls, stop):
    """Linear edges of EDGE centred on the given rise and fall times, 0 to 1 V."""
    knots, values = [0.0], [0.0]
    for rise, fall in zip(rises, falls):
        knots += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        values += [0.0, 1.0, 1.0, 0.0]
    knots.append(stop)
    values.append(0.0)
    time = np.arange(0.0, stop, STEP)
    return time, np.interp(time, knots, values)


# ============================================================================
# Edges and jitter
# ============================================================================

def test_edges_each_direction():
    rises = 100e-12 + PERIOD * np.arange(8)
    time, volts = clock(rises, rises + 120e-12, rises[-1] + PERIOD)
    found = odd_phase.edges(time, volts, 0.5, 0.0, time[-1])
    assert found == pytest.approx(rises, abs=1e-15)
    falls = odd_phase.edges(time, volts, 0.5, 0.0, time[-1], rising=False)
    assert falls == pytest.approx(rises + 120e-12, abs=1e-15)


def test_jitter_known_errors():
    errors = np.array([0.0, 2e-12, -2e-12, 0.0, 2e-12, -2e-12])
    times = 1e-9 + PERIOD * np.arange(errors.size) + errors
    found = odd_phase.jitter(times, PERIOD)
    assert found.error.peak == pytest.approx(4e-12)
    assert found.error.rms == pytest.approx(np.sqrt(8 / 6) * 1e-12)
    assert found.period.peak == pytest.approx(6e-12)
    assert found.period.mean == pytest.approx(PERIOD - 0.4e-12)


def test_jitter_skipped_edge_fails():
    times = PERIOD * np.array([0, 1, 2, 4, 5])
    with pytest.raises(ValueError):
        odd_phase.jitter(times, PERIOD)


def test_jitter_garbled_fails():
    with pytest.raises(ValueError):
        odd_phase.jitter([1e-9, np.nan, 2e-9], PERIOD)
    with pytest.raises(ValueError):
        odd_phase.jitter([1e-9], PERIOD)


def test_following_pairs_the_next_edge_not_the_previous():
    first = PERIOD * np.arange(6)
    second = first + 130e-12
    start, delays = odd_phase.following(first, second, PERIOD)
    assert delays == pytest.approx(np.full(6, 130e-12))
    # Swapped, each edge of second finds the next edge of first 120 ps on
    start, delays = odd_phase.following(second, first, PERIOD)
    assert delays == pytest.approx(np.full(5, 120e-12))
    assert start == pytest.approx(second[:5])


def test_nearest_keeps_the_sign():
    first = PERIOD * np.arange(1, 6)
    assert odd_phase.nearest(first, first - 2e-12, 10e-12) == pytest.approx(np.full(5, -2e-12))
    assert odd_phase.nearest(first, first + 3e-12, 10e-12) == pytest.approx(np.full(5, 3e-12))
    with pytest.raises(ValueError):
        odd_phase.nearest(first, first + 20e-12, 10e-12)


def test_spread_garbled_fails():
    with pytest.raises(ValueError):
        odd_phase.Spread.of([])


# ============================================================================
# Eye against phase
# ============================================================================

def test_height_sweep_peaks_at_the_bit_middle():
    # Edges a whole UI long leave no flat top, so the height peaks at the middle alone
    unit = 125e-12
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 0, 1])
    knots, values = [0.0], [0.1 * bits[0]]
    for k in range(1, bits.size):
        knots += [k * unit - unit / 2, k * unit + unit / 2]
        values += [0.1 * bits[k - 1], 0.1 * bits[k]]
    time = np.arange(0.0, bits.size * unit, STEP)
    volts = np.interp(time, knots, values)
    middles = (np.arange(1, bits.size - 1) + 0.5) * unit
    offsets = np.arange(-50, 51, 5) * 1e-12
    heights = odd_phase.height_sweep(time, volts, middles - 30e-12, bits[1:-1], offsets)
    best, height = odd_phase.best_offset(offsets, heights)
    assert height == pytest.approx(0.1)
    assert best == pytest.approx(30e-12)
    assert odd_phase.best_offset([0.0, 1.0], [0.2, 0.1]) == (0.0, 0.2)
    assert odd_phase.best_offset([0.0, 1.0], [0.1, 0.2]) == (1.0, 0.2)


# ============================================================================
# Kickback and decisions
# ============================================================================

def test_excursion_sign_and_size():
    time = np.arange(0.0, 1e-9, STEP)
    volts = np.full(time.size, 0.12)
    bump = (time > 300e-12) & (time < 320e-12)
    volts[bump] -= 0.02
    dip = (time > 600e-12) & (time < 620e-12)
    volts[dip] += 0.03
    moves = odd_phase.excursion(time, volts, np.array([295e-12, 595e-12]), 10e-12, 40e-12)
    assert moves == pytest.approx([-0.02, 0.03], abs=1e-9)


def test_resolution_times_and_a_decision_that_never_resolves():
    time = np.arange(0.0, 1e-9, STEP)
    difference = np.zeros(time.size)
    ramp = (time >= 100e-12) & (time <= 140e-12)
    difference[ramp] = -(time[ramp] - 100e-12) / 40e-12 * 0.7
    difference[time > 140e-12] = -0.7
    difference[time > 400e-12] = 0.0
    delays = odd_phase.resolution(time, difference, np.array([90e-12, 500e-12]), 0.35, 100e-12)
    assert delays[0] == pytest.approx(30e-12, abs=0.2e-12)
    assert np.isinf(delays[1])


def test_resolution_window_past_the_end_fails():
    time = np.arange(0.0, 1e-9, STEP)
    with pytest.raises(ValueError):
        odd_phase.resolution(time, np.zeros(time.size), np.array([0.5e-9, 0.95e-9]), 0.35, 100e-12)


def test_changes_only_on_a_sign_change():
    time = np.arange(0.0, 1e-9, STEP)
    q = np.where(time < 230e-12, 0.7, -0.7)
    q = np.where(time > 700e-12, 0.7, q)
    delays = odd_phase.changes(time, q, np.array([200e-12, 400e-12, 650e-12]), 100e-12)
    assert delays[0] == pytest.approx(30e-12, abs=0.2e-12)
    assert np.isinf(delays[1])
    assert delays[2] == pytest.approx(50e-12, abs=0.2e-12)
