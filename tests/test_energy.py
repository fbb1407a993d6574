# ----------------------------------------------------------------------------
# test_energy.py   supply energy and energy per bit
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure.energy import energy, pj_per_bit

TIME = np.linspace(0.0, 10e-9, 1001)


def test_constant_current_gives_v_i_t():
    current = np.full(TIME.size, 1e-3)
    assert energy(TIME, 0.7, current, 2e-9, 7e-9) == pytest.approx(0.7 * 1e-3 * 5e-9, rel=1e-12)


def test_window_ends_between_points():
    current = np.full(TIME.size, 2e-3)
    assert energy(TIME, 0.7, current, 1.234e-9, 8.765e-9) == pytest.approx(0.7 * 2e-3 * 7.531e-9, rel=1e-12)


def test_ramp_against_a_voltage_array():
    # Current rising from 0 to 4 mA over 10 ns at 0.7 V gives half the rectangle
    current = 4e-3 * TIME / TIME[-1]
    volts = np.full(TIME.size, 0.7)
    assert energy(TIME, volts, current, 0.0, 10e-9) == pytest.approx(0.5 * 0.7 * 4e-3 * 10e-9, rel=1e-9)


def test_current_sign_is_kept():
    current = np.full(TIME.size, -1e-3)
    assert energy(TIME, 0.7, current, 0.0, 10e-9) == pytest.approx(-7e-12, rel=1e-12)


def test_energy_per_bit():
    assert pj_per_bit(1.0e-12, 1.6e-12, 1) == pytest.approx(1.1, rel=1e-12)
    assert pj_per_bit(127e-12, 0.0, 127) == pytest.approx(1.0, rel=1e-12)
    assert pj_per_bit(0.0, 32e-12, 2, clock_share=1 / 16) == pytest.approx(1.0, rel=1e-12)
    assert pj_per_bit(2.0e-12, 16e-12, 2, clock_share=1 / 8) == pytest.approx(2.0, rel=1e-12)


def test_bad_input_raises():
    current = np.full(TIME.size, 1e-3)
    with pytest.raises(ValueError):
        energy(TIME, 0.7, current, 7e-9, 2e-9)
    with pytest.raises(ValueError):
        energy(TIME, 0.7, current, 5e-9, 5e-9)
    with pytest.raises(ValueError):
        energy(TIME, 0.7, current, -1e-9, 5e-9)
    with pytest.raises(ValueError):
        energy(TIME, 0.7, current[:-1], 1e-9, 5e-9)
    with pytest.raises(ValueError):
        energy([], 0.7, [], 1e-9, 5e-9)
    garbled = current.copy()
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        energy(TIME, 0.7, garbled, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        pj_per_bit(-1e-12, 1e-12, 10)
    with pytest.raises(ValueError):
        pj_per_bit(1e-12, 1e-12, 0)
    with pytest.raises(ValueError):
        pj_per_bit(1e-12, np.nan, 10)
