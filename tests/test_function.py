"""Function check of the characterisation bench on BN_BUF_1 (tt, 25 MHz).

The good schematic must pass; a copy with IN and INB exchanged on every device terminal (an
inverter where a buffer is expected) must be reported as a function mismatch with a non-zero exit.
The bench instantiates by port name, so swapping the names on the .subckt line alone would change
nothing; the damage is made in the device lines.
"""
import json
import re
from pathlib import Path

import pytest

from yoboot.charact.bench import main

REPO = Path(__file__).resolve().parents[1]
CELL_NETLIST = REPO / "cells" / "BN_BUF_1" / "BN_BUF_1.spice"
SCRATCH = REPO / "build" / "test_function"


def _run(netlist, tag):
    out = SCRATCH / f"{tag}.json"
    rc = main(["--netlist", str(netlist), "--cell", "BN_BUF_1", "--corner", "tt", "--freq", "25",
               "--cycles", "16", "--out", str(out), "--workdir", str(SCRATCH / tag)])
    return rc, json.loads(out.read_text())


def test_good_cell_passes():
    rc, result = _run(CELL_NETLIST, "good")
    bench = result["benches"][0]
    assert rc == 0
    assert bench["function_pass"] and bench["cycles_checked"] >= 14
    assert bench["bootstrap_peak_min_V"] > result["vdd"]
    assert result["model_lib_loads"] == 1


def test_swapped_inputs_fail():
    text = CELL_NETLIST.read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("X"):
            line = re.sub(r"\b(IN|INB)\b", lambda m: {"IN": "INB", "INB": "IN"}[m.group(1)], line)
        lines.append(line)
    damaged_text = "\n".join(lines) + "\n"
    assert damaged_text != text, "schematic has no IN/INB device terminals to swap"
    damaged = SCRATCH / "BN_BUF_1_swapped.spice"
    damaged.parent.mkdir(parents=True, exist_ok=True)
    damaged.write_text(damaged_text)
    rc, result = _run(damaged, "swapped")
    bench = result["benches"][0]
    assert rc == 1
    assert not bench["function_pass"] and bench["mismatches"]


def test_missing_subckt_is_rejected(tmp_path):
    bogus = tmp_path / "empty.spice"
    bogus.write_text("* no subckt here\n")
    assert main(["--netlist", str(bogus), "--cell", "BN_BUF_1", "--out",
                 str(tmp_path / "x.json")]) == 2
