"""The capacitance a netlist really presents on one node, measured in ngspice.

Every port is held at a DC level, the node (made a port if it is internal) is driven by a 1 V AC
source, and C = Im(I)/(2 pi f) at 1 MHz, where the extracted resistors (ohms to kilo-ohms against
fF) do not matter.  With `devices=False` the transistors are left out, so the result is the
netlist's parasitic capacitors alone (substrate + every coupling to the node, all other nodes
being AC ground); with them, the models add gate and junction capacitance (AS/AD/PS/PD).

    python -m yoboot.extract.nodecap NETLIST CELL NODE [--devices] [--bias V]
"""
from __future__ import annotations

import argparse
import re
import subprocess
import tempfile
from pathlib import Path

from ..charact import ngspice_env
from ..charact.corners import corner, model_lib

FREQ = 1e6
HIGH_PORTS = ("VPWR", "VPB")     # supply and n-well at VDD, everything else at 0 V


def deck(netlist: Path, cell: str, node: str, devices: bool, bias: float, corner_name: str) -> str:
    text = Path(netlist).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M)
    if not m:
        raise ValueError(f"{netlist}: no .subckt {cell}")
    ports = m.group(1).split()
    pins = ports if node in ports else ports + [node]
    body = text.replace(m.group(0), f".subckt {cell} {' '.join(pins)}")
    if not devices:
        body = "\n".join(l for l in body.splitlines() if not l[:1] in "Xx")
    c = corner(corner_name)
    lines = [f"* capacitance of {node} in {netlist}", f".lib {model_lib()} {c['section']}", body,
             f".temp {c['temp']}", f"Xdut {' '.join(pins)} {cell}"]
    lines += [f"V_{p} {p} 0 DC {c['vdd'] if p in HIGH_PORTS else 0.0}" for p in ports if p != node]
    lines += [f"VNODE {node} 0 DC {bias} AC 1", ".control", f"ac lin 1 {FREQ:g} {FREQ:g}",
              f"let cnode = -imag(i(VNODE))/(2*pi*{FREQ:g})", "print cnode", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_capacitance(netlist: Path, cell: str, node: str, devices: bool = False, bias: float = 0.0,
                     corner_name: str = "tt_025C_1v80") -> float:
    """Capacitance in farads on `node` of subcircuit `cell` in `netlist`."""
    with tempfile.TemporaryDirectory(prefix="nodecap") as tmp:
        d = Path(tmp) / "nodecap.cir"
        rc, log = ngspice_env.run_batch(deck(netlist, cell, node, devices, bias, corner_name), d, "none")
        out = log.read_text()
    m = re.search(r"^cnode\s*=\s*([-\d.eE+]+)", out, re.M)
    if rc != 0 or not m:
        raise RuntimeError(f"ngspice failed on {netlist} node {node}:\n{out[-2000:]}")
    return float(m.group(1))


def main(argv: list[str] | None = None) -> None:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("netlist", type=Path)
    ap.add_argument("cell")
    ap.add_argument("node")
    ap.add_argument("--devices", action="store_true", help="keep the transistors")
    ap.add_argument("--bias", type=float, default=0.0, help="DC level of the node (V)")
    ap.add_argument("--corner", default="tt_025C_1v80")
    a = ap.parse_args(argv)
    c = node_capacitance(a.netlist, a.cell, a.node, a.devices, a.bias, a.corner)
    print(f"{a.node}: {c * 1e15:.4f} fF")


if __name__ == "__main__":
    main()
