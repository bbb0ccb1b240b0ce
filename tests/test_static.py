"""Static interface cells: the PG2_1 damaged copy with GATE and phi2 (its CLK) exchanged inside the
cell (drawn and routed here from the layout source) must fail LVS against the schematic written from the circuit and
the function bench on its extracted netlist; the good cell (the build's: build/gds, extracted into
build/ext by `make signoff`) passes both (so neither check is vacuous)."""
from __future__ import annotations

import importlib.util
from pathlib import Path

import pytest

from yoboot import library
from yoboot.charact import static_bench
from yoboot.charact.static_run import CYCLES
from yoboot.extract.extract import extract
from yoboot.signoff.lvs import lvs

from damage import built_static_bench, good_pex

CELL = "PG2_1"


def _layout_module():
    src = library.cell_dir(CELL) / "layout.py"
    spec = importlib.util.spec_from_file_location("pg2_layout", src)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _build(tmp: Path, swap: bool) -> dict:
    from yoboot.layout.static import draw
    cv = draw(_layout_module().cell(swap_gate_clk=swap))
    gds = tmp / f"{CELL}.gds"
    cv.write(str(gds))
    return extract(CELL, gds=gds, out_dir=tmp)


@pytest.fixture(scope="module")
def good():
    """The build's PG2_1: build/gds/PG2_1.gds (the layout source's draw() as here, unswapped) as
    `make signoff` extracted it."""
    nets = {"lvs": library.BUILD / "ext" / f"{CELL}.lvs.spice", "pex": good_pex(CELL)}
    for p in (library.gds(CELL), *nets.values()):
        assert p.exists(), f"no {p}: run `make signoff` first"
    return nets


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    return _build(tmp_path_factory.mktemp("pg2_swapped"), swap=True)


@pytest.mark.damaged_copy('PG2_1: GATE and its clock phi2 swapped', 'LVS')
def test_pg2_lvs_good_and_swapped(good, swapped, tmp_path):
    assert lvs(CELL, good["lvs"], library.schematic(CELL), tmp_path / "good.report")
    assert not lvs(CELL, swapped["lvs"], library.schematic(CELL), tmp_path / "swapped.report")


@pytest.mark.damaged_copy('PG2_1: GATE and its clock phi2 swapped', 'extracted function')
def test_pg2_function_good_and_swapped(swapped, tmp_path):
    # the good cell's bench is the build's (`make charact`: its extracted netlist, tt, 25 MHz, CYCLES)
    ok = built_static_bench(CELL)
    assert ok["pass"], ok["mismatches"]
    bad = static_bench.function(CELL, swapped["pex"], "tt_025C_1v80", 25.0, tmp_path / "swapped", cycles=CYCLES)
    assert bad["samples_checked"] == ok["samples_checked"], "the same bench as the build's"
    assert not bad["pass"]
    assert bad["mismatches"]


# --- Liberty read-back: the static cells' setup/hold and clock-gating arcs are used by OpenSTA ---

import re
import subprocess

from yoboot.charact.corners import LIBERTY_CORNERS

CHAIN_V = """module entry_chain (d, gate, q, P0, P1, P2, P3);
  input d, gate, P0, P1, P2, P3;
  output q;
  wire a, ab, b, bb, g2;
  ENTRY_1 e (.D(d), .phi0(P3), .phi1(P0), .OUT(a), .OUTB(ab));
  PG2_1 cg (.GATE(gate), .phi2(P2), .phi3(P3), .GCLK(g2));
  BN_BUF_1 s0 (.IN(a), .INB(ab), .OUT(b), .OUTB(bb), .phi0(P0), .phi2(g2), .phi3(P3));
  CAPT_1 c (.IN(b), .INB(bb), .Q(q));
endmodule
"""

CHAIN_TCL = """read_liberty {lib}
read_verilog chain.v
link_design entry_chain
set r 10
foreach k {{0 1 2 3}} {{
  set rise [expr {{((($k + 1) % 4) + 0.5) * $r}}]
  create_clock -name P$k -period [expr 4*$r] -waveform [list $rise [expr $rise + 2*$r]] [get_ports P$k]
}}
set_clock_transition 6 [all_clocks]
set_input_delay 5 -clock P1 [get_ports {{d gate}}]
set_input_transition 0.1 [get_ports {{d gate}}]
report_checks -path_delay max -to [get_pins e/D] -digits 3
report_checks -path_delay min -to [get_pins e/D] -digits 3
report_checks -path_delay max -to [get_pins cg/GATE] -digits 3
"""


def _sta(lib_text: str, work: Path) -> str:
    work.mkdir(parents=True, exist_ok=True)
    (work / "yb.lib").write_text(lib_text)
    (work / "chain.v").write_text(CHAIN_V)
    (work / "chain.tcl").write_text(CHAIN_TCL.format(lib=(work / "yb.lib").resolve()))
    p = subprocess.run(["sta", "-exit", "-no_init", "-no_splash", "chain.tcl"], cwd=work,
                       capture_output=True, text=True)
    return p.stdout + p.stderr


@pytest.mark.parametrize("corner", LIBERTY_CORNERS)
@pytest.mark.damaged_copy('static Liberty: ENTRY_1 setup/hold groups removed', 'OpenSTA checks')
def test_static_liberty_arcs_in_sta(corner, tmp_path):
    lib = library.BUILD / "lib" / f"yoboot__{corner}.lib"
    text = lib.read_text()
    out = _sta(text, tmp_path / "good")
    assert not re.search(r"^(Error|Warning)", out, re.M), out
    # ENTRY_1: D checked against phi0 rising (setup and hold); PG2_1: a clock-gating check on GATE
    assert out.count("library setup time") >= 2 and "library hold time" in out, out
    assert "clock gating-check end-point" in out, out
    # damaged copy: the setup/hold groups of ENTRY_1's D removed -> no check on e/D any more
    cell = re.search(r"  cell \(ENTRY_1\) \{.*?\n  \}\n", text, re.S).group(0)
    stripped = re.sub(r"      timing \(\) \{\n        related_pin : \"phi0\";\n        timing_type : (setup|hold)_rising;"
                      r".*?\n      \}\n", "", cell, flags=re.S)
    assert stripped != cell
    bad = _sta(text.replace(cell, stripped), tmp_path / "damaged")
    assert bad.count("library setup time") < out.count("library setup time")


# --- abutment profile of cells with PMOS (qa.abutment): the kit's hvtp band and li1 VPWR rail ---

from yoboot import template as T
from yoboot.qa import abutment
import gdstk


def _edit_copy(tmp: Path, cell: str, edit) -> Path:
    lib = gdstk.read_gds(str(library.gds(cell)))
    edit(lib.top_level()[0])
    out = tmp / f"{cell}.gds"
    lib.write_gds(str(out))
    return out


@pytest.mark.damaged_copy("CAPT_1: hvtp band short of the kit's", 'abutment profile')
def test_static_cell_abutment_profile_and_damage(tmp_path):
    assert not any(abutment.check_cell(library.gds("CAPT_1"), "CAPT_1").values())
    hv = T.LAYERS["hvtp"]

    def narrow_hvtp(c):    # hvtp 0.05 short of the kit's band at the bottom
        c.filter([hv], True)
        c.add(gdstk.rectangle((0, T.HVTP_Y[0] + 0.05), (6.9, T.HVTP_Y[1]), layer=hv[0], datatype=hv[1]))

    res = abutment.check_cell(_edit_copy(tmp_path, "CAPT_1", narrow_hvtp), "CAPT_1")
    assert res["hvtp"], res
    li = T.LAYERS["li1"]

    def li_stub(c):        # li1 above LI_TOP_LIMIT that is not joined to the VPWR rail
        c.add(gdstk.rectangle((3.0, T.LI_TOP_LIMIT + 0.01), (3.17, T.LI_TOP_LIMIT + 0.08), layer=li[0], datatype=li[1]))

    (tmp_path / "b").mkdir()
    res = abutment.check_cell(_edit_copy(tmp_path / "b", "CAPT_1", li_stub), "CAPT_1")
    assert res["li1"], res
