# =============================================================================
# model.py    loop model fit and comparison with the circuit
# =============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann, elementary_charge, zero_Celsius
from scipy.optimize import least_squares

from measure.raw import RawError, read_raw
from measure.settle import final_value, window_mean

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "spuribias.va"
DECKS = ROOT / "benches"

OUTPUTS = ("isnk0", "isnk1", "isnk2", "isnk3", "isrc0", "isrc1")
FIT_TEMPS = (0.0, 27.0, 70.0)
REFERENCE_TEMP = 27.0

# Fit windows round the model's own operating point
GATE_WINDOW = 0.1
DRAIN_WINDOW = 0.005

# Largest RMS relative miss of a square-law fit over its window
FIT_TOLERANCE = 0.02

ITERATIONS = 40
CONVERGED = 1e-5

# Largest drift between 200 us and the end of the power-up record
SETTLED = 0.005

# Each splitter unit carries a fourteenth of P1's current. The leg copy holds
# the reset code, so three switched units feed the reference diode.
P1_SHARES = 14
SWITCHED_IN = 3
TRIM_CODES = (0, 7)


class FitError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Loop equation
# -----------------------------------------------------------------------------

def thermal_voltage(temp_c):
    return Boltzmann * (temp_c + zero_Celsius) / elementary_charge


def loop_factor(k2):
    if not k2 > 1:
        raise ValueError(f"K2 must exceed 1, got {k2:g}")
    return k2 - 0.5 + math.sqrt(k2 * (k2 - 1))


def loop_current(a, beta4, rho, temp_c, k1, k2):
    if not k1 > 1:
        raise ValueError(f"K1 must exceed 1, got {k1:g}")
    vs = rho * thermal_voltage(temp_c) * math.log(k1)
    return a * beta4 * vs ** 2 * loop_factor(k2)


def unit_counts(source=MODEL_SOURCE):
    """The design's unit counts, as the model's parameter defaults give them."""
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise FitError(f"{source}: cannot read the model ({error.strerror})") from None
    counts = {name: int(value) for name, value in
              re.findall(r"parameter\s+integer\s+(\w+_units)\s*=\s*(\d+)", text)}
    wanted = ("n1_units", "n2_units", "n3_units", "n4_units", "p1_units", "p2_units", "p3_units",
              "fixed_units")
    if missing := [name for name in wanted if name not in counts]:
        raise FitError(f"{source}: no default for {', '.join(missing)}")
    return counts


def ratios(counts):
    """K1, K2 and the N3-to-N4 beta ratio. Series units divide W/L."""
    k1 = counts["n1_units"] * counts["p2_units"] / (counts["n2_units"] * counts["p1_units"])
    k2 = counts["n3_units"] * counts["p3_units"] / (counts["n4_units"] * counts["p1_units"])
    return k1, k2, counts["n4_units"] / counts["n3_units"]


# -----------------------------------------------------------------------------
# Device fits
# -----------------------------------------------------------------------------

def _vectors(*arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.ndim != 1 or array.shape != arrays[0].shape for array in arrays):
        raise FitError("sweep vectors must be of one length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise FitError("sweep holds NaN or infinite values")
    return arrays


def rho_at(current, pair_id, pair_vs, temp_c, k1):
    """VS / (UT ln K1) of the pair at one current, from its gate sweep."""
    pair_id, pair_vs = _vectors(pair_id, pair_vs)
    order = np.argsort(pair_id)
    pair_id, pair_vs = pair_id[order], pair_vs[order]
    if not pair_id[0] > 0:
        raise FitError("pair current must be positive (check the current sign)")
    if not pair_id[0] <= current <= pair_id[-1]:
        raise FitError(f"{current * 1e9:.4g} nA lies outside the pair sweep "
                       f"({pair_id[0] * 1e9:.4g} to {pair_id[-1] * 1e9:.4g} nA)")
    vs = np.interp(math.log(current), np.log(pair_id), pair_vs)
    return float(vs / (thermal_voltage(temp_c) * math.log(k1)))


def fit_strings(vg3, id3, vg4, vd4, id4, vg_op, vs_op, beta_ratio):
    """a, beta4 and VT of N3 and N4 together, near one operating point.

    N3 (diode): id = beta_ratio * beta4 / (2 a) * (vg - vt)^2
    N4 (triode): id = beta4 * vd * (vg - vt - a vd / 2)
    """
    vg3, id3 = _vectors(vg3, id3)
    vg4, vd4, id4 = _vectors(vg4, vd4, id4)
    near3 = (np.abs(vg3 - vg_op) <= GATE_WINDOW) & (id3 > 0)
    near4 = (np.abs(vg4 - vg_op) <= GATE_WINDOW) & (np.abs(vd4 - vs_op) <= DRAIN_WINDOW) & (id4 > 0)
    if near3.sum() < 5 or near4.sum() < 5:
        raise FitError(f"too few sweep points near {vg_op:.4g} V and {vs_op * 1e3:.4g} mV "
                       f"({near3.sum()} of N3, {near4.sum()} of N4)")
    vg3, id3, vg4, vd4, id4 = vg3[near3], id3[near3], vg4[near4], vd4[near4], id4[near4]

    # start from the N3 square law alone
    slope, offset = np.polyfit(vg3, np.sqrt(id3), 1)
    if not slope > 0:
        raise FitError("N3 current does not rise with its gate voltage")
    vt = -offset / slope
    a = 1.3
    beta4 = 2 * a * slope ** 2 / beta_ratio

    def residuals(p):
        beta4, a, vt = p
        diode = beta_ratio * beta4 / (2 * a) * np.clip(vg3 - vt, 0, None) ** 2
        triode = beta4 * vd4 * (vg4 - vt - a * vd4 / 2)
        return np.concatenate((diode / id3 - 1, triode / id4 - 1))

    result = least_squares(residuals, [beta4, a, vt], x_scale=[beta4, 1.0, 0.1],
                           bounds=([0, 0.5, -1], [np.inf, 4, 2]))
    if not result.success:
        raise FitError(f"string fit did not converge: {result.message}")
    miss = float(np.sqrt(np.mean(result.fun ** 2)))
    if miss > FIT_TOLERANCE:
        raise FitError(f"string fit misses its points by {miss * 100:.3g} % RMS")
    beta4, a, vt = (float(value) for value in result.x)
    return a, beta4, vt


def operating_point(curves, temp_c, counts, start=100e-9):
    """The fitted a, beta4 and rho at the current that the model itself gives."""
    k1, k2, beta_ratio = ratios(counts)
    current, step = start, None
    for iteration in range(1, ITERATIONS + 1):
        rho = rho_at(current, curves["pair_id"], curves["pair_vs"], temp_c, k1)
        vs = rho * thermal_voltage(temp_c) * math.log(k1)

        # N3 carries the loop current times P3/P1
        n3_current = current * counts["p3_units"] / counts["p1_units"]
        vg3, id3 = _vectors(curves["n3_vg"], curves["n3_id"])
        if not id3.min() <= n3_current <= id3.max():
            raise FitError(f"{n3_current * 1e9:.4g} nA lies outside the N3 sweep")
        vg = float(np.interp(n3_current, id3, vg3))

        a, beta4, vt = fit_strings(vg3, id3, curves["n4_vg"], curves["n4_vd"], curves["n4_id"],
                                   vg, vs, beta_ratio)
        following = loop_current(a, beta4, rho, temp_c, k1, k2)
        step = abs(following / current - 1)
        current = following
        if step < CONVERGED:
            return {"a": a, "beta4": beta4, "rho": rho, "vt": vt, "vs": vs, "vg": vg,
                    "current": current, "iterations": iteration}
    raise FitError(f"operating point did not converge in {ITERATIONS} steps "
                   f"(last step {step * 100:.3g} %)")


def unit_strengths(p1_current, leg, fixed_units):
    """ua and us: the always-on and one switched unit against their share of P1."""
    p1_id, fixed_id, switched_id = _vectors(leg["p1_id"], leg["fixed_id"], leg["switched_id"])
    order = np.argsort(p1_id)
    p1_id, fixed_id, switched_id = p1_id[order], fixed_id[order], switched_id[order]
    if not p1_id[0] > 0 or not (fixed_id.min() > 0 and switched_id.min() > 0):
        raise FitError("leg currents must be positive (check the current sign)")
    if not p1_id[0] <= p1_current <= p1_id[-1]:
        raise FitError(f"{p1_current * 1e9:.4g} nA lies outside the P1 sweep "
                       f"({p1_id[0] * 1e9:.4g} to {p1_id[-1] * 1e9:.4g} nA)")
    scale = np.log(p1_id)
    fixed = math.exp(np.interp(math.log(p1_current), scale, np.log(fixed_id)))
    switched = math.exp(np.interp(math.log(p1_current), scale, np.log(switched_id)))
    return (fixed / (fixed_units / P1_SHARES * p1_current),
            switched / (SWITCHED_IN / P1_SHARES * p1_current))


# -----------------------------------------------------------------------------
# Temperature laws
# -----------------------------------------------------------------------------

LINEAR_LAWS = ("a", "rho", "ua", "us")


def fit_laws(points, reference=REFERENCE_TEMP):
    """Laws through the reference fit: a, rho, ua and us linear in T, beta4 as T^-m."""
    temps = sorted(points)
    if reference not in points or len(temps) < 2:
        raise FitError(f"laws need the fit at {reference:g} C and one more temperature")
    base = points[reference]
    others = [temp for temp in temps if temp != reference]
    delta = np.array([temp - reference for temp in others])
    log_ratio = np.log((np.array(others) + zero_Celsius) / (reference + zero_Celsius))

    def through_reference(x, y):
        return float(np.dot(x, y) / np.dot(x, x))

    laws = {"tref": reference}
    for name in (*LINEAR_LAWS, "beta4"):
        if not base[name] > 0:
            raise FitError(f"{name} at {reference:g} C is not positive")
        laws[f"{name}_ref"] = base[name]
    for name in LINEAR_LAWS:
        laws[f"{name}_tc"] = through_reference(
            delta, np.array([points[t][name] / base[name] - 1 for t in others]))
    laws["beta4_exp"] = -through_reference(
        log_ratio, np.log([points[t]["beta4"] / base["beta4"] for t in others]))
    return laws


def law_values(laws, temp_c):
    kelvin, reference = temp_c + zero_Celsius, laws["tref"] + zero_Celsius
    values = {name: laws[f"{name}_ref"] * (1 + laws[f"{name}_tc"] * (kelvin - reference))
              for name in LINEAR_LAWS}
    values["beta4"] = laws["beta4_ref"] * (kelvin / reference) ** -laws["beta4_exp"]
    return values


def model_card(laws):
    values = " ".join(f"{name}={laws[name]:.9g}" for name in
                      ("tref", "a_ref", "a_tc", "beta4_ref", "beta4_exp", "rho_ref", "rho_tc",
                       "ua_ref", "ua_tc", "us_ref", "us_tc"))
    return f".model spuribias_fit spuribias_model {values}\n"


def error_pct(model, circuit):
    if not (math.isfinite(circuit) and circuit > 0):
        raise FitError(f"circuit current must be positive, got {circuit:g}")
    if not (math.isfinite(model) and model > 0):
        raise FitError(f"model current must be positive, got {model:g}")
    return float(100 * abs(model / circuit - 1))


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"no such (vector|variable)|cannot open|unable to open|could not find",
                    re.I | re.M)


def run_deck(name, folder):
    """Copy a deck of benches/ into the run folder and run it there."""
    deck = folder / name
    shutil.copyfile(DECKS / name, deck)
    log = folder / f"{deck.stem}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or (found := ERRORS.search(text)):
        reason = found.group(0).strip() if done.returncode == 0 else f"exit {done.returncode}"
        raise FitError(f"{name}: ngspice failed ({reason}); see {log}")


def read_curves(folder, temp_c):
    tag = f"{temp_c:g}"
    n3 = read_raw(folder / f"model_n3_{tag}.raw")
    n4 = read_raw(folder / f"model_n4_{tag}.raw")
    pair = read_raw(folder / f"model_pair_{tag}.raw")
    return {"n3_vg": n3["vg"], "n3_id": n3["id"], "n4_vg": n4["vg"], "n4_vd": n4["vd"],
            "n4_id": n4["id"], "pair_id": pair["id"], "pair_vs": pair["vs"]}


def read_leg(folder, temp_c):
    leg = read_raw(folder / f"model_leg_{temp_c:g}.raw")
    return {"p1_id": leg["p1_id"], "fixed_id": leg["fixed_id"], "switched_id": leg["switched_id"]}


def circuit_currents(path):
    raw = read_raw(path)
    time = raw.scale
    currents = {}
    for output in OUTPUTS:
        final = final_value(time, raw[output])
        earlier = window_mean(time, raw[output], 0.2e-3, 0.25e-3)
        if not abs(earlier / final - 1) <= SETTLED:
            raise FitError(f"{output} still moves {abs(earlier / final - 1) * 100:.3g} % "
                           f"after 200 us of power-up")
        currents[output] = float(final)
    return currents


def model_currents(path):
    raw = read_raw(path)
    return {output: float(raw[output][0]) for output in OUTPUTS}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    counts = unit_counts()

    # ---- device fits at the three temperatures --------------------------------
    run_deck("model_devices.sp", folder)
    run_deck("model_leg.sp", folder)
    points = {}
    for temp in FIT_TEMPS:
        point = operating_point(read_curves(folder, temp), temp, counts)
        point["ua"], point["us"] = unit_strengths(point["current"], read_leg(folder, temp),
                                                  counts["fixed_units"])
        points[temp] = point
    laws = fit_laws(points)
    (folder / "model_card.spice").write_text(model_card(laws))

    # ---- model and whole circuit at the run's temperature ---------------------
    run_deck("model_loop.sp", folder)
    run_deck("model_circuit.sp", folder)
    model = {3: model_currents(folder / "model_loop.raw")}
    circuit = {3: circuit_currents(folder / "model_circuit_code3.raw")}
    for code in TRIM_CODES:
        model[code] = model_currents(folder / f"model_loop_code{code}.raw")
        circuit[code] = circuit_currents(folder / f"model_circuit_code{code}.raw")

    # ---- figures --------------------------------------------------------------
    for temp in FIT_TEMPS:
        fit = points[temp]
        tag = f"{temp:g}C"
        print(f"a_{tag} = {fit['a']:.5g}")
        print(f"beta4_{tag}_ua = {fit['beta4'] * 1e6:.5g}")
        print(f"rho_{tag} = {fit['rho']:.5g}")
        print(f"ua_{tag} = {fit['ua']:.5g}")
        print(f"us_{tag} = {fit['us']:.5g}")
        print(f"loop_{tag}_na = {fit['current'] * 1e9:.5g}")
    print(f"a_tc_ppm = {laws['a_tc'] * 1e6:.5g}")
    print(f"beta4_exp = {laws['beta4_exp']:.5g}")
    print(f"rho_tc_ppm = {laws['rho_tc'] * 1e6:.5g}")
    print(f"ua_tc_ppm = {laws['ua_tc'] * 1e6:.5g}")
    print(f"us_tc_ppm = {laws['us_tc'] * 1e6:.5g}")
    for output in OUTPUTS:
        print(f"{output}_model_na = {model[3][output] * 1e9:.5g}")
        print(f"{output}_circuit_na = {circuit[3][output] * 1e9:.5g}")
    for code in TRIM_CODES:
        for output in OUTPUTS:
            print(f"{output}_code{code}_model_na = {model[code][output] * 1e9:.5g}")
            print(f"{output}_code{code}_circuit_na = {circuit[code][output] * 1e9:.5g}")
    for output in OUTPUTS:
        print(f"error_pct = {error_pct(model[3][output], circuit[3][output]):.4g}")
    for code in TRIM_CODES:
        for output in OUTPUTS:
            print(f"trim_error_pct = {error_pct(model[code][output], circuit[code][output]):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, RawError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
