"""Liberty cell groups of the static interface cells, from yoboot.charact.static_bench JSON.

    ENTRY_*  latch transparent while its clocks are low (enable "!phi0 & !phi1"), data_in D;
             setup/hold of D against phi0 rising (1-D tables over the phi0 slew);
             OUT = IQ, OUTB = IQN, carried by phi0: rising_edge / falling_edge arcs from phi0.
    PG2_*    clock_gating_integrated_cell "latch_posedge" as the kit's dlclkp: statetable
             ("phi2 GATE", "IQ"), GCLK state_function "phi2 & IQ" (combinational from phi2),
             GATE setup/hold against phi2 rising.
    CAPT_*   set/reset latch: preset IN, clear INB (preset and clear arcs to Q); it has no clock,
             so no setup/hold: the capture strobe is the driving BN stage's own rail pulse.
             CAPTR_*: clear also by RESET_B low (asynchronous), a clear arc over the load.
Each cell brings its own table templates (its clock slews and loads), declared before the cells.
"""
from __future__ import annotations


def _row(vals) -> str:
    return '"' + ", ".join(f"{v:.5f}" for v in vals) + '"'


def _table2(kind, tmpl, values, ind) -> str:
    pad = " " * ind
    rows = (",\\\n" + pad + "       ").join(_row(r) for r in values)
    return f"{pad}{kind}({tmpl}) {{\n{pad}  values({rows});\n{pad}}}\n"


def _table1(kind, tmpl, values, ind) -> str:
    pad = " " * ind
    return f"{pad}{kind}({tmpl}) {{\n{pad}  values({_row(values)});\n{pad}}}\n"


def templates(c: dict) -> str:
    name = c["cell"]
    o = [f"  lu_table_template (yb_delay_{name}) {{\n    variable_1 : input_net_transition;\n"
         f"    variable_2 : total_output_net_capacitance;\n    index_1 ({_row(c['slews_ns'])});\n"
         f"    index_2 ({_row(c['loads_pf'])});\n  }}\n"]
    if "Q_reset" in c["arcs"]:
        o.append(f"  lu_table_template (yb_load_{name}) {{\n    variable_1 : total_output_net_capacitance;\n"
                 f"    index_1 ({_row(c['loads_pf'])});\n  }}\n")
    if c["constraints"]:
        o.append(f"  lu_table_template (yb_constraint_{name}) {{\n    variable_1 : related_pin_transition;\n"
                 f"    index_1 ({_row(c['slews_ns'])});\n  }}\n")
    return "".join(o)


def _pg() -> str:
    return "".join(f"    pg_pin ({pg}) {{\n      voltage_name : {pg};\n      pg_type : {typ};\n    }}\n"
                   for pg, typ in (("VPWR", "primary_power"), ("VGND", "primary_ground"),
                                   ("VPB", "nwell"), ("VNB", "pwell")))


def _rel() -> str:
    return "      related_power_pin : VPWR;\n      related_ground_pin : VGND;\n"


def _arc(c, out, related, ttype, sense=None, rise=True, fall=True) -> str:
    a = c["arcs"][out]
    tmpl = f"yb_delay_{c['cell']}"
    o = [f'      timing () {{\n        related_pin : "{related}";\n        timing_type : {ttype};\n']
    if sense:
        o.append(f"        timing_sense : {sense};\n")
    if rise:
        o += [_table2("cell_rise", tmpl, a["cell_rise"], 8), _table2("rise_transition", tmpl, a["rise_transition"], 8)]
    if fall:
        o += [_table2("cell_fall", tmpl, a["cell_fall"], 8), _table2("fall_transition", tmpl, a["fall_transition"], 8)]
    o.append("      }\n")
    return "".join(o)


def _reset_arc(c) -> str:
    a, tmpl = c["arcs"]["Q_reset"], f"yb_load_{c['cell']}"
    return ('      timing () {\n        related_pin : "RESET_B";\n        timing_type : clear;\n'
            "        timing_sense : positive_unate;\n"
            + _table1("cell_fall", tmpl, a["cell_fall"], 8) + _table1("fall_transition", tmpl, a["fall_transition"], 8)
            + "      }\n")


def _constraints(c, pin) -> str:
    k = c["constraints"][pin]
    tmpl = f"yb_constraint_{c['cell']}"
    o = []
    for kind in ("setup", "hold"):
        o.append(f'      timing () {{\n        related_pin : "{k["related_pin"]}";\n        timing_type : {kind}_rising;\n')
        o.append(_table1("rise_constraint", tmpl, k[kind]["rise"], 8))
        o.append(_table1("fall_constraint", tmpl, k[kind]["fall"], 8))
        o.append("      }\n")
    return "".join(o)


def _clock_pin(name, extra="") -> str:
    return f"    pin ({name}) {{\n      direction : input;\n      clock : true;\n{extra}{_rel()}    }}\n"


def cell(c: dict, area: float, facts: dict) -> str:
    name, bench = c["cell"], c["bench"]
    o = [f"  cell ({name}) {{\n"]
    if bench == "gate":
        o.append('    clock_gating_integrated_cell : "latch_posedge";\n')
    o.append(f"    area : {area:.4f};\n")
    o.append(_pg())
    clocks = sorted(p for p in facts["pins"] if p.startswith("phi"))
    if bench == "entry":
        o.append(f'    latch (IQ, IQN) {{\n      enable : "{" & ".join("!" + p for p in clocks)}";\n'
                 '      data_in : "D";\n    }\n')
        o += [_clock_pin(p) for p in clocks]
        o.append(f"    pin (D) {{\n      direction : input;\n      capacitance : {c['input_cap_pf']['D']:.6f};\n"
                 + _rel() + _constraints(c, "D") + "    }\n")
        for out, state in (("OUT", "IQ"), ("OUTB", "IQN")):
            o.append(f'    pin ({out}) {{\n      direction : output;\n      function : "{state}";\n' + _rel()
                     + _arc(c, out, "phi0", "rising_edge", fall=False)
                     + _arc(c, out, "phi0", "falling_edge", rise=False) + "    }\n")
    elif bench == "gate":
        o.append('    statetable ("phi2 GATE", "IQ") {\n      table : "L L : - : L, L H : - : H, H - : - : N";\n    }\n')
        o.append(_clock_pin("phi2", "      clock_gate_clock_pin : true;\n"))
        o += [_clock_pin(p) for p in clocks if p != "phi2"]
        o.append(f"    pin (GATE) {{\n      direction : input;\n      clock_gate_enable_pin : true;\n"
                 f"      capacitance : {c['input_cap_pf']['GATE']:.6f};\n" + _rel() + _constraints(c, "GATE") + "    }\n")
        o.append('    pin (GCLK) {\n      direction : output;\n      clock_gate_out_pin : true;\n'
                 '      state_function : "phi2 & IQ";\n' + _rel()
                 + _arc(c, "GCLK", "phi2", "combinational", "positive_unate") + "    }\n")
    elif bench == "capture":
        reset = "Q_reset" in c["arcs"]
        clear = "INB | !RESET_B" if reset else "INB"
        o.append(f'    latch (IQ, IQN) {{\n      preset : "IN";\n      clear : "{clear}";\n'
                 "      clear_preset_var1 : X;\n      clear_preset_var2 : X;\n    }\n")
        for p in ("IN", "INB") + (("RESET_B",) if reset else ()):
            o.append(f"    pin ({p}) {{\n      direction : input;\n      capacitance : {c['input_cap_pf'][p]:.6f};\n"
                     + _rel() + "    }\n")
        o.append('    pin (Q) {\n      direction : output;\n      function : "IQ";\n' + _rel()
                 + _arc(c, "Q", "IN", "preset", "positive_unate", fall=False)
                 + _arc(c, "Q", "INB", "clear", "negative_unate", rise=False)
                 + (_reset_arc(c) if reset else "") + "    }\n")
    else:
        raise ValueError(f"{name}: no Liberty writer for bench {bench!r}")
    o.append("  }\n")
    return "".join(o)


def groups(chars: list[dict], areas: dict[str, float], facts: dict[str, dict]) -> str:
    """Templates then cell groups of the static cells, to go inside a library group."""
    chars = sorted(chars, key=lambda c: c["cell"])
    return "".join(templates(c) for c in chars) + "".join(cell(c, areas[c["cell"]], facts[c["cell"]]) for c in chars)
