"""Static interface cells: the PG2_1 damaged copy with GATE and phi2 (its CLK) exchanged inside the
cell must fail LVS against the hand-written schematic and the function bench on its extracted
netlist; the good cell passes both (so neither check is vacuous)."""
from __future__ import annotations

import importlib.util
from pathlib import Path

import pytest

from yoboot import library
from yoboot.charact import static_bench
from yoboot.extract.extract import extract
from yoboot.signoff.lvs import lvs

CELL = "PG2_1"


def _layout_module():
    src = library.cell_dir(CELL) / "layout.py"
    spec = importlib.util.spec_from_file_location("pg2_layout", src)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _build(tmp: Path, swap: bool) -> dict:
    from yoboot.layout.static import draw
    cv = draw(_layout_module().cell(swap_gate_clk=swap))
    gds = tmp / f"{CELL}.gds"
    cv.write(str(gds))
    return extract(CELL, gds=gds, out_dir=tmp)


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    return _build(tmp_path_factory.mktemp("pg2_good"), swap=False)


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    return _build(tmp_path_factory.mktemp("pg2_swapped"), swap=True)


def test_pg2_lvs_good_and_swapped(good, swapped, tmp_path):
    assert lvs(CELL, good["lvs"], library.schematic(CELL), tmp_path / "good.report")
    assert not lvs(CELL, swapped["lvs"], library.schematic(CELL), tmp_path / "swapped.report")


def test_pg2_function_good_and_swapped(good, swapped, tmp_path):
    ok = static_bench.function(CELL, good["pex"], "tt_025C_1v80", 25.0, tmp_path / "good")
    assert ok["pass"], ok["mismatches"]
    bad = static_bench.function(CELL, swapped["pex"], "tt_025C_1v80", 25.0, tmp_path / "swapped")
    assert not bad["pass"]
    assert bad["mismatches"]
