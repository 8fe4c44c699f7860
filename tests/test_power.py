"""persistcells/benches/power.py: the average over counted cycles against a switched capacitor
(C VDD^2 f), the divider check, the figures, and failures of the command."""

from pathlib import Path

import pytest

from bench_helpers import SCHEMATIC, command, environment, fake_ngspice
from persistcells import benches, ngspice
from persistcells.benches import BenchError, power

CASES = Path(__file__).resolve().parent / "cases" / "power"
VDD = 1.2


def test_switched_capacitor_draws_c_vdd2_f(tmp_path):
    corner = ngspice.corners()["tt"]
    header = tmp_path / "header.spice"
    header.write_text(ngspice.header(corner))
    netlist = CASES / "switched_cap.spice"
    flop = benches.Flop("switched_cap", netlist, ("D", "CLK", "Q", "Q_N", "VDD", "VSS"), ())
    setting = benches.Setting(corner.vdd, header, netlist, tmp_path)
    values = ngspice.run(ngspice.Job(power.deck(flop, setting, 500e6), tmp_path / "run"))
    by_hand = 100e-15 * corner.vdd ** 2 * 500e6     # 72 uW
    assert power.average_power(values, 500e6, corner.vdd, "t") == pytest.approx(by_hand, rel=0.02)


def test_counted_cycles_start_after_the_warmup_at_a_ramp_start():
    start, stop = power.window(2e-9)
    assert start == pytest.approx(benches.CLK_RAMP + power.WARMUP * 2e-9)
    assert stop - start == pytest.approx(power.COUNTED * 2e-9)
    points = power.clock(2e-9).points
    assert any(t == pytest.approx(start) and v == 0 for t, v in points)


def test_average_power_by_hand():
    # 8 cycles at 50 MHz draw 80 fC: 10 fC a cycle, x 1.2 V x 50 MHz = 0.6 uW
    values = {"charge": -80e-15, "q_first": 1.1, "q_second": 0.1}
    assert power.average_power(values, 50e6, VDD, "t") == pytest.approx(0.6e-6)


@pytest.mark.parametrize("q", [(1.1, 1.0), (0.1, 0.2)])
def test_a_flop_that_does_not_divide_fails(q):
    values = {"charge": -80e-15, "q_first": q[0], "q_second": q[1]}
    with pytest.raises(BenchError, match="t: Q reads .* a cycle apart: not dividing"):
        power.average_power(values, 50e6, VDD, "t")


@pytest.mark.parametrize("missing", ["charge", "q_first", "q_second"])
def test_a_missing_value_fails(missing):
    values = {"charge": -80e-15, "q_first": 1.1, "q_second": 0.1}
    del values[missing]
    with pytest.raises(BenchError, match=f"t: ngspice printed no {missing}"):
        power.average_power(values, 50e6, VDD, "t")


def test_figures_name_each_rate_and_divide_in_both_orders():
    powers = {("a", r): 2e-6 for r in power.RATES} | {("k", r): 1e-6 for r in power.RATES}
    got = power.figures(powers, "a", "k")
    assert got["uw_500mhz"] == pytest.approx(2) and got["kit_uw_5mhz"] == pytest.approx(1)
    assert got["ratio_50mhz"] == pytest.approx(2)
    assert power.figures(powers, "k", "a")["ratio_50mhz"] == pytest.approx(0.5)
    assert sorted(got) == sorted(f"{k}_{r}" for k in ("uw", "kit_uw", "ratio") for r in ("500mhz", "50mhz", "5mhz"))


def test_a_kit_power_that_is_not_positive_fails():
    powers = {("a", r): 2e-6 for r in power.RATES} | {("k", r): 0.0 for r in power.RATES}
    with pytest.raises(BenchError, match="k at 500mhz: power 0 W is not positive"):
        power.figures(powers, "a", "k")


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, tmp_path / "absent.spice")
    code, out = command(monkeypatch, capsys, power)
    assert code == 1 and out.out == ""
    assert f"SIGNOFF_NETLIST: no file {tmp_path / 'absent.spice'}" in out.err


def test_garbled_ngspice_output_fails(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, SCHEMATIC)
    fake_ngspice(tmp_path, monkeypatch, "charge = abc")
    code, out = command(monkeypatch, capsys, power)
    assert code == 1 and out.out == ""
    assert "garbled line: charge = abc" in out.err
