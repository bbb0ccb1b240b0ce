"""BN_AO21_1 layout: the stacked-row BNCRL stage (yoboot.layout.bn_stacked, plan AO21: the complex
networks on BN_AND3_1's skeleton plus a full-height AN||BN pair left of the rows), with all device
sizes read from the schematic."""
from __future__ import annotations

from yoboot.layout.bn_stacked import AO21, draw as draw_stacked

CELL = "BN_AO21_1"


def draw(schematic):
    return draw_stacked(schematic, CELL, AO21)
