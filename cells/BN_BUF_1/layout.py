"""BN_BUF_1 layout: the shared buffer stage (yoboot.layout.bn_buf, drawing and routing described
there), with the pass-finger count and all device sizes read from the schematic."""
from __future__ import annotations

from yoboot.layout.bn_buf import (  # noqa: F401  levels re-exported for tests that cut shapes
    LEVEL_AB, LEVEL_BRIDGE, LEVEL_IN, LEVEL_INB, LEVEL_PHI2, draw as draw_buffer)

CELL = "BN_BUF_1"


def draw(schematic):
    return draw_buffer(schematic, CELL)
