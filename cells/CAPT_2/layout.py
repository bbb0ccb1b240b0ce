"""CAPT_2 layout: CAPT_1's NOR set/reset latch and a four-finger output inverter on the static gate matrix
(yoboot.layout.static); columns left to right, (NMOS side, PMOS side)."""
from __future__ import annotations

from yoboot.layout.static import Col, StaticCell, draw as draw_static

CELL = "CAPT_2"

COLUMNS = [
    # NOR2 QN = !(IN | X): NMOS in parallel on VGND, PMOS in series from VPWR
    ("d", "QN", "VPWR"), ("g", "IN", "IN"), ("d", "VGND", "~p1"), ("g", "X", "X"), ("d", "QN", "QN"),
    # NOR2 X = !(INB | QN)
    ("d", "X", "VPWR"), ("g", "INB", "INB"), ("d", "VGND", "~p2"), ("g", "QN", "QN"), ("d", "X", "X"),
    # output inverter Q = !QN, four fingers
    ("d", "Q", "Q"), ("g", "QN", "QN"), ("d", "VGND", "VPWR"), ("g", "QN", "QN"), ("d", "Q", "Q"),
    ("g", "QN", "QN"), ("d", "VGND", "VPWR"), ("g", "QN", "QN"), ("d", "Q", "Q"),
]
PINS = {"IN": 1, "INB": 6, "Q": 10}


def cell() -> StaticCell:
    return StaticCell(CELL, [Col(*c) for c in COLUMNS], PINS)


def draw(schematic=None):
    return draw_static(cell())
