# =============================================================================
# test_trim.py    trim bench figures and the trim command line
# =============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.post import main as post_main


def main(argv):
    return post_main(["trim", *argv])
from rawfile import write_raw
from test_post import _run as run_post
from test_post import post_fails

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

VDD = 1.8
EDGE = 0.1e-6
RELEASE = 200e-6
FIRST = 300e-6
GAP = 60e-6
SETUP = 5e-6
TAU = 2e-6

# unequal steps, and a source unlike the sink
SINK = 100e-9 * np.array([0.79, 0.85, 0.925, 1.0, 1.06, 1.13, 1.21, 1.29])
SOURCE = 90e-9 * np.array([0.80, 0.87, 0.935, 1.0, 1.075, 1.14, 1.20, 1.27])


def _steps(current):
    return list(100 * np.diff(current) / current[3])


def _expected(sink=SINK, source=SOURCE, reset_pct=0.0):
    return ([("step_pct", value) for value in _steps(sink) + _steps(source)]
            + [("code0_ratio", sink[0] / sink[3]), ("code0_ratio", source[0] / source[3]),
               ("code7_ratio", sink[7] / sink[3]), ("code7_ratio", source[7] / source[3]),
               ("reset_pct", reset_pct)])


# -----------------------------------------------------------------------------
# Synthetic bench
# -----------------------------------------------------------------------------

def _line(time, changes, start=0.0):
    # a logic line with EDGE ramps, from (time, level) changes in order
    points_t, points_v, level = [0.0], [start], start
    for moment, new in changes:
        points_t += [moment, moment + EDGE]
        points_v += [level, new]
        level = new
    return np.interp(time, points_t, points_v)


def _output(time, edges, values, reset_value, tau=TAU):
    # first order settling to each new value from the load that sets it
    signal = reset_value * (1 - np.exp(-np.maximum(time - 10e-6, 0) / tau))
    for edge, value in zip(edges, values):
        after = time >= edge
        start = np.interp(edge, time, signal)
        signal[after] = value + (start - value) * np.exp(-(time[after] - edge) / tau)
    return signal


def _trim(folder, sink=SINK, source=SOURCE, order=range(8), reset_sink=None, loads=8,
          pulse=1e-6, change_after=None, drop=(), gap=GAP, tau=TAU, released=True):
    order = list(order)[:loads]
    end = FIRST + loads * gap
    time = np.linspace(0.0, end, int(round(end / 0.2e-6)) + 1)
    edges = [FIRST + k * gap for k in range(loads)]

    # stimulus
    vectors = {"time": time}
    vectors["rst_n"] = _line(time, [(RELEASE, VDD)] if released else [])
    vectors["load"] = _line(time, [change for edge in edges
                                   for change in ((edge, VDD), (edge + pulse, 0.0))])
    codes = []
    for edge, code in zip(edges, order):
        codes.append((edge - SETUP, code))
        if change_after is not None:
            codes.append((edge + change_after, (code + 1) % 8))
    for bit in range(3):
        vectors[f"code{bit}"] = _line(time, [(moment, VDD * ((code >> bit) & 1))
                                             for moment, code in codes])

    # outputs, with the register at code 3 until the first load
    reset_sink = sink[3] if reset_sink is None else reset_sink
    edges_up = [edge + 0.5 * EDGE for edge in edges]
    vectors["isnk0"] = _output(time, edges_up, [sink[code] for code in order], reset_sink, tau)
    vectors["isrc0"] = _output(time, edges_up, [source[code] for code in order], source[3], tau)
    vectors["isnk0_held"] = _output(time, [], [], sink[3])

    for name in drop:
        del vectors[name]
    names = {"time": "time", "isnk0": "i(isnk0)", "isrc0": "i(isrc0)",
             "isnk0_held": "i(isnk0_held)"}
    write_raw(folder / "trim.raw", {names.get(name, f"v({name})"): values
                                    for name, values in vectors.items()})
    return folder


def _run(folder, capsys):
    return run_post("trim", folder, capsys)


def _fails(folder, capsys, message):
    post_fails("trim", folder, capsys, message)


def _assert_figures(figures, expected):
    assert [name for name, _ in figures] == [name for name, _ in expected]
    np.testing.assert_allclose([value for _, value in figures],
                               [value for _, value in expected], rtol=1e-5, atol=1e-6)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_figures(tmp_path, capsys):
    figures = _run(_trim(tmp_path), capsys)
    _assert_figures(figures, _expected())
    assert figures[0][1] == pytest.approx(6.0, rel=1e-5)
    assert figures[6][1] == pytest.approx(8.0, rel=1e-5)


def test_codes_in_any_order(tmp_path, capsys):
    for name, order in (("down", range(7, -1, -1)), ("mixed", (5, 0, 7, 3, 1, 6, 2, 4))):
        folder = tmp_path / name
        folder.mkdir()
        _assert_figures(_run(_trim(folder, order=order), capsys), _expected())


def test_code_read_at_rising_edge(tmp_path, capsys):
    # the lines move on to the next code while load is still high
    folder = _trim(tmp_path, pulse=5e-6, change_after=2e-6)
    _assert_figures(_run(folder, capsys), _expected())


def test_outputs_swapped(tmp_path, capsys):
    figures = _run(_trim(tmp_path, sink=SOURCE * 100 / 90, source=SINK * 0.9), capsys)
    _assert_figures(figures, _expected(SOURCE * 100 / 90, SINK * 0.9))


def test_falling_trim_gives_negative_steps(tmp_path, capsys):
    figures = _run(_trim(tmp_path, sink=SINK[::-1].copy()), capsys)
    steps = [value for name, value in figures if name == "step_pct"][:7]
    assert steps == pytest.approx(_steps(SINK[::-1]), rel=1e-5)
    assert max(steps) < 0


@pytest.mark.parametrize("offset", [1.015, 0.985, 1.07])
def test_reset_either_side(tmp_path, capsys, offset):
    figures = _run(_trim(tmp_path, reset_sink=SINK[3] * offset), capsys)
    assert figures[-1] == ("reset_pct", pytest.approx(100 * abs(offset - 1), rel=1e-5))


def test_command_line(tmp_path):
    _trim(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure.post", "trim"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["step_pct"] * 14 + ["code0_ratio"] * 2 + ["code7_ratio"] * 2 + ["reset_pct"]


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_missing_raw(tmp_path, capsys):
    _fails(tmp_path, capsys, "cannot read raw file")


@pytest.mark.parametrize("case", ["garbled_truncated.txt", "garbled_number.txt"])
def test_garbled_raw(tmp_path, capsys, case):
    shutil.copy(CASES / case, tmp_path / "trim.raw")
    assert main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_never_released(tmp_path, capsys):
    _fails(_trim(tmp_path, released=False), capsys, "rst_n rises 0 times")


def test_missing_vector(tmp_path, capsys):
    _fails(_trim(tmp_path, drop=("isnk0_held",)), capsys, "no vector 'isnk0_held'")


def test_output_never_started(tmp_path, capsys):
    _fails(_trim(tmp_path, source=SOURCE * 1e-4), capsys, "isrc0 is")


def test_output_of_wrong_sign(tmp_path, capsys):
    _fails(_trim(tmp_path, sink=-SINK), capsys, "never started")


def test_missing_load(tmp_path, capsys):
    _fails(_trim(tmp_path, loads=7), capsys, "load rises 7 times")


def test_code_loaded_twice(tmp_path, capsys):
    _fails(_trim(tmp_path, order=(0, 1, 2, 3, 3, 5, 6, 7)), capsys, "codes loaded")


def test_loads_too_close(tmp_path, capsys):
    _fails(_trim(tmp_path, gap=15e-6), capsys, "leaves no window")


def test_not_settled(tmp_path, capsys):
    _fails(_trim(tmp_path, tau=20e-6), capsys, "not settled")


def test_no_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 2
    assert capsys.readouterr().out == ""
