# =============================================================================
# plots.py    datasheet curves from the tt bench runs
# =============================================================================

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy.constants import Boltzmann, elementary_charge, zero_Celsius

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.drift import change_pct
from measure.laws import _line_fit, strong_sat_pct, strong_triode_pct, weak_pct
from measure.post import _law_points
from measure.raw import read_raw
from measure.supply import peak_sensitivity

OUTPUTS = ("isnk0", "isnk1", "isnk2", "isnk3", "isrc0", "isrc1")
SUPPLIES = ("1.62", "1.8", "1.98")
BLOCKS = {"spuribias": "whole IP", "spuribias_core": "core", "spuribias_startup": "start-up",
          "spuribias_cascode": "cascode", "spuribias_outputs": "outputs"}

SIZE = (6, 3.4)
DPI = 100


# -----------------------------------------------------------------------------
# Run folders and titles
# -----------------------------------------------------------------------------

def run_folder(runs, bench, where):
    folder = runs / bench / "spec" / bench / where
    if not folder.is_dir():
        raise SystemExit(f"plots: no run folder {folder}, run make plots")
    return folder


def _listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def netlists(folder):
    # cells.spice heads each cell with its name, and adds "extracted by Magic"
    # when the layout stands in for the schematic
    extracted, schematic = [], []
    for line in (folder / "cells.spice").read_text().splitlines():
        found = re.match(r"\*\s+(\w+)(, extracted by Magic)?\s*$", line)
        if found and found.group(1) in BLOCKS:
            (extracted if found.group(2) else schematic).append(BLOCKS[found.group(1)])
    parts = []
    if extracted:
        parts.append("extracted " + _listed(extracted))
    if schematic:
        parts.append(_listed(schematic) + " schematic")
    return ", ".join(parts)


def title(axis, what, bench, where, folder):
    axis.set_title(f"{what}\nbench {bench}, {where}, {netlists(folder)}", fontsize=8)


def save(figure, folder, name):
    figure.tight_layout()
    figure.savefig(folder / name, dpi=DPI)
    plt.close(figure)


# -----------------------------------------------------------------------------
# Power-up
# -----------------------------------------------------------------------------

def powerup(runs, folder):
    run = run_folder(runs, "powerup", "tt_vdd_1.8")
    ramps = (("powerup_fast.raw", "10 us", 1e6, "us", "powerup_tt.png"),
             ("powerup_slow.raw", "1 ms", 1e3, "ms", "powerup_slow_tt.png"))
    for raw_name, ramp, scale, unit, png in ramps:
        raw = read_raw(run / raw_name)
        time = raw["time"] * scale
        figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
        for output in OUTPUTS:
            axis.plot(time, abs(raw[output]) * 1e9, label=output, linewidth=1)
        supply = axis.twinx()
        supply.plot(time, raw["vstim"], color="gray", linestyle="--", linewidth=1)
        supply.set_ylabel("supply (V), dashed")
        axis.set_xlabel(f"time ({unit})")
        axis.set_ylabel("output current (nA)")
        axis.set_yscale("log")
        axis.set_ylim(1e-3, 2e3)
        title(axis, f"Power-up, {ramp} supply ramp", "powerup", "tt, 1.8 V, 27 C", run)
        axis.legend(fontsize=7, ncol=3, loc="lower right")
        save(figure, folder, png)


# -----------------------------------------------------------------------------
# Temperature drift
# -----------------------------------------------------------------------------

def drift(runs, folder):
    raws = {supply: read_raw(run_folder(runs, "drift", f"tt_vdd_{supply}") / "drift.raw")
            for supply in SUPPLIES}
    middle = raws["1.8"]
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)

    # the supplies lie within a fraction of a nA, so the right panel shows
    # each one less the 1.8 V run
    for (supply, raw), color in zip(raws.items(), ("tab:blue", "tab:green", "tab:red")):
        temp = raw.scale
        worst = max(change_pct(temp, raw[output]) for output in OUTPUTS)
        for output in OUTPUTS:
            style = "-" if output.startswith("isnk") else "--"
            label = f"{supply} V, {worst:.2f} %" if output == OUTPUTS[0] else None
            current = abs(raw[output])
            reference = np.interp(temp, middle.scale, abs(middle[output]))
            left.plot(temp, current * 1e9, style, color=color, linewidth=1, label=label)
            right.plot(temp, (current - reference) * 1e12, style, color=color, linewidth=1)
    for axis in (left, right):
        axis.set_xlabel("temperature (C)")
        axis.set_xlim(0, 70)
        axis.grid(alpha=0.3)
    left.set_ylabel("output current (nA)")
    right.set_ylabel("less the 1.8 V current (pA)")
    left.legend(fontsize=7, title="supply, change", title_fontsize=7)
    figure.suptitle("Output current over temperature (sinks solid, sources dashed)\n"
                    f"bench drift, tt, 1.62, 1.8 and 1.98 V, "
                    f"{netlists(run_folder(runs, 'drift', 'tt_vdd_1.8'))}", fontsize=8)
    save(figure, folder, "drift_tt.png")


# -----------------------------------------------------------------------------
# Supply sensitivity
# -----------------------------------------------------------------------------

def supply_ac(runs, folder):
    corners = (("tt", "tab:blue"), ("ss_cold", "tab:green"), ("ff_hot", "tab:red"))
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)

    # the deck drives 1 V of ac on the supply
    for corner, color in corners:
        run = run_folder(runs, "supply_ac", f"{corner}_vdd_1.62")
        ac = read_raw(run / "supply_ac.raw")
        dc = read_raw(run / "supply_dc.raw")
        freq = ac["frequency"]
        for output, style in (("isnk0", "-"), ("isrc0", "--")):
            sensitivity = 100.0 * abs(ac[output]) / abs(dc[output][-1])
            peak = peak_sensitivity(freq, ac[output], dc[output][-1])
            axis.plot(freq, sensitivity, style, color=color, linewidth=1,
                      label=f"{output} {corner}, peak {peak:.1f}")
    axis.axvspan(100, 1e6, color="gray", alpha=0.08)
    axis.axhline(40, color="gray", linestyle=":", linewidth=1, label="40 %/V, supply_peak limit")
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlim(freq.min(), freq.max())
    axis.set_xlabel("supply frequency (Hz), shaded band 100 Hz to 1 MHz")
    axis.set_ylabel("sensitivity (%/V)")
    # three corners make the run line too long for one
    axis.set_title("Supply sensitivity relative to the DC output, sink solid, source dashed\n"
                   "bench supply_ac, tt, ss_cold and ff_hot at 1.62 V, 27, 0 and 70 C\n"
                   f"{netlists(run)}", fontsize=8)
    axis.legend(fontsize=6, ncol=2, title="peak over the band, %/V", title_fontsize=6)
    axis.grid(alpha=0.3, which="both")
    save(figure, folder, "supply_ac_corners.png")


# -----------------------------------------------------------------------------
# Device laws
# -----------------------------------------------------------------------------

def _law_panel(axis, raw, device, square):
    gate, current, gate_op, current_op = _law_points(raw)
    vg, id_ = raw["vg"], raw["id"]
    span = np.linspace(vg.min(), vg.max(), 100)
    if square:
        slope, offset = _line_fit(gate, np.sqrt(current))
        fitted = np.maximum(slope * span + offset, 0.0) ** 2
        error = strong_sat_pct(gate, current, gate_op, current_op)
        law = "square-law fit"
    else:
        slope, offset = _line_fit(gate, current)
        fitted = slope * span + offset
        error = strong_triode_pct(gate, current, gate_op, current_op)
        law = "triode line fit"
    axis.plot(vg, id_ * 1e9, "o", markersize=3, color="tab:blue", label="simulated")
    axis.plot(span, fitted * 1e9, color="tab:orange", linewidth=1, label=law)
    axis.plot(gate_op, current_op * 1e9, "s", color="black", markersize=5,
              label=f"loop point, {error:.2f} % off")
    axis.set_xlabel("gate voltage (V)")
    axis.set_ylabel("drain current (nA)")
    axis.set_title(device, fontsize=8)
    axis.legend(fontsize=6)
    axis.grid(alpha=0.3)


def laws(runs, folder):
    run = run_folder(runs, "laws", "tt_temp_27.0")
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    _law_panel(left, read_raw(run / "laws_n3.raw"), "N3, saturation", square=True)
    _law_panel(right, read_raw(run / "laws_n4.raw"), "N4, triode at the loop's VS", square=False)
    figure.suptitle("Strong-inversion law, fitted from 0.1 V above the loop point\n"
                    f"bench laws, tt, 1.8 V, 27 C, {netlists(run)}", fontsize=8)
    save(figure, folder, "laws_strong_tt.png")

    # weak inversion at each temperature run
    temps, source, thermal, errors = [], [], [], []
    for where in sorted((runs / "laws" / "spec" / "laws").glob("tt_temp_*"),
                        key=lambda path: float(path.name.rsplit("_", 1)[1])):
        temp = float(where.name.rsplit("_", 1)[1])
        op = read_raw(where / "laws_op.raw")
        vs, k1 = op["vs"][0], op["k1"][0]
        temps.append(temp)
        source.append(vs * 1e3)
        thermal.append(1e3 * Boltzmann * (temp + zero_Celsius) / elementary_charge * math.log(k1))
        errors.append(weak_pct(vs, temp, k1))
    if len(temps) < 2:
        raise SystemExit("plots: the laws bench needs two temperatures or more at tt")
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.plot(temps, source, "o-", linewidth=1, label="VS of N1/N2, simulated")
    axis.plot(temps, thermal, "s--", linewidth=1, label=f"UT ln K1, K1 = {k1:g}")
    for temp, value, error in zip(temps, source, errors):
        axis.annotate(f"{error:.2f} %", (temp, value), textcoords="offset points",
                      xytext=(0, 8), ha="center", fontsize=7)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("voltage (mV)")
    axis.margins(x=0.08, y=0.15)
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(alpha=0.3)
    title(axis, "Weak-inversion law, VS against UT ln K1 (labels give the difference)",
          "laws", "tt, 1.8 V, " + ", ".join(f"{temp:g}" for temp in temps) + " C", run)
    save(figure, folder, "laws_weak_tt.png")


if __name__ == "__main__":
    runs, folder = Path(sys.argv[1]), Path(sys.argv[2])
    powerup(runs, folder)
    drift(runs, folder)
    supply_ac(runs, folder)
    laws(runs, folder)
