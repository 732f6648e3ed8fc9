# =============================================================================
# supply.py    line regulation and supply sensitivity
# =============================================================================

import math

import numpy as np


def _finite(*arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise ValueError("input holds NaN or infinite values")


def line_regulation(vdd, i, v_ref=None, floor=1e-9):
    vdd = np.asarray(vdd, dtype=float)
    i = np.asarray(i, dtype=float)
    if vdd.shape != i.shape or vdd.ndim != 1:
        raise ValueError("vdd and current must be vectors of one length")
    _finite(vdd, i)
    if len(np.unique(vdd)) < 2:
        raise ValueError("line sweep needs at least two supply values")

    order = np.argsort(vdd)
    vdd, i = vdd[order], i[order]
    slope = np.polyfit(vdd, i, 1)[0]

    if v_ref is None:
        v_ref = 0.5 * (vdd[0] + vdd[-1])
    if not vdd[0] <= v_ref <= vdd[-1]:
        raise ValueError(f"v_ref {v_ref:g} V lies outside the sweep")
    i_ref = np.interp(v_ref, vdd, i)
    if abs(i_ref) < floor:
        return math.inf
    return float(abs(100.0 * slope / i_ref))


def _ac_magnitude(freq, i_ac, i_dc, v_ac):
    freq = np.asarray(freq)
    i_ac = np.asarray(i_ac)
    if np.iscomplexobj(freq):
        raise ValueError("frequency must be real")
    if freq.shape != i_ac.shape or freq.ndim != 1 or len(freq) < 2:
        raise ValueError("frequency and ac current must be vectors of one length, two or more")
    _finite(freq, i_ac, i_dc)
    if np.any(freq <= 0):
        raise ValueError("frequency must be positive")
    if not v_ac > 0:
        raise ValueError("ac amplitude must be positive")

    order = np.argsort(freq)
    return freq[order], np.abs(i_ac[order])


def ac_sensitivity(freq, i_ac, i_dc, f=1e6, v_ac=1.0, floor=1e-9):
    freq, magnitude = _ac_magnitude(freq, i_ac, i_dc, v_ac)
    if not freq[0] <= f <= freq[-1]:
        raise ValueError(f"{f:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    at_f = np.interp(np.log10(f), np.log10(freq), magnitude)

    if abs(i_dc) < floor:
        return math.inf
    return float(100.0 * at_f / abs(i_dc) / v_ac)


def peak_sensitivity(freq, i_ac, i_dc, low=100.0, high=1e6, v_ac=1.0, floor=1e-9):
    freq, magnitude = _ac_magnitude(freq, i_ac, i_dc, v_ac)
    if not low < high:
        raise ValueError(f"band {low:g} to {high:g} Hz is empty")
    if not freq[0] <= low * (1 + 1e-9) or not high * (1 - 1e-9) <= freq[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside the sweep "
                         f"{freq[0]:g} to {freq[-1]:g} Hz")
    band = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if np.count_nonzero(band) < 2:
        raise ValueError(f"sweep has fewer than two points in {low:g} to {high:g} Hz")

    if abs(i_dc) < floor:
        return math.inf
    return float(100.0 * magnitude[band].max() / abs(i_dc) / v_ac)
