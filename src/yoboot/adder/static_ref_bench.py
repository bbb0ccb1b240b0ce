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

Several adders in one deck (deck_many, simulate_many; a damaged copy beside the good one): the same CLK
and operand sources drive every instance; each has its own VPWR source and its own outputs (nets
VPWR_<name>, s0_<name> ..), so each one's VPWR energy separates, while CLK and the inputs are the deck's.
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


def _net(name: str, net: str) -> str:
    """An instance's own net or source: the plain name for the single instance "" (deck())."""
    return f"{net}_{name}" if name else net


def _subckts(netlist: Path) -> set[str]:
    return {m.group(1).lower() for m in re.finditer(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I)}


def deck(netlist: Path, top: str, pairs: list[tuple[int, int]], freq_mhz: float, dat: Path) -> str:
    return deck_many({"": (netlist, top)}, pairs, freq_mhz, dat)


def deck_many(duts: dict[str, tuple[Path, str]], pairs: list[tuple[int, int]], freq_mhz: float,
              dat: Path) -> str:
    """One deck holding an adder instance per entry {name: (netlist, top)} of `duts`, all on the same
    CLK and operand sources, each with its own VPWR source and outputs.  The one instance named ""
    keeps the plain names (VPWR, s0.., Xdut): the single-adder deck."""
    cfg = corner_cfg(CORNER)
    vdd = cfg["vdd"]
    period = 1e-6 / freq_mhz
    seq = values(pairs)
    bits = stream.BITS
    if not duts or ("" in duts and len(duts) > 1) \
            or not all(n == "" or re.fullmatch(r"[a-z][a-z0-9]*", n) for n in duts):
        raise BenchError(f"instance names {list(duts)}: one named \"\", or several matching [a-z][a-z0-9]*")
    need = {"CLK", "VPWR", "VGND"} | {f"a{i}" for i in range(bits)} | {f"b{i}" for i in range(bits)} \
        | {f"s{i}" for i in range(bits + 1)}
    own = {"VPWR"} | {f"s{i}" for i in range(bits + 1)}
    files: list[Path] = []
    defined: dict[str, Path] = {}
    xlines = []
    for name, (netlist, top) in duts.items():
        pins = ports(netlist, top)
        if set(pins) != need:
            raise BenchError(f"{netlist}: ports {pins} are not {sorted(need)}")
        path = Path(netlist).resolve()
        if path not in files:
            # ngspice would keep one of two same-named subcircuits: each file's must be its own
            for sub in _subckts(path):
                if sub in defined:
                    raise BenchError(f"subckt {sub} is defined in {defined[sub]} and {path}")
                defined[sub] = path
            files.append(path)
        xlines.append(f"X{name or 'dut'} {' '.join(_net(name, p) if p in own else p for p in pins)} {top}")
    tstop = (len(seq)) * period
    title = f"* static reference adder, {freq_mhz:g} MHz, {CORNER}, {len(pairs)} additions"
    if "" not in duts:
        title += f", instances {' '.join(duts)}"
    lines = [title,
             f".lib {model_lib()} {cfg['section']}", *special_nfet_includes(cfg["section"]), f".temp {cfg['temp']}",
             *(f".include {f}" for f in files),
             *(f"{_net(name, 'Vvpwr')} {_net(name, 'VPWR')} 0 {vdd}" for name in duts), "Vvgnd VGND 0 0",
             # rising edge centred on (j+1)*T
             f"Vclk CLK 0 PULSE(0 {vdd} {period - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
             f"{period / 2 - EDGE:.6e} {period:.6e})"]
    drivers = []
    for name, which in (("a", 0), ("b", 1)):
        for i in range(bits):
            lines.append(f"Vin_{name}{i} {name}{i} 0 {_pwl([(v[which] >> i) & 1 for v in seq], period, vdd)}")
            drivers.append(f"{name}{i}")
    lines += [".options klu", *xlines]
    vecs = [f"i({_net(name, 'vvpwr')})" for name in duts] + ["v(clk)", "i(vclk)"] \
        + [f"v({d})" for d in drivers] + [f"i(vin_{d})" for d in drivers] \
        + [f"v({_net(name, f's{i}')})" for name in duts for i in range(bits + 1)]
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
               f"tran {period / 400:.4e} {tstop:.4e}"]
    # ngspice cuts long control lines: write in chunks of 16 vectors
    for j in range(0, len(vecs), 16):
        control.append(f"wrdata {dat.parent / f'{dat.stem}_{j // 16}.dat'} " + " ".join(vecs[j:j + 16]))
    control.append("quit")
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def _read_waves(workdir: Path, pairs: list[tuple[int, int]], freq_mhz: float) -> dict:
    """The vectors a finished run left in `workdir` (wave_*.dat); they must reach the bench's end."""
    files = sorted(Path(workdir).glob("wave_*.dat"), key=lambda p: int(p.stem.split("_")[1]))
    if not files:
        raise BenchError(f"no waves in {workdir}")
    wave = ngspice_env.read_wrdata(files)
    tstop = len(values(pairs)) * 1e-6 / freq_mhz
    if wave["time"][-1] < tstop * (1 - 1e-9):
        raise BenchError(f"{workdir}: the waves end at {wave['time'][-1]:.4e} s, the bench at {tstop:.4e} s")
    return wave


def _sim(wave: dict, pairs: list[tuple[int, int]], freq_mhz: float, shared_with=()) -> dict:
    return {"wave": wave, "freq_mhz": freq_mhz, "pairs": list(pairs), "vdd": corner_cfg(CORNER)["vdd"],
            "shared_with": list(shared_with)}


def read(netlist: Path, top: str, pairs: list[tuple[int, int]], freq_mhz: float, workdir: Path) -> dict:
    """The run simulate(netlist, top, pairs, freq_mhz, workdir) made earlier (run_many: the build's),
    as simulate returns it; BenchError unless its deck is the one this bench writes for those
    arguments and its waves are no older than the netlist."""
    workdir = Path(workdir).resolve()
    cir = workdir / "bench.cir"
    if not cir.is_file() or cir.read_text() != deck(netlist, top, pairs, freq_mhz, workdir / "wave.dat"):
        raise BenchError(f"{cir} is not the bench of {netlist}, {len(pairs)} additions at {freq_mhz:g} MHz")
    waves = list(workdir.glob("wave_*.dat"))
    if not waves or min(f.stat().st_mtime for f in waves) < Path(netlist).stat().st_mtime:
        raise BenchError(f"the waves in {workdir} are older than {netlist}")
    return _sim(_read_waves(workdir, pairs, freq_mhz), pairs, freq_mhz)


def simulate(netlist: Path, top: str, pairs: list[tuple[int, int]], freq_mhz: float, workdir: Path) -> dict:
    """Run one bench; returns the waveforms {vector name: array} and the run's facts."""
    return simulate_many({"": (netlist, top)}, pairs, freq_mhz, workdir)[""]


def simulate_many(duts: dict[str, tuple[Path, str]], pairs: list[tuple[int, int]], freq_mhz: float,
                  workdir: Path) -> dict[str, dict]:
    """Run one deck of several adders (deck_many); returns each instance's run as simulate() does,
    its own VPWR current and outputs under the plain names (i(vvpwr), v(s0) ..)."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    dat = workdir / "wave.dat"
    rc, log = ngspice_env.run_batch(deck_many(duts, pairs, freq_mhz, dat), workdir / "bench.cir", "wave_*.dat")
    if rc or not any(workdir.glob("wave_*.dat")):
        raise BenchError(f"ngspice failed (exit {rc}); see {log}")
    wave = _read_waves(workdir, pairs, freq_mhz)
    mine = lambda name: {f"i({_net(name, 'vvpwr')})": "i(vvpwr)"} \
        | {f"v({_net(name, f's{i}')})": f"v(s{i})" for i in range(stream.BITS + 1)}
    per_instance = {k for name in duts for k in mine(name)}
    shared = {k: v for k, v in wave.items() if k not in per_instance}
    return {name: _sim(shared | {plain: wave[k] for k, plain in mine(name).items()}, pairs, freq_mhz,
                       [n for n in duts if n != name])
            for name in duts}


def _integral(t: np.ndarray, p: np.ndarray, t0: float, t1: float) -> float:
    """Trapezoid integral of p over [t0, t1] on ngspice's own time points (ends interpolated)."""
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    pp = np.concatenate([[np.interp(t0, t, p)], p[inside], [np.interp(t1, t, p)]])
    return float(np.sum((tt[1:] - tt[:-1]) * (pp[1:] + pp[:-1]) / 2))


def energy(sim: dict) -> dict:
    """Energy per addition (fJ) over the N whole steady-state cycles, in total and per source.
    An instance of a several-adder deck (simulate_many) gets its own VPWR energy only, and the CLK and
    input sources' energy, which every instance of the deck shares, apart (shared_fj)."""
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
    if sim.get("shared_with"):
        return {"by_source_fj": {"VPWR": by_fj["VPWR"]},
                "shared_fj": {"CLK": by_fj["CLK"], "inputs": by_fj["inputs"]}, "shared_with": sim["shared_with"]}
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
