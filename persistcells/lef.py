"""Write a cell's LEF abstract from its fixed-up GDS (klayout.db).

Pins come from Metal1 pin shapes (8/2) labelled on Metal1 text (8/25); a port may add Metal2
pin shapes (10/2) labelled on 10/25 (the cell's own wire over its Metal1 pin, where a router
lands instead). Every other Metal1, Via1, Metal2, Via2 and Metal3 shape goes in OBS. Antenna gate and diffusion areas are
measured on the pin's net with klayout.db's LayoutToNetlist.

    python -m persistcells.lef build/gds/CELL.gds CELL build/lef/CELL.lef --dir D=INPUT --dir Q=OUTPUT
"""

import argparse
import os
import sys

import klayout.db as kdb

from persistcells.files import write_whole
from persistcells.layers import LAYERS

ACTIV, GATPOLY, CONT = LAYERS["Activ"], LAYERS["GatPoly"], LAYERS["Cont"]
METAL1, METAL1_PIN, METAL1_TEXT = LAYERS["Metal1"], LAYERS["Metal1.pin"], LAYERS["Metal1.text"]
VIA1, METAL2, METAL2_PIN, METAL2_TEXT = LAYERS["Via1"], LAYERS["Metal2"], LAYERS["Metal2.pin"], LAYERS["Metal2.text"]
VIA2, METAL3, PRBOUNDARY = LAYERS["Via2"], LAYERS["Metal3"], LAYERS["prBoundary"]

DBU_UM = 0.001
SITE_DBU = 480  # CoreSite width 0.48 um
ROW_DBU = 3780  # row height 3.78 um
RAILS = ("VDD", "VSS")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
CLASSES = ("CORE", "CORE WELLTAP", "CORE ANTENNACELL", "CORE SPACER",
           "CORE TIEHIGH", "CORE TIELOW")


class LefError(Exception):
    """The GDS or the caller's arguments cannot give a complete LEF."""


def um(v):
    """dbu integer as um text, exact, up to 3 decimals."""
    return _decimal(v, 1000)


def um2(a):
    """dbu^2 integer as um^2 text, exact, up to 6 decimals."""
    return _decimal(a, 1000000)


def _decimal(v, scale):
    # integer arithmetic so the text never depends on float rounding
    v = int(v)
    digits = len(str(scale)) - 1
    text = f"{abs(v) // scale}.{abs(v) % scale:0{digits}d}".rstrip("0").rstrip(".")
    return "-" + text if v < 0 and text != "0" else text


def at(point):
    return f"({um(point.x)}, {um(point.y)})"


def box_text(box):
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)})"


def load_flat(gds_path, cell):
    """Read the GDS and return (layout, top cell) with the cell flattened."""
    if not os.path.isfile(gds_path):
        raise LefError(f"{gds_path}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as e:
        raise LefError(f"{gds_path}: cannot read as GDS: {e}") from None
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise LefError(f"{gds_path}: dbu is {layout.dbu} um, expected {DBU_UM}")
    top = layout.cell(cell)
    if top is None:
        names = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise LefError(f"{gds_path}: no cell {cell} (top cells: {names})")
    # child instances (lclayout parts) count as the cell's own shapes
    top.flatten(-1, True)
    return layout, top


def region(layout, top, ld):
    return kdb.Region(top.shapes(layout.layer(*ld)))


def outline(layout, top, gds_path, cell):
    """The prBoundary box: one box at the origin, whole sites wide, one row high."""
    shapes = list(region(layout, top, PRBOUNDARY).each())
    if len(shapes) != 1 or not shapes[0].is_box():
        raise LefError(f"{gds_path}: cell {cell} needs exactly one prBoundary 189/4 box, "
                       f"found {len(shapes)} shape(s)")
    box = shapes[0].bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{gds_path}: cell {cell} prBoundary {box_text(box)} is not at the origin")
    if box.width() % SITE_DBU or box.height() != ROW_DBU:
        raise LefError(f"{gds_path}: cell {cell} prBoundary {box_text(box)} is not "
                       f"a multiple of {um(SITE_DBU)} wide and {um(ROW_DBU)} high")
    return box


def labels(layout, top):
    """(name, position) of every text on Metal1 text 8/25."""
    li = layout.layer(*METAL1_TEXT)
    return [(s.text_string, kdb.Point(s.text.x, s.text.y))
            for s in top.shapes(li).each() if s.is_text()]


def pin_shapes(layout, top, gds_path, cell, ports):
    """Map port name -> merged pin polygons; raise on unlabelled shapes and stray port labels."""
    polys = list(region(layout, top, METAL1_PIN).merged().each())
    texts = labels(layout, top)
    pins, placed = {}, set()
    for poly in polys:
        names = sorted({name for name, p in texts if poly.inside(p)})
        if not names:
            raise LefError(f"{gds_path}: cell {cell}: pin shape {box_text(poly.bbox())} on "
                           f"Metal1 pin 8/2 has no label on 8/25 inside it")
        if len(names) > 1:
            raise LefError(f"{gds_path}: cell {cell}: pin shape {box_text(poly.bbox())} carries "
                           f"labels of several ports: {', '.join(names)}")
        pins.setdefault(names[0], []).append(poly)
        placed.update(i for i, (name, p) in enumerate(texts) if poly.inside(p))
    for i, (name, p) in enumerate(texts):
        # texts outside pin shapes are storage-node labels unless they name a port
        if i not in placed and name in ports:
            raise LefError(f"{gds_path}: cell {cell}: label {name} at {at(p)} is not inside "
                           f"any Metal1 pin 8/2 shape")
    return pins


def metal2_pins(layout, top, gds_path, cell, pins):
    """Map port name -> Metal2 pin polygons (10/2 labelled on 10/25); a port with Metal2 pins
    must have its Metal1 pin too."""
    texts = [(s.text_string, kdb.Point(s.text.x, s.text.y))
             for s in top.shapes(layout.layer(*METAL2_TEXT)).each() if s.is_text()]
    out = {}
    for poly in region(layout, top, METAL2_PIN).merged().each():
        names = sorted({name for name, p in texts if poly.inside(p)})
        if len(names) != 1:
            raise LefError(f"{gds_path}: cell {cell}: Metal2 pin shape {box_text(poly.bbox())} on 10/2 "
                           f"needs one label on 10/25 inside it, has {len(names)}")
        if names[0] not in pins:
            raise LefError(f"{gds_path}: cell {cell}: Metal2 pin {names[0]} has no Metal1 pin")
        out.setdefault(names[0], []).append(poly)
    return out


def check_ports(pins, directions, gds_path, cell):
    """Full port -> direction map; every pin has a direction and every port a pin."""
    dirs = {name: "INOUT" for name in RAILS}
    for name, d in directions.items():
        if d.upper() not in DIRECTIONS:
            raise LefError(f"cell {cell}: direction {d} of {name} is not one of {', '.join(DIRECTIONS)}")
        dirs[name] = d.upper()
    for name in sorted(set(dirs) - set(pins)):
        raise LefError(f"{gds_path}: cell {cell}: port {name} has no pin shape (8/2 with label 8/25)")
    for name in sorted(set(pins) - set(dirs)):
        raise LefError(f"{gds_path}: cell {cell}: pin {name} has no direction (give --dir {name}=...)")
    return dirs


def extract(layout, top):
    """LayoutToNetlist over the flat cell; returns (l2n, layers by name)."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    activ = l2n.make_layer(layout.layer(*ACTIV), "Activ")
    poly = l2n.make_layer(layout.layer(*GATPOLY), "GatPoly")
    cont = l2n.make_layer(layout.layer(*CONT), "Cont")
    m1 = l2n.make_layer(layout.layer(*METAL1), "Metal1") + \
        l2n.make_layer(layout.layer(*METAL1_PIN), "Metal1_pin")
    via1 = l2n.make_layer(layout.layer(*VIA1), "Via1")
    m2 = l2n.make_layer(layout.layer(*METAL2), "Metal2")
    via2 = l2n.make_layer(layout.layer(*VIA2), "Via2")
    m3 = l2n.make_layer(layout.layer(*METAL3), "Metal3")
    gate = activ & poly
    sd = activ - poly  # the channel splits Activ into separate source and drain
    for r, name in ((gate, "gate"), (sd, "sd"), (m1, "Metal1_all")):
        l2n.register(r, name)
    for r in (poly, gate, sd, cont, m1, via1, m2, via2, m3):
        l2n.connect(r)
    for a, b in ((poly, gate), (cont, poly), (cont, sd), (cont, m1), (via1, m1), (via1, m2),
                 (via2, m2), (via2, m3)):
        l2n.connect(a, b)
    l2n.extract_netlist()
    return l2n, {"gate": gate, "sd": sd, "m1": m1}


def antenna_areas(l2n, layers, polys, gds_path, cell, name):
    """(gate area, diffusion area) in dbu^2 of the nets under a port's pin shapes."""
    gate, sd = kdb.Region(), kdb.Region()
    for poly in polys:
        net = l2n.probe_net(layers["m1"], inner_point(poly))
        if net is None:
            raise LefError(f"{gds_path}: cell {cell}: no net under pin {name} at {box_text(poly.bbox())}")
        gate += l2n.shapes_of_net(net, layers["gate"], True)
        sd += l2n.shapes_of_net(net, layers["sd"], True)
    return gate.merged().area(), sd.merged().area()


def inner_point(poly):
    """A point inside a polygon: the centre of its first convex piece (probe_net needs one)."""
    for part in kdb.Region(poly).decompose_convex_to_region().each():
        return part.bbox().center()
    return poly.bbox().center()


def rects(reg, gds_path, cell, layer):
    """Merged region as sorted rectangles; non-Manhattan shapes are refused."""
    boxes = []
    for part in reg.merged().decompose_convex_to_region(kdb.Polygon.PO_any).each():
        if not part.is_box():
            raise LefError(f"{gds_path}: cell {cell}: non-Manhattan {layer} shape at "
                           f"{box_text(part.bbox())}; the writer writes RECTs only")
        boxes.append(part.bbox())
    return sorted((b.left, b.bottom, b.right, b.top) for b in boxes)


def rect_lines(boxes, indent):
    return [f"{indent}RECT {' '.join(um(v) for v in b)} ;" for b in boxes]


def pin_block(name, direction, boxes, gate_area, diff_area, boxes2=()):
    use = {"VDD": "POWER", "VSS": "GROUND"}.get(name, "SIGNAL")
    lines = [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
    if use != "SIGNAL":
        lines.append("    SHAPE ABUTMENT ;")
    else:
        # diffusion on an input is a discharge path (pass device, antenna diode): list it too
        if diff_area:
            lines.append(f"    ANTENNADIFFAREA {um2(diff_area)} LAYER Metal1 ;")
        if gate_area and direction != "OUTPUT":
            lines.append("    ANTENNAMODEL OXIDE1 ;")
            lines.append(f"      ANTENNAGATEAREA {um2(gate_area)} LAYER Metal1 ;")
    lines += ["    PORT", "      LAYER Metal1 ;", *rect_lines(boxes, "        ")]
    if boxes2:
        lines += ["      LAYER Metal2 ;", *rect_lines(boxes2, "        ")]
    lines += ["    END", f"  END {name}"]
    return lines


def obs_block(layers):
    lines = []
    for layer, boxes in layers:
        if boxes:
            lines += [f"    LAYER {layer} ;", *rect_lines(boxes, "      ")]
    return ["  OBS", *lines, "  END"] if lines else []


def shown_path(path):
    """Path as written in the header: relative to the working directory when inside it."""
    rel = os.path.relpath(os.path.abspath(path))
    return path if rel.startswith("..") else rel


def remake_command(gds_path, cell, dirs, lef_path, cell_class):
    args = ["python -m persistcells.lef", shown_path(gds_path), cell, shown_path(lef_path)]
    args += [f"--dir {n}={d}" for n, d in sorted(dirs.items()) if n not in RAILS]
    if cell_class != "CORE":
        args.append(f"--class '{cell_class}'")
    return " ".join(args)


def lef_text(gds_path, cell, directions, cell_class="CORE", lef_path=None):
    """The LEF 5.8 text of one cell from its fixed-up GDS; raises LefError on bad input."""
    cell_class = " ".join(cell_class.upper().split())
    if cell_class not in CLASSES:
        raise LefError(f"cell {cell}: class {cell_class} is not one of {', '.join(CLASSES)}")
    layout, top = load_flat(gds_path, cell)
    box = outline(layout, top, gds_path, cell)
    ports = set(directions) | set(RAILS)
    pins = pin_shapes(layout, top, gds_path, cell, ports)
    dirs = check_ports(pins, directions, gds_path, cell)
    l2n, layers = extract(layout, top)
    pin_region = region(layout, top, METAL1_PIN)
    pins2 = metal2_pins(layout, top, gds_path, cell, pins)
    pin2_region = region(layout, top, METAL2_PIN)
    out = header(gds_path, cell, dirs, lef_path or f"build/lef/{cell}.lef", cell_class)
    out += [f"MACRO {cell}", f"  CLASS {cell_class} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;",
            f"  SIZE {um(box.width())} BY {um(box.height())} ;", "  SYMMETRY X Y ;",
            "  SITE CoreSite ;"]
    for name in sorted(pins):
        gate_area, diff_area = antenna_areas(l2n, layers, pins[name], gds_path, cell, name)
        boxes = rects(kdb.Region(pins[name]), gds_path, cell, "Metal1 pin")
        boxes2 = rects(kdb.Region(pins2[name]), gds_path, cell, "Metal2 pin") if name in pins2 else []
        out += pin_block(name, dirs[name], boxes, gate_area, diff_area, boxes2)
    out += obs_block([
        ("Metal1", rects(region(layout, top, METAL1) - pin_region, gds_path, cell, "Metal1")),
        ("Via1", rects(region(layout, top, VIA1), gds_path, cell, "Via1")),
        ("Metal2", rects(region(layout, top, METAL2) - pin2_region, gds_path, cell, "Metal2")),
        ("Via2", rects(region(layout, top, VIA2), gds_path, cell, "Via2")),
        ("Metal3", rects(region(layout, top, METAL3), gds_path, cell, "Metal3")),
    ])
    out += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(out)


def header(gds_path, cell, dirs, lef_path, cell_class):
    return [
        f"# Generated by persistcells/lef.py from {shown_path(gds_path)}; do not edit.",
        f"# Remake: {remake_command(gds_path, cell, dirs, lef_path, cell_class)}",
        "",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
    ]


def write_lef(gds_path, cell, directions, lef_path, cell_class="CORE"):
    """Write the LEF; the file appears only when the whole text was made."""
    text = lef_text(gds_path, cell, directions, cell_class, lef_path)
    write_whole(lef_path, text)
    return text


def parse_dirs(items):
    dirs = {}
    for item in items:
        name, sep, d = item.partition("=")
        if not sep or not name or not d:
            raise LefError(f"--dir {item}: expected PORT=INPUT|OUTPUT|INOUT")
        dirs[name] = d
    return dirs


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m persistcells.lef",
                                 description="Write a cell's LEF abstract from its fixed-up GDS.")
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("lef")
    ap.add_argument("--dir", action="append", default=[], metavar="PORT=DIRECTION",
                    help="direction of a signal port (VDD and VSS default to INOUT)")
    ap.add_argument("--class", dest="cell_class", default="CORE",
                    help="LEF class: CORE, 'CORE WELLTAP', 'CORE ANTENNACELL', ...")
    args = ap.parse_args(argv)
    try:
        write_lef(args.gds, args.cell, parse_dirs(args.dir), args.lef, args.cell_class)
    except (LefError, OSError) as e:
        print(f"persistcells.lef: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
