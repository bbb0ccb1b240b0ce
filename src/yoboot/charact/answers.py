"""The committed answers of the searches and the fingerprints of what each was found on.

A search finds a figure by trying values: a cell's fmax climbs the frequency steps, a setup or hold
value bisects a data edge.  Searches run apart (`make search`, yoboot.charact.search) and their answers
are committed beside the Liberty, one file per corner (lib/yoboot__<corner>.search.json, with the run
that made them).  The build does not search again: it checks each answer at its boundary (the answer
holds there and fails one step past it: yoboot.charact.run, timing, static_bench), as every gate is
checked, and it refuses an answer whose inputs changed.

An answer's inputs are fingerprinted: the cell's extracted netlist, the bench that judged it (the
bench modules' syntax trees, so a comment or docstring changes nothing; the surrounding reference stage
and the cell's facts and Verilog model where the bench reads them) and the corner.  An answer for
another netlist, bench or corner is refused with one line naming the figure and `make search`.
"""
from __future__ import annotations

import ast
import functools
import hashlib
import json
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from .. import library
from .corners import CORNERS, REQUIRED_MHZ

LIB = library.ROOT / "lib"
BUILD = library.BUILD / "search"
REFRESH = "make search"
CHARACT = Path(__file__).resolve().parent

# what each kind of search reads: the bench modules (their code) and the cell's files
KINDS = {
    # the BN function bench between extracted stages (bench.py, chain.py) at a frequency
    "fmax": {"modules": ("bench", "chain", "cellspec", "stimulus", "model", "netlist", "energy", "corners"),
             "files": ("netlist", "reference", "facts", "verilog")},
    # the BN timing bench (timing.py): setup/hold of every input rail against phi0
    "constraints": {"modules": ("timing", "cellspec", "corners"), "files": ("netlist", "facts")},
    # the static cells' function bench and timing bench (static_bench.py)
    "static_fmax": {"modules": ("static_bench", "chain", "stimulus", "netlist", "corners"),
                    "files": ("netlist", "reference", "facts", "verilog")},
    "static_constraints": {"modules": ("static_bench", "timing", "corners"), "files": ("netlist", "facts")},
}


class AnswerError(RuntimeError):
    """A committed answer that is missing, for other inputs, or no longer holds at its boundary."""


def _digest(*parts: bytes) -> str:
    h = hashlib.sha256()
    for p in parts:
        h.update(len(p).to_bytes(8, "little"))
        h.update(p)
    return h.hexdigest()[:16]


@functools.lru_cache(maxsize=None)
def module_code(name: str) -> bytes:
    """A bench module's syntax tree without docstrings: what it computes, not how it is commented."""
    tree = ast.parse((CHARACT / f"{name}.py").read_text())
    for node in ast.walk(tree):
        body = getattr(node, "body", None)
        if (isinstance(body, list) and body and isinstance(body[0], ast.Expr)
                and isinstance(body[0].value, ast.Constant) and isinstance(body[0].value.value, str)):
            node.body = body[1:] or [ast.Pass()]
    return ast.dump(tree, include_attributes=False).encode()


def cell_files(cell: str, netlist: Path | None = None) -> dict[str, Path]:
    """The files an answer of `cell` may depend on (netlist: its extracted netlist by default)."""
    from .chain import REFERENCE_CELL
    return {"netlist": Path(netlist or library.BUILD / "ext" / f"{cell}.pex.spice"),
            "reference": library.BUILD / "ext" / f"{REFERENCE_CELL}.pex.spice",
            "facts": library.cell_dir(cell) / "cell.toml",
            "verilog": library.cell_dir(cell) / f"{cell}.v"}


def _file_bytes(path: Path) -> bytes:
    """A file's text; an extracted netlist without Magic's first comment line (it names the .ext file)."""
    if not path.is_file():
        raise AnswerError(f"{path} is missing: run `make signoff` first")
    text = path.read_text()
    if path.name.endswith(".pex.spice") and text.startswith("*"):
        text = text.split("\n", 1)[1] if "\n" in text else ""
    return text.encode()


def fingerprint(kind: str, cell: str, corner: str, netlist: Path | None = None, **settings) -> str:
    """The fingerprint of `kind`'s inputs for `cell` at `corner`; settings are the search's own values
    (frequency steps, bisection resolution, table grid) that its answers are expressed in."""
    spec = KINDS[kind]
    files = cell_files(cell, netlist)
    from .ngspice_env import SOLVER
    parts = [kind.encode(), json.dumps(CORNERS[corner], sort_keys=True).encode(),
             json.dumps(settings, sort_keys=True).encode(), SOLVER.encode()]
    parts += [module_code(m) for m in spec["modules"]]
    parts += [_file_bytes(files[f]) for f in spec["files"]]
    return _digest(*parts)


# --- the committed files -------------------------------------------------------------------------------

def path(corner: str, root: Path = LIB) -> Path:
    return Path(root) / f"yoboot__{corner}.search.json"


# what an answer can depend on: the code and the cells' sources (not their generated datasheets and pictures)
SOURCES = ("src", "cells", ":!cells/*/datasheet.md", ":!cells/*/*.png")


def run_record(command: str) -> dict:
    """The run that made a set of answers: the command, the commit (marked when the code or a cell's
    source had changes that were not committed) and the date."""
    def git(*args):
        p = subprocess.run(["git", "-C", str(library.ROOT), *args], capture_output=True, text=True)
        return p.stdout.strip() if p.returncode == 0 else ""
    head = git("rev-parse", "--short", "HEAD") or "no commit"
    dirty = bool(git("status", "--porcelain", "--untracked-files=no", "--", *SOURCES))
    return {"command": command, "commit": head + (" with uncommitted changes" if dirty else ""),
            "date": time.strftime("%Y-%m-%d")}


def load(corner: str, root: Path = LIB) -> dict:
    p = path(corner, root)
    if not p.is_file():
        raise AnswerError(f"{p.relative_to(library.ROOT) if p.is_relative_to(library.ROOT) else p}: "
                          f"no committed search answers for {corner}: run `{REFRESH}`")
    try:
        data = json.loads(p.read_text())
    except ValueError as e:
        raise AnswerError(f"{p.name}: not readable ({e}): run `{REFRESH}`") from None
    if data.get("corner") != corner or not isinstance(data.get("cells"), dict):
        raise AnswerError(f"{p.name}: not the answers of {corner}: run `{REFRESH}`")
    return data


@dataclass(frozen=True)
class Answers:
    """One corner's committed answers, read once; `answer` hands out one cell's answer of one kind after
    checking its fingerprint against the current inputs."""
    corner: str
    data: dict

    @classmethod
    def read(cls, corner: str, root: Path = LIB) -> "Answers":
        return cls(corner, load(corner, root))

    def answer(self, kind: str, cell: str, netlist: Path | None = None, **settings) -> dict:
        what = f"{cell} {kind.replace('_', ' ')} at {self.corner}"
        a = self.data["cells"].get(cell, {}).get(kind)
        if a is None:
            raise AnswerError(f"{what}: no committed answer in {path(self.corner).name}: run `{REFRESH}`")
        now = fingerprint(kind, cell, self.corner, netlist, **settings)
        if a.get("fingerprint") != now:
            raise AnswerError(f"{what}: the committed answer was found on other inputs (fingerprint "
                              f"{a.get('fingerprint')}, now {now}: netlist, bench or corner changed): run `{REFRESH}`")
        return a


def write(corner: str, cells: dict, command: str, root: Path = BUILD) -> Path:
    """Write one corner's answers ({cell: {kind: answer}}) with the run that made them."""
    out = path(corner, root)
    out.parent.mkdir(parents=True, exist_ok=True)
    head = {"corner": corner, "run": run_record(command),
            "what": "answers of the searches (fmax climbs, setup/hold bisections), checked at their boundary "
                    "by every build; refreshed by `make search`"}
    # one line per answer, so a refreshed answer is one changed line
    lines = [f" {json.dumps(k)}: {json.dumps(v)}," for k, v in head.items()]
    cell_lines = []
    for c in sorted(cells):
        kinds = [f'  {json.dumps(k)}: {json.dumps(cells[c][k])}' for k in sorted(cells[c])]
        cell_lines.append(f"  {json.dumps(c)}: {{\n " + ",\n ".join(kinds) + "}")
    text = "{\n" + "\n".join(lines) + '\n "cells": {\n' + ",\n".join(cell_lines) + "\n }\n}\n"
    json.loads(text)
    out.write_text(text)
    return out


# --- boundaries ---------------------------------------------------------------------------------------

def next_step(steps, value):
    """The step above `value` in `steps` (None: value is the last step); value None is below them all."""
    above = [s for s in sorted(steps) if value is None or s > value]
    return above[0] if above else None


def check_step(what: str, found: dict, step: float) -> None:
    """A committed bisection answer {holds, fails}: its failing point one search step tighter than the value
    (or none, where the search range ended without one)."""
    if found["fails"] is not None and abs(found["holds"] - found["fails"] - step) > 1e-6:
        raise AnswerError(f"{what}: committed {found['holds']:g} ns and its failing point {found['fails']:g} ns "
                          f"are not one search step ({step:g} ns) apart: run `{REFRESH}`")


def check_boundary(what: str, holds, passes_at, fails_at) -> None:
    """The committed boundary of a search: `holds(x)` is true at passes_at and false at fails_at (None: the
    search range ended without a failing point, or without a passing one)."""
    if passes_at is not None and not holds(passes_at):
        raise AnswerError(f"{what}: fails at its committed value {passes_at:g}: run `{REFRESH}`")
    if fails_at is not None and holds(fails_at):
        raise AnswerError(f"{what}: still holds one step past its committed value, at {fails_at:g}: "
                          f"run `{REFRESH}`")


def check_fmax(cell: str, corner: str, passes_at, fmax: dict) -> None:
    """A committed fmax holds: the cell passes at 25 MHz and at fmax and fails at the step above;
    passes_at(mhz) is whether every bench of the cell passed there (None where none ran)."""
    what = f"{cell} fmax at {corner} (committed {fmax['MHz'] or 'none'}, MHz)"
    if fmax["MHz"] is not None and not passes_at(REQUIRED_MHZ):
        raise AnswerError(f"{what}: fails at {REQUIRED_MHZ:g} MHz: run `{REFRESH}`")
    check_boundary(what, passes_at, fmax["MHz"], fmax["fails_MHz"])
