"""The chain bench: every BN stage judged between extracted stages of the library, never between ideal
or schematic ones (a schematic stage restores a full level whatever it is fed, so it hides a level that
sinks from one extracted stage to the next).

A bench is a pipeline of stages, each on its own copies of the power-clock phases it uses:

    per dual-rail input: ideal source (phase-shaped pulses of the data bits)
        -> DRIVERS stages of the library's extracted BN_BUF_1 (R+C, renamed REF_BUF)
    -> the cell under test: `depth` stages of it in a row (1 in the function bench, CHAIN_DEPTH in
       the chain of itself that the buffers also run)
    -> LOADS stages of the extracted BN_BUF_1

Stage j of the pipeline (j = 0 is the first driver) runs on phase (SOURCE + 1 + j) mod 4 as its phi0,
with phi2/phi3 two and three phases on; the source is on phase SOURCE, chosen so that the cell under test
is on phase 0.  Every stage's OUT/OUTB carries its design load (cell.toml `drive_load_fF` of wire per
rail) besides the next stage's inputs.  A stage's own phase sources give its energy per cycle per phi pin.

Checks, per stage and checked data vector n (after the warm-up vectors, warmup(); the last vector has no
model sample):
OUT/OUTB sampled mid phi0-plateau read the expected levels (>= 90 % / <= 10 % of VDD), and the bootstrap
node of the side delivering '0' is discharged (<= 10 % of VDD) when phi0 starts rising.  Reported per
stage: OUT high (min) and low (max), the delivering side's bootstrap precharge (its level when phi0
starts rising, min) and peak on the plateau (min and max), and the energy per cycle of each phi pin.
The chain passes when every stage does; the cell's bootstrap peak must also exceed VDD.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import library
from .energy import per_cycle
from .netlist import NetlistError, Subckt, read_subckt
from .stimulus import phase_pulse_pwl

# a '1' must reach 90 % of VDD, a '0' stay below 10 %
HIGH_FRACTION, LOW_FRACTION = 0.9, 0.1
REFERENCE_CELL = "BN_BUF_1"
REF_NAME = "REF_BUF"
REF_PORTS = ("IN", "INB", "OUT", "OUTB", "phi0", "phi2", "phi3", "VPWR", "VGND", "VPB", "VNB")
DRIVERS, LOADS = 2, 2        # extracted stages before each input and after the output
CHAIN_DEPTH = 16             # a buffer's chain of itself
WARMUP_VECTORS = 4           # not checked: every rail of the pipeline carries a '1' once (warmup())
PHASE_PINS = ("phi0", "phi2", "phi3")
PHASE_OFFSET = {"phi0": 0, "phi2": 2, "phi3": 3}


class ChainError(RuntimeError):
    pass


@dataclass(frozen=True)
class Surroundings:
    """What surrounds the cell under test.  reference: "extracted" (the library's Magic netlist of
    BN_BUF_1, the bench), "schematic" (cells/BN_BUF_1/BN_BUF_1.spice: the bench before the chain
    bench, kept to show what it missed) or the path of a netlist with a .subckt BN_BUF_1 (a circuit
    variant judged among stages of itself, yoboot.sweep.buf_variants); wire_F: the wire per rail on the surrounding stages' outputs,
    None for BN_BUF_1's design load.  The cell under test carries its own design load (or the load
    asked for)."""
    reference: str = "extracted"
    drivers: int = DRIVERS
    loads: int = LOADS
    wire_F: float | None = None


CHAIN = Surroundings()
# the function bench as it was before the chain bench: schematic drivers and loads, 3 fF of wire
SCHEMATIC = Surroundings("schematic", drivers=1, loads=2, wire_F=3e-15)


def design_load_F(cell: str, facts: dict | None = None) -> float:
    """Wire per output rail the cell is sized for (drive_load_fF of its facts, cells/<cell>/cell.toml by
    default), in farads."""
    facts = library.facts(cell) if facts is None else facts
    if "drive_load_fF" not in facts:
        raise ChainError(f"{cell}: its facts give no drive_load_fF (the design load)")
    return float(facts["drive_load_fF"]) * 1e-15


def reference_stage(kind: str = "extracted") -> tuple[str, Subckt]:
    """The surrounding stage, BN_BUF_1 renamed REF_BUF (so a cell under test named BN_BUF_1, a damaged
    copy, say, cannot stand in for it): its netlist text and ports."""
    if kind == "extracted":
        path = library.BUILD / "ext" / f"{REFERENCE_CELL}.pex.spice"
        if not path.exists():
            raise ChainError(f"no extracted {REFERENCE_CELL} ({path}): run `make signoff` first")
    elif kind == "schematic":
        path = library.schematic(REFERENCE_CELL)
    else:
        path = Path(kind)
        if not path.is_file():
            raise ChainError(f"reference stage {kind!r}: extracted, schematic or a netlist file")
    text = path.read_text()
    text = re.sub(rf"^(\.subckt\s+){REFERENCE_CELL}\b", rf"\g<1>{REF_NAME}", text, flags=re.M | re.I)
    text = re.sub(rf"^(\.ends)\s+{REFERENCE_CELL}\b", rf"\1 {REF_NAME}", text, flags=re.M | re.I)
    sub = read_subckt(path, REFERENCE_CELL)
    return text, Subckt(REF_NAME, sub.ports, sub.devices)


def instance(name: str, subckt: Subckt, nets: dict, required, model: str | None = None) -> str:
    """X-line of `subckt` with its ports connected by name (case-insensitive) to nets[port.lower()]."""
    want = {r.lower() for r in required}
    have = {p.lower() for p in subckt.ports}
    if want != have:
        raise NetlistError(f".subckt {subckt.name} ports {subckt.ports}: missing {sorted(want - have)}, "
                           f"unexpected {sorted(have - want)}")
    return f"X{name} " + " ".join(nets[p.lower()] for p in subckt.ports) + f" {model or subckt.name}\n"


@dataclass
class Stage:
    name: str                  # instance name inside the bench (X<prefix><name>)
    role: str                  # "driver", "cell" or "load"
    subckt: Subckt
    position: int              # pipeline position j
    inputs: dict               # input port (lower case) -> net
    out: str
    outb: str
    boot: tuple                # bootstrap nodes in the subcircuit: OUT's side, OUTB's side
    load_F: float
    expected: list             # per data vector: OUT's bit, None where not checked
    ports: tuple = REF_PORTS   # the ports the instance must have


@dataclass
class Pipeline:
    prefix: str
    stages: list
    source_phase: int
    sources: list = field(default_factory=list)   # (net, netb, bits) per dual-rail input

    def phase(self, st: Stage) -> int:
        return (self.source_phase + 1 + st.position) % 4

    def phi0_start(self, st: Stage, n: int, period: float) -> float:
        """When stage st's phi0 starts rising with data vector n."""
        return n * period + (self.source_phase + 1 + st.position) * period / 4

    def node(self, st: Stage, net: str) -> str:
        """Bench-level name of a node of stage st's subcircuit."""
        return f"x{self.prefix}{st.name}.{net}".lower()

    def clock(self, st: Stage, pin: str) -> str:
        return f"{self.prefix}{st.name}_{pin}"

    def port_nets(self, st: Stage) -> dict:
        """Stage st's port (lower case) -> bench net: its inputs, outputs, own phase sources, supplies."""
        return {"out": st.out, "outb": st.outb, "vpwr": "vpwr", "vgnd": "0", "vpb": "vpwr", "vnb": "0",
                **st.inputs, **{pin: self.clock(st, pin) for pin in PHASE_PINS}}

    def cycle_shift(self, st: Stage) -> int:
        """Whole cycles between a vector's source pulse and stage st's phi0 pulse of it."""
        return (self.source_phase + 1 + st.position) // 4

    def last_time(self, vectors: int, period: float) -> float:
        """End of the plateau of the last stage's last vector."""
        return max(self.phi0_start(st, vectors - 1, period) for st in self.stages) + period / 2


def warmup(spec) -> list[tuple]:
    """The vectors a bench starts with, not checked: all ones, all zeros, then one giving OUT = 1 and one
    giving OUT = 0, so every input rail, every output rail of the cell and every rail of the buffers
    around it has carried a '1' and been returned to 0 by its power clock.  Before that a rail that has
    never been driven holds no level: every node starts at 0 V and the clocks' coupling lifts a floating
    '0' rail to ~0.2 V until its first '1'."""
    k = len(spec.pairs)
    return [(1,) * k, (0,) * k] + [tuple(spec.vector_with_output(f)[i] for i in spec.inputs) for f in (1, 0)]


def defined(expected: list, fill: int = WARMUP_VECTORS) -> list:
    """The bits a stage's output is checked on: after the first `fill` vectors, from the vector after both
    of its rails have carried a '1' (the warm-up sees to that for the library's cells)."""
    out, seen = [], set()
    for n, e in enumerate(expected):
        out.append(e if n >= fill and seen == {0, 1} else None)
        if e is not None:
            seen.add(e)
    return out


def build(prefix: str, subckt: Subckt, spec, vectors: list, cell_expected: list, *, depth: int = 1,
          surroundings: Surroundings = CHAIN, cell_load_F: float | None = None) -> Pipeline:
    """The pipeline around `subckt` (the cell under test, facts `spec`): drivers per input pair, `depth`
    stages of the cell, loads; cell_load_F is the wire per rail on the cell's stages (default its design
    load, from the library's cell.toml).  cell_expected[n] is the cell's OUT bit for data vector n (None: not
    checked); deeper copies of a one-input cell apply its logic again."""
    if depth > 1 and len(spec.pairs) != 1:
        raise ChainError(f"{spec.name}: a chain of itself needs a one-input cell, it has {len(spec.pairs)}")
    s = surroundings
    ref_load = s.wire_F if s.wire_F is not None else design_load_F(REFERENCE_CELL)
    load = cell_load_F if cell_load_F is not None else design_load_F(spec.name)
    _, ref = reference_stage(s.reference)
    p = Pipeline(prefix, [], source_phase=(-(s.drivers + 1)) % 4)
    cell_inputs = {}
    for i, (true, comp) in enumerate(spec.pairs):
        bits = [v[i] for v in vectors]
        net = f"{prefix}s{i}"
        p.sources.append((net, net + "b", bits))
        for m in range(s.drivers):
            out = f"{prefix}d{i}_{m}"
            p.stages.append(Stage(f"d{i}_{m}", "driver", ref, m, {"in": net, "inb": net + "b"}, out, out + "b",
                                  ("BOOT", "BOOTB"), ref_load, defined(bits[:-1] + [None])))
            net = out
        cell_inputs[true.lower()], cell_inputs[comp.lower()] = net, net + "b"
    raw = list(cell_expected)
    for k in range(depth):
        out = f"{prefix}u{k}"
        p.stages.append(Stage(f"u{k}", "cell", subckt, s.drivers + k, cell_inputs, out, out + "b",
                              tuple(spec.bootstrap_nodes), load, defined(raw), tuple(spec.pins)))
        if k + 1 < depth:      # the next copy reads this one's output
            cell_inputs = {spec.pairs[0][0].lower(): out, spec.pairs[0][1].lower(): out + "b"}
            raw = [None if e is None else spec.evaluate({spec.inputs[0]: e}) for e in raw]
    net = f"{prefix}u{depth - 1}"
    for m in range(s.loads):
        out = f"{prefix}l{m}"
        # a buffer stage passes its input on
        p.stages.append(Stage(f"l{m}", "load", ref, s.drivers + depth + m, {"in": net, "inb": net + "b"},
                              out, out + "b", ("BOOT", "BOOTB"), ref_load, p.stages[-1].expected))
        net = out
    return p


def deck(p: Pipeline, period: float, vdd: float, shape: str = "trapezoid") -> str:
    """Sources, stage instances and loads of one pipeline (the models and subcircuits come from the
    caller's deck).  Nets: VPWR `vpwr`, ground `0`; {prefix}p0..3 are unloaded copies of the phases,
    whose voltages the energy integrals read."""
    vectors = len(p.sources[0][2])
    cycles = int(np.ceil(p.last_time(vectors, period) / period)) + 1
    clock_bits = [1] * cycles
    pre = p.prefix
    lines = [f"* pipeline {pre}: {', '.join(st.name for st in p.stages)}\n"]
    for k in range(4):
        lines.append(f"V{pre}p{k} {pre}p{k} 0 PWL({phase_pulse_pwl(clock_bits, period, k, vdd, shape=shape)})\n")
    for net, netb, bits in p.sources:
        lines.append(f"V{net} {net} 0 PWL({phase_pulse_pwl(bits, period, p.source_phase, vdd, shape=shape)})\n")
        lines.append(f"V{netb} {netb} 0 PWL("
                     f"{phase_pulse_pwl(bits, period, p.source_phase, vdd, invert=True, shape=shape)})\n")
    for st in p.stages:
        nets = p.port_nets(st)
        for pin in PHASE_PINS:
            ph = (p.phase(st) + PHASE_OFFSET[pin]) % 4
            lines.append(f"V{nets[pin]} {nets[pin]} 0 PWL({phase_pulse_pwl(clock_bits, period, ph, vdd, shape=shape)})\n")
        lines.append(instance(f"{pre}{st.name}", st.subckt, nets, st.ports))
        lines.append(f"C{st.out} {st.out} 0 {st.load_F:.4g}\nC{st.outb} {st.outb} 0 {st.load_F:.4g}\n")
    return "".join(lines)


def vectors_to_save(p: Pipeline) -> list[str]:
    """ngspice vectors the analysis reads: each stage's outputs, bootstrap nodes and phase currents,
    and the bench's phase voltages."""
    v = [f"{p.prefix}p{k}" for k in range(4)]
    for st in p.stages:
        v += [st.out, st.outb, p.node(st, st.boot[0]), p.node(st, st.boot[1])]
        v += [f"i(v{p.clock(st, pin)})" for pin in PHASE_PINS]
    return [x.lower() for x in v]


def sample(t, out, outb, boot, bootb, t0: float, period: float, bit: int, peak_from: float = 0.25):
    """One stage's figures for one vector whose phi0 starts rising at t0: OUT and OUTB mid phi0-plateau,
    the expected '1' and '0' of them (by `bit`), the delivering side's bootstrap node at t0 (its precharge)
    and its peak from t0 + peak_from periods to the plateau's end, and the other side's node at t0."""
    tm = t0 + 3 * period / 8
    v_out, v_outb = float(np.interp(tm, t, out)), float(np.interp(tm, t, outb))
    hi, lo = (v_out, v_outb) if bit else (v_outb, v_out)
    on, off = (boot, bootb) if bit else (bootb, boot)
    win = (t >= t0 + peak_from * period) & (t <= t0 + period / 2)
    return (v_out, v_outb, hi, lo, float(np.interp(t0, t, on)), float(on[win].max()),
            float(np.interp(t0, t, off)))


def levels_hold(high: float, low: float, off_side_boot: float, vdd: float) -> bool:
    """A '1' at >= 90 % of VDD, a '0' at <= 10 %, the '0' side's bootstrap node discharged (<= 10 %) when
    phi0 starts rising: a node left between the rails means its precharge and discharge networks conduct
    together (a wrong literal in a network), even where the output happens to read right."""
    return high >= HIGH_FRACTION * vdd and low <= LOW_FRACTION * vdd and off_side_boot <= LOW_FRACTION * vdd


def analyse_stage(p: Pipeline, st: Stage, wave, t, period: float, vdd: float, vectors: int) -> dict:
    """Per-stage figures from waveforms wave(vector name) -> array over times t."""
    out, outb = wave(st.out), wave(st.outb)
    boot, bootb = wave(p.node(st, st.boot[0])), wave(p.node(st, st.boot[1]))
    highs, lows, pre, peaks, gains, offs, bad = [], [], [], [], [], [], []
    for n, e in enumerate(st.expected[:vectors]):
        if e is None:
            continue
        v_out, v_outb, hi, lo, v_pre, peak, v_off = sample(t, out, outb, boot, bootb,
                                                             p.phi0_start(st, n, period), period, e)
        for acc, v in ((highs, hi), (lows, lo), (pre, v_pre), (offs, v_off), (peaks, peak),
                       (gains, (peak - v_pre) / vdd)):
            acc.append(v)
        if not levels_hold(hi, lo, v_off, vdd):
            bad.append({"stage": st.name, "vector": n, "expected": f"{e}{1 - e}",
                        "OUT_V": round(v_out, 4), "OUTB_V": round(v_outb, 4), "off_side_boot_V": round(v_off, 4)})
    if not highs:
        raise ChainError(f"stage {st.name}: no checked vector")
    # whole cycles over the same data vectors for every stage (after the warm-up, to the last but one),
    # shifted by the stage's place in the pipeline, so the stages' energies compare
    shift = p.cycle_shift(st)
    energy = {pin: per_cycle(t, wave(f"{p.prefix}p{(p.phase(st) + PHASE_OFFSET[pin]) % 4}"),
                             wave(f"i(v{p.clock(st, pin)})"), period, WARMUP_VECTORS + shift,
                             vectors - 1 + shift)
              for pin in PHASE_PINS}
    energy["total"] = sum(energy.values())
    return {
        "stage": st.name, "role": st.role, "cell": st.subckt.name, "phase": p.phase(st),
        "load_fF": round(st.load_F * 1e15, 3), "checked": len(highs), "pass": not bad,
        "out_high_min_V": round(min(highs), 4), "out_low_max_V": round(max(lows), 4),
        "boot_precharge_min_V": round(min(pre), 4), "boot_precharge_max_V": round(max(pre), 4),
        "boot_peak_min_V": round(min(peaks), 4), "boot_peak_max_V": round(max(peaks), 4),
        "boot_gain_min": round(min(gains), 4), "off_side_boot_max_V": round(max(offs), 4),
        "energy_per_cycle_fJ": {k: round(v * 1e15, 3) for k, v in energy.items()},
        "mismatches": bad[:5], "mismatch_count": len(bad),
    }


def analyse(p: Pipeline, wave, t, period: float, vdd: float, vectors: int) -> dict:
    """Every stage's figures and the chain's verdict: passes when every stage reads its levels and the
    cell's bootstrap nodes peak above VDD."""
    stages = [analyse_stage(p, st, wave, t, period, vdd, vectors) for st in p.stages]
    cell = [s for s in stages if s["role"] == "cell"]
    first_bad = next((s["stage"] for s in stages if not s["pass"]), None)
    boot_ok = min(s["boot_peak_min_V"] for s in cell) > vdd
    return {"stages": stages, "chain_pass": first_bad is None, "first_failing_stage": first_bad,
            "bootstrap_pass": boot_ok, "pass": first_bad is None and boot_ok}
