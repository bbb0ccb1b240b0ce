"""Integrated clock gates PG2_<n>: the NOR-gated latch of ENTRY (clocked by phi2 here) and a
transmission gate phi2 -> GCLK of `fingers` fingers with its pull-down, on the static gate matrix
(yoboot.layout.static); columns left to right as (NMOS side, PMOS side).
R = !(GATE | phi3 | phi2), S = !(R | phi3 | phi2), Q = !(R | M), M = !(S | Q).
`swap_gate_clk` draws the damaged copy of the tests: the GATE and phi2 nets exchanged everywhere
inside the cell (pins keep their places)."""
from __future__ import annotations

from yoboot.layout.static import Col, StaticCell, nor


def columns(fingers: int, gate="GATE", clk="phi2", nxt="phi3"):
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


def cell(name: str, fingers: int, swap_gate_clk=False) -> StaticCell:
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
