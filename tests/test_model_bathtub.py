# ----------------------------------------------------------------------------
# test_model_bathtub.py   bathtub opening against known answers
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model.bathtub import Edges, bathtub, edge_sigma, error_rate, opening
from model.link import CODES, Link, Sampler

UNIT   = 125e-12
JITTER = 1.5e-12
Q12    = 7.034484      # Q^-1(1e-12)


def ideal_edges(before, after, count=16, sigma=JITTER):
    return Edges(np.full(count, before), np.full(count, after), np.full(count, sigma), np.full(count, sigma))


def test_ideal_eye_with_random_jitter_only():
    left, right = opening(ideal_edges(-UNIT / 2, UNIT / 2))
    assert right - left == pytest.approx(UNIT - 2 * Q12 * JITTER, abs=0.01e-12)
    assert left == pytest.approx(-UNIT / 2 + Q12 * JITTER, abs=0.01e-12)


def test_unequal_walls_in_either_order():
    left, right = opening(ideal_edges(-40e-12, 55e-12))
    assert (left, right) == pytest.approx((-40e-12 + Q12 * JITTER, 55e-12 - Q12 * JITTER), abs=0.01e-12)
    mirrored = opening(ideal_edges(-55e-12, 40e-12))
    assert mirrored == pytest.approx((-right, -left), abs=0.01e-12)


def test_half_the_bits_without_an_edge_halve_the_rate():
    edges = Edges(np.array([-UNIT / 2, np.nan]), np.array([UNIT / 2, np.nan]),
                  np.array([JITTER, np.nan]), np.array([JITTER, np.nan]))
    assert error_rate(-UNIT / 2, edges)[0] == pytest.approx(0.25, rel=1e-9)


def test_noise_becomes_time_through_the_slope():
    assert edge_sigma(0.01 / 1e-12, JITTER, 2e-3) == pytest.approx(np.hypot(1.5e-12, 0.2e-12), rel=1e-12)
    assert edge_sigma(-0.01 / 1e-12, 0.0, 2e-3) == pytest.approx(0.2e-12, rel=1e-12)


def test_closed_eye_has_no_opening():
    left, right = opening(ideal_edges(-5e-12, 5e-12))
    assert right - left == 0


def test_model_bathtub_of_a_linear_edge():
    time = np.arange(0.0, 1e-9, 0.25e-12)
    rise = 0.02 + 0.2 * np.clip((time - 100e-12) / 20e-12, 0, 1)
    fall = 0.22 - 0.2 * np.clip((time - 100e-12) / 20e-12, 0, 1)
    link = Link(time, rise, fall)
    delays = np.arange(CODES) * 2 * UNIT / CODES
    # Code 0 samples mid-bit
    sampler = Sampler(delays, 5e-12, link.delay + UNIT / 2 - 5e-12, 0.12)
    bits = np.arange(60) % 2
    sigma = np.hypot(JITTER, 2e-3 / (0.2 / 20e-12))
    result = bathtub(link, sampler, bits, 0, clock_jitter=2e-12)
    assert result.opening == pytest.approx(UNIT - 2 * Q12 * sigma, abs=0.02e-12)
    assert result.opening_ui == pytest.approx(result.opening / UNIT)
    assert result.margin == pytest.approx(result.opening / 2 - 2e-12, abs=0.02e-12)
    late = bathtub(link, sampler, bits, 2)
    assert late.margin == pytest.approx(result.opening / 2 - 2 * 2 * UNIT / CODES, abs=0.02e-12)
