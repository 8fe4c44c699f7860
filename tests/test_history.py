"""persistcells/characterise/history.py and the stimuli of a write shortly before an edge, on
made-up values: the early bound, its check against later writes, the clock of the early trials
and the time they leave after a write, the hold checks at later writes and the edges of the
trials."""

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
    """Values of every early trial of a 2 x 2 grid, each variant's delays and slews as given (s),
    the last given for the variants not given."""
    values_by_variant = list(values_by_variant)
    values_by_variant += values_by_variant[-1:] * (history.early_count(cell) - len(values_by_variant))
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


@pytest.mark.parametrize("least", range(6))
def test_flop_early_delay_is_the_least_over_its_early_trials(least):
    delays = [arc("Q", "CLK", 1.0)]
    variants = [0.9e-9] * 6
    variants[least] = 0.7e-9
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
            for n in range(len(events.SWEEP)) for new in (1, 0) for v in range(len(history.variants(cell, 1e-9)))}


def test_later_writes_at_the_bound_less_its_slack_pass():
    early = [arc("Q", "CLK", 1.0)]
    rows = history.sweep(FLOP, early, sweep_values(FLOP, "c", 1e-9 * (1 - history.BOUND_SLACK) + 1e-15))
    assert [row["edge"] for row in rows] == ["rise", "fall"]
    assert rows[0]["later_ns"] == [h * 1e9 for h in events.SWEEP]


def test_a_later_write_just_faster_than_the_bound_fails():
    early = [arc("Q", "CLK", 1.0)]
    with pytest.raises(history.HistoryError, match="CLK to Q rise: .* written 2 ns before the edge"):
        history.sweep(FLOP, early, sweep_values(FLOP, "c", 1e-9 * (1 - history.BOUND_SLACK) - 1e-14))


# the time between the write and the edge of an early trial after RECENT

def written_values(settled_1, settled_0):
    start = 1e-9
    by_key = {f"d0x{j}x{old}": decks.Trial(f"d0x{j}x{old}", {}, 0, 1, 1, marks={"start": start})
              for j in range(2) for old in (1, 0)}
    values = {f"d0x{j}x{old}": {"q_settled": start + t, "q_n_settled": start + t / 2}
              for j in range(2) for old, t in ((1, settled_1), (0, settled_0))}
    return values, by_key


@pytest.mark.parametrize("settled_1, settled_0", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_recent_history_is_recent_or_the_later_settling_of_the_write(settled_1, settled_0):
    values, by_key = written_values(settled_1, settled_0)
    assert history.recent_histories(LATCH, values, by_key, [1e-15, 0.3e-12]) == [pytest.approx(3e-9)] * 2
    values, by_key = written_values(events.RECENT - 1e-12, events.RECENT - 2e-12)
    assert history.recent_histories(LATCH, values, by_key, [1e-15, 0.3e-12]) == [events.RECENT] * 2
    values, by_key = written_values(events.RECENT + 1e-12, 0)
    assert history.recent_histories(LATCH, values, by_key, [1e-15, 0.3e-12])[0] == pytest.approx(events.RECENT + 1e-12)


def test_a_write_whose_outputs_never_settle_fails():
    values, by_key = written_values(1e-9, 1e-9)
    values["d0x1x0"].pop("q_settled")
    with pytest.raises(KeyError):
        history.recent_histories(LATCH, values, by_key, [1e-15, 0.3e-12])


# hold checks at later writes

class Thresholds:
    """Batches whose hold trials pass at or above a threshold that depends on how and when the
    kept value was written."""

    def __init__(self, thresholds):
        self.thresholds = thresholds
        self.titles = []

    def run(self, trials, title, may_fail=()):
        self.titles.append(title)
        return {t.key: {"margin": t.marks["value"] - self.thresholds[t.marks["written"]]} for t in trials}


CHECKS = [("d", 5e-9), ("settled", None)]


def hold_table(answer, twins=False):
    def later(i, j, v, key, how, h):
        trial = decks.Trial(key, {}, 0.0, 1e-9, 1e-11, marks={"value": v, "written": (how, h)})
        return (trial, decks.Trial(key + "h", {}, 0.0, 1e-9, 1e-11, marks={"value": 1.0, "written": (how, h)})) \
            if twins else trial
    table = constraints.Table("hold_rise", [SLEWS[0]], [SLEWS[0]], (-1e-9, 1e-9),
                              make=lambda i, j, v, key: later(i, j, v, key, "d", 0.3e-9),
                              verdict=lambda t, values: values["margin"] >= 0 and values.get("twin_margin", 1) > 0,
                              later=later, checks=lambda i, j, v: CHECKS)
    (_, _, search), = table.ready()
    search.hi, search.state = answer, "done"
    return table


def test_later_writes_that_need_less_leave_the_hold():
    table = hold_table(20e-12)
    batches = Thresholds({("d", 5e-9): 10e-12, ("settled", None): -30e-12})
    checks = history.check_holds([table], batches)
    assert table.values() == [[20e-12]]
    assert [c["binds"] for c in checks] == [False, False]
    assert [(c["written_by"], c["history_ns"]) for c in checks] == [("d", 5.0), ("settled", None)]
    assert batches.titles == ["hold_checks"]


@pytest.mark.parametrize("needed", [20e-12 + 1e-15, 20e-12 + 2 * history.RESEARCH_WIDTH])
def test_a_later_write_that_needs_more_is_searched_again_and_binds(needed):
    table = hold_table(20e-12)
    batches = Thresholds({("d", 5e-9): needed, ("settled", None): -30e-12})
    checks = history.check_holds([table], batches)
    # 8 steps over the first bracket, or over the doubled one it moves to
    assert needed <= table.values()[0][0] <= needed + 2 * history.RESEARCH_WIDTH / 2 ** constraints.FIRST_STEPS
    assert [c["binds"] for c in checks] == [True, False]
    assert batches.titles[-1] == "hold_again"


def test_a_check_with_a_twin_is_judged_on_both():
    table = hold_table(20e-12, twins=True)
    batches = Thresholds({("d", 5e-9): 10e-12, ("settled", None): -30e-12})
    assert [c["binds"] for c in history.check_holds([table], batches)] == [False, False]


def test_a_table_without_checks_is_not_checked():
    table = hold_table(20e-12)
    table.checks = None
    assert history.check_holds([table], Thresholds({})) == []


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
def test_latch_hold_writes_the_kept_value_by_gate_history_before_gate_starts_to_fall(hold, d_slew, g_slew):
    trial = latch.hold_trial(LATCH, "k", d_slew, g_slew, 1, hold, 1.2, "gate", events.RECENT)
    d, gate = trial.waves[LATCH.data], trial.waves[LATCH.clock]
    write, close = edges(gate)[1:]
    assert write == pytest.approx(trial.marks["written"])
    assert close - decks.ramp(g_slew) / 2 == pytest.approx(write + events.RECENT)
    assert edges(d)[-1] - close == pytest.approx(hold)
    # the kept value is 0: D went to it before the write, and moves back to 1
    assert d.points[0][1] == 1 and edges(d)[0] < write and d.level == 1


@pytest.mark.parametrize("written", [-0.05e-9, 0.2e-9, 2e-9])
def test_latch_hold_writes_the_kept_value_by_d_history_before_gate_falls(written):
    trial = latch.hold_trial(LATCH, "k", SLEWS[0], SLEWS[1], 0, 0.1e-9, 1.2, "d", written)
    d, gate = trial.waves[LATCH.data], trial.waves[LATCH.clock]
    close, = edges(gate)
    assert gate.points[0][1] == 1 and d.points[0][1] == 0
    assert close - edges(d)[0] == pytest.approx(written)
    assert edges(d)[1] - close == pytest.approx(0.1e-9)
    assert trial.marks["write_start"] == pytest.approx(edges(d)[0] - decks.ramp(SLEWS[0]) / 2)
    twin = latch.hold_trial(LATCH, "kh", SLEWS[0], SLEWS[1], 0, 0.1e-9, 1.2, "d", written, held=True)
    assert edges(twin.waves[LATCH.data]) == edges(d)[:1] and twin.tstop == trial.tstop


def test_latch_hold_by_d_narrower_than_its_ramp_fails():
    with pytest.raises(ValueError, match="overlaps"):
        latch.hold_trial(LATCH, "k", SLEWS[2], SLEWS[0], 1, 0.0, 1.2, "d", decks.ramp(SLEWS[2]) * 0.99)


def test_latch_hold_settled_starts_from_the_operating_point():
    trial = latch.hold_trial(LATCH, "k", SLEWS[0], SLEWS[0], 1, 0.0, 1.2, "settled")
    assert len(edges(trial.waves[LATCH.clock])) == 1 and trial.waves[LATCH.data].points[0][1] == 0


def test_a_hold_written_some_other_way_fails():
    with pytest.raises(ValueError, match="not written by"):
        latch.hold_trial(LATCH, "k", SLEWS[0], SLEWS[0], 1, 0.0, 1.2, "clock", 1e-9)
    with pytest.raises(ValueError, match="not written by"):
        flop.hold_trial(FLOP, "k", SLEWS[0], SLEWS[0], 1, 0.0, 1.2, "gate", 1e-9)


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


@pytest.mark.parametrize("how", ["d", "clock"])
def test_flop_hold_writes_the_master_history_before_the_edge(how):
    trial = flop.hold_trial(FLOP, "k", SLEWS[1], SLEWS[0], 1, 50e-12, 1.2, how, 1e-9)
    clk, d = trial.waves[FLOP.clock], trial.waves[FLOP.data]
    edge = edges(clk)[-1]
    assert edge == pytest.approx(trial.marks["start"])
    if how == "d":
        assert edge - edges(d)[0] == pytest.approx(1e-9)
    else:
        # D took the value while CLK was high; CLK falls 1 ns before it rises
        assert edges(clk)[-2] > edges(d)[0] and edge - edges(clk)[-2] == pytest.approx(1e-9)
    assert edges(d)[-1] - edge == pytest.approx(50e-12) and d.level == 1
    twin = flop.hold_trial(FLOP, "kh", SLEWS[1], SLEWS[0], 1, 50e-12, 1.2, how, 1e-9, held=True)
    assert twin.waves[FLOP.data].level == 0 and edges(twin.waves[FLOP.clock]) == edges(clk)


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


@pytest.mark.parametrize("recent, pause, after", [(1.2e-9, 1.1e-9, "short period"), (1.1e-9, 1.3e-9, "pause")])
def test_late_names_the_trial_that_exceeds_the_liberty_most(recent, pause, after):
    delays = [arc("Q", "CLK", 1.0)]
    values = {**early_values(FLOP, "c", (0.7e-9, recent)), **paused(FLOP, pause)}
    values["ec1x0x1x1"]["q_delay"] = 1.4e-9
    rows = history.late(FLOP, delays, SLEWS[:2], [1e-15, 2e-15], values)
    assert [(r["table"], r["after"]) for r in rows][:2] == [("cell_rise", "short period"), ("rise_transition", after)]
    assert rows[0]["ratio"] == pytest.approx(1.4) and (rows[0]["slew_ns"], rows[0]["load_pf"]) == (
        pytest.approx(0.5164), pytest.approx(1e-3))
    assert rows[1]["ratio"] == pytest.approx(max(recent, pause) * 1e9)


# the clock of the early trials

CSLEWS = [0.0186e-9, 0.51636e-9, 2.5074e-9]


@pytest.mark.parametrize("x, y", [(0.01, 1.0), (0.0186, 1.0), (0.26748, 2.0), (1.51188, 5.0), (2.5074, 7.0), (3.0, 7.0)])
def test_interpolate_as_sta_reads_a_table(x, y):
    assert history.interpolate(x, [0.0186, 0.51636, 2.5074], [1.0, 3.0, 7.0]) == pytest.approx(y)


@pytest.mark.parametrize("a, b", [([1.0, 5.0], [2.0, 4.0]), ([2.0, 4.0], [1.0, 5.0])])
def test_widest_takes_the_wider_pulse_at_each_slew(a, b):
    assert history.widest({"one": [a], "other": [b]}, ("one", "other")) == [2.0, 5.0]


def flop_constraints(setup=0.4e-9, high=0.3e-9, low=0.6e-9):
    row = lambda v: [[v, v / 2, v / 4]] * 3
    return {"setup_rise": row(setup), "setup_fall": row(setup * 0.9),
            "pulse_high_1": [[high, 0.9e-9, 4.2e-9]], "pulse_high_0": [[high * 0.9, 0.9e-9, 4.2e-9]],
            "pulse_low_1": [[low, 0.9e-9, 4.2e-9]], "pulse_low_0": [[low * 0.9, 0.9e-9, 4.2e-9]]}


def test_flop_clocked_at_its_least_pulses_with_d_at_setup_and_as_the_master_opens():
    plans = history.clock_plans(FLOP, SLEWS[:1], [1e-15], CSLEWS, flop_constraints())
    late, early, even_late, even_early = plans[("c", 0, 0, 1)]
    assert late == {"period": pytest.approx(0.9e-9), "high": 0.3e-9, "d_set": 0.4e-9, "d_slew": SLEWS[0]}
    assert early["d_set"] == pytest.approx(0.6e-9)
    # the second shape: both phases at the wider least pulse
    assert (even_late["period"], even_late["high"], even_early["d_set"]) == (
        pytest.approx(1.2e-9), pytest.approx(0.6e-9), pytest.approx(0.6e-9))
    assert plans[("c", 0, 0, 0)][0]["d_set"] == pytest.approx(0.36e-9)


def test_flop_whose_setup_is_longer_than_its_low_pulse_fails():
    history.clock_plans(FLOP, SLEWS[:1], [1e-15], CSLEWS, flop_constraints(setup=0.6e-9 - 1e-15))
    with pytest.raises(history.HistoryError, match="longer than the low pulse"):
        history.clock_plans(FLOP, SLEWS[:1], [1e-15], CSLEWS, flop_constraints(setup=0.6e-9 + 1e-15))


def latch_constraints(hold):
    return {"pulse_1": [[0.3e-9, 0.9e-9, 4.2e-9]], "pulse_0": [[0.2e-9, 0.9e-9, 4.2e-9]],
            "hold_rise": [[hold, 0.0, 0.0]] * 3, "hold_fall": [[-hold, 0.0, 0.0]] * 3}


@pytest.mark.parametrize("hold", [0.2e-9, -0.2e-9])
def test_latch_low_phase_holds_d_moving_a_hold_after_gate_falls(hold):
    plans = history.clock_plans(LATCH, SLEWS[:2], [1e-15], CSLEWS, latch_constraints(hold))
    gate, even = plans[("g", 0, 0, 1)]
    ramp_d = decks.ramp(SLEWS[0])
    low = max(ramp_d, max(hold, 0) + ramp_d) * events.WIDER
    assert gate == {"period": pytest.approx(0.3e-9 + low), "high": 0.3e-9, "d_after": max(hold, 0.0),
                    "d_slew": SLEWS[0]}
    assert even["period"] == pytest.approx(2 * max(0.3e-9, low))
    # the D arc moves once a period of the least clock slew, no sooner than its own ramp
    assert plans[("d", 1, 0, 1)][0]["period"] == pytest.approx(max(0.3e-9 + low, decks.ramp(SLEWS[1]) * events.WIDER))


def written(cell, plans, rails):
    """Values of the write trials of PLANS, the outputs entering their bands RAILS[key] after the
    write."""
    trials = history.write_trials(cell, SLEWS, [1e-15], 1.2, plans)
    by_key = {t.key: t for t in trials}
    values = {t.key: {f"{p.lower()}_rail": t.marks["written"] + rails.get(t.key, 0.1e-9) * (1 if p == "Q" else 0.5)
                      for p in cell.outputs} for t in trials}
    return by_key, values


def test_write_trials_run_past_the_band_with_no_next_edge():
    plans = history.clock_plans(FLOP, SLEWS[:1], [1e-15], CSLEWS, flop_constraints())
    trial = history.write_trials(FLOP, SLEWS, [1e-15], 1.2, plans)[0]
    clk = trial.waves[FLOP.clock]
    assert trial.key == "sc0x0x1x0" and edges(clk)[-3] == pytest.approx(trial.marks["written"])
    assert edges(clk)[-1] > trial.tstop


@pytest.mark.parametrize("rail, period", [(0.5e-9, 0.9e-9), (2e-9, 2e-9)])
def test_settled_lengthens_a_period_to_the_band_of_the_write_before(rail, period):
    plans = history.clock_plans(FLOP, SLEWS[:1], [1e-15], CSLEWS, flop_constraints())
    by_key, values = written(FLOP, plans, {"sc0x0x1x0": rail})
    late, early, *_ = history.settled(FLOP, plans, by_key, values)[("c", 0, 0, 1)]
    assert late["period"] == pytest.approx(period) and early["period"] == pytest.approx(period)
    # D set at setup stays; D set as the master opens moves with the low phase
    assert late["d_set"] == 0.4e-9 and early["d_set"] == pytest.approx(period - 0.3e-9)


def test_settled_without_a_write_trial_fails():
    plans = history.clock_plans(FLOP, SLEWS[:1], [1e-15], CSLEWS, flop_constraints())
    by_key, values = written(FLOP, plans, {})
    del values["sc0x0x0x1"]
    with pytest.raises(KeyError):
        history.settled(FLOP, plans, by_key, values)


def test_flop_period_event_edges():
    waves, start, after = flop.period_event(FLOP, "c", 0, SLEWS[1], 2e-9, 1e-9, 0.4e-9, SLEWS[0])
    clk, d = waves[FLOP.clock], waves[FLOP.data]
    write, fall, edge = edges(clk)[2:]
    assert (fall - write, edge - write) == (pytest.approx(1e-9), pytest.approx(2e-9))
    assert edge - edges(d)[-1] == pytest.approx(0.4e-9) and d.level == 0
    assert start == pytest.approx(edge - decks.ramp(SLEWS[1]) / 2) and after["stored"] == 0


def test_latch_period_event_edges():
    waves, start, _ = latch.period_event(LATCH, "g", 1, SLEWS[0], 1e-9, 0.3e-9, 0.1e-9, SLEWS[0])
    gate, d = waves[LATCH.clock], waves[LATCH.data]
    write, fall, edge = edges(gate)[1:]
    assert (fall - write, edge - write) == (pytest.approx(0.3e-9), pytest.approx(1e-9))
    assert edges(d)[-1] - fall == pytest.approx(0.1e-9) and d.level == 1
    waves, start, _ = latch.period_event(LATCH, "d", 0, SLEWS[2], 5e-9, None, None, None)
    d = waves[LATCH.data]
    assert edges(d)[1] - edges(d)[0] == pytest.approx(5e-9) and waves[LATCH.clock].points == [(0.0, 1)]
    assert start == pytest.approx(edges(d)[1] - decks.ramp(SLEWS[2]) / 2)


def test_a_flop_has_no_period_event_but_its_clock_write():
    with pytest.raises(ValueError, match="no write of kind d"):
        flop.period_event(FLOP, "d", 0, SLEWS[0], 2e-9, 0.5e-9, 0.4e-9, SLEWS[0])


# hold checks: where and when

@pytest.mark.parametrize("setup", [0.1e-9, 0.45e-9, 0.6e-9])
def test_holds_are_tried_just_beyond_the_setup_and_at_every_later_write(setup):
    times = events.written_after(setup)
    assert times == sorted(times) and min(times) == pytest.approx(setup + events.HOLD_NEAR[0])
    assert [h for h in events.HOLD_HISTORIES if h > setup] == [h for h in times if h in events.HOLD_HISTORIES]
    assert all(h > setup for h in times)


def test_a_hold_after_a_write_at_the_setup_is_no_shorter_than_d_can_swing():
    floor = constraints.full_pulse(SLEWS, [[0.4e-9] * 3] * 3)
    assert floor(2, 0) == pytest.approx(decks.ramp(SLEWS[2]) * events.WIDER - 0.4e-9)
    assert floor(0, 1) < 0


def test_hold_checks_keep_to_full_swings_of_d():
    tables = latch.hold_tables(LATCH, SLEWS, {"setup_rise": [[0.3e-9] * 3] * 3, "setup_fall": [[0.3e-9] * 3] * 3}, 1.2)
    ramp = decks.ramp(SLEWS[2])
    kept = [h for how, h in tables[0].checks(2, 0, 1e-9) if how == "d"]
    assert kept and all(h + 1e-9 >= ramp * events.WIDER for h in kept)
    assert ("settled", None) in tables[0].checks(2, 0, 1e-9)


def test_pairs_run_as_one_batch_and_name_the_twin_values():
    trial = decks.Trial("k0", {}, 0.0, 1e-9, 1e-11)
    twin = decks.Trial("k0h", {}, 0.0, 1e-9, 1e-11)

    class Echo:
        def run(self, trials, title, may_fail=()):
            return {t.key: {"v": len(t.key)} for t in trials}

    (values,) = constraints.run_pairs(Echo(), [constraints.pair((trial, twin), 1, 2)], "t", ())
    assert values == {"v": 2, "twin_v": 3} and (trial.marks["row"], trial.marks["column"]) == (1, 2)


# clocked trials that do not work are clocked slower

def before(cell, new, off=0.0, vdd=1.2):
    """Values of a clocked trial whose outputs sit OFF from the old value's rails as the edge starts."""
    values = {}
    for p in cell.outputs:
        rail = vdd * cell.output_value(p, 1 - new)
        values.update({f"{p.lower()}_before": rail + (off if rail == 0 else -off),
                       f"{p.lower()}_delay": 0.3e-9, f"{p.lower()}_slew": 0.1e-9})
    return values


@pytest.mark.parametrize("new", [1, 0])
def test_a_clocked_trial_works_from_past_the_old_values_transition_threshold(new):
    limit = history.SLEW_LOW * 1.2
    assert history.worked(FLOP, before(FLOP, new, limit - 1e-3), new, 1.2)
    assert not history.worked(FLOP, before(FLOP, new, limit + 1e-3), new, 1.2)
    values = before(FLOP, new)
    values["q_n_slew"] = None
    assert not history.worked(FLOP, values, new, 1.2)


def test_a_lengthened_clock_widens_its_high_pulse_and_keeps_its_low_phase():
    plans = history.clock_plans(FLOP, SLEWS[:1], [1e-15], CSLEWS, flop_constraints())
    late, early, even_late, even_early = history.lengthened(FLOP, plans[("c", 0, 0, 1)], 0)
    step = history.WIDER_STEP
    assert (late["period"], late["high"]) == (pytest.approx(0.9e-9 + step), pytest.approx(0.3e-9 + step))
    assert late["d_set"] == 0.4e-9 and early["d_set"] == pytest.approx(0.6e-9)
    # the other shape is left
    assert (even_late, even_early) == tuple(plans[("c", 0, 0, 1)][2:])
    plans = history.clock_plans(LATCH, SLEWS[:1], [1e-15], CSLEWS, latch_constraints(0.0))
    assert history.lengthened(LATCH, plans[("d", 0, 0, 1)], 1)[1]["high"] is None


class Clocked:
    """Batches whose clocked trials work once their period reaches PERIOD."""

    def __init__(self, period):
        self.period, self.titles = period, []

    def run(self, trials, title, may_fail=()):
        self.titles.append(title)
        out = {}
        for t in trials:
            clk = t.waves[FLOP.clock]
            out[t.key] = before(FLOP, int(t.key[-3]), 0.0 if edges(clk)[-1] - edges(clk)[-3] >= self.period else 0.5)
        return out


def test_clocked_shapes_that_do_not_work_are_run_slower():
    plans = history.clock_plans(FLOP, SLEWS[:1], [1e-15], CSLEWS, flop_constraints())
    # the first shape's 0.9 ns needs three steps, the second's 1.2 ns two
    batches = Clocked(0.9e-9 + 2.5 * history.WIDER_STEP)
    values, run, count = history.clocked_values(FLOP, SLEWS[:1], [1e-15], 1.2, plans, batches)
    assert count == 4 and batches.titles == ["early"] * 4
    assert run[("c", 0, 0, 1)][0]["period"] == pytest.approx(0.9e-9 + 3 * history.WIDER_STEP)
    assert run[("c", 0, 0, 1)][2]["period"] == pytest.approx(1.2e-9 + 2 * history.WIDER_STEP)
    assert sorted(values) == [f"ec0x0x{new}x{v}" for new in (0, 1) for v in range(4)]


def test_clocked_points_that_never_work_fail():
    plans = history.clock_plans(FLOP, SLEWS[:1], [1e-15], CSLEWS, flop_constraints())
    with pytest.raises(history.HistoryError, match="still do not work"):
        history.clocked_values(FLOP, SLEWS[:1], [1e-15], 1.2, plans, Clocked(1.0))


def test_recent_trials_follow_the_clocked_ones():
    keys = [t.key for t in history.recent_trials(LATCH, SLEWS[:1], [1e-15], 1.2, [events.RECENT])]
    assert keys == ["ed0x0x1x2", "ed0x0x0x2", "eg0x0x1x2", "eg0x0x0x2"]


def test_periods_record_the_clock_of_each_point():
    flop_rows = history.periods(FLOP, SLEWS[:1], [1e-15], history.clock_plans(FLOP, SLEWS[:1], [1e-15], CSLEWS,
                                                                            flop_constraints()))
    assert flop_rows[0]["period"] == [[[pytest.approx(0.9), pytest.approx(1.2)]]]
    assert flop_rows[0]["d_set"] == [[[0.4, pytest.approx(0.6), 0.4, pytest.approx(0.6)]]]
    assert "d_after" not in flop_rows[0]
    plans = history.clock_plans(LATCH, SLEWS[:1], [1e-15], CSLEWS, latch_constraints(0.2e-9))
    rows = {(r["kind"], r["new"]): r for r in history.periods(LATCH, SLEWS[:1], [1e-15], plans)}
    gate = rows[("g", 1)]
    assert gate["high"][0][0][0] == pytest.approx(0.3) and gate["d_after"][0][0][0] == pytest.approx(0.2)
    assert set(rows[("d", 1)]) == {"kind", "new", "period"}


def test_alike_twins_run_once_and_are_kept():
    def made(key, level):
        d = decks.Wave(0).edge(1e-9, SLEWS[0])
        trial = decks.Trial(key, {"D": d}, 1e-15, 5e-9, 1e-11)
        twin = decks.Trial(key + "h", {"D": decks.Wave(0).edge(level, SLEWS[0])}, 1e-15, 5e-9, 1e-11)
        return constraints.pair((trial, twin), 0, 0)

    class Count:
        def __init__(self):
            self.ran = []

        def run(self, trials, title, may_fail=()):
            self.ran += [t.key for t in trials]
            return {t.key: {"v": t.waves["D"].points[1][0]} for t in trials}

    batches, twins = Count(), {}
    values = constraints.run_pairs(batches, [made("a", 2e-9), made("b", 2e-9), made("c", 3e-9)], "t", (), twins)
    assert batches.ran == ["a", "b", "c", "ah", "ch"] and len(twins) == 2
    assert values[1]["twin_v"] == values[0]["twin_v"] != values[2]["twin_v"]
    constraints.run_pairs(batches, [made("d", 3e-9)], "t", (), twins)
    assert batches.ran[-1] == "d"


def test_a_twin_runs_alike_whatever_the_hold():
    a = latch.hold_trial(LATCH, "a", SLEWS[0], SLEWS[1], 1, 0.1e-9, 1.2, "d", 0.4e-9, held=True)
    b = latch.hold_trial(LATCH, "b", SLEWS[0], SLEWS[1], 1, 2e-9, 1.2, "d", 0.4e-9, held=True)
    assert constraints.same(a) == constraints.same(b)
    a = flop.hold_trial(FLOP, "a", SLEWS[0], SLEWS[1], 1, 0.1e-9, 1.2, "d", 0.4e-9, held=True)
    b = flop.hold_trial(FLOP, "b", SLEWS[0], SLEWS[1], 1, 2e-9, 1.2, "d", 0.4e-9, held=True)
    assert constraints.same(a) == constraints.same(b)


@pytest.mark.parametrize("hold", [-1e-9, 1e-9])
def test_latch_holds_are_tried_by_d_where_it_can_swing_and_by_gate_and_settled(hold):
    checks = latch.latch_checks(SLEWS[2], 0.5e-9, hold)
    ramp = decks.ramp(SLEWS[2]) * events.WIDER
    assert all(h + hold >= ramp for how, h in checks if how == "d")
    assert checks[-2:] == [("gate", events.RECENT), ("settled", None)]
