# =============================================================================
# test_edge.py    the dip-level search of measure.edge, without simulation
# =============================================================================

import pytest

from measure.edge import KICK_V, EdgeError, bisect, main, read_figures, summarise


def _log(slow, fast, kicks, peaks=(1.2,) * 12):
    lines = [f"settle_us = {value}" for value in list(slow) + list(fast)]
    lines += [f"peak_ratio = {value}" for value in peaks]
    lines += [f"kick_v = {value}" for value in kicks]
    return "\n".join(lines) + "\n"


def test_summary_of_a_kick():
    figures = read_figures(_log([0.0] * 6, [50.0, 51.0, 52.0, 53.0, 60.5, 60.0], [0.0, 0.31]))
    summary = summarise(figures)
    assert summary["slow_us"] == 0.0
    assert summary["fast_us"] == 60.5
    assert summary["fires"]


def test_summary_without_a_kick():
    # the slow ramp's kick does not count: the edge is the 10 us ramp's
    summary = summarise(read_figures(_log([13.0] * 6, [95.0] * 6, [0.4, 0.002])))
    assert summary["slow_us"] == 13.0
    assert not summary["fires"]
    assert summarise(read_figures(_log([0.0] * 6, [95.0] * 6, [0.0, KICK_V])))["fires"] is False


def test_post_error_is_no_figure():
    with pytest.raises(EdgeError, match="not NAME = VALUE"):
        read_figures("post brownout: brownout_slow.raw: stimulus never falls back below 1.62 V\n")
    with pytest.raises(EdgeError, match="has no number"):
        read_figures("post brownout: figure kick_v came out = nan or inf\n")


def test_missing_figures():
    with pytest.raises(EdgeError, match="1 kick_v"):
        summarise(read_figures(_log([0.0] * 6, [50.0] * 6, [0.3])))


@pytest.mark.parametrize("edge", [500, 501, 968, 1548])
def test_bisect_finds_the_last_level_that_fires(edge):
    tried = []

    def fires(level):
        tried.append(level)
        return level <= edge

    assert bisect(fires, 500, 1549) == (edge, edge + 1)
    assert len(tried) <= 11


@pytest.mark.parametrize("argv", [[], ["a", "b"], ["out", "-j"], ["out", "-j", "x"], ["out", "-j", "0"]])
def test_usage(argv, capsys):
    assert main(argv) == 2
    assert "usage" in capsys.readouterr().err
