# =============================================================================
# test_model.py    loop model fit on synthetic device curves
# =============================================================================

import math

import numpy as np
import pytest

from measure import model
from measure.raw import RawError
from tests.rawfile import write_raw

COUNTS = {"n1_units": 16, "n2_units": 4, "n3_units": 8, "n4_units": 2,
          "p1_units": 1, "p2_units": 1, "p3_units": 1}
A, BETA4, VT, RHO = 1.22, 8.0e-6, 0.55, 1.03


def curves(a=A, beta4=BETA4, vt=VT, rho=RHO, temp_c=27.0):
    """Square-law strings and a pair with a fixed VS / (UT ln 4)."""
    gate = np.arange(0.4, 1.4001, 0.005)
    n3 = 0.25 * beta4 / (2 * a) * np.clip(gate - vt, 0, None) ** 2
    vg4, vd4 = (grid.ravel() for grid in np.meshgrid(gate, np.arange(0.02, 0.0551, 0.0025)))
    n4 = beta4 * vd4 * (vg4 - vt - a * vd4 / 2)
    pair_id = np.logspace(-10, -5, 120)
    pair_vs = np.full_like(pair_id, rho * model.thermal_voltage(temp_c) * math.log(4))
    return {"n3_vg": gate, "n3_id": n3, "n4_vg": vg4, "n4_vd": vd4, "n4_id": n4,
            "pair_id": pair_id, "pair_vs": pair_vs}


# ---- loop equation ----------------------------------------------------------

def test_loop_factor_of_k2_4():
    assert model.loop_factor(4) == pytest.approx(3.5 + math.sqrt(12))


def test_loop_current_by_hand():
    vs = 1.0 * model.thermal_voltage(27) * math.log(4)
    expected = 1.2 * 8e-6 * vs ** 2 * (3.5 + math.sqrt(12))
    assert model.loop_current(1.2, 8e-6, 1.0, 27, 4, 4) == pytest.approx(expected)


def test_loop_current_rejects_ratios_at_one():
    with pytest.raises(ValueError):
        model.loop_current(1.2, 8e-6, 1.0, 27, 1, 4)
    with pytest.raises(ValueError):
        model.loop_current(1.2, 8e-6, 1.0, 27, 4, 1)


# ---- unit counts ------------------------------------------------------------

def test_counts_of_the_model_give_k1_k2_4():
    k1, k2, beta_ratio = model.ratios(model.unit_counts())
    assert (k1, k2, beta_ratio) == (4, 4, 0.25)


def test_counts_missing_from_the_model(tmp_path):
    source = tmp_path / "broken.va"
    source.write_text("parameter integer n1_units = 16;\n")
    with pytest.raises(model.FitError, match="n2_units"):
        model.unit_counts(source)


def test_counts_of_a_missing_model(tmp_path):
    with pytest.raises(model.FitError):
        model.unit_counts(tmp_path / "none.va")


# ---- device fits ------------------------------------------------------------

def test_strings_give_back_a_and_beta4():
    c = curves()
    vs = RHO * model.thermal_voltage(27) * math.log(4)
    a, beta4, vt = model.fit_strings(c["n3_vg"], c["n3_id"], c["n4_vg"], c["n4_vd"], c["n4_id"],
                                     0.88, vs, 0.25)
    assert a == pytest.approx(A, rel=1e-3)
    assert beta4 == pytest.approx(BETA4, rel=1e-3)
    assert vt == pytest.approx(VT, abs=1e-4)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_strings_follow_a_factor_of_2_in_beta(scale):
    c = curves(beta4=BETA4 * scale)
    vs = RHO * model.thermal_voltage(27) * math.log(4)
    _, beta4, _ = model.fit_strings(c["n3_vg"], c["n3_id"], c["n4_vg"], c["n4_vd"], c["n4_id"],
                                    0.88, vs, 0.25)
    assert beta4 == pytest.approx(BETA4 * scale, rel=1e-3)


@pytest.mark.parametrize("a", [0.9, 1.6])
def test_strings_tell_slope_factors_apart(a):
    c = curves(a=a)
    vs = RHO * model.thermal_voltage(27) * math.log(4)
    fitted, _, _ = model.fit_strings(c["n3_vg"], c["n3_id"], c["n4_vg"], c["n4_vd"], c["n4_id"],
                                     0.88, vs, 0.25)
    assert fitted == pytest.approx(a, rel=1e-3)


def test_strings_far_from_square_law_fail():
    c = curves()
    c["n3_id"] = c["n3_id"] * (1 + 0.3 * np.sin(60 * c["n3_vg"]))
    vs = RHO * model.thermal_voltage(27) * math.log(4)
    with pytest.raises(model.FitError):
        model.fit_strings(c["n3_vg"], c["n3_id"], c["n4_vg"], c["n4_vd"], c["n4_id"], 0.88, vs, 0.25)


def test_strings_without_points_near_the_operating_point_fail():
    c = curves()
    with pytest.raises(model.FitError, match="too few"):
        model.fit_strings(c["n3_vg"], c["n3_id"], c["n4_vg"], c["n4_vd"], c["n4_id"], 2.5, 0.036, 0.25)


def test_rho_of_the_pair():
    c = curves(rho=0.97)
    assert model.rho_at(94e-9, c["pair_id"], c["pair_vs"], 27, 4) == pytest.approx(0.97)


def test_rho_outside_the_sweep_fails():
    c = curves()
    with pytest.raises(model.FitError, match="outside"):
        model.rho_at(1e-3, c["pair_id"], c["pair_vs"], 27, 4)


def test_rho_with_a_flipped_current_sign_fails():
    c = curves()
    with pytest.raises(model.FitError, match="sign"):
        model.rho_at(94e-9, -c["pair_id"], c["pair_vs"], 27, 4)


def test_garbled_sweep_fails():
    c = curves()
    c["pair_vs"][3] = np.nan
    with pytest.raises(model.FitError):
        model.rho_at(94e-9, c["pair_id"], c["pair_vs"], 27, 4)


# ---- operating point --------------------------------------------------------

def test_operating_point_is_the_closed_form():
    point = model.operating_point(curves(), 27, COUNTS)
    expected = model.loop_current(A, BETA4, RHO, 27, 4, 4)
    assert point["current"] == pytest.approx(expected, rel=1e-4)
    assert point["a"] == pytest.approx(A, rel=1e-3)


def test_operating_point_doubles_with_beta4():
    single = model.operating_point(curves(), 27, COUNTS)["current"]
    double = model.operating_point(curves(beta4=2 * BETA4), 27, COUNTS)["current"]
    assert double / single == pytest.approx(2, rel=1e-3)


def test_operating_point_that_does_not_converge_fails(monkeypatch):
    monkeypatch.setattr(model, "ITERATIONS", 1)
    with pytest.raises(model.FitError, match="converge"):
        model.operating_point(curves(), 27, COUNTS, start=40e-9)


# ---- trim leg units ---------------------------------------------------------

def leg(ua=0.997, us=0.993):
    """The leg copy at the reset code: eleven always-on units and three switched in."""
    p1_id = np.logspace(-9, -6, 61)
    return {"p1_id": p1_id, "fixed_id": ua * 11 / 14 * p1_id, "switched_id": us * 3 / 14 * p1_id}


def test_unit_strengths_give_back_ua_and_us():
    assert model.unit_strengths(101e-9, leg(), 11) == pytest.approx((0.997, 0.993))


def test_unit_strengths_follow_a_factor_of_2():
    ua, us = model.unit_strengths(101e-9, leg(us=2 * 0.993), 11)
    assert (ua, us) == pytest.approx((0.997, 2 * 0.993))


def test_unit_strengths_outside_the_sweep_fail():
    with pytest.raises(model.FitError, match="outside"):
        model.unit_strengths(5e-6, leg(), 11)


def test_unit_strengths_with_a_flipped_current_sign_fail():
    flipped = leg()
    flipped["switched_id"] = -flipped["switched_id"]
    with pytest.raises(model.FitError, match="sign"):
        model.unit_strengths(101e-9, flipped, 11)


def test_model_counts_hold_the_always_on_units():
    assert model.unit_counts()["fixed_units"] == 11


def test_missing_leg_sweep_fails(tmp_path):
    with pytest.raises(RawError):
        model.read_leg(tmp_path, 27.0)


# ---- temperature laws -------------------------------------------------------

def test_laws_give_back_their_coefficients():
    truth = {"tref": 27.0, "a_ref": 1.2, "a_tc": 2e-4, "beta4_ref": 8e-6, "beta4_exp": 1.5,
             "rho_ref": 1.02, "rho_tc": -2.5e-4, "ua_ref": 0.997, "ua_tc": 2e-6,
             "us_ref": 0.993, "us_tc": 4e-5}
    points = {temp: model.law_values(truth, temp) for temp in (0.0, 27.0, 70.0)}
    laws = model.fit_laws(points)
    for name, value in truth.items():
        assert laws[name] == pytest.approx(value, rel=1e-6, abs=1e-12)


def test_laws_keep_the_reference_fit_exactly():
    points = {0.0: {"a": 1.1, "beta4": 9e-6, "rho": 1.03, "ua": 0.99, "us": 0.98},
              27.0: {"a": 1.2, "beta4": 8e-6, "rho": 1.02, "ua": 0.995, "us": 0.99},
              70.0: {"a": 1.25, "beta4": 7e-6, "rho": 1.01, "ua": 1.0, "us": 1.01}}
    values = model.law_values(model.fit_laws(points), 27.0)
    assert values == pytest.approx({"a": 1.2, "beta4": 8e-6, "rho": 1.02, "ua": 0.995, "us": 0.99})


def test_laws_without_the_reference_fail():
    with pytest.raises(model.FitError):
        model.fit_laws({0.0: {"a": 1, "beta4": 1, "rho": 1, "ua": 1, "us": 1},
                        70.0: {"a": 1, "beta4": 1, "rho": 1, "ua": 1, "us": 1}})


def test_model_card_holds_every_law():
    card = model.model_card({"tref": 27, "a_ref": 1.2, "a_tc": 1e-4, "beta4_ref": 8e-6,
                             "beta4_exp": 1.5, "rho_ref": 1.0, "rho_tc": -2e-4,
                             "ua_ref": 0.997, "ua_tc": 2e-6, "us_ref": 0.993, "us_tc": 4e-5})
    assert card.startswith(".model spuribias_fit spuribias_model ")
    for name in ("tref=27", "a_ref=1.2", "beta4_exp=1.5", "rho_tc=-0.0002", "ua_ref=0.997",
                 "us_tc=4e-05"):
        assert name in card


# ---- comparison -------------------------------------------------------------

@pytest.mark.parametrize("model_value, circuit_value, expected", [(105, 100, 5), (95, 100, 5), (100, 50, 100)])
def test_error_pct(model_value, circuit_value, expected):
    assert model.error_pct(model_value, circuit_value) == pytest.approx(expected)


@pytest.mark.parametrize("model_value, circuit_value", [(100, 0), (100, -90), (-90, 100), (float("nan"), 100)])
def test_error_pct_rejects_dead_or_flipped_currents(model_value, circuit_value):
    with pytest.raises(model.FitError):
        model.error_pct(model_value, circuit_value)


def _circuit_raw(path, tail):
    time = np.linspace(0, 300e-6, 301)
    current = np.where(time < 260e-6, 94e-9, 94e-9 * tail)
    write_raw(path, {"time": time, **{name: current for name in model.OUTPUTS}})


def test_circuit_currents_after_settling(tmp_path):
    _circuit_raw(tmp_path / "c.raw", 1.0)
    assert model.circuit_currents(tmp_path / "c.raw")["isrc1"] == pytest.approx(94e-9)


def test_circuit_still_moving_fails(tmp_path):
    _circuit_raw(tmp_path / "c.raw", 1.05)
    with pytest.raises(model.FitError, match="still moves"):
        model.circuit_currents(tmp_path / "c.raw")


def test_missing_curves_fail(tmp_path):
    with pytest.raises(RawError):
        model.read_curves(tmp_path, 27.0)


def test_garbled_model_output_fails(tmp_path):
    (tmp_path / "model_loop.raw").write_text("Title: x\nPlotname: Operating Point\nFlags: real\n")
    with pytest.raises(RawError):
        model.model_currents(tmp_path / "model_loop.raw")


def test_failing_simulation_fails(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "broken.sp").write_text("* broken deck\n.include no_such_file.spice\n.op\n.end\n")
    monkeypatch.setattr(model, "DECKS", decks)
    with pytest.raises(model.FitError, match="ngspice failed"):
        model.run_deck("broken.sp", tmp_path)
