"""BN_XOR2_2 layout: the shared XOR2 stage (yoboot.layout.bn_xor2, drawing and routing described
there), with the pass-finger count and all device sizes read from the schematic."""
from __future__ import annotations

from yoboot.layout.bn_xor2 import (  # noqa: F401  levels re-exported for tests that cut shapes
    LEVEL_BRIDGE, LEVEL_X, LEVEL_Y, draw as draw_xor2)

CELL = "BN_XOR2_2"


def draw(schematic):
    return draw_xor2(schematic, CELL)
