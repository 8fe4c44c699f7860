"""A cell beside the kit cell it replaces, read from Liberty."""

import pytest

from persistcells import compare, liberty

KIT = liberty.kit_library(liberty.kit_file("tt"))


def test_flop_has_clock_arcs_and_rising_constraints():
    got = compare.figures(liberty.find_cell(KIT, "sg13g2_dfrbp_1"))
    assert "CLK to Q, rise" in got and "D to Q, rise" not in got
    assert got["setup, D rise"][1] == "ps" and got["CLK capacitance"][0] == pytest.approx(2.79631, rel=1e-4)


def test_latch_has_data_and_enable_arcs():
    got = compare.figures(liberty.find_cell(KIT, "sg13g2_dlhq_1"))
    assert "D to Q, fall" in got and "GATE to Q, rise" in got


def test_cell_with_no_storage_fails():
    with pytest.raises(liberty.LibertyError, match="no ff or latch group"):
        compare.figures(liberty.find_cell(KIT, "sg13g2_inv_1"))
