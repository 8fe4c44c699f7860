"""A cell of the library beside the kit cell it replaces, read from both Liberty files at one
index point, as a Markdown table.

    python -m persistcells.compare hx_dlxp_1 sg13g2_dlhq_1 --corners tt ss
    python -m persistcells.compare hx_dfxp_1 sg13g2_dfrbp_1 --corners tt ss
"""

import argparse
import sys

from persistcells import liberty

OWN_LIBS = {"tt": "lib/persistcells_typ_1p20V_25C.lib", "ss": "lib/persistcells_slow_1p08V_125C.lib",
            "ff": "lib/persistcells_fast_1p32V_m40C.lib"}
SLEW, LOAD = 0.0966, 0.0234     # ns, pF: the point the Verilog specify blocks use


def entry(group, kind, slew=SLEW, load=LOAD):
    """The table entry of KIND in GROUP at the index point nearest SLEW and LOAD."""
    table = next(g for g in group.groups if g.kind == kind)
    index_1, index_2, values = liberty.table(table)
    i = min(range(len(index_1)), key=lambda k: abs(index_1[k] - slew))
    if index_2 is None:
        return values[i]
    j = min(range(len(index_2)), key=lambda k: abs(index_2[k] - load))
    return values[i][j]


def timing(cell, pin, related, timing_type):
    for group in cell.child("pin", pin).children("timing"):
        if group.attrs.get("related_pin") == related and group.attrs.get("timing_type", "combinational") == timing_type:
            return group
    raise liberty.LibertyError(f"{cell.args[0]}: no {timing_type} arc from {related} to {pin}")


def storage(cell):
    """("flop", clock pin) or ("latch", enable pin) from the cell's ff or latch group."""
    for kind, key in (("ff", "clocked_on"), ("latch", "enable")):
        groups = cell.children(kind)
        if groups:
            return ("flop" if kind == "ff" else "latch"), groups[0].attrs[key].strip('"')
    raise liberty.LibertyError(f"{cell.args[0]}: no ff or latch group")


def figures(cell, data="D", output="Q"):
    """Name -> (value, unit) of the compared figures."""
    kind, clock = storage(cell)
    out = {}
    arcs = ((clock, "rising_edge"),) if kind == "flop" else ((data, "combinational"), (clock, "rising_edge"))
    for related, timing_type in arcs:
        arc = timing(cell, output, related, timing_type)
        for edge in ("rise", "fall"):
            out[f"{related} to {output}, {edge}"] = (entry(arc, f"cell_{edge}") * 1e3, "ps")
    edge_of_capture = "rising" if kind == "flop" else "falling"
    for constraint in ("setup", "hold"):
        arc = timing(cell, data, clock, f"{constraint}_{edge_of_capture}")
        for edge in ("rise", "fall"):
            out[f"{constraint}, D {edge}"] = (entry(arc, f"{edge}_constraint", 0.0186, 0.0186) * 1e3, "ps")
    for pin in (data, clock):
        out[f"{pin} capacitance"] = (float(cell.child("pin", pin).attrs["capacitance"]) * 1e3, "fF")
    out["leakage, mean of states"] = (float(cell.attrs["cell_leakage_power"]) / 1e3, "nW")
    out["area"] = (float(cell.attrs["area"]), "um2")
    return out


def table(own, kit, corners, pdk_root=None) -> str:
    lines = [f"| figure | unit | " + " | ".join(f"{own} {c} | {kit} {c}" for c in corners) + " |",
             "|---|---|" + "---|---|" * len(corners)]
    columns = []
    for corner in corners:
        own_cell = liberty.find_cell(liberty.read_file(OWN_LIBS[corner]), own)
        kit_cell = liberty.find_cell(liberty.kit_library(liberty.kit_file(corner, pdk_root)), kit)
        columns.append((figures(own_cell), figures(kit_cell)))
    for name, (_, unit) in columns[0][0].items():
        cells = " | ".join(f"{o[name][0]:.4g} | {k[name][0]:.4g}" for o, k in columns)
        lines.append(f"| {name} | {unit} | {cells} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m persistcells.compare", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("cell")
    parser.add_argument("kit_cell")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"], choices=sorted(OWN_LIBS))
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(table(args.cell, args.kit_cell, args.corners))
    except (liberty.LibertyError, StopIteration, KeyError) as err:
        print(f"compare: error: {err!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
