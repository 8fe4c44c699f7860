"""Characterise one cell at one corner from its extracted netlist and write the JSON that the
Liberty writer reads.

    python -m persistcells.characterise hx_dlxp_1 --corner tt --out build/char/tt/hx_dlxp_1.json
"""

import argparse
import json
import math
import sys
from pathlib import Path

from persistcells import liberty, ngspice
from persistcells.characterise import cell as cells
from persistcells.characterise import constraints, delays, energy, events, history, kinds, leakage
from persistcells.characterise.runner import Batches
from persistcells.characterise.search import SearchError
from persistcells.characterise.judge import JudgeError

REPO = Path(__file__).resolve().parents[2]
KIT_CELL = {"latch": "sg13g2_dlhq_1", "flop": "sg13g2_dfrbp_1"}
# three of the kit's four constraint slews: its smallest, its second and its largest
CONSTRAINT_POINTS = (0, 1, 3)
# crossings that a failing trial never makes
MAY_FAIL = ("q_cross", "q_n_cross",
            *(f"{p}_{m}" for p in ("q", "q_n") for m in ("half_first", "half_last", "band_in")))


class CharacteriseError(RuntimeError):
    """A characterisation that cannot finish."""


def grids(cell: cells.Cell, corner: str):
    """The kit's own index values (s, F) of the kit cell that this cell replaces."""
    index = liberty.kit_index(corner, KIT_CELL[cell.kind])
    slews = [v * 1e-9 for v in index["slew"]]
    loads = [v * 1e-12 for v in index["load"]]
    constraint = [index["constraint"][k] * 1e-9 for k in CONSTRAINT_POINTS]
    return slews, loads, constraint


def characterise(cell: cells.Cell, corner: ngspice.Corner, folder: Path, processes=None) -> dict:
    stimuli = kinds.of(cell)
    vdd = corner.vdd
    slews, loads, cslews = grids(cell, corner.name)
    batches = Batches(cell, corner, folder, processes)

    leaks = leakage.measure(cell, corner, batches, folder / "leakage")

    # tables, references, input events and tail runs are independent: one batch
    trials = delays.trials(cell, slews, loads, vdd)
    trials += stimuli.reference_trials(cell, cslews, vdd)
    pin_events = [g[edge] for g in stimuli.pin_groups(cell) for edge in ("rise", "fall")]
    for event in pin_events:
        pin = events.event_pin(cell, event)
        for i, slew in enumerate(slews):
            waves, start, _ = stimuli.pin_event(cell, event, slew)
            trials.append(events.pin_event_trial(f"{events.event_key(event)}x{i}", pin, waves, start, slew))
    # one long run after each write, for the tail current it leaves
    tails = {}
    for kind, *_ in stimuli.arcs(cell):
        for new in (1, 0):
            waves, start, _ = stimuli.output_event(cell, kind, new, slews[0])
            tails[(kind, new)] = energy.tail_trial(f"l{kind}{new}", waves, start)
    trials += list(tails.values())
    # the same arcs written a long time before their edges
    trials += history.sweep_trials(cell, slews, loads, vdd) + history.pause_trials(cell, slews, loads, vdd)
    by_key = {t.key: t for t in trials}
    values = batches.run(trials, "tables")

    refs = stimuli.references(cell, cslews, values)
    tables = stimuli.constraint_tables(cell, cslews, refs, vdd)
    constraints.solve(tables, batches, "constraints", MAY_FAIL)
    # hold searched with the value written as late as setup allows, then at every later write
    holds = stimuli.hold_tables(cell, cslews, {t.name: t.values() for t in tables}, vdd)
    constraints.solve(holds, batches, "hold", MAY_FAIL)
    hold_checks = history.check_holds(holds, batches, MAY_FAIL)
    tables += holds
    seconds = {t.name: t.values() for t in tables}
    by_name = {name: [[v * 1e9 for v in row] for row in rows] for name, rows in seconds.items()}
    # the arcs of a cell clocked at its shortest period, once the write before has settled
    plans = history.clock_plans(cell, slews, loads, cslews, seconds)
    writes = history.write_trials(cell, slews, loads, vdd, plans)
    values |= batches.run(writes, "writes")
    clocked = history.settled(cell, plans, {t.key: t for t in writes}, values)
    timed, clocked, lengthened = history.clocked_values(cell, slews, loads, vdd, clocked, batches)
    recent = history.recent_histories(cell, values, by_key, loads)
    values |= timed | batches.run(history.recent_trials(cell, slews, loads, vdd, recent), "recent")
    arcs = delays.tables(cell, slews, loads, values)
    early = history.early_delays(cell, arcs, values)

    result = {
        "cell": cell.name, "corner": corner.name, "kind": cell.kind, "area": cell.area,
        "clock": cell.clock, "data": cell.data, "outputs": dict(cell.outputs),
        "index": {"slew": [s * 1e9 for s in slews], "load": [c * 1e12 for c in loads],
                  "constraint": [s * 1e9 for s in cslews]},
        "delays": arcs,
        "early_delays": early,
        "history": {"early": "period", "period": history.periods(cell, slews, loads, clocked),
                    "lengthened": lengthened,
                    "recent_ns": [h * 1e9 for h in recent],
                    "pause_us": events.PAUSE * 1e6,
                    "sweep_d_set_ns": [d * 1e9 for d in events.FLOP_D_SET] if cell.kind == "flop" else [],
                    "sweep": history.sweep(cell, early, values),
                    "pause": history.pause(cell, arcs, slews, loads, values),
                    "late": history.late(cell, arcs, slews, loads, values),
                    "hold_checks": hold_checks},
        "constraints": stimuli.constraint_json(cell, by_name),
        "power": output_power(cell, slews, loads, values, by_key, vdd)
                 + pin_power(cell, slews, values, by_key, vdd),
        "inputs": capacitances(cell, values, vdd),
        "leakage": [{"when": row["when"], "value": row["value"]} for row in leaks],
        "cell_leakage_power": sum(row["value"] for row in leaks) / len(leaks),
        "energy_window_ns_after": energy.ENERGY_AFTER * 1e9,
        "write_tail": [{"write": "".join(str(x) for x in k), "after_us": [round(t * 1e6, 6) for t in energy.TAIL_TIMES],
                        "current_ua": [i * 1e6 for i in energy.tail_currents(values[run.key])]}
                       for k, run in tails.items()],
        "runs": batches.tally.trials, "processes": batches.tally.processes,
        "seconds": round(batches.tally.seconds(), 1),
    }
    return result


def output_power(cell, slews, loads, values, by_key, vdd) -> list:
    """Energy of each write over its window. Every output that switches carries the whole
    event's energy, as the kit's flops give it on Q and Q_N alike."""
    out = []
    for kind, related, *_ in kinds.of(cell).arcs(cell):
        event = {}
        for new in (1, 0):
            rising = sum(cell.output_value(p, new) for p in cell.outputs)
            table = []
            for i in range(len(slews)):
                row = []
                for j, load in enumerate(loads):
                    key = f"{kind}{i}x{j}x{new}"
                    marks = by_key[key].marks
                    end = energy.window_end(values[key], events.output_edges(cell, new), marks["start"], marks["ramp"])
                    e = energy.internal(-values[key]["supply"], -values[key]["end_current"], end - marks["start"],
                                        vdd, load * rising)
                    row.append(e * 1e12)
                table.append(row)
            event[new] = table
        for pin, role in cell.outputs.items():
            rising = 1 if role == "IQ" else 0
            out.append({"pin": pin, "related_pin": related,
                        "rise_power": event[rising], "fall_power": event[1 - rising]})
    return out


def pin_power(cell, slews, values, by_key, vdd) -> list:
    """Energy of the input events that change no output, by the state they happen in."""
    stimuli = kinds.of(cell)
    out = []
    for group in stimuli.pin_groups(cell):
        row = {}
        for edge in ("rise", "fall"):
            event = group[edge]
            powers = []
            for i in range(len(slews)):
                key = f"{events.event_key(event)}x{i}"
                marks = by_key[key].marks
                end = energy.window_end(values[key], (), marks["start"], marks["ramp"])
                e = energy.internal(-values[key]["supply"], -values[key]["end_current"], end - marks["start"], vdd, 0.0)
                powers.append(e * 1e12)
            row[f"{edge}_power"] = powers
        out.append({"pin": group["pin"], "when": group["when"], **row})
    return out


def capacitances(cell, values, vdd) -> dict:
    """Charge over swing into each input, at the smallest slew and load, in every state."""
    stimuli = kinds.of(cell)
    rises = {cell.data: [], cell.clock: []}
    falls = {cell.data: [], cell.clock: []}
    for new in (1, 0):
        # a write moves the clock up, or the data pin to the new value
        for kind, pin, *_ in stimuli.arcs(cell):
            q = values[f"{kind}0x0x{new}"]["input"]
            (rises if pin == cell.clock or new else falls)[pin].append(q)
    for group in stimuli.pin_groups(cell):
        rises[group["pin"]].append(values[f"{events.event_key(group['rise'])}x0"]["input"])
        falls[group["pin"]].append(values[f"{events.event_key(group['fall'])}x0"]["input"])
    out = {}
    for pin in (cell.data, cell.clock):
        rise = [-q / vdd * 1e12 for q in rises[pin]]
        fall = [q / vdd * 1e12 for q in falls[pin]]
        if min(rise + fall) <= 0:
            raise CharacteriseError(f"{cell.name}: {pin} draws no charge in some state")
        out[pin] = {"rise_capacitance": max(rise), "fall_capacitance": max(fall),
                    "rise_capacitance_range": [min(rise), max(rise)],
                    "fall_capacitance_range": [min(fall), max(fall)]}
    return out


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m persistcells.characterise", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--runs", default=None, help="run folders (default build/char/runs/CORNER/CELL)")
    parser.add_argument("--processes", type=int, default=None)
    args = parser.parse_args(argv)
    try:
        corner = ngspice.corners().get(args.corner)
        if corner is None:
            raise CharacteriseError(f"unknown corner {args.corner}")
        cell = cells.load(args.cell)
        folder = Path(args.runs or REPO / "build" / "char" / "runs" / corner.name / cell.name)
        result = characterise(cell, corner, folder, args.processes)
    except (cells.CellError, ngspice.NgspiceError, liberty.LibertyError, SearchError, JudgeError,
            leakage.LeakageError, history.HistoryError, CharacteriseError, ValueError,
            KeyError) as err:
        print(f"characterise: error: {err}", file=sys.stderr)
        return 1
    rows = result["delays"] + result["early_delays"] + result["constraints"] + result["power"]
    rows += result["leakage"]
    rows += [{"pin": pin, **caps} for pin, caps in result["inputs"].items()]
    for row in rows:
        for v in row.values():
            if isinstance(v, (list, float)) and not all(math.isfinite(x) for x in flat([v])):
                print(f"characterise: error: a figure of {row.get('pin', row.get('when'))} is not finite",
                      file=sys.stderr)
                return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    print(f"characterise: {cell.name} {corner.name}: {result['runs']} ngspice runs in "
          f"{result['processes']} processes, {result['seconds']} s -> {out}")
    return 0


def flat(v):
    for x in v:
        if isinstance(x, list):
            yield from flat(x)
        else:
            yield x


if __name__ == "__main__":
    sys.exit(main())
