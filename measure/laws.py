# =============================================================================
# laws.py    device laws against the simulated transistors
# =============================================================================

import math

import numpy as np
from scipy.constants import Boltzmann, elementary_charge, zero_Celsius


def weak_pct(vs, temp_c, k1):
    if not k1 > 1:
        raise ValueError(f"k1 must exceed 1, got {k1:g}")
    thermal = Boltzmann * (temp_c + zero_Celsius) / elementary_charge
    return float(100.0 * abs(vs / (thermal * math.log(k1)) - 1.0))


def _line_fit(vg_fit, y_fit):
    vg_fit = np.asarray(vg_fit, dtype=float)
    y_fit = np.asarray(y_fit, dtype=float)
    if vg_fit.shape != y_fit.shape or vg_fit.ndim != 1:
        raise ValueError("fit gate voltages and currents must be vectors of one length")
    if len(vg_fit) < 3:
        raise ValueError(f"law fit needs three points or more, got {len(vg_fit)}")
    if not (np.all(np.isfinite(vg_fit)) and np.all(np.isfinite(y_fit))):
        raise ValueError("fit points hold NaN or infinite values")
    if np.ptp(vg_fit) == 0:
        raise ValueError("fit points share one gate voltage")
    slope, offset = np.polyfit(vg_fit, y_fit, 1)

    # flat or falling fit
    if not slope * np.ptp(vg_fit) > 1e-6 * np.max(np.abs(y_fit)):
        raise ValueError(f"degenerate law fit, slope {slope:g}")
    return slope, offset


def _error_pct(predicted, i_op):
    if not (math.isfinite(i_op) and i_op > 0):
        raise ValueError(f"operating current must be positive, got {i_op:g}")
    return float(100.0 * abs(predicted / i_op - 1.0))


def _positive(i_fit):
    i_fit = np.asarray(i_fit, dtype=float)
    if np.any(i_fit < 0):
        raise ValueError("fit currents must not be negative (check the current sign)")
    return i_fit


def strong_sat_pct(vg_fit, i_fit, vg_op, i_op):
    slope, offset = _line_fit(vg_fit, np.sqrt(_positive(i_fit)))

    # no current below threshold
    root = max(slope * vg_op + offset, 0.0)
    return _error_pct(root ** 2, i_op)


def strong_triode_pct(vg_fit, i_fit, vg_op, i_op):
    slope, offset = _line_fit(vg_fit, _positive(i_fit))
    return _error_pct(slope * vg_op + offset, i_op)
