"""Characterise every cell on its Magic-extracted netlist (parasitic R and C):

* the function bench at every corner for all cells, each cell between extracted stages (bench.py,
  chain.py), and every buffer's 16-stage chain of itself: one ngspice session per corner, frequency and
  kind (function benches; chains), each loading the models once; frequencies climb until no cell
  passes (a session's time step follows its frequency, so mixing 25 and 100 MHz benches in one
  transient made the 25 MHz ones take 100 MHz steps: 22 min instead of minutes for four cells);
  the sign-off corners search the maximum frequency, ss_100C_1v60 is run at 25 MHz and reported;
* the timing tables for the Liberty corners.

    python -m yoboot.charact.run [CELL ...] [--jobs N] [--out DIR] [--workdir DIR]
                                 [--corner C ...] [--no-timing]

Writes <out>/char/<corner>.json and <out>/charact/<CELL>.<corner>.json (default out: build, i.e.
build/char and build/charact), scratch under <workdir> (default <out>/char/work and
<out>/charact); exits non-zero when a bench cannot run (a cell that fails its function check is a
figure of the unmet list, yoboot.targets, and is logged).
Give a helper's own --out (e.g. build/char-BN_AND2_1) so parallel runs do not clobber the shared
results.  The stimulus length is the shortest (24 cycles or more) that covers every cell.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import library
from . import bench, cellspec, chain, ngspice_env, static_bench, timing
from .corners import CORNERS, FUNCTION_CORNERS, LIBERTY_CORNERS

REQUIRED_MHZ = 25.0
SEARCH_MHZ = (35.0, 50.0, 70.0, 100.0)
MIN_CYCLES = 24
CHAR = library.BUILD / "char"
CHARACT = library.BUILD / "charact"
# the two kinds of session: every cell between extracted stages, and the buffers' chains of themselves
KINDS = {"function": 1, "chain": chain.CHAIN_DEPTH}


def log(msg: str) -> None:
    print(f"[charact {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def extracted(cell: str) -> Path:
    p = library.BUILD / "ext" / f"{cell}.pex.spice"
    if not p.exists():
        raise SystemExit(f"no extracted netlist {p}: run `make signoff` first")
    return p


def corner_freqs(corner: str) -> list[float]:
    search = SEARCH_MHZ if corner in FUNCTION_CORNERS else ()
    return sorted({REQUIRED_MHZ, *search})


def function_session(corner: str, mhz: float, cells: list[str], workdir: Path, kind: str = "function") -> dict:
    """One ngspice process: every cell's bench of one kind at one corner and one frequency."""
    t0 = time.time()
    jobs = [(c, str(extracted(c)), str(library.cell_dir(c) / f"{c}.v")) for c in cells]
    specs = [cellspec.spec(c) for c in cells]
    cycles = bench.cycles_covering(specs, tuple(n for n in (24, 32, 48, 64, 96, 128) if n >= MIN_CYCLES))
    res = bench.run_corner(jobs, corner, [mhz * 1e6], cycles, workdir / corner / kind / f"{mhz:g}MHz",
                           depths=(KINDS[kind],))
    res["seconds"] = round(time.time() - t0, 1)
    return res


def kind_cells(kind: str, cells: list[str]) -> list[str]:
    """The cells a kind of session runs: every one, or the buffers for their chains of themselves."""
    return cells if kind == "function" else [c for c in cells if bench.is_buffer(cellspec.spec(c))]


def corner_chain(corner: str, kind: str, cells: list[str], workdir: Path) -> list[dict]:
    """A corner's sessions of one kind, frequency by frequency upwards; each next frequency runs only
    the cells that passed the one below (fmax needs every lower frequency to pass), and the sequence
    stops when none is left: a cell that fails at 35 MHz costs no 50/70/100 MHz benches."""
    sessions, alive = [], kind_cells(kind, cells)
    for mhz in corner_freqs(corner):
        if not alive:
            break
        s = function_session(corner, mhz, alive, workdir, kind)
        sessions.append(s)
        alive = [b["cell"] for b in s["benches"] if b["pass"]]
        log(f"{kind} {corner} {mhz:g} MHz: {len(alive)}/{len(s['benches'])} cells pass "
            f"({s['seconds']} s)")
    return sessions


def merge_corner(corner: str, cells: list[str], sessions: list[dict], char_dir: Path) -> dict:
    res = dict(sessions[0])
    res["benches"] = [b for s in sessions for b in s["benches"]]
    res["sessions"] = [{"deck": s["deck"], "seconds": s["seconds"]} for s in sessions]
    res["seconds"] = round(sum(s["seconds"] for s in sessions), 1)
    res["fmax_MHz"] = {c: bench.max_frequency(res["benches"], c) for c in cells}
    res["required_MHz"] = REQUIRED_MHZ
    res["signoff"] = corner in FUNCTION_CORNERS
    for b in res["benches"]:
        b.pop("subckt", None)
    (char_dir / f"{corner}.json").write_text(json.dumps(res, indent=1))
    return res


def timing_corner(cell: str, corner: str, charact_dir: Path = CHARACT, workdir: Path | None = None) -> dict:
    res = timing.characterise(extracted(cell), corner, Path(workdir or charact_dir) / f"{cell}.{corner}")
    (charact_dir / f"{cell}.{corner}.json").write_text(json.dumps(res, indent=1) + "\n")
    return res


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
    a = ap.parse_args(argv)
    ngspice_env.limit(a.jobs)
    cells = a.cells or library.cells()
    for c in cells:
        library.cell_dir(c)
    corners = a.corner or list(CORNERS)
    # static interface cells (facts kind = "static") have their own benches: charact.static_bench
    static = [c for c in cells if library.facts(c).get("kind") == "static"]
    cells = [c for c in cells if c not in static]
    # the static benches run beside the BN ones; both pools draw on one budget of a.jobs ngspice processes
    # (ngspice_env.slot), so neither leaves a CPU idle when the other runs dry
    static_pool = ThreadPoolExecutor(1)
    static_run = static_pool.submit(static_bench.run_cells, static, corners, a.out, a.jobs,
                                    not a.no_timing, log) if static else None
    if not cells:
        static_failed = static_run.result() if static_run else []
        log(f"{'FAILED: ' + '; '.join(static_failed) if static_failed else 'all sign-off corners pass'}")
        return 1 if static_failed else 0
    char_dir, charact_dir = a.out / "char", a.out / "charact"
    char_dir.mkdir(parents=True, exist_ok=True)
    charact_dir.mkdir(parents=True, exist_ok=True)
    fn_work = a.workdir / "char" if a.workdir else None
    tm_work = a.workdir / "charact" if a.workdir else None
    t0 = time.time()
    fn_work = fn_work or char_dir / "work"
    with ThreadPoolExecutor(a.jobs) as pool:
        # the function chains first: each is several sessions in a row (25, 35, 50 MHz ...), longer
        # than any timing job, which fill the other workers
        # the buffers' chains of themselves at the sign-off corners (ss_100C_1v60 is reported only)
        fn = {(c, k): pool.submit(corner_chain, c, k, cells, fn_work) for c in corners for k in KINDS
              if kind_cells(k, cells) and (k == "function" or c in FUNCTION_CORNERS)}
        tm = {} if a.no_timing else {
            (cell, c): pool.submit(timing_corner, cell, c, charact_dir, tm_work)
            for cell in cells for c in LIBERTY_CORNERS if c in corners}
        done = []

        def progress(key):
            def report(f):
                done.append(key)
                state = "FAILED" if f.exception() else f"in {f.result()['runtime_s']} s"
                log(f"timing {key[0]} {key[1]} {state} ({len(done)}/{len(tm)} done, "
                    f"{len(tm) - len(done)} left)")
            return report
        for key, f in tm.items():
            f.add_done_callback(progress(key))
        log(f"{len(fn)} corners of function sessions (up to {max(len(corner_freqs(c)) for c in corners)} "
            f"frequencies each) and {len(tm)} timing jobs for {len(cells)} cell(s) started")
        failed, short = [], []
        for i, corner in enumerate(corners, 1):
            try:
                fs = [s for (c, _), seq in fn.items() if c == corner for s in seq.result()]
                res = merge_corner(corner, cells, fs, char_dir)
            except (bench.BenchError, RuntimeError) as e:
                failed.append(f"function {corner}: {e}")
                log(f"function {corner} FAILED: {e}")
                continue
            for cell in cells:
                ok = bench.passes_at(res["benches"], cell, REQUIRED_MHZ)
                if res["signoff"] and not ok:
                    short.append(f"{cell}@{corner}")
                at_req = {b["kind"]: b for b in res["benches"] if b["cell"] == cell and b["freq_MHz"] == REQUIRED_MHZ}
                b = at_req["function"]
                chained = (f"; chain of {chain.CHAIN_DEPTH} "
                           + ("passes" if at_req["chain"]["pass"] else f"fails from {at_req['chain']['first_failing_stage']}")
                           if "chain" in at_req else "")
                log(f"function {corner} ({i}/{len(corners)}, {res['seconds']} s in {len(fs)} sessions, "
                    f"{res['cycles']} cycles) {cell}: "
                    f"{'PASS' if ok else 'FAIL'} at 25 MHz"
                    f"{'' if b['pass'] else ' (levels lost from ' + str(b['first_failing_stage']) + ')'}{chained}, "
                    f"fmax {res['fmax_MHz'][cell]} MHz (tried up to {max(b['freq_MHz'] for b in res['benches'] if b['cell'] == cell):g}), high {b['out_high_min_V']} V, "
                    f"boot {b['bootstrap_peak_min_V']} V, {b['energy_per_cycle_fJ']['total']} fJ/cycle"
                    f"{'' if res['signoff'] else ' (reported, not a sign-off corner)'}")
        for (cell, corner), f in tm.items():
            try:
                f.result()
            except timing.CharactError as e:
                failed.append(f"{cell} timing {corner}: {e}")
                log(f"timing {cell} {corner} FAILED: {e}")
    failed += static_run.result() if static_run else []
    # a cell that fails is a figure not met (spec/targets.toml, `make unmet`), not a broken build
    if short:
        log(f"not met at 25 MHz (on the unmet list): {', '.join(short)}")
    log(f"{'FAILED: ' + '; '.join(failed) if failed else 'every bench ran'} in {time.time() - t0:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
