# =============================================================================
# test_laws.py    weak and strong inversion laws
# =============================================================================

import math

import numpy as np
import pytest
from scipy.constants import Boltzmann, elementary_charge

from measure.laws import strong_sat_pct, strong_triode_pct, weak_pct

VT = 0.45
BETA = 200e-6
VD = 0.05
SLOPE_N = 1.3


def _square(vg):
    return 0.5 * BETA * (np.asarray(vg) - VT) ** 2


def _triode(vg):
    return SLOPE_N * BETA * VD * (np.asarray(vg) - VT - SLOPE_N * VD / 2)


def test_weak_exact_and_off():
    thermal = Boltzmann * 300.15 / elementary_charge
    vs = thermal * math.log(8.0)
    assert weak_pct(vs, 27.0, 8.0) == pytest.approx(0.0, abs=1e-9)
    assert weak_pct(1.03 * vs, 27.0, 8.0) == pytest.approx(3.0)
    assert weak_pct(0.95 * vs, 27.0, 8.0) == pytest.approx(5.0)
    assert thermal == pytest.approx(25.865e-3, rel=1e-4)


def test_weak_bad_ratio():
    with pytest.raises(ValueError):
        weak_pct(0.05, 27.0, 1.0)


VG_FIT = np.array([0.7, 0.75, 0.8, 0.9, 1.0])
VG_OP = 0.85


def test_square_law_exact_and_ten_percent():
    assert strong_sat_pct(VG_FIT, _square(VG_FIT), VG_OP, _square(VG_OP)) == pytest.approx(0.0, abs=1e-9)
    assert strong_sat_pct(VG_FIT, _square(VG_FIT), VG_OP, _square(VG_OP) / 1.1) == pytest.approx(10.0)


def test_triode_law_exact_and_ten_percent():
    assert strong_triode_pct(VG_FIT, _triode(VG_FIT), VG_OP, _triode(VG_OP)) == pytest.approx(0.0, abs=1e-9)
    assert strong_triode_pct(VG_FIT, _triode(VG_FIT), VG_OP, _triode(VG_OP) / 1.1) == pytest.approx(10.0)


def test_square_law_is_not_linear():
    assert strong_triode_pct(VG_FIT, _square(VG_FIT), 0.6, _square(0.6)) > 10.0


@pytest.mark.parametrize("law", [strong_sat_pct, strong_triode_pct])
def test_degenerate_fits(law):
    with pytest.raises(ValueError):
        law(VG_FIT[:2], _square(VG_FIT[:2]), VG_OP, _square(VG_OP))
    with pytest.raises(ValueError):
        law(VG_FIT, _square(VG_FIT)[::-1], VG_OP, _square(VG_OP))
    with pytest.raises(ValueError):
        law(VG_FIT, np.full(5, 1e-6), VG_OP, 1e-6)
    with pytest.raises(ValueError):
        law(VG_FIT, -_square(VG_FIT), VG_OP, _square(VG_OP))
    with pytest.raises(ValueError):
        law(VG_FIT, _square(VG_FIT), VG_OP, 0.0)
