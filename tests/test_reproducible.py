"""The same commit builds the same GDS whatever the load on the machine.

CAPTR_1 (the static cell with the longest track-router solve): the build's own GDS (build/gds, written by
`make signoff` in its own interpreter) and one built here in a fresh interpreter (its own hash seed) pinned
to one CPU that a busy process, pinned there too, shares with it for the whole build, must be equal byte
for byte. The comparison must be able to fail: a copy with another header time, and one with a shape
moved by 1 nm, compare unequal. A router stopped short of its optimum fails the build instead of writing
another answer.
"""
from __future__ import annotations

import datetime
import hashlib
import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from yoboot import library
from yoboot.gdsout import write_gdstk
from yoboot.layout import build, static

CELL = "CAPTR_1"
# iterations of the busy process: ends the load by itself if the kill in `finally` never came; far more
# than the loaded build lasts (the test asserts it was still running when the build ended)
BUSY_COUNT = 10 ** 10


def build_sharing_one_cpu(out: Path) -> tuple[Path, int]:
    """CAPTR_1 built in a fresh interpreter while a busy process spins on the same single CPU (both
    pinned there): (its GDS, the CPU)."""
    cpu = min(os.sched_getaffinity(0))
    pin = f"import os\nos.sched_setaffinity(0, {{{cpu}}})\n"
    busy = subprocess.Popen([sys.executable, "-c", pin + f"for _ in range({BUSY_COUNT}): pass"])
    try:
        code = pin + ("import sys, pathlib\nfrom yoboot.layout.build import build\n"
                      "build(sys.argv[1], pathlib.Path(sys.argv[2]))")
        subprocess.run([sys.executable, "-c", code, CELL, str(out)], check=True)
        assert busy.poll() is None, "the busy process ended before the build did"
    finally:
        busy.kill()
        busy.wait()
    return out / f"{CELL}.gds", cpu


def sha(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def same_gds(a: Path, b: Path) -> bool:
    return a.read_bytes() == b.read_bytes()


@pytest.fixture(scope="module")
def built():
    """The build's own CAPTR_1 (`make signoff`, default router budget)."""
    gds = library.gds(CELL)
    assert gds.exists(), f"no {gds}: run `make signoff` first"
    return gds


def test_captr1_build_equals_a_loaded_rebuild(built, tmp_path, ci_record):
    loaded, cpu = build_sharing_one_cpu(tmp_path / "loaded")
    assert same_gds(built, loaded), f"build {sha(built)} != loaded (CPU {cpu} shared with a busy process) {sha(loaded)}"
    ci_record("reproducible GDS", f"{CELL} build == rebuilt sharing one CPU with a busy process, sha256 {sha(built)[:16]}")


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
def test_comparison_catches_restamp_and_moved_shape(built, tmp_path):
    assert same_gds(built, _copy(built, tmp_path / "copy.gds"))
    assert not same_gds(built, _copy(built, tmp_path / "stamped.gds", timestamp=datetime.datetime(2001, 2, 3)))
    assert not same_gds(built, _copy(built, tmp_path / "moved.gds", edit=_move_one_shape))


@pytest.mark.damaged_copy(f"{CELL}: track router stopped at 500 nodes", "router optimality check")
def test_router_stopped_short_fails_the_build(built, tmp_path, monkeypatch):
    # `built` is the good case: the build's default budget routes CAPTR_1 to its optimum
    assert built.exists()
    monkeypatch.setattr(static, "ROUTE_NODE_LIMIT", 500)
    with pytest.raises(static.RouteError, match="no optimal track assignment"):
        build.build(CELL, tmp_path)
    assert not (tmp_path / f"{CELL}.gds").exists()
