# lclayout 0.0.18 technology file for IHP SG13G2, persistcells.
# Every length is computed from tech/rules.toml (the kit's rules, by name) and tech/template.toml
# (the row as the kit's cells draw it); no rule value is typed here. Units: nm (db_unit 1e-9).
# lclayout draws devices, Metal1 routing and pins; layout/fixup.py then draws NWell, pSD, the tap
# strips under the rails and the final pins and labels, so lclayout's wells, implants and taps
# are not written out (they are absent from output_map).
import math
import os
import sys
import tomllib

from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter


def _tech_dir():
    """lclayout loads this file without __file__: find it from its --tech argument."""
    args = sys.argv
    for i, a in enumerate(args):
        if a == "--tech" and i + 1 < len(args):
            return os.path.dirname(os.path.abspath(args[i + 1]))
        if a.startswith("--tech="):
            return os.path.dirname(os.path.abspath(a.split("=", 1)[1]))
    raise RuntimeError("sg13g2_lclayout.py: run lclayout with --tech PATH")


_here = _tech_dir()


def _table(name):
    with open(os.path.join(_here, name), "rb") as f:
        return tomllib.load(f)


_rules = _table("rules.toml")
_tpl = _table("template.toml")


def _nm(um):
    return int(round(um * 1000))


def rule(name):
    """A rule's value in nm (lengths) or nm2 (areas, names listed in _AREAS)."""
    value = _rules[name]["value"]
    return int(round(value * 1e6)) if name in _AREAS else _nm(value)


_AREAS = {"Act.d", "Gat.e", "M1.d", "M2.d", "pSD.k"}

db_unit = 1e-9
transistor_channel_width_sizing = 1

# Kit GDS layers from the project's one table (persistcells/layers.py).
sys.path.insert(0, os.path.dirname(_here))
from persistcells.layers import LAYERS as _L  # noqa: E402

output_map = {
    l_ndiffusion: _L["Activ"],
    l_pdiffusion: _L["Activ"],
    l_poly: _L["GatPoly"],
    l_ndiff_contact: _L["Cont"],
    l_pdiff_contact: _L["Cont"],
    l_poly_contact: _L["Cont"],
    l_metal1: _L["Metal1"],
    l_metal1_label: _L["Metal1.text"],
    l_metal1_pin: _L["Metal1.pin"],
    l_via1: _L["Via1"],
    l_metal2: _L["Metal2"],
    l_metal2_label: _L["Metal2.text"],
    l_metal2_pin: _L["Metal2.pin"],
    l_abutment_box: _L["prBoundary"],
}
output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

# Parts route in poly and Metal1 only: Metal2 is left free for the wires that join parts.
routing_layers = {
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_poly: "hv",
    l_metal1: "hv",
}
pin_layer = l_metal1
power_layer = [l_metal1]
connectable_layers = {l_nwell}

# Row: height and rails from the kit's cells.
unit_cell_height = _nm(_tpl["row"]["height"])
power_rail_width = _nm(_tpl["rails"]["width"])
_site = _nm(_tpl["row"]["site_width"])

# Gate pitch: gate, Cnt.f on both sides and one contact, rounded up to whole sites (0.51 -> 0.96 um).
_min_gate_pitch = rule("Gat.a") + 2 * rule("Cnt.f") + rule("Cnt.a")
unit_cell_width = -(-_min_gate_pitch // _site) * _site

gate_length = rule("Gat.a")
gate_extension = rule("Gat.c")

# Routing grid: one column per site. Rows start on the first of the kit's horizontal tracks that
# clears the VSS rail, at a pitch that lets two contact pads (Metal1 or poly) sit on neighbouring
# rows: pad + space (0.48 um) rather than the kit's 0.42 um track pitch.
routing_grid_pitch_x = _site
grid_offset_x = _site
_grid = 5  # the kit's 0.005 um grid
# The least square pad of area M1.d, its side rounded up to the grid.
_m1_side = math.isqrt(rule("M1.d") - 1) + 1
_m1_pad = -(-_m1_side // _grid) * _grid
_poly_pad = rule("Cnt.a") + 2 * rule("Cnt.d")
_half_rail = power_rail_width // 2
_track = _nm(_tpl["row"]["track_pitch"])
routing_grid_pitch_y = max(_track, _m1_pad + rule("M1.b"), _poly_pad + rule("Gat.b"))
_first = next(y for y in range(_track // 2, unit_cell_height, _track)
              if y - rule("M1.a") // 2 >= _half_rail + rule("M1.b"))
grid_ys = [y for y in range(_first, unit_cell_height, routing_grid_pitch_y)
           if y + _m1_pad // 2 <= unit_cell_height - _half_rail - rule("M1.b")]
grid_offset_y = grid_ys[0]
# The rail centre lines too, so that the router reaches the rails.
grid_ys = [0] + grid_ys + [unit_cell_height]
# M1.e: a Metal1 line beside a rail (0.44 um wide) for over 1 um keeps 0.22 um from it, where
# lclayout spaces wires by M1.b alone. lclayout adds a grid line at the edge of each device's
# active (0.48 and 3.30 um here), on which a horizontal wire lies 0.18 um from a rail, so
# layout/run_lclayout.py removes the horizontal Metal1 edges whose centre line is outside
# rail_clear_y, whatever their length: (least, greatest) centre line of a horizontal wire.
_rail_clear = _half_rail + rule("M1.e") + rule("M1.a") // 2
rail_clear_y = (_rail_clear, unit_cell_height - _rail_clear)
# lclayout grows a device's active around each diffusion contact it places, and does not see the
# tap strips that layout/fixup.py draws under the rails, so it can place a contact on the lines
# at 0.48 or 3.30 um whose active comes 0.18 um from a strip (Act.b asks 0.21 um). The same
# script removes the diffusion contacts whose centre is outside diffusion_contact_y.
_cont_active = rule("Cnt.a") // 2 + rule("Cnt.c")
diffusion_contact_y = (_nm(_tpl["taps"]["ptap_top"]) + rule("Act.b") + _cont_active,
                       _nm(_tpl["taps"]["ntap_bottom"]) - rule("Act.b") - _cont_active)

# Devices sit clear of the tap strips: the NFET gate keeps pSD.j from the pSD over the ptap strip,
# and the PFET gate keeps the pSD.i enclosure inside the pMOS pSD strip.
transistor_offset_y = max(_nm(_tpl["psd"]["tap_top"]) + rule("pSD.j"),
                          unit_cell_height - _nm(_tpl["psd"]["pmos_top"]) + rule("pSD.i"))

minimum_gate_width_nfet = rule("Act.a")
minimum_gate_width_pfet = rule("Act.a")
minimum_pin_width = rule("M1.a")

# Poly wires at the gate length, so that a wire along a gate keeps L; contacts get their own pads.
wire_width = {
    l_poly: rule("Gat.a"),
    l_metal1: rule("M1.a"),
}
wire_width_horizontal = dict(wire_width)

via_size = {
    l_ndiff_contact: rule("Cnt.a"),
    l_pdiff_contact: rule("Cnt.a"),
    l_poly_contact: rule("Cnt.a"),
    l_via1: rule("V1.a"),
}

minimum_width = {
    l_poly: rule("Gat.a"),
    l_metal1: rule("M1.a"),
}

_cont = [l_ndiff_contact, l_pdiff_contact, l_poly_contact]
min_spacing = {
    (l_ndiffusion, l_ndiffusion): rule("Act.b"),
    (l_pdiffusion, l_pdiffusion): rule("Act.b"),
    (l_ndiffusion, l_pdiffusion): rule("NW.c") + rule("NW.d"),
    (l_nwell, l_nwell): rule("NW.b"),
    (l_nwell, l_pwell): 0,
    (l_poly, l_poly): rule("Gat.b"),
    (l_poly, l_ndiffusion): rule("Gat.d"),
    (l_poly, l_pdiffusion): rule("Gat.d"),
    (l_poly, l_ndiff_contact): rule("Cnt.f"),
    (l_poly, l_pdiff_contact): rule("Cnt.f"),
    (l_poly_contact, l_ndiffusion): rule("Cnt.e"),
    (l_poly_contact, l_pdiffusion): rule("Cnt.e"),
    (l_metal1, l_metal1): rule("M1.b"),
    (l_via1, l_via1): rule("V1.b"),
}
for _a in _cont:
    for _b in _cont:
        min_spacing[(_a, _b)] = rule("Cnt.b")

# Metal1 pads on contacts are squares of the least side that meets M1.d (0.30 um), which also
# covers the end-cap enclosure M1.c1 on every side.
_m1_enc = max(rule("M1.c1"), (_m1_pad - rule("Cnt.a")) // 2)
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): rule("Cnt.c"),
    (l_pdiffusion, l_pdiff_contact): rule("Cnt.c"),
    (l_nplus, l_ndiff_contact): rule("Cnt.c"),
    (l_pplus, l_pdiff_contact): rule("Cnt.c"),
    (l_poly, l_poly_contact): rule("Cnt.d"),
    (l_metal1, l_ndiff_contact): _m1_enc,
    (l_metal1, l_pdiff_contact): _m1_enc,
    (l_metal1, l_poly_contact): _m1_enc,
    (l_metal1, l_via1): rule("V1.c1"),
    (l_nwell, l_pdiffusion): rule("NW.c"),
    # The fix-up draws the tap strips: an enclosure larger than the row leaves lclayout no tap site.
    (l_nwell, l_nplus): unit_cell_height,
    (l_pwell, l_pplus): unit_cell_height,
}

# lclayout finds spacing conflicts of a via only against wires of the width in wire_width, so a
# via's pad next to another via's pad goes unseen (two 0.30 um pads on tracks 0.42 um apart).
# Giving each cut layer the pad's excess over a wire, less one unit, as its own "wire width"
# makes its conflict margin just under pad + space + pad: pads on neighbouring tracks conflict,
# pads one site apart do not.
def _pad_excess(cut, metals):
    return min(2 * (minimum_enclosure[(m, cut)] + via_size[cut] // 2) - wire_width[m] - 2 for m in metals)


wire_width[l_ndiff_contact] = _pad_excess(l_ndiff_contact, [l_metal1])
wire_width[l_pdiff_contact] = _pad_excess(l_pdiff_contact, [l_metal1])
wire_width[l_poly_contact] = _pad_excess(l_poly_contact, [l_metal1, l_poly])

# lclayout fills each polygon's notches narrower than these after routing; Metal1 too, where a
# pad and a wire of one net can leave a gap of 0.10 um (M1.b).
minimum_notch = {
    l_metal1: rule("M1.b"),
    l_ndiffusion: rule("Act.b"),
    l_pdiffusion: rule("Act.b"),
    l_poly: rule("Gat.b"),
    l_nwell: rule("NW.b"),
}

min_area = {
    l_metal1: rule("M1.d"),
}

# Router costs (lclayout's own knobs, no design rule): prefer Metal1, avoid poly wires.
orientation_change_penalty = 100
weights_horizontal = {l_poly: 4, l_metal1: 1}
weights_vertical = {l_poly: 2, l_metal1: 1}
via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_poly): 500,
}
multi_via = {
    (l_metal1, l_poly): 1,
}
