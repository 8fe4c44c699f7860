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
from persistcells.characterise import constraints, delays, energy, latch, leakage
from persistcells.characterise.runner import Batches
from persistcells.characterise.search import SearchError
from persistcells.characterise.judge import JudgeError

REPO = Path(__file__).resolve().parents[2]
KIT_CELL = {"latch": "sg13g2_dlhq_1", "flop": "sg13g2_dfrbp_1"}
# three of the kit's four constraint slews: its smallest, its second and its largest
CONSTRAINT_POINTS = (0, 1, 3)
PIN_EVENTS = ("d_rise", "d_fall", "gate_rise", "gate_fall")
MAY_FAIL = ("q_cross", "q_n_cross")


class CharacteriseError(RuntimeError):
    """A characterisation that cannot finish."""


def grids(cell: cells.Cell, corner: str):
    """The kit's own index values (s, F) of the kit cell that this cell replaces."""
    index = liberty.kit_index(corner, KIT_CELL[cell.kind])
    slews = [v * 1e-9 for v in index["slew"]]
    loads = [v * 1e-12 for v in index["load"]]
    constraint = [index["constraint"][k] * 1e-9 for k in CONSTRAINT_POINTS]
    return slews, loads, constraint


def state_key(state: dict, cell: cells.Cell) -> tuple:
    return state[cell.data], state[cell.clock], state["stored"]


def characterise(cell: cells.Cell, corner: ngspice.Corner, folder: Path, processes=None) -> dict:
    if cell.kind != "latch":
        raise CharacteriseError(f"{cell.name}: kind {cell.kind} has no stimuli yet")
    vdd = corner.vdd
    slews, loads, cslews = grids(cell, corner.name)
    batches = Batches(cell, corner, folder, processes)

    leaks = leakage.measure(cell, corner, batches, folder / "leakage")
    leak_current = {state_key(row["state"], cell): row["value"] * 1e-12 / vdd for row in leaks}

    # tables, references, input events and long runs are independent: one batch
    trials = delays.latch_trials(cell, slews, loads, vdd)
    trials += latch.reference_trials(cell, cslews, vdd)
    events = [(e, s) for e in PIN_EVENTS for s in (0, 1)]
    for e, stored in events:
        trials += [latch.pin_event_trial(cell, f"p{e.replace('_', '')}{stored}x{i}", e, stored, slew)
                   for i, slew in enumerate(slews)]
    long_runs = {}
    for kind in ("d", "g"):
        for new in (1, 0):
            waves, start, after = latch.output_event(cell, kind, new, slews[0])
            long_runs[(kind, new)] = (energy.long_trial(f"l{kind}{new}", waves, start), after)
    for e, stored in events:
        waves, start, after = latch.pin_event(cell, e, stored, slews[0])
        long_runs[(e, stored)] = (energy.long_trial(f"l{e.replace('_', '')}{stored}", waves, start), after)
    trials += [t for t, _ in long_runs.values()]
    values = batches.run(trials, "tables")

    tails = {}
    for key, (trial, after) in long_runs.items():
        current = leak_current[state_key(after, cell)]
        tails[key] = energy.Tail(energy.charges(values[trial.key]), current, vdd,
                                 f"{cell.name} {corner.name} {key}")

    refs = latch.references(cell, cslews, values)
    tables = latch.constraint_tables(cell, cslews, refs, vdd)
    constraints.solve(tables, batches, "constraints", MAY_FAIL)

    by_key = {t.key: t for t in trials}
    result = {
        "cell": cell.name, "corner": corner.name, "kind": cell.kind, "area": cell.area,
        "clock": cell.clock, "data": cell.data, "outputs": dict(cell.outputs),
        "index": {"slew": [s * 1e9 for s in slews], "load": [c * 1e12 for c in loads],
                  "constraint": [s * 1e9 for s in cslews]},
        "delays": delays.latch_tables(cell, slews, loads, values),
        "constraints": constraint_json(cell, tables),
        "power": output_power(cell, slews, loads, values, by_key, leak_current, tails, vdd)
                 + pin_power(cell, slews, values, by_key, leak_current, tails, vdd),
        "inputs": capacitances(cell, values, vdd),
        "leakage": [{"when": row["when"], "value": row["value"]} for row in leaks],
        "cell_leakage_power": sum(row["value"] for row in leaks) / len(leaks),
        "tails": {f"{k[0]}{k[1]}": {"back_near_s": t.end} for k, t in tails.items()},
        "runs": batches.tally.trials, "processes": batches.tally.processes,
        "seconds": round(batches.tally.seconds(), 1),
    }
    return result


def constraint_json(cell, tables) -> list:
    by_name = {t.name: [[v * 1e9 for v in row] for row in t.values()] for t in tables}
    out = []
    for kind in ("setup", "hold"):
        out.append({"pin": cell.data, "related_pin": cell.clock, "timing_type": f"{kind}_falling",
                    "rise_constraint": by_name[f"{kind}_rise"],
                    "fall_constraint": by_name[f"{kind}_fall"]})
    # the pulse that writes either value
    widths = [max(a, b) for a, b in zip(by_name["pulse_1"][0], by_name["pulse_0"][0])]
    out.append({"pin": cell.clock, "related_pin": cell.clock, "timing_type": "min_pulse_width",
                "rise_constraint": widths})
    return out


def output_power(cell, slews, loads, values, by_key, leak_current, tails, vdd) -> list:
    """Energy of each write. Every output that switches carries the whole event's energy, as
    the kit's flops give it on Q and Q_N alike."""
    out = []
    for kind, related in (("d", cell.data), ("g", cell.clock)):
        event = {}
        for new in (1, 0):
            after = (new, 1, new)
            rising = sum(cell.output_value(p, new) for p in cell.outputs)
            table = []
            for i in range(len(slews)):
                row = []
                for j, load in enumerate(loads):
                    key = f"{kind}{i}x{j}x{new}"
                    window = by_key[key].marks["window"]
                    e = energy.internal(-values[key]["supply"], window, leak_current[after], vdd,
                                        load * rising, tails[(kind, new)].after(window))
                    row.append(e * 1e12)
                table.append(row)
            event[new] = table
        for pin, role in cell.outputs.items():
            rising = 1 if role == "IQ" else 0
            out.append({"pin": pin, "related_pin": related,
                        "rise_power": event[rising], "fall_power": event[1 - rising]})
    return out


def pin_power(cell, slews, values, by_key, leak_current, tails, vdd) -> list:
    """Energy of the input events that change no output, by the state they happen in."""
    q = next(p for p, role in cell.outputs.items() if role == "IQ")
    out = []
    for pin, prefix, rise, fall in ((cell.data, "d", "d_rise", "d_fall"),
                                    (cell.clock, "g", "gate_rise", "gate_fall")):
        for stored in (1, 0):
            row = {}
            for edge, event in (("rise", rise), ("fall", fall)):
                _, _, after = latch.pin_event(cell, event, stored, slews[0])
                current = leak_current[state_key(after, cell)]
                powers = []
                for i in range(len(slews)):
                    key = f"p{event.replace('_', '')}{stored}x{i}"
                    window = by_key[key].marks["window"]
                    e = energy.internal(-values[key]["supply"], window, current, vdd, 0.0,
                                        tails[(event, stored)].after(window))
                    powers.append(e * 1e12)
                row[f"{edge}_power"] = powers
            if pin == cell.data:
                condition = f"!{cell.clock}&{q}" if stored else f"!{cell.clock}&!{q}"
            else:
                condition = f"{cell.data}&{q}" if stored else f"!{cell.data}&!{q}"
            out.append({"pin": pin, "when": condition, **row})
    return out


def capacitances(cell, values, vdd) -> dict:
    """Charge over swing into each input, at the smallest slew and load, in every state."""
    rises = {cell.data: [], cell.clock: []}
    falls = {cell.data: [], cell.clock: []}
    for new in (1, 0):
        for kind, pin in (("d", cell.data), ("g", cell.clock)):
            q = values[f"{kind}0x0x{new}"]["input"]
            (rises if kind == "g" or new else falls)[pin].append(q)
    for event in PIN_EVENTS:
        pin = cell.data if event.startswith("d_") else cell.clock
        for stored in (1, 0):
            q = values[f"p{event.replace('_', '')}{stored}x0"]["input"]
            (rises if event.endswith("rise") else falls)[pin].append(q)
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
            energy.EnergyError, leakage.LeakageError, CharacteriseError, ValueError, KeyError) as err:
        print(f"characterise: error: {err}", file=sys.stderr)
        return 1
    rows = result["delays"] + result["constraints"] + result["power"] + result["leakage"]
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
