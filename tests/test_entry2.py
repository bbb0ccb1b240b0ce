"""ENTRY_2 (ENTRY_1 with two-finger transmission gates and pull-downs).

- The good layout (the build's: build/gds, extracted into build/ext by `make signoff`) passes LVS against
  the schematic written from the circuit and the function bench on its extracted (R+C) netlist; a damaged copy made
  here from the good GDS, with the OUT and OUTB pin labels swapped (the two rails exchanged), must fail
  both.
- Drive: on the selected rail under the load the cell is sized for (cell.toml drive_load_fF), ENTRY_2's
  delay from phi0 is at most 3/4 of ENTRY_1's at the same load (measured: 0.41 vs 0.71 ns at tt,
  20 fF); ENTRY_1 put in ENTRY_2's place (one finger, the damaged input) must fail that check.
"""
from __future__ import annotations

import re
from pathlib import Path

import gdstk
import pytest

from yoboot import library
from yoboot.charact import ngspice_env, static_bench
from yoboot.charact.corners import corner as corner_cfg, model_lib
from yoboot.charact.static_run import CYCLES
from yoboot.signoff.lvs import lvs

from damage import built_static_bench, damaged_extracted, good_pex, lvs_of

CELL = "ENTRY_2"


def swap_out_outb(cell: gdstk.Cell) -> None:
    """Exchange the texts of the OUT and OUTB pin labels."""
    labels = {lb.text: lb for lb in cell.labels if lb.text in ("OUT", "OUTB")}
    assert set(labels) == {"OUT", "OUTB"}
    labels["OUT"].text, labels["OUTB"].text = "OUTB", "OUT"


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    """The build's ENTRY_2 GDS with OUT and OUTB swapped, extracted once for LVS and the function bench."""
    return damaged_extracted(CELL, swap_out_outb, tmp_path_factory.mktemp("entry2_swap"))


@pytest.mark.damaged_copy('ENTRY_2: OUT and OUTB swapped', 'LVS')
def test_entry2_lvs_good_and_swapped(swapped, tmp_path):
    good = library.BUILD / "ext" / f"{CELL}.lvs.spice"
    assert lvs(CELL, good, library.schematic(CELL), tmp_path / "good.report")
    assert not lvs_of(CELL, swapped, tmp_path / "swap")


@pytest.mark.damaged_copy('ENTRY_2: OUT and OUTB swapped', 'extracted function')
def test_entry2_function_good_and_swapped(swapped, tmp_path):
    # the good cell's bench is the build's (`make charact`: its extracted netlist, tt, 25 MHz, CYCLES)
    ok = built_static_bench(CELL)
    assert ok["pass"], ok["mismatches"]
    res = static_bench.function(CELL, swapped["pex"], "tt_025C_1v80", 25.0, tmp_path / "swap", cycles=CYCLES)
    assert res["samples_checked"] == ok["samples_checked"], "the same bench as the build's"
    assert not res["pass"]
    assert res["mismatches"]


# --- drive under a large load ------------------------------------------------------------------

def out_delay_ns(cell: str, netlist: Path, corner: str, load_fF: float, work: Path, ramp_ns: float = 10.0) -> float:
    """phi0 50 % -> OUT 50 % on the second cycle (the first sets the latch), D = 1, both rails
    loaded with load_fF; phi0/phi1 trapezoids as the static timing bench (ramp = a quarter period)."""
    cfg = corner_cfg(corner)
    vdd = cfg["vdd"]
    work.mkdir(parents=True, exist_ok=True)
    supply = {"VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}
    nodes = [supply.get(p, p.lower()) for p in static_bench.subckt_ports(netlist, cell)]
    deck = (f"* {cell} OUT delay at {load_fF} fF\n.lib {model_lib()} {cfg['section']}\n"
            f".include {Path(netlist).resolve()}\n.temp {cfg['temp']}\nVvdd vpwr 0 {vdd}\n"
            f"VCLK0 phi0 0 PULSE(0 {vdd} 0 {ramp_ns}n {ramp_ns}n {ramp_ns}n {4 * ramp_ns}n)\n"
            f"VCLK1 phi1 0 PULSE(0 {vdd} {ramp_ns}n {ramp_ns}n {ramp_ns}n {ramp_ns}n {4 * ramp_ns}n)\n"
            f"VD d 0 {vdd}\nCLO out 0 {load_fF}f\nCLOB outb 0 {load_fF}f\nXDUT {' '.join(nodes)} {cell}\n"
            f".control\ntran {ramp_ns / 200}n {8 * ramp_ns}n\n"
            f"meas tran dly trig v(phi0) val={vdd / 2} rise=2 targ v(out) val={vdd / 2} rise=2\n.endc\n.end\n")
    rc, log = ngspice_env.run_batch(deck, work / "delay.cir", "*.raw")
    m = re.search(r"^dly\s+=\s+([-+0-9.eE]+)", log.read_text(), re.M)
    assert rc == 0 and m, f"delay not measured, see {log}"
    return float(m.group(1)) * 1e9


DRIVE_GAIN = 0.75


def drive_holds(delay_ns: float, ref_delay_ns: float) -> bool:
    """A cell's OUT delay at its drive load is at most DRIVE_GAIN times ENTRY_1's at the same load (tt)."""
    return delay_ns <= DRIVE_GAIN * ref_delay_ns


@pytest.mark.damaged_copy("ENTRY_1 in ENTRY_2's place", 'drive at 20/50 fF')
def test_entry2_drive_against_entry1(tmp_path):
    load = library.facts(CELL)["drive_load_fF"]
    # the build's extracted netlists; ENTRY_1's delay is simulated once: it is both the reference and the
    # damaged input (ENTRY_1 in ENTRY_2's place, the same deck)
    e2 = out_delay_ns(CELL, good_pex(CELL), "tt_025C_1v80", load, tmp_path / CELL)
    e1 = out_delay_ns("ENTRY_1", good_pex("ENTRY_1"), "tt_025C_1v80", load, tmp_path / "ENTRY_1")
    assert drive_holds(e2, e1)
    # ENTRY_1 (one finger) at the same load is the damaged input: it must not hold
    assert not drive_holds(e1, e1)
