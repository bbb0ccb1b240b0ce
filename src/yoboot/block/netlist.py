"""The block's Verilog: a BNCRL pipeline that uses every cell of the library, plus sc_hd cells beside it.

Stage k is on phase k mod 4: its pin of relative phase phiN goes to the power clock PHI((k+N) mod 4).
Stage k's first dual-rail input takes stage k-1's OUT/OUTB (stage 0 takes the ports in_t/in_f);
further input pairs come from ports (s<k>_<pin>_t/_f), which a phi3-phased driver outside the block
feeds.  The pipeline is the library's cells in order, repeated from the start until every phase
has a stage (at least four stages).  Beside it, a small static circuit of sc_hd cells on VPWR/VGND:
a NAND of two ports registered by a flip-flop on its own clock, buffered to a port.

    python -m yoboot.block.netlist [--out build/block/yoboot_block.src.v]
"""
from __future__ import annotations

import argparse
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import library

BLOCK = "yoboot_block"
PHASES = 4
RAILS = ("VPWR", "VGND", "VPB", "VNB")
KIT = "sky130_fd_sc_hd__"


def phase_net(k: int) -> str:
    return f"PHI{k % PHASES}"


def relative_phase(pin_phase: str) -> int:
    m = re.fullmatch(r"phi(\d)", pin_phase)
    if not m:
        raise ValueError(f"not a phase: {pin_phase!r}")
    return int(m.group(1))


@dataclass
class Instance:
    master: str
    name: str
    pins: dict[str, str]
    stage: int | None = None       # pipeline stage index (BN cells only)


@dataclass
class Block:
    name: str
    inputs: list[str] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)

    def wires(self) -> list[str]:
        ports = set(self.inputs) | set(self.outputs)
        nets = {n for i in self.instances for n in i.pins.values()}
        return sorted(nets - ports)


def dual_rail_pairs(cell: str) -> list[tuple[str, str]]:
    """Input pins paired true/complement (IN/INB, A/AN ...), in cell.toml order."""
    pins = library.facts(cell)["pins"]
    ins = [p for p, f in pins.items() if f["use"] == "signal" and f["direction"] == "input"]
    ins = [p for p in ins if pins[p].get("phase") == "phi3"]
    pairs = []
    for p in ins:
        for comp in (p + "B", p + "N"):
            if comp in ins:
                pairs.append((p, comp))
    paired = {x for pr in pairs for x in pr}
    if paired != set(ins):
        raise ValueError(f"{cell}: inputs without a dual-rail partner: {sorted(set(ins) - paired)}")
    return pairs


def clock_pins(cell: str) -> dict[str, int]:
    """Clock pin -> its relative phase (phi0 -> 0, phi2 -> 2, ...)."""
    pins = library.facts(cell)["pins"]
    return {p: relative_phase(f["phase"]) for p, f in pins.items() if f["use"] == "clock"}


def role(cell: str) -> str:
    """What a cell does in the pipeline, from its cell.toml pins:
    'stage'  - OUT/OUTB on its phi0 (BN stages; entry cells, whose inputs are static);
    'gate'   - a signal output carrying one of its phases (a gated power clock for a stage);
    'sink'   - inputs on a driver's phi0 and no clock (capture cells), static outputs."""
    pins = library.facts(cell)["pins"]
    outs = {p: f for p, f in pins.items() if f["use"] == "signal" and f["direction"] == "output"}
    if any(f.get("phase") not in (None, "phi0") for f in outs.values()):
        return "gate"
    if {"OUT", "OUTB"} <= set(outs) and pins.get("phi0", {}).get("use") == "clock":
        return "stage"
    if not any(f["use"] == "clock" for f in pins.values()) and any(
            f.get("phase") == "phi0" for p, f in pins.items() if f["direction"] == "input"):
        return "sink"
    raise ValueError(f"{cell}: no pipeline role for its pins")


def static_inputs(cell: str) -> list[str]:
    pins = library.facts(cell)["pins"]
    return [p for p, f in pins.items() if f["use"] == "signal" and f["direction"] == "input" and "phase" not in f]


def pipeline_cells(stages: list[str]) -> list[str]:
    """Stage cells in library order, entry cells (no dual-rail input) first, repeated from the start
    of the BN cells until every phase has a stage."""
    if not stages:
        raise ValueError("no stage cells")
    entry = [c for c in stages if not dual_rail_pairs(c)]
    bn = [c for c in stages if dual_rail_pairs(c)]
    order = entry[:1] + bn
    pool = bn or entry
    while len(order) < PHASES:
        order.append(pool[(len(order) - len(entry[:1])) % len(pool)])
    return order + entry[1:]


def make_block(cells: list[str], name: str = BLOCK) -> Block:
    b = Block(name)
    b.inputs += [phase_net(k) for k in range(PHASES)]
    roles = {c: role(c) for c in cells}
    rails = {r: ("VGND" if r in ("VGND", "VNB") else "VPWR") for r in RAILS}

    def port_in(net: str) -> str:
        b.inputs.append(net)
        return net

    order = pipeline_cells([c for c in cells if roles[c] == "stage"])
    head = order[0]
    prev = None
    stages: list[Instance] = []
    k = 0
    for cell in order:
        # the chain: head (an entry cell or the first BN stage), then every BN stage; further entry
        # cells stand alone at stage 0 with their outputs on ports
        in_chain = cell is head and k == 0 or bool(dual_rail_pairs(cell))
        stage = k if in_chain else 0
        pins: dict[str, str] = {}
        for i, (t, f) in enumerate(dual_rail_pairs(cell)):
            if i == 0 and prev is not None:
                pins[t], pins[f] = prev
            else:
                pins[t], pins[f] = port_in(f"s{stage}_{t}_t"), port_in(f"s{stage}_{t}_f")
        for p in static_inputs(cell):
            pins[p] = port_in(f"s{stage}_{cell}_{p}".lower())
        for pin, rel in clock_pins(cell).items():
            pins[pin] = phase_net(stage + rel)
        inst = Instance(cell, f"stage{stage}_{cell}" if in_chain else f"extra{len(b.instances)}_{cell}",
                        pins | rails, stage=stage)
        if in_chain:
            pins["OUT"], pins["OUTB"] = f"s{stage}_t", f"s{stage}_f"
            prev = (pins["OUT"], pins["OUTB"])
            k += 1
        else:
            pins["OUT"], pins["OUTB"] = f"{inst.name}_t", f"{inst.name}_f"
            b.outputs += [pins["OUT"], pins["OUTB"]]
        inst.pins = pins | rails
        b.instances.append(inst)
        stages.append(inst)
    last = max((i for i in stages if i.name.startswith("stage")), key=lambda i: i.stage)
    # the last chain stage drives the outputs; rename its nets to the output ports
    out_t, out_f = last.pins["OUT"], last.pins["OUTB"]
    last.pins["OUT"], last.pins["OUTB"] = "out_t", "out_f"
    assert out_t not in {n for i in b.instances for n in i.pins.values()}
    b.outputs += ["out_t", "out_f"]
    # sinks (capture cells) on the last stage's rails; clock gates serve chain stages
    chain_stages = sorted((i for i in stages if i.name.startswith("stage")), key=lambda i: i.stage)
    gates_done = 0
    for cell in cells:
        pins_f = library.facts(cell)["pins"]
        if roles[cell] == "sink":
            pins = {}
            for p, f in pins_f.items():
                if f["use"] != "signal":
                    continue
                if f["direction"] == "input" and f.get("phase") == "phi0":
                    # the complement rail is the pin named as its partner plus B or N (IN/INB)
                    complement = p[:-1] in pins_f and p[-1] in "BN"
                    pins[p] = "out_f" if complement else "out_t"
                elif f["direction"] == "input":
                    pins[p] = port_in(f"sink_{cell}_{p}".lower())
                else:
                    pins[p] = f"sink_{cell}_{p}".lower()
                    b.outputs.append(pins[p])
            b.instances.append(Instance(cell, f"sink_{cell}", pins | rails))
        elif roles[cell] == "gate":
            # each clock gate serves its own chain stage, from the last one backwards
            served_stage = chain_stages[-1 - min(gates_done, len(chain_stages) - 1)]
            gates_done += 1
            pins = {}
            for p, f in pins_f.items():
                if f["use"] == "clock":
                    pins[p] = phase_net(served_stage.stage + relative_phase(f["phase"]))
                elif f["use"] == "signal" and f["direction"] == "output":
                    gated = f"gated_{p}_{cell}".lower()
                    pins[p] = gated
                    # the served stage's pin of that phase takes the gated clock
                    for q, r in clock_pins(served_stage.master).items():
                        if r == relative_phase(f["phase"]):
                            served_stage.pins[q] = gated
                elif f["use"] == "signal":
                    pins[p] = port_in(f"gate_{cell}_{p}".lower())
            b.instances.append(Instance(cell, f"gate_{cell}", pins | rails, stage=None))
    b.outputs = list(dict.fromkeys(b.outputs))
    # static sc_hd logic beside the pipeline, on its own clock
    b.inputs += ["clk", "x", "y"]
    b.outputs += ["q"]
    b.instances += [
        Instance(KIT + "nand2_1", "kit_nand", {"A": "x", "B": "y", "Y": "nxy", **rails}),
        Instance(KIT + "dfxtp_1", "kit_reg", {"CLK": "clk", "D": "nxy", "Q": "qr", **rails}),
        Instance(KIT + "buf_2", "kit_buf", {"A": "qr", "X": "q", **rails}),
    ]
    return b


def verilog(b: Block, power_pins: bool = False) -> str:
    """Structural Verilog; power pins only when asked (OpenROAD connects them from its global rules)."""
    ports = b.inputs + b.outputs + (["VPWR", "VGND"] if power_pins else [])
    lines = [f"module {b.name} ({', '.join(ports)});"]
    lines += [f"  input {p};" for p in b.inputs]
    lines += [f"  output {p};" for p in b.outputs]
    if power_pins:
        lines += ["  inout VPWR;", "  inout VGND;"]
    rails = {"VPWR", "VGND"}
    for w in b.wires():
        if w not in rails:
            lines.append(f"  wire {w};")
    for inst in b.instances:
        conns = [f".{p}({n})" for p, n in inst.pins.items() if power_pins or p not in RAILS]
        lines.append(f"  {inst.master} {inst.name} ({', '.join(conns)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", type=Path, default=library.BUILD / "block" / f"{BLOCK}.src.v")
    a = ap.parse_args(argv)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(verilog(make_block(library.cells())))
    print(a.out)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
