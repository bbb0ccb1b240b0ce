"""The proof block's comparison: BNCRL adder against the static sc_hd reference, side by side.

Reads build/adder/bncrl/adder.json (yoboot.adder.run), build/adder/static/summary.json
(yoboot.adder.static_ref) and build/adder/eq4/eq4.md (yoboot.adder.eq4); writes
build/adder/report/adder.md and energy.png; --commit copies them (and eq4.md) to reports/adder/.

    python -m yoboot.adder.report [--commit]
"""
from __future__ import annotations

import argparse
import json
import shutil
import sys
from pathlib import Path

from .. import library

BUILD = library.BUILD / "adder"
REPORTS = library.ROOT / "reports" / "adder"


def load(path: Path) -> dict:
    if not path.exists():
        raise SystemExit(f"{path} missing: run its step first (make adder)")
    return json.loads(path.read_text())


def energy_rows(bn: dict, st: dict) -> list[tuple]:
    rows = []
    freqs = sorted({r["freq_MHz"] for r in bn["sim"].values()})
    for f in freqs:
        en = bn["sim"].get(f"{f:g}MHz_en")
        idle = bn["sim"].get(f"{f:g}MHz_idle")
        s_e = st.get("energy_fj", {}).get(f"{f:g}")
        s_ok = st.get("function_pass", {}).get(f"{f:g}")
        rows.append((f, en, idle, s_e, s_ok))
    return rows


def markdown(bn: dict, st: dict, eq4_present: bool) -> str:
    r = bn["route"]
    lines = ["# Proof block: pipelined 8-bit BNCRL adder against a static sc_hd adder "
             "(written by `python -m yoboot.adder.report`)", "",
             "Both placed and routed by OpenROAD with kit taps, signed off, extracted (Magic, every "
             "capacitance; our cells with their own R+C extraction) and simulated by ngspice at tt, "
             f"1.8 V with the same {bn['sim'][next(iter(bn['sim']))]['additions']} pseudo-random operand pairs "
             "(src/yoboot/adder/stream.py). Energy per addition integrates v*i of every source over whole "
             "cycles (power clocks, VPWR, operand drivers; charge returned to a clock counts against it).", "",
             "| | BNCRL adder | static sc_hd adder |", "|---|---|---|",
             f"| cell area (um2) | {bn['area_um2']['cells']:.0f} | {st.get('area_um2', float('nan')):.0f} |",
             f"| die (um2) | {bn['area_um2']['die']:.0f} | {st.get('die_um2', float('nan')):.0f} |",
             f"| transistors | {bn['transistors']} | {st.get('transistors', '?')} |",
             f"| latency (cycles) | {bn['latency_cycles']:g} | {st.get('latency_cycles', '?')} |",
             f"| DRC Magic / KLayout, LVS | {r['magic_drc']} / {r['klayout_drc']}, {r['lvs']} | "
             f"{st.get('drc_magic', '?')} / {st.get('drc_klayout', '?')}, {st.get('lvs', '?')} |", "",
             "Energy per addition (fJ); \"idle\" is the BNCRL adder with every PG2 gate holding its group's "
             "phi2 low:", "",
             "| MHz | BNCRL | BNCRL function | BNCRL idle | static | static function | BNCRL / static |",
             "|---|---|---|---|---|---|---|"]
    for f, en, idle, s_e, s_ok in energy_rows(bn, st):
        e = en["energy_fJ_per_addition"]["total"] if en else None
        i = idle["energy_fJ_per_addition"]["total"] if idle else None
        ratio = f"{e / s_e:.2f}" if e and s_e else "-"
        lines.append(f"| {f:g} | {e if e is not None else '-'} | "
                     f"{('PASS' if en['function_pass'] else 'FAIL: %d of %d bits' % (en['wrong_count'], en['bits_checked'])) if en else '-'} | "
                     f"{i if i is not None else '-'} | {s_e if s_e is not None else '-'} | "
                     f"{('PASS' if s_ok else 'FAIL') if s_ok is not None else '-'} | {ratio} |")
    lines += ["", "BNCRL energy by source at each frequency (fJ per addition):", "",
              "| MHz | clocks | VPWR | inputs |", "|---|---|---|---|"]
    for f, en, _, _, _ in energy_rows(bn, st):
        if en:
            g = en["energy_fJ_per_addition"]
            lines.append(f"| {f:g} | {g['clocks']} | {g['vpwr']} | {g['inputs']} |")
    passing = [f for f, en, *_ in energy_rows(bn, st) if en and en["function_pass"]]
    failing = [f for f, en, *_ in energy_rows(bn, st) if en and not en["function_pass"]]
    if failing:
        lines += ["", f"**Function**: the extracted BNCRL adder adds every pair of the stream correctly at "
                  f"{', '.join(f'{f:g}' for f in passing) or 'no frequency'} MHz and not at "
                  f"{', '.join(f'{f:g}' for f in failing)} MHz (wrong bits counted above; energies there are "
                  "still reported, as the clocks and supplies drew them). What fails first is the ripple carry: "
                  "a chain of up to eight BN_MAJ3_1 stages, each loaded by the next bit's BN_XOR3_1 and "
                  "BN_MAJ3_1 inputs and the route between them (2.5-14 fF per rail). Where a carry rail must "
                  "rise after the other rail was high in the cycle before, its bootstrap node precharges "
                  "through two series control devices whose gates are themselves carry rails; when the phase "
                  "is too short for that, the output falls short, the next stage precharges lower still and a "
                  "few stages on a capture latch misses the bit. The carry chain alone (`python -m "
                  "yoboot.adder.chain`, every carry flipping every cycle) shows it in a minute: "
                  "[chain.md](chain.md). The cells' own benches (one stage between reference buffers, 3 fF) "
                  "do not see this load."]
    lines += ["", "VPWR feeds only the static interface cells (16 ENTRY_1, 9 CAPT_1, 4 PG2_1); the BN stages draw "
              "from the power clocks. With every PG2 holding its group idle the clocks' share falls and VPWR "
              "remains: the interface, not the BNCRL logic, sets the adder's floor. VPWR per addition rises as the "
              "frequency falls: ENTRY_1 and PG2_1 take the power clocks on static gate inputs, and a slower "
              "trapezoid ramp holds those gates longer between the rails (short-circuit current)."]
    lines += ["", "![energy per addition](energy.png)", "",
              "BNCRL structure: operands enter skewed (bit k on stage k, a quarter cycle after bit k-1) through "
              "ENTRY_1 cells, bit 0 is BN_XOR2_1 + BN_AND2_1, bits 1-7 BN_XOR3_1 + BN_MAJ3_1, every sum and the "
              "carry out captured by CAPT_1; four PG2_1 gate the phase groups' phi2 from one enable "
              "(src/yoboot/adder/bncrl.py).", ""]
    if eq4_present:
        lines += ["Equation 4 of the paper, recomputed from the extracted pass-gate capacitance and a simulated "
                  "Vtn: [eq4.md](eq4.md).", ""]
    rt = [f"route+sign-off {sum(v for k, v in r['seconds'].items() if k != 'total'):.0f} s"]
    rt += [f"ngspice {k} " + (f"{v['seconds']:.0f} s" if v.get("seconds") else "-")
           + (" (waveforms re-evaluated)" if v.get("reused") else "") for k, v in bn["sim"].items()]
    lines += [f"BNCRL run time: total {bn.get('seconds', 0):.0f} s (" + ", ".join(rt) + ")."
              + (f" Static reference: {st['runtime_s']:.0f} s." if "runtime_s" in st else "")]
    return "\n".join(lines) + "\n"


def plot(bn: dict, st: dict, png: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = energy_rows(bn, st)
    fig, ax = plt.subplots(figsize=(6, 4))
    for label, idx, style in (("BNCRL adder", 1, "o-"), ("BNCRL, all groups idle (PG2)", 2, "s--")):
        pts = [(f, r[idx]["energy_fJ_per_addition"]["total"]) for f, *rest in rows
               for r in [(f, *rest)] if r[idx]]
        if pts:
            ax.plot(*zip(*pts), style, label=label)
    bad = [(f, en["energy_fJ_per_addition"]["total"]) for f, en, *_ in rows if en and not en["function_pass"]]
    if bad:
        ax.plot(*zip(*bad), "x", color="red", markersize=11, label="BNCRL: some sums wrong")
    pts = [(f, s) for f, _, _, s, _ in rows if s is not None]
    if pts:
        ax.plot(*zip(*pts), "^-", label="static sc_hd adder")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("energy per addition (fJ)")
    ax.set_title("8-bit adder, tt 1.8 V, extracted")
    ax.grid(True, alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    plt.close(fig)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--commit", action="store_true")
    a = ap.parse_args(argv)
    bn = load(BUILD / "bncrl" / "adder.json")
    st = load(BUILD / "static" / "summary.json")
    eq4 = BUILD / "eq4" / "eq4.md"
    out = BUILD / "report"
    out.mkdir(parents=True, exist_ok=True)
    (out / "adder.md").write_text(markdown(bn, st, eq4.exists()))
    plot(bn, st, out / "energy.png")
    print(out / "adder.md")
    if a.commit:
        REPORTS.mkdir(parents=True, exist_ok=True)
        for f in ("adder.md", "energy.png"):
            shutil.copyfile(out / f, REPORTS / f)
        if eq4.exists():
            shutil.copyfile(eq4, REPORTS / "eq4.md")
        print(f"committed copies in {REPORTS}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
