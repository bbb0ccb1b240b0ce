"""The R+C extraction presents each node with the capacitance of Magic's .ext, once.

Cases: BN_BUF_1 and BN_XOR2_1 through the cell extraction (magic_extract.tcl), and an abutment
array of BN_BUF_1 beside kit cells through the flattened extraction of the adder's static
reference (static_ref_pex.tcl: `equiv` aliases, a killed substrate node).  Damaged input: each
script with its .res.ext rewrite (yoboot_res_ext_caps) removed, i.e. extresist's own
capacitances, which add every coupling of a node again to the substrate and drop the substrate
capacitance and couplings of the nodes extresist kills; and a fixed netlist with one coupling
capacitor deleted.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from yoboot import library
from yoboot.extract import capcheck
from yoboot.extract.extract import HERE, extract
from yoboot.extract.nodecap import node_capacitance
from yoboot.signoff.drc import MAGICRC
from yoboot.qa import abutment_pairs

BUF = "BN_BUF_1"       # BOOT: the bootstrap node
XOR = "BN_XOR2_1"      # has nodes extresist kills that carry substrate capacitance
CELL_TCL = HERE / "magic_extract.tcl"
FLAT_TCL = HERE.parent / "adder" / "static_ref_pex.tcl"
FIX_LINE = re.compile(r"^yoboot_res_ext_caps \$\w+\n", re.M)
ARRAY = abutment_pairs.DIAGONAL
SCRIPT_DIR = "[file dirname [file normalize [info script]]]"


def run_magic(tcl: Path, gds: Path, top: str, out_dir: Path, fixed: bool = True) -> Path:
    """The pex netlist of an extraction script; fixed=False: with its .res.ext rewrite line removed
    (a copy of the script in out_dir, sourcing its neighbours from the script's own folder)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    if not fixed:
        script = tcl.read_text()
        assert len(FIX_LINE.findall(script)) == 1 and SCRIPT_DIR in script
        damaged = FIX_LINE.sub("", script).replace(SCRIPT_DIR, "{" + str(tcl.parent) + "}")
        tcl = out_dir / f"unfixed_{tcl.name}"
        tcl.write_text(damaged)
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl),
                        str(gds), top, str(out_dir)], capture_output=True, text=True)
    assert "YOBOOT_EXTRACT_DONE" in p.stdout, p.stdout[-2000:]
    return out_dir / f"{top}.pex.spice"


def abutment_array_gds(out: Path) -> Path:
    """BN_BUF_1 between a kit tap and inv_1 and a kit tap, a kit and2_1 diagonally across a flipped
    row (qa.abutment_pairs' diagonal placement)."""
    return abutment_pairs.diagonal_layout(library.gds(BUF), out)


@pytest.fixture(scope="module")
def nets(tmp_path_factory):
    root = tmp_path_factory.mktemp("extract_caps")
    out = {}
    for cell in (BUF, XOR):
        fixed = extract(cell, gds=library.gds(cell), out_dir=root / cell / "fixed")
        out[cell] = {"ext": root / cell / "fixed" / f"{cell}.ext", "pex": fixed["pex"], "lvs": fixed["lvs"],
                     "unfixed": run_magic(CELL_TCL, library.gds(cell), cell, root / cell / "unfixed", fixed=False),
                     "unfixed_ext": root / cell / "unfixed" / f"{cell}.ext",
                     "unfixed_lvs": root / cell / "unfixed" / f"{cell}.lvs.spice"}
    return out


@pytest.fixture(scope="module")
def flat(tmp_path_factory):
    root = tmp_path_factory.mktemp("extract_caps_flat")
    gds = abutment_array_gds(root / f"{ARRAY}.gds")
    return {k: run_magic(FLAT_TCL, gds, ARRAY, root / k, fixed=(k == "fixed")) for k in ("fixed", "unfixed")}


def balance(ext: Path, netlist: Path, cell: str) -> capcheck.Balance:
    return capcheck.balance(capcheck.read_ext(ext), capcheck.read_netlist(netlist, cell))


@pytest.mark.parametrize("cell", [BUF, XOR])
def test_pex_capacitance_equals_ext(nets, cell):
    n = nets[cell]
    assert balance(n["ext"], n["pex"], cell).mismatches() == []


def test_flattened_extraction_capacitance_equals_ext(flat):
    """Static-reference flow: flattened, `equiv` aliases, the substrate node itself split."""
    for k, must_match in (("fixed", True), ("unfixed", False)):
        pex = flat[k]
        bad = balance(pex.parent / f"{ARRAY}.ext", pex, ARRAY).mismatches()
        assert (bad == []) == must_match, (k, bad[:5])


def test_unfixed_extraction_doubles_boot_couplings(nets):
    n = nets[BUF]
    bal = balance(n["unfixed_ext"], n["unfixed"], BUF)
    assert any(m.startswith("BOOT:") for m in bal.mismatches())
    couplings = sum(v for k, v in bal.coup_ext.items() if "BOOT" in k)
    # the signature of the double count: substrate in the netlist = .ext substrate + all couplings
    assert bal.ground_net["BOOT"] == pytest.approx(bal.ground_ext["BOOT"] + couplings, rel=1e-3)


def test_unfixed_extraction_drops_killed_nodes_substrate(nets):
    n = nets[XOR]
    res = (n["unfixed"].parent / f"{XOR}.res.ext").read_text()
    killed = re.findall(r'^killnode "([^"]+)"', res, re.M)
    bal = balance(n["unfixed_ext"], n["unfixed"], XOR)
    loaded = [k for k in killed if bal.ground_ext.get(k, 0.0) > 10.0]
    assert loaded, "no killed node with substrate capacitance in the case"
    fixed = balance(n["ext"], n["pex"], XOR)
    for k in loaded:
        coup = sum(v for key, v in bal.coup_ext.items() if k in key)
        assert bal.ground_net[k] == pytest.approx(coup, rel=1e-3)          # couplings only, grounded
        assert fixed.ground_net[k] == pytest.approx(fixed.ground_ext[k], rel=1e-3)


@pytest.mark.parametrize("cell", [BUF, XOR])
def test_fix_keeps_devices_resistors_and_lvs_netlist(nets, cell):
    n = nets[cell]
    pick = lambda p, c: sorted(l for l in p.read_text().splitlines() if l[:1] == c)
    assert pick(n["pex"], "R") == pick(n["unfixed"], "R") and pick(n["pex"], "R")
    assert pick(n["pex"], "X") == pick(n["unfixed"], "X")
    assert n["lvs"].read_text() == n["unfixed_lvs"].read_text()


def test_boot_capacitance_in_ngspice(nets):
    """ngspice sees on BOOT what the .ext holds (substrate + couplings), not the doubled sum."""
    n = nets[BUF]
    bal = balance(n["ext"], n["pex"], BUF)
    want = bal.node_total("BOOT", "ext") * 1e-18
    assert node_capacitance(n["pex"], BUF, "BOOT") == pytest.approx(want, rel=0.01)
    assert node_capacitance(n["unfixed"], BUF, "BOOT") > 1.5 * want


def test_capcheck_catches_a_missing_coupling(nets, tmp_path):
    n = nets[BUF]
    text = n["pex"].read_text()
    line = next(l for l in text.splitlines()
                if l.startswith("C") and " BOOT " in f" {l} " and "phi0" in l)
    damaged = tmp_path / f"{BUF}.pex.spice"
    damaged.write_text(text.replace(line + "\n", ""))
    bad = balance(n["ext"], damaged, BUF).mismatches()
    assert len(bad) == 1 and "BOOT" in bad[0] and "phi0" in bad[0]


def test_capacitor_lines_are_written_one_way():
    """Magic writes a coupling's two nodes either way round and its lines in a run-dependent order; the
    extraction writes one text for both (the fingerprints of the search answers read it)."""
    from yoboot.extract.extract import sorted_capacitors
    a = "X0 d g s b m\nC0 IN VGND 0.04565f\nC1 VGND Q 0.15243f\nC2 IN a_1 0\n.ends"
    b = "X0 d g s b m\nC0 a_1 IN 0\nC1 Q VGND 0.15243f\nC2 VGND IN 0.04565f\n.ends"
    assert sorted_capacitors(a) == sorted_capacitors(b)
    assert "C1 IN a_1 0" in sorted_capacitors(a) and "C2 Q VGND 0.15243f" in sorted_capacitors(b)
