"""BN_XOR3_1: the good layout passes DRC (both decks) and LVS; a damaged copy made here from the
good GDS, with the selector node p cut from the C-level selector MSC (the mcon that lands p's li1
climb on its 1.62 met1 run to the U strip's C block, so MSC's p side floats), must fail LVS and,
extracted with parasitics, the function bench; the good cell's extracted netlist passes it.
"""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from yoboot import template as T
from yoboot.layout.build import build, load_cell_module
from yoboot.signoff import drc, harness

from damage import damaged, lvs_ok

CELL = "BN_XOR3_1"


@pytest.fixture(scope="module")
def good_gds(tmp_path_factory) -> Path:
    return build(CELL, out_dir=tmp_path_factory.mktemp("good"))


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


def test_good_cell_drc_and_lvs(good_gds, tmp_path):
    combined, _ = harness.signoff_layout([good_gds], tmp_path / "signoff.gds")
    assert drc.magic_drc(combined, f"{CELL}_tapped", tmp_path / "magic.txt") == 0
    assert drc.klayout_drc(combined, "yoboot_signoff", tmp_path / "kl.lyrdb") == 0
    assert lvs_ok(CELL, good_gds, tmp_path / "lvs")


@pytest.mark.damaged_copy('BN_XOR3_1: inner node p cut from msc', 'LVS')
def test_p_cut_from_msc_fails_lvs(good_gds, tmp_path):
    bad = damaged(good_gds, tmp_path / "cut" / f"{CELL}.gds", cut_p_from_msc)
    assert not lvs_ok(CELL, bad, tmp_path / "cut")


def function_rc(netlist: Path, work: Path) -> int:
    """Exit code of the function bench (tt, 25 MHz) on an extracted netlist: 0 pass, 1 fail."""
    from yoboot.charact.bench import main
    return main(["--netlist", str(netlist), "--cell", CELL, "--corner", "tt", "--freq", "25",
                 "--out", str(work / "bench.json"), "--workdir", str(work / "bench")])


@pytest.mark.damaged_copy('BN_XOR3_1: inner node p cut from msc', 'extracted function')
def test_p_cut_from_msc_fails_function(good_gds, tmp_path):
    from yoboot.extract.extract import extract
    good = extract(CELL, gds=good_gds, out_dir=tmp_path / "good")
    assert function_rc(good["pex"], tmp_path / "good") == 0
    bad_gds = damaged(good_gds, tmp_path / "cut" / f"{CELL}.gds", cut_p_from_msc)
    bad = extract(CELL, gds=bad_gds, out_dir=tmp_path / "cut")
    assert function_rc(bad["pex"], tmp_path / "cut") == 1
