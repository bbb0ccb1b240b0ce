"""The sc_hd row template: the one place where heights, tracks, rails, layers and rule values live.

Every cell generator, LEF writer, Liberty writer and OpenROAD script reads this module
(OpenROAD/Tcl reads it through `python -m yoboot.template --tcl`).
Rule values come from PDKMaster's SKY130 technology (c4m-pdk-sky130); the GDS layer numbers
are the kit's (sky130A), including the ones c4m-pdk-sky130's own GDS map lacks
(tap 65/44, npc 95/20, VPB label 64/16-as-nwell pin, VNB 122/16, boundary 236/0).
"""
from __future__ import annotations

import functools
import sys

# --- row geometry (um), as sky130_fd_sc_hd ---------------------------------------------
ROW_HEIGHT = 2.72
SITE = "unithd"
SITE_WIDTH = 0.46
RAIL_WIDTH = 0.48            # met1 VPWR/VGND, centred on y=0 and y=ROW_HEIGHT
LI_RAIL_WIDTH = 0.17         # li1 VGND rail under the met1 rail
GRID = 0.005

# Well and implant edges exactly as sc_hd (read off the kit's inv_1/tap cells).
NWELL_Y = (1.305, ROW_HEIGHT + 0.19)
NWELL_X_OVERHANG = 0.19      # nwell sticks out 0.19 left and right, as in sc_hd
NSDM_Y = (-0.19, 1.015)
# LVTN may not come within 0.19 (half lvtn.2) of the VGND edge, or a flipped row's LVTN is too close:
# with the 0.18 gate enclosure, lvt diffusion starts at y=0.37 and (nsdm enclosure 0.125) ends at 0.89.
LVT_DIFF_Y = (0.37, 0.89)
# Where a cell needs NMOS in the upper half (the bootstrapped pass devices), the nwell keeps the sc_hd
# profile at both cell edges (stubs 0.84 wide, -0.19..0.65 from the edge) and along VPWR (a strip
# 0.84 tall), and opens a p-substrate notch between them; diffusion there stays 0.34 off the nwell.
NWELL_STUB_INNER_X = 0.65
NWELL_STRIP_Y0 = ROW_HEIGHT + 0.19 - 0.84     # 2.07
NOTCH_DIFF_Y = (0.37, NWELL_STRIP_Y0 - 0.34)  # (0.37, 1.73)
PSDM_Y = (1.355, ROW_HEIGHT + 0.19)
# hvtp as the kit's cells have it (every sc_hd cell, taps and fill included: 1.25..2.72 full width), so
# that any neighbour, side by side or diagonally across a flipped row, meets one continuous band.
# Cells with lvt devices open a bay in it over them (lvtn.9: lvtn 0.38 off hvtp, no overlap) and keep
# the band at both edges and along VPWR, each at least hvtp.1 wide (Canvas.finish).
HVTP_Y = (1.25, ROW_HEIGHT)

# Routing tracks: li1/met1 vertical tracks at x = 0.23 + k*0.46; horizontal at y = 0.17 + k*0.34.
TRACK_X_OFFSET = 0.23
TRACK_X_PITCH = 0.46
TRACK_Y_OFFSET = 0.17
TRACK_Y_PITCH = 0.34

# Power-clock pins: met1 bars on fixed tracks, full width where the cell can afford it, else a segment
# over the devices that need it, freeing the rest of the track for the cell's own routing.  Names are
# the cell's own phases (relative).
CLOCK_BAR_HEIGHT = 0.23      # mcon 0.17 + 0.03 met1 enclosure each side
CLOCK_BAR_Y = {              # centres, pitch 0.37 (0.23 bar + 0.14 space), lowest clear of y=0.51 access
    "phi3": 0.88,
    "phi0": 1.25,
    "phi2": 1.62,
    "phi1": 1.99,            # fourth position: phi1 where a cell needs it, else an internal line
}
# A via1's met1 pad (the router's M1M2_PR: 0.15 cut, met1 0.085 / 0.055 around it) is 0.03 taller than
# a bar and bars stand met1.space apart, so a bar takes a via only where it widens into a via window:
# one per bar on a met2 track inside the cell, the neighbouring bars notched around it
# (Canvas.via_window).  That is how a met2 stripe or wire reaches a clock pin.
VIA1_PAD = (0.32, 0.26)
# met1 y=0.51 (the first sc_hd track above VGND) is kept for pin access: the router reaches li1
# pins there with an mcon (its met1 landing, 0.23 tall, still clears the rail and the phi3 bar).
PIN_ACCESS_Y = 0.51
# ... and a via1 there (met1 pad 0.26 tall: 0.38..0.64) needs met1.space above it, 0.015 more than the
# phi3 bar leaves.  So met1 on the phi3 level starts at PIN_VIA_CLEAR_Y except where an mcon needs the
# full bar (its 0.03 enclosure): the bar is 0.215 tall between its contacts (Canvas.clear_pin_vias).
PIN_VIA_CLEAR_Y = PIN_ACCESS_Y + VIA1_PAD[1] / 2 + 0.14
# No met1 of a cell but the VPWR/VGND rails comes nearer its left or right edge than half met1.space
# (edge_margin; li1 keeps li.space), so any neighbour may abut: kit cells keep met1 0.07 off their edges,
# and a phi bar to the edge would short a neighbour's of another phase (qa.abutment checks both).
# li1 and poly must stay this far inside the top edge: the flipped row above has its li1/poly
# VPWR-side shapes mirrored about y=ROW_HEIGHT (sc_hd li1 rail 2.635..2.805).
LI_TOP_LIMIT = 2.465
POLY_TOP_LIMIT = 2.615

# --- kit GDS layers (sky130A layer names, datatypes) ------------------------------------------
LAYERS = {
    "nwell": (64, 20), "nwell.pin": (64, 16), "nwell.label": (64, 5),
    "pwell.pin": (122, 16), "pwell.label": (64, 59),
    "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon1": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "li1": (67, 20), "li1.pin": (67, 16), "li1.label": (67, 5), "mcon": (67, 44),
    "met1": (68, 20), "met1.pin": (68, 16), "met1.label": (68, 5), "via": (68, 44),
    "met2": (69, 20), "met2.pin": (69, 16), "met2.label": (69, 5),
    "areaid.standardc": (81, 4), "boundary": (236, 0), "prBoundary": (235, 4),
}


@functools.lru_cache(maxsize=None)
def rules() -> dict[str, float]:
    """Design-rule values used by the generators, read from PDKMaster's sky130 technology."""
    from c4m.pdk import sky130  # imported lazily: it takes a second

    P = sky130.tech.primitives
    licon, mcon, via = P["licon"], P["mcon"], P["via"]
    nlvt = P["nfet_01v8_lvt"]
    r = {
        "diff.width": P["difftap"].min_width,
        "diff.space": P["difftap"].min_space,
        "poly.width": P["poly"].min_width,
        "poly.space": P["poly"].min_space,
        "poly.diff.space": sky130.tech.computed.min_space(P["difftap"], P["poly"]),
        "poly.endcap": nlvt.computed.min_polyactive_extension,
        "li.width": P["li"].min_width,
        "li.space": P["li"].min_space,
        "m1.width": P["m1"].min_width,
        "m1.space": P["m1"].min_space,
        "m1.area": P["m1"].min_area,
        "m2.width": P["m2"].min_width,
        "licon.width": licon.width,
        "licon.space": licon.min_space,
        "licon.diff.enc": licon.min_bottom_enclosure[0].min(),
        "licon.diff.enc_end": licon.min_bottom_enclosure[0].max(),
        "licon.poly.enc": licon.min_bottom_enclosure[1].min(),
        "licon.poly.enc_end": licon.min_bottom_enclosure[1].max(),
        "licon.li.enc_end": licon.min_top_enclosure[0].max(),
        "licon.gate.space": nlvt.computed.min_contactgate_space,
        "mcon.width": mcon.width,
        "mcon.space": mcon.min_space,
        "mcon.m1.enc": mcon.min_top_enclosure[0].min(),
        "mcon.m1.enc_end": mcon.min_top_enclosure[0].max(),
        "via.width": via.width,
        "nwell.ndiff.space": nlvt.computed.min_active_substrate_enclosure.max(),
        "implant.width": P["nsdm"].min_width,
        "hvtp.width": P["hvtp"].min_width,
        "nfet.min_w": nlvt.computed.min_w,
        "nfet.min_l": nlvt.computed.min_l,
        "gate.sd.ext": nlvt.computed.min_sd_width,     # poly.7: diffusion past a gate, 0.25
    }
    # Kit rules PDKMaster does not carry as attributes (values from the sky130 periphery rules).
    r.update({
        "licon.poly.diff.space": 0.19,   # licon.14: poly licon to diff
        "lvtn.gate.enc": 0.18,           # lvtn.4b: LVTN enclosure of gate (Magic's deck)
        "lvtn.space": P["lvtn"].min_space,
        "lvtn.hvtp.space": 0.38,         # lvtn.9: lvtn to hvtp, no overlap
        "npc.licon.enc": 0.1,            # licon.15: npc enclosure of poly licon
        "poly.licon.diff.space": 0.19,
    })
    return r


def edge_margin() -> float:
    """How near its left or right edge a cell's met1 (other than the rails) may come."""
    return rules()["m1.space"] / 2


def tcl() -> str:
    """Template facts as Tcl `set` lines, for OpenROAD and Magic scripts."""
    out = [
        f"set yb_row_height {ROW_HEIGHT}",
        f"set yb_site {SITE}",
        f"set yb_site_width {SITE_WIDTH}",
        f"set yb_rail_width {RAIL_WIDTH}",
    ]
    for name, y in CLOCK_BAR_Y.items():
        out.append(f"set yb_clock_bar_y({name}) {y}")
    return "\n".join(out) + "\n"


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 4)


if __name__ == "__main__":
    if "--tcl" in sys.argv:
        sys.stdout.write(tcl())
    else:
        for k, v in rules().items():
            print(f"{k:24s} {v}")
