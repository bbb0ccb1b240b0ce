"""Timing characterisation of a BN stage with ngspice: phi0->OUT/OUTB arcs, setup/hold of every
input rail and input capacitances, for any cell (pins and logic from the cell's facts).

One ngspice process per corner (models parsed once; grid points change `.param`s with
`alterparam` + `reset`).  Bench: four trapezoidal power clocks, 90 degrees apart, each phase
(rise, hold, fall, idle) one ramp time long, so the period is 4 x ramp; every input rail is driven
like the output of a phi3-phased previous stage (a pulse shaped like phi3, or held low).  An arc
uses the first input vector giving its output; a setup/hold search moves one rail's pulse with
the other inputs set so that the output follows that input (cellspec.sensitising).
Measurements are taken in the third cycle, after start-up.

    python -m yoboot.charact.timing cells/BN_BUF_1/BN_BUF_1.spice --corner tt_025C_1v80 \
        -o build/charact/BN_BUF_1.tt_025C_1v80.json
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import cellspec, ngspice_env
from .answers import AnswerError, check_boundary, check_step
from .corners import CORNERS as ALL_CORNERS, LIBERTY_CORNERS, model_lib

# name: (model section, temperature C, VDD), from the one corner table
CORNERS = {n: (c["section"], c["temp"], c["vdd"]) for n, c in ALL_CORNERS.items() if n in LIBERTY_CORNERS}
# phi0 ramp time (0-100 %) per corner, the period being 4 ramps: the grid stays inside the
# frequency range where the extracted cell passes the function bench (tt up to 35 MHz -> ramps of
# 7.1 ns and more; ss_100C_1v80 up to 25 MHz -> 10 ns and more).
RAMPS_NS = {"tt_025C_1v80": (8.0, 12.0, 16.0), "ss_100C_1v80": (10.0, 14.0, 20.0)}
LOADS_PF = (0.002, 0.005, 0.010)  # load on OUT and on OUTB (a next stage's inputs are ~0.7 fF)
CYCLE = 3                         # measured cycle (1-based): the first ones charge internal nodes
# Liberty slews are 20-80 %; a linear ramp's 20-80 % time is 0.6 of its 0-100 % time.
SLEW_PER_RAMP = 0.6
# A late/short input "fails" when the output's peak drops >10 % or its delay grows >10 %.
PASS_PEAK, PASS_DELAY = 0.9, 1.1
# setup/hold resolution: a search (yoboot.charact.search) halves its range this many times
BISECT_STEPS = 8

SUPPLY_NODES = {"VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}


def _node(pin: str) -> str:
    """Bench node of a cell port."""
    if pin.upper() in SUPPLY_NODES:
        return SUPPLY_NODES[pin.upper()]
    if pin.lower().startswith("phi"):
        return "p" + pin[3:]
    if pin.upper() in ("OUT", "OUTB"):
        return pin.lower()
    return "i_" + pin.lower()


class CharactError(Exception):
    pass


def subckt_ports(netlist: Path) -> tuple[str, list[str]]:
    """Name and port order of the first .subckt in `netlist` (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            return tok[1], [t for t in tok[2:] if "=" not in t]
    raise CharactError(f"{netlist}: no .subckt")


def bench_deck(netlist: Path, corner: str, spec: cellspec.CellSpec) -> str:
    section, temp, vdd = CORNERS[corner]
    name, ports = subckt_ports(netlist)
    if {p.lower() for p in ports} != {p.lower() for p in spec.pins}:
        raise CharactError(f"{netlist}: ports {ports} are not the cell's pins {spec.pins}")
    nodes = [_node(p) for p in ports]
    tr = "{tr}"
    clocks = "\n".join(
        f"V{k} p{k} 0 PULSE(0 {{vdd}} {{{d}*tr}} {tr} {tr} {tr} {{4*tr}})"
        for k, d in ((3, 0), (0, 1), (1, 2), (2, 3)))
    # every input rail is a pulse shaped like phi3 (a previous stage's output), of height vin_<pin>,
    # delayed by tdin_<pin> and lasting pwin_<pin> at its top
    params, inputs = [], []
    for pin in spec.input_pins:
        q = pin.lower()
        params.append(f"vin_{q}=0 tdin_{q}=0 pwin_{q}=0.5n")
        inputs.append(f"VI_{q} {_node(pin)} 0 PULSE(0 {{vin_{q}}} {{tdin_{q}}} {tr} {tr} {{pwin_{q}}} {{4*tr}})")
    return f"""* yoboot timing bench {name} {corner}
.param vdd={vdd} tr=0.5n cl=0.002p {' '.join(params)}
.lib {model_lib()} {section}
.include {Path(netlist).resolve()}
.temp {temp}
.options savecurrents=0
Vvdd vpwr 0 {{vdd}}
{clocks}
{chr(10).join(inputs)}
XDUT {' '.join(nodes)} {name}
CL1 out 0 {{cl}}
CL2 outb 0 {{cl}}
{ngspice_env.SOLVER}.end
"""


class Ngspice:
    """An interactive ngspice (pipe mode) on one deck; commands are answered up to a marker line."""

    MARK = "YB_CMD_DONE"

    def __init__(self, deck: str, workdir: Path):
        workdir.mkdir(parents=True, exist_ok=True)
        self.deck_path = (workdir / "bench.spice").resolve()
        self.deck_path.write_text(deck)
        # the process holds one of this Python process's ngspice slots until close()
        self._slot = ngspice_env.slot()
        self._slot.__enter__()
        try:
            self.p = subprocess.Popen(["ngspice", "-p", str(self.deck_path)], stdin=subprocess.PIPE,
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                      bufsize=1, cwd=workdir, env=ngspice_env.env())
        except BaseException:
            self._slot.__exit__(None, None, None)
            raise
        self.log: list[str] = []
        self.cmd("echo started")

    def cmd(self, *lines: str) -> str:
        self.p.stdin.write("\n".join(lines) + f"\necho {self.MARK}\n")
        self.p.stdin.flush()
        out = []
        while True:
            line = self.p.stdout.readline()
            if not line:
                raise CharactError("ngspice exited:\n" + "".join(self.log[-40:] + out))
            if line.strip() == self.MARK:
                break
            out.append(line)
        self.log += out
        return "".join(out)

    def close(self):
        # quit and read ngspice's last output to its end (waiting without reading could stall on a
        # full pipe); no time limit: the results are in by now and only the process is left
        if self.p.poll() is None:
            out, _ = self.p.communicate("quit\n")
            self.log.append(out)
        if self._slot:
            self._slot.__exit__(None, None, None)
            self._slot = None


@dataclass(frozen=True)
class Point:
    ramp_ns: float
    load_pf: float
    out: str                   # the output that goes high: OUT (F = 1) or OUTB (F = 0)
    vector: tuple              # ((true input, 0/1), ...): the dual-rail input values
    pin: str | None = None     # the input rail whose pulse is delayed / shortened
    tdin_ns: float = 0.0       # its pulse delay (setup search)
    hold_cut_ns: float = 0.0   # its pulse shortened by this (hold search)


def _meas(text: str) -> dict[str, float | None]:
    vals: dict[str, float | None] = {}
    for m in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", text, re.M):
        vals[m.group(1)] = float(m.group(2))
    for m in re.finditer(r"measure\s+(\w+)\s+\w+\(\w+\)\s*:", text):
        vals.setdefault(m.group(1).lower(), None)
    return vals


def simulate(ng: Ngspice, vdd: float, pt: Point, spec: cellspec.CellSpec) -> dict:
    """One transient; returns delays/transitions (ns), output peak (V) and, per input pin, the
    charge its source delivers over the rise and plateau (pC)."""
    tr = pt.ramp_ns
    values = dict(pt.vector)
    node = pt.out.lower()
    per = 4 * tr
    t0 = (CYCLE - 1) * per  # start of the measured cycle (phi3 starts rising)
    t_hold = t0 + 2 * tr     # phi0 reaches its top; falls are counted from here
    alters = [f"alterparam tr={tr}n", f"alterparam cl={pt.load_pf}p"]
    for true, comp in spec.pairs:
        for pin, high in ((true, values[true]), (comp, 1 - values[true])):
            q = pin.lower()
            delayed = pin == pt.pin
            alters += [f"alterparam vin_{q}={vdd if high else 0.0}",
                       f"alterparam tdin_{q}={pt.tdin_ns if delayed else 0.0}n",
                       f"alterparam pwin_{q}={tr - (pt.hold_cut_ns if delayed else 0.0)}n"]
    ng.cmd(*alters, "reset")
    out = ng.cmd(
        f"tran {tr / 50}n {t0 + per * 1.2}n",  # tr/200 gave the same delays to 0.0002 ns, 30 % slower
        f"meas tran v0 find v({node}) at={t0}n",
        f"meas tran dr trig v(p0) val={vdd / 2} rise=1 td={t0}n targ v({node}) val={vdd / 2} rise=1 td={t0}n",
        f"meas tran trr trig v({node}) val={0.2 * vdd} rise=1 td={t0}n targ v({node}) val={0.8 * vdd} rise=1 td={t0}n",
        f"meas tran df trig v(p0) val={vdd / 2} fall=1 td={t_hold}n targ v({node}) val={vdd / 2} fall=1 td={t_hold}n",
        f"meas tran tff trig v({node}) val={0.8 * vdd} fall=1 td={t_hold}n targ v({node}) val={0.2 * vdd} fall=1 td={t_hold}n",
        f"meas tran pk max v({node}) from={t0}n to={t0 + per}n",
        *(f"meas tran q_{p.lower()} integ i(VI_{p.lower()}) from={t0}n to={t0 + 2 * tr}n" for p in spec.input_pins),
    )
    m = _meas(out)
    res = {k: (m.get(v) * 1e9 if m.get(v) is not None else None)
           for k, v in (("dr", "dr"), ("tr", "trr"), ("df", "df"), ("tf", "tff"))}
    res["peak"] = m.get("pk")
    # an output still high from the previous cycle has not recovered: its edges are not this cycle's
    if m.get("v0") is None or m["v0"] > 0.2 * vdd:
        res.update(dr=None, tr=None, df=None, tf=None)
    res["qin_pc"] = {p: (-m[f"q_{p.lower()}"] * 1e12 if m.get(f"q_{p.lower()}") is not None else None)
                     for p in spec.input_pins}
    return res


def arc_point(spec: cellspec.CellSpec, ramp_ns: float, load_pf: float, out: str) -> Point:
    """phi0 -> `out` arc: the first input vector whose F makes `out` the output that goes high."""
    vec = spec.vector_with_output(1 if out == "OUT" else 0)
    return Point(ramp_ns, load_pf, out, tuple(vec.items()))


def constraint_point(spec: cellspec.CellSpec, pin: str, ramp_ns: float, load_pf: float) -> Point:
    """`pin`'s rail high (its true input 1 for the true rail, 0 for the complement), the other
    inputs set so that F follows this input; the output that goes high is the one it selects."""
    true = next(t for t, c in spec.pairs if pin in (t, c))
    vec = {**spec.sensitising(true), true: 1 if pin == true else 0}
    vec = {t: vec[t] for t in spec.inputs}
    out = "OUT" if spec.evaluate(vec) else "OUTB"
    return Point(ramp_ns, load_pf, out, tuple(vec.items()), pin)


def _passes(r, nominal) -> bool:
    return (r["peak"] is not None and r["peak"] >= PASS_PEAK * nominal["peak"]
            and r["dr"] is not None and r["dr"] <= PASS_DELAY * nominal["dr"])


def bisect(fn, lo: float, hi: float, steps: int) -> tuple[float, float | None]:
    """The search: the largest x in [lo, hi] with fn(x) true, given fn(lo) true (monotone), to (hi - lo) /
    2**steps; returns (x, the failing point one step past it), or (hi, None) when all of the range passes."""
    if fn(hi):
        return hi, None
    for _ in range(steps):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if fn(mid) else (lo, mid)
    return lo, hi


def constraint_step(ramp: float, bisect_steps: int = BISECT_STEPS) -> dict:
    """The resolution of the setup and hold searches at clock ramp `ramp` (ns): the late-data search spans
    two ramps, the early-leaving one a ramp."""
    return {"setup": 2 * ramp / 2 ** bisect_steps, "hold": ramp / 2 ** bisect_steps}


def characterise(netlist: Path, corner: str, workdir: Path, ramps=None, loads=LOADS_PF,
                 bisect_steps: int = BISECT_STEPS, facts: dict | None = None, answer: dict | None = None) -> dict:
    """Arc tables, setup/hold and input capacitance of the cell in `netlist`; its pins and logic
    come from `facts` (default: the library's cells/<cell>/cell.toml).  answer: the committed search
    answer of the setup/hold values (yoboot.charact.answers, kind "constraints"), checked at its boundary
    and used; None: they are searched here by bisection (the search, yoboot.charact.search)."""
    t_start = time.time()
    ramps = ramps or RAMPS_NS[corner]
    name, _ = subckt_ports(netlist)
    spec = _spec(name, facts)
    vdd = CORNERS[corner][2]
    ramp, load = ramps[len(ramps) // 2], loads[len(loads) // 2]
    step = constraint_step(ramp, bisect_steps)
    if answer is not None:      # a malformed answer is refused before anything is simulated
        _well_formed(answer, spec.input_pins, f"{name} at {corner}", step)
    ng = Ngspice(bench_deck(netlist, corner, spec), workdir)
    cache: dict[Point, dict] = {}

    def sim(pt: Point) -> dict:
        # the rail named in `pin` matters only when its pulse is moved
        if pt.tdin_ns == 0 and pt.hold_cut_ns == 0:
            pt = Point(pt.ramp_ns, pt.load_pf, pt.out, pt.vector)
        if pt not in cache:
            cache[pt] = simulate(ng, vdd, pt, spec)
        return cache[pt]

    try:
        arcs, arc_vectors = {}, {}
        for out in ("OUT", "OUTB"):
            tables = {k: [[0.0] * len(loads) for _ in ramps] for k in ("dr", "tr", "df", "tf")}
            arc_vectors[out] = dict(arc_point(spec, 0, 0, out).vector)
            for i, ramp_i in enumerate(ramps):
                for j, load_j in enumerate(loads):
                    r = sim(arc_point(spec, ramp_i, load_j, out))
                    for k in tables:
                        if r[k] is None:
                            raise CharactError(f"{name} {corner} {out} ramp={ramp_i}n load={load_j}p: "
                                               f"measurement {k} failed (peak {r['peak']} V)")
                        tables[k][i][j] = round(r[k], 5)
            arcs[out] = {"cell_rise": tables["dr"], "rise_transition": tables["tr"],
                         "cell_fall": tables["df"], "fall_transition": tables["tf"]}
        # setup/hold at the middle grid point (ramp, load): data arrives (50 %) before / leaves after phi0 50 %
        # rising
        constraints, input_cap = {}, {}
        for pin in spec.input_pins:
            base = constraint_point(spec, pin, ramp, load)
            nominal = sim(base)
            if not _passes(nominal, nominal):
                raise CharactError(f"{name} {corner}: nominal {pin} -> {base.out} run fails ({nominal})")
            # nominal: input 50 % rise at ramp/2, phi0 50 % rise at 1.5 ramp, input 50 % fall at 2.5 ramp;
            # a setup s has the data arrive ramp - s late, a hold h has it leave ramp - h early
            holds = {"setup": lambda s: _passes(sim(replace(base, tdin_ns=ramp - s)), nominal),
                     "hold": lambda h: _passes(sim(replace(base, hold_cut_ns=ramp - h)), nominal)}
            if answer is None:
                found = {}
                for kind, span in (("setup", 2 * ramp), ("hold", ramp)):
                    x, past = bisect(lambda v: holds[kind](ramp - v), 0.0, span, bisect_steps)
                    # unrounded: the grid points are binary fractions of the ramp, so the build checks the same points
                    found[kind] = {"holds": ramp - x, "fails": None if past is None else ramp - past}
            else:
                found = answer["pins"][pin]
                for kind in ("setup", "hold"):
                    check_boundary(f"{name} {pin} at {corner}: {kind} (ns)", holds[kind], found[kind]["holds"],
                                   found[kind]["fails"])
            constraints[pin] = {"setup": found["setup"]["holds"], "hold": found["hold"]["holds"],
                                "boundary": found, "step_ns": step,
                                "at_ramp_ns": ramp, "at_load_pf": load, "output": base.out,
                                "vector": dict(base.vector)}
            # input capacitance: charge into the rail over its rise and plateau, at the fastest,
            # lightest grid point, with the rail high and sensitising the output
            q = sim(constraint_point(spec, pin, ramps[0], loads[0]))["qin_pc"][pin]
            input_cap[pin] = round(q / vdd, 6)
    finally:
        ng.close()
    return {
        "cell": name, "corner": corner, "vdd": vdd, "temp": CORNERS[corner][1],
        "netlist": str(netlist), "cycle": CYCLE, "logic": spec.logic, "input_pins": spec.input_pins,
        "ramps_ns": list(ramps), "slews_ns": [round(SLEW_PER_RAMP * r, 5) for r in ramps],
        "loads_pf": list(loads), "arcs": arcs, "arc_vectors": arc_vectors, "constraints": constraints,
        "input_cap_pf": input_cap, "constraints_from": "search" if answer is None else "committed answer",
        "runtime_s": round(time.time() - t_start, 1),
    }


def _well_formed(answer: dict, pins, what: str, step: dict) -> None:
    """A committed setup/hold answer (answers.py) has every input pin, and each value's failing point one
    search step tighter (or none, where the search range ended without one)."""
    for pin in pins:
        found = answer.get("pins", {}).get(pin)
        if found is None:
            raise AnswerError(f"{what}: no committed setup/hold of {pin}: run `make search`")
        for kind in ("setup", "hold"):
            check_step(f"{what}: {pin} {kind}", found[kind], step[kind])


def _spec(name: str, facts: dict | None) -> cellspec.CellSpec:
    try:
        return cellspec.spec(name, facts)
    except cellspec.CellSpecError as e:
        raise CharactError(str(e)) from None


def measure_point(netlist: Path, corner: str, workdir: Path, ramp_ns: float, load_pf: float,
                  out: str = "OUT", facts: dict | None = None) -> dict:
    """One off-grid arc measurement, in the Liberty's terms (ns), with the arcs' input vector."""
    name, _ = subckt_ports(netlist)
    spec = _spec(name, facts)
    ng = Ngspice(bench_deck(netlist, corner, spec), workdir)
    try:
        r = simulate(ng, CORNERS[corner][2], arc_point(spec, ramp_ns, load_pf, out), spec)
    finally:
        ng.close()
    return {"cell_rise": r["dr"], "rise_transition": r["tr"], "cell_fall": r["df"], "fall_transition": r["tf"]}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("netlist", type=Path)
    ap.add_argument("--corner", choices=sorted(CORNERS), action="append")
    ap.add_argument("-o", "--output", type=Path, help="JSON (one corner) or directory (several)")
    ap.add_argument("--facts", type=Path, help="cell.toml-like facts (default cells/<cell>/cell.toml)")
    a = ap.parse_args(argv)
    facts = tomllib.loads(a.facts.read_text()) if a.facts else None
    corners = a.corner or sorted(CORNERS)
    name, _ = subckt_ports(a.netlist)
    # one ngspice per corner, run side by side
    with ThreadPoolExecutor(len(corners)) as pool:
        jobs = {c: pool.submit(characterise, a.netlist, c, Path("build/charact") / f"{name}.{c}", facts=facts) for c in corners}
    for corner, job in jobs.items():
        try:
            res = job.result()
        except CharactError as e:
            print("CHARACT ERROR:", e, file=sys.stderr)
            return 1
        out = a.output if (a.output and len(corners) == 1) else (a.output or Path("build/charact")) / f"{name}.{corner}.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(res, indent=1) + "\n")
        print(f"wrote {out} ({res['runtime_s']} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
