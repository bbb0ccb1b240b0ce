"""Build one cell's GDS: `python -m yoboot.layout.build CELL` -> build/gds/CELL.gds."""
from __future__ import annotations

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]


def load_cell_module(cell: str):
    src = ROOT / "cells" / cell / "layout.py"
    if not src.exists():
        raise SystemExit(f"no layout source {src}")
    spec = importlib.util.spec_from_file_location(f"yoboot_cell_{cell}", src)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def build(cell: str, out_dir: Path = ROOT / "build" / "gds", schematic: Path | None = None) -> Path:
    mod = load_cell_module(cell)
    schematic = schematic or ROOT / "cells" / cell / f"{cell}.spice"
    canvas = mod.draw(schematic)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell}.gds"
    canvas.write(str(path))
    return path


if __name__ == "__main__":
    for name in sys.argv[1:]:
        print(build(name))
