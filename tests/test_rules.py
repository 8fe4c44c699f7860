"""tech/rules.toml against the kit's DRC deck, and the reader's failures."""

import json
import os
import shutil
from pathlib import Path

import pytest

from persistcells import rules

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "rules"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
KIT_TABLE = Path(PDK_ROOT) / "ihp-sg13g2" / rules.DECK_DIR / rules.TABLE


def test_committed_table_is_the_kits():
    assert (REPO / "tech" / "rules.toml").read_text() == rules.toml_text(rules.read_rules(PDK_ROOT))


def test_a_rule_read_equals_the_kits_value():
    table = json.loads(KIT_TABLE.read_text())["drc_rules"]
    read = rules.load(REPO / "tech" / "rules.toml")
    assert read["M1.b"] == table["M1_b"] == 0.18
    assert read["Cnt.f"] == table["Cnt_f"]
    assert read["M2.b"] == table["Mn_b"]          # Metal2 shares the table's Mn row


def test_a_rule_missing_from_the_table_comes_from_the_deck_text():
    read = rules.load(REPO / "tech" / "rules.toml")
    table = json.loads(KIT_TABLE.read_text())["drc_rules"]
    assert "Mn_c1" not in table
    assert read["M2.c1"] == 0.05


def kit_copy(tmp_path, table_text=None, drop_deck=False):
    """A kit tree holding the three files rules.py reads, the table replaceable."""
    root = tmp_path / "pdk"
    kit = Path(PDK_ROOT) / "ihp-sg13g2"
    for rel in (f"{rules.DECK_DIR}/{rules.TABLE}", f"{rules.DECK_DIR}/{rules.DECK}", rules.DOC):
        dst = root / "ihp-sg13g2" / rel
        dst.parent.mkdir(parents=True, exist_ok=True)
        if drop_deck and rel.endswith(rules.DECK):
            continue
        shutil.copy(kit / rel, dst)
    if table_text is not None:
        (root / "ihp-sg13g2" / rules.DECK_DIR / rules.TABLE).write_text(table_text)
    return root


def test_kit_named_nokit_fails():
    with pytest.raises(rules.RuleError, match="nokit"):
        rules.read_rules(PDK_ROOT, "nokit")


def test_missing_table_fails(tmp_path):
    root = kit_copy(tmp_path)
    (root / "ihp-sg13g2" / rules.DECK_DIR / rules.TABLE).unlink()
    with pytest.raises(rules.RuleError, match=rules.TABLE):
        rules.read_rules(root)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(rules.RuleError, match=rules.DECK):
        rules.read_rules(kit_copy(tmp_path, drop_deck=True))


def test_garbled_table_fails(tmp_path):
    root = kit_copy(tmp_path, (CASES / "garbled_table.json").read_text())
    with pytest.raises(rules.RuleError, match="not the kit's rule table"):
        rules.read_rules(root)


def test_a_rule_gone_from_table_and_deck_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="Zz.a"):
        rules.read_rules(kit_copy(tmp_path), used=["M1.b", "Zz.a"])


def test_a_non_numeric_value_fails(tmp_path):
    table = json.loads(KIT_TABLE.read_text())
    table["drc_rules"]["M1_b"] = "0.18um"
    with pytest.raises(rules.RuleError, match="M1.b"):
        rules.read_rules(kit_copy(tmp_path, json.dumps(table)))


def test_a_changed_kit_value_changes_the_table(tmp_path):
    table = json.loads(KIT_TABLE.read_text())
    table["drc_rules"]["M1_b"] = 0.185      # one grid step wider
    text = rules.toml_text(rules.read_rules(kit_copy(tmp_path, json.dumps(table))))
    assert text != (REPO / "tech" / "rules.toml").read_text()
    assert 'value = 0.185' in text


def test_garbled_committed_table_fails(tmp_path):
    bad = tmp_path / "rules.toml"
    bad.write_text('["M1.b"]\nvalue = \n')
    with pytest.raises(rules.RuleError, match="garbled"):
        rules.load(bad)
