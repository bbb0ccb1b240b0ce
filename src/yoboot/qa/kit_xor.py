"""Prove no cell of ours is a kit cell: XOR the device and routing layers against sky130_fd_sc_hd.

For each of our cells (build/gds/CELL.gds, top cell CELL) the layers diff, tap, poly, li1 and met1
are XORed against every sky130_fd_sc_hd cell of the same width (width of the kit cell's
areaid.standardc box, which every kit cell carries).  Both sides are moved so that the
areaid.standardc box starts at the origin.  A cell "equals" a kit cell when all five XORs are empty;
any equal pair is a failure.  When no kit cell has our width, the check compares against kit cells
of every width (aligned at the origin) instead, so it is never vacuous, and says so.

    python -m yoboot.qa.kit_xor [CELL ...] [--gds-dir build/gds] [--kit-gds PATH] [--all-widths]
"""
from __future__ import annotations

import argparse
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from yoboot import kit
from yoboot import template as T

REPO = Path(__file__).resolve().parents[3]
GDS_DIR = REPO / "build" / "gds"
KIT_PREFIX = "sky130_fd_sc_hd__"
XOR_LAYERS = ("diff", "tap", "poly", "li1", "met1")


def kit_gds_path() -> Path:
    return kit.SC_HD_GDS


@dataclass
class Shapes:
    """One cell's XOR layers as merged regions in dbu, areaid box moved to the origin."""
    name: str
    width: int                      # dbu
    layers: dict[str, kdb.Region]


@dataclass
class Result:
    cell: str
    width_um: float
    same_width: int = 0             # kit cells with our width
    compared: int = 0               # kit cells actually XORed
    all_widths: bool = False        # compared against every width (no same-width kit cell, or asked)
    equal: list[str] = field(default_factory=list)
    closest: tuple[str, float] | None = None   # kit cell with the least XOR area (um2)
    seconds: float = 0.0


class XorError(Exception):
    pass


def _shapes(layout: kdb.Layout, cell: kdb.Cell) -> Shapes:
    area_li = layout.find_layer(*T.LAYERS["areaid.standardc"])
    area = kdb.Region(cell.begin_shapes_rec(area_li)) if area_li is not None else kdb.Region()
    if area.is_empty():
        raise XorError(f"{cell.name}: no areaid.standardc {T.LAYERS['areaid.standardc']} box")
    box = area.bbox()
    shift = kdb.Trans(-box.left, -box.bottom)
    layers = {}
    for name in XOR_LAYERS:
        li = layout.find_layer(*T.LAYERS[name])
        r = kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()
        layers[name] = r.transformed(shift).merged()
    return Shapes(cell.name, box.width(), layers)


def load(gds: Path, names: list[str] | None = None, prefix: str = "") -> list[Shapes]:
    """Shapes of the named cells of a GDS (or of every cell whose name starts with prefix)."""
    layout = kdb.Layout()
    layout.read(str(gds))
    if abs(layout.dbu - 0.001) > 1e-12:
        raise XorError(f"{gds}: dbu {layout.dbu}, expected 0.001")
    out = []
    if names is not None:
        for n in names:
            c = layout.cell(n)
            if c is None:
                raise XorError(f"{gds}: no cell {n}")
            out.append(_shapes(layout, c))
    else:
        for c in layout.each_cell():
            if c.name.startswith(prefix):
                out.append(_shapes(layout, c))
    return out


def xor_area(a: Shapes, b: Shapes) -> dict[str, int]:
    """XOR area per layer (dbu^2); all zero means the two cells are equal on the XOR layers."""
    return {n: (a.layers[n] ^ b.layers[n]).area() for n in XOR_LAYERS}


def compare(ours: Shapes, kit: list[Shapes], all_widths: bool = False) -> Result:
    t0 = time.time()
    res = Result(ours.name, ours.width / 1000)
    same = [k for k in kit if k.width == ours.width]
    res.same_width = len(same)
    res.all_widths = all_widths or not same
    targets = kit if res.all_widths else same
    best = None
    for k in targets:
        areas = xor_area(ours, k)
        total = sum(areas.values())
        if total == 0:
            res.equal.append(k.name)
        if best is None or total < best[1]:
            best = (k.name, total)
        res.compared += 1
    if best:
        res.closest = (best[0], best[1] * 1e-6)
    res.seconds = time.time() - t0
    return res


def check(cells: list[str], gds_dir: Path, kit_gds: Path, all_widths: bool = False,
          log=print) -> list[Result]:
    t0 = time.time()
    kit = load(kit_gds, prefix=KIT_PREFIX)
    log(f"[kit_xor] {len(kit)} kit cells read from {kit_gds} in {time.time() - t0:.1f} s")
    results = []
    for i, cell in enumerate(cells, 1):
        ours = load(gds_dir / f"{cell}.gds", [cell])[0]
        r = compare(ours, kit, all_widths)
        results.append(r)
        scope = "every width" if r.all_widths else f"width {r.width_um:.2f}"
        note = "" if r.same_width else " (no kit cell has this width)"
        log(f"[kit_xor] {i}/{len(cells)} {cell}: {r.compared} kit cells of {scope}{note}, "
            f"{len(r.equal)} equal, {len(cells) - i} left")
    return results


def table(results: list[Result]) -> str:
    lines = [f"{'cell':16s} {'width':>7s} {'same-w':>6s} {'compared':>8s} {'scope':>11s} "
             f"{'equal':>5s} {'closest kit cell (XOR um2)':s}"]
    for r in results:
        closest = f"{r.closest[0]} ({r.closest[1]:.3f})" if r.closest else "-"
        lines.append(f"{r.cell:16s} {r.width_um:7.2f} {r.same_width:6d} {r.compared:8d} "
                     f"{'all widths' if r.all_widths else 'same width':>11s} {len(r.equal):5d} {closest}")
        for e in r.equal:
            lines.append(f"    EQUAL to {e}")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", help="default: every build/gds/*.gds")
    ap.add_argument("--gds-dir", type=Path, default=GDS_DIR)
    ap.add_argument("--kit-gds", type=Path, default=None)
    ap.add_argument("--all-widths", action="store_true", help="compare against kit cells of every width")
    a = ap.parse_args(argv)
    cells = a.cells or sorted(p.stem for p in a.gds_dir.glob("*.gds"))
    if not cells:
        print(f"[kit_xor] no GDS in {a.gds_dir}", file=sys.stderr)
        return 1
    t0 = time.time()
    try:
        results = check(cells, a.gds_dir, a.kit_gds or kit_gds_path(), a.all_widths)
    except XorError as e:
        print("[kit_xor] ERROR:", e, file=sys.stderr)
        return 1
    print(table(results))
    bad = [r for r in results if r.equal or r.compared == 0]
    print(f"[kit_xor] {len(results)} cells, {len(bad)} failing, {time.time() - t0:.1f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
