"""Thick-oxide (HV) variant: row template, sign-off of the HV cells, chain bench, and damaged copies.

Damaged copies are made here from the good layout/schematic:
- a diffusion placed 0.28 um from a control strip: legal for 1.8 V diffusion (0.27), below the HV
  rule diff/tap.15a (0.30), so only the thick-oxide rules catch it (Magic);
- the hvntm band stopped short of the cell edge, leaving a gap to the neighbour below hvntm.2
  (kit KLayout deck and Magic);
- one pass-device gate cut off its BOOT bridge (LVS);
- the LVTN over the native precharge devices removed: they extract as nfet_g5v0d10v5 (LVS);
- the isolation device M2 left out of the schematic (chain bench: BOOT never precharges);
- BN_AND2_1_HV with AN and BN exchanged on one discharge device (gate bench: function wrong).
"""
from __future__ import annotations

import re
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from yoboot import library, template as T, template_hv as H
from yoboot.charact import hv_bench
from yoboot.extract.extract import extract
from yoboot.layout import hv
from yoboot.layout.sizes import device_sizes
from yoboot.signoff import drc
from yoboot.signoff import hv as hv_signoff
from yoboot.signoff.lvs import lvs

CELL = "BN_BUF_1_HV"
AND2 = "BN_AND2_1_HV"
SCHEMATIC = hv.cell_dir(CELL) / f"{CELL}.spice"


@pytest.fixture(scope="module")
def signoff(tmp_path_factory) -> tuple[dict, Path]:
    """The HV sign-off (layouts, extraction and LVS against each schematic, Magic and KLayout DRC) of every
    HV stage, without benches: (summary, its folder)."""
    out = tmp_path_factory.mktemp("hv_signoff")
    stages = [c for c in hv.cells() if c != hv_signoff.TAP]
    assert {CELL, AND2, "BN_XOR2_1_HV"} <= set(stages)
    return hv_signoff.run(stages, out, bench=False), out


@pytest.fixture(scope="module")
def good(signoff) -> dict:
    """The good layouts (the tap and BN_BUF_1_HV) as the sign-off drew them, and the sign-off's LVS of the
    cell (extracted against SCHEMATIC, as _lvs_matches does)."""
    summary, _ = signoff
    return {"tap": Path(summary["cells"][hv_signoff.TAP]["gds"]), "cell": Path(summary["cells"][CELL]["gds"]),
            "lvs_matches": summary["cells"][CELL]["lvs"] == "match"}


def _drc(tap: Path, gds: Path, work: Path) -> tuple[dict, int, dict]:
    combined, tops = hv_signoff.signoff_layout(tap, [gds], work / "hv.gds")
    magic = {t: drc.magic_drc(combined, t, work / f"{t}.magic.txt") for t in tops}
    kl = drc.klayout_drc(combined, "yoboot_hv_signoff", work / "kl.lyrdb")
    return magic, kl, drc.lyrdb_summary(work / "kl.lyrdb")


def _copy(good: Path, out: Path, edit) -> Path:
    lib = gdstk.read_gds(str(good))
    edit(lib.top_level()[0])
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def test_template_from_kit_files():
    """Row facts come from the kit's sc_hvl flow files and the rules, not from sc_hd."""
    assert (H.SITE, H.SITE_WIDTH, H.ROW_HEIGHT) == ("unithv", 0.48, 4.07)
    r = H.rules()
    assert r["diff.space"] > T.rules()["diff.space"] and r["nfet.min_l"] == 0.5
    # the NMOS region clears the ptap strip and the nwell by the thick-oxide rules
    assert H.NDIFF_Y[0] - H.TAP_HALF >= r["ndiff.ptap.space"] - 1e-9
    assert H.NWELL_Y[0] - H.NDIFF_Y[1] >= r["nwell.ndiff.space"] - 1e-9
    assert 2 * H.HVNTM_Y[0] >= r["hvntm.space"] - 1e-9      # flipped rows share the VNB edge


def test_hv_cells_stay_out_of_the_library():
    assert not set(hv.cells()) & set(library.cells())
    assert {"TAP_HV", CELL, AND2, "BN_XOR2_1_HV"} <= set(hv.cells())


def test_hv_signoff_clean(signoff):
    s, out = signoff
    stages = [c for c in hv.cells() if c != hv_signoff.TAP]
    for cell in stages:
        r = s["cells"][cell]
        assert (r["magic_drc_tapped"], r["magic_drc_array"], r["klayout_drc"], r["lvs"]) == (0, 0, 0, "match")
        assert r["width_um"] > 0 and abs(r["width_um"] / H.SITE_WIDTH - r["sites"]) < 1e-6
        assert cell in (out / "summary.md").read_text()


@pytest.mark.damaged_copy('BN_BUF_1_HV: diff spacing cut', 'Magic DRC and KLayout deck')
def test_hv_spacing_cut_fails_drc(good, tmp_path):
    ly = db.Layout()
    ly.read(str(good["cell"]))
    diff = ly.find_layer(*H.LAYERS["diff"])
    # the left control strip (lowest-leftmost diffusion): put a diffusion 0.28 to its left
    boxes = sorted((p.bbox().to_dtype(ly.dbu) for p in ly.top_cell().shapes(diff).each()),
                   key=lambda b: (b.left, b.bottom))
    strip = boxes[0]

    def edit(cell):
        x1 = strip.left - 0.28
        cell.add(gdstk.rectangle((x1 - 0.3, strip.bottom), (x1, strip.top), layer=65, datatype=20))

    bad = _copy(good["cell"], tmp_path / f"{CELL}.gds", edit)
    magic, _, _ = _drc(good["tap"], bad, tmp_path)
    assert magic[f"{CELL}_tapped"] > 0
    assert "diff/tap.15a" in (tmp_path / f"{CELL}_tapped.magic.txt").read_text()


@pytest.mark.damaged_copy('BN_BUF_1_HV: hvntm gap', 'DRC')
def test_hvntm_gap_fails_drc(good, tmp_path):
    def edit(cell):
        lay, dt = H.LAYERS["hvntm"]
        for p in [p for p in cell.polygons if (p.layer, p.datatype) == (lay, dt)]:
            (x0, y0), (x1, y1) = p.bounding_box()
            cell.remove(p)
            cell.add(gdstk.rectangle((x0 + 0.3, y0), (x1, y1), layer=lay, datatype=dt))

    bad = _copy(good["cell"], tmp_path / f"{CELL}.gds", edit)
    magic, kl, cats = _drc(good["tap"], bad, tmp_path)
    assert kl > 0 and "hvntm.2" in cats


def _lvs_matches(gds: Path, work: Path) -> bool:
    """BN_BUF_1_HV extracted from `gds` against its schematic."""
    return lvs(CELL, extract(CELL, gds=gds, out_dir=work, schematic=SCHEMATIC)["lvs"], SCHEMATIC,
               work / "lvs.report")


@pytest.mark.damaged_copy('BN_BUF_1_HV: pass gate cut', 'LVS')
def test_pass_gate_cut_fails_lvs(good, tmp_path):
    removed = []
    canvas = hv.load_cell_module(CELL).draw(SCHEMATIC)
    gate = canvas.gates["M1B"]

    def edit(cell):
        for p in [p for p in cell.polygons if (p.layer, p.datatype) == H.LAYERS["poly"]]:
            (x0, y0), (x1, y1) = p.bounding_box()
            # the riser from the diffusion up to the BOOT bridge: the gate is left floating
            if abs(x0 - gate.x0) < 1e-6 and abs(x1 - gate.x1) < 1e-6 and abs(y0 - gate.y1) < 1e-6:
                cell.remove(p)
                removed.append(p)

    bad = _copy(good["cell"], tmp_path / "b" / f"{CELL}.gds", edit)
    assert good["lvs_matches"] and len(removed) == 1
    assert not _lvs_matches(bad, tmp_path / "b")


@pytest.mark.damaged_copy('BN_BUF_1_HV: LVTN off the native precharge devices', 'LVS')
def test_native_without_lvtn_fails_lvs(good, tmp_path):
    natives = [n for n, (m, _, _) in device_sizes(SCHEMATIC, CELL).items() if m == hv.NATIVE]
    assert natives, "the buffer's precharge path is native"
    removed = []

    def edit(cell):
        for p in [p for p in cell.polygons if (p.layer, p.datatype) == H.LAYERS["lvtn"]]:
            cell.remove(p)
            removed.append(p)

    bad = _copy(good["cell"], tmp_path / "b" / f"{CELL}.gds", edit)
    assert good["lvs_matches"] and removed
    assert not _lvs_matches(bad, tmp_path / "b")


@pytest.mark.damaged_copy('HV chain without the isolation device', 'chain bench')
def test_chain_bench_passes_and_catches_missing_isolation(tmp_path):
    """Schematic chain at 5 V passes (OUT to the rail, bootstrap gain > 90 %); without M2 it fails."""
    r = hv_bench.run(SCHEMATIC, CELL, 5.0, 25e6, tmp_path / "good", stages=4, cycles=16)
    assert r["pass"] and r["boot_gain_min"] > hv_bench.BOOT_GAIN_MIN
    assert r["out_high_min_V"] >= 0.9 * 5.0
    text = SCHEMATIC.read_text()
    broken = re.sub(r"^XM2 .*$", "", text, flags=re.M)
    assert broken != text
    bad = tmp_path / "broken.spice"
    bad.write_text(broken)
    rb = hv_bench.run(bad, CELL, 5.0, 25e6, tmp_path / "bad", stages=4, cycles=16)
    assert not rb["pass"]


@pytest.mark.damaged_copy('BN_AND2_1_HV: a wrong literal', 'gate bench')
def test_and2_gate_bench_passes_and_catches_a_wrong_literal(tmp_path):
    """BN_AND2_1_HV schematic between buffer stages at 5 V passes; one discharge device on the wrong
    literal (B instead of AN) makes it fail."""
    sch = hv.cell_dir(AND2) / f"{AND2}.spice"
    r = hv_signoff.bench_cell(AND2, sch, 5.0, "tt", tmp_path / "good")
    assert r["pass"] and r["boot_gain_min"] > hv_bench.BOOT_GAIN_MIN
    text = sch.read_text()
    broken = re.sub(r"^(XMDA d) AN ", r"\1 B ", text, flags=re.M)
    assert broken != text
    bad = tmp_path / f"{AND2}.spice"
    bad.write_text(broken)
    rb = hv_signoff.bench_cell(AND2, bad, 5.0, "tt", tmp_path / "bad")
    assert not rb["pass"]
