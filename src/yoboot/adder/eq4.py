"""Equation 4 of the paper recomputed from measured device values, beside the simulated energy per stage.

    python -m yoboot.adder.eq4 [CELL ...] [--out build/adder/eq4] [--commit]

Yoo & Kang, Eq. 4:  E_BNCRL ~= 1/2 * Cg * Vtn * (Vtn + Vdd) + E_ofb, with Cg the gate capacitance of the
bootstrapped (pass) transistor and Vtn the threshold of the isolation transistor.  Every number is
measured by ngspice (tt, 25 C, 1.8 V, the kit's continuous models via corners.model_lib()):

* Cg: the pass devices of each bootstrap node (the devices of the Magic-extracted netlist
  build/ext/<CELL>.pex.spice whose gate is that node and whose drain or source is phi0: M1 = its
  fingers), copied with their extracted instance parameters, source/drain/bulk at 0 V (the channel
  forms once the gate passes Vt, as when phi0 and OUT rest low), gate ramped 0 -> V in 20 ns;
  Cg = (charge the gate source delivers) / V.  V is the precharge level the bootstrap node reaches
  in the cell bench (the charge Eq. 4 throws away) and, for reference, VDD.  Also C_node: the whole
  bootstrap node of the extracted cell (node added as a port; every pin held, phi2 low so the node
  is isolated as while it is bootstrapped) ramped alike: Cg plus wiring, junctions and overlaps.
  W*L*Cox of the pass fingers is given for reference (Cox = epsrox*eps0/toxe of the lvt model card).
* Vtn: the isolation devices (gate phi2, a terminal on a bootstrap node) at their drawn W/L from
  the schematic, nfet_01v8_lvt, DC sweep of Vgs at Vds = 50 mV with the bulk at 0 V and the source
  at Vsb = 0 and at the precharge level the bootstrap node (the isolation device's source while it
  precharges the node) reaches in the bench.  Two methods: constant current (Vgs where
  Id = 100 nA * W/L) and maximum-gm linear extrapolation (Vgs(gm max) - Id/gm - Vds/2).
* Simulated energy per stage per cycle: the characterisation bench (yoboot.charact.bench, the
  library's function bench: reference BN_BUF_1 drivers and load, 3 fF wire per net, 24+ pseudo-
  random cycles at 25 MHz) rerun here on the extracted netlists; energy from the stage's own
  phi0/phi2/phi3 sources over whole cycles, recovered charge counted.  The same run gives the
  precharge levels and the rate at which the output changes (the paper's "gate charge discharged
  for a different logic computation" happens once per change).

Writes <out>/eq4.md and <out>/eq4.json; --commit copies eq4.md to reports/adder/eq4.md.
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import library, reports_static
from ..charact import bench, cellspec, chain, ngspice_env
from ..charact.corners import corner as corner_cfg, kit_model_lib, model_lib
from ..charact.netlist import _logical_lines

CORNER = "tt_025C_1v80"
FREQ = 25e6
EPS0 = 8.8541878128e-12
LVT_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
VDS_VT = 0.05                 # linear-region drain bias of the threshold sweeps
CC_CURRENT = 100e-9           # constant-current criterion: Id = 100 nA * W/L
RAMP = (1e-9, 21e-9, 30e-9)   # gate/node ramp start, end, simulation stop (quasi-static: RC << 20 ns)
REQUIRED = ("BN_BUF_1", "BN_AND2_1", "BN_XOR2_1", "BN_MAJ3_1", "BN_XOR3_1")
OUT_DEFAULT = library.BUILD / "adder" / "eq4"
COMMITTED = library.ROOT / "reports" / "adder" / "eq4.md"


class Eq4Error(RuntimeError):
    pass


@dataclass
class Mos:
    name: str
    nodes: list          # d g s b, as written
    model: str
    params: dict = field(default_factory=dict)

    def base(self, i):
        """Net of terminal i without Magic's extracted-resistor suffix (BOOT.t3 -> BOOT)."""
        return re.sub(r"\.[tn]\d+$", "", self.nodes[i])

    @property
    def w(self):
        return float(self.params["w"])

    @property
    def l(self):
        return float(self.params["l"])

    def line(self, name, nodes):
        return f"X{name} {' '.join(nodes)} {self.model} " + " ".join(f"{k}={v}" for k, v in self.params.items())


def read_mosfets(path: Path, cell: str) -> tuple[list, list[Mos], list[str]]:
    """(ports, MOSFET X-lines with their parameters, every logical line) of .subckt `cell`."""
    ports, mos, body, inside = None, [], [], False
    for line in _logical_lines(Path(path).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports, inside = [w for w in words[2:] if "=" not in w], True
            continue
        if inside and words[0].lower() == ".ends":
            break
        if not inside:
            continue
        body.append(line)
        nodes = [w for w in words[1:] if "=" not in w]
        if words[0][0].lower() == "x" and len(nodes) == 5 and nodes[4].startswith("sky130_fd_pr__"):
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            mos.append(Mos(words[0], nodes[:4], nodes[4], params))
    if ports is None:
        raise Eq4Error(f"{path}: no .subckt {cell}")
    return ports, mos, body


def pass_devices(mos: list[Mos], boot: str) -> list[Mos]:
    """The bootstrapped transistor of node `boot`: gate on it, drain or source on phi0."""
    found = [m for m in mos if m.base(1).lower() == boot.lower()
             and "phi0" in (m.base(0).lower(), m.base(2).lower())]
    if not found:
        raise Eq4Error(f"no device with gate {boot} and phi0 on a channel terminal")
    return found


def isolation_devices(mos: list[Mos], boots) -> list[Mos]:
    """Gate on phi2, a channel terminal on a bootstrap node."""
    b = {x.lower() for x in boots}
    found = [m for m in mos if m.base(1).lower() == "phi2" and {m.base(0).lower(), m.base(2).lower()} & b]
    if not found:
        raise Eq4Error(f"no phi2-gated device on {', '.join(boots)}")
    return found


def cox() -> tuple[float, str]:
    """Oxide capacitance per area (F/m2) of the lvt model cards, read from the kit's model file."""
    fet = kit_model_lib().parent / "continuous" / "models_fet.spice"
    text = fet.read_text()
    m = re.search(rf"\.subckt\s+{LVT_MODEL}\s.*?\.ends\s+{LVT_MODEL}", text, re.S | re.I)
    if not m:
        raise Eq4Error(f"{fet}: no .subckt {LVT_MODEL}")
    toxe = {float(x) for x in re.findall(r"toxe\s*=\s*([\d.eE+-]+)", m.group(0))}
    epsr = {float(x) for x in re.findall(r"epsrox\s*=\s*([\d.eE+-]+)", m.group(0))}
    if len(toxe) != 1 or len(epsr) != 1:
        raise Eq4Error(f"{LVT_MODEL} cards disagree on toxe/epsrox: {toxe} {epsr}")
    t, e = toxe.pop(), epsr.pop()
    return e * EPS0 / t, f"epsrox {e:g}, toxe {t * 1e9:.3f} nm ({fet.name})"


def _deck(title: str, body: str, control: list[str], includes=()) -> str:
    cfg = corner_cfg(CORNER)
    return (f"* yoboot eq4: {title}\n.lib {model_lib()} {cfg['section']}\n.temp {cfg['temp']}\n"
            + "".join(f".include {p}\n" for p in includes) + body
            + ".control\n" + "\n".join(control + ["quit"]) + "\n.endc\n.end\n")


def _run(deck: str, workdir: Path, outputs: str) -> list[Path]:
    workdir.mkdir(parents=True, exist_ok=True)
    rc, log = ngspice_env.run_batch(deck, workdir / "deck.cir", outputs)
    files = sorted(workdir.glob(outputs))
    if rc or not files:
        raise Eq4Error(f"ngspice failed (exit {rc}, {len(files)} outputs); see {log}")
    return files


def _ramp(v):
    a, b, _ = RAMP
    return f"PWL(0 0 {a:.3e} 0 {b:.3e} {v:.6g})"


def _charges(workdir: Path, sources: list[str]) -> dict[str, float]:
    d = ngspice_env.read_wrdata(sorted(workdir.glob("q_*.dat")))
    t = d["time"]
    # ngspice gives the current into the source's + terminal: the charge it delivers is -integral
    return {s: float(-np.trapezoid(d[f"i({s.lower()})"], t)) for s in sources}


def measure_cg(groups: dict[str, tuple[list[Mos], list[float]]], workdir: Path) -> dict[str, dict[float, float]]:
    """groups: key -> (pass devices, gate steps V).  Returns key -> {step: Cg in F}: the charge the
    gate source delivers for a 0 -> step ramp with drain, source and bulk at 0 V, over the step."""
    body, sources = [], {}
    for gi, (key, (devs, steps)) in enumerate(groups.items()):
        for si, v in enumerate(steps):
            g = f"g{gi}_{si}"
            for di, m in enumerate(devs):
                body.append(m.line(f"{g}_{di}", ["0", g, "0", "0"]))
            src = f"vg{gi}_{si}"
            body.append(f"{src} {g} 0 {_ramp(v)}")
            sources[src] = (key, v)
    ctrl = [f"tran 20p {RAMP[2]:.3e}", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    srcs = list(sources)
    for j in range(0, len(srcs), 16):
        ctrl.append(f"wrdata {workdir / f'q_{j // 16:03d}.dat'} " + " ".join(f"i({s})" for s in srcs[j:j + 16]))
    workdir.mkdir(parents=True, exist_ok=True)
    _run(_deck("pass-device gate charge", "\n".join(body) + "\n", ctrl), workdir, "q_*.dat")
    q = _charges(workdir, srcs)
    out: dict[str, dict[float, float]] = {}
    for s, (key, v) in sources.items():
        out.setdefault(key, {})[v] = q[s] / v
    return out


def measure_node(netlist: Path, cell: str, boots, steps: dict[str, float], workdir: Path) -> dict[str, float]:
    """C of each bootstrap node of the extracted cell (F): the node made a port and ramped 0 -> step,
    every pin held (supplies at 1.8/0 V, everything else 0 V: phi2 low isolates the node), the other
    bootstrap node at 0 V."""
    ports, _, body = read_mosfets(netlist, cell)
    vdd = corner_cfg(CORNER)["vdd"]
    probe = f"{cell}_EQ4PROBE"
    sub = f".subckt {probe} {' '.join(ports)} {' '.join(boots)}\n" + "\n".join(body) + f"\n.ends {probe}\n"
    lines, sources = [sub], {}
    for k, boot in enumerate(boots):
        nets = []
        for p in ports + list(boots):
            if p in boots:
                nets.append(f"b{k}_{p}")
            elif p.upper() in ("VPWR", "VPB"):
                nets.append("vdd")
            else:
                nets.append("0")
        lines.append(f"Xn{k} {' '.join(nets)} {probe}")
        for p in boots:
            v = steps[boot] if p == boot else 0.0
            lines.append(f"vn{k}_{p} b{k}_{p} 0 " + (_ramp(v) if p == boot else "0"))
        sources[f"vn{k}_{boot}"] = boot
    lines.append(f"vdd vdd 0 {vdd}")
    ctrl = [f"tran 20p {RAMP[2]:.3e}", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
            f"wrdata {workdir / 'q_000.dat'} " + " ".join(f"i({s})" for s in sources)]
    workdir.mkdir(parents=True, exist_ok=True)
    _run(_deck(f"{cell} bootstrap node charge", "\n".join(lines) + "\n", ctrl), workdir, "q_*.dat")
    q = _charges(workdir, list(sources))
    return {boot: q[s] / steps[boot] for s, boot in sources.items()}


def measure_vt(devices: dict[str, tuple[str, float, float, float]], workdir: Path) -> dict[str, dict]:
    """devices: key -> (model, W um, L um, Vsb).  Bulk at 0, source at Vsb, drain at Vsb + 50 mV, Vgs
    swept 0..1.8 V.  Returns key -> {"cc": V, "gm": V} (constant current 100 nA*W/L; max-gm
    extrapolation Vgs_m - Id/gm - Vds/2)."""
    body, keys = ["vsw sw 0 0"], list(devices)
    for k, key in enumerate(keys):
        model, w, l, vsb = devices[key]
        body += [f"vs{k} s{k} 0 {vsb:.6g}", f"eg{k} g{k} s{k} sw 0 1", f"vd{k} d{k} s{k} {VDS_VT}",
                 f"X{k} d{k} g{k} s{k} 0 {model} W={w:g} L={l:g}"]
    ctrl = ["dc vsw 0 1.8 0.002", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    for j in range(0, len(keys), 16):
        ctrl.append(f"wrdata {workdir / f'vt_{j // 16:03d}.dat'} v(sw) "
                    + " ".join(f"i(vd{k})" for k in range(j, min(j + 16, len(keys)))))
    workdir.mkdir(parents=True, exist_ok=True)
    d = ngspice_env.read_wrdata(_run(_deck("isolation-device threshold", "\n".join(body) + "\n", ctrl), workdir, "vt_*.dat"))
    vgs = d["v(sw)"]
    out = {}
    for k, key in enumerate(keys):
        _, w, l, _ = devices[key]
        ids = -d[f"i(vd{k})"]              # current the drain source pushes into the drain
        target = CC_CURRENT * w / l
        if not (ids[0] < target < ids[-1]):
            raise Eq4Error(f"{key}: Id never crosses {target:.3g} A (range {ids[0]:.3g}..{ids[-1]:.3g})")
        i = int(np.argmax(ids > target))
        cc = float(np.interp(np.log(target), np.log(np.maximum(ids[i - 1:i + 1], 1e-30)), vgs[i - 1:i + 1]))
        gm = np.gradient(ids, vgs)
        m = int(np.argmax(gm))
        out[key] = {"cc": cc, "gm": float(vgs[m] - ids[m] / gm[m] - VDS_VT / 2)}
    return out


def self_consistent_vsb(vt_of_vsb: list[tuple[float, float]], vdd: float) -> float:
    """Vs with Vs = Vdd - Vt(Vs): the level a node precharged through the device settles at."""
    vs, vt = np.array(vt_of_vsb).T
    f = vdd - vt - vs
    if not (f[0] > 0 > f[-1]):
        raise Eq4Error("no self-consistent source level in the Vsb grid")
    return float(np.interp(0.0, -f, vs))


def eq4(cg: float, vtn: float, vdd: float) -> float:
    """Eq. 4 without E_ofb (J)."""
    return 0.5 * cg * vtn * (vtn + vdd)


def energy_bench(cells: list[str], netlists: dict[str, Path], workdir: Path) -> dict[str, dict]:
    """The library's function bench at tt and 25 MHz: energy per cycle, precharge levels of the
    bootstrap nodes (at phi0 rise, on cycles whose output side is that node's) and output change rate."""
    jobs = [(c, netlists[c], library.cell_dir(c) / f"{c}.v") for c in cells]
    specs = [cellspec.spec(c) for c in cells]
    cycles = bench.cycles_covering(specs)
    res = bench.run_corner(jobs, CORNER, [FREQ], cycles, workdir)
    period = 1 / FREQ
    out = {}
    for idx, (cell, spec) in enumerate(zip(cells, specs)):
        b = res["benches"][idx]
        if b["cell"] != cell:
            raise Eq4Error(f"bench order: {b['cell']} where {cell} was expected")
        d = ngspice_env.read_wrdata(sorted(workdir.glob(f"bench{idx}_*.dat")))
        vecs = bench.bench_vectors(spec, cycles)
        # the cell shows vector n in cycle n+1 (two driver stages first); checked vectors: after the
        # warm-up, all but the last (the bench's energy window is the same)
        checked = range(len(chain.warmup(spec)), len(vecs) - 1)
        f = {n: spec.evaluate(dict(zip(spec.inputs, vecs[n]))) for n in range(len(vecs))}
        boot, bootb = spec.bootstrap_nodes
        pre = {}
        for node, side in ((boot, 1), (bootb, 0)):
            wave = d[f"xb{idx}u0.{node.lower()}"]
            lv = [float(np.interp((n + 1) * period, d["time"], wave)) for n in checked if f[n] == side]
            pre[node] = float(np.median(lv))
        changes = sum(f[n] != f[n - 1] for n in checked)
        out[cell] = {"pass": b["pass"], "energy_fJ": b["energy_per_cycle_fJ"], "precharge_V": pre,
                     "output_change_rate": changes / len(checked), "cycles": cycles,
                     "bootstrap_peak_V": [b["bootstrap_peak_min_V"], b["bootstrap_peak_max_V"]],
                     "out_high_min_V": b["out_high_min_V"]}
    return out


def bn_cells() -> list[str]:
    return [c for c in library.cells() if not reports_static.is_static(c)
            and library.facts(c).get("bootstrap_nodes")]


def measure(cells: list[str], ext_dir: Path, out: Path, reuse_bench: bool = False) -> dict:
    vdd = corner_cfg(CORNER)["vdd"]
    netlists = {c: ext_dir / f"{c}.pex.spice" for c in cells}
    for c, p in netlists.items():
        if not p.is_file():
            raise Eq4Error(f"missing {p}: run `make signoff` (or yoboot.signoff.run {c} --out ...)")
    t0 = time.time()
    cache = out / "bench.json"
    reused = reuse_bench and cache.is_file() and set(cells) <= set(json.loads(cache.read_text()))
    if reused:
        en = json.loads(cache.read_text())
    else:
        en = energy_bench(cells, netlists, out / "bench")
        cache.write_text(json.dumps(en, indent=1))
    c_ox, cox_src = cox()
    cg_groups, facts = {}, {}
    for c in cells:
        boots = library.facts(c)["bootstrap_nodes"]
        _, ext, _ = read_mosfets(netlists[c], c)
        _, sch, _ = read_mosfets(library.schematic(c), c)
        facts[c] = {"boots": boots, "iso": {}, "pass": {}}
        for b in boots:
            iso = isolation_devices(sch, [b])
            sizes = {(m.model, m.w, m.l) for m in iso}
            if len(sizes) != 1:
                raise Eq4Error(f"{c}: isolation devices of {b} have several sizes {sorted(sizes)}")
            facts[c]["iso"][b] = {"devices": [m.name for m in iso], "size": sizes.pop()}
            devs = pass_devices(ext, b)
            if any(m.model != LVT_MODEL for m in devs):
                raise Eq4Error(f"{c}: pass device of {b} is not {LVT_MODEL}")
            facts[c]["pass"][b] = {"devices": [m.name for m in devs],
                                   "fingers_WxL_um": [[m.w, m.l] for m in devs],
                                   "WLCox_fF": sum(m.w * m.l for m in devs) * 1e-12 * c_ox * 1e15}
            cg_groups[f"{c}:{b}"] = (devs, [round(en[c]["precharge_V"][b], 4), vdd])
    cg = measure_cg(cg_groups, out / "cg")
    cnode = {c: measure_node(netlists[c], c, facts[c]["boots"],
                             {b: round(en[c]["precharge_V"][b], 4) for b in facts[c]["boots"]},
                             out / "node" / c) for c in cells}
    # thresholds: each isolation size at Vsb = 0 and at the cell's precharge levels, plus a Vsb grid
    # for the self-consistent level Vs = Vdd - Vt(Vs)
    grid = [round(x, 3) for x in np.arange(0.0, 1.61, 0.1)]
    vt_dev = {}
    for c in cells:
        for b in facts[c]["boots"]:
            model, w, l = facts[c]["iso"][b]["size"]
            vt_dev[f"{c}:{b}:0"] = (model, w, l, 0.0)
            vt_dev[f"{c}:{b}:pre"] = (model, w, l, round(en[c]["precharge_V"][b], 4))
    sizes = sorted({facts[c]["iso"][b]["size"] for c in cells for b in facts[c]["boots"]})
    for (model, w, l) in sizes:
        for v in grid:
            vt_dev[f"grid:{w}/{l}:{v}"] = (model, w, l, v)
    vt = measure_vt(vt_dev, out / "vt")
    selfc = {f"{w}/{l}": self_consistent_vsb([(v, vt[f"grid:{w}/{l}:{v}"]["cc"]) for v in grid], vdd)
             for (_, w, l) in sizes}
    rows = {}
    for c in cells:
        r = {"energy_sim_fJ": en[c]["energy_fJ"], "bench_pass": en[c]["pass"],
             "output_change_rate": en[c]["output_change_rate"], "cycles": en[c]["cycles"],
             "bootstrap_peak_V": en[c]["bootstrap_peak_V"], "sides": {}}
        for b in facts[c]["boots"]:
            pre = round(en[c]["precharge_V"][b], 4)
            cg_pre, cg_vdd = cg[f"{c}:{b}"][pre], cg[f"{c}:{b}"][vdd]
            model, w, l = facts[c]["iso"][b]["size"]
            vt0, vtb = vt[f"{c}:{b}:0"], vt[f"{c}:{b}:pre"]
            s = {"pass_devices": facts[c]["pass"][b]["devices"],
                 "isolation_devices": facts[c]["iso"][b]["devices"], "isolation_model": model,
                 "isolation_W_um": w, "isolation_L_um": l, "Vt0_cc_V": vt0["cc"], "Vt0_gm_V": vt0["gm"],
                 "self_consistent_Vs_V": selfc[f"{w}/{l}"],
                 "fingers_WxL_um": facts[c]["pass"][b]["fingers_WxL_um"],
                 "WLCox_fF": facts[c]["pass"][b]["WLCox_fF"],
                 "precharge_V": pre, "Cg_precharge_fF": cg_pre * 1e15, "Cg_vdd_fF": cg_vdd * 1e15,
                 "Cnode_fF": cnode[c][b] * 1e15,
                 "Vt_cc_at_precharge_V": vtb["cc"], "Vt_gm_at_precharge_V": vtb["gm"]}
            for tag, vtn in (("vsb0_cc", vt0["cc"]), ("vsb0_gm", vt0["gm"]),
                             ("biased_cc", vtb["cc"]), ("biased_gm", vtb["gm"])):
                s[f"eq4_{tag}_fJ"] = eq4(cg_pre, vtn, vdd) * 1e15
            s["eq4_biased_cc_Cnode_fJ"] = eq4(cnode[c][b], vtb["cc"], vdd) * 1e15
            # the drop the bench's precharge actually leaves (time-limited, series control path)
            s["eq4_drop_fJ"] = eq4(cg_pre, vdd - pre, vdd) * 1e15
            r["sides"][b] = s
        sides = list(r["sides"].values())
        mean = lambda k: float(np.mean([x[k] for x in sides]))
        r["eq4_event_fJ"] = mean("eq4_biased_cc_fJ")
        r["eq4_event_vsb0_fJ"] = mean("eq4_vsb0_cc_fJ")
        r["eq4_per_cycle_fJ"] = r["eq4_event_fJ"] * r["output_change_rate"]
        r["eq4_Cnode_event_fJ"] = mean("eq4_biased_cc_Cnode_fJ")
        r["eq4_drop_event_fJ"] = mean("eq4_drop_fJ")
        rows[c] = r
    return {"corner": CORNER, "vdd": vdd, "freq_MHz": FREQ / 1e6, "cox_fF_per_um2": c_ox * 1e3,
            "cox_source": cox_src, "ext_dir": str(ext_dir), "vt_method": {
                "vds_V": VDS_VT, "cc_current_A_per_square": CC_CURRENT, "grid_vsb_V": grid},
            "cells": rows, "bench_reused": bool(reused), "seconds": round(time.time() - t0, 1)}


def markdown(d: dict) -> str:
    vdd = d["vdd"]
    L = ["# Equation 4 of the paper against the simulated energy per stage", "",
         "Yoo & Kang, Eq. 4: E_BNCRL ~= 1/2 Cg Vtn (Vtn + Vdd) + E_ofb (Cg: gate capacitance of the "
         "bootstrapped transistor, Vtn: threshold of the isolation transistor, E_ofb: non-adiabatic "
         "precharge of the bootstrap node, not modelled here).  "
         f"Evaluated at {vdd} V, {d['corner']}, from values measured by ngspice "
         "(`python -m yoboot.adder.eq4`, `src/yoboot/adder/eq4.py`).", "",
         "## Methods", "",
         "- **Cg**: the bootstrapped transistor of each bootstrap node is the set of devices in the "
         "Magic-extracted netlist (`build/ext/<CELL>.pex.spice`, R+C) with that node on the gate and "
         "phi0 on the channel (M1 = its fingers). Those instance lines, with their extracted "
         "W/L/AD/AS/PD/PS, are simulated alone: source, drain and bulk at 0 V, gate ramped from 0 V "
         "over 20 ns (quasi-static); Cg = charge delivered by the gate source / step. The step is the "
         "node's precharge level in the bench (the charge Eq. 4 counts as lost); the 0 -> VDD value is "
         "given for reference. W*L*Cox: drawn finger area times Cox = "
         f"{d['cox_fF_per_um2']:.2f} fF/um2 ({d['cox_source']}).",
         "- **C_node**: the whole bootstrap node of the extracted cell (node brought out as a port, "
         "all pins held, phi2 low so the node is isolated as when bootstrapped) ramped alike: Cg "
         "plus wiring, junctions and overlaps to held nodes.",
         "- **Vtn**: each cell's isolation devices (gate phi2, channel terminal on a bootstrap node) "
         "at their drawn W/L from the schematic, nfet_01v8_lvt, DC sweep of Vgs at "
         f"Vds = {d['vt_method']['vds_V'] * 1e3:g} mV, bulk at 0 V. Constant current: Vgs at "
         f"Id = {d['vt_method']['cc_current_A_per_square'] * 1e9:g} nA * W/L (log-interpolated); "
         "max-gm: Vgs(gm max) - Id/gm - Vds/2. Without source bias (Vsb = 0) and with the source "
         "at the node's precharge level in the bench (the isolation device's source while it "
         "precharges the node; bulk at VNB = 0). Eq. 4 below uses the constant-current Vtn at that "
         "bias. Self-consistent Vs = Vdd - Vt(Vs) from a 0.1 V Vsb grid is given as a check of the "
         "bench's precharge level.",
         f"- **Simulated energy**: the library's function bench (`yoboot.charact.bench`) rerun at "
         f"{d['freq_MHz']:g} MHz on the same extracted netlists: reference BN_BUF_1 driver and load "
         "stages, 3 fF per net, pseudo-random inputs; energy of the stage's own phi0, phi2, phi3 "
         "sources integrated over whole cycles (recovered charge counted), per cycle. The output "
         "change rate is the fraction of those cycles whose output differs from the cycle before "
         "(the gate charge of Eq. 4 is discharged once per change).", "",
         "## Measured values (per bootstrap node: OUT side BOOT / OUTB side BOOTB)", "",
         "| cell | pass fingers W/L um | W*L*Cox fF | precharge V | Cg(0->Vpre) fF | Cg(0->VDD) fF | "
         "C_node fF | isolation W/L | Vtn Vsb=0 cc / gm V | Vtn at Vpre cc / gm V | self-consistent Vs V |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, r in d["cells"].items():
        for i, (b, s) in enumerate(r["sides"].items()):
            fingers = ", ".join(f"{w:g}/{l:g}" for w, l in s["fingers_WxL_um"])
            L.append(f"| {c if i == 0 else ''} {b} | {fingers} | {s['WLCox_fF']:.2f} | {s['precharge_V']:.3f} | "
                     f"{s['Cg_precharge_fF']:.2f} | {s['Cg_vdd_fF']:.2f} | {s['Cnode_fF']:.2f} | "
                     f"{s['isolation_W_um']:g}/{s['isolation_L_um']:g} | {s['Vt0_cc_V']:.3f} / {s['Vt0_gm_V']:.3f} | "
                     f"{s['Vt_cc_at_precharge_V']:.3f} / {s['Vt_gm_at_precharge_V']:.3f} | "
                     f"{s['self_consistent_Vs_V']:.3f} |")
    L += ["", "## Eq. 4 against the simulated energy per stage per cycle", "",
          "Eq. 4 per event: mean of the two sides, Cg(0->Vpre) and the biased constant-current Vtn. "
          "Eq. 4 per cycle: per event times the output change rate. Ratio: simulated / Eq. 4 per cycle.", "",
          "| cell | bench | Eq. 4 per event fJ (Vsb=0 Vtn) | Eq. 4 per event fJ (biased Vtn) | same with C_node fJ | "
          "same with Vdd - Vpre for Vtn fJ | output change rate | Eq. 4 per cycle fJ | "
          "simulated phi0+phi2+phi3 fJ/cycle | simulated / Eq. 4 per cycle |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for c, r in d["cells"].items():
        e = r["energy_sim_fJ"]
        L.append(f"| {c} | {'pass' if r['bench_pass'] else 'FAIL'} | {r['eq4_event_vsb0_fJ']:.2f} | "
                 f"{r['eq4_event_fJ']:.2f} | {r['eq4_Cnode_event_fJ']:.2f} | {r['eq4_drop_event_fJ']:.2f} | "
                 f"{r['output_change_rate']:.2f} | "
                 f"{r['eq4_per_cycle_fJ']:.2f} | {e['phi0']:.2f}{e['phi2']:+.2f}{e['phi3']:+.2f} = {e['total']:.2f} | "
                 f"{e['total'] / r['eq4_per_cycle_fJ']:.1f} |")
    sides = [x for r in d["cells"].values() for x in r["sides"].values()]
    rng = lambda xs: f"{min(xs):.2f}-{max(xs):.2f}"
    share = [r["eq4_per_cycle_fJ"] / r["energy_sim_fJ"]["total"] for r in d["cells"].values()]
    L += ["", "## Reading (from the numbers above)", "",
          f"- Cg over the precharge step is {rng([x['Cg_precharge_fF'] / x['WLCox_fF'] for x in sides])} of "
          f"W*L*Cox (0 -> VDD: {rng([x['Cg_vdd_fF'] / x['WLCox_fF'] for x in sides])}): below Vt the gate "
          "sees only depletion and overlap, and the model's inversion charge sits below the oxide.",
          f"- The whole bootstrap node is {rng([x['Cnode_fF'] / x['Cg_precharge_fF'] for x in sides])} x Cg: "
          "the pass gate dominates it, as the paper assumes.",
          f"- The bench precharges the node to {rng([x['precharge_V'] for x in sides])} V against a "
          f"self-consistent Vdd - Vt(Vs) of {rng([x['self_consistent_Vs_V'] for x in sides])} V: the "
          "constant-current Vt (the drop at 100 nA/square, settled) is not the drop a node charged "
          "within one phase through its series control path is left with; that drop, Vdd - Vpre, is "
          f"{rng([vdd - x['precharge_V'] for x in sides])} V against Vtn "
          f"{rng([x['Vt_cc_at_precharge_V'] for x in sides])} V at the same bias (Eq. 4 with it: "
          "column 'Vdd - Vpre').",
          f"- Eq. 4 (per output change, times the bench's change rate) accounts for "
          f"{min(share) * 100:.0f}-{max(share) * 100:.0f} % of the simulated energy per cycle. The rest is "
          "E_ofb and what Eq. 4 leaves out; not separated here, the candidates are the logic "
          "networks' internal nodes charged from phi3 and dumped to VGND and the non-adiabatic part of "
          "the output "
          f"transfer at {d['freq_MHz']:g} MHz.", "",
          f"Run time {d['seconds']} s ({'bench reused from an earlier run' if d.get('bench_reused') else 'bench'}"
          ", Cg, C_node and Vt decks, one ngspice at a time).", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", help="BN stages (default: every BN stage of the library)")
    ap.add_argument("--out", type=Path, default=OUT_DEFAULT)
    ap.add_argument("--ext", type=Path, default=library.BUILD / "ext", help="extracted netlists (<CELL>.pex.spice)")
    ap.add_argument("--commit", action="store_true", help="copy eq4.md to reports/adder/eq4.md")
    ap.add_argument("--reuse-bench", action="store_true",
                    help="take the energy bench results from <out>/bench.json of an earlier run")
    a = ap.parse_args(argv)
    cells = a.cells or bn_cells()
    a.out.mkdir(parents=True, exist_ok=True)
    try:
        d = measure(cells, a.ext.resolve(), a.out.resolve(), a.reuse_bench)
    except (Eq4Error, bench.BenchError) as e:
        print(f"eq4: {e}", file=sys.stderr)
        return 1
    (a.out / "eq4.json").write_text(json.dumps(d, indent=1))
    md = markdown(d)
    (a.out / "eq4.md").write_text(md)
    print(md)
    if a.commit:
        COMMITTED.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(a.out / "eq4.md", COMMITTED)
    return 0


if __name__ == "__main__":
    sys.exit(main())
