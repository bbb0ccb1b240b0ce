"""BN_MAJ3_1 schematic (no layout yet): the hand-written schematic passes the function bench at
tt_025C_1v80 and ss_100C_1v80, 25 MHz, against the Verilog model (every input combination and
output transition covered); a copy with one wrong literal (the s -[CN]- p discharge device driven
by C instead of CN: p's discharge then fights its precharge) must fail.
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


def test_wrong_literal_fails(tmp_path):
    text, n = re.subn(r"^(XMDCN s) CN (p\b)", r"\1 C \2", SCHEMATIC.read_text(), flags=re.M)
    assert n == 1
    bad = tmp_path / f"{CELL}.spice"
    bad.write_text(text)
    assert bench_rc(bad, "tt_025C_1v80", tmp_path) == 1
