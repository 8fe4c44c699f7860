"""Stimuli of a latch (transparent while its clock pin is 1): the trial of each arc, constraint,
pulse width, capacitance and energy measurement, as waves of D and GATE."""

from persistcells.characterise import constraints, judge
from persistcells.characterise import deck as decks
from persistcells.characterise.cell import Cell
from persistcells.characterise.deck import Trial, Wave
from persistcells.characterise.events import (CONSTRAINT_LOAD, FINAL_SETTLE, GATE_HISTORIES,
                                              PREP_GAP, PREP_SLEW, WIDER, band_measures, crossing_measures,
                                              glitch_measures, half_measures, output_measures, state_measures,
                                              tmax, write_charges, written_after)

T0 = 0.2e-9          # first measured edge starts here; the operating point is solved at 0
def write_trial(cell: Cell, key: str, kind: str, slew: float, load: float, new: int,
                vdd: float) -> Trial:
    """A write of NEW: kind "d" moves D while GATE = 1 (the D to Q and Q_N arcs), kind "g"
    raises GATE on a cell holding the other value with D = NEW (the GATE arcs)."""
    waves, start, _ = output_event(cell, kind, new, slew)
    pin = cell.data if kind == "d" else cell.clock
    tstop, charges = write_charges(cell, key, pin, start, slew, load, new, vdd)
    trial = Trial(key, waves, load, tstop, tmax(slew))
    direction = "RISE" if kind == "g" or new else "FALL"
    trial.measures = output_measures(cell, key, pin, direction, new, start - 1e-12, vdd) + charges
    trial.marks.update(start=start, ramp=decks.ramp(slew))
    return trial


# constraints: the cell is judged by its final logical state, long after the last edge
SETUP_FIRST = (-0.5e-9, 1.5e-9)    # first brackets, s
HOLD_FIRST = (-1e-9, 1e-9)
HOLD_MOVES = 6                     # a hold's bracket may move to a neighbour's ns away
PULSE_FIRST_WIDTH = 2e-9


def d_against_gate(cell: Cell, key: str, d_slew: float, g_slew: float, new: int,
                   d_after_gate: float, history: float | None = None, held: bool = False) -> Trial:
    """GATE falls, and D moves to NEW D_AFTER_GATE later (50% to 50%; negative: earlier), unless
    HELD. The latch holds the other value, settled from the operating point, or, given HISTORY,
    written by GATE rising (with D at that value) HISTORY before GATE's falling ramp starts."""
    half_d, half_g = decks.ramp(d_slew) / 2, decks.ramp(g_slew) / 2
    if history is None:
        d, gate = Wave(1 - new), Wave(1)
        written = T0
        t_g = T0 + max(half_g, half_d - d_after_gate)
    else:
        d, gate = Wave(new), Wave(1)
        gate.edge(PREP_GAP, PREP_SLEW)
        d.edge(2 * PREP_GAP, PREP_SLEW)
        # room for a D edge that comes before the write
        written = 3 * PREP_GAP + max(0.0, half_d - d_after_gate - history - half_g)
        gate.edge(written, PREP_SLEW)
        t_g = written + history + half_g
    return closing(cell, key, d, gate, t_g, d_after_gate, d_slew, g_slew, held, written=written,
                   write_start=written - decks.ramp(PREP_SLEW) / 2)


def closing(cell: Cell, key: str, d: Wave, gate: Wave, t_g: float, d_after_gate: float, d_slew: float,
            g_slew: float, held: bool, **marks) -> Trial:
    """The trial whose GATE falls at T_G and whose D moves D_AFTER_GATE later (midpoints), unless
    HELD, judged 20 ns after its last edge, with MARKS beside its own."""
    half_d, half_g = decks.ramp(d_slew) / 2, decks.ramp(g_slew) / 2
    t_d = t_g + d_after_gate
    if not held:
        d.edge(t_d, d_slew)
    gate.edge(t_g, g_slew)
    # a twin's run does not depend on the hold, so that one twin serves a whole search
    tstop = (t_g + half_g if held else max(t_d + half_d, t_g + half_g)) + FINAL_SETTLE
    trial = Trial(key, {cell.data: d, cell.clock: gate}, CONSTRAINT_LOAD, tstop, tmax(min(d_slew, g_slew)))
    trial.measures = state_measures(cell, key, tstop)
    trial.marks.update(start=t_d, edge_start=t_d - half_d, stop=tstop, **marks)
    return trial


def setup_trial(cell: Cell, key: str, d_slew: float, g_slew: float, new: int, setup: float,
                vdd: float) -> Trial:
    """D moves to NEW SETUP before GATE falls (50% to 50%)."""
    trial = d_against_gate(cell, key, d_slew, g_slew, new, -setup)
    trial.measures += crossing_measures(cell, key, new, trial.marks["edge_start"], vdd)
    trial.measures += band_measures(cell, key, new, trial.marks["edge_start"], trial.marks["stop"], vdd)
    return trial


def hold_trial(cell: Cell, key: str, d_slew: float, g_slew: float, new: int, hold: float,
               vdd: float, how: str, history: float | None = None, held: bool = False) -> Trial:
    """D moves to NEW HOLD after GATE falls (50% to 50%); the cell must keep the other value.
    HOW it was written: "d", by D with GATE high from the operating point, HISTORY before GATE
    falls (midpoints); "gate", by GATE rising with D at that value, HISTORY before GATE's
    falling ramp starts; "settled", from the operating point. HELD: D stays, the run that a
    written trial is judged against. After a write, each output's furthest excursion from its
    rail is taken from the time it enters the band of that rail, its crossings of VDD/2 from the
    write on; a settled trial's excursions from its start."""
    if how == "d":
        trial = d_written(cell, key, d_slew, g_slew, new, hold, history, held)
    elif how == "gate":
        trial = d_against_gate(cell, key, d_slew, g_slew, new, hold, history, held)
    elif how == "settled":
        trial = d_against_gate(cell, key, d_slew, g_slew, new, hold)
        trial.measures += glitch_measures(cell, key, 1 - new, T0, trial.marks["stop"])
    else:
        raise ValueError(f"a latch's hold value is not written by {how!r}")
    if how != "settled":
        trial.measures += band_measures(cell, key, 1 - new, trial.marks["write_start"], trial.marks["stop"], vdd)
        trial.measures += half_measures(cell, key, trial.marks["write_start"], vdd)
    trial.marks["how"] = how
    return trial


def d_written(cell: Cell, key: str, d_slew: float, g_slew: float, new: int, hold: float,
              history: float, held: bool = False) -> Trial:
    """The latch holds NEW with GATE high from the operating point; D takes the other value
    HISTORY before GATE falls and moves back to NEW HOLD after it (midpoints), unless HELD."""
    half_d, half_g = decks.ramp(d_slew) / 2, decks.ramp(g_slew) / 2
    t_w = T0 + max(half_d, half_g - history)
    d, gate = Wave(new), Wave(1)
    d.edge(t_w, d_slew)
    return closing(cell, key, d, gate, t_w + history, hold, d_slew, g_slew, held, history=history,
                   write_start=t_w - half_d)


def pulse_trial(cell: Cell, key: str, g_slew: float, new: int, width: float, vdd: float) -> Trial:
    """A GATE pulse WIDTH wide (50% to 50%) on a cell holding the other value, D = NEW."""
    gate, d = Wave(1), Wave(1 - new)
    gate.edge(PREP_GAP, PREP_SLEW)
    d.edge(2 * PREP_GAP, PREP_SLEW)
    rise = 3 * PREP_GAP + decks.ramp(g_slew) / 2
    gate.edge(rise, g_slew).edge(rise + width, g_slew)
    tstop = rise + width + decks.ramp(g_slew) / 2 + FINAL_SETTLE
    trial = Trial(key, {cell.data: d, cell.clock: gate}, CONSTRAINT_LOAD, tstop, tmax(g_slew))
    trial.measures = state_measures(cell, key, tstop)
    trial.measures += crossing_measures(cell, key, new, rise - decks.ramp(g_slew) / 2, vdd)
    trial.marks["start"] = rise
    return trial


def reference_trials(cell: Cell, slews: list[float], vdd: float) -> list[Trial]:
    """Delays far from any constraint, at the constraint load: D to the outputs while
    transparent, and GATE to the outputs with GATE staying high."""
    trials = []
    for i, slew in enumerate(slews):
        for new in (1, 0):
            for kind in ("d", "g"):
                trials.append(write_trial(cell, f"r{kind}{i}x{new}", kind, slew, CONSTRAINT_LOAD, new, vdd))
    return trials


def references(cell: Cell, slews: list[float], values: dict) -> dict:
    """{(kind, slew index, new): {output: delay}} with kind "d" or "g"."""
    return {(kind, i, new): {p: values[f"r{kind}{i}x{new}"][f"{p.lower()}_delay"] for p in cell.outputs}
            for kind in ("d", "g") for i in range(len(slews)) for new in (1, 0)}


def constraint_tables(cell: Cell, slews: list[float], refs: dict, vdd: float) -> list:
    """Setup of D against GATE falling, D rising and falling, and the pulse width of GATE high,
    writing either value."""
    tables = []
    for new, edge in ((1, "rise"), (0, "fall")):
        tables.append(constraints.Table(
            f"setup_{edge}", slews, slews, SETUP_FIRST,
            make=lambda i, j, v, key, new=new: setup_trial(cell, key, slews[i], slews[j], new, v, vdd),
            verdict=lambda t, values, new=new: judge.captured_clean(
                cell, values, new, t.marks["start"], refs[("d", t.marks["row"], new)], vdd)))
    for new in (1, 0):
        tables.append(constraints.Table(
            f"pulse_{new}", [slews[0]], slews, (0.0, PULSE_FIRST_WIDTH),
            make=lambda i, j, v, key, new=new: pulse_trial(cell, key, slews[j], new, v, vdd),
            verdict=lambda t, values, new=new: judge.captured(
                cell, values, new, t.marks["start"], refs[("g", t.marks["column"], new)], vdd),
            floor=constraints.ramp_floor(slews)))
    return tables


def hold_tables(cell: Cell, slews: list[float], by_name: dict, vdd: float) -> list:
    """Hold of D against GATE falling, D rising and falling, searched with the kept value
    written by D as late as the setup of BY_NAME (s) allows, and tried again with it written by
    D at each time of written_after() where D's pulse can swing fully, by GATE rising at each of
    GATE_HISTORIES before, and settled. D leaves no sooner than its own edge allows after a
    write at the setup (full_pulse). A written trial is judged against its twin with D held."""
    tables = []
    for new, edge in ((1, "rise"), (0, "fall")):
        setup = by_name[f"setup_{'fall' if new else 'rise'}"]

        def later(i, j, v, key, how, history, new=new):
            trial = hold_trial(cell, key, slews[i], slews[j], new, v, vdd, how, history)
            if how == "settled":
                return trial
            return trial, hold_trial(cell, key + "h", slews[i], slews[j], new, v, vdd, how, history, held=True)

        def verdict(t, values, new=new):
            if t.marks["how"] == "settled":
                return judge.kept(cell, values, 1 - new, vdd)
            return judge.kept_as_twin(cell, values, 1 - new, vdd)

        tables.append(constraints.Table(
            f"hold_{edge}", slews, slews, HOLD_FIRST,
            make=lambda i, j, v, key, setup=setup, later=later: later(i, j, v, key, "d", setup[i][j]),
            verdict=verdict, later=later, floor=constraints.full_pulse(slews, setup), moves=HOLD_MOVES,
            upward=True,
            checks=lambda i, j, v, setup=setup: latch_checks(slews[i], setup[i][j], v)))
    return tables


def latch_checks(d_slew: float, setup: float, hold: float) -> list[tuple]:
    """(how, history) of the writes at which a hold point is tried again: by D beyond SETUP
    where its pulse can swing fully; by GATE; settled."""
    by_d = [("d", h) for h in written_after(setup) if h + hold >= decks.ramp(d_slew) * WIDER]
    return by_d + [("gate", h) for h in GATE_HISTORIES] + [("settled", None)]


def constraint_json(cell: Cell, by_name: dict) -> list:
    """Liberty constraint groups from the tables' values (ns) by table name."""
    out = constraints.setup_hold_json(cell, by_name, "falling")
    # the pulse that writes either value
    widths = [max(a, b) for a, b in zip(by_name["pulse_1"][0], by_name["pulse_0"][0])]
    out.append({"pin": cell.clock, "related_pin": cell.clock, "timing_type": "min_pulse_width",
                "rise_constraint": widths})
    return out


# events with no output change: the input pins' own energy and capacitance
def hold_state(cell: Cell, stored: int, d_level: int):
    """Waves that write STORED, hold it from GATE falling, and leave D at D_LEVEL; and the
    time from which the next edge may start."""
    gate, d = Wave(1), Wave(stored)
    gate.edge(PREP_GAP, PREP_SLEW)
    start = 2 * PREP_GAP
    if d_level != stored:
        d.edge(start, PREP_SLEW)
        start += PREP_GAP
    return gate, d, start


def pin_groups(cell: Cell) -> list[dict]:
    """The input events that change no output, as Liberty's internal_power groups of the input
    pins: {pin, when, rise, fall}, each event (name, stored)."""
    q = next(p for p, role in cell.outputs.items() if role == "IQ")
    groups = []
    for stored in (1, 0):
        when = f"!{cell.clock}&{q}" if stored else f"!{cell.clock}&!{q}"
        groups.append({"pin": cell.data, "when": when, "rise": ("d_rise", stored), "fall": ("d_fall", stored)})
    for stored in (1, 0):
        when = f"{cell.data}&{q}" if stored else f"!{cell.data}&!{q}"
        groups.append({"pin": cell.clock, "when": when, "rise": ("gate_rise", stored),
                       "fall": ("gate_fall", stored)})
    return groups


def pin_event(cell: Cell, event: tuple, slew: float):
    """Waves of one input event, the time its edge starts, and the state after it.
    Events: d_rise and d_fall while holding STORED, gate_rise and gate_fall with D = STORED."""
    event, stored = event
    if event in ("d_rise", "d_fall"):
        new_d = int(event == "d_rise")
        gate, d, start = hold_state(cell, stored, 1 - new_d)
        d.edge(start + decks.ramp(slew) / 2, slew)
        after = {cell.data: new_d, cell.clock: 0, "stored": stored}
    elif event == "gate_rise":
        gate, d, start = hold_state(cell, stored, stored)
        gate.edge(start + decks.ramp(slew) / 2, slew)
        after = {cell.data: stored, cell.clock: 1, "stored": stored}
    elif event == "gate_fall":
        gate, d, start = Wave(1), Wave(stored), PREP_GAP
        gate.edge(start + decks.ramp(slew) / 2, slew)
        after = {cell.data: stored, cell.clock: 0, "stored": stored}
    else:
        raise ValueError(f"unknown event {event}")
    return {cell.data: d, cell.clock: gate}, start, after


def output_event(cell: Cell, kind: str, new: int, slew: float, history: float | None = None):
    """Waves, edge start and state after a write of NEW: kind "d" (D while transparent) or
    "g" (GATE rising on the other value). The old value is settled from the operating point, or,
    given HISTORY, written by D with GATE high HISTORY before the edge starts; for kind "g" GATE
    then falls a quarter of HISTORY after the write and D moves to NEW halfway."""
    if history is not None:
        d, gate = Wave(new), Wave(1)
        d.edge(PREP_GAP, PREP_SLEW)
        start = PREP_GAP + history
        if kind == "d":
            d.edge(start + decks.ramp(slew) / 2, slew)
        else:
            gate.edge(PREP_GAP + history / 4, PREP_SLEW)
            d.edge(PREP_GAP + history / 2, PREP_SLEW)
            gate.edge(start + decks.ramp(slew) / 2, slew)
        return {cell.data: d, cell.clock: gate}, start, {cell.data: new, cell.clock: 1, "stored": new}
    if kind == "d":
        d = Wave(1 - new).edge(T0 + decks.ramp(slew) / 2, slew)
        return {cell.data: d, cell.clock: Wave(1)}, T0, {cell.data: new, cell.clock: 1, "stored": new}
    gate, d = Wave(1), Wave(1 - new)
    gate.edge(PREP_GAP, PREP_SLEW)
    d.edge(2 * PREP_GAP, PREP_SLEW)
    gate.edge(3 * PREP_GAP + decks.ramp(slew) / 2, slew)
    return {cell.data: d, cell.clock: gate}, 3 * PREP_GAP, {cell.data: new, cell.clock: 1, "stored": new}


def period_event(cell: Cell, kind: str, new: int, slew: float, period: float, high: float,
                 d_after: float, d_slew: float):
    """Waves, edge start and state after a write of NEW at SLEW on a latch clocked at PERIOD,
    the old value written one PERIOD before the edge (midpoints). Kind "d": D writes it with
    GATE high and moves to NEW. Kind "g": the latch holds NEW, GATE rising writes the old value
    with D at it, falls HIGH later, D (at D_SLEW) moves to NEW D_AFTER the fall, and GATE rises."""
    if kind == "d":
        d, gate = Wave(new), Wave(1)
        written = PREP_GAP + decks.ramp(slew) / 2
        d.edge(written, slew).edge(written + period, slew)
    else:
        gate, d = Wave(1), Wave(new)
        gate.edge(PREP_GAP, PREP_SLEW)
        d.edge(2 * PREP_GAP, PREP_SLEW)
        written = 3 * PREP_GAP
        gate.edge(written, slew).edge(written + high, slew).edge(written + period, slew)
        d.edge(written + high + d_after, d_slew)
    start = written + period - decks.ramp(slew) / 2
    return {cell.data: d, cell.clock: gate}, start, {cell.data: new, cell.clock: 1, "stored": new}


# arcs: (trial letter, related pin, Liberty timing_type, timing_sense of Q)
def arcs(cell: Cell) -> list[tuple[str, str, str, str]]:
    return [("d", cell.data, "combinational", "positive_unate"),
            ("g", cell.clock, "rising_edge", "non_unate")]


# leakage states
def leakage_states(cell: Cell) -> list[dict[str, int]]:
    """Every state: (D, GATE, stored), the stored value free only while holding."""
    out = []
    for gate in (0, 1):
        for d in (0, 1):
            for stored in ((0, 1) if gate == 0 else (d,)):
                out.append({cell.data: d, cell.clock: gate, "stored": stored})
    return out


def state_waves(cell: Cell, state: dict):
    """Waves that write STATE and leave it, and the time the last edge is over."""
    gate, d = Wave(1), Wave(state["stored"])
    start = PREP_GAP
    if state[cell.clock] == 0:
        gate.edge(start, PREP_SLEW)
        start += PREP_GAP
    if state[cell.data] != state["stored"]:
        d.edge(start, PREP_SLEW)
        start += PREP_GAP
    return {cell.data: d, cell.clock: gate}, start
