"""BN_AND2_1: the good layout passes DRC (both decks) and LVS; a damaged copy made here from the
good GDS, with the bootstrap node BOOT cut from the gates of its pass device M1A/M1B (the licon on
the finger bridge removed), must fail LVS and, extracted with parasitics, the function bench.
"""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from yoboot import template as T
from yoboot.layout.build import build, load_cell_module
from yoboot.signoff import drc, harness

from damage import damaged, drc_counts, lvs_ok

CELL = "BN_AND2_1"


@pytest.fixture(scope="module")
def good_gds(tmp_path_factory) -> Path:
    return build(CELL, out_dir=tmp_path_factory.mktemp("good"))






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
    assert lvs_ok(CELL, good_gds, tmp_path / "lvs")


@pytest.mark.damaged_copy('BN_AND2_1: bootstrap node A cut from the M1 gate', 'LVS')
def test_boot_cut_from_pass_gate_fails_lvs(good_gds, tmp_path):
    bad = damaged(good_gds, tmp_path / "cut" / f"{CELL}.gds", cut_boot_from_pass_gate)
    assert not lvs_ok(CELL, bad, tmp_path / "cut")


def function_rc(netlist: Path, work: Path) -> int:
    """Exit code of the function bench (tt, 25 MHz) on an extracted netlist: 0 pass, 1 fail."""
    from yoboot.charact.bench import main
    return main(["--netlist", str(netlist), "--cell", CELL, "--corner", "tt", "--freq", "25",
                 "--out", str(work / "bench.json"), "--workdir", str(work / "bench")])


@pytest.mark.damaged_copy('BN_AND2_1: bootstrap node A cut from the M1 gate', 'extracted function')
def test_boot_cut_from_pass_gate_fails_function(good_gds, tmp_path):
    from yoboot.extract.extract import extract
    good = extract(CELL, gds=good_gds, out_dir=tmp_path / "good")
    assert function_rc(good["pex"], tmp_path / "good") == 0
    bad_gds = damaged(good_gds, tmp_path / "cut" / f"{CELL}.gds", cut_boot_from_pass_gate)
    bad = extract(CELL, gds=bad_gds, out_dir=tmp_path / "cut")
    assert function_rc(bad["pex"], tmp_path / "cut") == 1
