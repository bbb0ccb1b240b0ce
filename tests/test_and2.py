"""BN_AND2_1: the good layout passes DRC (both decks) and LVS (the build's sign-off); a damaged copy made
here from the build's GDS, with the bootstrap node BOOT cut from the gates of its pass device M1A/M1B (the
licon on the finger bridge removed), must fail LVS and, extracted with parasitics, the function bench, run
in one deck beside the build's extracted good cell, which must pass it.
"""
from __future__ import annotations

import gdstk
import pytest

from yoboot import template as T
from yoboot.layout.build import load_cell_module

from damage import clean_in_signoff, damaged_extracted, function_pair, good_pex, lvs_of, signed_off

CELL = "BN_AND2_1"


def cut_boot_from_pass_gate(cell: gdstk.Cell) -> None:
    """Remove the licon joining BOOT's riser to the poly bridge over M1A/M1B (the left pass strip)."""
    licon = T.LAYERS["licon1"]
    y_bridge = load_cell_module(CELL).LEVEL_BRIDGE
    hits = [p for p in cell.polygons if (p.layer, p.datatype) == licon
            and abs((p.bounding_box()[0][1] + p.bounding_box()[1][1]) / 2 - y_bridge) < 1e-3]
    assert len(hits) == 2  # the BOOT and BOOTB bridge pads; BOOT's is the left one
    cell.remove(min(hits, key=lambda p: p.bounding_box()[0][0]))


@pytest.fixture(scope="module")
def cut(tmp_path_factory) -> dict:
    """The damaged copy, extracted once for both of its checks."""
    return damaged_extracted(CELL, cut_boot_from_pass_gate, tmp_path_factory.mktemp("cut"))


def test_good_cell_drc_and_lvs():
    assert clean_in_signoff(CELL) == (0, 0, "match")


@pytest.mark.damaged_copy('BN_AND2_1: bootstrap node A cut from the M1 gate', 'LVS')
def test_boot_cut_from_pass_gate_fails_lvs(cut, tmp_path):
    assert signed_off(CELL)["lvs"] == "match"
    assert not lvs_of(CELL, cut, tmp_path)


@pytest.mark.damaged_copy('BN_AND2_1: bootstrap node A cut from the M1 gate', 'extracted function')
def test_boot_cut_from_pass_gate_fails_function(cut, tmp_path):
    """tt, 25 MHz, good and damaged in one deck."""
    good, bad = function_pair(CELL, good_pex(CELL), cut["pex"], tmp_path)
    assert good["pass"], good
    assert not bad["pass"], bad
