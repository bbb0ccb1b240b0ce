"""ENTRY_2 layout: ENTRY_1's NOR-gated D latch with a two-finger output stage (each transmission gate
and each pull-down doubled), on the static gate matrix (yoboot.layout.static); columns left to right
as (NMOS side, PMOS side).  R = !(D | phi1 | phi0), S = !(R | phi1 | phi0); Q = !(R | M), M = !(S | Q).

ENTRY_1's columns with its output stage doubled did not route on the five met1 tracks, and at 34
sites the diffusion at the far end of the array's A | A-mirrored pair was beyond the 15 um
latch-up reach of the taps (LU.2).  So here:
- the NORs share diffusion in pairs: each NOR keeps VGND and VPWR on its one end (NMOS
  VGND a out b VGND, PMOS VPWR a ~ b out), two NORs meet back to back on one (VGND, VPWR) column
  (R|S and Q|M), and M's end column (VGND, M) carries on into the output stage's first pull-down;
- the output stage is one block per rail, VGND [pull-down] OUT [TG] phi0 [TG] OUT [pull-down] VGND
  (the middle VGND shared), so the lone pull-down gates can bridge Q's and M's lower and upper
  tracks; the OUTB block comes first, because an M gate 0.34 from M's column would put two mcons
  0.17 apart (mcon.2) on one track; 0.12 um beside the OUTB pin keeps its via1 track clear of other
  nets' mcons."""
from __future__ import annotations

from yoboot.layout.static import Col, StaticCell, draw as draw_static

CELL = "ENTRY_2"

LATCH = [
    # R = !(D | phi1 | phi0), mirrored: PMOS R [phi0] pr2 [phi1] pr1 [D] VPWR
    ("d", "R", "R"), ("g", "phi0", "phi0"), ("d", "VGND", "~pr2"), ("g", "phi1", "phi1"), ("d", "R", "~pr1"),
    ("g", "D", "D"), ("d", "VGND", "VPWR"),
    # S = !(R | phi1 | phi0): PMOS VPWR [R] ps1 [phi1] ps2 [phi0] S
    ("g", "R", "R"), ("d", "S", "~ps1"), ("g", "phi1", "phi1"), ("d", "VGND", "~ps2"), ("g", "phi0", "phi0"),
    ("d", "S", "S"),
    # Q = !(R | M), mirrored: PMOS Q [M] pq [R] VPWR
    ("d", "VGND", "Q"), ("g", "M", "M"), ("d", "Q", "~pq"), ("g", "R", "R"), ("d", "VGND", "VPWR"),
    # M = !(S | Q): PMOS VPWR [S] pm [Q] M
    ("g", "S", "S"), ("d", "M", "~pm"), ("g", "Q", "Q"), ("d", "VGND", "M"),
]
# phi0 -> OUTB on when M (NMOS gate M, PMOS gate Q); OUTB -> VGND on when Q (from M's VGND column)
OUTB_BLOCK = [("g", "Q", None), ("d", "OUTB", "OUTB"), ("g", "M", "Q", 0.12), ("d", "phi0", "phi0"),
              ("g", "M", "Q"), ("d", "OUTB", "OUTB"), ("g", "Q", None)]
# phi0 -> OUT on when Q (NMOS gate Q, PMOS gate M); OUT -> VGND on when M
OUT_BLOCK = [("d", "VGND", None), ("g", "M", None), ("d", "OUT", "OUT"), ("g", "Q", "M"), ("d", "phi0", "phi0"),
             ("g", "Q", "M"), ("d", "OUT", "OUT"), ("g", "M", None), ("d", "VGND", None)]
COLUMNS = LATCH + OUTB_BLOCK + OUT_BLOCK
# li1 pins: D on its gate, OUTB on the first OUTB column, OUT on the last OUT column
PINS = {"D": 5, "OUTB": len(LATCH) + 1, "OUT": len(LATCH) + len(OUTB_BLOCK) + 6}


def cell(columns=COLUMNS, pins=PINS) -> StaticCell:
    cols = [Col(*c) for c in columns]
    return StaticCell(CELL, cols, dict(pins), clocks=(("phi0", "phi0"), ("phi1", "phi1")))


def draw(schematic=None):
    return draw_static(cell())
