"""The pipelined 8-bit BNCRL adder as a structural netlist of library cells (a yoboot.block Block).

Bit-level pipelining, ripple carry, one BN stage per phase:
  stage k (k = 0..7)    ENTRY_1 launches a_k and b_k as dual-rail pairs (phi0 = PHI(k mod 4))
  stage 1               bit 0: BN_XOR2_1 (s0) and BN_AND2_1 (c1) of a0, b0
  stage k+1 (k = 1..7)  bit k: BN_XOR3_1 (s_k) and BN_MAJ3_1 (c_{k+1}) of a_k, b_k, c_k
  CAPT_1 on every sum rail pair and on c8 turns it into a static output s[0..8].
Operands therefore enter skewed, bit k a quarter cycle after bit k-1 (the entry cell of bit k samples
its D on its own phi0), and the sum bits leave skewed the same way: no delay-balancing buffer stages
(the skew is the testbench's, or a static skew register's, job).  Latency: 9 phases from the bit-0
entry sample to the carry out, i.e. 2.25 power-clock cycles; one addition per cycle.
PG2_1 gates phi2 of each phase group (the BN stages whose phi0 is PHIp, p = 0..3) from one enable
port `en`: en low holds every group's phi2 low, so no bootstrap node is precharged.

    python -m yoboot.adder.bncrl [--out build/adder/bncrl/yoboot_adder8.src.v]
"""
from __future__ import annotations

import argparse
from pathlib import Path

from .. import library
from ..block.netlist import PHASES, Block, Instance, clock_pins, phase_net, verilog
from .stream import BITS

NAME = "yoboot_adder8"
ENTRY, CAPT, GATE = "ENTRY_1", "CAPT_1", "PG2_1"
HALF_SUM, HALF_CARRY = "BN_XOR2_1", "BN_AND2_1"
FULL_SUM, FULL_CARRY = "BN_XOR3_1", "BN_MAJ3_1"
RAILS = {"VPWR": "VPWR", "VGND": "VGND", "VPB": "VPWR", "VNB": "VGND"}


def cells() -> list[str]:
    return sorted({ENTRY, CAPT, GATE, HALF_SUM, HALF_CARRY, FULL_SUM, FULL_CARRY})


def _clocks(cell: str, stage: int) -> dict[str, str]:
    return {pin: phase_net(stage + rel) for pin, rel in clock_pins(cell).items()}


def make_adder(bits: int = BITS, name: str = NAME) -> Block:
    missing = set(cells()) - set(library.cells())
    if missing:
        raise SystemExit(f"the adder needs cells the library lacks: {sorted(missing)}")
    b = Block(name)
    b.inputs += [phase_net(k) for k in range(PHASES)]
    b.inputs += [f"a{k}" for k in range(bits)] + [f"b{k}" for k in range(bits)] + ["en"]
    b.outputs += [f"s{k}" for k in range(bits + 1)]

    def rail(net: str) -> tuple[str, str]:
        return f"{net}_t", f"{net}_f"

    for k in range(bits):
        for x in ("a", "b"):
            t, f = rail(f"{x}{k}")
            b.instances.append(Instance(ENTRY, f"entry_{x}{k}", {"D": f"{x}{k}", "OUT": t, "OUTB": f,
                                                                 **_clocks(ENTRY, k), **RAILS}, stage=k))
    for k in range(bits):
        stage = k + 1
        ins = [rail(f"a{k}"), rail(f"b{k}")] + ([rail(f"c{k}")] if k else [])
        sum_cell, carry_cell = (FULL_SUM, FULL_CARRY) if k else (HALF_SUM, HALF_CARRY)
        for cell, out, kind in ((sum_cell, f"s{k}", "sum"), (carry_cell, f"c{k + 1}", "carry")):
            pins = {}
            for (pt, pf), (nt, nf) in zip((("A", "AN"), ("B", "BN"), ("C", "CN")), ins):
                pins[pt], pins[pf] = nt, nf
            pins["OUT"], pins["OUTB"] = rail(out)
            b.instances.append(Instance(cell, f"bit{k}_{kind}", pins | _clocks(cell, stage) | RAILS, stage=stage))
    for k in range(bits + 1):
        net = f"s{k}" if k < bits else f"c{bits}"
        t, f = rail(net)
        b.instances.append(Instance(CAPT, f"capt_s{k}", {"IN": t, "INB": f, "Q": f"s{k}", **RAILS}))
    # clock gates: group p = the BN stages on phi0 = PHIp; their phi2 pins take the gated clock
    for p in range(PHASES):
        gated = f"gphi2_{p}"
        members = [i for i in b.instances if i.stage is not None and i.master != ENTRY
                   and i.stage % PHASES == p]
        if not members:
            continue
        for i in members:
            i.pins["phi2"] = gated
        g_clocks = {pin: phase_net(p + rel) for pin, rel in clock_pins(GATE).items()}
        b.instances.append(Instance(GATE, f"gate_p{p}", {"GATE": "en", "GCLK": gated, **g_clocks, **RAILS}))
    return b


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", type=Path, default=library.BUILD / "adder" / "bncrl" / f"{NAME}.src.v")
    a = ap.parse_args(argv)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(verilog(make_adder()))
    print(a.out)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
