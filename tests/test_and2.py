"""BN_AND2_1: the good layout passes DRC (both decks) and LVS; a damaged copy made here from the
good GDS, with the bootstrap node BOOT cut from the gates of its pass device M1A/M1B (the licon on
the finger bridge removed), must fail LVS.

The function/bootstrap check of the damaged copy's extracted netlist waits for the multi-input
function bench (src/yoboot/charact/bench.py); see the cell's report.
"""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from yoboot import library, template as T
from yoboot.extract.extract import extract
from yoboot.layout.build import build, load_cell_module
from yoboot.signoff import drc, harness
from yoboot.signoff.lvs import lvs

CELL = "BN_AND2_1"


@pytest.fixture(scope="module")
def good_gds(tmp_path_factory) -> Path:
    return build(CELL, out_dir=tmp_path_factory.mktemp("good"))


def damaged(good: Path, out: Path, edit) -> Path:
    lib = gdstk.read_gds(str(good))
    edit(lib.top_level()[0])
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def lvs_ok(gds: Path, work: Path) -> bool:
    nets = extract(CELL, gds=gds, out_dir=work)
    return lvs(CELL, nets["lvs"], library.schematic(CELL), work / "lvs.report")


def cut_boot_from_pass_gate(cell: gdstk.Cell) -> None:
    """Remove the licon joining BOOT's riser to the poly bridge over M1A/M1B (the left pass strip)."""
    licon = T.LAYERS["licon1"]
    y_bridge = load_cell_module(CELL).LEVEL_BRIDGE
    hits = [p for p in cell.polygons if (p.layer, p.datatype) == licon
            and abs((p.bounding_box()[0][1] + p.bounding_box()[1][1]) / 2 - y_bridge) < 1e-3]
    assert len(hits) == 2  # the BOOT and BOOTB bridge pads; BOOT's is the left one
    cell.remove(min(hits, key=lambda p: p.bounding_box()[0][0]))


def test_good_cell_drc_and_lvs(good_gds, tmp_path):
    combined, _ = harness.signoff_layout([good_gds], tmp_path / "signoff.gds")
    assert drc.magic_drc(combined, f"{CELL}_tapped", tmp_path / "magic.txt") == 0
    assert drc.klayout_drc(combined, "yoboot_signoff", tmp_path / "kl.lyrdb") == 0
    assert lvs_ok(good_gds, tmp_path / "lvs")


def test_boot_cut_from_pass_gate_fails_lvs(good_gds, tmp_path):
    bad = damaged(good_gds, tmp_path / "cut" / f"{CELL}.gds", cut_boot_from_pass_gate)
    assert not lvs_ok(bad, tmp_path / "cut")
