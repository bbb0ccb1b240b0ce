"""The stacked-row cells (yoboot.layout.bn_stacked: BN_AND3_1, BN_AO21_1): the good layout passes DRC
(both decks), LVS and the function bench on its extracted netlist; a damaged copy made here from the
good GDS, with the A and AN pin labels swapped (the two rails of one dual-rail input exchanged), must
fail LVS and, extracted with parasitics, the function bench (AND3 then computes ~A&B&C, AO21
(~A&B)|C).

(An inner cut of BN_AND3_1's pb or d jumper is not used: with BOOTB/BOOT holding their charge between
cycles, the bench's vectors never expose it, and a test must fail on its damaged input.)
"""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from yoboot.layout.build import build
from yoboot.signoff import drc, harness

from damage import damaged, lvs_ok

CELLS = ("BN_AND3_1", "BN_AO21_1")


@pytest.fixture(scope="module", params=CELLS)
def cell_gds(request, tmp_path_factory) -> tuple[str, Path]:
    return request.param, build(request.param, out_dir=tmp_path_factory.mktemp("good"))


def swap_a_an(cell: gdstk.Cell) -> None:
    """Exchange the texts of the A and AN pin labels."""
    labels = {lb.text: lb for lb in cell.labels if lb.text in ("A", "AN")}
    assert set(labels) == {"A", "AN"}
    labels["A"].text, labels["AN"].text = "AN", "A"


def function_rc(cell: str, netlist: Path, work: Path) -> int:
    """Exit code of the function bench (tt, 25 MHz) on an extracted netlist: 0 pass, 1 fail."""
    from yoboot.charact.bench import main
    return main(["--netlist", str(netlist), "--cell", cell, "--corner", "tt", "--freq", "25",
                 "--out", str(work / "bench.json"), "--workdir", str(work / "bench")])


def test_good_cell_drc_and_lvs(cell_gds, tmp_path):
    CELL, good_gds = cell_gds
    combined, _ = harness.signoff_layout([good_gds], tmp_path / "signoff.gds")
    assert drc.magic_drc(combined, f"{CELL}_tapped", tmp_path / "magic.txt") == 0
    assert drc.magic_drc(combined, "abut_array", tmp_path / "magic_array.txt") == 0
    assert drc.klayout_drc(combined, "yoboot_signoff", tmp_path / "kl.lyrdb") == 0
    assert lvs_ok(CELL, good_gds, tmp_path / "lvs")


@pytest.mark.damaged_copy('BN_AND3_1 / BN_AO21_1: inputs A and AN swapped', 'LVS')
def test_a_an_swapped_fails_lvs(cell_gds, tmp_path):
    CELL, good_gds = cell_gds
    bad = damaged(good_gds, tmp_path / "swap" / f"{CELL}.gds", swap_a_an)
    assert not lvs_ok(CELL, bad, tmp_path / "swap")


@pytest.mark.damaged_copy('BN_AND3_1 / BN_AO21_1: inputs A and AN swapped', 'extracted function')
def test_a_an_swapped_fails_function(cell_gds, tmp_path):
    CELL, good_gds = cell_gds
    from yoboot.extract.extract import extract
    good = extract(CELL, gds=good_gds, out_dir=tmp_path / "good")
    assert function_rc(CELL, good["pex"], tmp_path / "good") == 0
    bad_gds = damaged(good_gds, tmp_path / "swap" / f"{CELL}.gds", swap_a_an)
    bad = extract(CELL, gds=bad_gds, out_dir=tmp_path / "swap")
    assert function_rc(CELL, bad["pex"], tmp_path / "swap") == 1
