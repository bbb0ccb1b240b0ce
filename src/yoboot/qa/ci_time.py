"""Time `make test` from a clean clone of the repository, pinned to two cores, step by step.

A CI machine starts from a clone of the committed tree (no build/, no .venv), so this clones HEAD
into a scratch directory and runs the Makefile's targets in their dependency order, each under
`taskset -c CORES`.  The targets are phony and each depends on the one before, so a plain
`make views` would redo signoff and charact: each step is run with the steps before it marked as
done (`make -o signoff -o charact views`), its time is that step's alone, and their sum is the time
of `make test`.  Slow (the whole flow): run it by hand, not from the tests.

    python -m yoboot.qa.ci_time [--cores 0,1] [--workdir /tmp/yoboot-ci-time] [--keep]
"""
from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[3]
# The Makefile's targets in dependency order (test = all + block + static-ref + pytest).
STEPS = ("venv", "signoff", "charact", "views", "reports", "block", "static-ref", "test")


def run(cores: str, workdir: Path, log=print) -> list[tuple[str, float, int]]:
    clone = workdir / "clone"
    if clone.exists():
        shutil.rmtree(clone)
    t0 = time.time()
    subprocess.run(["git", "clone", "-q", "--no-local", str(REPO), str(clone)], check=True)
    head = subprocess.run(["git", "-C", str(clone), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()
    times = [("clone", time.time() - t0, 0)]
    log(f"[ci_time] cloned {head} into {clone} in {times[0][1]:.1f} s; cores {cores}")
    env = dict(os.environ)      # make checks the set-up first (yoboot.kit)
    for i, step in enumerate(STEPS, 1):
        log(f"[ci_time] step {i}/{len(STEPS)} make {step} ({len(STEPS) - i} left after it)")
        t = time.time()
        with open(workdir / f"make-{step}.log", "w") as f:
            done = [a for s in STEPS[:i - 1] for a in ("-o", s)]
            rc = subprocess.run(["taskset", "-c", cores, "make", *done, step], cwd=clone, env=env,
                                stdout=f, stderr=subprocess.STDOUT).returncode
        times.append((step, time.time() - t, rc))
        log(f"[ci_time]   make {step}: {times[-1][1]:.1f} s, exit {rc} (log {workdir}/make-{step}.log)")
        if rc:
            break
    return times


def table(times: list[tuple[str, float, int]]) -> str:
    lines = [f"{'step':10s} {'seconds':>8s} {'exit':>4s}"]
    lines += [f"{s:10s} {t:8.1f} {rc:4d}" for s, t, rc in times]
    make_total = sum(t for s, t, _ in times if s != "clone")
    lines.append(f"{'make test':10s} {make_total:8.1f} {'':>4s}  (sum of the make steps)")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cores", default="0,1", help="taskset CPU list (default 0,1: two cores)")
    ap.add_argument("--workdir", type=Path, default=None, help="default: a new temporary directory")
    ap.add_argument("--keep", action="store_true", help="keep the clone and its build/")
    a = ap.parse_args(argv)
    if shutil.which("taskset") is None:
        print("[ci_time] taskset not found", file=sys.stderr)
        return 1
    workdir = a.workdir or Path(tempfile.mkdtemp(prefix="yoboot-ci-time-"))
    workdir.mkdir(parents=True, exist_ok=True)
    times = run(a.cores, workdir)
    print(table(times))
    failed = [s for s, _, rc in times if rc]
    if not a.keep and not failed:
        shutil.rmtree(workdir / "clone", ignore_errors=True)
    print(f"[ci_time] {'FAILED at make ' + failed[0] if failed else 'make test passed'}; logs in {workdir}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
