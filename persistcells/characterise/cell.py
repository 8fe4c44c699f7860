"""The cell as the characteriser sees it: the extracted netlist that signoff simulates, the
function (cells/CELL/function.toml), the storage nodes (cells/CELL/storage.toml) and the area
from the LEF SIZE."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from persistcells import verilog

REPO = Path(__file__).resolve().parents[2]
SUPPLIES = ("VDD", "VSS")


class CellError(RuntimeError):
    """A cell whose inputs cannot be read or do not agree."""


@dataclass(frozen=True)
class Section:
    prefix: str
    hold_level: int
    nodes: dict[str, str]     # node name in the netlist -> half, "n" or "p"
    same_value: tuple          # pairs of nodes that carry one logical value


@dataclass(frozen=True)
class Cell:
    name: str
    netlist: Path
    ports: tuple[str, ...]
    kind: str
    clock: str
    data: str
    outputs: dict[str, str]    # output pin -> "IQ" (stored value) or "IQN" (complement)
    sections: tuple[Section, ...]
    area: float

    @property
    def inputs(self) -> tuple[str, ...]:
        return (self.data, self.clock)

    def storage_nodes(self) -> list[str]:
        return [node for s in self.sections for node in s.nodes]

    def node_value(self, node: str, stored: int) -> int:
        """The logical value NODE holds when the cell stores STORED."""
        for section in self.sections:
            if node in section.nodes:
                first = section.same_value[0]
                return stored if node in first else 1 - stored
        raise CellError(f"{self.name}: {node} is not a storage node")

    def state_value(self, node: str, state: dict) -> int:
        """The logical value NODE holds in STATE ({data, clock, "stored"}): a holding section
        keeps the stored value, a transparent one follows the section before it, the first
        follows the data pin."""
        upstream = state[self.data]
        for section in self.sections:
            value = state["stored"] if state[self.clock] == section.hold_level else upstream
            if node in section.nodes:
                return value if node in section.same_value[0] else 1 - value
            upstream = value
        raise CellError(f"{self.name}: {node} is not a storage node")

    def output_value(self, pin: str, stored: int) -> int:
        return stored if self.outputs[pin] == "IQ" else 1 - stored


def read_toml(path: Path) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CellError(f"no file {path}") from None
    except tomllib.TOMLDecodeError as err:
        raise CellError(f"{path}: {err}") from None


def subckt_ports(netlist: Path, name: str) -> tuple[str, ...]:
    """Ports of .subckt NAME in NETLIST, as written, continuation lines joined."""
    try:
        text = re.sub(r"\n\+", " ", netlist.read_text())
    except FileNotFoundError:
        raise CellError(f"no extracted netlist {netlist}: run `make extract`") from None
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not m:
        raise CellError(f"{netlist}: no .subckt {name}")
    return tuple(w for w in m.group(1).split() if "=" not in w)


def lef_area(lef: Path, name: str) -> float:
    try:
        text = lef.read_text()
    except FileNotFoundError:
        raise CellError(f"no LEF {lef}") from None
    m = re.search(rf"MACRO\s+{re.escape(name)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not m:
        raise CellError(f"{lef}: no SIZE for {name}")
    return round(float(m.group(1)) * float(m.group(2)), 6)


def read_function(path: Path) -> dict:
    try:
        return verilog.read_function(path)
    except verilog.VerilogError as err:
        raise CellError(str(err)) from None


def read_sections(path: Path) -> tuple[Section, ...]:
    table = read_toml(path)
    sections = []
    for row in table.get("section", []):
        try:
            nodes = {row["prefix"] + n: half for n, half in row["nodes"].items()}
            pairs = tuple(tuple(row["prefix"] + n for n in pair) for pair in row["same_value"])
            sections.append(Section(row["prefix"], int(row["hold_level"]), nodes, pairs))
        except (KeyError, TypeError, ValueError) as err:
            raise CellError(f"{path}: section {row.get('section', '?')!r}: {err}") from None
    if not sections:
        raise CellError(f"{path}: no [[section]]")
    return tuple(sections)


def load(name: str, netlist_dir: Path = REPO / "build" / "extracted",
         cells_dir: Path = REPO / "cells", lef_dir: Path = REPO / "build" / "lef") -> Cell:
    folder = cells_dir / name
    if not folder.is_dir():
        raise CellError(f"unknown cell {name}: no folder {folder}")
    function = read_function(folder / "function.toml")
    netlist = netlist_dir / f"{name}.spice"
    ports = subckt_ports(netlist, name)
    wanted = {function["clock"], function["data"], *function["outputs"], *SUPPLIES}
    if {p.upper() for p in ports} != {p.upper() for p in wanted}:
        raise CellError(f"{netlist}: ports {' '.join(ports)} are not {' '.join(sorted(wanted))}")
    return Cell(name, netlist, ports, function["kind"], function["clock"], function["data"],
                dict(function["outputs"]), read_sections(folder / "storage.toml"),
                lef_area(lef_dir / f"{name}.lef", name))
