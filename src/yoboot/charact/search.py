"""The searches (`make search`): every figure found by trying values, searched apart from the build.

* fmax of every cell at each sign-off corner: the frequency steps climbed from 25 MHz, each step's
  benches (a BN cell's function bench, and a buffer's 16-stage chain of itself where the function bench
  passes; a static cell's function bench) run until one fails; fmax is the last step at which all passed;
* the setup and hold values of the Liberty corners, bisected to BISECT_STEPS halvings of their range
  (charact.timing for BN stages at the middle grid point, charact.static_bench for ENTRY/PG2 per clock
  ramp and edge).

Each answer is written with the step past it that fails and the fingerprint of its inputs
(yoboot.charact.answers) to build/search/yoboot__<corner>.search.json, with the run that made it
(command, commit, date); --commit copies the files beside the Liberty (lib/), where every build checks
each answer at its boundary instead of searching (yoboot.charact.run).

    python -m yoboot.charact.search [CELL ...] [--corner C ...] [--jobs N] [--commit]

CELL and --corner narrow a search; the answers of the rest are kept from the committed files.
"""
from __future__ import annotations

import argparse
import functools
import shutil
import sys
import time

from .. import library
from . import answers, ngspice_env, static_bench, static_run, timing
from .corners import FUNCTION_CORNERS, LIBERTY_CORNERS
from .ngspice_env import Job
from .run import COST_S, ERRORS, STEPS_MHZ, extracted, is_buffer, session, settings, wanted

WORK = answers.BUILD / "work"
COMMAND = "make search"


def log(msg: str) -> None:
    print(f"[search {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def verdict(b: dict) -> str:
    if b["pass"]:
        return "pass"
    return f"fails from {b['first_failing_stage']}" if b.get("first_failing_stage") else "fails"


def climb(benches_at) -> dict:
    """Climb STEPS_MHZ: benches_at(mhz) -> {bench name: result}, run until one fails.  The answer: fmax
    (None where 25 MHz fails), the step past it that fails (None above the last step) and each tried
    step's verdict per bench."""
    tried, fmax = {}, None
    for mhz in STEPS_MHZ:
        got = benches_at(mhz)
        tried[f"{mhz:g}"] = {name: verdict(b) for name, b in got.items()}
        if not all(b["pass"] for b in got.values()):
            return {"MHz": fmax, "fails_MHz": mhz, "tried": tried}
        fmax = mhz
    return {"MHz": fmax, "fails_MHz": None, "tried": tried}


def bn_fmax(cell: str, corner: str) -> dict:
    def at(mhz):
        got = {"function": session(corner, mhz, cell, WORK, "function")["benches"][0]}
        if got["function"]["pass"] and is_buffer(cell):
            got["chain"] = session(corner, mhz, cell, WORK, "chain")["benches"][0]
        return got
    return climb(at)


def static_fmax(cell: str, corner: str) -> dict:
    return climb(lambda mhz: {"function": static_run.function_at(cell, corner, mhz, answers.BUILD)})


def bn_constraints(cell: str, corner: str) -> dict:
    r = timing.characterise(extracted(cell), corner, WORK / f"timing.{cell}.{corner}")
    return {"pins": {pin: c["boundary"] for pin, c in r["constraints"].items()}}


def static_constraints(cell: str, corner: str) -> dict:
    r = static_bench.characterise(cell, static_run.netlist(cell), corner, WORK / f"static_timing.{cell}.{corner}")
    return {"pins": {pin: c["boundary"] for pin, c in r["constraints"].items()}}


SEARCHES = {"fmax": (bn_fmax, COST_S["chain"] * 2), "static_fmax": (static_fmax, 40),
            "constraints": (bn_constraints, 150), "static_constraints": (static_constraints, 400)}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corner", action="append", choices=sorted(set(FUNCTION_CORNERS) | set(LIBERTY_CORNERS)))
    ap.add_argument("--jobs", type=int, default=ngspice_env.jobs())
    ap.add_argument("--commit", action="store_true", help="copy the answers beside the Liberty (lib/)")
    a = ap.parse_args(argv)
    ngspice_env.limit(a.jobs)
    cells = a.cells or library.cells()
    for c in cells:
        library.cell_dir(c)
    static = [c for c in cells if library.facts(c).get("kind") == "static"]
    bn = [c for c in cells if c not in static]
    corners = a.corner or sorted(set(FUNCTION_CORNERS) | set(LIBERTY_CORNERS))
    jobs = []
    for corner in corners:
        for kind, cell in wanted(corner, bn, static):
            fn, cost = SEARCHES[kind]
            jobs.append(Job(cost, f"search {kind} {cell} {corner}", functools.partial(fn, cell, corner),
                            (kind, cell, corner)))
    log(f"{len(jobs)} searches on {a.jobs} worker(s), longest first")
    t0 = time.time()
    out = ngspice_env.run_jobs(jobs, a.jobs, ERRORS, log)
    failed = [f"{j.label}: {err}" for j, (_, err) in out.items() if err is not None]
    if failed:
        log("FAILED: " + "; ".join(failed))
        return 1
    for corner in corners:
        try:     # the answers this run did not search are kept
            kept = answers.load(corner)["cells"]
        except answers.AnswerError:
            kept = {}
        found = {c: dict(v) for c, v in kept.items() if c in library.cells()}
        for j, (r, _) in out.items():
            kind, cell, c = j.group
            if c == corner:
                fp = answers.fingerprint(kind, cell, corner, **settings(kind, corner))
                found.setdefault(cell, {})[kind] = {"fingerprint": fp, **r}
        path = answers.write(corner, found, COMMAND)
        log(f"wrote {path}")
        if a.commit:
            shutil.copy(path, answers.path(corner))
            log(f"copied to {answers.path(corner)}")
    log(f"{len(jobs)} searches in {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
