"""Wiring capacitance of a cell's storage and clock nets from its extracted netlist, and the
extracted-to-schematic ratio of its clock-to-Q delay.

    python -m persistcells.wiring hx_dfxp_1 [--out build/report/hx_dfxp_1.wiring.md]
    python -m persistcells.wiring --variants CELL_VARIANT ... [--out build/variants/wiring.md]

The second form gives one row per variant cell of `make variants` (its netlists under
build/variants/, extracted by `signoff extract signoff/variants.toml`): width, area, the
wiring of every storage node and of CK, CKN and DN, and the clock-to-Q ratio.

A net's wiring capacitance is the sum of every extracted capacitor with the net on one side,
to ground, to a supply or to another net. The delay is the characteriser's clock-to-Q trial at
one point (tt, the Verilog point's slew and load), run on the schematic and on the extracted
netlist alike.
"""

import argparse
import dataclasses
import re
import sys
from pathlib import Path

from persistcells import files, liberty, ngspice, template
from persistcells.characterise import cell as cells
from persistcells.characterise import deck as decks
from persistcells.characterise import kinds
from persistcells.characterise.runner import Batches

REPO = Path(__file__).resolve().parents[1]
CLOCK_NETS = ("ck", "ckn")
VARIANTS = REPO / "build" / "variants"
KIT_CELL = {"hx_dlxp_1": "sg13g2_dlhq_1", "hx_dfxp_1": "sg13g2_dfrbp_1"}   # the kit cell each replaces
SLEW = 0.0966e-9     # the Verilog specify point
LOAD = 0.0234e-12
NUMBER_RE = re.compile(r"^([0-9.]+(?:e[-+]?\d+)?)([a-z]*)$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class WiringError(RuntimeError):
    """A netlist or cell whose wiring cannot be read."""


def value(word: str, where: str) -> float:
    m = NUMBER_RE.match(word)
    if not m or m.group(2).lower() not in SCALE:
        raise WiringError(f"{where}: unread capacitance {word}")
    return float(m.group(1)) * SCALE[m.group(2).lower()]


def net_capacitance(netlist: Path, name: str) -> dict[str, float]:
    """Wiring capacitance (F) of every net of .subckt NAME, by net name."""
    try:
        lines = netlist.read_text().splitlines()
    except FileNotFoundError:
        raise WiringError(f"no extracted netlist {netlist}: run `make extract`") from None
    inside, found, total = False, False, {}
    for n, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == name
            found |= inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "cC":
            if len(words) != 4:
                raise WiringError(f"{netlist}:{n}: unread capacitor line: {line.strip()}")
            c = value(words[3], f"{netlist}:{n}")
            for net in {words[1], words[2]}:
                total[net] = total.get(net, 0.0) + c
    if not found:
        raise WiringError(f"{netlist}: no .subckt {name}")
    return total


def report_nets(cell: cells.Cell) -> list[str]:
    """Storage nodes, then the clock pin and the internal clock nets."""
    return cell.storage_nodes() + [cell.clock, *CLOCK_NETS]


def clock_to_q(cell: cells.Cell, corner: ngspice.Corner, folder: Path) -> dict[str, float]:
    """Clock-to-Q and clock-to-Q_N delays (s) of a write of 1 and of 0, by output and value."""
    stimuli = kinds.of(cell)
    kind = next(k for k, pin, *_ in stimuli.arcs(cell) if pin == cell.clock)
    trials = [stimuli.write_trial(cell, f"w{new}", kind, SLEW, LOAD, new, corner.vdd) for new in (1, 0)]
    values = Batches(cell, corner, folder, 2).run(trials, "clock_to_q")
    return {f"{p.lower()}_{new}": values[f"w{new}"][f"{p.lower()}_delay"]
            for new in (1, 0) for p in cell.outputs}


def schematic(cell: cells.Cell, cells_dir: Path) -> cells.Cell:
    """CELL with its schematic netlist in place of the extracted one."""
    path = (cells_dir / cell.name / f"{cell.name}.spice").resolve()
    if not path.is_file():
        raise WiringError(f"no schematic {path}")
    return dataclasses.replace(cell, netlist=path)


def kit_area(name: str) -> float:
    """The area (um2) of kit cell NAME in the kit's typical Liberty."""
    path = liberty.kit_file("tt")
    try:
        return float(liberty.find_cell(liberty.kit_library(path), name).attrs["area"])
    except (KeyError, ValueError) as err:
        raise WiringError(f"{path}: no area for {name}") from err


def variant(name: str, variants_dir: Path = VARIANTS, extracted_dir: Path = REPO / "build" / "extracted") -> tuple:
    """(source cell name, extracted variant cell, schematic variant cell) of CELL_VARIANT."""
    source = next((base for base in KIT_CELL if name.startswith(base + "_")), None)
    if source is None:
        raise WiringError(f"{name}: not a variant of {' or '.join(KIT_CELL)}")
    base = cells.load(source)
    lef = variants_dir / "lef" / f"{name}.lef"
    netlist = extracted_dir / f"{name}.spice"
    drawn = variants_dir / "cells" / f"{name}.spice"
    for path in (netlist, drawn):
        if not path.is_file():
            raise WiringError(f"{name}: no netlist {path}")
    variant_cell = dataclasses.replace(base, name=name, netlist=netlist.resolve(), area=cells.lef_area(lef, name))
    return source, variant_cell, dataclasses.replace(variant_cell, netlist=drawn.resolve())


def variant_rows(names: list[str], folder: Path) -> tuple[str, list[str]]:
    """The table of every variant cell (width, area, wiring and clock-to-Q ratio at tt) and the
    cells whose delay could not be measured."""
    corner = ngspice.corners()["tt"]
    row = template.load(REPO / "tech" / "template.toml")["row"]
    lines = ["| cell | sites | area (um2) | x kit | storage nodes (fF) | ck, ckn, dn (fF) | "
             "CLK to Q, extracted over schematic |", "|---|---|---|---|---|---|---|"]
    missed = []
    for name in names:
        source, extracted, drawn = variant(name)
        caps = net_capacitance(extracted.netlist, name)
        nets = extracted.storage_nodes() + [*CLOCK_NETS, "dn"]
        missing = [net for net in nets if net not in caps]
        if missing:
            raise WiringError(f"{extracted.netlist}: no capacitance on {', '.join(missing)}")
        try:
            slow = clock_to_q(extracted, corner, folder / name / "extracted")
            fast = clock_to_q(drawn, corner, folder / name / "schematic")
            ratio = " to ".join(f"{r:.2f}" for r in sorted({min(slow[k] / fast[k] for k in slow),
                                                             max(slow[k] / fast[k] for k in slow)}))
        except ngspice.NgspiceError as err:
            # the row keeps its wiring; the delay is reported as not measured, and the run fails
            ratio = "not measured: " + str(err).split("|")[0].rsplit(":", 1)[-1].strip()
            missed.append(name)
        sites = round(extracted.area / row["height"] / row["site_width"])
        kit = KIT_CELL[source]
        nodes = " ".join(f"{caps[n] * 1e15:.2f}" for n in extracted.storage_nodes())
        clocks = " ".join(f"{caps[n] * 1e15:.2f}" for n in (*CLOCK_NETS, "dn"))
        lines.append(f"| {name} | {sites} | {extracted.area:.2f} | {extracted.area / kit_area(kit):.2f} x {kit} | "
                     f"{nodes} | {clocks} | {ratio} |")
    return "\n".join(lines) + "\n", missed


def report(cell: cells.Cell, caps: dict[str, float], extracted: dict, drawn: dict) -> str:
    lines = [f"# {cell.name}: wiring", "",
             f"Generated by `python -m persistcells.wiring {cell.name}` from build/extracted/{cell.name}.spice;"
             " do not edit.", "",
             "| net | wiring capacitance (fF) |", "|---|---|"]
    lines += [f"| {net} | {caps[net] * 1e15:.2f} |" for net in report_nets(cell)]
    lines += ["", f"Clock to output at tt, slew {SLEW * 1e9:g} ns, load {LOAD * 1e12:g} pF:", "",
              "| arc | schematic (ps) | extracted (ps) | ratio |", "|---|---|---|---|"]
    for key in sorted(extracted):
        pin, new = key.rsplit("_", 1)
        lines.append(f"| {cell.clock} to {pin.upper()}, writing {new} | {drawn[key] * 1e12:.1f} | "
                     f"{extracted[key] * 1e12:.1f} | {extracted[key] / drawn[key]:.3f} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m persistcells.wiring", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--out", default=None)
    parser.add_argument("--runs", default=None)
    parser.add_argument("--variants", nargs="+", metavar="CELL_VARIANT")
    args = parser.parse_args(argv)
    if args.variants:
        try:
            text, missed = variant_rows(args.variants, Path(args.runs or VARIANTS / "wiring"))
        except (WiringError, cells.CellError, ngspice.NgspiceError, liberty.LibertyError,
                template.TemplateError, ValueError, KeyError) as err:
            print(f"wiring: error: {err}", file=sys.stderr)
            return 1
        header = ["# Section variants: wiring", "", "Generated by `make variant-wiring` "
                  "(`python -m persistcells.wiring --variants ...`) from signoff's extraction; do not edit.",
                  "Capacitances are the extracted wiring of each net; storage nodes in the order of storage.toml.",
                  "CLK to Q at tt, slew 0.0966 ns, load 0.0234 pF, least and greatest over Q, Q_N and both values.", ""]
        files.write_whole(Path(args.out or VARIANTS / "wiring.md"), "\n".join(header) + "\n" + text)
        print(text, end="")
        if missed:
            print(f"wiring: error: no clock-to-Q delay for {', '.join(missed)}", file=sys.stderr)
            return 1
        return 0
    if not args.cell:
        parser.error("a cell, or --variants")
    try:
        cell = cells.load(args.cell)
        caps = net_capacitance(cell.netlist, cell.name)
        missing = [net for net in report_nets(cell) if net not in caps]
        if missing:
            raise WiringError(f"{cell.netlist}: no capacitance on {', '.join(missing)}")
        corner = ngspice.corners()["tt"]
        folder = Path(args.runs or REPO / "build" / "wiring" / cell.name)
        extracted = clock_to_q(cell, corner, folder / "extracted")
        drawn = clock_to_q(schematic(cell, REPO / "cells"), corner, folder / "schematic")
    except (WiringError, cells.CellError, ngspice.NgspiceError, ValueError) as err:
        print(f"wiring: error: {err}", file=sys.stderr)
        return 1
    text = report(cell, caps, extracted, drawn)
    out = Path(args.out or REPO / "build" / "report" / f"{cell.name}.wiring.md")
    files.write_whole(out, text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
