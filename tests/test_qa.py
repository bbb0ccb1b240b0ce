"""QA checks: no cell equals a kit cell (kit_xor), sc_hd edge profiles (abutment), LEF pin check.

Each check is first shown to fail on a damaged input made here under tmp, then run on the
library's built cells (build/gds, made by `make`)."""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from yoboot import template as T
from yoboot.qa import abutment, kit_xor
from yoboot.views import lef

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "tests" / "cases"))
import abutment_case_gds  # noqa: E402

GDS_DIR = REPO / "build" / "gds"
BUILT = sorted(p.stem for p in GDS_DIR.glob("*.gds"))
KIT_GDS = kit_xor.kit_gds_path()
KIT_INV = kit_xor.KIT_PREFIX + "inv_1"


@pytest.fixture(scope="module")
def kit():
    return kit_xor.load(KIT_GDS, prefix=kit_xor.KIT_PREFIX)


def _kit_copy(path: Path, kit_cell: str, new_name: str, edit=None) -> Path:
    """A renamed copy of a kit cell, optionally moved/edited by edit(layout, cell)."""
    layout = kdb.Layout()
    layout.read(str(KIT_GDS))
    cell = layout.cell(kit_cell)
    cell.name = new_name
    if edit:
        edit(layout, cell)
    opts = kdb.SaveLayoutOptions()
    opts.add_cell(cell.cell_index())
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), opts)
    return path


# --- kit XOR -----------------------------------------------------------------------------

@pytest.mark.damaged_copy('kit inv_1 renamed', 'kit XOR')
def test_kit_xor_finds_renamed_kit_cell(tmp_path, kit):
    _kit_copy(tmp_path / "QA_COPY.gds", KIT_INV, "QA_COPY")
    [r] = kit_xor.check(["QA_COPY"], tmp_path, KIT_GDS)
    assert r.equal == [KIT_INV] and not r.all_widths and r.compared == r.same_width > 1


@pytest.mark.damaged_copy('kit inv_1 renamed and moved', 'kit XOR')
def test_kit_xor_finds_moved_renamed_kit_cell(tmp_path, kit):
    def move(layout, cell):
        cell.transform(kdb.Trans(kdb.Vector(5000, -3000)))
    _kit_copy(tmp_path / "QA_MOVED.gds", KIT_INV, "QA_MOVED", move)
    r = kit_xor.compare(kit_xor.load(tmp_path / "QA_MOVED.gds", ["QA_MOVED"])[0], kit)
    assert r.equal == [KIT_INV]


@pytest.mark.parametrize("layer", kit_xor.XOR_LAYERS)
def test_kit_xor_one_extra_shape_is_not_equal(tmp_path, kit, layer):
    def add(layout, cell):
        """One 0.1 um square on the layer where the kit cell has none of it."""
        li = layout.layer(*T.LAYERS[layer])
        drawn = kdb.Region(cell.begin_shapes_rec(li))
        free = next(b for b in (kdb.Box(x, y, x + 100, y + 100) for y in range(0, 2720, 100)
                                for x in range(0, 1380, 100)) if (drawn & kdb.Region(b)).is_empty())
        cell.shapes(li).insert(free)
    _kit_copy(tmp_path / "QA_EDIT.gds", KIT_INV, "QA_EDIT", add)
    r = kit_xor.compare(kit_xor.load(tmp_path / "QA_EDIT.gds", ["QA_EDIT"])[0], kit)
    assert r.equal == [] and r.closest[0] == KIT_INV


def test_kit_xor_width_without_kit_counterpart_compares_every_width(tmp_path, kit):
    widths = {k.width for k in kit}
    sites = next(n for n in range(1, 1000) if round(n * T.SITE_WIDTH * 1000) not in widths)
    new_w = round(sites * T.SITE_WIDTH * 1000)

    def widen(layout, cell):
        li = layout.layer(*T.LAYERS["areaid.standardc"])
        cell.shapes(li).clear()
        cell.shapes(li).insert(kdb.Box(0, 0, new_w, round(T.ROW_HEIGHT * 1000)))
    _kit_copy(tmp_path / "QA_WIDE.gds", KIT_INV, "QA_WIDE", widen)
    r = kit_xor.compare(kit_xor.load(tmp_path / "QA_WIDE.gds", ["QA_WIDE"])[0], kit)
    assert r.same_width == 0 and r.all_widths and r.compared == len(kit)
    assert r.equal == [KIT_INV]  # same shapes at the origin: still caught


def test_no_built_cell_equals_a_kit_cell(kit, ci_record):
    results = [kit_xor.compare(kit_xor.load(GDS_DIR / f"{cell}.gds", [cell])[0], kit) for cell in BUILT]
    for r in results:
        assert r.compared > 0 and r.equal == [], r
    closest = min(results, key=lambda r: r.closest[1])
    ci_record("kit XOR (diff, tap, poly, li1, met1)",
              f"{len(results)} cells, {sum(r.compared for r in results)} comparisons with sc_hd cells, "
              f"none equal; smallest XOR {closest.closest[1]:.2f} um2 ({closest.cell} against {closest.closest[0]})")


# --- abutment ----------------------------------------------------------------------------

def test_abutment_case_passes(tmp_path):
    path = abutment_case_gds.make(tmp_path / "QA_CASE.gds")
    res = abutment.check_cell(path, "QA_CASE")
    assert not any(res.values()), res


@pytest.mark.parametrize("damage", sorted(abutment_case_gds.DAMAGES))
@pytest.mark.damaged_copy('abutment case cell damaged', 'abutment profile')
def test_abutment_catches_damage(tmp_path, damage):
    path = abutment_case_gds.make(tmp_path / "QA_CASE.gds", damage)
    res = abutment.check_cell(path, "QA_CASE")
    assert res[abutment_case_gds.DAMAGES[damage]], res


@pytest.mark.parametrize("cell", BUILT)
def test_built_cell_abutment(cell):
    res = abutment.check_cell(GDS_DIR / f"{cell}.gds", cell)
    assert not any(res.values()), res


@pytest.mark.damaged_copy('built cell with a thin rail', 'abutment profile')
def test_built_cell_with_thin_rail_fails(tmp_path):
    """The first built cell with its VGND met1 rail cut to 0.40 tall (0.04 off each side)."""
    cell = BUILT[0]
    layout = kdb.Layout()
    layout.read(str(GDS_DIR / f"{cell}.gds"))
    top = layout.cell(cell)
    li = layout.find_layer(*T.LAYERS["met1"])
    half, cut = round(T.RAIL_WIDTH * 500), 40
    met1 = kdb.Region(top.begin_shapes_rec(li)).merged()
    met1 -= kdb.Region(kdb.Box(-10**6, half - cut, 10**6, half))
    met1 -= kdb.Region(kdb.Box(-10**6, -half, 10**6, -half + cut))
    top.flatten(True)
    top.shapes(li).clear()
    top.shapes(li).insert(met1)
    layout.write(str(tmp_path / f"{cell}.gds"))
    res = abutment.check_cell(tmp_path / f"{cell}.gds", cell)
    assert res["rails"] and not any(v for k, v in res.items() if k != "rails"), res


@pytest.mark.damaged_copy('abutment case cell damaged', 'abutment CLI exit code')
def test_abutment_cli_fails_on_damage(tmp_path, capsys):
    abutment_case_gds.make(tmp_path / "QA_CASE.gds", "poly_at_edge")
    assert abutment.main(["QA_CASE", "--gds-dir", str(tmp_path)]) == 1
    assert "FAIL" in capsys.readouterr().out


# --- LEF pin check on the library LEF --------------------------------------------------------

def _library_lef() -> Path:
    built = REPO / "build" / "lef" / "yoboot.lef"
    return built if built.exists() else lef.COMMITTED_LEF


def _move_first_rect(text: str, cell: str, pin: str, dx: float) -> str:
    """The LEF text with the first RECT of cell/pin moved by dx (um) in x."""
    lines = text.splitlines(keepends=True)
    in_macro = in_pin = False
    for i, raw in enumerate(lines):
        tok = raw.split()
        if tok[:2] == ["MACRO", cell]:
            in_macro = True
        elif in_macro and tok[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and tok and tok[0] == "RECT":
            x0, y0, x1, y1 = (float(v) for v in tok[1:5])
            indent = raw[:len(raw) - len(raw.lstrip())]
            lines[i] = f"{indent}RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;\n"
            return "".join(lines)
    raise ValueError(f"no RECT for {cell}/{pin}")


def _lef_cell(text: str) -> str:
    """The first macro of the LEF text that has a built GDS."""
    return next(c for c in sorted(lef.parse_pins(text)) if c in BUILT)


def test_library_lef_matches_built_gds():
    assert lef.check(_library_lef(), GDS_DIR) == []


@pytest.mark.parametrize("pin", ["OUT", "OUTB", "phi0", "VGND"])  # pins every BN cell has
@pytest.mark.damaged_copy('library LEF pin moved off its shape', 'LEF-vs-layout')
def test_lef_check_catches_pin_moved_off_its_shape(tmp_path, pin):
    text = _library_lef().read_text()
    cell = _lef_cell(text)
    damaged = tmp_path / "damaged.lef"
    damaged.write_text(_move_first_rect(text, cell, pin, T.SITE_WIDTH))
    problems = lef.check(damaged, GDS_DIR)
    assert problems and all(p.startswith(f"{cell}/{pin} ") for p in problems), problems


@pytest.mark.damaged_copy('library LEF pin removed', 'LEF-vs-layout')
def test_lef_check_catches_missing_pin(tmp_path):
    text = _library_lef().read_text()
    cell = _lef_cell(text)
    damaged = tmp_path / "damaged.lef"
    # rename the pin in the LEF: the GDS pin is then missing from the LEF and vice versa
    damaged.write_text(text.replace("PIN OUTB", "PIN OUTX").replace("END OUTB", "END OUTX"))
    problems = lef.check(damaged, GDS_DIR)
    assert any(f"{cell}/OUTB: only in GDS" in p for p in problems), problems
