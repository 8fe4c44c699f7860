"""The row template (tech/template.toml) against the IHP SG13G2 kit, and the check's failures."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from persistcells import template as t

REPO = Path(__file__).resolve().parents[1]
TABLE = REPO / "tech" / "template.toml"
CASES = Path(__file__).resolve().parent / "cases" / "template"
PDK_ROOT = os.environ.get("PDK_ROOT")  # None makes kit_values raise: no kit, no pass


@pytest.fixture(scope="module")
def kit():
    return t.kit_values(PDK_ROOT, "ihp-sg13g2")


def test_template_equals_kit(kit):
    assert t.compare(t.load(TABLE), kit) == []


def test_kit_named_nokit_fails():
    with pytest.raises(t.TemplateError, match="nokit"):
        t.kit_values(PDK_ROOT, "nokit")


@pytest.mark.parametrize("missing", ["lef/sg13g2_stdcell.lef", "lef/sg13g2_tech.lef", "gds/sg13g2_stdcell.gds"])
def test_missing_kit_file_fails(tmp_path, missing):
    # A kit tree with every file but one, each a link to the real kit's file.
    real = t.kit_files(PDK_ROOT, "ihp-sg13g2")
    lib = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    for path in real.values():
        link = lib / path.parent.name / path.name
        link.parent.mkdir(parents=True, exist_ok=True)
        if f"{path.parent.name}/{path.name}" != missing:
            link.symlink_to(path)
    with pytest.raises(t.TemplateError, match=re.escape(f"missing kit file: {lib / missing}")):
        t.kit_values(tmp_path, "ihp-sg13g2")


@pytest.mark.parametrize("section, key", [("row", "track_pitch"), ("rails", "vdd_y"), ("nwell", "bottom"),
                                          ("psd", "overhang_x"), ("taps", "cont_first_x")])
@pytest.mark.parametrize("step", [0.005, -0.005])
def test_one_grid_step_off_fails(kit, section, key, step):
    table = t.load(TABLE)
    table[section][key] = round(table[section][key] + step, 3)
    messages = t.compare(table, kit)
    assert len(messages) == 1 and messages[0].startswith(f"{section}.{key}:")


def test_from_that_omits_a_source_fails(kit):
    table = t.load(TABLE)
    table["nwell"]["from"] = table["nwell"]["from"].replace("sg13g2_buf_1", "")
    assert t.compare(table, kit) == ["nwell.from does not name 'sg13g2_buf_1', which the values are read from"]


def test_garbled_template_fails():
    with pytest.raises(t.TemplateError, match=re.escape(f"{CASES / 'garbled.toml'}: garbled TOML")):
        t.load(CASES / "garbled.toml")


def test_missing_template_file_fails(tmp_path):
    with pytest.raises(t.TemplateError, match="missing template file"):
        t.load(tmp_path / "template.toml")


@pytest.mark.parametrize("line, key", [("cont_pitch = 0.48", "taps.cont_pitch"), ('kit = "ihp-sg13g2"', "kit"),
                                       ("from = \"sg13g2_stdcell.gds: sg13g2_inv_1, sg13g2_fill_2, sg13g2_nand2_1, "
                                        "sg13g2_buf_1; NWell 31/0\"", "nwell.from")])
def test_missing_key_fails(tmp_path, line, key):
    path = write_edited(tmp_path, line, "")
    with pytest.raises(t.TemplateError, match=f"missing key {key}$"):
        t.load(path)


def test_unknown_key_fails(tmp_path):
    path = write_edited(tmp_path, "overhang_x = 0.24", "overhang_x = 0.24\noverhang_y = 0.24")
    with pytest.raises(t.TemplateError, match="unknown key nwell.overhang_y"):
        t.load(path)


def test_value_off_the_grid_fails(tmp_path):
    path = write_edited(tmp_path, "cont_size = 0.16", "cont_size = 0.162")
    with pytest.raises(t.TemplateError, match="taps.cont_size = 0.162 is off the 0.005 um grid"):
        t.load(path)


def test_kit_cells_that_disagree_fail(kit):
    # sg13g2_buf_1 starts its pSD at x = -0.065 where the others start at -0.07.
    gds = t.kit_files(PDK_ROOT, "ihp-sg13g2")["gds"]
    with pytest.raises(t.TemplateError, match="sg13g2_buf_1: pSD tap strip passes the left edge by 65 nm"):
        t.psd_values(t.read_gds(gds), gds, t.CELLS)


def test_missing_kit_cell_fails():
    gds = t.kit_files(PDK_ROOT, "ihp-sg13g2")["gds"]
    with pytest.raises(t.TemplateError, match="missing kit cell nocell"):
        t.nwell_values(t.read_gds(gds), gds, ("sg13g2_inv_1", "nocell"))


def test_command_exits_nonzero_on_a_difference(tmp_path):
    path = write_edited(tmp_path, "tap_top = 0.18", "tap_top = 0.185")
    done = run_check(path)
    assert done.returncode == 1 and "psd.tap_top: template 0.185, kit 0.18" in done.stdout


def test_command_exits_zero_on_the_table():
    done = run_check(TABLE)
    assert done.returncode == 0, done.stdout + done.stderr


def write_edited(tmp_path, old, new):
    """A copy of the real table with one line replaced; the line must be there exactly once."""
    text = TABLE.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "template.toml"
    path.write_text(text.replace(old, new))
    return path


def run_check(path):
    return subprocess.run([sys.executable, "-m", "persistcells.template", "--template", str(path)],
                          cwd=REPO, capture_output=True, text=True)
