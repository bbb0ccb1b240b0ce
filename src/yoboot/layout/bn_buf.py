"""BNCRL buffer-stage layout shared by BN_BUF_1/_2/_4, parametrised by the schematic's devices.

    A chain (lower half, widening at n1):   [VGND M5 . M4 BOOT M2 .n1. M3 IN]
                                                 INB  phi2  phi2   phi3
    pass strip (notch, both halves):              [.. M1A .. M1B .. phi0 .. M6A .. M6B ..]
    B chain (mirror):                       [INB M8 .n3. M7 BOOTB M9 . M10 VGND]
                                                phi3   phi2  phi2    IN

The precharge device M3 (M8) has its gate on phi3 and its drain on the data IN (INB), so the
bootstrap node precharges to about phi3 - Vt whatever level IN arrives with; it is the widest
control device and stands taller than the lower half's 0.52 um (up to the notch strip's
height), at the inner end of its chain where the p-substrate notch allows it; the isolation M2
(M7, gate phi2) and the discharge pair M4/M5 (M9/M10) stay in the lower half, and the strip
steps down in n1 (n3).  The pass devices need far more gate still, so they stand in one tall
strip in the notch (template.NWELL_STUB_INNER_X); the nwell keeps the sc_hd profile at both cell
edges and along VPWR.

Pass strip: N fingers of M1 (gate BOOT) then N of M6 (gate BOOTB), contacts alternating between
phi0 and the output so that every phi0 column feeds two fingers; the column between M1 and M6 is
always phi0 (shared by OUT and OUTB), so for odd N the strip ends on OUT / OUTB columns.
One output column is an li1 pin reached on the y=0.51 track; several are strapped by a met1 pin on
that track (OUT columns lie left of the shared phi0 column, OUTB right of it, so the straps never meet).

Routing: M3's phi3 pad sits above its diffusion, its li1 drops over n1 to the phi3 bar; the data
column IN climbs in li1 to the IN met1 line on the fourth bar track (which crosses to M10's gate),
INB's column to the INB li1 trunk along the top (which crosses to M5's gate and the left-edge pin).
The bootstrap node BOOT (BOOTB) leaves its column on met1 on the phi0 track, over M2, M3 and the data
column, and drops to an li1 riser beside the pass strip that lands on a poly bridge over its N
fingers; so the phi0 bar is a segment over the pass strip.  M4/M2 (M9/M7) are bridged in poly above
the bootstrap node's column with the phi2 contact on the bridge.  Device sizes come from the schematic.
"""
from __future__ import annotations

import re

from yoboot import template as T
from yoboot.layout.canvas import Canvas, Gate
from yoboot.layout.sizes import device_sizes

LEVEL_AB = T.CLOCK_BAR_Y["phi0"]      # met1 level where BOOT/BOOTB cross to their risers
LEVEL_PHI2 = T.CLOCK_BAR_Y["phi2"]    # phi2 bridge contacts, straight onto the phi2 bar
LEVEL_IN = T.CLOCK_BAR_Y["phi1"]      # the IN met1 line (fourth bar track)
LEVEL_BRIDGE = 2.04                   # poly pads above the tall diffusion: licon 0.19 above it
LEVEL_INB = 2.38                      # INB li1 trunk, just inside LI_TOP_LIMIT
STUB_X = (0.17, 0.34)                 # INB li1 stub at the left edge (0.17 off the boundary)
PAD_OFFSET = 0.09                     # M5/M10 pads pushed off-centre, away from the phi2 bridges


def pass_strip_items(fingers_a, fingers_b, L):
    """Diffusion-strip items for the pass devices: contacts alternate phi0/output, the column
    between the last M1 finger and the first M6 finger is phi0."""
    n = len(fingers_a)
    items = []
    for k, f in enumerate(fingers_a):
        items.append(("c", "phi0" if (n - k) % 2 == 0 else "OUT"))
        items.append(("g", f, L(f)))
    for k, f in enumerate(fingers_b):
        items.append(("c", "phi0" if k % 2 == 0 else "OUTB"))
        items.append(("g", f, L(f)))
    items.append(("c", "phi0" if n % 2 == 0 else "OUTB"))
    return items


def draw(schematic, cell: str) -> Canvas:
    dev = device_sizes(schematic, cell)
    c = Canvas(cell)
    r = c.rule
    lic = r["licon.width"]
    h = lic / 2
    le = r["licon.li.enc_end"]
    pe_end = r["licon.poly.enc_end"]
    li_s = r["li.space"]
    m1_end = r["mcon.m1.enc_end"]
    pad_h = h + r["licon.poly.enc"]                # a poly pad's half height over its licon
    bh = T.CLOCK_BAR_HEIGHT / 2

    def width(*names):
        ws = {dev[n][1] for n in names}
        if len(ws) != 1:
            raise SystemExit(f"{cell}: devices {names} share a strip and need one W, got {ws}")
        return ws.pop()

    def L(n):
        return dev[n][2]

    fingers_a = sorted(n for n in dev if re.fullmatch(r"M1[A-Z]", n))
    fingers_b = sorted(n for n in dev if re.fullmatch(r"M6[A-Z]", n))
    if len(fingers_a) != len(fingers_b) or len(fingers_a) < 2:
        raise SystemExit(f"{cell}: the pass strip needs the same number (>= 2) of M1* and M6* fingers")
    notch_h = T.NOTCH_DIFF_Y[1] - T.NOTCH_DIFF_Y[0]
    if width(*fingers_a, *fingers_b) > notch_h + 1e-9:
        raise SystemExit(f"{cell}: pass fingers wider than the notch strip allows")
    low = width("M5", "M4", "M2", "M10", "M9", "M7")
    tall = width("M3", "M8")
    if low > T.LVT_DIFF_Y[1] - T.LVT_DIFF_Y[0] + 1e-9 or not low < tall <= notch_h + 1e-9:
        raise SystemExit(f"{cell}: M2/M4/M5 (M7/M9/M10) must fit the lower half's lvt diffusion and the "
                         f"precharge device M3 (M8) be wider, up to the notch strip ({low} and {tall})")

    # M3's phi3 pad stands above its diffusion, its li1 0.17 clear of the data column's li1 (the pad's
    # li1 reaches 0.08 past its licon along x); M2's poly keeps poly.space from the pad: that sets n1
    pad_to_col = h + le + li_s + h                     # pad licon centre to the data column's centre
    x_gate_to_col = r["licon.gate.space"] + h          # gate edge to the next column's centre
    pad_left = pad_to_col + h + pe_end                 # the pad's poly edge, from the data column's centre
    span_n = pad_left + r["poly.space"] - x_gate_to_col - L("M3")

    # A chain: the first gate as near the left edge as its lvtn allows (Canvas.lvt_edge_clearance)
    y0 = T.LVT_DIFF_Y[0]
    first = Gate("M5", 0.0, L("M5"), y0, y0 + low)
    x0 = c.lvt_edge_clearance(first) - (r["licon.diff.enc"] + lic + r["licon.gate.space"])
    sa = c.strip(x0, y0, low,
                 [("c", "VGND"), ("g", "M5", L("M5")), ("n", "n2"), ("g", "M4", L("M4")),
                  ("c", "BOOT"), ("g", "M2", L("M2")), ("j", "n1", tall, span_n), ("g", "M3", L("M3")),
                  ("c", "IN")])
    col = c.contacts
    g = c.gates

    # BOOT's riser stands li.space beside the data column and the pass strip's end column li.space beyond
    # it; where that column is phi0, its mcon on the phi0 bar keeps met1.space from the crossing's end
    riser_dx = 2 * h + li_s

    def gap_to(end_net):
        end_col = riser_dx + 2 * h + li_s
        if end_net == "phi0":
            end_col = max(end_col, riser_dx + 2 * (h + m1_end) + r["m1.space"])
        return max(r["diff.space"], end_col - 2 * (h + r["licon.diff.enc"]))

    items = pass_strip_items(fingers_a, fingers_b, L)
    sp = c.strip(sa.x1 + gap_to(items[0][1]), T.NOTCH_DIFF_Y[0], width(*fingers_a), items)
    # B chain, the mirror: starts tall with the data column INB, steps down in n3
    sb = c.strip(sp.x1 + gap_to(items[-1][1]), y0, tall,
                 [("c", "INB"), ("g", "M8", L("M8")), ("j", "n3", low, span_n), ("g", "M7", L("M7")),
                  ("c", "BOOTB"), ("g", "M9", L("M9")), ("n", "n4"), ("g", "M10", L("M10")),
                  ("c", "VGND")])
    riser_a, riser_b = col["IN"][0].xc + riser_dx, col["INB"][0].xc - riser_dx
    assert abs((g["M5"].x0 - sa.x0) - (sb.x1 - g["M10"].x1)) < 1e-6, "chains must mirror"

    # VGND: li1 down to the rail
    for cl in col["VGND"]:
        c.rect("li1", cl.xc - h, 0, cl.xc + h, cl.li_y1)
    # phi0: li1 onto the bar
    y_phi0 = T.CLOCK_BAR_Y["phi0"]
    for cl in col["phi0"]:
        c.rect("li1", cl.xc - h, cl.li_y0, cl.xc + h, max(cl.li_y1, y_phi0 + h))
        c.mcon(cl.xc, y_phi0)

    # M3 / M8: the phi3 pad above the tall diffusion, li1 down over n1 / n3 onto the phi3 bar
    y_phi3 = T.CLOCK_BAR_Y["phi3"]
    for gate, data, side in (("M3", "IN", -1), ("M8", "INB", +1)):
        px = col[data][0].xc + side * pad_to_col
        c.poly_pad(px, LEVEL_BRIDGE)
        c.rect("poly", min(g[gate].x0, px - h - pe_end), LEVEL_BRIDGE - pad_h,
               max(g[gate].x1, px + h + pe_end), LEVEL_BRIDGE + pad_h)
        c.poly_up(g[gate], LEVEL_BRIDGE)
        c.rect("li1", px - h, y_phi3 - h, px + h, LEVEL_BRIDGE + h)
        c.mcon(px, y_phi3)

    # BOOT and BOOTB: out of the column on met1 along the phi0 track, down a riser beside the pass strip,
    # up it onto the bridge over the node's pass fingers
    for node, fingers, riser, side in (("BOOT", fingers_a, riser_a, +1), ("BOOTB", fingers_b, riser_b, -1)):
        cl = col[node][0]
        for f in fingers:
            c.poly_up(g[f], LEVEL_BRIDGE + pad_h)
        c.rect("poly", g[fingers[0]].x0, LEVEL_BRIDGE - pad_h,
               g[fingers[-1]].x1, LEVEL_BRIDGE + pad_h)
        c.rect("li1", cl.xc - h, cl.li_y0, cl.xc + h, max(cl.li_y1, LEVEL_AB + h))
        c.mcon(cl.xc, LEVEL_AB)
        c.mcon(riser, LEVEL_AB)
        c.rect("met1", min(cl.xc, riser) - h - m1_end, LEVEL_AB - bh, max(cl.xc, riser) + h + m1_end,
               LEVEL_AB + bh)
        c.rect("li1", riser - h, LEVEL_AB - h, riser + h, LEVEL_BRIDGE + h)
        pad_gate = g[fingers[0]] if side > 0 else g[fingers[-1]]
        px = pad_gate.xc
        if side > 0:
            c.poly_pad(px, LEVEL_BRIDGE, li_dx=(riser - h - px, h + le))
        else:
            c.poly_pad(px, LEVEL_BRIDGE, li_dx=(-h - le, riser + h - px))
        c.label("li1.label", node, cl.xc, cl.li_y0 + h)

    # phi2: bridge each isolation/discharge pair in poly above its bootstrap node, contact onto the bar
    for left, right, node in (("M4", "M2", "BOOT"), ("M7", "M9", "BOOTB")):
        c.gate_bridge(g[left], g[right], LEVEL_PHI2, col[node][0].xc)

    # IN: the data column climbs to the IN met1 line, which crosses to M10's pad
    in_col = col["IN"][0]
    c.rect("li1", in_col.xc - h, in_col.li_y0, in_col.xc + h, max(in_col.li_y1, LEVEL_IN + h))
    c.mcon(in_col.xc, LEVEL_IN)
    m10_pad = g["M10"].xc + PAD_OFFSET
    c.poly_up(g["M10"], LEVEL_IN + pad_h)
    c.poly_pad(m10_pad, LEVEL_IN)
    c.mcon(m10_pad, LEVEL_IN)
    in_line = (in_col.xc - h - m1_end, LEVEL_IN - bh, m10_pad + h + m1_end, LEVEL_IN + bh)
    c.rect("met1", *in_line)
    c.pin_shape("met1", *in_line)

    # INB: M5's pad and the data column INB on an li1 trunk along the top, stub down the left edge
    inb_col = col["INB"][0]
    m5_pad = g["M5"].xc - PAD_OFFSET
    c.poly_up(g["M5"], LEVEL_INB + pad_h)
    c.poly_pad(m5_pad, LEVEL_INB)
    c.rect("li1", inb_col.xc - h, inb_col.li_y0, inb_col.xc + h, LEVEL_INB + h)
    c.rect("li1", STUB_X[0], LEVEL_INB - h, inb_col.xc + h, LEVEL_INB + h)
    stub = (STUB_X[0], T.PIN_ACCESS_Y - 0.11, STUB_X[1], LEVEL_INB + h)
    c.rect("li1", *stub)
    c.pin_shape("li1", *stub)

    # OUT/OUTB: one column is itself the li1 pin, reached by the router on the y=0.51 track;
    # several columns are strapped by a met1 pin on that track.
    pins = {}
    for net in ("OUT", "OUTB"):
        cols = col[net]
        if len(cols) == 1:
            cl = cols[0]
            c.pin_shape("li1", cl.xc - h, cl.li_y0, cl.xc + h, cl.li_y1)
            pins[net] = ("li1", (cl.xc, T.PIN_ACCESS_Y))
        else:
            for cl in cols:
                c.mcon(cl.xc, T.PIN_ACCESS_Y)
            m = r["mcon.width"] / 2
            strap = (cols[0].xc - m - m1_end, T.PIN_ACCESS_Y - bh, cols[-1].xc + m + m1_end,
                     T.PIN_ACCESS_Y + bh)
            c.rect("met1", *strap)
            c.pin_shape("met1", *strap)
            pins[net] = ("met1", ((cols[0].xc + cols[-1].xc) / 2, T.PIN_ACCESS_Y))

    # nsdm up into the notch over the pass strip and the tall ends of the chains, one piece (the gaps
    # between them are narrower than nsdm's spacing)
    enc = 0.125
    c.rect("nsdm", g["M2"].x1 - enc, T.NSDM_Y[1] - 0.1, g["M7"].x0 + enc,
           T.NOTCH_DIFF_Y[0] + max(tall, width(*fingers_a)) + enc)
    n_sites = c.sites(sb.x1 + r["diff.space"] / 2)
    # the phi0 bar: a segment over the pass strip, met1.space clear of the BOOT/BOOTB crossings
    phi0_bar = ("phi0", riser_a + h + m1_end + r["m1.space"], riser_b - h - m1_end - r["m1.space"])
    pins = {
        "IN": ("met1", ((in_line[0] + in_line[2]) / 2, LEVEL_IN)),
        "INB": ("li1", (sum(STUB_X) / 2, T.PIN_ACCESS_Y)),
        **pins,
    }
    c.finish(n_sites, pins, bars=["phi3", phi0_bar, "phi2"], lvt=True, notch=True)
    return c
