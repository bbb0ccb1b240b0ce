"""Shared helpers for the damaged-copy tests: edit a copy of a good GDS, then run the checks."""
from __future__ import annotations

from pathlib import Path

import gdstk

from yoboot import library
from yoboot.extract.extract import extract
from yoboot.signoff import drc, harness
from yoboot.signoff.lvs import lvs


def damaged(good: Path, out: Path, edit) -> Path:
    """A copy of `good` at `out` (name it <CELL>.gds) after `edit(top_cell)`."""
    lib = gdstk.read_gds(str(good))
    edit(lib.top_level()[0])
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def drc_counts(cell: str, gds: Path, work: Path) -> tuple[int, int]:
    """(Magic drc(full) errors between two kit taps, kit KLayout deck errors)."""
    combined, _ = harness.signoff_layout([gds], work / "signoff.gds")
    magic = drc.magic_drc(combined, f"{cell}_tapped", work / "magic.txt")
    kl = drc.klayout_drc(combined, "yoboot_signoff", work / "kl.lyrdb")
    return magic, kl


def lvs_ok(cell: str, gds: Path, work: Path) -> bool:
    nets = extract(cell, gds=gds, out_dir=work)
    return lvs(cell, nets["lvs"], library.schematic(cell), work / "lvs.report")
