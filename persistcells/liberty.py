"""Read Liberty files, and write the library's Liberty from its characterisation files.

The reader takes the kit's whole files (one pass over the text, no backtracking) and gives each
group's simple attributes, complex attributes and child groups. The writer takes one JSON file per
cell, all of one corner, and writes the corner's library as the kit's own Liberty is written.

    python -m persistcells.liberty --corner tt --out build/lib/persistcells_typ_1p20V_25C.lib build/char/tt/hx_dlxp_1.json
"""

import argparse
import functools
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field

from persistcells.files import write_whole

KIT = "ihp-sg13g2"
KIT_LIB_DIR = "libs.ref/sg13g2_stdcell/lib"
KIT_LIBS = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "persistcells.limits.toml")
REMAKE = "make lib"

TOKEN = re.compile(r"""
    (?P<space>(?:[ \t\r\f]|\\\r?\n)+)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
  | (?P<bad>.)
""", re.VERBOSE | re.DOTALL)
CONTINUATION = re.compile(r"\\\r?\n")


class LibertyError(Exception):
    """A Liberty file cannot be read, or a characterisation file cannot be written as Liberty."""


@dataclass
class Group:
    kind: str
    args: list
    line: int = 0
    attrs: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def child(self, kind, name):
        """The first child group of this kind whose first argument is `name`, else None."""
        for g in self.groups:
            if g.kind == kind and g.args[:1] == [name]:
                return g
        return None


# reader

def tokenize(text, where):
    """[(kind, text, line)] with kind a punctuation character, 'word' or 'string'."""
    tokens, line = [], 1
    for m in TOKEN.finditer(text):
        kind, value = m.lastgroup, m.group()
        if kind == "newline":
            line += 1
        elif kind in ("space", "comment"):
            line += value.count("\n")
        elif kind == "string":
            tokens.append(("string", CONTINUATION.sub("", value[1:-1]), line))
            line += value.count("\n")
        elif kind == "punct":
            tokens.append((value, value, line))
        elif kind == "word":
            tokens.append(("word", value, line))
        else:
            what = {'"': "unterminated string", "/": "unterminated comment"}.get(value, f"unexpected character {value!r}")
            raise LibertyError(f"{where}line {line}: {what}")
    return tokens


def parse(text, path=None):
    """The top group of a Liberty text (normally `library`); raises LibertyError with the line."""
    where = f"{path}: " if path else ""

    def fail(line, message):
        raise LibertyError(f"{where}line {line}: {message}")

    tokens = tokenize(text, where)
    top = Group("", [])
    stack = [top]
    i, n = 0, len(tokens)
    while i < n:
        kind, name, line = tokens[i]
        if kind == "}":
            if len(stack) == 1:
                fail(line, "'}' closes no group")
            stack.pop()
            i += 1
            continue
        if kind == ";":
            i += 1
            continue
        if kind != "word":
            fail(line, f"expected a statement, found {name!r}")
        after = tokens[i + 1][0] if i + 1 < n else None

        # simple attribute
        if after == ":":
            j, parts = i + 2, []
            while j < n and tokens[j][0] in ("word", "string"):
                parts.append(tokens[j][1])
                j += 1
            if not parts:
                fail(line, f"attribute {name} has no value")
            if j >= n or tokens[j][0] != ";":
                fail(line, f"attribute {name}: expected ';' after its value")
            stack[-1].attrs[name] = " ".join(parts)
            i = j + 1
            continue
        if after != "(":
            fail(line, f"cannot read the statement starting {name!r}")

        # complex attribute or group
        j, args = i + 2, []
        while j < n and tokens[j][0] != ")":
            if tokens[j][0] in ("word", "string"):
                args.append(tokens[j][1])
            elif tokens[j][0] != ",":
                fail(tokens[j][2], f"{name} (...): unexpected {tokens[j][1]!r} in the arguments")
            j += 1
        if j >= n:
            fail(line, f"{name} (...): no closing ')'")
        j += 1
        if j < n and tokens[j][0] == "{":
            group = Group(name, args, line)
            stack[-1].groups.append(group)
            stack.append(group)
            i = j + 1
        elif j < n and tokens[j][0] == ";":
            stack[-1].complex.append((name, args))
            i = j + 1
        else:
            fail(tokens[j][2] if j < n else line, f"{name} (...): expected ';' or '{{'")
    if len(stack) > 1:
        open_group = stack[-1]
        fail(open_group.line, f"group {open_group.kind} ({', '.join(open_group.args)}) is never closed")
    if len(top.groups) != 1 or top.attrs or top.complex:
        fail(1, f"expected one top-level group, found {len(top.groups)} and "
                f"{len(top.attrs) + len(top.complex)} attribute(s)")
    return top.groups[0]


def read_file(path):
    """Parse a Liberty file; a missing or garbled file raises LibertyError naming it."""
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise LibertyError(f"{path}: cannot read ({e.strerror})") from None
    return parse(text, path)


def find_cell(library, name):
    cell = library.child("cell", name)
    if cell is None:
        raise LibertyError(f"library {' '.join(library.args)}: no cell {name}")
    return cell


def numbers(args, group, name):
    out = []
    for arg in args:
        for piece in arg.split(","):
            piece = piece.strip()
            if not piece:
                continue
            try:
                out.append(float(piece))
            except ValueError:
                raise LibertyError(f"line {group.line}: {group.kind} {name}: {piece!r} is not a number") from None
    return out


def table(group):
    """(index_1, index_2, values) of a table group as floats; values is a list of rows for a
    2-D table and a flat list for a 1-D or scalar table (index_2, and index_1, None)."""
    found = dict(group.complex)
    if "values" not in found:
        raise LibertyError(f"line {group.line}: {group.kind} has no values")
    index_1 = numbers(found["index_1"], group, "index_1") if "index_1" in found else None
    index_2 = numbers(found["index_2"], group, "index_2") if "index_2" in found else None
    if index_2 is None:
        values = numbers(found["values"], group, "values")
        if index_1 is not None and len(values) != len(index_1):
            raise LibertyError(f"line {group.line}: {group.kind} has {len(values)} values for "
                               f"{len(index_1)} index_1 points")
        return index_1, None, values
    rows = [numbers([row], group, "values") for row in found["values"]]
    if index_1 is None or len(rows) != len(index_1) or any(len(r) != len(index_2) for r in rows):
        raise LibertyError(f"line {group.line}: {group.kind} values are not "
                           f"{len(index_1 or [])} rows of {len(index_2)}")
    return index_1, index_2, rows


# the kit's own index points

def kit_file(corner_file, pdk_root=None, kit=KIT):
    """Path of one of the kit's Liberty files: a corner name (tt, ss, ff), a file name in the
    kit's library folder, or a path."""
    if os.path.dirname(corner_file):
        return corner_file
    pdk_root = os.environ.get("PDK_ROOT", "") if pdk_root is None else pdk_root
    if not pdk_root:
        raise LibertyError("PDK_ROOT is not set: it must name the folder that holds the kit")
    folder = os.path.join(pdk_root, kit)
    if not os.path.isdir(folder):
        raise LibertyError(f"kit {kit}: folder missing: {folder}")
    return os.path.join(folder, KIT_LIB_DIR, KIT_LIBS.get(corner_file, corner_file))


@functools.lru_cache(maxsize=4)
def kit_library(path):
    return read_file(path)


def kit_index(corner_file, cell="sg13g2_dlhq_1", pdk_root=None, kit=KIT):
    """{"slew", "load", "constraint"}: the input slews and loads of the cell's first cell_rise
    table and the constrained-pin slews of its first setup or hold table."""
    path = kit_file(corner_file, pdk_root, kit)
    group = find_cell(kit_library(path), cell)
    delay = first_table(group, "cell_rise", lambda t: True)
    constraint = first_table(group, "rise_constraint",
                             lambda t: t.attrs.get("timing_type", "").startswith(("setup_", "hold_")))
    if delay is None or constraint is None:
        missing = "cell_rise" if delay is None else "setup or hold"
        raise LibertyError(f"{path}: cell {cell} has no {missing} table")
    slew, load, _ = table(delay)
    return {"slew": slew, "load": load, "constraint": table(constraint)[0]}


def first_table(cell, kind, wanted):
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            if wanted(timing):
                for t in timing.children(kind):
                    return t
    return None


# characterisation files

CELL_KEYS = ("cell", "corner", "kind", "area", "clock", "data", "outputs", "index", "inputs",
             "delays", "constraints", "power", "leakage", "cell_leakage_power")
INPUT_KEYS = ("rise_capacitance", "fall_capacitance", "rise_capacitance_range", "fall_capacitance_range")
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
DELAY_TYPES = ("combinational", "rising_edge", "falling_edge")
SENSES = ("positive_unate", "negative_unate", "non_unate")
CONSTRAINT_TYPES = {"latch": ("setup_falling", "hold_falling"), "flop": ("setup_rising", "hold_rising")}
STORAGE = {"latch": ("latch", "data_in", "enable"), "flop": ("ff", "next_state", "clocked_on")}
STATES = ("IQ", "IQN")
PIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class Checker:
    """Reads keys of one characterisation file; every failure names the file and the key."""

    def __init__(self, source):
        self.source = source

    def fail(self, where, message):
        raise LibertyError(f"{self.source}: {where}: {message}")

    def get(self, obj, key, where):
        if not isinstance(obj, dict):
            self.fail(where or "top level", "expected a table of keys")
        if key not in obj:
            self.fail(f"{where}.{key}" if where else key, "missing")
        return obj[key]

    def number(self, value, where):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(where, f"{value!r} is not a number")
        if not math.isfinite(value):
            self.fail(where, f"{value} is not a finite number")
        return float(value)

    def text(self, value, where):
        if not isinstance(value, str) or not value or '"' in value or "\n" in value:
            self.fail(where, f"{value!r} is not a one-line text without quotes")
        return value

    def pin(self, value, where):
        if not isinstance(value, str) or not PIN_NAME.fullmatch(value):
            self.fail(where, f"{value!r} is not a pin name")
        return value

    def vector(self, value, size, where, label):
        if not isinstance(value, list) or (size is not None and len(value) != size):
            found = len(value) if isinstance(value, list) else type(value).__name__
            self.fail(where, f"expected {size} values (one per {label}), found {found}")
        return [self.number(v, f"{where}[{k}]") for k, v in enumerate(value)]

    def matrix(self, value, rows, columns, where, row_label, column_label):
        if not isinstance(value, list) or len(value) != rows:
            found = len(value) if isinstance(value, list) else type(value).__name__
            self.fail(where, f"expected {rows} rows (one per {row_label}), found {found}")
        return [self.vector(row, columns, f"{where}[{k}]", column_label) for k, row in enumerate(value)]

    def entries(self, value, where):
        if not isinstance(value, list):
            self.fail(where, "expected a list")
        return value

    def index(self, value, where):
        values = self.vector(value, None, where, "point")
        if not values or any(b <= a for a, b in zip(values, values[1:])) or values[0] < 0:
            self.fail(where, "expected non-negative values in increasing order")
        return values


def load_cell(path, early=False):
    """Read and check one characterisation file; EARLY takes its early delays."""
    try:
        with open(path, encoding="utf-8") as f:
            data = json.load(f)
    except OSError as e:
        raise LibertyError(f"{path}: cannot read ({e.strerror})") from None
    except ValueError as e:
        raise LibertyError(f"{path}: not JSON ({e})") from None
    return check_cell(data, path, early)


def check_cell(data, source, early=False):
    """The characterisation data with every key the writer needs checked. With EARLY, the delays
    are the early ones, each no longer than the table's own at its point."""
    c = Checker(source)
    for key in CELL_KEYS + (("early_delays",) if early else ()):
        c.get(data, key, "")
    cell = {"source": source, "cell": c.pin(data["cell"], "cell"), "corner": c.text(data["corner"], "corner")}
    kind = data["kind"]
    if kind not in STORAGE:
        c.fail("kind", f"{kind!r} is not latch or flop")
    cell["kind"] = kind
    cell["area"] = c.number(data["area"], "area")
    if cell["area"] <= 0:
        c.fail("area", f"{data['area']} is not a positive area")
    cell["cell_leakage_power"] = c.number(data["cell_leakage_power"], "cell_leakage_power")

    index = data["index"]
    slew = c.index(c.get(index, "slew", "index"), "index.slew")
    load = c.index(c.get(index, "load", "index"), "index.load")
    constraint = c.index(c.get(index, "constraint", "index"), "index.constraint")
    cell["index"] = {"slew": slew, "load": load, "constraint": constraint}

    inputs = {}
    if not isinstance(data["inputs"], dict) or not data["inputs"]:
        c.fail("inputs", "expected a table of input pins")
    for pin, caps in data["inputs"].items():
        where = f"inputs.{pin}"
        c.pin(pin, where)
        entry = {}
        for key in INPUT_KEYS:
            value = c.get(caps, key, where)
            if key.endswith("_range"):
                entry[key] = c.vector(value, 2, f"{where}.{key}", "bound")
            else:
                entry[key] = c.number(value, f"{where}.{key}")
        inputs[pin] = entry
    cell["inputs"] = inputs

    outputs = data["outputs"]
    if not isinstance(outputs, dict) or not outputs:
        c.fail("outputs", "expected a table of output pins")
    for pin, state in outputs.items():
        c.pin(pin, f"outputs.{pin}")
        if state not in STATES or pin in inputs:
            c.fail(f"outputs.{pin}", f"{state!r} is not IQ or IQN of an output pin")
    cell["outputs"] = dict(outputs)
    for key in ("clock", "data"):
        if data[key] not in inputs:
            c.fail(key, f"{data[key]!r} is not one of the inputs")
        cell[key] = data[key]

    cell["delays"] = check_delays(c, data["delays"], inputs, outputs, slew, load)
    if early:
        history = c.get(data, "history", "")
        if c.get(history, "early", "history") != "period":
            c.fail("history.early", f"{history['early']!r} is not period, the only early history written")
        cell["delays"] = check_early(c, check_delays(c, data["early_delays"], inputs, outputs, slew, load,
                                                     "early_delays"), cell["delays"])
    cell["constraints"] = check_constraints(c, data["constraints"], kind, cell["clock"], inputs, constraint)
    cell["power"] = check_power(c, data["power"], inputs, outputs, slew, load)
    cell["leakage"] = [{"when": c.text(c.get(entry, "when", f"leakage[{k}]"), f"leakage[{k}].when"),
                        "value": c.number(c.get(entry, "value", f"leakage[{k}]"), f"leakage[{k}].value")}
                       for k, entry in enumerate(c.entries(data["leakage"], "leakage"))]
    return cell


def check_delays(c, delays, inputs, outputs, slew, load, key="delays"):
    out = []
    for k, arc in enumerate(c.entries(delays, key)):
        where = f"{key}[{k}]"
        entry = {key: c.get(arc, key, where) for key in ("pin", "related_pin", "timing_type", "timing_sense")}
        if entry["pin"] not in outputs:
            c.fail(f"{where}.pin", f"{entry['pin']!r} is not an output")
        if entry["related_pin"] not in inputs:
            c.fail(f"{where}.related_pin", f"{entry['related_pin']!r} is not an input")
        if entry["timing_type"] not in DELAY_TYPES:
            c.fail(f"{where}.timing_type", f"{entry['timing_type']!r} is not one of {', '.join(DELAY_TYPES)}")
        if entry["timing_sense"] not in SENSES:
            c.fail(f"{where}.timing_sense", f"{entry['timing_sense']!r} is not one of {', '.join(SENSES)}")
        for name in DELAY_TABLES:
            entry[name] = c.matrix(c.get(arc, name, where), len(slew), len(load), f"{where}.{name}", "slew", "load")
        out.append(entry)
    return out


def check_early(c, early, delays):
    """EARLY arcs, each matching an arc of DELAYS and no larger than it at any point."""
    if len(early) != len(delays):
        c.fail("early_delays", f"{len(early)} arcs, the delays have {len(delays)}")
    for k, (arc, main) in enumerate(zip(early, delays)):
        if (arc["pin"], arc["related_pin"]) != (main["pin"], main["related_pin"]):
            c.fail(f"early_delays[{k}]", f"{arc['related_pin']} to {arc['pin']} where the delays have "
                                         f"{main['related_pin']} to {main['pin']}")
        for name in DELAY_TABLES:
            for i, (row, top) in enumerate(zip(arc[name], main[name])):
                for j, (v, limit) in enumerate(zip(row, top)):
                    if v > limit:
                        c.fail(f"early_delays[{k}].{name}[{i}][{j}]", f"{v} is above the delay table's {limit}")
    return early


def check_constraints(c, constraints, kind, clock, inputs, index):
    allowed = CONSTRAINT_TYPES[kind] + ("min_pulse_width",)
    out = []
    for k, arc in enumerate(c.entries(constraints, "constraints")):
        where = f"constraints[{k}]"
        entry = {key: c.get(arc, key, where) for key in ("pin", "related_pin", "timing_type")}
        timing_type = entry["timing_type"]
        if timing_type not in allowed:
            c.fail(f"{where}.timing_type", f"{timing_type!r} is not one of {', '.join(allowed)} for a {kind}")
        for key in ("pin", "related_pin"):
            if entry[key] not in inputs:
                c.fail(f"{where}.{key}", f"{entry[key]!r} is not an input")
        if timing_type == "min_pulse_width":
            if entry["pin"] != clock or entry["related_pin"] != clock:
                c.fail(where, f"min_pulse_width belongs to the clock pin {clock}")
            if "rise_constraint" not in arc:
                c.fail(f"{where}.rise_constraint", "missing")
            for name in ("rise_constraint", "fall_constraint"):
                if name in arc:
                    entry[name] = c.vector(arc[name], len(index), f"{where}.{name}", "clock slew")
        else:
            for name in ("rise_constraint", "fall_constraint"):
                entry[name] = c.matrix(c.get(arc, name, where), len(index), len(index), f"{where}.{name}",
                                       "constrained pin slew", "related pin slew")
        out.append(entry)
    return out


def check_power(c, power, inputs, outputs, slew, load):
    out = []
    for k, arc in enumerate(c.entries(power, "power")):
        where = f"power[{k}]"
        pin = c.get(arc, "pin", where)
        entry = {"pin": pin}
        if "when" in arc:
            entry["when"] = c.text(arc["when"], f"{where}.when")
        if pin in outputs:
            entry["related_pin"] = c.get(arc, "related_pin", where)
            if entry["related_pin"] not in inputs:
                c.fail(f"{where}.related_pin", f"{entry['related_pin']!r} is not an input")
            for name in ("rise_power", "fall_power"):
                entry[name] = c.matrix(c.get(arc, name, where), len(slew), len(load), f"{where}.{name}",
                                       "slew", "load")
        elif pin in inputs:
            for name in ("rise_power", "fall_power"):
                entry[name] = c.vector(c.get(arc, name, where), len(slew), f"{where}.{name}", "slew")
        else:
            c.fail(f"{where}.pin", f"{pin!r} is neither an input nor an output")
        out.append(entry)
    return out


# corners

def corner_row(name, limits=LIMITS):
    """The [[corner]] row of the locked table: name, process, vdd, temp, lib."""
    try:
        with open(limits, "rb") as f:
            rows = tomllib.load(f).get("corner", [])
    except OSError as e:
        raise LibertyError(f"{limits}: cannot read ({e.strerror})") from None
    except tomllib.TOMLDecodeError as e:
        raise LibertyError(f"{limits}: garbled ({e})") from None
    for row in rows:
        if row.get("name") == name:
            for key in ("process", "vdd", "temp", "lib"):
                if key not in row:
                    raise LibertyError(f"{limits}: corner {name} has no {key}")
            return row
    names = ", ".join(str(row.get("name")) for row in rows)
    raise LibertyError(f"unknown corner {name!r}: {limits} has {names}")


# writer

def number(v):
    text = f"{v:.6g}"
    return "0" if text == "-0" else text


def joined(values):
    return ", ".join(number(v) for v in values)


def table_lines(kind, template, indent, index_1, values, index_2=None):
    lines = [f"{indent}{kind} ({template}) {{", f'{indent}  index_1 ("{joined(index_1)}");']
    if index_2 is None:
        lines.append(f'{indent}  values ("{joined(values)}");')
    else:
        lines.append(f'{indent}  index_2 ("{joined(index_2)}");')
        lines.append(f"{indent}  values ( \\")
        rows = [f'{indent}    "{joined(row)}"' for row in values]
        lines += [row + ", \\" for row in rows[:-1]] + [rows[-1] + " \\"]
        lines.append(f"{indent}  );")
    lines.append(f"{indent}}}")
    return lines


def templates(cells):
    """{name: lines} of the templates the tables use; the first cell of each size gives the index."""
    found = {}
    for cell in cells:
        slew, load, constraint = (cell["index"][k] for k in ("slew", "load", "constraint"))
        rows = [
            (f"delay_template_{len(slew)}x{len(load)}", "lu_table_template",
             [("input_net_transition", slew), ("total_output_net_capacitance", load)]),
            (f"energy_template_{len(slew)}x{len(load)}", "power_lut_template",
             [("input_transition_time", slew), ("total_output_net_capacitance", load)]),
            (f"passive_energy_template_{len(slew)}", "power_lut_template", [("input_transition_time", slew)]),
            (f"constraint_template_{len(constraint)}x{len(constraint)}", "lu_table_template",
             [("constrained_pin_transition", constraint), ("related_pin_transition", constraint)]),
            (f"mpw_template_{len(constraint)}", "lu_table_template", [("constrained_pin_transition", constraint)]),
        ]
        for name, kind, variables in rows:
            if name in found:
                continue
            lines = [f"  {kind} ({name}) {{"]
            lines += [f"    variable_{k} : {var};" for k, (var, _) in enumerate(variables, 1)]
            lines += [f'    index_{k} ("{joined(values)}");' for k, (_, values) in enumerate(variables, 1)]
            found[name] = lines + ["  }"]
    return found


def library_header(name, corner, cells):
    max_slew = max(cell["index"]["slew"][-1] for cell in cells)
    vdd, temp = number(corner["vdd"]), number(corner["temp"])
    lines = [
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        f"  default_max_transition : {number(max_slew)};",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  nom_process : 1;",
        f"  nom_temperature : {temp};",
        f"  nom_voltage : {vdd};",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        f"  voltage_map (VDD, {vdd});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {temp};",
        f"    voltage : {vdd};",
        "  }",
        f"  default_operating_conditions : {name};",
    ]
    for group in templates(cells).values():
        lines += group
    return lines


def cell_lines(cell):
    slew, load, constraint = (cell["index"][k] for k in ("slew", "load", "constraint"))
    delay_template = f"delay_template_{len(slew)}x{len(load)}"
    energy_template = f"energy_template_{len(slew)}x{len(load)}"
    passive_template = f"passive_energy_template_{len(slew)}"
    constraint_template = f"constraint_template_{len(constraint)}x{len(constraint)}"
    mpw_template = f"mpw_template_{len(constraint)}"

    lines = [f"  cell ({cell['cell']}) {{", f"    area : {number(cell['area'])};",
             f"    cell_leakage_power : {number(cell['cell_leakage_power'])};"]
    for entry in cell["leakage"]:
        lines += ["    leakage_power () {", f"      value : {number(entry['value'])};",
                  f'      when : "{entry["when"]}";', "    }"]
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", '      voltage_name : "VDD";', "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", '      voltage_name : "VSS";', "    }"]
    storage, data_key, clock_key = STORAGE[cell["kind"]]
    lines += [f"    {storage} (IQ, IQN) {{", f'      {data_key} : "{cell["data"]}";',
              f'      {clock_key} : "{cell["clock"]}";', "    }"]

    # input pins
    for pin, caps in cell["inputs"].items():
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        if pin == cell["clock"]:
            lines.append("      clock : true;")
        lines += ['      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
                  f"      max_transition : {number(slew[-1])};",
                  f"      capacitance : {number((caps['rise_capacitance'] + caps['fall_capacitance']) / 2)};",
                  f"      rise_capacitance : {number(caps['rise_capacitance'])};",
                  f"      rise_capacitance_range ({joined(caps['rise_capacitance_range'])});",
                  f"      fall_capacitance : {number(caps['fall_capacitance'])};",
                  f"      fall_capacitance_range ({joined(caps['fall_capacitance_range'])});"]
        for arc in cell["constraints"]:
            if arc["pin"] != pin:
                continue
            lines += ["      timing () {", f'        related_pin : "{arc["related_pin"]}";',
                      f"        timing_type : {arc['timing_type']};"]
            for name in ("rise_constraint", "fall_constraint"):
                if name not in arc:
                    continue
                if arc["timing_type"] == "min_pulse_width":
                    lines += table_lines(name, mpw_template, "        ", constraint, arc[name])
                else:
                    lines += table_lines(name, constraint_template, "        ", constraint, arc[name], constraint)
            lines.append("      }")
        for arc in cell["power"]:
            if arc["pin"] != pin:
                continue
            lines.append("      internal_power () {")
            if "when" in arc:
                lines.append(f'        when : "{arc["when"]}";')
            for name in ("rise_power", "fall_power"):
                lines += table_lines(name, passive_template, "        ", slew, arc[name])
            lines.append("      }")
        lines.append("    }")

    # output pins
    for pin, state in cell["outputs"].items():
        lines += [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{state}";',
                  '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
                  f"      max_capacitance : {number(load[-1])};"]
        for arc in cell["delays"]:
            if arc["pin"] != pin:
                continue
            lines += ["      timing () {", f'        related_pin : "{arc["related_pin"]}";',
                      f"        timing_sense : {arc['timing_sense']};",
                      f"        timing_type : {arc['timing_type']};"]
            for name in DELAY_TABLES:
                lines += table_lines(name, delay_template, "        ", slew, arc[name], load)
            lines.append("      }")
        for arc in cell["power"]:
            if arc["pin"] != pin:
                continue
            lines += ["      internal_power () {", f'        related_pin : "{arc["related_pin"]}";']
            if "when" in arc:
                lines.append(f'        when : "{arc["when"]}";')
            for name in ("rise_power", "fall_power"):
                lines += table_lines(name, energy_template, "        ", slew, arc[name], load)
            lines.append("      }")
        lines.append("    }")
    return lines + ["  }"]


def shown_path(path):
    rel = os.path.relpath(os.path.abspath(path))
    return path if rel.startswith("..") else rel


def write_library(corner, cells, name=None, limits=LIMITS, command=None, early=False):
    """The Liberty text of one corner. `cells` holds characterisation file paths or data already
    read; `name` defaults to the stem of the corner's Liberty in the locked table. With `early`,
    the delays and transitions are the early ones, for hold analysis."""
    row = corner_row(corner, limits)
    checked = []
    for k, cell in enumerate(cells):
        if isinstance(cell, dict):
            cell = check_cell(cell, cell.get("source", f"cell {cell.get('cell', k)}"), early)
        else:
            cell = load_cell(os.fspath(cell), early)
        if cell["corner"] != corner:
            raise LibertyError(f"{cell['source']}: corner: {cell['corner']!r}, the library is {corner!r}")
        checked.append(cell)
    if not checked:
        raise LibertyError(f"corner {corner}: no characterisation files given")
    names = [cell["cell"] for cell in checked]
    for cell in checked:
        if names.count(cell["cell"]) > 1:
            raise LibertyError(f"{cell['source']}: cell {cell['cell']} is given twice")
    name = name or os.path.splitext(os.path.basename(row["lib"][0]))[0]
    sources = ", ".join(shown_path(cell["source"]) for cell in checked)
    lines = [f"/* Generated by persistcells/liberty.py from {sources}; do not edit."]
    if early:
        lines += ["   For hold analysis (OpenSTA: read_liberty -min): each delay and transition is the least",
                  "   of the corner's other library's, that of the cell clocked at the shortest period its",
                  "   pulse widths allow (the old value written one period before the edge, or once the",
                  "   write's outputs are within 10% of VDD of their rails where that takes longer) and,",
                  "   for a flop, that with D held long before the edge."]
    if command:
        lines.append(f"   Command: {command}")
    lines += [f"   Remake: {REMAKE} */", ""]
    lines += library_header(name, row, checked)
    for cell in checked:
        lines += cell_lines(cell)
    return "\n".join(lines + ["}", ""])


def write_file(corner, paths, out, limits=LIMITS, early=False):
    """Write the library; the file appears only when the whole text was made."""
    name = os.path.splitext(os.path.basename(out))[0]
    command = " ".join(["python -m persistcells.liberty", "--corner", corner, *(["--early"] if early else []),
                        "--out", shown_path(out), *(shown_path(p) for p in paths)])
    text = write_library(corner, paths, name, limits, command, early)
    write_whole(out, text)
    return text


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m persistcells.liberty",
                                 description="Write one corner's Liberty from characterisation files.")
    ap.add_argument("--corner", required=True, help="corner name of the locked table: tt, ss, ff")
    ap.add_argument("--out", required=True, help="Liberty file; its stem is the library name")
    ap.add_argument("--limits", default=LIMITS, help="the locked table with the [[corner]] rows")
    ap.add_argument("--early", action="store_true", help="the early delays: the hold-analysis library")
    ap.add_argument("cells", nargs="+", help="characterisation JSON, one per cell")
    args = ap.parse_args(argv)
    try:
        write_file(args.corner, args.cells, args.out, args.limits, args.early)
    except (LibertyError, OSError) as e:
        print(f"persistcells.liberty: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
