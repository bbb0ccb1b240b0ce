"""OpenSTA on the routed block at the Liberty corners, with the four-phase SDC.

The phases run at the library's required frequency (charact.run.REQUIRED_MHZ: period = 4 ramps);
the clock edges are the views' convention (views.sta_check.phase_clocks).  A port feeding stage k
is launched by phase k-1 (a stage outside the block); the last stage's outputs are captured on the
phase after it, as are the capture cells' outputs.  The sc_hd register has its own clock `clk`.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from .. import kit
from ..charact.run import REQUIRED_MHZ
from ..charact.timing import SLEW_PER_RAMP
from ..views.sta_check import phase_clocks
from .netlist import PHASES, Block, phase_net

TCL = Path(__file__).with_name("sta.tcl")
PDK = kit.SC_HD / "lib"
# sc_hd Liberty beside each Yoboot corner (the kit has no ss 1.80 V corner: its nearest is tt at 100 C)
KIT_LIB = {"tt_025C_1v80": "sky130_fd_sc_hd__tt_025C_1v80.lib", "ss_100C_1v80": "sky130_fd_sc_hd__tt_100C_1v80.lib"}
STATIC_CLOCK_NS = 10.0


class StaError(Exception):
    pass


def ramp_ns() -> float:
    return 1e3 / REQUIRED_MHZ / PHASES


def sdc(b: Block) -> str:
    ramp = ramp_ns()
    lines = phase_clocks(ramp, [phase_net(k) for k in range(PHASES)])
    lines.append(f"create_clock -name clk -period {STATIC_CLOCK_NS:g} [get_ports clk]")
    stage_of_port: dict[str, int] = {}
    for inst in b.instances:
        if inst.stage is None:
            continue
        for net in inst.pins.values():
            if net in b.inputs and not net.startswith("PHI"):
                stage_of_port[net] = inst.stage
    last = max(i.stage for i in b.instances if i.stage is not None)
    for port, k in sorted(stage_of_port.items()):
        lines.append(f"set_input_delay 0 -clock {phase_net(k - 1)} [get_ports {port}]")
        lines.append(f"set_input_transition {SLEW_PER_RAMP * ramp:g} [get_ports {port}]")
    # the last stage's outputs and what its capture cells (sinks: they latch during its phi0) make of them
    last_nets = {n for i in b.instances if i.stage == last or i.name.startswith("sink_") for n in i.pins.values()}
    bn_outputs = [o for o in b.outputs if o in last_nets]
    for port in bn_outputs:
        lines.append(f"set_output_delay 0 -clock {phase_net(last + 1)} [get_ports {port}]")
        lines.append(f"set_load 0.005 [get_ports {port}]")
    static_in = [p for p in b.inputs if p not in stage_of_port and not p.startswith("PHI") and p != "clk"]
    static_out = [p for p in b.outputs if p not in bn_outputs]
    lines.append(f"set_input_delay 1 -clock clk [get_ports {{{' '.join(static_in)}}}]")
    lines.append(f"set_output_delay 1 -clock clk [get_ports {{{' '.join(static_out)}}}]")
    # the BNCRL pipeline and the static register never exchange data
    lines.append(f"set_clock_groups -asynchronous -group {{{' '.join(phase_net(k) for k in range(PHASES))}}} -group {{clk}}")
    return "\n".join(lines) + "\n"


def without_rails(verilog_text: str) -> str:
    """The netlist without its VPWR/VGND ports (the rails' pins of the grid, not timing ports)."""
    text = re.sub(r"^\s*(inout|input|output)\s+(VPWR|VGND)\s*;\s*\n", "", verilog_text, flags=re.M)
    head, rest = text.split(";", 1)
    ports = [p.strip() for p in head[head.index("(") + 1:head.rindex(")")].split(",")]
    ports = [p for p in ports if p not in ("VPWR", "VGND")]
    return head[:head.index("(") + 1] + ",\n    ".join(ports) + ");" + rest


def run(b: Block, libs: list[Path], verilog: Path, spef: Path, work: Path) -> dict:
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{b.name}.sdc").write_text(sdc(b))
    netlist_path = work / f"{b.name}.v"
    netlist_path.write_text(without_rails(Path(verilog).read_text()))
    verilog = netlist_path
    env = dict(os.environ, YB_LIBS=" ".join(str(Path(p).resolve()) for p in libs),
               YB_VERILOG=str(Path(verilog).resolve()), YB_BLOCK=b.name, YB_SPEF=str(Path(spef).resolve()),
               YB_SDC=str(work / f"{b.name}.sdc"))
    p = subprocess.run(["sta", "-exit", "-no_init", "-no_splash", str(TCL)], env=env, cwd=work,
                       capture_output=True, text=True)
    out = p.stdout + p.stderr
    (work / "sta.log").write_text(out)
    if p.returncode != 0 or re.search(r"^(Error|\[ERROR)", out, re.M):
        raise StaError(f"OpenSTA failed (rc {p.returncode}):\n{out[-3000:]}")
    setup_part = out.split("YB_CHECK_SETUP", 1)[1].split("Endpoint", 1)[0] if "YB_CHECK_SETUP" in out else ""
    if re.search(r"Warning|unconstrained|no clock|loop", setup_part, re.I):
        raise StaError(f"OpenSTA check_setup complained:\n{setup_part[:3000]}")
    vals = {k: float(v) for k, v in re.findall(r"^YB_(WNS|WHS|TNS) (\S+)", out, re.M)}
    if set(vals) != {"WNS", "WHS", "TNS"} or not re.search(r"^Startpoint: ", out, re.M):
        raise StaError(f"OpenSTA reported no paths:\n{out[-3000:]}")
    return {"wns_ns": vals["WNS"], "whs_ns": vals["WHS"], "tns_ns": vals["TNS"], "log": str(work / "sta.log")}
