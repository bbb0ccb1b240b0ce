"""BN_BUF_1's circuit variants side by side (issue 18): each in a 16-stage chain of itself, at schematic level
with the library's extracted BN_BUF_1 parasitics added node by node.

A variant is a buffer stage written from its circuit (below, VARIANTS) as a .subckt BN_BUF_1; every stage of
its bench is that variant (drivers, the 16 stages, loads: chain.Surroundings with the variant as reference),
each with 10 fF of wire per rail.  The overlay: every capacitor of build/ext/BN_BUF_1.pex.spice between two
named nets (BOOT, BOOTB, IN, INB, OUT, OUTB, the phases, the rails; the sub-nodes .t<k> of a net summed,
the unnamed internal nodes left out), added to the variant's subcircuit; the devices carry junction areas
as the layout draws them (a contacted S/D shared by two gates 0.14 um x W each, one at a strip end 0.265 um,
an uncontacted one 0.105 um).  The overlay is today's layout's: a variant with other devices would have
other parasitics, so the figures rank circuits, they do not replace the extracted cell's (datasheet).

Per variant: the chain's highest passing frequency of 25/35/50/70/100 MHz (climbed one frequency per
ngspice run, stopping at the first failure) at tt_025C_1v80 and ss_100C_1v80, the last stage's OUT high
and the energy per stage per cycle at each; and the extra capacitance on each bootstrap node (to VGND) the
chain tolerates at ss_100C_1v80, 25 MHz, found by bisection (BISECT_STEPS runs over 0..TOLERANCE_MAX_FF).

    python -m yoboot.sweep.buf_variants [--out build/buf_variants] [--jobs N]
    python -m yoboot.sweep.buf_variants --commit   # the table of build/buf_variants into reports/
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import sys
import time
from collections import defaultdict
from pathlib import Path

from .. import library
from ..charact import bench, chain, ngspice_env
from ..charact.answers import run_record
from ..charact.corners import FUNCTION_CORNERS as CORNERS, REQUIRED_MHZ, STEPS_MHZ

OUT = library.BUILD / "buf_variants"
REPORT = library.ROOT / "reports" / "bn_buf_variants.md"
LOAD_FF = 10
CYCLES = 16
TOLERANCE_CORNER, TOLERANCE_MAX_FF, BISECT_STEPS = "ss_100C_1v80", 8.0, 5
MODEL = "sky130_fd_pr__nfet_01v8_lvt"
# junction extension (um along L) of a contacted S/D shared by two gates, of one at a strip end, of an
# uncontacted one (half the region each side)
SHARED, END, OPEN = 0.14, 0.265, 0.105

# name: (what it is, form, {device: W}, pass fingers per rail, pass W, pass L).  form "gate": the data on the
# precharge device's gate, phi3 on its drain (the library before issue 18); "drain": phi3 on the gate, the
# data on the drain; "eight": "drain" without the isolation devices M2/M7.
VARIANTS = {
    "before": ("BN_BUF_1 before issue 18: data on M3's gate, phi3 on its drain", "gate",
               {"M3": 0.42, "M2": 0.42, "M4": 0.42, "M5": 0.42}, 2, 1.36, 1.0),
    "library": ("BN_BUF_1 now: data on M3's drain, M3 1.36 (tall), M2/M4/M5 0.42", "drain",
                {"M3": 1.36, "M2": 0.42, "M4": 0.42, "M5": 0.42}, 2, 1.36, 1.0),
    "lower_half": ("data on the drain, M3 and M2 0.52 (all control devices in the lower half)", "drain",
                   {"M3": 0.52, "M2": 0.52, "M4": 0.42, "M5": 0.42}, 2, 1.36, 1.0),
    "wide_m2": ("data on the drain, M3 and M2 1.36", "drain",
                {"M3": 1.36, "M2": 1.36, "M4": 0.42, "M5": 0.42}, 2, 1.36, 1.0),
    "eight": ("eight devices: data on the drain, no isolation M2/M7, pass 2 x 2.0/0.5", "eight",
              {"M3": 1.36, "M4": 0.42, "M5": 0.42}, 2, 2.0, 0.5),
}


# The library's buffers before issue 18 (data on M3's gate, phi3 on its drain), as `make charact` measured their
# extracted netlists at fe443b7 (their datasheets at that commit), for the report's before/after line.
PREVIOUS = {
    "BN_BUF_1": "24 sites; between extracted stages at 3 fF of wire: tt 25 MHz pass at 14.0 fJ per cycle, ss_100C_1v80 "
                "fails; 16-stage chain: 1.782 V at the last stage at tt (13.9 fJ per stage), loses its level from u1 at ss",
    "BN_BUF_2": "25 sites; at 20 fF between extracted stages: fails at tt and ss (18.0 / 21.1 fJ per cycle); 16-stage "
                "chain loses its level from u3 at tt, from u1 at ss",
    "BN_BUF_4": "30 sites; at 40 fF between extracted stages: fails at tt and ss (28.0 / 35.2 fJ per cycle); 16-stage "
                "chain loses its level from u2 at tt, from u1 at ss",
}


class VariantError(RuntimeError):
    pass


def _device(name, d, g, s, w, l, ext_d, ext_s):
    return (f"X{name} {d} {g} {s} VNB {MODEL} W={w} L={l} AD={w * ext_d:.4f} AS={w * ext_s:.4f} "
            f"PD={w + 2 * ext_d:.4f} PS={w + 2 * ext_s:.4f}\n")


def overlay(pex: Path) -> list[tuple[str, str, float]]:
    """(net, net, fF) for every pair of named nets the extracted netlist couples, sub-nodes summed."""
    if not pex.exists():
        raise VariantError(f"no extracted BN_BUF_1 ({pex}): run `make signoff` first")
    caps = defaultdict(float)
    for line in pex.read_text().splitlines():
        if not line.startswith("C"):
            continue
        tok = line.split()
        m = re.fullmatch(r"(\d+(?:\.\d*)?)(f?)", tok[3]) if len(tok) >= 4 else None
        if not m or (m.group(2) == "" and float(m.group(1)) != 0):
            raise VariantError(f"{pex}: capacitor line not understood: {line!r}")
        a, b = (t.split(".")[0] for t in tok[1:3])
        if a.startswith("a_") or b.startswith("a_"):
            continue
        caps[tuple(sorted((a, b)))] += float(m.group(1))
    if not caps:
        raise VariantError(f"{pex}: no capacitor between named nets")
    return [(a, b, v) for (a, b), v in sorted(caps.items()) if v > 0]


def netlist(name: str, caps, extra_boot_fF: float = 0.0) -> str:
    """The variant as .subckt BN_BUF_1, with the overlay and extra_boot_fF on each bootstrap node."""
    _, form, w, n, pw, pl = VARIANTS[name]
    out = [f"* variant {name}: {VARIANTS[name][0]}\n",
           ".subckt BN_BUF_1 IN INB OUT OUTB phi0 phi2 phi3 VPWR VGND VPB VNB\n"]
    for side, boot, o, data, other, (pre, iso, dis, gnd), mid, low in (
            ("A", "BOOT", "OUT", "IN", "INB", ("M3", "M2", "M4", "M5"), "n1", "n2"),
            ("B", "BOOTB", "OUTB", "INB", "IN", ("M8", "M7", "M9", "M10"), "n3", "n4")):
        for k in range(n):
            out.append(_device(f"P{side}{k}", "phi0", boot, o, pw, pl, SHARED, SHARED))
        top = boot if form == "eight" else mid
        if form == "gate":
            out.append(_device(pre, "phi3", data, top, w["M3"], 0.15, END, OPEN))
        else:
            out.append(_device(pre, data, "phi3", top, w["M3"], 0.15, END, OPEN if top == mid else SHARED))
        if form != "eight":
            out.append(_device(iso, mid, "phi2", boot, w["M2"], 0.15, OPEN, SHARED))
        out.append(_device(dis, boot, "phi2", low, w["M4"], 0.15, SHARED, OPEN))
        out.append(_device(gnd, low, other, "VGND", w["M5"], 0.15, OPEN, END))
    out += [f"Cov{k} {a} {b} {v:.5f}f\n" for k, (a, b, v) in enumerate(caps)]
    if extra_boot_fF:
        out += [f"Cextra{b} {b} VGND {extra_boot_fF:.4f}f\n" for b in ("BOOT", "BOOTB")]
    return "".join(out) + ".ends BN_BUF_1\n"


def chain_run(name: str, caps, corner: str, mhz: float, work: Path, extra_boot_fF: float = 0.0) -> dict:
    """One 16-stage chain of the variant among stages of itself: its bench result."""
    work.mkdir(parents=True, exist_ok=True)
    net = work / "variant.spice"
    net.write_text(netlist(name, caps, extra_boot_fF))
    res = bench.run_corner([("BN_BUF_1", str(net), str(library.cell_dir("BN_BUF_1") / "BN_BUF_1.v"))],
                           corner, [mhz * 1e6], CYCLES, work / "bench", depths=(chain.CHAIN_DEPTH,),
                           surroundings=chain.Surroundings(reference=str(net)), cell_load_F=LOAD_FF * 1e-15)
    chains = [b for b in res["benches"] if b["kind"] == "chain"]
    if len(chains) != 1:
        raise VariantError(f"{name} {corner} {mhz} MHz: expected one chain bench, got {len(chains)}")
    b = chains[0]
    return {"pass": b["pass"], "out_high_min_V": b["out_high_min_V"], "out_low_max_V": b["out_low_max_V"],
            "energy_fJ": b["energy_per_cycle_fJ"]["total"], "first_failing_stage": b["first_failing_stage"]}


def climb(name, caps, corner, work) -> dict:
    steps = {}
    for mhz in STEPS_MHZ:
        steps[mhz] = chain_run(name, caps, corner, mhz, work / f"{corner}_{mhz}")
        if not steps[mhz]["pass"]:
            break
    passing = [f for f, s in steps.items() if s["pass"]]
    return {"steps": steps, "fmax_MHz": max(passing) if passing else None}


def tolerance(name, caps, work) -> dict:
    """Extra fF on each bootstrap node the ss 25 MHz chain still passes with: bisection, BISECT_STEPS runs."""
    def ok(c):
        return chain_run(name, caps, TOLERANCE_CORNER, REQUIRED_MHZ, work / f"tol_{c:.3f}", c)["pass"]
    lo, hi = 0.0, TOLERANCE_MAX_FF
    if not ok(lo):
        return {"tolerated_fF": None, "range": [None, 0.0]}
    if ok(hi):
        return {"tolerated_fF": hi, "range": [hi, None]}
    for _ in range(BISECT_STEPS):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if ok(mid) else (lo, mid)
    return {"tolerated_fF": lo, "range": [lo, hi]}


def run(out: Path, workers: int) -> dict:
    caps = overlay(library.BUILD / "ext" / "BN_BUF_1.pex.spice")
    jobs = []
    for name in VARIANTS:
        for corner in CORNERS:
            jobs.append(ngspice_env.Job(6, f"{name} {corner} climb",
                                        lambda n=name, c=corner: climb(n, caps, c, out / "work" / n), (name, corner)))
        jobs.append(ngspice_env.Job(7, f"{name} tolerance", lambda n=name: tolerance(n, caps, out / "work" / n),
                                    (name, "tolerance")))
    ngspice_env.limit(workers)
    done = ngspice_env.run_jobs(jobs, workers, (bench.BenchError, chain.ChainError, VariantError),
                                log=lambda m: print(f"[buf_variants {time.strftime('%H:%M:%S')}] {m}", flush=True))
    failed = [j.label for j, (_, e) in done.items() if e]
    if failed:
        raise VariantError(f"runs failed: {', '.join(failed)}")
    result = {"run": run_record("python -m yoboot.sweep.buf_variants"), "load_fF": LOAD_FF, "cycles": CYCLES,
              "overlay_fF": {f"{a}-{b}": round(v, 4) for a, b, v in caps},
              "variants": {name: {"what": what, "netlist": netlist(name, caps)}
                           for name, (what, *_) in VARIANTS.items()}}
    for j, (res, _) in done.items():
        name, key = j.group
        result["variants"][name][key] = res
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.json").write_text(json.dumps(result, indent=1))
    (out / "bn_buf_variants.md").write_text(report(result))
    return result


def _gate_area(netlist_text: str, names) -> float:
    """Gate area (W x L, um2) of the devices `names`."""
    return sum(float(w) * float(l) for dev, w, l in
               re.findall(r"^X(\S+) \S+ \S+ \S+ VNB \S+ W=(\S+) L=(\S+)", netlist_text, re.M)
               if dev in names)


def _steps(climb: dict) -> dict:
    """A climb's steps by frequency in MHz (as run() keys them, and from results.json's text keys)."""
    return {float(f): s for f, s in climb["steps"].items()}


def report(result: dict) -> str:
    r = result["run"]
    lines = [
        "# BN_BUF_1 circuit variants in 16-stage chains of themselves\n",
        f"Run: `{r['command']}` on {r['commit']}, {r['date']}.  Schematic level with the library's extracted "
        f"BN_BUF_1 capacitances between named nets added to every stage (see the module's docstring), "
        f"{result['load_fF']} fF of wire per rail, {result['cycles']} pseudo-random cycles; a chain passes when "
        "every stage holds '1' >= 0.9 VDD and '0' <= 0.1 VDD mid phi0-plateau.  The overlay is one layout's: "
        "the figures rank circuits; the library's cells are judged on their own extraction (datasheets).\n",
        "| variant | circuit | control gate area (um2, per rail) | tt fmax | ss fmax | tt 25 MHz: OUT high, energy/stage | "
        "ss 25 MHz: OUT high, energy/stage | extra fF on each bootstrap node tolerated (ss, 25 MHz) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, v in result["variants"].items():
        area = _gate_area(v["netlist"], {"M3", "M2", "M4", "M5"})
        cells = []
        for corner in CORNERS:
            c = v[corner]
            cells.append(f"{c['fmax_MHz']:g} MHz" if c["fmax_MHz"] else "fails 25 MHz")
        at25 = [f"{_steps(v[c])[REQUIRED_MHZ]['out_high_min_V']:.3f} V, {_steps(v[c])[REQUIRED_MHZ]['energy_fJ']:.1f} fJ"
                for c in CORNERS]
        tol = v["tolerance"]
        t = ("fails with none" if tol["tolerated_fF"] is None else
             f"> {tol['tolerated_fF']:g}" if tol["range"][1] is None else
             f"{tol['range'][0]:.2f}-{tol['range'][1]:.2f}")
        lines.append(f"| {name} | {v['what']} | {area:.3f} | {cells[0]} | {cells[1]} | {at25[0]} | {at25[1]} | {t} |")
    lines += ["", "Per frequency (OUT high of the weakest stage / energy per stage per cycle; the climb stops at "
              "the first failure):", "",
              "| variant | corner | " + " | ".join(f"{f:g} MHz" for f in STEPS_MHZ) + " |",
              "|---|---|" + "---|" * len(STEPS_MHZ)]
    for name, v in result["variants"].items():
        for corner in CORNERS:
            steps = _steps(v[corner])
            row = []
            for f in STEPS_MHZ:
                s = steps.get(f)
                row.append("not run" if s is None else
                           f"{'pass' if s['pass'] else 'FAIL'} {s['out_high_min_V']:.3f} V / {s['energy_fJ']:.1f} fJ")
            lines.append(f"| {name} | {corner} | " + " | ".join(row) + " |")
    lines += ["", "The library's buffers before issue 18, as `make charact` measured their extracted netlists at "
              "fe443b7 (their datasheets there); what they measure now is in cells/<cell>/datasheet.md:", ""]
    lines += [f"- {cell}: {text}." for cell, text in PREVIOUS.items()]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--jobs", type=int, default=ngspice_env.jobs())
    ap.add_argument("--commit", action="store_true", help="copy the table of --out into reports/")
    args = ap.parse_args(argv)
    try:
        if args.commit:
            src = args.out / "bn_buf_variants.md"
            if not src.exists():
                raise VariantError(f"no {src}: run `python -m yoboot.sweep.buf_variants` first")
            shutil.copy(src, REPORT)
            print(f"buf_variants: {REPORT}")
            return 0
        run(args.out, args.jobs)
    except (VariantError, bench.BenchError, chain.ChainError) as e:
        print(f"buf_variants: error: {e}", file=sys.stderr)
        return 2
    print(f"buf_variants: {args.out / 'bn_buf_variants.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
