"""A machine without the kit, the ORFS platform or a tool: `make` stops at once with one line naming the fix
(yoboot.kit, checked while make reads the Makefile, before any step runs)."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from yoboot import kit, library


@pytest.fixture
def tree(tmp_path) -> Path:
    """The Makefile and the set-up check in a scratch folder, so a check that wrongly passed builds nothing
    in the repository."""
    root = tmp_path / "tree"
    (root / "src" / "yoboot").mkdir(parents=True)
    for f in ("Makefile", "pyproject.toml", "src/yoboot/__init__.py", "src/yoboot/kit.py"):
        shutil.copy(library.ROOT / f, root / f)
    return root


def _path_without(tmp_path: Path, hidden: str | None) -> str:
    """A PATH holding make, python3 and every tool yoboot.kit wants but `hidden`."""
    bin_ = tmp_path / f"bin-{hidden}"
    bin_.mkdir()
    for tool in ("make", *kit.TOOLS):
        if tool != hidden:
            (bin_ / tool).symlink_to(shutil.which(tool))
    (bin_ / "python3").symlink_to(sys.executable)
    return str(bin_)


def _make(tree: Path, env: dict, *args: str) -> subprocess.CompletedProcess:
    return subprocess.run(["make", *args], cwd=tree, env=env, capture_output=True, text=True)


def _good_env(tmp_path: Path) -> dict:
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.update(PDK_ROOT=str(kit.PDK_ROOT), FLOW_HOME=str(kit.FLOW_HOME), PATH=_path_without(tmp_path, None))
    return env


def test_good_setup_passes_the_check(tree, tmp_path):
    assert kit.check() == ""
    p = _make(tree, _good_env(tmp_path), "-n")
    assert p.returncode == 0, p.stdout + p.stderr
    assert "yoboot set-up" not in p.stdout + p.stderr


@pytest.mark.parametrize("change, fix", [
    pytest.param({"PDK_ROOT": None}, "PDK_ROOT is not set", id="PDK_ROOT unset"),
    pytest.param({"PDK_ROOT": "nokit"}, "holds no complete sky130A", id="PDK_ROOT at a kit that is not there"),
    pytest.param({"FLOW_HOME": None}, "FLOW_HOME is not set", id="FLOW_HOME unset"),
    pytest.param({"FLOW_HOME": "nokit"}, "has no sky130hd platform", id="FLOW_HOME without sky130hd"),
    pytest.param({"hide": "magic"}, "magic not on PATH", id="magic missing"),
    pytest.param({"hide": "netgen"}, "netgen not on PATH", id="netgen missing"),
    pytest.param({"hide": "ngspice"}, "ngspice not on PATH", id="ngspice missing"),
    pytest.param({"hide": "openroad"}, "openroad not on PATH", id="openroad missing"),
])
@pytest.mark.damaged_copy("bad machine set-up", "make's one-line set-up check")
def test_bad_setup_stops_make_in_one_line(tree, tmp_path, change, fix):
    env = _good_env(tmp_path)
    for var, value in change.items():
        if var == "hide":
            env["PATH"] = _path_without(tmp_path, value)
        elif value is None:
            env.pop(var)
        else:
            env[var] = str(tmp_path / value)
    p = _make(tree, env)
    lines = (p.stdout + p.stderr).splitlines()
    assert p.returncode != 0
    assert len(lines) == 1 and "yoboot set-up:" in lines[0] and fix in lines[0], lines
    assert not (tree / ".venv").exists() and not (tree / "build").exists()
