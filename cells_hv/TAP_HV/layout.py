"""TAP_HV: the HV row's tap cell (one unithv site): ties VNB to VGND and VPB to VPWR in met1 over the
row's own ptap/ntap strips (yoboot.layout.hv.draw_tap). The kit installed here has no sc_hvl
tapvpwrvgnd to place instead."""
from __future__ import annotations

from yoboot.layout.hv import draw_tap

CELL = "TAP_HV"


def draw(schematic=None):
    return draw_tap(CELL)
