"""One ngspice deck per corner holding every (circuit, load, supply, frequency) bench of the comparison.

Each bench: one circuit, its own power-clock / supply sources (so its energy is integrated alone),
ideal data inputs shaped as a preceding stage of its family would deliver them, the same
pseudo-random bit stream (stimulus.lfsr_bits), and the load capacitance on every output (OUT and
OUTB of the dual-rail stages).  Energy per cycle: every source of the circuit (power clocks and DC
supplies; not the ideal inputs) over whole cycles 2..N-1, recovered charge counted
(charact.energy).  Outputs are sampled once per cycle where the family holds its level and read
against the bit stream at half the supply: results, not pass marks.

Circuits and timing (T period, q = T/4; stimulus.phase_pulse_pwl phases, bit n in cycle n):
  BN_BUF_1        phi0/phi2/phi3 trapezoids; IN/INB phase-3 pulses; OUT/OUTB = bit n at (n+1)T+1.5q
  ECRL_BUF(_LVT)  PC = phase 0; IN/INB phase-3 pulses; OUT/OUTB = bit n at (n+1)T+1.5q
  DIODE_INV       PC = phase 0; IN phase-2 pulse; OUT = !bit n at nT+3.5q (PC low)
  ADCL_INV        PHI = VDD/2*(1-cos(2 pi t/T)); IN rises at PHI's maximum ((n+1/2)T), falls at
                  its minimum (nT); OUT = !bit n at (n+0.95)T
  sky130_fd_sc_hd__buf_1 (kit netlist, instantiated)  DC VPWR; IN steps at nT (T/100 edges);
                  X = bit n at (n+0.9)T
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit, library
from ..charact import energy, ngspice_env
from ..charact.corners import corner as corner_cfg, model_lib
from ..charact.netlist import read_subckt
from ..charact.stimulus import lfsr_bits, phase_pulse_pwl
from .circuits import SUBCKTS

KIT_CELL = "sky130_fd_sc_hd__buf_1"
CIRCUITS = ("BN_BUF_1", "ECRL_BUF", "ECRL_BUF_LVT", "DIODE_INV", "ADCL_INV", KIT_CELL)
WARMUP = 2     # cycles before energy integration and output reading


class CompareError(RuntimeError):
    pass


def kit_netlist() -> Path:
    p = kit.SC_HD_SPICE
    if not p.is_file():
        raise FileNotFoundError(f"kit standard-cell netlist not found at {p} (check PDK_ROOT)")
    return p


def bn_netlist() -> tuple[Path, str]:
    ext = library.BUILD / "ext" / "BN_BUF_1.pex.spice"
    return (ext, "extracted") if ext.exists() else (library.schematic("BN_BUF_1"), "schematic")


@dataclass
class Bench:
    idx: int
    circuit: str
    load_fF: float
    vdd: float
    freq: float
    bits: list
    sources: list = field(default_factory=list)     # (source name, + node) whose energy counts
    samples: list = field(default_factory=list)     # (time, net, expected bit)

    @property
    def p(self):
        return f"c{self.idx}"


def _pwl(text):
    return f"PWL({text})"


def _step_pwl(levels, period, vdd, edge, at):
    """Level sequence as PWL: level n from its edge time at(n, rising) on, edges `edge` long."""
    pts, prev = [(0.0, 0.0)], 0
    for n, b in enumerate(levels):
        if b != prev:
            t = at(n, b)
            pts += [(t - edge / 2, prev * vdd), (t + edge / 2, b * vdd)]
            prev = b
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def _deck_lines(b: Bench, bn_ports) -> list[str]:
    T, q, p, vdd = 1.0 / b.freq, 0.25 / b.freq, b.p, b.vdd
    n_clock = len(b.bits) + 2
    ones = [1] * n_clock
    cl = f"{b.load_fF}f"
    L = [f"* bench {p}: {b.circuit}, {b.load_fF} fF, {vdd} V, {b.freq / 1e6:g} MHz\n",
         f"V{p}vpwr {p}vpwr 0 {vdd}\n"]
    b.sources.append((f"v{p}vpwr", f"{p}vpwr"))
    checked = range(WARMUP, len(b.bits) - 1)

    def phase(k, name):
        L.append(f"V{p}{name} {p}{name} 0 {_pwl(phase_pulse_pwl(ones, T, k, vdd))}\n")
        b.sources.append((f"v{p}{name}", f"{p}{name}"))

    if b.circuit in ("BN_BUF_1", "ECRL_BUF", "ECRL_BUF_LVT"):
        L.append(f"V{p}in {p}in 0 {_pwl(phase_pulse_pwl(b.bits, T, 3, vdd))}\n")
        L.append(f"V{p}inb {p}inb 0 {_pwl(phase_pulse_pwl(b.bits, T, 3, vdd, invert=True))}\n")
        if b.circuit == "BN_BUF_1":
            for k in (0, 2, 3):
                phase(k, f"phi{k}")
            nets = {"in": f"{p}in", "inb": f"{p}inb", "out": f"{p}out", "outb": f"{p}outb",
                    "phi0": f"{p}phi0", "phi2": f"{p}phi2", "phi3": f"{p}phi3", "vpwr": f"{p}vpwr",
                    "vgnd": "0", "vpb": f"{p}vpwr", "vnb": "0"}
            L.append(f"X{p} " + " ".join(nets[x.lower()] for x in bn_ports) + " BN_BUF_1\n")
        else:
            phase(0, "pc")
            L.append(f"X{p} {p}in {p}inb {p}out {p}outb {p}pc {p}vpwr 0 {b.circuit}\n")
        L.append(f"C{p}out {p}out 0 {cl}\nC{p}outb {p}outb 0 {cl}\n")
        for n in checked:
            t = (n + 1) * T + 1.5 * q
            b.samples += [(t, f"{p}out", b.bits[n]), (t, f"{p}outb", 1 - b.bits[n])]
    elif b.circuit == "DIODE_INV":
        phase(0, "pc")
        L.append(f"V{p}in {p}in 0 {_pwl(phase_pulse_pwl(b.bits, T, 2, vdd))}\n")
        L.append(f"X{p} {p}in {p}out {p}pc 0 DIODE_INV\nC{p}out {p}out 0 {cl}\n")
        b.samples += [(n * T + 3.5 * q, f"{p}out", 1 - b.bits[n]) for n in checked]
    elif b.circuit == "ADCL_INV":
        # SIN(offset amplitude freq delay damping phase): phase -90 degrees = minimum at t = 0
        L.append(f"V{p}phi {p}phi 0 SIN({vdd / 2} {vdd / 2} {b.freq} 0 0 -90)\n")
        b.sources.append((f"v{p}phi", f"{p}phi"))
        edge = T / 50
        at = lambda n, rising: (n + 0.5) * T if rising else n * T
        L.append(f"V{p}in {p}in 0 {_pwl(_step_pwl(b.bits, T, vdd, edge, at))}\n")
        L.append(f"X{p} {p}in {p}out {p}phi {p}vpwr 0 ADCL_INV\nC{p}out {p}out 0 {cl}\n")
        b.samples += [((n + 0.95) * T, f"{p}out", 1 - b.bits[n]) for n in checked]
    elif b.circuit == KIT_CELL:
        edge = T / 100
        L.append(f"V{p}in {p}in 0 {_pwl(_step_pwl(b.bits, T, vdd, edge, lambda n, r: n * T + edge))}\n")
        # kit port order: A VGND VNB VPB VPWR X
        L.append(f"X{p} {p}in 0 0 {p}vpwr {p}vpwr {p}out {KIT_CELL}\nC{p}out {p}out 0 {cl}\n")
        b.samples += [((n + 0.9) * T, f"{p}out", b.bits[n]) for n in checked]
    else:
        raise CompareError(f"unknown circuit {b.circuit!r}; known: {', '.join(CIRCUITS)}")
    return L


def run_corner(points, corner: str, workdir: Path, cycles: int = 24, bn_netlist_path: Path | None = None,
               extra_subckts: str = "") -> dict:
    """points: (circuit, load_fF, vdd, freq_Hz) tuples, all in one ngspice run.  bn_netlist_path
    overrides the BN_BUF_1 netlist (a damaged copy in the tests); extra_subckts replaces reference
    subcircuits of circuits.py by name (same .subckt name) for the tests."""
    cfg = corner_cfg(corner)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    bn_path, bn_kind = (Path(bn_netlist_path), "given") if bn_netlist_path else bn_netlist()
    bn_ports = read_subckt(bn_path, "BN_BUF_1").ports
    bits = lfsr_bits(cycles)
    benches, body = [], []
    for circuit, load, vdd, freq in points:
        b = Bench(len(benches), circuit, float(load), float(vdd), float(freq), bits)
        body += _deck_lines(b, bn_ports)
        benches.append(b)
    replaced = {l.split()[1] for l in extra_subckts.splitlines() if l.lower().startswith(".subckt")}
    subckts = "".join(text for name, text in SUBCKTS.items() if name not in replaced) + extra_subckts
    fmin, fmax = min(b.freq for b in benches), max(b.freq for b in benches)
    tstop = (cycles + 1) / fmin
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=6",
               f"tran {1 / fmax / 200:.4e} {tstop:.4e}"]
    for b in benches:
        vecs = sorted({net for _, net, _ in b.samples}) + [n for _, n in b.sources] + \
               [f"i({s})" for s, _ in b.sources]
        for j in range(0, len(vecs), 16):
            control.append(f"wrdata {workdir / f'cmp{b.idx}_{j // 16}.dat'} " + " ".join(vecs[j:j + 16]))
    control.append("quit")
    deck = (f"* yoboot comparison benches, corner {cfg['name']}\n"
            f".lib {model_lib()} {cfg['section']}\n.temp {cfg['temp']}\n"
            f".include {bn_path.resolve()}\n.include {kit_netlist()}\n" + subckts + "".join(body)
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    deck_file = workdir / "compare.cir"
    rc, log = ngspice_env.run_batch(deck, deck_file, "cmp*_*.dat")
    if rc:
        raise CompareError(f"ngspice failed (exit {rc}); see {log}")
    rows = [analyse(b, sorted(workdir.glob(f"cmp{b.idx}_*.dat"))) for b in benches]
    return {"corner": cfg["name"], "temp": cfg["temp"], "cycles": cycles, "bn_netlist": str(bn_path),
            "bn_netlist_kind": bn_kind, "deck": str(deck_file), "rows": rows}


def _load(paths):
    if not paths:
        raise CompareError("ngspice wrote no data for a bench")
    return ngspice_env.read_wrdata(paths)


def analyse(b: Bench, paths) -> dict:
    d = _load(paths)
    t, T = d["time"], 1.0 / b.freq
    last = len(b.bits)
    e = {s: energy.per_cycle(t, d[n.lower()], d[f"i({s})"], T, WARMUP, last) for s, n in b.sources}
    highs, lows, wrong = [], [], 0
    for tm, net, want in b.samples:
        v = float(np.interp(tm, t, d[net.lower()]))
        (highs if want else lows).append(v)
        wrong += int((v > b.vdd / 2) != bool(want))
    toggles = sum(x != y for x, y in zip(b.bits[WARMUP:last], b.bits[WARMUP - 1:last - 1]))
    return {"circuit": b.circuit, "load_fF": b.load_fF, "vdd": b.vdd, "freq_MHz": b.freq / 1e6,
            "energy_fJ": round(sum(e.values()) * 1e15, 3),
            "energy_sources_fJ": {s: round(v * 1e15, 3) for s, v in e.items()},
            "out_high_min_V": round(min(highs), 4) if highs else None,
            "out_low_max_V": round(max(lows), 4) if lows else None,
            "samples": len(b.samples), "wrong_samples": wrong, "logic_ok": wrong == 0,
            "full_swing": bool(highs and lows and min(highs) >= 0.9 * b.vdd and max(lows) <= 0.1 * b.vdd),
            "input_toggle_rate": round(toggles / (last - WARMUP), 3)}
