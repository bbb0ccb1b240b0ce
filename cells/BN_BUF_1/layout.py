"""BN_BUF_1 layout: three diffusion strips in the lower half, routing in the upper half.

    [VGND M5 . M4 A M2 . M3 phi3] [OUT M1A phi0 M1B OUT] [OUTB M6A phi0 M6B OUTB] [VGND M10 . M9 B M7 . M8 phi3]
         INB  phi2  phi2 IN              A         A             B         B              IN  phi2  phi2 INB

Each pass device is two fingers bridged in poly over its phi0 contact; A and B leave on li1 at
the A/B level to a pad on the outer end of that bridge. The two OUT (OUTB) contacts are joined
by met1 on the y=0.51 access track, which is part of the pin. M2/M4 (M7/M9) are bridged in
poly above A (B) with the phi2 contact on the bridge; IN runs on a met1 line on the fourth bar
track; INB runs on li1 along the top and comes down the left edge (pin, reachable on met1
y=0.51). Sizes come from the schematic.
"""
from __future__ import annotations

import math

from yoboot import template as T
from yoboot.layout.canvas import Canvas
from yoboot.layout.sizes import device_sizes

CELL = "BN_BUF_1"
LEVEL_AB = T.CLOCK_BAR_Y["phi0"]      # li1 level of the A/B wires and pass-gate pads
LEVEL_PHI2 = T.CLOCK_BAR_Y["phi2"]    # phi2 bridge contacts, straight onto the phi2 bar
LEVEL_IN = T.CLOCK_BAR_Y["phi1"]      # IN pads under the IN met1 line
LEVEL_INB = 2.38                      # INB li1 trunk, just inside LI_TOP_LIMIT
DIFF_Y0 = T.LVT_DIFF_Y[0]
STUB_X = (0.17, 0.34)                 # INB li1 stub at the left edge (0.17 off the boundary)


def draw(schematic) -> Canvas:
    dev = device_sizes(schematic, CELL)
    c = Canvas(CELL)
    r = c.rule
    lic = r["licon.width"]
    h = lic / 2

    def width(*names):
        ws = {dev[n][1] for n in names}
        if len(ws) != 1:
            raise SystemExit(f"{CELL}: devices {names} share a strip and need one W, got {ws}")
        return ws.pop()

    def L(n):
        return dev[n][2]

    a_side = ("M5", "M4", "M2", "M3")
    b_side = ("M10", "M9", "M7", "M8")
    sa = c.strip(0.47, DIFF_Y0, width(*a_side),
                 [("c", "VGND"), ("g", "M5", L("M5")), ("n", "n2"), ("g", "M4", L("M4")),
                  ("c", "A"), ("g", "M2", L("M2")), ("n", "n1"), ("g", "M3", L("M3")),
                  ("c", "phi3")])
    pa = c.strip(sa.x1 + r["diff.space"], DIFF_Y0, width("M1A", "M1B"),
                 [("c", "OUT"), ("g", "M1A", L("M1A")), ("c", "phi0"), ("g", "M1B", L("M1B")),
                  ("c", "OUT")])
    pb = c.strip(pa.x1 + r["diff.space"], DIFF_Y0, width("M6A", "M6B"),
                 [("c", "OUTB"), ("g", "M6A", L("M6A")), ("c", "phi0"), ("g", "M6B", L("M6B")),
                  ("c", "OUTB")])
    sb = c.strip(pb.x1 + r["diff.space"], DIFF_Y0, width(*b_side),
                 [("c", "VGND"), ("g", "M10", L("M10")), ("n", "n4"), ("g", "M9", L("M9")),
                  ("c", "B"), ("g", "M7", L("M7")), ("n", "n3"), ("g", "M8", L("M8")),
                  ("c", "phi3")])
    g = c.gates
    col = {net: cols for net, cols in c.contacts.items()}

    # VGND: li1 down to the rail
    for cl in col["VGND"]:
        c.rect("li1", cl.xc - h, 0, cl.xc + h, cl.li_y1)
    # phi3 / phi0: li1 up onto their bars
    for net in ("phi3", "phi0"):
        y = T.CLOCK_BAR_Y[net]
        for cl in col[net]:
            c.rect("li1", cl.xc - h, cl.li_y0, cl.xc + h, y + h)
            c.mcon(cl.xc, y)

    # A and B: li1 up to LEVEL_AB, across to a pad on the outer end of the pass-finger bridge
    le = r["licon.li.enc_end"]
    pe = r["licon.poly.enc"]
    for node, (f0, f1), side in (("A", ("M1A", "M1B"), +1), ("B", ("M6A", "M6B"), -1)):
        cl = col[node][0]
        for f in (f0, f1):
            c.poly_up(g[f], LEVEL_AB + h + pe)
        c.rect("poly", g[f0].x0, LEVEL_AB - h - pe, g[f1].x1, LEVEL_AB + h + pe)
        px = g[f0].x0 + 0.165 if side > 0 else g[f1].x1 - 0.165
        c.rect("li1", cl.xc - h, cl.li_y0, cl.xc + h, LEVEL_AB + h)
        if side > 0:
            c.poly_pad(px, LEVEL_AB, li_dx=(cl.xc - h - px, h + le))
        else:
            c.poly_pad(px, LEVEL_AB, li_dx=(-h - le, cl.xc + h - px))
        c.label("li1.label", node, cl.xc, LEVEL_AB)

    # phi2: bridge each isolation pair in poly above its bootstrap node, contact onto the bar
    for left, right, node in (("M4", "M2", "A"), ("M9", "M7", "B")):
        for gn in (left, right):
            c.poly_up(g[gn], LEVEL_PHI2 + h + pe)
        c.rect("poly", g[left].x0, LEVEL_PHI2 - h - pe, g[right].x1, LEVEL_PHI2 + h + pe)
        xc = col[node][0].xc
        c.poly_pad(xc, LEVEL_PHI2)
        c.mcon(xc, LEVEL_PHI2)

    # IN: pads offset away from the phi2 bridges, joined by a met1 line
    pad_off = lambda gate, side: g[gate].xc + side * (0.165 - g[gate].length / 2)
    in_pads = [pad_off("M3", +1), pad_off("M10", -1)]
    for gate, px in zip(("M3", "M10"), in_pads):
        c.poly_up(g[gate], LEVEL_IN + h + pe)
        c.poly_pad(px, LEVEL_IN)
        c.mcon(px, LEVEL_IN)
    bh = T.CLOCK_BAR_HEIGHT / 2
    c.rect("met1", in_pads[0] - 0.145, LEVEL_IN - bh, in_pads[1] + 0.145, LEVEL_IN + bh)
    c.pin_shape("met1", in_pads[0] - 0.145, LEVEL_IN - bh, in_pads[1] + 0.145, LEVEL_IN + bh)

    # INB: pads on the outer gates, li1 trunk along the top, stub down the left edge
    inb_pads = [pad_off("M5", -1), pad_off("M8", +1)]
    for gate, px in zip(("M5", "M8"), inb_pads):
        c.poly_up(g[gate], LEVEL_INB + h + pe)
        c.poly_pad(px, LEVEL_INB)
    c.rect("li1", STUB_X[0], LEVEL_INB - h, inb_pads[1] + h + le, LEVEL_INB + h)
    stub_y0 = T.PIN_ACCESS_Y - 0.11
    c.rect("li1", STUB_X[0], stub_y0, STUB_X[1], LEVEL_INB + h)
    c.pin_shape("li1", STUB_X[0], stub_y0, STUB_X[1], LEVEL_INB + h)

    # OUT/OUTB: the two end contacts of each pass strip joined on met1 at the access track
    for net in ("OUT", "OUTB"):
        ends = col[net]
        for cl in ends:
            c.mcon(cl.xc, T.PIN_ACCESS_Y)
            c.pin_shape("li1", cl.xc - h, cl.li_y0, cl.xc + h, cl.li_y1)
        x0, x1 = ends[0].xc - 0.145, ends[-1].xc + 0.145
        c.rect("met1", x0, T.PIN_ACCESS_Y - bh, x1, T.PIN_ACCESS_Y + bh)
        c.pin_shape("met1", x0, T.PIN_ACCESS_Y - bh, x1, T.PIN_ACCESS_Y + bh)

    margin = 0.37  # lvtn 0.18 past the diffusion and 0.19 (half its spacing) inside the edge
    n_sites = math.ceil((sb.x1 + margin) / T.SITE_WIDTH - 1e-9)
    lvtn = (sa.x0 - r["lvtn.gate.enc"], DIFF_Y0 - r["lvtn.gate.enc"],
            sb.x1 + r["lvtn.gate.enc"], T.LVT_DIFF_Y[1] + r["lvtn.gate.enc"])
    pins = {
        "IN": ("met1", (sum(in_pads) / 2, LEVEL_IN)),
        "INB": ("li1", (sum(STUB_X) / 2, T.PIN_ACCESS_Y)),
        "OUT": ("met1", (col["OUT"][0].xc, T.PIN_ACCESS_Y)),
        "OUTB": ("met1", (col["OUTB"][0].xc, T.PIN_ACCESS_Y)),
    }
    c.finish(n_sites, pins, bars=["phi3", "phi0", "phi2"], lvtn_box=lvtn)
    return c
