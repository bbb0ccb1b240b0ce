"""CAPTR_1 layout: CAPT_1 with an asynchronous active-low reset, on the static gate matrix
(yoboot.layout.static); columns left to right as (NMOS side, PMOS side)."""
from __future__ import annotations

from yoboot.layout.static import Col, StaticCell, draw as draw_static, nor

CELL = "CAPTR_1"

COLUMNS = (
    # AOI21 QN = !((IN & RESET_B) | X): NMOS IN-RESET_B series beside X; PMOS IN || RESET_B, then X
    [("d", "QN", "pa"), ("g", "IN", "IN"), ("d", "~na", "VPWR"), ("g", "RESET_B", "RESET_B"),
     ("d", "VGND", "pa"), ("g", "X", "X"), ("d", "QN", "QN")]
    # X = !(INB | QN | RST)
    + nor("X", ["INB", "QN", "RST"], "px")
    # RST = !RESET_B
    + [("d", "RST", "RST"), ("g", "RESET_B", "RESET_B"), ("d", "VGND", "VPWR")]
    # output inverter Q = !QN, two fingers
    + [("d", "Q", "Q"), ("g", "QN", "QN"), ("d", "VGND", "VPWR"), ("g", "QN", "QN"), ("d", "Q", "Q")]
)


def cell() -> StaticCell:
    cols = [Col(*c) for c in COLUMNS]
    pins = {"IN": 1, "RESET_B": 3, "INB": 8, "Q": len(cols) - 5}
    return StaticCell(CELL, cols, pins)


def draw(schematic=None):
    return draw_static(cell())
