"""A simulation netlist of a routed block: Magic's hierarchical extraction of the merged GDS (the
routing with all its capacitance, cthresh 0) in which each of our cells' subcircuit is replaced by the
cell's own R+C extraction (build/ext/<CELL>.pex.spice, the netlist its characterisation used), joined
by port name.  Kit cells (taps, fillers) keep Magic's extraction.  Magic also lists, as ports of a
cell, internal nodes that routing above them couples to; those couplings are left open (the cell's
own extraction already holds the node's capacitance to everything inside the cell).
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from .. import library
from ..signoff.drc import MAGICRC

TCL = Path(__file__).with_name("magic_extract_pex.tcl")


def subckt_blocks(text: str) -> dict[str, tuple[list[str], str]]:
    """{name: (ports, whole .subckt ... .ends text)}, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    out = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends[^\n]*\n?", text, re.M | re.S | re.I):
        ports = [t for t in m.group(2).split() if "=" not in t]
        out[m.group(1)] = (ports, m.group(0))
    return out


def extract(gds: Path, top: str, out_dir: Path) -> Path:
    out_dir = out_dir.resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(TCL),
                        str(Path(gds).resolve()), top, str(out_dir)],
                       capture_output=True, text=True, cwd=out_dir, timeout=3600)
    net = out_dir / f"{top}.sim.spice"
    if "YOBOOT_EXTRACT_DONE" not in p.stdout or not net.exists():
        raise RuntimeError(f"Magic extraction of {top} failed:\n{p.stdout[-3000:]}\n{p.stderr[-2000:]}")
    return net


def with_cell_parasitics(block_netlist: Path, top: str, cells: list[str], ext_dir: Path, out: Path) -> Path:
    """Write `out`: the block netlist with each of `cells` defined by a wrapper that calls the
    cell's R+C extraction (renamed <CELL>__pex) with its ports matched by name."""
    text = block_netlist.read_text()
    blocks = subckt_blocks(text)
    if top not in blocks:
        raise ValueError(f"{block_netlist}: no subcircuit {top}")
    parts = []
    for name, (ports, body) in blocks.items():
        if name not in cells:
            parts.append(body)
            continue
        pex_file = ext_dir / f"{name}.pex.spice"
        pex = subckt_blocks(pex_file.read_text())
        if name not in pex:
            raise ValueError(f"{pex_file}: no subcircuit {name}")
        pex_ports, pex_body = pex[name]
        # Magic also exports a cell's internal nodes that the routing above couples to (a_<x>_<y>#, labelled nodes such as BOOT):
        # the wrapper leaves them open, so those few coupling capacitors of the routing float
        internal = [p for p in ports if p not in pex_ports]
        if set(pex_ports) - set(ports) or set(internal) & set(library.facts(name)["pins"]):
            raise ValueError(f"{name}: block ports {sorted(ports)} differ from its extraction's {sorted(pex_ports)}")
        parts.append(re.sub(rf"^\.subckt\s+{name}\b", f".subckt {name}__pex", pex_body, count=1, flags=re.M | re.I))
        parts.append(f".subckt {name} {' '.join(ports)}\nXpex {' '.join(pex_ports)} {name}__pex\n.ends\n")
    out.write_text(f"* {top}: Magic block extraction with each cell's R+C extraction\n" + "\n".join(parts))
    return out
