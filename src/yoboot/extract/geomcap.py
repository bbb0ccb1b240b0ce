"""First-order capacitance bounds of one net from its layout and the kit's Magic tech file values.

An estimate independent of Magic's extractor, to judge an extracted node capacitance: KLayout
traces the net (diff/poly/licon/li1/mcon/met1/via/met2 of the GDS), then

* lower bound: the area terms alone (poly over field to substrate, li1 over field to substrate,
  li1 over another net's poly, met1 over the net's poly, gates and li1);
* upper bound: the area terms, every field-poly and li1 edge at its full perimeter (fringe) value
  to substrate, every met1 / li1 edge of another net lying over the net at its full side-overlap
  value, the net's own edges under met1, and same-layer sidewalls at their distance: no shielding
  between these terms, so each is counted at its largest.

Values (aF/um2, aF/um) are those of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, extract
section (defaultareacap / defaultperimeter / defaultoverlap / defaultsideoverlap / defaultsidewall).
Diffusion has no parasitic capacitance there (the device models take it from AS/AD/PS/PD), and
gates belong to the devices, so both are left out of the substrate terms.

    python -m yoboot.extract.geomcap GDS CELL X Y     (X Y: a point on the net's diffusion or li1, um)
"""
from __future__ import annotations

import argparse
from pathlib import Path

import klayout.db as db

# sky130A.tech, extract section (nominal)
POLY_AREA, POLY_PERIM, POLY_SIDEWALL = 106.13, 55.27, 16.0
LI_AREA, LI_PERIM, LI_SIDEWALL, LI_SIDEWALL_AT = 36.99, 40.70, 25.5, 0.14
LI_OVER_POLY, LI_EDGE_OVER_POLY = 94.16, 51.85
M1_OVER_POLY, M1_EDGE_OVER_POLY, POLY_EDGE_UNDER_M1 = 44.81, 46.72, 16.69
M1_OVER_LI, M1_EDGE_OVER_LI, LI_EDGE_UNDER_M1 = 114.20, 59.50, 34.70
POLY_SPACE = 0.21                  # poly.2: the distance the poly sidewall value stands for
HALO = 0.5                         # um: same-layer neighbours farther away are not counted

GDS_LAYERS = {"diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20),
              "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20)}


def terms(gds: Path, cell: str, x: float, y: float) -> tuple[dict[str, float], dict[str, float]]:
    """(area terms, edge terms) in aF for the net through the point (x, y) on diffusion or li1."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    L = {n: l2n.make_layer(ly.layer(*ld), n) for n, ld in GDS_LAYERS.items()}
    gate = L["poly"] & L["diff"]
    sd = L["diff"] - L["poly"]
    fpoly = L["poly"] - L["diff"]
    for name, r in (("sd", sd), ("gate", gate), ("fpoly", fpoly)):
        l2n.register(r, name)
    for r in (sd, gate, fpoly, L["licon"], L["li1"], L["mcon"], L["met1"], L["via"], L["met2"]):
        l2n.connect(r)
    for a, b in ((fpoly, gate), (sd, L["licon"]), (fpoly, L["licon"]), (L["licon"], L["li1"]),
                 (L["li1"], L["mcon"]), (L["mcon"], L["met1"]), (L["met1"], L["via"]), (L["via"], L["met2"])):
        l2n.connect(a, b)
    l2n.extract_netlist()
    net = l2n.probe_net(sd, db.DPoint(x, y)) or l2n.probe_net(L["li1"], db.DPoint(x, y))
    if net is None:
        raise SystemExit(f"no diffusion or li1 net at ({x}, {y})")
    um = ly.dbu
    shapes = lambda r: l2n.shapes_of_net(net, r, True).merged()
    layer = lambda n: db.Region(db.RecursiveShapeIterator(ly, top, ly.layer(*GDS_LAYERS[n]))).merged()
    a = lambda r: r.area() * um * um
    length = lambda e: e.length() * um
    poly_all, diff_all, li_all, m1_all = layer("poly"), layer("diff"), layer("li1"), layer("met1")
    fp, gt, li, m1 = shapes(fpoly), shapes(gate), shapes(L["li1"]), shapes(L["met1"])
    poly_net = (fp + gt).merged()
    m1_other, li_other, poly_other = m1_all - m1, li_all - li, poly_all - poly_net
    field_poly_edges = poly_net.edges().outside_part(diff_all)      # real poly edges, not gate ends
    area = {
        "poly over field to substrate": a(fp) * POLY_AREA,
        "li1 over field to substrate": a(li - poly_all - diff_all) * LI_AREA,
        "li1 over another net's poly": a((li & poly_all) - poly_net) * LI_OVER_POLY,
        "other met1 over the net's field poly": a((fp & m1_other) - li_all) * M1_OVER_POLY,
        "other met1 over the net's gates": a((gt & m1_other) - li_all) * M1_OVER_POLY,
        "other met1 over the net's li1": a(li & m1_other) * M1_OVER_LI,
    }

    def sidewall(own: db.Region, other: db.Region, c: float, d0: float) -> float:
        pairs = own.separation_check(other, int(HALO / um), False, db.Metrics.Projection)
        return sum(c * min(p.first.length(), p.second.length()) * um * d0 / max(p.distance() * um, d0)
                   for p in pairs.each())

    edge = {
        "field poly edges, fringe to substrate": length(field_poly_edges) * POLY_PERIM,
        "li1 edges, fringe to substrate": length(li.edges()) * LI_PERIM,
        "other met1 edges over the net's poly": length(m1_other.edges().inside_part(poly_net)) * M1_EDGE_OVER_POLY,
        "other met1 edges over the net's li1": length(m1_other.edges().inside_part(li)) * M1_EDGE_OVER_LI,
        "other li1 edges over the net's poly": length(li_other.edges().inside_part(poly_net)) * LI_EDGE_OVER_POLY,
        "the net's poly edges under met1": length(field_poly_edges.inside_part(m1_other)) * POLY_EDGE_UNDER_M1,
        "the net's li1 edges under met1": length(li.edges().inside_part(m1_other)) * LI_EDGE_UNDER_M1,
        "poly sidewall to other poly": sidewall(poly_net, poly_other, POLY_SIDEWALL, POLY_SPACE),
        "li1 sidewall to other li1": sidewall(li, li_other, LI_SIDEWALL, LI_SIDEWALL_AT),
    }
    return area, edge


def main(argv: list[str] | None = None) -> None:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("gds", type=Path)
    ap.add_argument("cell")
    ap.add_argument("x", type=float)
    ap.add_argument("y", type=float)
    a = ap.parse_args(argv)
    area, edge = terms(a.gds, a.cell, a.x, a.y)
    for k, v in {**area, **edge}.items():
        print(f"  {k:40s} {v:8.1f} aF")
    lo, hi = sum(area.values()), sum(area.values()) + sum(edge.values())
    print(f"lower bound (area terms) {lo:.0f} aF, upper bound (all terms unshielded) {hi:.0f} aF")


if __name__ == "__main__":
    main()
