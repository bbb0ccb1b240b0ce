"""How ngspice processes are started: one place for their environment, how many run at once and in
which order (run_jobs).

Measured on the 8-vCPU chip machine with a BN_AND2_1 timing transient (0.6-1.6 s alone): 4 at once
took ~1 s each, 6 at once ~6 s, 8 at once ~16 s (and user time grew alike), so past 4 processes the
throughput falls instead of rising.  ngspice is built with OpenMP; its threads only add to that, so
each process runs one.
"""
from __future__ import annotations

import contextlib
import os
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

MAX_PARALLEL = 4


def jobs() -> int:
    """ngspice processes to run side by side: the CPUs this process may use, at most MAX_PARALLEL."""
    return max(1, min(len(os.sched_getaffinity(0)), MAX_PARALLEL))


# One budget of ngspice processes for every thread of this Python process: `make charact` runs the BN
# sessions, the timing jobs and the static benches in pools of their own, and a split budget left a
# CPU idle once one pool ran dry (a 2-core CI run: the BN pool on one CPU for 20 minutes).
_SLOTS = threading.BoundedSemaphore(jobs())
_held = threading.local()


def limit(n: int) -> None:
    """Set the budget (before any ngspice runs): `make charact --jobs N`."""
    global _SLOTS
    _SLOTS = threading.BoundedSemaphore(max(1, n))


@contextlib.contextmanager
def slot():
    """Hold one of the jobs() ngspice slots while a process runs (a thread already holding one keeps it)."""
    depth = getattr(_held, "depth", 0)
    if depth == 0:
        _SLOTS.acquire()
    _held.depth = depth + 1
    try:
        yield
    finally:
        _held.depth -= 1
        if _held.depth == 0:
            _SLOTS.release()


# The sparse solver of every characterisation deck: KLU gave the same waveforms to the last printed digit
# as ngspice's default (the same time points: a BN_BUF_1 chain of 16, PG2_4's function bench, BN_AND2_1's
# arcs) in 9-27 % less time.
SOLVER = ".options klu\n"


# ngspice's own spinit sets OpenMP to 2 threads when it runs interactively (`ngspice -p`, the timing
# benches) whatever OMP_NUM_THREADS says; two such processes on two CPUs then spin at each other's
# barriers and a 23 s timing job ran for over 12 minutes (a 2-core CI run). A .spiceinit in the
# HOME we give ngspice sets one thread, as `ngspice -b` already runs.
SPICEINIT = "set num_threads=1\n"


def _ngspice_home() -> Path:
    from .. import library
    home = library.BUILD / "ngspice_home"
    init = home / ".spiceinit"
    write_if_changed(init, SPICEINIT)
    return home


def write_if_changed(path: Path, text: str) -> None:
    """Write `text` to `path` unless it holds it already, atomically: benches in several threads
    and processes ask for the same generated file at once (one temporary file per thread)."""
    if path.exists() and path.read_text() == text:
        return
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text(text)
    tmp.replace(path)


def env() -> dict[str, str]:
    return {**os.environ, "OMP_NUM_THREADS": "1", "HOME": str(_ngspice_home())}


def run_batch(deck: str, deck_file: Path, outputs: str) -> tuple[int, Path]:
    """Write `deck` to `deck_file`, delete the previous run's output files (glob `outputs` beside
    it, so a failed run cannot leave old data to be read), run `ngspice -b` with its log in
    ngspice.log there. Returns (exit code, log path)."""
    deck_file = Path(deck_file)
    deck_file.write_text(deck)
    for old in deck_file.parent.glob(outputs):
        old.unlink()
    log = deck_file.parent / "ngspice.log"
    with open(log, "w") as fh, slot():
        p = subprocess.run(["ngspice", "-b", str(deck_file)], stdout=fh, stderr=subprocess.STDOUT, env=env())
    return p.returncode, log


def read_wrdata(paths) -> dict:
    """Vectors of ngspice `wrdata` files (with `set wr_singlescale`, `set wr_vecnames`): one dict of
    lower-case vector name -> numpy array over all the files (each file a block of columns)."""
    import numpy as np
    out = {}
    for path in paths:
        with open(path) as fh:
            header = fh.readline().split()
        raw = np.loadtxt(path, skiprows=1, ndmin=2)
        out.update({h.lower(): raw[:, i] for i, h in enumerate(header)})
    return out


@dataclass(frozen=True)
class Job:
    """One piece of a characterisation run: `fn()` runs its ngspice processes one after another.
    cost: expected seconds on one CPU, only to start the longest first; group: what its result belongs
    to, for the code that gathers the results."""
    cost: float
    label: str
    fn: Callable
    group: tuple = ()


def run_jobs(jobs: list[Job], workers: int, errors: tuple, log=print) -> dict[Job, tuple]:
    """Run `jobs` on `workers` threads, the longest first, so the CPUs stay busy to the end (each
    ngspice process still takes a slot()).  Returns {job: (result, None)} or {job: (None, error)} for
    an error of the types `errors`; any other exception propagates.  Logs each job as it ends."""
    from concurrent.futures import ThreadPoolExecutor
    out, lock = {}, threading.Lock()

    def run(job):
        t0 = time.time()
        try:
            res = (job.fn(), None)
        except errors as e:
            res = (None, e)
        with lock:
            out[job] = res
            log(f"{job.label}: {'FAILED: ' + str(res[1]) if res[1] else 'done'} in {time.time() - t0:.0f} s "
                f"({len(out)}/{len(jobs)}, {len(jobs) - len(out)} left)")
    with ThreadPoolExecutor(max(1, workers)) as pool:
        futures = [pool.submit(run, j) for j in sorted(jobs, key=lambda j: -j.cost)]
    for f in futures:
        f.result()          # an unexpected exception ends the run here
    return out
