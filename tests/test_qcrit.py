"""persistcells/benches/qcrit.py and hits.py: the hit's direction from a netlist, the decision
rule on made-up levels, the picks, the failures of the command, and two runs against a hand
calculation: the injected charge and its peak, and the critical charge of a lone capacitor."""

import math
import os
import re
from pathlib import Path

import pytest

from bench_helpers import command, environment, fake_ngspice
from persistcells import benches, ngspice, spice
from persistcells.benches import BenchError, Setting, hits, qcrit, qcrit_screen
from persistcells.characterise.cell import Section

CASES = Path(__file__).resolve().parent / "cases" / "qcrit"
EXTRACTED = benches.EXTRACTED / "hx_dlxp_1.spice"
VDD = 1.2
TAU = (200e-12, 50e-12)


# direction

def test_direction_follows_the_diffusion_on_the_net():
    found = hits.directions(CASES / "diffusion.spice", "diffusion", ["nn", "PP", "np"])
    assert found == {"nn": (hits.DOWN,), "PP": (hits.UP,), "np": (hits.DOWN, hits.UP)}


def test_direction_reads_only_the_named_subckt():
    assert hits.directions(CASES / "diffusion.spice", "other", ["nn"]) == {"nn": (hits.UP,)}


@pytest.mark.parametrize("node, message", [
    ("gg", "net gg of diffusion touches no source or drain"),
    ("absent", "diffusion has no net absent"),
])
def test_node_without_diffusion_or_net_fails(node, message):
    with pytest.raises(BenchError, match=message):
        hits.directions(CASES / "diffusion.spice", "diffusion", [node])


def test_missing_subckt_or_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no .subckt nothere"):
        hits.directions(CASES / "diffusion.spice", "nothere", ["nn"])
    with pytest.raises(BenchError, match="cannot read"):
        hits.directions(tmp_path / "absent.spice", "diffusion", ["nn"])


def test_wiring_is_read_only_where_asked():
    with pytest.raises(spice.SpiceError, match="unread line in diffusion: C1 gg VSS 1f"):
        spice.read(CASES / "diffusion.spice")
    found = spice.read(CASES / "diffusion.spice", passives=True)["diffusion"]
    assert found.passives == [("C1", ["gg", "VSS"], "1f")]


def test_inner_nets_leave_out_the_ports():
    nets = qcrit.inner_nets(CASES / "diffusion.spice", "diffusion", ("A", "Y", "VDD", "VSS"))
    assert nets == ["nn", "pp", "np", "gg"]


# current

def current(q, tau_r, tau_d, t):
    return q / (tau_d - tau_r) * (math.exp(-t / tau_d) - math.exp(-t / tau_r))


def peak_time(tau_r, tau_d):
    return math.log(tau_r / tau_d) * tau_r * tau_d / (tau_r - tau_d)


def test_hand_formulas_agree_with_each_other():
    q, (tau_r, tau_d) = 1e-12, TAU
    step = 0.1e-12
    samples = [current(q, tau_r, tau_d, k * step) for k in range(200000)]
    assert sum(samples) * step == pytest.approx(q, rel=1e-3)
    peak = max(range(len(samples)), key=samples.__getitem__) * step
    assert peak == pytest.approx(peak_time(tau_r, tau_d), abs=step)
    assert peak_time(tau_r, tau_d) == pytest.approx(92.42e-12, rel=1e-3)


@pytest.mark.parametrize("tau", [(200e-12, 200e-12), (0.0, 50e-12), (200e-12, -1e-12)])
def test_no_double_exponential_fails(tau):
    with pytest.raises(BenchError, match="no double exponential"):
        hits.exp_vector(1e-12, *tau)


@pytest.mark.parametrize("text, value", [("200p", 200e-12), ("50ps", 50e-12), ("1e-10", 1e-10),
                                         (" 0.2n ", 0.2e-9)])
def test_spice_number(text, value):
    assert qcrit.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "200x", "p200", "2..0p"])
def test_garbled_number_fails(text):
    with pytest.raises(BenchError, match="is no SPICE number"):
        qcrit.spice_number(text)


# decision

HALVES = {"n1": "n", "n2": "n", "p1": "p", "p2": "p"}
STORED_1 = {"n1": 1, "p1": 1, "n2": 0, "p2": 0}
KEPT_LEVELS = {"n1": 0.94, "p1": 1.2, "n2": 0.0, "p2": 0.3}
FLIPPED_LEVELS = {"n1": 0.0, "p1": 0.3, "n2": 0.94, "p2": 1.2}


def references(count=3):
    kept = hits.windows(STORED_1, HALVES, KEPT_LEVELS, VDD)
    flipped = hits.windows({n: 1 - v for n, v in STORED_1.items()}, HALVES, FLIPPED_LEVELS, VDD)
    return [kept] * count, [flipped] * count


def test_windows_around_rail_and_degraded_nodes():
    kept, _ = references(1)
    assert kept[0]["n2"] == pytest.approx((-0.05, 0.05))
    assert kept[0]["p1"] == pytest.approx((1.15, 1.25))
    assert kept[0]["n1"] == pytest.approx((0.6, hits.UNBOUNDED))
    assert kept[0]["p2"] == pytest.approx((-hits.UNBOUNDED, 0.6))


def test_degraded_window_keeps_a_reference_on_the_far_side_of_half():
    # right after a write the degraded node may not have crossed VDD/2 yet
    assert hits.window(1, "n", 0.5, VDD) == pytest.approx((0.45, hits.UNBOUNDED))
    assert hits.window(0, "p", 0.7, VDD) == pytest.approx((-hits.UNBOUNDED, 0.75))


def levels(**changes):
    return KEPT_LEVELS | changes


@pytest.mark.parametrize("run, verdict", [
    ([levels(n1=0.2), levels(), levels()], ("kept", 2)),
    ([levels(), levels(), levels()], ("kept", 1)),
    ([FLIPPED_LEVELS] * 3, ("flipped", 1)),
    ([levels(n1=0.2), FLIPPED_LEVELS, FLIPPED_LEVELS], ("flipped", 2)),
    ([levels(n1=0.2), levels(n1=0.2), levels(n1=0.2)], ("undecided", 2)),
    # agreeing at one check only decides nothing
    ([levels(n1=0.2), levels(), levels(n1=0.2)], ("undecided", 2)),
])
def test_decision(run, verdict):
    assert hits.decide(run, *references()) == verdict


@pytest.mark.parametrize("node, inside, outside", [
    ("n2", 0.0499, 0.0501),      # rail node, 50 mV above its reference
    ("p1", 1.1501, 1.1499),      # rail node, 50 mV below its reference
    ("n1", 0.6, 0.5999),         # degraded node at VDD/2
    ("p2", 0.6, 0.6001),
])
def test_decision_at_each_threshold(node, inside, outside):
    assert hits.decide([levels(**{node: inside})] * 2, *references(2)) == ("kept", 1)
    assert hits.decide([levels(**{node: outside})] * 2, *references(2)) == ("undecided", 1)


def test_decision_without_a_node_or_a_check_fails():
    run = [{n: v for n, v in KEPT_LEVELS.items() if n != "p2"}] * 2
    with pytest.raises(BenchError, match="no level of node 'p2'"):
        hits.decide(run, *references(2))
    with pytest.raises(BenchError, match="a run with no check"):
        hits.decide([], *references(2))
    with pytest.raises(BenchError, match="3 checks read against 2 reference checks"):
        hits.decide([KEPT_LEVELS] * 3, *references(2))


@pytest.mark.parametrize("extremes, crossed", [
    ({"Q": (0.599, 1.2), "Q_N": (0.0, 0.1)}, ["Q"]),
    ({"Q": (0.601, 1.2), "Q_N": (0.0, 0.1)}, []),
    ({"Q": (1.1, 1.2), "Q_N": (0.0, 0.601)}, ["Q_N"]),
    ({"Q": (0.0, 1.2), "Q_N": (0.0, 1.2)}, ["Q", "Q_N"]),
])
def test_output_crossing(extremes, crossed):
    assert hits.crossed(extremes, {"Q": 1.2, "Q_N": 0.0}, VDD) == crossed


# picks

def outcome(verdict, q_range=(0.0, 0.1)):
    return qcrit.Outcome(verdict, 1, [], {"Q": q_range})


@pytest.mark.parametrize("order", [1, -1])
def test_first_bracket_is_around_the_least_flipping_charge(order):
    ladder = {5e-12: outcome("flipped"), 1e-12: outcome("kept"), 200e-15: outcome("flipped"),
              40e-15: outcome("kept"), 8e-15: outcome("kept")}
    ladder = dict(list(ladder.items())[::order])
    b = qcrit.first_bracket(None, ladder, {"Q": 0.0}, VDD, "flip", 6)
    assert (b.lo, b.hi) == (40e-15, 200e-15)


def test_first_bracket_below_the_ladder_starts_at_the_floor():
    ladder = {q: outcome("flipped") for q in qcrit.CHARGES}
    b = qcrit.first_bracket(None, ladder, {"Q": 0.0}, VDD, "flip", 6)
    assert (b.lo, b.hi, b.probe()) == (None, qcrit.CHARGES[-1], qcrit.FLOOR)
    b.record(qcrit.FLOOR, True)
    assert b.at_floor and b.hi == qcrit.FLOOR and b.probe() is None


def test_glitch_bracket_only_where_the_cell_kept_its_state():
    crossing = (0.0, 0.7)
    kept = {q: outcome("kept", crossing if q >= 40e-15 else (0.0, 0.1)) for q in qcrit.CHARGES}
    b = qcrit.first_bracket(None, kept, {"Q": 0.0}, VDD, "cross", 6)
    assert (b.lo, b.hi) == (8e-15, 40e-15)
    flipped = kept | {40e-15: outcome("flipped", crossing)}
    assert qcrit.first_bracket(None, flipped, {"Q": 0.0}, VDD, "cross", 6) is None


def test_bracket_bisects_in_log_a_fixed_count():
    b = qcrit.Bracket(None, "flip", 40e-15, 200e-15, 6)
    probes = []
    while (q := b.probe()) is not None:
        probes.append(q)
        b.record(q, q >= 100e-15)
    assert len(probes) == 6
    assert probes[0] == pytest.approx(math.sqrt(40e-15 * 200e-15))
    assert b.lo < 100e-15 <= b.hi and b.hi / b.lo < 5 ** (1 / 2 ** 6) * 1.0001


# the figures

def state_cases():
    origin = qcrit.Origin(qcrit.State(0, 1, 0))
    settled = qcrit.Case("settled", origin, (("m_p2", "up"),))
    other = qcrit.Case("settled", qcrit.Origin(qcrit.State(0, 0, 0)), (("m_p2", "up"),))
    edge = qcrit.Case("edge", origin, (("m_p2", "up"),), 1e-9)
    pair = qcrit.Case("pair", origin, (("m_n1", "down"), ("m_p2", "up")))
    after = qcrit.Case("after", qcrit.Origin(qcrit.State(0, 1, 0), 5e-10), (("m_p2", "up"),))
    every = {"settled": [settled, other], "edge": [edge], "pair": [pair], "after": [after]}
    ladders = {c: {q: outcome("kept") for q in qcrit.CHARGES} for kind in every.values() for c in kind}
    return every, ladders


def bracket(case, hi, goal="flip"):
    return qcrit.Bracket(case, goal, hi / 2, hi, 0)


def test_an_edge_flip_counts_in_single_flips_and_edge_flips():
    every, ladders = state_cases()
    figures, flips = qcrit.tally(every, ladders, [bracket(every["edge"][0], 300e-15)])
    assert (figures["single_flips"], figures["edge_flips"]) == (1, 1)
    assert flips == ["edge: m_p2 up, stored 1, D 0, settled, clock edge 1 ns after the hit: 300.0 fC"]


def test_a_settled_flip_counts_in_single_flips_only():
    every, ladders = state_cases()
    figures, _ = qcrit.tally(every, ladders, [bracket(every["settled"][0], 300e-15)])
    assert (figures["single_flips"], figures["edge_flips"]) == (1, 0)
    assert figures["settled_m_p2_fc"] == 300.0


@pytest.mark.parametrize("order", [1, -1])
def test_per_node_figure_is_the_least_over_its_cases(order):
    every, ladders = state_cases()
    brackets = [bracket(every["settled"][0], 300e-15), bracket(every["settled"][1], 200e-15)][::order]
    figures, _ = qcrit.tally(every, ladders, brackets)
    assert figures["settled_m_p2_fc"] == 200.0


def test_no_flip_reads_5000_and_the_range_is_the_top_charge():
    every, ladders = state_cases()
    figures, flips = qcrit.tally(every, ladders, [])
    assert flips == []
    assert figures["single_flips"] == 0 and figures["q_max_fc"] == 5000.0
    assert figures["pair_min_fc"] == figures["after_write_min_fc"] == figures["q_glitch_min_fc"] == 5000.0
    assert figures["after_500ps_m_p2_fc"] == figures["after_glitch_500ps_m_p2_fc"] == 5000.0
    assert figures["after_glitch_min_fc"] == 5000.0


def test_a_master_glitch_after_a_write_is_searched_and_reported():
    """A master hit 0.5 ns after a write that moves Q across VDD/2 through the transparent
    slave gets a glitch search and its figure."""
    every, ladders = state_cases()
    after = every["after"][0]
    held = {"Q": 1.2}
    assert qcrit.reached("cross", outcome("kept", (0.599, 1.2)), held, VDD)
    assert not qcrit.reached("cross", outcome("kept", (0.601, 1.2)), held, VDD)
    # a hit that flips the cell at the top charge is searched too: below it one may cross
    assert qcrit.reached("cross", outcome("flipped", (0.0, 1.2)), held, VDD)
    figures, flips = qcrit.tally(every, ladders, [bracket(after, 28e-15, "cross")])
    assert figures["after_glitch_500ps_m_p2_fc"] == figures["after_glitch_min_fc"] == 28.0
    assert figures["after_500ps_m_p2_fc"] == 5000.0 and figures["single_flips"] == 0 and flips == []


@pytest.mark.parametrize("order", [1, -1])
def test_an_after_write_flip_below_the_glitch_stands_in_for_it(order):
    every, ladders = state_cases()
    after = every["after"][0]
    brackets = [bracket(after, 300e-15, "cross"), bracket(after, 100e-15, "flip")][::order]
    figures, _ = qcrit.tally(every, ladders, brackets)
    assert figures["after_glitch_500ps_m_p2_fc"] == 100.0 and figures["after_500ps_m_p2_fc"] == 100.0


# node files

@pytest.mark.parametrize("text, message", [
    (".ic v(xdut.n1) = abc\n", "garbled value in a node file"),
    (".ic v(xdut.n1) = 1.0\nsomething else\n", "unread line in a node file: something else"),
    ("* Intermediate Transient Solution\n", "holds no node"),
    (".ic v(xdut.n2) = 1.0\n", "no voltage of xdut.n1"),
])
def test_bad_node_file_fails(tmp_path, text, message):
    (tmp_path / "op.nodes").write_text(text)
    with pytest.raises(BenchError, match=message):
        qcrit.read_nodes(tmp_path / "op.nodes", ["xdut.n1"])


def test_missing_node_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no node file"):
        qcrit.read_nodes(tmp_path / "op.nodes", ["xdut.n1"])


# a bench on made-up circuits

def lone_bench(tmp_path):
    netlist = CASES / "lone.spice"
    section = Section("", 0, {"n1": "n"}, (("n1",), ()))
    flop = benches.Flop("lone", netlist, ("D", "CLK", "VDD", "VSS"), (section,))
    dut = qcrit.Dut(flop, "CLK", "D", {}, {"n1": (hits.DOWN,)})
    header = tmp_path / "header.spice"
    header.write_text(ngspice.header(ngspice.corners()["tt"]))
    bench = qcrit.Bench(dut, Setting(VDD, header, netlist, tmp_path / "runs"), TAU)
    origin = qcrit.Origin(qcrit.State(0, 1, 1))
    count = len(qcrit.checks(None))
    bench.origins[origin.key] = {"xdut.n1": VDD}
    bench.references[(origin.key, None)] = [{"n1": VDD}] * count
    bench.references[(origin.opposite().key, None)] = [{"n1": 0.0}] * count
    bench.held[(origin.key, None)] = {}
    return bench, qcrit.Case("settled", origin, (("n1", hits.DOWN),))


def test_lone_capacitor_flips_at_c_times_half_vdd(tmp_path):
    bench, case = lone_bench(tmp_path)
    ladder = dict(zip(qcrit.CHARGES, bench.ladder([(case, q) for q in qcrit.CHARGES])))
    assert [ladder[q].verdict for q in qcrit.CHARGES] == ["flipped"] * 3 + ["kept"] * 2
    b = qcrit.first_bracket(case, ladder, {}, VDD, "flip", qcrit.SINGLE_STEPS)
    bench.search([b])
    expected = 166.7e-15 * VDD / 2
    assert b.lo < b.hi and b.hi == pytest.approx(expected, rel=0.05)
    assert b.lo == pytest.approx(expected, rel=0.05)


def test_injected_charge_and_peak_in_ngspice(tmp_path):
    # the bench's source, its amplitude and its options on a 1 pF capacitor (1 Tohm gives it a
    # DC path), sensed by 0 V
    q = 1e-12
    vector = hits.exp_vector(q, *TAU)
    deck = "\n".join([
        "* injected charge", ngspice.header(ngspice.corners()["tt"]), ngspice.OPTIONS,
        ".option num_threads=1", "vsense 0 s 0", f"ihit s n exp({vector})", "c1 n 0 1p",
        "rleak n 0 1e12",
        ".control", f"tran {qcrit.TSTEP:g} 5n 0 {qcrit.TMAX:g}",
        "meas tran charge INTEG i(vsense) FROM=0 TO=5n",
        "meas tran level FIND v(n) AT=5n",
        "meas tran peak MAX i(vsense) FROM=0 TO=1n", "quit", ".endc", ".end", ""])
    values = ngspice.run(ngspice.Job(deck, tmp_path / "charge"))
    assert values["level"] == pytest.approx(q / 1e-12, rel=0.01)
    assert abs(values["charge"]) == pytest.approx(q, rel=0.01)
    log = (tmp_path / "charge" / "ngspice.log").read_text()
    at = float(re.search(r"^peak\s*=\s*\S+\s+at=\s*(\S+)", log, re.MULTILINE).group(1))
    assert at == pytest.approx(peak_time(*TAU), rel=0.05)


# the command

def test_missing_time_constant_fails(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, CASES / "diffusion.spice")
    code, out = command(monkeypatch, capsys, qcrit, "hx_dlxp_1")
    assert code == 1 and out.out == ""
    assert "SIGNOFF_TAU_R is not set" in out.err


def hit_environment(monkeypatch, tmp_path, netlist):
    environment(monkeypatch, tmp_path, netlist)
    monkeypatch.setenv("SIGNOFF_TAU_R", "200p")
    monkeypatch.setenv("SIGNOFF_TAU_D", "50p")


@pytest.mark.parametrize("cell, message", [
    ("nocell", "unknown cell nocell: no folder"),
    ("hx_dlxp_1", "no .subckt hx_dlxp_1"),
])
def test_unknown_cell_or_netlist_without_it_fails(tmp_path, monkeypatch, capsys, cell, message):
    hit_environment(monkeypatch, tmp_path, CASES / "diffusion.spice")
    code, out = command(monkeypatch, capsys, qcrit, cell)
    assert code == 1 and message in out.err


@pytest.mark.parametrize("line, message", [
    ("w0_v0 = abc", "garbled line: w0_v0 = abc"),
    ("w0_v0 = 1.0", "missing measures"),
])
def test_garbled_or_missing_measure_fails(tmp_path, monkeypatch, capsys, line, message):
    hit_environment(monkeypatch, tmp_path, EXTRACTED)
    fake_ngspice(tmp_path, monkeypatch, line)
    code, out = command(monkeypatch, capsys, qcrit, "hx_dlxp_1")
    assert code == 1 and out.out == ""
    assert message in out.err


# references

def flop_bench(tmp_path):
    sections = tuple(Section(prefix, hold, {f"{prefix}n1": "n", f"{prefix}n2": "n"},
                             ((f"{prefix}n1",), (f"{prefix}n2",)))
                     for prefix, hold in (("m_", 1), ("s_", 0)))
    flop = benches.Flop("flop", tmp_path / "flop.spice", ("D", "CLK", "VDD", "VSS"), sections)
    dut = qcrit.Dut(flop, "CLK", "D", {}, {})
    return qcrit.Bench(dut, Setting(VDD, tmp_path, tmp_path, tmp_path), TAU)


def reference_values(levels, count):
    return {f"r_c{k}_{n}": v for k in range(count) for n, v in levels.items()}


@pytest.mark.parametrize("levels, delay, message", [
    # stored 1 with D at 0: after the clock edge the master follows D and the slave holds 1
    ({"m_n1": 0.0, "m_n2": 0.9, "s_n1": 0.9, "s_n2": 0.0}, 1e-9, None),
    ({"m_n1": 0.9, "m_n2": 0.0, "s_n1": 0.9, "s_n2": 0.0}, 1e-9, "ends with m_n1 at 0.900 V, not at 0"),
    ({"m_n1": 0.0, "m_n2": 0.9, "s_n1": 0.0, "s_n2": 0.9}, 1e-9, "ends with s_n1 at 0.000 V, not at 1"),
    # without an edge the master holds 1
    ({"m_n1": 0.9, "m_n2": 0.0, "s_n1": 0.9, "s_n2": 0.0}, None, None),
    ({"m_n1": 0.0, "m_n2": 0.9, "s_n1": 0.9, "s_n2": 0.0}, None, "ends with m_n1 at 0.000 V, not at 1"),
])
def test_reference_must_end_in_its_state(tmp_path, levels, delay, message):
    bench = flop_bench(tmp_path)
    origin = qcrit.Origin(qcrit.State(0, 1, 0))
    values = reference_values(levels, 2)
    if message is None:
        bench.keep_reference(origin, delay, values, "r", 2)
        assert bench.references[(origin.key, delay)][-1] == levels
    else:
        with pytest.raises(BenchError, match=message):
            bench.keep_reference(origin, delay, values, "r", 2)


# the screen study

@pytest.mark.parametrize("order", [1, -1])
def test_screen_study_names_only_flips_below_a_kept_top(order):
    below = {q: outcome("flipped" if q == 200e-15 else "kept") for q in qcrit.CHARGES}
    ladders = {"caught": {q: outcome("flipped") for q in qcrit.CHARGES},
               "missed": dict(list(below.items())[::order]),
               "kept": {q: outcome("kept") for q in qcrit.CHARGES}}
    assert qcrit_screen.missed(ladders) == ["missed"]


# a run stopped on a too small step

def test_finer_caps_the_steps_of_every_tran_line_only():
    deck = "* t\nvd d 0 1e-08\n.control\ntran 1e-12 2e-09 0 1e-08\nlet x = 1e-08\ntran 1e-12 1e-06 0 1e-08\n.endc\n"
    assert qcrit.finer(deck) == deck.replace("tran 1e-12 2e-09 0 1e-08", "tran 1e-12 2e-09 0 1e-09").replace(
        "tran 1e-12 1e-06 0 1e-08", "tran 1e-12 1e-06 0 1e-09")
    with pytest.raises(BenchError, match="no tran line"):
        qcrit.finer("* t\nop\n")


def stepping_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that stops on a too small step when the deck's steps are 10 ns long
    and prints x = 1 otherwise."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\nif grep -q ' 0 1e-08$' deck.sp; then\n"
                      "echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-08'\nelse\necho 'x = 1'\nfi\n"
                      "echo 'Stack = 0 bytes.'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_a_run_stopped_on_a_too_small_step_runs_again_with_shorter_steps(tmp_path, monkeypatch):
    stepping_ngspice(tmp_path, monkeypatch)
    bench = flop_bench(tmp_path)
    job = ngspice.Job("* t\n.control\ntran 1e-12 1e-06 0 1e-08\nprint x\n.endc\n", tmp_path / "run", ("x",))
    assert bench.run([job]) == [{"x": 1.0}]
    assert bench.retried == 1 and (tmp_path / "run_fine" / "deck.sp").read_text().count(" 0 1e-09") == 1


def test_a_run_that_fails_otherwise_is_not_run_again(tmp_path, monkeypatch):
    stepping_ngspice(tmp_path, monkeypatch)
    bench = flop_bench(tmp_path)
    job = ngspice.Job("* t\n.control\ntran 1e-12 1e-06 0 1e-09\nprint y\n.endc\n", tmp_path / "run", ("y",))
    with pytest.raises(ngspice.NgspiceError, match="missing measures y"):
        bench.run([job])
    assert bench.retried == 0


def test_a_variant_takes_the_storage_of_the_cell_it_varies():
    assert benches.source("hx_dfxp_1_k4s15sg") == "hx_dfxp_1"
    assert benches.source("hx_dlxp_1_k2s10ce") == "hx_dlxp_1"
    assert benches.source("hx_dfxp_1") == "hx_dfxp_1"
    with pytest.raises(BenchError, match="unknown cell hx_nocell_k2s10sg"):
        benches.source("hx_nocell_k2s10sg")
