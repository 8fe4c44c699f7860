"""Fix-up of an assembled cell (klayout.db): what lclayout cannot express, and nothing else.

Draws NWell and pSD to the row template, the tap Activ strips and their Cont under the rails,
fills the Metal1 notches under a rail that lclayout leaves narrower than M1.e,
the prBoundary, pin shapes (Metal1 pin 8/2) with labels (Metal1 text 8/25) for the cell's ports,
and one text with no pin shape on each storage node's Metal1 (review R8); it strips every text
that lclayout left. All numbers come from tech/template.toml and tech/rules.toml.
"""
import os
import sys
import tomllib

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)

from persistcells import layers as layers_mod  # noqa: E402
from persistcells import rules as rules_mod  # noqa: E402

LAYERS = layers_mod.LAYERS


class FixupError(Exception):
    """The layout cannot be fixed up as asked (a missing node, pin or file)."""


def load_template(path=os.path.join(ROOT, "tech", "template.toml")):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except OSError as e:
        raise FixupError(f"cannot read {path}: {e.strerror}") from e


def layer(ly, name):
    return ly.layer(*LAYERS[name])


def um(ly, value):
    return int(round(value / ly.dbu))


def strip_texts(ly, cell):
    """Drop every text in the cell and below it (lclayout labels nets on every layer)."""
    for ci in [cell.cell_index()] + list(cell.called_cells()):
        c = ly.cell(ci)
        for li in ly.layer_indexes():
            texts = [s for s in c.shapes(li).each() if s.is_text()]
            for s in texts:
                c.shapes(li).erase(s)


def draw_boundary(ly, cell, width, tpl):
    box = db.Box(0, 0, width, um(ly, tpl["row"]["height"]))
    shapes = cell.shapes(layer(ly, "prBoundary"))
    shapes.clear()
    shapes.insert(box)
    return box


def draw_wells(ly, cell, width, tpl):
    """NWell over the pMOS half and the ntap strip; pSD over the ptap strip and the pMOS area."""
    nw, psd = tpl["nwell"], tpl["psd"]
    cell.shapes(layer(ly, "NWell")).insert(db.Box(
        -um(ly, nw["overhang_x"]), um(ly, nw["bottom"]), width + um(ly, nw["overhang_x"]), um(ly, nw["top"])))
    ox = um(ly, psd["overhang_x"])
    for lo, hi in ((psd["tap_bottom"], psd["tap_top"]), (psd["pmos_bottom"], psd["pmos_top"])):
        cell.shapes(layer(ly, "pSD")).insert(db.Box(-ox, um(ly, lo), width + ox, um(ly, hi)))


def draw_taps(ly, cell, width, tpl):
    """Activ strips under both rails with one Cont per site, as the kit's cells tie them."""
    t = tpl["taps"]
    half = um(ly, t["cont_size"]) // 2
    pitch, first = um(ly, t["cont_pitch"]), um(ly, t["cont_first_x"])
    for lo, hi in ((t["ptap_bottom"], t["ptap_top"]), (t["ntap_bottom"], t["ntap_top"])):
        y0, y1 = um(ly, lo), um(ly, hi)
        cell.shapes(layer(ly, "Activ")).insert(db.Box(0, y0, width, y1))
        yc = (y0 + y1) // 2
        x = first
        while x + half <= width:
            cell.shapes(layer(ly, "Cont")).insert(db.Box(x - half, yc - half, x + half, yc + half))
            x += pitch


def rail_boxes(ly, width, tpl):
    r = tpl["rails"]
    half = um(ly, r["width"]) // 2
    return {"VSS": db.Box(0, um(ly, r["vss_y"]) - half, width, um(ly, r["vss_y"]) + half),
            "VDD": db.Box(0, um(ly, r["vdd_y"]) - half, width, um(ly, r["vdd_y"]) + half)}


def gap_box(a, b):
    """The box between two parallel horizontal edges over the run they share (empty if none)."""
    if a.dy() or b.dy():
        return db.Box()
    left, right = max(min(a.x1, a.x2), min(b.x1, b.x2)), min(max(a.x1, a.x2), max(b.x1, b.x2))
    if left >= right:
        return db.Box()
    return db.Box(left, min(a.y1, b.y1), right, max(a.y1, b.y1))


def fill_rail_notches(ly, cell, width, tpl, space):
    """Fill each Metal1 notch narrower than SPACE (M1.e) that opens onto a rail: lclayout ties
    the sources of two fingers with a strap that runs along the rail 0.18 um below it, and M1.e
    asks 0.22 um where the run is over 1 um. The strap and the rail are one net."""
    m1 = db.Region(cell.begin_shapes_rec(layer(ly, "Metal1"))).merged()
    rails = db.Region()
    for box in rail_boxes(ly, width, tpl).values():
        rails.insert(box)
    others = m1 - m1.interacting(rails)
    fills = db.Region()
    for pair in m1.notch_check(space).each():
        gap = db.Region(gap_box(pair.first, pair.second))
        if gap.is_empty() or not gap.interacting(rails).count():
            continue
        if not (gap & others).is_empty():
            raise FixupError(f"{cell.name}: a Metal1 notch at {pair.bbox()} holds another net")
        fills += gap
    if not fills.is_empty():
        cell.shapes(layer(ly, "Metal1")).insert(fills.merged())


def add_pin(ly, cell, name, region, metal="Metal1"):
    """Pin shapes on the metal's pin layer, with one label inside the largest piece."""
    if region.is_empty():
        raise FixupError(f"{cell.name}: port {name} has no {metal} shape")
    pin = cell.shapes(layer(ly, f"{metal}.pin"))
    pieces = sorted(region.each_merged(), key=lambda p: (-p.area(), p.bbox().left, p.bbox().bottom))
    for p in pieces:
        pin.insert(p)
    c = label_point(pieces[0])
    cell.shapes(layer(ly, f"{metal}.text")).insert(db.Text(name, db.Trans(c)))


def label_point(polygon):
    """A point inside the polygon, near its box centre (a rectangle's centre)."""
    c = polygon.bbox().center()
    if polygon.inside(c):
        return c
    for box in db.Region(polygon).decompose_trapezoids_to_region().each():
        return box.bbox().center()
    raise FixupError("empty polygon")


def add_node_label(ly, cell, name, point):
    """A storage node's name on its Metal1 as text only: benches reach it, LVS makes no port."""
    cell.shapes(layer(ly, "Metal1.text")).insert(db.Text(name, db.Trans(point)))


def fixup(ly, cell, width, ports, nodes, tpl=None, ports2=None):
    """Finish `cell` of `width` dbu: ports {name: Region on Metal1}, nodes {name: Point on its
    Metal1}; ports2 {name: Region on Metal2} adds Metal2 pin shapes to a port."""
    tpl = tpl or load_template()
    strip_texts(ly, cell)
    for li in (layer(ly, "Metal1.pin"), layer(ly, "Metal2.pin")):
        cell.shapes(li).clear()
    draw_boundary(ly, cell, width, tpl)
    draw_wells(ly, cell, width, tpl)
    draw_taps(ly, cell, width, tpl)
    fill_rail_notches(ly, cell, width, tpl, um(ly, rules_mod.load(os.path.join(ROOT, "tech", "rules.toml"))["M1.e"]))
    rails = rail_boxes(ly, width, tpl)
    for name in sorted(ports):
        region = ports[name] if name not in rails else db.Region(rails[name])
        add_pin(ly, cell, name, region)
    for name in sorted(ports2 or {}):
        if name not in ports:
            raise FixupError(f"{cell.name}: Metal2 pin {name} is no port")
        add_pin(ly, cell, name, ports2[name], "Metal2")
    m1 = db.Region(cell.begin_shapes_rec(layer(ly, "Metal1")))
    for name in sorted(nodes):
        point = nodes[name]
        if not m1.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count():
            raise FixupError(f"{cell.name}: storage node {name} has no Metal1 at {point}")
        add_node_label(ly, cell, name, point)


if __name__ == "__main__":
    print(__doc__)
    sys.exit(0)
