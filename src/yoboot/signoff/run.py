"""Per-cell sign-off for the library: GDS, picture, extraction, LVS, Magic DRC between taps, and
once for all cells the all-with-all abutment array (Magic; qa.abutment_array) and the kit KLayout
deck over one combined GDS; the edge profile every neighbour relies on (qa.abutment: wells,
implants, the kit's hvtp band, no metal within the edge margin) and lvtn.9.

    python -m yoboot.signoff.run [CELL ...] [--jobs N] [--out DIR]

Writes DIR/summary.json (default build/signoff) and exits non-zero when any check fails.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import library, template as T
from ..extract.extract import extract
from ..layout.build import build
from ..layout.png import render
from ..qa import abutment, abutment_array
from . import drc, harness
from .lvs import lvs

OUT = library.BUILD / "signoff"


def log(msg: str) -> None:
    print(f"[signoff {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def cell_width(gds: Path) -> float:
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    li = ly.find_layer(*T.LAYERS["boundary"])
    return round(top.dbbox_per_layer(li).width(), 3)


def per_cell(cell: str, out: Path = OUT) -> dict:
    g = build(cell)
    render(g, library.BUILD / "png" / f"{cell}.png")
    nets = extract(cell)
    ok = lvs(cell, nets["lvs"], library.schematic(cell), out / f"{cell}.lvs.report")
    w = cell_width(g)
    return {"gds": str(g), "lvs": "match" if ok else "MISMATCH", "width_um": w,
            "area_um2": round(w * T.ROW_HEIGHT, 3), "sites": round(w / T.SITE_WIDTH)}


ARRAY = abutment_array.TOP


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", help="cells to sign off (default: all)")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--out", type=Path, default=OUT, help="report directory (default build/signoff)")
    args = ap.parse_args(argv)
    out = args.out.resolve()
    cells = args.cells or library.cells()
    for c in cells:
        library.cell_dir(c)
    out.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    results: dict[str, dict] = {}
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {c: pool.submit(per_cell, c, out) for c in cells}
        for i, (c, f) in enumerate(futures.items(), 1):
            results[c] = f.result()
            log(f"{c}: layout, extraction, LVS {results[c]['lvs']} ({i}/{len(cells)})")
        gds_files = [Path(results[c]["gds"]) for c in cells]
        t_layout = time.time()
        combined, tops, built = harness.signoff_layout(gds_files, out / "yoboot_signoff.gds")
        seconds = {"layout": round(time.time() - t_layout, 1)}
        log(f"Magic drc(full) on {len(tops)} layouts, KLayout deck once on all of them")
        kl = pool.submit(drc.timed, seconds, "klayout", drc.klayout_drc, combined, "yoboot_signoff",
                         out / "yoboot_signoff.lyrdb")
        magic = {t: pool.submit(drc.timed, seconds, "magic" if t == ARRAY else None, drc.magic_drc, g, t,
                                out / f"{t}.magic.txt") for t, g in tops.items()}
        magic_counts = {t: f.result() for t, f in magic.items()}
        kl_count = kl.result()
    kl_cats = drc.lyrdb_summary(out / "yoboot_signoff.lyrdb")
    array = abutment_array.summary(
        built, cells, abutment_array.KIT,
        {"magic": abutment_array.magic_hits(out / f"{ARRAY}.magic.txt", magic_counts[ARRAY]),
         "klayout": [h for h in abutment_array.klayout_hits(out / "yoboot_signoff.lyrdb")
                     if not h[0].startswith("inside ")]}, seconds)
    # what neither deck checks: lvtn.9 as drawn, and each cell's edge profile
    lvtn9 = drc.lvtn_hvtp_hits(combined, tops)
    for c in cells:
        results[c]["magic_drc_tapped"] = magic_counts[f"{c}_tapped"]
        results[c]["magic_drc_array"] = magic_counts[ARRAY]
        results[c]["klayout_drc"] = kl_count
        results[c]["lvtn9_tapped_array"] = [lvtn9[f"{c}_tapped"], lvtn9[ARRAY]]
        results[c]["edge_profile"] = [f"{rule}: {p}" for rule, ps in
                                      abutment.check_cell(Path(results[c]["gds"]), c).items() for p in ps]
    summary = {"cells": results, "klayout_categories": kl_cats, "abutment_array": array,
               "seconds": round(time.time() - t0, 1)}
    (out / "summary.json").write_text(json.dumps(summary, indent=1))
    bad = [c for c, r in results.items()
           if r["lvs"] != "match" or r["magic_drc_tapped"] or r["magic_drc_array"] or r["klayout_drc"]
           or any(r["lvtn9_tapped_array"]) or r["edge_profile"]]
    log("cell           width  Magic(tapped/array)  KLayout  lvtn.9  edges  LVS")
    for c, r in results.items():
        log(f"{c:14s} {r['width_um']:5.2f}  {r['magic_drc_tapped']:>6d}/{r['magic_drc_array']:<6d}       "
            f"{r['klayout_drc']:>5d}  {'/'.join(map(str, r['lvtn9_tapped_array'])):>6s}  "
            f"{'ok' if not r['edge_profile'] else len(r['edge_profile']):>5}  {r['lvs']}")
        for problem in r["edge_profile"]:
            log(f"  {c}: {problem}")
    if kl_cats:
        log(f"KLayout rule hits: {kl_cats}")
    log(f"abutment array: {array['abutments']} abutments, {array['rows']} rows, {array['size_um'][0]} x "
        f"{array['size_um'][1]} um; Magic {array['hits']['magic']} and KLayout {array['hits']['klayout']} hits "
        f"in {array['seconds']['magic']} s / {array['seconds']['klayout']} s")
    for deck, where in array["per_abutment"].items():
        for at, rules in where.items():
            log(f"  {deck} at {at}: {rules}")
    log(f"{'FAILED: ' + ', '.join(bad) if bad else 'all clean'} in {summary['seconds']} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
