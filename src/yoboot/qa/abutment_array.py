"""The all-with-all abutment array: every one of our cells beside every other of ours and beside a set
of kit cells, in both orders and mirrored in X, in rows flipped alternately in Y so that each cell also
has every kind of cell diagonally across a shared rail; Magic drc(full) and the kit KLayout deck
(feol, beol, offgrid) on it, each in one run, every rule hit put to the abutment it lies at.

Abutments.  A cell has two side edges, L and R as drawn; an abutment is an unordered pair of
(cell, edge) facing each other.  The array holds every such pair with at least one of our cells:
for two of ours 4 (A|B, B|A, Am|B, A|Bm; m = mirrored in X), for a cell with itself 3 (A|A, Am|A,
A|Am), for one of ours and a kit cell 4.  A pair in a flipped row is the same pair mirrored as a
whole, so each is placed once.

Slots and columns.  Each abutment is one slot `tap | A | B | tap` (A ours, or in a repair a kit
cell; B ours or kit) whose shared edge A|B lies on its column's junction line; fill pads the slot to
its column's widths (its widest A and widest B), with the fill cells the block flow's
filler_placement uses (fill_8, 4, 2, 1, widest first).  So in every row the junctions line up, and
at each junction four cells meet: A_r | B_r below, A_r+1 | B_r+1 above, A_r diagonal to B_r+1 and
B_r diagonal to A_r+1 across the rail the two rows share.  Slots are stacked so that each of our
cells has each kind of cell (itself included) diagonally across a VPWR rail and across a VGND
rail, with cells of neither kind at the other two corners; array() fails when one is missing.

Taps.  A kit tapvpwrvgnd_1 in the row's orientation stands on both sides of each slot, as the
block flow's taps stand beside its cells; Magic checks the latch-up reach (LU.2/LU.3: diffusion
within 15 um of a tap of its well).  Two of the widest BN cells side by side (up to 71 sites with
their taps, where the block flow's tap pitch is 58 sites: no two BN logic cells fit between the
block flow's taps) leave diffusion out of reach of both; such a slot gets one more tap at its
junction in the row across its VGND rail (a HELPER), as a checkerboard of taps gives.

    python -m yoboot.qa.abutment_array [--out DIR] [--commit]

Writes DIR/abutment_array.{gds,json,md} (default build/qa/abutment_array); --commit copies the report
to reports/abutment_array.md.  Exits non-zero when a deck reports a hit or cannot run.
"""
from __future__ import annotations

import argparse
import itertools
import json
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
from klayout.rdb import ReportDatabase

from .. import library
from ..charact.answers import run_record
from .. import template as T
from ..signoff import drc
from ..signoff.harness import LATCHUP_REACH, TAP, Builder

TOP = "abut_all"
KIT = tuple(f"sky130_fd_sc_hd__{n}" for n in ("tapvpwrvgnd_1", "inv_1", "and2_1", "dlxtp_1", "dfxtp_1", "fill_1"))
FILLERS = tuple(f"sky130_fd_sc_hd__fill_{n}" for n in (8, 4, 2, 1))     # the block flow's filler_placement
RAILS = ("VPWR", "VGND")
OUT = library.BUILD / "qa" / "abutment_array"
REPORT = library.ROOT / "reports" / "abutment_array.md"


def short(name: str) -> str:
    return name.removeprefix("sky130_fd_sc_hd__")


@dataclass(frozen=True)
class Slot:
    """`a | b` with a's edge `ea` facing b's edge `eb` (edges as drawn: an R edge faces right
    unmirrored, an L edge faces right mirrored)."""
    a: str
    ea: str
    b: str
    eb: str

    @property
    def a_mirrored(self) -> bool:
        return self.ea == "L"

    @property
    def b_mirrored(self) -> bool:
        return self.eb == "R"

    def name(self) -> str:
        return f"{short(self.a)}{'m' if self.a_mirrored else ''}|{short(self.b)}{'m' if self.b_mirrored else ''}"


def abutments(ours: list[str], kit: tuple[str, ...] = KIT) -> list[Slot]:
    """Every facing pair of edges with one of ours, once: see the module's doc."""
    slots = []
    for i, a in enumerate(ours):
        slots += [Slot(a, "R", a, "L"), Slot(a, "L", a, "L"), Slot(a, "R", a, "R")]
        for b in ours[i + 1:]:
            slots += [Slot(a, "R", b, "L"), Slot(b, "R", a, "L"), Slot(a, "L", b, "L"), Slot(a, "R", b, "R")]
        slots += [Slot(a, ea, k, ek) for k in kit for ea in "RL" for ek in "LR"]
    return slots


def diagonal_kinds(ours: list[str], kit: tuple[str, ...] = KIT) -> set[tuple[frozenset, str]]:
    """What each of ours must have diagonally across each rail: every kind, itself included."""
    return {(frozenset((a, b)), rail) for a in ours for b in ours + list(kit) for rail in RAILS}


def rail_above(row: int) -> str:
    """The rail row `row` shares with row + 1 (row 0 unflipped: VGND at its foot, VPWR on top)."""
    return "VPWR" if row % 2 == 0 else "VGND"


def _diagonals(below: Slot, above: Slot, row: int) -> set[tuple[frozenset, str]]:
    """The kinds diagonal to each other where `below` (in `row`) meets `above`: A below with B above,
    B below with A above, each only where the other two cells are of neither kind (a cell of the
    same kind beside or over it would close the corner)."""
    rail = rail_above(row)
    out = set()
    for one, two, other in ((below.a, above.b, (below.b, above.a)), (below.b, above.a, (below.a, above.b))):
        if one not in other and two not in other:
            out.add((frozenset((one, two)), rail))
    return out


def stack(slots: list[Slot], rows: int, want: set, wide) -> list[list[Slot]]:
    """Columns of `rows` entries (a HELPER may make one longer), stacked greedily: each next slot the
    one whose diagonals with the entry below add most of `want` not yet had.  A slot for which
    `wide(slot)` holds gets a tap in the row across its VGND rail (Magic's LU.2 counts a p-tap in the
    same p-well only): a HELPER above it in a flipped row; in an unflipped row, the entry below when
    that is a HELPER or ends in a kit tap, else a HELPER below and the slot one row up, in a flipped
    row.  Then, for each kind still missing, `X | kit` under `kit | Y`, in a column of their own."""
    left = list(slots)
    had: set = set()
    columns: list[list[Slot]] = []

    def add(col: list[Slot], s: Slot) -> None:
        if col:
            had.update(_diagonals(col[-1], s, len(col) - 1))
        col.append(s)

    def put(col: list[Slot], s: Slot) -> None:
        if not wide(s):
            add(col, s)
        elif len(col) % 2 == 1:                  # VGND on top: a HELPER above
            add(col, s)
            add(col, HELPER)
        elif col and (col[-1] == HELPER or col[-1].b == TAP):     # VGND at its foot, a tap below it
            add(col, s)
        else:
            add(col, HELPER)
            put(col, s)

    while left:
        col: list[Slot] = []
        put(col, left.pop(0))
        while left and len(col) < rows:
            r, best, most = len(col) - 1, 0, -1
            for i, s in enumerate(left):
                n = len((_diagonals(col[-1], s, r) & want) - had)
                if n > most:
                    best, most = i, n
                    if n == 2:
                        break
            put(col, left.pop(best))
        columns.append(col)
    col = []
    for k, rail in sorted(want - had, key=str):
        a, b = sorted(k, key=lambda n: (n.startswith("sky130"), n)) if len(k) == 2 else (*k, *k)
        c, d = [n for n in KIT[1:4] if n not in k][:2]      # kit cells of neither kind beside them
        if rail_above(len(col)) != rail:
            add(col, HELPER)
        put(col, Slot(a, "R", c, "L"))
        put(col, Slot(d, "R", b, "L"))
    if col:
        columns.append(col)
    return columns


def covered(columns: list[list[Slot]]) -> set:
    return {d for col in columns for r in range(len(col) - 1) for d in _diagonals(col[r], col[r + 1], r)}


@dataclass
class Placed:
    """One slot as placed: its row, junction x and extent in x (its taps' inner edges)."""
    slot: Slot
    row: int
    x: float
    x0: float
    x1: float


@dataclass
class Array:
    """The array as built: its slots as placed, its width and its number of instances."""
    placed: list[Placed]
    width: float
    instances: int


# a column entry holding only a kit tap, left of the junction (see stack); its diagonals are
# the tap's and a filler's
HELPER = Slot(TAP, "R", "fill", "L")


class Cells:
    """The array's cells in one layout: widths, and the x extents of diffusion (as drawn) and of the
    tap's tap diffusion, for the latch-up reach."""

    def __init__(self, b: Builder, gds: dict[str, Path], kit: tuple[str, ...]):
        self.b = b
        self.cell = {n: b.our_cell(p) for n, p in gds.items()}
        self.cell.update({k: b.kit_cell(k) for k in kit + (TAP,) + FILLERS})
        self.w = {n: b.width(c) for n, c in self.cell.items()}
        self.diff = {n: self._extents(c, "diff") for n, c in self.cell.items()}
        self.tap_diff = self._extents(self.cell[TAP], "tap")

    def _extents(self, cell: db.Cell, layer: str) -> list[tuple[float, float]]:
        li = self.b.ly.find_layer(*T.LAYERS[layer])
        if li is None:
            return []
        return [(p.bbox().left, p.bbox().right) for p in
                db.Region(cell.begin_shapes_rec(li)).merged().each()]

    def placed(self, name: str, x0: float, mirrored: bool, extents=None) -> list[tuple[float, float]]:
        w, dbu = self.w[name], self.b.ly.dbu
        return [(x0 + (w - b * dbu if mirrored else a * dbu), x0 + (w - a * dbu if mirrored else b * dbu))
                for a, b in (self.diff[name] if extents is None else extents)]

    def reach(self, s: Slot) -> float:
        """In `tap | A | B | tap`, the farthest any diffusion of A or B lies (in x) from the two taps'
        tap diffusion."""
        wa, tw = self.w[s.a], self.w[TAP]
        left = max(b for _, b in self.placed(TAP, -wa - tw, False, self.tap_diff))
        right = min(a for a, _ in self.placed(TAP, self.w[s.b], False, self.tap_diff))
        mid, far = (left + right) / 2, 0.0
        for u0, u1 in self.placed(s.a, -wa, s.a_mirrored) + self.placed(s.b, 0.0, s.b_mirrored):
            p = min(max(mid, u0), u1)
            far = max(far, min(p - left, right - p))
        return far


# A slot whose diffusion lies farther than this (in x) from both its taps gets a tap in the row across
# its VGND rail (stack): LU.2/LU.3's 15 um less a margin for what lies between them in y (a margin,
# not a kit figure).
IN_ROW_REACH = LATCHUP_REACH - 0.5


def _fill(cells: Cells, width: float) -> list[tuple[db.Cell, bool]]:
    sites = round(width / T.SITE_WIDTH)
    out = []
    for f in FILLERS:
        n = round(cells.w[f] / T.SITE_WIDTH)
        while sites >= n:
            out.append((cells.cell[f], False))
            sites -= n
    return out


def layout(gds: dict[str, Path], out: Path, kit: tuple[str, ...] = KIT) -> tuple[Path, Array]:
    """The array of the cells `gds` (name -> GDS file) alone, as top TOP in the GDS `out`."""
    b = Builder()
    _, built = array(b, gds, kit)
    return b.write(out), built


def array(b: Builder, gds: dict[str, Path], kit: tuple[str, ...] = KIT,
          rows: int | None = None) -> tuple[db.Cell, Array]:
    """The array of the cells `gds` (name -> GDS file) as cell TOP of `b`'s layout; raises when a
    diagonal kind is missing."""
    ours = list(gds)
    cells = Cells(b, gds, kit)
    slots = abutments(ours, kit)
    rows = rows or max(2, round((len(slots) * 12) ** 0.5))     # about as tall as wide
    want = diagonal_kinds(ours, kit)
    columns = stack(slots, rows, want, lambda s: cells.reach(s) > IN_ROW_REACH)
    missing = want - covered(columns)
    if missing:
        raise RuntimeError("abutment array: no diagonal " + ", ".join(
            f"{'/'.join(sorted(map(short, k)))} across {rail}" for k, rail in sorted(missing, key=str)))
    b, tap, tw = cells.b, cells.cell[TAP], cells.w[TAP]
    top = b.ly.create_cell(TOP)
    # each column's widths: its widest A and widest B
    spans = [(max(cells.w[s.a] for s in col if s != HELPER), max(cells.w[s.b] for s in col if s != HELPER))
             for col in columns]
    placed = []
    for r in range(max(map(len, columns))):
        row: list[tuple[db.Cell, bool]] = []
        x = 0.0
        for col, (wa, wb) in zip(columns, spans):
            x_j = x + wa + tw                                      # the column's junction
            s = col[r] if r < len(col) else None
            if s is None:
                row += _fill(cells, wa + wb + 2 * tw)
            elif s == HELPER:
                row += _fill(cells, wa) + [(tap, False)] + _fill(cells, wb + tw)
                placed.append(Placed(s, r, x_j, x_j, x_j))
            else:
                # fill | tap | A | B | tap | fill
                row += _fill(cells, wa - cells.w[s.a]) + [(tap, False), (cells.cell[s.a], s.a_mirrored),
                                                          (cells.cell[s.b], s.b_mirrored), (tap, False)]
                row += _fill(cells, wb - cells.w[s.b])
                placed.append(Placed(s, r, x_j, x_j - cells.w[s.a], x_j + cells.w[s.b]))
            x = x_j + wb + tw
        b.place_row(top, row, r * T.ROW_HEIGHT, r % 2 == 1)
    return top, Array(placed, top.dbbox().width(), top.child_instances())


# --- the decks, and each hit put to the abutment it lies at ---------------------------------------------

def magic_hits(report: Path, count: int) -> list[tuple[str, db.DBox]]:
    """(rule, box in um) for every error in a Magic drc(full) report of TOP (signoff/magic_drc.tcl);
    raises unless it holds the `count` errors Magic counted."""
    hits = []
    for line in report.read_text().splitlines():
        n, why, boxes = line.split("\t")
        found = re.findall(r"\{([-\d.e ]+)\}", boxes)
        if len(found) != int(n):
            raise RuntimeError(f"{report}: {why}: {len(found)} boxes for {n} errors")
        for box in found:
            x0, y0, x1, y1 = map(float, box.split())
            hits.append((why, db.DBox(x0, y0, x1, y1)))
    if len(hits) != count:
        raise RuntimeError(f"{report}: {len(hits)} boxes read, Magic counted {count}")
    return hits


def klayout_hits(report: Path) -> list[tuple[str, db.DBox]]:
    """(rule, box in um) for every item of a kit-deck report found in TOP; an item found in a cell
    of its own comes as that cell's name in place of the rule ("inside CELL: rule")."""
    rdb = ReportDatabase("")
    rdb.load(str(report))
    hits = []
    for item in rdb.each_item():
        rule = rdb.category_by_id(item.category_id()).name()
        cell = rdb.cell_by_id(item.cell_id()).name()
        box = db.DBox()
        for v in item.each_value():
            box += _value_box(v)
        hits.append((rule if cell == TOP else f"inside {cell}: {rule}", box))
    return hits


def _value_box(v) -> db.DBox:
    for get in ("box", "polygon", "edge", "edge_pair"):
        if getattr(v, f"is_{get}")():
            shape = getattr(v, get)()
            return shape.bbox()
    raise RuntimeError(f"rule hit with no geometry: {v}")


def where(box: db.DBox, placed: list[Placed]) -> str:
    """The abutment a hit lies at: in the hit's row, the slot whose extent (taps included) lies
    nearest the hit's centre, and of its three shared edges (tap|A, A|B, B|tap) the nearest; a hit
    within a tenth of a row of the row's edge is put to the junction across that rail
    ("LOWER under UPPER")."""
    c, H = box.center(), T.ROW_HEIGHT
    last = max(p.row for p in placed)
    row = min(max(int(c.y // H), 0), last)
    best = min((p for p in placed if p.row == row), key=lambda p: max(p.x0 - c.x, c.x - p.x1, 0.0))
    y = c.y - row * H
    if y > 0.9 * H or y < 0.1 * H:
        other = row + 1 if y > 0.9 * H else row - 1
        mate = [p for p in placed if p.row == other and abs(p.x - best.x) < 1e-6]
        if mate and abs(c.x - best.x) < min(abs(c.x - best.x0), abs(c.x - best.x1)):
            lo, hi = sorted((best, mate[0]), key=lambda p: p.row)
            return f"{lo.slot.name()} under {hi.slot.name()}"
    s = best.slot
    edges = {f"tap|{short(s.a)}": best.x0, s.name(): best.x, f"{short(s.b)}|tap": best.x1}
    return min(edges, key=lambda e: abs(edges[e] - c.x))


def per_abutment(hits: list[tuple[str, db.DBox]], placed: list[Placed]) -> dict[str, dict[str, int]]:
    out: dict[str, dict[str, int]] = {}
    for rule, box in hits:
        at = out.setdefault(rule.split(":")[0] if rule.startswith("inside ") else where(box, placed), {})
        at[rule] = at.get(rule, 0) + 1
    return out


def summary(built: Array, ours: list[str], kit: tuple[str, ...], hits: dict[str, list],
            seconds: dict[str, float]) -> dict:
    """What the array holds, what each deck found in it and where, and how long it took."""
    placed = built.placed
    slots = {p.slot for p in placed}
    missing = [s.name() for s in abutments(ours, kit) if s not in slots]
    rows = max(p.row for p in placed) + 1
    return {
        "cells": ours, "kit": [short(k) for k in kit],
        "abutments": len(abutments(ours, kit)), "abutments_missing": missing,
        "slots": sum(p.slot != HELPER for p in placed), "helpers": sum(p.slot == HELPER for p in placed),
        "rows": rows, "columns": max(sum(p.row == r for p in placed) for r in range(rows)),
        "size_um": [round(built.width, 2), round(rows * T.ROW_HEIGHT, 2)],
        "instances": built.instances,
        "diagonal_kinds": len(diagonal_kinds(ours, kit)),
        "seconds": seconds,
        "hits": {deck: len(h) for deck, h in hits.items()},
        "per_abutment": {deck: per_abutment(h, placed) for deck, h in hits.items()},
    }


def check(gds: dict[str, Path], out: Path, kit: tuple[str, ...] = KIT) -> dict:
    """Build the array of `gds` alone and run both decks on it side by side, one run each."""
    out.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    path, built = layout(gds, out / f"{TOP}.gds", kit)
    seconds = {"layout": round(time.time() - t0, 1)}
    reports = {"magic": out / f"{TOP}.magic.txt", "klayout": out / f"{TOP}.lyrdb"}
    with ThreadPoolExecutor(2) as pool:
        m = pool.submit(drc.timed, seconds, "magic", drc.magic_drc, path, TOP, reports["magic"])
        k = pool.submit(drc.timed, seconds, "klayout", drc.klayout_drc, path, TOP, reports["klayout"])
        counts = {"magic": m.result(), "klayout": k.result()}
    hits = {"magic": magic_hits(reports["magic"], counts["magic"]), "klayout": klayout_hits(reports["klayout"])}
    if len(hits["klayout"]) != counts["klayout"]:
        raise RuntimeError(f"{reports['klayout']}: {len(hits['klayout'])} items read, {counts['klayout']} counted")
    return summary(built, list(gds), kit, hits, seconds)


def report(s: dict, run: str) -> str:
    """The summary as markdown: size, run time, hits per pair of cells (a table, 0 expected)."""
    ours, kit = s["cells"], s["kit"]
    lines = [
        "# The all-with-all abutment array",
        "",
        f"Run: {run}.",
        "",
        f"- {len(ours)} of our cells and {len(kit)} kit cells ({', '.join(kit)}): {s['abutments']} abutments "
        f"(each facing pair of side edges with one of ours, once; {len(s['abutments_missing'])} missing) in "
        f"{s['slots']} slots `tap | A | B | tap`, and {s['helpers']} taps over slots no tap in their own row "
        f"reaches; {s['rows']} rows, alternately flipped in Y, of up to {s['columns']} columns.",
        f"- Each of ours has each kind of cell, itself included, diagonally across a VPWR and a VGND rail "
        f"with neither kind at the other two corners ({s['diagonal_kinds']} diagonal kinds).",
        f"- Size {s['size_um'][0]} x {s['size_um'][1]} um, {s['instances']} instances.",
        f"- Run time: layout {s['seconds']['layout']} s; Magic drc(full) {s['seconds']['magic']} s and the kit "
        f"KLayout deck (feol, beol, offgrid) {s['seconds']['klayout']} s, side by side, one run each.",
        f"- Rule hits: Magic {s['hits']['magic']}, KLayout {s['hits']['klayout']} (0 expected).",
        "",
        "Rule hits (both decks) by the cells meeting where each lies; a hit where four cells meet counts for "
        "each pair of them:",
        "",
    ]
    count: dict[tuple[str, str], int] = {}
    for deck in ("magic", "klayout"):
        for at, rules in s["per_abutment"][deck].items():
            names = [short(re.sub(r"m$", "", n)) for n in re.split(r"\|| under |inside ", at) if n]
            for a, b in itertools.combinations(names, 2):
                count[(a, b)] = count.get((a, b), 0) + sum(rules.values())
    cols = ours + kit
    lines.append("| | " + " | ".join(c.removeprefix("BN_") for c in cols) + " |")
    lines.append("|---|" + "---:|" * len(cols))
    for a in ours:
        lines.append(f"| {a} | " + " | ".join(str(count.get((a, b), 0) + (count.get((b, a), 0) if b != a else 0))
                                            for b in cols) + " |")
    for deck in ("magic", "klayout"):
        for at, rules in sorted(s["per_abutment"][deck].items()):
            lines.append(f"- {deck} at {at}: " + ", ".join(f"{r} x{n}" for r, n in rules.items()))
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--commit", action="store_true", help="copy the report to reports/abutment_array.md")
    a = ap.parse_args(argv)
    gds = {c: library.gds(c) for c in library.cells()}
    for c, p in gds.items():
        if not p.exists():
            raise SystemExit(f"{p}: no GDS of {c}; run `make signoff` first")
    s = check(gds, a.out)
    (a.out / "abutment_array.json").write_text(json.dumps(s, indent=1))
    r = run_record("python -m yoboot.qa.abutment_array")
    text = report(s, f"`{r['command']}` on {r['commit']}, {r['date']}")
    (a.out / "abutment_array.md").write_text(text)
    print(text)
    if a.commit:
        shutil.copy(a.out / "abutment_array.md", REPORT)
    return 1 if any(s["hits"].values()) else 0


if __name__ == "__main__":
    sys.exit(main())
