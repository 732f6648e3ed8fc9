# =============================================================================
# test_post.py    bench figures and the post command line
# =============================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import Boltzmann, elementary_charge

from measure.post import HEADROOM, NOT_FOUND, OUTPUTS, main
from rawfile import write_raw

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

FINALS = np.array([80e-9, 90e-9, 100e-9, 110e-9, 120e-9, 130e-9])
TAUS = np.array([1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6])


def _run(bench, folder, capsys):
    code = main([bench, str(folder)])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    figures = []
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals
        figures.append((name, float(value)))
    return figures


def post_fails(bench, folder, capsys, message):
    """The bench's post step fails with the message and prints no figure."""
    assert main([bench, str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def _values(figures, name):
    return [value for key, value in figures if key == name]


def _cli(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "measure.post", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=env)


# -----------------------------------------------------------------------------
# powerup
# -----------------------------------------------------------------------------

def _powerup_file(path, ramp, length, finals, taus):
    time = np.linspace(0.0, length, 8001)
    vstim = 1.8 * np.clip(time / ramp, 0.0, 1.0)
    start = 0.9 * ramp
    vectors = {"time": time, "vstim": vstim}
    for output, final, tau in zip(OUTPUTS, finals, taus):
        vectors[output] = final * (1.0 - np.exp(-np.maximum(time - start, 0.0) / tau))
    write_raw(path, vectors)


def _powerup(folder, finals=FINALS, taus=TAUS):
    _powerup_file(folder / "powerup_fast.raw", 10e-6, 200e-6, finals, taus)
    _powerup_file(folder / "powerup_slow.raw", 1e-3, 1.4e-3, finals, 2 * taus)


def test_powerup(tmp_path, capsys):
    _powerup(tmp_path)
    figures = _run("powerup", tmp_path, capsys)
    assert [name for name, _ in figures] == (["iout"] * 12 + ["settle_us"] * 12
                                             + ["peak_na"] * 12 + ["over2x_us"] * 12
                                             + ["peak_ratio"] * 12)
    np.testing.assert_allclose(_values(figures, "iout"), np.tile(FINALS * 1e9, 2), rtol=1e-4)
    expected = np.concatenate((TAUS, 2 * TAUS)) * math.log(20) * 1e6
    np.testing.assert_allclose(_values(figures, "settle_us"), expected, rtol=5e-3)

    # a plain rise peaks at its final value and never reaches twice it
    np.testing.assert_allclose(_values(figures, "peak_na"), np.tile(FINALS * 1e9, 2), rtol=1e-4)
    assert _values(figures, "over2x_us") == [0.0] * 12
    np.testing.assert_allclose(_values(figures, "peak_ratio"), 1.0, rtol=1e-4)


def _overshoot_file(path, ramp, length, finals, heights, taus):
    # each output jumps to final * (1 + height) at 0.9 ramp, on a doubled
    # time point, and decays back
    start = 0.9 * ramp
    grid = np.linspace(0.0, length, 8001)
    time = np.concatenate((grid[grid < start], [start, start], grid[grid > start]))
    after = np.arange(len(time)) > np.flatnonzero(time == start)[0]
    vectors = {"time": time, "vstim": 1.8 * np.clip(time / ramp, 0.0, 1.0)}
    for output, final, height, tau in zip(OUTPUTS, finals, heights, taus):
        decay = final * (1.0 + height * np.exp(-(time - start) / tau))
        vectors[output] = np.where(after, decay, 0.0)
    write_raw(path, vectors)


def test_powerup_overshoot(tmp_path, capsys):
    heights = np.array([6.0, 4.0, 3.0, 2.0, 1.0, 0.5])
    _overshoot_file(tmp_path / "powerup_fast.raw", 10e-6, 200e-6, FINALS, heights, TAUS)
    _overshoot_file(tmp_path / "powerup_slow.raw", 1e-3, 1.4e-3, FINALS, heights, 2 * TAUS)
    figures = _run("powerup", tmp_path, capsys)
    peaks = np.tile(FINALS * (1.0 + heights) * 1e9, 2)
    np.testing.assert_allclose(_values(figures, "peak_na"), peaks, rtol=1e-4)

    # above twice final while height * exp(-x / tau) > 1, so for tau ln(height)
    above = np.concatenate((TAUS, 2 * TAUS)) * np.log(np.maximum(np.tile(heights, 2), 1.0)) * 1e6
    np.testing.assert_allclose(_values(figures, "over2x_us"), above, rtol=1e-3)
    assert _values(figures, "over2x_us")[4:6] == [0.0, 0.0]
    np.testing.assert_allclose(_values(figures, "peak_ratio"), np.tile(1.0 + heights, 2), rtol=1e-4)


def test_powerup_output_order(tmp_path, capsys):
    forward, backward = tmp_path / "forward", tmp_path / "backward"
    forward.mkdir()
    backward.mkdir()
    _powerup(forward)
    _powerup(backward, FINALS[::-1], TAUS[::-1])
    one, other = _run("powerup", forward, capsys), _run("powerup", backward, capsys)
    for name in ("iout", "settle_us"):
        assert sorted(_values(one, name)) == pytest.approx(sorted(_values(other, name)), rel=1e-5)
        assert max(_values(one, name)) == pytest.approx(max(_values(other, name)), rel=1e-5)


def test_powerup_stuck_output(tmp_path, capsys):
    finals = FINALS.copy()
    finals[3] = 1e-12
    _powerup(tmp_path, finals)
    figures = _run("powerup", tmp_path, capsys)
    assert _values(figures, "iout")[3] == pytest.approx(1e-3, rel=1e-3)
    assert _values(figures, "settle_us")[3] == NOT_FOUND
    assert _values(figures, "settle_us")[2] == pytest.approx(3 * math.log(20), rel=5e-3)
    assert _values(figures, "over2x_us")[3] == NOT_FOUND
    assert _values(figures, "over2x_us")[2] == 0.0
    assert _values(figures, "peak_ratio")[3] == NOT_FOUND


def test_powerup_stimulus_too_low(tmp_path, capsys):
    _powerup(tmp_path)
    _powerup_file(tmp_path / "powerup_slow.raw", 1e-3, 0.85e-3, FINALS, TAUS)
    assert main(["powerup", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "never reaches" in captured.err


def test_powerup_garbled_overshoot(tmp_path, capsys):
    _powerup(tmp_path)
    text = (tmp_path / "powerup_slow.raw").read_text().splitlines()
    text[-3] = "\tnan"
    (tmp_path / "powerup_slow.raw").write_text("\n".join(text) + "\n")
    assert main(["powerup", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "NaN" in captured.err


# -----------------------------------------------------------------------------
# step
# -----------------------------------------------------------------------------

def _step(folder, tau_up, tau_down, ringing=0.0):
    time = np.linspace(0.0, 300e-6, 12001)
    first, second = 100e-6, 200e-6
    vectors = {"time": time, "vstim": 1.8 + 0.1 * ((time > first) & (time <= second))}
    for output, base in zip(OUTPUTS, FINALS):
        high = 1.1 * base
        rise = high + (base - high) * np.exp(-(time - first) / tau_up)
        at_second = high + (base - high) * np.exp(-(second - first) / tau_up)
        fall = base + (at_second - base) * np.exp(-(time - second) / tau_down)
        fall *= 1.0 + ringing * np.sin(2 * np.pi * (time - second) / 10e-6)
        vectors[output] = np.where(time <= first, base, np.where(time <= second, rise, fall))
    vectors["tstep1"] = [first]
    vectors["tstep2"] = [second]
    write_raw(folder / "step.raw", vectors)


def test_step_edges(tmp_path, capsys):
    _step(tmp_path, 3e-6, 8e-6)
    figures = _run("step", tmp_path, capsys)
    up = 3.0 * math.log(0.1 / 0.011)
    down = 8.0 * math.log(0.1 / 0.01)
    assert [name for name, _ in figures] == ["settle_us"] * 12
    np.testing.assert_allclose([value for _, value in figures], [up, down] * 6, rtol=5e-3)


def test_step_never_settles(tmp_path, capsys):
    _step(tmp_path, 3e-6, 8e-6, ringing=0.05)
    values = [value for _, value in _run("step", tmp_path, capsys)]
    assert values[1::2] == [NOT_FOUND] * 6
    assert values[0::2] == pytest.approx([3.0 * math.log(0.1 / 0.011)] * 6, rel=5e-3)


# -----------------------------------------------------------------------------
# line, supply_ac, drift
# -----------------------------------------------------------------------------

SLOPES = np.array([1, -2, 3, -4, 5, -6]) * 1e-9


def _start_check(path, currents, supply=1.8):
    time = np.linspace(0.0, 300e-6, 31)
    vectors = {"time": time, "vdd": np.full(31, supply)}
    for output, current in currents.items():
        vectors[output] = np.full(31, current)
    write_raw(path, vectors)


def _line(folder, vdd, powered_scale=1.0):
    vectors = {"vdd": vdd}
    for output, slope in zip(OUTPUTS, SLOPES):
        vectors[output] = 100e-9 + slope * (vdd - 1.8)
    write_raw(folder / "line.raw", vectors, plotname="DC transfer characteristic")
    _start_check(folder / "line_check.raw", {output: 100e-9 * powered_scale for output in OUTPUTS})


def test_line_wrong_operating_point(tmp_path, capsys):
    _line(tmp_path, np.linspace(1.62, 1.98, 37), powered_scale=1.05)
    assert main(["line", str(tmp_path)]) == 1
    assert "after power-up" in capsys.readouterr().err


@pytest.mark.parametrize("descending", [False, True])
def test_line(tmp_path, capsys, descending):
    vdd = np.linspace(1.62, 1.98, 37)
    _line(tmp_path, vdd[::-1] if descending else vdd)
    figures = _run("line", tmp_path, capsys)
    assert [name for name, _ in figures] == ["regulation"] * 6
    np.testing.assert_allclose([value for _, value in figures], np.abs(SLOPES) / 100e-9 * 100)


def _supply_ac(folder, freq):
    ac = {"frequency": freq}
    dc = {"time": np.linspace(0.0, 1e-6, 5)}
    for k, (output, final) in enumerate(zip(OUTPUTS, FINALS)):
        # a hump at 10 kHz, then a rise in log f up to 10 MHz
        hump = 20e-9 * np.exp(-np.log10(freq / 1e4) ** 2)
        ac[output] = ((k + 1) * 1e-9 * np.log10(freq) + hump) * (1 - 1j) / math.sqrt(2)
        dc[output] = np.full(5, final)
    write_raw(folder / "supply_ac.raw", ac, plotname="AC Analysis", complex_values=True)
    write_raw(folder / "supply_dc.raw", dc)
    _start_check(folder / "supply_check.raw", dict(zip(OUTPUTS, FINALS)))


def test_supply_ac(tmp_path, capsys):
    freq = np.logspace(1, 7, 61)
    _supply_ac(tmp_path, freq)
    figures = _run("supply_ac", tmp_path, capsys)
    assert [name for name, _ in figures] == ["sens_1mhz"] * 6 + ["peak", "hump"] * 2

    # 1 MHz: the rise alone, as the hump has died away
    hump = 20e-9 * math.exp(-4.0)
    expected = [100 * ((k + 1) * 6e-9 + hump) / final for k, final in enumerate(FINALS)]
    np.testing.assert_allclose([value for _, value in figures[:6]], expected, rtol=1e-5)

    # the hump sets each peak, above the 1 MHz figure, and the hump band
    # of 1 to 300 kHz holds the same maximum
    for (low, high), start in (((100, 1e6), 6), ((1e3, 300e3), 7)):
        band = (freq >= low) & (freq <= high)
        for (_, value), k in zip(figures[start::2], (0, 4)):
            curve = (k + 1) * 1e-9 * np.log10(freq) + 20e-9 * np.exp(-np.log10(freq / 1e4) ** 2)
            assert value == pytest.approx(100 * curve[band].max() / FINALS[k], rel=1e-5)
    assert figures[6][1] > figures[0][1] and figures[8][1] > figures[4][1]


def test_supply_ac_sweep_short_of_the_band(tmp_path, capsys):
    _supply_ac(tmp_path, np.logspace(3, 7, 41))
    post_fails("supply_ac", tmp_path, capsys, "outside the sweep")


@pytest.mark.parametrize("descending", [False, True])
@pytest.mark.parametrize("scale", ["temp", "temp-sweep"])
def test_drift(tmp_path, capsys, descending, scale):
    temp = np.arange(0.0, 71.0, 1.0)
    if descending:
        temp = temp[::-1]
    vectors = {scale: temp}
    for k, output in enumerate(OUTPUTS):
        vectors[output] = 100e-9 * (1.0 + (k + 1) * 1e-3 * (temp - 27.0))
    write_raw(tmp_path / "drift.raw", vectors)
    _start_check(tmp_path / "drift_check.raw", {output: 100e-9 for output in OUTPUTS})
    figures = _run("drift", tmp_path, capsys)
    np.testing.assert_allclose([value for _, value in figures], [(k + 1) * 7.0 for k in range(6)])


# -----------------------------------------------------------------------------
# startup_trimmed
# -----------------------------------------------------------------------------

def _low(code):
    return [k < code for k in range(7)]


def _startup_trimmed(folder, code, ramp=10e-6, before=3, after=None, load=True, finals=FINALS,
                     lines_after=None):
    # the code loaded 40 us after the supply reaches 1.62 V, 0.9 of the way up
    after = code if after is None else after
    lines_after = _low(after) if lines_after is None else lines_after
    time = np.linspace(0.0, ramp + 400e-6, 8001)
    vdd = 1.8 * np.clip(time / ramp, 0.0, 1.0)
    at = 0.9 * ramp + 40e-6
    vectors = {"time": time, "vstim": vdd, "vdd": vdd,
               "rst_n": np.where(time >= 0.9 * ramp, vdd, 0.0),
               "load": np.where(load & (time >= at) & (time < at + 1e-6), vdd, 0.0)}
    for k, (low_before, low_after) in enumerate(zip(_low(before), lines_after)):
        vectors[f"tn{k}"] = np.where(np.where(time < at + 0.5e-6, low_before, low_after), 0.0, vdd)
    scale = (11 + after) / 14
    for output, final, tau in zip(OUTPUTS, finals, TAUS):
        start = final * (1.0 - np.exp(-np.maximum(time - 0.9 * ramp, 0.0) / tau))
        step = final * (scale - 1) * (1.0 - np.exp(-np.maximum(time - at, 0.0) / 10e-6))
        vectors[output] = start + step
    write_raw(folder / "startup_trimmed.raw", vectors)


@pytest.mark.parametrize("code", [0, 7])
def test_startup_trimmed(tmp_path, capsys, monkeypatch, code):
    monkeypatch.setenv("SIGNOFF_CODE", f"{code}.0")
    _startup_trimmed(tmp_path, code)
    figures = _run("startup_trimmed", tmp_path, capsys)
    np.testing.assert_allclose(_values(figures, "iout"), FINALS * 1e9 * (11 + code) / 14, rtol=1e-4)

    # the load's step of 3/14 or 4/14 decays from 40 us after 1.62 V into 5 %
    ratio = abs((11 + code) / 14 - 1) / ((11 + code) / 14)
    expected = (40e-6 + 10e-6 * math.log(ratio / 0.05)) * 1e6
    np.testing.assert_allclose(_values(figures, "settle_us"), expected, rtol=1e-3)


STARTUP_TRIMMED_FAILURES = {
    "lines not at the reset code": ({"before": 4}, "before the load, not 3"),
    "code not loaded": ({"after": 3}, "after the load, not 7"),
    "no load pulse": ({"load": False}, "load never rises"),
}


@pytest.mark.parametrize("case", STARTUP_TRIMMED_FAILURES)
def test_startup_trimmed_refuses(tmp_path, capsys, monkeypatch, case):
    monkeypatch.setenv("SIGNOFF_CODE", "7")
    change, message = STARTUP_TRIMMED_FAILURES[case]
    _startup_trimmed(tmp_path, 7, **change)
    post_fails("startup_trimmed", tmp_path, capsys, message)


def test_startup_trimmed_lines_no_thermometer(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CODE", "7")
    _startup_trimmed(tmp_path, 7, lines_after=[True, True, True, False, True, True, True])
    post_fails("startup_trimmed", tmp_path, capsys, "tn0..tn6 at 0001000 are no thermometer code")


@pytest.mark.parametrize("value", ["", "seven", "3.5", "8"])
def test_startup_trimmed_needs_the_code(tmp_path, capsys, monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_CODE", value)
    _startup_trimmed(tmp_path, 7)
    post_fails("startup_trimmed", tmp_path, capsys, "not a trim code")


def test_startup_trimmed_stuck_output(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CODE", "0")
    finals = FINALS.copy()
    finals[2] = 1e-13
    _startup_trimmed(tmp_path, 0, finals=finals)
    figures = _run("startup_trimmed", tmp_path, capsys)
    assert _values(figures, "settle_us")[2] == NOT_FOUND


# -----------------------------------------------------------------------------
# code_settle
# -----------------------------------------------------------------------------

def _code_settle(folder, code, taus=TAUS, finals=FINALS, before=3, after=None, load=True,
                 ringing=(0.0,) * 6):
    # settled at code 3, the code loaded at 300 us, then 200 us at the new code
    after = code if after is None else after
    vdd = 1.8
    at = 300e-6
    time = np.linspace(0.0, 500e-6, 20001)
    vectors = {"time": time, "vdd": np.full_like(time, vdd),
               "load": np.where(load & (time >= at) & (time < at + 1e-6), vdd, 0.0)}
    for k in range(7):
        low = np.where(time < at + 0.5e-6, k < before, k < after)
        vectors[f"tn{k}"] = np.where(low, 0.0, vdd)
    scale = (11 + after) / 14
    for output, final, tau, ring in zip(OUTPUTS, finals, taus, ringing):
        step = (scale - 1.0) * (1.0 - np.exp(-np.maximum(time - at, 0.0) / tau))
        wobble = ring * np.sin(2 * np.pi * (time - at) / 10e-6) * (time > at)
        vectors[output] = final * (1.0 + step + wobble)
    write_raw(folder / "startup_trimmed.raw", vectors)


@pytest.mark.parametrize("code", [0, 7])
def test_code_settle(tmp_path, capsys, monkeypatch, code):
    monkeypatch.setenv("SIGNOFF_CODE", str(code))
    _code_settle(tmp_path, code)
    figures = _run("code_settle", tmp_path, capsys)

    # the step of 3/14 or 4/14 of the old value decays into 1 % of the new one
    scale = (11 + code) / 14
    expected = TAUS * np.log(abs(scale - 1.0) / (0.01 * scale)) * 1e6
    np.testing.assert_allclose(_values(figures, "settle_us"), expected, rtol=0, atol=0.03)


def test_code_settle_output_order(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CODE", "7")
    forward, backward = tmp_path / "forward", tmp_path / "backward"
    forward.mkdir()
    backward.mkdir()
    _code_settle(forward, 7)
    _code_settle(backward, 7, TAUS[::-1], FINALS[::-1])
    one = _values(_run("code_settle", forward, capsys), "settle_us")
    other = _values(_run("code_settle", backward, capsys), "settle_us")
    assert max(one) == pytest.approx(max(other), rel=1e-6)
    assert one == pytest.approx(other[::-1], rel=1e-6)


CODE_SETTLE_FAILURES = {
    "lines not at the reset code": ({"before": 4}, "before the load, not 3"),
    "code not loaded": ({"after": 3}, "after the load, not 7"),
    "no load pulse": ({"load": False}, "load never rises"),
}


@pytest.mark.parametrize("case", CODE_SETTLE_FAILURES)
def test_code_settle_refuses(tmp_path, capsys, monkeypatch, case):
    monkeypatch.setenv("SIGNOFF_CODE", "7")
    change, message = CODE_SETTLE_FAILURES[case]
    _code_settle(tmp_path, 7, **change)
    post_fails("code_settle", tmp_path, capsys, message)


def test_code_settle_garbled(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CODE", "0")
    _code_settle(tmp_path, 0)
    text = (tmp_path / "startup_trimmed.raw").read_text().splitlines()
    text[-5] = "\tnan"
    (tmp_path / "startup_trimmed.raw").write_text("\n".join(text) + "\n")
    post_fails("code_settle", tmp_path, capsys, "NaN")


def test_code_settle_never_settles(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CODE", "0")
    _code_settle(tmp_path, 0, ringing=(0.0, 0.0, 0.0, 0.0, 0.05, 0.0))
    assert _values(_run("code_settle", tmp_path, capsys), "settle_us")[4] == NOT_FOUND


# -----------------------------------------------------------------------------
# brownout
# -----------------------------------------------------------------------------

def _brownout_file(path, ramp, taus, low=0.5, finals=FINALS, toff=50e-6, kick=0.0, drive_over=0.0):
    # up in 10 us, down to low over 10 us from 300 us, toff there, back over ramp;
    # the return overshoots by kick and decays with tau. The gate drive VDD - pg
    # overshoots 0.3 V on the power-up, sits at 0.9 V through the dip and comes
    # back to 1.1 V from below, or from drive_over above it.
    back_from = 310e-6 + toff
    time = np.linspace(0.0, back_from + ramp + 500e-6, 40001)
    up = 1.8 * np.clip(time / 10e-6, 0.0, 1.0)
    down = 1.8 - (1.8 - low) * np.clip((time - 300e-6) / 10e-6, 0.0, 1.0)
    back = low + (1.8 - low) * np.clip((time - back_from) / ramp, 0.0, 1.0)
    vstim = np.where(time < 300e-6, up, np.where(time < back_from, down, back))
    restart_at = back_from + ramp * (1.62 - low) / (1.8 - low)
    vectors = {"time": time, "vstim": vstim}
    for output, final, tau in zip(OUTPUTS, finals, taus):
        first = final * (1.0 - np.exp(-np.maximum(time - 20e-6, 0.0) / 5e-6))
        sag = first * np.exp(-np.maximum(time - 300e-6, 0.0) / 10e-6)
        decay = np.exp(-np.maximum(time - restart_at, 0.0) / tau)
        second = final * (1.0 - decay) if kick == 0.0 else final * (1.0 + kick * decay)
        vectors[output] = np.where(time < restart_at, sag, second)
    decay = np.exp(-np.maximum(time - restart_at, 0.0) / 5e-6)
    drive = np.where(time < 300e-6, 1.1 + 0.3 * np.exp(-np.maximum(time - 10e-6, 0.0) / 5e-6),
                     np.where(time < restart_at, 0.9,
                              1.1 + (drive_over if drive_over else -0.2) * decay))
    vectors["pg"] = vstim - drive
    write_raw(path, vectors)


@pytest.mark.parametrize("low", [0.0, 0.5, 0.9])
def test_brownout(tmp_path, capsys, low):
    _brownout_file(tmp_path / "brownout_slow.raw", 1e-3, TAUS, low)
    _brownout_file(tmp_path / "brownout_fast.raw", 10e-6, 3 * TAUS, low)
    figures = _run("brownout", tmp_path, capsys)
    np.testing.assert_allclose(_values(figures, "iout"), np.tile(FINALS * 1e9, 2), rtol=1e-4)

    # timed from the supply's return through 1.62 V, whatever level it fell to
    expected = np.concatenate((TAUS, 3 * TAUS)) * math.log(20) * 1e6
    np.testing.assert_allclose(_values(figures, "settle_us"), expected, rtol=5e-3)

    # no output rises above its final value
    np.testing.assert_allclose(_values(figures, "peak_ratio"), 1.0, rtol=1e-4)


def test_brownout_overshoot(tmp_path, capsys):
    # after a 2 ms outage at 0 V the fast return overshoots by a third and
    # decays with tau
    _brownout_file(tmp_path / "brownout_slow.raw", 1e-3, TAUS, 0.0, toff=2e-3)
    _brownout_file(tmp_path / "brownout_fast.raw", 10e-6, TAUS, 0.0, toff=2e-3, kick=1.0 / 3.0)
    ratios = _values(_run("brownout", tmp_path, capsys), "peak_ratio")
    np.testing.assert_allclose(ratios[:6], 1.0, rtol=1e-4)
    np.testing.assert_allclose(ratios[6:], 4.0 / 3.0, rtol=1e-2)
    assert min(ratios[6:]) > 1.3


def test_brownout_kick(tmp_path, capsys):
    # The power-up's overshoot of the gate drive is not counted. The slow
    # ramp's loop comes back on its own, and the fast ramp's kick lifts the
    # drive 0.25 V above its final value.
    _brownout_file(tmp_path / "brownout_slow.raw", 1e-3, TAUS, 0.9, toff=2e-3)
    _brownout_file(tmp_path / "brownout_fast.raw", 10e-6, TAUS, 0.9, toff=2e-3, drive_over=0.25)
    kicks = _values(_run("brownout", tmp_path, capsys), "kick_v")
    assert len(kicks) == 2
    assert abs(kicks[0]) < 1e-3
    assert kicks[1] == pytest.approx(0.25, abs=2e-3)


def test_brownout_stuck_output(tmp_path, capsys):
    # one source left at a few pA after the dip, on the slow ramp only
    finals = FINALS.copy()
    finals[4] = 2e-12
    _brownout_file(tmp_path / "brownout_slow.raw", 1e-3, TAUS, 0.5, finals)
    _brownout_file(tmp_path / "brownout_fast.raw", 10e-6, TAUS, 0.5)
    settles = _values(_run("brownout", tmp_path, capsys), "settle_us")
    assert settles[4] == NOT_FOUND
    assert max(settles[:4] + settles[5:]) < 100


def test_brownout_dip_above_the_minimum(tmp_path, capsys):
    # a dip that stays above 1.62 V has no return to time from
    _brownout_file(tmp_path / "brownout_slow.raw", 1e-3, TAUS, 1.7)
    _brownout_file(tmp_path / "brownout_fast.raw", 10e-6, TAUS, 1.7)
    post_fails("brownout", tmp_path, capsys, "never falls back")


def test_brownout_missing_ramp(tmp_path, capsys):
    _brownout_file(tmp_path / "brownout_slow.raw", 1e-3, TAUS)
    post_fails("brownout", tmp_path, capsys, "brownout_fast.raw")


def test_brownout_without_pg(tmp_path, capsys):
    # a deck that does not write pg cannot tell whether the kick fired
    _brownout_file(tmp_path / "brownout_slow.raw", 1e-3, TAUS)
    _brownout_file(tmp_path / "brownout_fast.raw", 10e-6, TAUS)
    text = (tmp_path / "brownout_fast.raw").read_text()
    (tmp_path / "brownout_fast.raw").write_text(text.replace("\tpg\t", "\tpgx\t"))
    post_fails("brownout", tmp_path, capsys, "pg")


# -----------------------------------------------------------------------------
# mismatch, power, laws
# -----------------------------------------------------------------------------

def test_mismatch(tmp_path, capsys):
    time = np.linspace(0.0, 100e-6, 101)
    write_raw(tmp_path / "mismatch.raw", {"time": time, "isnk0": np.full(101, 97e-9),
                                          "isrc0": np.where(time < 50e-6, 0.0, 103e-9)})
    assert _run("mismatch", tmp_path, capsys) == [("isnk", pytest.approx(97.0)),
                                                  ("isrc", pytest.approx(103.0))]


def test_power(tmp_path, capsys):
    time = np.linspace(0.0, 100e-6, 101)
    write_raw(tmp_path / "power.raw", {"time": time, "isupply": np.full(101, 1.2e-6),
                                       "vdd": np.full(101, 1.8), "isrc0": np.full(101, 100e-9),
                                       "isrc1": np.full(101, 100e-9)})
    assert _run("power", tmp_path, capsys) == [("supply_uw", pytest.approx(1.8))]


def test_laws(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    thermal = Boltzmann * 300.15 / elementary_charge
    write_raw(tmp_path / "laws_op.raw", {"vs": [1.02 * thermal * math.log(8)], "k1": [8.0],
                                         "isnk0": [95e-9], "isrc0": [96e-9]},
                                         plotname="Operating Point")
    _start_check(tmp_path / "laws_check.raw", {"isnk0": 95e-9, "isrc0": 96e-9})

    # the sweeps start at the op point; points under 0.1 V above it are not fitted
    vg = np.concatenate(([0.6, 0.65], np.linspace(0.7, 1.0, 7)))
    square = 1e-4 * (vg - 0.45) ** 2
    square[:2] = [1e-4 * 0.15 ** 2 / 1.1, 0.0]
    write_raw(tmp_path / "laws_n3.raw", {"vg": vg, "id": square, "vg_op": [0.6],
                                         "id_op": [1e-4 * 0.15 ** 2 / 1.1]})
    triode = 1e-5 * (vg - 0.5)
    triode[1] = 5e-6
    write_raw(tmp_path / "laws_n4.raw", {"vg": vg, "id": triode, "vg_op": [0.6], "id_op": [1e-6]})
    assert _run("laws", tmp_path, capsys) == [("weak_pct", pytest.approx(2.0)),
                                              ("strong_pct", pytest.approx(10.0)),
                                              ("strong_pct", pytest.approx(0.0, abs=1e-6))]


def _headroom(folder, powered, margins=None):
    vectors = {}
    for k, name in enumerate(HEADROOM):
        vds, vdsat = 0.3 + 0.01 * k, 0.1
        vectors[f"{name}_vds"] = [vds]
        vectors[f"{name}_vdsat"] = [vdsat]
        vectors[name] = [vds - vdsat if margins is None else margins[k]]
    write_raw(folder / "headroom.raw", {"isnk0": [95e-9], "isrc0": [96e-9], **vectors},
              plotname="Operating Point")
    _start_check(folder / "headroom_check.raw", powered)


def test_headroom(tmp_path, capsys):
    _headroom(tmp_path, {"isnk0": 95e-9, "isrc0": 96e-9})
    figures = _run("headroom", tmp_path, capsys)
    names = [name for name, _ in figures]
    assert names[:3] == ["n1_branch_p1_vds", "n1_branch_p1_vdsat", "n1_branch_p1"]
    assert names[2::3] == list(HEADROOM)
    np.testing.assert_allclose([value for _, value in figures[2::3]],
                               [0.2 + 0.01 * k for k in range(len(HEADROOM))])
    np.testing.assert_allclose([value for _, value in figures[1::3]], 0.1)


def test_headroom_margin_not_vds_less_vdsat(tmp_path, capsys):
    # a margin written from another device's vectors is refused
    margins = [0.2 + 0.01 * k for k in range(len(HEADROOM))]
    margins[3] = 0.5
    _headroom(tmp_path, {"isnk0": 95e-9, "isrc0": 96e-9}, margins)
    assert main(["headroom", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and HEADROOM[3] in captured.err


def test_headroom_point_not_powered(tmp_path, capsys):
    # a DC point that the circuit does not power up into prints no margins
    _headroom(tmp_path, {"isnk0": 2e-12, "isrc0": 96e-9})
    assert main(["headroom", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "isnk0" in captured.err


# -----------------------------------------------------------------------------
# Command line and failures
# -----------------------------------------------------------------------------

def test_cli_prints_figures(tmp_path):
    _line(tmp_path, np.linspace(1.62, 1.98, 5))
    result = _cli("line", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "regulation = 1"


def test_cli_uses_signoff_dir(tmp_path):
    _line(tmp_path, np.linspace(1.62, 1.98, 5))
    result = _cli("line", env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert len(result.stdout.splitlines()) == 6


def test_cli_missing_file(tmp_path):
    result = _cli("powerup", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "powerup_fast.raw" in result.stderr


@pytest.mark.parametrize("case", ["garbled_number.txt", "garbled_truncated.txt",
                                  "garbled_points.txt", "garbled_no_values.txt"])
def test_cli_garbled(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "mismatch.raw")
    result = _cli("mismatch", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "mismatch.raw" in result.stderr


def test_cli_minimal_case_lacks_isrc0(tmp_path):
    shutil.copy(CASES / "minimal_tran.txt", tmp_path / "mismatch.raw")
    result = _cli("mismatch", str(tmp_path))
    assert result.returncode != 0 and result.stdout == ""
    assert "isrc0" in result.stderr


def test_cli_usage():
    assert _cli().returncode == 2
    assert _cli("nosuchbench", ".").returncode == 2
    assert _cli("line", env={key: value for key, value in os.environ.items()
                             if key != "SIGNOFF_DIR"}).returncode == 2


def test_missing_vector(tmp_path, capsys):
    write_raw(tmp_path / "line.raw", {"vdd": [1.62, 1.8, 1.98], **{output: [1e-7] * 3
                                      for output in OUTPUTS[:5]}})
    _start_check(tmp_path / "line_check.raw", {output: 1e-7 for output in OUTPUTS})
    assert main(["line", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "isrc1" in captured.err


def test_nan_value(tmp_path, capsys):
    _line(tmp_path, np.linspace(1.62, 1.98, 5))
    text = (tmp_path / "line.raw").read_text().splitlines()
    text[-3] = "\tnan"
    (tmp_path / "line.raw").write_text("\n".join(text) + "\n")
    assert main(["line", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "NaN" in captured.err


def test_empty_window(tmp_path, capsys):
    write_raw(tmp_path / "mismatch.raw", {"time": [0.0], "isnk0": [1e-7], "isrc0": [1e-7]})
    assert main(["mismatch", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_drift_range_short(tmp_path, capsys):
    temp = np.arange(0.0, 61.0, 10.0)
    write_raw(tmp_path / "drift.raw", {"temp": temp, **{output: np.full(7, 1e-7) for output in OUTPUTS}})
    _start_check(tmp_path / "drift_check.raw", {output: 1e-7 for output in OUTPUTS})
    assert main(["drift", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "does not cover" in captured.err
