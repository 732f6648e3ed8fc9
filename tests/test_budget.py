# =============================================================================
# test_budget.py    arithmetic and runs of the mismatch budget
# =============================================================================

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.budget import (GROUPS, Group, contributions, end_currents, feed_gates,
                            group_sigma_mv, main, monte_carlo, rss, run, schematic, sensitivity,
                            unit_sigma_mv)
from measure.raw import RawError
from tests.rawfile import write_raw

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def _flat(path, isnk0, isrc0):
    time = np.linspace(0, 300e-6, 31)
    return write_raw(path, {"time": time, "isnk0": np.full(31, isnk0),
                            "isrc0": np.full(31, isrc0)})


# ---- kit sigma and sums -------------------------------------------------------

def test_rss():
    assert rss([3.0, 4.0]) == pytest.approx(5.0)
    assert rss([-0.03, 0.04]) == pytest.approx(0.05)


@pytest.mark.parametrize("values", [[], [1.0, math.nan]])
def test_rss_refuses(values):
    with pytest.raises(ValueError):
        rss(values)


def test_pfet_sigma():
    # 5.856 mV um over 10 um
    assert unit_sigma_mv("pfet_01v8", 5, 20) == pytest.approx(0.5856)
    assert group_sigma_mv("pfet_01v8", 5, 20, 4) == pytest.approx(0.2928)
    assert unit_sigma_mv("pfet_01v8_lvt", 1.5, 20) == pytest.approx(10.89 / math.sqrt(30))


def test_nfet_sigma_carries_geometry_factor():
    factor = (0.008 * 8 / 20 + 0.992) * (0.035 * 7 / 1 + 0.965) * (0.001 * 56 / 20 + 0.999)
    assert unit_sigma_mv("nfet_01v8", 1, 20) == pytest.approx(3.356 * factor / math.sqrt(20))


def test_contributions_add_in_quadrature():
    def group(term, name, units):
        return Group(term, name, "x", tuple(f"X{name}{k}" for k in range(units)), "pfet_01v8", 5, 20)

    # unit sigma 0.5856 mV, 0.2928 mV for the group of four
    table = [(group("pair", "A", 1), {"isnk0": -5.0, "isrc0": 2.0}),
             (group("pair", "B", 4), {"isnk0": 5.0, "isrc0": 0.0}),
             (group("beta ratio", "C", 1), {"isnk0": 0.0, "isrc0": 0.0}),
             (group("core mirror", "D", 1), {"isnk0": 0.0, "isrc0": 0.0}),
             (group("output mirrors", "E", 4), {"isnk0": 0.0, "isrc0": -10.0})]
    groups, terms, total = contributions(table)
    assert groups[0][1]["isnk0"] == pytest.approx(0.05 * 0.5856)
    assert groups[1][1]["isnk0"] == pytest.approx(0.05 * 0.2928)
    assert terms["pair"]["isnk0"] == pytest.approx(0.05 * math.hypot(0.5856, 0.2928))
    assert terms["beta ratio"]["isnk0"] == 0.0
    assert total["isnk0"] == pytest.approx(0.05 * math.hypot(0.5856, 0.2928))
    assert total["isrc0"] == pytest.approx(math.hypot(0.02 * 0.5856, 0.1 * 0.2928))


# ---- sensitivity from a pair of runs -----------------------------------------

def test_sensitivity_known_answer(tmp_path):
    nominal = end_currents(_flat(tmp_path / "nominal.raw", 100e-9, 80e-9))
    plus = end_currents(_flat(tmp_path / "plus.raw", 101e-9, 79.6e-9))
    minus = end_currents(_flat(tmp_path / "minus.raw", 99e-9, 80.4e-9))

    # 2 nA over 2 mV on 100 nA, and -0.8 nA over 2 mV on 80 nA
    found = sensitivity(plus, minus, nominal, 1.0)
    assert found["isnk0"] == pytest.approx(1.0)
    assert found["isrc0"] == pytest.approx(-0.5)

    found = sensitivity(plus, minus, nominal, 2.0)
    assert found["isnk0"] == pytest.approx(0.5)


@pytest.mark.parametrize("case", ["garbled_number.txt", "garbled_truncated.txt",
                                  "garbled_points.txt", "garbled_no_values.txt"])
def test_garbled_run_output(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "mismatch.raw")
    with pytest.raises(RawError):
        end_currents(tmp_path / "mismatch.raw")


def test_missing_run_output(tmp_path):
    with pytest.raises(RawError):
        end_currents(tmp_path / "mismatch.raw")


def test_short_transient(tmp_path):
    time = np.linspace(0, 100e-6, 11)
    write_raw(tmp_path / "mismatch.raw", {"time": time, "isnk0": np.full(11, 1e-7),
                                          "isrc0": np.full(11, 1e-7)})
    with pytest.raises(RawError, match="short of"):
        end_currents(tmp_path / "mismatch.raw")


def test_failed_simulator(tmp_path):
    with pytest.raises(RuntimeError, match="exited"):
        run(tmp_path / "run", "", "", simulator=(sys.executable, "-c", "import sys; sys.exit(1)"))


def test_simulator_that_writes_nothing(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    _flat(folder / "mismatch.raw", 1e-7, 1e-7)

    # a raw left by an earlier run must not be read
    with pytest.raises(RawError):
        run(folder, "", "", simulator=(sys.executable, "-c", "pass"))


def test_simulator_error_in_log(tmp_path):
    folder = tmp_path / "run"
    script = ("import sys; sys.path.insert(0, %r); from tests.rawfile import write_raw; "
              "from pathlib import Path; import numpy as np; print('Error: unknown parameter'); "
              "write_raw(Path('mismatch.raw'), {'time': np.linspace(0, 3e-4, 31), "
              "'isnk0': np.full(31, 1e-7), 'isrc0': np.full(31, 1e-7)})" % str(ROOT))
    with pytest.raises(RuntimeError, match="unknown parameter"):
        run(folder, "", "", simulator=(sys.executable, "-c", script))


def test_clean_run_gives_currents(tmp_path):
    folder = tmp_path / "run"
    script = ("import sys; sys.path.insert(0, %r); from tests.rawfile import write_raw; "
              "from pathlib import Path; import numpy as np; "
              "write_raw(Path('mismatch.raw'), {'time': np.linspace(0, 3e-4, 31), "
              "'isnk0': np.full(31, 9e-8), 'isrc0': np.full(31, 8e-8)})" % str(ROOT))
    currents = run(folder, "netlist\n", "deck\n", simulator=(sys.executable, "-c", script))
    assert currents == pytest.approx({"isnk0": 9e-8, "isrc0": 8e-8})
    assert (folder / "cells.spice").read_text() == "netlist\n"


# ---- netlist copy --------------------------------------------------------------

NETLIST = """\
.subckt top a b
XM1 d1 g1 s b nfet W=1 L=1
XM2 d2 g1 s b nfet W=1 L=1
XM3 d3 g3 s b nfet W=1 L=1
.ends top
.subckt other a
XM1 d1 g1 s s nfet W=1 L=1
.ends other
"""


def test_feed_gates():
    text = feed_gates(NETLIST, "top", ("XM1", "XM2"), "pair")
    lines = text.splitlines()
    assert lines[1] == "XM1 d1 g1_pair s b nfet W=1 L=1"
    assert lines[2] == "XM2 d2 g1_pair s b nfet W=1 L=1"
    assert lines[3] == "XM3 d3 g3 s b nfet W=1 L=1"
    assert lines[4] == "Vshift_pair g1_pair g1 dc {-vth_shift}"
    assert lines[7] == "XM1 d1 g1 s s nfet W=1 L=1"


def test_feed_gates_refuses_missing_or_mixed():
    with pytest.raises(ValueError, match="XM9"):
        feed_gates(NETLIST, "top", ("XM1", "XM9"), "pair")
    with pytest.raises(ValueError, match="spans gates"):
        feed_gates(NETLIST, "top", ("XM1", "XM3"), "pair")


def test_every_group_found_in_schematic():
    for group in GROUPS:
        text = schematic(ROOT, group)
        assert text.count(f"Vshift_{group.tag} ") == 1


def test_group_size_against_netlist():
    text = ".subckt top d g s\nXU1 d g s s sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1\n.ends top\n"
    feed_gates(text, "top", ("XU1",), "n4", ("nfet_01v8", 1.5, 20))
    with pytest.raises(ValueError, match="XU1 is not nfet_01v8 W=1 L=13.5"):
        feed_gates(text, "top", ("XU1",), "n4", ("nfet_01v8", 1, 13.5))
    with pytest.raises(ValueError, match="XU1 is not pfet_01v8"):
        feed_gates(text, "top", ("XU1",), "n4", ("pfet_01v8", 1.5, 20))


# ---- command line --------------------------------------------------------------

def test_monte_carlo_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\n'
                    'mismatch_sink,"tt, sigma/mean of 30 samples",0.0466,,schematic\n'
                    'mismatch_source,"tt, sigma/mean of 30 samples",0.0506,,schematic\n')
    found, where, netlist = monte_carlo(path)
    assert found == {"isnk0": 0.0466, "isrc0": 0.0506}
    assert netlist == "schematic"


def test_usage():
    assert main([]) == 2
    assert main(["a", "b"]) == 2
