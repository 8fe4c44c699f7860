"""persistcells/characterise: verdicts, bisection, constraint tables, energy sums, decks and the
runner on made-up values, the error paths of the cell files and the command, and one real run."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from persistcells import liberty, ngspice
from persistcells.characterise import cell as cells
from persistcells.characterise import constraints, energy, events, flop, judge, latch, leakage
from persistcells.characterise import deck as decks
from persistcells.characterise.__main__ import CharacteriseError, capacitances, main
from persistcells.characterise.runner import Batches
from persistcells.characterise.search import Search, SearchError, run_rounds

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "characterise"
CELL = cells.load("hx_dlxp_1")
VDD = 1.2
HALF = VDD / 2
MILLIVOLT = 1e-3


# verdicts

def settled(stored):
    """End values of a trial that leaves the cell cleanly in STORED."""
    values = {f"{n}_end": VDD * CELL.node_value(n, stored) for n in CELL.storage_nodes()}
    values.update({f"{p.lower()}_end": VDD * CELL.output_value(p, stored) for p in CELL.outputs})
    return values


def test_settled_values_are_the_state():
    assert judge.in_state(CELL, settled(1), 1, VDD) and not judge.in_state(CELL, settled(1), 0, VDD)
    assert judge.in_state(CELL, settled(0), 0, VDD) and not judge.in_state(CELL, settled(0), 1, VDD)


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("node", ["n1", "n2", "p1", "p2"])
def test_storage_node_against_half_of_vdd(node, stored):
    values = settled(stored)
    high = CELL.node_value(node, stored)
    values[f"{node}_end"] = HALF + MILLIVOLT if high else HALF - MILLIVOLT
    assert judge.in_state(CELL, values, stored, VDD)
    values[f"{node}_end"] = HALF - MILLIVOLT if high else HALF + MILLIVOLT
    assert not judge.in_state(CELL, values, stored, VDD)


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("pin", ["Q", "Q_N"])
def test_output_against_its_rail(pin, stored):
    values = settled(stored)
    rail = VDD * CELL.output_value(pin, stored)
    inward = -1 if rail else 1
    values[f"{pin.lower()}_end"] = rail + inward * (judge.OUTPUT_RAIL * VDD - MILLIVOLT)
    assert judge.in_state(CELL, values, stored, VDD)
    values[f"{pin.lower()}_end"] = rail + inward * (judge.OUTPUT_RAIL * VDD + MILLIVOLT)
    assert not judge.in_state(CELL, values, stored, VDD)


START = 1e-9
REFERENCE = {"Q": 150e-12, "Q_N": 120e-12}


@pytest.mark.parametrize("pin", ["Q", "Q_N"])
def test_crossing_against_the_pushout_limit(pin):
    values = {f"{p.lower()}_cross": START + REFERENCE[p] for p in CELL.outputs}
    assert not judge.pushed_out(CELL, values, START, REFERENCE)
    limit = (1 + judge.PUSHOUT) * REFERENCE[pin]
    values[f"{pin.lower()}_cross"] = START + limit * 0.999
    assert not judge.pushed_out(CELL, values, START, REFERENCE)
    values[f"{pin.lower()}_cross"] = START + limit * 1.001
    assert judge.pushed_out(CELL, values, START, REFERENCE)
    # a crossing that a failing trial never makes reads None
    values[f"{pin.lower()}_cross"] = None
    assert judge.pushed_out(CELL, values, START, REFERENCE)


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("pin", ["Q", "Q_N"])
def test_glitch_against_its_limit(pin, stored):
    values = {f"{p.lower()}_worst": VDD * CELL.output_value(p, stored) for p in CELL.outputs}
    rail = VDD * CELL.output_value(pin, stored)
    inward = -1 if rail else 1
    values[f"{pin.lower()}_worst"] = rail + inward * (judge.GLITCH * VDD - MILLIVOLT)
    assert not judge.glitched(CELL, values, stored, VDD)
    values[f"{pin.lower()}_worst"] = rail + inward * (judge.GLITCH * VDD + MILLIVOLT)
    assert judge.glitched(CELL, values, stored, VDD)


def test_captured_and_kept():
    crossings = {f"{p.lower()}_cross": START + REFERENCE[p] for p in CELL.outputs}
    assert judge.captured(CELL, {**settled(1), **crossings}, 1, START, REFERENCE, VDD)
    assert not judge.captured(CELL, {**settled(1), **crossings, "q_cross": None}, 1, START, REFERENCE, VDD)
    worst = {"q_worst": 0.0, "q_n_worst": VDD}
    assert judge.kept(CELL, {**settled(0), **worst}, 0, VDD)
    assert not judge.kept(CELL, {**settled(0), **worst, "q_worst": 0.2 * VDD}, 0, VDD)


@pytest.mark.parametrize("name", ["n2_end", "p1_end", "q_n_end"])
def test_missing_end_value_fails(name):
    values = settled(1)
    values[name] = None
    with pytest.raises(judge.JudgeError, match=f"no value {name}"):
        judge.in_state(CELL, values, 1, VDD)
    del values[name]
    with pytest.raises(judge.JudgeError, match=f"no value {name}"):
        judge.in_state(CELL, values, 1, VDD)


def test_missing_worst_value_fails():
    with pytest.raises(judge.JudgeError, match="no value q_n_worst"):
        judge.glitched(CELL, {"q_worst": VDD}, 1, VDD)


def band_values(stored, excursion, twin=None):
    """A written hold trial's values that leave the cell in STORED, each output's furthest
    excursion from its rail once in its band as given (V), crossing VDD/2 once at 1 ns."""
    values = settled(stored)
    for p in CELL.outputs:
        rail = VDD * CELL.output_value(p, stored)
        inward = 1 if rail == 0 else -1
        values[f"{p.lower()}_band_worst"] = rail + inward * excursion
        values[f"twin_{p.lower()}_band_worst"] = rail + inward * (twin if twin is not None else 0.0)
        values.update({f"{p.lower()}_half_first": 1e-9, f"{p.lower()}_half_last": 1e-9,
                       f"twin_{p.lower()}_half_last": 1e-9})
    return values


@pytest.mark.parametrize("stored", [1, 0])
def test_kept_as_twin_against_the_band_and_its_slack(stored):
    limit = (judge.OUTPUT_RAIL + judge.BAND_SLACK) * VDD
    assert judge.kept_as_twin(CELL, band_values(stored, limit - MILLIVOLT), stored, VDD)
    assert not judge.kept_as_twin(CELL, band_values(stored, limit + MILLIVOLT), stored, VDD)


def test_kept_as_twin_allows_what_the_twin_does_too():
    twin = 0.3 * VDD
    limit = twin + judge.BAND_SLACK * VDD
    assert judge.kept_as_twin(CELL, band_values(1, limit - MILLIVOLT, twin), 1, VDD)
    assert not judge.kept_as_twin(CELL, band_values(1, limit + MILLIVOLT, twin), 1, VDD)


@pytest.mark.parametrize("own, twin, kept", [(2e-9, 1e-9, False), (1e-9, 2e-9, True), (2e-9, 2e-9, True)])
def test_kept_as_twin_counts_crossings_of_half_beyond_the_twins(own, twin, kept):
    values = band_values(1, 0.0)
    values.update({"q_half_last": own, "twin_q_half_last": twin})
    assert judge.kept_as_twin(CELL, values, 1, VDD) is kept


@pytest.mark.parametrize("name", ["q_band_worst", "twin_q_n_band_worst"])
def test_kept_as_twin_without_a_value_fails(name):
    values = band_values(1, 0.0)
    del values[name]
    with pytest.raises(judge.JudgeError, match=f"no value {name}"):
        judge.kept_as_twin(CELL, values, 1, VDD)


def test_kept_as_twin_whose_output_never_crossed_half_is_not_kept():
    values = band_values(1, 0.0)
    values["q_n_half_first"] = None
    assert not judge.kept_as_twin(CELL, values, 1, VDD)


@pytest.mark.parametrize("stored", [1, 0])
def test_a_capture_that_leaves_the_band_is_not_clean(stored):
    crossings = {f"{p.lower()}_cross": START + REFERENCE[p] for p in CELL.outputs}
    limit = (judge.OUTPUT_RAIL + judge.BAND_SLACK) * VDD
    values = {**band_values(stored, limit - MILLIVOLT), **crossings}
    assert judge.captured_clean(CELL, values, stored, START, REFERENCE, VDD)
    values = {**band_values(stored, limit + MILLIVOLT), **crossings}
    assert judge.captured(CELL, values, stored, START, REFERENCE, VDD)
    assert not judge.captured_clean(CELL, values, stored, START, REFERENCE, VDD)


# bisection

def step(v):
    return v >= 0.3


def once(*searches):
    """A spawn() that adds SEARCHES in its first round only."""
    pending = list(searches)

    def spawn():
        out = pending[:]
        pending.clear()
        return out
    return spawn


def trials(passes):
    return lambda asks: [passes(v) for _, v in asks]


def tried(search):
    return [v for v, _ in search.results]


def test_bisection_to_its_resolution():
    search = Search("s", 0.0, 1.0, steps=8)
    assert run_rounds(once(search), trials(step)) == 1 + 8
    assert search.state == "done" and search.moves == 3
    assert search.hi - search.lo == pytest.approx(1.0 / 2 ** 8)
    assert 0.3 <= search.answer <= 0.3 + 1.0 / 2 ** 8
    assert search.answer == search.hi and not step(search.lo)


def test_bracket_that_passes_moves_down():
    search = Search("s", 0.5, 0.7, steps=4)
    run_rounds(once(search), trials(step))
    assert tried(search)[:3] == pytest.approx([0.5, 0.7, 0.1])
    assert search.moves == 2
    assert 0.3 <= search.answer <= 0.3 + 0.4 / 2 ** 4


def test_bracket_that_fails_moves_up():
    search = Search("s", 0.0, 0.2, steps=4)
    run_rounds(once(search), trials(step))
    assert tried(search)[:3] == pytest.approx([0.0, 0.2, 0.6])
    assert search.moves == 2
    assert 0.3 <= search.answer <= 0.3 + 0.4 / 2 ** 4


@pytest.mark.parametrize("moves", [0, 1, 3])
def test_trial_that_never_passes_fails_after_its_moves(moves):
    search = Search("s", 0.0, 0.1, steps=4, moves=moves)
    with pytest.raises(SearchError, match="s: no bracket after its moves; tried 0 fail, 0.1 fail"):
        run_rounds(once(search), trials(lambda v: False))
    assert tried(search) == pytest.approx([0.0, 0.1, 0.3, 0.7, 1.5][:2 + moves])


def test_floor_stops_a_pulse_search():
    search = Search("p", 0.5, 1.0, steps=6, floor=0.25)
    assert run_rounds(once(search), trials(lambda v: True)) == 2
    assert tried(search) == [0.5, 1.0, 0.25]
    assert search.answer == 0.25


def test_floor_below_the_boundary_bisects():
    search = Search("p", 0.5, 1.0, steps=6, floor=0.25)
    run_rounds(once(search), trials(step))
    assert 0.3 <= search.answer <= 0.3 + 0.25 / 2 ** 6


def test_inverted_trial_fails():
    with pytest.raises(SearchError, match="s: passes at 0 but fails at 1"):
        run_rounds(once(Search("s", 0.0, 1.0, steps=4)), trials(lambda v: v < 0.3))


def test_an_upward_search_moves_above_a_failure_that_passes_below():
    # passes below 0.1, fails from 0.1 to 1.5, passes from 1.5 on: the answer is the top edge
    search = Search("s", 0.0, 1.0, steps=6, upward=True)
    run_rounds(once(search), trials(lambda v: v < 0.1 or v >= 1.5))
    assert tried(search)[:3] == pytest.approx([0.0, 1.0, 3.0])
    assert 1.5 <= search.answer <= 1.5 + 2.0 / 2 ** 6


def test_second_search_starts_when_the_first_is_done():
    first = Search("a", 0.0, 1.0, steps=8)
    second = Search("b", 0.0, 1.0, steps=6)
    spawned, rounds = [], []

    def spawn():
        if not spawned:
            spawned.append(first)
            return [first]
        if first.state == "done" and len(spawned) == 1:
            spawned.append(second)
            second.lo = first.answer
            return [second]
        return []

    def trial_round(asks):
        rounds.append({s.name for s, _ in asks})
        return [v >= (0.3 if s is first else 0.6) for s, v in asks]

    assert run_rounds(spawn, trial_round) == (1 + 8) + (1 + 6)
    assert rounds == [{"a"}] * 9 + [{"b"}] * 7
    assert 0.3 <= first.answer <= 0.3 + 1.0 / 2 ** 8
    assert 0.6 <= second.answer <= 0.6 + (1.0 - first.answer) / 2 ** 6


def test_round_with_the_wrong_number_of_outcomes_fails():
    with pytest.raises(SearchError, match="wrong number of outcomes"):
        run_rounds(once(Search("s", 0.0, 1.0, steps=4)), lambda asks: [True])


# constraint tables

SLEWS = [0.1e-9, 0.3e-9, 1.0e-9]


def finish(search, answer):
    search.hi, search.state = answer, "done"


def seeded(centre, slew_step):
    width = constraints.SEED_WIDTH + constraints.SEED_PER_SLEW * slew_step
    return pytest.approx((centre - width, centre + width), abs=1e-15)


def test_table_seeds_points_from_finished_neighbours():
    table = constraints.Table("setup_rise", SLEWS, SLEWS, latch.SETUP_FIRST, make=None, verdict=None)
    (i, j, first), = table.ready()
    assert (i, j) == (0, 0)
    assert (first.lo, first.hi, first.steps) == (*latch.SETUP_FIRST, constraints.FIRST_STEPS)
    assert table.ready() == []

    finish(first, 0.2e-9)
    ready = {(i, j): s for i, j, s in table.ready()}
    assert sorted(ready) == [(0, 1), (1, 0)]
    for search in ready.values():
        assert (search.lo, search.hi) == seeded(0.2e-9, 0.2e-9)
        assert search.steps == constraints.NEXT_STEPS
    assert table.ready() == []

    finish(ready[(1, 0)], 0.25e-9)
    ready = {(i, j): s for i, j, s in table.ready()}
    assert sorted(ready) == [(1, 1), (2, 0)]
    assert (ready[(2, 0)].lo, ready[(2, 0)].hi) == seeded(0.25e-9, 0.7e-9)
    assert (ready[(1, 1)].lo, ready[(1, 1)].hi) == seeded(0.25e-9, 0.2e-9)
    assert sorted(table.searches) == [(0, 0), (0, 1), (1, 0), (1, 1), (2, 0)]


def test_pulse_table_starts_at_its_floor():
    floor = constraints.ramp_floor(SLEWS)
    table = constraints.Table("pulse_1", [SLEWS[0]], SLEWS, (0.0, latch.PULSE_FIRST_WIDTH),
                              make=None, verdict=None, floor=floor)
    (_, _, first), = table.ready()
    assert floor(0, 0) == pytest.approx(SLEWS[0] / 0.6 * 1.001)
    assert (first.lo, first.hi, first.floor) == (floor(0, 0), latch.PULSE_FIRST_WIDTH, floor(0, 0))


def setup_boundary(i, j):
    # the far corner lies outside its seeded bracket, so its search must move
    return 0.1e-9 + 0.2 * SLEWS[i] - 0.1 * SLEWS[j] + (0.5e-9 if (i, j) == (2, 2) else 0.0)


def pulse_boundary(i, j):
    return (0.05e-9, 0.6e-9, 1.5e-9)[j]


class Boundaries:
    """Batches that pass a trial when its value is at or above its point's boundary."""

    def __init__(self, boundaries):
        self.boundaries = boundaries
        self.calls = []

    def run(self, trials, title, may_fail=()):
        self.calls.append((title, may_fail, len(trials)))
        return {t.key: {"margin": t.marks["value"] - self.boundaries[t.marks["table"]](
            int(t.marks["row"]), int(t.marks["column"]))} for t in trials}


def made_up_table(name, rows, first, floor=None):
    return constraints.Table(
        name, rows, SLEWS, first,
        make=lambda i, j, v, key: decks.Trial(key, {}, 0.0, 1e-9, 1e-11, marks={"value": v, "table": name}),
        verdict=lambda trial, values: values["margin"] >= 0, floor=floor)


def test_solve_finds_every_boundary():
    setup = made_up_table("setup", SLEWS, latch.SETUP_FIRST)
    pulse = made_up_table("pulse", [SLEWS[0]], (0.0, latch.PULSE_FIRST_WIDTH), constraints.ramp_floor(SLEWS))
    batches = Boundaries({"setup": setup_boundary, "pulse": pulse_boundary})
    rounds = constraints.solve([setup, pulse], batches, "constraints", ("q_cross",))
    # first point 1 + 8, four diagonals of 1 + 6, and one move at the far corner, which
    # doubles its bracket to 0.9 ns and so leaves it 14 ps wide
    assert rounds == 9 + 4 * 7 + 1
    assert setup.searches[(2, 2)].moves == 2
    assert {(title, may_fail) for title, may_fail, _ in batches.calls} == {("constraints", ("q_cross",))}

    floor = constraints.ramp_floor(SLEWS)
    for table, boundary in ((setup, setup_boundary), (pulse, pulse_boundary)):
        for i, row in enumerate(table.values()):
            for j, answer in enumerate(row):
                search = table.searches[(i, j)]
                least = max(boundary(i, j), floor(i, j)) if table is pulse else boundary(i, j)
                assert 0 <= answer - least <= search.hi - search.lo + 1e-18, (table.name, i, j)
                assert answer - least <= 15e-12, (table.name, i, j)
    assert pulse.values()[0][0] == floor(0, 0) and pulse.values()[0][2] == floor(0, 2)


# energy

def test_energy_window_ends_two_ns_after_the_input_ramp_when_the_outputs_settle_before_it():
    # a 31 ps ramp from 5 ns; both outputs settled before the ramp's end plus nothing
    values = {"q_settled": 5.02e-9, "q_n_settled": 5.031e-9}
    assert energy.window_end(values, ["Q", "Q_N"], 5e-9, 31e-12) == pytest.approx(5.031e-9 + 2e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_energy_window_ends_two_ns_after_the_later_output(order):
    pins = ["Q", "Q_N"][::order]
    values = {"q_settled": 5.4e-9, "q_n_settled": 5.7e-9}
    assert energy.window_end(values, pins, 5e-9, 31e-12) == pytest.approx(7.7e-9)
    # one grid step of ngspice's time past the ramp's end, the output binds
    values = {"q_settled": 5.031e-9 + 1e-15, "q_n_settled": 5.0e-9}
    assert energy.window_end(values, pins, 5e-9, 31e-12) == pytest.approx(5.031e-9 + 1e-15 + 2e-9, abs=1e-18)


def test_window_lines_compute_the_same_end_in_ngspice():
    lines = energy.window_lines("c0x0x1", ["Q", "Q_N"], 5e-9, 31e-12)
    assert lines[0] == "let c0x0x1_tend = 7.031e-09"
    assert lines[1] == ("let c0x0x1_tend = (c0x0x1_tend + (c0x0x1_q_settled + 2e-09) "
                        "+ abs(c0x0x1_tend - (c0x0x1_q_settled + 2e-09))) / 2")
    assert lines[-2:] == ["meas tran c0x0x1_supply INTEG i(vvdd) FROM=5e-09 TO=$&c0x0x1_tend",
                          "meas tran c0x0x1_end_current FIND i(vvdd) AT=$&c0x0x1_tend"]


def test_write_trial_settles_its_outputs_before_the_energy_window_ends():
    cell = cells.load("hx_dfxp_1")
    trial = flop.write_trial(cell, "c0x0x1", "c", 18.6e-12, 1e-15, 1, VDD)
    settled = [m for m in trial.measures if m.startswith("meas") and "_settled " in m]
    assert sorted(m.split()[2] for m in settled) == ["c0x0x1_q_n_settled", "c0x0x1_q_settled"]
    assert f"v(q)={0.98 * VDD:.6g} RISE=1" in " ".join(settled) and f"v(q_n)={0.02 * VDD:.6g} FALL=1" in " ".join(settled)
    # the settling is measured before the lines that use it
    names = [m.split()[2] if m.startswith("meas") else m.split()[1] for m in trial.measures]
    assert max(names.index(n) for n in ("c0x0x1_q_settled", "c0x0x1_q_n_settled")) < names.index("c0x0x1_tend")
    assert trial.marks["ramp"] == pytest.approx(decks.ramp(18.6e-12))


def test_a_missing_settling_time_fails():
    with pytest.raises(KeyError):
        energy.window_end({"q_settled": 1e-9}, ["Q", "Q_N"], 0.0, 31e-12)


def test_event_energy_by_hand():
    # 300 fC drawn over 2 ns while 50 nA still flows at the end (100 fC over the window), 1 fF
    # charged: (300 - 100) fC x 1.2 V - 1 fF x 1.44 V2
    assert energy.internal(300e-15, 50e-9, 2e-9, 1.2, 1e-15) == pytest.approx(240e-15 - 1.44e-15)


def test_event_energy_at_a_larger_end_current_is_smaller_and_may_be_negative():
    assert energy.internal(300e-15, 100e-9, 2e-9, 1.2, 0.0) == pytest.approx(120e-15)
    assert energy.internal(100e-15, 100e-9, 2e-9, 1.2, 0.0) == pytest.approx(-120e-15)


def test_an_input_event_ends_its_window_two_ns_after_its_ramp():
    trial = events.pin_event_trial("pdrise1x0", "D", {"D": decks.Wave(0).edge(1e-9, 18.6e-12)}, 0.9845e-9, 18.6e-12)
    assert trial.measures[1] == f"let pdrise1x0_tend = {0.9845e-9 + decks.ramp(18.6e-12) + 2e-9:.6g}"
    assert trial.measures[-1] == "meas tran pdrise1x0_end_current FIND i(vvdd) AT=$&pdrise1x0_tend"


def test_tail_currents_are_the_mean_over_the_last_tenth_before_each_time():
    trial = energy.tail_trial("l0", {"D": decks.Wave(0)}, 2e-9)
    assert trial.tstop == pytest.approx(2e-9 + 30e-6)
    assert "FROM=9.2e-08 TO=1.02e-07" in trial.measures[0]
    # 1 uA for the 10 ns before 0.1 us, then 0.1 uA, 10 nA and 1 nA
    values = {"t0": -1e-6 * 10e-9, "t1": -0.1e-6 * 0.1e-6, "t2": -10e-9 * 1e-6, "t3": -1e-9 * 3e-6}
    assert energy.tail_currents(values) == pytest.approx([1e-6, 0.1e-6, 10e-9, 1e-9])


# input capacitances

INPUT_KEYS = {("D", "rise"): ["d0x0x1", "pdrise1x0", "pdrise0x0"],
              ("D", "fall"): ["d0x0x0", "pdfall1x0", "pdfall0x0"],
              ("GATE", "rise"): ["g0x0x1", "g0x0x0", "pgaterise1x0", "pgaterise0x0"],
              ("GATE", "fall"): ["pgatefall1x0", "pgatefall0x0"]}


def input_values(femtofarads):
    """Input charges of every event; a rising input's source supplies its charge."""
    values = {}
    for (pin, edge), keys in INPUT_KEYS.items():
        for key, c in zip(keys, femtofarads[(pin, edge)], strict=True):
            values[key] = {"input": (-c if edge == "rise" else c) * 1e-15 * VDD}
    return values


@pytest.mark.parametrize("order", [1, -1], ids=["largest first", "largest last"])
def test_capacitances_take_the_largest_and_the_range(order):
    femtofarads = {("D", "rise"): [3.0, 1.0, 2.0], ("D", "fall"): [2.5, 0.5, 1.5],
                   ("GATE", "rise"): [0.9, 0.7, 0.8, 0.6], ("GATE", "fall"): [1.3, 1.1]}
    got = capacitances(CELL, input_values({k: v[::order] for k, v in femtofarads.items()}), VDD)
    for pin, rise, fall in (("D", (1.0, 3.0), (0.5, 2.5)), ("GATE", (0.6, 0.9), (1.1, 1.3))):
        assert got[pin]["rise_capacitance"] == pytest.approx(rise[1] * 1e-3)
        assert got[pin]["fall_capacitance"] == pytest.approx(fall[1] * 1e-3)
        assert got[pin]["rise_capacitance_range"] == pytest.approx([rise[0] * 1e-3, rise[1] * 1e-3])
        assert got[pin]["fall_capacitance_range"] == pytest.approx([fall[0] * 1e-3, fall[1] * 1e-3])


def test_input_that_draws_no_charge_fails():
    femtofarads = {key: [1.0] * len(keys) for key, keys in INPUT_KEYS.items()}
    femtofarads[("GATE", "fall")] = [1.0, 0.0]
    with pytest.raises(CharacteriseError, match="GATE draws no charge"):
        capacitances(CELL, input_values(femtofarads), VDD)


# decks

def test_ramp_is_the_slew_over_sixty_percent():
    assert decks.ramp(60e-12) == pytest.approx(100e-12)


def test_edge_has_its_midpoint_at_t50():
    wave = decks.Wave(0).edge(1e-9, 60e-12)
    (t0, v0), (t1, v1), (t2, v2) = wave.points
    assert (t0, v0, v1, v2) == (0.0, 0, 0, 1) and wave.level == 1
    assert (t1 + t2) / 2 == pytest.approx(1e-9) and t2 - t1 == pytest.approx(100e-12)
    assert wave.pwl(1.2) == "0 0 9.5e-10 0 1.05e-09 1.2"


def test_an_edge_after_a_long_hold_keeps_its_ramp_in_the_deck():
    wave = decks.Wave(0).edge(100e-6 + 1e-9, 60e-12)
    start, end = (float(w) for w in wave.pwl(1.2).split()[2::2])
    assert end - start == pytest.approx(100e-12, rel=1e-6)
    assert decks.when(0.999e-6) == "9.99e-07" and decks.when(1e-6) == "1e-06"
    assert decks.when(100.00095e-6) == "0.00010000095" and decks.when(1.95833333e-9) == "1.95833e-09"


def test_edge_that_overlaps_the_last_fails():
    with pytest.raises(ValueError, match="overlaps the previous one"):
        decks.Wave(0).edge(1e-9, 60e-12).edge(1.09e-9, 60e-12)
    with pytest.raises(ValueError, match="overlaps the previous one"):
        decks.Wave(0).edge(50e-12, 60e-12)
    assert decks.Wave(0).edge(1e-9, 60e-12).edge(1.11e-9, 60e-12).level == 0


def test_deck_alters_and_runs_every_trial_once():
    trials = [latch.write_trial(CELL, f"t{k}", "d", 0.1e-9, (k + 1) * 1e-15, k % 2, VDD) for k in range(3)]
    text = decks.deck(CELL, ngspice.corners()["tt"], trials, "test")
    lines = text.splitlines()
    assert lines[0] == "* hx_dlxp_1 test at tt"
    assert sum(line.startswith("tran ") for line in lines) == 3
    blocks = text.split("* trial ")[1:]
    assert [b.split()[0] for b in blocks] == ["t0", "t1", "t2"]
    for k, block in enumerate(blocks):
        alters = [line for line in block.splitlines() if line.startswith("alter ")]
        assert sorted(line.split(" = ")[0] for line in alters) == \
            ["alter @vd[pwl]", "alter @vgate[pwl]", "alter cq", "alter cq_n"]
        assert f"alter cq_n = {(k + 1) * 1e-15:.6g}" in alters
        assert sum(line.startswith("tran ") for line in block.splitlines()) == 1
        assert all(line in block for line in trials[k].measures)


def test_an_idle_wave_is_declared_once_and_reset_where_a_trial_has_none():
    trials = [latch.write_trial(CELL, f"t{k}", "d", 0.1e-9, 1e-15, k % 2, VDD) for k in range(2)]
    trials[0].waves["MARK"] = decks.marks(1e-9, 1.05e-9, 10e-12)
    text = decks.deck(CELL, ngspice.corners()["tt"], trials, "test")
    assert text.count("vmark mark 0 pwl(0 0 1 0)") == 1 and "rmark mark 0 1" in text
    first, second = text.split("* trial ")[1:]
    assert "alter @vmark[pwl] = [ 0 0 1e-09 0 1.01e-09 0 1.02e-09 0 1.03e-09 0 1.04e-09 0 1.05e-09 0 ]" in first
    assert "alter @vmark[pwl] = [ 0 0 1 0 ]" in second
    plain = decks.deck(CELL, ngspice.corners()["tt"], trials[1:], "test")
    assert "mark" not in plain


def test_names_are_the_measures_only():
    trial = decks.Trial("t1", {}, 0.0, 1e-9, 1e-11)
    trial.measures = [decks.find("t1", "q_end", "v(q)", 1e-9), "wrnodev t1.nodes",
                      "let t1_x = 1", 'echo "t1_y = 2"', decks.cross("t1", "q_cross", "v(q)", "RISE", 0.6, 0)]
    assert trial.names() == ["t1_q_end", "t1_q_cross"]


# leakage

# the states and their conditions as the kit's sg13g2_dlhq_1 gives its leakage
KIT_WHEN = ["!D&!GATE&!Q", "!D&!GATE&Q", "!D&GATE&!Q", "D&!GATE&!Q", "D&!GATE&Q", "D&GATE&Q"]
NODES = (CASES / "state1.nodes").read_text()


def test_node_file_becomes_nodesets():
    sets = leakage.nodesets(NODES)
    assert len(sets) == 17
    assert sets[0] == ".nodeset v(xdut.ckn)=1.2"
    assert ".nodeset v(xdut.n2)=4.54344e-06" in sets


@pytest.mark.parametrize("old, new, message", [
    (".ic v(xdut.n1) = 1.05645", ".ic v(xdut.n1) 1.05645", "unread line in a node file: .ic v(xdut.n1) 1.05645"),
    (".ic v(xdut.n1) = 1.05645", ".ic v(xdut.n1) = 1.05645 0", "unread line"),
    # ngspice reads 1.O5645 as 1 without a word
    (".ic v(xdut.n1) = 1.05645", ".ic v(xdut.n1) = 1.O5645", "1.O5645"),
], ids=["no equals sign", "two values", "garbled value"])
def test_garbled_node_file_fails(old, new, message):
    assert old in NODES
    with pytest.raises(leakage.LeakageError, match=re.escape(message)):
        leakage.nodesets(NODES.replace(old, new))


@pytest.mark.parametrize("text", ["", "* Intermediate Transient Solution\n"])
def test_node_file_without_nodes_fails(text):
    with pytest.raises(leakage.LeakageError, match="holds no node"):
        leakage.nodesets(text)


def test_states_of_the_latch():
    states = leakage.states(CELL)
    holding = [(s["D"], s["stored"]) for s in states if s["GATE"] == 0]
    transparent = [(s["D"], s["stored"]) for s in states if s["GATE"] == 1]
    assert sorted(holding) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert sorted(transparent) == [(0, 0), (1, 1)]
    assert sorted(leakage.when(CELL, s) for s in states) == KIT_WHEN
    assert leakage.when(CELL, {"D": 0, "GATE": 0, "stored": 1}) == "!D&!GATE&Q"


# cell files and the command

def cell_folder(tmp_path, name, old, new):
    """cells/hx_dlxp_1's function and storage files under TMP_PATH, with OLD in NAME made NEW."""
    folder = tmp_path / "hx_dlxp_1"
    folder.mkdir()
    for file in ("function.toml", "storage.toml"):
        text = (REPO / "cells" / "hx_dlxp_1" / file).read_text()
        if file == name:
            assert old in text
            text = text.replace(old, new, 1)
        (folder / file).write_text(text)
    return tmp_path


@pytest.mark.parametrize("name, old, new, message", [
    ("function.toml", 'kind = "latch"', 'kind = "counter"', "kind 'counter' is not latch or flop"),
    ("function.toml", 'data = "D"', "", "function.toml: key data missing"),
    ("function.toml", 'Q_N = "IQN"', 'Q_N = "QN"', "outputs.Q_N is 'QN', not IQ or IQN"),
    ("storage.toml", "[[section]]", "[[section]", "storage.toml: "),
    ("storage.toml", "hold_level = 0 ", "", "section '': 'hold_level'"),
    ("storage.toml", "[[section]]", "[[other]]", r"storage.toml: no \[\[section\]\]"),
])
def test_bad_cell_file_fails(tmp_path, name, old, new, message):
    with pytest.raises(cells.CellError, match=message):
        cells.load("hx_dlxp_1", cells_dir=cell_folder(tmp_path, name, old, new))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(cells.CellError, match=r"no extracted netlist .*hx_dlxp_1.spice: run `make extract`"):
        cells.load("hx_dlxp_1", netlist_dir=tmp_path)


def test_netlist_with_other_ports_fails(tmp_path):
    (tmp_path / "hx_dlxp_1.spice").write_text(".subckt hx_dlxp_1 D GATE Q VDD VSS\n.ends\n")
    with pytest.raises(cells.CellError, match="ports D GATE Q VDD VSS are not D GATE Q Q_N VDD VSS"):
        cells.load("hx_dlxp_1", netlist_dir=tmp_path)


def test_unknown_cell_fails():
    with pytest.raises(cells.CellError, match="unknown cell nosuchcell"):
        cells.load("nosuchcell")


def test_other_kit_fails():
    with pytest.raises(liberty.LibertyError, match="kit nokit"):
        liberty.kit_index("tt", "sg13g2_dlhq_1", kit="nokit")
    with pytest.raises(ngspice.NgspiceError, match="kit nokit"):
        ngspice.kit_root("nokit")


def test_command_with_an_unknown_cell_fails(tmp_path):
    out = tmp_path / "X.json"
    run = subprocess.run([sys.executable, "-m", "persistcells.characterise", "nosuchcell",
                          "--corner", "tt", "--out", str(out)], cwd=REPO, capture_output=True, text=True)
    assert run.returncode == 1
    assert "characterise: error: unknown cell nosuchcell" in run.stderr
    assert not out.exists()


def test_command_with_an_unknown_corner_fails(tmp_path, capsys):
    out = tmp_path / "X.json"
    assert main(["hx_dlxp_1", "--corner", "nocorner", "--out", str(out)]) == 1
    assert "characterise: error: unknown corner nocorner" in capsys.readouterr().err
    assert not out.exists()


# runner

def measured(key):
    trial = decks.Trial(key, {}, 0.0, 1e-9, 1e-11)
    trial.measures = [decks.find(key, "q_end", "v(q)", 1e-9), decks.cross(key, "q_cross", "v(q)", "RISE", 0.6, 0)]
    return trial


MADE_UP = {"a1_q_end": 1.1, "a1_q_cross": None, "b2_q_end": 0.1, "b2_q_cross": 2e-10,
           "a10_q_end": 1.0, "a10_q_cross": 3e-10}


def test_values_come_back_by_trial_key(tmp_path, monkeypatch):
    jobs = []

    def run_all(batch, processes=None):
        jobs.extend(batch)
        return [{n: MADE_UP[n] for n in job.wanted} for job in batch]

    monkeypatch.setattr(ngspice, "run_all", run_all)
    batches = Batches(CELL, ngspice.corners()["tt"], tmp_path, processes=2)
    values = batches.run([measured("a1"), measured("b2"), measured("a10")], "test", ("q_cross",))
    assert values == {"a1": {"q_end": 1.1, "q_cross": None}, "b2": {"q_end": 0.1, "q_cross": 2e-10},
                      "a10": {"q_end": 1.0, "q_cross": 3e-10}}
    assert [job.folder for job in jobs] == [tmp_path / "001_test_0", tmp_path / "001_test_1"]
    assert jobs[0].wanted == ("a1_q_end", "a1_q_cross", "a10_q_end", "a10_q_cross")
    assert jobs[0].may_fail == ("a1_q_cross", "a10_q_cross")
    assert "* trial a1\n" in jobs[0].deck and "* trial b2\n" in jobs[1].deck
    assert (batches.tally.trials, batches.tally.processes) == (3, 2)


def test_repeated_keys_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run_all", lambda jobs, processes=None: pytest.fail("ran"))
    batches = Batches(CELL, ngspice.corners()["tt"], tmp_path, processes=2)
    with pytest.raises(ValueError, match="test: trial keys repeat"):
        batches.run([measured("a1"), measured("b2"), measured("a1")], "test")


def test_garbled_value_fails(tmp_path, monkeypatch):
    log = "t1_q_delay = 2.7e-1O\n"

    def run_all(batch, processes=None):
        return [ngspice.parse_values(log, set(job.wanted), f"{job.folder}/deck.sp", frozenset(job.may_fail))
                for job in batch]

    monkeypatch.setattr(ngspice, "run_all", run_all)
    trial = decks.Trial("t1", {}, 0.0, 1e-9, 1e-11)
    trial.measures = [decks.delay("t1", "q_delay", "v(d)", "RISE", "v(q)", "RISE", 0.6, 0)]
    with pytest.raises(ngspice.NgspiceError, match="garbled line: t1_q_delay = 2.7e-1O"):
        Batches(CELL, ngspice.corners()["tt"], tmp_path, processes=1).run([trial], "test")


# real run

def test_write_through_the_latch(tmp_path):
    corner = ngspice.corners()["tt"]
    trial = latch.write_trial(CELL, "w", "d", 0.1e-9, 5e-15, 1, corner.vdd)
    values = Batches(CELL, corner, tmp_path, processes=1).run([trial], "write")["w"]
    assert 0 < values["q_delay"] < 1e-9 and 0 < values["q_n_delay"] < 1e-9
    assert 0 < values["q_slew"] < 1e-9 and values["supply"] < 0
