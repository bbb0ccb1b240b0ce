"""The block flow: every cell of the library placed and routed with sc_hd cells, PHI0..PHI3 on met2
stripes, signed off (Magic DRC, KLayout deck, LVS), the phase check, OpenSTA.

Damaged copies made here: two phase nets swapped on one stage, a phi pin moved to a rail and all
phases renamed one step (phase check, and LVS for the swap); the PHI0 and PHI1 stripes shorted by a
met2 bridge in the GDS (LVS and phase check on the re-extracted layout); a met2 sliver beside a
stripe (both DRC decks); a router wire with a 10 nm jog read as KLayout joins it (not the router's
geometry) against the same wire split into segments (gds.merge).
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from yoboot import library
from yoboot.block import gds, netlist, phases, run, signoff

TOP = netlist.BLOCK

@pytest.fixture(scope="module")
def block() -> tuple[dict, Path]:
    """The block `make block` routed and signed off (make test runs it before the tests); damaged copies
    are made in each test's own tmp_path."""
    summary = run.OUT / "summary.json"
    assert summary.exists(), f"{summary} missing: run make block"
    return json.loads(summary.read_text()), run.OUT


def test_block_is_clean(block):
    r, out = block
    assert "pnr_error" not in r, r.get("pnr_error")
    assert r["drt_violations"] == 0
    assert (r["magic_drc"], r["klayout_drc"], r["lvs"]) == (0, 0, "match")
    assert r["phase_problems"] == []
    assert (out / f"{TOP}.gds").exists() and (out / f"{TOP}.v").exists()


def test_block_uses_every_cell(block):
    r, _ = block
    assert set(r["cells"]) == set(library.cells()) and not r["not_built"]
    assert r["left_out"] == []
    for cell in r["cells"]:
        assert r["cell_counts"].get(cell, 0) >= 1, cell
    assert any(m.startswith("sky130_fd_sc_hd__") and "tap" not in m and "fill" not in m for m in r["cell_counts"])
    assert r["cell_counts"].get("sky130_fd_sc_hd__tapvpwrvgnd_1", 0) >= 1
    # every phase carries a stage's phi0
    assert {k % netlist.PHASES for k, _, _ in r["stages"]} == set(range(netlist.PHASES))


def test_block_timing_reported(block):
    r, _ = block
    for corner, t in r["timing"].items():
        assert "error" not in t, f"{corner}: {t.get('error')}"
        assert {"wns_ns", "whs_ns", "tns_ns"} <= set(t)


def _extracted(out: Path) -> str:
    return (out / "ext" / f"{TOP}.lvs.spice").read_text()


def _top_lines(text: str, edit) -> str:
    """`text` with `edit(line)` applied to each instance line of the top subcircuit."""
    lines, in_top = [], False
    for line in re.sub(r"\n\+", " ", text).splitlines():
        if line.lower().startswith(f".subckt {TOP.lower()} "):
            in_top = True
        elif line.lower().startswith(".ends"):
            in_top = False
        elif in_top and line.upper().startswith("X"):
            line = edit(line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def _bn_line(text: str) -> str:
    """Name of one BN-stage instance of the extracted top cell whose phi pins are all on phase ports
    (not a clock gate, which has no phi0, nor a stage whose phi2 comes from a gate)."""
    ports, insts = phases.parse_spice(text, TOP)
    return next(n for n, (m, p) in insts.items() if m in library.cells()
                and all(p.get(k, "").startswith("PHI") for k in ("phi0", "phi2", "phi3")))


def test_phase_check_passes_on_extracted_block(block):
    _, out = block
    ports, insts = phases.parse_spice(_extracted(out), TOP)
    assert phases.problems(ports, insts) == []


@pytest.mark.damaged_copy('routed block: two phases swapped', 'phase check')
def test_phase_check_catches_swapped_phases(block, tmp_path):
    _, out = block
    text = _extracted(out)
    ports, insts = phases.parse_spice(text, TOP)
    victim = _bn_line(text)
    _, pins = insts[victim]
    a, b = pins["phi0"], pins["phi2"]

    def swap(line):
        if line.split()[0] != victim:
            return line
        return " ".join(b if t == a else a if t == b else t for t in line.split())
    bad = _top_lines(text, swap)
    assert phases.problems(*phases.parse_spice(bad, TOP))


@pytest.mark.damaged_copy('block netlist: a phase on a rail, phases renamed', 'phase check')
def test_phase_check_catches_phi_on_rail_and_renamed_phases(block):
    _, out = block
    text = _extracted(out)
    ports, insts = phases.parse_spice(text, TOP)
    victim = _bn_line(text)
    phi2 = insts[victim][1]["phi2"]
    # one stage's phi2 pin on VGND
    to_rail = _top_lines(text, lambda l: " ".join("VGND" if t == phi2 and l.split()[0] == victim else t
                                                    for t in l.split()))
    assert any("phi2" in p for p in phases.problems(*phases.parse_spice(to_rail, TOP)))
    # every instance's phases renamed PHIk -> PHI(k+1): each stage's pins still rotate correctly,
    # but the stage count per (cell, phase) no longer matches the design
    ren = _top_lines(text, lambda l: re.sub(r"\bPHI(\d)\b", lambda m: f"PHI{(int(m.group(1)) + 1) % 4}", l))
    design = netlist.make_block(block[0]["cells"])
    assert phases.problems(*phases.parse_spice(ren, TOP), design)


@pytest.mark.damaged_copy('block netlist: two phases swapped', 'LVS')
def test_lvs_catches_swapped_phases_in_the_netlist(block, tmp_path):
    _, out = block
    schematic = (out / f"{TOP}.spice").read_text()
    stage = next(l for l in schematic.splitlines() if l.startswith("Xstage1_"))
    swapped = stage.replace("PHI1", "@").replace("PHI3", "PHI1").replace("@", "PHI3")
    assert swapped != stage
    bad = tmp_path / "bad.spice"
    bad.write_text(schematic.replace(stage, swapped))
    assert not signoff.block_lvs(out / "ext" / f"{TOP}.lvs.spice", bad, TOP, tmp_path / "lvs.report")


def _stripe_boxes(gds: Path) -> tuple[db.Layout, db.Cell, list[db.Box]]:
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(TOP)
    met2 = ly.layer(69, 20)
    tall = [s.bbox() for s in top.shapes(met2).each() if s.bbox().height() > 0.9 * top.bbox().height()]
    return ly, top, sorted(tall, key=lambda b: b.left)


@pytest.mark.damaged_copy('routed block: two phase stripes shorted', 'LVS and phase check')
def test_shorted_stripes_fail_lvs_and_phase_check(block, tmp_path):
    _, out = block
    ly, top, stripes = _stripe_boxes(out / f"{TOP}.gds")
    assert len(stripes) >= 2
    a, b = stripes[0], stripes[1]
    y = a.bottom + a.height() // 2
    top.shapes(ly.layer(69, 20)).insert(db.Box(a.left, y, b.right, y + 500))   # met2 bridge PHI0-PHI1
    bad = tmp_path / f"{TOP}.gds"
    ly.write(str(bad))
    extracted = signoff.extract(bad, TOP, tmp_path / "ext")
    assert not signoff.block_lvs(extracted, out / f"{TOP}.spice", TOP, tmp_path / "lvs.report")
    assert phases.check_file(extracted, TOP)


@pytest.mark.damaged_copy('routed block: a met2 sliver', 'Magic DRC and KLayout deck')
def test_met2_sliver_fails_both_decks(block, tmp_path):
    _, out = block
    ly, top, stripes = _stripe_boxes(out / f"{TOP}.gds")
    a = stripes[0]
    y = a.bottom + a.height() // 3
    # a met2 island 0.08 um right of the PHI0 stripe (met2.2 asks 0.14)
    top.shapes(ly.layer(69, 20)).insert(db.Box(a.right + 80, y, a.right + 380, y + 200))
    bad = tmp_path / f"{TOP}.gds"
    ly.write(str(bad))
    assert signoff.magic_drc(bad, TOP, tmp_path) > 0
    assert signoff.klayout_drc(bad, TOP, tmp_path)[0] > 0


def _met1_of_def(def_text: str, tmp: Path) -> db.Region:
    path = tmp / "wire.def"
    path.write_text(def_text)
    tech = db.Technology()
    tech.load(str(gds.PLATFORM / "sky130hd.lyt"))
    opts = tech.load_layout_options
    opts.lefdef_config.lef_files = [str(gds.PLATFORM / "lef/sky130_fd_sc_hd.tlef")]
    opts.lefdef_config.read_lef_with_def = True
    opts.lefdef_config.produce_cell_outlines = False
    ly = db.Layout()
    ly.read(str(path), opts)
    return db.Region(ly.top_cell().begin_shapes_rec(ly.find_layer(68, 20))).merged()


def test_merge_keeps_the_routers_geometry_of_a_short_jog(tmp_path):
    """DEF wire semantics: each segment a 0.14 um wide rectangle, extended by half the width at its
    ends except where the point says 0.  Read as one wire, KLayout makes it something else."""
    text = (Path(__file__).parent / "cases" / "block_short_jog.def").read_text()
    hw = 70
    router = db.Region([db.Box(1000 - hw, 1000 - hw, 1095 + hw, 1000 + hw),
                        db.Box(1095 - hw, 990 - hw, 1095 + hw, 1000 + hw),
                        db.Box(1095 - hw, 990 - hw, 1125, 990 + hw)]).merged()
    tlef = (gds.PLATFORM / "lef/sky130_fd_sc_hd.tlef").read_text()
    split = gds.split_nets(text, gds.via_layers([tlef], text))
    assert (_met1_of_def(split, tmp_path) ^ router).is_empty()
    assert not (_met1_of_def(text, tmp_path) ^ router).is_empty()      # the wire as written, joined


def test_split_wire_follows_vias_and_repeated_coordinates():
    pieces = gds.split_wire("met2 ( 100 900 0 ) ( * 500 ) M1M2_PR ( 300 * ) L1M1_PR ( * 700 )",
                            {"M1M2_PR": ["met1", "met2"], "L1M1_PR": ["li1", "met1"]})
    assert pieces == ["met2 ( 100 900 0 ) ( 100 500 )", "met2 ( 100 500 ) M1M2_PR",
                      "met1 ( 100 500 ) ( 300 500 )", "met1 ( 300 500 ) L1M1_PR", "li1 ( 300 500 ) ( 300 700 )"]
