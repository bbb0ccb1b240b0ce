"""Sign-off of the merged block GDS: Magic drc(full), the kit KLayout deck (feol, beol, offgrid), and
netgen LVS of the Magic-extracted block against the block's routed netlist converted to SPICE.
"""
from __future__ import annotations

import subprocess
from pathlib import Path

from ..signoff import drc
from ..signoff.lvs import lvs

EXTRACT_TCL = Path(__file__).with_name("magic_extract_block.tcl")


def magic_extract(tcl: Path, gds: Path, top: str, out_dir: Path, netlist: str) -> Path:
    """Run a Magic extraction script (args: GDS TOP OUTDIR; prints YOBOOT_EXTRACT_DONE) in out_dir and
    return out_dir/netlist, which it must have written."""
    out_dir = out_dir.resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(drc.MAGICRC), str(tcl),
                        str(Path(gds).resolve()), top, str(out_dir)],
                       capture_output=True, text=True, cwd=out_dir)
    net = out_dir / netlist
    if "YOBOOT_EXTRACT_DONE" not in p.stdout or not net.exists():
        raise RuntimeError(f"Magic extraction of {top} ({tcl.name}) failed:\n{p.stdout[-3000:]}\n{p.stderr[-2000:]}")
    return net


def extract(gds: Path, top: str, out_dir: Path) -> Path:
    return magic_extract(EXTRACT_TCL, gds, top, out_dir, f"{top}.lvs.spice")


def magic_drc(gds: Path, top: str, out: Path) -> int:
    return drc.magic_drc(Path(gds).resolve(), top, (out / "magic_drc.txt").resolve())


def klayout_drc(gds: Path, top: str, out: Path) -> tuple[int, dict[str, int]]:
    rpt = (out / "klayout_drc.lyrdb").resolve()
    n = drc.klayout_drc(Path(gds).resolve(), top, rpt)
    return n, drc.lyrdb_summary(rpt)


def block_lvs(extracted: Path, schematic: Path, top: str, report: Path) -> bool:
    return lvs(top, extracted, schematic, report)
