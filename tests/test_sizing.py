"""persistcells/sizing.py: the order of the choice on made-up standings (unequal values of each
figure in both orders), the reading of recorded figures (a stage not run, a failed bench, a
missing figure and a garbled record all fail), and the least of the after-write screen."""

import json
from pathlib import Path

import pytest

from persistcells import sizing
from persistcells.benches import qcrit
from persistcells.sizing import SizingError, Standing


def standing(name="a", flips=(0, 0, 0), toggle=(0.6, 0.6), hard=0.0, power=100.0, area=120.0):
    return Standing(name, dict(zip(("tt", "ss", "ff"), flips)), dict(zip(("tt", "ss"), toggle)), hard, power, area)


@pytest.mark.parametrize("better, worse", [
    (dict(flips=(0, 0, 0)), dict(flips=(0, 1, 0))),
    (dict(toggle=(1.0, 0.6)), dict(toggle=(0.999, 0.6))),
    (dict(toggle=(0.6, 1.2)), dict(toggle=(0.6, 0.9))),
    (dict(hard=0.01), dict(hard=0.0)),
    (dict(power=90.0), dict(power=100.0)),
    (dict(area=110.0), dict(area=120.0)),
])
@pytest.mark.parametrize("first", ["better", "worse"])
def test_each_figure_orders_the_choice_in_either_order(better, worse, first):
    good, bad = standing("good", **better), standing("bad", **worse)
    given = [good, bad] if first == "better" else [bad, good]
    assert [s.name for s in sizing.choose(given)] == ["good", "bad"]


def test_a_locked_item_is_met_at_its_limit_and_missed_just_past_it():
    assert standing(toggle=(1.0, 1.0)).met == 5
    assert standing(toggle=(0.9999, 1.0)).met == 4
    assert standing(flips=(0, 0, 1), toggle=(0.5, 0.5)).met == 2


def test_locked_items_outrank_every_later_figure():
    hard_but_flips = standing("flips", flips=(1, 0, 0), hard=5.0, power=1.0, area=1.0)
    clean = standing("clean", hard=0.0, power=900.0, area=900.0)
    assert [s.name for s in sizing.choose([hard_but_flips, clean])] == ["clean", "flips"]


def test_a_toggle_ratio_below_the_row_does_not_outrank_hard_fmax():
    fast = standing("fast", toggle=(0.9, 0.9), hard=0.0)
    hard = standing("hard", toggle=(0.4, 0.4), hard=0.05)
    assert [s.name for s in sizing.choose([fast, hard])] == ["hard", "fast"]


def test_nothing_to_choose_fails():
    with pytest.raises(SizingError, match="no cell"):
        sizing.choose([])


def record(tmp_path, name, stage, corner, figures, failure=None):
    folder = tmp_path / name
    folder.mkdir(exist_ok=True)
    data = {"cell": name, "stage": stage, "corner": corner, "figures": figures, "failure": failure,
            "area_um2": 127.0}
    (folder / f"{stage}_{corner}.json").write_text(json.dumps(data))


def full_records(tmp_path, name, **change):
    for c in ("tt", "ss", "ff"):
        record(tmp_path, name, "qcrit", c, {"single_flips": change.get("flips", 0), "hard_fmax_ghz": 0.0})
    for c in ("tt", "ss"):
        record(tmp_path, name, "toggle", c, {"ratio": change.get(f"ratio_{c}", 0.6)})
    record(tmp_path, name, "power", "tt", {"uw_500mhz": 140.0})


def test_standing_reads_each_corner_and_the_least_hard_fmax(tmp_path):
    full_records(tmp_path, "x", ratio_tt=1.0, ratio_ss=0.61)
    record(tmp_path, "x", "qcrit", "ss", {"single_flips": 2, "hard_fmax_ghz": 0.05})
    record(tmp_path, "x", "qcrit", "tt", {"single_flips": 0, "hard_fmax_ghz": 0.2})
    found = sizing.standing("x", sizing.read_records("x", tmp_path))
    assert found.toggle == {"tt": 1.0, "ss": 0.61} and found.flips == {"tt": 0, "ss": 2, "ff": 0}
    assert found.met == 3 and found.hard_fmax == 0.0


def test_a_stage_not_run_fails(tmp_path):
    full_records(tmp_path, "x")
    (tmp_path / "x" / "power_tt.json").unlink()
    with pytest.raises(SizingError, match="no power run at tt"):
        sizing.standing("x", sizing.read_records("x", tmp_path))


def test_a_failed_bench_is_no_figure(tmp_path):
    full_records(tmp_path, "x")
    record(tmp_path, "x", "toggle", "ss", {}, failure="undecided bracket")
    records = sizing.read_records("x", tmp_path)
    with pytest.raises(SizingError, match="toggle at ss failed: undecided bracket"):
        sizing.standing("x", records)
    assert sizing.cell_figure(records, "toggle", "ss", "ratio") == "no figure"


def test_a_missing_figure_fails(tmp_path):
    full_records(tmp_path, "x")
    record(tmp_path, "x", "qcrit", "ff", {"single_flips": 0})
    with pytest.raises(SizingError, match="qcrit at ff printed no hard_fmax_ghz"):
        sizing.standing("x", sizing.read_records("x", tmp_path))


def test_a_garbled_record_or_no_folder_fails(tmp_path):
    full_records(tmp_path, "x")
    (tmp_path / "x" / "qcrit_tt.json").write_text("{not json")
    with pytest.raises(SizingError, match="unreadable record"):
        sizing.read_records("x", tmp_path)
    with pytest.raises(SizingError, match="nothing recorded"):
        sizing.read_records("absent", tmp_path)


def test_unknown_stage_or_corner_fails():
    with pytest.raises(SizingError, match="unknown corner nocorner"):
        sizing.run_stage("toggle", "nocorner", "hx_dfxp_1")
    with pytest.raises(SizingError, match="unknown stage"):
        sizing.run_stage("nostage", "tt", "hx_dfxp_1")


def test_a_cell_without_an_extracted_netlist_fails():
    with pytest.raises(SizingError, match="no extracted netlist"):
        sizing.load("hx_dfxp_1_k9s10sg")


def after_case(node, d, stored=1):
    state = qcrit.State(0, stored, d)
    return qcrit.Case("after", qcrit.Origin(state, sizing.AFTER), ((node, "up"),))


@pytest.mark.parametrize("order", [1, -1])
def test_after_write_least_is_the_least_over_states_and_nodes(order):
    cases = [after_case("m_p2", 0, 1), after_case("m_p2", 0, 0), after_case("m_p1", 0, 1),
             after_case("m_p2", 1, 1), after_case("m_p1", 1, 0)][::order]
    least = {cases[::order][0]: 16.4e-15, cases[::order][1]: 30.1e-15, cases[::order][3]: 40.0e-15}
    found = sizing.after_figures(cases, least)
    assert found["after_d0_m_p2_fc"] == 16.4 and found["after_d0_m_p1_fc"] == 5000
    assert found["after_d0_min_fc"] == 16.4 and found["after_d1_min_fc"] == 40.0


def test_after_write_without_both_d_levels_fails():
    with pytest.raises(sizing.SizingError, match="not at 0 and 1"):
        sizing.after_figures([after_case("m_p2", 0)], {})


def test_a_cell_missing_a_figure_is_left_out_of_the_choice_with_its_reason(tmp_path):
    full_records(tmp_path, "x")
    full_records(tmp_path, "y")
    record(tmp_path, "y", "toggle", "ss", {}, failure="section s_ ends split")
    standings, unranked = sizing.ranked(["x", "y"], tmp_path)
    assert [s.name for s in standings] == ["x"]
    assert unranked == [("y", "toggle at ss failed: section s_ ends split")]


CASES = Path(__file__).resolve().parent / "cases" / "sizing"


def widths(text):
    return {line.split()[0]: line.split(" w=")[1].split()[0] for line in text.splitlines() if line.startswith("X")}


@pytest.mark.parametrize("kinds, widened", [
    (["pass"], {"X2", "X3"}), (["clock"], {"X0", "X1"}), (["pass", "clock"], {"X0", "X1", "X2", "X3"})])
def test_widen_scales_only_the_devices_of_its_kinds(kinds, widened):
    text = (CASES / "widen.spice").read_text()
    out = sizing.widen_text(text, "hx_dfxp_1", "hx_dfxp_1_w", kinds, 2.0)
    before, after = widths(text), widths(out)
    for device, w in before.items():
        scale = 2.0 if device in widened else 1.0
        assert float(after[device].rstrip("u")) == pytest.approx(float(w.rstrip("u")) * scale), device
    assert ".subckt hx_dfxp_1_w D CLK" in out and "C0 ck VSS 1.5f" in out
    x2 = next(line for line in out.splitlines() if line.startswith("X2 "))
    assert ("ad=0.5541p" in x2 and "ps=3.46u" in x2) == ("X2" in widened)


def test_widen_refuses_an_unknown_kind_a_netlist_without_one_or_another_cell():
    text = (CASES / "widen.spice").read_text()
    with pytest.raises(SizingError, match="each one of pass, clock"):
        sizing.widen_text(text, "hx_dfxp_1", "x", ["buffer"], 2.0)
    with pytest.raises(SizingError, match="no device of pass"):
        sizing.widen_text(text.replace(" ckn D ", " m_q D ").replace(" ck m_p1 ", " m_q m_p1 "), "hx_dfxp_1", "x",
                          ["pass"], 2.0)
    with pytest.raises(SizingError, match="no .subckt hx_dlxp_1"):
        sizing.widen_text(text, "hx_dlxp_1", "hx_dlxp_1_w", ["pass"], 2.0)


@pytest.mark.parametrize("low", ["tt", "ff"])
def test_hard_fmax_is_the_least_over_the_corners_wherever_it_lies(tmp_path, low):
    full_records(tmp_path, "x")
    for c, v in (("tt", 0.2), ("ss", 0.1), ("ff", 0.3)):
        record(tmp_path, "x", "qcrit", c, {"single_flips": 0, "hard_fmax_ghz": 0.05 if c == low else v})
    assert sizing.standing("x", sizing.read_records("x", tmp_path)).hard_fmax == 0.05
