"""BN_AND2_2 (BN_AND2_1's circuit with longer pass fingers, sized for 30 fF): the good layout passes
DRC (both decks), LVS and, extracted with parasitics and loaded with its design wire (cell.toml
drive_load_fF), the function bench at tt, 25 MHz (the build's sign-off and characterisation); a damaged copy
made here from the build's GDS, with the poly bridge that carries BOOTB to the second OUTB finger (M6B)
removed, must fail LVS and, at the same load, the function bench (one finger left on OUTB cannot deliver the
swing), run in one deck beside the build's extracted good cell, which must pass it.
"""
from __future__ import annotations

import gdstk
import pytest

from yoboot import template as T
from yoboot.layout.build import load_cell_module

from damage import clean_in_signoff, built_bench, damaged_extracted, function_pair, good_pex, lvs_of, signed_off

CELL = "BN_AND2_2"


def cut_bootb_from_second_finger(cell: gdstk.Cell) -> None:
    """Remove the poly bridge over the right pass strip (BOOTB to M6A and M6B); BOOTB's pad sits
    on M6A, so M6B's gate is left floating."""
    poly = T.LAYERS["poly"]
    y_bridge = load_cell_module(CELL).LEVEL_BRIDGE
    bridges = [p for p in cell.polygons if (p.layer, p.datatype) == poly
               and abs((p.bounding_box()[0][1] + p.bounding_box()[1][1]) / 2 - y_bridge) < 1e-3
               and p.bounding_box()[1][0] - p.bounding_box()[0][0] > 2.0]
    assert len(bridges) == 2  # over M1A/M1B (left) and M6A/M6B (right)
    cell.remove(max(bridges, key=lambda p: p.bounding_box()[0][0]))


def test_good_cell_drc_lvs_and_function_at_design_load():
    assert clean_in_signoff(CELL) == (0, 0, "match")
    b = built_bench(CELL)        # tt, 25 MHz, at its design load between extracted stages
    assert b["pass"] and b["function_pass"] and b["bootstrap_pass"], b


@pytest.mark.damaged_copy('BN_AND2_2: second pass finger cut', 'LVS and function at design load')
def test_second_finger_cut_fails_lvs_and_function(tmp_path):
    cut = damaged_extracted(CELL, cut_bootb_from_second_finger, tmp_path / "cut")
    assert signed_off(CELL)["lvs"] == "match"
    assert not lvs_of(CELL, cut, tmp_path / "cut")
    good, bad = function_pair(CELL, good_pex(CELL), cut["pex"], tmp_path)   # tt, 25 MHz, design load
    assert good["pass"], good
    assert not bad["pass"], bad
