# =============================================================================
# test_raw.py    ngspice ASCII raw reader
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure.raw import RawError, read_raw
from rawfile import raw_text, write_raw

CASES = Path(__file__).parent / "cases"


def test_minimal_transient():
    raw = read_raw(CASES / "minimal_tran.txt")
    assert raw.plotname == "Transient Analysis"
    assert raw.names == ["time", "v(vstim)", "i(isnk0)"]
    np.testing.assert_allclose(raw.scale, [0.0, 1e-6, 2e-6])
    np.testing.assert_allclose(raw["ISNK0"], [0.0, 5e-8, 1e-7])
    np.testing.assert_allclose(raw["vstim"], raw["V(VSTIM)"])
    assert "isnk0" in raw and "isnk1" not in raw


def test_complex_plot_with_real_scale(tmp_path):
    freq = np.array([1e3, 1e6])
    path = write_raw(tmp_path / "ac.raw", {"frequency": freq, "isnk0": [1 + 2j, 3 - 4j]},
                     plotname="AC Analysis", complex_values=True)
    raw = read_raw(path)
    assert not np.iscomplexobj(raw["frequency"])
    np.testing.assert_allclose(raw.scale, freq)
    np.testing.assert_allclose(raw["isnk0"], [1 + 2j, 3 - 4j])


def test_several_plots(tmp_path):
    text = (raw_text({"v(v-sweep)": [1.6, 1.8], "isnk0": [1e-7, 2e-7]}, plotname="DC transfer characteristic")
            + raw_text({"time": [0.0, 1e-6, 2e-6], "isnk0": [0.0, 1e-7, 1e-7]}))
    path = tmp_path / "two.raw"
    path.write_text(text)
    raw = read_raw(path)
    assert [plot.plotname for plot in raw.plots] == ["DC transfer characteristic", "Transient Analysis"]
    np.testing.assert_allclose(raw.plot("transient analysis")["isnk0"], [0.0, 1e-7, 1e-7])
    assert len(raw.plot("DC transfer characteristic").scale) == 2
    with pytest.raises(RawError, match="2 plots"):
        raw["isnk0"]
    with pytest.raises(RawError):
        raw.plot("AC Analysis")


def test_missing_vector_names_the_vector():
    raw = read_raw(CASES / "minimal_tran.txt")
    with pytest.raises(RawError, match="isrc1"):
        raw["isrc1"]


@pytest.mark.parametrize("name, message", [
    ("garbled_number.txt", "bad number"),
    ("garbled_truncated.txt", "point 2 of 3"),
    ("garbled_points.txt", "data after"),
    ("garbled_no_values.txt", "Values:"),
])
def test_garbled_cases(name, message):
    with pytest.raises(RawError, match=message):
        read_raw(CASES / name)


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_raw_error_is_value_error():
    assert issubclass(RawError, ValueError)


def _edited(tmp_path, old, new):
    text = (CASES / "minimal_tran.txt").read_text()
    assert old in text
    path = tmp_path / "edited.raw"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new", [
    ("No. Points: 3", "No. Points: 4"),
    ("No. Points: 3", "No. Points: three"),
    ("No. Variables: 3", "No. Variables: 2"),
    ("No. Variables: 3", "No. Variables: 4"),
    ("Flags: real", "Flags: something"),
    ("Plotname: Transient Analysis\n", ""),
    ("Variables:\n", "Variables\n"),
    ("\t2\ti(isnk0)\tcurrent\n", ""),
    ("\t1.000000000000000e-07\n", ""),
    (" 1\t1.000000000000000e-06", " 7\t1.000000000000000e-06"),
    ("\t5.000000000000000e-08", "\t5.0e-08,0.0"),
    ("Values:", "Binary:"),
])
def test_bad_structure(tmp_path, old, new):
    with pytest.raises(RawError):
        read_raw(_edited(tmp_path, old, new))


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_text("\n")
    with pytest.raises(RawError, match="empty"):
        read_raw(path)
