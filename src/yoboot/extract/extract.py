"""Magic extraction of a cell GDS: build/ext/<CELL>.lvs.spice and build/ext/<CELL>.pex.spice (R and C)."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

from ..signoff.drc import MAGICRC

HERE = Path(__file__).parent
ROOT = HERE.parents[2]


def schematic_pins(schematic: Path, cell: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", Path(schematic).read_text(), re.M | re.I)
    if not m:
        raise SystemExit(f"{schematic}: no .subckt {cell}")
    return m.group(1).split()


def sorted_capacitors(text: str) -> str:
    """The netlist with each run of capacitor lines in one order: Magic writes the same couplings in an
    order that changes from run to run (a hash table's), the two nodes of a coupling either way round too,
    and ngspice's results, and a fingerprint of the netlist, follow the order of its lines.  Each line's two
    nodes are put in order (a capacitor has no direction), each run is sorted by its nodes and value and
    keeps its names (C0, C1, ...) in their numeric order."""
    lines, out, run = text.split("\n"), [], []

    def canonical(body: str) -> str:
        a, b, rest = body.split(None, 2)
        return " ".join((*sorted((a, b)), rest))

    def flush():
        names = sorted((ln.split(None, 1)[0] for ln in run), key=lambda n: (len(n), n))
        body = sorted(canonical(ln.split(None, 1)[1]) for ln in run)
        out.extend(f"{n} {b}" for n, b in zip(names, body))
        run.clear()
    for ln in lines:
        if re.match(r"C\d+\s", ln):
            run.append(ln)
        else:
            flush()
            out.append(ln)
    flush()
    return "\n".join(out)


def extract(cell: str, gds: Path | None = None, out_dir: Path | None = None,
            schematic: Path | None = None) -> dict[str, Path]:
    pins = schematic_pins(schematic or ROOT / "cells" / cell / f"{cell}.spice", cell)
    gds = (gds or ROOT / "build" / "gds" / f"{cell}.gds").resolve()
    out_dir = (out_dir or ROOT / "build" / "ext").resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                        str(HERE / "magic_extract.tcl"), str(gds), cell, str(out_dir)],
                       capture_output=True, text=True)
    if "YOBOOT_EXTRACT_DONE" not in p.stdout:
        raise RuntimeError(f"Magic extraction of {cell} failed:\n{p.stdout[-3000:]}\n{p.stderr[-2000:]}")
    out = {"lvs": out_dir / f"{cell}.lvs.spice", "pex": out_dir / f"{cell}.pex.spice"}
    if out["pex"].exists():
        out["pex"].write_text(sorted_capacitors(out["pex"].read_text()))
    for k, f in out.items():
        ports = schematic_pins(f, cell) if f.exists() else None
        if ports is None or sorted(ports) != sorted(pins):
            raise RuntimeError(f"Magic extraction of {cell}: ports {ports} in {f} are not the "
                               f"schematic's pins {pins} (a pin label missing or misplaced?)")
    return out


if __name__ == "__main__":
    for c in sys.argv[1:]:
        print(extract(c))
