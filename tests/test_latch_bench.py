"""hx_dlxp_1 bench driver (cells/hx_dlxp_1/bench/run.py): the decks it writes, the include
guard, the hit decision, the critical-charge bisection and the hold verdicts, on small inputs;
no ngspice run."""

import importlib.util
import math
from pathlib import Path

import pytest

from persistcells import ngspice

REPO = Path(__file__).resolve().parents[1]

_spec = importlib.util.spec_from_file_location("latch_run", REPO / "cells" / "hx_dlxp_1" / "bench" / "run.py")
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)

TOL, HALF = 0.05, 0.6  # run.py's default decision window; VDD/2 at tt


# decks and includes

def test_deck_puts_corner_netlist_and_case_after_the_title():
    bench = run.BENCH / "hold_write.sp"
    text = run.deck(bench, "ss", run.CELL_NETLIST, {"tstep": 2e-11})
    title, _, body = bench.read_text().partition("\n")
    assert text == "\n".join([title, ngspice.header(ngspice.corners()["ss"]) + ngspice.OPTIONS,
                              f".include {run.CELL_NETLIST}", ".param tstep=2e-11", body])
    assert ngspice.expected_names(text) == ngspice.expected_names(body)


def test_include_shadowed_in_a_searched_folder_fails(tmp_path):
    (tmp_path / "cell").mkdir()
    (tmp_path / "cell" / "part.spice").write_text(".subckt part a\n.ends part\n")
    netlist = tmp_path / "cell" / "top.spice"
    netlist.write_text(".include part.spice\n")
    work = tmp_path / "work"
    work.mkdir()
    assert run.shadows(netlist, [work]) == []
    (work / "part.spice").write_text("* decoy\n")
    assert run.shadows(netlist, [work]) == [work / "part.spice"]


def test_cell_netlist_is_not_shadowed_on_the_kits_sourcepath():
    assert REPO / "cells" / "parts" / "hx_half.spice" in run.netlist_files(run.CELL_NETLIST)
    assert run.shadows(run.CELL_NETLIST, ngspice.source_folders()) == []


# hit decision

# a held 1 at tt after a write (n-high 0.75 V, p-low 0.47 V) and the opposite state
KEEP = {"n1": 0.75, "n2": 0.0, "p1": 1.2, "p2": 0.47}
FLIP = {"n1": 0.0, "n2": 0.75, "p1": 0.47, "p2": 1.2}


def at_checks(levels):
    return {f"{n}_{c}": v for n, v in levels.items() for c in run.CHECKS}


@pytest.mark.parametrize("ref_name", ["kept", "flipped"])
@pytest.mark.parametrize("node", ["n1", "n2", "p1", "p2"])
@pytest.mark.parametrize("offset, inside", [(0.049, True), (-0.049, True), (0.051, False), (-0.051, False)])
def test_strict_window_is_50_mv_each_way(ref_name, node, offset, inside):
    ref = KEEP if ref_name == "kept" else FLIP
    trial = at_checks({**ref, node: ref[node] + offset})
    v = run.decide(trial, at_checks(KEEP), at_checks(FLIP), TOL, HALF)
    assert v["strict"] == ((ref_name, "c1") if inside else ("undecided", "c5"))


@pytest.mark.parametrize("ref_name", ["kept", "flipped"])
@pytest.mark.parametrize("offset, inside", [(0.049, True), (-0.049, True), (0.051, False), (-0.051, False)])
def test_logic_window_on_rail_nodes(ref_name, offset, inside):
    ref = KEEP if ref_name == "kept" else FLIP
    rail = "n2" if ref_name == "kept" else "n1"  # the n-half node held at 0
    trial = at_checks({**ref, rail: ref[rail] + offset})
    v = run.decide(trial, at_checks(KEEP), at_checks(FLIP), TOL, HALF)
    assert v["logic"] == ((ref_name, "c1") if inside else ("undecided", "c5"))
    assert run.trial_verdict(v) == (ref_name if inside else "undecided")


def test_logic_decides_a_far_degraded_level_that_strict_leaves_open():
    # a hit left n1 at 1.10 V where the write left 0.75 V: plainly kept, strict cannot say
    v = run.decide(at_checks({**KEEP, "n1": 1.10}), at_checks(KEEP), at_checks(FLIP), TOL, HALF)
    assert v["strict"][0] == "undecided" and v["logic"] == ("kept", "c1")
    assert run.trial_verdict(v) == "kept"


def test_agreement_must_last_to_the_final_read():
    trial = at_checks(KEEP)
    trial["n2_c3"] = 0.3                      # away at 100 ns only: kept from the next read on
    assert run.decide(trial, at_checks(KEEP), at_checks(FLIP), TOL, HALF)["strict"] == ("kept", "c4")
    trial = at_checks(KEEP)
    trial["n2_c5"] = 0.3                      # away at the last read: never kept
    assert run.decide(trial, at_checks(KEEP), at_checks(FLIP), TOL, HALF)["strict"][0] == "undecided"


def test_undecided_is_never_a_pass():
    mid = at_checks({n: 0.6 for n in run.STORAGE})
    v = run.decide(mid, at_checks(KEEP), at_checks(FLIP), TOL, HALF)
    assert v["strict"][0] == v["logic"][0] == run.trial_verdict(v) == "undecided"
    qc = run.bisect_qcrit(lambda q: "undecided" if q > 1e-13 else "kept", 1e-15, 5e-12, 8)
    assert qc == ("undecided", 5e-12)
    # the printed line carries no number that could be read as a critical charge
    assert run.qcrit_line("tt.n1.d_equal", qc).startswith("tt.n1.d_equal.qcrit_fc = undecided  #")
    results = {("n1", "equal"): {"qcrit": qc}, ("n2", "equal"): {"qcrit": (">", 5e-12)}}
    assert run.undecided_cases(results) == ["n1/equal"]


# bisection

@pytest.mark.parametrize("threshold", [1.3e-15, 3.41e-12, 4.99e-12, 2.2e-13])
def test_bisection_brackets_a_monotone_threshold(threshold):
    trials = []

    def trial(q):
        trials.append(q)
        return "flipped" if q >= threshold else "kept"

    kind, mid, lo, hi = run.bisect_qcrit(trial, 1e-15, 5e-12, 8)
    assert kind == "=" and lo < threshold <= hi
    assert hi / lo == pytest.approx(5000 ** (1 / 256))
    assert mid == pytest.approx(math.sqrt(lo * hi))
    assert len(trials) == 10


def test_bisection_stops_at_an_undecided_midpoint():
    def trial(q):
        return "kept" if q < 1e-13 else "undecided" if q < 1e-12 else "flipped"

    kind, q = run.bisect_qcrit(trial, 1e-15, 5e-12, 8)
    assert kind == "undecided" and 1e-13 <= q < 1e-12


def test_bisection_ends():
    assert run.bisect_qcrit(lambda q: "kept", 1e-15, 5e-12, 8) == (">", 5e-12)
    assert run.bisect_qcrit(lambda q: "flipped", 1e-15, 5e-12, 8) == ("<", 1e-15)
    # an undecided low end is reported as such, not as a flip below it
    assert run.bisect_qcrit(lambda q: "undecided" if q < 2e-15 else "flipped", 1e-15, 5e-12, 8) \
        == ("undecided", 1e-15)


# hold verdicts (worst of several)

def hold_values(vdd=1.2):
    v = {f"{w}_{n}": 1e-10 for w in ("w1", "w0") for n in (*run.STORAGE, "q")}
    v.update({k: 0.003 for k in ("h0_n1_max", "h0_q_max", "h1_n2_max", "h1_qn_max")})
    v.update({"h0_p1_max": 0.44, "h1_p2_max": 0.44, "h0_n2_min": 0.77, "h1_n1_min": 0.77})
    v.update({k: vdd - 0.002 for k in ("h0_p2_min", "h0_qn_min", "h1_p1_min", "h1_q_min")})
    for s in ("h0eq", "h0op", "h1eq", "h1op"):
        low, high = ("q", "qn") if s.startswith("h0") else ("qn", "q")
        for pre in ("", "dc_"):
            v[f"{pre}{s}_{low}"], v[f"{pre}{s}_{high}"] = 0.0003, vdd - 0.0005
        v[f"dc_{s}_nhigh"], v[f"dc_{s}_plow"] = 0.95, 0.30
    return v


def test_hold_values_pass():
    assert run.hold_write_verdicts(hold_values(), 1.2) == {"writes": 1, "holds": 1, "rails": 1, "dc_states": 1}


@pytest.mark.parametrize("key", ["h0_n1_max", "h0_q_max", "h0_qn_min", "h0_n2_min", "h1_qn_max", "h1_p1_min"])
def test_hold_fails_whichever_node_crosses(key):
    v = hold_values()
    v[key] = 0.7 if key.endswith("_max") else 0.5
    assert run.hold_write_verdicts(v, 1.2)["holds"] == 0


# first and last of the low and of the high output levels, in the order hold_values() makes them
@pytest.mark.parametrize("key, value", [("h0eq_q", 0.011), ("dc_h1op_qn", 0.011),
                                        ("h0eq_qn", 1.189), ("dc_h1op_q", 1.189)])
def test_rails_fail_on_the_first_or_last_level_10_mv_off(key, value):
    v = hold_values()
    lows = [k for k in v if k.endswith(("eq_q", "op_q", "eq_qn", "op_qn")) and v[k] < 0.6]
    highs = [k for k in v if k.endswith(("eq_q", "op_q", "eq_qn", "op_qn")) and v[k] > 0.6]
    assert {lows[0], lows[-1], highs[0], highs[-1]} == {"h0eq_q", "dc_h1op_qn", "h0eq_qn", "dc_h1op_q"}
    assert run.hold_write_verdicts(v, 1.2)["rails"] == 1
    v[key] = value
    assert run.hold_write_verdicts(v, 1.2)["rails"] == 0


def test_dc_state_on_the_wrong_side_fails():
    v = hold_values()
    v["dc_h1op_nhigh"] = 0.59
    assert run.hold_write_verdicts(v, 1.2)["dc_states"] == 0
