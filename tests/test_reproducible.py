"""The same commit builds the same GDS on an idle and on a loaded machine.

CAPTR_1 (the static cell with the longest track-router solve) is built twice, each time in a fresh
interpreter (its own hash seed), the second time while a busy process spins on every CPU this one
may use; the two files must be equal byte for byte. The comparison must be able to fail: a copy
with another header time, and one with a shape moved by 1 nm, compare unequal. A router stopped
short of its optimum fails the build instead of writing another answer.
"""
from __future__ import annotations

import datetime
import hashlib
import os
import subprocess
import sys
from contextlib import contextmanager
from pathlib import Path

import gdstk
import pytest

from yoboot.gdsout import write_gdstk
from yoboot.layout import build, static

CELL = "CAPTR_1"
# iterations per busy process: ends the load by itself if the kill in `finally` never came
BUSY_COUNT = 10 ** 10


def build_fresh(out: Path) -> Path:
    code = "import sys, pathlib; from yoboot.layout.build import build; build(sys.argv[1], pathlib.Path(sys.argv[2]))"
    subprocess.run([sys.executable, "-c", code, CELL, str(out)], check=True)
    return out / f"{CELL}.gds"


@contextmanager
def busy_cpus():
    """One busy process pinned to each CPU this process may use."""
    procs = []
    try:
        for cpu in sorted(os.sched_getaffinity(0)):
            procs.append(subprocess.Popen([sys.executable, "-c", f"import os\nos.sched_setaffinity(0, {{{cpu}}})\n"
                                           f"for _ in range({BUSY_COUNT}): pass"]))
        yield len(procs)
    finally:
        for p in procs:
            p.kill()
        for p in procs:
            p.wait()


def sha(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def same_gds(a: Path, b: Path) -> bool:
    return a.read_bytes() == b.read_bytes()


@pytest.fixture(scope="module")
def idle(tmp_path_factory):
    return build_fresh(tmp_path_factory.mktemp("idle"))


def test_captr1_same_gds_idle_and_loaded(idle, tmp_path, ci_record):
    with busy_cpus() as n:
        loaded = build_fresh(tmp_path / "loaded")
    assert same_gds(idle, loaded), f"idle {sha(idle)} != loaded with {n} busy CPUs {sha(loaded)}"
    ci_record("reproducible GDS", f"{CELL} idle == loaded ({n} busy CPUs), sha256 {sha(idle)[:16]}")


def _copy(good: Path, out: Path, edit=None, timestamp=None) -> Path:
    lib = gdstk.read_gds(str(good))
    if edit:
        edit(lib.top_level()[0])
    if timestamp:
        lib.write_gds(str(out), timestamp=timestamp)
    else:
        write_gdstk(lib, out)
    return out


def _move_one_shape(cell: gdstk.Cell) -> None:
    cell.polygons[0].translate(0.001, 0)


@pytest.mark.damaged_copy(f"{CELL} GDS: header time changed / one shape moved 1 nm", "byte comparison")
def test_comparison_catches_restamp_and_moved_shape(idle, tmp_path):
    assert same_gds(idle, _copy(idle, tmp_path / "copy.gds"))
    assert not same_gds(idle, _copy(idle, tmp_path / "stamped.gds", timestamp=datetime.datetime(2001, 2, 3)))
    assert not same_gds(idle, _copy(idle, tmp_path / "moved.gds", edit=_move_one_shape))


@pytest.mark.damaged_copy(f"{CELL}: track router stopped at 500 nodes", "router optimality check")
def test_router_stopped_short_fails_the_build(idle, tmp_path, monkeypatch):
    # `idle` is the good case: the default budget routes CAPTR_1 to its optimum
    assert idle.exists()
    monkeypatch.setattr(static, "ROUTE_NODE_LIMIT", 500)
    with pytest.raises(static.RouteError, match="no optimal track assignment"):
        build.build(CELL, tmp_path)
    assert not (tmp_path / f"{CELL}.gds").exists()
