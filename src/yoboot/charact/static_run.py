"""The static interface cells' part of `make charact` (yoboot.charact.run): their jobs and what is
gathered from them, on their extracted netlists (static_bench.py holds the benches).

* function at 25 MHz at every corner; at the sign-off corners also at the committed fmax (it must pass)
  and at the frequency step above it (it must fail);
* timing tables at the Liberty corners, the committed setup/hold tables checked at their boundary;
* the clock gates' group energy at tt (their design group of BN stages, GATE 1 / 0 / no gate).

Writes out/char/static/<cell>.<corner>.json, out/char/static/<cell>.group.json and
out/charact/<cell>.<corner>.json.
"""
from __future__ import annotations

import functools
import json
from pathlib import Path

from .. import library
from . import static_bench
from .answers import AnswerError, check_fmax
from .corners import FUNCTION_CORNERS, LIBERTY_CORNERS, REQUIRED_MHZ, STEPS_MHZ
from .ngspice_env import Job

CYCLES = 24          # static_bench.function's stimulus length
GROUP_CYCLES = 8     # group-energy bench: 6 steady cycles
GROUP_STAGES_MAX = 8
COST_S = {"timing": 100, "group": 60, "function": 15}


def fmax_settings() -> dict:
    """What a committed static fmax is expressed in (part of its fingerprint)."""
    return {"steps_MHz": list(STEPS_MHZ), "cycles": CYCLES}


def timing_settings() -> dict:
    return {"bisect_steps": static_bench.BISECT_STEPS}


def has_constraints(cell: str) -> bool:
    """Clocked cells (ENTRY, PG2) have setup/hold tables; capture cells have none."""
    return library.facts(cell)["bench"] in static_bench.CLOCK_PHASE


def netlist(cell: str) -> Path:
    p = library.BUILD / "ext" / f"{cell}.pex.spice"
    if not p.exists():
        raise static_bench.StaticBenchError(f"no extracted netlist {p}: run the sign-off first")
    return p


def work(out: Path) -> Path:
    return Path(out) / "char" / "work" / "static"


def function_at(cell: str, corner: str, mhz: float, out: Path) -> dict:
    return static_bench.function(cell, netlist(cell), corner, mhz, work(out) / f"{cell}.{corner}.{mhz:g}",
                                 cycles=CYCLES)


def jobs(cells, corners, out: Path, answers: dict, timing_too: bool = True) -> list[Job]:
    """The static cells' jobs; answers: {(kind, cell, corner): committed answer} (run.committed)."""
    out = Path(out)
    (out / "char" / "static").mkdir(parents=True, exist_ok=True)
    (out / "charact").mkdir(parents=True, exist_ok=True)
    js = []
    for cell in cells:
        for corner in corners:
            a = answers.get(("static_fmax", cell, corner))
            for mhz in sorted({REQUIRED_MHZ} | {f for f in ((a["MHz"], a["fails_MHz"]) if a else ()) if f}):
                js.append(Job(COST_S["function"], f"static function {cell} {corner} {mhz:g} MHz",
                              functools.partial(function_at, cell, corner, mhz, out), ("static_function", cell, corner)))
            if timing_too and corner in LIBERTY_CORNERS:
                js.append(Job(COST_S["timing"], f"static timing {cell} {corner}",
                              functools.partial(timing_job, cell, corner, out,
                                                answers.get(("static_constraints", cell, corner))),
                              ("static_timing", cell, corner)))
        if library.facts(cell).get("bench") == "gate" and "tt_025C_1v80" in corners:
            js.append(Job(COST_S["group"], f"static group {cell}", functools.partial(group_job, cell, out),
                          ("static_group", cell)))
    return js


def timing_job(cell: str, corner: str, out: Path, answer: dict | None) -> dict:
    if has_constraints(cell) and answer is None:
        raise AnswerError(f"{cell} static constraints at {corner}: no committed answer: run `make search`")
    r = static_bench.characterise(cell, netlist(cell), corner, work(out) / f"timing.{cell}.{corner}", answer=answer)
    (Path(out) / "charact" / f"{cell}.{corner}.json").write_text(json.dumps(r, indent=1) + "\n")
    return r


def group_job(cell: str, out: Path) -> dict:
    # the clock gate driving its design group of BN stages (facts group_stages), GATE 1 / 0 / no gate;
    # a 64-stage group is ~200 BN stages in one deck (about an hour): the energy bench stops at
    # GROUP_STAGES_MAX real stages (energy scales per stage); the lumped function bench and the
    # Liberty loads carry the full group_stages
    stages = min(library.facts(cell)["group_stages"], GROUP_STAGES_MAX)
    r = static_bench.group_energy(cell, netlist(cell), "tt_025C_1v80", REQUIRED_MHZ, stages,
                                  work(out) / f"group.{cell}", cycles=GROUP_CYCLES)
    (Path(out) / "char" / "static" / f"{cell}.group.json").write_text(json.dumps(r, indent=1) + "\n")
    return r


def finish(cells, corners, out: Path, results: dict, answers: dict, log=print) -> list[str]:
    """Gather the static jobs' results (among run_jobs' {job: (result, error)}): write each cell's function JSON
    with its checked fmax, log every cell; returns the failures (a static cell failing at 25 MHz at a
    sign-off corner, a committed answer that no longer holds, a wrong group)."""
    failed = []
    by_group = {}
    for j, (r, err) in results.items():
        if err is None:
            by_group.setdefault(j.group, []).append(r)
    for cell in cells:
        for corner in corners:
            benches = sorted(by_group.get(("static_function", cell, corner), []), key=lambda b: b["freq_MHz"])
            if not benches or benches[0]["freq_MHz"] != REQUIRED_MHZ:
                continue       # its error is already among the job failures
            fmax = answers.get(("static_fmax", cell, corner))
            res = {"cell": cell, "corner": corner, "required_MHz": REQUIRED_MHZ, "benches": benches,
                   "fmax_MHz": fmax["MHz"] if fmax else None, "fmax_searched": fmax,
                   "signoff": corner in FUNCTION_CORNERS}
            if fmax:
                try:
                    check_fmax(cell, corner, {b["freq_MHz"]: b["pass"] for b in benches}.get, fmax)
                except AnswerError as e:
                    failed.append(str(e))
            (Path(out) / "char" / "static" / f"{cell}.{corner}.json").write_text(json.dumps(res, indent=1) + "\n")
            b = benches[0]
            if res["signoff"] and not b["pass"]:
                failed.append(f"{cell}@{corner}")
            run_at = ", ".join(f"{x['freq_MHz']:g}" for x in benches)
            log(f"static {cell} {corner}: {'PASS' if b['pass'] else 'FAIL'} at 25 MHz, fmax {res['fmax_MHz']} MHz "
                f"(committed; run at {run_at} MHz), "
                f"high {b['out_high_min_V']} V, low {b['out_low_max_V']} V, {b['energy_per_cycle_fJ']['total']} fJ/cycle")
        for r in by_group.get(("static_group", cell), []):
            bad = r["configs"]["gate1"]["stage_outputs_wrong"]
            if bad:
                failed.append(f"{cell} group: {bad} stage outputs wrong with GATE = 1")
            log(f"static {cell} group of {r['stages']} stages: saves {r['saved_fJ_per_cycle']} fJ/cycle with GATE "
                f"low, costs {r['gate_overhead_fJ_per_cycle']} fJ/cycle passing; stage outputs wrong: {bad}")
    return failed
