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


@pytest.mark.damaged_copy('BN_XOR2_1: inner node p cut', 'LVS')
def test_p_cut_fails_lvs(good_gds, tmp_path):
    bad = damaged(good_gds, tmp_path / "cut" / f"{CELL}.gds", cut_p_inner_contact)
    assert not lvs_ok(CELL, bad, tmp_path / "cut")


@pytest.mark.damaged_copy('BN_XOR2_1: inner node p cut', 'extracted function')
def test_p_cut_fails_function(good_gds, tmp_path):
    good = extract(CELL, gds=good_gds, out_dir=tmp_path / "good")
    assert function_rc(good["pex"], tmp_path / "good") == 0
    bad_gds = damaged(good_gds, tmp_path / "cut" / f"{CELL}.gds", cut_p_inner_contact)
    bad = extract(CELL, gds=bad_gds, out_dir=tmp_path / "cut")
    assert function_rc(bad["pex"], tmp_path / "cut") == 1


# --- BN_XOR2_2: the drive variant at the load it is sized for (cell.toml drive_load_fF) ---------

DRIVE = "BN_XOR2_2"


def _loaded_run(cell: str, text: str, tag: str, corner: str, work: Path, mhz: float = 25) -> tuple[int, dict]:
    """The function bench on an extracted netlist, every stage loaded with the drive's design load."""
    import json

    from yoboot.charact.bench import main
    netlist = work / f"{cell}_{tag}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(text)
    out = work / f"{cell}_{tag}.json"
    rc = main(["--netlist", str(netlist), "--cell", cell, "--corner", corner, "--freq", f"{mhz:g}",
               "--load", str(library.facts(DRIVE)["drive_load_fF"]),    # DRIVE's design load, on either cell
               "--out", str(out), "--workdir", str(work / f"w_{cell}_{tag}")])
    return rc, json.loads(out.read_text())["benches"][0]


@pytest.fixture(scope="module")
def drive_netlists(tmp_path_factory) -> dict[str, str]:
    work = tmp_path_factory.mktemp("drive")
    out = {}
    for cell in (DRIVE, CELL):
        gds = build(cell, out_dir=work / "gds")
        out[cell] = Path(extract(cell, gds=gds, out_dir=work / "ext" / cell)["pex"]).read_text()
    return out


@pytest.mark.damaged_copy('BN_XOR2_2 with one pass finger', 'function at design load')
def test_xor2_2_passes_and_one_finger_fails_at_design_load(drive_netlists, tmp_path):
    """At tt, between extracted stages: one finger still gives OUT a full level at 30 fF (see BN_XOR2_2.spice),
    but the next extracted stage cannot restore what it delivers."""
    from test_drives import _one_finger
    rc, good = _loaded_run(DRIVE, drive_netlists[DRIVE], "loaded", "tt_025C_1v80", tmp_path)
    assert rc == 0 and good["function_pass"] and good["bootstrap_pass"], good
    one = _one_finger(drive_netlists[DRIVE], DRIVE)
    rc, bad = _loaded_run(DRIVE, one, "one_finger", "tt_025C_1v80", tmp_path)
    assert rc == 1 and not bad["function_pass"], bad


def test_xor2_2_selectors_buy_swing_at_ss(drive_netlists, tmp_path):
    """At the design load and ss_100C_1v80, fed by the same extracted drivers, the wider selectors hold the
    cell's own OUT high at least 25 mV above BN_XOR2_1's (0.52 selectors, same layout otherwise): the sizing is
    what the cell is for.  Judged at 25 MHz, the highest frequency at which the extracted BN_BUF_1 drivers
    still deliver full levels at ss (at 35 MHz they do not, so no cell can be compared there).  Whether the
    chain after the cell keeps the level is a figure of the unmet list (function_ss_100C_1v80)."""
    rc2, drive = _loaded_run(DRIVE, drive_netlists[DRIVE], "loaded", "ss_100C_1v80", tmp_path)
    rc1, base = _loaded_run(CELL, drive_netlists[CELL], "loaded", "ss_100C_1v80", tmp_path)
    own = {b["cell"]: next(s for s in b["stages"] if s["role"] == "cell") for b in (drive, base)}
    drivers = [s for b in (drive, base) for s in b["stages"] if s["role"] == "driver"]
    assert all(s["pass"] for s in drivers), "the comparison needs both cells fed full levels"
    assert own[DRIVE]["out_high_min_V"] >= own[CELL]["out_high_min_V"] + 0.025, own
