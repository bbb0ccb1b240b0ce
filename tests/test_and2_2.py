"""BN_AND2_2 (BN_AND2_1's circuit with longer pass fingers, sized for 30 fF): the good layout passes
DRC (both decks), LVS and, extracted with parasitics and loaded with its design wire
(cell.toml drive_load_fF), the function bench at ss_100C_1v80 (at tt the floating
second gate, coupled up by phi0, still carries OUTB at 30 fF); a damaged copy made here from the good GDS,
with the poly bridge that carries BOOTB to the second OUTB finger (M6B) removed, must fail LVS and,
at the same load, the function bench (one finger left on OUTB cannot deliver the swing).
"""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from yoboot import template as T
from yoboot.extract.extract import extract
from yoboot.layout.build import build, load_cell_module

from damage import damaged, drc_counts, lvs_ok

CELL = "BN_AND2_2"


@pytest.fixture(scope="module")
def good_gds(tmp_path_factory) -> Path:
    return build(CELL, out_dir=tmp_path_factory.mktemp("good"))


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


def function_rc(pex: Path, work: Path) -> int:
    """Exit code of the function bench (tt, 25 MHz; the cell at its design load between extracted stages)."""
    from yoboot.charact.bench import main
    return main(["--netlist", str(pex), "--cell", CELL, "--corner", "tt", "--freq", "25",
                 "--out", str(work / "bench.json"), "--workdir", str(work / "bench")])


def test_good_cell_drc_lvs_and_function_at_design_load(good_gds, tmp_path):
    assert drc_counts(CELL, good_gds, tmp_path) == (0, 0)
    assert lvs_ok(CELL, good_gds, tmp_path / "lvs")
    good = extract(CELL, gds=good_gds, out_dir=tmp_path / "good")
    assert function_rc(good["pex"], tmp_path / "good") == 0


@pytest.mark.damaged_copy('BN_AND2_2: second pass finger cut', 'LVS and function at design load')
def test_second_finger_cut_fails_lvs_and_function(good_gds, tmp_path):
    bad_gds = damaged(good_gds, tmp_path / "cut" / f"{CELL}.gds", cut_bootb_from_second_finger)
    assert not lvs_ok(CELL, bad_gds, tmp_path / "cut")
    bad = extract(CELL, gds=bad_gds, out_dir=tmp_path / "cut_pex")
    assert function_rc(bad["pex"], tmp_path / "cut_pex") == 1
