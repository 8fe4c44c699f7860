"""Row template (tech/template.toml) and its check against the IHP SG13G2 kit.

load() reads the hand-written table, kit_values() measures the same quantities in the kit's
LEF (site, cell sizes, rail rectangles) and GDS (NWell, pSD, Activ and Cont of several kit
cells), compare() lists every value that differs. `python -m persistcells.template` prints
the differences and exits 1 when there are any, 2 when the check cannot run.
"""

import argparse
import os
import re
import sys
import tomllib
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as db

from persistcells.layers import LAYERS

KIT = "ihp-sg13g2"
GRID_NM = 5
REPO = Path(__file__).resolve().parents[1]

# Kit cells the values are read from; each value must agree across them.
CELLS = ("sg13g2_inv_1", "sg13g2_fill_2", "sg13g2_nand2_1", "sg13g2_buf_1")
# sg13g2_buf_1 draws its pSD strips from x = -0.065 (all others -0.07), so it cannot vouch for pSD.
PSD_CELLS = ("sg13g2_inv_1", "sg13g2_fill_2", "sg13g2_nand2_1")

# GDS layers (layer, datatype) of the kit.
ACTIV, CONT, PSD, NWELL, PR_BOUNDARY = (LAYERS[n] for n in ("Activ", "Cont", "pSD", "NWell", "prBoundary"))

LENGTH, INTEGER, TEXT = "length", "integer", "text"
SCHEMA = {
    "row": {"height": LENGTH, "site": TEXT, "site_width": LENGTH,
            "track_pitch": LENGTH, "tracks": INTEGER},
    "rails": {"width": LENGTH, "vss_y": LENGTH, "vdd_y": LENGTH},
    "nwell": {"bottom": LENGTH, "top": LENGTH, "overhang_x": LENGTH},
    "psd": {"tap_bottom": LENGTH, "tap_top": LENGTH, "pmos_bottom": LENGTH,
            "pmos_top": LENGTH, "overhang_x": LENGTH},
    "taps": {"ptap_bottom": LENGTH, "ptap_top": LENGTH, "ntap_bottom": LENGTH,
             "ntap_top": LENGTH, "cont_size": LENGTH, "cont_pitch": LENGTH,
             "cont_first_x": LENGTH},
}


class TemplateError(Exception):
    """The template or the kit cannot be read, or the kit disagrees with itself."""


# ---------------------------------------------------------------- template table

def load(path="tech/template.toml"):
    """Read the template table; raise naming the file on a missing file, key or bad value."""
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"missing template file: {path}")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise TemplateError(f"{path}: garbled TOML: {err}") from err
    check_keys(table, path)
    return table


def check_keys(table, path):
    """Exactly the schema's keys, each of its kind; an unknown key would be silently unread."""
    expected = {"kit", *SCHEMA}
    for key in expected - table.keys():
        raise TemplateError(f"{path}: missing key {key}")
    for key in table.keys() - expected:
        raise TemplateError(f"{path}: unknown key {key}")
    if not isinstance(table["kit"], str):
        raise TemplateError(f"{path}: kit must be a string")
    for section, kinds in SCHEMA.items():
        values = table[section]
        if not isinstance(values, dict):
            raise TemplateError(f"{path}: {section} must be a table")
        kinds = {**kinds, "from": TEXT}
        for key in kinds.keys() - values.keys():
            raise TemplateError(f"{path}: missing key {section}.{key}")
        for key in values.keys() - kinds.keys():
            raise TemplateError(f"{path}: unknown key {section}.{key}")
        for key, kind in kinds.items():
            check_value(values[key], kind, f"{path}: {section}.{key}")


def check_value(value, kind, where):
    if kind == TEXT and not isinstance(value, str):
        raise TemplateError(f"{where} must be a string, not {value!r}")
    if kind == INTEGER and (isinstance(value, bool) or not isinstance(value, int)):
        raise TemplateError(f"{where} must be an integer, not {value!r}")
    if kind == LENGTH:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TemplateError(f"{where} must be a length in um, not {value!r}")
        nm = value * 1000
        if abs(nm - round(nm)) > 1e-6 or round(nm) % GRID_NM:
            raise TemplateError(f"{where} = {value} is off the {GRID_NM / 1000} um grid")


def to_nm(um):
    return round(um * 1000)


def to_um(nm):
    return nm / 1000


# ---------------------------------------------------------------- kit files

def kit_files(pdk_root, kit):
    """Paths of the kit files the check reads; raise on an unknown kit or a missing file."""
    if kit != KIT:
        raise TemplateError(f"unknown kit {kit!r}: the template is checked against {KIT} only")
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise TemplateError("PDK_ROOT is not set and no pdk_root was given")
    lib = Path(pdk_root) / kit / "libs.ref" / "sg13g2_stdcell"
    files = {"lef": lib / "lef" / "sg13g2_stdcell.lef",
             "tech_lef": lib / "lef" / "sg13g2_tech.lef",
             "gds": lib / "gds" / "sg13g2_stdcell.gds"}
    for path in files.values():
        if not path.is_file():
            raise TemplateError(f"missing kit file: {path}")
    return files


# ---------------------------------------------------------------- LEF

def lef_nm(text, where):
    """LEF decimal in um to integer nm, exactly; a fraction of a nm is a garbled file."""
    try:
        nm = Decimal(text) * 1000
    except InvalidOperation as err:
        raise TemplateError(f"{where}: not a number: {text!r}") from err
    if nm != nm.to_integral_value():
        raise TemplateError(f"{where}: {text} is not on the 1 nm grid")
    return int(nm)


def read_lef(path):
    """Sites, macros (site, size, Metal1 pin rectangles) and routing layer pitches of a LEF file."""
    sites, macros, layers = {}, {}, {}
    site = macro = pin = layer = block_layer = None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue
        where = f"{path}:{number}"
        head = words[0]
        if macro is None and site is None and block_layer is None:
            if head == "SITE" and len(words) == 2:
                site = words[1]
            elif head == "MACRO" and len(words) == 2:
                macro = words[1]
                macros[macro] = {"site": None, "size": None, "pins": {}}
            elif head == "LAYER" and len(words) == 2:
                block_layer = words[1]
                layers[block_layer] = {}
        elif head == "END" and len(words) == 2 and words[1] in (site, macro, block_layer, pin):
            if words[1] == pin:
                pin = None
            else:
                site = macro = block_layer = None
        elif site is not None and head == "SIZE":
            sites[site] = lef_size(words, where)
        elif block_layer is not None and head in ("PITCH", "DIRECTION"):
            layers[block_layer][head] = words[1]
        elif macro is not None:
            entry = macros[macro]
            if head == "SIZE" and pin is None:
                entry["size"] = lef_size(words, where)
            elif head == "SITE" and pin is None:
                entry["site"] = words[1]
            elif head == "PIN" and len(words) == 2:
                pin, layer = words[1], None
                entry["pins"][pin] = []
            elif head == "LAYER" and pin is not None:
                layer = words[1]
            elif head == "RECT" and pin is not None and layer == "Metal1":
                if len(words) < 5:
                    raise TemplateError(f"{where}: garbled RECT")
                entry["pins"][pin].append(tuple(lef_nm(w, where) for w in words[1:5]))
    if site or macro or block_layer:
        raise TemplateError(f"{path}: ends inside {site or macro or block_layer}")
    return {"sites": sites, "macros": macros, "layers": layers}


def lef_size(words, where):
    if len(words) < 4 or words[2] != "BY":
        raise TemplateError(f"{where}: garbled SIZE")
    return lef_nm(words[1], where), lef_nm(words[3], where)


def lef_macro(lef, cell, path):
    macro = lef["macros"].get(cell)
    if macro is None:
        raise TemplateError(f"{path}: missing kit cell {cell}")
    if macro["size"] is None or macro["site"] is None:
        raise TemplateError(f"{path}: {cell} has no SIZE or no SITE")
    return macro


def agree(what, by_cell):
    """The one value all cells give; raise listing each cell's value when they differ."""
    values = set(by_cell.values())
    if len(values) != 1:
        listed = ", ".join(f"{cell} {value}" for cell, value in by_cell.items())
        raise TemplateError(f"kit cells disagree on {what}: {listed}")
    return values.pop()


def row_values(lef, tech_lef, lef_path, tech_path, cells):
    """Site, row height and Metal1 tracks; every cell must sit on the site, one row high."""
    site = agree("SITE", {c: lef_macro(lef, c, lef_path)["site"] for c in cells})
    if site not in lef["sites"]:
        raise TemplateError(f"{lef_path}: missing SITE {site}")
    site_w, height = lef["sites"][site]
    for cell in cells:
        width, cell_h = lef_macro(lef, cell, lef_path)["size"]
        if cell_h != height or width % site_w:
            raise TemplateError(f"{lef_path}: {cell} SIZE {width} BY {cell_h} nm is not whole sites of {site}")
    metal1 = tech_lef["layers"].get("Metal1", {})
    if "PITCH" not in metal1:
        raise TemplateError(f"{tech_path}: no PITCH for LAYER Metal1")
    pitch = lef_nm(metal1["PITCH"], f"{tech_path}: Metal1 PITCH")
    if height % pitch:
        raise TemplateError(f"{tech_path}: row height {height} nm is not whole Metal1 tracks of {pitch} nm")
    return {"height": to_um(height), "site": site, "site_width": to_um(site_w),
            "track_pitch": to_um(pitch), "tracks": height // pitch,
            "from": [lef_path.name, f"SITE {site}", *cells, tech_path.name, "Metal1 PITCH"]}


def rail(lef, cell, pin, path):
    """(bottom, top) in nm of the pin's Metal1 rectangle that spans the whole cell width."""
    macro = lef_macro(lef, cell, path)
    width = macro["size"][0]
    if pin not in macro["pins"]:
        raise TemplateError(f"{path}: {cell} has no PIN {pin}")
    spans = [(y0, y1) for x0, y0, x1, y1 in macro["pins"][pin] if x0 == 0 and x1 == width]
    if len(spans) != 1:
        raise TemplateError(f"{path}: {cell} PIN {pin} has {len(spans)} full-width Metal1 rails, not 1")
    return spans[0]


def rail_values(lef, lef_path, cells):
    rails = {}
    for pin in ("VSS", "VDD"):
        bottom, top = agree(f"PIN {pin} rail", {c: rail(lef, c, pin, lef_path) for c in cells})
        if (bottom + top) % 2:
            raise TemplateError(f"{lef_path}: PIN {pin} rail centre is off the 1 nm grid")
        rails[pin] = (top - bottom, (bottom + top) // 2)
    width = agree("rail width", {pin: w for pin, (w, _) in rails.items()})
    return {"width": to_um(width), "vss_y": to_um(rails["VSS"][1]), "vdd_y": to_um(rails["VDD"][1]),
            "from": [lef_path.name, "PIN VSS", "PIN VDD", *cells, "Metal1"]}


# ---------------------------------------------------------------- GDS

def read_gds(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise TemplateError(f"{path}: unreadable GDS: {err}") from err
    return layout


def gds_nm(layout, value):
    """Database units to integer nm; the kit's GDS is on a 1 nm database grid."""
    nm = value * layout.dbu * 1000
    if abs(nm - round(nm)) > 1e-6:
        raise TemplateError(f"coordinate {value} x dbu {layout.dbu} is not on the 1 nm grid")
    return round(nm)


def gds_cell(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise TemplateError(f"missing kit cell {name} in the GDS")
    return cell


def shapes(layout, cell, layer):
    """Merged shapes of one layer in a cell and below; merging folds the kit's duplicate shapes."""
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def boxes(layout, cell, layer, what):
    """The layer's merged shapes as boxes, bottom first; a non-rectangular shape can't be tabled."""
    found = []
    for polygon in shapes(layout, cell, layer).each():
        if not polygon.is_box():
            raise TemplateError(f"{cell.name}: {what} {layer[0]}/{layer[1]} is not rectangular: {polygon}")
        found.append(polygon.bbox())
    return sorted(found, key=lambda box: (box.bottom, box.left))


def outline(layout, cell):
    """The cell's prBoundary box, which every other measure is taken from."""
    found = boxes(layout, cell, PR_BOUNDARY, "prBoundary")
    if len(found) != 1:
        raise TemplateError(f"{cell.name}: {len(found)} prBoundary 189/4 boxes, not 1")
    return found[0]


def overhang(layout, cell, box, what):
    """How far box passes the cell outline left and right; the two must be equal."""
    edge = outline(layout, cell)
    left, right = edge.left - box.left, box.right - edge.right
    if left != right:
        raise TemplateError(f"{cell.name}: {what} passes the left edge by {gds_nm(layout, left)} nm "
                            f"and the right edge by {gds_nm(layout, right)} nm")
    return gds_nm(layout, left)


def nwell_extent(layout, cell):
    found = boxes(layout, cell, NWELL, "NWell")
    if len(found) != 1:
        raise TemplateError(f"{cell.name}: {len(found)} NWell 31/0 boxes, not 1")
    well = found[0]
    return (gds_nm(layout, well.bottom), gds_nm(layout, well.top),
            overhang(layout, cell, well, "NWell"))


def psd_extent(layout, cell):
    found = boxes(layout, cell, PSD, "pSD")
    if len(found) != 2:
        raise TemplateError(f"{cell.name}: {len(found)} pSD 14/0 strips, not 2")
    tap, pmos = found
    hang = {overhang(layout, cell, tap, "pSD tap strip"), overhang(layout, cell, pmos, "pSD pMOS strip")}
    if len(hang) != 1:
        raise TemplateError(f"{cell.name}: pSD strips overhang by {sorted(hang)} nm")
    return (gds_nm(layout, tap.bottom), gds_nm(layout, tap.top),
            gds_nm(layout, pmos.bottom), gds_nm(layout, pmos.top), hang.pop())


def full_width_band(region, edge, y, name):
    """(bottom, top) of the widest y band around line y that region covers from edge.left to edge.right."""
    ys = sorted({point.y for polygon in region.each() for point in polygon.each_point_hull()})

    def covered(y0, y1):
        return (db.Region(db.Box(edge.left, y0, edge.right, y1)) - region).is_empty()

    tops = [t for t in ys if t > y and covered(y, t)]
    bottoms = [b for b in ys if b < y and covered(b, y)]
    if not tops or not bottoms:
        raise TemplateError(f"{name}: no Activ 1/0 strip across the cell at y = {y} dbu")
    return min(bottoms), max(tops)


def tap_conts(layout, cell, band, edge):
    """Size, pitch and first centre x of the Cont squares inside one tap strip."""
    bottom, top = band
    squares = [box for box in boxes(layout, cell, CONT, "Cont") if box.bottom >= bottom and box.top <= top]
    if len(squares) < 2:
        raise TemplateError(f"{cell.name}: {len(squares)} Cont 6/0 squares in the tap strip, need 2 for a pitch")
    sizes = {(box.width(), box.height()) for box in squares}
    if len(sizes) != 1 or len({*sizes.pop()}) != 1:
        raise TemplateError(f"{cell.name}: tap Cont 6/0 shapes are not equal squares")
    # The template has no y for tap Cont: they must sit on the strip's centre line.
    if any(2 * box.center().y != bottom + top for box in squares):
        raise TemplateError(f"{cell.name}: tap Cont 6/0 off the strip centre line")
    xs = sorted(box.center().x for box in squares)
    steps = {b - a for a, b in zip(xs, xs[1:])}
    if len(steps) != 1:
        raise TemplateError(f"{cell.name}: tap Cont 6/0 pitch varies: {sorted(steps)} dbu")
    first, last = xs[0] - edge.left, edge.right - xs[-1]
    if first != last:
        raise TemplateError(f"{cell.name}: tap Cont 6/0 row is not centred ({first} and {last} dbu from the edges)")
    return gds_nm(layout, squares[0].width()), gds_nm(layout, steps.pop()), gds_nm(layout, first)


def tap_extent(layout, cell):
    """Activ strips on the bottom and top row edges, and their Cont squares (must match)."""
    edge = outline(layout, cell)
    activ = shapes(layout, cell, ACTIV)
    ptap = full_width_band(activ, edge, edge.bottom, cell.name)
    ntap = full_width_band(activ, edge, edge.top, cell.name)
    conts = agree(f"{cell.name} Cont in the ptap and ntap strips",
                  {"ptap": tap_conts(layout, cell, ptap, edge), "ntap": tap_conts(layout, cell, ntap, edge)})
    return tuple(gds_nm(layout, v) for v in (*ptap, *ntap)) + conts


def gds_section(layout, gds_path, cells, measure, keys, layers):
    """One GDS section: measure every cell, demand agreement, name the sources."""
    value = agree(f"{'/'.join(layers)} extent", {c: measure(layout, gds_cell(layout, c)) for c in cells})
    section = {key: to_um(nm) for key, nm in zip(keys, value)}
    section["from"] = [gds_path.name, *cells, *layers]
    return section


def nwell_values(layout, gds_path, cells=CELLS):
    return gds_section(layout, gds_path, cells, nwell_extent, SCHEMA["nwell"], ["NWell 31/0"])


def psd_values(layout, gds_path, cells=PSD_CELLS):
    return gds_section(layout, gds_path, cells, psd_extent, SCHEMA["psd"], ["pSD 14/0"])


def tap_values(layout, gds_path, cells=CELLS):
    return gds_section(layout, gds_path, cells, tap_extent, SCHEMA["taps"], ["Activ 1/0", "Cont 6/0"])


def check_outlines(layout, lef, lef_path, cells):
    """GDS prBoundary and LEF SIZE must be the same cell; otherwise the two files disagree."""
    for cell in cells:
        edge = outline(layout, gds_cell(layout, cell))
        gds_size = (gds_nm(layout, edge.width()), gds_nm(layout, edge.height()))
        lef_size_nm = lef_macro(lef, cell, lef_path)["size"]
        if edge.left != 0 or edge.bottom != 0 or gds_size != lef_size_nm:
            raise TemplateError(f"{cell}: GDS prBoundary {edge} differs from LEF SIZE {lef_size_nm} nm")


# ---------------------------------------------------------------- kit values and comparison

def kit_values(pdk_root, kit):
    """The template's quantities as the kit draws them, in the template's layout (um)."""
    files = kit_files(pdk_root, kit)
    lef, tech_lef = read_lef(files["lef"]), read_lef(files["tech_lef"])
    layout = read_gds(files["gds"])
    check_outlines(layout, lef, files["lef"], CELLS)
    return {"kit": kit,
            "row": row_values(lef, tech_lef, files["lef"], files["tech_lef"], CELLS),
            "rails": rail_values(lef, files["lef"], CELLS),
            "nwell": nwell_values(layout, files["gds"]),
            "psd": psd_values(layout, files["gds"]),
            "taps": tap_values(layout, files["gds"])}


def names(text, source):
    """Whether source appears in text as a whole name (sg13g2_inv_1 is not in sg13g2_inv_16)."""
    return re.search(rf"(?<!\w){re.escape(source)}(?!\w)", text) is not None


def compare(template, kit):
    """One message per template value that differs from the kit, exact to the nm."""
    messages = []
    if template["kit"] != kit["kit"]:
        messages.append(f"kit: template {template['kit']!r}, checked against {kit['kit']!r}")
    for section, kinds in SCHEMA.items():
        ours, theirs = template[section], kit[section]
        for key, kind in kinds.items():
            a, b = ours[key], theirs[key]
            same = to_nm(a) == to_nm(b) if kind == LENGTH else a == b
            if not same:
                messages.append(f"{section}.{key}: template {a}, kit {b} ({', '.join(theirs['from'])})")
        for source in theirs["from"]:
            if not names(ours["from"], source):
                messages.append(f"{section}.from does not name {source!r}, which the values are read from")
    return messages


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m persistcells.template", description=__doc__.splitlines()[0])
    parser.add_argument("--template", default=str(REPO / "tech" / "template.toml"))
    parser.add_argument("--pdk-root", default=None, help="default: $PDK_ROOT")
    parser.add_argument("--kit", default=KIT)
    args = parser.parse_args(argv)
    try:
        messages = compare(load(args.template), kit_values(args.pdk_root, args.kit))
    except TemplateError as err:
        print(f"template check cannot run: {err}", file=sys.stderr)
        return 2
    for message in messages:
        print(message)
    if messages:
        print(f"{args.template}: {len(messages)} value(s) differ from {args.kit}")
        return 1
    print(f"{args.template} agrees with {args.kit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
