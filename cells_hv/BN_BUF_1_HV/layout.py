"""BN_BUF_1_HV layout: BN_BUF_1's buffer arrangement on the 4.07 um HV row (yoboot.layout.hv), all
device sizes read from the schematic."""
from __future__ import annotations

from yoboot.layout.hv import draw_buffer

CELL = "BN_BUF_1_HV"


def draw(schematic):
    return draw_buffer(schematic, CELL)
