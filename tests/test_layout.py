"""Layout flow: the lclayout wrapper, the netlist reader, the assembly, the fix-up and the
repeatability of a build. Tests that read build/ run after `make` (make check builds first)."""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "layout"))

import assemble  # noqa: E402
import fixup  # noqa: E402
import run_lclayout  # noqa: E402
from persistcells import rules as rules_mod  # noqa: E402
from persistcells import spice  # noqa: E402

CELL = "hx_dlxp_1"
BUILT = REPO / "build" / "gds" / f"{CELL}.gds"
CASES = Path(__file__).resolve().parent / "cases" / "layout"


def texts(cell, ly, name):
    li = ly.find_layer(*fixup.LAYERS[name])
    return [s.text for s in cell.shapes(li).each() if s.is_text()] if li is not None else []


CELLS = ["hx_dlxp_1", "hx_dfxp_1"]


def built(cell=CELL):
    path = REPO / "build" / "gds" / f"{cell}.gds"
    assert path.exists(), f"{path} is missing: run make first"
    ly = db.Layout()
    ly.read(str(path))
    return ly, ly.cell(cell)


@pytest.mark.parametrize("cell", CELLS)
def test_storage_node_labels_match_storage_toml(cell):
    ly, top = built(cell)
    storage = tomllib.loads((REPO / "cells" / cell / "storage.toml").read_text())
    pins = db.Region(top.shapes(ly.find_layer(*fixup.LAYERS["Metal1.pin"])))
    m1 = db.Region(top.shapes(ly.find_layer(*fixup.LAYERS["Metal1"])))
    labels = {}
    for t in texts(top, ly, "Metal1.text"):
        at = db.Region(db.Box(t.trans.disp, t.trans.disp).enlarged(1, 1))
        if pins.interacting(at).is_empty():
            labels[t.string] = at
    assert sorted(labels) == sorted(assemble.storage_nodes(storage))
    for name, at in labels.items():
        assert not m1.interacting(at).is_empty(), f"label {name} is not on Metal1"


@pytest.mark.parametrize("cell", CELLS)
def test_every_port_has_one_labelled_pin(cell):
    ly, top = built(cell)
    pins = db.Region(top.shapes(ly.find_layer(*fixup.LAYERS["Metal1.pin"])))
    ports = spice.read(REPO / "cells" / cell / f"{cell}.spice")[cell].ports
    on_pins = [t.string for t in texts(top, ly, "Metal1.text")
               if not pins.interacting(db.Region(db.Box(t.trans.disp, t.trans.disp).enlarged(1, 1))).is_empty()]
    assert sorted(on_pins) == sorted(ports)


def test_no_text_left_from_lclayout():
    ly, top = built()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if (info.layer, info.datatype) in (fixup.LAYERS["Metal1.text"], fixup.LAYERS["Metal2.text"]):
            continue
        assert not [s for s in top.shapes(li).each() if s.is_text()], f"text on {info}"


def small_cell():
    """A cell with one Metal1 box, as a fix-up input."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("c")
    top.shapes(fixup.layer(ly, "Metal1")).insert(db.Box(500, 1000, 800, 1300))
    return ly, top


def test_fixup_labels_a_node_without_a_pin_shape():
    ly, top = small_cell()
    fixup.fixup(ly, top, 1440, {"VDD": db.Region(), "VSS": db.Region()}, {"n1": db.Point(650, 1150)})
    assert [t.string for t in texts(top, ly, "Metal1.text")].count("n1") == 1
    pin = db.Region(top.shapes(fixup.layer(ly, "Metal1.pin")))
    assert pin.interacting(db.Region(db.Box(649, 1149, 651, 1151))).is_empty()


def test_fixup_fails_on_a_storage_node_missing_from_the_layout():
    ly, top = small_cell()
    with pytest.raises(fixup.FixupError, match="n2"):
        fixup.fixup(ly, top, 1440, {"VDD": db.Region(), "VSS": db.Region()}, {"n2": db.Point(100, 3000)})


def test_metal2_pin_labels_name_ports_only():
    ly, top = built()
    ports = spice.read(REPO / "cells" / CELL / f"{CELL}.spice")[CELL].ports
    names = [t.string for t in texts(top, ly, "Metal2.text")]
    assert names and set(names) <= set(ports)


def test_fixup_fails_on_a_port_with_no_metal():
    ly, top = small_cell()
    with pytest.raises(fixup.FixupError, match="port D"):
        fixup.fixup(ly, top, 1440, {"D": db.Region(), "VDD": db.Region(), "VSS": db.Region()}, {})


def test_fixup_draws_the_template():
    ly, top = small_cell()
    tpl = fixup.load_template()
    fixup.fixup(ly, top, 1440, {"VDD": db.Region(), "VSS": db.Region()}, {})
    nwell = db.Region(top.shapes(fixup.layer(ly, "NWell"))).bbox()
    assert nwell.bottom == round(tpl["nwell"]["bottom"] * 1000)
    assert nwell.left == -round(tpl["nwell"]["overhang_x"] * 1000)
    conts = db.Region(top.shapes(fixup.layer(ly, "Cont")))
    assert conts.count() == 2 * 3   # one per site on each rail, 1.44 um = 3 sites


def test_netlist_reader_maps_a_nested_instance():
    subckts = spice.read(REPO / "cells" / CELL / f"{CELL}.spice")
    name, conn = spice.connections(subckts, CELL, "xsec.xb")
    assert name == "hx_half"
    assert (conn["d"], conn["na"], conn["pa"], conn["nb"], conn["pb"]) == ("dn", "n2", "p2", "n1", "p1")


def test_netlist_reader_fails_on_unknown_instance_and_missing_file(tmp_path):
    subckts = spice.read(REPO / "cells" / CELL / f"{CELL}.spice")
    with pytest.raises(spice.SpiceError, match="xnone"):
        spice.connections(subckts, CELL, "xnone")
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.read(tmp_path / "nokit.spice")


def test_netlist_reader_fails_on_a_device_of_another_model(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt c A Y VDD VSS\nM1 Y A VSS VSS nfet_unknown w=1u l=0.13u\n.ends c\n")
    with pytest.raises(spice.SpiceError, match="no kit MOS model"):
        spice.read(bad)


def test_lclayout_input_takes_lclayout_model_names():
    text = "XM1 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u\nXM2 Y A VDD VDD sg13_lv_pmos w=0.96u l=0.13u\n"
    assert run_lclayout.lclayout_netlist(text).split("\n")[:2] == [
        "M1 Y A VSS VSS nmos w=0.64u l=0.13u", "M2 Y A VDD VDD pmos w=0.96u l=0.13u"]
    with pytest.raises(run_lclayout.LayoutError, match="no kit MOS"):
        run_lclayout.lclayout_netlist("XR1 a b rppd w=1u l=1u\n")


def test_unknown_part_fails_naming_it(tmp_path):
    with pytest.raises(run_lclayout.LayoutError, match="hx_nopart"):
        run_lclayout.run_part("hx_nopart", str(tmp_path))


def test_lclayout_failing_every_try_fails_naming_the_part(tmp_path, monkeypatch):
    # A part lclayout cannot lay out: no supply net. Every try fails, and the error names it.
    parts = tmp_path / "cells" / "parts"
    parts.mkdir(parents=True)
    (parts / "hx_broken.spice").write_text(
        ".subckt hx_broken A Y\nXM1 Y A A A sg13_lv_nmos w=0.64u l=0.13u\n.ends hx_broken\n")
    monkeypatch.setattr(run_lclayout, "ROOT", str(tmp_path))
    monkeypatch.setattr(run_lclayout, "TRIES", run_lclayout.TRIES[:1])
    with pytest.raises(run_lclayout.LayoutError, match="hx_broken: lclayout failed on all 1 tries"):
        run_lclayout.run_part("hx_broken", str(tmp_path / "out"))


def test_assembly_of_an_unknown_cell_fails_naming_it(tmp_path):
    with pytest.raises(assemble.AssemblyError, match="hx_nosuch"):
        assemble.assemble("hx_nosuch", str(tmp_path), str(tmp_path))


def same_geometry(a, b, cell):
    la, lb = db.Layout(), db.Layout()
    la.read(str(a))
    lb.read(str(b))
    ca, cb = la.cell(cell), lb.cell(cell)
    infos = {(la.get_info(i).layer, la.get_info(i).datatype) for i in la.layer_indexes()}
    infos |= {(lb.get_info(i).layer, lb.get_info(i).datatype) for i in lb.layer_indexes()}
    for layer, datatype in sorted(infos):
        ia, ib = la.find_layer(layer, datatype), lb.find_layer(layer, datatype)
        ra = db.Region(ca.begin_shapes_rec(ia)) if ia is not None else db.Region()
        rb = db.Region(cb.begin_shapes_rec(ib)) if ib is not None else db.Region()
        if not (ra ^ rb).is_empty():
            return f"{layer}/{datatype} differs"
        ta = sorted(str(s.text) for s in ca.shapes(ia).each() if s.is_text()) if ia is not None else []
        tb = sorted(str(s.text) for s in cb.shapes(ib).each() if s.is_text()) if ib is not None else []
        if ta != tb:
            return f"texts on {layer}/{datatype} differ"
    return None


def test_two_builds_give_equal_gds_geometry_and_lef(tmp_path):
    """A second build from source into tmp_path equals build/: parts, cell GDS and LEF."""
    built()
    env = dict(os.environ, PYTHONHASHSEED="1")
    py = sys.executable
    parts = tmp_path / "parts"
    for part in ("hx_half", "hx_inputs", "hx_outbuf"):
        subprocess.run([py, str(REPO / "layout" / "run_lclayout.py"), part, "--out", str(parts)],
                       check=True, env=env, cwd=REPO)
        assert same_geometry(parts / f"{part}.gds", REPO / "build" / "parts" / f"{part}.gds", part) is None
    subprocess.run([py, str(REPO / "layout" / "assemble.py"), CELL, "--parts", str(parts), "--out", str(tmp_path)],
                   check=True, env=env, cwd=REPO)
    assert same_geometry(tmp_path / f"{CELL}.gds", BUILT, CELL) is None
    lef = tmp_path / f"{CELL}.lef"
    dirs = ["--dir", "D=INPUT", "--dir", "GATE=INPUT", "--dir", "Q=OUTPUT", "--dir", "Q_N=OUTPUT"]
    subprocess.run([py, "-m", "persistcells.lef", str(tmp_path / f"{CELL}.gds"), CELL, str(lef), *dirs],
                   check=True, env=env, cwd=REPO)
    body = [l for l in lef.read_text().splitlines() if not l.startswith("#")]
    committed = [l for l in (REPO / "lef" / f"{CELL}.lef").read_text().splitlines() if not l.startswith("#")]
    assert body == committed


def test_staged_joins_repeat(tmp_path):
    """hx_dfxp_1's joins, found in two stages with the demand order, come out the same again."""
    built("hx_dfxp_1")
    subprocess.run([sys.executable, str(REPO / "layout" / "assemble.py"), "hx_dfxp_1", "--out", str(tmp_path)],
                   check=True, env=dict(os.environ, PYTHONHASHSEED="1"), cwd=REPO)
    assert same_geometry(tmp_path / "hx_dfxp_1.gds", REPO / "build" / "gds" / "hx_dfxp_1.gds", "hx_dfxp_1") is None


def test_a_moved_shape_is_seen_as_a_difference(tmp_path):
    """The geometry comparison itself: one box one grid step off is a difference."""
    for name, x in (("a", 0), ("b", 5)):
        ly = db.Layout()
        ly.dbu = 0.001
        c = ly.create_cell("c")
        c.shapes(ly.layer(8, 0)).insert(db.Box(x, 0, x + 300, 300))
        ly.write(str(tmp_path / f"{name}.gds"))
    assert same_geometry(tmp_path / "a.gds", tmp_path / "b.gds", "c") == "8/0 differs"
    assert same_geometry(tmp_path / "a.gds", tmp_path / "a.gds", "c") is None


def joiner(width=6000, height=3780):
    rules = rules_mod.load(REPO / "tech" / "rules.toml")
    tpl = fixup.load_template()
    return assemble.Joiner(rules, db.Region(), width, height, round(tpl["row"]["track_pitch"] * 1000),
                           round(tpl["rails"]["width"] * 1000))


def piece(net, stubs=(), trunk=None, patches=(), y=1470):
    """A hand-made piece: its shapes as given, one drop at the first stub's centre."""
    shapes = list(stubs) or [db.Box(0, y - 100, 200, y + 100)]
    drop = shapes[0].center()
    p = assemble.Piece([(drop.x, drop.y)], shapes, trunk, list(patches), y)
    return assemble.Domain(net, (0, 1), [p], (4, 2))


def rule_nm(name):
    return round(rules_mod.load(REPO / "tech" / "rules.toml")[name] * 1000)


@pytest.mark.parametrize("layer, rule", [("stubs", "M2.b"), ("trunk", "M3.b"), ("patches", "M1.b")])
def test_two_nets_at_the_rule_space_fit_and_one_grid_step_closer_do_not(layer, rule):
    j = joiner()
    space = rule_nm(rule)
    for gap, fits in ((space, True), (space - j.STEP, False)):
        a_box, b_box = db.Box(1000, 1000, 1200, 2000), db.Box(1200 + gap, 1000, 1400 + gap, 2000)
        kw = {"stubs": {"stubs": [a_box]}, "trunk": {"trunk": a_box}, "patches": {"patches": [a_box]}}[layer]
        kb = {"stubs": {"stubs": [b_box]}, "trunk": {"trunk": b_box}, "patches": {"patches": [b_box]}}[layer]
        if layer != "stubs":
            kw["stubs"], kb["stubs"] = [db.Box(0, 0, 10, 10)], [db.Box(5000, 0, 5010, 10)]
        a, b = piece("a", **kw), piece("b", **kb)
        assert (assemble.conflicts(a, b, j) == []) is fits, f"{rule} at {gap} nm"
        assert (assemble.conflicts(b, a, j) == []) is fits, f"{rule} at {gap} nm, other order"


def test_pieces_of_one_net_may_touch_but_keep_the_space_where_they_do_not():
    j = joiner()
    space = rule_nm("M2.b")
    touching = piece("a", stubs=[db.Box(1000, 1000, 1200, 2000)]), piece("a", stubs=[db.Box(1200, 1000, 1400, 2000)])
    assert assemble.conflicts(*touching, j) == []
    near = piece("a", stubs=[db.Box(1000, 1000, 1200, 2000)]), piece("a", stubs=[db.Box(1200 + space - j.STEP, 1000, 1400 + space, 2000)])
    assert assemble.conflicts(*near, j) == [(0, 0)]


def stacked_nets(names):
    """Nets whose left pins stand one above the other in one narrow column, M1.b apart, each
    with a right pin 8 um away (too far for a Metal2 hop); their joiner and pin regions."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("c")
    m1 = top.shapes(fixup.layer(ly, "Metal1"))
    pins, y = {}, 1300
    for name in names:
        pins[name] = [db.Box(1000, y, 1290, y + 290), db.Box(9000, y, 9290, y + 290)]
        for b in pins[name]:
            m1.insert(b)
        y += 290 + rule_nm("M1.b") + 2 * fixup_step()
    j = assemble.Joiner(rules_mod.load(REPO / "tech" / "rules.toml"), db.Region(m1), 10560, 3780, 420, 440)
    return j, {n: [db.Region(b) for b in boxes] for n, boxes in pins.items()}


def fixup_step():
    return assemble.Joiner.STEP


def test_join_search_joins_two_stacked_nets_and_finds_three_do_not_fit():
    """Two stacked nets leave their column up and down; a third between them has no way out,
    and the search says that no joins exist among its candidates (the model has no solution,
    not a count running out)."""
    j, nets = stacked_nets(["a", "b"])
    assert sorted(assemble.join_nets(nets, j)) == ["a", "b"]
    j, nets = stacked_nets(["a", "c", "b"])
    with pytest.raises(assemble.AssemblyError, match="no joins exist"):
        assemble.join_nets(nets, j)


def test_a_cell_that_does_not_fit_leaves_no_earlier_gds(tmp_path):
    out = tmp_path / "gds"
    out.mkdir()
    stale = out / f"{CELL}.gds"
    stale.write_bytes(b"an earlier build")
    with pytest.raises(assemble.AssemblyError, match="part hx_inputs: cannot read"):
        assemble.assemble(CELL, str(tmp_path / "noparts"), str(out))
    assert not stale.exists()


def strap_under_rail(other=False):
    """A cell with the VDD rail and a same-net strap 0.18 um below it over 1.5 um, tied to the
    rail at its left end; with OTHER, a wire of another net sits in the gap."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("c")
    m1 = top.shapes(fixup.layer(ly, "Metal1"))
    m1.insert(db.Box(0, 3560, 2880, 4000))
    m1.insert(db.Box(300, 3220, 1800, 3380))
    m1.insert(db.Box(300, 3220, 460, 3560))
    if other:
        m1.insert(db.Box(900, 3400, 1500, 3540))
    return ly, top


def test_fixup_fills_a_notch_under_a_rail_narrower_than_m1e():
    ly, top = strap_under_rail()
    fixup.fill_rail_notches(ly, top, 2880, fixup.load_template(), rule_nm("M1.e"))
    m1 = db.Region(top.shapes(fixup.layer(ly, "Metal1"))).merged()
    assert m1.notch_check(rule_nm("M1.e")).count() == 0
    assert m1.count() == 1 and m1.area() == 2880 * 440 + 1500 * 340


def test_fixup_refuses_a_rail_notch_that_holds_another_net():
    ly, top = strap_under_rail(other=True)
    with pytest.raises(fixup.FixupError, match="another net"):
        fixup.fill_rail_notches(ly, top, 2880, fixup.load_template(), rule_nm("M1.e"))


def lclayout_tech(monkeypatch):
    from lclayout import tech_util
    monkeypatch.setattr(sys, "argv", ["lclayout", "--tech", str(REPO / "tech" / "sg13g2_lclayout.py")])
    return tech_util.load_tech_file(str(REPO / "tech" / "sg13g2_lclayout.py"))


def test_rail_limits_of_the_tech_file_match_a_hand_calculation(monkeypatch):
    tech = lclayout_tech(monkeypatch)
    # rail half width 0.22 + M1.e 0.22 + half a 0.16 um wire; tap strip edge 0.15 + Act.b 0.21
    # + half a 0.16 um contact + Cnt.c 0.07
    assert tech.rail_clear_y == (520, 3780 - 520)
    assert tech.diffusion_contact_y == (150 + 210 + 150, 3630 - 210 - 150)


def rail_graph(tech, ys, layers):
    import networkx as nx
    g = nx.Graph()
    for y in ys:
        for layer in layers:
            g.add_edge((layer, (480, y)), (layer, (960, y)))
        g.add_edge(("ndiffusion", (480, y)), ("metal1", (480, y)))
    return g


@pytest.mark.parametrize("side", ["vss", "vdd"])
def test_horizontal_metal1_at_the_rail_limit_stays_and_one_grid_step_nearer_goes(monkeypatch, side):
    tech = lclayout_tech(monkeypatch)
    least, greatest = tech.rail_clear_y
    keep, drop = (least, least - 5) if side == "vss" else (greatest, greatest + 5)
    g = rail_graph(tech, [keep, drop], ["metal1", "poly"])
    gone = run_lclayout.edges_near_rails(g, tech, "metal1", ())
    assert gone == [(("metal1", (480, drop)), ("metal1", (960, drop)))]


def test_the_rail_lines_and_vertical_metal1_stay(monkeypatch):
    import networkx as nx
    tech = lclayout_tech(monkeypatch)
    g = nx.Graph()
    g.add_edge(("metal1", (480, 0)), ("metal1", (960, 0)))
    g.add_edge(("metal1", (480, 3780)), ("metal1", (960, 3780)))
    g.add_edge(("metal1", (480, 0)), ("metal1", (480, 630)))
    assert run_lclayout.edges_near_rails(g, tech, "metal1", ()) == []


@pytest.mark.parametrize("side", ["vss", "vdd"])
def test_a_diffusion_contact_at_the_tap_limit_stays_and_one_grid_step_nearer_goes(monkeypatch, side):
    tech = lclayout_tech(monkeypatch)
    least, greatest = tech.diffusion_contact_y
    keep, drop = (least, least - 5) if side == "vss" else (greatest, greatest + 5)
    g = rail_graph(tech, [keep, drop], [])
    assert run_lclayout.edges_near_rails(g, tech, "metal1", ("ndiffusion",)) == \
        [(("ndiffusion", (480, drop)), ("metal1", (480, drop)))]
    # the landed parts keep their diffusion contacts
    assert run_lclayout.edges_near_rails(g, tech, "metal1", ()) == []
