"""Function check of the characterisation bench on BN_BUF_1 (tt, 25 MHz).

The good schematic must pass; a copy with IN and INB exchanged on every device terminal (an
inverter where a buffer is expected) must be reported as a function mismatch with a non-zero exit.
The bench instantiates by port name, so swapping the names on the .subckt line alone would change
nothing; the damage is made in the device lines.
"""
import json
import re
import tomllib
from pathlib import Path

import pytest

from yoboot.charact.bench import main

REPO = Path(__file__).resolve().parents[1]
CELL_NETLIST = REPO / "cells" / "BN_BUF_1" / "BN_BUF_1.spice"


def _run(netlist, work):
    out = work / "result.json"
    rc = main(["--netlist", str(netlist), "--cell", "BN_BUF_1", "--corner", "tt", "--freq", "25",
               "--cycles", "16", "--out", str(out), "--workdir", str(work / "bench")])
    return rc, json.loads(out.read_text())


def test_good_cell_passes(tmp_path):
    rc, result = _run(CELL_NETLIST, tmp_path)
    bench = result["benches"][0]
    assert rc == 0
    assert bench["function_pass"] and bench["cycles_checked"] >= 14
    assert bench["bootstrap_peak_min_V"] > result["vdd"]
    assert result["model_lib_loads"] == 1
    # gate oxide (issue 14): the three rated figures, each from a device judged by its own threshold
    # (ngspice's vth of the instance, read back from the transient), gate_oxide_max_V their largest
    ox = bench["gate_oxide"]
    figs = {k: ox[f"{k}_max_V"] for k in ("vgs_on", "vgd_on", "vgb_off")}
    assert bench["gate_oxide_max_V"] == max(figs.values())
    for k, v in figs.items():
        w = ox["worst"][k]
        assert v is not None and w["device"] in {"XM1A", "XM1B", "XM6A", "XM6B", "XM2", "XM3", "XM4", "XM5",
                                                 "XM7", "XM8", "XM9", "XM10"}
        assert 0.3 < w["vth_V"] < 1.2 and (w["overdrive_V"] > 0) == (w["state"] == "on")
        assert abs(w["V"]) == pytest.approx(v, abs=1e-3)
    # the highest gate in the cell is a bootstrap node: no figure exceeds its peak by more than a
    # terminal's undershoot below ground (a floating '0' output is coupled to about -0.3 V)
    assert max(figs.values()) <= bench["bootstrap_peak_max_V"] + 0.35


@pytest.mark.damaged_copy('BN_BUF_1: IN and INB exchanged on every device', 'function bench')
def test_swapped_inputs_fail(tmp_path):
    text = CELL_NETLIST.read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("X"):
            line = re.sub(r"\b(IN|INB)\b", lambda m: {"IN": "INB", "INB": "IN"}[m.group(1)], line)
        lines.append(line)
    damaged_text = "\n".join(lines) + "\n"
    assert damaged_text != text, "schematic has no IN/INB device terminals to swap"
    damaged = tmp_path / "BN_BUF_1_swapped.spice"
    damaged.write_text(damaged_text)
    rc, result = _run(damaged, tmp_path)
    bench = result["benches"][0]
    assert rc == 1
    assert not bench["function_pass"] and bench["mismatches"]


def test_missing_subckt_is_rejected(tmp_path):
    bogus = tmp_path / "empty.spice"
    bogus.write_text("* no subckt here\n")
    assert main(["--netlist", str(bogus), "--cell", "BN_BUF_1", "--out",
                 str(tmp_path / "x.json"), "--workdir", str(tmp_path / "bench")]) == 2


# --- a multi-input cell from outside cells/ (facts passed explicitly) -----------------------

AND2_CASE = REPO / "tests" / "cases" / "BNT_AND2"


def _run_and2(netlist, work):
    out = work / "result.json"
    rc = main(["--netlist", str(netlist), "--cell", "BNT_AND2", "--model", str(AND2_CASE / "BNT_AND2.v"),
               "--facts", str(AND2_CASE / "cell.toml"), "--corner", "tt", "--freq", "25",
               "--cycles", "24", "--out", str(out), "--workdir", str(work / "bench")])
    return rc, json.loads(out.read_text())


def test_and2_case_passes(tmp_path):
    rc, result = _run_and2(AND2_CASE / "BNT_AND2.spice", tmp_path)
    bench = result["benches"][0]
    assert rc == 0, bench["mismatches"]
    assert bench["function_pass"] and bench["bootstrap_peak_min_V"] > result["vdd"]
    stim = result["stimulus"]["BNT_AND2"]
    assert stim["inputs"] == ["A", "B"] and stim["input_combinations"] == 4 and stim["output_pairs"] == 4


@pytest.mark.damaged_copy('AND2 test case: input B ignored', 'function bench')
def test_and2_case_with_b_ignored_fails(tmp_path):
    """Both series precharge devices of BOOT gated by A: BOOT is precharged for A=1, B=0 while
    AN||BN discharges it, and is left between the rails."""
    text = (AND2_CASE / "BNT_AND2.spice").read_text()
    damaged_text = re.sub(r"^(XPB n1 )B( n2 )", r"\1A\2", text, flags=re.M)
    assert damaged_text != text
    damaged = tmp_path / "BNT_AND2_b_ignored.spice"
    damaged.write_text(damaged_text)
    rc, result = _run_and2(damaged, tmp_path)
    bench = result["benches"][0]
    assert rc == 1
    assert not bench["function_pass"] and bench["mismatches"]


def test_stimulus_coverage_is_enforced():
    from yoboot.charact import cellspec
    from yoboot.charact.bench import BenchError, cycles_covering
    spec = cellspec.from_facts("OR2", {**tomllib.loads((AND2_CASE / "cell.toml").read_text()), "logic": "A|B"})
    assert cycles_covering([spec]) == 32          # 24 cycles never show OUT 0 -> 0 for A|B
    with pytest.raises(BenchError, match="covers"):
        cycles_covering([spec], candidates=(24,))
    from yoboot.charact.stimulus import CoverageError, require_coverage
    vectors = [(0, 0), (0, 1), (1, 0), (0, 0), (1, 0)]
    and_out = [a & b for a, b in vectors]
    with pytest.raises(CoverageError, match=r"\(1, 1\)"):   # A=B=1 never applied, OUT never 1
        require_coverage(vectors, and_out, 2)
    full = vectors + [(1, 1), (1, 1), (0, 0)]
    require_coverage(full, [a & b for a, b in full], 2)


def test_logic_expressions():
    from yoboot.charact.cellspec import CellSpecError, evaluate
    v = {"A": 1, "B": 0, "C": 1}
    assert evaluate("(A&B)|C", v) == 1 and evaluate("A&B|C", v) == 1 and evaluate("A^B^C", v) == 0
    assert evaluate("!A|B", v) == 0 and evaluate("!(A&B)", v) == 1
    with pytest.raises(CellSpecError):
        evaluate("A&D", v)
    with pytest.raises(CellSpecError):
        evaluate("A&&B", v)
