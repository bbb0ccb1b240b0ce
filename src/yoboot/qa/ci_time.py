"""Time CI from a clean clone of the repository, pinned to two cores: `.ci/run` as CI runs it.

A CI machine starts from a clone of the committed tree (no build/, no .venv) and an empty HOME, so this
clones HEAD into a scratch directory and runs `bash .ci/run` there under `taskset -c CORES` with a new
empty HOME.  It reports the whole run, each build step's own wall time (build/steps: the steps `make test`
runs side by side overlap, so their sum exceeds the whole), the tests' time and the ten slowest tests
(pytest's --durations table in the log), and writes them to build/reports/ci_time.md with the run that made
them (command, commit, date); --commit copies that to reports/ci_time.md, which spec/targets.toml's
`ci_minutes_2cores` row reads.  Slow (the whole flow): run it on its own, not from the tests.

    python -m yoboot.qa.ci_time [--cores 0,1] [--workdir /tmp/yoboot-ci-time] [--keep] [--commit]
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from .. import library

REPO = library.ROOT
REPORT = "ci_time.md"
DURATION = re.compile(r"^\s*([\d.]+)s\s+(call|setup|teardown)\s+(\S+)")
PYTEST_END = re.compile(r"=+ (?:(\d+) passed)?.*? in ([\d.]+)s")


def slowest_tests(log_text: str, n: int = 10) -> list[tuple[float, str]]:
    """The n longest test phases (seconds, "phase test id") of pytest's --durations table in a log."""
    rows = [(float(m.group(1)), f"{m.group(2)} {m.group(3)}") for m in map(DURATION.match, log_text.splitlines()) if m]
    return sorted(rows, reverse=True)[:n]


def pytest_seconds(log_text: str) -> float | None:
    """pytest's own wall time from its closing line, None where it did not close."""
    found = [m for m in map(PYTEST_END.search, log_text.splitlines()) if m and "passed" in m.group(0)]
    return float(found[-1].group(2)) if found else None


def run(cores: str, workdir: Path, log=print) -> dict:
    clone = workdir / "clone"
    if clone.exists():
        shutil.rmtree(clone)
    subprocess.run(["git", "clone", "-q", "--no-local", str(REPO), str(clone)], check=True)
    head = subprocess.run(["git", "-C", str(clone), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()
    home = workdir / "home"
    shutil.rmtree(home, ignore_errors=True)
    home.mkdir(parents=True)
    log(f"[ci_time] cloned {head} into {clone}; `bash .ci/run` on cores {cores}, HOME {home}")
    env = {**os.environ, "HOME": str(home), "CI": "true"}
    t0 = time.time()
    with open(workdir / "ci.log", "w") as f:
        rc = subprocess.run(["taskset", "-c", cores, "bash", ".ci/run"], cwd=clone, env=env, stdin=subprocess.DEVNULL,
                            stdout=f, stderr=subprocess.STDOUT).returncode
    total = time.time() - t0
    text = (workdir / "ci.log").read_text(errors="replace")
    steps = {p.name: int(p.read_text()) for p in sorted((clone / "build" / "steps").glob("*"),
                                                         key=lambda p: p.stat().st_mtime)}
    return {"commit": head, "cores": cores, "date": time.strftime("%Y-%m-%d"), "exit": rc,
            "seconds": round(total), "steps": steps, "pytest_s": pytest_seconds(text),
            "passed": (re.findall(r"(\d+) passed", text) or ["?"])[-1], "slowest": slowest_tests(text),
            "log": str(workdir / "ci.log")}


def report(r: dict) -> str:
    lines = [f"# CI time on {len(r['cores'].split(','))} cores", "",
             f"`python -m yoboot.qa.ci_time --cores {r['cores']}` on commit {r['commit']}, {r['date']}: `bash .ci/run` "
             f"in a clean clone with an empty HOME under `taskset -c {r['cores']}`.", "",
             f"**{r['seconds']} s ({r['seconds'] / 60:.1f} min)**, exit {r['exit']}, {r['passed']} passed.", "",
             "| step | wall s |", "|---|---|"]
    lines += [f"| {k} | {v} |" for k, v in r["steps"].items()]
    lines += [f"| pytest | {r['pytest_s']:.0f} |" if r["pytest_s"] is not None else "| pytest | did not close |", "",
              "Steps that `make test` runs side by side (static-ref beside signoff and charact) overlap, so the "
              "steps add up to more than the whole.", "", "Ten slowest tests (pytest --durations, each on one worker):", "",
              "| s | test |", "|---|---|"]
    lines += [f"| {s:.1f} | {name} |" for s, name in r["slowest"]]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cores", default="0,1", help="taskset CPU list (default 0,1: two cores)")
    ap.add_argument("--workdir", type=Path, default=None, help="default: a new temporary directory")
    ap.add_argument("--keep", action="store_true", help="keep the clone and its build/")
    ap.add_argument("--commit", action="store_true", help=f"copy the report to reports/{REPORT}")
    a = ap.parse_args(argv)
    if shutil.which("taskset") is None:
        print("[ci_time] taskset not found", file=sys.stderr)
        return 1
    workdir = a.workdir or Path(tempfile.mkdtemp(prefix="yoboot-ci-time-"))
    workdir.mkdir(parents=True, exist_ok=True)
    r = run(a.cores, workdir)
    text = report(r)
    print(text)
    out = library.BUILD / "reports" / REPORT
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    if a.commit and r["exit"] == 0:
        shutil.copy(out, REPO / "reports" / REPORT)
    if not a.keep and r["exit"] == 0:
        shutil.rmtree(workdir / "clone", ignore_errors=True)
    print(f"[ci_time] {'FAILED (exit ' + str(r['exit']) + ')' if r['exit'] else 'CI passed'}; log {r['log']}")
    return 1 if r["exit"] else 0


if __name__ == "__main__":
    sys.exit(main())
