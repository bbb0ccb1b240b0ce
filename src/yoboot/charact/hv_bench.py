"""Function bench for the thick-oxide (HV) BNCRL stages: a chain of buffer stages at 3.3 V / 5 V.

    python -m yoboot.charact.hv_bench --netlist N --cell BN_BUF_1_HV --vdd 5 --out R.json

Stage k of the chain runs on phase k mod 4 (its phi0), with phi2/phi3 two and three phases on;
stage 0 is driven by an ideal dual-rail phase-3 signal carrying an LFSR bit sequence, and one more
stage of the same netlist terminates the chain (not checked).  Each stage has its own copies of
the phase sources, so its energy per cycle is integrated alone; every output carries 3 fF of wire.
The power clocks swing 0..VDD (trapezoids, equal time per phase, as the library bench).

From the second bit on (the first is pipeline filling, every node starting at 0 V), a cycle of
stage k passes when OUT/OUTB sampled mid-plateau read the input bit delayed by k+1 phases (>= 90 % / <= 10 % of VDD) and the bootstrap node of the '0' side is below 10 % of VDD when
phi0 starts to rise.  The bootstrap node of the '1' side must gain more than BOOT_GAIN_MIN of the
phi0 swing while phi0 rises (peak minus its level at phi0 start, over VDD).
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from .. import spec
from . import ngspice_env
from .corners import model_lib
from .chain import levels_hold, sample
from .energy import per_cycle
from .stimulus import input_vectors, phase_pulse_pwl

# the first bit through each stage is pipeline filling (every node starts at 0 V; the library bench
# likewise checks from the Verilog model's first defined sample): not checked
FILL_CYCLES = 1
BOOT_GAIN_MIN = spec.limit("hv_bootstrap_gain")     # the library's promise (spec/targets.toml)
WIRE_CAP = "3f"
PORTS = ("IN", "INB", "OUT", "OUTB", "phi0", "phi2", "phi3", "VPWR", "VGND", "VPB", "VNB")
CORNER_SECTIONS = {"tt": ("tt", 25), "ss": ("ss", 100), "ff": ("ff", -40)}


class BenchError(RuntimeError):
    pass


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    text = Path(netlist).read_text()
    m = re.search(rf"^\.subckt\s+{cell}\s+((?:.*\n\+.*)*.*)$", text, re.M | re.I)
    if not m:
        raise BenchError(f"{netlist}: no .subckt {cell}")
    return [w for w in m.group(1).replace("\n+", " ").split() if "=" not in w]


def deck(netlist: Path, cell: str, vdd: float, freq: float, bits: list[int], stages: int,
         corner: str, workdir: Path) -> str:
    ports = subckt_ports(netlist, cell)
    if sorted(p.lower() for p in ports) != sorted(p.lower() for p in PORTS):
        raise BenchError(f"{cell} ports {ports} are not {PORTS}")
    section, temp = CORNER_SECTIONS[corner]
    period = 1.0 / freq
    clock_bits = [1] * (len(bits) + 2)
    lines = [f"* yoboot HV chain: {stages} x {cell}, {vdd} V, {freq / 1e6:g} MHz, {corner}\n",
             f".lib {model_lib()} {section}\n.temp {temp}\n.include {Path(netlist).resolve()}\n",
             f"Vvpwr vpwr 0 {vdd}\n",
             f"Vin n0 0 PWL({phase_pulse_pwl(bits, period, 3, vdd)})\n",
             f"Vinb n0b 0 PWL({phase_pulse_pwl(bits, period, 3, vdd, invert=True)})\n"]
    for k in range(stages + 1):   # the last one terminates the chain
        nets = {"in": f"n{k}", "inb": f"n{k}b", "out": f"n{k + 1}", "outb": f"n{k + 1}b",
                "vpwr": "vpwr", "vgnd": "0", "vpb": "vpwr", "vnb": "0"}
        for pin, off in (("phi0", 0), ("phi2", 2), ("phi3", 3)):
            nets[pin] = f"s{k}{pin}"
            lines.append(f"Vs{k}{pin} s{k}{pin} 0 PWL("
                         f"{phase_pulse_pwl(clock_bits, period, (k + off) % 4, vdd)})\n")
        lines.append(f"Xs{k} " + " ".join(nets[p.lower()] for p in ports) + f" {cell}\n")
        lines.append(f"Cw{k} n{k + 1} 0 {WIRE_CAP}\nCw{k}b n{k + 1}b 0 {WIRE_CAP}\n")
    tstop = (len(bits) + 1.5) * period
    vecs = []
    for k in range(stages):
        vecs += [f"n{k + 1}", f"n{k + 1}b", f"xs{k}.boot", f"xs{k}.bootb"]
        vecs += [f"s{k}{p}" for p in ("phi0", "phi2", "phi3")]
        vecs += [f"i(vs{k}{p})" for p in ("phi0", "phi2", "phi3")]
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=6",
               f"tran {period / 400:.4e} {tstop:.4e}"]
    for j in range(0, len(vecs), 16):
        control.append(f"wrdata {workdir / ('hv%d.dat' % (j // 16))} " + " ".join(vecs[j:j + 16]))
    control.append("quit")
    return "".join(lines) + ".control\n" + "\n".join(control) + "\n.endc\n.end\n"


def analyse(d: dict, bits: list[int], vdd: float, freq: float, stages: int, energy_from: int = 1) -> dict:
    t = d["time"]
    T = 1.0 / freq
    per_stage, mismatches = [], []
    for k in range(stages):
        out, outb = d[f"n{k + 1}"], d[f"n{k + 1}b"]
        boot, bootb = d[f"xs{k}.boot"], d[f"xs{k}.bootb"]
        highs, lows, peaks, gains, offs, stress = [], [], [], [], [], 0.0
        for n, bit in enumerate(bits):
            if n < FILL_CYCLES:
                continue
            ts = (n + 1) * T + k * T / 4          # this stage's phi0 starts rising with bit n
            if ts + T / 2 > t[-1]:
                break
            # the peak over phi0's rise and plateau
            _, _, hi, lo, v_pre, peak, v_off = sample(t, out, outb, boot, bootb, ts, T, bit, peak_from=0.0)
            for acc, v in ((highs, hi), (lows, lo), (offs, v_off), (peaks, peak), (gains, (peak - v_pre) / vdd)):
                acc.append(v)
            if not levels_hold(hi, lo, v_off, vdd):
                mismatches.append({"stage": k, "cycle": n, "bit": bit, "high_V": round(hi, 3),
                                   "low_V": round(lo, 3), "off_side_boot_V": round(v_off, 3)})
        # oxide stress on the bootstrapped gates: to substrate, to the pass devices' channel
        # ends (phi0, OUT) and to the isolation devices' gates (phi2)
        for node, o in ((boot, out), (bootb, outb)):
            for other in (np.zeros_like(t), d[f"s{k}phi0"], d[f"s{k}phi2"], o):
                stress = max(stress, float(np.abs(node - other).max()))
        energy = sum(per_cycle(t, d[f"s{k}{p}"], d[f"i(vs{k}{p})"], T, 3, len(bits))
                     for p in ("phi0", "phi2", "phi3"))
        per_stage.append({"stage": k, "checked": len(highs),
                          "out_high_min_V": round(min(highs), 4), "out_low_max_V": round(max(lows), 4),
                          "boot_peak_min_V": round(min(peaks), 4), "boot_peak_max_V": round(max(peaks), 4),
                          "boot_gain_min": round(min(gains), 4),
                          "off_side_boot_max_V": round(max(offs), 4),
                          "boot_oxide_max_V": round(stress, 3),
                          "energy_fJ_per_cycle": round(energy * 1e15, 3)})
    gain = min(s["boot_gain_min"] for s in per_stage)
    failing = {m["stage"] for m in mismatches}
    # how far down the chain full levels survive (a weak stage starves the next one's precharge)
    good_stages = next((k for k in range(stages) if k in failing), stages)
    inner = per_stage[energy_from:]   # a chain's stage 0 is driven by ideal sources
    return {
        "vdd": vdd, "freq_MHz": freq / 1e6, "stages": stages, "cycles": len(bits),
        "function_pass": not mismatches, "mismatches": mismatches[:10],
        "stages_full_levels": good_stages,
        "stage0_out_high_min_V": per_stage[0]["out_high_min_V"],
        "out_high_min_V": min(s["out_high_min_V"] for s in per_stage),
        "out_low_max_V": max(s["out_low_max_V"] for s in per_stage),
        "boot_peak_min_V": min(s["boot_peak_min_V"] for s in per_stage),
        "boot_peak_max_V": max(s["boot_peak_max_V"] for s in per_stage),
        "boot_gain_min": gain, "boot_pass": gain > BOOT_GAIN_MIN,
        "boot_oxide_max_V": max(s["boot_oxide_max_V"] for s in per_stage),
        "energy_fJ_per_cycle_per_stage": round(sum(s["energy_fJ_per_cycle"] for s in inner) / len(inner), 3),
        "stage0_energy_fJ_per_cycle": per_stage[0]["energy_fJ_per_cycle"],
        "pass": not mismatches and gain > BOOT_GAIN_MIN,
        "per_stage": per_stage,
    }


def run(netlist: Path, cell: str, vdd: float, freq: float, workdir: Path, stages: int = 8,
        cycles: int = 24, corner: str = "tt") -> dict:
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    bits = [v[0] for v in input_vectors(cycles, 1)]
    text = deck(Path(netlist), cell, vdd, freq, bits, stages, corner, workdir)
    rc, log = ngspice_env.run_batch(text, workdir / "hv_chain.cir", "hv*.dat")
    files = sorted(workdir.glob("hv*.dat"))
    if rc or not files:
        raise BenchError(f"ngspice failed (exit {rc}); see {log}")
    result = analyse(ngspice_env.read_wrdata(files), bits, vdd, freq, stages)
    result.update({"cell": cell, "netlist": str(netlist), "corner": corner})
    return result


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", required=True, type=Path)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--freq", type=float, default=25.0, help="MHz")
    ap.add_argument("--corner", default="tt", choices=sorted(CORNER_SECTIONS))
    ap.add_argument("--stages", type=int, default=8)
    ap.add_argument("--cycles", type=int, default=24)
    ap.add_argument("--out", required=True, type=Path)
    ap.add_argument("--workdir", type=Path)
    a = ap.parse_args(argv)
    try:
        r = run(a.netlist, a.cell, a.vdd, a.freq * 1e6, a.workdir or a.out.parent / f"work_{a.out.stem}",
                a.stages, a.cycles, a.corner)
    except BenchError as e:
        print(f"hv_bench: error: {e}", file=sys.stderr)
        return 2
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(json.dumps(r, indent=1))
    print(f"{a.cell} {a.corner} {a.vdd} V {a.freq:g} MHz: {'PASS' if r['pass'] else 'FAIL'} "
          f"high={r['out_high_min_V']} low={r['out_low_max_V']} boot={r['boot_peak_min_V']}.."
          f"{r['boot_peak_max_V']} gain={r['boot_gain_min']} oxide={r['boot_oxide_max_V']} "
          f"E={r['energy_fJ_per_cycle_per_stage']} fJ/stage/cycle")
    return 0 if r["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())


# --- a logic stage between buffer stages ---------------------------------------------------------
REF_HV = "BN_BUF_1_HV"


def gate_deck(netlist: Path, cell: str, pairs: list[tuple[str, str]], vdd: float, freq: float,
              vectors: list[tuple[int, ...]], corner: str, workdir: Path, ref_netlist: Path) -> str:
    """Each dual-rail input: ideal phase-2 pulses -> its own BN_BUF_1_HV (schematic) on phase 3;
    the cell on phase 0; its outputs -> a BN_BUF_1_HV on phase 1 -> one on phase 2. The driver and
    load stages are always the schematic buffer, never the netlist under test."""
    ports = subckt_ports(netlist, cell)
    rports = subckt_ports(ref_netlist, REF_HV)
    section, temp = CORNER_SECTIONS[corner]
    period = 1.0 / freq
    clocks = [1] * (len(vectors) + 2)
    lines = [f"* yoboot HV gate bench: {cell}, {vdd} V, {freq / 1e6:g} MHz, {corner}\n",
             f".lib {model_lib()} {section}\n.temp {temp}\n.include {Path(ref_netlist).resolve()}\n"]
    if Path(netlist).resolve() != Path(ref_netlist).resolve():
        lines.append(f".include {Path(netlist).resolve()}\n")
    lines.append(f"Vvpwr vpwr 0 {vdd}\n")
    for k in range(4):
        lines.append(f"Vp{k} p{k} 0 PWL({phase_pulse_pwl(clocks, period, k, vdd)})\n")
    for k in (0, 2, 3):
        lines.append(f"Vd{k} d{k} 0 PWL({phase_pulse_pwl(clocks, period, k, vdd)})\n")

    def ref(name, phase, inp, inpb, out, outb):
        nets = {"in": inp, "inb": inpb, "out": out, "outb": outb, "phi0": f"p{phase}",
                "phi2": f"p{(phase + 2) % 4}", "phi3": f"p{(phase + 3) % 4}", "vpwr": "vpwr", "vgnd": "0",
                "vpb": "vpwr", "vnb": "0"}
        return (f"X{name} " + " ".join(nets[p.lower()] for p in rports) + f" {REF_HV}\n"
                f"C{name} {out} 0 {WIRE_CAP}\nC{name}b {outb} 0 {WIRE_CAP}\n")

    dut = {"out": "dout", "outb": "doutb", "phi0": "d0", "phi2": "d2", "phi3": "d3", "vpwr": "vpwr",
           "vgnd": "0", "vpb": "vpwr", "vnb": "0"}
    for i, (true, comp) in enumerate(pairs):
        bits = [v[i] for v in vectors]
        lines.append(f"Vs{i} s{i} 0 PWL({phase_pulse_pwl(bits, period, 2, vdd)})\n")
        lines.append(f"Vs{i}b s{i}b 0 PWL({phase_pulse_pwl(bits, period, 2, vdd, invert=True)})\n")
        lines.append(ref(f"drv{i}", 3, f"s{i}", f"s{i}b", f"i{i}", f"i{i}b"))
        dut[true.lower()], dut[comp.lower()] = f"i{i}", f"i{i}b"
    lines.append("Xdut " + " ".join(dut[p.lower()] for p in ports) + f" {cell}\n")
    lines.append(f"Cdout dout 0 {WIRE_CAP}\nCdoutb doutb 0 {WIRE_CAP}\n")
    lines.append(ref("ld", 1, "dout", "doutb", "ld", "ldb"))
    lines.append(ref("term", 2, "ld", "ldb", "tm", "tmb"))
    tstop = (len(vectors) + 1.5) * period
    vecs = ["dout", "doutb", "xdut.boot", "xdut.bootb", "d0", "d2", "d3", "i(vd0)", "i(vd2)", "i(vd3)"]
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=6",
               f"tran {period / 400:.4e} {tstop:.4e}", f"wrdata {workdir / 'hvg0.dat'} " + " ".join(vecs),
               "quit"]
    return "".join(lines) + ".control\n" + "\n".join(control) + "\n.endc\n.end\n"


def run_gate(netlist: Path, cell: str, pairs: list[tuple[str, str]], logic, vdd: float, freq: float,
             workdir: Path, cycles: int = 24, corner: str = "tt", ref_netlist: Path | None = None) -> dict:
    """A logic stage (dual-rail input pairs `pairs`, OUT = logic(*bits)) between buffer stages;
    same pass rule as the chain: levels, the '0' side's bootstrap node, bootstrap gain."""
    from .stimulus import require_coverage
    ref_netlist = ref_netlist or Path(__file__).resolve().parents[3] / "cells_hv" / REF_HV / f"{REF_HV}.spice"
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    vectors = input_vectors(cycles, len(pairs))
    expected = [int(bool(logic(*v))) for v in vectors]
    require_coverage(vectors, expected, len(pairs), f"{cell}: ")
    text = gate_deck(Path(netlist), cell, pairs, vdd, freq, vectors, corner, workdir, Path(ref_netlist))
    rc, log = ngspice_env.run_batch(text, workdir / "hv_gate.cir", "hvg*.dat")
    files = sorted(workdir.glob("hvg*.dat"))
    if rc or not files:
        raise BenchError(f"ngspice failed (exit {rc}); see {log}")
    d = ngspice_env.read_wrdata(files)
    # the cell is stage 1 of a chain whose stage 0 (the driver) sees the ideal pulses one phase
    # earlier: rename its waveforms to the chain analysis's names, stage index 0
    d2 = {"time": d["time"], "n1": d["dout"], "n1b": d["doutb"], "xs0.boot": d["xdut.boot"],
          "xs0.bootb": d["xdut.bootb"], "s0phi0": d["d0"], "s0phi2": d["d2"], "s0phi3": d["d3"],
          "i(vs0phi0)": d["i(vd0)"], "i(vs0phi2)": d["i(vd2)"], "i(vs0phi3)": d["i(vd3)"]}
    r = analyse(d2, expected, vdd, freq, 1, energy_from=0)
    r.update({"cell": cell, "netlist": str(netlist), "corner": corner, "inputs": [p[0] for p in pairs]})
    return r
