"""The adder's ripple carry alone: a chain of full-adder carry stages loaded as in the routed adder.

The extracted adder fails at 25 MHz and above in its carry chain (reports/adder); this bench
reproduces that in a minute instead of the adder's half hour, and judges a carry cell where the
adder uses it.  Per bit j = 1..STAGES, on stage j+1 (phi0 = PHI((j+1) mod 4)):
  carry cell j (BN_MAJ3_1, or the cell under test): A, B = a_j, b_j; C = c_{j-1}; OUT/OUTB = c_j
  its outputs carry what the adder hangs on c_j: the next bit's sum cell (BN_XOR3_1) and carry cell
  inputs C/CN, plus a wire capacitance per rail (the routed adder's, see --wire)
c_0 comes from a reference stage, the library's extracted BN_BUF_1 (the adder's bit 0 is a BN stage, BN_AND2_1), itself fed
by an ideal phase-shaped source; a_j, b_j are ideal phase-shaped pulses on the carry cell's phi3, as
ENTRY_1's transmission gates deliver them.  The carry cell after the last checked one is a load
only (wire capacitance on its outputs).
Data: after WARMUP unchecked cycles (every node starts at 0 V), first every bit propagates
(a_j != b_j, alternating which) with c_0 toggling every cycle, so every carry rail flips every
cycle: each rail rises right after the other rail was high, the case the adder misses; then
generate/kill at bit 1 toggling and propagate above it; then LFSR data.
Checks, as the library benches: each carry cell's OUT/OUTB sampled mid phi0-plateau must read the
expected levels (>= 90 % / <= 10 % of VDD), as must each sum cell's.  The carry cells have their
own phase sources, so their energy per cycle is integrated alone.

    python -m yoboot.adder.chain [--carry-netlist build/ext/BN_MAJ3_1.pex.spice] [--carry-cell BN_MAJ3_1]
                                 [--freqs 25 50 100] [--corner tt] [--stages 8] [--wire 7 | routed] [--out JSON]
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import library
from ..block.spice import subckts
from ..charact import ngspice_env
from ..charact.chain import HIGH_FRACTION, LOW_FRACTION, REF_PORTS, instance, reference_stage
from ..charact.cellspec import spec as cell_spec
from ..charact.corners import corner as corner_cfg, model_lib
from ..charact.energy import per_cycle
from ..charact.netlist import read_subckt
from ..charact.stimulus import input_vectors, phase_pulse_pwl

STAGES = 8
SUM_CELL = "BN_XOR3_1"
CARRY_CELL = "BN_MAJ3_1"
# per carry rail: the routed adder's mean routing capacitance on c1..c7 (both rails, 2.5 to 14.4 fF;
# Magic's block extraction, build/adder/bncrl/sim; `--wire routed` takes each rail's own value)
WIRE_F = 7e-15
ROUTED_SIM = library.BUILD / "adder" / "bncrl" / "sim" / "yoboot_adder8.sim.spice"
SUM_LOAD_F = 3e-15        # per sum rail: the short route to a CAPT_1 input
WARMUP = 2                # data cycles before the first checked one (nodes start at 0 V)
TOGGLE_CYCLES = 8         # every carry rail flips every cycle
GEN_KILL_CYCLES = 6       # bit 1 generates / kills alternately, the rest propagate


class ChainError(RuntimeError):
    pass


def data(cycles: int, stages: int = STAGES) -> list[dict]:
    """Per cycle: cin and the bits a[1..stages+1], b[1..stages+1] (index 0 unused)."""
    items = []
    for n in range(cycles):
        a, b = [0] * (stages + 2), [0] * (stages + 2)
        if n < WARMUP + TOGGLE_CYCLES:
            cin = n & 1
            for j in range(1, stages + 2):
                a[j] = (j + n // 2) & 1           # propagate through A for some bits, B for others
                b[j] = 1 - a[j]
        elif n < WARMUP + TOGGLE_CYCLES + GEN_KILL_CYCLES:
            cin = 0
            a[1] = b[1] = n & 1                   # generate / kill at bit 1
            for j in range(2, stages + 2):
                a[j] = (j + n) & 1
                b[j] = 1 - a[j]
        else:
            vec = input_vectors(1, 2 * stages + 3, seed=0x5A + 3 * n)[0]
            cin = vec[0]
            for j in range(1, stages + 2):
                a[j], b[j] = vec[2 * j - 1], vec[2 * j]
        items.append({"cin": cin, "a": a, "b": b})
    return items


def carries(item: dict, stages: int = STAGES) -> list[int]:
    """c_0..c_{stages+1} of one cycle's data."""
    c = [item["cin"]]
    for j in range(1, stages + 2):
        a, b = item["a"][j], item["b"][j]
        c.append((a & b) | (a & c[-1]) | (b & c[-1]))
    return c


def _farads(value: str) -> float:
    m = re.fullmatch(r"([-+\d.eE]+)([afpn]?)", value)
    if not m:
        raise ChainError(f"cannot read capacitance {value!r}")
    return float(m.group(1)) * {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}[m.group(2)]


def routed_wire(sim_netlist: Path = ROUTED_SIM) -> list[tuple[float, float]]:
    """(true rail, complement rail) routing capacitance of the routed adder's carries c1, c2, ... in
    chain order: bit 0's carry cell's outputs, then each carry cell whose C is the previous carry.
    Sums every capacitor of the top cell on the net (to ground and coupling)."""
    text = Path(sim_netlist).read_text()
    cells = subckts(text)
    top = [n for n in cells if n == "yoboot_adder8"]
    if not top:
        raise ChainError(f"{sim_netlist}: no subcircuit yoboot_adder8")
    caps: dict[str, float] = {}
    insts = []
    for line in cells[top[0]][1].splitlines()[1:]:
        w = line.split()
        if w and w[0][0] in "Cc" and len(w) >= 4:
            for net in w[1:3]:
                caps[net] = caps.get(net, 0.0) + _farads(w[3])
        elif w and w[0][0] in "Xx" and w[-1] in cells:
            insts.append((w[-1], dict(zip(cells[w[-1]][0], w[1:-1]))))
    first = [pins for master, pins in insts if master == "BN_AND2_1"]
    if len(first) != 1:
        raise ChainError(f"{sim_netlist}: expected one BN_AND2_1 (bit 0's carry), found {len(first)}")
    chain, pins = [], first[0]
    while pins is not None:
        chain.append((caps.get(pins["OUT"], 0.0), caps.get(pins["OUTB"], 0.0)))
        nxt = [p for m, p in insts if m == CARRY_CELL and p.get("C") == pins["OUT"]]
        pins = nxt[0] if nxt else None
    return chain


def _pwl(bits: list[int], period: float, stage: int, vdd: float, invert: bool = False) -> str:
    """A pulse on stage `stage`'s phi0 (PHI(stage mod 4)) carrying bits[n] in data cycle n."""
    return phase_pulse_pwl([0] * (stage // 4) + [1 - x if invert else x for x in bits], period, stage % 4, vdd)


def _clock_nets(prefix: str, stage: int) -> dict:
    return {"phi0": f"{prefix}{stage % 4}", "phi2": f"{prefix}{(stage + 2) % 4}",
            "phi3": f"{prefix}{(stage + 3) % 4}"}


def wire_loads(wire, stages: int = STAGES) -> list[tuple[float, float]]:
    """Capacitance (true, complement) on the rails c_0..c_{stages+1}: `wire` farads on every rail, or
    "routed": the routed adder's c1, c2, ... on c_0, c_1, ... (the chain's c_0 stands for the
    adder's c1, bit 0's carry) and their mean (over all but the carry out, which only a capture cell
    reads) on rails the adder lacks."""
    if wire != "routed":
        return [(float(wire), float(wire))] * (stages + 2)
    routed = routed_wire()
    inner = [c for pair in routed[:-1] for c in pair]
    mean = sum(inner) / len(inner)
    return (routed[:-1] + [(mean, mean)] * (stages + 2))[:stages + 2]


def deck(carry_netlist: Path, carry_cell: str, sum_netlist: Path, items: list[dict], freq: float,
         corner_name: str, wires: list[tuple[float, float]], stages: int, workdir: Path) -> tuple[str, dict]:
    cfg = corner_cfg(corner_name)
    vdd, period = cfg["vdd"], 1.0 / freq
    cycles = len(items)
    ref_text, ref = reference_stage()
    carry_sub, sum_sub = read_subckt(carry_netlist, carry_cell), read_subckt(sum_netlist, SUM_CELL)
    carry_pins, sum_pins = cell_spec(carry_cell).pins, cell_spec(SUM_CELL).pins
    fill = stages // 4 + 2
    ones = [1] * (cycles + fill + 1)
    lines = [f"* carry chain: {stages} x {carry_cell} at {freq / 1e6:g} MHz, {cfg['name']}\n",
             f".lib {model_lib()} {cfg['section']}\n.temp {cfg['temp']}\n",
             f".include {Path(carry_netlist).resolve()}\n"]
    if Path(sum_netlist).resolve() != Path(carry_netlist).resolve():
        lines.append(f".include {Path(sum_netlist).resolve()}\n")
    lines += [ref_text, f"Vvpwr vpwr 0 {vdd}\n"]
    for k in range(4):   # p*: everything else, c*: the carry cells (their energy alone)
        pwl = phase_pulse_pwl(ones, period, k, vdd)
        lines.append(f"Vp{k} p{k} 0 PWL({pwl})\nVc{k} c{k} 0 PWL({pwl})\n")
    # c_0: ideal pulse on stage 0 -> reference stage 1 -> rails cr0/cr0b
    cin = [it["cin"] for it in items]
    lines.append(f"Vcin cin 0 PWL({_pwl(cin, period, 0, vdd)})\nVcinb cinb 0 PWL({_pwl(cin, period, 0, vdd, True)})\n")
    lines.append(instance("cin", ref, {"in": "cin", "inb": "cinb", "out": "cr0", "outb": "cr0b", **_clock_nets("p", 1),
                                       "vpwr": "vpwr", "vgnd": "0", "vpb": "vpwr", "vnb": "0"}, REF_PORTS))
    # a_j, b_j on stage j (the phi3 of carry cell j, on stage j+1)
    for j in range(1, stages + 2):
        for x in ("a", "b"):
            bits = [it[x][j] for it in items]
            lines.append(f"V{x}{j} {x}{j} 0 PWL({_pwl(bits, period, j, vdd)})\n"
                         f"V{x}{j}n {x}{j}n 0 PWL({_pwl(bits, period, j, vdd, True)})\n")
    supplies = {"vpwr": "vpwr", "vgnd": "0", "vpb": "vpwr", "vnb": "0"}
    for j in range(1, stages + 2):
        stage = j + 1
        pins = {"a": f"a{j}", "an": f"a{j}n", "b": f"b{j}", "bn": f"b{j}n", "c": f"cr{j - 1}",
                "cn": f"cr{j - 1}b", "out": f"cr{j}", "outb": f"cr{j}b", **_clock_nets("c", stage), **supplies}
        lines.append(instance(f"c{j}", carry_sub, pins, carry_pins))
        lines.append(f"Cw{j} cr{j} 0 {wires[j][0]:.4g}\nCw{j}b cr{j}b 0 {wires[j][1]:.4g}\n")
        # the sum cell of bit j on the same stage, on c_{j-1} (bit 1's sum reads the reference stage)
        spins = dict(pins, out=f"s{j}", outb=f"s{j}b", **_clock_nets("p", stage))
        lines.append(instance(f"s{j}", sum_sub, spins, sum_pins))
        lines.append(f"Cs{j} s{j} 0 {SUM_LOAD_F:.4g}\nCs{j}b s{j}b 0 {SUM_LOAD_F:.4g}\n")
    # the reference stage's c_0 rails carry the same wire as the others
    lines.append(f"Cw0 cr0 0 {wires[0][0]:.4g}\nCw0b cr0b 0 {wires[0][1]:.4g}\n")
    nets = [f"cr{j}" for j in range(stages + 1)] + [f"cr{j}b" for j in range(stages + 1)]
    nets += [f"s{j}" for j in range(1, stages + 2)] + [f"s{j}b" for j in range(1, stages + 2)]
    nets += [f"xc{j}.boot" for j in range(1, stages + 1)] + [f"xc{j}.bootb" for j in range(1, stages + 1)]
    nets += [f"c{k}" for k in range(4)] + [f"i(vc{k})" for k in range(4)]
    tstop = (cycles + fill) * period
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=6", f"tran {period / 200:.4e} {tstop:.4e}"]
    for k in range(0, len(nets), 16):
        control.append(f"wrdata {workdir / f'chain_{k // 16}.dat'} " + " ".join(nets[k:k + 16]))
    control.append("quit")
    text = "".join(lines) + ".control\n" + "\n".join(control) + "\n.endc\n.end\n"
    return text, {"vdd": vdd, "period": period, "tstop": tstop}


def evaluate(d: dict, items: list[dict], vdd: float, period: float, stages: int) -> dict:
    """Sample every carry and sum rail pair mid phi0-plateau of its stage, per data cycle."""
    t = d["time"]

    def level(v):
        return "1" if v >= HIGH_FRACTION * vdd else "0" if v <= LOW_FRACTION * vdd else "?"

    per_stage, wrong = [], []
    for j in range(1, stages + 1):
        stage = j + 1
        highs, lows, boots, sum_wrong = [], [], [], 0
        bad = 0
        for n, it in enumerate(items):
            if n < WARMUP:
                continue
            c = carries(it, stages)
            t0 = n * period + stage * period / 4           # this stage's phi0 starts rising
            tm = t0 + 3 * period / 8
            for net, want in ((f"cr{j}", c[j]), (f"cr{j}b", 1 - c[j])):
                v = float(np.interp(tm, t, d[net]))
                (highs if want else lows).append(v)
                if level(v) != str(want):
                    bad += 1
                    wrong.append({"cycle": n, "rail": net, "want": want, "V": round(v, 3)})
            # the precharge level of the bootstrap node that must deliver the 1, as phi0 starts rising
            boots.append(float(np.interp(t0, t, d[f"xc{j}.boot" if c[j] else f"xc{j}.bootb"])))
            s = it["a"][j] ^ it["b"][j] ^ c[j - 1]
            for net, want in ((f"s{j}", s), (f"s{j}b", 1 - s)):
                v = float(np.interp(tm, t, d[net]))
                if level(v) != str(want):
                    sum_wrong += 1
                    wrong.append({"cycle": n, "rail": net, "want": want, "V": round(v, 3)})
        per_stage.append({"bit": j, "carry_wrong": bad, "sum_wrong": sum_wrong,
                          "carry_high_min_V": round(min(highs), 3), "carry_low_max_V": round(max(lows), 3),
                          "boot_precharge_min_V": round(min(boots), 3)})
    cycles = len(items)
    fill = stages // 4 + 2
    energy = sum(per_cycle(t, d[f"c{k}"], d[f"i(vc{k})"], period, fill, cycles) for k in range(4))
    return {"stages": per_stage, "wrong": len(wrong), "wrong_rails": wrong[:12],
            "carry_wrong": sum(s["carry_wrong"] for s in per_stage),
            "sum_wrong": sum(s["sum_wrong"] for s in per_stage),
            "rails_checked": 4 * stages * (cycles - WARMUP),
            "carry_high_min_V": min(s["carry_high_min_V"] for s in per_stage),
            # per carry cell and cycle, all stages (the last, unchecked, one included) averaged
            "carry_energy_fJ_per_cell_cycle": round(energy * 1e15 / (stages + 1), 2),
            "pass": not wrong}


def run_one(carry_netlist: Path, carry_cell: str, sum_netlist: Path, freq_mhz: float, corner_name: str,
            wire, stages: int, cycles: int, workdir: Path) -> dict:
    workdir.mkdir(parents=True, exist_ok=True)
    items = data(cycles, stages)
    wires = wire_loads(wire, stages)
    text, info = deck(Path(carry_netlist), carry_cell, Path(sum_netlist), items, freq_mhz * 1e6, corner_name,
                      wires, stages, workdir)
    rc, log = ngspice_env.run_batch(text, workdir / "chain.cir", "chain_*.dat")
    paths = sorted(workdir.glob("chain_*.dat"))
    if rc or not paths:
        raise ChainError(f"ngspice failed (exit {rc}); see {log}")
    r = evaluate(ngspice_env.read_wrdata(paths), items, info["vdd"], info["period"], stages)
    return {"carry_cell": carry_cell, "netlist": str(carry_netlist), "corner": corner_cfg(corner_name)["name"],
            "freq_MHz": freq_mhz, "wire": wire if wire == "routed" else round(float(wire) * 1e15, 3),
            "wire_fF": [[round(c * 1e15, 2) for c in pair] for pair in wires[:stages + 1]], "cycles": cycles, **r}


def run(carry_netlist: Path, carry_cell: str, freqs, corner_name: str = "tt", wire=WIRE_F,
        stages: int = STAGES, cycles: int = 24, workdir: Path | None = None,
        sum_netlist: Path | None = None, jobs: int = 3) -> list[dict]:
    workdir = Path(workdir or library.BUILD / "adder" / "chain" / carry_cell)
    sum_netlist = sum_netlist or library.BUILD / "ext" / f"{SUM_CELL}.pex.spice"
    if stages < 1 or cycles < WARMUP + TOGGLE_CYCLES + GEN_KILL_CYCLES + 2:
        raise ChainError(f"need at least one stage and {WARMUP + TOGGLE_CYCLES + GEN_KILL_CYCLES + 2} cycles")

    def one(f):
        return run_one(carry_netlist, carry_cell, sum_netlist, f, corner_name, wire, stages, cycles,
                       workdir / f"{corner_cfg(corner_name)['name']}_{f:g}MHz")

    with ThreadPoolExecutor(max(1, min(jobs, ngspice_env.jobs()))) as pool:
        return list(pool.map(one, freqs))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--carry-netlist", type=Path, default=library.BUILD / "ext" / f"{CARRY_CELL}.pex.spice")
    ap.add_argument("--carry-cell", default=CARRY_CELL)
    ap.add_argument("--sum-netlist", type=Path, default=library.BUILD / "ext" / f"{SUM_CELL}.pex.spice")
    ap.add_argument("--freqs", type=float, nargs="+", default=[25.0, 50.0, 100.0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--stages", type=int, default=STAGES)
    ap.add_argument("--cycles", type=int, default=24)
    ap.add_argument("--wire", default=str(WIRE_F * 1e15),
                    help="fF per carry rail, or 'routed': each rail's own from the routed adder (make adder)")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--workdir", type=Path)
    ap.add_argument("--out", type=Path)
    a = ap.parse_args(argv)
    try:
        wire = "routed" if a.wire == "routed" else float(a.wire) * 1e-15
        results = run(a.carry_netlist, a.carry_cell, a.freqs, a.corner, wire, a.stages, a.cycles,
                      a.workdir, a.sum_netlist, a.jobs)
    except ChainError as e:
        print(f"chain: error: {e}", file=sys.stderr)
        return 2
    for r in results:
        lows = " ".join(f"{s['carry_high_min_V']:.2f}" for s in r["stages"])
        boots = " ".join(f"{s['boot_precharge_min_V']:.2f}" for s in r["stages"])
        wire = "routed" if r["wire"] == "routed" else f"{r['wire']} fF"
        print(f"{r['carry_cell']} {r['corner']} {r['freq_MHz']:g} MHz wire {wire}: "
              f"{'PASS' if r['pass'] else 'FAIL'} carry wrong {r['carry_wrong']}, sum wrong {r['sum_wrong']} "
              f"of {r['rails_checked']} rails; carry high min per bit [{lows}] V; boot precharge min [{boots}] V; "
              f"{r['carry_energy_fJ_per_cell_cycle']} fJ/cell/cycle")
    if a.out:
        a.out.parent.mkdir(parents=True, exist_ok=True)
        a.out.write_text(json.dumps(results, indent=1))
    return 0 if all(r["pass"] for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
