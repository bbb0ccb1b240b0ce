"""ngspice bench of the extracted BNCRL adder: function against a+b and energy per addition.

Stimulus (period T, power clock PHIk rising from j*T + k*T/4 in cycle j, as the library benches):
  - the clocks run WARMUP cycles before the first operand, so every node has settled;
  - bit k enters on ENTRY cells on phase k, which sample D as their phi0 rises: operand j's a_k, b_k
    are set at (j + WARMUP)*T + k*T/4 - T/8 (the middle of that phase's low quarter), held one period;
  - sum bit k (k < 8) is the capture latch on stage k+1, the carry out (s8) on stage 8; each is read
    0.95*T after that stage's phi0 pulse for the addition begins, just before the next one;
  - `en` (all PG2 clock gates) is a DC level: 1 to add, 0 to hold every group's phi2 low.
Energy: -integral of v*i of every source (four power clocks, VPWR, the operand drivers, en) over
whole cycles WARMUP+2..WARMUP+N (the stream of N additions is in flight there), divided by the cycles: recovered
charge flows back into the clock sources and counts against them.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from ..charact import ngspice_env
from ..charact.corners import corner, model_lib
from ..charact.stimulus import phase_pulse_pwl
from ..block.spice import subckts
from .stream import BITS, expected

HIGH, LOW = 0.9, 0.1            # fractions of VDD for a read 1 / 0 (as the library benches)
OUTPUT_LOAD_F = 3e-15           # per static output, a short wire to the next register
EDGE = 50e-12                   # operand driver edges
WARMUP = 2                      # power-clock cycles before the first operand enters (nodes settle)


class BenchError(RuntimeError):
    pass


def operand_pwl(bits: list[int], period: float, k: int, vdd: float) -> str:
    """D of bit k: bits[j] from (j + WARMUP)*T + k*T/4 - T/8 on (0 before the first)."""
    pts, level = [(0.0, 0.0)], 0
    for j, b in enumerate(bits):
        t = (j + WARMUP) * period + k * period / 4 - period / 8
        if b != level and t > EDGE:
            pts += [(t, level * vdd), (t + EDGE, b * vdd)]
        elif b != level:
            pts = [(0.0, b * vdd)]
        level = b
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def read_time(j: int, k: int, period: float) -> float:
    """When output bit k of addition j is read: sum bit k comes from stage k+1, the carry out
    (k = BITS) from bit BITS-1's stage; just before that stage's next phi0 pulse."""
    stage = min(k, BITS - 1) + 1
    return (j + WARMUP) * period + stage * period / 4 + 0.95 * period


def deck(netlist: Path, top: str, pairs: list[tuple[int, int]], mhz: float, en: bool, corner_name: str,
         dat: Path) -> str:
    cfg = corner(corner_name)
    vdd, period = cfg["vdd"], 1e-6 / mhz
    ports, _ = subckts(netlist.read_text())[top]
    cycles = len(pairs) + WARMUP + 4
    last_read = max(read_time(len(pairs) - 1, k, period) for k in range(BITS + 1))
    tstop = last_read + period / 4
    lines = [f"* yoboot adder bench {top} {corner_name} {mhz:g} MHz en={int(en)}\n",
             f".lib {model_lib()} {cfg['section']}\n", f".temp {cfg['temp']}\n",
             f".include {netlist.resolve()}\n", f"Vvpwr vpwr 0 {vdd}\n", f"Ven en 0 {vdd if en else 0}\n",
             # KLU: 4x faster; on a short run of this adder the energy per addition came within 2 % of
             # the default solver (1428 vs 1399 fJ, one cycle integrated)
             ".options klu\n"]
    clock_bits = [1] * cycles
    for k in range(4):
        lines.append(f"Vphi{k} phi{k} 0 PWL({phase_pulse_pwl(clock_bits, period, k, vdd)})\n")
    sources = ["vpwr", "en"] + [f"phi{k}" for k in range(4)]
    for x, idx in (("a", 0), ("b", 1)):
        for k in range(BITS):
            bits = [(p[idx] >> k) & 1 for p in pairs]
            lines.append(f"V{x}{k} {x}{k} 0 PWL({operand_pwl(bits, period, k, vdd)})\n")
            sources.append(f"{x}{k}")
    nets = []
    for p in ports:
        u = p.upper()
        if u in ("VPWR", "VPB"):
            nets.append("vpwr")
        elif u in ("VGND", "VNB"):
            nets.append("0")
        else:                           # PHIk, operands, en, sums: nodes of the same name
            nets.append(p.lower())
    known = set(sources) | {"0"} | {f"s{k}" for k in range(BITS + 1)}
    stray = [p for p, n in zip(ports, nets) if n not in known]
    if stray:
        raise BenchError(f"{top}: ports the bench does not drive or read: {stray}")
    lines.append(f"Xadder {' '.join(nets)} {top}\n")
    for k in range(BITS + 1):
        lines.append(f"Cload{k} s{k} 0 {OUTPUT_LOAD_F}\n")
    vecs = [f"s{k}" for k in range(BITS + 1)] + sources + [f"i(v{s})" for s in sources]
    lines.append(".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=6\n"
                 f"tran {period / 200:.4e} {tstop:.4e}\nwrdata {dat} {' '.join(vecs)}\nquit\n.endc\n.end\n")
    return "".join(lines)


def run(netlist: Path, top: str, pairs: list[tuple[int, int]], mhz: float, workdir: Path, en: bool = True,
        corner_name: str = "tt_025C_1v80") -> dict:
    workdir.mkdir(parents=True, exist_ok=True)
    dat = workdir / "adder.dat"
    rc, log = ngspice_env.run_batch(deck(netlist, top, pairs, mhz, en, corner_name, dat), workdir / "adder.cir",
                                    dat.name)
    if rc or not dat.exists():
        raise BenchError(f"ngspice failed ({log})")
    return evaluate(dat, pairs, mhz, en, corner(corner_name)["vdd"])


def evaluate(dat: Path, pairs: list[tuple[int, int]], mhz: float, en: bool, vdd: float) -> dict:
    with open(dat) as fh:
        header = [h.lower() for h in fh.readline().split()]
    raw = np.loadtxt(dat, skiprows=1)
    d = {h: raw[:, i] for i, h in enumerate(header)}
    t, period = d["time"], 1e-6 / mhz
    sums = expected(pairs)
    wrong, got_sums, margins = [], [], []
    for j, s in enumerate(sums):
        word, ok = 0, True
        for k in range(BITS + 1):
            v = float(np.interp(read_time(j, k, period), t, d[f"s{k}"]))
            bit = 1 if v >= HIGH * vdd else 0 if v <= LOW * vdd else None
            want = (s >> k) & 1
            margins.append(v if want else vdd - v)
            if bit != want:
                ok = False
                wrong.append({"addition": j, "bit": k, "want": want, "V": round(v, 3)})
            word |= (bit or 0) << k
        got_sums.append(word if ok else None)
    sel = (t >= (WARMUP + 2) * period) & (t <= (WARMUP + len(pairs)) * period)
    n = len(pairs) - 2
    energy = {}
    for name in [h[3:-1] for h in header if h.startswith("i(v")]:
        energy[name] = float(np.trapezoid(-d[name][sel] * d[f"i(v{name})"][sel], t[sel]) / n) * 1e15
    groups = {"clocks": sum(v for k, v in energy.items() if k.startswith("phi")),
              "vpwr": energy.get("vpwr", 0.0),
              "inputs": sum(v for k, v in energy.items() if re.fullmatch(r"[ab]\d", k)) + energy.get("en", 0.0)}
    groups["total"] = sum(groups.values())
    return {"freq_MHz": mhz, "en": en, "additions": len(pairs), "function_pass": not wrong if en else None,
            "wrong_count": len(wrong), "bits_checked": len(sums) * (BITS + 1), "wrong_bits": wrong[:12], "sums": got_sums, "min_margin_V": round(min(margins), 3),
            "energy_fJ_per_addition": {k: round(v, 2) for k, v in groups.items()},
            "energy_fJ_by_source": {k: round(v, 2) for k, v in energy.items()}}
