# =============================================================================
# test_flow.py    figures of the routed trim register
# =============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure.flow import main

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

GOOD = {"slow": "flow_slow.txt", "fast": "flow_fast.txt", "typical": "flow_typical.txt"}


def _folder(tmp_path, **cases):
    reports = tmp_path / "report"
    reports.mkdir()
    for corner, case in {**GOOD, **cases}.items():
        if case is not None:
            shutil.copy(CASES / case, reports / f"{corner}.rpt")
    return reports


def _run(reports, drc, capsys):
    code = main([str(reports), str(drc)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures[name] = float(value)
    return code, figures, captured.err


def _failure(tmp_path, capsys, drc="flow_drc.txt", **cases):
    code, figures, err = _run(_folder(tmp_path, **cases), CASES / drc, capsys)
    assert code == 1
    assert figures == {}
    return err


# -----------------------------------------------------------------------------
# Good reports
# -----------------------------------------------------------------------------

def test_figures(tmp_path, capsys):
    code, figures, err = _run(_folder(tmp_path), CASES / "flow_drc.txt", capsys)
    assert code == 0, err
    assert list(figures) == [
        "setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns",
        "hold_slack_fast_ns", "drc_violations", "antenna_violations", "leakage_nw",
        "load_energy_pj",
    ]
    assert figures["setup_slack_slow_ns"] == 8.063
    assert figures["setup_slack_fast_ns"] == 9.161
    assert figures["hold_slack_slow_ns"] == 0.528
    assert figures["hold_slack_fast_ns"] == -0.042
    assert figures["drc_violations"] == 2
    assert figures["antenna_violations"] == 2
    assert figures["leakage_nw"] == pytest.approx(0.16834)
    # 35 uW less 0.1 nW of leakage, over one 20 ns period
    assert figures["load_energy_pj"] == pytest.approx(0.699998)


def test_empty_drc_report(tmp_path, capsys):
    empty = tmp_path / "5_route_drc.rpt"
    empty.write_text("")
    code, figures, err = _run(_folder(tmp_path), empty, capsys)
    assert code == 0, err
    assert figures["drc_violations"] == 0


# -----------------------------------------------------------------------------
# Missing reports and sections, garbled lines
# -----------------------------------------------------------------------------

FAILURES = [
    # reports swapped in for the good ones          message
    ({"fast": None},                                 "fast.rpt: cannot read the report"),
    ({"drc": "flow_absent.txt"},                     "flow_absent.txt: cannot read the report"),
    ({"slow": "flow_slow_no_hold.txt"},              "slow.rpt: no 'hold' section"),
    ({"fast": "flow_fast_garbled.txt"},              "fast.rpt:8: unparsed line: worst slack max 9.1G1"),
    ({"typical": "flow_typical_garbled.txt"},        "typical.rpt:31: unparsed line: Total"),
    ({"drc": "flow_drc_garbled.txt"},                "flow_drc_garbled.txt:4: unparsed line: violation count 1"),
    ({"slow": "flow_slow_unconstrained.txt"},        "slow.rpt:8: no constrained path"),
    ({"fast": "flow_fast_warning.txt"},              "fast.rpt:9: [WARNING STA-1212]"),
]


@pytest.mark.parametrize("cases, message", FAILURES)
def test_failure(tmp_path, capsys, cases, message):
    assert message in _failure(tmp_path, capsys, **cases)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_line(tmp_path):
    reports = _folder(tmp_path)
    done = subprocess.run([sys.executable, "-m", "measure.flow", str(reports),
                           str(CASES / "flow_drc.txt")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "setup_slack_slow_ns = 8.063" in done.stdout.splitlines()

    done = subprocess.run([sys.executable, "-m", "measure.flow", str(reports)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "usage" in done.stderr
