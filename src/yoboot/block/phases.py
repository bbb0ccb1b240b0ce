"""Power-clock connectivity of a block netlist, independent of the router's word.

Checked on the netlist Magic extracts from the merged GDS (so: on the metal), or on any SPICE netlist:
  - every phi pin of every BN instance sits on a phase net PHIn, and the pins of one instance follow
    its phi0: pin phiR on PHI((n + R) mod 4);
  - a phase net touches nothing but BN phi pins (no signal pin, no sc_hd pin, no rail), and the four
    phases are four distinct nets, none of them a rail;
  - the pipeline is in phase: every BN signal input comes from a port or from OUT/OUTB of a stage one
    phase earlier;
  - per cell type, the stages' phases are the ones the block was designed with.

    python -m yoboot.block.phases build/block/ext/yoboot_block.lvs.spice
"""
from __future__ import annotations

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

from .. import library
from .netlist import PHASES, Block, clock_pins, phase_net, relative_phase, role

RAIL_NETS = ("VPWR", "VGND")


def parse_spice(text: str, top: str) -> tuple[list[str], dict[str, tuple[str, dict[str, str]]]]:
    """(top ports, {instance: (master, {pin: net})}) of `top`; pin names from the file's own subckts."""
    text = re.sub(r"\n\+", " ", text)
    defs: dict[str, list[str]] = {}
    bodies: dict[str, list[str]] = {}
    cur = None
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            cur = tok[1]
            defs[cur] = [t for t in tok[2:] if "=" not in t]
            bodies[cur] = []
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            bodies[cur].append(line)
    if top not in defs:
        raise ValueError(f"no subcircuit {top}")
    insts = {}
    for line in bodies[top]:
        tok = [t for t in line.split() if "=" not in t]
        if not tok[0].upper().startswith("X"):
            continue
        master, nets = tok[-1], tok[1:-1]
        pins = defs.get(master)
        if pins is None or len(pins) != len(nets):
            raise ValueError(f"{tok[0]}: {master} has no matching subcircuit definition")
        insts[tok[0]] = (master, dict(zip(pins, nets)))
    return defs[top], insts


def problems(ports: list[str], insts: dict[str, tuple[str, dict[str, str]]],
             design: Block | None = None) -> list[str]:
    ours = set(library.cells())
    phase_names = [phase_net(k) for k in range(PHASES)]
    out: list[str] = []
    for p in phase_names:
        if p not in ports:
            out.append(f"phase {p} is not a port of its own (missing or merged with another net)")
    for r in RAIL_NETS:
        if r in phase_names:
            out.append(f"rail {r} is a phase")
    # gated phases: a clock gate's output of phase phiR stands for the phase on its own phiR pin
    gated: dict[str, str] = {}
    gate_outputs: set[tuple[str, str]] = set()
    for name, (master, pins) in insts.items():
        if master in ours and role(master) == "gate":
            clocks = clock_pins(master)
            for pin, f in library.facts(master)["pins"].items():
                if f["use"] == "signal" and f["direction"] == "output" and f.get("phase"):
                    rel = relative_phase(f["phase"])
                    src = [pins.get(c) for c, r in clocks.items() if r == rel]
                    if len(src) == 1 and src[0] in phase_names:
                        gated[pins[pin]] = src[0]
                        gate_outputs.add((name, pin))
                    else:
                        out.append(f"{name} ({master}): {pin} gates {src}, not one phase")

    def phase_of_net(net):
        return net if net in phase_names else gated.get(net)

    # phase of each clocked instance from its phi0 (or its lowest clock pin), and its clock pins
    phase_of: dict[str, int] = {}
    clock_pin_sets: dict[str, dict[str, int]] = {}
    for name, (master, pins) in insts.items():
        if master not in ours:
            continue
        clocks = clock_pins(master)
        clock_pin_sets[name] = clocks
        if not clocks:
            continue
        ref = min(clocks, key=clocks.get)
        base = phase_of_net(pins.get(ref))
        if base is None:
            out.append(f"{name} ({master}): {ref} on {pins.get(ref)}, not on a phase")
            continue
        n = (phase_names.index(base) - clocks[ref]) % PHASES
        if role(master) != "gate":
            phase_of[name] = n
        for pin, rel in clocks.items():
            want = phase_net(n + rel)
            if phase_of_net(pins.get(pin)) != want:
                out.append(f"{name} ({master}): {pin} on {pins.get(pin)}, expected {want} (phi0 at PHI{n})")
    # phase nets (and gated phases) touch clock pins only
    for name, (master, pins) in insts.items():
        for pin, net in pins.items():
            if (net in phase_names or net in gated) and pin not in clock_pin_sets.get(name, {}) \
                    and (name, pin) not in gate_outputs:
                out.append(f"phase {net} touches {name}/{pin} ({master})")
    for g in gated:
        if g in ports or g in RAIL_NETS:
            out.append(f"gated phase {g} is a port or a rail")
    # pipeline order: inputs from ports or from a stage one phase earlier
    drivers: dict[str, list[str]] = {}
    for name, (master, pins) in insts.items():
        if name in phase_of and role(master) == "stage":
            for pin in ("OUT", "OUTB"):
                drivers.setdefault(pins[pin], []).append(name)
    for name, (master, pins) in insts.items():
        if master not in ours:
            continue
        n = phase_of.get(name)
        for pin, f in library.facts(master)["pins"].items():
            if f["use"] != "signal" or f["direction"] != "input" or "phase" not in f:
                continue
            net = pins.get(pin)
            if net in ports:
                continue
            src = drivers.get(net, [])
            # a stage's phi3 inputs come from the stage one phase earlier; a capture cell's phi0
            # inputs from any stage
            ok = len(src) == 1 and (n is None and f["phase"] == "phi0"
                                    or n is not None and phase_of.get(src[0]) == (n - 1) % PHASES)
            if not ok:
                out.append(f"{name}/{pin} on {net}: driven by {src or 'nothing'}, expected one stage"
                           + (f" on phase {(n - 1) % PHASES}" if n is not None else ""))
    if design is not None:
        want = Counter((i.master, i.stage % PHASES) for i in design.instances if i.stage is not None)
        got = Counter((insts[n][0], k) for n, k in phase_of.items())
        if want != got:
            out.append(f"stages per (cell, phase) differ from the design: "
                       f"missing {dict(want - got)}, extra {dict(got - want)}")
    return out


def check_file(spice: Path, top: str, design: Block | None = None) -> list[str]:
    ports, insts = parse_spice(Path(spice).read_text(), top)
    return problems(ports, insts, design)


def main(argv=None) -> int:
    from .netlist import BLOCK
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("spice", type=Path)
    ap.add_argument("--top", default=BLOCK)
    a = ap.parse_args(argv)
    bad = check_file(a.spice, a.top)
    for b in bad:
        print("PHASE CHECK:", b)
    print("phase check", "FAILED" if bad else "passed")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
