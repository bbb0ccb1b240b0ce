"""Supply / clock-shape sweep (yoboot.sweep) on the characterisation bench.

A small sweep (tt, 1.8 V, trapezoid) of the good BN_BUF_1 must work and name 1.8 V its lowest
working supply; a copy of the extracted BN_BUF_1 whose OUT-side pass devices have their gate tied to
VGND (no bootstrap, OUT never driven high) must come out not working and flagged at the sign-off
point, in the results and in the table.  Sinusoidal clock sources are checked for the shape the
bench assumes (peak where the trapezoid's plateau is centred).
"""
from __future__ import annotations

import re

import numpy as np
import pytest

from yoboot import library
from yoboot.charact.stimulus import phase_pulse_pwl
from yoboot.sweep import run as sweep


def _pass_gate_tied_low(text: str) -> str:
    """Pass devices (L = 1) gated by BOOT get their gate on VGND."""
    out, n = [], 0
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].upper().startswith("X") and len(tok) > 5 and re.fullmatch(r"BOOT(\.t\d+)?", tok[2]) \
                and re.search(r"\bl=1(\.0+)?\b", line, re.I):
            tok[2] = "VGND"
            line, n = " ".join(tok), n + 1
        out.append(line)
    assert n >= 2, "no BOOT-gated pass device found in the extracted netlist"
    return "\n".join(out) + "\n"


def _run(netlist, work):
    job = ("BN_BUF_1", str(netlist), str(library.cell_dir("BN_BUF_1") / "BN_BUF_1.v"))
    return sweep.sweep([job], ["tt_025C_1v80"], [1.8], ["trapezoid"], work / "sweep", cycles=16)


@pytest.fixture(scope="module")
def extracted():
    p = library.BUILD / "ext" / "BN_BUF_1.pex.spice"
    assert p.exists(), "run `make signoff` first (build/ext/BN_BUF_1.pex.spice)"
    return p


def test_good_cell_works(extracted, tmp_path):
    res = _run(extracted, tmp_path)
    [row] = res["rows"]
    assert row["works"] and row["swing"] >= 0.9 and row["bootstrap_peak_min_V"] > 1.8
    assert res["lowest_working_V"]["BN_BUF_1"]["tt_025C_1v80"]["trapezoid"] == 1.8
    assert not res["flags"]


@pytest.mark.damaged_copy('BN_BUF_1 pass gate tied low', 'sweep verdict')
def test_pass_gate_tied_low_is_flagged(extracted, tmp_path):
    damaged = tmp_path / "BN_BUF_1_gate_low.spice"
    damaged.write_text(_pass_gate_tied_low(extracted.read_text()))
    res = _run(damaged, tmp_path)
    [row] = res["rows"]
    assert not row["works"] and row["swing"] < 0.9
    assert res["lowest_working_V"]["BN_BUF_1"]["tt_025C_1v80"]["trapezoid"] is None
    assert res["flags"] == ["BN_BUF_1@tt_025C_1v80 1.8 V"]
    md = sweep.table(res)
    assert "FLAGGED" in md and "| BN_BUF_1 | 1.80 | NO" in md


def test_lowest_working_needs_every_higher_supply():
    rows = [{"cell": "X", "corner": "tt", "shape": "trapezoid", "vdd": v, "works": w}
            for v, w in ((1.35, True), (1.5, False), (1.65, True), (1.8, True), (1.95, True))]
    assert sweep.lowest_working(rows, "X", "tt", "trapezoid") == 1.65
    rows[-1]["works"] = False
    assert sweep.lowest_working(rows, "X", "tt", "trapezoid") is None


def test_supply_grid():
    assert sweep.supply_grid("1.2:1.95:0.15") == [1.2, 1.35, 1.5, 1.65, 1.8, 1.95]
    with pytest.raises(ValueError):
        sweep.supply_grid("1.2:1.9:0.15")


def test_sine_clock_shape():
    period, vdd = 40e-9, 1.8
    for phase in range(4):
        pts = np.array(phase_pulse_pwl([1, 1, 1], period, phase, vdd, shape="sine").split(), float).reshape(-1, 2)
        t, v = pts[:, 0], pts[:, 1]
        centre = period + phase * period / 4 + 1.5 * period / 4   # plateau centre of cycle 1
        assert np.interp(centre, t, v) == pytest.approx(vdd, rel=1e-3)
        assert np.interp(centre + period / 2, t, v) == pytest.approx(0, abs=1e-3)
        assert np.interp(centre + period / 4, t, v) == pytest.approx(vdd / 2, rel=1e-2)
        assert np.all(np.diff(t) > 0)
    # a 0 bit is a cycle at 0 V
    pts = np.array(phase_pulse_pwl([1, 0, 1], period, 2, vdd, shape="sine").split(), float).reshape(-1, 2)
    assert np.interp(period + 2 * period / 4 + 1.5 * period / 4, pts[:, 0], pts[:, 1]) == 0


def test_refinement_fills_the_step_below_the_lowest_working_supply():
    grid = [1.5, 1.65, 1.8, 1.95]
    rows = [{"cell": c, "corner": "tt", "shape": "trapezoid", "vdd": v, "works": v >= lw}
            for c, lw in (("A", 1.8), ("B", 1.65)) for v in grid]
    assert sweep.refinement(rows, ["A", "B"], ["tt"], ["trapezoid"], grid, 2) == \
        {"tt": [1.55, 1.6, 1.7, 1.75]}
    # a cell working down to the lowest grid supply, or nowhere, adds nothing
    rows = [dict(r, works=True) for r in rows if r["cell"] == "A"]
    assert sweep.refinement(rows, ["A"], ["tt"], ["trapezoid"], grid, 2) == {"tt": []}
