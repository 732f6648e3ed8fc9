# =============================================================================
# test_drift.py    current change over temperature
# =============================================================================

import math

import numpy as np
import pytest

from measure.drift import change_pct

TEMP = np.arange(0.0, 71.0, 1.0)


def _bowl(temp):
    return 100e-9 + 0.01e-9 * (temp - 40.0) ** 2


def test_known_drift_both_orders():
    i = _bowl(TEMP)
    expected = 100 * (_bowl(0.0) - _bowl(40.0)) / _bowl(27.0)
    assert change_pct(TEMP, i) == pytest.approx(expected)
    assert change_pct(TEMP[::-1], i[::-1]) == pytest.approx(expected)


def test_linear_drift_reference_interpolated():
    i = 100e-9 * (1.0 + 0.001 * (TEMP - 25.0))
    expected = 100 * 0.07 * 100e-9 / (100e-9 * 1.002)
    assert change_pct(TEMP, i) == pytest.approx(expected)
    assert change_pct(TEMP[::-1], i[::-1]) == pytest.approx(expected)


def test_points_outside_range_ignored():
    temp = np.array([-40.0, 0.0, 27.0, 70.0, 125.0])
    i = np.array([500e-9, 100e-9, 100e-9, 110e-9, 1e-9])
    assert change_pct(temp, i) == pytest.approx(10.0)
    assert change_pct(temp[::-1], i[::-1]) == pytest.approx(10.0)


@pytest.mark.parametrize("temp", [np.arange(5.0, 71.0, 5.0), np.arange(0.0, 66.0, 5.0)])
def test_range_not_covered(temp):
    with pytest.raises(ValueError):
        change_pct(temp, _bowl(temp))


def test_stuck():
    assert change_pct(TEMP, np.full(len(TEMP), 1e-13)) == math.inf
