"""Left/right edge profiles of our cells against the sc_hd abutment rules (in the spirit of IHP's
check_abutment.py).  Every number comes from yoboot.template (row facts) or yoboot.template.rules()
(PDKMaster rule values); PROFILE_DEPTH is the one figure the template does not carry.

Rules checked per cell (W = width of the areaid.standardc box, H = template.ROW_HEIGHT):
  box        areaid.standardc and boundary are both exactly (0, 0, W, H); W is a whole number of
             sites (template.SITE_WIDTH); H equals template.ROW_HEIGHT
  rails      met1 covers (0, yc-RAIL_WIDTH/2, W, yc+RAIL_WIDTH/2) for yc = 0 and H, and within
             PROFILE_DEPTH of each edge met1 near the rail (up to a met1 space beyond it) is exactly
             the rail: rails are RAIL_WIDTH tall at the edges
  nwell      within PROFILE_DEPTH of each edge (and anything outside it) nwell is exactly
             NWELL_Y tall, overhanging by NWELL_X_OVERHANG
  nsdm/psdm  within PROFILE_DEPTH of each edge exactly NSDM_Y / PSDM_Y, from the edge inwards
  hvtp       exactly HVTP_Y from each edge inwards and the band whole along VPWR, hvtp.1 (and so
             PROFILE_DEPTH) deep, as every kit cell: a neighbour side by side or diagonally across
             a flipped row meets the band it expects (lvt cells open a bay over their lvtn inside)
  poly       no poly within poly.space/2 of any cell edge
  li1        no li1 other than the li1 rails (LI_RAIL_WIDTH on y=0; on y=H, full width, for cells
             with PMOS, with the li1 joined to it) within li.space of the left or right edge; none
             above LI_TOP_LIMIT
  met1       no met1 other than the rails within template.edge_margin() (half met1.space) of the
             left or right edge: a clock bar there would short a neighbour's of another phase
  poly top   no poly above POLY_TOP_LIMIT
  diff       no diff/tap within diff.space/2 of the left or right edge
  lvtn       at least lvtn.space/2 from every edge of the cell box
  outside    no diff, tap, poly, li1 or met1 left of x=0 or right of x=W

    python -m yoboot.qa.abutment [CELL ...] [--gds-dir build/gds]
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import klayout.db as kdb

from yoboot import template as T

REPO = Path(__file__).resolve().parents[3]
GDS_DIR = REPO / "build" / "gds"
# How deep into the cell the edge profile is taken (um).  Not in yoboot.template: the abutment issue's
# "within 0.2 um of the edge" (wider than every half-space rule below, so it sees them all).
PROFILE_DEPTH = 0.2
FAR = 10.0   # um; "everything beyond the edge"

RULES = ("box", "rails", "nwell", "nsdm", "psdm", "hvtp", "poly", "li1", "met1", "poly top", "diff", "lvtn",
         "outside")


def _um(v: float) -> int:
    return round(v * 1000)


def _region(layout, cell, name) -> kdb.Region:
    li = layout.find_layer(*T.LAYERS[name])
    return kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()


def _fmt(r: kdb.Region) -> str:
    if r.is_empty():
        return "absent"
    b = r.bbox()
    return f"({b.left / 1000:.3f}, {b.bottom / 1000:.3f}, {b.right / 1000:.3f}, {b.top / 1000:.3f})"


def check_cell(gds: Path, name: str) -> dict[str, list[str]]:
    """Problems per rule (an empty list = rule holds)."""
    layout = kdb.Layout()
    layout.read(str(gds))
    if abs(layout.dbu - 0.001) > 1e-12:
        return {"box": [f"dbu {layout.dbu}, expected 0.001"]}
    cell = layout.cell(name)
    if cell is None:
        return {"box": [f"{gds}: no cell {name}"]}
    R = T.rules()
    L = {n: _region(layout, cell, n) for n in
         ("areaid.standardc", "boundary", "met1", "nwell", "nsdm", "psdm", "hvtp", "lvtn", "poly",
          "li1", "diff", "tap")}
    out: dict[str, list[str]] = {r: [] for r in RULES}
    H, site, depth, far = _um(T.ROW_HEIGHT), _um(T.SITE_WIDTH), _um(PROFILE_DEPTH), _um(FAR)

    # box
    area = L["areaid.standardc"]
    if area.is_empty():
        out["box"].append("no areaid.standardc")
        return out
    W = area.bbox().width()
    box = kdb.Region(kdb.Box(0, 0, W, H))
    for n in ("areaid.standardc", "boundary"):
        if not (L[n] ^ box).is_empty():
            out["box"].append(f"{n} is {_fmt(L[n])}, not the cell box (0, 0, {W / 1000:.3f}, {H / 1000:.3f})")
    if W % site:
        out["box"].append(f"width {W / 1000:.3f} is not a multiple of the site {T.SITE_WIDTH}")
    if area.bbox().height() != H:
        out["box"].append(f"height {area.bbox().height() / 1000:.3f}, row is {T.ROW_HEIGHT}")

    # the two edge windows, each reaching from FAR outside the cell to PROFILE_DEPTH inside it
    windows = {"left": kdb.Box(-far, -far, depth, H + far),
               "right": kdb.Box(W - depth, -far, W + far, H + far)}

    def inside_from_edge(side: str, y0: float, y1: float, overhang: float = 0.0) -> kdb.Region:
        """Expected profile in a window: band y0..y1 from `overhang` outside the edge to the depth."""
        if side == "left":
            return kdb.Region(kdb.Box(-_um(overhang), _um(y0), depth, _um(y1)))
        return kdb.Region(kdb.Box(W - depth, _um(y0), W + _um(overhang), _um(y1)))

    # rails
    rw, gap = _um(T.RAIL_WIDTH) // 2, _um(R["m1.space"])
    for yc, rail_name in ((0, "VGND"), (H, "VPWR")):
        rail = kdb.Region(kdb.Box(0, yc - rw, W, yc + rw))
        if not (rail - L["met1"]).is_empty():
            out["rails"].append(f"{rail_name} met1 rail does not cover {_fmt(rail)}: missing "
                                f"{_fmt(rail - L['met1'])}")
        for side, win in windows.items():
            band = kdb.Region(win) & kdb.Region(kdb.Box(-far, yc - rw - gap, W + far, yc + rw + gap))
            got, want = L["met1"] & band, rail & band
            if not (got ^ want).is_empty():
                out["rails"].append(f"{rail_name} rail at the {side} edge is {_fmt(got)}, "
                                    f"not {T.RAIL_WIDTH} tall on y={yc / 1000:g} ({_fmt(want)})")

    # wells and implants at the edges
    for layer, (y0, y1), ov in (("nwell", T.NWELL_Y, T.NWELL_X_OVERHANG), ("nsdm", T.NSDM_Y, 0.0),
                                ("psdm", T.PSDM_Y, 0.0)):
        for side, win in windows.items():
            got, want = L[layer] & kdb.Region(win), inside_from_edge(side, y0, y1, ov)
            if not (got ^ want).is_empty():
                out[layer].append(f"{layer} at the {side} edge is {_fmt(got)},"
                                  f" not {_fmt(want)}")
    # the kit's hvtp band at both edges and along VPWR
    for side, win in windows.items():
        got, want = L["hvtp"] & kdb.Region(win), inside_from_edge(side, *T.HVTP_Y)
        if not (got ^ want).is_empty():
            out["hvtp"].append(f"hvtp at the {side} edge is {_fmt(got)}, not {_fmt(want)}")
    along_vpwr = kdb.Region(kdb.Box(0, _um(T.HVTP_Y[1] - R["hvtp.width"]), W, _um(T.HVTP_Y[1])))
    if not (along_vpwr - L["hvtp"]).is_empty():
        out["hvtp"].append(f"hvtp band along VPWR missing at {_fmt(along_vpwr - L['hvtp'])}")
    # cells with PMOS (diffusion in nwell and psdm) carry the kit's li1 VPWR rail profile
    has_pmos = not (L["diff"] & L["nwell"] & L["psdm"]).is_empty()

    # keep-outs: (rule, region, distance from the edges, which edges)
    li_rail = kdb.Region(kdb.Box(0, -_um(T.LI_RAIL_WIDTH) // 2, W, _um(T.LI_RAIL_WIDTH) // 2))
    # a cell with PMOS may draw the li1 VPWR rail too (full width, as the kit cells): then li1 joined
    # to it is VPWR, merging with the flipped row's rail, and is exempt like the rail itself
    vpwr_rail = kdb.Region(kdb.Box(0, H - _um(T.LI_RAIL_WIDTH) // 2, W, H + _um(T.LI_RAIL_WIDTH) // 2))
    if has_pmos and (vpwr_rail - L["li1"]).is_empty():
        li_rail = li_rail + L["li1"].interacting(vpwr_rail)
    met1_rails = kdb.Region()
    for yc in (0, H):
        met1_rails.insert(kdb.Box(0, yc - rw, W, yc + rw))
    keepouts = (
        ("poly", L["poly"], R["poly.space"] / 2, "lrbt"),
        ("li1", L["li1"] - li_rail, R["li.space"], "lr"),
        ("met1", L["met1"] - met1_rails, T.edge_margin(), "lr"),
        ("diff", L["diff"] + L["tap"], R["diff.space"] / 2, "lr"),
        ("lvtn", L["lvtn"], R["lvtn.space"] / 2, "lrbt"),
    )
    for rule, region, dist, edges in keepouts:
        d = _um(dist)
        zones = {"left": kdb.Box(-far, -far, d, H + far), "right": kdb.Box(W - d, -far, W + far, H + far),
                 "bottom": kdb.Box(-far, -far, W + far, d), "top": kdb.Box(-far, H - d, W + far, H + far)}
        for side, zone in zones.items():
            if side[0] not in edges:
                continue
            hit = region & kdb.Region(zone)
            if not hit.is_empty():
                out[rule].append(f"{rule} within {dist:g} of the {side} edge at {_fmt(hit)}")
    for rule, region, limit in (("li1", L["li1"] - li_rail, T.LI_TOP_LIMIT), ("poly top", L["poly"], T.POLY_TOP_LIMIT)):
        hit = region & kdb.Region(kdb.Box(-far, _um(limit), W + far, H + far))
        # the li1 rail (VGND only) is at the bottom, so anything above the limit is a problem
        if not hit.is_empty():
            out[rule].append(f"{rule.split()[0]} above {limit} at {_fmt(hit)}")

    # nothing drawn beyond the left/right edges
    beyond = kdb.Region(kdb.Box(-far, -far, 0, H + far)) + kdb.Region(kdb.Box(W, -far, W + far, H + far))
    for layer in ("diff", "tap", "poly", "li1", "met1"):
        hit = L[layer] & beyond
        if not hit.is_empty():
            out["outside"].append(f"{layer} outside the cell box at {_fmt(hit)}")
    return out


def table(results: dict[str, dict[str, list[str]]]) -> str:
    short = {r: r.replace("poly top", "ptop")[:6] for r in RULES}
    head = f"{'cell':16s} " + " ".join(f"{short[r]:>6s}" for r in RULES) + "  verdict"
    lines = [head]
    for cell, res in results.items():
        marks = " ".join(f"{('ok' if not res.get(r) else str(len(res[r])) + ' x'):>6s}" for r in RULES)
        lines.append(f"{cell:16s} {marks}  {'PASS' if not any(res.values()) else 'FAIL'}")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", help="default: every build/gds/*.gds")
    ap.add_argument("--gds-dir", type=Path, default=GDS_DIR)
    a = ap.parse_args(argv)
    cells = a.cells or sorted(p.stem for p in a.gds_dir.glob("*.gds"))
    if not cells:
        print(f"[abutment] no GDS in {a.gds_dir}", file=sys.stderr)
        return 1
    t0 = time.time()
    results = {}
    for i, cell in enumerate(cells, 1):
        res = check_cell(a.gds_dir / f"{cell}.gds", cell)
        results[cell] = res
        n = sum(len(v) for v in res.values())
        print(f"[abutment] {i}/{len(cells)} {cell}: {len(RULES)} rules, {n} problems, {len(cells) - i} left")
        for rule, problems in res.items():
            for p in problems:
                print(f"[abutment]   {cell} {rule}: {p}")
    print(table(results))
    bad = [c for c, r in results.items() if any(r.values())]
    print(f"[abutment] {len(results)} cells, {len(bad)} failing, {time.time() - t0:.1f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
