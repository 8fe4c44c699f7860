"""persistcells/benches/clkcap.py: the figures on made-up values, failures of the command, and
known capacitors in place of both flops."""

from pathlib import Path

import pytest

from persistcells import benches
from persistcells.benches import BenchError, clkcap
from bench_helpers import SCHEMATIC, command, environment, fake_ngspice

CASES = Path(__file__).resolve().parent / "cases" / "clkcap"


@pytest.mark.parametrize("small, large", [(2e-15, 3e-15), (3e-15, 2e-15)])
def test_figures_take_the_largest_case(small, large):
    dut = {"rise_0": small, "fall_1": large}
    kit = {"rise_0": large / 2, "fall_1": small / 2}
    got = clkcap.figures(dut, kit)
    top = max(small, large)
    assert got["ff"] == pytest.approx(top * 1e15)
    assert got["kit_ff"] == pytest.approx(top / 2 * 1e15)
    assert got["ratio"] == pytest.approx(2.0)
    assert got["ff_rise_0"] == pytest.approx(small * 1e15)
    assert got["kit_ff_fall_1"] == pytest.approx(small / 2 * 1e15)


def test_capacitance_sign_of_each_edge():
    values = {"charge_rise": -12e-15, "charge_fall": 12e-15}
    assert clkcap.capacitances(values, 1, 1.2) == {"rise_1": pytest.approx(10e-15), "fall_1": pytest.approx(10e-15)}


def test_flop_that_does_not_store_fails():
    flop = benches.Flop("hx_dfxp_1", SCHEMATIC, (), ())
    clkcap.check_stored(flop, {"q_rise": 1.1, "q_fall": 1.1}, 1, 1.2)
    with pytest.raises(BenchError, match="Q is 0.1 V before the fall edge, so the flop does not store 1"):
        clkcap.check_stored(flop, {"q_rise": 1.1, "q_fall": 0.1}, 1, 1.2)


@pytest.mark.parametrize("line, message", [
    ("charge_rise = abc", "garbled line: charge_rise = abc"),
    ("Error: measure  charge_fall  from(FROM) : out of interval", "Error: measure  charge_fall"),
])
def test_garbled_ngspice_output_fails(tmp_path, monkeypatch, capsys, line, message):
    environment(monkeypatch, tmp_path, SCHEMATIC)
    fake_ngspice(tmp_path, monkeypatch, line)
    code, out = command(monkeypatch, capsys, clkcap)
    assert code == 1 and out.out == ""
    assert message in out.err


def test_known_capacitors(tmp_path, monkeypatch):
    environment(monkeypatch, tmp_path, CASES / "hx_dfxp_1.spice")
    monkeypatch.setattr(benches, "EXTRACTED", CASES)
    got = clkcap.measure("hx_dfxp_1")
    for case in ("rise_0", "rise_1", "fall_0", "fall_1"):
        assert got[f"ff_{case}"] == pytest.approx(10, rel=0.02)
        assert got[f"kit_ff_{case}"] == pytest.approx(4, rel=0.02)
    assert got["ratio"] == pytest.approx(2.5, rel=0.02)
