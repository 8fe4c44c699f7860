"""Write a cell's behavioural Verilog model with a specify block read from the typical Liberty.

The function comes from cells/CELL/function.toml (a latch transparent while its clock pin is 1,
or a rising-edge flip-flop). Delays are the Liberty's table entries at the index point nearest
an input slew of 0.0966 ns and a load of 0.0234 pF; setup, hold and pulse widths are the entries
at the smallest constraint slew on both pins. Nothing is interpolated. Given the typical
hold-analysis Liberty, each delay is written min:typ:max, its least from that file and the other
two from the typical one.

    python -m persistcells.verilog CELL --function cells/CELL/function.toml --liberty build/lib/persistcells_typ_1p20V_25C.lib --min-liberty build/lib/persistcells_typ_1p20V_25C_min.lib --out build/verilog/CELL.v
"""

import argparse
import os
import re
import sys
import tomllib

from persistcells import liberty
from persistcells.files import write_whole

SLEW_POINT = 0.0966  # ns, the kit's second slew index
LOAD_POINT = 0.0234  # pF, the kit's second load index
REMAKE = "make verilog"
KINDS = ("latch", "flop")
STATES = ("IQ", "IQN")
STORAGE = {"latch": ("latch", "data_in", "enable"), "flop": ("ff", "next_state", "clocked_on")}
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class VerilogError(Exception):
    """The function file or the Liberty cannot give a complete model."""


def read_function(path):
    """{kind, clock, data, outputs} of a cell's function.toml, checked."""
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except OSError as e:
        raise VerilogError(f"{path}: cannot read ({e.strerror})") from None
    except tomllib.TOMLDecodeError as e:
        raise VerilogError(f"{path}: garbled ({e})") from None
    for key in ("kind", "clock", "data", "outputs"):
        if key not in data:
            raise VerilogError(f"{path}: key {key} missing")
    if data["kind"] not in KINDS:
        raise VerilogError(f"{path}: kind {data['kind']!r} is not latch or flop")
    outputs = data["outputs"]
    if not isinstance(outputs, dict) or not outputs:
        raise VerilogError(f"{path}: outputs must map each output pin to IQ or IQN")
    for pin, state in outputs.items():
        if state not in STATES:
            raise VerilogError(f"{path}: outputs.{pin} is {state!r}, not IQ or IQN")
    pins = [data["clock"], data["data"], *outputs]
    for pin in pins:
        if not isinstance(pin, str) or not IDENTIFIER.fullmatch(pin):
            raise VerilogError(f"{path}: {pin!r} is not a Verilog port name")
    if len(set(pins)) != len(pins):
        raise VerilogError(f"{path}: a pin is named twice among {', '.join(pins)}")
    return {"kind": data["kind"], "clock": data["clock"], "data": data["data"], "outputs": dict(outputs)}


def nearest(index, point):
    return min(range(len(index)), key=lambda k: abs(index[k] - point))


def smallest(index):
    return min(range(len(index)), key=lambda k: index[k])


class Cell:
    """One cell of a Liberty; every failure names the file, the cell and what is missing."""

    def __init__(self, path, name):
        self.path, self.name = path, name
        try:
            self.group = liberty.find_cell(liberty.read_file(path), name)
        except liberty.LibertyError as e:
            raise VerilogError(str(e)) from None
        self.points = set()

    def fail(self, message):
        raise VerilogError(f"{self.path}: cell {self.name}: {message}")

    def pin(self, name):
        pin = self.group.child("pin", name)
        if pin is None:
            self.fail(f"no pin {name}")
        return pin

    def timing(self, pin, related, timing_type):
        for timing in self.pin(pin).children("timing"):
            if timing.attrs.get("related_pin") == related and timing.attrs.get("timing_type") == timing_type:
                return timing
        self.fail(f"no {timing_type} arc of pin {pin} related to {related}")

    def table(self, timing, kind, pin):
        for group in timing.children(kind):
            try:
                return liberty.table(group)
            except liberty.LibertyError as e:
                self.fail(f"pin {pin}: {e}")
        self.fail(f"pin {pin}: {timing.attrs.get('timing_type')} arc related to "
                  f"{timing.attrs.get('related_pin')} has no {kind} table")

    def delay(self, pin, related, timing_type):
        """(rise, fall) delays in ns at the index point."""
        timing = self.timing(pin, related, timing_type)
        out = []
        for kind in ("cell_rise", "cell_fall"):
            slew, load, values = self.table(timing, kind, pin)
            if load is None:
                self.fail(f"pin {pin}: {kind} related to {related} is not a slew by load table")
            i, j = nearest(slew, SLEW_POINT), nearest(load, LOAD_POINT)
            self.points.add(("delay", slew[i], load[j]))
            out.append(values[i][j])
        return out

    def constraint(self, pin, related, timing_type, kind, required=True):
        """The constraint in ns at the smallest slew of both pins, or None if not required and absent."""
        timing = self.timing(pin, related, timing_type)
        if not required and not timing.children(kind):
            return None
        index_1, index_2, values = self.table(timing, kind, pin)
        if index_1 is None:
            self.fail(f"pin {pin}: {timing_type} {kind} has no index_1")
        i = smallest(index_1)
        if index_2 is None:
            self.points.add(("constraint", index_1[i], index_1[i]))
            return values[i]
        j = smallest(index_2)
        self.points.add(("constraint", index_1[i], index_2[j]))
        return values[i][j]

    def check_function(self, function):
        """The Liberty's storage group and output functions must be those of function.toml."""
        group_kind, data_key, clock_key = STORAGE[function["kind"]]
        groups = self.group.children(group_kind)
        if not groups:
            self.fail(f"no {group_kind} group, and function.toml says {function['kind']}")
        storage = groups[0]
        for key, want in ((data_key, function["data"]), (clock_key, function["clock"])):
            if storage.attrs.get(key) != want:
                self.fail(f"{group_kind} {key} is {storage.attrs.get(key)!r}, function.toml says {want!r}")
        for pin, state in function["outputs"].items():
            name = storage.args[STATES.index(state)] if len(storage.args) == 2 else None
            found = self.pin(pin).attrs.get("function")
            if name is None or found != name:
                self.fail(f"pin {pin} function is {found!r}, function.toml says {state}")


def decimal(v):
    text = f"{v:.3f}"
    return "0.000" if text == "-0.000" else text


def pair(values, least=None):
    """(rise, fall), or (min:typ:max, min:typ:max) with LEAST the minima."""
    if least is None:
        return f"({decimal(values[0])}, {decimal(values[1])})"
    return ", ".join(f"{decimal(low)}:{decimal(v)}:{decimal(v)}" for low, v in zip(least, values)).join("()")


def delays(cell, early, pin, related, timing_type):
    """The delay pair of CELL and, from EARLY (or None), its minima, which must not exceed it."""
    values = cell.delay(pin, related, timing_type)
    if early is None:
        return pair(values)
    least = early.delay(pin, related, timing_type)
    for low, v in zip(least, values):
        if low > v:
            early.fail(f"{related} to {pin}: {low} ns is above the typical Liberty's {v} ns")
    return pair(values, least)


def specify_lines(cell, function, early=None):
    kind, clock, data, outputs = (function[k] for k in ("kind", "clock", "data", "outputs"))
    lines = []
    if kind == "latch":
        for related, timing_type in ((data, "combinational"), (clock, "rising_edge")):
            for pin in outputs:
                lines.append(f"({related} => {pin}) = {delays(cell, early, pin, related, timing_type)};")
        setup, hold, edge = "setup_falling", "hold_falling", f"negedge {clock}"
    else:
        for pin, state in outputs.items():
            polarity = "+" if state == "IQ" else "-"
            lines.append(f"(posedge {clock} => ({pin} {polarity}: {data})) = "
                         f"{delays(cell, early, pin, clock, 'rising_edge')};")
        setup, hold, edge = "setup_rising", "hold_rising", f"posedge {clock}"
    for table_kind, data_edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
        limits = (cell.constraint(data, clock, setup, table_kind), cell.constraint(data, clock, hold, table_kind))
        lines.append(f"$setuphold({edge}, {data_edge} {data}, {decimal(limits[0])}, {decimal(limits[1])});")
    lines.append(f"$width(posedge {clock}, {decimal(cell.constraint(clock, clock, 'min_pulse_width', 'rise_constraint'))});")
    if kind == "flop":
        low = cell.constraint(clock, clock, "min_pulse_width", "fall_constraint", required=False)
        if low is not None:
            lines.append(f"$width(negedge {clock}, {decimal(low)});")
    return lines


def point_text(cell):
    """The index points used, as the header states them; every table must give the same one."""
    delays = sorted({p[1:] for p in cell.points if p[0] == "delay"})
    constraints = sorted({p[1:] for p in cell.points if p[0] == "constraint"})
    if len(delays) != 1 or len(constraints) != 1 or constraints[0][0] != constraints[0][1]:
        cell.fail(f"tables give several index points: delays {delays}, constraints {constraints}")
    (slew, load), (constraint, _) = delays[0], constraints[0]
    return (f"Delays at input slew {slew:g} ns and load {load:g} pF; setup, hold and pulse widths at "
            f"slew {constraint:g} ns on both pins.")


def function_lines(function):
    kind, clock, data, outputs = (function[k] for k in ("kind", "clock", "data", "outputs"))
    lines = ["  reg q;", ""]
    if kind == "latch":
        lines += [f"  always @({data} or {clock})", f"    if ({clock}) q = {data};"]
    else:
        lines += [f"  always @(posedge {clock})", f"    q <= {data};"]
    lines.append("")
    lines += [f"  assign {pin} = {'q' if state == 'IQ' else '~q'};" for pin, state in outputs.items()]
    return lines


def shown_path(path):
    rel = os.path.relpath(os.path.abspath(path))
    return path if rel.startswith("..") else rel


def model_text(name, function_path, liberty_path, out_path=None, min_liberty_path=None):
    """The Verilog model of one cell; raises VerilogError on a bad function file or Liberty."""
    if not IDENTIFIER.fullmatch(name):
        raise VerilogError(f"{name!r} is not a Verilog module name")
    function = read_function(function_path)
    cell = Cell(liberty_path, name)
    cell.check_function(function)
    early = None
    if min_liberty_path is not None:
        early = Cell(min_liberty_path, name)
        early.check_function(function)
    specify = specify_lines(cell, function, early)
    out_path = out_path or f"build/verilog/{name}.v"
    least = f" --min-liberty {shown_path(min_liberty_path)}" if min_liberty_path else ""
    sources = shown_path(liberty_path) + (f", {shown_path(min_liberty_path)}" if min_liberty_path else "")
    command = (f"python -m persistcells.verilog {name} --function {shown_path(function_path)} "
               f"--liberty {shown_path(liberty_path)}{least} --out {shown_path(out_path)}")
    if function["kind"] == "latch":
        about = f"latch, transparent while {function['clock']} = 1"
    else:
        about = f"flip-flop, takes {function['data']} at the rising edge of {function['clock']}"
    ports = [function["data"], function["clock"], *function["outputs"]]
    lines = [
        f"// Generated by persistcells/verilog.py from {sources} and "
        f"{shown_path(function_path)}; do not edit.",
        f"// Command: {command}",
        f"// Remake: {REMAKE}",
        f"// {point_text(cell)}",
        *([f"// Delays are min:typ:max, the least from {shown_path(min_liberty_path)}."] if early else []),
        f"// {name}: {about}. Supplies are implicit, as in the kit's models.",
        "`timescale 1ns / 1ps",
        "`celldefine",
        f"module {name} ({', '.join(ports)});",
        f"  input {function['data']};",
        f"  input {function['clock']};",
        *(f"  output {pin};" for pin in function["outputs"]),
        *function_lines(function),
        "",
        "  specify",
        *(f"    {line}" for line in specify),
        "  endspecify",
        "endmodule",
        "`endcelldefine",
        "",
    ]
    return "\n".join(lines)


def write_model(name, function_path, liberty_path, out_path, min_liberty_path=None):
    """Write the model; the file appears only when the whole text was made."""
    text = model_text(name, function_path, liberty_path, out_path, min_liberty_path)
    write_whole(out_path, text)
    return text


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m persistcells.verilog",
                                 description="Write a cell's behavioural Verilog model from its Liberty.")
    ap.add_argument("cell")
    ap.add_argument("--function", required=True, help="cells/CELL/function.toml")
    ap.add_argument("--liberty", required=True, help="the typical corner's Liberty")
    ap.add_argument("--min-liberty", help="the typical corner's hold-analysis Liberty, for min:typ:max delays")
    ap.add_argument("--out", required=True, help="Verilog file to write")
    args = ap.parse_args(argv)
    try:
        write_model(args.cell, args.function, args.liberty, args.out, args.min_liberty)
    except (VerilogError, OSError) as e:
        print(f"persistcells.verilog: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
