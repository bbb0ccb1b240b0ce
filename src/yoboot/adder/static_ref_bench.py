"""ngspice energy and function bench of the extracted static adder (R and C) at tt_025C_1v80.

Sources (all ideal, each one's energy integrated as -v*i, so charge handed back counts against it):
  VPWR   1.8 V supply of every cell (rails, wells through the kit taps);
  CLK    one ideal clock source on the CLK port (0.1 ns edges), driving the routed CLK net and the
         25 flops' clock pins directly (no clock tree);
  inputs one ideal source per operand bit a0..a7, b0..b7 (0.1 ns edges), switching mid-cycle.
Outputs s0..s8 carry their routed wires only (no extra load).
Ideal sources take back the charge of a falling edge, so CLK and the inputs cost little; what CMOS
drivers fed from VPWR would draw is reported beside it (energy_cmos_drivers_fj: VPWR plus VDD times
the charge the CLK and input sources deliver, counting only the charge going out of them).
KLU solves the matrix (the flat extracted netlist has ~10k resistors): same energies to 5 digits as
the default solver on the 4-pair bench, 4.7x faster.

Timing: operand value v[j] is applied from j*T + T/2 and captured by the input registers at the
rising edge (j+1)*T; its sum is captured by the output registers at (j+2)*T and sampled at
(j+2)*T + 0.75*T (>= 90 % / <= 10 % of VDD).  The stream is made cyclic so the measured cycles are
steady-state: v = [p(N-2), p(N-1), p0 .. p(N-1), p0, p1].  Energy window: the N whole cycles
[3T, (N+3)T); in cycle k the input registers load p(k), the output registers load the sum of p(k-1)
(cyclically) and the inputs move from p(k) to p(k+1).  Energy per addition = window energy / N.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Callable

import numpy as np

from ..charact import ngspice_env
from ..charact.bench import HIGH_FRACTION, LOW_FRACTION
from ..charact.corners import corner as corner_cfg, kit_model_lib, model_lib
from . import stream

CORNER = "tt_025C_1v80"
EDGE = 0.1e-9
PROLOGUE = 2
MAX_PARALLEL = 2          # ngspice runs at once (machine shared with other helpers)
SOURCES_NOTE = ("VPWR (1.8 V supply), CLK (ideal clock source on the CLK port, no clock tree), "
                "inputs (16 ideal operand drivers a0..a7, b0..b7, 0.1 ns edges); each integrated as "
                "-v*i over whole cycles; outputs carry their routed wires only")


class BenchError(RuntimeError):
    pass


def transistor_count(netlist: Path, top: str) -> int:
    """MOSFETs in `top` of an extracted SPICE netlist, subcircuit instances expanded."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    bodies = {m.group(1): m.group(2) for m in
              re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)}

    def count(name: str, depth: int = 0) -> int:
        n = 0
        for line in bodies[name].splitlines():
            tok = line.split()
            if not tok or not tok[0][0] in "XxMm":
                continue
            model = next((t for t in reversed(tok) if "=" not in t), "")
            if re.match(r"sky130_fd_pr__(special_)?[np]fet", model):
                n += 1
            elif model in bodies and depth < 20:
                n += count(model, depth + 1)
        return n
    return count(top)


def ports(netlist: Path, top: str) -> list[str]:
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    m = re.search(rf"^\.subckt\s+{top}\s+([^\n]*)", text, re.M | re.I)
    if not m:
        raise BenchError(f"{netlist}: no .subckt {top}")
    return m.group(1).split()


def special_nfet_includes(section: str) -> list[str]:
    """The kit's model files of sky130_fd_pr__special_nfet_01v8 for a corner section, read in place.
    Magic extracts the sc_hd cells' 0.36 um nfets as that device (netgen's setup equates it with
    nfet_01v8 for LVS); its models sit with the legacy discrete ones that model_lib() leaves out,
    so they are included here exactly as the kit's corners/<section>.spice includes them."""
    corner_file = kit_model_lib().parent / "corners" / f"{section}.spice"
    out = []
    for line in corner_file.read_text().splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".include" and "special_nfet_01v8" in tok[1]:
            path = (corner_file.parent / tok[1].strip('"')).resolve()
            if not path.is_file():
                raise BenchError(f"{corner_file}: included {path} does not exist")
            out.append(f".include {path}")
    if not out:
        raise BenchError(f"{corner_file} includes no special_nfet_01v8 model")
    return out


def values(pairs: list[tuple[int, int]]) -> list[tuple[int, int]]:
    """The applied operand sequence: the cyclic stream with its prologue and epilogue."""
    n = len(pairs)
    return [pairs[(k - PROLOGUE) % n] for k in range(n + 2 * PROLOGUE)]


def _pwl(bits: list[int], period: float, vdd: float) -> str:
    pts = [(0.0, bits[0] * vdd)]
    for j in range(1, len(bits)):
        if bits[j] != bits[j - 1]:
            tc = j * period + period / 2
            pts += [(tc - EDGE / 2, bits[j - 1] * vdd), (tc + EDGE / 2, bits[j] * vdd)]
    return "PWL(" + " ".join(f"{t:.6e} {v:g}" for t, v in pts) + ")"


def deck(netlist: Path, top: str, pairs: list[tuple[int, int]], freq_mhz: float, dat: Path) -> str:
    cfg = corner_cfg(CORNER)
    vdd = cfg["vdd"]
    period = 1e-6 / freq_mhz
    seq = values(pairs)
    bits = stream.BITS
    pins = ports(netlist, top)
    need = {"CLK", "VPWR", "VGND"} | {f"a{i}" for i in range(bits)} | {f"b{i}" for i in range(bits)} \
        | {f"s{i}" for i in range(bits + 1)}
    if set(pins) != need:
        raise BenchError(f"{netlist}: ports {pins} are not {sorted(need)}")
    tstop = (len(seq)) * period
    lines = [f"* static reference adder, {freq_mhz:g} MHz, {CORNER}, {len(pairs)} additions",
             f".lib {model_lib()} {cfg['section']}", *special_nfet_includes(cfg["section"]), f".temp {cfg['temp']}",
             f".include {Path(netlist).resolve()}",
             f"Vvpwr VPWR 0 {vdd}", "Vvgnd VGND 0 0",
             # rising edge centred on (j+1)*T
             f"Vclk CLK 0 PULSE(0 {vdd} {period - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
             f"{period / 2 - EDGE:.6e} {period:.6e})"]
    drivers = []
    for name, which in (("a", 0), ("b", 1)):
        for i in range(bits):
            lines.append(f"Vin_{name}{i} {name}{i} 0 {_pwl([(v[which] >> i) & 1 for v in seq], period, vdd)}")
            drivers.append(f"{name}{i}")
    lines += [".options klu", f"Xdut {' '.join(pins)} {top}"]
    vecs = ["i(vvpwr)", "v(clk)", "i(vclk)"] + [f"v({d})" for d in drivers] + [f"i(vin_{d})" for d in drivers] \
        + [f"v(s{i})" for i in range(bits + 1)]
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
               f"tran {period / 400:.4e} {tstop:.4e}"]
    # ngspice cuts long control lines: write in chunks of 16 vectors
    for j in range(0, len(vecs), 16):
        control.append(f"wrdata {dat.parent / f'{dat.stem}_{j // 16}.dat'} " + " ".join(vecs[j:j + 16]))
    control.append("quit")
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def simulate(netlist: Path, top: str, pairs: list[tuple[int, int]], freq_mhz: float, workdir: Path) -> dict:
    """Run one bench; returns the waveforms {vector name: array} and the run's facts."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    dat = workdir / "wave.dat"
    rc, log = ngspice_env.run_batch(deck(netlist, top, pairs, freq_mhz, dat), workdir / "bench.cir", "wave_*.dat")
    files = sorted(workdir.glob("wave_*.dat"), key=lambda p: int(p.stem.split("_")[1]))
    if rc or not files:
        raise BenchError(f"ngspice failed (exit {rc}); see {log}")
    wave = ngspice_env.read_wrdata(files)
    return {"wave": wave, "freq_mhz": freq_mhz, "pairs": list(pairs), "vdd": corner_cfg(CORNER)["vdd"]}


def _integral(t: np.ndarray, p: np.ndarray, t0: float, t1: float) -> float:
    """Trapezoid integral of p over [t0, t1] on ngspice's own time points (ends interpolated)."""
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    pp = np.concatenate([[np.interp(t0, t, p)], p[inside], [np.interp(t1, t, p)]])
    return float(np.sum((tt[1:] - tt[:-1]) * (pp[1:] + pp[:-1]) / 2))


def energy(sim: dict) -> dict:
    """Energy per addition (fJ) over the N whole steady-state cycles, in total and per source."""
    w, n = sim["wave"], len(sim["pairs"])
    period = 1e-6 / sim["freq_mhz"]
    t = w["time"]
    t0, t1 = (PROLOGUE + 1) * period, (PROLOGUE + 1 + n) * period
    vdd = sim["vdd"]
    drivers = [k[2:-1] for k in w if k.startswith("i(vin_")]
    by = {"VPWR": _integral(t, -vdd * w["i(vvpwr)"], t0, t1),
          "CLK": _integral(t, -w["v(clk)"] * w["i(vclk)"], t0, t1),
          "inputs": sum(_integral(t, -w[f"v({d[4:]})"] * w[f"i({d})"], t0, t1) for d in drivers)}
    by_fj = {k: round(v / n * 1e15, 3) for k, v in by.items()}
    delivered = _integral(t, np.maximum(-w["i(vclk)"], 0), t0, t1) \
        + sum(_integral(t, np.maximum(-w[f"i({d})"], 0), t0, t1) for d in drivers)
    return {"energy_fj": round(sum(by.values()) / n * 1e15, 3), "by_source_fj": by_fj,
            "energy_cmos_drivers_fj": round((by["VPWR"] + vdd * delivered) / n * 1e15, 3)}


def check(sim: dict, expected: list[int]) -> list[str]:
    """Registered outputs against the expected sums; one line per wrong or undecided bit."""
    w, pairs = sim["wave"], sim["pairs"]
    period = 1e-6 / sim["freq_mhz"]
    vdd = sim["vdd"]
    if len(expected) != len(pairs):
        return [f"{len(expected)} expected sums for {len(pairs)} additions"]
    errors = []
    for k, ((a, b), s) in enumerate(zip(pairs, expected)):
        # pair k is v[k + PROLOGUE]: captured at (k+PROLOGUE+1)T, its sum at (k+PROLOGUE+2)T
        ts = (k + PROLOGUE + 2) * period + 0.75 * period
        got = []
        for i in range(stream.BITS + 1):
            v = float(np.interp(ts, w["time"], w[f"v(s{i})"]))
            got.append("1" if v >= HIGH_FRACTION * vdd else "0" if v <= LOW_FRACTION * vdd else "?")
        word = "".join(reversed(got))
        if word != format(s, f"0{stream.BITS + 1}b"):
            errors.append(f"{a}+{b}: expected {s} ({s:09b}), read {word} at {ts * 1e9:.2f} ns")
    return errors


def run_many(netlist: Path, pairs, expected, freqs, out: Path, top: str = "adder_static",
             log: Callable[[str], None] = print) -> dict[float, dict]:
    """Energy and function at each frequency, at most MAX_PARALLEL ngspice at once."""
    def one(f):
        sim = simulate(netlist, top, pairs, f, Path(out) / f"{f:g}MHz")
        errs = check(sim, expected)
        r = energy(sim) | {"pass": not errs, "errors": errs}
        log(f"  {f:g} MHz done: {r['energy_fj']:.1f} fJ/addition, function {'PASS' if r['pass'] else 'FAIL'}")
        return f, r
    with ThreadPoolExecutor(MAX_PARALLEL) as pool:
        return dict(pool.map(one, freqs))
