"""Equation 4 measurements (yoboot.adder.eq4), each shown to move on a damaged input:

* Cg of BN_BUF_1's BOOT pass device from the extracted netlist lies between 50 % and 100 % of
  W*L*Cox; a copy with the pass fingers' width doubled gives ~2x Cg (1.8..2.2) and a bootstrap
  node larger by about the added gate; a copy whose pass gates sit on VGND has no pass device of
  BOOT at all (refused, not measured as something else).
* Vtn of the isolation device (nfet_01v8_lvt 0.42/0.15) by constant current and by max-gm agree
  within 80 mV and rise with source bias; the same sweep on nfet_01v8 (the wrong device type) or
  at L = 0.5 (the wrong drawn length) gives a different threshold.
* The precharge level and energy of the bench on BN_BUF_1 (yoboot.charact.bench on the extracted
  netlist): the level lies near the self-consistent Vdd - Vt(Vs); with the pass gate tied low the
  bench fails.
* Eq. 4 itself on round numbers.
"""
from __future__ import annotations

import re

import pytest

from yoboot import library
from yoboot.adder import eq4

CELL = "BN_BUF_1"
LVT, REG = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8"


@pytest.fixture(scope="module")
def extracted():
    p = library.BUILD / "ext" / f"{CELL}.pex.spice"
    assert p.exists(), f"run `make signoff` first ({p})"
    return p


def _edit_pass(text: str, edit) -> str:
    """Apply edit(tokens) to the X-lines whose gate is BOOT and whose channel touches phi0."""
    out, n = [], 0
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].upper().startswith("X") and len(tok) > 5 and re.fullmatch(r"BOOT(\.t\d+)?", tok[2]) \
                and any(re.fullmatch(r"phi0(\.t\d+)?", t) for t in (tok[1], tok[3])):
            tok = edit(tok)
            line, n = " ".join(tok), n + 1
        out.append(line)
    assert n >= 2, "no BOOT pass fingers in the extracted netlist"
    return "\n".join(out) + "\n"


def _double_width(tok):
    return [re.sub(r"^w=([\d.]+)$", lambda m: f"w={2 * float(m.group(1)):g}", t, flags=re.I) for t in tok]


def _gate_low(tok):
    tok[2] = "VGND"
    return tok


def _cg_and_node(netlist, work):
    _, mos, _ = eq4.read_mosfets(netlist, CELL)
    devs = eq4.pass_devices(mos, "BOOT")
    cg = eq4.measure_cg({"x": (devs, [1.2])}, work / "cg")["x"][1.2]
    node = eq4.measure_node(netlist, CELL, ["BOOT", "BOOTB"], {"BOOT": 1.2, "BOOTB": 1.2}, work / "node")
    return devs, cg, node


def test_cg_from_extracted_netlist_and_doubled_width(extracted, tmp_path):
    devs, cg, node = _cg_and_node(extracted, tmp_path / "good")
    c_ox, _ = eq4.cox()
    wlcox = sum(m.w * m.l for m in devs) * 1e-12 * c_ox
    assert 0.5 * wlcox < cg < wlcox, (cg, wlcox)
    # the node carries the gate plus wiring and junctions; the two sides are drawn alike
    assert cg < node["BOOT"] < cg + 10e-15
    assert node["BOOTB"] == pytest.approx(node["BOOT"], rel=0.1)

    damaged = tmp_path / "wide" / f"{CELL}.pex.spice"
    damaged.parent.mkdir(parents=True, exist_ok=True)
    damaged.write_text(_edit_pass(extracted.read_text(), _double_width))
    _, cg2, node2 = _cg_and_node(damaged, tmp_path / "wide")
    assert 1.8 < cg2 / cg < 2.2, (cg, cg2)
    assert node2["BOOT"] - node["BOOT"] == pytest.approx(cg2 - cg, rel=0.25)
    assert node2["BOOTB"] == pytest.approx(node["BOOTB"], rel=0.02)   # untouched side


@pytest.mark.damaged_copy('pass gate moved off BOOT', 'Eq. 4 Cg extraction')
def test_pass_gate_not_on_boot_is_refused(extracted, tmp_path):
    damaged = tmp_path / f"{CELL}.pex.spice"
    damaged.write_text(_edit_pass(extracted.read_text(), _gate_low))
    _, mos, _ = eq4.read_mosfets(damaged, CELL)
    with pytest.raises(eq4.Eq4Error):
        eq4.pass_devices(mos, "BOOT")
    assert len(eq4.pass_devices(mos, "BOOTB")) == 2


def test_isolation_devices_from_schematic():
    _, sch, _ = eq4.read_mosfets(library.schematic(CELL), CELL)
    iso = eq4.isolation_devices(sch, ["BOOT"])
    assert sorted(m.name for m in iso) == ["XM2", "XM4"]
    assert {(m.model, m.w, m.l) for m in iso} == {(LVT, 0.42, 0.15)}


def test_vtn_methods_bias_and_wrong_device(tmp_path):
    vt = eq4.measure_vt({"lvt": (LVT, 0.42, 0.15, 0.0), "lvt_vsb": (LVT, 0.42, 0.15, 1.1),
                         "reg": (REG, 0.42, 0.15, 0.0), "long": (LVT, 0.42, 0.5, 0.0)}, tmp_path)
    lvt = vt["lvt"]
    assert 0.2 < lvt["cc"] < 0.8 and abs(lvt["cc"] - lvt["gm"]) < 0.08, lvt
    assert vt["lvt_vsb"]["cc"] > lvt["cc"] + 0.03           # body effect
    assert abs(vt["reg"]["cc"] - lvt["cc"]) > 0.05          # wrong device type
    assert abs(vt["long"]["cc"] - lvt["cc"]) > 0.02         # wrong drawn length


def test_self_consistent_level():
    # Vt rising 0.5 -> 0.7 V over Vsb 0..1.6: Vs = 1.8 - Vt(Vs) at Vs = 1.2 (Vt 0.6 at 0.8 ... 0.65 at 1.2)
    grid = [(v / 10, 0.5 + 0.125 * v / 10) for v in range(17)]
    vs = eq4.self_consistent_vsb(grid, 1.8)
    assert vs == pytest.approx(1.8 - (0.5 + 0.125 * vs), abs=1e-6)
    with pytest.raises(eq4.Eq4Error):
        eq4.self_consistent_vsb([(0.0, 2.0), (1.0, 2.0)], 1.8)


def test_eq4_formula():
    assert eq4.eq4(10e-15, 0.5, 1.8) == pytest.approx(0.5 * 10e-15 * 0.5 * 2.3)


@pytest.mark.damaged_copy('BN_BUF_1 pass gate tied low', 'Eq. 4 bench')
def test_bench_precharge_level_and_damaged_pass_gate(extracted, tmp_path):
    good = eq4.energy_bench([CELL], {CELL: extracted}, tmp_path / "bench_good")[CELL]
    assert good["pass"]
    for node in ("BOOT", "BOOTB"):
        assert 0.9 < good["precharge_V"][node] < 1.6, good
    assert 0 < good["energy_fJ"]["total"] < 100 and 0 < good["output_change_rate"] <= 1

    damaged = tmp_path / "gate_low" / f"{CELL}.pex.spice"
    damaged.parent.mkdir(parents=True, exist_ok=True)
    damaged.write_text(_edit_pass(extracted.read_text(), _gate_low))
    bad = eq4.energy_bench([CELL], {CELL: damaged}, tmp_path / "bench_bad")[CELL]
    assert not bad["pass"]
