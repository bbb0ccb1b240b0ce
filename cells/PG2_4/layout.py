"""PG2_4 layout: PG2_1 with four transmission-gate fingers; the NOR-gated latch of ENTRY (clocked by phi2 here) and one transmission gate
phi2 -> GCLK with its pull-down, on the static gate matrix (yoboot.layout.static);
columns left to right as (NMOS side, PMOS side). R = !(GATE | phi3 | phi2), S = !(R | phi3 | phi2),
Q = !(R | M), M = !(S | Q). """
from __future__ import annotations

from yoboot.layout.static import Col, StaticCell, draw as draw_static, nor

CELL = "PG2_4"
TG_FINGERS = 4


def columns(fingers=TG_FINGERS, gate="GATE", clk="phi2", nxt="phi3"):
    cols = (nor("R", [gate, nxt, clk], "pr") + nor("S", ["R", nxt, clk], "ps")
            + nor("Q", ["R", "M"], "pq") + nor("M", ["S", "Q"], "pm"))
    # transmission gate fingers phi2 -> GCLK (on when Q) on alternating phi2/GCLK columns that end
    # on GCLK, then the pull-down (on when M) from that last GCLK column to VGND
    net = clk if fingers % 2 else "GCLK"
    tg = [("d", net, net)]
    for _ in range(fingers):
        net = "GCLK" if net == clk else clk
        tg += [("g", "Q", "M"), ("d", net, net)]
    tg += [("g", "M", None), ("d", "VGND", None)]
    return cols + tg


def cell(fingers=TG_FINGERS, swap_gate_clk=False, name=CELL) -> StaticCell:
    cols = columns(fingers)
    if swap_gate_clk:
        cols = [tuple({"GATE": "phi2", "phi2": "GATE"}.get(v, v) if isinstance(v, str) else v for v in c)
                for c in cols]
    cols = [Col(*c) for c in cols]
    pins = {"GATE": 1, "GCLK": next(i for i, c in enumerate(cols) if "GCLK" in (c.n, c.p) and c.kind == "d")}
    if swap_gate_clk:
        # the damaged copy keeps the good cell's pin places: the label GATE sits on the phi2 net
        pins = {"GATE": 5, "GCLK": pins["GCLK"]}
    return StaticCell(name, cols, pins, clocks=(("phi2", "phi2"), ("phi3", "phi3")))


def draw(schematic=None):
    return draw_static(cell())
