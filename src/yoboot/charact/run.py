"""Characterise every cell on its Magic-extracted netlist (parasitic R and C).  Figures that are
measurements are measured here; figures found by a search (fmax, setup and hold) are not searched here
but taken from the committed answers of `make search` (yoboot.charact.search, answers.py) and checked at
their boundary, each answer refused when its netlist, bench or corner changed:

* function: every BN cell between extracted stages (bench.py, chain.py) and every buffer's 16-stage
  chain of itself, at 25 MHz at every corner; at the sign-off corners also at the cell's committed fmax
  (every bench must pass) and at the frequency step above it (a bench must fail: the function bench,
  then the chain only where the function bench passed);
* timing: the Liberty tables of the Liberty corners, with the committed setup/hold values checked at
  their boundary (they hold there and fail one search step tighter);
* the static cells alike (static_bench.py).

One ngspice process per cell, corner, frequency and kind of bench, each loading the models (0.2 s):
benches of several cells in one transient share its time steps, so apart they take less in all
(BN_AND2_1 and BN_MAJ3_1 at tt, 25 MHz: 14 s and 23 s apart, 52 s in one transient, the same figures
to the last digit), and a frequency's time step never slows another's.  The jobs run longest first on
jobs() workers, so the CPUs stay busy to the end.

    python -m yoboot.charact.run [CELL ...] [--jobs N] [--out DIR] [--workdir DIR]
                                 [--corner C ...] [--no-timing]

Writes <out>/char/<corner>.json and <out>/charact/<CELL>.<corner>.json (default out: build, i.e.
build/char and build/charact), scratch under <workdir> (default <out>/char/work and
<out>/charact); exits non-zero when a bench cannot run or a committed answer is refused or no longer
holds (a cell that fails its function check is a figure of the unmet list, yoboot.targets, and is logged).
Give a parallel run its own --out (e.g. build/char-BN_AND2_1) so parallel runs do not clobber the shared results.
"""
from __future__ import annotations

import argparse
import functools
import json
import sys
import time
from pathlib import Path

from .. import library
from . import bench, cellspec, chain, ngspice_env, static_bench, static_run, timing
from .answers import LIB, AnswerError, Answers, check_fmax
from .corners import CORNERS, FUNCTION_CORNERS, LIBERTY_CORNERS, REQUIRED_MHZ, STEPS_MHZ
from .ngspice_env import Job

MIN_CYCLES = 24
CHAR = library.BUILD / "char"
CHARACT = library.BUILD / "charact"
# the two kinds of BN bench: every cell between extracted stages, and the buffers' chains of themselves
KINDS = {"function": 1, "chain": chain.CHAIN_DEPTH}
# expected seconds of a job on one CPU, only to start the longest first
COST_S = {"chain": 120, "timing": 60, "function": 20}
# a job that ends in one of these is a failure of the run, listed with the rest; anything else is a bug
ERRORS = (bench.BenchError, timing.CharactError, static_bench.StaticBenchError, AnswerError, RuntimeError)


def log(msg: str) -> None:
    print(f"[charact {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def extracted(cell: str) -> Path:
    p = library.BUILD / "ext" / f"{cell}.pex.spice"
    if not p.exists():
        raise SystemExit(f"no extracted netlist {p}: run `make signoff` first")
    return p


def bn_cells(cells=None) -> list[str]:
    return [c for c in (cells or library.cells()) if library.facts(c).get("kind") != "static"]


@functools.lru_cache(maxsize=None)
def cycles() -> int:
    """The stimulus length of every BN bench: the shortest (MIN_CYCLES or more) that covers every BN cell
    of the library, whichever cells a run takes, so a bench is the same in a search and in the build."""
    return bench.cycles_covering([cellspec.spec(c) for c in bn_cells()],
                                 tuple(n for n in (24, 32, 48, 64, 96, 128) if n >= MIN_CYCLES))


def fmax_settings() -> dict:
    """What a committed fmax is expressed in (part of its fingerprint)."""
    return {"steps_MHz": list(STEPS_MHZ), "cycles": cycles()}


def timing_settings(corner: str) -> dict:
    return {"ramps_ns": list(timing.RAMPS_NS[corner]), "loads_pf": list(timing.LOADS_PF),
            "bisect_steps": timing.BISECT_STEPS}


def is_buffer(cell: str) -> bool:
    return bench.is_buffer(cellspec.spec(cell))


def session(corner: str, mhz: float, cell: str, workdir: Path, kind: str = "function") -> dict:
    """One ngspice process: one cell's bench of one kind at one corner and one frequency."""
    t0 = time.time()
    job = (cell, str(extracted(cell)), str(library.cell_dir(cell) / f"{cell}.v"))
    res = bench.run_corner([job], corner, [mhz * 1e6], cycles(), workdir / corner / kind / f"{mhz:g}MHz" / cell,
                           depths=(KINDS[kind],))
    res["seconds"] = round(time.time() - t0, 1)
    return res


def boundary_session(corner: str, mhz: float, cell: str, workdir: Path) -> list[dict]:
    """The step above a committed fmax, where the cell must fail: its function bench, and a buffer's chain
    only where the function bench passes (one failing bench is the answer)."""
    runs = [session(corner, mhz, cell, workdir, "function")]
    if is_buffer(cell) and all(b["pass"] for b in runs[0]["benches"]):
        runs.append(session(corner, mhz, cell, workdir, "chain"))
    return runs


def function_jobs(corner: str, cell: str, fmax: dict | None, workdir: Path) -> list[Job]:
    """One cell's function jobs at one corner, each returning its session results: 25 MHz always; at a
    sign-off corner also the committed fmax and the step above it."""
    kinds = [k for k in KINDS if k == "function" or (is_buffer(cell) and corner in FUNCTION_CORNERS)]
    at = {REQUIRED_MHZ} | ({fmax["MHz"]} if fmax and fmax["MHz"] else set())
    jobs = [Job(COST_S[k], f"{k} {cell} {corner} {mhz:g} MHz",
                functools.partial(lambda *a: [session(*a)], corner, mhz, cell, workdir, k), ("function", corner))
            for mhz in sorted(at) for k in kinds]
    if fmax and fmax["fails_MHz"] and fmax["fails_MHz"] not in at:
        jobs.append(Job(COST_S["function"] + (COST_S["chain"] if is_buffer(cell) else 0),
                        f"boundary {cell} {corner} {fmax['fails_MHz']:g} MHz",
                        functools.partial(boundary_session, corner, fmax["fails_MHz"], cell, workdir),
                        ("function", corner)))
    return jobs


def merge_corner(corner: str, cells: list[str], sessions: list[dict], fmax: dict, char_dir: Path,
                 search_run: dict | None = None) -> dict:
    res = {k: v for k, v in sessions[0].items() if k not in ("benches", "deck", "seconds", "stimulus")}
    res["benches"] = sorted((b for s in sessions for b in s["benches"]),
                            key=lambda b: (b["cell"], b["kind"], b["freq_MHz"]))
    res["stimulus"] = {c: st for s in sessions for c, st in s["stimulus"].items()}
    res["sessions"] = [{"deck": s["deck"], "seconds": s["seconds"]} for s in sessions]
    res["seconds"] = round(sum(s["seconds"] for s in sessions), 1)
    res["ngspice_processes"] = len(sessions)
    res["fmax_MHz"] = {c: fmax[c]["MHz"] if c in fmax else None for c in cells}
    res["fmax_searched"] = {c: fmax[c] for c in cells if c in fmax}
    res["fmax_search_run"] = search_run
    res["required_MHz"] = REQUIRED_MHZ
    res["signoff"] = corner in FUNCTION_CORNERS
    for b in res["benches"]:
        b.pop("subckt", None)
    (char_dir / f"{corner}.json").write_text(json.dumps(res, indent=1))
    return res


def timing_corner(cell: str, corner: str, charact_dir: Path = CHARACT, workdir: Path | None = None,
                  answer: dict | None = None) -> dict:
    res = timing.characterise(extracted(cell), corner, Path(workdir or charact_dir) / f"{cell}.{corner}",
                              answer=answer)
    (charact_dir / f"{cell}.{corner}.json").write_text(json.dumps(res, indent=1) + "\n")
    return res


def settings(kind: str, corner: str) -> dict:
    """What a committed answer of `kind` is expressed in (part of its fingerprint)."""
    return {"fmax": fmax_settings, "static_fmax": static_run.fmax_settings,
            "constraints": lambda: timing_settings(corner), "static_constraints": static_run.timing_settings}[kind]()


def wanted(corner: str, bn, static, timing_too: bool = True) -> list[tuple[str, str]]:
    """The (kind, cell) answers a corner has: fmax at the sign-off corners, setup/hold at the Liberty ones."""
    out = []
    if corner in FUNCTION_CORNERS:
        out += [("fmax", c) for c in bn] + [("static_fmax", c) for c in static]
    if timing_too and corner in LIBERTY_CORNERS:
        out += [("constraints", c) for c in bn]
        out += [("static_constraints", c) for c in static if static_run.has_constraints(c)]
    return out


def committed(corners, bn, static, timing_too: bool, root: Path = LIB) -> tuple[dict, dict, list[str]]:
    """Every committed answer this run checks (in `root`), each fingerprint compared with the inputs of now:
    ({(kind, cell, corner): answer}, {corner: the run that made them}, refusals)."""
    got, runs, refused = {}, {}, []
    for corner in corners:
        wants = wanted(corner, bn, static, timing_too)
        if not wants:
            continue
        try:
            answers = Answers.read(corner, root)
        except AnswerError as e:
            refused.append(str(e))
            continue
        runs[corner] = answers.data.get("run")
        for kind, cell in wants:
            try:
                got[(kind, cell, corner)] = answers.answer(kind, cell, **settings(kind, corner))
            except AnswerError as e:
                refused.append(str(e))
    return got, runs, refused


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--jobs", type=int, default=ngspice_env.jobs(),
                    help="ngspice processes at once (default: CPUs, at most %d)" % ngspice_env.MAX_PARALLEL)
    ap.add_argument("--out", type=Path, default=library.BUILD,
                    help="results go to OUT/char and OUT/charact (default build)")
    ap.add_argument("--workdir", type=Path, help="scratch directory (default under OUT)")
    ap.add_argument("--corner", action="append", choices=list(CORNERS),
                    help="function corners to run (default all); timing runs for the Liberty ones among them")
    ap.add_argument("--no-timing", action="store_true", help="function benches only")
    ap.add_argument("--answers", type=Path, default=LIB,
                    help="the folder of the search answers to check (default lib/, the committed ones)")
    a = ap.parse_args(argv)
    ngspice_env.limit(a.jobs)
    cells = a.cells or library.cells()
    for c in cells:
        library.cell_dir(c)
    corners = a.corner or list(CORNERS)
    # static interface cells (facts kind = "static") have their own benches: charact.static_bench
    static = [c for c in cells if library.facts(c).get("kind") == "static"]
    cells = [c for c in cells if c not in static]
    char_dir, charact_dir = a.out / "char", a.out / "charact"
    char_dir.mkdir(parents=True, exist_ok=True)
    charact_dir.mkdir(parents=True, exist_ok=True)
    fn_work = a.workdir / "char" if a.workdir else char_dir / "work"
    tm_work = a.workdir / "charact" if a.workdir else None
    t0 = time.time()
    answers, runs, refused = committed(corners, cells, static, not a.no_timing, a.answers)
    if refused:
        for r in refused:
            log(f"REFUSED: {r}")
        log(f"FAILED: {len(refused)} committed search answer(s) refused; nothing simulated")
        return 1
    jobs = []
    for corner in corners:
        for cell in cells:
            jobs += function_jobs(corner, cell, answers.get(("fmax", cell, corner)), fn_work)
            if not a.no_timing and corner in LIBERTY_CORNERS:
                jobs.append(Job(COST_S["timing"], f"timing {cell} {corner}",
                                functools.partial(timing_corner, cell, corner, charact_dir, tm_work,
                                                  answers[("constraints", cell, corner)]), ("timing", corner)))
    jobs += static_run.jobs(static, corners, a.out, answers, not a.no_timing)
    log(f"{len(jobs)} jobs for {len(cells)} BN and {len(static)} static cell(s) at {len(corners)} corner(s) on "
        f"{a.jobs} worker(s), longest first; the committed search answers are checked at their boundary")
    out = ngspice_env.run_jobs(jobs, a.jobs, ERRORS, log)
    failed = [f"{j.label}: {err}" for j, (_, err) in out.items() if err is not None]
    failed += static_run.finish(static, corners, a.out, out, answers, log)
    short = []
    for i, corner in enumerate(corners, 1):
        sessions = [s for j, (r, _) in out.items() if j.group == ("function", corner) and r for s in r]
        if not cells or not sessions:
            continue
        fmax = {c: answers[("fmax", c, corner)] for c in cells if ("fmax", c, corner) in answers}
        res = merge_corner(corner, cells, sessions, fmax, char_dir, runs.get(corner))
        for cell in cells:
            if cell in fmax:
                try:
                    check_fmax(cell, corner, lambda f: bench.passes_at(res["benches"], cell, f), fmax[cell])
                except AnswerError as e:
                    failed.append(str(e))
            ok = bench.passes_at(res["benches"], cell, REQUIRED_MHZ)
            if ok is None:
                continue       # its error is already among the job failures
            if res["signoff"] and not ok:
                short.append(f"{cell}@{corner}")
            at_req = {b["kind"]: b for b in res["benches"] if b["cell"] == cell and b["freq_MHz"] == REQUIRED_MHZ}
            b = at_req["function"]
            chained = (f"; chain of {chain.CHAIN_DEPTH} "
                       + ("passes" if at_req["chain"]["pass"] else f"fails from {at_req['chain']['first_failing_stage']}")
                       if "chain" in at_req else "")
            checked = sorted({x["freq_MHz"] for x in res["benches"] if x["cell"] == cell})
            log(f"function {corner} ({i}/{len(corners)}, {res['cycles']} cycles) {cell}: "
                f"{'PASS' if ok else 'FAIL'} at 25 MHz"
                f"{'' if b['pass'] else ' (levels lost from ' + str(b['first_failing_stage']) + ')'}{chained}, "
                f"fmax {res['fmax_MHz'][cell]} MHz (committed; run at {', '.join(f'{f:g}' for f in checked)} MHz), "
                f"high {b['out_high_min_V']} V, boot {b['bootstrap_peak_min_V']} V, "
                f"{b['energy_per_cycle_fJ']['total']} fJ/cycle"
                f"{'' if res['signoff'] else ' (reported, not a sign-off corner)'}")
    # a cell that fails is a figure not met (spec/targets.toml, `make unmet`), not a broken build
    if short:
        log(f"not met at 25 MHz (on the unmet list): {', '.join(short)}")
    log(f"{'FAILED: ' + '; '.join(failed) if failed else 'every bench ran, every committed answer holds'} "
        f"in {time.time() - t0:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
