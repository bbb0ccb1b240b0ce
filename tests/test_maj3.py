"""BN_MAJ3_1: the hand-written schematic passes the function bench at
tt_025C_1v80 and ss_100C_1v80, 25 MHz, against the Verilog model (every input combination and
output transition covered); a copy with one wrong literal (the mdq -[CN]- p discharge device driven
by C instead of CN: p's discharge then fights its precharge) must fail.
The layout passes both DRC decks and LVS and its extracted netlist the function bench; a copy with
p's row change cut (its precharge side severed from M2 and the discharge side) fails LVS and the
function bench.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from yoboot.charact.bench import main as bench

CELL = "BN_MAJ3_1"
CELL_DIR = Path(__file__).resolve().parents[1] / "cells" / CELL
SCHEMATIC = CELL_DIR / f"{CELL}.spice"


def bench_rc(netlist: Path, corner: str, work: Path) -> int:
    return bench(["--netlist", str(netlist), "--cell", CELL, "--facts", str(CELL_DIR / "cell.toml"),
                  "--model", str(CELL_DIR / f"{CELL}.v"), "--corner", corner, "--freq", "25",
                  "--out", str(work / "bench.json"), "--workdir", str(work / "w")])


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v80"])
def test_schematic_passes(corner, tmp_path):
    assert bench_rc(SCHEMATIC, corner, tmp_path) == 0


@pytest.mark.damaged_copy('BN_MAJ3_1 schematic: a wrong input literal', 'function bench')
def test_wrong_literal_fails(tmp_path):
    text, n = re.subn(r"^(XMDCN mdq) CN (p\b)", r"\1 C \2", SCHEMATIC.read_text(), flags=re.M)
    assert n == 1
    bad = tmp_path / f"{CELL}.spice"
    bad.write_text(text)
    assert bench_rc(bad, "tt_025C_1v80", tmp_path) == 1


# ---- layout: the good cell is clean and passes on its extracted netlist; a damaged copy fails ----------

import gdstk

from yoboot import template as T
from yoboot.layout.build import build
from yoboot.signoff import drc, harness

from damage import damaged, lvs_ok


@pytest.fixture(scope="module")
def good_gds(tmp_path_factory) -> Path:
    return build(CELL, out_dir=tmp_path_factory.mktemp("good"))


def cut_p_row_change(cell: gdstk.Cell) -> None:
    """Remove the li1 drop in the wide middle column that takes p from the notch row's track (T2:
    the precharge network's p) down to the lower row's track (T0: the discharge network's p and
    the isolation device M2): the precharge side of p is then cut from BOOT."""
    li1 = T.LAYERS["li1"]
    y0, y1 = T.PIN_ACCESS_Y - 0.085, T.CLOCK_BAR_Y["phi0"] + 0.085
    hits = [p for p in cell.polygons if (p.layer, p.datatype) == li1
            and abs(p.bounding_box()[0][1] - y0) < 1e-3 and abs(p.bounding_box()[1][1] - y1) < 1e-3]
    assert len(hits) == 1
    cell.remove(hits[0])


def test_good_layout_drc_lvs(good_gds, tmp_path):
    combined, _ = harness.signoff_layout([good_gds], tmp_path / "signoff.gds")
    assert drc.magic_drc(combined, f"{CELL}_tapped", tmp_path / "magic.txt") == 0
    assert drc.klayout_drc(combined, "yoboot_signoff", tmp_path / "kl.lyrdb") == 0
    assert lvs_ok(CELL, good_gds, tmp_path / "lvs")


@pytest.mark.damaged_copy('BN_MAJ3_1: inner node p cut', 'LVS and extracted function')
def test_p_cut_fails_lvs_and_function(good_gds, tmp_path):
    from yoboot.extract.extract import extract
    good = extract(CELL, gds=good_gds, out_dir=tmp_path / "good")
    assert bench_rc(Path(good["pex"]), "tt_025C_1v80", tmp_path / "good") == 0
    bad_gds = damaged(good_gds, tmp_path / "cut" / f"{CELL}.gds", cut_p_row_change)
    assert not lvs_ok(CELL, bad_gds, tmp_path / "cut")
    bad = extract(CELL, gds=bad_gds, out_dir=tmp_path / "cut")
    assert bench_rc(Path(bad["pex"]), "tt_025C_1v80", tmp_path / "cut") == 1
