"""ngspice characterisation bench for BNCRL cells.

One ngspice process per corner: a single deck loads the models once and holds every requested
(cell, frequency) bench side by side; one transient runs them all.  Each bench is
  per dual-rail input: ideal phase-2 LFSR pulses -> its own driver stage (phi3);
  all drivers -> DUT (phi0) -> load stage (phi1) -> terminating stage (phi2),
so the DUT is driven by real BNCRL stages and loaded by the next stage's gates plus 3 fF wire per
output.  Driver, load and terminating stages are always the library's schematic BN_BUF_1 (renamed
REF_BUF), never the netlist under test, so a damaged DUT cannot be masked by a damaged driver.
The DUT has its own phase sources, so its energy per cycle can be integrated alone.
Pins, logic and bootstrap nodes come from the cell's facts (cellspec.py).  Expected outputs come
from the cell's Verilog model run in Icarus on the same vectors; the model must agree with the
cell's logic, and the sequence must cover every input combination and every previous/new output
pair (00 01 10 11) on checked cycles, or the bench refuses to run.
A cycle passes its function check when OUT/OUTB sampled mid phi0-plateau read the model's levels
(>= 90 % / <= 10 % of VDD) and the bootstrap node of the side delivering '0' is at a '0' level
(<= 10 % VDD) when phi0 starts rising (its pass device firmly off, no fight between networks).
Gate-oxide stress is measured per device as its rating means it (oxide_stress below): Vgs and Vgd
while the channel is formed, Vgb while it is not, judged against the instance's own threshold over
time (ngspice's BSIM4 vth, saved in the same transient).
"""
import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from .corners import CORNERS, corner as corner_cfg, model_lib
from .energy import per_cycle as energy_per_cycle
from . import cellspec, ngspice_env
from .model import expected_samples
from .netlist import NetlistError, read_subckt
from .stimulus import CLOCK_SHAPES, CoverageError, input_vectors, phase_pulse_pwl, require_coverage

REPO = Path(__file__).resolve().parents[3]
WIRE_CAP = "3f"
REFERENCE_BUF = REPO / "cells" / "BN_BUF_1" / "BN_BUF_1.spice"
REF_NAME = "REF_BUF"
# logic thresholds for sampled levels: a '1' must reach 90 % of VDD, a '0' stay below 10 %
HIGH_FRACTION, LOW_FRACTION = 0.9, 0.1
REF_PORTS = ("IN", "INB", "OUT", "OUTB", "phi0", "phi2", "phi3", "VPWR", "VGND", "VPB", "VNB")


class BenchError(RuntimeError):
    pass


def _instance(name, subckt, nets, required, model=None):
    """X-line of `subckt` with its ports connected by name (case-insensitive) to `nets`."""
    by_port = {p.lower(): p for p in subckt.ports}
    missing = [p for p in required if p.lower() not in by_port]
    extra = [p for p in subckt.ports if p.lower() not in {r.lower() for r in required}]
    if missing or extra:
        raise NetlistError(f".subckt {subckt.name} ports {subckt.ports}: missing {missing}, "
                           f"unexpected {extra}")
    return f"X{name} " + " ".join(nets[p.lower()] for p in subckt.ports) + f" {model or subckt.name}\n"


def _reference_buffer():
    """Schematic BN_BUF_1 renamed REF_BUF: surrounding stages independent of the cell under test."""
    text = REFERENCE_BUF.read_text()
    renamed = re.sub(r"^(\.subckt\s+)BN_BUF_1\b", r"\g<1>" + REF_NAME, text, flags=re.M | re.I)
    renamed = re.sub(r"^(\.ends)\s+BN_BUF_1\b", r"\1 " + REF_NAME, renamed, flags=re.M | re.I)
    return renamed, read_subckt(REFERENCE_BUF, "BN_BUF_1")


def _ref_stage(name, ref, phase, clk, inp, inpb, out, outb):
    nets = {"in": inp, "inb": inpb, "out": out, "outb": outb, "phi0": f"{clk}{phase}",
            "phi2": f"{clk}{(phase + 2) % 4}", "phi3": f"{clk}{(phase + 3) % 4}", "vpwr": "vpwr",
            "vgnd": "0", "vpb": "vpwr", "vnb": "0"}
    return _instance(name, ref, nets, REF_PORTS, REF_NAME)


def _dut_port_nets(idx, spec):
    """DUT port (lower case) -> bench net."""
    p = f"b{idx}"
    nets = {"out": f"{p}dut", "outb": f"{p}dutb", "phi0": f"{p}d0", "phi2": f"{p}d2", "phi3": f"{p}d3",
            "vpwr": "vpwr", "vgnd": "0", "vpb": "vpwr", "vnb": "0"}
    for i, (true, comp) in enumerate(spec.pairs):
        nets[true.lower()], nets[comp.lower()] = f"{p}drv{i}", f"{p}drv{i}b"
    return nets


def _bench_deck(idx, subckt, spec, ref, freq, vectors, vdd, shape="trapezoid"):
    period = 1.0 / freq
    p = f"b{idx}"
    clock_bits = [1] * (len(vectors) + 1)
    lines = [f"* bench {p}: {subckt.name} at {freq / 1e6:g} MHz, {shape} clocks\n"]
    for k in range(4):
        lines.append(f"V{p}p{k} {p}p{k} 0 PWL({phase_pulse_pwl(clock_bits, period, k, vdd, shape=shape)})\n")
    for k in (0, 2, 3):  # the DUT's own copies of the phases it uses, for its energy
        lines.append(f"V{p}d{k} {p}d{k} 0 PWL({phase_pulse_pwl(clock_bits, period, k, vdd, shape=shape)})\n")
    # one ideal phase-2 source and one reference driver stage (phi3) per dual-rail input
    for i, _ in enumerate(spec.pairs):
        bits = [v[i] for v in vectors]
        lines.append(f"V{p}s{i} {p}s{i} 0 PWL({phase_pulse_pwl(bits, period, 2, vdd, shape=shape)})\n")
        lines.append(f"V{p}s{i}b {p}s{i}b 0 PWL({phase_pulse_pwl(bits, period, 2, vdd, invert=True, shape=shape)})\n")
        lines.append(_ref_stage(f"{p}drv{i}", ref, 3, f"{p}p", f"{p}s{i}", f"{p}s{i}b",
                                f"{p}drv{i}", f"{p}drv{i}b"))
        lines.append(f"C{p}drv{i} {p}drv{i} 0 {WIRE_CAP}\nC{p}drv{i}b {p}drv{i}b 0 {WIRE_CAP}\n")
    lines.append(_instance(f"{p}dut", subckt, _dut_port_nets(idx, spec), spec.pins))
    lines.append(f"C{p}dut {p}dut 0 {WIRE_CAP}\nC{p}dutb {p}dutb 0 {WIRE_CAP}\n")
    # load on OUT/OUTB: a reference stage on phi1, itself terminated by one on phi2
    for stage, phase, src, out in (("ld", 1, "dut", "ld"), ("term", 2, "ld", "term")):
        lines.append(_ref_stage(f"{p}{stage}", ref, phase, f"{p}p", f"{p}{src}", f"{p}{src}b",
                                f"{p}{out}", f"{p}{out}b"))
        lines.append(f"C{p}{out} {p}{out} 0 {WIRE_CAP}\nC{p}{out}b {p}{out}b 0 {WIRE_CAP}\n")
    return "".join(lines)


def _dut_net(idx, spec, subckt, net):
    """Bench-level vector name of a net of the DUT subcircuit."""
    port_nets = _dut_port_nets(idx, spec)
    net = net.lower()
    if net in {p.lower() for p in subckt.ports}:
        return port_nets[net]
    return f"xb{idx}dut.{net}"


def _vth_vector(idx, dev):
    """ngspice vector of the threshold (BSIM4 `vth`) of a DUT device over the transient.  A kit
    MOSFET is a subcircuit whose single M-instance is named m<model> (models_fet.spice), so X3 of
    bench 0 is m.xb0dut.x3.msky130_fd_pr__nfet_01v8_lvt; an M-line is the instance itself."""
    name = dev.name.lower()
    inner = f".m{dev.model.lower()}" if name.startswith("x") else ""
    return f"@m.xb{idx}dut.{name}{inner}[vth]"


def _vectors(idx, spec, subckt):
    # the bootstrap nodes (cell facts `bootstrap_nodes`: OUT's side, OUTB's side)
    boot, bootb = spec.bootstrap_nodes
    nets = {"BOOT_OUT": _dut_net(idx, spec, subckt, boot), "BOOT_OUTB": _dut_net(idx, spec, subckt, bootb),
            "OUT": f"b{idx}dut", "OUTB": f"b{idx}dutb"}
    for dev in subckt.devices:
        for term in (dev.drain, dev.gate, dev.source, dev.bulk):
            nets.setdefault(term, _dut_net(idx, spec, subckt, term))
    return nets


def check_expected(spec, vectors, expected):
    """The Verilog model must agree with the cell's logic (sample c shows the vector of cycle c-1),
    and the sequence must cover every input combination and output transition (stimulus.py)."""
    aligned_vectors, aligned_out = [], []
    for c, (e_out, e_outb) in enumerate(expected):
        if c == 0 or "x" in (e_out, e_outb):
            aligned_vectors.append(None)
            aligned_out.append(None)
            continue
        vec = vectors[c - 1]
        f = spec.evaluate(dict(zip(spec.inputs, vec)))
        if (e_out, e_outb) != (str(f), str(1 - f)):
            raise BenchError(f"{spec.name}: Verilog model gives OUT/OUTB={e_out}{e_outb} in cycle {c} for "
                             f"{dict(zip(spec.inputs, vec))}, logic {spec.logic!r} gives {f}")
        aligned_vectors.append(vec)
        aligned_out.append(f)
    try:
        return require_coverage(aligned_vectors, aligned_out, len(spec.pairs), f"{spec.name}: ")
    except CoverageError as e:
        raise BenchError(str(e)) from None


def cycles_covering(specs, candidates=(24, 32, 48, 64, 96, 128)):
    """Fewest cycles (from `candidates`) whose stimulus covers every cell (checked again on the
    Verilog model by run_corner); the model's first two samples are pipeline filling."""
    for n in candidates:
        ok = True
        for s in specs:
            vecs = input_vectors(n, len(s.pairs))
            outs = [None, None] + [s.evaluate(dict(zip(s.inputs, v))) for v in vecs[1:n - 1]]
            try:
                require_coverage([None] + vecs[:n - 1], outs, len(s.pairs))
            except CoverageError:
                ok = False
                break
        if ok:
            return n
    raise BenchError(f"no stimulus length up to {candidates[-1]} cycles covers every cell")


def _job(job):
    """(cell, netlist, verilog_model[, facts]) -> (cell, netlist, model, CellSpec)."""
    cell, netlist, vmodel, *rest = job
    try:
        return cell, netlist, vmodel, cellspec.spec(cell, rest[0] if rest else None)
    except cellspec.CellSpecError as e:
        raise BenchError(str(e)) from None


def run_corner(cells, corner, freqs, cycles, workdir, vdd=None, shapes=("trapezoid",)):
    """cells: list of (cell, netlist, verilog_model[, facts dict]); facts default to the library's
    cells/<cell>/cell.toml.  vdd overrides the corner's supply (clock and data swing, VPWR);
    shapes are the power-clock shapes (stimulus.CLOCK_SHAPES) to bench side by side in the same
    session.  Returns the result dict of this corner."""
    try:
        cfg = corner_cfg(corner)
    except KeyError as e:
        raise BenchError(str(e)) from None
    vdd = cfg["vdd"] if vdd is None else float(vdd)
    if vdd <= 0 or not shapes or any(sh not in CLOCK_SHAPES for sh in shapes):
        raise BenchError(f"need a positive supply and clock shapes from {CLOCK_SHAPES}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    ref_text, ref = _reference_buffer()
    benches, body, includes, stimuli = [], [], [], {}
    for cell, netlist, vmodel, spec in map(_job, cells):
        subckt = read_subckt(netlist, cell)
        vectors = input_vectors(cycles, len(spec.pairs))
        expected = expected_samples(vmodel, spec, vectors, workdir / f"{cell}_model")
        combos, pairs = check_expected(spec, vectors, expected)
        stimuli[cell] = {"inputs": spec.inputs, "vectors": ["".join(map(str, v)) for v in vectors],
                         "input_combinations": len(combos), "output_pairs": len(pairs)}
        if str(Path(netlist).resolve()) not in includes:
            includes.append(str(Path(netlist).resolve()))
        for freq in freqs:
            for shape in shapes:
                idx = len(benches)
                body.append(_bench_deck(idx, subckt, spec, ref, freq, vectors, vdd, shape))
                benches.append({"idx": idx, "cell": cell, "freq": freq, "subckt": subckt, "shape": shape,
                                "expected": expected, "vectors": _vectors(idx, spec, subckt),
                                "vth": {dev.name: _vth_vector(idx, dev) for dev in subckt.devices}})
    tstop = (cycles + 1.5) / min(freqs)
    tstep = 1.0 / max(freqs) / 200
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=6",
               f"tran {tstep:.4e} {tstop:.4e}"]
    for b in benches:
        vecs = sorted(set(b["vectors"].values()) - {"0"})
        # the clock voltages are needed for energy even when no device terminal names them
        # (an extracted netlist reaches its ports through resistors)
        vecs = sorted(set(vecs) | {f"b{b['idx']}d{k}" for k in (0, 2, 3)})
        cur = [f"i(vb{b['idx']}d{k})" for k in (0, 2, 3)]
        # ngspice cuts long control lines: an extracted netlist has many nodes, so write in chunks
        allv = vecs + cur
        for j in range(0, len(allv), 16):
            control.append(f"wrdata {workdir / ('bench%d_%d.dat' % (b['idx'], j // 16))} "
                           + " ".join(allv[j:j + 16]))
        # the DUT devices' thresholds (long names: 8 a line), for the gate-oxide judgement
        vth = sorted(set(b["vth"].values()))
        for j in range(0, len(vth), 8):
            control.append(f"wrdata {workdir / ('bench%d_vth%d.dat' % (b['idx'], j // 8))} "
                           + " ".join(vth[j:j + 8]))
    control.append("quit")
    # device parameters are saved only when asked for, and asking replaces the default (every node
    # and branch) unless `all` is asked for as well
    saves = ".save all\n" + "".join(f".save {v}\n" for b in benches for v in sorted(set(b["vth"].values())))
    deck = (f"* yoboot characterisation, corner {cfg['name']}\n"
            f".lib {model_lib()} {cfg['section']}\n.temp {cfg['temp']}\n"
            + "".join(f".include {inc}\n" for inc in includes) + ref_text
            + f"Vvpwr vpwr 0 {vdd}\n" + "".join(body) + saves
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    deck_file = workdir / "bench.cir"
    rc, log = ngspice_env.run_batch(deck, deck_file, "bench*_*.dat")
    if rc:
        raise BenchError(f"ngspice failed (exit {rc}); see {log}")
    results = []
    for b in benches:
        data = sorted(workdir.glob(f"bench{b['idx']}_*.dat"))
        if not data:
            raise BenchError(f"ngspice wrote no bench{b['idx']}_*.dat; see {log}")
        results.append(_analyse(b, data, vdd))
    return {"corner": cfg["name"], "vdd": vdd, "temp": cfg["temp"], "cycles": cycles,
            "stimulus": stimuli, "deck": str(deck_file),
            "model_lib_loads": deck.count(".lib "), "ngspice_processes": 1, "benches": results}


def _analyse(bench, path, vdd):
    d = ngspice_env.read_wrdata(path)
    t = d["time"]
    period = 1.0 / bench["freq"]
    vec = bench["vectors"]

    def wave(net):
        return np.zeros_like(t) if vec.get(net, net) == "0" else d[vec.get(net, net).lower()]

    def level(v):
        return "1" if v >= HIGH_FRACTION * vdd else "0" if v <= LOW_FRACTION * vdd else "?"

    out, outb, node_a, node_b = wave("OUT"), wave("OUTB"), wave("BOOT_OUT"), wave("BOOT_OUTB")
    mismatches, highs, lows, peaks, gains, offs, checked = [], [], [], [], [], [], 0
    for c, (e_out, e_outb) in enumerate(bench["expected"]):
        if "x" in (e_out, e_outb):
            continue  # model has no defined value yet (pipeline filling)
        checked += 1
        tm = c * period + 3 * period / 8
        v_out, v_outb = np.interp(tm, t, out), np.interp(tm, t, outb)
        got = (level(v_out), level(v_outb))
        if got != (e_out, e_outb):
            mismatches.append({"cycle": c, "expected": e_out + e_outb, "got": "".join(got),
                               "OUT_V": round(float(v_out), 4), "OUTB_V": round(float(v_outb), 4)})
        for e, v in ((e_out, v_out), (e_outb, v_outb)):
            (highs if e == "1" else lows).append(float(v))
        # the bootstrapped node is the one on the side that delivers the '1'
        boot = node_a if e_out == "1" else node_b
        # the other side's node must be discharged like a logic '0' when phi0 starts to rise, so its
        # pass device is firmly off; a node left between the rails means its precharge and
        # discharge networks conducted together (a wrong literal in a network), even where the
        # output happens to read right
        off = float(np.interp(c * period, t, node_b if e_out == "1" else node_a))
        offs.append(off)
        if level(off) != "0" and not any(m["cycle"] == c for m in mismatches):
            mismatches.append({"cycle": c, "expected": e_out + e_outb, "got": "".join(got),
                               "off_side_boot_V": round(off, 4),
                               "why": "bootstrap node of the '0' side not discharged at phi0 rise"})
        win = (t >= c * period + period / 4) & (t <= c * period + period / 2)
        if win.any():
            peak = float(boot[win].max())
            peaks.append(peak)
            gains.append((peak - float(np.interp(c * period, t, boot))) / vdd)
    if checked == 0:
        raise BenchError("no cycle had a defined expected value; sequence too short")
    vth = bench["vth"]
    missing = sorted({v for v in vth.values() if v.lower() not in d})
    if missing:
        raise BenchError(f"ngspice wrote no threshold vector {missing[0]} ({len(missing)} missing)")
    oxide, terminals = oxide_stress(bench["subckt"].devices, wave, lambda dev: d[vth[dev.name].lower()], t)
    # gate_oxide_max_V (read by the sweep and the reports): the largest of the three rated figures
    fig = max(OXIDE_FIGURES, key=lambda k: oxide[f"{k}_max_V"] or 0.0)
    stress = {"value": oxide[f"{fig}_max_V"] or 0.0, "figure": fig,
              **{k: oxide["worst"][fig].get(k) for k in ("device", "pair", "state")}}
    energy = {}
    for k, pin in ((0, "phi0"), (2, "phi2"), (3, "phi3")):
        # whole cycles after the pipeline filled, so the charge each phase gets back counts
        energy[pin] = energy_per_cycle(t, d[f"b{bench['idx']}d{k}"], d[f"i(vb{bench['idx']}d{k})"],
                                       period, 2, len(bench["expected"]))
    energy["total"] = sum(energy.values())
    boot_ok = bool(peaks) and min(peaks) > vdd
    return {
        "cell": bench["cell"], "freq_MHz": bench["freq"] / 1e6, "clock_shape": bench["shape"],
        "cycles_checked": checked,
        "function_pass": not mismatches, "mismatches": mismatches[:10],
        "out_high_min_V": round(min(highs), 4) if highs else None,
        "out_low_max_V": round(max(lows), 4) if lows else None,
        "bootstrap_peak_min_V": round(min(peaks), 4) if peaks else None,
        "bootstrap_peak_max_V": round(max(peaks), 4) if peaks else None,
        "bootstrap_gain_min": round(min(gains), 4) if gains else None,
        "off_side_boot_max_V": round(max(offs), 4) if offs else None,
        "bootstrap_pass": boot_ok,
        "gate_oxide_max_V": round(stress["value"], 4), "gate_oxide_worst": stress,
        "gate_oxide": oxide, "device_terminals": terminals,
        "energy_per_cycle_fJ": {k: round(v * 1e15, 3) for k, v in energy.items()},
        "pass": (not mismatches) and boot_ok,
    }


# Gate-oxide stress as the device rating means it (issue 14).  SkyWater rates the 1.8 V devices
# V_GS 0..1.95 V (reports.OXIDE_LIMIT_V): across the oxide of a conducting device the channel sits
# between source and drain, so the oxide sees Vgs at one end and Vgd at the other; with no channel the
# gate faces the bulk (through depletion) and Vgb is the figure.  "Conducts" is the channel formed:
# the gate above the lower of source/drain by more than the instance's own threshold at that moment.
# The threshold is ngspice's BSIM4 `vth` of the instance, saved over the same transient: the kit's
# binned model at the corner's section and temperature, with the body effect of the actual source
# voltage (a pass device whose source rises with OUT needs more gate than at Vsb = 0), rather than a
# constant.  The figures are magnitudes |Vg - Vx| (a gate below its terminal stresses the oxide too);
# each worst entry keeps the signed value.  A PMOS is judged in the mirrored frame (voltages negated,
# |vth|).  Beside them (not part of gate_oxide_max_V), device_terminals gives the rating's other two
# ranges, V_DS 0..1.95 V and V_BS +0.3..-1.95 V, the largest gate-to-source/drain voltage of an
# off device (its overlap oxide) and the largest gate-to-bulk voltage of a conducting one (shielded
# by the channel), so a stress the on/off split moves out of the oxide figures is still reported.
# The last matters: a bootstrapped pass device ends phi0's rise with its gate about one threshold
# above both channel terminals, so its ~2.5 V gate-to-bulk counts as Vgb off when the bootstrap
# falls a millivolt short of that and as Vgb on (unrated) when it reaches it.
OXIDE_FIGURES = ("vgs_on", "vgd_on", "vgb_off")


def _worst_entry(dev, pair, state, v, t, vt, ov, polarity):
    """overdrive_V: gate above the lower channel terminal minus the threshold (> 0: on), so an
    entry at the edge of conduction shows how close it was."""
    return {"device": dev.name, "pair": pair, "state": state, "V": round(v * polarity, 4),
            "t_ns": round(t * 1e9, 3), "vth_V": round(vt, 4), "overdrive_V": round(ov, 4),
            "nets": {"d": dev.drain, "g": dev.gate, "s": dev.source, "b": dev.bulk}}


def oxide_stress(devices, wave, vth, t):
    """Gate-oxide figures of `devices` (netlist.Device) from node waveforms wave(net) -> array and
    thresholds vth(dev) -> array over times t.  Returns (gate_oxide, device_terminals):
    gate_oxide = {vgs_on_max_V, vgd_on_max_V, vgb_off_max_V, worst: {figure: entry}, threshold} and
    device_terminals = {vds_max_V, vbs_min_V, vbs_max_V, vgsd_off_max_V, vgb_on_max_V, worst: {...}}
    (not rated oxide figures: the rating's other ranges and the two pairs the on/off split leaves out); an entry
    names the device, the pair, its state (on/off/any), the signed voltage, the time, the threshold
    there and the device's nets.  A figure no device reaches (no device ever on) is None."""
    t = np.asarray(t, dtype=float)
    keys = (*OXIDE_FIGURES, "vds", "vbs_min", "vbs_max", "vgsd_off", "vgb_on")
    best = {k: (-np.inf, None) for k in keys}
    for dev in devices:
        pol = -1.0 if "pfet" in dev.model.lower() else 1.0
        g, s, dr, b = (pol * np.asarray(wave(n), dtype=float) for n in (dev.gate, dev.source, dev.drain, dev.bulk))
        vt = np.abs(np.asarray(vth(dev), dtype=float))
        overdrive = g - np.minimum(s, dr) - vt
        on = overdrive > 0
        s_low = s <= dr                                  # the rating's source: the lower terminal
        s_gate = np.abs(g - s) >= np.abs(g - dr)
        # key: (score to maximise, signed voltage, pair per sample, state, mask)
        cands = {
            "vgs_on": (np.abs(g - s), g - s, "gs", "on", on),
            "vgd_on": (np.abs(g - dr), g - dr, "gd", "on", on),
            "vgb_off": (np.abs(g - b), g - b, "gb", "off", ~on),
            "vds": (np.abs(dr - s), dr - s, "ds", "any", None),
            # V_BS as rated, the source being the lower terminal (the upper junction's reverse bias
            # is V_BS - V_DS): most negative and most positive
            "vbs_min": (np.minimum(s, dr) - b, b - np.minimum(s, dr), np.where(s_low, "bs", "bd"), "any", None),
            "vbs_max": (b - np.minimum(s, dr), b - np.minimum(s, dr), np.where(s_low, "bs", "bd"), "any", None),
            "vgsd_off": (np.maximum(np.abs(g - s), np.abs(g - dr)), np.where(s_gate, g - s, g - dr),
                         np.where(s_gate, "gs", "gd"), "off", ~on),
            "vgb_on": (np.abs(g - b), g - b, "gb", "on", on),
        }
        for key, (score, signed, pair, state, mask) in cands.items():
            if mask is not None:
                if not mask.any():
                    continue
                score = np.where(mask, score, -np.inf)
            i = int(np.argmax(score))
            if score[i] > best[key][0]:
                pr = pair if isinstance(pair, str) else str(pair[i])
                best[key] = (float(score[i]), _worst_entry(dev, pr, state, float(signed[i]), float(t[i]),
                                                            float(vt[i]), float(overdrive[i]), pol))

    def value(k, sign=1.0):
        return None if best[k][1] is None else round(sign * best[k][0], 4)
    oxide = {f"{k}_max_V": value(k) for k in OXIDE_FIGURES}
    oxide["worst"] = {k: best[k][1] or {} for k in OXIDE_FIGURES}
    oxide["threshold"] = ("ngspice BSIM4 vth of each instance at each time point "
                          "(corner model and temperature, body effect of the lower terminal)")
    terms = {"vds_max_V": value("vds"), "vbs_min_V": value("vbs_min", -1.0), "vbs_max_V": value("vbs_max"),
             "vgsd_off_max_V": value("vgsd_off"), "vgb_on_max_V": value("vgb_on"),
             "worst": {k: best[k][1] or {} for k in ("vds", "vbs_min", "vbs_max", "vgsd_off", "vgb_on")}}
    return oxide, terms


def max_frequency(results, cell):
    """Highest frequency at which this cell and every lower tested frequency pass."""
    best = None
    for r in sorted((r for r in results if r["cell"] == cell), key=lambda r: r["freq_MHz"]):
        if not r["pass"]:
            break
        best = r["freq_MHz"]
    return best


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", action="append", required=True, help="netlist defining the cell")
    ap.add_argument("--cell", action="append", required=True, help="cell name, one per --netlist")
    ap.add_argument("--model", action="append", help="Verilog model (default cells/<cell>/<cell>.v)")
    ap.add_argument("--facts", action="append",
                    help="cell.toml-like facts file, one per --cell (default cells/<cell>/cell.toml)")
    ap.add_argument("--corner", default="tt", help=f"one of {', '.join(CORNERS)}")
    ap.add_argument("--freq", default="25,100", help="MHz, comma list; all must pass")
    ap.add_argument("--fmax-search", default="",
                    help="extra MHz steps for the maximum-frequency search; failures there are reported")
    ap.add_argument("--cycles", type=int, default=24)
    ap.add_argument("--vdd", type=float, help="supply override, V (default: the corner's)")
    ap.add_argument("--clock-shape", default="trapezoid", choices=CLOCK_SHAPES, help="power-clock shape")
    ap.add_argument("--out", required=True, help="JSON result file")
    ap.add_argument("--workdir", help="scratch directory (default build/char/work/<corner>)")
    args = ap.parse_args(argv)
    try:
        if len(args.netlist) != len(args.cell):
            raise BenchError("give one --cell per --netlist")
        models = args.model or [str(REPO / "cells" / c / f"{c}.v") for c in args.cell]
        if len(models) != len(args.cell):
            raise BenchError("give one --model per --cell, or none")
        for m in models:
            if not Path(m).is_file():
                raise BenchError(f"Verilog model {m} not found")
        if args.facts and len(args.facts) != len(args.cell):
            raise BenchError("give one --facts per --cell, or none")
        facts = [tomllib.loads(Path(f).read_text()) for f in args.facts] if args.facts else None
        required = [float(f) * 1e6 for f in args.freq.split(",") if f.strip()]
        search = [float(f) * 1e6 for f in args.fmax_search.split(",") if f.strip()]
        if not required or min(required + search) <= 0 or args.cycles < 8:
            raise BenchError("need positive frequencies and at least 8 cycles")
        freqs = sorted(set(required + search))
        workdir = Path(args.workdir or REPO / "build" / "char" / "work" / args.corner)
        jobs = [(c, n, m, facts[i]) if facts else (c, n, m)
                for i, (c, n, m) in enumerate(zip(args.cell, args.netlist, models))]
        result = run_corner(jobs, args.corner, freqs,
                            args.cycles, workdir, vdd=args.vdd, shapes=(args.clock_shape,))
    except (BenchError, NetlistError, FileNotFoundError, RuntimeError, SystemExit) as exc:
        print(f"bench: error: {exc}", file=sys.stderr)
        return 2
    result["fmax_MHz"] = {c: max_frequency(result["benches"], c) for c in args.cell}
    failed = [r for r in result["benches"] if r["freq_MHz"] * 1e6 in required and not r["pass"]]
    result["pass"] = not failed
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1))
    for r in result["benches"]:
        print(f"{r['cell']} {result['corner']} {r['freq_MHz']:g} MHz: "
              f"{'PASS' if r['pass'] else 'FAIL'} function={'ok' if r['function_pass'] else 'MISMATCH'} "
              f"high={r['out_high_min_V']} low={r['out_low_max_V']} boot={r['bootstrap_peak_min_V']} "
              f"oxide={r['gate_oxide_max_V']} E={r['energy_per_cycle_fJ']['total']} fJ")
    print(f"fmax: {result['fmax_MHz']}  -> {out}")
    if failed:
        for r in failed:
            kind = "function mismatch" if not r["function_pass"] else "bootstrap peak not above VDD"
            print(f"bench: FAIL {r['cell']} at {r['freq_MHz']:g} MHz: {kind} {r['mismatches'][:3]}",
                  file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
