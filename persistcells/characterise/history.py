"""The time since a write in the characterisation.

A hardened section's degraded levels creep toward their rails for microseconds after a write,
so a cell written shortly before an edge is overwritten faster, and disturbed more easily while
it closes, than a settled one. Hold is searched with the kept value written as late as the setup
allows, and tried again at each later write up to settled; where one of them needs more, that
point is searched again and the larger value kept. The hold-analysis Liberty takes each delay
and transition as the least of the table trial's; those of the cell clocked in two shapes at the
shortest period its pulse widths allow, the old value written one period before the edge (longer
where the write's outputs take longer to come within 10% of VDD of their rails, and with a wider
high pulse where the cell does not work so clocked); those of the cell written RECENT before the
edge; and, for a flop, that of the cell whose D was set a PAUSE before the edge: its settled
master drives the slave faster on some arcs and slower on others, so its delays are reported
beside the Liberty's too. One point of each arc is also taken after each SWEEP write, and the
early figures must bound them.
"""

from persistcells.characterise import constraints, kinds
from persistcells.characterise import deck as decks
from persistcells.characterise.deck import Trial
from persistcells.characterise.events import (FLOP_D_SET, PAUSE, RECENT, SWEEP, WIDER, output_measures,
                                              rail_measures, settle, tmax)

STEP_SHARE = 2000            # a trial after a long history steps at most its history over this ...
FINE_STEP = 10e-12           # ... but for corners this far apart
FINE_BEFORE, FINE_AFTER = 2e-9, 4e-9    # around its measured edge
BOUND_SLACK = 0.005          # a later write may be this share faster than the early bound
SWEEP_POINT = (0, 0)         # slew and load index of the SWEEP trials
RESEARCH_WIDTH = 0.5e-9      # bracket above the hold of a point searched again
LONG_RUN = 1e-6              # a period no write trial reaches
SETTLE_RUN = 40e-9           # a write trial's run after its write, with settle(load)
OPEN = 1                     # the flop's early trial whose D moves as the master opens
WIDER_STEP = 0.25e-9         # a clocked trial that does not work is run with its high pulse this wider ...
WIDER_STEPS = 12             # ... up to this many times
EARLY_MAY_FAIL = ("q_delay", "q_slew", "q_n_delay", "q_n_slew")
SLEW_LOW = 0.2               # of VDD: the transition's thresholds are this far from the rails


class HistoryError(RuntimeError):
    """Early figures that do not bound a later write, or a clock that cannot be drawn."""


def coarse(history: float, slew: float) -> float:
    """The step cap of a trial after HISTORY: tmax() or the history over STEP_SHARE."""
    return max(tmax(slew), history / STEP_SHARE)


def fine(trial: Trial) -> Trial:
    """TRIAL with corners every FINE_STEP from FINE_BEFORE before its measured edge to
    FINE_AFTER after it, so that its edge steps as finely at every history."""
    edge = trial.marks["start"]
    trial.waves["MARK"] = decks.marks(edge - FINE_BEFORE, edge + FINE_AFTER, FINE_STEP)
    return trial


def timed_trial(cell, key: str, kind: str, slew: float, load: float, new: int, vdd: float, waves: dict,
                start: float, history: float) -> Trial:
    """The delays and transitions of a write of NEW whose edge starts at START, HISTORY after
    the write before it."""
    pin = cell.clock if kind != "d" else cell.data
    direction = "RISE" if kind != "d" or new else "FALL"
    trial = Trial(key, waves, load, start + decks.ramp(slew) + settle(load), coarse(history, slew))
    trial.measures = output_measures(cell, key, pin, direction, new, start - 1e-12, vdd)
    trial.marks.update(start=start)
    return fine(trial) if trial.tmax > tmax(slew) else trial


def variants(cell, history: float) -> list[dict]:
    """Keyword sets of output_event() for a write HISTORY before the edge: the latch's old value
    written then; the flop's slave written then, with D set at each of FLOP_D_SET."""
    if cell.kind == "latch":
        return [{"history": history}]
    return [{"slave": history, "history": d} for d in FLOP_D_SET]


def delay_trial(cell, key: str, kind: str, slew: float, load: float, new: int, vdd: float,
                event: dict) -> Trial:
    """The delays and transitions of one write of NEW, with the keywords EVENT of output_event()."""
    waves, start, _ = kinds.of(cell).output_event(cell, kind, new, slew, **event)
    return timed_trial(cell, key, kind, slew, load, new, vdd, waves, start, max(event.values()))


# the cell clocked at its shortest period

def interpolate(x: float, xs: list[float], ys: list[float]) -> float:
    """YS at X, linear between the points XS and held beyond the ends, as STA reads a table."""
    if x <= xs[0]:
        return ys[0]
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return ys[-1]


def widest(by_name: dict, names: tuple[str, ...]) -> list[float]:
    """The wider of the pulse tables NAMES (one row each, s) at each clock slew."""
    return [max(values) for values in zip(*(by_name[n][0] for n in names))]


def per_shape(cell) -> int:
    """Clocked trials of one clock shape at a point: the flop's two D set times, the latch's one."""
    return 2 if cell.kind == "flop" else 1


def clock_plans(cell, slews, loads, cslews, by_name: dict) -> dict:
    """{(kind, i, j, new): [keywords of period_event()]} for every delay point, with the
    constraints BY_NAME (s), before settled() lengthens a period. Two clock shapes: the least
    high pulse and the least low phase, and both phases at the wider of the two (the write
    before is then a full one, so it settles sooner).

    A flop clocked by its pulse widths at the point's clock slew, with D (at the least slew)
    moved as late as setup allows and as early as the master opens. A latch whose low phase
    holds D's move, a hold after GATE falls; a D arc at the period of the least clock slew, D
    moving once a period."""
    d_slew = slews[0]
    out = {}
    if cell.kind == "flop":
        high = widest(by_name, ("pulse_high_1", "pulse_high_0"))
        low = widest(by_name, ("pulse_low_1", "pulse_low_0"))
        for i, slew in enumerate(slews):
            h, lo = interpolate(slew, cslews, high), interpolate(slew, cslews, low)
            for new in (1, 0):
                setup = interpolate(slew, cslews, by_name[f"setup_{'rise' if new else 'fall'}"][0])
                if setup > lo:
                    raise HistoryError(f"{cell.name}: setup {setup:.4g} s is longer than the low pulse "
                                       f"{lo:.4g} s at slew {slew:.4g} s")
                shapes = ((h, lo), (max(h, lo), max(h, lo)))
                for j in range(len(loads)):
                    out[("c", i, j, new)] = [{"period": a + b, "high": a, "d_set": d, "d_slew": d_slew}
                                             for a, b in shapes for d in (setup, b)]
        return out
    high = widest(by_name, ("pulse_1", "pulse_0"))

    def gate_clocks(slew, new):
        h = interpolate(slew, cslews, high)
        hold = max(0.0, interpolate(slew, cslews, by_name[f"hold_{'rise' if new else 'fall'}"][0]))
        low = max(decks.ramp(slew), hold + decks.ramp(d_slew) / 2 + decks.ramp(slew) / 2) * WIDER
        return [{"period": a + b, "high": a, "d_after": hold, "d_slew": d_slew}
                for a, b in ((h, low), (max(h, low), max(h, low)))]

    for i, slew in enumerate(slews):
        for new in (1, 0):
            least = [max(clock["period"], decks.ramp(slew) * WIDER) for clock in gate_clocks(slews[0], new)]
            for j in range(len(loads)):
                out[("g", i, j, new)] = gate_clocks(slew, new)
                out[("d", i, j, new)] = [{"period": p, "high": None, "d_after": None, "d_slew": None} for p in least]
    return out


def write_trials(cell, slews, loads, vdd, plans: dict) -> list[Trial]:
    """The write of the old value that each clock shape of each plan makes, run on with no next
    edge, to the time its outputs enter the band of their rails: keys sKIND I x J x NEW x K."""
    out = []
    for (kind, i, j, new), events in plans.items():
        for k, first in enumerate(events[::per_shape(cell)]):
            event = dict(first, period=first["period"] + LONG_RUN)
            waves, start, _ = kinds.of(cell).period_event(cell, kind, new, slews[i], **event)
            written = start + decks.ramp(slews[i]) / 2 - event["period"]
            trial = Trial(f"s{kind}{i}x{j}x{new}x{k}", waves, loads[j], written + SETTLE_RUN + settle(loads[j]),
                          coarse(SETTLE_RUN, slews[i]))
            trial.measures = rail_measures(cell, trial.key, 1 - new, written - decks.ramp(slews[i]) / 2, vdd)
            trial.marks.update(written=written)
            out.append(trial)
    return out


def settled(cell, plans: dict, by_key: dict, values: dict) -> dict:
    """PLANS with each period no shorter than the write before takes to bring its outputs into
    the band of their rails (write_trials)."""
    out = {}
    for (kind, i, j, new), events in plans.items():
        out[(kind, i, j, new)] = []
        for v, event in enumerate(events):
            trial = by_key[f"s{kind}{i}x{j}x{new}x{v // per_shape(cell)}"]
            rail = max(values[trial.key][f"{p.lower()}_rail"] for p in cell.outputs) - trial.marks["written"]
            period = max(event["period"], rail)
            if cell.kind == "flop" and v % per_shape(cell) == OPEN:
                event = dict(event, d_set=period - event["high"])
            out[(kind, i, j, new)].append(dict(event, period=period))
    return out


def write_over(cell, values: dict, by_key: dict, load_index: int, old: int) -> float:
    """Time from a write of OLD at the least slew and the load of LOAD_INDEX to the last of its
    outputs coming within 2% of its rail (the energy window's measure), from the table trial of
    that write: a latch written by D, a flop by CLK."""
    key = f"{'c' if cell.kind == 'flop' else 'd'}0x{load_index}x{old}"
    return max(values[key][f"{p.lower()}_settled"] for p in cell.outputs) - by_key[key].marks["start"]


def recent_histories(cell, values: dict, by_key: dict, loads) -> list[float]:
    """Per load, the time between the write and the measured edge of the RECENT early trials:
    RECENT, or longer where the write's outputs are not yet within 2% of their rails."""
    return [max(RECENT, *(write_over(cell, values, by_key, j, old) for old in (1, 0))) for j in range(len(loads))]


def period_trial(cell, key: str, kind: str, slew: float, load: float, new: int, vdd: float,
                 event: dict) -> Trial:
    """The delays and transitions of a write of NEW on a cell clocked as EVENT says, with its
    outputs read as the edge starts (P_before)."""
    waves, start, _ = kinds.of(cell).period_event(cell, kind, new, slew, **event)
    trial = timed_trial(cell, key, kind, slew, load, new, vdd, waves, start, event["period"])
    trial.measures += [decks.find(key, f"{p.lower()}_before", decks.pin(p), start) for p in cell.outputs]
    return trial


def worked(cell, values: dict, new: int, vdd: float) -> bool:
    """An early trial whose outputs were past the old value's transition threshold (20% or 80%
    of VDD) as its edge started, so that its transition is measured from the old value, and
    whose delays and transitions were all measured."""
    for p in cell.outputs:
        rail = vdd * cell.output_value(p, 1 - new)
        if abs(values[f"{p.lower()}_before"] - rail) > SLEW_LOW * vdd:
            return False
        if any(values.get(f"{p.lower()}_{m}") is None for m in ("delay", "slew")):
            return False
    return True


def lengthened(cell, events: list[dict], shape: int) -> list[dict]:
    """EVENTS with the high pulse, and so the period, of clock SHAPE WIDER_STEP longer: a section
    written by a pulse at its least width can stay undecided for nanoseconds, so that a later
    move of D turns it back. A flop's D set as the master opens follows."""
    out = []
    for v, event in enumerate(events):
        if v // per_shape(cell) == shape:
            event = dict(event, period=event["period"] + WIDER_STEP)
            if event["high"] is not None:
                event["high"] += WIDER_STEP
            if cell.kind == "flop" and v % per_shape(cell) == OPEN:
                event["d_set"] = event["period"] - event["high"]
        out.append(event)
    return out


def clocked_values(cell, slews, loads, vdd, plans: dict, batches) -> tuple[dict, dict, int]:
    """The values of every delay point clocked as PLANS say, keys eKIND I x J x NEW x V. A clock
    shape of a point whose trials did not all work (worked()) is run again lengthened(), up to
    WIDER_STEPS times. Returns the values, the plans run and the count of shapes lengthened."""
    plans, values, again = dict(plans), {}, set()
    todo = sorted((point, shape) for point in plans for shape in range(len(plans[point]) // per_shape(cell)))
    for _ in range(WIDER_STEPS + 1):
        trials = {}
        for point, shape in todo:
            for v in range(shape * per_shape(cell), (shape + 1) * per_shape(cell)):
                kind, i, j, new = point
                trials[(point, shape, v)] = period_trial(cell, f"e{kind}{i}x{j}x{new}x{v}", kind, slews[i], loads[j],
                                                         new, vdd, plans[point][v])
        got = batches.run(list(trials.values()), "early", EARLY_MAY_FAIL)
        failed = sorted({(point, shape) for (point, shape, v), trial in trials.items()
                         if not worked(cell, got[trial.key], point[3], vdd)})
        values |= {trial.key: got[trial.key] for (point, shape, v), trial in trials.items()
                   if (point, shape) not in failed}
        if not failed:
            return values, plans, len(again)
        again |= set(failed)
        for point, shape in failed:
            plans[point] = lengthened(cell, plans[point], shape)
        todo = failed
    raise HistoryError(f"{cell.name}: {len(todo)} clocks {WIDER_STEPS} steps wider still do not work, "
                       f"the first {todo[0]}")


def recent_trials(cell, slews, loads, vdd, recent: list[float]) -> list[Trial]:
    """Every delay point written RECENT[j] before its edge as output_event() writes it, the
    faster on some arcs: keys eKIND I x J x NEW x V after the clocked ones."""
    stimuli = kinds.of(cell)
    first = early_count(cell) - len(variants(cell, RECENT))
    return [delay_trial(cell, f"e{kind}{i}x{j}x{new}x{v}", kind, slew, load, new, vdd, event)
            for kind, *_ in stimuli.arcs(cell) for i, slew in enumerate(slews) for j, load in enumerate(loads)
            for new in (1, 0) for v, event in enumerate(variants(cell, recent[j]), start=first)]


def periods(cell, slews, loads, events: dict) -> list[dict]:
    """The JSON record of EVENTS (ns), by arc kind and new value: at each point, per clock
    shape, the period, the high pulse and, for a latch's GATE arc, the time D moves after GATE
    falls; for a flop, the time D is set before the edge in each clocked trial."""
    rows = []
    step = per_shape(cell)
    for kind, *_ in kinds.of(cell).arcs(cell):
        for new in (1, 0):
            grid = [[events[(kind, i, j, new)] for j in range(len(loads))] for i in range(len(slews))]
            row = {"kind": kind, "new": new}
            for name in ("period", "high", "d_after"):
                if grid[0][0][0].get(name) is not None:
                    row[name] = [[[e[name] * 1e9 for e in point[::step]] for point in line] for line in grid]
            if cell.kind == "flop":
                row["d_set"] = [[[e["d_set"] * 1e9 for e in point] for point in line] for line in grid]
            rows.append(row)
    return rows


def sweep_trials(cell, slews, loads, vdd) -> list[Trial]:
    """SWEEP_POINT written at each of SWEEP, keys wKIND N x NEW x V."""
    i, j = SWEEP_POINT
    out = []
    for kind, *_ in kinds.of(cell).arcs(cell):
        for n, history in enumerate(SWEEP):
            for new in (1, 0):
                for v, event in enumerate(variants(cell, history)):
                    key = f"w{kind}{n}x{new}x{v}"
                    out.append(delay_trial(cell, key, kind, slews[i], loads[j], new, vdd, event))
    return out


def pause_trials(cell, slews, loads, vdd) -> list[Trial]:
    """A flop's writes with D set PAUSE before the edge at every point, keys aI x J x NEW. A
    latch's table trials already start settled, so it has none."""
    if cell.kind != "flop":
        return []
    return [delay_trial(cell, f"a{i}x{j}x{new}", "c", slew, load, new, vdd, {"history": PAUSE})
            for i, slew in enumerate(slews) for j, load in enumerate(loads) for new in (1, 0)]


def edge_name(cell, pin: str, new: int) -> str:
    return "rise" if cell.output_value(pin, new) else "fall"


def arc_kind(cell, arc: dict) -> str:
    """The trial letter of the arc whose related pin ARC has."""
    return next(kind for kind, related, *_ in kinds.of(cell).arcs(cell) if related == arc["related_pin"])


def entries(cell, arc: dict, count: int):
    """(Liberty table, measure name, the keys of a point's COUNT early trials and its pause
    trial) of each delay and transition table of ARC."""
    kind, name = arc_kind(cell, arc), arc["pin"].lower()
    for new in (1, 0):
        edge = edge_name(cell, arc["pin"], new)
        def keys(i, j, new=new):
            paused = [f"a{i}x{j}x{new}"] if cell.kind == "flop" else []
            return [f"e{kind}{i}x{j}x{new}x{v}" for v in range(count)] + paused
        yield f"cell_{edge}", f"{name}_delay", keys
        yield f"{edge}_transition", f"{name}_slew", keys


def early_count(cell) -> int:
    """The number of early trials at a point: two clock shapes and RECENT, each with the flop's
    two D set times or the latch's one."""
    return 3 * per_shape(cell)


def early_delays(cell, delays: list[dict], values: dict) -> list[dict]:
    """DELAYS (the Liberty's arcs, ns) with each entry the least of its own, the early trials'
    and, for a flop, the trial's after a pause at that point."""
    out = []
    for arc in delays:
        early = dict(arc)
        for table, measure, keys in entries(cell, arc, early_count(cell)):
            early[table] = [[min([value] + [values[key][measure] * 1e9 for key in keys(i, j)])
                             for j, value in enumerate(row)] for i, row in enumerate(arc[table])]
        out.append(early)
    return out


def late(cell, delays: list[dict], slews, loads, values: dict) -> list[dict]:
    """For each table of DELAYS (ns), the entry that an early trial, or a trial after a pause,
    exceeds by the largest share: what setup analysis on the Liberty misses."""
    out = []
    for arc in delays:
        for table, measure, keys in entries(cell, arc, early_count(cell)):
            ratio, i, j, key = max((values[key][measure] * 1e9 / arc[table][i][j], i, j, key)
                                   for i in range(len(slews)) for j in range(len(loads)) for key in keys(i, j))
            out.append({"related_pin": arc["related_pin"], "pin": arc["pin"], "table": table,
                        "ratio": ratio, "slew_ns": slews[i] * 1e9, "load_pf": loads[j] * 1e12,
                        "after": "pause" if key.startswith("a") else "short period"})
    return out


def sweep(cell, early: list[dict], values: dict) -> list[dict]:
    """At SWEEP_POINT, each arc's delay (ns) after each of SWEEP beside the early bound. A later
    write faster than the bound by more than BOUND_SLACK fails."""
    i, j = SWEEP_POINT
    count = len(variants(cell, SWEEP[0]))
    rows = []
    for arc in early:
        kind = arc_kind(cell, arc)
        for new in (1, 0):
            edge = edge_name(cell, arc["pin"], new)
            bound = arc[f"cell_{edge}"][i][j]
            name = f"{arc['pin'].lower()}_delay"
            later = [min(values[f"w{kind}{n}x{new}x{v}"][name] * 1e9 for v in range(count)) for n in range(len(SWEEP))]
            for history, delay in zip(SWEEP, later):
                if delay < bound * (1 - BOUND_SLACK):
                    raise HistoryError(f"{cell.name}: {arc['related_pin']} to {arc['pin']} {edge}: "
                                       f"{delay:.4g} ns written {history * 1e9:g} ns before the edge, "
                                       f"below the early bound {bound:.4g} ns")
            rows.append({"related_pin": arc["related_pin"], "pin": arc["pin"], "edge": edge,
                         "early": bound, "later_ns": [h * 1e9 for h in SWEEP], "later": later})
    return rows


def pause(cell, delays: list[dict], slews, loads, values: dict) -> list[dict]:
    """A flop's delay tables after a pause (ns), by arc and edge."""
    if cell.kind != "flop":
        return []
    rows = []
    for arc in delays:
        for new in (1, 0):
            edge = edge_name(cell, arc["pin"], new)
            rows.append({"related_pin": arc["related_pin"], "pin": arc["pin"], "edge": edge,
                         "after_pause": [[values[f"a{i}x{j}x{new}"][f"{arc['pin'].lower()}_delay"] * 1e9
                                          for j in range(len(loads))] for i in range(len(slews))]})
    return rows


# hold at every write

def check_holds(tables: list, batches, may_fail: tuple[str, ...] = ()) -> list[dict]:
    """Try every hold point of TABLES at its value with the kept value written as each table's
    checks() say; search a point again for a write that fails there, from its value up, and keep
    the larger answer in the table's search. Returns what was tried, by table and point."""
    pairs, asked = [], []
    for table in (t for t in tables if t.checks is not None):
        for (i, j), search in table.searches.items():
            for how, history in table.checks(i, j, search.answer):
                made = table.later(i, j, search.answer, f"k{len(pairs)}", how, history)
                pairs.append(constraints.pair(made, i, j))
                asked.append((table, i, j, how, history))
    twins = {}
    for table in tables:
        twins.update(table.twins)
    values = constraints.run_pairs(batches, pairs, "hold_checks", may_fail, twins)
    failed = [point for (trial, _), v, point in zip(pairs, values, asked) if not point[0].verdict(trial, v)]
    again = [research(*point) for point in failed]
    if again:
        constraints.solve(again, batches, "hold_again", may_fail)
    for (table, i, j, *_), one in zip(failed, again):
        point = table.searches[(i, j)]
        # the larger answer stands as the point's: a search's answer is its passing end
        point.hi = max(point.answer, one.searches[(0, 0)].answer)
    binding = {(id(table), i, j, how, history) for table, i, j, how, history in failed}
    return [{"table": table.name, "row": i, "column": j, "written_by": how,
             "history_ns": None if history is None else history * 1e9,
             "binds": (id(table), i, j, how, history) in binding}
            for table, i, j, how, history in asked]


def research(table, i: int, j: int, how: str, history) -> constraints.Table:
    """A one-point table that searches point (I, J) of TABLE again, the kept value written as
    HOW and HISTORY say, from its answer up."""
    value = table.searches[(i, j)].answer

    def make(_, __, v, key):
        made = table.later(i, j, v, key, how, history)
        (made[0] if isinstance(made, tuple) else made).marks.update(row=i, column=j)
        return made

    return constraints.Table(f"{table.name}[{i},{j}]@{how}{history}", [table.rows[i]], [table.columns[j]],
                             (value, value + RESEARCH_WIDTH), make=make, verdict=table.verdict, moves=table.moves,
                             upward=table.upward, twins=table.twins)
