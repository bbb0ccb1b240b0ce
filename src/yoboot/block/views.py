"""The cell views the block is built from, in the block's own folder: each cell's GDS (the sign-off's
build/gds copy when it is newer than the cell's sources, else built from its layout source) and one
LEF for all of them, written from those GDS (the committed lib/ LEF lags new cells).

The Liberty for timing comes from the build (build/lib) when it covers every cell, else from lib/.
"""
from __future__ import annotations

import shutil
from pathlib import Path

from .. import library
from ..layout.build import build as build_gds
from ..views import lef

COMMITTED_LIB = library.ROOT / "lib"
BUILT_LIB = library.BUILD / "lib"


def up_to_date(cell: str, gds: Path) -> bool:
    """`gds` exists and is newer than the cell's sources and the layout code."""
    if not gds.exists():
        return False
    sources = list(library.cell_dir(cell).glob("*")) + list((library.ROOT / "src/yoboot/layout").glob("*.py")) \
        + [library.ROOT / "src/yoboot/template.py"]
    return gds.stat().st_mtime > max(p.stat().st_mtime for p in sources if p.is_file())


def directions(cell: str) -> dict[str, str]:
    """Signal pin directions from the cell's facts (as views.lef.cell_directions, for one cell)."""
    return {p: f["direction"].upper() for p, f in library.facts(cell)["pins"].items() if f["use"] == "signal"}


def cell_views(cells: list[str], out: Path) -> tuple[list[str], dict[str, str], Path, Path]:
    """(cells built, {cell: why not built}, GDS folder, LEF file) for `cells`, written under out/.

    A cell whose layout source or LEF view fails (a cell still being drawn) is left out and
    named in the report; every other cell is in the block."""
    gds_dir = out / "gds"
    if gds_dir.exists():
        for old in gds_dir.glob("*.gds"):
            old.unlink()
    built, failed = [], {}
    for cell in cells:
        try:
            fresh = library.gds(cell)
            if up_to_date(cell, fresh):   # the sign-off's GDS of the same sources: no rebuild
                gds_dir.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(fresh, gds_dir / f"{cell}.gds")
            else:
                build_gds(cell, gds_dir)
            lef.macro(cell, gds_dir / f"{cell}.gds", directions(cell))
            built.append(cell)
        except (Exception, SystemExit) as e:  # noqa: BLE001 - any failure of a layout source
            failed[cell] = f"{type(e).__name__}: {e}".splitlines()[0][:200]
            (gds_dir / f"{cell}.gds").unlink(missing_ok=True)
    cells = built
    lef_path = out / "lef" / "yoboot.lef"
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.write_text(lef.library({c: directions(c) for c in cells}, gds_dir))
    problems = lef.check(lef_path, gds_dir)
    if problems:
        raise SystemExit("block LEF does not match the GDS:\n  " + "\n  ".join(problems))
    return built, failed, gds_dir, lef_path


def liberty_cells(path: Path) -> set[str]:
    import re
    return set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", path.read_text(), re.M))


def liberty(corner: str, cells: list[str]) -> tuple[Path, list[str]]:
    """The Liberty file for `corner` that covers most of `cells`, and the cells it lacks."""
    name = f"yoboot__{corner}.lib"
    best = None
    for d in (BUILT_LIB, COMMITTED_LIB):
        p = d / name
        if p.exists():
            missing = sorted(set(cells) - liberty_cells(p))
            if best is None or len(missing) < len(best[1]):
                best = (p, missing)
    if best is None:
        raise SystemExit(f"no Liberty {name} in build/lib or lib/")
    return best
