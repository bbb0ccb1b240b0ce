"""Sign-off of the thick-oxide (HV) cells on 4.07 um rows, and their function bench.

    python -m yoboot.signoff.hv [CELL ...] [--out build/hv] [--no-bench]

Checks as the sc_hd library's sign-off (yoboot.signoff.run), with the HV row's own tap cell:
- Magic drc(full) of each cell between two TAP_HV;
- Magic drc(full) of an abutment array: three rows alternately flipped in Y, each
  TAP_HV | A | A mirrored in X | TAP_HV | B | B mirrored | TAP_HV ... | A B C ... abutting | TAP_HV
  (the last run rotated by one cell per row, every other cell mirrored);
- the kit KLayout deck (feol, beol, offgrid on) once over one GDS holding all of them;
- Magic extraction and netgen LVS against the schematic written from the circuit ("Circuits match uniquely",
  no property errors).
Then the BN stages run the chain bench (yoboot.charact.hv_bench) at 25 MHz with the power clocks at
3.3 V and at 5 V: the schematic at tt (the sizing criterion), the extracted netlist at tt and ss
(sign-off); at most two ngspice processes at once.
Writes OUT/summary.json and OUT/summary.md; exits non-zero when any check or bench fails.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from .. import template_hv as H
from ..charact import hv_bench
from ..extract.extract import extract
from ..layout import hv
from . import drc, harness
from .lvs import lvs

ROOT = Path(__file__).resolve().parents[3]
OUT = ROOT / "build" / "hv"
TAP = "TAP_HV"
SUPPLIES = (3.3, 5.0)
BENCH_VIEWS = (("schematic", "tt"), ("extracted", "tt"), ("extracted", "ss"))
# extra supplies for the buffer chain (extracted, tt): where full levels start to get through
SWEEP_SUPPLIES = (3.6, 4.0, 4.4)
FREQ_MHZ = 25.0


def log(msg: str) -> None:
    print(f"[hv {time.strftime('%H:%M:%S')}] {msg}", flush=True)


class _HVBuilder(harness.Builder):
    def place_row(self, top, cells, y, flip_y):
        """Abut cells left to right in the row [y, y+H] of the HV template."""
        x = 0.0
        rh = H.ROW_HEIGHT
        for cell, mirror_x in cells:
            w = self.width(cell)
            if flip_y:
                t = db.DCplxTrans(1, 180, False, x + w, y + rh) if mirror_x \
                    else db.DCplxTrans(1, 0, True, x, y + rh)
            else:
                t = db.DCplxTrans(1, 180, True, x + w, y) if mirror_x else db.DCplxTrans(1, 0, False, x, y)
            top.insert(db.DCellInstArray(cell.cell_index(), t))
            x += w
        return x


def signoff_layout(tap_gds: Path, gds_files: list[Path], out: Path, rows: int = 3) -> tuple[Path, list[str]]:
    b = _HVBuilder()
    tap = b.our_cell(tap_gds)
    ours = [b.our_cell(g) for g in gds_files]
    tops = []
    for c in ours:
        t = b.ly.create_cell(f"{c.name}_tapped")
        b.place_row(t, [(tap, False), (c, False), (tap, False)], 0.0, False)
        tops.append(t)
    arr = b.ly.create_cell("hv_abut_array")
    for r in range(rows):
        row = [(tap, False)]
        for c in ours:
            row += [(c, False), (c, True), (tap, False)]
        # and every cell beside every other one (each carries its own body ties)
        row += [(c, k % 2 == 1) for k, c in enumerate(ours[r % len(ours):] + ours[:r % len(ours)])]
        row += [(tap, False)]
        b.place_row(arr, row, r * H.ROW_HEIGHT, r % 2 == 1)
    tops.append(arr)
    everything = b.ly.create_cell("yoboot_hv_signoff")
    y = 0.0
    for t in tops:
        everything.insert(db.DCellInstArray(t.cell_index(), db.DTrans(0, y)))
        y += t.dbbox().height() + 10 * H.ROW_HEIGHT
    return b.write(out), [t.name for t in tops]


def is_stage(cell: str) -> bool:
    return (hv.cell_dir(cell) / f"{cell}.spice").exists()


def per_cell(cell: str, out: Path) -> dict:
    gds = hv.build(cell, out / "gds")
    ly = db.Layout()
    ly.read(str(gds))
    w = round(_boundary_width(ly), 3)
    res = {"gds": str(gds), "width_um": w, "area_um2": round(w * H.ROW_HEIGHT, 3),
           "sites": round(w / H.SITE_WIDTH)}
    if is_stage(cell):
        sch = hv.cell_dir(cell) / f"{cell}.spice"
        nets = extract(cell, gds=gds, out_dir=out / "ext", schematic=sch)
        ok = lvs(cell, nets["lvs"], sch, out / "lvs" / f"{cell}.lvs.report")
        res.update({"lvs": "match" if ok else "MISMATCH", "pex": str(nets["pex"])})
    return res


def is_buffer(cell: str) -> bool:
    return "pairs" not in tomllib.loads((hv.cell_dir(cell) / "cell.toml").read_text())


def lowest_full_supply(by_key: dict) -> float | None:
    """Lowest extracted-tt supply from which every higher one tried delivers full levels
    through the whole chain."""
    runs = sorted((r["vdd"], r.get("function_pass", False)) for k, r in by_key.items()
                  if k.startswith("extracted tt ") and "vdd" in r)
    best = None
    for v, ok in reversed(runs):
        if not ok:
            break
        best = v
    return best


def bench_cell(cell: str, netlist: Path, vdd: float, corner: str, work: Path) -> dict:
    """A buffer runs as a chain of 8 of itself; a logic stage between buffer stages (cell.toml:
    `pairs` of dual-rail inputs, `logic` of OUT in Python operators on 0/1)."""
    facts = tomllib.loads((hv.cell_dir(cell) / "cell.toml").read_text())
    if "pairs" not in facts:
        return hv_bench.run(netlist, cell, vdd, FREQ_MHZ * 1e6, work, corner=corner)
    names = [p[0] for p in facts["pairs"]]
    logic = compile(facts["logic"], cell, "eval")

    def f(*bits):
        return eval(logic, {"__builtins__": {}}, dict(zip(names, bits)))
    return hv_bench.run_gate(netlist, cell, [tuple(p) for p in facts["pairs"]], f, vdd, FREQ_MHZ * 1e6,
                             work, corner=corner)


def _boundary_width(ly: db.Layout) -> float:
    li = ly.find_layer(*H.LAYERS["boundary"])
    return ly.top_cell().dbbox_per_layer(li).width()


def run(cells: list[str], out: Path, bench: bool = True) -> dict:
    out.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    results = {}
    with ThreadPoolExecutor(4) as pool:
        futs = {c: pool.submit(per_cell, c, out) for c in [TAP] + cells}
        for c, f in futs.items():
            results[c] = f.result()
            log(f"{c}: layout{', extraction, LVS ' + results[c]['lvs'] if 'lvs' in results[c] else ''}")
        combined, tops = signoff_layout(Path(results[TAP]["gds"]), [Path(results[c]["gds"]) for c in cells],
                                        out / "yoboot_hv_signoff.gds")
        log(f"Magic drc(full) on {len(tops)} layouts, KLayout deck once on all of them")
        kl = pool.submit(drc.klayout_drc, combined, "yoboot_hv_signoff", out / "yoboot_hv_signoff.lyrdb")
        magic = {t: pool.submit(drc.magic_drc, combined, t, out / "drc" / f"{t}.magic.txt") for t in tops}
        magic_counts = {t: f.result() for t, f in magic.items()}
        kl_count = kl.result()
    for c in cells:
        results[c]["magic_drc_tapped"] = magic_counts[f"{c}_tapped"]
        results[c]["magic_drc_array"] = magic_counts["hv_abut_array"]
        results[c]["klayout_drc"] = kl_count
    benches = {}
    if bench:
        # the schematic (the sizing criterion) and the extracted netlist (sign-off) at tt; the
        # extracted one at ss too
        jobs = [(c, view, corner, v) for c in cells if is_stage(c) for view, corner in BENCH_VIEWS
                for v in SUPPLIES]
        jobs += [(c, "extracted", "tt", v) for c in cells if is_stage(c) and is_buffer(c) for v in SWEEP_SUPPLIES]
        netlist = {"schematic": lambda c: hv.cell_dir(c) / f"{c}.spice",
                   "extracted": lambda c: Path(results[c]["pex"])}
        with ThreadPoolExecutor(2) as pool:   # at most two ngspice at once
            futs = {j: pool.submit(bench_cell, j[0], netlist[j[1]](j[0]), j[3], j[2],
                                   out / "bench" / f"{j[0]}_{j[1]}_{j[2]}_{j[3]:g}V")
                    for j in jobs}
            for (c, view, corner, v), f in futs.items():
                try:
                    r = f.result()
                except hv_bench.BenchError as e:
                    r = {"pass": False, "error": str(e)}
                benches.setdefault(c, {})[f"{view} {corner} {v:g}V"] = r
                log(f"{c} {view} {corner} {v:g} V {FREQ_MHZ:g} MHz: {'PASS' if r['pass'] else 'FAIL'}")
    summary = {"cells": results, "bench": benches,
               "klayout_categories": drc.lyrdb_summary(out / "yoboot_hv_signoff.lyrdb"),
               "tap_cell": TAP, "row": {"height": H.ROW_HEIGHT, "site": H.SITE, "site_width": H.SITE_WIDTH},
               "seconds": round(time.time() - t0, 1)}
    (out / "summary.json").write_text(json.dumps(summary, indent=1))
    (out / "summary.md").write_text(table(summary))
    return summary


def failures(summary: dict) -> list[str]:
    bad = []
    for c, r in summary["cells"].items():
        if c == TAP:
            continue
        if r.get("lvs", "match") != "match" or r["magic_drc_tapped"] or r["magic_drc_array"] or r["klayout_drc"]:
            bad.append(f"{c} sign-off")
    sweep = {f"extracted tt {v:g}V" for v in SWEEP_SUPPLIES}
    for c, by_v in summary["bench"].items():
        bad += [f"{c} bench {v}" for v, r in by_v.items() if not r["pass"] and v not in sweep]
    return bad


def table(summary: dict) -> str:
    lines = [f"# HV (thick-oxide) stages on {summary['row']['height']} um rows ({summary['row']['site']}), "
             f"tap cell {summary['tap_cell']}", "",
             "| cell | width um | area um2 | Magic tapped | Magic array | KLayout | LVS |",
             "|---|---|---|---|---|---|---|"]
    for c, r in summary["cells"].items():
        if c == summary["tap_cell"]:
            continue
        lines.append(f"| {c} | {r['width_um']} | {r['area_um2']} | {r['magic_drc_tapped']} | "
                     f"{r['magic_drc_array']} | {r['klayout_drc']} | {r.get('lvs', '-')} |")
    lines += ["", f"Buffers: a chain of 8 (stage 0 driven by ideal dual-rail pulses, energy the mean of "
              "stages 1-7); logic stages: one stage between buffer stages (inputs from BN_BUF_1_HV "
              f"schematic drivers). {FREQ_MHZ:g} MHz, power clocks 0..VDD; tt = 25 C, ss = 100 C:", "",
              "| cell | netlist, corner, VDD | verdict | function (levels) | stages with full levels | "
              "stage-0 OUT high min V | OUT high min V | OUT low max V | bootstrap peak V | "
              f"bootstrap gain min (> {hv_bench.BOOT_GAIN_MIN:g}) | BOOT oxide max V | energy fJ/cycle/stage |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    def order(key):
        view, corner, v = key.split()
        return view != "schematic", corner != "tt", float(v.rstrip("V"))
    for c, by_v in summary["bench"].items():
        for v, r in sorted(by_v.items(), key=lambda kv: order(kv[0])):
            if "error" in r:
                lines.append(f"| {c} | {v} | ERROR {r['error'][:60]} ||||||||||")
                continue
            lines.append(f"| {c} | {v} | {'PASS' if r['pass'] else 'FAIL'} | "
                         f"{'ok' if r['function_pass'] else 'wrong'} | {r['stages_full_levels']}/{r['stages']} | "
                         f"{r['stage0_out_high_min_V']} | {r['out_high_min_V']} | "
                         f"{r['out_low_max_V']} | {r['boot_peak_min_V']}..{r['boot_peak_max_V']} | "
                         f"{r['boot_gain_min']} | {r['boot_oxide_max_V']} | "
                         f"{r['energy_fJ_per_cycle_per_stage']} |")
    buffers = [c for c in summary["bench"] if any(k.startswith("extracted tt ") and float(k.split()[2].rstrip("V"))
                                                    in SWEEP_SUPPLIES for k in summary["bench"][c])]
    if buffers:
        lines += ["", f"Extracted buffer chains at tt, {FREQ_MHZ:g} MHz, with the extra supplies "
                  f"{', '.join(f'{v:g}' for v in SWEEP_SUPPLIES)} V (reported, not a verdict): full levels "
                  "through all 8 stages from"]
        for c in buffers:
            low = lowest_full_supply(summary["bench"][c])
            lines.append(f"- {c}: {f'{low:g} V' if low else 'none of the supplies tried'}")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", help="HV cells (default: every cells_hv/ cell but the tap)")
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--no-bench", action="store_true")
    a = ap.parse_args(argv)
    cells = a.cells or [c for c in hv.cells() if c != TAP]
    for c in cells:
        hv.cell_dir(c)
    s = run(cells, a.out.resolve(), bench=not a.no_bench)
    sys.stdout.write(table(s))
    if s["klayout_categories"]:
        log(f"KLayout rule hits: {s['klayout_categories']}")
    bad = failures(s)
    log(f"{'FAILED: ' + ', '.join(bad) if bad else 'all clean'} in {s['seconds']} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
