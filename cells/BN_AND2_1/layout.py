"""BN_AND2_1 layout: the shared 2-input AND stage (yoboot.layout.bn_and2, drawing and routing
described there), with all device sizes read from the schematic."""
from __future__ import annotations

from yoboot.layout.bn_and2 import (  # noqa: F401  levels re-exported for tests that cut shapes
    LEVEL_A, LEVEL_AN, LEVEL_B, LEVEL_BN, LEVEL_BOOT, LEVEL_BRIDGE, LEVEL_PHI2, draw as draw_and2)

CELL = "BN_AND2_1"


def draw(schematic):
    return draw_and2(schematic, CELL)
