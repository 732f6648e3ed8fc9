# =============================================================================
# test_supply.py    line regulation and supply sensitivity
# =============================================================================

import math

import numpy as np
import pytest

from measure.supply import ac_sensitivity, line_regulation, peak_sensitivity

VDD = np.linspace(1.62, 1.98, 10)


@pytest.mark.parametrize("slope", [2e-9, -2e-9])
def test_linear_line(slope):
    i = 100e-9 + slope * (VDD - 1.8)
    assert line_regulation(VDD, i) == pytest.approx(2.0)
    assert line_regulation(VDD[::-1], i[::-1]) == pytest.approx(2.0)


def test_reference_supply():
    i = 100e-9 + 2e-9 * (VDD - 1.8)
    assert line_regulation(VDD, i, v_ref=1.62) == pytest.approx(100 * 2e-9 / (100e-9 - 0.36e-9))
    with pytest.raises(ValueError):
        line_regulation(VDD, i, v_ref=2.5)


def test_line_stuck_and_degenerate():
    assert line_regulation(VDD, np.full(10, 1e-13)) == math.inf
    with pytest.raises(ValueError):
        line_regulation(np.full(3, 1.8), [1e-7, 1e-7, 1e-7])


def test_ac_at_one_megahertz():
    freq = np.logspace(3, 8, 11)
    magnitude = 20e-9 * np.log10(freq)
    i_ac = magnitude * np.exp(1j * 0.3)
    assert ac_sensitivity(freq, i_ac, 100e-9) == pytest.approx(100 * 120e-9 / 100e-9)
    assert ac_sensitivity(freq[::-1], i_ac[::-1], -100e-9, v_ac=2.0) == pytest.approx(60.0)


def test_ac_between_points_is_log_interpolated():
    freq = np.array([1e5, 1e7])
    i_ac = np.array([10e-9, 30e-9])
    assert ac_sensitivity(freq, i_ac, 100e-9) == pytest.approx(20.0)


def test_ac_outside_sweep_and_stuck():
    freq = np.logspace(3, 5, 5)
    with pytest.raises(ValueError):
        ac_sensitivity(freq, np.ones(5) * 1e-9, 100e-9)
    freq = np.logspace(3, 8, 6)
    assert ac_sensitivity(freq, np.ones(6) * 1e-9, 1e-13) == math.inf
    with pytest.raises(ValueError):
        ac_sensitivity(freq.astype(complex) + 1j, np.ones(6) * 1e-9, 100e-9)


# -----------------------------------------------------------------------------
# peak over a band
# -----------------------------------------------------------------------------

def _hump(freq, centre=30e3, height=40e-9, floor=1e-9):
    # a resonance-like hump over a flat floor, with a rise above 1 MHz
    return floor + height / (1 + np.log10(freq / centre) ** 2 * 4) + 5e-9 * (freq / 1e6) ** 2


def test_peak_finds_the_hump():
    freq = np.logspace(1, 7, 61)
    i_ac = _hump(freq) * np.exp(1j * 0.7)
    expected = 100 * np.abs(i_ac[(freq >= 100) & (freq <= 1e6)]).max() / 100e-9
    assert peak_sensitivity(freq, i_ac, 100e-9) == pytest.approx(expected)
    assert peak_sensitivity(freq, i_ac, 100e-9) == pytest.approx(100 * _hump(np.array([3e4]))[0] / 100e-9,
                                                                 rel=0.02)


def test_peak_ignores_points_outside_the_band():
    freq = np.logspace(1, 7, 61)
    i_ac = np.full(61, 10e-9, dtype=complex)
    i_ac[freq < 90] = 90e-9
    i_ac[freq > 1.1e6] = 90e-9
    assert peak_sensitivity(freq, i_ac, 100e-9) == pytest.approx(10.0)


def test_peak_includes_the_band_edges():
    freq = np.logspace(1, 7, 61)
    i_ac = np.full(61, 10e-9)
    i_ac[np.isclose(freq, 1e6)] = 30e-9
    assert peak_sensitivity(freq, i_ac, -100e-9) == pytest.approx(30.0)
    i_ac[np.isclose(freq, 100.0)] = 50e-9
    assert peak_sensitivity(freq[::-1], i_ac[::-1], 100e-9, v_ac=2.0) == pytest.approx(25.0)


def test_peak_band_outside_sweep_and_stuck():
    with pytest.raises(ValueError, match="outside the sweep"):
        peak_sensitivity(np.logspace(3, 7, 41), np.ones(41) * 1e-9, 100e-9)
    with pytest.raises(ValueError, match="outside the sweep"):
        peak_sensitivity(np.logspace(1, 5, 41), np.ones(41) * 1e-9, 100e-9)
    with pytest.raises(ValueError, match="empty"):
        peak_sensitivity(np.logspace(1, 7, 61), np.ones(61) * 1e-9, 100e-9, low=1e6, high=100)
    freq = np.logspace(1, 7, 61)
    assert peak_sensitivity(freq, np.ones(61) * 1e-9, 1e-13) == math.inf
    with pytest.raises(ValueError):
        peak_sensitivity(freq, np.full(61, np.nan), 100e-9)
