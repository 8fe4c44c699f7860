"""Command benches that signoff runs as [[bench]] entries. Each writes its own decks around
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs them in $SIGNOFF_DIR and prints `name = value`."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from persistcells import ngspice
from persistcells.characterise.cell import CellError, Section, read_sections
from persistcells.characterise.cell import subckt_ports as cell_ports
from persistcells.characterise.search import SearchError

REPO = Path(__file__).resolve().parents[2]
CELLS = REPO / "cells"
EXTRACTED = REPO / "build" / "extracted"
KIT_BASELINE = {"hx_dfxp_1": "sg13g2_dfrbp_1", "hx_dfxp_2": "sg13g2_dfrbp_2"}

CLK_SLEW = 50e-12            # 10-90 %
CLK_RAMP = CLK_SLEW / 0.8    # full swing of the straight ramp
CLK_RAMP_2080 = 0.6 * CLK_RAMP   # its 20-80 % time, as Wave takes it
Q_LOAD = 5e-15


class BenchError(RuntimeError):
    """A bench that cannot give a trusted figure."""


@dataclass(frozen=True)
class Setting:
    vdd: float
    header: Path
    netlist: Path
    folder: Path


@dataclass(frozen=True)
class Flop:
    name: str
    netlist: Path
    ports: tuple[str, ...]
    # empty for a kit flop: its storage nets have no names of ours
    sections: tuple[Section, ...]


def required(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; signoff sets it for a command bench")
    return value


def existing(name: str) -> Path:
    path = Path(required(name)).resolve()
    if not path.is_file():
        raise BenchError(f"{name}: no file {path}")
    return path


def setting(bench: str, cell: str) -> Setting:
    """Supply, header, netlist and run folder from signoff's environment."""
    try:
        vdd = float(required("SIGNOFF_VDD"))
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is no number: {os.environ['SIGNOFF_VDD']!r}") from None
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        folder = Path(folder).resolve() / bench
    else:
        corner = os.environ.get("SIGNOFF_CORNER", "")
        folder = REPO / "build" / "bench" / bench / "_".join(filter(None, (cell, corner)))
    return Setting(vdd, existing("SIGNOFF_HEADER"), existing("SIGNOFF_NETLIST"), folder)


def subckt_ports(netlist: Path, name: str) -> tuple[str, ...]:
    """Ports of .subckt NAME in NETLIST, upper case as the benches name them."""
    try:
        return tuple(p.upper() for p in cell_ports(netlist, name))
    except CellError as err:
        raise BenchError(str(err)) from None


def source(cell: str) -> str:
    """The cell folder that CELL's storage and function come from: its own, or for a section
    variant (hx_dfxp_1_k4s15sg, built under build/variants/) the cell it varies."""
    if (CELLS / cell).is_dir():
        return cell
    base = next((c.name for c in sorted(CELLS.iterdir()) if cell.startswith(c.name + "_")
                 and (c / "storage.toml").is_file()), None)
    if base is None:
        raise BenchError(f"unknown cell {cell}: no folder {CELLS / cell}")
    return base


def dut(cell: str, netlist: Path) -> Flop:
    """CELL from NETLIST, with its storage sections."""
    try:
        sections = read_sections(CELLS / source(cell) / "storage.toml")
    except CellError as err:
        raise BenchError(str(err)) from None
    return Flop(cell, netlist, subckt_ports(netlist, cell), sections)


def baseline(cell: str) -> Flop:
    """The kit flop that CELL replaces, as `make extract` left it."""
    if source(cell) not in KIT_BASELINE:
        raise BenchError(f"{cell}: no kit baseline; known cells are {', '.join(KIT_BASELINE)}")
    name = KIT_BASELINE[source(cell)]
    netlist = (EXTRACTED / f"{name}.spice").resolve()
    if not netlist.is_file():
        raise BenchError(f"no extracted kit baseline {netlist}: run `make extract`")
    return Flop(name, netlist, subckt_ports(netlist, name), ())


def instance(flop: Flop, nets: dict[str, str]) -> str:
    """The line of FLOP as xdut, its ports on NETS (RESET_B high)."""
    nets = {"RESET_B": "vdd", "VDD": "vdd", "VSS": "vss", **nets}
    unknown = [p for p in flop.ports if p not in nets]
    if unknown:
        raise BenchError(f"{flop.netlist}: {flop.name} has ports this bench does not drive: {' '.join(unknown)}")
    return f"xdut {' '.join(nets[p] for p in flop.ports)} {flop.name}"


def preamble(title: str, setting: Setting, flop: Flop) -> list[str]:
    """Title, corner header, options, the flop's netlist and the supplies."""
    return [f"* {title}", f".include {setting.header}", ngspice.OPTIONS,
            # ngspice 45 loads devices in two threads unless told, whatever OMP_NUM_THREADS says
            ".option num_threads=1",
            f".include {flop.netlist}", f"vvdd vdd 0 {setting.vdd:g}", "vvss vss 0 0"]


def main(bench: str, measure) -> int:
    """Print the figures that MEASURE(cell) returns; a failure prints its reason and exits 1."""
    parser = argparse.ArgumentParser(prog=f"python -m persistcells.benches.{bench}")
    parser.add_argument("cell")
    args = parser.parse_args()
    try:
        figures = measure(args.cell)
    except (BenchError, ngspice.NgspiceError, SearchError) as err:
        print(f"{bench}_{args.cell}: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
