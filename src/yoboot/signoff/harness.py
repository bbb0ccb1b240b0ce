"""Sign-off layouts: a cell between two kit taps, and the all-with-all abutment array
(qa.abutment_array), with real sky130_fd_sc_hd cells instantiated from the kit's GDS (never copied
into the repository). All cells of a run go into one GDS so KLayout starts once.
"""
from __future__ import annotations

from pathlib import Path
from typing import TYPE_CHECKING

import klayout.db as db

from .. import kit
from .. import template as T
from ..gdsout import write_klayout

if TYPE_CHECKING:
    from ..qa.abutment_array import Array

KIT_GDS = kit.SC_HD_GDS
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
DBU = 0.001


class Builder:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = DBU
        self._kit = None
        self._widths: dict[int, float] = {}

    def kit_cell(self, name: str) -> db.Cell:
        existing = self.ly.cell(name)
        if existing is not None:
            return existing
        if self._kit is None:
            self._kit = db.Layout()
            self._kit.read(str(KIT_GDS))
        src = self._kit.cell(name)
        if src is None:
            raise SystemExit(f"{KIT_GDS}: no cell {name}")
        dst = self.ly.create_cell(name)
        dst.copy_tree(src)
        return dst

    def our_cell(self, gds: Path) -> db.Cell:
        name = gds.stem
        existing = self.ly.cell(name)
        if existing is not None:
            return existing
        src_ly = db.Layout()
        src_ly.read(str(gds))
        src = src_ly.cell(name)
        if src is None:
            raise SystemExit(f"{gds}: top cell must be named {name}")
        dst = self.ly.create_cell(name)
        dst.copy_tree(src)
        return dst

    def width(self, cell: db.Cell) -> float:
        """The cell's boundary width (kept: KLayout recomputes bounding boxes after each insert)."""
        widths = self._widths
        if cell.cell_index() not in widths:
            lay = cell.layout()
            li = lay.find_layer(*T.LAYERS["boundary"])
            if li is None or cell.bbox_per_layer(li).empty():
                li = lay.find_layer(*T.LAYERS["areaid.standardc"])
            widths[cell.cell_index()] = cell.dbbox_per_layer(li).width()
        return widths[cell.cell_index()]

    def place_row(self, top: db.Cell, cells: list[tuple[db.Cell, bool]], y: float, flip_y: bool,
                  x0: float = 0.0) -> float:
        """Abut cells left to right from x0 in the row [y, y+H]; a flipped (MX) row has VPWR at y, VGND at y+H."""
        x = x0
        for cell, mirror_x in cells:
            w = self.width(cell)
            if flip_y:
                t = db.DCplxTrans(1, 180, False, x + w, y + T.ROW_HEIGHT) if mirror_x \
                    else db.DCplxTrans(1, 0, True, x, y + T.ROW_HEIGHT)
            else:
                t = db.DCplxTrans(1, 180, True, x + w, y) if mirror_x else db.DCplxTrans(1, 0, False, x, y)
            top.insert(db.DCellInstArray(cell.cell_index(), t))
            x += w
        return x

    def write(self, path: Path, cell: db.Cell | None = None) -> Path:
        """The layout (or only `cell` and what it holds) as GDS at `path`."""
        path.parent.mkdir(parents=True, exist_ok=True)
        write_klayout(self.ly, path, cell)
        return path


def _tapped(b: Builder, cell: db.Cell) -> db.Cell:
    tap = b.kit_cell(TAP)
    top = b.ly.create_cell(f"{cell.name}_tapped")
    b.place_row(top, [(tap, False), (cell, False), (tap, False)], 0.0, False)
    return top


LATCHUP_REACH = 15.0   # LU.2: every n-diffusion within 15 um of a p-tap


def signoff_layout(gds_files: list[Path], out: Path) -> tuple[Path, dict[str, Path], Array]:
    """One GDS for the whole sign-off (KLayout's start-up dominates, so it runs once): a top cell
    per `<CELL>_tapped`, the all-with-all abutment array (qa.abutment_array.TOP), and
    `yoboot_signoff` holding them all apart; and beside it a GDS of each of those tops alone, for
    Magic (which reads all of a GDS, the array's ten thousand instances too, before it checks one
    top).  Returns the path, the GDS of each top to check one by one, and the array as built."""
    from ..qa import abutment_array
    b = Builder()
    ours = [b.our_cell(g) for g in gds_files]
    array, built = abutment_array.array(b, {Path(g).stem: Path(g) for g in gds_files})
    tops = [_tapped(b, c) for c in ours] + [array]
    everything = b.ly.create_cell("yoboot_signoff")
    y = 0.0
    for t in tops:
        everything.insert(db.DCellInstArray(t.cell_index(), db.DTrans(0, y)))
        y += t.dbbox().height() + 10 * T.ROW_HEIGHT
    return b.write(out), {t.name: b.write(out.with_name(f"{t.name}.gds"), t) for t in tops}, built
