"""Benches for the static interface cells (cell.toml kind = "static"): function against the Verilog
model in Icarus, and timing (arcs, setup/hold by bisection) for the Liberty, on a cell's netlist
(the Magic-extracted one with R and C in the flow).

Small registered procedures, one per `bench` named in the cell's facts, as CharLib registers its
measurement procedures:
  entry    ENTRY_*: static D -> latch transparent while phi0 is low -> OUT/OUTB carried by phi0
  gate     PG2_*:   GATE -> latch transparent while phi2 is low -> GCLK = phi2 when latched GATE
  capture  CAPT_*:  a reference BN stage's OUT/OUTB -> set/reset latch -> static Q
Power clocks are the trapezoids of the BN benches (phase k starts rising at k*T/4, each quarter
one ramp); a cell's clock pin phiK takes phase K.  Static inputs switch with 0.1 ns edges.
Function: per cycle the outputs are sampled where the model has a defined value (mid-plateau and
mid-low of the cell's clock, or after the capture) and must read the model's level (>= 90 % /
<= 10 % of VDD).  Inputs also toggle while the latch must be opaque (a disturb pulse from the
clock's plateau through its fall in every third cycle), so a latch that is transparent at the
wrong time fails (a latch gated by its clock phase alone reopens half-way down the fall).

The build runs these benches through yoboot.charact.static_run (the static cells' jobs of `make charact`),
the searches through yoboot.charact.search.
"""
from __future__ import annotations

import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import library
from . import ngspice_env
from .chain import HIGH_FRACTION, LOW_FRACTION, REF_PORTS, instance, reference_stage
from .corners import corner as corner_cfg, model_lib
from .stimulus import lfsr_bits, phase_pulse_pwl
from .timing import Ngspice, SLEW_PER_RAMP

EDGE = 0.1e-9            # static input edges
WIRE_CAP = 3e-15
DISTURB_EVERY = 3
# Load of one BN stage's phi2 pin on a clock gate: the extracted BN_BUF_1 draws 17.6 fC from phi2 over
# its rise at tt (its four isolation gates, their channels to the precharging bootstrap nodes, and
# wiring), i.e. ~10 fF; the function bench loads GCLK with group_stages of them (the group-energy
# bench checks the gate on real stages).
PHI2_PIN_CAP = 10e-15


class StaticBenchError(RuntimeError):
    pass


@dataclass
class Stimulus:
    """Electrical and digital stimulus of one bench: PWL sources, event list for the Verilog model,
    sample points (time, pin) with their check."""
    period: float
    cycles: int
    vdd: float
    sources: list = field(default_factory=list)       # (node, pwl text)
    events: list = field(default_factory=list)        # (t_ps, pin, 0/1) for the model
    clocks: dict = field(default_factory=dict)        # model pin -> phase k
    samples: list = field(default_factory=list)       # (t_s, pin)
    windows: list = field(default_factory=list)       # (t0, t1, pin, t_ref): over [t0, t1] the pin's
    # maximum must be a '1' (>= 90 %) or a '0' (<= 10 %) as the model's value at sample t_ref


# --- procedures ------------------------------------------------------------------------------

PROCEDURES = {}


def procedure(name):
    def reg(fn):
        PROCEDURES[name] = fn
        return fn
    return reg


def _facts(cell: str, facts: dict | None) -> dict:
    return facts if facts is not None else library.facts(cell)


def _static_input(bits, period, change_at, disturb_at, disturb_len, vdd):
    """PWL of a static input taking bits[n] from n*T + change_at (bit 0 from t=0), toggled for
    `disturb_len` at n*T + disturb_at in every DISTURB_EVERY-th cycle; and its digital events."""
    pts, ev = [(0.0, bits[0] * vdd)], [(0, bits[0])]
    level = bits[0]

    def go(t, v):
        nonlocal level
        if v != level:
            pts.extend([(t - EDGE / 2, level * vdd), (t + EDGE / 2, v * vdd)])
            ev.append((round(t * 1e12), v))
            level = v

    plan = []   # (time, what): a toggle of the disturb pulse, or the next bit
    for n in range(len(bits)):
        if n % DISTURB_EVERY == 1:
            plan += [(n * period + disturb_at, "toggle"), (n * period + disturb_at + disturb_len, "toggle")]
        if n + 1 < len(bits):
            plan.append((n * period + change_at, bits[n + 1]))
    for t, what in sorted(plan, key=lambda p: p[0]):
        go(t, 1 - level if what == "toggle" else what)
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts), ev


def _ref(name: str, **nets) -> str:
    """X-line of the reference BN stage (the library's extracted BN_BUF_1, chain.reference_stage), its
    ports by name; supplies VPWR/VPB on vpwr, VGND/VNB on ground."""
    _, ref = reference_stage()
    conn = {"vpwr": "vpwr", "vgnd": "0", "vpb": "vpwr", "vnb": "0", **{p.lower(): n for p, n in nets.items()}}
    return instance(name, ref, conn, REF_PORTS)


@procedure("entry")
def entry_bench(cell, facts, period, cycles, vdd):
    """D changes mid phi0-low (sampled at the next rise); a disturb pulse from mid plateau through
    phi0's fall (the latch must stay closed until phi0 is back at 0 V).
    Load: a reference BN stage on the next phase (phi0 = this cell's phi1) and 3 fF per rail."""
    bits = lfsr_bits(cycles, seed=0x3C)
    st = Stimulus(period, cycles, vdd, clocks={"phi0": 0, "phi1": 1})
    pwl, ev = _static_input(bits, period, 7 * period / 8, 5 * period / 16, 3 * period / 8, vdd)
    st.sources.append(("D", pwl))
    st.events += [(t, "D", v) for t, v in ev]
    for n in range(cycles):
        st.samples += [(n * period + 3 * period / 8, "OUT"), (n * period + 3 * period / 8, "OUTB"),
                       (n * period + 7 * period / 8, "OUT"), (n * period + 7 * period / 8, "OUTB")]
        # the whole phi0 pulse: the rail not selected must not see any of phi0 (no tail, no glitch)
        st.windows += [(n * period, n * period + 3 * period / 4, o, n * period + 3 * period / 8)
                       for o in ("OUT", "OUTB")]
    ports = {"D": "D", "OUT": "OUT", "OUTB": "OUTB", "phi0": "dp0", "phi1": "dp1"}
    load = (_ref("LD", IN="OUT", INB="OUTB", OUT="LDO", OUTB="LDOB", phi0="p1", phi2="p3", phi3="p0")
            + f"CLO OUT 0 {WIRE_CAP}\nCLOB OUTB 0 {WIRE_CAP}\nCLD1 LDO 0 {WIRE_CAP}\nCLD2 LDOB 0 {WIRE_CAP}\n")
    return st, ports, load, ["dp0", "dp1"]


@procedure("gate")
def gate_bench(cell, facts, period, cycles, vdd):
    """GATE changes mid phi2-low, a disturb pulse from mid plateau through phi2's fall; GCLK loaded by the
    phi2 pins of the cell's stage group (facts group_stages x PHI2_PIN_CAP) and 3 fF of wire."""
    bits = lfsr_bits(cycles, seed=0x4B)
    st = Stimulus(period, cycles, vdd, clocks={"phi2": 2, "phi3": 3})
    pwl, ev = _static_input(bits, period, 3 * period / 8, period / 2 + 5 * period / 16, 3 * period / 8, vdd)
    st.sources.append(("GATE", pwl))
    st.events += [(t, "GATE", v) for t, v in ev]
    for n in range(cycles):
        st.samples += [(n * period + period / 2 + 3 * period / 8, "GCLK"), (n * period + 3 * period / 8, "GCLK")]
        st.windows.append((n * period + period / 2, n * period + 5 * period / 4, "GCLK",
                           n * period + period / 2 + 3 * period / 8))
    ports = {"GATE": "GATE", "GCLK": "GCLK", "phi2": "dp2", "phi3": "dp3"}
    c = facts["group_stages"] * PHI2_PIN_CAP + WIRE_CAP
    return st, ports, f"CGCLK GCLK 0 {c:.4e}\n", ["dp2", "dp3"]


@procedure("capture")
def capture_bench(cell, facts, period, cycles, vdd):
    """A reference BN stage on phi0 (its inputs ideal phase-3 pulses of the bits) drives IN/INB;
    Q is checked mid plateau of that phi0 (captured) and at the end of the cycle (held)."""
    bits = lfsr_bits(cycles, seed=0x2D)
    st = Stimulus(period, cycles, vdd)
    st.sources.append(("SRC", phase_pulse_pwl(bits, period, 3, vdd)))
    st.sources.append(("SRCB", phase_pulse_pwl(bits, period, 3, vdd, invert=True)))
    # the stage shows bit n during its phi0 of cycle n+1 (digital view: rise and plateau)
    for n, b in enumerate(bits[:-1]):
        t0, t1 = round((n + 1) * period * 1e12), round(((n + 1) * period + period / 2) * 1e12)
        pin = "IN" if b else "INB"
        st.events += [(t0, pin, 1), (t1, pin, 0)]
    st.events += [(0, "IN", 0), (0, "INB", 0)]
    for n in range(1, cycles):
        st.samples += [(n * period + 3 * period / 8, "Q"), (n * period + 7 * period / 8, "Q")]
    ports = {p: p for p in facts["pins"] if p not in ("VPWR", "VGND", "VPB", "VNB")}
    drv = (_ref("DRV", IN="SRC", INB="SRCB", OUT="IN", OUTB="INB", phi0="p0", phi2="p2", phi3="p3")
           + f"CIN IN 0 {WIRE_CAP}\nCINB INB 0 {WIRE_CAP}\nCQ Q 0 {WIRE_CAP}\n")
    if "RESET_B" in ports:
        # reset pulses: after the capture (the held Q must clear) every 4th cycle, and across the
        # plateau of a rail pulse two cycles later (reset dominates; IN sets Q again once released)
        changes = []
        for n in range(1, cycles):
            if n % 4 == 1:
                changes += [(n * period + 5 * period / 8, 0), (n * period + 7 * period / 8, 1)]
                st.samples.append((n * period + 3 * period / 4, "Q"))
            elif n % 4 == 3:
                changes += [(n * period + period / 8, 0), (n * period + 5 * period / 16, 1)]
                st.samples.append((n * period + 7 * period / 32, "Q"))
        pts, level = [(0.0, vdd)], 1
        for t, v in changes:
            pts += [(t - EDGE / 2, level * vdd), (t + EDGE / 2, v * vdd)]
            st.events.append((round(t * 1e12), "RESET_B", v))
            level = v
        st.sources.append(("RESET_B", " ".join(f"{t:.6e} {v:g}" for t, v in pts)))
        st.events.append((0, "RESET_B", 1))
    return st, ports, drv, []


# --- Verilog model ---------------------------------------------------------------------------

def model_samples(cell: str, vmodel: Path, st: Stimulus, ports: list[str], outputs: list[str], workdir: Path):
    """Run the cell's Verilog model on the stimulus' digital events in Icarus; the values of the
    sampled pins at the sample times ('0', '1' or 'x')."""
    workdir.mkdir(parents=True, exist_ok=True)
    T = round(st.period * 1e12)
    ins = sorted({p for _, p, _ in st.events} | set(st.clocks))
    lines = ["`timescale 1ps/1ps", "module tb;"]
    lines += [f"  reg {p} = 0;" for p in ins]
    lines += [f"  wire {o};" for o in outputs]
    for p, k in st.clocks.items():
        lines.append(f"  initial begin #{k * T // 4}; forever begin {p} = 1; #{T // 2}; {p} = 0; #{T - T // 2}; end end")
    conn = ", ".join(f".{p}({p})" for p in ports)
    lines.append(f"  {cell} dut({conn});")
    ev = sorted(st.events)
    lines.append("  initial begin")
    now = 0
    for t, p, v in ev:
        lines.append(f"    #{t - now}; {p} = {v};")
        now = t
    lines.append("  end")
    lines.append("  initial begin")
    now = 0
    for i, (t, p) in enumerate(st.samples):
        tp = round(t * 1e12)
        lines.append(f"    #{tp - now}; $display(\"S {i} %b\", {p});")
        now = tp
    lines.append("    $finish;\n  end\nendmodule")
    tb = workdir / "tb.v"
    tb.write_text("\n".join(lines) + "\n")
    exe = workdir / "tb.vvp"
    p = subprocess.run(["iverilog", "-g2005", "-o", str(exe), str(tb), str(vmodel)], capture_output=True, text=True)
    if p.returncode:
        raise StaticBenchError(f"iverilog failed on {vmodel}:\n{p.stderr}")
    run = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, check=True)
    vals = {}
    for line in run.stdout.splitlines():
        if line.startswith("S "):
            _, i, v = line.split()
            vals[int(i)] = v.lower()
    if len(vals) != len(st.samples):
        raise StaticBenchError(f"model printed {len(vals)} samples, expected {len(st.samples)}")
    return [vals[i] for i in range(len(st.samples))]


# --- function bench ----------------------------------------------------------------------------

def subckt_ports(netlist: Path, cell: str) -> list[str]:
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise StaticBenchError(f"{netlist}: no .subckt {cell}")
    return [t for t in m.group(1).split() if "=" not in t]


def function(cell: str, netlist: Path, corner: str, mhz: float, workdir: Path, facts: dict | None = None,
             vmodel: Path | None = None, cycles: int = 24) -> dict:
    facts = _facts(cell, facts)
    cfg = corner_cfg(corner)
    vdd = cfg["vdd"]
    period = 1e-6 / mhz
    st, dut_nets, extra, dut_clock_nodes = PROCEDURES[facts["bench"]](cell, facts, period, cycles, vdd)
    st.samples.sort()
    ports = subckt_ports(netlist, cell)
    supply = {"VPWR": "dvpwr", "VGND": "0", "VPB": "dvpwr", "VNB": "0"}
    nets = []
    for p in ports:
        if p in supply:
            nets.append(supply[p])
        elif p in dut_nets:
            nets.append(dut_nets[p])
        else:
            raise StaticBenchError(f"{cell}: port {p} of {netlist} not driven by the {facts['bench']} bench")
    workdir.mkdir(parents=True, exist_ok=True)
    ref_text, _ = reference_stage()
    clock_bits = [1] * (cycles + 1)
    deck = [f"* yoboot static bench {cell} {corner} {mhz:g} MHz\n", f".lib {model_lib()} {cfg['section']}\n",
            f".temp {cfg['temp']}\n", f".include {Path(netlist).resolve()}\n", ref_text,
            f"Vvpwr vpwr 0 {vdd}\nVdvpwr dvpwr 0 {vdd}\n"]
    for k in range(4):
        deck.append(f"Vp{k} p{k} 0 PWL({phase_pulse_pwl(clock_bits, period, k, vdd)})\n")
    for node in dut_clock_nodes:   # the DUT's own copy of its clock phase, for its energy
        k = int(node[-1])
        deck.append(f"V{node} {node} 0 PWL({phase_pulse_pwl(clock_bits, period, k, vdd)})\n")
    for node, pwl in st.sources:
        if pwl.count(" ") == 1:
            deck.append(f"V{node} {node} 0 {pwl.split()[1]}\n")
        else:
            deck.append(f"V{node} {node} 0 PWL({pwl})\n")
    deck.append(f"XDUT {' '.join(nets)} {cell}\n")
    deck.append(extra)
    outs = sorted({p for _, p in st.samples})
    vecs = [dut_nets[o] for o in outs] + dut_clock_nodes + ["dvpwr"]
    cur = [f"i(v{n})" for n in dut_clock_nodes] + ["i(vdvpwr)"]
    dat = workdir / "static.dat"
    tstop = (cycles + 0.5) * period
    deck.append(ngspice_env.SOLVER + ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=6\n"
                f"tran {period / 400:.4e} {tstop:.4e}\nwrdata {dat} {' '.join(vecs + cur)}\nquit\n.endc\n.end\n")
    rc, _ = ngspice_env.run_batch("".join(deck), workdir / "bench.cir", dat.name)
    if rc or not dat.exists():
        raise StaticBenchError(f"ngspice failed for {cell} ({workdir / 'ngspice.log'})")
    with open(dat) as fh:
        header = [h.lower() for h in fh.readline().split()]
    raw = np.loadtxt(dat, skiprows=1)
    d = {h: raw[:, i] for i, h in enumerate(header)}
    t = d["time"]
    model_ports = [p for p in facts["pins"] if p not in supply]
    expected = model_samples(cell, vmodel or library.cell_dir(cell) / f"{cell}.v", st, model_ports, outs,
                             workdir / "model")
    mismatches, highs, lows, checked = [], [], [], 0
    for (ts, pin), e in zip(st.samples, expected):
        if e not in "01":
            continue
        checked += 1
        v = float(np.interp(ts, t, d[dut_nets[pin].lower()]))
        got = "1" if v >= HIGH_FRACTION * vdd else "0" if v <= LOW_FRACTION * vdd else "?"
        (highs if e == "1" else lows).append(v)
        if got != e:
            mismatches.append({"t_ns": round(ts * 1e9, 3), "pin": pin, "expected": e, "V": round(v, 4)})
    by_time = {(round(ts * 1e15), pin): e for (ts, pin), e in zip(st.samples, expected)}
    for t0, t1, pin, t_ref in st.windows:
        e = by_time.get((round(t_ref * 1e15), pin), "x")
        sel = (t >= t0) & (t <= min(t1, t[-1]))
        if e not in "01" or not sel.any():
            continue
        peak = float(d[dut_nets[pin].lower()][sel].max())
        if (e == "1" and peak < HIGH_FRACTION * vdd) or (e == "0" and peak > LOW_FRACTION * vdd):
            mismatches.append({"window_ns": [round(t0 * 1e9, 3), round(t1 * 1e9, 3)], "pin": pin,
                               "expected": e, "peak_V": round(peak, 4)})
        if e == "0":
            lows.append(peak)
    if checked < len(st.samples) // 2:
        raise StaticBenchError(f"{cell}: only {checked} of {len(st.samples)} samples defined by the model")
    steady = (t >= 2 * period) & (t <= cycles * period)
    n_steady = cycles - 2
    energy = {}
    for node, name in [(n, f"phi{n[-1]}") for n in dut_clock_nodes] + [("dvpwr", "VPWR")]:
        energy[name] = float(np.trapezoid(-d[node][steady] * d[f"i(v{node})"][steady], t[steady]) / n_steady) * 1e15
    energy["total"] = sum(energy.values())
    return {"cell": cell, "corner": corner, "freq_MHz": mhz, "samples_checked": checked,
            "function_pass": not mismatches, "pass": not mismatches, "mismatches": mismatches[:10],
            "out_high_min_V": round(min(highs), 4) if highs else None,
            "out_low_max_V": round(max(lows), 4) if lows else None,
            "energy_per_cycle_fJ": {k: round(v, 3) for k, v in energy.items()}}


# --- timing ------------------------------------------------------------------------------------
# The clock ramps are those of the BN timing (charact.timing.RAMPS_NS), so one Liberty clock-slew
# range covers the library; static inputs switch with EDGE.  Setup and hold are found by bisection
# of the data edge against the clock's 50 % rising point: a run passes when the selected output
# reaches 90 % of VDD and the other stays below 10 % (a clock gate: GCLK pulses or stays low).

from .answers import AnswerError, check_boundary, check_step  # noqa: E402
from .timing import RAMPS_NS, CharactError  # noqa: E402

LOADS_PF = {"entry": (0.002, 0.005, 0.010), "capture": (0.002, 0.005, 0.010)}
CYCLE = 2            # measured cycle: the first one sets the latch
BISECT_STEPS = 8     # constraint resolution 2 ramps / 256 (0.0625..0.16 ns), searched apart
# A capture cell's Q switches in ~0.1 ns inside benches of 8-16 ns input ramps: with ngspice's
# default tolerances only two or three time points fell on a CAPT_1 Q edge and its 20-80 %
# transition came out 2-3x too long (0.17-0.23 instead of 0.08 ns).  CAPTURE_ARC_OPTIONS give the
# edge of a 0.01 ns maximum step within 2 %; they are set for the capture arcs' runs only: ENTRY's
# and PG2's outputs follow their power clock's ramp (off-grid re-simulation within 1-8 % with the
# defaults), and the tight tolerances made their setup/hold bisections and CAPTR_1's reset runs
# several times slower.
CAPTURE_ARC_OPTIONS = "reltol=1e-4 trtol=1"
DEFAULT_OPTIONS = "reltol=1e-3 trtol=7"    # ngspice's defaults, restored after a capture arc
CLOCK_PHASE = {"entry": ("phi0", 0), "gate": ("phi2", 2)}
DATA_PIN = {"entry": "D", "gate": "GATE"}


def _timing_deck(cell, netlist, corner, kind, ports):
    cfg = corner_cfg(corner)
    supply = {"VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}
    nodes = [supply.get(p, p.lower()) for p in ports]
    src = []
    if kind in CLOCK_PHASE:
        for pin in ports:   # every power clock of the cell, phase k rising from k ramps
            if pin.startswith("phi"):
                k = int(pin[3:])
                src.append(f"VCLK{k} {pin.lower()} 0 PULSE(0 {{vdd}} {{{k}*tr}} {{tr}} {{tr}} {{tr}} {{4*tr}})")
        d = DATA_PIN[kind].lower()
        src.append(f"VDATA {d} 0 PULSE({{va}} {{vb}} {{td}} {EDGE} {EDGE} 1 2)")
        loads = [f"CL{o} {o.lower()} 0 {{cl}}" for o in ports if o in ("OUT", "OUTB", "GCLK")]
    else:
        # IN pulses in odd cycles, INB in even ones: Q rises in cycle 3, falls in cycle 4
        src.append("VIN in 0 PULSE(0 {vdd} 0 {tr} {tr} {tr} {8*tr})")
        src.append("VINB inb 0 PULSE(0 {vdd} {4*tr} {tr} {tr} {tr} {8*tr})")
        if "RESET_B" in ports:
            # a reset pulse after Q has risen again in cycle 5 (IN low again), released before INB
            # rises in cycle 6 (cycles 3 and 4 measure the IN and INB arcs undisturbed)
            src.append(f"VRST reset_b 0 PULSE({{vdd}} 0 {{19.5*tr}} {EDGE} {EDGE} {{0.3*tr}} 1)")
        loads = ["CLQ q 0 {cl}"]
    return (f"* yoboot static timing {cell} {corner}\n"
            f".param vdd={cfg['vdd']} tr=10n cl=0.005p va=0 vb=0 td=1n\n"
            f".lib {model_lib()} {cfg['section']}\n.include {Path(netlist).resolve()}\n.temp {cfg['temp']}\n"
            f"Vvdd vpwr 0 {{vdd}}\n" + "\n".join(src) + "\n" + "\n".join(loads) + "\n"
            f"XDUT {' '.join(nodes)} {cell}\n{ngspice_env.SOLVER}.end\n")


def _meas(text):
    vals = {}
    for m in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", text, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    return vals


def _run(ng, vdd, tr, cl, tstop, meas, options: str = DEFAULT_OPTIONS, **params):
    alters = [f"alterparam tr={tr}n", f"alterparam cl={cl}p"] + [f"alterparam {k}={v}" for k, v in params.items()]
    ng.cmd(*alters, "reset", f"option {options}")
    out = ng.cmd(f"tran {tr / 50}n {tstop}n", *meas)
    return _meas(out)


def _edge_meas(trig, trig_dir, out, out_dir, t_from, vdd, tag):
    return [f"meas tran d{tag} trig v({trig}) val={vdd / 2} {trig_dir}=1 td={t_from}n "
            f"targ v({out}) val={vdd / 2} {out_dir}=1 td={t_from}n",
            f"meas tran s{tag} trig v({out}) val={(0.2 if out_dir == 'rise' else 0.8) * vdd} {out_dir}=1 td={t_from}n "
            f"targ v({out}) val={(0.8 if out_dir == 'rise' else 0.2) * vdd} {out_dir}=1 td={t_from}n"]


ARC_TABLES = (("cell_rise", "dr"), ("rise_transition", "sr"), ("cell_fall", "df"), ("fall_transition", "sf"))


def _arc_point(ng, cell: str, corner: str, kind: str, out: str, tr: float, cl: float) -> dict:
    """One table point of the arc into `out` (ns): the clock's (entry, gate) or IN's / INB's
    (capture) ramp `tr` ns, load `cl` pF.  Clocked cells: the D / GATE value that makes `out` pulse,
    phase edges of the measured cycle; capture cells: IN rises in cycle 3 (Q rises), INB in
    cycle 4 (Q falls)."""
    vdd = corner_cfg(corner)["vdd"]
    if kind in CLOCK_PHASE:
        clk, k = CLOCK_PHASE[kind]
        value = 0 if out == "OUTB" else 1
        t0 = (CYCLE - 1) * 4 * tr + k * tr
        m = _run(ng, vdd, tr, cl, t0 + 4 * tr, _edge_meas(clk.lower(), "rise", out.lower(), "rise", t0, vdd, "r")
                 + _edge_meas(clk.lower(), "fall", out.lower(), "fall", t0 + 2 * tr, vdd, "f"),
                 va=value * vdd, vb=value * vdd, td="1n")
    else:
        m = _run(ng, vdd, tr, cl, 16 * tr, _edge_meas("in", "rise", "q", "rise", 8 * tr - 0.01, vdd, "r")
                 + _edge_meas("inb", "rise", "q", "fall", 12 * tr - 0.01, vdd, "f"), options=CAPTURE_ARC_OPTIONS)
    for name, key in ARC_TABLES:
        if m.get(key) is None:
            raise CharactError(f"{cell} {corner} {out} tr={tr} cl={cl}: {name} not measured")
    return {name: round(m[key] * 1e9, 5) for name, key in ARC_TABLES}


def _arc_tables(ng, cell, corner, kind, out, ramps, loads) -> dict:
    points = [[_arc_point(ng, cell, corner, kind, out, tr, cl) for cl in loads] for tr in ramps]
    return {name: [[p[name] for p in row] for row in points] for name, _ in ARC_TABLES}


def measure_point(cell: str, netlist: Path, corner: str, workdir: Path, ramp_ns: float, load_pf: float,
                  out: str, facts: dict | None = None) -> dict:
    """One off-grid arc point into `out`, measured as the characterisation measures its grid (ns)."""
    kind = _facts(cell, facts)["bench"]
    ng = Ngspice(_timing_deck(cell, netlist, corner, kind, subckt_ports(netlist, cell)), workdir)
    try:
        return _arc_point(ng, cell, corner_cfg(corner)["name"], kind, out, ramp_ns, load_pf)
    finally:
        ng.close()


def characterise(cell: str, netlist: Path, corner: str, workdir: Path, facts: dict | None = None,
                 answer: dict | None = None, bisect_steps: int = BISECT_STEPS) -> dict:
    """Arcs, setup/hold and input capacitance of a static cell.  answer: the committed search answer of its
    setup/hold tables (yoboot.charact.answers, kind "static_constraints"), checked at its boundary and used;
    None: searched here by bisection (the search, yoboot.charact.search)."""
    t_start = time.time()
    facts = _facts(cell, facts)
    kind = facts["bench"]
    vdd = corner_cfg(corner)["vdd"]
    ports = subckt_ports(netlist, cell)
    ramps, loads = RAMPS_NS[corner_cfg(corner)["name"]], LOADS_PF.get(kind)
    if kind == "gate":   # a quarter, one and two times the design group's phi2 load
        loads = tuple(round(f * facts["group_stages"] * PHI2_PIN_CAP * 1e12, 4) for f in (0.25, 1.0, 2.0))
    ng = Ngspice(_timing_deck(cell, netlist, corner, kind, ports), workdir)
    res = {"cell": cell, "corner": corner_cfg(corner)["name"], "vdd": vdd, "temp": corner_cfg(corner)["temp"],
           "kind": "static", "bench": kind, "netlist": str(netlist), "ramps_ns": list(ramps),
           "slews_ns": [round(SLEW_PER_RAMP * r, 5) for r in ramps], "loads_pf": list(loads),
           "arcs": {}, "constraints": {}, "input_cap_pf": {}}
    try:
        if kind in CLOCK_PHASE:
            clk, k = CLOCK_PHASE[kind]
            data = DATA_PIN[kind]
            outs = [o for o in ("OUT", "OUTB", "GCLK") if o in ports]
            for o in outs:
                res["arcs"][o] = {"related_pin": clk, **_arc_tables(ng, cell, corner, kind, o, ramps, loads)}
            # setup and hold of the data pin against the clock's 50 % rising point, per clock ramp
            cons = {"setup": {"rise": [], "fall": []}, "hold": {"rise": [], "fall": []}}
            bounds = {"setup": {"rise": [], "fall": []}, "hold": {"rise": [], "fall": []}}
            load = loads[len(loads) // 2]
            for tr in ramps:
                t0 = (CYCLE - 1) * 4 * tr + k * tr
                t50 = t0 + tr / 2
                for edge, (a, b) in (("rise", (0, 1)), ("fall", (1, 0))):
                    def shows(value, td):
                        o_hi = [o for o in outs if (o == "OUTB") != bool(value)]
                        o_lo = [o for o in outs if o not in o_hi]
                        meas = [f"meas tran pk_{o.lower()} max v({o.lower()}) from={t0}n to={t0 + 3 * tr}n" for o in outs]
                        m = _run(ng, vdd, tr, load, t0 + 3 * tr, meas, va=a * vdd, vb=b * vdd, td=f"{td}n")
                        ok = all(m.get(f"pk_{o.lower()}", 0) >= HIGH_FRACTION * vdd for o in o_hi)
                        return ok and all(m.get(f"pk_{o.lower()}", vdd) <= LOW_FRACTION * vdd for o in o_lo)
                    # setup: the new value b arrives s before the clock; hold: the sampled value a leaves h
                    # after it; each passes for large values
                    holds = {"setup": lambda s: shows(b, t50 - s), "hold": lambda h: shows(a, t50 + h)}
                    for kind in ("setup", "hold"):
                        what = f"{cell} {data} {kind} ({edge}, clock ramp {tr:g} ns) at {res['corner']}"
                        if answer is None:
                            x, past = bisect_min(holds[kind], -tr, tr, bisect_steps)
                            found = {"holds": x, "fails": past}
                        else:
                            found = _committed(answer, data, kind, edge, ramps.index(tr), what)
                            check_step(what, found, step(tr, bisect_steps))
                            check_boundary(f"{what} (ns)", holds[kind], found["holds"], found["fails"])
                        cons[kind][edge].append(found["holds"])
                        bounds[kind][edge].append(found)
            res["constraints"][data] = {"related_pin": clk, **cons, "boundary": bounds,
                                        "step_ns": [step(tr, bisect_steps) for tr in ramps]}
            # input capacitance of the data pin: charge over its rising edge, clock held low
            tr = ramps[0]
            m = _run(ng, vdd, tr, loads[0], 2 * tr, [f"meas tran q integ i(VDATA) from=0.5n to=1.5n"],
                     va=0, vb=vdd, td="0.9n")
            res["input_cap_pf"][data] = round(abs(m.get("q", 0.0)) * 1e12 / vdd, 6)
        else:
            res["arcs"]["Q"] = {"from": {"IN": "preset", "INB": "clear"},
                                **_arc_tables(ng, cell, corner, kind, "Q", ramps, loads)}
            if "RESET_B" in ports:
                # RESET_B -> Q fall: its own 0.1 ns edge, so a table over the load only
                rst = {"cell_fall": [], "fall_transition": []}
                tr = ramps[len(ramps) // 2]
                for cl in loads:
                    m = _run(ng, vdd, tr, cl, 20 * tr, _edge_meas("reset_b", "fall", "q", "fall", 19 * tr, vdd, "f"))
                    if m.get("df") is None or m.get("sf") is None:
                        raise CharactError(f"{cell} {corner} RESET_B -> Q cl={cl}: not measured")
                    rst["cell_fall"].append(round(m["df"] * 1e9, 5))
                    rst["fall_transition"].append(round(m["sf"] * 1e9, 5))
                res["arcs"]["Q_reset"] = {"related_pin": "RESET_B", **rst}
            tr = ramps[0]
            m = _run(ng, vdd, tr, loads[0], 12 * tr, [f"meas tran qin integ i(VIN) from={8 * tr}n to={9 * tr}n",
                                                      f"meas tran qinb integ i(VINB) from={4 * tr}n to={5 * tr}n"])
            res["input_cap_pf"] = {"IN": round(abs(m.get("qin", 0.0)) * 1e12 / vdd, 6),
                                   "INB": round(abs(m.get("qinb", 0.0)) * 1e12 / vdd, 6)}
            if "RESET_B" in ports:
                m = _run(ng, vdd, tr, loads[0], 20 * tr, [f"meas tran qr integ i(VRST) from={19.4 * tr}n to={19.7 * tr}n"])
                res["input_cap_pf"]["RESET_B"] = round(abs(m.get("qr", 0.0)) * 1e12 / vdd, 6)
    finally:
        ng.close()
    res["runtime_s"] = round(time.time() - t_start, 1)
    return res


def step(tr: float, bisect_steps: int = BISECT_STEPS) -> float:
    """The resolution of a setup/hold search over [-tr, tr] (ns)."""
    return 2 * tr / 2 ** bisect_steps


def bisect_min(passes, lo, hi, steps=BISECT_STEPS) -> tuple[float, float | None]:
    """The search: the smallest x in [lo, hi] with passes(x), given passes(hi) (monotone), to (hi - lo) /
    2**steps; returns (x, the failing point one step below it), or (lo, None) when all of the range passes."""
    if not passes(hi):
        raise CharactError(f"no passing point up to {hi} ns")
    if passes(lo):
        return lo, None
    for _ in range(steps):
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if passes(mid) else (mid, hi)
    return hi, lo


def _committed(answer: dict, pin: str, kind: str, edge: str, i: int, what: str) -> dict:
    try:
        return answer["pins"][pin][kind][edge][i]
    except (KeyError, IndexError, TypeError):
        raise AnswerError(f"{what}: no committed value: run `make search`") from None


# --- clock-gate group energy ----------------------------------------------------------------------

def group_energy(cell: str, netlist: Path, corner: str, mhz: float, stages: int, workdir: Path,
                 cycles: int = 12) -> dict:
    """A group of `stages` BN stages (extracted BN_BUF_1, inputs ideal phase-3 pulses of
    an LFSR stream, 3 fF per output) on phi0/phi3 with their phi2 from: the clock gate with GATE
    held 1, the clock gate with GATE held 0, and phi2 directly (no gate). Energy per cycle from
    every source of each copy (phases, the gate's VPWR, the ideal inputs), and in the passing
    configurations the stages' outputs checked against the bits (every stage's OUT/OUTB at mid
    phi0-plateau, 90 % / 10 %)."""
    cfg = corner_cfg(corner)
    vdd, period = cfg["vdd"], 1e-6 / mhz
    ports = subckt_ports(netlist, cell)
    # the group's stages: the extracted BN_BUF_1 (its phi2 wiring is most of the load: ~10 fF against
    # ~1.6 fF for the schematic)
    ref_text, ref = reference_stage()
    bits = lfsr_bits(cycles, seed=0x61)
    ones = [1] * (cycles + 1)
    deck = [f"* yoboot clock-gate group energy {cell} x{stages} {corner}\n",
            f".lib {model_lib()} {cfg['section']}\n.temp {cfg['temp']}\n.include {Path(netlist).resolve()}\n",
            ref_text]
    configs = {"gate1": 1, "gate0": 0, "direct": None}
    vecs, curs = [], []
    for name, g in configs.items():
        for k in (0, 2, 3):
            deck.append(f"V{name}p{k} {name}p{k} 0 PWL({phase_pulse_pwl(ones, period, k, vdd)})\n")
            curs.append(f"i(v{name}p{k})")
            vecs.append(f"{name}p{k}")
        deck.append(f"V{name}s {name}s 0 PWL({phase_pulse_pwl(bits, period, 3, vdd)})\n")
        deck.append(f"V{name}sb {name}sb 0 PWL({phase_pulse_pwl(bits, period, 3, vdd, invert=True)})\n")
        curs += [f"i(v{name}s)", f"i(v{name}sb)"]
        vecs += [f"{name}s", f"{name}sb"]
        if g is None:
            clk = f"{name}p2"
        else:
            clk = f"{name}g"
            deck.append(f"V{name}vpwr {name}vpwr 0 {vdd}\nV{name}gate {name}gate 0 {g * vdd}\n")
            curs.append(f"i(v{name}vpwr)")
            vecs.append(f"{name}vpwr")
            nets = {"GATE": f"{name}gate", "GCLK": clk, "phi2": f"{name}p2", "phi3": f"{name}p3",
                    "VPWR": f"{name}vpwr", "VGND": "0", "VPB": f"{name}vpwr", "VNB": "0"}
            deck.append(f"X{name}cg {' '.join(nets[p] for p in ports)} {cell}\n")
        for i in range(stages):
            sn = {"IN": f"{name}s", "INB": f"{name}sb", "OUT": f"{name}o{i}", "OUTB": f"{name}ob{i}",
                  "phi0": f"{name}p0", "phi2": clk, "phi3": f"{name}p3", "VPWR": "vpwr", "VGND": "0",
                  "VPB": "vpwr", "VNB": "0"}
            deck.append(instance(f"{name}st{i}", ref, {p.lower(): n for p, n in sn.items()}, REF_PORTS)
                        + f"C{name}o{i} {name}o{i} 0 {WIRE_CAP}\nC{name}ob{i} {name}ob{i} 0 {WIRE_CAP}\n")
        vecs += [f"{name}o0", f"{name}ob0", f"{name}o{stages - 1}", f"{name}ob{stages - 1}"]
    deck.append(f"Vvpwr vpwr 0 {vdd}\n")
    workdir.mkdir(parents=True, exist_ok=True)
    dat = workdir / "group.dat"
    ctl = ["set wr_singlescale", "set wr_vecnames", "option numdgt=6", f"tran {period / 400:.4e} {(cycles + 0.5) * period:.4e}"]
    allv = vecs + curs
    for j in range(0, len(allv), 16):
        ctl.append(f"wrdata {workdir / ('group_%d.dat' % (j // 16))} " + " ".join(allv[j:j + 16]))
    deck.append(ngspice_env.SOLVER + ".control\n" + "\n".join(ctl) + "\nquit\n.endc\n.end\n")
    rc, _ = ngspice_env.run_batch("".join(deck), workdir / "group.cir", "group_*.dat")
    files = sorted(workdir.glob("group_*.dat"))
    if rc or not files:
        raise StaticBenchError(f"ngspice failed ({workdir / 'ngspice.log'})")
    d = {}
    for f in files:
        with open(f) as fh:
            header = [h.lower() for h in fh.readline().split()]
        raw = np.loadtxt(f, skiprows=1)
        d.update({h: raw[:, i] for i, h in enumerate(header)})
    t = d["time"]
    steady = (t >= 2 * period) & (t <= cycles * period)
    out = {"cell": cell, "corner": cfg["name"], "freq_MHz": mhz, "stages": stages, "configs": {}}
    for name, g in configs.items():
        e = {}
        for v, i in [(f"{name}p{k}", f"i(v{name}p{k})") for k in (0, 2, 3)] + \
                    [(f"{name}s", f"i(v{name}s)"), (f"{name}sb", f"i(v{name}sb)")] + \
                    ([(f"{name}vpwr", f"i(v{name}vpwr)")] if g is not None else []):
            e[v[len(name):]] = float(np.trapezoid(-d[v][steady] * d[i][steady], t[steady]) / (cycles - 2)) * 1e15
        e["total"] = sum(e.values())
        wrong = 0
        if g != 0:
            for n in range(2, cycles):
                tm = n * period + 3 * period / 8
                want = bits[n - 1]
                for s in (0, stages - 1):
                    vo = float(np.interp(tm, t, d[f"{name}o{s}"]))
                    vb = float(np.interp(tm, t, d[f"{name}ob{s}"]))
                    ok = (vo >= HIGH_FRACTION * vdd and vb <= LOW_FRACTION * vdd) if want else \
                         (vb >= HIGH_FRACTION * vdd and vo <= LOW_FRACTION * vdd)
                    wrong += not ok
        out["configs"][name] = {"energy_per_cycle_fJ": {k: round(v, 2) for k, v in e.items()},
                                "stage_outputs_wrong": wrong if g != 0 else None}
    c = out["configs"]
    out["saved_fJ_per_cycle"] = round(c["gate1"]["energy_per_cycle_fJ"]["total"] - c["gate0"]["energy_per_cycle_fJ"]["total"], 2)
    out["gate_overhead_fJ_per_cycle"] = round(c["gate1"]["energy_per_cycle_fJ"]["total"] - c["direct"]["energy_per_cycle_fJ"]["total"], 2)
    return out
