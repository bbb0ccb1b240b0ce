"""Per-cell sign-off report and datasheet from the build's measurements.

    python -m yoboot.reports            # build/reports/*.md, build/datasheets/*.md
    python -m yoboot.reports --commit   # ... copied to reports/ and cells/<CELL>/ (with layout.png)

Every number comes from build/: sign-off summary, function benches and timing JSON of the
extracted netlists, and the kit's LEF for the comparison areas.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import sys
from pathlib import Path

from . import library, reports_static, template as T
from .charact.corners import CORNERS, FUNCTION_CORNERS, LIBERTY_CORNERS

KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
OUT_REPORTS = library.BUILD / "reports"
OUT_SHEETS = library.BUILD / "datasheets"
# SkyWater's device page for sky130_fd_pr__nfet_01v8_lvt ("Operating Voltages where SPICE models
# are valid"): the limit the bootstrap's gate-oxide voltage is compared with.
OXIDE_LIMIT_V = 1.95
OXIDE_SOURCE = ("google/skywater-pdk, docs/rules/device-details/nfet_01v8_lvt/index.rst: "
                "\"V_DS = 0 to 1.95V, V_GS = 0 to 1.95V, V_BS = +0.3 to -1.95V\"")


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


def bench_at(char: dict, cell: str, mhz: float) -> dict:
    return next(b for b in char["benches"] if b["cell"] == cell and b["freq_MHz"] == mhz)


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
    rows = ["| check | result |", "|---|---|",
            f"| Magic drc(full), cell between two kit taps | {so['magic_drc_tapped']} errors |",
            f"| Magic drc(full), 3-row abutment array | {so['magic_drc_array']} errors |",
            f"| kit KLayout deck (feol, beol, offgrid) | {so['klayout_drc']} errors |",
            f"| netgen LVS vs hand-written schematic | {so['lvs']} |"]
    for c in CORNERS:
        ch = d["function"][c]
        b = bench_at(ch, cell, ch["required_MHz"])
        tag = "" if c in FUNCTION_CORNERS else " (reported only)"
        rows.append(f"| function vs Verilog, extracted R+C, {c}, 25 MHz{tag} | "
                    f"{'PASS' if b['pass'] else 'FAIL'}; swing {b['out_high_min_V']} V; "
                    f"bootstrap peak {b['bootstrap_peak_min_V']} V; fmax {_mhz(ch['fmax_MHz'][cell])} |")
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
              "## Measured on the Magic-extracted netlist (R and C), 24 pseudo-random cycles", "",
              "| corner | 25 MHz | max frequency | OUT high (min) | OUT low (max) | bootstrap peak | "
              "energy/cycle phi0+phi2+phi3 | gate-oxide max |",
              "|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        ch = d["function"][c]
        b = bench_at(ch, cell, ch["required_MHz"])
        e = b["energy_per_cycle_fJ"]
        lines.append(f"| {c} | {'pass' if b['pass'] else 'FAIL'} | {_mhz(ch['fmax_MHz'][cell])} | "
                     f"{b['out_high_min_V']} V | {b['out_low_max_V']} V | "
                     f"{b['bootstrap_peak_min_V']}-{b['bootstrap_peak_max_V']} V | "
                     f"{e['phi0']}+{e['phi2']}+{e['phi3']} = {e['total']} fJ | "
                     f"{b['gate_oxide_max_V']} V ({b['gate_oxide_worst'].get('device', '?')}, "
                     f"{b['gate_oxide_worst'].get('pair', '?')}) |")
    worst = max(bench_at(d["function"][c], cell, 25.0)["gate_oxide_max_V"] for c in FUNCTION_CORNERS)
    lines += ["", f"Swing: OUT/OUTB reach the levels above; the bench passes a '1' at >= 0.9 VDD and a '0' at",
              "<= 0.1 VDD, sampled mid phi0-high, against the Verilog model run in Icarus.", "",
              f"Gate oxide: the bootstrap puts up to {worst} V across a pass device's gate oxide; the",
              f"documented operating limit of nfet_01v8_lvt is {OXIDE_LIMIT_V} V ({OXIDE_SOURCE}).",
              f"The cell exceeds it by {worst - OXIDE_LIMIT_V:.2f} V: a reliability risk to be qualified, "
              "not hidden.", ""]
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


def _constraint(cons: dict, kind: str) -> str:
    """Worst of IN/INB (the characterisation gives one value per pin, at the grid's middle point)."""
    return f"{max(c[kind] for c in cons.values()):.3f} ns"


def library_table(data: dict[str, dict]) -> str:
    rows = ["# Yoboot library summary", "",
            "Areas beside the kit counterpart and beside counterpart + latch (a BN stage is also a "
            "pipeline latch); function on the extracted netlist at 25 MHz.", "",
            "| cell | width um | area um2 | kit cell | x kit | x (kit + latch) | Magic tap/array | KLayout | LVS "
            "| tt | ss_100C_1v80 | fmax tt/ss | energy tt fJ/cycle |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell, d in data.items():
        so, f = d["signoff"], d["facts"]
        kit, latch = f["kit_counterparts"][0], f["kit_latch"]
        tt, ss = (bench_at(d["function"][c], cell, 25.0) for c in FUNCTION_CORNERS)
        fm = [d["function"][c]["fmax_MHz"][cell] for c in FUNCTION_CORNERS]
        rows.append(f"| {cell} | {so['width_um']} | {so['area_um2']:.2f} | {kit.split('__')[1]} | "
                    f"{so['area_um2'] / kit_area(kit):.1f} | {so['area_um2'] / (kit_area(kit) + kit_area(latch)):.2f} | "
                    f"{so['magic_drc_tapped']}/{so['magic_drc_array']} | {so['klayout_drc']} | {so['lvs']} | "
                    f"{'pass' if tt['pass'] else 'FAIL'} | {'pass' if ss['pass'] else 'FAIL'} | "
                    f"{'/'.join(_mhz(x) for x in fm)} | {tt['energy_per_cycle_fJ']['total']} |")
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
        print(f"wrote {OUT_REPORTS / f'{cell}.md'} and {OUT_SHEETS / f'{cell}.md'}")
        if a.commit:
            (library.ROOT / "reports").mkdir(exist_ok=True)
            shutil.copyfile(OUT_REPORTS / f"{cell}.md", library.ROOT / "reports" / f"{cell}.md")
            shutil.copyfile(OUT_SHEETS / f"{cell}.md", library.cell_dir(cell) / "datasheet.md")
            shutil.copyfile(library.BUILD / "png" / f"{cell}.png", library.cell_dir(cell) / "layout.png")
    (OUT_REPORTS / "library.md").write_text(library_table(data)
                                           + (reports_static.table(static, kit_area) if static else ""))
    if a.commit:
        shutil.copyfile(OUT_REPORTS / "library.md", library.ROOT / "reports" / "library.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
