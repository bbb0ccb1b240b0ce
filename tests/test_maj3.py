"""BN_MAJ3_1: the schematic written from the circuit passes the function bench at
tt_025C_1v80 and ss_100C_1v80, 25 MHz, against the Verilog model (every input combination and
output transition covered); a copy with one wrong literal (the mdq -[CN]- p discharge device driven
by C instead of CN: p's discharge then fights its precharge) must fail, in the same tt deck as the
schematic.
The layout passes both DRC decks and LVS (the build's sign-off); a copy of the build's GDS with p's row
change cut (its precharge side severed from M2 and the discharge side) fails LVS and, extracted, the
function bench, run in one deck beside the build's extracted good cell, which must pass it.
"""
from __future__ import annotations

import re
from pathlib import Path

import gdstk
import pytest

from yoboot import template as T
from yoboot.charact.bench import main as bench

from damage import clean_in_signoff, damaged_extracted, function_pair, good_pex, lvs_of, signed_off

CELL = "BN_MAJ3_1"
CELL_DIR = Path(__file__).resolve().parents[1] / "cells" / CELL
SCHEMATIC = CELL_DIR / f"{CELL}.spice"
TT = "tt_025C_1v80"
LIBRARY_CYCLES = 24     # the library's bench length (charact.run.MIN_CYCLES): the schematic's own tt bench


def bench_rc(netlist: Path, corner: str, work: Path) -> int:
    return bench(["--netlist", str(netlist), "--cell", CELL, "--facts", str(CELL_DIR / "cell.toml"),
                  "--model", str(CELL_DIR / f"{CELL}.v"), "--corner", corner, "--freq", "25",
                  "--cycles", str(LIBRARY_CYCLES), "--out", str(work / "bench.json"), "--workdir", str(work / "w")])


@pytest.fixture(scope="module")
def tt_pair(tmp_path_factory) -> tuple[dict, dict]:
    """The schematic and its wrong-literal copy in one tt deck, on the library's bench length: the
    schematic's tt bench and the damaged copy's in one ngspice run."""
    work = tmp_path_factory.mktemp("tt")
    text, n = re.subn(r"^(XMDCN mdq) CN (p\b)", r"\1 C \2", SCHEMATIC.read_text(), flags=re.M)
    assert n == 1
    bad = work / f"{CELL}.spice"
    bad.write_text(text)
    return function_pair(CELL, SCHEMATIC, bad, work, corner=TT, cycles=LIBRARY_CYCLES)


def test_schematic_passes_at_tt(tt_pair):
    good, _ = tt_pair
    assert good["pass"], good


def test_schematic_passes_at_ss(tmp_path):
    assert bench_rc(SCHEMATIC, "ss_100C_1v80", tmp_path) == 0


@pytest.mark.damaged_copy('BN_MAJ3_1 schematic: a wrong input literal', 'function bench')
def test_wrong_literal_fails(tt_pair):
    good, bad = tt_pair
    assert good["pass"], good
    assert not bad["pass"], bad


# ---- layout: the good cell is clean and passes on its extracted netlist; a damaged copy fails ----------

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


def test_good_layout_drc_lvs():
    assert clean_in_signoff(CELL) == (0, 0, "match")


@pytest.mark.damaged_copy('BN_MAJ3_1: inner node p cut', 'LVS and extracted function')
def test_p_cut_fails_lvs_and_function(tmp_path):
    cut = damaged_extracted(CELL, cut_p_row_change, tmp_path / "cut")
    assert signed_off(CELL)["lvs"] == "match"
    assert not lvs_of(CELL, cut, tmp_path / "cut")
    good, bad = function_pair(CELL, good_pex(CELL), cut["pex"], tmp_path, corner=TT)
    assert good["pass"], good
    assert not bad["pass"], bad
