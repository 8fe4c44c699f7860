"""persistcells/layers.py against the kit's layer properties."""

import os
import re
from pathlib import Path

import pytest

from persistcells import layers

LYP = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def kit_layers(text):
    pairs = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", text)
    return {name: (int(a), int(b)) for name, a, b in pairs}


def test_every_layer_is_the_kits():
    kit = kit_layers(LYP.read_text())
    for name, ld in layers.LAYERS.items():
        assert kit[layers.lyp_name(name)] == ld, name


def test_a_wrong_number_is_seen():
    kit = kit_layers(LYP.read_text())
    assert kit[layers.lyp_name("Metal1")] != (8, 1)


def test_missing_layer_properties_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit_layers((tmp_path / "sg13g2.lyp").read_text())
