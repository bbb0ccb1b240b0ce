"""BN_AND2_1_HV layout: BN_AND2_1's arrangement on the 4.07 um HV row (yoboot.layout.hv.draw_and2),
all device sizes read from the schematic."""
from __future__ import annotations

from yoboot.layout.hv import draw_and2

CELL = "BN_AND2_1_HV"


def draw(schematic):
    return draw_and2(schematic, CELL)
