"""persistcells/benches/toggle.py: the bisection and the judging on made-up values, failures of
the command, and one real run of the schematic hx_dfxp_1 against its own measure of Q."""

from pathlib import Path

import pytest

from bench_helpers import REPO, SCHEMATIC, command, environment, fake_ngspice
from persistcells import benches, ngspice
from persistcells.benches import BenchError, clkcap, toggle
from persistcells.characterise.cell import read_sections

CASES = Path(__file__).resolve().parent / "cases" / "toggle"
SECTIONS = read_sections(REPO / "cells" / "hx_dfxp_1" / "storage.toml")
VDD = 1.08
HIGH, LOW = 0.85, 0.25


# bisection

def boundary_test(boundary):
    return lambda asks: [period >= boundary[name] for name, period in asks]


@pytest.mark.parametrize("boundary", [toggle.SHORT + 1e-15, toggle.LONG - 1e-15, 271.81e-12])
def test_bisection_finds_a_boundary_inside_the_bracket(boundary):
    found = toggle.bisect(["a"], boundary_test({"a": boundary}))["a"]
    step = (toggle.LONG - toggle.SHORT) / 2 ** toggle.STEPS
    assert boundary <= found < boundary + step


@pytest.mark.parametrize("passes, message", [
    (lambda period: period >= toggle.SHORT - 1e-15, "tried 1.3e-10 pass, 1.5e-09 pass"),
    (lambda period: period >= toggle.LONG + 1e-15, "tried 1.3e-10 fail, 1.5e-09 fail"),
    (lambda period: period < toggle.LONG, "passes at 1.3e-10 but fails at 1.5e-09"),
])
def test_undecided_bracket_fails(passes, message):
    with pytest.raises(BenchError, match=f"undecided bracket 130 to 1500 ps: a: .*{message}"):
        toggle.bisect(["a"], lambda asks: [passes(period) for _, period in asks])


@pytest.mark.parametrize("first, second", [(300e-12, 500e-12), (500e-12, 300e-12)])
def test_bisection_keeps_each_flop_apart(first, second):
    found = toggle.bisect(["a", "b"], boundary_test({"a": first, "b": second}))
    step = (toggle.LONG - toggle.SHORT) / 2 ** toggle.STEPS
    assert first <= found["a"] < first + step
    assert second <= found["b"] < second + step


def test_bisection_tries_a_fixed_count():
    asked = []

    def trial_round(asks):
        asked.append(asks)
        return [period >= 400e-12 for _, period in asks]

    toggle.bisect(["a"], trial_round)
    assert [len(a) for a in asked] == [2] + [1] * toggle.STEPS


# judging

def samples(first, edges):
    return [HIGH if first ^ k % 2 else LOW for k in range(edges + 1)]


def section_levels(prefix, value):
    n_high, p_high = (HIGH, VDD) if value else (0.0, LOW)
    n_low, p_low = (0.0, LOW) if value else (HIGH, VDD)
    return {f"{prefix}n1": n_high, f"{prefix}p1": p_high, f"{prefix}n2": n_low, f"{prefix}p2": p_low}


def settled(stored, clk):
    """Levels of a correct divider that stored STORED and stopped with CLK."""
    master = stored if clk else 1 - stored
    return {"q": VDD * stored, "clk": VDD * clk, **section_levels("m_", master), **section_levels("s_", stored)}


@pytest.mark.parametrize("edges, clk", [(20, 0), (21, 1), (20, 1), (21, 0)])
def test_correct_divider_passes_in_either_phase(edges, clk):
    stored = 1 ^ edges % 2
    assert toggle.judge(samples(1, edges), settled(stored, clk), VDD, SECTIONS) == []


@pytest.mark.parametrize("clk", [0, 1])
def test_divider_that_loses_its_last_write_fails(clk):
    # Q and the slave fall back to the value before the last edge once the clock stops
    ends = settled(0, clk) | {"q": VDD} | section_levels("s_", 1)
    problems = toggle.judge(samples(1, 21), ends, VDD, SECTIONS)
    assert "Q ends at 1 once settled, expected 0" in problems
    assert any(p.startswith("section s_ ends at 1") for p in problems)


def test_divider_that_slips_a_cycle_fails():
    # Q misses edge 6 and divides from there on, one cycle late
    values = samples(1, 20)
    values[7:] = values[6:-1]
    problems = toggle.judge(values, settled(0, 0), VDD, SECTIONS)
    assert problems[0] == "Q is 1 before edge 7, expected 0"
    assert problems[-3:] == ["Q ends at 0 once settled, expected 1",
                             "section m_ ends at 1 with CLK low, expected 0",
                             "section s_ ends at 0 with CLK low, expected 1"]


@pytest.mark.parametrize("node", ["m_n1", "m_p2", "s_p1", "s_n2"])
def test_divider_that_settles_split_fails(node):
    ends = settled(1, 0)
    ends[node] = VDD - ends[node]
    problems = toggle.judge(samples(1, 20), ends, VDD, SECTIONS)
    assert problems == [f"section {node[:2]} ends split with CLK low"]


def second_edge_missed(edges):
    """Q as the bench saw hx_dfxp_1 at 515.3 ps (tt): the second fast edge after the warm-up
    does not toggle, every later one divides."""
    values = samples(0, edges)
    values[2:] = values[1:-1]
    return values


def test_a_miss_at_the_second_edge_fails_strictly_and_passes_steadily():
    values = second_edge_missed(20)
    stored = toggle.level(values[-1], VDD)
    problems = toggle.judge(values, settled(stored, 0), VDD, SECTIONS)
    assert problems[0] == "Q is 1 before edge 2, expected 0"
    assert toggle.judge(values, settled(stored, 0), VDD, SECTIONS, first=toggle.STEADY_FROM) == []
    assert toggle.first_failed_edge(values, VDD) == 2


def test_a_miss_at_the_third_edge_fails_steadily_too():
    values = samples(0, 20)
    values[3:] = values[2:-1]
    stored = toggle.level(values[-1], VDD)
    assert toggle.judge(values, settled(stored, 0), VDD, SECTIONS, first=toggle.STEADY_FROM)[0] == \
        "Q is 0 before edge 3, expected 1"
    assert toggle.first_failed_edge(values, VDD) == 3


def test_a_divider_that_never_misses_has_no_failed_edge():
    assert toggle.first_failed_edge(samples(1, 20), VDD) is None


def test_a_failure_after_the_last_edge_only_names_edge_zero(tmp_path):
    """Q alternates before every edge but the flop ends wrong: the run fails, and the failed
    edge reads 0 rather than stopping the bench."""
    flop = benches.Flop("f", tmp_path / "f.spice", ("D", "CLK", "Q", "Q_N"), SECTIONS)
    trials = toggle.Trials({"f": flop}, benches.Setting(VDD, None, None, tmp_path))
    for run in trials.runs_of(400e-12):
        values = samples(1, run.edges)
        trials.values[("f", run)] = {f"q_s{k:02d}": v for k, v in enumerate(values)}
    assert trials.failed_edge("f", 400e-12) == 0


@pytest.mark.parametrize("first", [-1, 20])
def test_judging_from_outside_the_samples_fails(first):
    with pytest.raises(BenchError, match=f"cannot judge from edge {first} of 20"):
        toggle.judge(samples(0, 20), settled(0, 0), VDD, SECTIONS, first=first)


def test_steady_and_strict_searches_share_their_runs(tmp_path, monkeypatch):
    """A flop that misses only the second edge below 400 ps and divides at every edge below
    300 ps: strict finds 400 ps, steady 300 ps, and each period runs once."""
    ran = []

    def fake_run_all(jobs, processes):
        out = []
        for job in jobs:
            period = float(job.folder.name.split("_")[2].removesuffix("ps")) * 1e-12
            edges = int(job.folder.name.split("_")[3])
            ran.append((period, edges))
            values = samples(0, edges) if period >= 400e-12 else second_edge_missed(edges)
            if period < 300e-12:
                values = [VDD / 2 + 0.3] * (edges + 1)
            stored = toggle.level(values[-1], VDD)
            high = job.folder.name.endswith("high")
            ends = settled(stored, int(high))
            out.append({**{f"q_s{k:02d}": v for k, v in enumerate(values)},
                        **{f"end_{n}": v for n, v in ends.items()}})
        return out

    monkeypatch.setattr(toggle.ngspice, "run_all", fake_run_all)
    flop = benches.Flop("f", tmp_path / "f.spice", ("D", "CLK", "Q", "Q_N"), SECTIONS)
    trials = toggle.Trials({"f": flop}, benches.Setting(VDD, None, None, tmp_path))
    monkeypatch.setattr(toggle, "deck", lambda *a: "")
    found = toggle.bisect(["f", "f" + toggle.STEADY], trials)
    step = (toggle.LONG - toggle.SHORT) / 2 ** toggle.STEPS
    assert 400e-12 <= found["f"] < 400e-12 + step
    assert 300e-12 <= found["f" + toggle.STEADY] < 300e-12 + step
    assert len(ran) == len(set(ran))
    failing = toggle.longest_failing(trials, "f", found["f"])
    assert failing < 400e-12 and trials.failed_edge("f", failing) == 2


def test_kit_flop_is_judged_on_q_alone():
    assert toggle.judge(samples(0, 21), {"q": VDD, "clk": VDD}, VDD) == []
    assert toggle.judge(samples(0, 21), {"q": 0.0, "clk": VDD}, VDD) == ["Q ends at 0 once settled, expected 1"]


# the command

@pytest.mark.parametrize("module", [toggle, clkcap], ids=["toggle", "clkcap"])
def test_missing_netlist_fails(tmp_path, monkeypatch, capsys, module):
    environment(monkeypatch, tmp_path, tmp_path / "absent.spice")
    code, out = command(monkeypatch, capsys, module)
    assert code == 1 and out.out == ""
    assert f"SIGNOFF_NETLIST: no file {tmp_path / 'absent.spice'}" in out.err


@pytest.mark.parametrize("module", [toggle, clkcap], ids=["toggle", "clkcap"])
def test_missing_kit_baseline_fails(tmp_path, monkeypatch, capsys, module):
    environment(monkeypatch, tmp_path, SCHEMATIC)
    monkeypatch.setattr(benches, "EXTRACTED", tmp_path)
    code, out = command(monkeypatch, capsys, module)
    assert code == 1 and out.out == ""
    assert f"no extracted kit baseline {tmp_path / 'sg13g2_dfrbp_1.spice'}: run `make extract`" in out.err


@pytest.mark.parametrize("line, message", [
    ("q_s00 = abc", "garbled line: q_s00 = abc"),
    ("Error: measure  q_s03  trig(TARG) : out of interval", "Error: measure  q_s03"),
])
def test_garbled_ngspice_output_fails(tmp_path, monkeypatch, capsys, line, message):
    environment(monkeypatch, tmp_path, SCHEMATIC)
    fake_ngspice(tmp_path, monkeypatch, line)
    code, out = command(monkeypatch, capsys, toggle)
    assert code == 1 and out.out == ""
    assert message in out.err


# one real run

def test_frequency_against_q_period_on_the_waveform(tmp_path):
    corner = ngspice.corners()["tt"]
    header = tmp_path / "header.spice"
    header.write_text(ngspice.header(corner))
    setting = benches.Setting(corner.vdd, header, SCHEMATIC, tmp_path)
    flop = benches.dut("hx_dfxp_1", SCHEMATIC)
    run = toggle.Run(400e-12, toggle.EDGES, False)
    fields = {"half": corner.vdd / 2, "start": toggle.counted_start(run)}
    extra = (CASES / "q_period.meas").read_text()
    for name, value in fields.items():
        extra = extra.replace("{" + name + "}", f"{value:.6g}")
    text = toggle.deck(flop, setting, run).replace("\n.end\n", "\n" + extra + ".end\n")
    values = ngspice.run(ngspice.Job(text, tmp_path / "run"))
    assert toggle.verdict(flop, run, values, corner.vdd) == []
    q_period = (values["q_late"] - values["q_early"]) / 5
    assert toggle.ghz(run.period) == pytest.approx(2e-9 / q_period, rel=0.01)
