"""Where the process kit, the ORFS platform and the EDA tools are: the one place that reads PDK_ROOT and
FLOW_HOME, and the set-up check `make` runs before anything else.

    python -m yoboot.kit        # prints nothing and exits 0 on a good set-up, else one line naming the fix

Standard library only: the Makefile runs it with the system python3 before the venv exists.
"""
from __future__ import annotations

import os
import shutil
import sys
from pathlib import Path

# the tools the build and the tests start (sta is OpenSTA; yosys synthesises the static reference adder)
TOOLS = ("magic", "netgen", "ngspice", "openroad", "klayout", "iverilog", "vvp", "sta", "yosys")
# a file that only a complete sky130A install has, for each tool's set-up the flow reads
PDK_MARKERS = ("libs.tech/magic/sky130A.magicrc", "libs.tech/netgen/sky130A_setup.tcl",
               "libs.tech/klayout/drc/sky130A_mr.drc", "libs.tech/combined/sky130.lib.spice",
               "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
FLOW_MARKER = "platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef"

# unset variables resolve to a path that never exists, so a module that is imported anyway fails on a
# missing file rather than on a kit somewhere else; check() names the fix
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/PDK_ROOT-is-not-set")
PDK = PDK_ROOT / "sky130A"
FLOW_HOME = Path(os.environ.get("FLOW_HOME") or "/FLOW_HOME-is-not-set")
PLATFORM = FLOW_HOME / "platforms" / "sky130hd"
SC_HD = PDK / "libs.ref" / "sky130_fd_sc_hd"
SC_HD_GDS = SC_HD / "gds" / "sky130_fd_sc_hd.gds"
SC_HD_SPICE = SC_HD / "spice" / "sky130_fd_sc_hd.spice"
MODEL_LIB = PDK / "libs.tech" / "combined" / "sky130.lib.spice"


def problems(environ=None) -> list[str]:
    """What is wrong with the set-up, each with its fix; empty when the build can run."""
    env = os.environ if environ is None else environ
    out = []
    root = env.get("PDK_ROOT")
    if not root:
        out.append("PDK_ROOT is not set: export PDK_ROOT=<folder holding sky130A> (on a chip machine /opt/pdk)")
    else:
        missing = [m for m in PDK_MARKERS if not (Path(root) / "sky130A" / m).is_file()]
        if missing:
            out.append(f"PDK_ROOT={root} holds no complete sky130A (no sky130A/{missing[0]}): "
                       "point PDK_ROOT at the folder holding sky130A")
    flow = env.get("FLOW_HOME")
    if not flow:
        out.append("FLOW_HOME is not set: export FLOW_HOME=<OpenROAD-flow-scripts flow folder> "
                   "(on a chip machine /opt/orfs/flow)")
    elif not (Path(flow) / FLOW_MARKER).is_file():
        out.append(f"FLOW_HOME={flow} has no sky130hd platform (no {FLOW_MARKER}): "
                   "point FLOW_HOME at OpenROAD-flow-scripts' flow folder")
    lost = [t for t in TOOLS if shutil.which(t, path=env.get("PATH", "")) is None]
    if lost:
        out.append(f"{', '.join(lost)} not on PATH: install {'it' if len(lost) == 1 else 'them'} "
                   "or add {} folder to PATH".format("its" if len(lost) == 1 else "their"))
    return out


def check(environ=None) -> str:
    """One line for the user, empty when the set-up is good."""
    found = problems(environ)
    return ("yoboot set-up: " + "; ".join(found)) if found else ""


if __name__ == "__main__":
    line = check()
    if line:
        print(line)
    sys.exit(1 if line else 0)
