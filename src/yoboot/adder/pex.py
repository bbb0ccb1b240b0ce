"""A simulation netlist of a routed block: Magic's hierarchical extraction of the merged GDS (the
routing with all its capacitance, cthresh 0) in which each of our cells' subcircuit is replaced by the
cell's own R+C extraction (build/ext/<CELL>.pex.spice, the netlist its characterisation used), joined
by port name.  Kit cells (taps, fillers) keep Magic's extraction.  Magic also lists, as ports of a
cell, internal nodes that routing above them couples to; they join the same node of the cell's own
extraction where it has one.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import library
from ..block.signoff import magic_extract
from ..block.spice import subckts

TCL = Path(__file__).with_name("magic_extract_pex.tcl")


def extract(gds: Path, top: str, out_dir: Path) -> Path:
    return magic_extract(TCL, gds, top, out_dir, f"{top}.sim.spice")


def with_cell_parasitics(block_netlist: Path, top: str, cells: list[str], ext_dir: Path, out: Path) -> Path:
    """Write `out`: the block netlist with each of `cells` defined by a wrapper that calls the
    cell's R+C extraction (renamed <CELL>__pex) with its ports matched by name."""
    text = block_netlist.read_text()
    blocks = subckts(text)
    if top not in blocks:
        raise ValueError(f"{block_netlist}: no subcircuit {top}")
    parts = []
    for name, (ports, body) in blocks.items():
        if name not in cells:
            parts.append(body)
            continue
        pex_file = ext_dir / f"{name}.pex.spice"
        pex = subckts(pex_file.read_text())
        if name not in pex:
            raise ValueError(f"{pex_file}: no subcircuit {name}")
        pex_ports, pex_body = pex[name]
        # Magic also exports a cell's internal nodes that the routing above couples to (a_<x>_<y>#,
        # labelled nodes such as BOOT)
        internal = [p for p in ports if p not in pex_ports]
        if set(pex_ports) - set(ports) or set(internal) & set(library.facts(name)["pins"]):
            raise ValueError(f"{name}: block ports {sorted(ports)} differ from its extraction's {sorted(pex_ports)}")
        # an internal node the routing couples to is brought out of the cell's extraction where it
        # has that name there; one it lacks gets a 1 Tohm leak to VGND (no floating DC node)
        body_nodes = set(re.findall(r"\S+", "\n".join(pex_body.splitlines()[1:])))
        # (ngspice output drops Magic's '#' from generated node names)
        reach = [p for p in internal if p.rstrip("#") in body_nodes]
        leak = [p for p in internal if p.rstrip("#") not in body_nodes]
        header = f".subckt {name}__pex {' '.join(pex_ports + [p.rstrip('#') for p in reach])}"
        parts.append(re.sub(rf"^\.subckt\s+{name}\b[^\n]*", lambda m: header, pex_body, count=1, flags=re.M | re.I))
        wrapper = [f".subckt {name} {' '.join(ports)}", f"Xpex {' '.join(pex_ports + reach)} {name}__pex"]
        wrapper += [f"Rleak{k} {p} VGND 1e12" for k, p in enumerate(leak)]
        parts.append("\n".join(wrapper) + "\n.ends\n")
    # Magic names nets by instance/pin; '/' in a node name is division to ngspice's vector parser,
    # so the nets are written with '__' (a bench can then save and plot any of them)
    text = re.sub(r"(?<=\w)/(?=\w)", "__", "\n".join(parts))
    out.write_text(f"* {top}: Magic block extraction with each cell's R+C extraction\n" + text)
    return out
