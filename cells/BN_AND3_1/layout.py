"""BN_AND3_1 layout: the stacked-row BNCRL stage (yoboot.layout.bn_stacked, drawing and routing
described there), with all device sizes read from the schematic."""
from __future__ import annotations

from yoboot.layout.bn_stacked import draw as draw_stacked

CELL = "BN_AND3_1"


def draw(schematic):
    return draw_stacked(schematic, CELL)
