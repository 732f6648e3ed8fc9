# =============================================================================
# post.py    figures of each bench from its raw files
# =============================================================================

import math
import os
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from measure.drift import change_pct
from measure.laws import strong_sat_pct, strong_triode_pct, weak_pct
from measure.raw import RawError, read_raw
from measure.settle import final_value, overshoot, settle_time, window_mean
from measure.supply import ac_sensitivity, line_regulation, peak_sensitivity
from measure.trim import trim_figures
from measure.trimmed import CODES, trimmed_figures

OUTPUTS = ("isnk0", "isnk1", "isnk2", "isnk3", "isrc0", "isrc1")
VDD_MIN = 1.62

# Printed for a measure that finds nothing; it fails every row it feeds.
NOT_FOUND = 1e6

USAGE = "usage: python3 -m measure.post BENCH [DIR]   (DIR defaults to $SIGNOFF_DIR)"


@contextmanager
def _reading(name):
    try:
        yield
    except RawError:
        raise
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None


def _vector(raw, name):
    values = raw[name]
    if not np.all(np.isfinite(values)):
        raise RawError(f"{raw.path}: vector '{name}' holds NaN or infinite values")
    return values


def _constant(raw, name):
    return _vector(raw, name)[0]


def _failing(value):
    return NOT_FOUND if math.isinf(value) else value


def _first_crossing(t, y, level):
    above = np.flatnonzero(y >= level)
    if len(above) == 0:
        raise ValueError(f"stimulus never reaches {level:.6g} V")
    k = above[0]
    if k == 0:
        return float(t[0])
    share = (level - y[k - 1]) / (y[k] - y[k - 1])
    return float(t[k - 1] + share * (t[k] - t[k - 1]))


# Decks that start from a DC operating point also record a start-up transient.
# The point found must be the state the circuit powers up into.
START_MATCH = 0.02


def _check_start(folder, name, expected):
    raw = read_raw(folder / name)
    with _reading(name):
        time = raw.scale
        for output, value in expected.items():
            powered = final_value(time, _vector(raw, output))
            if not abs(value - powered) <= START_MATCH * abs(powered):
                raise ValueError(f"{output} is {value * 1e9:.4g} nA at the DC point but "
                                 f"{powered * 1e9:.4g} nA after power-up")


def _corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP", "")
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_TEMP is '{text}', not a temperature") from None


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def _return_crossing(t, y, level):
    # the first rise, the lowest point after it, and the rise after that
    up = np.flatnonzero(y >= level)
    if len(up) == 0:
        raise ValueError(f"stimulus never reaches {level:.6g} V")
    low = up[0] + int(np.argmin(y[up[0]:]))
    if not y[low] < level:
        raise ValueError(f"stimulus never falls back below {level:.6g} V")
    return _first_crossing(t[low:], y[low:], level)


def _ramp_settling(folder, names, crossing):
    finals, settles = [], []
    for name in names:
        raw = read_raw(folder / name)
        with _reading(name):
            time = _vector(raw, "time")

            # 1 uV below the minimum absorbs rounding of the ramp end
            start = crossing(time, _vector(raw, "vstim"), VDD_MIN - 1e-6)
            for output in OUTPUTS:
                current = _vector(raw, output)
                finals.append(("iout", final_value(time, current) * 1e9))
                settles.append(("settle_us", _failing(settle_time(time, current, start, 0.05) * 1e6)))
    return finals + settles


def _ramp_overshoot(folder, names):
    peaks, times, ratios = [], [], []
    for name in names:
        raw = read_raw(folder / name)
        with _reading(name):
            time = _vector(raw, "time")
            for output in OUTPUTS:
                current = _vector(raw, output)
                final = final_value(time, current)
                peak, seconds = overshoot(time, current, final=final)
                peaks.append(("peak_na", peak * 1e9))
                times.append(("over2x_us", _failing(seconds * 1e6)))
                ratios.append(("peak_ratio", _failing(peak / final if math.isfinite(seconds)
                                                      else math.inf)))
    return peaks + times + ratios


def powerup(folder):
    names = ("powerup_fast.raw", "powerup_slow.raw")
    return _ramp_settling(folder, names, _first_crossing) + _ramp_overshoot(folder, names)


RESET_CODE = 3
TRIM_LINES = 7


def _run_code():
    text = os.environ.get("SIGNOFF_CODE", "")
    try:
        code = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_CODE is '{text}', not a trim code") from None
    if code != int(code) or not 0 <= code < CODES:
        raise ValueError(f"SIGNOFF_CODE is '{text}', not a trim code")
    return int(code)


def _held_code(raw, index, supply):
    # thermometer lines, unit k on while its line is low
    low = [_vector(raw, f"tn{k}")[index] < 0.5 * supply for k in range(TRIM_LINES)]
    count = sum(low)
    if low != [k < count for k in range(TRIM_LINES)]:
        raise ValueError("trim lines tn0..tn6 at " + "".join("0" if line else "1" for line in low)
                         + " are no thermometer code")
    return count


def _check_load(raw, code):
    """Final supply of a run loaded through the logic, whose lines must hold
    the reset code until the load and the run's code after it."""
    supply = final_value(raw.scale, _vector(raw, "vdd"))
    pulse = np.flatnonzero(_vector(raw, "load") >= 0.5 * supply)
    if len(pulse) == 0:
        raise ValueError("load never rises")
    before = _held_code(raw, max(pulse[0] - 1, 0), supply)
    after = _held_code(raw, -1, supply)
    if before != RESET_CODE:
        raise ValueError(f"lines hold code {before} before the load, not {RESET_CODE}")
    if after != code:
        raise ValueError(f"lines hold code {after} after the load, not {code}")
    return supply


def startup_trimmed(folder):
    name = "startup_trimmed.raw"
    raw = read_raw(folder / name)
    with _reading(name):
        _check_load(raw, _run_code())
    return _ramp_settling(folder, (name,), _first_crossing)


# A code change is loaded through the logic once the outputs have settled at
# the reset code, and each output must then come within 1 % of its new value.
CODE_SETTLE_BAND = 0.01


def code_settle(folder):
    name = "startup_trimmed.raw"
    raw = read_raw(folder / name)
    with _reading(name):
        time = raw.scale
        supply = _check_load(raw, _run_code())
        start = _first_crossing(time, _vector(raw, "load"), 0.5 * supply)
        return [("settle_us", _failing(settle_time(time, _vector(raw, output), start,
                                                   CODE_SETTLE_BAND) * 1e6))
                for output in OUTPUTS]


# The injector pulls pg towards VSS while the kick lasts, so the core's PMOS
# gate drive VDD - pg rises above its final value. A loop that recovers on
# its own approaches that drive from below.
def _kick_drive(folder, name):
    raw = read_raw(folder / name)
    with _reading(name):
        time, vstim = _vector(raw, "time"), _vector(raw, "vstim")
        drive = vstim - _vector(raw, "pg")

        # from the supply's lowest point after its first rise
        up = np.flatnonzero(vstim >= VDD_MIN)
        if len(up) == 0:
            raise ValueError(f"stimulus never reaches {VDD_MIN:.6g} V")
        low = up[0] + int(np.argmin(vstim[up[0]:]))
        return ("kick_v", float(np.max(drive[low:]) - final_value(time, drive)))


def brownout(folder):
    names = ("brownout_slow.raw", "brownout_fast.raw")
    ratios = [figure for figure in _ramp_overshoot(folder, names) if figure[0] == "peak_ratio"]
    kicks = [_kick_drive(folder, name) for name in names]
    return _ramp_settling(folder, names, _return_crossing) + ratios + kicks


def step(folder):
    raw = read_raw(folder / "step.raw")
    figures = []
    with _reading("step.raw"):
        time = _vector(raw, "time")
        first, second = _constant(raw, "tstep1"), _constant(raw, "tstep2")
        if not time[0] <= first < second < time[-1]:
            raise ValueError(f"steps at {first:g} and {second:g} s do not fit "
                             f"the record {time[0]:g} to {time[-1]:g} s in order")
        for output in OUTPUTS:
            current = _vector(raw, output)
            for begin, end in ((first, second), (second, time[-1])):

                # final value just before the next event
                final = window_mean(time, current, end - 0.05 * (end - begin), end)
                keep = (time >= begin) & (time <= end)
                seconds = settle_time(time[keep], current[keep], begin, 0.01, final)
                figures.append(("settle_us", _failing(seconds * 1e6)))
    return figures


def line(folder):
    raw = read_raw(folder / "line.raw")
    with _reading("line.raw"):
        vdd = _vector(raw, "vdd")
        order = np.argsort(vdd)
        check = read_raw(folder / "line_check.raw")
        supply = final_value(check.scale, _vector(check, "vdd"))
        _check_start(folder, "line_check.raw",
                     {output: float(np.interp(supply, vdd[order], _vector(raw, output)[order]))
                      for output in OUTPUTS})
        return [("regulation", _failing(line_regulation(vdd, _vector(raw, output))))
                for output in OUTPUTS]


def supply_ac(folder):
    ac = read_raw(folder / "supply_ac.raw")
    dc = read_raw(folder / "supply_dc.raw")
    with _reading("supply_ac.raw"):
        freq = _vector(ac, "frequency")
        _check_start(folder, "supply_check.raw",
                     {output: _vector(dc, output)[-1] for output in OUTPUTS})
        figures = []
        for output in OUTPUTS:
            i_dc = _vector(dc, output)[-1]
            figures.append(("sens_1mhz", _failing(ac_sensitivity(freq, _vector(ac, output), i_dc))))

        # one sink and one source, each over its whole band and over the
        # loop's hump between 1 and 300 kHz
        for output in ("isnk0", "isrc0"):
            i_dc = _vector(dc, output)[-1]
            figures.append(("peak", _failing(peak_sensitivity(freq, _vector(ac, output), i_dc))))
            figures.append(("hump", _failing(peak_sensitivity(freq, _vector(ac, output), i_dc,
                                                              low=1e3, high=300e3))))
        return figures


def drift(folder):
    raw = read_raw(folder / "drift.raw")
    with _reading("drift.raw"):

        # a dc temp sweep names its scale temp-sweep
        temp = _vector(raw, "temp") if "temp" in raw.names else raw.scale
        order = np.argsort(temp)
        _check_start(folder, "drift_check.raw",
                     {output: float(np.interp(27.0, temp[order], _vector(raw, output)[order]))
                      for output in OUTPUTS})
        return [("change_pct", _failing(change_pct(temp, _vector(raw, output))))
                for output in OUTPUTS]


def mismatch(folder):
    raw = read_raw(folder / "mismatch.raw")
    with _reading("mismatch.raw"):
        time = _vector(raw, "time")
        return [("isnk", final_value(time, _vector(raw, "isnk0")) * 1e9),
                ("isrc", final_value(time, _vector(raw, "isrc0")) * 1e9)]


def power(folder):
    raw = read_raw(folder / "power.raw")
    with _reading("power.raw"):
        time = _vector(raw, "time")

        # less the delivered source current
        drawn = _vector(raw, "isupply") - _vector(raw, "isrc0") - _vector(raw, "isrc1")
        return [("supply_uw", final_value(time, _vector(raw, "vdd") * drawn) * 1e6)]


# The sweeps start at the loop's own point. The law is fitted from 0.1 V above it.
LAW_OFFSET = 0.1


def _law_points(raw):
    gate, current = _vector(raw, "vg"), _vector(raw, "id")
    gate_op, current_op = _constant(raw, "vg_op"), _constant(raw, "id_op")
    fit = gate >= gate_op + LAW_OFFSET - 1e-9
    return gate[fit], current[fit], gate_op, current_op


def laws(folder):
    op = read_raw(folder / "laws_op.raw")
    n3 = read_raw(folder / "laws_n3.raw")
    n4 = read_raw(folder / "laws_n4.raw")
    with _reading("laws"):
        _check_start(folder, "laws_check.raw",
                     {output: _constant(op, output) for output in ("isnk0", "isrc0")})
        weak = weak_pct(_constant(op, "vs"), _corner_temperature(), _constant(op, "k1"))
        saturation = strong_sat_pct(*_law_points(n3))
        triode = strong_triode_pct(*_law_points(n4))
    return [("weak_pct", weak), ("strong_pct", saturation), ("strong_pct", triode)]


# Devices of the worst stacks, each stack from the top. Each prints VDS, VDSsat
# and its margin VDS less VDSsat, in volts.
HEADROOM = ("n1_branch_p1", "n1_branch_pc1", "n1_branch_nu1", "n1_branch_nc1", "n1_branch_n1",
            "n1_branch_n4_top", "n3_branch_p3", "n3_branch_pc3", "n3_branch_n3_top", "sink_load",
            "sink_nsc0", "sink_ns0", "pmos_ref_pr", "pmos_ref_prc", "pmos_ref_nlc",
            "pmos_ref_nl", "source_ps0", "source_psc0", "trim_pl", "trim_pc0", "trim_unit0",
            "trim_switch0")

# margin against VDS less VDSsat, for rounding in the deck
HEADROOM_MATCH = 1e-6


def headroom(folder):
    raw = read_raw(folder / "headroom.raw")
    figures = []
    with _reading("headroom.raw"):
        _check_start(folder, "headroom_check.raw",
                     {output: _constant(raw, output) for output in ("isnk0", "isrc0")})
        for name in HEADROOM:
            vds, vdsat = _constant(raw, f"{name}_vds"), _constant(raw, f"{name}_vdsat")
            margin = _constant(raw, name)
            if not abs(margin - (vds - vdsat)) <= HEADROOM_MATCH:
                raise ValueError(f"{name} is {margin:.6g} V, but VDS {vds:.6g} V less "
                                 f"VDSsat {vdsat:.6g} V is {vds - vdsat:.6g} V")
            figures += [(f"{name}_vds", vds), (f"{name}_vdsat", vdsat), (name, margin)]
    return figures


def trim(folder):
    return trim_figures(read_raw(folder / "trim.raw"))


def trimmed(folder):
    raw = read_raw(folder / "trimmed.raw")
    with _reading("trimmed.raw"):
        return trimmed_figures(raw)


BENCHES = {
    "powerup": powerup,
    "brownout": brownout,
    "code_settle": code_settle,
    "startup_trimmed": startup_trimmed,
    "step": step,
    "line": line,
    "supply_ac": supply_ac,
    "drift": drift,
    "mismatch": mismatch,
    "power": power,
    "laws": laws,
    "headroom": headroom,
    "trim": trim,
    "trimmed": trimmed,
}


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if not 1 <= len(argv) <= 2 or argv[0] not in BENCHES:
        print(USAGE, file=sys.stderr)
        print(f"benches: {', '.join(BENCHES)}", file=sys.stderr)
        return 2

    # run folder
    bench = argv[0]
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print(f"post {bench}: no run folder, give DIR or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    # measure everything before printing, so a failure prints no figure at all
    try:
        figures = BENCHES[bench](Path(folder))
        for name, value in figures:
            if not math.isfinite(value):
                raise ValueError(f"figure {name} came out {value}")
    except ValueError as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
