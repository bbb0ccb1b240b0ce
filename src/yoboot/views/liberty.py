"""Liberty views of BN stages from characterisation JSON (yoboot.charact.timing), and a re-check.

A BN stage is modelled as a latch enabled by its phi0 power clock: OUT = IQ, OUTB = IQN.
Arcs: phi0 rising -> OUT/OUTB rising (evaluate), phi0 falling -> OUT/OUTB falling (recover),
indexed by phi0 slew (20-80 %) x output load; setup/hold of every input rail against phi0 rising.
The latch's data_in is the cell's logic over its true inputs (Liberty syntax & | ^ !).

    python -m yoboot.views.liberty build/charact/BN_BUF_1.tt_025C_1v80.json [...] --lef build/lef/yoboot.lef \
        -o build/lib/yoboot__tt_025C_1v80.lib
    python -m yoboot.views.liberty --check-arc NETLIST LIB --ramp 0.7 --load 0.015 [--out OUT] [--facts TOML]

--check-arc re-simulates one arc point of any cell, BN stage or static (ENTRY, PG2, CAPT: the
static bench's own arc measurement), and compares it with the Liberty's interpolated tables.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from yoboot import library
from yoboot.charact import static_bench, timing

TOLERANCE = 0.10  # an off-grid re-simulation must agree with the table within 10 %
CLOCK_PINS = ("phi0", "phi2", "phi3")
OUTPUT_STATE = {"OUT": "IQ", "OUTB": "IQN"}
ARC_TABLES = {"rising_edge": ("cell_rise", "rise_transition"), "falling_edge": ("cell_fall", "fall_transition")}


def _row(vals) -> str:
    return '"' + ", ".join(f"{v:.5f}" for v in vals) + '"'


def _table(kind: str, values, ind=8) -> str:
    pad = " " * ind
    rows = (",\\\n" + pad + "       ").join(_row(r) for r in values)
    return f"{pad}{kind}(delay_template) {{\n{pad}  values({rows});\n{pad}}}\n"


def lef_area(lef: Path, cell: str) -> float:
    m = re.search(rf"MACRO {re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", Path(lef).read_text(), re.S)
    if not m:
        raise ValueError(f"{lef}: no SIZE for {cell}")
    return float(m.group(1)) * float(m.group(2))


def write_library(chars: list[dict], areas: dict[str, float], fmax_mhz: dict[str, float | None]) -> str:
    """The Liberty of BN stages `chars` (timing characterisation, one corner); fmax_mhz is each cell's
    highest power-clock frequency in the chain bench at that corner (build/char/<corner>.json)."""
    corner = {c["corner"] for c in chars}
    if len(corner) != 1:
        raise ValueError(f"one corner per library, got {corner}")
    c0 = chars[0]
    corner = c0["corner"]
    slews, loads = c0["slews_ns"], c0["loads_pf"]
    for c in chars:
        if c["slews_ns"] != slews or c["loads_pf"] != loads:
            raise ValueError(f"{c['cell']}: grid differs from {c0['cell']}")
    vdd = c0["vdd"]
    proc = timing.CORNERS[corner][0]
    o = [f"library (yoboot__{corner}) {{\n",
         "  technology (cmos);\n  delay_model : table_lookup;\n",
         '  time_unit : "1ns";\n  voltage_unit : "1V";\n  current_unit : "1mA";\n',
         '  pulling_resistance_unit : "1kohm";\n  leakage_power_unit : "1nW";\n',
         "  capacitive_load_unit (1, pf);\n",
         "  input_threshold_pct_rise : 50;\n  input_threshold_pct_fall : 50;\n",
         "  output_threshold_pct_rise : 50;\n  output_threshold_pct_fall : 50;\n",
         "  slew_lower_threshold_pct_rise : 20;\n  slew_upper_threshold_pct_rise : 80;\n",
         "  slew_lower_threshold_pct_fall : 20;\n  slew_upper_threshold_pct_fall : 80;\n",
         "  slew_derate_from_library : 1;\n",
         f"  nom_process : 1;\n  nom_temperature : {c0['temp']};\n  nom_voltage : {vdd};\n",
         f"  operating_conditions ({corner}) {{\n    process : 1;\n    temperature : {c0['temp']};\n"
         f"    voltage : {vdd};\n  }}\n  default_operating_conditions : {corner};\n",
         f"  voltage_map (VPWR, {vdd});\n  voltage_map (VGND, 0);\n  voltage_map (VPB, {vdd});\n"
         "  voltage_map (VNB, 0);\n",
         "  lu_table_template (delay_template) {\n    variable_1 : input_net_transition;\n"
         "    variable_2 : total_output_net_capacitance;\n"
         f"    index_1 ({_row(slews)});\n    index_2 ({_row(loads)});\n  }}\n",
         f'  /* models: {proc} corner; characterised by yoboot.charact.timing */\n']
    for c in sorted(chars, key=lambda c: c["cell"]):
        o.append(_cell(c, areas[c["cell"]], fmax_mhz[c["cell"]]))
    o.append("}\n")
    return "".join(o)


def _cell(c: dict, area: float, fmax_mhz: float | None) -> str:
    o = [f"  cell ({c['cell']}) {{\n    area : {area:.4f};\n"]
    if fmax_mhz is None:
        # no power-clock frequency of the chain bench passes here: tools are told not to use the cell
        o.append("    /* fails the chain bench (yoboot.charact.chain) at every tested frequency at this corner */\n"
                 "    dont_use : true;\n")
    for pg, typ in (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")):
        o.append(f"    pg_pin ({pg}) {{\n      voltage_name : {pg};\n      pg_type : {typ};\n    }}\n")
    # the stage latches F(inputs) while phi0 rises; `logic` is already a Liberty expression
    o.append(f'    latch (IQ, IQN) {{\n      enable : "phi0";\n      data_in : "{c["logic"]}";\n    }}\n')
    for clk in CLOCK_PINS:
        # the shortest power-clock period at which the cell keeps its levels in a chain of extracted
        # stages (every phase of a four-phase clock has the same period); OpenSTA checks it
        # (report_check_types -min_period)
        period = f"      min_period : {1000.0 / fmax_mhz:.3f};\n" if fmax_mhz else ""
        o.append(f"    pin ({clk}) {{\n      direction : input;\n      clock : true;\n{period}"
                 '      related_power_pin : VPWR;\n      related_ground_pin : VGND;\n    }\n')
    for inp, cons in sorted(c["constraints"].items()):
        o.append(f"    pin ({inp}) {{\n      direction : input;\n      capacitance : {c['input_cap_pf'][inp]:.6f};\n"
                 '      related_power_pin : VPWR;\n      related_ground_pin : VGND;\n')
        for kind in ("setup", "hold"):
            v = cons[kind]
            o.append(f'      timing () {{\n        related_pin : "phi0";\n        timing_type : {kind}_rising;\n'
                     f'        rise_constraint (scalar) {{ values ("{v:.5f}"); }}\n'
                     f'        fall_constraint (scalar) {{ values ("{v:.5f}"); }}\n      }}\n')
        o.append("    }\n")
    for out, state in OUTPUT_STATE.items():
        arcs = c["arcs"][out]
        o.append(f'    pin ({out}) {{\n      direction : output;\n      function : "{state}";\n'
                 '      related_power_pin : VPWR;\n      related_ground_pin : VGND;\n')
        for ttype, (delay, slew) in ARC_TABLES.items():
            o.append(f'      timing () {{\n        related_pin : "phi0";\n        timing_type : {ttype};\n')
            o.append(_table(delay, arcs[delay]))
            o.append(_table(slew, arcs[slew]))
            o.append("      }\n")
        o.append("    }\n")
    o.append("  }\n")
    return "".join(o)


# --- reading back & checking -------------------------------------------------------------

def _floats(s: str) -> list[float]:
    return [float(x) for x in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", s)]


def read_arc_tables(lib_text: str, cell: str, out: str) -> dict:
    """{'slews','loads', table_name: 2-D list} of the arcs into `out` of `cell` in a yoboot Liberty:
    each of cell_rise, rise_transition, cell_fall, fall_transition from the first timing group of
    the pin that has it on a 2-D (input slew x load) template -- phi0 for BN stages and ENTRY, phi2
    for PG2, IN / INB for CAPT (CAPTR's RESET_B arc is 1-D, over the load only)."""
    cell_txt = re.search(rf"cell\s*\({re.escape(cell)}\)\s*\{{(.*?)\n  \}}", lib_text, re.S).group(1)
    pin_txt = re.search(rf"pin\s*\({re.escape(out)}\)\s*\{{(.*?)\n    \}}", cell_txt, re.S).group(1)
    res: dict = {}
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        for tmpl_name, values in re.findall(rf"{name}\s*\((\w+)\)\s*\{{\s*values\s*\((.*?)\);", pin_txt, re.S):
            tmpl = re.search(rf"lu_table_template\s*\({tmpl_name}\)\s*\{{(.*?)\}}", lib_text, re.S).group(1)
            if "index_2" not in tmpl:
                continue
            slews = _floats(re.search(r"index_1\s*\((.*?)\)", tmpl, re.S).group(1))
            loads = _floats(re.search(r"index_2\s*\((.*?)\)", tmpl, re.S).group(1))
            if res.setdefault("slews", slews) != slews or res.setdefault("loads", loads) != loads:
                raise ValueError(f"{cell} {out}: the arcs' tables have different grids")
            vals = _floats(values)
            res[name] = [vals[i * len(loads):(i + 1) * len(loads)] for i in range(len(slews))]
            break
        else:
            raise ValueError(f"{cell} {out}: no 2-D {name} table in the Liberty")
    return res


def interpolate(xs, ys, table, x, y) -> float:
    """Bilinear interpolation inside the grid (no extrapolation: a check point must lie inside)."""
    if not (xs[0] <= x <= xs[-1] and ys[0] <= y <= ys[-1]):
        raise ValueError(f"point ({x}, {y}) outside the table grid")
    i = max(k for k in range(len(xs) - 1) if xs[k] <= x)
    j = max(k for k in range(len(ys) - 1) if ys[k] <= y)
    fx = (x - xs[i]) / (xs[i + 1] - xs[i])
    fy = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - fx) * (1 - fy) * table[i][j] + fx * (1 - fy) * table[i + 1][j]
            + (1 - fx) * fy * table[i][j + 1] + fx * fy * table[i + 1][j + 1])


def check_arc(netlist: Path, lib: Path, point: dict, workdir: Path = Path("build/charact/check"),
              facts: dict | None = None) -> dict:
    """Re-simulate one point (ramp_ns, load_pf, out) and compare with the Liberty's interpolated tables.
    The cell's pins and logic come from `facts` (default: its cells/<cell>/cell.toml); the arc is
    re-simulated with the same input vector the characterisation used.

    Returns {table: {'measured', 'liberty', 'error'}} plus 'ok' (all within TOLERANCE)."""
    text = Path(lib).read_text()
    corner = re.search(r"operating_conditions\s*\((\w+)\)", text).group(1)
    cell, _ = timing.subckt_ports(netlist)
    out = point.get("out", "OUT")
    tabs = read_arc_tables(text, cell, out)
    slew = timing.SLEW_PER_RAMP * point["ramp_ns"]
    if any(abs(slew - s) < 1e-9 for s in tabs["slews"]) and any(abs(point["load_pf"] - l) < 1e-12 for l in tabs["loads"]):
        raise ValueError("check point lies on the grid; pick one between grid points")
    facts = facts if facts is not None else library.facts(cell)
    if facts.get("kind") == "static":
        meas = static_bench.measure_point(cell, netlist, corner, workdir, point["ramp_ns"], point["load_pf"],
                                          out, facts)
    else:
        meas = timing.measure_point(netlist, corner, workdir, point["ramp_ns"], point["load_pf"], out, facts)
    res: dict = {"ok": True}
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        lib_v = interpolate(tabs["slews"], tabs["loads"], tabs[name], slew, point["load_pf"])
        m = meas[name]
        err = abs(lib_v - m) / abs(m) if m else float("inf")
        res[name] = {"measured": m, "liberty": lib_v, "error": err}
        res["ok"] = res["ok"] and err <= TOLERANCE
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("json", nargs="*", type=Path)
    ap.add_argument("--lef", type=Path, help="LEF giving each cell's SIZE (area)")
    ap.add_argument("--function", type=Path,
                    help="chain-bench results of the corner, for min_period (default build/char/<corner>.json)")
    ap.add_argument("-o", "--output", type=Path)
    ap.add_argument("--check-arc", nargs=2, metavar=("NETLIST", "LIB"), type=Path)
    ap.add_argument("--ramp", type=float)
    ap.add_argument("--load", type=float)
    ap.add_argument("--out", default="OUT")
    ap.add_argument("--facts", type=Path, help="cell.toml-like facts for --check-arc (default cells/<cell>/cell.toml)")
    a = ap.parse_args(argv)
    if a.check_arc:
        import tomllib
        facts = tomllib.loads(a.facts.read_text()) if a.facts else None
        res = check_arc(a.check_arc[0], a.check_arc[1], {"ramp_ns": a.ramp, "load_pf": a.load, "out": a.out},
                        facts=facts)
        for k, v in res.items():
            if k != "ok":
                print(f"{k:16s} measured {v['measured']:.5f} ns  liberty {v['liberty']:.5f} ns  error {v['error']:.1%}")
        print("ARC CHECK", "PASS" if res["ok"] else "FAIL")
        return 0 if res["ok"] else 1
    if not a.json or not a.lef:
        ap.error("give characterisation JSON files and --lef")
    chars = [json.loads(p.read_text()) for p in a.json]
    fn = a.function or library.BUILD / "char" / f"{chars[0]['corner']}.json"
    if not fn.exists():
        ap.error(f"no chain-bench results {fn}: run `make charact` or give --function")
    text = write_library(chars, {c["cell"]: lef_area(a.lef, c["cell"]) for c in chars},
                         json.loads(fn.read_text())["fmax_MHz"])
    out = a.output or Path("build/lib") / f"yoboot__{chars[0]['corner']}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
