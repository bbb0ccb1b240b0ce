"""ENTRY_1 layout: the NOR-gated D latch and the two transmission gates with their pull-downs, on
the static gate matrix (yoboot.layout.static); columns left to right as (NMOS side, PMOS side).
R = !(D | phi1 | phi0), S = !(R | phi1 | phi0); Q = !(R | M), M = !(S | Q) (M = !Q)."""
from __future__ import annotations

from yoboot.layout.static import Col, StaticCell, draw as draw_static, nor

CELL = "ENTRY_1"

COLUMNS = (
    nor("R", ["D", "phi1", "phi0"], "pr") + nor("S", ["R", "phi1", "phi0"], "ps")
    + nor("Q", ["R", "M"], "pq") + nor("M", ["S", "Q"], "pm")
    # transmission gates phi0 -> OUT (on when Q) and phi0 -> OUTB (on when M), pull-downs between
    + [("d", "phi0", "phi0"), ("g", "Q", "M"), ("d", "OUT", "OUT"), ("g", "M", None), ("d", "VGND", None),
       ("g", "Q", None), ("d", "OUTB", "OUTB"), ("g", "M", "Q"), ("d", "phi0", "phi0")]
)


def cell() -> StaticCell:
    cols = [Col(*c) for c in COLUMNS]
    pins = {"D": 1, "OUT": next(i for i, c in enumerate(cols) if c.n == "OUT"),
            "OUTB": next(i for i, c in enumerate(cols) if c.n == "OUTB")}
    return StaticCell(CELL, cols, pins, clocks=(("phi0", "phi0"), ("phi1", "phi1")))


def draw(schematic=None):
    return draw_static(cell())
