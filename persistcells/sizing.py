"""The sizing study of the hardened flop: the figures of each section variant on its extracted
netlist, kept as one JSON file per variant, stage and corner, and the table of doc/sizing.md.

    python -m persistcells.sizing run STAGE CORNER CELL ...     figures of each CELL into build/sizing/
    python -m persistcells.sizing widen CELL KINDS FACTOR       CELL's extracted netlist with devices widened
    python -m persistcells.sizing table CELL ...                the table of the cells' figures

A CELL is hx_dfxp_1 (the committed flop, build/extracted/), a variant of `make variants`
extracted by `signoff extract signoff/variants.toml`, or a widened netlist: the extracted cell
with its pass devices or clock inverters widened in place and its wiring as drawn, an estimate
of a lever before it is laid out. The benches run as signoff runs them, in
an environment of its variables with the header of ngspice.header(); each stage is a counted
run with fixed seeds. Stages:

    toggle    toggle.measure: divide-by-two rate against the kit flop's, strict and steady
    after     the least charge that flips each node 0.5 ns after a write, both D levels (qcrit)
    qcrit     qcrit.measure: every figure of the qcrit bench with hard_fmax_ghz
    power     power.measure: supply power dividing by two at 500, 50 and 5 MHz beside the kit's
    char      leakage of every Liberty state, and D and CLK capacitance as the characteriser takes them
    history   CLK to Q with D set 2 ns, 200 ns, 1 us and 100 us before the edge, setup with the master
              open that long before D moves
"""

import argparse
import contextlib
import dataclasses
import json
import os
import re
import sys
import time
from pathlib import Path

from persistcells import benches, ngspice, template, wiring
from persistcells.benches import BenchError, power, qcrit, toggle
from persistcells.characterise import cell as cells
from persistcells.characterise import constraints, events, flop, judge, kinds, leakage
from persistcells.characterise.history import coarse, fine
from persistcells.characterise import deck as decks
from persistcells.characterise.__main__ import MAY_FAIL, capacitances, grids
from persistcells.characterise.runner import Batches
from persistcells.characterise.search import SearchError

REPO = Path(__file__).resolve().parents[1]
OUT = REPO / "build" / "sizing"
EXTRACTED = REPO / "build" / "extracted"
VARIANT_LEF = REPO / "build" / "variants" / "lef"
TAU = (200e-12, 50e-12)       # the hit of the specification's hardness rows
AFTER = 0.5e-9                # the after-write screen's time after the capturing edge
KIT = "sg13g2_dfrbp_1"
STAGES = ("toggle", "after", "qcrit", "power", "char", "history")
HISTORIES = (2e-9, 200e-9, 1e-6, 100e-6)   # the first is the characteriser's own


class SizingError(RuntimeError):
    """A figure that could not be measured or read."""


# cells

def lef_of(name: str) -> Path:
    own = REPO / "build" / "lef" / f"{name}.lef"
    return own if own.is_file() else VARIANT_LEF / f"{name}.lef"


def load(name: str, out: Path = OUT) -> cells.Cell:
    """NAME as the characteriser takes it, on its extracted netlist; a variant with the
    function and storage of the cell it varies, a widened netlist (widen()) with the area of
    the cell it was made from."""
    widened = out / "netlists" / f"{name}.spice"
    netlist = widened if widened.is_file() else EXTRACTED / f"{name}.spice"
    if not netlist.is_file():
        raise SizingError(f"{name}: no extracted netlist {netlist}")
    try:
        source = benches.source(name)
        base = cells.load(source)
        area = base.area if widened.is_file() else cells.lef_area(lef_of(name), name)
        return dataclasses.replace(base, name=name, netlist=netlist, area=area)
    except (cells.CellError, BenchError) as err:
        raise SizingError(str(err)) from None


# widened netlists

DEVICE_KINDS = ("pass", "clock")


def device_kind(drain: str, gate: str, source: str) -> str | None:
    """A device of the flop's clocking: a clock inverter (gate CLK, or gate ckn driving ck) or
    a pass device (gate ck or ckn, neither on its channel)."""
    clocks = {"ck", "ckn"}
    channel = {drain.lower(), source.lower()}
    if gate.upper() == "CLK" or (gate.lower() == "ckn" and "ck" in channel):
        return "clock"
    if gate.lower() in clocks and not channel & clocks:
        return "pass"
    return None


def widen_text(text: str, cell: str, name: str, kinds: list[str], factor: float) -> str:
    """TEXT, an extracted netlist of CELL, as subcircuit NAME with the width, diffusion areas
    and perimeters of every device of KINDS scaled by FACTOR; its wiring is left as drawn."""
    unknown = [k for k in kinds if k not in DEVICE_KINDS]
    if unknown or not kinds:
        raise SizingError(f"device kinds {kinds}: each one of {', '.join(DEVICE_KINDS)}")
    out, widened = [], 0
    for line in text.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            line = line.replace(words[1], name, 1)
        elif words[:1] and words[0][:1].upper() == "X" and len(words) > 5 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            if device_kind(words[1], words[2], words[3]) in kinds:
                line = re.sub(r"\b(w|ad|as|pd|ps)=([0-9.eE+-]+)([a-z]*)",
                              lambda m: f"{m.group(1)}={float(m.group(2)) * factor:.6g}{m.group(3)}", line)
                widened += 1
        out.append(line)
    if not widened:
        raise SizingError(f"{cell}: no device of {', '.join(kinds)} in the netlist")
    if name not in "\n".join(out):
        raise SizingError(f"no .subckt {cell} in the netlist")
    return "\n".join(out) + "\n"


def widened_name(cell: str, kinds: list[str], factor: float) -> str:
    return f"{cell}_w" + "".join(f"{k}{factor:g}" for k in kinds)


def widen(cell: str, kinds: list[str], factor: float, out: Path = OUT) -> Path:
    """The extracted CELL with its KINDS of devices FACTOR times as wide, under OUT/netlists/."""
    source = EXTRACTED / f"{cell}.spice"
    try:
        text = source.read_text()
    except FileNotFoundError:
        raise SizingError(f"{cell}: no extracted netlist {source}") from None
    name = widened_name(cell, kinds, factor)
    path = out / "netlists" / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {name}: generated by `python -m persistcells.sizing widen {cell} {','.join(kinds)} {factor:g}` "
                    f"from {source.relative_to(REPO)}\n" + widen_text(text, cell, name, kinds, factor))
    return path


@contextlib.contextmanager
def signoff_environment(corner: ngspice.Corner, netlist: Path, folder: Path):
    """The variables signoff gives a command bench, for one corner and netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(ngspice.header(corner))
    names = {"SIGNOFF_VDD": f"{corner.vdd:g}", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
             "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner.name,
             "SIGNOFF_TAU_R": f"{TAU[0]:g}", "SIGNOFF_TAU_D": f"{TAU[1]:g}"}
    saved = {n: os.environ.get(n) for n in names}
    os.environ.update(names)
    try:
        yield
    finally:
        for n, v in saved.items():
            if v is None:
                os.environ.pop(n, None)
            else:
                os.environ[n] = v


# stages

def after_write(name: str, folder: Path) -> dict[str, float]:
    """The least charge that flips each node AFTER past the capturing edge, for each D level
    in the hold: qcrit's write, ladder and search for those cases alone."""
    setting, tau = benches.setting("sizing", name), qcrit.time_constants()
    bench = qcrit.Bench(qcrit.load_dut(name, setting.netlist), setting, tau)
    chosen = [c for c in qcrit.cases(bench.dut)["after"] if c.origin.after == AFTER]
    bench.write_states()
    ladders = bench.ladders([(c, qcrit.CHARGES[0]) for c in chosen])
    brackets = [qcrit.Bracket(c, "flip", None, qcrit.CHARGES[0], qcrit.WIDE_STEPS) for c in chosen
                if ladders[c][qcrit.CHARGES[0]].verdict == "flipped"]
    if brackets:
        bench.search(brackets)
    return after_figures(chosen, {b.case: b.hi for b in brackets}) | {"hit_runs": bench.trials,
                                                                  "retried_decks": bench.retried}


def after_figures(chosen: list, least: dict) -> dict[str, float]:
    """after_dD_NODE_fc, the least flipping charge of NODE over the CHOSEN cases with D at D in
    the hold (5000 fC where none flips up to 5 pC), and after_dD_min_fc over the nodes. LEAST
    holds the bisected charge of each case that flipped."""
    top = qcrit.CHARGES[0]
    out = {}
    for c in chosen:
        key = f"after_d{c.origin.state.d}_{c.hit[0][0]}_fc"
        out[key] = min(out.get(key, top), least.get(c, top))
    levels = sorted({c.origin.state.d for c in chosen})
    if levels != [0, 1]:
        raise SizingError(f"after-write cases hold D at {levels}, not at 0 and 1")
    out = {k: qcrit.fc(v) for k, v in out.items()}
    for d in levels:
        out[f"after_d{d}_min_fc"] = min(v for k, v in out.items() if k.startswith(f"after_d{d}_"))
    return out


def characterised(name: str, corner: ngspice.Corner, folder: Path) -> dict[str, float]:
    """Leakage of every state and the D and CLK capacitance, as the characteriser takes them
    (smallest slew and load)."""
    cell = load(name)
    stimuli = kinds.of(cell)
    slews, loads, _ = grids(cell, corner.name)
    batches = Batches(cell, corner, folder)
    leaks = leakage.measure(cell, corner, batches, folder / "leakage")
    trials = [stimuli.write_trial(cell, f"c0x0x{new}", "c", slews[0], loads[0], new, corner.vdd) for new in (1, 0)]
    for group in stimuli.pin_groups(cell):
        for edge in ("rise", "fall"):
            event = group[edge]
            waves, start, _ = stimuli.pin_event(cell, event, slews[0])
            trials.append(events.pin_event_trial(f"{events.event_key(event)}x0", events.event_pin(cell, event),
                                                 waves, start, slews[0]))
    values = batches.run(trials, "capacitance")
    caps = capacitances(cell, values, corner.vdd)
    out = {"leakage_mean_nw": sum(r["value"] for r in leaks) / len(leaks) * 1e-3,
           "leakage_max_nw": max(r["value"] for r in leaks) * 1e-3}
    for pin, row in caps.items():
        out[f"{pin.lower()}_cap_ff"] = max(row["rise_capacitance"], row["fall_capacitance"]) * 1e3
    return out


def history_label(history: float) -> str:
    return f"{history * 1e9:g}ns" if history < 1e-6 else f"{history * 1e6:g}us"


def relative(trial, cell: cells.Cell, new: int, vdd: float):
    """TRIAL with each output's crossing also measured from CLK's crossing: printed to seven
    digits, a crossing time 100 us into a run keeps only 100 ps."""
    for p, direction in events.output_edges(cell, new).items():
        trial.measures.append(decks.delay(trial.key, f"{p.lower()}_after", decks.pin(cell.clock), "RISE",
                                          decks.pin(p), direction, vdd / 2, trial.marks["edge_start"]))
    return trial


def crossings(cell: cells.Cell, values: dict, start: float) -> dict:
    """VALUES with each output's crossing taken from its delay after CLK's crossing at START."""
    out = dict(values)
    for p in cell.outputs:
        after = values.get(f"{p.lower()}_after")
        out[f"{p.lower()}_cross"] = None if after is None else start + after
    return out


def history_figures(name: str, corner: ngspice.Corner, folder: Path) -> dict[str, float]:
    """CLK to Q at the Verilog point with D set each of HISTORIES before the measured edge, and
    setup at the least constraint slew with the master transparent that long before D moves."""
    cell = load(name)
    vdd = corner.vdd
    cslew = grids(cell, corner.name)[2][0]
    batches = Batches(cell, corner, folder)
    trials, tables = [], []
    for k, history in enumerate(HISTORIES):
        for key, slew, cap in ((f"h{k}x", wiring.SLEW, wiring.LOAD), (f"h{k}r", cslew, events.CONSTRAINT_LOAD)):
            trials += [fine(flop.write_trial(cell, f"{key}{new}", "c", slew, cap, new, vdd, history,
                                             coarse(history, slew))) for new in (1, 0)]
    values = batches.run(trials, "history_delay")
    out = {}
    for k, history in enumerate(HISTORIES):
        label = history_label(history)
        out[f"clk_q_rise_{label}_ps"] = values[f"h{k}x1"]["q_delay"] * 1e12
        out[f"clk_q_fall_{label}_ps"] = values[f"h{k}x0"]["q_delay"] * 1e12
        for new, edge in ((1, "rise"), (0, "fall")):
            ref = {p: values[f"h{k}r{new}"][f"{p.lower()}_delay"] for p in cell.outputs}
            tables.append(constraints.Table(
                f"setup_{edge}_{label}", [cslew], [cslew], flop.SETUP_FIRST,
                make=lambda i, j, v, key, new=new, history=history:
                    relative(fine(flop.setup_trial(cell, key, cslew, cslew, new, v, vdd, history,
                                                   coarse(history, cslew))), cell, new, vdd),
                verdict=lambda t, values, new=new, ref=ref:
                    judge.captured(cell, crossings(cell, values, t.marks["start"]), new, t.marks["start"], ref, vdd)))
    constraints.solve(tables, batches, "history_setup", MAY_FAIL + tuple(f"{p.lower()}_after" for p in cell.outputs))
    for table in tables:
        out[f"{table.name}_ps"] = table.values()[0][0] * 1e12
    return out | {"runs": batches.tally.trials}


def run_stage(stage: str, corner_name: str, name: str, out: Path = OUT) -> dict:
    corners = ngspice.corners()
    if corner_name not in corners:
        raise SizingError(f"unknown corner {corner_name}")
    if stage not in STAGES:
        raise SizingError(f"unknown stage {stage}; stages are {', '.join(STAGES)}")
    corner = corners[corner_name]
    cell = load(name)
    folder = out / "runs" / name / f"{stage}_{corner_name}"
    started = time.monotonic()
    measures = {"toggle": lambda: toggle.measure(name), "after": lambda: after_write(name, folder),
                "qcrit": lambda: qcrit.measure(name), "power": lambda: power.measure(name),
                "char": lambda: characterised(name, corner, folder / "char"),
                "history": lambda: history_figures(name, corner, folder / "history")}
    figures, failure = {}, None
    with signoff_environment(corner, cell.netlist, folder):
        try:
            figures = measures[stage]()
        except (BenchError, ngspice.NgspiceError, SearchError, judge.JudgeError, leakage.LeakageError,
                cells.CellError) as err:
            # a bench that cannot give its figure is kept as what it said, never as a figure
            failure = str(err)
    record = {"cell": name, "stage": stage, "corner": corner_name, "figures": figures, "failure": failure,
              "area_um2": cell.area, "seconds": round(time.monotonic() - started),
              "command": f"python -m persistcells.sizing run {stage} {corner_name} {name}",
              "date": time.strftime("%Y-%m-%d")}
    path = out / name / f"{stage}_{corner_name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return record


# table

@dataclasses.dataclass
class Record:
    figures: dict
    failure: str | None
    area: float


def read_records(name: str, out: Path = OUT) -> dict[tuple[str, str], Record]:
    """Every stage and corner recorded for NAME."""
    folder = out / name
    if not folder.is_dir():
        raise SizingError(f"{name}: nothing recorded in {folder}")
    found = {}
    for path in sorted(folder.glob("*.json")):
        try:
            data = json.loads(path.read_text())
            found[(data["stage"], data["corner"])] = Record(data["figures"], data["failure"], data["area_um2"])
        except (json.JSONDecodeError, KeyError, TypeError) as err:
            raise SizingError(f"{path}: unreadable record ({err})") from None
    return found


def figure(records: dict, stage: str, corner: str, name: str) -> float:
    """One figure; a stage not run, a bench that failed or a figure it did not print is an error."""
    record = records.get((stage, corner))
    if record is None:
        raise SizingError(f"no {stage} run at {corner}")
    if record.failure is not None:
        raise SizingError(f"{stage} at {corner} failed: {record.failure}")
    if name not in record.figures:
        raise SizingError(f"{stage} at {corner} printed no {name}")
    return float(record.figures[name])


TOGGLE_MIN = 1.0      # the locked toggle row, x sg13g2_dfrbp_1
LOCKED_CORNERS = {"flips": ("tt", "ss", "ff"), "toggle": ("tt", "ss")}


@dataclasses.dataclass(frozen=True)
class Standing:
    """What the choice reads of one cell, in its order."""
    name: str
    flips: dict             # settled single flips up to 5 pC, by corner
    toggle: dict            # toggle ratio, by corner
    hard_fmax: float        # least over tt, ss and ff, GHz
    power: float            # at 500 MHz, tt, uW
    area: float

    @property
    def met(self) -> int:
        """Locked items met: no settled single flip at each corner, the toggle row at each."""
        return (sum(self.flips[c] == 0 for c in LOCKED_CORNERS["flips"])
                + sum(self.toggle[c] >= TOGGLE_MIN for c in LOCKED_CORNERS["toggle"]))

    def key(self):
        return (-self.met, -self.hard_fmax, self.power, self.area, self.name)


def standing(name: str, records: dict) -> Standing:
    flips = {c: int(figure(records, "qcrit", c, "single_flips")) for c in LOCKED_CORNERS["flips"]}
    ratio = {c: figure(records, "toggle", c, "ratio") for c in LOCKED_CORNERS["toggle"]}
    hard = min(figure(records, "qcrit", c, "hard_fmax_ghz") for c in ("tt", "ss", "ff"))
    watts = figure(records, "power", "tt", "uw_500mhz")
    return Standing(name, flips, ratio, hard, watts, next(iter(records.values())).area)


def ranked(names: list[str], out: Path = OUT) -> tuple[list[Standing], list[tuple[str, str]]]:
    """The standing of each of NAMES, and (name, reason) of those missing a figure the choice
    reads, which are left out of it."""
    standings, unranked = [], []
    for name in names:
        try:
            standings.append(standing(name, read_records(name, out)))
        except SizingError as err:
            unranked.append((name, str(err)))
    return standings, unranked


def choose(standings: list[Standing]) -> list[Standing]:
    """STANDINGS best first: the most locked items met (no settled single flip at tt, ss and
    ff, the toggle row at tt and ss), then the highest hard_fmax_ghz, then the least power at
    500 MHz, then the least area."""
    if not standings:
        raise SizingError("no cell to choose from")
    return sorted(standings, key=Standing.key)


def cell_figure(records: dict, stage: str, corner: str, name: str, digits: int = 3) -> str:
    """A figure for the table, or what the bench said where it gave none."""
    record = records.get((stage, corner))
    if record is None:
        raise SizingError(f"no {stage} run at {corner}")
    if record.failure is not None:
        return "no figure"
    return f"{figure(records, stage, corner, name):.{digits}g}"


def sites(area: float) -> int:
    row = template.load(REPO / "tech" / "template.toml")["row"]
    return round(area / row["height"] / row["site_width"])


def screen_rows(names: list[str]) -> list[str]:
    kit = wiring.kit_area(KIT)
    lines = ["| cell | sites | x kit area | toggle ratio tt, steady | toggle ratio ss, steady | "
             "least flip 0.5 ns after a write, ss, D 0 / D 1 (fC) |", "|---|---|---|---|---|---|"]
    for name in names:
        r = read_records(name)
        area = next(iter(r.values())).area
        toggles = [f"{cell_figure(r, 'toggle', c, 'ratio')}, {steady_ratio(r, c)}" for c in ("tt", "ss")]
        after = " / ".join(cell_figure(r, "after", "ss", f"after_d{d}_min_fc", 4) for d in (0, 1))
        lines.append(f"| {name} | {sites(area)} | {area / kit:.2f} | {toggles[0]} | {toggles[1]} | {after} |")
    return lines


def steady_ratio(records: dict, corner: str) -> str:
    record = records.get(("toggle", corner))
    if record is None or record.failure is not None:
        return "no figure"
    steady = figure(records, "toggle", corner, "steady_fmax_ghz") / figure(records, "toggle", corner, "kit_fmax_ghz")
    return f"{steady:.3g}"


def least(records: dict, corner: str, prefix: str, nodes) -> float:
    """The least qcrit figure PREFIX+node over NODES."""
    return min(figure(records, "qcrit", corner, f"{prefix}{n}_fc") for n in nodes)


def hard_after(records: dict, corner: str) -> str:
    """The earliest of qcrit's times after a write from which no node flips at 5 pC, at that
    time and every later one; "none" where one still flips 100 ns after the write."""
    top = qcrit.CHARGES[0] * 1e15
    nodes = MASTER + SLAVE
    times = [round(t * 1e12) for t in qcrit.AFTER_WRITE]
    hard = [all(figure(records, "qcrit", corner, f"after_{t}ps_{n}_fc") >= top for n in nodes) for t in times]
    for k, t in enumerate(times):
        if all(hard[k:]):
            return f"{t / 1e3:g} ns"
    return "none"


MASTER = ("m_n1", "m_n2", "m_p1", "m_p2")
SLAVE = ("s_n1", "s_n2", "s_p1", "s_p2")


def shown(records: dict, stage: str, corner: str, make) -> str:
    """MAKE() for the table, or "no figure" where STAGE at CORNER failed."""
    record = records.get((stage, corner))
    if record is not None and record.failure is not None:
        return "no figure"
    return make()


def full_rows(names: list[str]) -> list[str]:
    kit = wiring.kit_area(KIT)
    head = ["cell", "x kit area", "single flips tt/ss/ff", "hard_fmax tt/ss/ff (GHz)",
            "hard at 5 pC from, after a write, tt/ss/ff", "pair min ss (fC)",
            "glitch min, master / slave hits, ss (fC)", "after-write glitch min ss (fC)",
            "leakage mean tt (nW)", "power 500 MHz tt (uW, x kit)", "power 5 MHz tt (uW, x kit)",
            "D, CLK cap tt (fF)"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for name in names:
        r = read_records(name)
        area = next(iter(r.values())).area

        def per_corner(make):
            return "/".join(shown(r, "qcrit", c, lambda c=c: make(c)) for c in ("tt", "ss", "ff"))

        ss = lambda make: shown(r, "qcrit", "ss", make)
        power_at = lambda f: shown(r, "power", "tt", lambda: f"{figure(r, 'power', 'tt', f'uw_{f}'):.4g}, "
                                                           f"{figure(r, 'power', 'tt', f'ratio_{f}'):.3g}")
        char = lambda make: shown(r, "char", "tt", make)
        cells_ = [name, f"{area / kit:.2f}",
                  per_corner(lambda c: f"{figure(r, 'qcrit', c, 'single_flips'):g}"),
                  per_corner(lambda c: f"{figure(r, 'qcrit', c, 'hard_fmax_ghz'):.3g}"),
                  per_corner(lambda c: hard_after(r, c)),
                  ss(lambda: f"{figure(r, 'qcrit', 'ss', 'pair_min_fc'):.4g}"),
                  ss(lambda: f"{least(r, 'ss', 'glitch_', MASTER):.4g} / {least(r, 'ss', 'glitch_', SLAVE):.4g}"),
                  ss(lambda: f"{figure(r, 'qcrit', 'ss', 'after_glitch_min_fc'):.4g}"),
                  char(lambda: f"{figure(r, 'char', 'tt', 'leakage_mean_nw'):.4g}"),
                  power_at("500mhz"), power_at("5mhz"),
                  char(lambda: f"{figure(r, 'char', 'tt', 'd_cap_ff'):.3g}, {figure(r, 'char', 'tt', 'clk_cap_ff'):.3g}")]
        lines.append("| " + " | ".join(cells_) + " |")
    return lines


def history_rows(names: list[str]) -> list[str]:
    """CLK to Q (Verilog point) and setup (least constraint slew) after each history, tt and ss."""
    labels = [history_label(h) for h in HISTORIES]
    head = ["cell", "corner", "figure (ps)", *[f"after {label}" for label in labels]]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for name in names:
        r = read_records(name)
        for corner in ("tt", "ss"):
            for what, key in (("CLK to Q rise", "clk_q_rise"), ("CLK to Q fall", "clk_q_fall"),
                              ("setup, D rising", "setup_rise"), ("setup, D falling", "setup_fall")):
                row = [shown(r, "history", corner, lambda label=label: f"{figure(r, 'history', corner, f'{key}_{label}_ps'):.1f}")
                       for label in labels]
                lines.append(f"| {name} | {corner} | {what} | " + " | ".join(row) + " |")
    return lines


def render(names: list[str], full: list[str]) -> str:
    """The screen table of NAMES, the full table of FULL and the order of the choice."""
    lines = ["Screen:", "", *screen_rows(names), ""]
    if full:
        standings, unranked = ranked(full)
        order = choose(standings)
        lines += ["Full figures:", "", *full_rows(full), "", "Order of the choice, best first:", ""]
        lines += [f"{k}. {s.name}: {s.met} of 5 locked items met (settled single flips "
                  + "/".join(str(s.flips[c]) for c in LOCKED_CORNERS["flips"]) + ", toggle ratio "
                  + "/".join(f"{s.toggle[c]:.3g}" for c in LOCKED_CORNERS["toggle"])
                  + f"), hard_fmax {s.hard_fmax:.3g} GHz, {s.power:.4g} uW at 500 MHz, {s.area:.2f} um2"
                  for k, s in enumerate(order, 1)]
        lines += [f"- not ranked: {name}: {why}" for name, why in unranked]
        lines += ["", "Timing after a pause:", "", *history_rows(full)]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m persistcells.sizing", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = parser.add_subparsers(dest="command", required=True)
    run = sub.add_parser("run")
    run.add_argument("stage")
    run.add_argument("corner")
    run.add_argument("cells", nargs="+")
    wide = sub.add_parser("widen")
    wide.add_argument("cell")
    wide.add_argument("kinds", help="pass, clock or both, comma separated")
    wide.add_argument("factor", type=float)
    table = sub.add_parser("table")
    table.add_argument("cells", nargs="+")
    table.add_argument("--full", nargs="*", default=[], help="cells with every stage run, for the choice")
    table.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            for name in args.cells:
                record = run_stage(args.stage, args.corner, name)
                print(f"sizing: {name} {args.stage} {args.corner}: {record['seconds']} s"
                      + (f", failed: {record['failure']}" if record["failure"] else ""))
            return 0
        if args.command == "widen":
            print(f"sizing: {widen(args.cell, args.kinds.split(','), args.factor)}")
            return 0
        text = render(args.cells, args.full)
        if args.out:
            Path(args.out).write_text(text)
        else:
            print(text, end="")
    except SizingError as err:
        print(f"sizing: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
