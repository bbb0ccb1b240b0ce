"""Cells abut anything, as a placer puts them (issue 16): two BN cells on different stages side by side
join nothing but the rails (pair LVS), no metal comes within the edge margin (qa.abutment, and the
committed LEF), and a BN cell closes the kit's hvtp band between kit cells beside it and diagonally
across a flipped row (the kit KLayout deck).  Each check is shown to fail on a damaged copy just past
its limit."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from yoboot import library
from yoboot import template as T
from yoboot.qa import abutment, abutment_pairs
from yoboot.signoff import drc
from yoboot.views import lef

from damage import damaged, phi0_bar_to, strip_hvtp

REPO = Path(__file__).resolve().parents[1]
LEFT, RIGHT = "BN_XOR2_1", "BN_AND2_1"        # phi0 on PHI1 beside phi0 on PHI2 in a pipeline


def _copy(cell: str, out_dir: Path, edit=lambda c: None) -> Path:
    """The cell's GDS under its own name in out_dir, edited (gdstk cell -> None)."""
    return damaged(library.gds(cell), out_dir / f"{cell}.gds", edit)


def test_bn_cells_on_different_phases_abut_without_a_short(tmp_path):
    ok, report = abutment_pairs.pair_lvs(library.gds(LEFT), library.gds(RIGHT), tmp_path / "good")
    assert ok, report.read_text()[-2000:]


@pytest.mark.damaged_copy("phi0 bars of two abutted BN cells drawn to their shared edge", "pair LVS")
def test_bars_to_the_edge_short_two_phases(tmp_path):
    left = _copy(LEFT, tmp_path / "gds", phi0_bar_to("right", 0.0))
    right = _copy(RIGHT, tmp_path / "gds", phi0_bar_to("left", 0.0))
    ok, report = abutment_pairs.pair_lvs(left, right, tmp_path / "bad")
    assert not ok
    # the joined net: one fewer than the good pair's
    nets = [int(n) for n in re.findall(r"Number of nets: (\d+)", report.read_text().split("Subcircuit summary:")[-1])]
    assert nets[0] == nets[1] - 1, nets


@pytest.mark.damaged_copy("a phi bar 0.005 um nearer the edge than the edge margin", "edge profile (met1)")
def test_a_bar_just_inside_the_margin_passes_and_just_past_it_fails(tmp_path):
    m = T.edge_margin()
    assert m == pytest.approx(0.07)
    for edge in ("left", "right"):
        at = _copy(RIGHT, tmp_path / f"at_{edge}", phi0_bar_to(edge, m))
        assert not abutment.check_cell(at, RIGHT)["met1"]
        past = _copy(RIGHT, tmp_path / f"past_{edge}", phi0_bar_to(edge, T.snap(m - 0.005)))
        assert abutment.check_cell(past, RIGHT)["met1"], edge


def test_no_pin_but_the_rails_within_the_edge_margin_of_the_committed_lef():
    assert lef.edge_pins((REPO / "lib" / "yoboot.lef").read_text()) == []


@pytest.mark.damaged_copy("a LEF pin 0.005 um nearer the edge than the edge margin", "LEF edge check")
def test_lef_edge_check_catches_a_pin_past_the_margin():
    text = (REPO / "lib" / "yoboot.lef").read_text()
    pin = re.search(r"MACRO BN_BUF_1\n.*?(  PIN phi3\n.*?  END phi3)", text, re.S).group(1)
    m = f"{T.edge_margin():.3f}"
    rect = re.search(rf"RECT {m} [\d.]+ [\d.]+ [\d.]+ ;", pin).group(0)     # the bar's left end
    assert lef.edge_pins(text) == []
    past = rect.replace(f"RECT {m} ", f"RECT {T.edge_margin() - 0.005:.3f} ", 1)
    hits = lef.edge_pins(text.replace(pin, pin.replace(rect, past, 1), 1))
    assert len(hits) == 1 and hits[0].startswith("BN_BUF_1/phi3 met1"), hits


def _hvtp_hits(gds: Path, report: Path) -> dict[str, int]:
    assert drc.klayout_drc(gds, abutment_pairs.DIAGONAL, report) >= 0
    return {k: v for k, v in drc.lyrdb_summary(report).items() if k.startswith("hvtp")}


@pytest.mark.damaged_copy("BN cell with no hvtp in its upper half", "kit KLayout deck, diagonal placement")
def test_the_kit_deck_sees_a_missing_hvtp_band_on_a_diagonal(tmp_path):
    good = abutment_pairs.diagonal_layout(library.gds(LEFT), tmp_path / "good" / "diag.gds")
    assert _hvtp_hits(good, tmp_path / "good.lyrdb") == {}

    bare = _copy(LEFT, tmp_path / "bare", strip_hvtp)
    assert abutment.check_cell(bare, LEFT)["hvtp"]
    bad = abutment_pairs.diagonal_layout(bare, tmp_path / "bad" / "diag.gds")
    assert sum(_hvtp_hits(bad, tmp_path / "bad.lyrdb").values()) > 0
