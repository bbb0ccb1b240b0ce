"""Thick-oxide (HV) cells on the 4.07 um row of yoboot.template_hv: canvas, tap cell, buffer stage.

HVCanvas is the library's Canvas (same devices, pads, bridges, contacts) with the HV rule values,
the HV layer map (hvi, hvntm) and the HV row furniture in place of sc_hd's:

    y = H  [ntap strip, li1 + met1 VPB, in an nwell]       every cell carries its own body ties,
           [met1 VPWR]                                      as sc_hvl cells do
           [NMOS region NDIFF_Y, nsdm, hvntm; clock bars on the sc_hvl met1 tracks]
           [met1 VGND]
    y = 0  [ptap strip, li1 + met1 VNB]                      the whole cell under hvi

TAP_HV (one site) ties the body rails to the supplies (VNB to VGND, VPB to VPWR) in met1, the job
sc_hvl's tapvpwrvgnd does; the row's wells and tap strips run through it unbroken.

The logic stages (draw_two_chains: BN_AND2_1_HV, BN_XOR2_1_HV) put the pass strips at the cell
ends and the two control chains in the middle, inputs crossing between the chains on nested poly
bridges (pins in the gap) or met1 lines.

Devices are nfet_g5v0d10v5, except the natives (nfet_05v0_nvt) a schematic puts in its precharge
paths: the generator draws LVTN over each native gate (lvtn.4b enclosure) and, where a contact
column is all that separates a native gate from an enhancement one, widens that column so the LVTN
edge keeps the same distance off the other gate.

The buffer stage is the arrangement BN_BUF_1 had before issue 18 (data on the precharge device's gate) on
the HV row: control chains
left and right, the pass strip between them, BOOT/BOOTB risers beside the pass strip, phi2 bridges
over the chains, IN on met1 on the fourth bar track, INB on an li1 trunk along the top.  The
4.07 um row leaves room for the tall pass strip without a well notch.
"""
from __future__ import annotations

import importlib.util
import math
import re
from pathlib import Path

import gdstk

from yoboot import template as T, template_hv as H
from yoboot.gdsout import write_gdstk
from yoboot.layout.canvas import Canvas, _r
from yoboot.layout.sizes import device_sizes

ROOT = Path(__file__).resolve().parents[3]
CELLS_HV = ROOT / "cells_hv"


HV_NFET = "sky130_fd_pr__nfet_g5v0d10v5"
# the thick-oxide native device (LVTN over the gate): its threshold is ~0.7 V below HV_NFET's at
# every body bias (tt: 0.09 / 0.41 / 0.54 V at Vsb 0 / 2 / 3 V against 0.78 / 1.16 / 1.28 V), so
# a precharge path of natives brings BOOT that much closer to the rail
NATIVE = "sky130_fd_pr__nfet_05v0_nvt"


def check_models(dev: dict, cell: str) -> None:
    bad = sorted(n for n, (m, _, _) in dev.items() if m not in (HV_NFET, NATIVE))
    if bad:
        raise SystemExit(f"{cell}: HV cells use {HV_NFET} and {NATIVE} only, not for {bad}")


def is_native(dev: dict, name: str) -> bool:
    return dev[name][0] == NATIVE


def with_native_spacers(c: "HVCanvas", dev: dict, items: list[tuple]) -> list[tuple]:
    """Strip items with more diffusion after each contact column that stands between a native and
    an enhancement gate: the native's LVTN (lvtn.4b enclosure of its gate) must stay as far off
    the other gate."""
    r = c.rule
    need = _r(2 * r["lvtn.gate.enc"] - (2 * r["licon.gate.space"] + r["licon.width"]))
    out = []
    for k, it in enumerate(items):
        out.append(it)
        if it[0] == "c" and 0 < k < len(items) - 1 and items[k - 1][0] == items[k + 1][0] == "g" \
                and is_native(dev, items[k - 1][1]) != is_native(dev, items[k + 1][1]) and need > 0:
            out.append(("x", need))
    return out


def lvtn_over_natives(c: "HVCanvas", dev: dict, strips_items: list[list[tuple]]) -> None:
    """LVTN over every native gate, lvtn.4b around it (boxes of neighbouring natives overlap and
    merge). A native and an enhancement gate may not share an uncontacted node: no room for the
    LVTN edge between them."""
    enc = c.rule["lvtn.gate.enc"]
    for items in strips_items:
        gates = [it[1] for it in items if it[0] == "g"]
        for k, it in enumerate(items):
            if it[0] == "n" and items[k - 1][0] == items[k + 1][0] == "g":
                a = items[k - 1][1]
                b = items[k + 1][1]
                if is_native(dev, a) != is_native(dev, b):
                    raise SystemExit(f"{c.name}: native {a if is_native(dev, a) else b} shares an "
                                     "uncontacted node with an enhancement gate (no room for LVTN)")
        for name in gates:
            if is_native(dev, name):
                g = c.gates[name]
                c.rect("lvtn", g.x0 - enc, g.y0 - enc, g.x1 + enc, g.y1 + enc)


def cells() -> list[str]:
    """The HV cells: folders under cells_hv/ with a layout source (kept out of library.cells())."""
    return sorted(p.parent.name for p in CELLS_HV.glob("*/layout.py"))


def cell_dir(cell: str) -> Path:
    d = CELLS_HV / cell
    if not (d / "layout.py").exists():
        raise SystemExit(f"unknown HV cell {cell!r}; cells_hv/ has: {', '.join(cells())}")
    return d


def load_cell_module(cell: str):
    spec = importlib.util.spec_from_file_location(f"yoboot_hv_cell_{cell}", cell_dir(cell) / "layout.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def build(cell: str, out_dir: Path, schematic: Path | None = None) -> Path:
    mod = load_cell_module(cell)
    sch = schematic or cell_dir(cell) / f"{cell}.spice"
    canvas = mod.draw(sch if sch.exists() else None)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell}.gds"
    canvas.write(str(path))
    return path


class HVCanvas(Canvas):
    def __init__(self, name: str):
        super().__init__(name)
        self.rule = H.rules()

    def rect(self, layer, x0, y0, x1, y1):
        lay, dt = H.LAYERS[layer]
        x0, x1 = sorted((_r(x0), _r(x1)))
        y0, y1 = sorted((_r(y0), _r(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))

    def label(self, layer, text, x, y):
        lay, dt = H.LAYERS[layer]
        self.cell.add(gdstk.Label(text, (_r(x), _r(y)), layer=lay, texttype=dt))

    def diff_contacts(self, c):
        """As Canvas.diff_contacts: licons in a column with li1 over them (none come near the li1
        body rail here, the NMOS region starts NDIFF_Y[0] above it)."""
        r = self.rule
        lic, sp = r["licon.width"], r["licon.space"]
        enc = 0.06                      # licon.5c
        li_end = r["licon.li.enc_end"]  # li.5
        lo, hi = c.y0 + enc, c.y1 - enc
        n = max(1, int((hi - lo + sp) // (lic + sp)))
        span = n * lic + (n - 1) * sp
        ys = lo + (hi - lo - span) / 2
        if ys + span > hi + 1e-9:
            raise SystemExit(f"{self.name}: contact column {c.net} at x={c.xc} does not fit")
        for i in range(n):
            self.square("licon1", c.xc, ys + lic / 2 + i * (lic + sp), lic)
        c.li_y0, c.li_y1 = _r(ys - li_end), _r(ys + span + li_end)
        self.rect("li1", c.xc - lic / 2, c.li_y0, c.xc + lic / 2, c.li_y1)

    def vgnd(self, xc: float, y_top: float) -> None:
        """li1 from y_top down onto an mcon under the VGND met1 rail."""
        h = self.rule["mcon.width"] / 2
        yc = sum(H.SUPPLY_RAIL_Y) / 2
        self.rect("li1", xc - h, yc - h, xc + h, y_top)
        self.square("mcon", xc, yc, 2 * h)

    def finish(self, n_sites, pins, bars=(), lvtn_boxes=(), notch=False):
        """HV row furniture (template_hv), clock bars, markers and pin labels."""
        w = _r(n_sites * H.SITE_WIDTH)
        self.width = w
        top = H.ROW_HEIGHT
        r = self.rule
        bh = H.BODY_RAIL_HEIGHT / 2
        s0, s1 = H.SUPPLY_RAIL_Y
        rails = {"VNB": (0, -bh, w, bh), "VGND": (0, s0, w, s1),
                 "VPWR": (0, H.mirrored(s1), w, H.mirrored(s0)), "VPB": (0, top - bh, w, top + bh)}
        for name, box in rails.items():
            self.rect("met1", *box)
            self.rect("met1.pin", *box)
            self.label("met1.label", name, w / 2, (box[1] + box[3]) / 2)
        # body-tie strips along both edges: tap, li1 rail, licon and mcon on every site
        th, ih, ox = H.TAP_HALF, H.TAP_IMPLANT_HALF, H.TAP_IMPLANT_X_OVERHANG
        for y, implant in ((0.0, "psdm"), (top, "nsdm")):
            self.rect("tap", 0, y - th, w, y + th)
            self.rect(implant, -ox, y - ih, w + ox, y + ih)
            self.rect("li1", 0, y - H.LI_RAIL_WIDTH / 2, w, y + H.LI_RAIL_WIDTH / 2)
            for k in range(n_sites):
                x = H.TRACK_X_OFFSET + k * H.TRACK_X_PITCH
                self.square("licon1", x, y, r["licon.width"])
                self.square("mcon", x, y, r["mcon.width"])
        wo = H.WELL_X_OVERHANG
        self.rect("nwell", -wo, H.NWELL_Y[0], w + wo, H.NWELL_Y[1])
        self.rect("hvi", -wo, H.HVI_Y[0], w + wo, H.HVI_Y[1])
        self.rect("nsdm", 0, H.NSDM_Y[0], w, H.NSDM_Y[1])
        self.rect("hvntm", 0, H.HVNTM_Y[0], w, H.HVNTM_Y[1])
        cb = H.CLOCK_BAR_HEIGHT / 2
        m = T.edge_margin()    # as sc_hd: no met1 but the rails within half a spacing of an edge
        for b in bars:
            name, x0, x1 = (b, m, w - m) if isinstance(b, str) else b
            y = H.CLOCK_BAR_Y[name]
            self.rect("met1", x0, y - cb, x1, y + cb)
            self.rect("met1.pin", x0, y - cb, x1, y + cb)
            self.label("met1.label", name, (x0 + x1) / 2, y)
        self.rect("boundary", 0, 0, w, top)
        for name, (layer, (x, y)) in pins.items():
            self.label(f"{layer}.label", name, x, y)

    def write(self, path: str) -> None:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(self.cell)
        write_gdstk(lib, path)


def draw_tap(name: str = "TAP_HV", n_sites: int = 1) -> HVCanvas:
    """Row furniture plus met1 straps VNB-VGND and VPB-VPWR."""
    c = HVCanvas(name)
    c.finish(n_sites, pins={})
    w = c.width
    bh = H.BODY_RAIL_HEIGHT / 2
    c.rect("met1", 0, -bh, w, H.SUPPLY_RAIL_Y[1])
    c.rect("met1", 0, H.mirrored(H.SUPPLY_RAIL_Y[1]), w, H.ROW_HEIGHT + bh)
    return c


def out_pins(c: HVCanvas, pins: dict) -> None:
    """OUT/OUTB: a single column is itself the li1 pin; several are strapped by a met1 pin on the
    first track above VGND (OUT columns lie apart from OUTB's, so the straps never meet). The track
    right under the phi3 bar coupled 0.42 fF of phi3 onto a floating '0' output (extracted)."""
    r = c.rule
    h, m = r["licon.width"] / 2, r["mcon.width"] / 2
    cb = H.CLOCK_BAR_HEIGHT / 2
    strap_y = H.met1_track(2)
    for net in ("OUT", "OUTB"):
        cols = c.contacts[net]
        if len(cols) == 1:
            cl = cols[0]
            c.pin_shape("li1", cl.xc - h, cl.li_y0, cl.xc + h, cl.li_y1)
            pins[net] = ("li1", (cl.xc, (cl.li_y0 + cl.li_y1) / 2))
            continue
        for cl in cols:
            c.mcon(cl.xc, strap_y)
        strap = (cols[0].xc - m - r["mcon.m1.enc_end"], strap_y - cb,
                 cols[-1].xc + m + r["mcon.m1.enc_end"], strap_y + cb)
        c.rect("met1", *strap)
        c.pin_shape("met1", *strap)
        pins[net] = ("met1", ((cols[0].xc + cols[-1].xc) / 2, strap_y))


# --- the buffer stage ---------------------------------------------------------------------------
PAD_OFFSET = 0.09                 # IN/INB pads pushed off-centre, away from the phi2 bridges
STUB_X = (0.17, 0.34)             # INB li1 stub at the left edge (0.17 off the boundary)
CHAIN_X0 = 0.47                   # first control strip: clear of the INB stub by li.space


def pass_strip_items(fingers_a, fingers_b, L):
    """As bn_buf: contacts alternate phi0/output, the column between M1 and M6 fingers is phi0."""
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


def draw_buffer(schematic, cell: str) -> HVCanvas:
    dev = device_sizes(schematic, cell)
    check_models(dev, cell)
    c = HVCanvas(cell)
    r = c.rule
    lic = r["licon.width"]
    h = lic / 2
    le = r["licon.li.enc_end"]
    pe = r["licon.poly.enc"]
    li_w, li_s = r["li.width"], r["li.space"]
    y0 = H.NDIFF_Y[0]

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
    level_ab = H.CLOCK_BAR_Y["phi0"]       # BOOT/BOOTB leave the chains on li1 here
    level_phi2 = H.CLOCK_BAR_Y["phi2"]
    level_in = H.CLOCK_BAR_Y["phi1"]
    wc = width("M5", "M4", "M2", "M3")
    pass_top = y0 + width(*fingers_a)
    level_bridge = _r(pass_top + r["licon.poly.diff.space"] + h)
    level_inb = _r(max(level_bridge, level_in) + 2 * h + li_s)
    if level_inb + h > H.LI_TOP_LIMIT + 1e-9 or pass_top > H.NDIFF_Y[1] + 1e-9:
        raise SystemExit(f"{cell}: pass fingers of W={width(*fingers_a)} leave no room for the INB trunk")

    chain_a = with_native_spacers(c, dev, [
        ("c", "VGND"), ("g", "M5", L("M5")), ("n", "n2"), ("g", "M4", L("M4")), ("c", "BOOT"),
        ("g", "M2", L("M2")), ("n", "n1"), ("g", "M3", L("M3")), ("c", "phi3")])
    chain_b = with_native_spacers(c, dev, [
        ("c", "VGND"), ("g", "M10", L("M10")), ("n", "n4"), ("g", "M9", L("M9")), ("c", "BOOTB"),
        ("g", "M7", L("M7")), ("n", "n3"), ("g", "M8", L("M8")), ("c", "phi3")])
    sa = c.strip(CHAIN_X0, y0, wc, chain_a)
    in_pad_edge = c.gates["M3"].xc + PAD_OFFSET + h + le
    riser_gap = max(r["diff.space"], in_pad_edge + 2 * li_s + li_w - r["licon.diff.enc"] - sa.x1)
    sp = c.strip(sa.x1 + riser_gap, y0, width(*fingers_a), pass_strip_items(fingers_a, fingers_b, L))
    sb = c.strip(sp.x1 + riser_gap, y0, width("M10", "M9", "M7", "M8"), chain_b)
    lvtn_over_natives(c, dev, [chain_a, chain_b])
    g = c.gates
    col = c.contacts

    for cl in col["VGND"]:
        c.vgnd(cl.xc, cl.li_y1)
    for net in ("phi3", "phi0"):
        y = H.CLOCK_BAR_Y[net]
        for cl in col[net]:
            c.rect("li1", cl.xc - h, min(cl.li_y0, y - h), cl.xc + h, max(cl.li_y1, y + h))
            c.mcon(cl.xc, y)

    for node, fingers, side in (("BOOT", fingers_a, +1), ("BOOTB", fingers_b, -1)):
        cl = col[node][0]
        for f in fingers:
            c.poly_up(g[f], level_bridge + h + pe)
        c.rect("poly", g[fingers[0]].x0, level_bridge - h - pe, g[fingers[-1]].x1, level_bridge + h + pe)
        end = sp.x0 + r["licon.diff.enc"] if side > 0 else sp.x1 - r["licon.diff.enc"]
        riser = (end - li_s - li_w, end - li_s) if side > 0 else (end + li_s, end + li_s + li_w)
        c.rect("li1", cl.xc - h, cl.li_y0, cl.xc + h, level_ab + h)
        c.rect("li1", min(cl.xc - h, riser[0]), level_ab - h, max(cl.xc + h, riser[1]), level_ab + h)
        c.rect("li1", riser[0], level_ab - h, riser[1], level_bridge + h)
        px = g[fingers[0]].xc if side > 0 else g[fingers[-1]].xc
        if side > 0:
            c.poly_pad(px, level_bridge, li_dx=(riser[0] - px, h + le))
        else:
            c.poly_pad(px, level_bridge, li_dx=(-h - le, riser[1] - px))
        c.label("li1.label", node, cl.xc, level_ab)

    for left, right, node in (("M4", "M2", "BOOT"), ("M9", "M7", "BOOTB")):
        c.gate_bridge(g[left], g[right], level_phi2, col[node][0].xc)

    in_pads = [g["M3"].xc + PAD_OFFSET, g["M10"].xc - PAD_OFFSET]
    for gate, px in zip(("M3", "M10"), in_pads):
        c.poly_up(g[gate], level_in + h + pe)
        c.poly_pad(px, level_in)
        c.mcon(px, level_in)
    cb = H.CLOCK_BAR_HEIGHT / 2
    in_line = (in_pads[0] - 0.145, level_in - cb, in_pads[1] + 0.145, level_in + cb)
    c.rect("met1", *in_line)
    c.pin_shape("met1", *in_line)

    inb_pads = [g["M5"].xc - PAD_OFFSET, g["M8"].xc + PAD_OFFSET]
    for gate, px in zip(("M5", "M8"), inb_pads):
        c.poly_up(g[gate], level_inb + h + pe)
        c.poly_pad(px, level_inb)
    c.rect("li1", STUB_X[0], level_inb - h, inb_pads[1] + h + le, level_inb + h)
    stub = (STUB_X[0], y0, STUB_X[1], level_inb + h)
    c.rect("li1", *stub)
    c.pin_shape("li1", *stub)

    pins = {"IN": ("met1", (sum(in_pads) / 2, level_in)), "INB": ("li1", (sum(STUB_X) / 2, y0 + 0.2))}
    out_pins(c, pins)

    margin = r["diff.space"] / 2          # half the diffusion spacing to the neighbour's
    n_sites = math.ceil((sb.x1 + margin) / H.SITE_WIDTH - 1e-9)
    c.finish(n_sites, pins, bars=["phi3", "phi0", "phi2"])
    return c


# --- the 2-input AND stage -------------------------------------------------------------------------
def _pass_items(fingers, out, out_first):
    """Pass-strip items, contacts alternating between phi0 and the output; out_first puts an
    output column at the strip's left end."""
    nets = [out, "phi0"] if out_first else ["phi0", out]
    items = []
    for k, f in enumerate(fingers):
        items += [("c", nets[k % 2]), ("g", f, None)]
    items.append(("c", nets[len(fingers) % 2]))
    return items


def draw_and2(schematic, cell: str) -> HVCanvas:
    """BN_AND2_1's arrangement on the HV row:

        [phi0 M1A OUT M1B phi0 M1C OUT] riser [phi3 MPA . MPB . M2 BOOT M4 d MDA VGND MDB d]
                                                    A       B  phi2   phi2   AN        BN
           [pb MPBN phi3 MPAN pb M7 BOOTB M9 . MDBB . MDAB VGND] riser [OUTB M6A phi0 M6B OUTB M6C phi0]
               BN        AN     phi2     phi2    B        A

    Pass strips at the cell ends, the chains meet in the middle. BN and AN cross between the chains
    on poly bridges (BN just above the diffusion, AN above it) with their li1 pin pads in the gap;
    A and B run on met1 on the two tracks above the phi2 bar. The parallel pairs' shared nodes
    (d, pb) are joined by li1 jumpers over the rail column between their two columns, at the level
    where BOOT/BOOTB leave their chains for the risers beside the pass strips."""
    chain_a = [("c", "phi3"), ("g", "MPA"), ("n", "p1"), ("g", "MPB"), ("n", "p"), ("g", "M2"), ("c", "BOOT"),
               ("g", "M4"), ("c", "d"), ("g", "MDA"), ("c", "VGND"), ("g", "MDB"), ("c", "d")]
    chain_b = [("c", "pb"), ("g", "MPBN"), ("c", "phi3"), ("g", "MPAN"), ("c", "pb"), ("g", "M7"), ("c", "BOOTB"),
               ("g", "M9"), ("n", "db1"), ("g", "MDBB"), ("n", "db2"), ("g", "MDAB"), ("c", "VGND")]
    return draw_two_chains(
        schematic, cell, chain_a, chain_b, bridges=[("BN", "MDB", "MPBN"), ("AN", "MDA", "MPAN")],
        met1_inputs=[("A", ("MPA", "MDAB"), H.CLOCK_BAR_Y["phi1"]), ("B", ("MPB", "MDBB"), H.met1_track(8))],
        jumpers=("d", "pb"), phi2_pairs=(("M2", "M4", "BOOT"), ("M7", "M9", "BOOTB")))


# --- two control chains between two pass strips (AND2, XOR2) ----------------------------------------
def draw_two_chains(schematic, cell: str, chain_a, chain_b, bridges, met1_inputs=(), jumpers=(),
                    straps=(), phi2_pairs=(), phi2_legs=()) -> HVCanvas:
    """Pass strip (M1*) | riser | chain A | gap | chain B | riser | pass strip (M6*).

    chain_a/chain_b: strip items ("c", net) / ("n", net) / ("g", device); BOOT (BOOTB) is a contact
    column of chain A (B); bridges: (net, left gate, right gate) poly bridges across the gap,
    innermost first, each with its li1 pin pad in the gap; met1_inputs: (net, gates, y) met1 pin
    lines over pads on their gates; jumpers: nets whose two columns in one chain join on li1 at the
    BOOT level; straps: (net, y) met1 lines over mcons on every column of the net; phi2_pairs:
    (left, right, node) gate pairs bridged in poly above their node's column, contact on the phi2
    bar; phi2_legs: single phi2 gates with a pad on their own leg onto the bar."""
    dev = device_sizes(schematic, cell)
    check_models(dev, cell)
    c = HVCanvas(cell)
    r = c.rule
    lic = r["licon.width"]
    h = lic / 2
    le = r["licon.li.enc_end"]
    pe = r["licon.poly.enc"]
    enc = r["licon.diff.enc"]
    li_w, li_s = r["li.width"], r["li.space"]
    y0 = H.NDIFF_Y[0]

    def width(*names):
        ws = {dev[n][1] for n in names}
        if len(ws) != 1:
            raise SystemExit(f"{cell}: devices {names} share a strip and need one W, got {ws}")
        return ws.pop()

    def items(seq):
        return [(k, n, dev[n][2]) if k == "g" else (k, n) for k, n in seq]

    fingers_a = sorted(n for n in dev if re.fullmatch(r"M1[A-Z]", n))
    fingers_b = sorted(n for n in dev if re.fullmatch(r"M6[A-Z]", n))
    if len(fingers_a) != len(fingers_b) or len(fingers_a) < 2:
        raise SystemExit(f"{cell}: the pass strips need the same number (>= 2) of M1* and M6* fingers")
    level_ab = H.CLOCK_BAR_Y["phi0"]
    level_phi2 = H.CLOCK_BAR_Y["phi2"]
    wp = width(*fingers_a, *fingers_b)
    wc = width(*[n for k, n in chain_a + chain_b if k == "g"])
    levels = [_r(y0 + wc + r["poly.diff.space"] + h + pe)]       # innermost bridge clears the diffusion
    for _ in bridges[1:]:
        levels.append(_r(levels[-1] + 2 * (h + pe) + r["poly.space"]))
    level_bridge = _r(y0 + wp + r["licon.poly.diff.space"] + h)
    if level_bridge + h > H.LI_TOP_LIMIT + 1e-9 or y0 + wp > H.NDIFF_Y[1] + 1e-9:
        raise SystemExit(f"{cell}: pass fingers of W={wp} do not fit the row")

    sp_a = c.strip(0.3, y0, wp, items([it[:2] for it in _pass_items(fingers_a, "OUT", out_first=False)]))
    riser_a = (sp_a.x1 - enc + li_s, sp_a.x1 - enc + li_s + li_w)
    chain_a = with_native_spacers(c, dev, items(chain_a))
    chain_b = with_native_spacers(c, dev, items(chain_b))
    sa = c.strip(_r(sp_a.x1 + r["diff.space"]), y0, wc, chain_a)
    last_a = sa.columns[-1]
    pad_x = _r(last_a.xc + h + li_s + h + le)      # bridge pads in the gap between the chains
    # chain B's first column li clears the pads' li1 by li.space
    sb = c.strip(_r(max(pad_x + h + le + li_s - enc, sa.x1 + r["diff.space"])), y0, wc, chain_b)
    lvtn_over_natives(c, dev, [chain_a, chain_b])
    sp_b = c.strip(_r(sb.x1 + r["diff.space"]), y0, wp,
                   items([it[:2] for it in _pass_items(fingers_b, "OUTB", out_first=True)]))
    riser_b = (sp_b.x0 + enc - li_s - li_w, sp_b.x0 + enc - li_s)
    g, col = c.gates, c.contacts

    for cl in col.get("VGND", []):
        c.vgnd(cl.xc, cl.li_y1)
    for net in ("phi3", "phi0"):
        y = H.CLOCK_BAR_Y[net]
        for cl in col[net]:
            c.rect("li1", cl.xc - h, min(cl.li_y0, y - h), cl.xc + h, max(cl.li_y1, y + h))
            c.mcon(cl.xc, y)
    for net in jumpers:
        a, b = col[net][0], col[net][-1]
        for cl in (a, b):
            c.rect("li1", cl.xc - h, cl.li_y0, cl.xc + h, level_ab + h)
        c.rect("li1", a.xc - h, level_ab - h, b.xc + h, level_ab + h)
    cb = H.CLOCK_BAR_HEIGHT / 2
    m = r["mcon.width"] / 2
    for net, y in straps:
        cols = col[net]
        for cl in cols:
            c.rect("li1", cl.xc - h, cl.li_y0, cl.xc + h, max(cl.li_y1, y + h))
            c.mcon(cl.xc, y)
        c.rect("met1", cols[0].xc - m - r["mcon.m1.enc_end"], y - cb, cols[-1].xc + m + r["mcon.m1.enc_end"], y + cb)

    # BOOT/BOOTB: out of the chain at level_ab, to a riser beside the pass strip, onto its bridge
    for node, fingers, riser in (("BOOT", fingers_a, riser_a), ("BOOTB", fingers_b, riser_b)):
        cl = col[node][0]
        for f in fingers:
            c.poly_up(g[f], level_bridge + h + pe)
        c.rect("poly", g[fingers[0]].x0, level_bridge - h - pe, g[fingers[-1]].x1, level_bridge + h + pe)
        c.rect("li1", cl.xc - h, cl.li_y0, cl.xc + h, level_ab + h)
        c.rect("li1", min(cl.xc - h, riser[0]), level_ab - h, max(cl.xc + h, riser[1]), level_ab + h)
        c.rect("li1", riser[0], level_ab - h, riser[1], level_bridge + h)
        near = g[fingers[-1]] if node == "BOOT" else g[fingers[0]]
        px = near.xc
        if node == "BOOT":
            c.poly_pad(px, level_bridge, li_dx=(-h - le, riser[1] - px))
        else:
            c.poly_pad(px, level_bridge, li_dx=(riser[0] - px, h + le))
        c.label("li1.label", node, cl.xc, level_ab)

    for left, right, node in phi2_pairs:
        c.gate_bridge(g[left], g[right], level_phi2, col[node][0].xc)
    for gate in phi2_legs:
        c.poly_up(g[gate], level_phi2 + h + pe)
        c.poly_pad(g[gate].xc, level_phi2)
        c.mcon(g[gate].xc, level_phi2)

    pins = {}
    pads = []
    for (net, left, right), y in zip(bridges, levels):
        for gate in (left, right):
            c.poly_up(g[gate], y + h + pe)
        c.rect("poly", g[left].x0, y - h - pe, g[right].x1, y + h + pe)
        c.poly_pad(pad_x, y)
        c.pin_shape("li1", pad_x - h - le, y - h, pad_x + h + le, y + h)
        pads.append((pad_x, y))
        pins[net] = ("li1", (pad_x, y))
    c.npc_around(pads)

    for net, gates, y in met1_inputs:
        xs = []
        for gate in gates:
            c.poly_up(g[gate], y + h + pe)
            c.poly_pad(g[gate].xc, y)
            c.mcon(g[gate].xc, y)
            xs.append(g[gate].xc)
        line = (min(xs) - 0.145, y - cb, max(xs) + 0.145, y + cb)
        c.rect("met1", *line)
        c.pin_shape("met1", *line)
        pins[net] = ("met1", ((xs[0] + xs[-1]) / 2, y))

    out_pins(c, pins)
    n_sites = math.ceil((sp_b.x1 + r["diff.space"] / 2) / H.SITE_WIDTH - 1e-9)
    c.finish(n_sites, pins, bars=["phi3", "phi0", "phi2"])
    return c


def draw_xor2(schematic, cell: str) -> HVCanvas:
    """BN_XOR2_1's strips (two Euler paths whose gates mirror about the middle) on the HV row:

        [OUT pass] riser [BOOT M2 p MPB x MXA phi3 MYN y MPN p] gap [q MQB x MXN VGND MYA y MQN q M7 BOOTB] riser [OUTB pass]
                               phi2   BN     A       AN     B          B      AN        A      BN   phi2

    Every input joins its two gates with one poly bridge across the gap, nested B (innermost), AN,
    A, BN, each with its li1 pin pad in the gap. x and y cross between the chains on met1 (x on the
    track under the phi3 bar, y on the free track above the phi2 bar); each chain's p (q) columns
    are strapped on met1 on the first track above VGND. The phi2 gates at the chains' outer ends
    land on the phi2 bar through a pad on their own leg."""
    chain_a = [("c", "BOOT"), ("g", "M2"), ("c", "p"), ("g", "MPB"), ("c", "x"), ("g", "MXA"), ("c", "phi3"),
               ("g", "MYN"), ("c", "y"), ("g", "MPN"), ("c", "p")]
    chain_b = [("c", "q"), ("g", "MQB"), ("c", "x"), ("g", "MXN"), ("c", "VGND"), ("g", "MYA"), ("c", "y"),
               ("g", "MQN"), ("c", "q"), ("g", "M7"), ("c", "BOOTB")]
    bridges = [("B", "MPN", "MQB"), ("AN", "MYN", "MXN"), ("A", "MXA", "MYA"), ("BN", "MPB", "MQN")]
    straps = [("p", H.met1_track(2)), ("q", H.met1_track(2)), ("x", H.met1_track(3)), ("y", H.met1_track(7))]
    return draw_two_chains(schematic, cell, chain_a, chain_b, bridges, straps=straps, phi2_legs=("M2", "M7"))
