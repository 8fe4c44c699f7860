"""Section variants: the netlists layout/variants.py writes, the configuration of their drawn
checks, and one build of a deeper variant from source, twice."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "layout"))

import fixup  # noqa: E402
import variants  # noqa: E402
from persistcells import rules as rules_mod  # noqa: E402
from persistcells import spice  # noqa: E402
from test_layout import same_geometry  # noqa: E402

DEEP_CELL, DEEP_SOURCE = "hx_dlxp_1_k6s10sg", "hx_dlxp_1"


def devices(path, name):
    """(model, w, l) and the nets of each device, in order, of one subcircuit."""
    sub = spice.read(path)[spice.key(name)]
    return [(model, float(p["w"].rstrip("u")), float(p["l"].rstrip("u")), tuple(nets))
            for _, nets, model, p in sub.devices]


def table():
    return variants.read_table()


def test_the_first_variant_is_the_committed_sizing(tmp_path):
    vs, cells = table()
    first = vs[0]
    assert first.committed and first.name == "k2s10sg"
    variants.write(first, cells, str(tmp_path))
    for part in ("hx_half", "hx_outbuf"):
        assert devices(tmp_path / "parts" / f"{part}.spice", part) == devices(REPO / "cells" / "parts" / f"{part}.spice", part)
    # the parameters, written out, give the committed half too
    generated = tmp_path / "half.spice"
    generated.write_text(variants.half_netlist(variants.Variant(2, 1.0, "sg", committed=True)))
    assert devices(generated, "hx_half") == devices(REPO / "cells" / "parts" / "hx_half.spice", "hx_half")


def test_a_weak_stack_is_that_many_minimum_devices_in_series(tmp_path):
    v = variants.Variant(6, 1.5, "sg")
    path = tmp_path / "half.spice"
    path.write_text(variants.half_netlist(v))
    devs = devices(path, v.half)
    weak_n = [d for d in devs if d[0] == "sg13_lv_nmos" and d[3][1] == "pa"]
    assert len(weak_n) == 6 and all(d[1:3] == (0.15, 0.13) for d in weak_n)
    chain = [weak_n[0][3][0]] + [d[3][2] for d in weak_n]
    assert chain[0] == "VDD" and chain[-1] == "na" and len(set(chain)) == 7
    strong = {}
    for d in devs:
        if d[3][0] in ("na", "pa") and d[3][1] in ("nb", "pb"):
            strong.setdefault(d[3][0], []).append(d[1])
    # 1.5 times the committed widths, in two fingers
    assert {k: sum(v) for k, v in strong.items()} == {"na": pytest.approx(1.26), "pa": pytest.approx(1.5)}
    assert {k: len(v) for k, v in strong.items()} == {"na": 2, "pa": 2}


def test_a_celement_stage_pulls_each_output_through_two_series_devices(tmp_path):
    path = tmp_path / "ce.spice"
    path.write_text(variants.celem_netlist())
    # every size carries its unit: a bare l=0.13 is 0.13 m to LVS
    assert all(" l=0.13u" in line and "u " in line.split(" w=")[1] for line in path.read_text().splitlines()
               if line.startswith("XM"))
    devs = devices(path, "hx_celem")
    for out, nodes in (("QN", {"n1", "p1"}), ("Q", {"n2", "p2"})):
        touching = [d for d in devs if out in (d[3][0], d[3][2])]
        assert len(touching) == 2
        inner = {d[3][2] if d[3][0] == out else d[3][0] for d in touching}
        second = [d for d in devs if d not in touching and inner & {d[3][0], d[3][2]}]
        assert {d[3][1] for d in touching + second} == nodes
        assert {d[0] for d in second} == {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_an_unknown_variant_or_output_fails_with_its_name():
    vs, _ = table()
    with pytest.raises(variants.VariantError, match="k9s10sg"):
        variants.find("k9s10sg", vs)
    with pytest.raises(variants.VariantError, match="'dice'"):
        variants.Variant(2, 1.0, "dice")
    assert variants.main(["--list", "cells", "k9s10sg"]) == 1


def test_a_missing_or_incomplete_table_fails(tmp_path):
    with pytest.raises(variants.VariantError, match="cannot read"):
        variants.read_table(str(tmp_path / "nokit.toml"))
    bad = tmp_path / "variants.toml"
    bad.write_text('weak_stack = [2]\nstrong = [1.0]\ncells = ["hx_dlxp_1"]\n')
    with pytest.raises(variants.VariantError, match="output"):
        variants.read_table(str(bad))
    bad.write_text('weak_stack = ["six"]\nstrong = [1.0]\noutput = ["sg"]\ncells = ["hx_dlxp_1"]\n')
    with pytest.raises(variants.VariantError, match="'six'"):
        variants.read_table(str(bad))


def test_an_extra_lever_widens_the_pass_devices_and_doubles_the_clock_inverters(tmp_path):
    v = variants.find("k4s15sgp20c2", table()[0])
    assert (v.half, v.inputs) == ("hx_half_k4s15p20", "hx_inputs_c2")
    variants.write(v, ["hx_dfxp_1"], str(tmp_path))
    half = devices(tmp_path / "parts" / f"{v.half}.spice", v.half)
    passes = {d[3][2]: d[1] for d in half if d[3][0] == "D"}
    assert passes == {"na": pytest.approx(0.60), "pa": pytest.approx(0.84)}
    committed = devices(REPO / "cells" / "parts" / "hx_inputs.spice", "hx_inputs")
    drawn = devices(tmp_path / "parts" / "hx_inputs_c2.spice", "hx_inputs_c2")
    for nets in {d[3] for d in committed}:
        count = sum(d[3] == nets for d in drawn)
        assert count == (2 if nets[1] in ("CLK", "CKN") else 1), nets
    cell = (tmp_path / "cells" / "hx_dfxp_1_k4s15sgp20c2.spice").read_text()
    assert "hx_inputs_c2" in cell and "hx_section_k4s15p20" in cell


def test_an_incomplete_or_repeated_extra_fails(tmp_path):
    bad = tmp_path / "variants.toml"
    base = 'weak_stack = [2]\nstrong = [1.0]\noutput = ["sg"]\ncells = ["hx_dlxp_1"]\n'
    bad.write_text(base + '[[extra]]\nstrong = 1.0\noutput = "sg"\npass = 2.0\n')
    with pytest.raises(variants.VariantError, match="without weak_stack"):
        variants.read_table(str(bad))
    bad.write_text(base + '[[extra]]\nweak_stack = 2\nstrong = 1.0\noutput = "sg"\n')
    with pytest.raises(variants.VariantError, match="named twice"):
        variants.read_table(str(bad))
    bad.write_text(base + '[[extra]]\nweak_stack = 2\nstrong = 1.0\noutput = "sg"\nclock = 0\n')
    with pytest.raises(variants.VariantError, match="clock 0"):
        variants.read_table(str(bad))


def test_the_drawn_checks_configuration_lists_every_variant_cell():
    vs, cells = table()
    assert (REPO / "signoff" / "variants.toml").read_text() == variants.config(vs, cells)
    assert len(vs) == 14


def build_deep(out):
    """Netlists, the variant's parts and the cell, from source into OUT."""
    env = dict(os.environ, PYTHONHASHSEED="1")
    py = sys.executable
    name = DEEP_CELL.split("_")[-1]
    subprocess.run([py, str(REPO / "layout" / "variants.py"), "--out", str(out), name], check=True, env=env, cwd=REPO)
    v = variants.find(name, table()[0])
    for part in (v.half, v.outbuf, "hx_inputs"):
        subprocess.run([py, str(REPO / "layout" / "run_lclayout.py"), part, "--netlist", str(out / "parts" / f"{part}.spice"),
                        "--out", str(out / "parts")], check=True, env=env, cwd=REPO)
    subprocess.run([py, str(REPO / "layout" / "assemble.py"), DEEP_CELL, "--source", DEEP_SOURCE,
                    "--layout", str(REPO / "cells" / DEEP_SOURCE / "layout.variants.toml"),
                    "--netlist", str(out / "cells" / f"{DEEP_CELL}.spice"), "--parts", str(out / "parts"),
                    "--out", str(out / "gds")], check=True, env=env, cwd=REPO)
    return out / "gds" / f"{DEEP_CELL}.gds"


def test_a_depth_six_variant_builds_twice_the_same(tmp_path):
    first, second = build_deep(tmp_path / "a"), build_deep(tmp_path / "b")
    assert same_geometry(first, second, DEEP_CELL) is None
    ly = db.Layout()
    ly.read(str(first))
    box = db.Region(ly.cell(DEEP_CELL).shapes(fixup.layer(ly, "prBoundary"))).bbox()
    sites = box.width() / round(fixup.load_template()["row"]["site_width"] * 1000)
    assert sites > 40   # deeper stacks: wider than the committed latch's 40 sites


def test_a_variant_keeps_its_joins_out_of_the_rail_bands(tmp_path):
    """Every Metal2 and Metal3 shape of the depth-6 variant keeps the rail's half width plus its
    space from each row edge, where a power grid lands its via stacks."""
    path = build_deep(tmp_path)
    ly = db.Layout()
    ly.read(str(path))
    top = ly.cell(DEEP_CELL)
    tpl = fixup.load_template()
    rail, height = round(tpl["rails"]["width"] * 1000) // 2, round(tpl["row"]["height"] * 1000)
    rules = rules_mod.load(REPO / "tech" / "rules.toml")
    for name, rule in (("Metal2", "M2.b"), ("Metal3", "M3.b")):
        box = db.Region(top.begin_shapes_rec(ly.find_layer(*fixup.LAYERS[name]))).bbox()
        band = rail + round(rules[rule] * 1000)
        assert box.bottom >= band and box.top <= height - band, f"{name} {box}"


def test_an_unknown_search_fails(tmp_path):
    import assemble
    bad = tmp_path / "layout.toml"
    bad.write_text('search = "nokit"\n[[arrangement]]\nparts = ["xin"]\n')
    with pytest.raises(assemble.AssemblyError, match="nokit"):
        assemble.assemble("hx_dlxp_1", str(tmp_path), str(tmp_path), layout=str(bad))


def test_assembly_refuses_a_variant_of_an_unknown_cell(tmp_path):
    import assemble
    with pytest.raises(assemble.AssemblyError, match="nokit"):
        assemble.assemble("hx_dlxp_1_k6s10sg", str(tmp_path), str(tmp_path), source="nokit")


def test_strong_devices_of_a_variant_are_two_fingers_of_half_the_width(tmp_path):
    for v, total in ((variants.Variant(4, 1.0, "sg"), 0.84), (variants.Variant(4, 1.5, "sg"), 1.26)):
        path = tmp_path / f"{v.half}.spice"
        path.write_text(variants.half_netlist(v))
        widths = [d[1] for d in devices(path, v.half) if d[3][0] == "na" and d[3][1] == "nb"]
        assert widths == [pytest.approx(total / 2)] * 2
