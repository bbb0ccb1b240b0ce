"""Shared helpers for the damaged-copy tests: edit a copy of a good GDS, then run the checks."""
from __future__ import annotations

import json
import re
from pathlib import Path

import gdstk

from yoboot import library
from yoboot import template as T
from yoboot.extract.extract import extract
from yoboot.layout.sizes import device_sizes
from yoboot.signoff import drc, harness
from yoboot.signoff.lvs import lvs


def damaged(good: Path, out: Path, edit) -> Path:
    """A copy of `good` at `out` (name it <CELL>.gds) after `edit(top_cell)`."""
    lib = gdstk.read_gds(str(good))
    edit(lib.top_level()[0])
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def _width(cell) -> float:
    return [p for p in cell.polygons if (p.layer, p.datatype) == T.LAYERS["boundary"]][0].bounding_box()[1][0]


def phi0_bar_to(edge: str, gap: float):
    """An edit: carry a cell's phi0 bar on to `gap` um from its left or right edge (0: to the edge, as
    the library drew every bar before)."""
    def edit(cell):
        y, h, m, w = T.CLOCK_BAR_Y["phi0"], T.CLOCK_BAR_HEIGHT / 2, T.edge_margin(), _width(cell)
        box = ((gap, y - h), (m + 0.01, y + h)) if edge == "left" else ((w - m - 0.01, y - h), (w - gap, y + h))
        for layer in ("met1", "met1.pin"):
            lay, dt = T.LAYERS[layer]
            cell.add(gdstk.rectangle(*box, layer=lay, datatype=dt))
    return edit


def strip_hvtp(cell) -> None:
    """An edit: remove every hvtp shape (the kit's band along VPWR and any other)."""
    for p in [p for p in cell.polygons if (p.layer, p.datatype) == T.LAYERS["hvtp"]]:
        cell.remove(p)


def drc_counts(cell: str, gds: Path, work: Path) -> tuple[int, int]:
    """(Magic drc(full) errors between two kit taps, kit KLayout deck errors)."""
    combined, tops, _ = harness.signoff_layout([gds], work / "signoff.gds")
    magic = drc.magic_drc(tops[f"{cell}_tapped"], f"{cell}_tapped", work / "magic.txt")
    kl = drc.klayout_drc(combined, "yoboot_signoff", work / "kl.lyrdb")
    return magic, kl


def lvs_ok(cell: str, gds: Path, work: Path) -> bool:
    nets = extract(cell, gds=gds, out_dir=work)
    return lvs(cell, nets["lvs"], library.schematic(cell), work / "lvs.report")


# --- what the build made of the good cell (`make signoff`, `make charact`; `make test` runs them first) -----
# signoff.run makes build/gds with the same build() from the same source (and a build is reproducible byte
# for byte: test_reproducible), so a damaged copy is cut from it, and the good cell's checks are the build's.

def good_pex(cell: str) -> Path:
    """The build's extracted (R+C) netlist of `cell`."""
    return library.BUILD / "ext" / f"{cell}.pex.spice"


def signed_off(cell: str) -> dict:
    """`cell`'s row of the build's sign-off (Magic DRC tapped and in the abutment array, KLayout deck, LVS)."""
    return json.loads((library.BUILD / "signoff" / "summary.json").read_text())["cells"][cell]


def clean_in_signoff(cell: str) -> tuple:
    """(Magic DRC between taps, kit deck, LVS) of the build's sign-off of `cell`; (0, 0, "match") when clean."""
    s = signed_off(cell)
    return s["magic_drc_tapped"], s["klayout_drc"], s["lvs"]


def built_bench(cell: str, corner: str = "tt_025C_1v80", mhz: float = 25.0, kind: str = "function") -> dict:
    """The build's bench of `cell` (build/char/<corner>.json: its extracted netlist at its design load)."""
    char = json.loads((library.BUILD / "char" / f"{corner}.json").read_text())
    hits = [b for b in char["benches"] if (b["cell"], b["kind"], b["freq_MHz"]) == (cell, kind, mhz)]
    assert len(hits) == 1, f"build/char/{corner}.json: {len(hits)} {kind} benches of {cell} at {mhz:g} MHz"
    return hits[0]


def built_static_bench(cell: str, corner: str = "tt_025C_1v80", mhz: float = 25.0) -> dict:
    """The build's function bench of a static cell (build/char/static/<cell>.<corner>.json: its extracted
    netlist, static_run.CYCLES cycles); a damaged copy runs the same bench with static_run.CYCLES."""
    res = json.loads((library.BUILD / "char" / "static" / f"{cell}.{corner}.json").read_text())
    hits = [b for b in res["benches"] if b["freq_MHz"] == mhz]
    assert len(hits) == 1, f"build/char/static/{cell}.{corner}.json: {len(hits)} benches at {mhz:g} MHz"
    return hits[0]


def damaged_extracted(cell: str, edit, work: Path) -> dict[str, Path]:
    """The build's GDS of `cell` after `edit(top_cell)`, extracted once for LVS and with parasitics:
    {"gds", "lvs", "pex"}."""
    gds = damaged(library.gds(cell), work / f"{cell}.gds", edit)
    return {"gds": gds, **extract(cell, gds=gds, out_dir=work)}


def lvs_of(cell: str, nets: dict[str, Path], work: Path) -> bool:
    """netgen LVS of an extracted copy (damaged_extracted) against `cell`'s schematic."""
    return lvs(cell, nets["lvs"], library.schematic(cell), work / "lvs.report")


def one_finger(netlist_text: str, cell: str) -> str:
    """A drive variant's extracted netlist with every pass device but one per output deleted: devices whose
    gate is a BOOT/BOOTB node and whose W is the pass-finger W of the schematic."""
    dev = device_sizes(library.schematic(cell), cell)
    w_pass = dev["M1A"][1]
    kept, cut, out = set(), 0, []
    for line in netlist_text.splitlines():
        words = line.split()
        w = re.search(r"\bw=([0-9.]+)", line, re.I)
        if words and words[0][0] in "Xx" and w and abs(float(w.group(1)) - w_pass) < 1e-6:
            gate = words[2].split(".")[0].upper()
            if gate in ("BOOT", "BOOTB"):
                if gate in kept:
                    cut += 1
                    continue
                kept.add(gate)
        out.append(line)
    fingers = sum(1 for n in dev if re.fullmatch(r"M1[A-Z]", n))
    assert kept == {"BOOT", "BOOTB"} and cut == 2 * (fingers - 1), (kept, cut)
    return "\n".join(out) + "\n"


# --- function benches of a damaged copy beside its good cell -------------------------------------------
# The shortest bench the function bench accepts: the fewest LFSR cycles whose checked vectors still cover
# every input combination and output transition (bench.cycles_covering; 14 for a buffer, 8 for two inputs,
# 20 for three), where the library runs 24 for every cell.
SHORT_CYCLES = tuple(range(4, 25))
DAMAGED_SUFFIX = "_DAMAGED"


def renamed(cell: str, netlist: Path, out_dir: Path, suffix: str = DAMAGED_SUFFIX) -> tuple[str, Path, Path]:
    """`cell`'s netlist and Verilog model copied with the subcircuit and module named cell + suffix, so a
    damaged copy can stand in one deck beside the good cell: (name, netlist, model)."""
    name = cell + suffix
    out_dir.mkdir(parents=True, exist_ok=True)
    text, n = re.subn(rf"^(\.subckt\s+){cell}\b", rf"\g<1>{name}", Path(netlist).read_text(), flags=re.M | re.I)
    assert n == 1, f"{netlist}: no .subckt {cell}"
    net = out_dir / f"{name}.spice"
    net.write_text(re.sub(rf"^(\.ends)\s+{cell}\b", rf"\1 {name}", text, flags=re.M | re.I))
    vtext, n = re.subn(rf"\bmodule\s+{cell}\b", f"module {name}", (library.cell_dir(cell) / f"{cell}.v").read_text())
    assert n == 1, f"{cell}.v: no module {cell}"
    model = out_dir / f"{name}.v"
    model.write_text(vtext)
    return name, net, model


def function_pair(cell: str, good: Path, bad: Path, work: Path, corner: str = "tt", mhz: float = 25.0,
                  depth: int = 1, load_fF: float | None = None, surroundings=None, cycles: int | None = None):
    """The function bench of `cell`'s good netlist and a damaged one in one ngspice run (one deck, the same
    stimulus), on the shortest stimulus the bench accepts: (good result, damaged result), each the bench's
    result dict of the cell at `depth` stages (1: the function bench; CHAIN_DEPTH: a buffer's chain)."""
    from yoboot.charact import bench, cellspec, chain
    facts = library.facts(cell)
    cycles = cycles or bench.cycles_covering([cellspec.spec(cell, facts)], SHORT_CYCLES)
    name, bad_net, bad_model = renamed(cell, bad, work / "damaged")
    jobs = [(cell, str(good), str(library.cell_dir(cell) / f"{cell}.v"), facts),
            (name, str(bad_net), str(bad_model), facts)]
    res = bench.run_corner(jobs, corner, [mhz * 1e6], cycles, work / "bench", depths=(depth,),
                           surroundings=surroundings or chain.CHAIN,
                           cell_load_F=None if load_fF is None else load_fF * 1e-15)
    by = {(b["cell"], b["depth"]): b for b in res["benches"]}
    return by[(cell, depth)], by[(name, depth)]
