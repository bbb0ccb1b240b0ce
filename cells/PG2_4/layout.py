"""PG2_4 layout: the clock gate of yoboot.layout.clock_gate with four transmission-gate fingers."""
from __future__ import annotations

from yoboot.layout import clock_gate
from yoboot.layout.static import draw as draw_static

CELL = "PG2_4"
TG_FINGERS = 4


def cell(swap_gate_clk=False):
    return clock_gate.cell(CELL, TG_FINGERS, swap_gate_clk)


def draw(schematic=None):
    return draw_static(cell())
