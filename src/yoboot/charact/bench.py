"""ngspice function bench for BNCRL cells: each cell between extracted stages of the library (chain.py).

One ngspice process per call: a single deck loads the models once and holds every requested
(cell, frequency, clock shape) bench side by side; one transient runs them all.  Each bench is a
pipeline of Magic-extracted stages (chain.py):
  per dual-rail input: ideal phase-shaped LFSR pulses -> two extracted BN_BUF_1 stages;
  all of them -> the cell under test (phi0) -> two extracted BN_BUF_1 stages,
each stage carrying its design load (cell.toml drive_load_fF of wire per rail) and judged alike, so a
level that sinks from one extracted stage to the next fails the bench.  The surrounding stages are the
library's extracted BN_BUF_1 renamed REF_BUF, never the netlist under test, so a damaged cell cannot be
masked by a damaged driver.  A buffer (logic = its input) also runs as a chain of CHAIN_DEPTH stages of
itself (chain_depth).  Every stage has its own phase sources, so its energy per cycle is integrated alone.
Pins, logic and bootstrap nodes come from the cell's facts (cellspec.py).  Expected outputs come
from the cell's Verilog model run in Icarus on the same vectors; the model must agree with the
cell's logic, and the sequence must cover every input combination and every previous/new output
pair (00 01 10 11) on checked cycles, or the bench refuses to run.
A stage passes when OUT/OUTB sampled mid phi0-plateau read the expected levels (>= 90 % / <= 10 % of
VDD) and the bootstrap node of the side delivering '0' is at a '0' level (<= 10 % VDD) when phi0 starts
rising (its pass device firmly off, no fight between networks); the bench passes when every stage does
and the cell's bootstrap peak exceeds VDD.
Gate-oxide stress of the cell (function bench) is measured per device as its rating means it
(oxide_stress below): Vgs and Vgd while the channel is formed, Vgb while it is not, judged against the
instance's own threshold over time (ngspice's BSIM4 vth, saved in the same transient).
"""
import argparse
import json
import sys
import tomllib
from pathlib import Path

import numpy as np

from .corners import CORNERS, corner as corner_cfg, model_lib
from . import cellspec, chain, ngspice_env
from .model import expected_samples
from .netlist import NetlistError, read_subckt
from .stimulus import CLOCK_SHAPES, CoverageError, input_vectors, require_coverage

REPO = Path(__file__).resolve().parents[3]
HIGH_FRACTION, LOW_FRACTION = chain.HIGH_FRACTION, chain.LOW_FRACTION
STEPS_PER_PERIOD = 200     # the transient's largest time step: a period / this


class BenchError(RuntimeError):
    pass


def is_buffer(spec) -> bool:
    """A one-input cell whose OUT is its input: it runs as a chain of itself too."""
    return len(spec.pairs) == 1 and all(spec.evaluate(v) == v[spec.inputs[0]] for v in spec.vectors())


def _cell_nets(p, st, subckt):
    """Bench-level vector name of each net of stage st's subcircuit (ports by their connection)."""
    ports = p.port_nets(st)
    port_names = {q.lower() for q in subckt.ports}
    nets = {}
    for dev in subckt.devices:
        for term in (dev.drain, dev.gate, dev.source, dev.bulk):
            low = term.lower()
            nets[term] = (ports[low] if low in port_names else p.node(st, term)).lower()
    return nets


def _vth_vector(instance, dev):
    """ngspice vector of the threshold (BSIM4 `vth`) of a device of subcircuit instance `instance` (e.g.
    xb0u0, bench 0's cell) over the transient.  A kit MOSFET is a subcircuit whose single M-instance is
    named m<model> (models_fet.spice), so X3 of bench 0's cell is m.xb0u0.x3.msky130_fd_pr__nfet_01v8_lvt;
    an M-line is the instance itself."""
    name = dev.name.lower()
    inner = f".m{dev.model.lower()}" if name.startswith("x") else ""
    return f"@m.{instance.lower()}.{name}{inner}[vth]"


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


def _require_checked_coverage(spec, vectors, p):
    """The vectors the cell's stage is checked on (chain.defined drops the first ones) must still cover
    every input combination and output transition."""
    st = next(s for s in p.stages if s.role == "cell")
    try:
        require_coverage([vectors[n] if e is not None else None for n, e in enumerate(st.expected)],
                         st.expected, len(spec.pairs), f"{spec.name}: checked ")
    except CoverageError as e:
        raise BenchError(str(e)) from None


def bench_vectors(spec, cycles):
    """A bench's input vectors: the warm-up (chain.warmup, not checked), then `cycles` LFSR vectors."""
    return chain.warmup(spec) + input_vectors(cycles, len(spec.pairs))


def cycles_covering(specs, candidates=(24, 32, 48, 64, 96, 128)):
    """Fewest LFSR cycles (from `candidates`) whose stimulus covers every cell on the vectors its stage is
    checked on (after the warm-up; the last vector has no model sample); run_corner checks it again on
    the Verilog model."""
    for n in candidates:
        ok = True
        for s in specs:
            vecs = bench_vectors(s, n)
            outs = chain.defined([s.evaluate(dict(zip(s.inputs, v))) for v in vecs[:-1]] + [None])
            try:
                require_coverage([v if o is not None else None for v, o in zip(vecs, outs)], outs, len(s.pairs))
            except CoverageError:
                ok = False
                break
        if ok:
            return n
    raise BenchError(f"no stimulus length up to {candidates[-1]} cycles covers every cell")


def _job(job):
    """(cell, netlist, verilog_model[, facts]) -> (cell, netlist, model, CellSpec, design load in F)."""
    cell, netlist, vmodel, *rest = job
    try:
        return (cell, netlist, vmodel, cellspec.spec(cell, rest[0] if rest else None),
                chain.design_load_F(cell, rest[0] if rest else None))
    except (cellspec.CellSpecError, chain.ChainError) as e:
        raise BenchError(str(e)) from None


def run_corner(cells, corner, freqs, cycles, workdir, vdd=None, shapes=("trapezoid",), depths=(1,),
               surroundings=chain.CHAIN, cell_load_F=None):
    """cells: list of (cell, netlist, verilog_model[, facts dict]); facts default to the library's
    cells/<cell>/cell.toml.  vdd overrides the corner's supply (clock and data swing, VPWR);
    shapes are the power-clock shapes (stimulus.CLOCK_SHAPES) to bench side by side in the same
    session; depths are how many stages of the cell stand in a row: 1 (the function bench) and/or a
    chain of itself (buffers only; other cells skip depths above 1);
    surroundings (chain.Surroundings) are the stages around the cell; cell_load_F replaces the cells'
    design loads (wire per rail on each of their stages).  Returns the result dict of this corner."""
    try:
        cfg = corner_cfg(corner)
    except KeyError as e:
        raise BenchError(str(e)) from None
    vdd = cfg["vdd"] if vdd is None else float(vdd)
    if vdd <= 0 or not shapes or any(sh not in CLOCK_SHAPES for sh in shapes):
        raise BenchError(f"need a positive supply and clock shapes from {CLOCK_SHAPES}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        ref_text, _ = chain.reference_stage(surroundings.reference)
    except chain.ChainError as e:
        raise BenchError(str(e)) from None
    benches, body, includes, stimuli = [], [], [], {}
    for cell, netlist, vmodel, spec, load in map(_job, cells):
        subckt = read_subckt(netlist, cell)
        vectors = bench_vectors(spec, cycles)
        expected = expected_samples(vmodel, spec, vectors, workdir / f"{cell}_model")
        combos, pairs = check_expected(spec, vectors, expected)
        # the model's sample c shows vector c-1; the last vector has no sample
        cell_expected = [None if "x" in e else int(e[0]) for e in expected[1:]] + [None]
        stimuli[cell] = {"inputs": spec.inputs, "vectors": ["".join(map(str, v)) for v in vectors],
                         "input_combinations": len(combos), "output_pairs": len(pairs)}
        if str(Path(netlist).resolve()) not in includes:
            includes.append(str(Path(netlist).resolve()))
        for freq in freqs:
            for shape in shapes:
                for depth in (d for d in depths if d == 1 or is_buffer(spec)):
                    idx = len(benches)
                    try:
                        p = chain.build(f"b{idx}", subckt, spec, vectors, cell_expected, depth=depth,
                                        surroundings=surroundings,
                                        cell_load_F=load if cell_load_F is None else cell_load_F)
                    except chain.ChainError as e:
                        raise BenchError(str(e)) from None
                    _require_checked_coverage(spec, vectors, p)
                    body.append(f"* bench b{idx}: {cell} x{depth} at {freq / 1e6:g} MHz, {shape} clocks\n"
                                + chain.deck(p, 1.0 / freq, vdd, shape))
                    b = {"idx": idx, "cell": cell, "freq": freq, "subckt": subckt, "shape": shape,
                         "depth": depth, "pipeline": p, "vectors": len(vectors)}
                    if depth == 1:       # the cell's own device voltages, in the function bench
                        st = next(s for s in p.stages if s.role == "cell")
                        b["nets"] = _cell_nets(p, st, subckt)
                        b["vth"] = {dev.name: _vth_vector(f"x{p.prefix}{st.name}", dev) for dev in subckt.devices}
                    benches.append(b)
    if not benches:
        raise BenchError("no bench to run: no cell, or only chains asked of cells that are not buffers")
    tstop = max(b["pipeline"].last_time(b["vectors"], 1.0 / b["freq"]) for b in benches) + 2e-9
    tstep = 1.0 / max(freqs) / STEPS_PER_PERIOD
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=6",
               f"tran {tstep:.4e} {tstop:.4e}"]
    saves = []
    for b in benches:
        vecs = set(chain.vectors_to_save(b["pipeline"])) | set(b.get("nets", {}).values())
        allv = sorted(vecs - {"0"})
        # ngspice cuts long control lines: an extracted netlist has many nodes, so write in chunks
        for j in range(0, len(allv), 16):
            control.append(f"wrdata {workdir / ('bench%d_%d.dat' % (b['idx'], j // 16))} "
                           + " ".join(allv[j:j + 16]))
        # the cell's devices' thresholds (long names: 8 a line), for the gate-oxide judgement
        vth = sorted(set(b.get("vth", {}).values()))
        for j in range(0, len(vth), 8):
            control.append(f"wrdata {workdir / ('bench%d_vth%d.dat' % (b['idx'], j // 8))} "
                           + " ".join(vth[j:j + 8]))
        saves += allv + vth
    control.append("quit")
    # only what the analysis reads is kept: every node of every stage would not fit a long session
    save_lines = "".join(f".save {v if v.startswith(('i(', '@')) else f'v({v})'}\n" for v in saves)
    deck = (f"* yoboot function bench, corner {cfg['name']}\n"
            f".lib {model_lib()} {cfg['section']}\n.temp {cfg['temp']}\n"
            + "".join(f".include {inc}\n" for inc in includes) + ref_text
            + f"Vvpwr vpwr 0 {vdd}\n" + "".join(body) + save_lines + ngspice_env.SOLVER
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
            "surroundings": vars(surroundings), "stimulus": stimuli, "deck": str(deck_file),
            "model_lib_loads": deck.count(".lib "), "ngspice_processes": 1, "benches": results}


def _analyse(bench, path, vdd):
    d = ngspice_env.read_wrdata(path)
    t = d["time"]
    period = 1.0 / bench["freq"]
    p = bench["pipeline"]

    def wave(net):
        return np.zeros_like(t) if net == "0" else d[net.lower()]

    try:
        res = chain.analyse(p, wave, t, period, vdd, bench["vectors"])
    except chain.ChainError as e:
        raise BenchError(f"{bench['cell']}: {e}") from None
    cell = [s for s in res["stages"] if s["role"] == "cell"]
    mismatches = [m for s in res["stages"] for m in s["mismatches"]]
    out = {
        "cell": bench["cell"], "kind": "function" if bench["depth"] == 1 else "chain", "depth": bench["depth"],
        "freq_MHz": bench["freq"] / 1e6, "clock_shape": bench["shape"],
        "cycles_checked": cell[0]["checked"],
        "function_pass": res["chain_pass"], "mismatches": mismatches[:10],
        "first_failing_stage": res["first_failing_stage"],
        "out_high_min_V": min(s["out_high_min_V"] for s in cell),
        "out_low_max_V": max(s["out_low_max_V"] for s in cell),
        "bootstrap_precharge_min_V": min(s["boot_precharge_min_V"] for s in cell),
        "bootstrap_peak_min_V": min(s["boot_peak_min_V"] for s in cell),
        "bootstrap_peak_max_V": max(s["boot_peak_max_V"] for s in cell),
        "bootstrap_gain_min": min(s["boot_gain_min"] for s in cell),
        "off_side_boot_max_V": max(s["off_side_boot_max_V"] for s in cell),
        "bootstrap_pass": res["bootstrap_pass"],
        # the cell's energy per cycle and phi pin: the function bench's cell, the mean stage of a chain
        "energy_per_cycle_fJ": {k: round(float(np.mean([s["energy_per_cycle_fJ"][k] for s in cell])), 3)
                                for k in (*chain.PHASE_PINS, "total")},
        "stages": res["stages"],
        "pass": res["pass"],
    }
    if "vth" in bench:
        vth = bench["vth"]
        missing = sorted({v for v in vth.values() if v.lower() not in d})
        if missing:
            raise BenchError(f"ngspice wrote no threshold vector {missing[0]} ({len(missing)} missing)")
        nets = bench["nets"]
        oxide, terminals = oxide_stress(bench["subckt"].devices, lambda n: wave(nets[n]),
                                        lambda dev: d[vth[dev.name].lower()], t)
        # gate_oxide_max_V (read by the sweep and the reports): the largest of the three rated figures
        fig = max(OXIDE_FIGURES, key=lambda k: oxide[f"{k}_max_V"] or 0.0)
        stress = {"value": oxide[f"{fig}_max_V"] or 0.0, "figure": fig,
                  **{k: oxide["worst"][fig].get(k) for k in ("device", "pair", "state")}}
        out.update({"gate_oxide_max_V": round(stress["value"], 4), "gate_oxide_worst": stress,
                    "gate_oxide": oxide, "device_terminals": terminals})
    return out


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
    there and the device's nets; gate_oxide["per_device"] gives every device's own three figures and its
    largest |Vds| (a figure the device never reaches is None).  A figure no device reaches (no device ever on)
    is None."""
    t = np.asarray(t, dtype=float)
    keys = (*OXIDE_FIGURES, "vds", "vbs_min", "vbs_max", "vgsd_off", "vgb_on")
    best = {k: (-np.inf, None) for k in keys}
    per_device = {}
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
        mine = per_device.setdefault(dev.name, {f"{k}_max_V": None for k in (*OXIDE_FIGURES, "vds")})
        mine["nets"] = {"g": dev.gate, "d": dev.drain, "s": dev.source}
        for key, (score, signed, pair, state, mask) in cands.items():
            if mask is not None:
                if not mask.any():
                    continue
                score = np.where(mask, score, -np.inf)
            i = int(np.argmax(score))
            if f"{key}_max_V" in mine:
                mine[f"{key}_max_V"] = round(float(score[i]), 4)
            if score[i] > best[key][0]:
                pr = pair if isinstance(pair, str) else str(pair[i])
                best[key] = (float(score[i]), _worst_entry(dev, pr, state, float(signed[i]), float(t[i]),
                                                            float(vt[i]), float(overdrive[i]), pol))

    def value(k, sign=1.0):
        return None if best[k][1] is None else round(sign * best[k][0], 4)
    oxide = {f"{k}_max_V": value(k) for k in OXIDE_FIGURES}
    oxide["worst"] = {k: best[k][1] or {} for k in OXIDE_FIGURES}
    oxide["per_device"] = per_device
    oxide["threshold"] = ("ngspice BSIM4 vth of each instance at each time point "
                          "(corner model and temperature, body effect of the lower terminal)")
    terms = {"vds_max_V": value("vds"), "vbs_min_V": value("vbs_min", -1.0), "vbs_max_V": value("vbs_max"),
             "vgsd_off_max_V": value("vgsd_off"), "vgb_on_max_V": value("vgb_on"),
             "worst": {k: best[k][1] or {} for k in ("vds", "vbs_min", "vbs_max", "vgsd_off", "vgb_on")}}
    return oxide, terms


def passes_at(results, cell, mhz):
    """Whether every bench of `cell` at `mhz` (the function bench, and a buffer's chain of itself) passes;
    None where none ran."""
    at = [r for r in results if r["cell"] == cell and r["freq_MHz"] == mhz]
    return all(r["pass"] for r in at) if at else None


def max_frequency(results, cell):
    """Highest frequency at which every bench of this cell passes, and at every lower tested frequency."""
    best = None
    for mhz in sorted({r["freq_MHz"] for r in results if r["cell"] == cell}):
        if not passes_at(results, cell, mhz):
            break
        best = mhz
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
    ap.add_argument("--chain", type=int, metavar="DEPTH",
                    help=f"a buffer also runs as a chain of DEPTH stages of itself (the library: {chain.CHAIN_DEPTH})")
    ap.add_argument("--surroundings", choices=("chain", "schematic"), default="chain",
                    help="stages around the cell: extracted BN_BUF_1 at design loads (chain), or the schematic "
                         "BN_BUF_1 with 3 fF of wire, one driver stage (the bench before the chain bench)")
    ap.add_argument("--load", type=float, metavar="FF",
                    help="wire per rail on the outputs of the cell's stages, fF (default: its design load; the "
                         "surrounding BN_BUF_1 stages keep theirs)")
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
        surroundings = chain.CHAIN if args.surroundings == "chain" else chain.SCHEMATIC
        if args.load is not None and args.load < 0:
            raise BenchError(f"--load {args.load}: a wire capacitance is not negative")
        workdir = Path(args.workdir or REPO / "build" / "char" / "work" / args.corner)
        jobs = [(c, n, m, facts[i]) if facts else (c, n, m)
                for i, (c, n, m) in enumerate(zip(args.cell, args.netlist, models))]
        result = run_corner(jobs, args.corner, freqs, args.cycles, workdir, vdd=args.vdd,
                            shapes=(args.clock_shape,), depths=(1, args.chain) if args.chain else (1,),
                            cell_load_F=None if args.load is None else args.load * 1e-15,
                            surroundings=surroundings)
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
        print(f"{r['cell']} {r['kind']} x{r['depth']} {result['corner']} {r['freq_MHz']:g} MHz: "
              f"{'PASS' if r['pass'] else 'FAIL'} levels={'ok' if r['function_pass'] else 'from ' + r['first_failing_stage']} "
              f"high={r['out_high_min_V']} low={r['out_low_max_V']} boot={r['bootstrap_peak_min_V']} "
              f"oxide={r.get('gate_oxide_max_V', '-')} E={r['energy_per_cycle_fJ']['total']} fJ/stage")
    print(f"fmax: {result['fmax_MHz']}  -> {out}")
    if failed:
        for r in failed:
            kind = (f"levels lost from stage {r['first_failing_stage']}" if not r["function_pass"]
                    else "bootstrap peak not above VDD")
            print(f"bench: FAIL {r['cell']} {r['kind']} at {r['freq_MHz']:g} MHz: {kind} {r['mismatches'][:3]}",
                  file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
