"""Sign-off checks of the library layouts, and damaged copies each check must catch.

The damaged copies are made here from the good GDS: a li1 spacing cut below its rule (both DRC
decks), IN/INB pin labels swapped (LVS), and the only contact between the node A and the pass
gates removed (LVS); and lvtn just past lvtn.9 from hvtp (the check neither deck makes).
"""
from __future__ import annotations

import json
from pathlib import Path

import gdstk
import pytest

from yoboot import library, template as T
from yoboot.layout.build import build, load_cell_module

from damage import damaged, drc_counts, lvs_ok

CELL = "BN_BUF_1"


@pytest.fixture(scope="module")
def good_gds(tmp_path_factory) -> Path:
    return build(CELL, out_dir=tmp_path_factory.mktemp("good"))








def test_library_signoff_clean():
    """Every cell: Magic full DRC between taps and in the abutment array, kit KLayout deck, LVS -- as
    the build's sign-off step (`make signoff`, which the test target runs first) found them; it is
    not run a second time here."""
    summary = json.loads((library.BUILD / "signoff" / "summary.json").read_text())
    assert set(summary["cells"]) == set(library.cells())
    for cell, r in summary["cells"].items():
        assert (r["magic_drc_tapped"], r["magic_drc_array"], r["klayout_drc"], r["lvs"]) == (0, 0, 0, "match"), cell
        assert r["lvtn9_tapped_array"] == [0, 0] and r["edge_profile"] == [], cell


@pytest.mark.damaged_copy("lvtn 0.005 um nearer hvtp than lvtn.9 allows; lvtn over hvtp", "lvtn.9 check")
def test_lvtn9_check_just_inside_and_past_its_limit(tmp_path):
    from yoboot.signoff import drc
    space = T.rules()["lvtn.hvtp.space"]

    def hits(lvtn_top, name):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = lib.new_cell("LVTN9")
        for layer, box in (("hvtp", ((0, T.HVTP_Y[0]), (2, T.HVTP_Y[1]))), ("lvtn", ((0, 0.19), (2, lvtn_top)))):
            lay, dt = T.LAYERS[layer]
            cell.add(gdstk.rectangle(*box, layer=lay, datatype=dt))
        lib.write_gds(str(tmp_path / f"{name}.gds"))
        return drc.lvtn_hvtp_hits(tmp_path / f"{name}.gds", ["LVTN9"])["LVTN9"]
    assert hits(T.HVTP_Y[0] - space, "at") == 0
    assert hits(T.snap(T.HVTP_Y[0] - space + 0.005), "past") > 0
    assert hits(T.HVTP_Y[0] + 0.1, "over") > 0


def test_good_cell_passes_both_decks_and_lvs(good_gds, tmp_path):
    assert drc_counts(CELL, good_gds, tmp_path) == (0, 0)
    assert lvs_ok(CELL, good_gds, tmp_path / "lvs")


@pytest.mark.damaged_copy('BN_BUF_1: li1 island 0.08 um beside a stub (li.3: 0.17)', 'Magic DRC and KLayout deck')
def test_li1_spacing_cut_fails_both_decks(good_gds, tmp_path):
    li = T.LAYERS["li1"]
    # a li1 island 0.08 um right of the INB stub (li.3 asks 0.17)
    (stub_right,) = {round(p.bounding_box()[1][0], 3) for p in gdstk.read_gds(str(good_gds)).top_level()[0].polygons
                     if (p.layer, p.datatype) == li and p.bounding_box()[1][0] < 0.4}
    bad = damaged(good_gds, tmp_path / "bad" / f"{CELL}.gds", lambda c: c.add(
        gdstk.rectangle((stub_right + 0.08, 1.35), (stub_right + 0.25, 1.6), layer=li[0], datatype=li[1])))
    magic, kl = drc_counts(CELL, bad, tmp_path)
    assert magic > 0 and kl > 0


@pytest.mark.damaged_copy('BN_BUF_1: IN and INB labels swapped', 'LVS')
def test_swapped_in_inb_fails_lvs(good_gds, tmp_path):
    def swap(c):
        for lab in c.labels:
            lab.text = {"IN": "INB", "INB": "IN"}.get(lab.text, lab.text)
    assert not lvs_ok(CELL, damaged(good_gds, tmp_path / "swap" / f"{CELL}.gds", swap), tmp_path)


@pytest.mark.damaged_copy('BN_BUF_1: the only licon from A to the pass gates removed', 'LVS')
def test_removed_only_contact_fails_lvs(good_gds, tmp_path):
    """The licon on the pass-gate bridge is A's only connection to M1A/M1B."""
    licon = T.LAYERS["licon1"]
    mod = load_cell_module(CELL)
    y_ab = mod.LEVEL_BRIDGE
    x_a = mod.draw(library.schematic(CELL)).gates["M1A"].xc      # A's pad stands on the first pass finger

    def cut(c):
        hits = [p for p in c.polygons if (p.layer, p.datatype) == licon
                and abs((p.bounding_box()[0][1] + p.bounding_box()[1][1]) / 2 - y_ab) < 1e-3]
        assert len(hits) == 4  # the A and B bridge pads and the phi3 pads of M3 and M8
        pad = min(hits, key=lambda p: abs((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2 - x_a))
        assert abs((pad.bounding_box()[0][0] + pad.bounding_box()[1][0]) / 2 - x_a) < 1e-3
        c.remove(pad)
    assert not lvs_ok(CELL, damaged(good_gds, tmp_path / "cut" / f"{CELL}.gds", cut), tmp_path)


@pytest.mark.damaged_copy('BN_BUF_1: schematic pass finger twice as wide', 'LVS properties')
def test_device_size_differs_fails_lvs(good_gds, tmp_path):
    """A schematic copy with one pass finger twice as wide: same connectivity, different W."""
    from yoboot.extract.extract import extract
    from yoboot.signoff.lvs import lvs
    text = library.schematic(CELL).read_text()
    wide = text.replace("XM1A phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=1.36",
                        "XM1A phi0 BOOT OUT VNB sky130_fd_pr__nfet_01v8_lvt W=2.72")
    assert wide != text
    (tmp_path / f"{CELL}.spice").write_text(wide)
    nets = extract(CELL, gds=good_gds, out_dir=tmp_path / "ext")
    assert lvs(CELL, nets["lvs"], library.schematic(CELL), tmp_path / "good.report")
    assert not lvs(CELL, nets["lvs"], tmp_path / f"{CELL}.spice", tmp_path / "wide.report")

