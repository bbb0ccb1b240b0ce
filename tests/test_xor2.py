"""BN_XOR2_1: the good layout passes DRC (both decks), LVS and, extracted with parasitics, the
function bench; a damaged copy made here from the good GDS, with the node p cut from its inner
contact (the mcon joining the MPN drain column to the p strap removed), must fail LVS and the
function bench: with B high, p (and so BOOT) is no longer driven from y.
"""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from yoboot import library, template as T
from yoboot.extract.extract import extract
from yoboot.layout.build import build, load_cell_module

from damage import damaged, drc_counts, lvs_ok

CELL = "BN_XOR2_1"


@pytest.fixture(scope="module")
def good_gds(tmp_path_factory) -> Path:
    return build(CELL, out_dir=tmp_path_factory.mktemp("good"))


def cut_p_inner_contact(cell: gdstk.Cell) -> None:
    """Remove the mcon on the p strap (y=0.51) over p's inner column (the left strip's last)."""
    canvas = load_cell_module(CELL).draw(library.schematic(CELL))
    p_inner = canvas.contacts["p"][-1].xc
    mcon = T.LAYERS["mcon"]
    hits = [p for p in cell.polygons if (p.layer, p.datatype) == mcon
            and abs(sum(p.bounding_box()[i][0] for i in (0, 1)) / 2 - p_inner) < 1e-3
            and abs(sum(p.bounding_box()[i][1] for i in (0, 1)) / 2 - T.PIN_ACCESS_Y) < 1e-3]
    assert len(hits) == 1, hits
    cell.remove(hits[0])


def function_rc(netlist: Path, work: Path) -> int:
    """Exit code of the function bench (tt, 25 MHz) on an extracted netlist: 0 pass, 1 fail."""
    from yoboot.charact.bench import main
    return main(["--netlist", str(netlist), "--cell", CELL, "--corner", "tt", "--freq", "25",
                 "--out", str(work / "bench.json"), "--workdir", str(work / "bench")])


def test_good_cell_drc_and_lvs(good_gds, tmp_path):
    assert drc_counts(CELL, good_gds, tmp_path) == (0, 0)
    assert lvs_ok(CELL, good_gds, tmp_path / "lvs")


def test_p_cut_fails_lvs(good_gds, tmp_path):
    bad = damaged(good_gds, tmp_path / "cut" / f"{CELL}.gds", cut_p_inner_contact)
    assert not lvs_ok(CELL, bad, tmp_path / "cut")


def test_p_cut_fails_function(good_gds, tmp_path):
    good = extract(CELL, gds=good_gds, out_dir=tmp_path / "good")
    assert function_rc(good["pex"], tmp_path / "good") == 0
    bad_gds = damaged(good_gds, tmp_path / "cut" / f"{CELL}.gds", cut_p_inner_contact)
    bad = extract(CELL, gds=bad_gds, out_dir=tmp_path / "cut")
    assert function_rc(bad["pex"], tmp_path / "cut") == 1
