"""The time since a write in the characterisation.

A hardened section's degraded levels creep toward their rails for microseconds after a write,
so a cell written a few nanoseconds before an edge is overwritten faster, and disturbed more
easily while it closes, than a settled one. Hold is searched with the kept value written
RECENT before the closing edge and checked at each later write; where one of them needs more,
that point is searched again and the larger value kept. The hold-analysis Liberty takes each
delay and transition as the least of the table trial's and those of cells written RECENT
before the edge (or as soon after it as the write's outputs are within 2% of their rails where
that takes longer) and, for a flop, of the cell whose D was set a PAUSE before the edge: its
settled master drives the slave faster on some arcs and slower on others, so its delays are
reported beside the Liberty's too. One point of each arc is also taken after LATER writes, and
the early figures must bound them.
"""

from persistcells.characterise import constraints, kinds
from persistcells.characterise import deck as decks
from persistcells.characterise.deck import Trial
from persistcells.characterise.events import (FLOP_D_SET, LATER, PAUSE, RECENT, output_measures,
                                              settle, tmax)

STEP_SHARE = 2000            # a trial after a long history steps at most its history over this ...
FINE_STEP = 10e-12           # ... but for corners this far apart
FINE_BEFORE, FINE_AFTER = 2e-9, 4e-9    # around its measured edge
BOUND_SLACK = 0.005          # a later write may be this share faster than the early bound
SWEEP_POINT = (0, 0)         # slew and load index of the LATER trials
RESEARCH_WIDTH = 0.5e-9      # bracket above the recent hold of a point searched again


class HistoryError(RuntimeError):
    """Early figures that do not bound a later write."""


def coarse(history: float, slew: float) -> float:
    """The step cap of a trial after HISTORY: tmax() or the history over STEP_SHARE."""
    return max(tmax(slew), history / STEP_SHARE)


def fine(trial: Trial) -> Trial:
    """TRIAL with corners every FINE_STEP from FINE_BEFORE before its measured edge to
    FINE_AFTER after it, so that its edge steps as finely at every history."""
    edge = trial.marks["start"]
    trial.waves["MARK"] = decks.marks(edge - FINE_BEFORE, edge + FINE_AFTER, FINE_STEP)
    return trial


def variants(cell, history: float) -> list[dict]:
    """Keyword sets of output_event() for a write HISTORY before the edge: the latch's old value
    written then; the flop's slave written then, with D set at each of FLOP_D_SET."""
    if cell.kind == "latch":
        return [{"history": history}]
    return [{"slave": history, "history": d} for d in FLOP_D_SET]


def delay_trial(cell, key: str, kind: str, slew: float, load: float, new: int, vdd: float,
                event: dict) -> Trial:
    """The delays and transitions of one write of NEW, with the keywords EVENT."""
    stimuli = kinds.of(cell)
    waves, start, _ = stimuli.output_event(cell, kind, new, slew, **event)
    pin = cell.clock if kind != "d" else cell.data
    direction = "RISE" if kind != "d" or new else "FALL"
    trial = Trial(key, waves, load, start + decks.ramp(slew) + settle(load), coarse(max(event.values()), slew))
    trial.measures = output_measures(cell, key, pin, direction, new, start - 1e-12, vdd)
    trial.marks.update(start=start)
    return fine(trial) if trial.tmax > tmax(slew) else trial


def write_over(cell, values: dict, by_key: dict, load_index: int, old: int) -> float:
    """Time from a write of OLD at the least slew and the load of LOAD_INDEX to the last of its
    outputs coming within 2% of its rail (the energy window's measure), from the table trial of
    that write: a latch written by D, a flop by CLK."""
    key = f"{'c' if cell.kind == 'flop' else 'd'}0x{load_index}x{old}"
    return max(values[key][f"{p.lower()}_settled"] for p in cell.outputs) - by_key[key].marks["start"]


def early_histories(cell, values: dict, by_key: dict, loads) -> list[float]:
    """Per load, the time between the write and the measured edge of the early trials: RECENT,
    or longer where the write's outputs are not yet at their rails, because the Liberty's delays
    start from outputs at a rail."""
    return [max(RECENT, *(write_over(cell, values, by_key, j, old) for old in (1, 0))) for j in range(len(loads))]


def early_trials(cell, slews, loads, vdd, histories: list[float]) -> list[Trial]:
    """Every delay point written HISTORIES[load] before its edge, keys eKIND I x J x NEW x V."""
    out = []
    for kind, *_ in kinds.of(cell).arcs(cell):
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                for new in (1, 0):
                    for v, event in enumerate(variants(cell, histories[j])):
                        out.append(delay_trial(cell, f"e{kind}{i}x{j}x{new}x{v}", kind, slew, load, new, vdd, event))
    return out


def sweep_trials(cell, slews, loads, vdd) -> list[Trial]:
    """SWEEP_POINT written at each of LATER, keys wKIND N x NEW x V."""
    i, j = SWEEP_POINT
    out = []
    for kind, *_ in kinds.of(cell).arcs(cell):
        for n, history in enumerate(LATER):
            for new in (1, 0):
                for v, event in enumerate(variants(cell, history)):
                    out.append(delay_trial(cell, f"w{kind}{n}x{new}x{v}", kind, slews[i], loads[j], new, vdd, event))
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


def entries(cell, arc: dict):
    """(Liberty table, measure name, the keys of a point's early and pause trials) of each delay
    and transition table of ARC."""
    kind, name = arc_kind(cell, arc), arc["pin"].lower()
    count = len(variants(cell, RECENT))
    for new in (1, 0):
        edge = edge_name(cell, arc["pin"], new)
        def keys(i, j, new=new):
            paused = [f"a{i}x{j}x{new}"] if cell.kind == "flop" else []
            return [f"e{kind}{i}x{j}x{new}x{v}" for v in range(count)] + paused
        yield f"cell_{edge}", f"{name}_delay", keys
        yield f"{edge}_transition", f"{name}_slew", keys


def early_delays(cell, delays: list[dict], values: dict) -> list[dict]:
    """DELAYS (the Liberty's arcs, ns) with each entry the least of its own, the early trials'
    and, for a flop, the trial's after a pause at that point."""
    out = []
    for arc in delays:
        early = dict(arc)
        for table, measure, keys in entries(cell, arc):
            early[table] = [[min([value] + [values[key][measure] * 1e9 for key in keys(i, j)])
                             for j, value in enumerate(row)] for i, row in enumerate(arc[table])]
        out.append(early)
    return out


def late(cell, delays: list[dict], slews, loads, values: dict) -> list[dict]:
    """For each table of DELAYS (ns), the entry that a trial written shortly before, or after a
    pause, exceeds by the largest share: what setup analysis on the Liberty misses."""
    out = []
    for arc in delays:
        for table, measure, keys in entries(cell, arc):
            ratio, i, j, key = max((values[key][measure] * 1e9 / arc[table][i][j], i, j, key)
                                   for i in range(len(slews)) for j in range(len(loads)) for key in keys(i, j))
            out.append({"related_pin": arc["related_pin"], "pin": arc["pin"], "table": table,
                        "ratio": ratio, "slew_ns": slews[i] * 1e9, "load_pf": loads[j] * 1e12,
                        "after": "pause" if key.startswith("a") else "recent write"})
    return out


def sweep(cell, early: list[dict], values: dict) -> list[dict]:
    """At SWEEP_POINT, each arc's delay (ns) after each of LATER beside the early bound. A later
    write faster than the bound by more than BOUND_SLACK fails."""
    i, j = SWEEP_POINT
    count = len(variants(cell, RECENT))
    rows = []
    for arc in early:
        kind = arc_kind(cell, arc)
        for new in (1, 0):
            edge = edge_name(cell, arc["pin"], new)
            bound = arc[f"cell_{edge}"][i][j]
            later = [min(values[f"w{kind}{n}x{new}x{v}"][f"{arc['pin'].lower()}_delay"] * 1e9 for v in range(count))
                     for n in range(len(LATER))]
            for history, delay in zip(LATER, later):
                if delay < bound * (1 - BOUND_SLACK):
                    raise HistoryError(f"{cell.name}: {arc['related_pin']} to {arc['pin']} {edge}: "
                                       f"{delay:.4g} ns written {history * 1e9:g} ns before the edge, "
                                       f"below the early bound {bound:.4g} ns")
            rows.append({"related_pin": arc["related_pin"], "pin": arc["pin"], "edge": edge,
                         "early": bound, "later_ns": [h * 1e9 for h in LATER], "later": later})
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


def check_holds(tables: list, batches, histories: tuple) -> list[dict]:
    """Try every hold point of TABLES at its value with the kept value written at each of
    HISTORIES; search a point again for a history that fails there, from its value up, and keep
    the larger answer in the table's search. Returns what was tried, by table and point."""
    trials, asked = [], []
    for table in (t for t in tables if t.later is not None):
        for (i, j), search in table.searches.items():
            for history in histories:
                trial = table.later(i, j, search.answer, f"k{len(trials)}", history)
                trial.marks.update(row=i, column=j)
                trials.append(trial)
                asked.append((table, i, j, history))
    values = batches.run(trials, "hold_checks", ("q_cross", "q_n_cross"))
    failed = [point for trial, point in zip(trials, asked) if not point[0].verdict(trial, values[trial.key])]
    again = [research(*point) for point in failed]
    if again:
        constraints.solve(again, batches, "hold_again", ("q_cross", "q_n_cross"))
    for (table, i, j, _), one in zip(failed, again):
        point = table.searches[(i, j)]
        # the larger answer stands as the point's: a search's answer is its passing end
        point.hi = max(point.answer, one.searches[(0, 0)].answer)
    binding = {(id(table), i, j, history) for table, i, j, history in failed}
    return [{"table": table.name, "row": i, "column": j, "history_ns": None if history is None else history * 1e9,
             "binds": (id(table), i, j, history) in binding}
            for table, i, j, history in asked]


def research(table, i: int, j: int, history) -> constraints.Table:
    """A one-point table that searches point (I, J) of TABLE again, the kept value written
    HISTORY before, from the recent answer up."""
    value = table.searches[(i, j)].answer

    def make(_, __, v, key):
        trial = table.later(i, j, v, key, history)
        trial.marks.update(row=i, column=j)
        return trial

    return constraints.Table(f"{table.name}[{i},{j}]@{history}", [table.rows[i]], [table.columns[j]],
                             (value, value + RESEARCH_WIDTH), make=make, verdict=table.verdict)
