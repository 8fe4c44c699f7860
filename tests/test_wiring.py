"""Wiring capacitance read from an extracted netlist."""

from pathlib import Path

import pytest

from persistcells import wiring

CASES = Path(__file__).resolve().parent / "cases" / "wiring"


def test_sums_every_capacitor_on_a_net_by_hand():
    caps = wiring.net_capacitance(CASES / "two_nodes.spice", "two_nodes")
    assert caps["n1"] == pytest.approx(3.5e-15)
    assert caps["ck"] == pytest.approx(6e-15)
    assert caps["VSS"] == pytest.approx(5e-15)


def test_reads_only_the_named_subckt():
    assert "A" not in wiring.net_capacitance(CASES / "two_nodes.spice", "two_nodes")
    assert wiring.net_capacitance(CASES / "two_nodes.spice", "other") == {"A": pytest.approx(9e-15),
                                                                         "VSS": pytest.approx(9e-15)}


def test_garbled_value_fails():
    with pytest.raises(wiring.WiringError, match="unread capacitance 1x5f"):
        wiring.net_capacitance(CASES / "garbled.spice", "garbled")


def test_missing_netlist_or_subckt_fails():
    with pytest.raises(wiring.WiringError, match="run `make extract`"):
        wiring.net_capacitance(CASES / "none.spice", "none")
    with pytest.raises(wiring.WiringError, match="no .subckt nokit"):
        wiring.net_capacitance(CASES / "two_nodes.spice", "nokit")


def test_unit_suffixes():
    assert wiring.value("2p", "x") == pytest.approx(2e-12)
    assert wiring.value("1.5e-16", "x") == pytest.approx(1.5e-16)
    assert wiring.value("30a", "x") == pytest.approx(3e-17)


def test_a_variant_of_an_unknown_cell_or_without_its_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="not a variant"):
        wiring.variant("nokit_k6s10sg", tmp_path, tmp_path)
    (tmp_path / "lef").mkdir()
    with pytest.raises(wiring.WiringError, match="no netlist"):
        wiring.variant("hx_dlxp_1_k6s10sg", tmp_path, tmp_path)
    assert wiring.main(["--variants", "nokit_k6s10sg", "--out", str(tmp_path / "w.md")]) == 1
    assert not (tmp_path / "w.md").exists()
