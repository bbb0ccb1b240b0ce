"""BN_XOR3_1: the good layout passes DRC (both decks) and LVS (the build's sign-off); a damaged copy made
here from the build's GDS, with the selector node p cut from the C-level selector MSC (the mcon that lands
p's li1 climb on its 1.62 met1 run to the U strip's C block, so MSC's p side floats), must fail LVS and,
extracted with parasitics, the function bench, run in one deck beside the build's extracted good cell,
which must pass it.
"""
from __future__ import annotations

import gdstk
import pytest

from yoboot import template as T
from yoboot.layout.build import load_cell_module

from damage import clean_in_signoff, damaged_extracted, function_pair, good_pex, lvs_of, signed_off

CELL = "BN_XOR3_1"


def cut_p_from_msc(cell: gdstk.Cell) -> None:
    """Remove the mcon at the top of p's climb between blocks B and C (the fourth of the six
    mcons on the 1.62 track, left to right: phi3 at A U-right, x climb, B U-right, p climb,
    C U-right, s at M7)."""
    mcon = T.LAYERS["mcon"]
    y = load_cell_module(CELL).Y_T2
    hits = sorted((p for p in cell.polygons if (p.layer, p.datatype) == mcon
                   and abs((p.bounding_box()[0][1] + p.bounding_box()[1][1]) / 2 - y) < 1e-3),
                  key=lambda p: p.bounding_box()[0][0])
    assert len(hits) == 6
    cell.remove(hits[3])


@pytest.fixture(scope="module")
def cut(tmp_path_factory) -> dict:
    """The damaged copy, extracted once for both of its checks."""
    return damaged_extracted(CELL, cut_p_from_msc, tmp_path_factory.mktemp("cut"))


def test_good_cell_drc_and_lvs():
    assert clean_in_signoff(CELL) == (0, 0, "match")


@pytest.mark.damaged_copy('BN_XOR3_1: inner node p cut from msc', 'LVS')
def test_p_cut_from_msc_fails_lvs(cut, tmp_path):
    assert signed_off(CELL)["lvs"] == "match"
    assert not lvs_of(CELL, cut, tmp_path)


@pytest.mark.damaged_copy('BN_XOR3_1: inner node p cut from msc', 'extracted function')
def test_p_cut_from_msc_fails_function(cut, tmp_path):
    """tt, 25 MHz, good and damaged in one deck."""
    good, bad = function_pair(CELL, good_pex(CELL), cut["pex"], tmp_path)
    assert good["pass"], good
    assert not bad["pass"], bad
