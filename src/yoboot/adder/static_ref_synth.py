"""The static reference adder as RTL and its Yosys synthesis to sky130_fd_sc_hd.

Scalar ports (a0..a7, b0..b7, s0..s8, CLK) rather than buses: the routed Verilog becomes a SPICE
subcircuit for LVS and the bench, whose pins are the module's ports one by one.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from .. import kit

from . import stream

TOP = "adder_static"
PLATFORM = kit.PLATFORM
LIBERTY = PLATFORM / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
LATENCY_CYCLES = 2     # operands into the input registers at one rising edge, the sum at the next


def ports(bits: int = stream.BITS) -> dict[str, list[str]]:
    return {"a": [f"a{i}" for i in range(bits)], "b": [f"b{i}" for i in range(bits)],
            "s": [f"s{i}" for i in range(bits + 1)]}


def rtl(bits: int = stream.BITS) -> str:
    p = ports(bits)
    cat = lambda names: "{" + ", ".join(reversed(names)) + "}"   # MSB first
    return "\n".join([
        f"// {bits}-bit add with input and output registers (written by yoboot.adder.static_ref_synth)",
        f"module {TOP} (CLK, {', '.join(p['a'] + p['b'] + p['s'])});",
        "  input CLK;",
        f"  input {', '.join(p['a'] + p['b'])};",
        f"  output {', '.join(p['s'])};",
        f"  reg [{bits - 1}:0] a_q, b_q;",
        f"  reg [{bits}:0] s_q;",
        "  always @(posedge CLK) begin",
        f"    a_q <= {cat(p['a'])};",
        f"    b_q <= {cat(p['b'])};",
        "    s_q <= a_q + b_q;",
        "  end",
        f"  assign {cat(p['s'])} = s_q;",
        "endmodule", ""])


def dont_use() -> list[str]:
    """The platform's DONT_USE_CELLS (config.mk), as ORFS synthesis leaves them out."""
    text = (PLATFORM / "config.mk").read_text().replace("\\\n", " ")
    m = re.search(r"^export DONT_USE_CELLS \+?= (.*)$", text, re.M)
    return m.group(1).split() if m else []


def synthesise(out: Path, bits: int = stream.BITS) -> Path:
    """RTL -> out/adder_static.src.v (sc_hd cells only, no assigns); yosys log beside it."""
    out.mkdir(parents=True, exist_ok=True)
    src = out / f"{TOP}.rtl.v"
    src.write_text(rtl(bits))
    net = out / f"{TOP}.src.v"
    du = " ".join(f"-dont_use {c}" for c in dont_use())
    script = "; ".join([
        f"read_liberty -lib {LIBERTY}", f"read_verilog {src}", f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {LIBERTY} {du}",
        f"abc -liberty {LIBERTY} {du}",
        "opt_clean -purge",
        # output ports driven straight by flops are fine; any assign left would become a short in LVS
        "splitnets -ports", "setundef -zero", "hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "opt_clean -purge", "check -assert", "stat -liberty " + str(LIBERTY),
        f"write_verilog -noattr -noexpr -nohex -nodec {net}"])
    with open(out / "yosys.log", "w") as fh:
        p = subprocess.run(["yosys", "-q", "-l", str(out / "yosys.log"), "-p", script],
                           stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT, text=True)
    if p.returncode != 0 or not net.exists():
        raise RuntimeError(f"yosys failed, see {out / 'yosys.log'}")
    text = net.read_text()
    if re.search(r"^\s*assign\b", text, re.M):
        raise RuntimeError(f"{net}: the synthesised netlist still has assign statements")
    return net
