"""The all-with-all abutment array (issue 17): every one of our cells beside every other and beside kit
cells, both orders, mirrored, each diagonal to every kind across both rails, with the latch-up taps
that Magic requires; clean in Magic drc(full) and the kit KLayout deck in `make signoff`.  Damaged
copies in a two-cell array (one cell damaged, the other good): a phi0 bar 0.005 um inside the edge
margin (at the margin: clean), and a cell without hvtp; each caught at the damaged cell's abutments
only."""
from __future__ import annotations

import itertools
import json
from math import comb

import pytest

from yoboot import library
from yoboot import template as T
from yoboot.qa import abutment_array as A

from damage import damaged, phi0_bar_to, strip_hvtp

SIGNOFF = library.BUILD / "signoff" / "summary.json"
X, Y = "BN_AND2_1", "BN_BUF_1"


def test_every_facing_pair_of_edges_once():
    ours = library.cells()
    slots = A.abutments(ours)
    n, k = len(ours), len(A.KIT)
    assert len(slots) == 3 * n + 4 * comb(n, 2) + 4 * n * k
    faces = {frozenset(((s.a, s.ea), (s.b, s.eb))) for s in slots}
    assert len(faces) == len(slots)                 # each once
    # every (our cell, edge) faces every (cell, edge), kit cells included
    for (a, ea), (b, eb) in itertools.product(itertools.product(ours, "LR"), itertools.product(ours + list(A.KIT), "LR")):
        assert frozenset(((a, ea), (b, eb))) in faces, (a, ea, b, eb)


@pytest.mark.parametrize("rows", [3, 4, 40])
def test_stacking_gives_every_diagonal_kind_even_when_short(rows):
    """Few rows leave kinds to the repair column; the stack still has them all (and the orders in
    which each greedy choice is made do not matter to that)."""
    ours = library.cells()[:5]
    want = A.diagonal_kinds(ours)
    wide = {A.Slot(ours[0], "R", ours[0], "L")}
    columns = A.stack(A.abutments(ours), rows, want, lambda s: s in wide)
    assert want <= A.covered(columns)
    for col in columns:       # the wide slot has a HELPER across its VGND rail
        for r, s in enumerate(col):
            if s in wide:
                mate = col[r + 1] if r % 2 else col[r - 1]
                assert mate == A.HELPER or (r % 2 == 0 and mate.b == A.TAP), (r, col[r - 1:r + 2])


def test_a_diagonal_needs_other_kinds_at_the_other_corners():
    a, b = "BN_AND2_1", "BN_BUF_1"
    below, above = A.Slot(a, "R", a, "L"), A.Slot(a, "R", b, "L")
    # a beside a below: a over a is no diagonal of a with itself; a below b above is, a sits under a
    assert A._diagonals(below, above, 0) == set()
    assert A._diagonals(A.Slot(a, "R", A.KIT[1], "L"), A.Slot(A.KIT[2], "R", b, "L"), 1) == \
        {(frozenset((a, b)), "VGND"), (frozenset((A.KIT[1], A.KIT[2])), "VGND")}


def test_the_signed_off_array_holds_every_abutment_and_is_clean():
    a = json.loads(SIGNOFF.read_text())["abutment_array"]
    ours = library.cells()
    assert a["cells"] == ours and a["kit"] == [A.short(k) for k in A.KIT]
    assert a["abutments"] == len(A.abutments(ours)) and a["abutments_missing"] == []
    assert a["slots"] >= a["abutments"] and a["diagonal_kinds"] == len(A.diagonal_kinds(ours))
    assert a["hits"] == {"magic": 0, "klayout": 0} and a["per_abutment"] == {"magic": {}, "klayout": {}}
    assert a["seconds"]["magic"] > 0 and a["seconds"]["klayout"] > 0


@pytest.fixture(scope="module")
def arrays(tmp_path_factory):
    """The two-cell array with X's phi0 bar at the edge margin and 0.005 um inside it, and with Y's hvtp
    removed; each through both decks."""
    root = tmp_path_factory.mktemp("abutment_array")
    m = T.edge_margin()
    cases = {"at_margin": (X, phi0_bar_to("right", m)), "past_margin": (X, phi0_bar_to("right", T.snap(m - 0.005))),
             "no_hvtp": (Y, strip_hvtp)}
    out = {}
    for case, (cell, edit) in cases.items():
        gds = {c: (damaged(library.gds(c), root / case / "gds" / f"{c}.gds", edit) if c == cell else library.gds(c))
               for c in (X, Y)}
        out[case] = A.check(gds, root / case)
    return out


def _cells_at(s: dict, deck: str) -> set[str]:
    return {at for at in s["per_abutment"][deck]}


def test_a_bar_at_the_edge_margin_is_clean(arrays):
    s = arrays["at_margin"]
    assert s["hits"] == {"magic": 0, "klayout": 0}, s["per_abutment"]


@pytest.mark.damaged_copy("a phi0 bar 0.005 um nearer the right edge than the edge margin", "abutment array, both decks")
def test_a_bar_past_the_edge_margin_fails_where_the_edge_faces_itself(arrays):
    s = arrays["past_margin"]
    for deck in ("magic", "klayout"):
        at = _cells_at(s, deck)
        assert s["hits"][deck] > 0 and f"{X}|{X}m" in at, (deck, s["per_abutment"][deck])
        # only where X's right edge faces a cell: X unmirrored left of it, or mirrored right of it
        assert all(a.startswith(f"{X}|") or a.endswith(f"|{X}m") or " under " in a for a in at), (deck, at)
        assert all(X in a for a in at), (deck, at)


@pytest.mark.damaged_copy("a BN cell with no hvtp", "abutment array, kit KLayout deck")
def test_a_cell_without_hvtp_fails_where_it_meets_itself_diagonally(arrays):
    s = arrays["no_hvtp"]
    at = _cells_at(s, "klayout")
    assert s["hits"]["klayout"] > 0, s["per_abutment"]
    assert all(" under " in a and a.count(Y) >= 2 for a in at), at
    assert all(r.startswith("hvtp") for rules in s["per_abutment"]["klayout"].values() for r in rules)


def test_magic_report_that_does_not_add_up_fails(tmp_path):
    report = tmp_path / "r.txt"
    report.write_text("2\tsome rule\t{1.0 2.0 3.0 4.0}\n")
    with pytest.raises(RuntimeError, match="1 boxes for 2 errors"):
        A.magic_hits(report, 2)
    report.write_text("1\tsome rule\t{1.0 2.0 3.0 4.0}\n")
    with pytest.raises(RuntimeError, match="Magic counted 3"):
        A.magic_hits(report, 3)
    report.write_text("garbled\n")
    with pytest.raises(ValueError):
        A.magic_hits(report, 0)


def test_a_kit_cell_that_is_not_in_the_kit_stops_the_array(tmp_path):
    with pytest.raises(SystemExit, match="no cell sky130_fd_sc_hd__nocell_1"):
        A.layout({X: library.gds(X)}, tmp_path / "a.gds", kit=A.KIT + ("sky130_fd_sc_hd__nocell_1",))


def test_a_missing_gds_stops_the_module(tmp_path, monkeypatch):
    monkeypatch.setattr(library, "gds", lambda c: tmp_path / f"{c}.gds")
    with pytest.raises(SystemExit, match="no GDS of"):
        A.main(["--out", str(tmp_path / "out")])
