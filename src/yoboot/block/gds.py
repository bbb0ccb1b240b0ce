"""Merged GDS of the routed block: the DEF read with the platform's KLayout LEF/DEF layer map (as
ORFS util/def2stream.py does), each cell replaced by its real layout from our GDS and the kit's sc_hd GDS.

The router's wires are handed to KLayout one segment per wire statement: KLayout joins a multi-point
wire whose first or last segment is shorter than the wire width into one path ("Joining path ...
short-edged segments"), and that path is not the router's geometry (a 10 nm jog became a met1
notch and sliver: Magic met1.1/met1.2, KLayout m1.1/m1.2 on a block DRT called clean).
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from .. import kit
from ..gdsout import write_klayout

PLATFORM = kit.PLATFORM
KIT_GDS = kit.SC_HD_GDS


ROUTING_LAYERS = {"li1", "met1", "met2", "met3", "met4", "met5"}
ORIENTATIONS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}
_TOKEN = re.compile(r"\(\s*([^)]*?)\s*\)|(\S+)")


def via_layers(lef_texts: list[str], def_text: str) -> dict[str, list[str]]:
    """Via name -> its two routing layers, from the LEF VIA blocks and the DEF's VIAS section."""
    layers = {}
    for text in lef_texts:
        for m in re.finditer(r"^VIA (\w+).*?^END \1", text, re.M | re.S):
            layers[m.group(1)] = [l for l in re.findall(r"LAYER (\w+)", m.group(0)) if l in ROUTING_LAYERS]
    section = re.search(r"^VIAS .*?^END VIAS", def_text, re.M | re.S)
    for m in re.finditer(r"- (\S+)(.*?);", section.group(0) if section else "", re.S):
        rule = re.search(r"\+ LAYERS (\S+) \S+ (\S+)", m.group(2))
        layers[m.group(1)] = ([rule.group(1), rule.group(2)] if rule else
                              [l for l in re.findall(r"\+ RECT (\w+)", m.group(2)) if l in ROUTING_LAYERS])
    return layers


def _point(p: tuple, with_extension: bool = True) -> str:
    return f"( {p[0]} {p[1]}{' ' + p[2] if with_extension and p[2] else ''} )"


def split_wire(wire: str, vias: dict[str, list[str]]) -> list[str]:
    """One DEF wire ('met1 ( x y ) ( * y2 ) M1M2_PR ( x3 * ) ...') as wires of one segment, via or
    patch each; a via moves the wire to its other layer, '*' repeats the previous coordinate and
    a point's extension stays with that point."""
    tokens = [(m.group(1), m.group(2)) for m in _TOKEN.finditer(wire)]
    layer, pieces, here, i = tokens[0][1], [], None, 1
    while i < len(tokens):
        group, word = tokens[i]
        if group is not None:
            f = group.split()
            p = (here[0] if f[0] == "*" else f[0], here[1] if f[1] == "*" else f[1], f[2] if len(f) > 2 else None)
            if here is not None:
                pieces.append(f"{layer} {_point(here)} {_point(p)}")
            here = p
        elif word == "RECT":
            pieces.append(f"{layer} {_point(here, False)} RECT ( {tokens[i + 1][0]} )")
            i += 1
        elif word == "VIRTUAL":
            f = tokens[i + 1][0].split()
            here, i = (f[0], f[1], None), i + 1
        elif word == "MASK":
            i += 1
        elif word in vias:
            pieces.append(f"{layer} {_point(here, False)} {word}")
            a, b = vias[word]
            layer, here = (b if layer == a else a), (here[0], here[1], None)
        elif word in ORIENTATIONS and pieces:
            pieces[-1] += f" {word}"
        else:
            raise ValueError(f"unknown token {word!r} in the DEF wire {wire!r}")
        i += 1
    if not pieces and here is not None:
        pieces.append(f"{layer} {_point(here)}")
    return pieces


def split_nets(def_text: str, vias: dict[str, list[str]]) -> str:
    """The DEF with every regular net's wiring written one segment per wire (SPECIALNETS untouched)."""
    head, rest = def_text.split("\nNETS ", 1)
    nets, tail = rest.split("\nEND NETS", 1)

    def routing(m: re.Match) -> str:
        pieces = [p for w in re.split(r"\bNEW\b", m.group(2)) for p in split_wire(w.strip(), vias)]
        return f"+ {m.group(1)} " + "\n      NEW ".join(pieces) + m.group(3)

    def net(m: re.Match) -> str:
        return re.sub(r"\+ (ROUTED|FIXED|COVER) (.*?)(\s*(?:\+ (?!ROUTED|FIXED|COVER)\w|;))", routing,
                      m.group(0), flags=re.S)
    nets = re.sub(r"^\s*- .*?;", net, nets, flags=re.M | re.S)
    return head + "\nNETS " + nets + "\nEND NETS" + tail


def merge(def_path: Path, top: str, lefs: list[Path], gds_files: list[Path], out: Path) -> Path:
    tech = db.Technology()
    tech.load(str(PLATFORM / "sky130hd.lyt"))
    opts = tech.load_layout_options
    opts.lefdef_config.lef_files = [str(Path(p).resolve()) for p in lefs]
    opts.lefdef_config.read_lef_with_def = True
    # cell outlines and placement blockages are not mask layers
    opts.lefdef_config.produce_cell_outlines = False
    opts.lefdef_config.produce_placement_blockages = False
    def_text = Path(def_path).read_text()
    split = out.with_suffix(".segments.def")
    split.parent.mkdir(parents=True, exist_ok=True)
    split.write_text(split_nets(def_text, via_layers([Path(p).read_text() for p in lefs], def_text)))
    ly = db.Layout()
    ly.read(str(split), opts)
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
    write_klayout(merged, out)
    return out
