"""The block's Verilog netlist (as OpenROAD wrote it, with taps, fillers and power pins) as SPICE
for LVS: our cells' schematics (cells/<CELL>/<CELL>.spice) and the kit's sc_hd netlists from PDK_ROOT.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import kit, library

KIT_SPICE = kit.SC_HD_SPICE


def parse_verilog(text: str) -> tuple[str, list[str], list[tuple[str, str, dict[str, str]]]]:
    """(module name, ports in header order, [(master, instance, {pin: net})]) of a flat structural module."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    m = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not m:
        raise ValueError("no module in the netlist")
    name, header, body = m.group(1), m.group(2), m.group(3)
    ports = [p.strip() for p in header.split(",") if p.strip()]
    insts = []
    for stmt in body.split(";"):
        stmt = " ".join(stmt.split())
        if not stmt or re.match(r"(input|output|inout|wire|assign)\b", stmt):
            if stmt.startswith("assign"):
                raise ValueError(f"assign statements are not supported: {stmt}")
            continue
        im = re.fullmatch(r"(\w+)\s+(\\?\S+)\s*\((.*)\)", stmt)
        if not im:
            raise ValueError(f"cannot read statement: {stmt}")
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()\s]*)\s*\)", im.group(3)))
        insts.append((im.group(1), im.group(2), pins))
    return name, ports, insts


def subckts(text: str) -> dict[str, tuple[list[str], str]]:
    """{name: (pins, full text)} of every .subckt in a SPICE text (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", text)
    out = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends[^\n]*", text, re.M | re.S | re.I):
        pins = [p for p in m.group(2).split() if "=" not in p]
        out[m.group(1)] = (pins, m.group(0))
    return out


def to_spice(verilog_text: str, our_cells: list[str], kit_spice: Path = KIT_SPICE) -> str:
    name, ports, insts = parse_verilog(verilog_text)
    lib: dict[str, tuple[list[str], str]] = {}
    for cell in our_cells:
        lib.update(subckts(library.schematic(cell).read_text()))
    kit = subckts(kit_spice.read_text())
    used = sorted({m for m, _, _ in insts})
    defs = []
    for master in used:
        if master in lib:
            defs.append(lib[master][1])
        elif master in kit:
            lib[master] = kit[master]
            defs.append(kit[master][1])
        else:
            raise ValueError(f"no schematic for {master}")
    lines = [f"* {name}: block netlist for LVS (from the routed Verilog)", *defs,
             f".subckt {name} {' '.join(ports)}"]
    for master, inst, pins in insts:
        order = lib[master][0]
        extra = set(pins) - set(order)
        if extra:
            raise ValueError(f"{inst}: pins {sorted(extra)} not on {master}")
        # an unconnected pin of a cell without devices on it (fillers) gets its own net
        nets = [pins.get(p) or f"{inst}_{p}_open" for p in order]
        lines.append(f"X{inst.lstrip(chr(92))} {' '.join(nets)} {master}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
