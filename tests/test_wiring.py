# =============================================================================
# test_wiring.py    extracted capacitance of chosen nets
# =============================================================================

from pathlib import Path

import pytest

from measure.wiring import WiringError, capacitors, farads, main, net_table

CASES = Path(__file__).parent / "cases"


def lines(name):
    return (CASES / name).read_text().splitlines()


def test_values():
    assert farads("5.2e-16") == pytest.approx(5.2e-16)
    assert farads("0.5f") == pytest.approx(0.5e-15)
    assert farads("12fF") == pytest.approx(12e-15)
    with pytest.raises(WiringError):
        farads("five")


def test_rails_and_others():
    rows = {row[0]: row for row in net_table(capacitors(lines("wiring_netlist.spice")),
                                             ["out0", "out1"])}
    net, vss, vdd, other, largest = rows["out0"]
    assert vss == pytest.approx(0.7e-15)
    assert vdd == pytest.approx(0.52e-15)
    assert other == pytest.approx(0.4e-15)
    assert largest == ("bias", pytest.approx(0.25e-15))
    assert rows["out1"][2] == pytest.approx(0.75e-15)


def test_unknown_net_fails():
    with pytest.raises(WiringError, match="nowhere"):
        net_table(capacitors(lines("wiring_netlist.spice")), ["nowhere"])


def test_garbled_capacitor_fails():
    with pytest.raises(WiringError, match="line 3"):
        capacitors(lines("wiring_garbled.spice"))


def test_missing_netlist_exits(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        main(["wiring", str(tmp_path / "absent.spice"), "out0"])
