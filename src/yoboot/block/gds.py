"""Merged GDS of the routed block: the DEF read with the platform's KLayout LEF/DEF layer map (as
ORFS util/def2stream.py does), each cell replaced by its real layout from our GDS and the kit's sc_hd GDS.
"""
from __future__ import annotations

import os
from pathlib import Path

import klayout.db as db

PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd"
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


def merge(def_path: Path, top: str, lefs: list[Path], gds_files: list[Path], out: Path) -> Path:
    tech = db.Technology()
    tech.load(str(PLATFORM / "sky130hd.lyt"))
    opts = tech.load_layout_options
    opts.lefdef_config.lef_files = [str(Path(p).resolve()) for p in lefs]
    opts.lefdef_config.read_lef_with_def = True
    # cell outlines and placement blockages are not mask layers
    opts.lefdef_config.produce_cell_outlines = False
    opts.lefdef_config.produce_placement_blockages = False
    ly = db.Layout()
    ly.read(str(def_path), opts)
    top_cell = ly.cell(top)
    if top_cell is None:
        raise RuntimeError(f"{def_path}: no top cell {top}")
    # the LEF abstracts go; vias the DEF reader made from LEF/DEF via definitions stay
    for c in ly.each_cell():
        if c.cell_index() != top_cell.cell_index() and not c.name.startswith("VIA_"):
            c.clear()
    for g in gds_files:
        ly.read(str(g))
    merged = db.Layout()
    merged.dbu = ly.dbu
    merged.create_cell(top).copy_tree(ly.cell(top))
    empty = [c.name for c in merged.each_cell() if c.is_empty() and c.name != top]
    if empty:
        raise RuntimeError(f"cells without layout in the merged GDS: {', '.join(sorted(empty))}")
    orphans = [c.name for c in merged.each_cell() if c.name != top and c.parent_cells() == 0]
    if orphans:
        raise RuntimeError(f"orphan cells in the merged GDS: {', '.join(orphans)}")
    out.parent.mkdir(parents=True, exist_ok=True)
    merged.write(str(out))
    return out
