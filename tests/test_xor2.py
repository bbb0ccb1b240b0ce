"""BN_XOR2_1: the good layout passes DRC (both decks) and LVS (the build's sign-off); a damaged copy made
here from the build's GDS, with the node p cut from its inner contact (the mcon joining the MPN drain column
to the p strap removed), must fail LVS and the function bench, run in one deck beside the build's extracted
good cell, which must pass it: with B high, p (and so BOOT) is no longer driven from y.
"""
from __future__ import annotations

import json
from pathlib import Path

import gdstk
import pytest

from yoboot import library, template as T
from yoboot.layout.build import load_cell_module

from damage import clean_in_signoff, damaged_extracted, function_pair, good_pex, lvs_of, one_finger, signed_off

CELL = "BN_XOR2_1"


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


@pytest.fixture(scope="module")
def cut(tmp_path_factory) -> dict:
    """The damaged copy, extracted once for both of its checks."""
    return damaged_extracted(CELL, cut_p_inner_contact, tmp_path_factory.mktemp("cut"))


def test_good_cell_drc_and_lvs():
    assert clean_in_signoff(CELL) == (0, 0, "match")


@pytest.mark.damaged_copy('BN_XOR2_1: inner node p cut', 'LVS')
def test_p_cut_fails_lvs(cut, tmp_path):
    assert signed_off(CELL)["lvs"] == "match"
    assert not lvs_of(CELL, cut, tmp_path)


@pytest.mark.damaged_copy('BN_XOR2_1: inner node p cut', 'extracted function')
def test_p_cut_fails_function(cut, tmp_path):
    """tt, 25 MHz, good and damaged in one deck."""
    good, bad = function_pair(CELL, good_pex(CELL), cut["pex"], tmp_path)
    assert good["pass"], good
    assert not bad["pass"], bad


# --- BN_XOR2_2: the drive variant at the load it is sized for (cell.toml drive_load_fF) ---------

DRIVE = "BN_XOR2_2"
LOAD_FF = library.facts(DRIVE)["drive_load_fF"]     # DRIVE's design load, on either cell


@pytest.mark.damaged_copy('BN_XOR2_2 with one pass finger', 'function at design load')
def test_xor2_2_passes_and_one_finger_fails_at_design_load(tmp_path):
    """At tt, between extracted stages, good and damaged in one deck: one finger still gives OUT a full level
    at 30 fF (see BN_XOR2_2.spice), but the next extracted stage cannot restore what it delivers."""
    one = tmp_path / f"{DRIVE}_one_finger.spice"
    one.write_text(one_finger(good_pex(DRIVE).read_text(), DRIVE))
    good, bad = function_pair(DRIVE, good_pex(DRIVE), one, tmp_path, corner="tt_025C_1v80", load_fF=LOAD_FF)
    assert good["pass"] and good["function_pass"] and good["bootstrap_pass"], good
    assert not bad["pass"] and not bad["function_pass"], bad


def _loaded_run(cell: str, corner: str, work: Path) -> dict:
    """The function bench (25 MHz, the library's 24 cycles) on the build's extracted netlist, every stage
    of the cell loaded with DRIVE's design load."""
    from yoboot.charact.bench import main
    out = work / f"{cell}.json"
    rc = main(["--netlist", str(good_pex(cell)), "--cell", cell, "--corner", corner, "--freq", "25",
               "--cycles", "24", "--load", str(LOAD_FF), "--out", str(out), "--workdir", str(work / f"w_{cell}")])
    assert rc in (0, 1), f"{cell}: the bench did not run (exit {rc})"
    return json.loads(out.read_text())["benches"][0]


def test_xor2_2_selectors_buy_swing_at_ss(tmp_path):
    """At the design load and ss_100C_1v80, fed by the same extracted drivers, the wider selectors hold the
    cell's own OUT high at least 25 mV above BN_XOR2_1's (0.52 selectors, same layout otherwise): the sizing is
    what the cell is for.  Judged at 25 MHz, the highest frequency at which the extracted BN_BUF_1 drivers
    still deliver full levels at ss (at 35 MHz they do not, so no cell can be compared there).  Whether the
    chain after the cell keeps the level is a figure of the unmet list (function_ss_100C_1v80).
    Each cell in its own ngspice run: on one core the two in one deck took 25.8 s, apart 10.7 + 10.2 s."""
    drive, base = (_loaded_run(c, "ss_100C_1v80", tmp_path) for c in (DRIVE, CELL))
    own = {b["cell"]: next(s for s in b["stages"] if s["role"] == "cell") for b in (drive, base)}
    drivers = [s for b in (drive, base) for s in b["stages"] if s["role"] == "driver"]
    assert all(s["pass"] for s in drivers), "the comparison needs both cells fed full levels"
    assert own[DRIVE]["out_high_min_V"] >= own[CELL]["out_high_min_V"] + 0.025, own
