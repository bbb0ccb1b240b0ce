"""The library's cells: every folder under cells/ with a layout source, and each cell's facts."""
from __future__ import annotations

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS_DIR = ROOT / "cells"
BUILD = ROOT / "build"


def cells() -> list[str]:
    return sorted(p.parent.name for p in CELLS_DIR.glob("*/layout.py"))


def cell_dir(cell: str) -> Path:
    d = CELLS_DIR / cell
    if not (d / "layout.py").exists():
        raise SystemExit(f"unknown cell {cell!r}; the library has: {', '.join(cells())}")
    return d


def facts(cell: str) -> dict:
    return tomllib.loads((cell_dir(cell) / "cell.toml").read_text())


def schematic(cell: str) -> Path:
    return cell_dir(cell) / f"{cell}.spice"


def gds(cell: str) -> Path:
    return BUILD / "gds" / f"{cell}.gds"
