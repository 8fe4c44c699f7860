"""Stimuli of a rising-edge flip-flop: the trial of each arc, constraint, pulse width,
capacitance and energy measurement, as waves of D and CLK.

Every trial first captures a known value with one slow clock cycle, because the operating point
at time 0 leaves the holding section wherever the solver puts it.
"""

from persistcells.characterise import constraints, judge
from persistcells.characterise import deck as decks
from persistcells.characterise.cell import Cell
from persistcells.characterise.deck import Trial, Wave
from persistcells.characterise.events import (CONSTRAINT_LOAD, FINAL_SETTLE, written_after,
                                              PREP_GAP, PREP_SLEW, WIDER, band_measures, crossing_measures,
                                              output_measures, state_measures, tmax,
                                              write_charges)

SETUP_FIRST = (-0.5e-9, 1.5e-9)    # first brackets, s
HOLD_FIRST = (-1e-9, 1e-9)
HOLD_MOVES = 6                     # a hold's bracket may move to a neighbour's ns away
PULSE_FIRST_WIDTH = 2e-9


def prepared(cell: Cell, old: int, clock_low: bool):
    """CLK and D waves that capture OLD at PREP_GAP, with CLK falling again at 2 PREP_GAP when
    CLK_LOW; and the time from which the next edge may start."""
    clk, d = Wave(0), Wave(old)
    clk.edge(PREP_GAP, PREP_SLEW)
    start = 2 * PREP_GAP
    if clock_low:
        clk.edge(start, PREP_SLEW)
        start += PREP_GAP
    return clk, d, start


def slave_ready(new: int):
    """CLK and D waves that capture NEW with one slow cycle, then set D to the other value, and
    the time from which a CLK rise writes that value into the slave."""
    clk, d = Wave(0), Wave(new)
    clk.edge(PREP_GAP, PREP_SLEW).edge(2 * PREP_GAP, PREP_SLEW)
    d.edge(3 * PREP_GAP, PREP_SLEW)
    return clk, d, 4 * PREP_GAP


def output_event(cell: Cell, kind: str, new: int, slew: float, history: float = PREP_GAP,
                 slave: float | None = None):
    """Waves, edge start and state after a write of NEW: CLK rises on a flop that holds the
    other value, with D = NEW set HISTORY before, while the master was transparent (kind "c").
    The slave holds the other value as the operating point leaves it, or, given SLAVE, from a
    capture SLAVE before the edge starts on a flop that held NEW; CLK then falls halfway."""
    if kind != "c":
        raise ValueError(f"a flop has no write of kind {kind}")
    if slave is not None:
        if history > slave / 2:
            raise ValueError(f"D set {history:.3g} s before the edge comes before the master opens")
        clk, d, written = slave_ready(new)
        start = written + slave
        clk.edge(written, PREP_SLEW).edge(written + slave / 2, PREP_SLEW)
        d.edge(start - history, PREP_SLEW)
        clk.edge(start + decks.ramp(slew) / 2, slew)
        return {cell.data: d, cell.clock: clk}, start, {cell.data: new, cell.clock: 1, "stored": new}
    clk, d, start = prepared(cell, 1 - new, clock_low=True)
    d.edge(start, PREP_SLEW)
    start += history
    clk.edge(start + decks.ramp(slew) / 2, slew)
    return {cell.data: d, cell.clock: clk}, start, {cell.data: new, cell.clock: 1, "stored": new}


def write_trial(cell: Cell, key: str, kind: str, slew: float, load: float, new: int,
                vdd: float, history: float = PREP_GAP, step: float | None = None) -> Trial:
    """CLK rising writes NEW, D set HISTORY before: the CLK to Q and Q_N arcs. STEP caps the
    time step in place of tmax(slew)."""
    waves, start, _ = output_event(cell, kind, new, slew, history)
    tstop, charges = write_charges(cell, key, cell.clock, start, slew, load, new, vdd)
    trial = Trial(key, waves, load, tstop, step or tmax(slew))
    trial.measures = output_measures(cell, key, cell.clock, "RISE", new, start - 1e-12, vdd) + charges
    trial.marks.update(start=start, ramp=decks.ramp(slew))
    return trial


def period_event(cell: Cell, kind: str, new: int, slew: float, period: float, high: float, d_set: float,
                 d_slew: float):
    """Waves, edge start and state after CLK rising at SLEW writes NEW into a flop clocked at
    PERIOD (kind "c"): CLK rising PERIOD before wrote the other value into the slave, CLK fell
    HIGH later, and D (at D_SLEW) moved to NEW D_SET before the edge (midpoints)."""
    if kind != "c":
        raise ValueError(f"a flop has no write of kind {kind}")
    clk, d, written = slave_ready(new)
    at = written + period
    clk.edge(written, slew).edge(written + high, slew).edge(at, slew)
    d.edge(at - d_set, d_slew)
    start = at - decks.ramp(slew) / 2
    return {cell.data: d, cell.clock: clk}, start, {cell.data: new, cell.clock: 1, "stored": new}


def arcs(cell: Cell) -> list[tuple[str, str, str, str]]:
    """(trial letter, related pin, Liberty timing_type, timing_sense of Q)."""
    return [("c", cell.clock, "rising_edge", "non_unate")]


# constraints: judged by the final state with CLK high, long after the last edge
def d_against_clock(cell: Cell, key: str, d_slew: float, c_slew: float, held: int, new: int,
                    d_after_clock: float, wait: float = 0.0, step: float | None = None) -> Trial:
    """CLK rises on a flop holding HELD whose D has been the other value of NEW for a while, and
    D moves to NEW D_AFTER_CLOCK later (50% to 50%; negative: earlier). WAIT lengthens the
    while; STEP caps the time step in place of tmax()."""
    half_d, half_c = decks.ramp(d_slew) / 2, decks.ramp(c_slew) / 2
    clk, d, base = prepared(cell, held, clock_low=True)
    if held == new:
        d.edge(base, PREP_SLEW)
        base += PREP_GAP
    base += wait
    t_c = base + max(half_c, half_d - d_after_clock)
    t_d = t_c + d_after_clock
    d.edge(t_d, d_slew)
    clk.edge(t_c, c_slew)
    tstop = max(t_d + half_d, t_c + half_c) + FINAL_SETTLE
    trial = Trial(key, {cell.data: d, cell.clock: clk}, CONSTRAINT_LOAD, tstop, step or tmax(min(d_slew, c_slew)))
    trial.measures = state_measures(cell, key, tstop)
    trial.marks.update(start=t_c, edge_start=t_c - half_c, base=base, stop=tstop)
    return trial


def setup_trial(cell: Cell, key: str, d_slew: float, c_slew: float, new: int, setup: float,
                vdd: float, history: float = PREP_GAP, step: float | None = None) -> Trial:
    """D moves to NEW SETUP before CLK rises (50% to 50%) on a flop holding the other value,
    whose master has been transparent, D at the held value, for at least HISTORY before D
    moves. STEP caps the time step in place of tmax()."""
    trial = d_against_clock(cell, key, d_slew, c_slew, 1 - new, new, -setup, history - PREP_GAP, step)
    trial.measures += crossing_measures(cell, key, new, trial.marks["edge_start"], vdd)
    trial.measures += band_measures(cell, key, new, trial.marks["edge_start"], trial.marks["stop"], vdd)
    return trial


def hold_trial(cell: Cell, key: str, d_slew: float, c_slew: float, new: int, hold: float,
               vdd: float, how: str, history: float, held: bool = False) -> Trial:
    """D moves to NEW HOLD after CLK rises (50% to 50%) on a flop holding NEW: CLK must capture
    the other value, written into the master as HOW says: "d", by D (at D_SLEW) HISTORY before
    CLK rises (midpoints) with the master open; "clock", by CLK falling HISTORY before it rises,
    D having taken the value while CLK was high. HELD: D stays, the run that the push-out is
    judged against."""
    half_d, half_c = decks.ramp(d_slew) / 2, decks.ramp(c_slew) / 2
    if how == "d":
        clk, d, start = prepared(cell, new, clock_low=True)
        t_set = start + max(half_d, half_c - history)
        t_c = t_set + history
        clk.edge(t_c, c_slew)
    elif how == "clock":
        clk, d, start = prepared(cell, new, clock_low=False)
        t_set = start + half_d
        t_c = t_set + half_d + PREP_GAP / 2 + half_c + history
        clk.edge(t_c - history, c_slew).edge(t_c, c_slew)
    else:
        raise ValueError(f"a flop's master is not written by {how!r}")
    d.edge(t_set, d_slew)
    if not held:
        d.edge(t_c + hold, d_slew)
    # a twin's run does not depend on the hold, so that one twin serves a whole search
    tstop = (t_c + half_c if held else max(t_c + hold + half_d, t_c + half_c)) + FINAL_SETTLE
    trial = Trial(key, {cell.data: d, cell.clock: clk}, CONSTRAINT_LOAD, tstop, tmax(min(d_slew, c_slew)))
    trial.measures = state_measures(cell, key, tstop) + crossing_measures(cell, key, 1 - new, t_c - half_c, vdd)
    trial.measures += band_measures(cell, key, 1 - new, t_c - half_c, tstop, vdd)
    trial.marks.update(start=t_c, edge_start=t_c - half_c, stop=tstop, how=how, history=history)
    return trial


def pulse_trial(cell: Cell, key: str, c_slew: float, new: int, width: float, vdd: float,
                high: bool) -> Trial:
    """A CLK pulse WIDTH wide (50% to 50%) that must write NEW into a flop holding the other
    value, D = NEW: a high pulse after the master took NEW, or a low pulse during which the
    master must take NEW before CLK rises."""
    clk, d, start = prepared(cell, 1 - new, clock_low=high)
    d.edge(start, PREP_SLEW)
    first = start + PREP_GAP + decks.ramp(c_slew) / 2
    clk.edge(first, c_slew).edge(first + width, c_slew)
    rise = first if high else first + width
    tstop = first + width + decks.ramp(c_slew) / 2 + FINAL_SETTLE
    trial = Trial(key, {cell.data: d, cell.clock: clk}, CONSTRAINT_LOAD, tstop, tmax(c_slew))
    trial.measures = state_measures(cell, key, tstop)
    trial.measures += crossing_measures(cell, key, new, rise - decks.ramp(c_slew) / 2, vdd)
    trial.marks["start"] = rise
    return trial


def reference_trials(cell: Cell, slews: list[float], vdd: float) -> list[Trial]:
    """CLK to the outputs far from any constraint, at the constraint load."""
    return [write_trial(cell, f"rc{i}x{new}", "c", slew, CONSTRAINT_LOAD, new, vdd)
            for i, slew in enumerate(slews) for new in (1, 0)]


def references(cell: Cell, slews: list[float], values: dict) -> dict:
    """{("c", slew index, new): {output: delay}}."""
    return {("c", i, new): {p: values[f"rc{i}x{new}"][f"{p.lower()}_delay"] for p in cell.outputs}
            for i in range(len(slews)) for new in (1, 0)}


def constraint_tables(cell: Cell, slews: list[float], refs: dict, vdd: float) -> list:
    """Setup of D against CLK rising, D rising and falling, and the width of a CLK high and a
    CLK low pulse, writing either value."""
    tables = []
    for new, edge in ((1, "rise"), (0, "fall")):
        tables.append(constraints.Table(
            f"setup_{edge}", slews, slews, SETUP_FIRST,
            make=lambda i, j, v, key, new=new: setup_trial(cell, key, slews[i], slews[j], new, v, vdd),
            verdict=lambda t, values, new=new: judge.captured_clean(
                cell, values, new, t.marks["start"], refs[("c", t.marks["column"], new)], vdd)))
    for level, high in (("high", True), ("low", False)):
        for new in (1, 0):
            tables.append(constraints.Table(
                f"pulse_{level}_{new}", [slews[0]], slews, (0.0, PULSE_FIRST_WIDTH),
                make=lambda i, j, v, key, new=new, high=high: pulse_trial(cell, key, slews[j], new, v, vdd, high),
                verdict=lambda t, values, new=new: judge.captured(
                    cell, values, new, t.marks["start"], refs[("c", t.marks["column"], new)], vdd),
                floor=constraints.ramp_floor(slews)))
    return tables


def hold_tables(cell: Cell, slews: list[float], by_name: dict, vdd: float) -> list:
    """Hold of D against CLK rising, D rising and falling, searched with the value to capture
    set by D as late as the setup of BY_NAME (s) allows, and tried again with it set by D at each
    time of written_after() where D's pulse can swing fully, and by CLK falling its least low
    pulse before it rises. D leaves no sooner than its own edge allows after a write at the
    setup (constraints.full_pulse). Each trial is judged against its twin with D held."""
    low = [max(a, b) for a, b in zip(by_name["pulse_low_1"][0], by_name["pulse_low_0"][0])]
    tables = []
    for new, edge in ((1, "rise"), (0, "fall")):
        setup = by_name[f"setup_{'fall' if new else 'rise'}"]

        def later(i, j, v, key, how, history, new=new):
            return (hold_trial(cell, key, slews[i], slews[j], new, v, vdd, how, history),
                    hold_trial(cell, key + "h", slews[i], slews[j], new, v, vdd, how, history, held=True))

        def verdict(t, values, new=new):
            reference = {}
            for p in cell.outputs:
                crossed = values.get(f"twin_{p.lower()}_cross")
                if crossed is None:
                    raise judge.JudgeError(f"{t.key}: {p} does not switch with D held")
                reference[p] = crossed - t.marks["start"]
            return judge.captured_clean(cell, values, 1 - new, t.marks["start"], reference, vdd)

        tables.append(constraints.Table(
            f"hold_{edge}", slews, slews, HOLD_FIRST,
            make=lambda i, j, v, key, setup=setup, later=later: later(i, j, v, key, "d", setup[i][j]),
            verdict=verdict, later=later, floor=constraints.full_pulse(slews, setup), moves=HOLD_MOVES,
            upward=True,
            checks=lambda i, j, v, setup=setup: ([("d", h) for h in written_after(setup[i][j])
                                                  if h + v >= decks.ramp(slews[i]) * WIDER]
                                                 + [("clock", low[j])])))
    return tables


def constraint_json(cell: Cell, by_name: dict) -> list:
    """Liberty constraint groups from the tables' values (ns) by table name."""
    out = constraints.setup_hold_json(cell, by_name, "rising")
    # the pulse that writes either value; rise_constraint is the high pulse
    widths = {level: [max(a, b) for a, b in zip(by_name[f"pulse_{level}_1"][0], by_name[f"pulse_{level}_0"][0])]
              for level in ("high", "low")}
    out.append({"pin": cell.clock, "related_pin": cell.clock, "timing_type": "min_pulse_width",
                "rise_constraint": widths["high"], "fall_constraint": widths["low"]})
    return out


# events with no output change: the input pins' own energy and capacitance
def pin_groups(cell: Cell) -> list[dict]:
    """Liberty's internal_power groups of the input pins: {pin, when, rise, fall}. D moves with
    either clock level; CLK rises and falls with D equal to the stored value."""
    q = next(p for p, role in cell.outputs.items() if role == "IQ")
    groups = []
    for level in (0, 1):
        for stored in (1, 0):
            when = ("" if level else "!") + cell.clock + "&" + ("" if stored else "!") + q
            groups.append({"pin": cell.data, "when": when, "rise": ("d_rise", level, stored),
                           "fall": ("d_fall", level, stored)})
    for stored in (1, 0):
        when = f"{cell.data}&{q}" if stored else f"!{cell.data}&!{q}"
        groups.append({"pin": cell.clock, "when": when, "rise": ("clk_rise", stored),
                       "fall": ("clk_fall", stored)})
    return groups


def pin_event(cell: Cell, event: tuple, slew: float):
    """Waves of one input event, the time its edge starts, and the state after it. Events:
    ("d_rise" or "d_fall", CLK level, stored) and ("clk_rise" or "clk_fall", stored) with
    D = stored."""
    name = event[0]
    if name in ("d_rise", "d_fall"):
        _, level, stored = event
        new_d = int(name == "d_rise")
        clk, d, start = prepared(cell, stored, clock_low=level == 0)
        if stored == new_d:
            d.edge(start, PREP_SLEW)
            start += PREP_GAP
        d.edge(start + decks.ramp(slew) / 2, slew)
        after = {cell.data: new_d, cell.clock: level, "stored": stored}
    elif name == "clk_rise":
        _, stored = event
        clk, d, start = prepared(cell, stored, clock_low=True)
        clk.edge(start + decks.ramp(slew) / 2, slew)
        after = {cell.data: stored, cell.clock: 1, "stored": stored}
    elif name == "clk_fall":
        _, stored = event
        clk, d, start = prepared(cell, stored, clock_low=False)
        clk.edge(start + decks.ramp(slew) / 2, slew)
        after = {cell.data: stored, cell.clock: 0, "stored": stored}
    else:
        raise ValueError(f"unknown event {name}")
    return {cell.data: d, cell.clock: clk}, start, after


# leakage states
def leakage_states(cell: Cell) -> list[dict[str, int]]:
    """Every state (D, CLK, stored): with CLK low the master follows D and the slave keeps the
    stored value, with CLK high the master keeps it and the slave follows."""
    return [{cell.data: d, cell.clock: level, "stored": stored}
            for level in (0, 1) for d in (0, 1) for stored in (0, 1)]


def state_waves(cell: Cell, state: dict):
    """Waves that write STATE and leave it, and the time the last edge is over."""
    clk, d, start = prepared(cell, state["stored"], clock_low=state[cell.clock] == 0)
    if state[cell.data] != state["stored"]:
        d.edge(start, PREP_SLEW)
        start += PREP_GAP
    return {cell.data: d, cell.clock: clk}, start
