"""PG2_1 layout: the clock gate of yoboot.layout.clock_gate with one transmission-gate finger."""
from __future__ import annotations

from yoboot.layout import clock_gate
from yoboot.layout.static import draw as draw_static

CELL = "PG2_1"
TG_FINGERS = 1


def cell(swap_gate_clk=False):
    return clock_gate.cell(CELL, TG_FINGERS, swap_gate_clk)


def draw(schematic=None):
    return draw_static(cell())
