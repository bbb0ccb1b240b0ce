"""netgen LVS of a Magic-extracted netlist against the schematic written from the circuit.

netgen exits 0 even on a mismatch, so the verdict is the report's own words:
the cell passes only on "Circuits match uniquely." for the top cell.
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

from .. import kit

SETUP = kit.PDK / "libs.tech/netgen/sky130A_setup.tcl"
ROOT = Path(__file__).resolve().parents[3]


def lvs(cell: str, layout_netlist: Path, schematic: Path, report: Path) -> bool:
    report.parent.mkdir(parents=True, exist_ok=True)
    cmd = ["netgen", "-batch", "lvs", f"{Path(layout_netlist).resolve()} {cell}",
           f"{Path(schematic).resolve()} {cell}", str(SETUP), str(Path(report).resolve())]
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=report.parent)
    text = report.read_text() if report.exists() else ""
    if not text:
        raise RuntimeError(f"netgen wrote no report for {cell}:\n{p.stdout[-2000:]}\n{p.stderr[-2000:]}")
    return verdict(text, cell)


def verdict(report_text: str, cell: str) -> bool:
    """True only when the top cell's comparison ends in a unique match (and pins match) with no
    property errors: netgen's final line still says "Circuits match uniquely." when device W/L
    differ ("Netlists match uniquely with property errors."), so sizes are checked here."""
    blocks = report_text.split("Subcircuit summary:")
    last = blocks[-1] if len(blocks) > 1 else report_text
    ok = "Circuits match uniquely." in last and "Netlists do not match" not in last
    sizes_ok = "property errors" not in report_text.lower()
    return ok and sizes_ok and "Final result: Circuits match uniquely." in report_text


if __name__ == "__main__":
    cell = sys.argv[1]
    ok = lvs(cell, ROOT / "build/ext" / f"{cell}.lvs.spice", ROOT / "cells" / cell / f"{cell}.spice",
             ROOT / "build/signoff" / f"{cell}.lvs.report")
    print(f"{cell}: LVS {'match' if ok else 'MISMATCH'}")
    sys.exit(0 if ok else 1)
