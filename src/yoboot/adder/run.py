"""The proof block from sources: the pipelined 8-bit BNCRL adder, placed, routed, signed off,
extracted and simulated; then the comparison with the static sc_hd reference.

  netlist (bncrl.py) -> block flow (yoboot.block.run: OpenROAD, merged GDS, Magic DRC, KLayout deck,
  LVS, phase check, OpenSTA) -> simulation netlist (pex.py: block routing C + each cell's R+C)
  -> ngspice (bench.py): every addition of the stream checked against a+b, energy per addition at
  each frequency, with PG2 enabled and with every group held idle -> build/adder/bncrl/adder.json

    python -m yoboot.adder.run [--out build/adder/bncrl] [--freqs 25 50 75 100] [--count 16]
                               [--reuse-route] [--reuse-sim] [--jobs 2]
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import library
from ..block import pnr
from ..block import run as block_run
from . import bench, bncrl, pex
from .static_ref_bench import transistor_count
from .stream import COUNT, operands

OUT = library.BUILD / "adder" / "bncrl"
SUMMARY = "adder.json"
FREQS = (10.0, 25.0, 50.0, 75.0, 100.0)   # 10 MHz: below the carry chain's limit (see reports/adder)
IDLE_COUNT = 8          # additions in the PG2-idle runs (their energy does not depend on the data)


def log(msg: str) -> None:
    print(f"[adder {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def lef_sizes(lef_text: str) -> dict[str, tuple[float, float]]:
    return {m: (float(w), float(h)) for m, w, h in
            re.findall(r"MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+)", lef_text, re.S)}


def flow(out: Path = OUT, freqs=FREQS, count: int = COUNT, reuse_route: bool = False, jobs: int = 2,
         threads: int = 4, idle_count: int = IDLE_COUNT, reuse_sim: bool = False) -> dict:
    out = out.resolve()
    t0 = time.time()
    design = bncrl.make_adder()
    # the block flow writes its own summary.json in `out`; the adder's is adder.json
    summary_file = out / SUMMARY
    old_sim = json.loads(summary_file.read_text()).get("sim", {}) if summary_file.exists() else {}
    log(f"{design.name}: {len(design.instances)} instances of {', '.join(bncrl.cells())}; place and route ...")
    routed = block_run.flow(out, pnr.PnrSettings(threads=threads), reuse_route, bncrl.cells(), design)
    summary = {"block": design.name, "route": {k: routed.get(k) for k in (
        "ok", "cell_counts", "die_um", "core_um", "drt_violations", "magic_drc", "klayout_drc", "lvs",
        "phase_problems", "timing", "seconds", "pnr_error")}}
    if not routed.get("ok"):
        log("the routed adder is not clean; no simulation")
        summary["ok"] = False
        summary_file.write_text(json.dumps(summary, indent=1))
        return summary
    t = time.time()
    sim_dir = out / "sim"
    magic_net = pex.extract(Path(routed["gds"]), design.name, sim_dir)
    netlist = pex.with_cell_parasitics(magic_net, design.name, bncrl.cells(), library.BUILD / "ext",
                                       sim_dir / f"{design.name}.pex.spice")
    summary["transistors"] = transistor_count(netlist, design.name)
    sizes = lef_sizes((out / "lef" / "yoboot.lef").read_text())
    summary["area_um2"] = {"cells": round(sum(sizes[i.master][0] * sizes[i.master][1] for i in design.instances), 2),
                           "die": round(routed["die_um"][0] * routed["die_um"][1], 2)}
    log(f"simulation netlist {netlist} ({summary['transistors']} transistors, {time.time() - t:.0f} s)")
    # the longest runs first (lowest frequency, the full stream), idle runs after
    runs = sorted([(f, True) for f in freqs], key=lambda j: j[0]) + [(f, False) for f in freqs]

    def one(job):
        f, en = job
        tag = f"{f:g}MHz_{'en' if en else 'idle'}"
        t1 = time.time()
        pairs = operands(count if en else idle_count)
        dat = sim_dir / tag / "adder.dat"
        if reuse_sim and dat.exists():
            r = bench.evaluate(dat, pairs, f, en, 1.8)
            r["seconds"] = old_sim.get(tag, {}).get("seconds")
            r["reused"] = True
            return tag, r
        r = bench.run(netlist, design.name, pairs, f, sim_dir / tag, en=en)
        r["seconds"] = round(time.time() - t1, 1)
        log(f"{tag}: " + (f"function {'PASS' if r['function_pass'] else 'FAIL'}, " if en else "")
            + f"{r['energy_fJ_per_addition']['total']:.1f} fJ/addition ({r['seconds']:.0f} s)")
        return tag, r

    with ThreadPoolExecutor(jobs) as pool:
        summary["sim"] = dict(pool.map(one, runs))
    summary["latency_cycles"] = (bncrl.BITS + 1) / 4
    # the library's stages are characterised up to their fmax (datasheets: 35 MHz at tt for most):
    # the adder must add correctly at the lowest frequency; above, pass or fail is a result
    lowest = f"{min(freqs):g}MHz_en"
    summary["ok"] = bool(summary["sim"][lowest]["function_pass"])
    summary["seconds"] = round(time.time() - t0, 1)
    summary_file.write_text(json.dumps(summary, indent=1))
    log(f"{'PASS' if summary['ok'] else 'FAIL'} in {summary['seconds']:.0f} s; {summary_file}")
    return summary


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--freqs", type=float, nargs="+", default=list(FREQS))
    ap.add_argument("--count", type=int, default=COUNT)
    ap.add_argument("--reuse-route", action="store_true")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side")
    ap.add_argument("--threads", type=int, default=4, help="OpenROAD threads")
    ap.add_argument("--idle-count", type=int, default=IDLE_COUNT)
    ap.add_argument("--reuse-sim", action="store_true",
                    help="evaluate the waveforms of an earlier run again instead of simulating")
    a = ap.parse_args(argv)
    r = flow(a.out, a.freqs, a.count, a.reuse_route, a.jobs, a.threads, a.idle_count, a.reuse_sim)
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
