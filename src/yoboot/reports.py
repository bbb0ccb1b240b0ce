"""Per-cell sign-off report and datasheet from the build's measurements.

    python -m yoboot.reports            # build/reports/*.md, build/datasheets/*.md
    python -m yoboot.reports --commit   # ... copied to reports/ and cells/<CELL>/ (with layout.png)

Every number comes from build/: sign-off summary, function benches and timing JSON of the
extracted netlists, and the kit's LEF for the comparison areas.
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import sys
from pathlib import Path

from . import kit, library, reports_static, spec, template as T
from .charact.corners import CORNERS, FUNCTION_CORNERS, LIBERTY_CORNERS
from .charact.bench import passes_at
from .charact.run import STEPS_MHZ

KIT_LEF = kit.SC_HD / "lef" / "sky130_fd_sc_hd.lef"
OUT_REPORTS = library.BUILD / "reports"
OUT_SHEETS = library.BUILD / "datasheets"
# SkyWater's device page for sky130_fd_pr__nfet_01v8_lvt ("Operating Voltages where SPICE models
# are valid"): the limit the bootstrap's gate-oxide voltage is compared with.
OXIDE_LIMIT_V = spec.limit("gate_oxide")
OXIDE_SOURCE = ("google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "
                "\"V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V\"")


# the three gate-oxide figures of the function bench (charact.bench.oxide_stress): Vgs and Vgd while
# the channel is formed, Vgb while it is not, judged by each instance's own BSIM4 threshold
OXIDE_FIGURES = (("vgs_on", "Vgs on"), ("vgd_on", "Vgd on"), ("vgb_off", "Vgb off"))
# the rating's other ranges (same source): V_DS 0..1.95 V, V_BS +0.3..-1.95 V
VDS_LIMIT_V = spec.limit("device_vds")
VBS_LIMITS_V = (spec.limit("device_vbs_reverse"), spec.limit("device_vbs_forward"))


def _net(n: str) -> str:
    """Extracted terminal name without Magic's resistor-tap suffix (BOOT.t2 -> BOOT)."""
    return re.sub(r"\.t\d+$", "", n)


def _dev(w: dict) -> str:
    """X3 (g BOOT, d phi0, s OUT): a device with its nets, so an extracted name can be found."""
    if not w:
        return "-"
    n = w["nets"]
    return f"{w['device']} (g {_net(n['g'])}, d {_net(n['d'])}, s {_net(n['s'])})"


def _fig(v) -> str:
    return "-" if v is None else f"{v:.4f} V"


def over_rating(b: dict) -> list[str]:
    """Every figure of one bench beyond its rating: which, how much, which device and pair."""
    out = []
    ox, term = b["gate_oxide"], b["device_terminals"]
    for key, label in OXIDE_FIGURES:
        v, w = ox[f"{key}_max_V"], ox["worst"][key]
        if v is not None and v > OXIDE_LIMIT_V:
            out.append(f"{label} {v:.4f} V, {v - OXIDE_LIMIT_V:.2f} V over {OXIDE_LIMIT_V} V: {_dev(w)}, "
                       f"pair {w['pair']}, at {w['t_ns']:g} ns, gate {w['overdrive_V']:+.4f} V from its "
                       f"threshold ({w['vth_V']:.3f} V)")
    v, w = term["vds_max_V"], term["worst"]["vds"]
    if v is not None and v > VDS_LIMIT_V:
        out.append(f"V_DS {w['V']:+.4f} V, {v - VDS_LIMIT_V:.2f} V beyond {VDS_LIMIT_V} V: {_dev(w)}, at {w['t_ns']:g} ns")
    for key, lim in (("vbs_min", VBS_LIMITS_V[0]), ("vbs_max", VBS_LIMITS_V[1])):
        v, w = term[f"{key}_V"], term["worst"][key]
        if v is not None and (v < lim if lim < 0 else v > lim):
            out.append(f"V_BS {v:+.4f} V, {abs(v - lim):.2f} V beyond {lim:+g} V: {_dev(w)}, "
                       f"pair {w['pair']}, at {w['t_ns']:g} ns")
    return out


def edge_note(b: dict) -> str | None:
    """When no device's Vgb off exceeds the rating but a conducting device's gate-to-bulk voltage does
    (the pass devices' bootstrap reached one threshold above the channel instead of stopping just
    short of it), say so: the high gate is there, only on the unrated side of the judgement."""
    ox, term = b["gate_oxide"], b["device_terminals"]
    on = term["vgb_on_max_V"]
    if (ox["vgb_off_max_V"] or 0) <= OXIDE_LIMIT_V < (on or 0):
        w = term["worst"]["vgb_on"]
        return (f"no device's Vgb off exceeds the rating, but a conducting device's gate stands {on:.4f} V "
                f"over the bulk (Vgb on): {_dev(w)}, gate {w['overdrive_V']:+.4f} V above its threshold")
    return None


def kit_area(cell: str) -> float:
    m = re.search(rf"MACRO {re.escape(cell)}\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", KIT_LEF.read_text(), re.S)
    if not m:
        raise SystemExit(f"{KIT_LEF}: no MACRO {cell}")
    return float(m.group(1)) * float(m.group(2))


def load(path: Path) -> dict:
    if not path.exists():
        raise SystemExit(f"missing {path}: run `make` (signoff, charact, views) first")
    return json.loads(path.read_text())


def _mhz(f) -> str:
    return f"{f:g} MHz" if f else "none"


def bench_at(char: dict, cell: str, mhz: float, kind: str = "function") -> dict | None:
    """The cell's bench of `kind` (function: between extracted stages; chain: a buffer's chain of itself)
    at `mhz`, None where it did not run (the cell failed a lower frequency)."""
    return next((b for b in char["benches"] if b["cell"] == cell and b["freq_MHz"] == mhz
                 and b.get("kind", "function") == kind), None)


def verdict(char: dict, cell: str, mhz: float) -> bool:
    """The cell passes at `mhz` when every bench of it does (the function bench, a buffer's chain too)."""
    return bool(passes_at(char["benches"], cell, mhz))


def _chain_cell(b: dict | None, below: bool, searched: str | None = None, function_failed: bool = False) -> str:
    """One frequency's result of one bench: pass, the stage it loses its level from, the search's verdict
    where the build did not run it (the build runs 25 MHz and the committed fmax's boundary), or not run
    (a lower frequency failed, or a buffer's function bench failed at this one)."""
    if b is None:
        if searched:
            return f"{searched} (search)"
        if function_failed:
            return "not run (function bench fails)"
        return "not run (fails below)" if below else "-"
    if b["pass"]:
        return "pass"
    return f"fails from {b['first_failing_stage']}" if b["first_failing_stage"] else "boot <= VDD"


def _search_run(d: dict) -> str:
    """The run that made the committed search answers (answers.py): command, commit, date."""
    runs = sorted({(r["command"], r["commit"], r["date"]) for r in
                   (d["function"][c].get("fmax_search_run") for c in FUNCTION_CORNERS) if r})
    return "; ".join(f"`{c}` on {commit}, {date}" for c, commit, date in runs) or "no search run recorded"


def searched_verdict(char: dict, cell: str, mhz: float, kind: str) -> str | None:
    """The committed search's verdict of one bench at one frequency (answers.py), None where it ran none."""
    tried = (char.get("fmax_searched", {}).get(cell) or {}).get("tried", {})
    return tried.get(f"{mhz:g}", {}).get(kind)


def chain_section(cell: str, d: dict) -> list[str]:
    """The datasheet's chain section: each sign-off corner and frequency, then every stage at 25 MHz."""
    ch0 = d["function"][FUNCTION_CORNERS[0]]
    freqs = STEPS_MHZ
    kinds = [k for k in ("function", "chain") if bench_at(ch0, cell, 25.0, k)]
    depth = bench_at(ch0, cell, 25.0, "chain")["depth"] if "chain" in kinds else None
    lines = ["## In a chain of extracted stages", "",
             "Every input reaches the cell through two extracted BN_BUF_1 stages and its outputs drive two more",
             f"(bench `function`); every stage carries its design load (here {d['facts']['drive_load_fF']} fF of wire "
             "per rail, besides the next stage's inputs) and is judged alike, so a level that sinks from stage",
             "to stage fails the cell." + (f" The buffer also runs as a chain of {depth} stages of itself "
                                          "(bench `chain`)." if depth else ""),
             "The build runs 25 MHz, the committed fmax and the step above it; \"(search)\" is the verdict of",
             f"`make search` ({_search_run(d)}), where the build did not run that bench.", "",
             "| corner | bench | " + " | ".join(f"{f:g} MHz" for f in freqs) + " |",
             "|---|---|" + "---|" * len(freqs)]
    for c in FUNCTION_CORNERS:
        ch = d["function"][c]
        for k in kinds:
            cols, below = [], False
            for f in freqs:
                b = bench_at(ch, cell, f, k)
                fn = bench_at(ch, cell, f)
                fn_failed = k == "chain" and ((fn is not None and not fn["pass"])
                                              or (searched_verdict(ch, cell, f, "function") or "pass") != "pass")
                cols.append(_chain_cell(b, below, searched_verdict(ch, cell, f, k), fn_failed))
                below = below or fn_failed or (b is not None and not b["pass"])
            lines.append(f"| {c} | {k} | " + " | ".join(cols) + " |")
    for k in kinds:
        lines += ["", f"Stages of the `{k}` bench at 25 MHz (OUT high min / low max mid phi0-plateau; bootstrap node "
                  "of the side delivering '1': precharge when phi0 starts rising, peak on the plateau; energy "
                  "per cycle phi0+phi2+phi3):", "",
                  "| stage | role | " + " | ".join(f"{c}: high / low, precharge / peak, energy" for c in FUNCTION_CORNERS)
                  + " |", "|---|---|" + "---|" * len(FUNCTION_CORNERS)]
        per = [bench_at(d["function"][c], cell, 25.0, k)["stages"] for c in FUNCTION_CORNERS]
        for row in zip(*per):
            cols = []
            for s in row:
                e = s["energy_per_cycle_fJ"]
                cols.append(f"{'' if s['pass'] else '**FAIL** '}{s['out_high_min_V']:.3f} / {s['out_low_max_V']:.3f} V, "
                            f"{s['boot_precharge_min_V']:.3f} / {s['boot_peak_min_V']:.3f} V, "
                            f"{e['phi0']:.1f}{e['phi2']:+.1f}{e['phi3']:+.1f} = {e['total']:.1f} fJ")
            lines.append(f"| {row[0]['stage']} | {row[0]['role']} | " + " | ".join(cols) + " |")
    if depth:
        lines += ["", "![chain](chain.png)", ""]
    return lines + [""]


def chain_plot(cell: str, d: dict, out: Path) -> Path | None:
    """A buffer's chain of itself, stage by stage: OUT high (min) and the bootstrap precharge (min) at
    every sign-off corner and frequency it ran; None for a cell without a chain."""
    runs = [(c, b) for c in FUNCTION_CORNERS for b in d["function"][c]["benches"]
            if b["cell"] == cell and b.get("kind") == "chain"]
    if not runs:
        return None
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax_out, ax_pre) = plt.subplots(1, 2, figsize=(10, 3.6), sharex=True)
    for c, b in runs:
        x = list(range(len(b["stages"])))
        style = "-" if c.startswith("tt") else "--"
        label = f"{c.split('_')[0]} {b['freq_MHz']:g} MHz"
        ax_out.plot(x, [s["out_high_min_V"] for s in b["stages"]], style, marker=".", label=label)
        ax_pre.plot(x, [s["boot_precharge_min_V"] for s in b["stages"]], style, marker=".", label=label)
    vdd = d["function"][FUNCTION_CORNERS[0]]["vdd"]
    ax_out.axhline(0.9 * vdd, ls=":", color="grey")
    names = [s["stage"] for s in runs[0][1]["stages"]]
    for ax, title in ((ax_out, "OUT high, min over cycles (V); 0.9 VDD dotted"),
                      (ax_pre, "bootstrap precharge, min (V)")):
        ax.set_title(title, fontsize=9)
        ax.set_xticks(range(len(names)), names, rotation=90, fontsize=7)
        ax.grid(alpha=0.3)
    ax_pre.legend(fontsize=7)
    fig.suptitle(f"{cell}: two extracted BN_BUF_1 drivers, {len(names) - 4} x {cell}, two loads "
                 f"({d['facts']['drive_load_fF']} fF per rail)", fontsize=10)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    # no timestamps in the PNG, so a rebuild writes the same file
    fig.savefig(out, dpi=90, metadata={"Software": None})
    plt.close(fig)
    return out


def gather(cell: str) -> dict:
    so = load(library.BUILD / "signoff" / "summary.json")["cells"][cell]
    func = {c: load(library.BUILD / "char" / f"{c}.json") for c in CORNERS}
    tim = {c: load(library.BUILD / "charact" / f"{cell}.{c}.json") for c in LIBERTY_CORNERS}
    return {"signoff": so, "function": func, "timing": tim, "facts": library.facts(cell)}


def report(cell: str, d: dict) -> str:
    so, f = d["signoff"], d["facts"]
    area = so["area_um2"]
    kits = [*f["kit_counterparts"]]
    latch = f["kit_latch"]
    rows = reports_static.signoff_rows(so)
    for c in CORNERS:
        ch = d["function"][c]
        b = bench_at(ch, cell, ch["required_MHz"])
        tag = "" if c in FUNCTION_CORNERS else " (reported only)"
        rows.append(f"| function vs Verilog between extracted stages (R+C), {c}, 25 MHz{tag} | "
                    f"{'PASS' if verdict(ch, cell, ch['required_MHz']) else 'FAIL'}"
                    f"{'' if b['pass'] else ' (levels lost from ' + str(b['first_failing_stage']) + ')'}"
                    + ("" if bench_at(ch, cell, ch["required_MHz"], "chain") is None else
                       f"; chain of itself {_chain_cell(bench_at(ch, cell, ch['required_MHz'], 'chain'), False)}")
                    + f"; swing {b['out_high_min_V']} V; "
                    f"bootstrap peak {b['bootstrap_peak_min_V']} V; fmax {_mhz(ch['fmax_MHz'][cell])} |")
    for c in CORNERS:
        ch = d["function"][c]
        b = bench_at(ch, cell, ch["required_MHz"])
        ox = b["gate_oxide"]
        over = over_rating(b)
        rows.append(f"| gate oxide, {c}, 25 MHz: Vgs on / Vgd on / Vgb off | "
                    + " / ".join(_fig(ox[f"{k}_max_V"]) for k, _ in OXIDE_FIGURES)
                    + f"; over the {OXIDE_LIMIT_V} V rating: "
                    + (", ".join(f"{lbl} ({ox['worst'][k]['device']})" for k, lbl in OXIDE_FIGURES
                                 if (ox[f"{k}_max_V"] or 0) > OXIDE_LIMIT_V) or "none")
                    + f"; all ratings: {len(over)} figure(s) beyond |")
    rows += [f"| width | {so['width_um']} um ({so['sites']} sites) |",
             f"| area | {area:.2f} um2 |"]
    for k in kits:
        rows.append(f"| area vs {k} | {area / kit_area(k):.2f}x ({kit_area(k):.2f} um2) |")
        rows.append(f"| area vs {k} + {latch} | {area / (kit_area(k) + kit_area(latch)):.2f}x "
                    f"({kit_area(k) + kit_area(latch):.2f} um2) |")
    return f"# {cell} sign-off\n\n" + "\n".join(rows) + "\n"


def datasheet(cell: str, d: dict) -> str:
    f, so = d["facts"], d["signoff"]
    lines = [f"# {cell}", "", f["function"], "",
             f"![layout](layout.png)", "",
             f"Size {so['width_um']} x {T.ROW_HEIGHT} um ({so['sites']} unithd sites), "
             f"area {so['area_um2']:.2f} um2.", "",
             f"Upper (nwell) half: {f['upper_half']}.", "", "## Pins", "",
             "| pin | direction | phase | use |", "|---|---|---|---|"]
    for p, v in f["pins"].items():
        lines.append(f"| {p} | {v['direction']} | {v.get('phase', '-')} | {v['use']} |")
    lines += ["", "The phases are the cell's own: an instance in pipeline stage k connects phi0, phi2 and",
              "phi3 to the global power clocks phi(k), phi(k+2) and phi(k+3) (mod 4).", "",
              "## Measured on the Magic-extracted netlist (R and C) between extracted stages, "
              f"{d['function'][FUNCTION_CORNERS[0]]['cycles']} pseudo-random cycles", "",
              "| corner | 25 MHz | max frequency | OUT high (min) | OUT low (max) | bootstrap peak | "
              "energy/cycle phi0+phi2+phi3 | gate-oxide max (Vgs on, Vgd on, Vgb off) |",
              "|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        ch = d["function"][c]
        b = bench_at(ch, cell, ch["required_MHz"])
        e = b["energy_per_cycle_fJ"]
        lines.append(f"| {c} | {'pass' if verdict(ch, cell, ch['required_MHz']) else 'FAIL'} | "
                     f"{_mhz(ch['fmax_MHz'][cell])} | {b['out_high_min_V']} V | {b['out_low_max_V']} V | "
                     f"{b['bootstrap_peak_min_V']}-{b['bootstrap_peak_max_V']} V | "
                     f"{e['phi0']}+{e['phi2']}+{e['phi3']} = {e['total']} fJ | "
                     f"{b['gate_oxide_max_V']} V ({b['gate_oxide_worst'].get('device', '?')}, "
                     f"{b['gate_oxide_worst'].get('pair', '?')} {b['gate_oxide_worst'].get('state', '?')}) |")
    lines += ["", f"Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at",
              "<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus, at every stage of the",
              "chain around the cell (next section); the cell's own figures are in this table.", ""]
    lines += chain_section(cell, d)
    lines += oxide_section(cell, d)
    lines += ["## Timing (Liberty, latch enabled by phi0)", "",
              "| corner | phi0 ramps (ns) | loads (fF) | phi0->OUT rise delay | setup (worst input) | "
              "hold (worst input) |",
              "|---|---|---|---|---|---|"]
    for c in LIBERTY_CORNERS:
        t = d["timing"][c]
        rise = t["arcs"]["OUT"]["cell_rise"]
        cons = t["constraints"]
        lines.append(f"| {c} | {', '.join(f'{r:g}' for r in t['ramps_ns'])} | "
                     f"{', '.join(f'{x * 1000:g}' for x in t['loads_pf'])} | "
                     f"{min(map(min, rise)):.3f}-{max(map(max, rise)):.3f} ns | "
                     f"{_constraint(cons, 'setup')} | {_constraint(cons, 'hold')} |")
    lines += ["", "ss_100C_1v60 has no Liberty: at 1.6 V the bootstrap node precharges to about 0.8 V",
              "and would need ~98 % bootstrap gain to pass a full level; the cell does not operate there.", ""]
    return "\n".join(lines)


def oxide_section(cell: str, d: dict) -> list[str]:
    """The datasheet's gate-oxide section: the three figures per corner with their devices, the
    rating's V_DS/V_BS ranges, every figure beyond the rating listed, and the two unrated pairs the
    on/off split leaves out (25 MHz benches)."""
    lines = ["## Gate oxide and device voltages (25 MHz bench, extracted netlist)", "",
             f"Rating of the 1.8 V devices: {OXIDE_SOURCE}.",
             "Each device's oxide is judged as the rating means it: Vgs and Vgd while the device conducts",
             "(channel formed: gate above the lower of source/drain by more than the instance's own threshold,",
             "ngspice's BSIM4 vth at that corner and moment, with its body effect), Vgb while it does not.",
             "Magnitudes |Vg - Vx|; devices are the extracted netlist's, with their gate, drain and source nets.", "",
             "| corner | Vgs on max | Vgd on max | Vgb off max | V_DS max | V_BS min / max |",
             "|---|---|---|---|---|---|"]
    per = {}
    for c in CORNERS:
        ch = d["function"][c]
        b = bench_at(ch, cell, ch["required_MHz"])
        ox, term = b["gate_oxide"], b["device_terminals"]
        cols = [f"{_fig(ox[f'{k}_max_V'])} {_dev(ox['worst'][k])}" for k, _ in OXIDE_FIGURES]
        cols.append(f"{_fig(term['vds_max_V'])} {_dev(term['worst']['vds'])}")
        cols.append(f"{_fig(term['vbs_min_V'])} / {_fig(term['vbs_max_V'])}")
        lines.append(f"| {c}{'' if c in FUNCTION_CORNERS else ' (reported only)'} | " + " | ".join(cols) + " |")
        per[c] = (over_rating(b), term, edge_note(b))
    lines += device_stress(cell, d)
    lines += ["", "Beyond the rating:", ""]
    for c, (over, _, edge) in per.items():
        lines.append(f"- {c}:" + ("" if over else " none"))
        lines += [f"  - {o}" for o in over]
        if edge:
            lines.append(f"  - (not a rated figure) {edge}")
    lines += ["", "Not rated as oxide figures, stated so that no stress is left out (sign-off corners):", ""]
    for c in FUNCTION_CORNERS:
        term = per[c][1]
        off, on = term["worst"]["vgsd_off"], term["worst"]["vgb_on"]
        lines.append(f"- {c}: gate to source/drain of a device while off (its gate-overlap oxide) up to "
                     f"{_fig(term['vgsd_off_max_V'])}, {_dev(off)} pair {off.get('pair', '-')}; gate to bulk "
                     f"while conducting (the channel between them) up to {_fig(term['vgb_on_max_V'])}, "
                     f"{_dev(on)}, its gate {on.get('overdrive_V', 0):+.4f} V from its threshold")
    lines += ["", "A bootstrapped pass device ends phi0's rise with its gate about one threshold above both",
              "channel terminals: when the bootstrap stops a millivolt short of that the device counts as off",
              "and its gate-to-bulk voltage (about 2.5 V) is Vgb off; when it reaches it the same voltage is",
              "Vgb on, which the rating does not cover (the channel stands between gate and bulk). The Vgb off",
              "figure of the pass devices therefore sits on that edge: see the gate's distance from its",
              "threshold in the list above.",
              "These are the documented operating limits (SkyWater's page gives them as the range where the",
              "SPICE models are valid): exceeding them is a reliability risk to be qualified, not hidden.", ""]
    return lines


def device_stress(cell: str, d: dict) -> list[str]:
    """Every device's own figures at the sign-off corners (25 MHz function bench): Vgs on, Vgd on, Vgb off
    and V_DS, each its largest over the bench."""
    benches = {c: bench_at(d["function"][c], cell, d["function"][c]["required_MHz"]) for c in FUNCTION_CORNERS}
    per = {c: b["gate_oxide"]["per_device"] for c, b in benches.items()}
    names = sorted(per[FUNCTION_CORNERS[0]], key=lambda n: (len(n), n))
    lines = ["", f"Every device ({OXIDE_LIMIT_V} V rating; Vgs on / Vgd on / Vgb off / V_DS max, '-' where the "
             "device never conducts):", "",
             "| device | " + " | ".join(FUNCTION_CORNERS) + " |", "|---|" + "---|" * len(FUNCTION_CORNERS)]
    for n in names:
        nets = per[FUNCTION_CORNERS[0]][n]["nets"]
        cols = []
        for c in FUNCTION_CORNERS:
            v = per[c][n]
            cols.append(" / ".join("-" if v[f"{k}_max_V"] is None else f"{v[f'{k}_max_V']:.2f}"
                                   for k in ("vgs_on", "vgd_on", "vgb_off", "vds")))
        lines.append(f"| {n} (g {_net(nets['g'])}, d {_net(nets['d'])}, s {_net(nets['s'])}) | " + " | ".join(cols) + " |")
    return lines


def _constraint(cons: dict, kind: str) -> str:
    """Worst of IN/INB (the characterisation gives one value per pin, at the grid's middle point)."""
    return f"{max(c[kind] for c in cons.values()):.3f} ns"


def library_table(data: dict[str, dict]) -> str:
    rows = ["# Yoboot library summary", "",
            "Areas beside the kit counterpart and beside counterpart + latch (a BN stage is also a "
            "pipeline latch); function at 25 MHz on the extracted netlist between extracted stages (two "
            "BN_BUF_1 before each input, two after the output, design loads; the buffers also in a 16-stage "
            "chain of themselves): a cell passes when every stage of its chains keeps its levels.", "",
            "| cell | width um | area um2 | kit cell | x kit | x (kit + latch) | Magic tap/array | KLayout | LVS "
            "| tt | ss_100C_1v80 | fmax tt/ss | energy tt fJ/cycle |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell, d in data.items():
        so, f = d["signoff"], d["facts"]
        kit, latch = f["kit_counterparts"][0], f["kit_latch"]
        tt, ss = (verdict(d["function"][c], cell, 25.0) for c in FUNCTION_CORNERS)
        energy = bench_at(d["function"][FUNCTION_CORNERS[0]], cell, 25.0)["energy_per_cycle_fJ"]["total"]
        fm = [d["function"][c]["fmax_MHz"][cell] for c in FUNCTION_CORNERS]
        rows.append(f"| {cell} | {so['width_um']} | {so['area_um2']:.2f} | {kit.split('__')[1]} | "
                    f"{so['area_um2'] / kit_area(kit):.1f} | {so['area_um2'] / (kit_area(kit) + kit_area(latch)):.2f} | "
                    f"{so['magic_drc_tapped']}/{so['magic_drc_array']} | {so['klayout_drc']} | {so['lvs']} | "
                    f"{'pass' if tt else 'FAIL'} | {'pass' if ss else 'FAIL'} | "
                    f"{'/'.join(_mhz(x) for x in fm)} | {energy} |")
    return "\n".join(rows) + "\n"


def oxide_table(data: dict[str, dict]) -> str:
    """library.md's gate-oxide table: the three figures per BN stage and sign-off corner."""
    rows = ["", f"## Gate oxide (BN stages, 25 MHz bench; rating {OXIDE_LIMIT_V} V)", "",
             "Vgs and Vgd while the device conducts (its own BSIM4 threshold), Vgb while it does not; the "
             "worst device of each figure and every figure beyond the rating are in the cell's datasheet. "
             "The pass devices end phi0's rise with their bootstrapped gate about one threshold above both "
             "channel terminals, so the same ~2.5 V gate-to-bulk voltage lands in Vgb off (rated) when the "
             "bootstrap stops a millivolt short of that and in Vgb on (unrated, last column: its largest "
             "value and the gate's distance above its threshold there) when it does not; a row whose Vgb off "
             "stays within the rating only that way says so.", "",
             "| cell | corner | Vgs on max | Vgd on max | Vgb off max | over the rating (oxide) | V_DS max | "
             "V_BS min / max | Vgb on max (unrated; gate above vth) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for cell, d in data.items():
        for c in FUNCTION_CORNERS:
            b = bench_at(d["function"][c], cell, 25.0)
            ox, term = b["gate_oxide"], b["device_terminals"]
            over = [f"{lbl} +{ox[f'{k}_max_V'] - OXIDE_LIMIT_V:.2f} V ({ox['worst'][k]['device']} "
                    f"g {_net(ox['worst'][k]['nets']['g'])})"
                    for k, lbl in OXIDE_FIGURES if (ox[f"{k}_max_V"] or 0) > OXIDE_LIMIT_V]
            edge = edge_note(b)
            if not over and edge:
                over = [f"none; Vgb on {term['vgb_on_max_V']:.4f} V (unrated, {term['worst']['vgb_on']['device']} "
                        f"g {_net(term['worst']['vgb_on']['nets']['g'])} conducting)"]
            rows.append(f"| {cell} | {c} | " + " | ".join(_fig(ox[f"{k}_max_V"]) for k, _ in OXIDE_FIGURES)
                        + f" | {', '.join(over) or 'none'} | {_fig(term['vds_max_V'])} | "
                        f"{_fig(term['vbs_min_V'])} / {_fig(term['vbs_max_V'])} | "
                        f"{_fig(term['vgb_on_max_V'])} ({term['worst']['vgb_on'].get('overdrive_V', 0):+.4f} V) |")
    return "\n".join(rows) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--commit", action="store_true", help="copy into reports/ and the cell folders")
    a = ap.parse_args(argv)
    OUT_REPORTS.mkdir(parents=True, exist_ok=True)
    OUT_SHEETS.mkdir(parents=True, exist_ok=True)
    data, static = {}, {}
    for cell in library.cells():
        if reports_static.is_static(cell):   # static interface cells: their own tables
            d = static[cell] = reports_static.gather(cell)
            (OUT_REPORTS / f"{cell}.md").write_text(reports_static.report(cell, d, kit_area))
            (OUT_SHEETS / f"{cell}.md").write_text(reports_static.datasheet(cell, d))
        else:
            d = data[cell] = gather(cell)
            (OUT_REPORTS / f"{cell}.md").write_text(report(cell, d))
            (OUT_SHEETS / f"{cell}.md").write_text(datasheet(cell, d))
            plot = chain_plot(cell, d, library.BUILD / "png" / f"{cell}.chain.png")
            if plot and a.commit:
                shutil.copyfile(plot, library.cell_dir(cell) / "chain.png")
        print(f"wrote {OUT_REPORTS / f'{cell}.md'} and {OUT_SHEETS / f'{cell}.md'}")
        if a.commit:
            (library.ROOT / "reports").mkdir(exist_ok=True)
            shutil.copyfile(OUT_REPORTS / f"{cell}.md", library.ROOT / "reports" / f"{cell}.md")
            shutil.copyfile(OUT_SHEETS / f"{cell}.md", library.cell_dir(cell) / "datasheet.md")
            shutil.copyfile(library.BUILD / "png" / f"{cell}.png", library.cell_dir(cell) / "layout.png")
    (OUT_REPORTS / "library.md").write_text(library_table(data)
                                           + (reports_static.table(static, kit_area) if static else "")
                                           + oxide_table(data))
    if a.commit:
        shutil.copyfile(OUT_REPORTS / "library.md", library.ROOT / "reports" / "library.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
