# =============================================================================
# test_trimmed.py    trimmed bench figures and their drift summary
# =============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.post import main as post_main
from measure.trimmed import CODES, OUTPUTS
from measure.trimmed import main as trimmed_main
from rawfile import write_raw
from test_post import _run as run_post
from test_post import post_fails

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

VDD = 1.8
RAMP = 10e-6
FIRST = 300e-6
GAP = 60e-6
EDGE = 10e-9
TAU = 3e-6
ORDER = (4, 5, 6, 7, 0, 1, 2)

# isnk0 nearest 100 nA at code 2, and each output off it by its own share
SINK = 1e-9 * np.array([82.0, 89.5, 97.5, 104.0, 111.5, 119.0, 126.5, 134.0])
SHARES = {"isnk0": 1.0, "isnk1": 1.02, "isnk2": 0.97, "isnk3": 1.0, "isrc0": 1.05,
          "isrc1": 0.94}


def _errors(code, sink=SINK):
    return {output: 100 * abs(sink[code] * SHARES[output] - 100e-9) / 100e-9
            for output in OUTPUTS}


# -----------------------------------------------------------------------------
# Synthetic bench
# -----------------------------------------------------------------------------

def _line(time, line, codes, stuck=None):
    # line k low while the code exceeds k, high at reset rising with the supply
    def level(code):
        if stuck is not None:
            return stuck
        return 0.0 if code > line else VDD

    points_t, points_v = [0.0, RAMP], [0.0, level(codes[0][1])]
    for (_, old), (moment, new) in zip(codes, codes[1:]):
        points_t += [moment, moment + EDGE]
        points_v += [level(old), level(new)]
    return np.interp(time, points_t, points_v)


def _output(time, codes, values, taus):
    signal = np.zeros_like(time)
    for moment, code in codes:
        after = time >= moment
        start = np.interp(moment, time, signal)
        signal[after] = values[code] + (start - values[code]) * np.exp(
            -(time[after] - moment) / taus.get(code, TAU))
    return signal


def _trimmed(folder, sink=SINK, order=ORDER, gap=GAP, taus=None, drop=(), stuck=None):
    end = FIRST + len(order) * gap
    time = np.linspace(0.0, end, int(round(end / 0.2e-6)) + 1)
    codes = [(0.0, 3)] + [(FIRST + index * gap, code) for index, code in enumerate(order)]

    vectors = {"time": time, "vdd": np.interp(time, [0.0, RAMP], [0.0, VDD])}
    for line in range(7):
        vectors[f"tn{line}"] = _line(time, line, codes, (stuck or {}).get(line))
    for output in OUTPUTS:
        vectors[output] = _output(time, codes, sink * SHARES[output], taus or {})

    for name in drop:
        del vectors[name]
    names = {name: f"i({name})" for name in OUTPUTS}
    names["time"] = "time"
    write_raw(folder / "trimmed.raw", {names.get(name, f"v({name})"): values
                                       for name, values in vectors.items()})
    return folder


def _run(folder, capsys):
    return run_post("trimmed", folder, capsys)


def _fails(folder, capsys, message):
    post_fails("trimmed", folder, capsys, message)


def _names():
    return (["error_pct", "output_error_pct", "code"]
            + [f"{output}_code{code}_na" for output in OUTPUTS for code in range(CODES)])


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_figures(tmp_path, capsys):
    figures = _run(_trimmed(tmp_path), capsys)
    assert [name for name, _ in figures] == _names()
    errors = _errors(2)
    expected = [errors["isnk0"], max(errors.values()), 2]
    expected += [SINK[code] * SHARES[output] * 1e9 for output in OUTPUTS for code in range(CODES)]
    np.testing.assert_allclose([value for _, value in figures], expected, rtol=1e-5, atol=1e-6)
    assert figures[0][1] == pytest.approx(2.5, rel=1e-4)
    assert figures[1][1] == pytest.approx(100 - 97.5 * 0.94, rel=1e-4)


def test_codes_in_any_order(tmp_path, capsys):
    for name, order in (("down", (7, 6, 5, 4, 2, 1, 0)), ("mixed", (0, 6, 2, 7, 1, 5, 4))):
        folder = tmp_path / name
        folder.mkdir()
        figures = dict(_run(_trimmed(folder, order=order), capsys))
        assert figures["code"] == 2
        assert figures["isnk0_code0_na"] == pytest.approx(82.0, rel=1e-5)
        assert figures["isrc1_code7_na"] == pytest.approx(134.0 * 0.94, rel=1e-5)


def test_nearest_from_above(tmp_path, capsys):
    sink = SINK * 0.8
    figures = dict(_run(_trimmed(tmp_path, sink=sink), capsys))
    assert figures["code"] == 6
    assert figures["error_pct"] == pytest.approx(1.2, rel=1e-4)


def test_command_line(tmp_path):
    _trimmed(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure.post", "trimmed"], cwd=ROOT,
                            env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == _names()


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_missing_raw(tmp_path, capsys):
    _fails(tmp_path, capsys, "cannot read raw file")


@pytest.mark.parametrize("case", ["garbled_truncated.txt", "garbled_number.txt"])
def test_garbled_raw(tmp_path, capsys, case):
    shutil.copy(CASES / case, tmp_path / "trimmed.raw")
    assert post_main(["trimmed", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["isrc1", "tn4", "vdd"])
def test_missing_vector(tmp_path, capsys, name):
    _fails(_trimmed(tmp_path, drop=(name,)), capsys, f"no vector '{name}'")


def test_code_never_settles(tmp_path, capsys):
    _fails(_trimmed(tmp_path, taus={0: 20e-6}), capsys, "of code 0, not settled")


def test_code_never_held(tmp_path, capsys):
    _fails(_trimmed(tmp_path, order=(4, 5, 6, 7, 0, 1)), capsys, "code 2 is held 0 times")


def test_code_held_twice(tmp_path, capsys):
    _fails(_trimmed(tmp_path, order=ORDER + (5,)), capsys, "code 5 is held 2 times")


def test_lines_hold_no_code(tmp_path, capsys):
    _fails(_trimmed(tmp_path, stuck={5: VDD}), capsys, "which is no trim code")


def test_codes_too_short(tmp_path, capsys):
    _fails(_trimmed(tmp_path, gap=15e-6), capsys, "that its outputs are read over")


def test_output_never_started(tmp_path, capsys):
    _fails(_trimmed(tmp_path, sink=-SINK), capsys, "never started")


# -----------------------------------------------------------------------------
# Drift summary
# -----------------------------------------------------------------------------

def _sample(bench, corner, temp, sample, sink, message=None):
    folder = bench / f"{corner}_temp_{temp}_sample_{sample}"
    folder.mkdir(parents=True)
    if message is not None:
        (folder / "post.log").write_text(message + "\n")
        return folder
    lines = ["error_pct = 0", "output_error_pct = 0", "code = 0"]
    lines += [f"{output}_code{code}_na = {sink[code] * SHARES[output] * 1e9:.6g}"
              for output in OUTPUTS for code in range(CODES)]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    return folder


def _corner(bench, corner="tt", samples=(1, 2), drifts=(("0.0", 0.95), ("27", 1.0),
                                                         ("70.0", 1.06))):
    for sample in samples:
        for temp, drift in drifts:
            _sample(bench, corner, temp, sample, SINK * drift * (1 + 0.1 * (sample - 1)))


def test_drift_holds_code_of_27(tmp_path, capsys):
    _corner(tmp_path)
    assert trimmed_main(["drift", str(tmp_path), "tt"]) == 0
    lines = capsys.readouterr().out.splitlines()

    # sample 1 takes code 2 at 27 C and sample 2, 10 % higher, code 1
    first = lines[2].split()
    assert first[:2] == ["1", "2"]
    held = [float(value) for value in first[2:]]
    expected = []
    for drift in (0.95, 1.0, 1.06):
        errors = _errors(2, SINK * drift)
        expected += [errors["isnk0"], max(errors.values())]
    assert held == pytest.approx(expected, abs=0.006)
    assert lines[3].split()[:2] == ["2", "1"]
    assert "codes at 27 C 0:0 1:1 2:1 3:0" in lines[4]
    assert lines[-1] == "tt: 2 samples, 0 without figures"


def test_drift_records_missing_runs(tmp_path, capsys):
    _corner(tmp_path, samples=(1, 2, 3))
    shutil.rmtree(tmp_path / "tt_temp_70.0_sample_2")
    (tmp_path / "tt_temp_0.0_sample_3" / "post.log").write_text(
        "post trimmed: trimmed.raw: isnk0 moves 0.2 nA over the last 20 us of code 4, not settled\n")
    assert trimmed_main(["drift", str(tmp_path), "tt"]) == 1
    out = capsys.readouterr().out
    assert "2 FAILED no run of sample 2 at 70 C" in out
    assert "3 FAILED" in out and "not settled" in out
    assert out.splitlines()[-1] == "tt: 3 samples, 2 without figures"


def test_drift_without_trim_temperature(tmp_path, capsys):
    _corner(tmp_path, drifts=(("0.0", 0.95), ("70.0", 1.06)))
    assert trimmed_main(["drift", str(tmp_path), "tt"]) == 1
    assert "no run of corner tt at 27 C" in capsys.readouterr().err


def test_search_lists_samples_outside(tmp_path, capsys):
    # sample 2 sits between two codes at 0 C, 6 % from either
    _corner(tmp_path, corner="ff_hot", samples=(1,))
    between = 1e-9 * np.array([80.0, 87.0, 94.0, 106.0, 113.0, 120.0, 127.0, 134.0])
    _sample(tmp_path, "ff_hot", "0.0", 2, between)
    assert trimmed_main(["search", str(tmp_path), "ff_hot", "0"]) == 0
    out = capsys.readouterr().out
    assert "     2    2     6.00" in out and "OUTSIDE" in out
    assert out.splitlines()[-1] == "ff_hot at 0 C: outside 4.5 %: sample 2; without figures: none"


def test_search_records_failures(tmp_path, capsys):
    _corner(tmp_path, corner="ss_cold")
    (tmp_path / "ss_cold_temp_70.0_sample_1" / "post.log").write_text("isnk0_code0_na = 8x2\n")
    assert trimmed_main(["search", str(tmp_path), "ss_cold", "70"]) == 1
    out = capsys.readouterr().out
    assert "unreadable figure" in out
    assert out.splitlines()[-1] == ("ss_cold at 70 C: outside 4.5 %: none; "
                                    "without figures: sample 1")


def test_summary_usage(tmp_path, capsys):
    assert trimmed_main(["drift", str(tmp_path)]) == 2
    assert trimmed_main(["search", str(tmp_path), "tt", "hot"]) == 1
    assert trimmed_main(["drift", str(tmp_path), "tt"]) == 1
    assert "no sample of corner tt" in capsys.readouterr().err
