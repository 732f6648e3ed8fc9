# =============================================================================
# test_samples.py    figures of mismatch samples of the power-up
# =============================================================================

import pytest

from measure.samples import main, sample_figures


def _sample(bench, name, currents, settles):
    folder = bench / name
    folder.mkdir(parents=True)
    lines = [f"iout = {value:g}" for value in currents] + [f"settle_us = {value:g}" for value in settles]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("currents", [[95.0, 88.0, 121.0], [121.0, 88.0, 95.0]])
def test_extremes_in_either_order(tmp_path, currents):
    folder = _sample(tmp_path, "ss_cold_sample_1", currents, [0.0, 61.5, 12.0])
    assert sample_figures(folder) == (88.0, 121.0, 61.5)


def test_table_and_state(tmp_path, capsys):
    _sample(tmp_path, "ff_hot_sample_2", [99.0, 101.0], [40.0, 0.0])
    _sample(tmp_path, "ff_hot_sample_10", [98.0, 100.0], [45.0, 0.0])
    _sample(tmp_path, "ss_cold_sample_1", [0.002], [1e6])
    assert main([str(tmp_path), "ff_hot"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines[1:3]] == ["ff_hot_sample_2", "ff_hot_sample_10"]
    assert lines[-1] == ("ff_hot: 2 samples, current 98.00 to 101.00 nA, "
                         "longest settling 45.00 us, 0 failed")


def test_stuck_sample_fails(tmp_path, capsys):
    _sample(tmp_path, "ss_cold_sample_1", [97.0, 99.0], [50.0])
    _sample(tmp_path, "ss_cold_sample_2", [0.002, 0.003], [1e6])
    assert main([str(tmp_path), "ss_cold"]) == 1
    out = capsys.readouterr().out
    assert "ss_cold_sample_2" in out and "FAILED" in out and "1 failed" in out


def test_slow_sample_fails(tmp_path, capsys):
    _sample(tmp_path, "tt_sample_1", [97.0, 99.0], [100.5])
    assert main([str(tmp_path), "tt"]) == 1


def test_missing_post_output(tmp_path, capsys):
    (tmp_path / "tt_sample_1").mkdir()
    assert main([str(tmp_path), "tt"]) == 1
    assert "no post output" in capsys.readouterr().err


def test_garbled_figure(tmp_path, capsys):
    folder = _sample(tmp_path, "tt_sample_1", [97.0], [50.0])
    (folder / "post.log").write_text("iout = 9x7\nsettle_us = 50\n")
    assert main([str(tmp_path), "tt"]) == 1
    assert "unreadable" in capsys.readouterr().err


def test_no_settling_figure(tmp_path, capsys):
    folder = _sample(tmp_path, "tt_sample_1", [97.0], [])
    assert main([str(tmp_path), "tt"]) == 1
    assert "no iout or settle_us" in capsys.readouterr().err


def test_no_sample_of_corner(tmp_path, capsys):
    _sample(tmp_path, "tt_sample_1", [97.0], [50.0])
    assert main([str(tmp_path), "ss_cold"]) == 1
    assert main([str(tmp_path)]) == 2
