"""Cells abut anything, as a placer puts them (issue 16): two BN cells on different stages side by side
join nothing but the rails (pair LVS), no metal comes within the edge margin (qa.abutment, and the
committed LEF), and a BN cell closes the kit's hvtp band between kit cells beside it and diagonally
across a flipped row (the kit KLayout deck).  Each check is shown to fail on a damaged copy just past
its limit."""
from __future__ import annotations

import re
from pathlib import Path

import gdstk
import pytest

from yoboot import library
from yoboot import template as T
from yoboot.qa import abutment, abutment_pairs
from yoboot.signoff import drc
from yoboot.views import lef

REPO = Path(__file__).resolve().parents[1]
LEFT, RIGHT = "BN_XOR2_1", "BN_AND2_1"        # phi0 on PHI1 beside phi0 on PHI2 in a pipeline


def _copy(cell: str, out_dir: Path, edit=None) -> Path:
    """The cell's GDS under its own name in out_dir, optionally edited (gdstk cell -> None)."""
    lib = gdstk.read_gds(str(library.gds(cell)))
    if edit:
        edit(lib.top_level()[0])
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell}.gds"
    lib.write_gds(str(path))
    return path


def _width(cell) -> float:
    return [p for p in cell.polygons if (p.layer, p.datatype) == T.LAYERS["boundary"]][0].bounding_box()[1][0]


def _bar_end(edge: str, gap: float):
    """Carry a cell's phi0 bar on to `gap` um from its left or right edge (0: to the edge, as the
    library drew every bar before)."""
    def edit(cell):
        y, h, m, w = T.CLOCK_BAR_Y["phi0"], T.CLOCK_BAR_HEIGHT / 2, T.edge_margin(), _width(cell)
        box = ((gap, y - h), (m + 0.01, y + h)) if edge == "left" else ((w - m - 0.01, y - h), (w - gap, y + h))
        for layer in ("met1", "met1.pin"):
            lay, dt = T.LAYERS[layer]
            cell.add(gdstk.rectangle(*box, layer=lay, datatype=dt))
    return edit


def test_bn_cells_on_different_phases_abut_without_a_short(tmp_path):
    ok, report = abutment_pairs.pair_lvs(library.gds(LEFT), library.gds(RIGHT), tmp_path / "good")
    assert ok, report.read_text()[-2000:]


@pytest.mark.damaged_copy("phi0 bars of two abutted BN cells drawn to their shared edge", "pair LVS")
def test_bars_to_the_edge_short_two_phases(tmp_path):
    left = _copy(LEFT, tmp_path / "gds", _bar_end("right", 0.0))
    right = _copy(RIGHT, tmp_path / "gds", _bar_end("left", 0.0))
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
        at = _copy(RIGHT, tmp_path / f"at_{edge}", _bar_end(edge, m))
        assert not abutment.check_cell(at, RIGHT)["met1"]
        past = _copy(RIGHT, tmp_path / f"past_{edge}", _bar_end(edge, T.snap(m - 0.005)))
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

    def strip_hvtp(cell):
        for p in [p for p in cell.polygons if (p.layer, p.datatype) == T.LAYERS["hvtp"]]:
            cell.remove(p)
    bare = _copy(LEFT, tmp_path / "bare", strip_hvtp)
    assert abutment.check_cell(bare, LEFT)["hvtp"]
    bad = abutment_pairs.diagonal_layout(bare, tmp_path / "bad" / "diag.gds")
    assert sum(_hvtp_hits(bad, tmp_path / "bad.lyrdb").values()) > 0
