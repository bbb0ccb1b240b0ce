"""Supply and power-clock-shape sweep of the BN stage set on the characterisation bench.

Every library cell whose facts name bootstrap nodes is run on its extracted netlist
(build/ext/<CELL>.pex.spice; its schematic when no extraction exists) through the function bench of
yoboot.charact.bench at 25 MHz, for each supply of the grid (default 1.20..1.95 V in 0.15 V steps)
and each model corner (tt at 25 C, ss at 100 C), with trapezoidal and sinusoidal power clocks of the
same frequency side by side in one ngspice session per (corner, supply) point, at most two sessions
at once.  Per point: output swing reached (lowest '1' sampled, as a fraction of the supply), the
bootstrap peak, the energy per cycle from the cell's own phase sources over whole cycles, and the
bench verdict (every cycle at the model's levels and the bootstrap node above the supply).
The lowest working supply of a cell is the lowest supply from which every higher supply swept
works too; a second pass (--refine, default 2 points) fills the grid step below each cell's lowest
working grid supply, so the threshold is known to 0.05 V.

    python -m yoboot.sweep.run [CELL ...] [--out build/sweep] [--supplies 1.2:1.95:0.15] [--refine 2]
                               [--corner tt_025C_1v80 ...] [--shape trapezoid ...] [--jobs 2]
    python -m yoboot.sweep.run --commit     # table and plots of build/sweep into reports/sweep

A cell that does not work at its corner's own supply (1.8 V) with trapezoidal clocks is flagged in
the table and the run exits 1: that is the library's sign-off point, not a sweep result.
"""
from __future__ import annotations

import argparse
import json
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import library
from ..charact import bench, cellspec
from ..charact.corners import corner as corner_cfg
from ..charact.stimulus import CLOCK_SHAPES

OUT = library.BUILD / "sweep"
REPORTS = library.ROOT / "reports" / "sweep"
CORNERS = ("tt_025C_1v80", "ss_100C_1v80")
FREQ_MHZ = 25.0
MAX_JOBS = 2          # ngspice sessions at once (the machine is shared)
MIN_CYCLES = 24


def log(msg: str) -> None:
    print(f"[sweep {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def supply_grid(text: str) -> list[float]:
    """'1.2:1.95:0.15' (start:stop:step, both ends included) or a comma list."""
    if ":" in text:
        start, stop, step = (float(x) for x in text.split(":"))
        if step <= 0 or stop < start:
            raise ValueError(f"supply grid {text!r}: need start <= stop and a positive step")
        n = int(round((stop - start) / step))
        grid = [round(start + k * step, 4) for k in range(n + 1)]
        if abs(grid[-1] - stop) > 1e-6:
            raise ValueError(f"supply grid {text!r}: step does not land on the stop value")
        return grid
    return sorted(float(x) for x in text.split(",") if x.strip())


def bn_cells() -> list[str]:
    """Library cells with bootstrap nodes in their facts (the BN stage set)."""
    return [c for c in library.cells()
            if (library.cell_dir(c) / "cell.toml").exists() and library.facts(c).get("bootstrap_nodes")]


def netlist_of(cell: str) -> tuple[Path, str]:
    ext = library.BUILD / "ext" / f"{cell}.pex.spice"
    return (ext, "extracted") if ext.exists() else (library.schematic(cell), "schematic")


def library_jobs(cells: list[str]) -> tuple[list[tuple], dict]:
    jobs, sources = [], {}
    for c in cells:
        net, kind = netlist_of(c)
        jobs.append((c, str(net), str(library.cell_dir(c) / f"{c}.v")))
        sources[c] = {"netlist": str(net), "kind": kind}
    return jobs, sources


def _point(jobs, corner, vdd, shapes, cycles, workdir: Path) -> dict:
    t0 = time.time()
    res = bench.run_corner(jobs, corner, [FREQ_MHZ * 1e6], cycles, workdir / corner / f"{vdd:.3f}V",
                           vdd=vdd, shapes=shapes)
    rows = []
    for b in res["benches"]:
        rows.append({"cell": b["cell"], "corner": corner, "vdd": vdd, "shape": b["clock_shape"],
                     "works": b["pass"], "function_pass": b["function_pass"],
                     "bootstrap_pass": b["bootstrap_pass"],
                     "out_high_min_V": b["out_high_min_V"], "out_low_max_V": b["out_low_max_V"],
                     "swing": round(b["out_high_min_V"] / vdd, 4) if b["out_high_min_V"] is not None else None,
                     "bootstrap_peak_min_V": b["bootstrap_peak_min_V"],
                     "gate_oxide_max_V": b["gate_oxide_max_V"],
                     "energy_fJ": b["energy_per_cycle_fJ"]["total"],
                     "energy_phases_fJ": b["energy_per_cycle_fJ"],
                     "mismatches": b["mismatches"][:3]})
    log(f"{corner} {vdd:.2f} V: {len(rows)} benches in {time.time() - t0:.0f} s, "
        f"{sum(r['works'] for r in rows)} working")
    return {"corner": corner, "vdd": vdd, "seconds": round(time.time() - t0, 1), "rows": rows}


def lowest_working(rows, cell, corner, shape):
    """Lowest grid supply from which this cell works at every higher grid supply (None: not even
    at the highest)."""
    pts = sorted((r for r in rows if (r["cell"], r["corner"], r["shape"]) == (cell, corner, shape)),
                 key=lambda r: r["vdd"])
    best = None
    for r in reversed(pts):
        if not r["works"]:
            break
        best = r["vdd"]
    return best


def signoff_flags(rows, cells, corners) -> list[str]:
    """Cells not working at their corner's own supply with trapezoidal clocks (when swept)."""
    flags = []
    for c in cells:
        for k in corners:
            nominal = corner_cfg(k)["vdd"]
            hit = [r for r in rows if (r["cell"], r["corner"], r["shape"]) == (c, k, "trapezoid")
                   and abs(r["vdd"] - nominal) < 1e-6]
            if hit and not hit[0]["works"]:
                flags.append(f"{c}@{k} {nominal} V")
    return flags


def refinement(rows, cells, corners, shapes, grid, n):
    """Per corner, n supplies evenly between each cell's lowest working grid supply and the grid
    supply below it (where it stopped working): the threshold to grid/(n+1) instead of the grid step."""
    extra = {k: set() for k in corners}
    for c in cells:
        for k in corners:
            for s in shapes:
                lw = lowest_working(rows, c, k, s)
                below = [v for v in grid if lw is not None and v < lw - 1e-9]
                if below:
                    g = max(below)
                    extra[k] |= {round(g + (lw - g) * i / (n + 1), 4) for i in range(1, n + 1)}
    return {k: sorted(v - set(grid)) for k, v in extra.items()}


def sweep(jobs, corners, supplies, shapes, workdir: Path, max_jobs: int = MAX_JOBS, cycles=None,
          refine: int = 0) -> dict:
    """Run the sweep for run_corner jobs (cell, netlist, model[, facts]); returns the result dict.
    refine > 0 adds a second pass of that many supplies below each cell's lowest working one."""
    specs = [bench._job(j)[3] for j in jobs]
    cycles = cycles or bench.cycles_covering(specs, tuple(n for n in (24, 32, 48, 64, 96, 128)
                                                          if n >= MIN_CYCLES))
    cells = [j[0] for j in jobs]
    t0 = time.time()
    with ThreadPoolExecutor(max(1, min(max_jobs, MAX_JOBS))) as pool:
        futs = [pool.submit(_point, jobs, k, v, tuple(shapes), cycles, Path(workdir))
                for k in corners for v in sorted(supplies, reverse=True)]
        points = [f.result() for f in futs]
        rows = [r for p in points for r in p["rows"]]
        extra = refinement(rows, cells, corners, shapes, supplies, refine) if refine else {}
        futs = [pool.submit(_point, jobs, k, v, tuple(shapes), cycles, Path(workdir))
                for k, vs in extra.items() for v in sorted(vs, reverse=True)]
        points += [f.result() for f in futs]
    rows = [r for p in points for r in p["rows"]]
    supplies = sorted(set(supplies) | {v for vs in extra.values() for v in vs})
    lowest = {c: {k: {s: lowest_working(rows, c, k, s) for s in shapes} for k in corners} for c in cells}
    return {"freq_MHz": FREQ_MHZ, "cycles": cycles, "corners": list(corners), "supplies": sorted(supplies),
            "refined": {k: v for k, v in extra.items()},
            "shapes": list(shapes), "cells": cells, "rows": rows, "lowest_working_V": lowest,
            "flags": signoff_flags(rows, cells, corners),
            "sessions": [{"corner": p["corner"], "vdd": p["vdd"], "seconds": p["seconds"]} for p in points],
            "seconds": round(time.time() - t0, 1)}


# --- table and plots -----------------------------------------------------------------------------

def _v(x, fmt="{:.2f}"):
    return "-" if x is None else fmt.format(x)


def table(res: dict, sources: dict | None = None) -> str:
    out = ["# Supply and power-clock-shape sweep of the BN stage set",
           "",
           f"Function bench of `yoboot.charact.bench` at {res['freq_MHz']:g} MHz, {res['cycles']} cycles, "
           f"{len(res['sessions'])} ngspice sessions (one per corner and supply, both clock shapes in each), "
           f"{res['seconds']:.0f} s. Generated by `make sweep`; do not edit.",
           "A point works when every cycle reads the Verilog model's levels (>= 90 % / <= 10 % of the "
           "supply), the off side's bootstrap node is discharged, and the bootstrap node rises above the "
           "supply. Swing: lowest '1' sampled on OUT/OUTB over the supply. Energy: the cell's own "
           "phi0+phi2+phi3 sources over whole cycles (recovered charge counted), fJ per cycle. Sine: "
           "raised-cosine power clocks of the same period and phase (peak where the trapezoid's plateau "
           "is centred), data inputs alike.", ""]
    if res["flags"]:
        out += [f"**FLAGGED (not working at the corner's own supply, trapezoid): {', '.join(res['flags'])}**", ""]
    out += ["## Lowest working supply", "",
            "| cell | netlist | " + " | ".join(f"{k} {s}" for k in res["corners"] for s in res["shapes"]) + " |",
            "|---|---|" + "---|" * (len(res["corners"]) * len(res["shapes"]))]
    for c in res["cells"]:
        kind = (sources or {}).get(c, {}).get("kind", "")
        cells = [_v(res["lowest_working_V"][c][k][s], "{:.2f} V") if res["lowest_working_V"][c][k][s]
                 else f"none <= {max(res['supplies']):.2f} V" for k in res["corners"] for s in res["shapes"]]
        out.append(f"| {c} | {kind} | " + " | ".join(cells) + " |")
    for k in res["corners"]:
        for s in res["shapes"]:
            out += ["", f"## {k} models, {s} clocks", "",
                    "| cell | supply V | works | swing | OUT high min V | bootstrap peak V | gate oxide max V | energy fJ/cycle |",
                    "|---|---|---|---|---|---|---|---|"]
            for c in res["cells"]:
                for r in sorted((r for r in res["rows"] if (r["cell"], r["corner"], r["shape"]) == (c, k, s)),
                                key=lambda r: r["vdd"]):
                    why = "" if r["works"] else (" (function)" if not r["function_pass"] else " (no bootstrap)")
                    out.append(f"| {c} | {r['vdd']:.2f} | {'yes' if r['works'] else 'NO' + why} | "
                               f"{_v(r['swing'], '{:.3f}')} | {_v(r['out_high_min_V'], '{:.3f}')} | "
                               f"{_v(r['bootstrap_peak_min_V'], '{:.3f}')} | {_v(r['gate_oxide_max_V'], '{:.2f}')} | "
                               f"{_v(r['energy_fJ'], '{:.2f}')} |")
    return "\n".join(out) + "\n"


def plots(res: dict, out_dir: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    written = []
    metrics = (("swing", "swing reached (OUT high min / supply)"),
               ("bootstrap_peak_min_V", "bootstrap peak min (V)"),
               ("energy_fJ", "energy per cycle (fJ)"))
    for k in res["corners"]:
        fig, axes = plt.subplots(1, 3, figsize=(15, 4.5))
        for ax, (key, label) in zip(axes, metrics):
            for i, c in enumerate(res["cells"]):
                for s, style in zip(res["shapes"], ("-", "--")):
                    pts = sorted((r for r in res["rows"] if (r["cell"], r["corner"], r["shape"]) == (c, k, s)
                                  and r[key] is not None), key=lambda r: r["vdd"])
                    if not pts:
                        continue
                    ax.plot([r["vdd"] for r in pts], [r[key] for r in pts], style, color=f"C{i}",
                            label=f"{c} {s}")
                    bad = [r for r in pts if not r["works"]]
                    ax.plot([r["vdd"] for r in bad], [r[key] for r in bad], "x", color=f"C{i}")
            if key == "bootstrap_peak_min_V":
                v = res["supplies"]
                ax.plot(v, v, ":", color="grey", label="supply")
            if key == "swing":
                ax.axhline(bench.HIGH_FRACTION, ls=":", color="grey")
            ax.set_xlabel("supply (V)")
            ax.set_ylabel(label)
            ax.grid(alpha=0.3)
        axes[0].legend(fontsize=7)
        fig.suptitle(f"BN stages, {k} models, {res['freq_MHz']:g} MHz: trapezoid (solid) vs sine (dashed); "
                     "x = not working")
        fig.tight_layout()
        p = out_dir / f"sweep_{k}.png"
        fig.savefig(p, dpi=90)
        plt.close(fig)
        written.append(p)
    return written


def write(res: dict, sources: dict, out: Path) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    (out / "sweep.json").write_text(json.dumps({**res, "sources": sources}, indent=1))
    (out / "sweep.md").write_text(table(res, sources))
    return [out / "sweep.md"] + plots(res, out)


def commit(out: Path = OUT, reports: Path = REPORTS) -> list[Path]:
    """Regenerate the table and plots from out/sweep.json and copy them into reports/sweep."""
    data = json.loads((out / "sweep.json").read_text())
    sources = data.pop("sources", {})
    files = write(data, sources, out)
    reports.mkdir(parents=True, exist_ok=True)
    for f in files:
        shutil.copy2(f, reports / f.name)
    return [reports / f.name for f in files]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", help="default: every library cell with bootstrap nodes")
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--supplies", default="1.2:1.95:0.15", help="start:stop:step or a comma list (V)")
    ap.add_argument("--corner", action="append", choices=CORNERS, help="default: both")
    ap.add_argument("--shape", action="append", choices=CLOCK_SHAPES, help="default: both")
    ap.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice sessions at once (at most {MAX_JOBS})")
    ap.add_argument("--refine", type=int, default=2,
                    help="supplies added between each cell's lowest working grid supply and the one below (0: none)")
    ap.add_argument("--cycles", type=int, help="stimulus cycles (default: shortest covering every cell, >= 24)")
    ap.add_argument("--commit", action="store_true",
                    help="no simulation: rewrite table and plots from OUT/sweep.json into reports/sweep")
    a = ap.parse_args(argv)
    if a.commit:
        for f in commit(a.out):
            log(f"wrote {f}")
        return 0
    cells = a.cells or bn_cells()
    for c in cells:
        if not library.facts(c).get("bootstrap_nodes"):
            raise SystemExit(f"{c} has no bootstrap nodes in its facts: not a BN stage")
    jobs, sources = library_jobs(cells)
    log(f"{len(cells)} cells ({', '.join(c + ' ' + sources[c]['kind'] for c in cells)})")
    try:
        res = sweep(jobs, a.corner or CORNERS, supply_grid(a.supplies), a.shape or CLOCK_SHAPES,
                    a.out / "work", a.jobs, a.cycles, a.refine)
    except (bench.BenchError, cellspec.CellSpecError, ValueError) as e:
        print(f"sweep: error: {e}", file=sys.stderr)
        return 2
    for f in write(res, sources, a.out):
        log(f"wrote {f}")
    for c in cells:
        log(f"{c}: lowest working supply " + ", ".join(
            f"{k} {s} {res['lowest_working_V'][c][k][s]}" for k in res["corners"] for s in res["shapes"]))
    log(f"{len(res['sessions'])} sessions in {res['seconds']:.0f} s")
    if res["flags"]:
        log(f"FLAGGED: {', '.join(res['flags'])}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
