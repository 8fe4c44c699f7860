"""persistcells/characterise/history.py and the stimuli of a write shortly before an edge, on
made-up values: the early bound, its check against later writes, the time the early trials
leave after a write, the hold checks at later writes and the edges of the trials."""

import pytest

from persistcells.characterise import cell as cells
from persistcells.characterise import constraints, events, flop, history, latch
from persistcells.characterise import deck as decks

LATCH = cells.load("hx_dlxp_1")
FLOP = cells.load("hx_dfxp_1")
SLEWS = [0.0186e-9, 0.5164e-9, 2.5074e-9]


def arc(pin, related, value):
    return {"pin": pin, "related_pin": related, "timing_type": "rising_edge", "timing_sense": "non_unate",
            **{name: [[value, value], [value, value]] for name in
               ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}


def early_values(cell, kind, values_by_variant):
    """Values of every early trial of a 2 x 2 grid, each variant's delays and slews as given (s)."""
    out = {}
    for i in range(2):
        for j in range(2):
            for new in (1, 0):
                for v, value in enumerate(values_by_variant):
                    out[f"e{kind}{i}x{j}x{new}x{v}"] = {f"{p.lower()}_{m}": value
                                                       for p in cell.outputs for m in ("delay", "slew")}
    return out


# the early bound

@pytest.mark.parametrize("early, least", [(0.8e-9, 0.8), (1.2e-9, 1.0)])
def test_latch_early_delay_is_the_least_of_the_table_and_the_recent_write(early, least):
    delays = [arc("Q", "GATE", 1.0), arc("Q", "D", 1.0)]
    values = {**early_values(LATCH, "g", [early]), **early_values(LATCH, "d", [early])}
    got = history.early_delays(LATCH, delays, values)
    for a in got:
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert a[name] == [[pytest.approx(least)] * 2] * 2
    assert delays[0]["cell_rise"] == [[1.0, 1.0], [1.0, 1.0]]


def paused(cell, value):
    return {f"a{i}x{j}x{new}": {f"{p.lower()}_{m}": value for p in cell.outputs for m in ("delay", "slew")}
            for i in range(2) for j in range(2) for new in (1, 0)}


@pytest.mark.parametrize("variants", [(0.7e-9, 0.9e-9), (0.9e-9, 0.7e-9)])
def test_flop_early_delay_is_the_least_over_its_d_set_times(variants):
    delays = [arc("Q", "CLK", 1.0)]
    got = history.early_delays(FLOP, delays, {**early_values(FLOP, "c", variants), **paused(FLOP, 0.8e-9)})
    assert got[0]["cell_fall"][1][0] == pytest.approx(0.7)


@pytest.mark.parametrize("pause, least", [(0.6e-9, 0.6), (0.75e-9, 0.7)])
def test_flop_early_delay_takes_the_pause_where_it_is_faster(pause, least):
    delays = [arc("Q_N", "CLK", 1.0)]
    values = {**early_values(FLOP, "c", (0.7e-9, 0.9e-9)), **paused(FLOP, pause)}
    assert history.early_delays(FLOP, delays, values)[0]["rise_transition"][0][1] == pytest.approx(least)


def test_a_flop_without_its_pause_trials_fails():
    with pytest.raises(KeyError):
        history.early_delays(FLOP, [arc("Q", "CLK", 1.0)], early_values(FLOP, "c", (0.7e-9, 0.9e-9)))


def test_a_missing_early_trial_fails():
    values = early_values(LATCH, "g", [0.8e-9])
    with pytest.raises(KeyError):
        history.early_delays(LATCH, [arc("Q", "D", 1.0)], values)


def sweep_values(cell, kind, later):
    return {f"w{kind}{n}x{new}x{v}": {f"{p.lower()}_delay": later for p in cell.outputs}
            for n in range(len(events.LATER)) for new in (1, 0) for v in range(len(history.variants(cell, 1e-9)))}


def test_later_writes_at_the_bound_less_its_slack_pass():
    early = [arc("Q", "CLK", 1.0)]
    rows = history.sweep(FLOP, early, sweep_values(FLOP, "c", 1e-9 * (1 - history.BOUND_SLACK) + 1e-15))
    assert [row["edge"] for row in rows] == ["rise", "fall"]
    assert rows[0]["later_ns"] == [h * 1e9 for h in events.LATER]


def test_a_later_write_just_faster_than_the_bound_fails():
    early = [arc("Q", "CLK", 1.0)]
    with pytest.raises(history.HistoryError, match="CLK to Q rise: .* written 5 ns before the edge"):
        history.sweep(FLOP, early, sweep_values(FLOP, "c", 1e-9 * (1 - history.BOUND_SLACK) - 1e-14))


# the time between the write and the early trial's edge

def written_values(settled_1, settled_0):
    start = 1e-9
    by_key = {f"d0x{j}x{old}": decks.Trial(f"d0x{j}x{old}", {}, 0, 1, 1, marks={"start": start})
              for j in range(2) for old in (1, 0)}
    values = {f"d0x{j}x{old}": {"q_settled": start + t, "q_n_settled": start + t / 2}
              for j in range(2) for old, t in ((1, settled_1), (0, settled_0))}
    return values, by_key


@pytest.mark.parametrize("settled_1, settled_0", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_early_history_is_recent_or_the_later_settling_of_the_write(settled_1, settled_0):
    values, by_key = written_values(settled_1, settled_0)
    assert history.early_histories(LATCH, values, by_key, [1e-15, 0.3e-12]) == [pytest.approx(3e-9)] * 2
    values, by_key = written_values(events.RECENT - 1e-12, events.RECENT - 2e-12)
    assert history.early_histories(LATCH, values, by_key, [1e-15, 0.3e-12]) == [events.RECENT] * 2
    values, by_key = written_values(events.RECENT + 1e-12, 0)
    assert history.early_histories(LATCH, values, by_key, [1e-15, 0.3e-12])[0] == pytest.approx(events.RECENT + 1e-12)


def test_a_write_whose_outputs_never_settle_fails():
    values, by_key = written_values(1e-9, 1e-9)
    values["d0x1x0"].pop("q_settled")
    with pytest.raises(KeyError):
        history.early_histories(LATCH, values, by_key, [1e-15, 0.3e-12])


# hold checks at later writes

class Thresholds:
    """Batches whose hold trials pass at or above a threshold that depends on the history."""

    def __init__(self, thresholds):
        self.thresholds = thresholds
        self.titles = []

    def run(self, trials, title, may_fail=()):
        self.titles.append(title)
        return {t.key: {"margin": t.marks["value"] - self.thresholds[t.marks["history"]]} for t in trials}


def hold_table(answer):
    def later(i, j, v, key, h):
        return decks.Trial(key, {}, 0.0, 1e-9, 1e-11, marks={"value": v, "history": h})
    table = constraints.Table("hold_rise", [SLEWS[0]], [SLEWS[0]], (-1e-9, 1e-9),
                              make=lambda i, j, v, key: later(i, j, v, key, events.RECENT),
                              verdict=lambda t, values: values["margin"] >= 0, later=later)
    (_, _, search), = table.ready()
    search.hi, search.state = answer, "done"
    return table


def test_later_writes_that_need_less_leave_the_hold():
    table = hold_table(20e-12)
    batches = Thresholds({5e-9: 10e-12, None: -30e-12})
    checks = history.check_holds([table], batches, (5e-9, None))
    assert table.values() == [[20e-12]]
    assert [c["binds"] for c in checks] == [False, False]
    assert [c["history_ns"] for c in checks] == [5.0, None]
    assert batches.titles == ["hold_checks"]


@pytest.mark.parametrize("needed", [20e-12 + 1e-15, 20e-12 + 2 * history.RESEARCH_WIDTH])
def test_a_later_write_that_needs_more_is_searched_again_and_binds(needed):
    table = hold_table(20e-12)
    batches = Thresholds({5e-9: needed, None: -30e-12})
    checks = history.check_holds([table], batches, (5e-9, None))
    # 8 steps over the first bracket, or over the doubled one it moves to
    assert needed <= table.values()[0][0] <= needed + 2 * history.RESEARCH_WIDTH / 2 ** constraints.FIRST_STEPS
    assert [c["binds"] for c in checks] == [True, False]
    assert batches.titles[-1] == "hold_again"


def test_a_table_without_later_trials_is_not_checked():
    table = hold_table(20e-12)
    table.later = None
    assert history.check_holds([table], Thresholds({}), (5e-9,)) == []


# edges of the trials

def edges(wave):
    """Midpoints of a wave's ramps."""
    return [(a[0] + b[0]) / 2 for a, b in zip(wave.points[1::2], wave.points[2::2])]


@pytest.mark.parametrize("kind", ["d", "g"])
def test_latch_old_value_written_history_before_the_edge_starts(kind):
    waves, start, after = latch.output_event(LATCH, kind, 1, SLEWS[0], history=events.RECENT)
    d, gate = waves[LATCH.data], waves[LATCH.clock]
    assert d.points[0][1] == 1 and edges(d)[0] == pytest.approx(events.PREP_GAP)
    assert start == pytest.approx(events.PREP_GAP + events.RECENT)
    measured = gate if kind == "g" else d
    assert edges(measured)[-1] - decks.ramp(SLEWS[0]) / 2 == pytest.approx(start)
    if kind == "g":
        assert edges(gate)[0] == pytest.approx(events.PREP_GAP + events.RECENT / 4)
        assert edges(d)[1] == pytest.approx(events.PREP_GAP + events.RECENT / 2)
    assert after == {"D": 1, "GATE": 1, "stored": 1}


@pytest.mark.parametrize("hold", [-3e-9, 0.0, 1e-9])
@pytest.mark.parametrize("d_slew, g_slew", [(SLEWS[0], SLEWS[2]), (SLEWS[2], SLEWS[0]), (SLEWS[2], SLEWS[2])])
def test_latch_hold_writes_the_kept_value_history_before_gate_starts_to_fall(hold, d_slew, g_slew):
    trial = latch.hold_trial(LATCH, "k", d_slew, g_slew, 1, hold, 1.2, history=events.RECENT)
    d, gate = trial.waves[LATCH.data], trial.waves[LATCH.clock]
    write, close = edges(gate)[1:]
    assert write == pytest.approx(trial.marks["written"])
    assert close - decks.ramp(g_slew) / 2 == pytest.approx(write + events.RECENT)
    assert edges(d)[-1] - close == pytest.approx(hold)
    # the kept value is 0: D went to it before the write, and moves back to 1
    assert d.points[0][1] == 1 and edges(d)[0] < write and d.level == 1


def test_latch_hold_settled_starts_from_the_operating_point():
    trial = latch.hold_trial(LATCH, "k", SLEWS[0], SLEWS[0], 1, 0.0, 1.2, history=None)
    assert len(edges(trial.waves[LATCH.clock])) == 1 and trial.waves[LATCH.data].points[0][1] == 0


def test_flop_slave_written_before_the_edge_with_d_set_later():
    waves, start, _ = flop.output_event(FLOP, "c", 1, SLEWS[0], history=1e-9, slave=events.RECENT)
    clk, d = waves[FLOP.clock], waves[FLOP.data]
    written = 4 * events.PREP_GAP
    assert edges(clk)[2:4] == [pytest.approx(written), pytest.approx(written + events.RECENT / 2)]
    assert start == pytest.approx(written + events.RECENT)
    assert edges(d)[-1] == pytest.approx(start - 1e-9)
    assert d.level == 1 and d.points[0][1] == 1


def test_flop_d_set_before_its_master_opens_fails():
    with pytest.raises(ValueError, match="before the master opens"):
        flop.output_event(FLOP, "c", 1, SLEWS[0], history=1.5e-9, slave=events.RECENT)


def test_flop_hold_sets_d_history_before_the_edge():
    near = flop.hold_trial(FLOP, "k", SLEWS[0], SLEWS[0], 1, 0.0, 1.2)
    far = flop.hold_trial(FLOP, "k", SLEWS[0], SLEWS[0], 1, 0.0, 1.2, history=events.LATER[0])
    assert far.marks["start"] - near.marks["start"] == pytest.approx(events.LATER[0] - events.RECENT)


def test_a_long_history_caps_its_steps_and_steps_finely_at_its_edge():
    trial = history.delay_trial(FLOP, "a", "c", SLEWS[0], 1e-15, 1, 1.2, {"history": events.PAUSE})
    assert trial.tmax == pytest.approx(events.PAUSE / history.STEP_SHARE)
    assert "MARK" in trial.waves
    short = history.delay_trial(FLOP, "e", "c", SLEWS[0], 1e-15, 1, 1.2, {"slave": events.RECENT, "history": 1e-9})
    assert "MARK" not in short.waves


def test_a_latch_has_no_trials_after_a_pause():
    assert history.pause_trials(LATCH, SLEWS, [1e-15], 1.2) == []
    assert history.pause(LATCH, [arc("Q", "D", 1.0)], SLEWS, [1e-15], {}) == []
    assert len(history.pause_trials(FLOP, SLEWS, [1e-15, 2e-15], 1.2)) == 12


def test_pause_tables_by_arc_and_edge():
    rows = history.pause(FLOP, [arc("Q", "CLK", 1.0)], SLEWS[:2], [1e-15, 2e-15], paused(FLOP, 0.5e-9))
    assert [(r["pin"], r["edge"]) for r in rows] == [("Q", "rise"), ("Q", "fall")]
    assert rows[0]["after_pause"] == [[pytest.approx(0.5)] * 2] * 2


@pytest.mark.parametrize("recent, pause, after", [(1.2e-9, 1.1e-9, "recent write"), (1.1e-9, 1.3e-9, "pause")])
def test_late_names_the_trial_that_exceeds_the_liberty_most(recent, pause, after):
    delays = [arc("Q", "CLK", 1.0)]
    values = {**early_values(FLOP, "c", (0.7e-9, recent)), **paused(FLOP, pause)}
    values["ec1x0x1x1"]["q_delay"] = 1.4e-9
    rows = history.late(FLOP, delays, SLEWS[:2], [1e-15, 2e-15], values)
    assert [(r["table"], r["after"]) for r in rows][:2] == [("cell_rise", "recent write"), ("rise_transition", after)]
    assert rows[0]["ratio"] == pytest.approx(1.4) and (rows[0]["slew_ns"], rows[0]["load_pf"]) == (
        pytest.approx(0.5164), pytest.approx(1e-3))
    assert rows[1]["ratio"] == pytest.approx(max(recent, pause) * 1e9)
