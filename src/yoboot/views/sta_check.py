"""OpenSTA reads a BN Liberty and times a two-stage chain on the four-phase power clock.

Stage k sits on (phi0, phi2, phi3) = (P0, P2, P3), stage k+1 on (P1, P3, P0), as in a BN pipeline.
Each phase is one ramp long; clock edges are the 50 % points of the trapezoids, as in the bench.

    python -m yoboot.views.sta_check build/lib/yoboot__tt_025C_1v80.lib [--ramp 4] [--cell BN_BUF_1]
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from yoboot.charact.timing import SLEW_PER_RAMP

TCL = Path(__file__).with_name("sta_check.tcl")


class StaError(Exception):
    pass


def verilog(cell: str) -> str:
    return f"""module bn_chain (a, ab, c, cb, P0, P1, P2, P3);
  input a, ab, P0, P1, P2, P3;
  output c, cb;
  wire b, bb;
  {cell} s0 (.IN(a), .INB(ab), .OUT(b), .OUTB(bb), .phi0(P0), .phi2(P2), .phi3(P3));
  {cell} s1 (.IN(b), .INB(bb), .OUT(c), .OUTB(cb), .phi0(P1), .phi2(P3), .phi3(P0));
endmodule
"""


def phase_clocks(ramp: float, ports: list[str], names: list[str] | None = None) -> list[str]:
    """SDC clocks of the four phases on `ports` (phase k on ports[k]): period 4 ramps, edges at the
    trapezoids' 50 % points."""
    period = 4 * ramp
    lines = []
    for k, port in enumerate(ports):
        name = names[k] if names else port
        # phase k starts rising at ((k + 1) mod 4) ramps (phi3 first), 50 % half a ramp later
        rise = (((k + 1) % 4) + 0.5) * ramp
        lines.append(f"create_clock -name {name} -period {period:g} -waveform {{{rise:g} {rise + 2 * ramp:g}}} [get_ports {port}]")
    lines.append(f"set_clock_transition {SLEW_PER_RAMP * ramp:g} [get_clocks {{{' '.join(names or ports)}}}]")
    return lines


def sdc(ramp: float) -> str:
    lines = phase_clocks(ramp, [f"P{k}" for k in range(4)])
    # a and ab come from a phi3-phased stage: valid from P3's rising 50 % point
    lines.append("set_input_delay 0 -clock P3 [get_ports {a ab}]")
    lines.append(f"set_input_transition {SLEW_PER_RAMP * ramp:g} [get_ports {{a ab}}]")
    lines.append("set_output_delay 0 -clock P2 [get_ports {c cb}]")
    lines.append("set_load 0.005 [get_ports {c cb}]")
    return "\n".join(lines) + "\n"


def min_period_slack(lib: Path, period: float, cell: str = "BN_BUF_1", workdir: Path | None = None) -> float:
    """OpenSTA's min-period slack (ns) of the two-stage chain with its power clock at `period` ns: the
    Liberty's min_period on phi0 (the chain bench's fmax) against the clock; negative when too fast."""
    work = Path(workdir or tempfile.mkdtemp(prefix="yb_sta_")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / "chain.v").write_text(verilog(cell))
    script = (f"read_liberty {Path(lib).resolve()}\nread_verilog {work / 'chain.v'}\nlink_design bn_chain\n"
              + "\n".join(phase_clocks(period / 4, [f"P{k}" for k in range(4)]))
              + "\nreport_check_types -min_period -verbose\nexit\n")
    (work / "min_period.tcl").write_text(script)
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(work / "min_period.tcl")], cwd=work,
                       capture_output=True, text=True)
    out = p.stdout + p.stderr
    (work / "min_period.log").write_text(out)
    slacks = [float(x) for x in re.findall(r"^\s*(-?[\d.]+)\s+slack", out, re.M)]
    if p.returncode or not slacks:
        raise StaError(f"OpenSTA gave no min-period check (rc {p.returncode}):\n{out}")
    return min(slacks)


def run(lib: Path, ramp: float, cell: str = "BN_BUF_1", workdir: Path | None = None) -> str:
    """Run OpenSTA; returns its report, raises StaError on any error or when no path is reported."""
    work = Path(workdir or tempfile.mkdtemp(prefix="yb_sta_")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / "chain.v").write_text(verilog(cell))
    (work / "chain.sdc").write_text(sdc(ramp))
    env = dict(os.environ, YB_LIB=str(Path(lib).resolve()), YB_VERILOG=str(work / "chain.v"),
               YB_SDC=str(work / "chain.sdc"))
    p = subprocess.run(["sta", "-exit", "-no_init", "-no_splash", str(TCL)], env=env, cwd=work,
                       capture_output=True, text=True)
    out = p.stdout + p.stderr
    (work / "sta.log").write_text(out)
    if p.returncode != 0 or re.search(r"^(Error|\[ERROR)|^Warning", out, re.M):
        raise StaError(f"OpenSTA failed or warned (rc {p.returncode}):\n{out}")
    if "No paths found" in out or not re.search(r"^Startpoint: .*s0", out, re.M) or "slack" not in out:
        raise StaError(f"OpenSTA reported no path through the cell:\n{out}")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("lib", type=Path)
    ap.add_argument("--ramp", type=float, default=4.0, help="phase (ramp) time, ns")
    ap.add_argument("--cell", default="BN_BUF_1")
    ap.add_argument("--workdir", type=Path)
    a = ap.parse_args(argv)
    try:
        print(run(a.lib, a.ramp, a.cell, a.workdir))
    except StaError as e:
        print("STA CHECK FAIL:", e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
