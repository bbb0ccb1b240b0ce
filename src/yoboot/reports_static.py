"""Sign-off report, datasheet and summary rows of the static interface cells (cell.toml kind =
"static"), from the build: sign-off summary, charact.static_bench function/timing JSON and, for the
clock gates, the group-energy JSON. Called by yoboot.reports for those cells."""
from __future__ import annotations

import json
from pathlib import Path

from . import library, template as T
from .charact.corners import CORNERS, FUNCTION_CORNERS, LIBERTY_CORNERS


def _load(path: Path) -> dict:
    if not path.exists():
        raise SystemExit(f"missing {path}: run `make` (signoff, charact, views) first")
    return json.loads(path.read_text())


def is_static(cell: str) -> bool:
    return library.facts(cell).get("kind") == "static"


def gather(cell: str) -> dict:
    so = _load(library.BUILD / "signoff" / "summary.json")["cells"][cell]
    func = {c: _load(library.BUILD / "char" / "static" / f"{cell}.{c}.json") for c in CORNERS}
    tim = {c: _load(library.BUILD / "charact" / f"{cell}.{c}.json") for c in LIBERTY_CORNERS}
    facts = library.facts(cell)
    group = None
    if facts.get("bench") == "gate":
        group = _load(library.BUILD / "char" / "static" / f"{cell}.group.json")
    return {"signoff": so, "function": func, "timing": tim, "facts": facts, "group": group}


def _mhz(f) -> str:
    return f"{f:g} MHz" if f else "none"


def signoff_rows(so: dict) -> list[str]:
    """The sign-off table of a cell's report (the cell's entry of build/signoff/summary.json)."""
    return ["| check | result |", "|---|---|",
            f"| Magic drc(full), cell between two kit taps | {so['magic_drc_tapped']} errors |",
            f"| Magic drc(full), all-with-all abutment array | {so['magic_drc_array']} errors |",
            f"| kit KLayout deck (feol, beol, offgrid) | {so['klayout_drc']} errors |",
            f"| netgen LVS vs schematic written from the circuit | {so['lvs']} |"]


def report(cell: str, d: dict, kit_area) -> str:
    so, f = d["signoff"], d["facts"]
    area = so["area_um2"]
    rows = signoff_rows(so)
    for c in CORNERS:
        ch = d["function"][c]
        b = ch["benches"][0]
        tag = "" if c in FUNCTION_CORNERS else " (reported only)"
        rows.append(f"| function vs Verilog, extracted R+C, {c}, 25 MHz{tag} | "
                    f"{'PASS' if b['pass'] else 'FAIL'}; '1' min {b['out_high_min_V']} V, '0' max "
                    f"{b['out_low_max_V']} V; fmax {_mhz(ch['fmax_MHz'])} (`make search` to 100 MHz, checked at its boundary) |")
    rows += [f"| width | {so['width_um']} um ({so['sites']} sites) |", f"| area | {area:.2f} um2 |"]
    for k in f["kit_counterparts"]:
        rows.append(f"| area vs {k} | {area / kit_area(k):.2f}x ({kit_area(k):.2f} um2) |")
    return f"# {cell} sign-off\n\n" + "\n".join(rows) + "\n"


def datasheet(cell: str, d: dict) -> str:
    f, so = d["facts"], d["signoff"]
    lines = [f"# {cell}", "", f["function"], "", "![layout](layout.png)", "",
             f"Size {so['width_um']} x {T.ROW_HEIGHT} um ({so['sites']} unithd sites), area {so['area_um2']:.2f} um2. "
             "Static CMOS (nfet_01v8, pfet_01v8_hvt) on the sc_hd row template.", ""]
    for key in ("sampling", "capture", "outputs", "reset"):
        if key in f:
            lines += [f"{key.capitalize()}: {f[key]}.", ""]
    lines += ["## Pins", "", "| pin | direction | phase | use |", "|---|---|---|---|"]
    for p, v in f["pins"].items():
        lines.append(f"| {p} | {v['direction']} | {v.get('phase', '-')} | {v['use']} |")
    lines += ["", "## Function on the Magic-extracted netlist (R and C), 24 cycles against the Verilog model", "",
              "| corner | 25 MHz | max frequency | '1' (min) | '0' (max) | energy/cycle |", "|---|---|---|---|---|---|"]
    for c in CORNERS:
        ch = d["function"][c]
        b = ch["benches"][0]
        e = b["energy_per_cycle_fJ"]
        parts = " + ".join(f"{k} {v}" for k, v in e.items() if k != "total")
        lines.append(f"| {c} | {'pass' if b['pass'] else 'FAIL'} | {_mhz(ch['fmax_MHz'])} | {b['out_high_min_V']} V | "
                     f"{b['out_low_max_V']} V | {parts} = {e['total']} fJ |")
    lines += ["", "## Timing (Liberty)", ""]
    for c in LIBERTY_CORNERS:
        t = d["timing"][c]
        lines.append(f"- {c}: clock ramps {', '.join(f'{r:g}' for r in t['ramps_ns'])} ns, loads "
                     f"{', '.join(f'{x * 1000:g}' for x in t['loads_pf'])} fF")
        for pin, k in t["constraints"].items():
            lines.append(f"  - {pin} vs {k['related_pin']} rising: setup rise {k['setup']['rise']} / fall "
                         f"{k['setup']['fall']} ns, hold rise {k['hold']['rise']} / fall {k['hold']['fall']} ns "
                         "(per clock ramp, bisected on the extracted netlist by `make search`, checked at its "
                         "boundary by the build)")
        for out, a in t["arcs"].items():
            if "cell_rise" in a:
                lines.append(f"  - {out} rise {min(map(min, a['cell_rise'])):.3f}-{max(map(max, a['cell_rise'])):.3f} ns")
    g = d["group"]
    if g:
        c = g["configs"]
        lines += ["", f"## Gating a group of {g['stages']} BN stages ({g['corner']}, {g['freq_MHz']:g} MHz)", "",
                  "| phi2 of the group from | energy/cycle (group + gate) | stage outputs wrong |", "|---|---|---|",
                  f"| {cell}, GATE = 1 | {c['gate1']['energy_per_cycle_fJ']['total']} fJ | {c['gate1']['stage_outputs_wrong']} |",
                  f"| {cell}, GATE = 0 | {c['gate0']['energy_per_cycle_fJ']['total']} fJ | (stalled) |",
                  f"| phi2 directly (no gate) | {c['direct']['energy_per_cycle_fJ']['total']} fJ | {c['direct']['stage_outputs_wrong']} |",
                  "", f"Saved while GATE is low: {g['saved_fJ_per_cycle']} fJ/cycle; the gate's own cost while "
                  f"passing: {g['gate_overhead_fJ_per_cycle']} fJ/cycle."]
    return "\n".join(lines) + "\n"


def table(data: dict, kit_area) -> str:
    rows = ["", "## Static interface cells", "",
            "| cell | width um | area um2 | kit cell | x kit | Magic tap/array | KLayout | LVS | tt | ss_100C_1v80 "
            "| fmax tt/ss | energy tt fJ/cycle |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell, d in data.items():
        so, f = d["signoff"], d["facts"]
        kit = f["kit_counterparts"][0]
        tt, ss = (d["function"][c]["benches"][0] for c in FUNCTION_CORNERS)
        fm = [d["function"][c]["fmax_MHz"] for c in FUNCTION_CORNERS]
        rows.append(f"| {cell} | {so['width_um']} | {so['area_um2']:.2f} | {kit.split('__')[1]} | "
                    f"{so['area_um2'] / kit_area(kit):.2f} | {so['magic_drc_tapped']}/{so['magic_drc_array']} | "
                    f"{so['klayout_drc']} | {so['lvs']} | {'pass' if tt['pass'] else 'FAIL'} | "
                    f"{'pass' if ss['pass'] else 'FAIL'} | {'/'.join(_mhz(x) for x in fm)} | "
                    f"{tt['energy_per_cycle_fJ']['total']} |")
    return "\n".join(rows) + "\n"
