"""BN_XOR2_1_HV layout: BN_XOR2_1's strips on the 4.07 um HV row (yoboot.layout.hv.draw_xor2), all
device sizes read from the schematic."""
from __future__ import annotations

from yoboot.layout.hv import draw_xor2

CELL = "BN_XOR2_1_HV"


def draw(schematic):
    return draw_xor2(schematic, CELL)
