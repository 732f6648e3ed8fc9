# =============================================================================
# drift.py    output current change over temperature
# =============================================================================

import math

import numpy as np


def change_pct(temp, i, t_ref=27, t_low=0, t_high=70, floor=1e-9):
    temp = np.asarray(temp, dtype=float)
    i = np.asarray(i, dtype=float)
    if temp.shape != i.shape or temp.ndim != 1:
        raise ValueError("temperature and current must be vectors of one length")
    if not (np.all(np.isfinite(temp)) and np.all(np.isfinite(i))):
        raise ValueError("input holds NaN or infinite values")
    if temp.min() > t_low or temp.max() < t_high:
        raise ValueError(f"sweep {temp.min():g} to {temp.max():g} C does not cover "
                         f"{t_low:g} to {t_high:g} C")

    order = np.argsort(temp)
    temp, i = temp[order], i[order]

    # change inside the specified range only
    inside = (temp > t_low) & (temp < t_high)
    window = np.concatenate(([np.interp(t_low, temp, i)], i[inside], [np.interp(t_high, temp, i)]))

    i_ref = np.interp(t_ref, temp, i)
    if abs(i_ref) < floor:
        return math.inf
    return float(100.0 * (window.max() - window.min()) / abs(i_ref))
