"""persistcells/benches/hard_fmax.py: the bisection at and just past each end of its range, the
judging of made-up trial logs (a master flip, a slave flip, a section left wrong, a missing
value), the cases and the hit times of the deck."""

import math
import re

import pytest

from persistcells import benches
from persistcells.benches import BenchError, hard_fmax, hits, qcrit
from persistcells.characterise.cell import read_sections

VDD = 1.2
SLOW, FAST, STEPS = hard_fmax.SLOW_GHZ, hard_fmax.FAST_GHZ, hard_fmax.STEPS
RESOLUTION = (FAST / SLOW) ** (1 / 2 ** STEPS)


def flop_dut(tmp_path):
    sections = read_sections(benches.CELLS / "hx_dfxp_1" / "storage.toml")
    flop = benches.Flop("hx_dfxp_1", tmp_path / "none.spice", ("D", "CLK", "Q", "Q_N", "VDD", "VSS"), sections)
    nodes = [n for s in sections for n in s.nodes]
    directions = {n: (hits.DOWN,) if n[-2] == "n" else (hits.UP,) for n in nodes}
    return qcrit.Dut(flop, "CLK", "D", {"Q": "IQ", "Q_N": "IQN"}, directions)


# bisection

def threshold(limit):
    """A made-up flop that passes at every rate up to LIMIT GHz, and the rates it was asked."""
    asked = []

    def passes(rates):
        asked.extend(rates)
        return [r <= limit for r in rates]
    return passes, asked


def test_passing_at_the_fast_end_is_reported_as_the_top_of_the_range():
    passes, asked = threshold(FAST * 1.001)
    assert hard_fmax.bisect(passes) == (FAST, 1)
    assert asked == [FAST, SLOW]


def test_just_below_the_fast_end_bisects_up_to_it():
    passes, asked = threshold(FAST * 0.999)
    rate, bound = hard_fmax.bisect(passes)
    assert bound == 0 and FAST * 0.999 / RESOLUTION <= rate <= FAST * 0.999
    assert len(asked) == 2 + STEPS


def test_failing_at_the_slow_end_is_below_the_range():
    passes, asked = threshold(SLOW * 0.999)
    assert hard_fmax.bisect(passes) == (SLOW, -1)
    assert asked == [FAST, SLOW]


def test_just_above_the_slow_end_returns_it():
    passes, _ = threshold(SLOW * 1.001)
    rate, bound = hard_fmax.bisect(passes)
    assert bound == 0 and rate == SLOW


@pytest.mark.parametrize("limit", [0.0137, 0.9, 1.2])
def test_bisection_lands_within_its_resolution(limit):
    passes, _ = threshold(limit)
    rate, bound = hard_fmax.bisect(passes)
    assert bound == 0 and limit / RESOLUTION <= rate <= limit


def test_passing_fast_but_failing_slow_fails():
    with pytest.raises(BenchError, match="passes at 2 GHz but fails at 0.002 GHz"):
        hard_fmax.bisect(lambda rates: [r > 1 for r in rates])


def test_no_range_fails():
    with pytest.raises(BenchError, match="no bracket"):
        hard_fmax.bisect(lambda rates: [True] * len(rates), slow=1.0, fast=1.0)


# cases

def test_every_vulnerable_node_is_hit_once_in_its_attacking_direction(tmp_path):
    dut = flop_dut(tmp_path)
    found = {(h.section, h.node, h.direction) for h in hard_fmax.hits_of(dut)}
    assert found == {(k, f"{p}{n}", hits.DOWN if n[0] == "n" else hits.UP)
                     for k, p in enumerate(("m_", "s_")) for n in ("n1", "n2", "p1", "p2")}


def test_the_hit_cycle_leaves_the_node_degraded(tmp_path):
    dut = flop_dut(tmp_path)
    for hit in hard_fmax.hits_of(dut):
        k = hard_fmax.hit_cycle(dut, hit)
        value = dut.values(hit.section, hard_fmax.data(k))[hit.node]
        assert k >= hard_fmax.WARM_CYCLES
        assert value == (1 if hit.direction == hits.DOWN else 0)


def test_node_without_its_direction_fails(tmp_path):
    dut = flop_dut(tmp_path)
    dut.directions["m_n1"] = (hits.UP,)
    with pytest.raises(BenchError, match="m_n1 has no down hit"):
        hard_fmax.hits_of(dut)


def test_master_is_hit_after_clk_rises_and_slave_after_it_falls(tmp_path):
    dut = flop_dut(tmp_path)
    period = 10e-9
    for hit in hard_fmax.hits_of(dut):
        run = hard_fmax.Run(period, hit)
        edge = hard_fmax.rise(period, hard_fmax.hit_cycle(dut, hit))
        if hit.section == 1:
            edge += period / 2
        assert math.isclose(hard_fmax.hit_time(dut, run), edge + hard_fmax.HIT_AFTER)


def test_deck_holds_the_hit_at_its_time_and_the_samples(tmp_path):
    dut = flop_dut(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    setting = benches.Setting(VDD, header, tmp_path / "none.spice", tmp_path)
    hit = hard_fmax.Hit(1, "s_p2", hits.UP)
    run = hard_fmax.Run(4e-9, hit)
    text = hard_fmax.deck(dut, setting, (200e-12, 50e-12), run)
    start = hard_fmax.hit_time(dut, run)
    line = next(l for l in text.splitlines() if l.startswith("ihit"))
    assert line.startswith("ihit 0 xdut.s_p2 exp(")
    words = re.findall(r"\((.*)\)", line)[0].split()
    assert float(words[2]) == pytest.approx(start) and float(words[4]) == pytest.approx(start)
    assert len(re.findall(r"^\.meas tran q_s\d", text, re.M)) == hard_fmax.CHECK_EDGES
    assert "ihit" not in hard_fmax.deck(dut, setting, (200e-12, 50e-12), hard_fmax.Run(4e-9, None))


# judging

def log(dut, run, wrong_samples=(), wrong_ends=()):
    """A made-up trial log: every output right at every sample, every node right at the end,
    but the samples and nodes named."""
    values = {}
    for j, want in enumerate(hard_fmax.expected(dut, run)):
        if j in wrong_samples:
            want = 1 - want
        values[f"q_s{j}"] = want * VDD
        values[f"q_n_s{j}"] = (1 - want) * VDD
    stored = hard_fmax.data(hard_fmax.hit_cycle(dut, run.hit) + hard_fmax.CHECK_EDGES)
    for k, section in enumerate(dut.sections):
        for node in section.nodes:
            value = dut.values(k, stored)[node]
            if node in wrong_ends:
                value = 1 - value
            values[f"end_{node}"] = value * VDD
    return values


def test_a_clean_log_passes(tmp_path):
    dut = flop_dut(tmp_path)
    run = hard_fmax.Run(10e-9, hard_fmax.Hit(0, "m_n1", hits.DOWN))
    assert hard_fmax.judge(dut, run, log(dut, run), VDD) == []


def test_a_master_flip_fails_on_q_before_the_next_edge(tmp_path):
    dut = flop_dut(tmp_path)
    run = hard_fmax.Run(10e-9, hard_fmax.Hit(0, "m_p2", hits.UP))
    problems = hard_fmax.judge(dut, run, log(dut, run, wrong_samples=(0,)), VDD)
    assert problems and problems[0].endswith("before rising edge 1 after the hit, expected "
                                             f"{hard_fmax.expected(dut, run)[0]}")


def test_a_slave_flip_fails_on_q_before_the_next_edge(tmp_path):
    dut = flop_dut(tmp_path)
    run = hard_fmax.Run(10e-9, hard_fmax.Hit(1, "s_n1", hits.DOWN))
    problems = hard_fmax.judge(dut, run, log(dut, run, wrong_samples=(0,)), VDD)
    assert len(problems) == 2 and all("rising edge 1" in p for p in problems)


@pytest.mark.parametrize("section, nodes", [("m_", ("m_n1", "m_p1", "m_n2", "m_p2")), ("s_", ("s_n1",))])
def test_a_section_left_wrong_fails(tmp_path, section, nodes):
    dut = flop_dut(tmp_path)
    run = hard_fmax.Run(10e-9, None)
    problems = hard_fmax.judge(dut, run, log(dut, run, wrong_ends=nodes), VDD)
    assert len(problems) == 1 and problems[0].startswith(f"section {section} ends")
    assert ("split" in problems[0]) == (len(nodes) == 1)


def test_a_later_sample_wrong_fails(tmp_path):
    dut = flop_dut(tmp_path)
    run = hard_fmax.Run(10e-9, None)
    last = hard_fmax.CHECK_EDGES - 1
    problems = hard_fmax.judge(dut, run, log(dut, run, wrong_samples=(last,)), VDD)
    assert problems and all(f"rising edge {last + 1}" in p for p in problems)


@pytest.mark.parametrize("name", ["q_s1", "end_s_p2"])
def test_a_missing_value_fails(tmp_path, name):
    dut = flop_dut(tmp_path)
    run = hard_fmax.Run(10e-9, None)
    values = log(dut, run)
    del values[name]
    with pytest.raises(BenchError, match=f"no value {name}"):
        hard_fmax.judge(dut, run, values, VDD)
    values[name] = None
    with pytest.raises(BenchError, match=f"no value {name}"):
        hard_fmax.judge(dut, run, values, VDD)


def test_a_latch_is_refused(tmp_path):
    dut = flop_dut(tmp_path)
    latch = qcrit.Dut(benches.Flop("hx_dlxp_1", dut.flop.netlist, dut.flop.ports, dut.sections[:1]),
                      "GATE", "D", dut.outputs, dut.directions)
    with pytest.raises(BenchError, match="needs a flop of two sections"):
        hard_fmax.measure(latch, None, (200e-12, 50e-12))


# the figures of a search

class FakeTrials:
    """Stands in for Trials: passes every rate up to LIMIT and records a problem above it, in
    the order the rates were asked."""

    limit = 0.1

    def __init__(self, dut, setting, tau):
        self.runs, self.problems = 0, {}

    def __call__(self, rates):
        self.runs += 9 * len(rates)
        for rate in rates:
            self.problems[rate] = {} if rate <= self.limit else {"m_p2 up": [f"Q wrong at {rate:g}"]}
        return [not self.problems[r] for r in rates]


@pytest.mark.parametrize("limit", [0.1, 0.0137])
def test_the_figures_name_the_slowest_failing_rate(tmp_path, monkeypatch, limit):
    monkeypatch.setattr(hard_fmax, "Trials", FakeTrials)
    monkeypatch.setattr(FakeTrials, "limit", limit)
    figures, lines = hard_fmax.measure(flop_dut(tmp_path), None, (200e-12, 50e-12))
    failed = figures["hard_fmax_fail_ghz"]
    assert figures["hard_fmax_bound"] == 0 and figures["hard_fmax_ghz"] <= limit < failed
    assert failed <= limit * RESOLUTION * 1.0001
    assert lines == [f"fails at {failed:.4g} GHz: m_p2 up: Q wrong at {failed:g}"]
    assert figures["hard_fmax_runs"] == 9 * (2 + STEPS)


def test_no_failing_rate_gives_no_failing_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(hard_fmax, "Trials", FakeTrials)
    monkeypatch.setattr(FakeTrials, "limit", 10.0)
    figures, lines = hard_fmax.measure(flop_dut(tmp_path), None, (200e-12, 50e-12))
    assert figures["hard_fmax_ghz"] == FAST and figures["hard_fmax_bound"] == 1
    assert "hard_fmax_fail_ghz" not in figures and lines == []


def test_failing_everywhere_reads_zero_with_its_bound(tmp_path, monkeypatch):
    monkeypatch.setattr(hard_fmax, "Trials", FakeTrials)
    monkeypatch.setattr(FakeTrials, "limit", 0.0)
    figures, _ = hard_fmax.measure(flop_dut(tmp_path), None, (200e-12, 50e-12))
    assert figures["hard_fmax_ghz"] == 0.0 and figures["hard_fmax_bound"] == -1
    assert figures["hard_fmax_fail_ghz"] == SLOW
