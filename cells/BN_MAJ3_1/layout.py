"""BN_MAJ3_1 layout: the stacked-row majority stage (yoboot.layout.bn_maj3, drawing and routing
described there), with all device sizes read from the schematic."""
from __future__ import annotations

from yoboot.layout.bn_maj3 import LEVEL_BRIDGE, PAD_Y, draw as draw_maj3  # noqa: F401  for tests

CELL = "BN_MAJ3_1"


def draw(schematic):
    return draw_maj3(schematic, CELL)
