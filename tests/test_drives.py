"""Drive variants BN_BUF_2 / BN_BUF_4 / BN_AND2_2 at the load they are sized for (cell.toml drive_load_fF;
re-measured on the corrected R+C extraction, see each schematic's header).

Each cell is built and extracted (R+C) and must pass the function bench at tt, 25 MHz, which loads it with
its design load between extracted stages.  A damaged copy with every pass device cut to one finger (all but
the first M1/M6 finger deleted) must fail at the same load: the drive is what the cell is sized for.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from yoboot import library
from yoboot.charact import bench
from yoboot.extract.extract import extract
from yoboot.layout.build import build
from yoboot.layout.sizes import device_sizes

DRIVES = ("BN_BUF_2", "BN_BUF_4", "BN_AND2_2")


def _one_finger(netlist_text: str, cell: str) -> str:
    """Delete every pass device but one per output: devices whose gate is a BOOT/BOOTB node and
    whose W is the pass-finger W of the schematic."""
    dev = device_sizes(library.schematic(cell), cell)
    w_pass = dev["M1A"][1]
    kept, cut, out = set(), 0, []
    for line in netlist_text.splitlines():
        words = line.split()
        w = re.search(r"\bw=([0-9.]+)", line, re.I)
        if words and words[0][0] in "Xx" and w and abs(float(w.group(1)) - w_pass) < 1e-6:
            gate = words[2].split(".")[0].upper()
            if gate in ("BOOT", "BOOTB"):
                if gate in kept:
                    cut += 1
                    continue
                kept.add(gate)
        out.append(line)
    fingers = sum(1 for n in dev if re.fullmatch(r"M1[A-Z]", n))
    assert kept == {"BOOT", "BOOTB"} and cut == 2 * (fingers - 1), (kept, cut)
    return "\n".join(out) + "\n"


@pytest.fixture(scope="module", params=DRIVES)
def extracted(request, tmp_path_factory):
    cell = request.param
    work = tmp_path_factory.mktemp(cell)
    gds = build(cell, out_dir=work / "gds")
    return cell, Path(extract(cell, gds=gds, out_dir=work / "ext")["pex"]).read_text()


def _run(cell: str, text: str, work: Path):
    netlist = work / f"{cell}.spice"
    netlist.write_text(text)
    out = work / f"{cell}.json"
    rc = bench.main(["--netlist", str(netlist), "--cell", cell, "--corner", "tt", "--freq", "25",
                     "--cycles", "16", "--out", str(out), "--workdir", str(work / "bench")])
    return rc, json.loads(out.read_text())["benches"][0]


def test_drive_passes_at_design_load(extracted, tmp_path):
    cell, text = extracted
    rc, result = _run(cell, text, tmp_path)
    assert rc == 0 and result["function_pass"] and result["bootstrap_pass"], result
    assert result["cycles_checked"] >= 12


@pytest.mark.damaged_copy('drive-2/4 cells with one pass finger', 'function at design load')
def test_one_finger_fails_at_design_load(extracted, tmp_path):
    cell, text = extracted
    rc, result = _run(cell, _one_finger(text, cell), tmp_path)
    assert rc == 1 and not result["pass"]
    assert not result["function_pass"], "one finger must lose the swing at the design load"
