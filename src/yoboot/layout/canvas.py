"""A small sc_hd-row canvas for NMOS-only BNCRL cells, drawn with gdstk on the kit's layers.

Why not c4m-flexcell: its ActiveColumnsCell assumes a static pull-up/pull-down column pair,
li-only rails and in-cell taps; BN cells are NMOS chains with power clocks on met1 bars.
Rule values come from PDKMaster (yoboot.template.rules()), row facts from yoboot.template.

Devices sit in horizontal diffusion strips in the lower (p-substrate) half; poly gates run up
into the upper half, where they meet li1 pads, and met1 bars carry the power clocks.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import gdstk

from .. import template as T
from ..gdsout import write_gdstk


def _r(v: float) -> float:
    return T.snap(v)


def _up(v: float) -> float:
    """v rounded up to the grid (a keep-out never shrinks)."""
    return _r(math.ceil(round(v / T.GRID, 6)) * T.GRID)


def _down(v: float) -> float:
    return _r(math.floor(round(v / T.GRID, 6)) * T.GRID)


@dataclass
class Gate:
    name: str
    x0: float          # left edge of the poly gate
    length: float
    y0: float          # diffusion bottom
    y1: float          # diffusion top

    @property
    def xc(self) -> float:
        return _r(self.x0 + self.length / 2)

    @property
    def x1(self) -> float:
        return _r(self.x0 + self.length)


@dataclass
class Column:
    """A source/drain region of a strip; `net` is None for an uncontacted node."""
    net: str | None
    xc: float
    y0: float
    y1: float


@dataclass
class Strip:
    gates: list[Gate] = field(default_factory=list)
    columns: list[Column] = field(default_factory=list)
    x0: float = 0.0
    x1: float = 0.0


class Canvas:
    def __init__(self, name: str):
        self.name = name
        self.cell = gdstk.Cell(name)
        self.rule = T.rules()
        self.gates: dict[str, Gate] = {}
        self.contacts: dict[str, list[Column]] = {}
        self.strips: list[Strip] = []
        self.width = 0.0

    # -- primitives ----------------------------------------------------------------------
    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        lay, dt = T.LAYERS[layer]
        x0, x1 = sorted((_r(x0), _r(x1)))
        y0, y1 = sorted((_r(y0), _r(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))

    def label(self, layer: str, text: str, x: float, y: float) -> None:
        lay, dt = T.LAYERS[layer]
        self.cell.add(gdstk.Label(text, (_r(x), _r(y)), layer=lay, texttype=dt))

    def square(self, layer: str, xc: float, yc: float, size: float) -> None:
        h = size / 2
        self.rect(layer, xc - h, yc - h, xc + h, yc + h)

    # -- devices -------------------------------------------------------------------------
    def strip(self, x0: float, y0: float, width: float, items: list[tuple]) -> Strip:
        """Lay a diffusion strip from x0. items: ("c", net) contacted S/D, ("n", net) uncontacted
        S/D, ("g", name, L) gate, ("x", dx) dx more diffusion after a contact (before the next
        gate's contact-to-gate space), ("j", net, width, span) an uncontacted S/D `span` long
        between two gates where the strip changes to `width`: the step stands poly.diff.space off
        the narrower side's gate (whose poly rises beside the wider diffusion), and the wider side
        keeps gate.sd.ext (poly.7) past its gate. Returns the strip (right edge in .x1)."""
        r = self.rule
        lic = r["licon.width"]
        s = Strip(x0=x0)
        x = x0
        prev = None
        pieces = [(x0, width)]          # (x where the strip takes this width, width)
        for it in items:
            kind = it[0]
            y1 = _r(y0 + pieces[-1][1])
            if kind == "x":
                x += it[1]
                continue
            if kind == "c":
                # a contact at a strip end sits 0.04 inside the diffusion, between gates 0.055 off each
                x += r["licon.diff.enc"] if prev is None else r["licon.gate.space"]
                col = Column(it[1], _r(x + lic / 2), y0, y1)
                s.columns.append(col)
                self.contacts.setdefault(it[1], []).append(col)
                x += lic
            elif kind == "n":
                x += r["poly.space"]
                s.columns.append(Column(None, _r(x - r["poly.space"] / 2), y0, y1))
            elif kind == "j":
                _, net, new_w, span = it
                old_w = pieces[-1][1]
                if prev != "g" or span < r["poly.space"]:
                    raise SystemExit(f"{self.name}: a width step ({net}) stands between two gates, "
                                     f">= {r['poly.space']} long")
                # the step: poly.diff.space before the next gate if the strip narrows, after this one if
                # it widens; the wider side then extends gate.sd.ext past its own gate
                step = x + span - r["poly.diff.space"] if new_w < old_w else x + r["poly.diff.space"]
                wide_ext = step - x if new_w < old_w else x + span - step
                if wide_ext < r["gate.sd.ext"] - 1e-9:
                    raise SystemExit(f"{self.name}: width step in {net} leaves {wide_ext:.3f} of diffusion "
                                     f"past the wider gate (gate.sd.ext {r['gate.sd.ext']})")
                s.columns.append(Column(None, _r(x + span / 2), y0, _r(y0 + max(old_w, new_w))))
                pieces.append((_r(step), new_w))
                x += span
            elif kind == "g":
                if prev == "c":
                    x += r["licon.gate.space"]
                g = Gate(it[1], _r(x), it[2], y0, y1)
                s.gates.append(g)
                self.gates[g.name] = g
                x += it[2]
            prev = kind
        x += r["licon.diff.enc"]
        s.x1 = _r(x)
        ends = [p[0] for p in pieces[1:]] + [s.x1]
        for (px, pw), pend in zip(pieces, ends):
            self.rect("diff", px, y0, pend, y0 + pw)
        for g in s.gates:
            self.rect("poly", g.x0, y0 - r["poly.endcap"], g.x1, g.y1)
        for c in s.columns:
            if c.net is not None:
                self.diff_contacts(c)
        self.strips.append(s)
        return s

    def diff_contacts(self, c: Column) -> None:
        """As many licons as fit in the column, li1 over them 0.08 past the end ones (li.5),
        kept 0.17 clear of the li1 VGND rail."""
        r = self.rule
        lic, sp = r["licon.width"], r["licon.space"]
        enc = 0.06                      # licon.5c
        li_end = r["licon.li.enc_end"]  # li.5
        lo = max(c.y0 + enc, T.LI_RAIL_WIDTH / 2 + r["li.space"] + li_end)
        hi = c.y1 - enc
        n = max(1, int((hi - lo + sp) // (lic + sp)))
        span = n * lic + (n - 1) * sp
        ys = max(lo, c.y0 + (c.y1 - c.y0 - span) / 2)
        if ys + span > hi + 1e-9:
            raise SystemExit(f"{self.name}: contact column {c.net} at x={c.xc} does not fit")
        for i in range(n):
            yc = ys + lic / 2 + i * (lic + sp)
            self.square("licon1", c.xc, yc, lic)
        c.li_y0, c.li_y1 = _r(ys - li_end), _r(ys + span + li_end)
        self.rect("li1", c.xc - lic / 2, c.li_y0, c.xc + lic / 2, c.li_y1)

    # -- gate pads and poly routing ------------------------------------------------------
    def poly_up(self, gate: Gate, y: float) -> None:
        """Extend a gate's poly from the diffusion top up to y."""
        self.rect("poly", gate.x0, gate.y1, gate.x1, y)

    def poly_pad(self, xc: float, yc: float, li_dx: tuple[float, float] | None = None) -> None:
        """licon on poly at (xc, yc) with poly, npc and li1 around it.
        li_dx: li1 extent in x relative to xc (defaults to the 0.08 end enclosure both ways)."""
        r = self.rule
        lic = r["licon.width"]
        h = lic / 2
        pe = r["licon.poly.enc"]
        pe_end = r["licon.poly.enc_end"]
        self.square("licon1", xc, yc, lic)
        self.rect("poly", xc - h - pe_end, yc - h - pe, xc + h + pe_end, yc + h + pe)
        ne = r["npc.licon.enc"]
        self.rect("npc", xc - h - ne, yc - h - ne, xc + h + ne, yc + h + ne)
        le = r["licon.li.enc_end"]
        dx0, dx1 = li_dx if li_dx else (-h - le, h + le)
        self.rect("li1", xc + dx0, yc - h, xc + dx1, yc + h)

    def npc_around(self, pads: list[tuple[float, float]]) -> None:
        """NPC around poly licons at `pads` (centres), boxes closer than npc.space (0.27) merged into
        their bounding box until none are, since two NPC shapes may not stand closer than that."""
        ne = self.rule["licon.width"] / 2 + self.rule["npc.licon.enc"]
        boxes = [[x - ne, y - ne, x + ne, y + ne] for x, y in pads]
        merged = True
        while merged:
            merged = False
            for i in range(len(boxes)):
                for j in range(i + 1, len(boxes)):
                    a, b = boxes[i], boxes[j]
                    dx = max(a[0] - b[2], b[0] - a[2], 0)
                    dy = max(a[1] - b[3], b[1] - a[3], 0)
                    if math.hypot(dx, dy) < 0.27:
                        boxes[i] = [min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])]
                        del boxes[j]
                        merged = True
                        break
                if merged:
                    break
        for bx in boxes:
            self.rect("npc", *bx)

    def gate_bridge(self, left: Gate, right: Gate, y: float, contact_x: float) -> None:
        """Join two gates in poly at height y (over whatever lies between them) and land a
        licon+mcon on the bridge at contact_x, onto the met1 bar or line at y."""
        r = self.rule
        h, pe = r["licon.width"] / 2, r["licon.poly.enc"]
        for gate in (left, right):
            self.poly_up(gate, y + h + pe)
        self.rect("poly", left.x0, y - h - pe, right.x1, y + h + pe)
        self.poly_pad(contact_x, y)
        self.mcon(contact_x, y)

    def mcon(self, xc: float, yc: float) -> None:
        """mcon with its li1 landing (0.17 square) and met1 enclosure 0.06 along x, 0.03 along y."""
        r = self.rule
        m = r["mcon.width"]
        h = m / 2
        self.square("mcon", xc, yc, m)
        self.square("li1", xc, yc, m)
        self.rect("met1", xc - h - r["mcon.m1.enc_end"], yc - h - r["mcon.m1.enc"],
                  xc + h + r["mcon.m1.enc_end"], yc + h + r["mcon.m1.enc"])

    # -- row furniture ---------------------------------------------------------------------
    def lvt_edge_clearance(self, gate: Gate) -> float:
        """How far a cell edge must stay from an lvt gate: the gate's lvtn (lvtn.4b) keeps lvtn.9 from
        the kit's hvtp band, which this cell keeps at its edge hvtp.1 wide (and a neighbour brings)."""
        r = self.rule
        dy = max(0.0, T.HVTP_Y[0] - (gate.y1 + r["lvtn.gate.enc"]))
        dx = math.sqrt(max(0.0, r["lvtn.hvtp.space"] ** 2 - dy * dy))
        return _up(r["lvtn.gate.enc"] + dx + r["hvtp.width"])

    def sites(self, right: float) -> int:
        """Sites for an lvt cell whose own shapes end at x=right, its gates clear of the right edge."""
        need = [right] + [g.x1 + self.lvt_edge_clearance(g) for g in self.gates.values()]
        return math.ceil(max(need) / T.SITE_WIDTH - 1e-9)

    def lvt_implant(self) -> list:
        """lvtn over every gate (lvtn.4b enclosure), gaps narrower than lvtn.2 closed."""
        r = self.rule
        e, half = r["lvtn.gate.enc"], r["lvtn.space"] / 2
        boxes = [gdstk.rectangle((g.x0 - e, g.y0 - e), (g.x1 + e, g.y1 + e)) for g in self.gates.values()]
        grown = gdstk.offset(boxes, half, join="miter", use_union=True)
        return gdstk.offset(grown, -half, join="miter", use_union=True)

    def hvtp_band(self, w: float, lvtn: list) -> list[tuple[float, float, float, float]]:
        """The kit's hvtp band (template.HVTP_Y, full width), with a bay over the lvt devices that
        keeps lvtn.9 from their lvtn; the band stays whole at both edges and along VPWR, each piece
        hvtp.1 wide, so a neighbour on any side meets the profile of a kit cell."""
        r = self.rule
        y0, y1 = T.HVTP_Y
        band = gdstk.rectangle((0, y0), (w, y1))
        keep = gdstk.offset(lvtn, r["lvtn.hvtp.space"], join="round", tolerance=720)
        inside = gdstk.boolean(keep, band, "and")
        if not inside:
            return [(0, y0, w, y1)]
        xs = [p[0] for poly in inside for p in poly.points]
        ys = [p[1] for poly in inside for p in poly.points]
        bx0, bx1, by1 = _down(min(xs)), _up(max(xs)), _up(max(ys))
        hw = r["hvtp.width"]
        if bx0 < hw - 1e-9 or w - bx1 < hw - 1e-9 or y1 - by1 < hw - 1e-9:
            raise SystemExit(f"{self.name}: lvt devices too near the edge for the kit's hvtp band "
                             f"(bay {bx0:g}..{bx1:g} x {y0:g}..{by1:g} in a cell {w:g} wide; the band keeps "
                             f"{hw:g} at each edge and along VPWR): widen the cell or move them in")
        return [(0, y0, bx0, y1), (bx1, y0, w, y1), (bx0, by1, bx1, y1)]

    def finish(self, n_sites: int, pins: dict[str, tuple[str, tuple[float, float]]],
               bars: list, lvt: bool = False, notch: bool = False) -> None:
        """Rails, wells, implants, clock bars, markers and pin labels.
        pins: name -> (layer, (x, y)) of a point on the pin's shape; bars: clock bar names (as wide as
        the edge margin allows) or (name, x0, x1) segments; lvt: the cell's gates are nfet_01v8_lvt
        (lvtn over them, a bay in the hvtp band); notch: open the p-substrate notch in the upper half
        (see template.NWELL_STUB_INNER_X)."""
        w = _r(n_sites * T.SITE_WIDTH)
        self.width = w
        H = T.ROW_HEIGHT
        rw = T.RAIL_WIDTH / 2
        self.rect("met1", 0, -rw, w, rw)
        self.rect("met1", 0, H - rw, w, H + rw)
        self.rect("li1", 0, -T.LI_RAIL_WIDTH / 2, w, T.LI_RAIL_WIDTH / 2)
        for k in range(n_sites):
            self.square("mcon", T.TRACK_X_OFFSET + k * T.TRACK_X_PITCH, 0, self.rule["mcon.width"])
        ov, top = T.NWELL_X_OVERHANG, T.NWELL_Y[1]
        self.rect("nsdm", 0, T.NSDM_Y[0], w, T.NSDM_Y[1])
        if notch:
            xs = T.NWELL_STUB_INNER_X
            for x0, x1 in ((-ov, xs), (w - xs, w + ov)):
                self.rect("nwell", x0, T.NWELL_Y[0], x1, top)
                self.rect("psdm", max(x0, 0), T.PSDM_Y[0], min(x1, w), top)
            self.rect("nwell", -ov, T.NWELL_STRIP_Y0, w + ov, top)
            self.rect("psdm", 0, T.NWELL_STRIP_Y0, w, top)
        else:
            self.rect("nwell", -ov, T.NWELL_Y[0], w + ov, top)
            self.rect("psdm", 0, T.PSDM_Y[0], w, top)
        lvtn = self.lvt_implant() if lvt else []
        lay, dt = T.LAYERS["lvtn"]
        for poly in lvtn:
            self.cell.add(gdstk.Polygon([(_r(x), _r(y)) for x, y in poly.points], layer=lay, datatype=dt))
        for box in self.hvtp_band(w, lvtn):
            self.rect("hvtp", *box)
        m = T.edge_margin()
        spans = {}
        for b in bars:
            # a bar is as wide as the edge margin allows, or (name, x0, x1): a segment that leaves met1
            # on its track free for the cell's own routing beside it
            name, x0, x1 = (b, m, w - m) if isinstance(b, str) else b
            if not m - 1e-9 <= x0 < x1 <= w - m + 1e-9:
                raise SystemExit(f"{self.name}: clock bar {name} span {x0}..{x1} is outside {m}..{w - m} "
                                 f"(the edge margin)")
            spans[name] = (_r(x0), _r(x1))
        self.draw_bars(spans)
        self.rect("areaid.standardc", 0, 0, w, H)
        self.rect("boundary", 0, 0, w, H)
        # power pins as sc_hd: labels on the rails, VPB on nwell, VNB on the substrate
        self.rect("met1.pin", 0, -rw, w, rw)
        self.label("met1.label", "VGND", w / 2, 0)
        self.rect("met1.pin", 0, H - rw, w, H + rw)
        self.label("met1.label", "VPWR", w / 2, H)
        self.rect("nwell.pin", 0.145, H - 0.085, 0.315, H + 0.085)
        self.label("nwell.label", "VPB", 0.23, H)
        self.rect("pwell.pin", 0.145, -0.085, 0.315, 0.085)
        self.label("pwell.label", "VNB", 0.23, 0)
        for name, (layer, (x, y)) in pins.items():
            self.label(f"{layer}.label", name, x, y)

    # -- clock bars and their via windows ---------------------------------------------------------
    def draw_bars(self, spans: dict[str, tuple[float, float]]) -> None:
        """Clock bars as pin met1, each with a via window (via_window), lowest bar first."""
        bh = T.CLOCK_BAR_HEIGHT / 2
        for name, (x0, x1) in spans.items():
            y = T.CLOCK_BAR_Y[name]
            self.rect("met1", x0, y - bh, x1, y + bh)
            self.rect("met1.pin", x0, y - bh, x1, y + bh)
        self.clear_pin_vias()
        self.windows = {}
        for name in sorted(spans, key=T.CLOCK_BAR_Y.get):
            x0, x1 = spans[name]
            y = T.CLOCK_BAR_Y[name]
            pad = self.via_window(name, (x0, y - bh, x1, y + bh))
            self.windows[name] = pad
            self.label("met1.label", name, (pad[0] + pad[2]) / 2, y)

    def via_window(self, name: str, bar: tuple[float, float, float, float]) -> tuple:
        """Widen a bar into a via1 pad (template.VIA1_PAD) on a met2 track, so a met2 stripe or wire
        takes a via on it inside the cell.  The pad overlaps the bar (past a short segment's end if need
        be), stays inside the edge margin and keeps met1.space from every other net's met1; met1 above or
        below it gives way by a notch where it carries no mcon and keeps met1.width.  Of all tracks and
        heights the one nearest the middle of the bar's contacts wins, then the least notching."""
        r = self.rule
        space, width = r["m1.space"], r["m1.width"]
        pad_w, pad_h = T.VIA1_PAD
        m = T.edge_margin()
        H = T.ROW_HEIGHT
        lay, dt = T.LAYERS["met1"]
        merged = gdstk.boolean([p for p in self.cell.polygons if (p.layer, p.datatype) == (lay, dt)], [], "or")
        own = [p for p in merged if gdstk.boolean(p, gdstk.rectangle(bar[:2], bar[2:]), "and")]
        others = [p for p in merged if not any(p is o for o in own)]
        cuts = [p.bounding_box() for p in self.cell.polygons if (p.layer, p.datatype) == T.LAYERS["mcon"]]
        enc_x, enc_y = r["mcon.m1.enc_end"], r["mcon.m1.enc"]

        def box(b):
            return gdstk.rectangle((b[0], b[1]), (b[2], b[3]))

        def near(b, bb, d):
            (x0, y0), (x1, y1) = bb
            return x0 < b[2] + d and x1 > b[0] - d and y0 < b[3] + d and y1 > b[1] - d

        best = None
        # where the phase arrives, nearest the middle of the contacts the bar feeds (the least bar
        # resistance to the farthest of them); the pad stays above the pin-access level's via pads
        mine = [(c[0][0] + c[1][0]) / 2 for c in cuts if near(bar, c, 0)]
        mid = (min(mine) + max(mine)) / 2 if mine else (bar[0] + bar[2]) / 2
        lo = max(bar[3] - pad_h, T.PIN_VIA_CLEAR_Y)
        hi = max(bar[1], lo)
        ys = [_r(lo + k * T.GRID) for k in range(int(round((hi - lo) / T.GRID)) + 1)]
        n_tracks = int(self.width / T.TRACK_X_PITCH) + 1
        for xv in (T.TRACK_X_OFFSET + k * T.TRACK_X_PITCH for k in range(n_tracks)):
            for y0 in ys:
                pad = (_r(xv - pad_w / 2), y0, _r(xv + pad_w / 2), _r(y0 + pad_h))
                if pad[2] <= bar[0] + 1e-9 or pad[0] >= bar[2] - 1e-9 or pad[0] < m - 1e-9 \
                        or pad[2] > self.width - m + 1e-9:
                    continue
                if any(near(pad, ((w[0], w[1]), (w[2], w[3])), space - 1e-9) for w in self.windows.values()):
                    continue
                keepout = gdstk.offset(box(pad), space - 1e-4, join="round", tolerance=720)
                notches, depth, ok = [], 0.0, True
                for P in others:
                    if not near(pad, P.bounding_box(), space):
                        continue
                    if not gdstk.boolean(P, keepout, "and"):
                        continue
                    part = gdstk.boolean(P, box((pad[0] - space, -1, pad[2] + space, H + 1)), "and")
                    ys_p = [q[1] for poly in part for q in poly.points]
                    above = min(ys_p) >= pad[3] - 1e-9
                    if not above and max(ys_p) > pad[1] + 1e-9:
                        ok = False                  # beside the pad: nothing to notch
                        break
                    g = min(ys_p) - pad[3] if above else pad[1] - max(ys_p)
                    d = space   # met1.space past the pad's corners along x too, whatever metric a checker uses
                    cut = (pad[0] - d, pad[3], pad[2] + d, _r(pad[3] + space)) if above else \
                        (pad[0] - d, _r(pad[1] - space), pad[2] + d, pad[1])
                    # what is cut must be one plain stretch of line, hold no mcon's enclosure and keep
                    # met1.width
                    strip = gdstk.boolean(P, box((cut[0], -1, cut[2], H + 1)), "and")
                    if len(strip) != 1:
                        ok = False
                        break
                    (sx0, sy0), (sx1, sy1) = strip[0].bounding_box()
                    remain = sy1 - cut[3] if above else cut[1] - sy0
                    if abs(strip[0].area() - (sx1 - sx0) * (sy1 - sy0)) > 1e-6 or remain < width - 1e-9 \
                            or any(near(cut, ((c[0][0] - enc_x, c[0][1] - enc_y), (c[1][0] + enc_x, c[1][1] + enc_y)), 0)
                                   for c in cuts):
                        ok = False
                        break
                    rest = gdstk.boolean(P, box(cut), "not")
                    if gdstk.boolean(rest, keepout, "and"):
                        ok = False
                        break
                    notches.append(cut)
                    depth += space - g
                if not ok:
                    continue
                cost = (round(abs(xv - mid), 4), len(notches), round(depth, 4), y0)
                if best is None or cost < best[0]:
                    best = (cost, pad, notches)
        if best is None:
            raise SystemExit(f"{self.name}: no via window on clock bar {name} ({bar[0]:g}..{bar[2]:g}): "
                             "free a met2 track over it")
        _, pad, notches = best
        for layer in ("met1", "met1.pin"):
            l, d = T.LAYERS[layer]
            for cut in notches:
                for poly in [p for p in self.cell.polygons if (p.layer, p.datatype) == (l, d)]:
                    if near(cut, poly.bounding_box(), 0) and gdstk.boolean(poly, box(cut), "and"):
                        self.cell.remove(poly)
                        for piece in gdstk.boolean(poly, box(cut), "not", layer=l, datatype=d):
                            self.cell.add(piece)
            self.rect(layer, *pad)
        return pad

    def pin_shape(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        self.rect(f"{layer}.pin", x0, y0, x1, y1)

    def clear_pin_vias(self) -> None:
        """Lift the bottom of met1 on the phi3 level to template.PIN_VIA_CLEAR_Y, so that a via1 fits on
        the pin-access track below it (the router's way out of lower-half pins), then give back every
        mcon its met1 enclosure."""
        r = self.rule
        lo, hi = T.CLOCK_BAR_Y["phi3"] - T.CLOCK_BAR_HEIGHT / 2, T.PIN_VIA_CLEAR_Y
        m1 = [T.LAYERS["met1"], T.LAYERS["met1.pin"]]
        for poly in list(self.cell.polygons):
            if (poly.layer, poly.datatype) not in m1:
                continue
            (x0, y0), (x1, y1) = poly.bounding_box()
            if lo - 1e-6 <= y0 < hi - 1e-6 and y1 - hi >= r["m1.width"] and len(poly.points) == 4:
                self.cell.remove(poly)
                self.cell.add(gdstk.rectangle((x0, hi), (x1, y1), layer=poly.layer, datatype=poly.datatype))
        lay, dt = T.LAYERS["mcon"]
        h = r["mcon.width"] / 2
        for poly in list(self.cell.polygons):
            if (poly.layer, poly.datatype) != (lay, dt):
                continue
            (x0, y0), (x1, y1) = poly.bounding_box()
            if y1 + r["mcon.m1.enc"] > lo - 1e-6 and y0 - r["mcon.m1.enc"] < hi:
                xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
                self.rect("met1", xc - h - r["mcon.m1.enc_end"], yc - h - r["mcon.m1.enc"],
                          xc + h + r["mcon.m1.enc_end"], yc + h + r["mcon.m1.enc"])

    def write(self, path: str) -> None:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(self.cell)
        write_gdstk(lib, path)
