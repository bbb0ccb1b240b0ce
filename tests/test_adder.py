"""The proof block's own checks, fast enough for CI (the routed, extracted adder and its ngspice runs are
`make adder`): the adder netlist is a phase-correct pipeline, and the bench's function check and
energy integration read a waveform file right.  Each is shown failing on a damaged input."""
from __future__ import annotations

import numpy as np
import pytest

from yoboot.adder import bench, bncrl, stream
from yoboot.block import phases

VDD = 1.8


def _insts(b):
    return {i.name: (i.master, dict(i.pins)) for i in b.instances}


def test_adder_netlist_is_in_phase():
    b = bncrl.make_adder()
    assert phases.problems(b.inputs + b.outputs, _insts(b), b) == []
    masters = [i.master for i in b.instances]
    assert masters.count(bncrl.ENTRY) == 16 and masters.count(bncrl.CAPT) == 9
    assert masters.count(bncrl.FULL_SUM) == 7 and masters.count(bncrl.FULL_CARRY) == 7
    assert masters.count(bncrl.GATE) == 4


@pytest.mark.damaged_copy('adder: a carry from the wrong stage', 'phase check')
def test_phase_check_catches_a_carry_from_the_wrong_stage():
    b = bncrl.make_adder()
    insts = _insts(b)
    # bit 5's sum takes bit 3's carry (two stages early) instead of c5
    master, pins = insts["bit5_sum"]
    pins["C"], pins["CN"] = "c3_t", "c3_f"
    assert any("bit5_sum/C" in p for p in phases.problems(b.inputs + b.outputs, insts, b))


@pytest.mark.damaged_copy('adder: an ungated group', 'phase check')
def test_phase_check_catches_an_ungated_group():
    b = bncrl.make_adder()
    insts = _insts(b)
    insts["bit2_carry"][1]["phi2"] = "PHI1"      # stage 3's phi2 is PHI1 gated; PHI1 is phi2 of stage 3
    assert phases.problems(b.inputs + b.outputs, insts, b) == []   # ungated but in phase: allowed
    insts["bit2_carry"][1]["phi2"] = "PHI2"      # out of phase
    assert phases.problems(b.inputs + b.outputs, insts, b)


def _waveforms(tmp_path, pairs, mhz, flip=None):
    """A waveform file as ngspice's wrdata writes it: each sum bit ideal at its read times; sources
    drawing a known energy (phi0: 1 mA at 1.8 V during the first half of every cycle)."""
    period = 1e-6 / mhz
    t = np.linspace(0, (len(pairs) + bench.WARMUP + 3) * period, 20001)
    cols = {"time": t}
    sums = stream.expected(pairs)
    for k in range(stream.BITS + 1):
        v = np.zeros_like(t)
        for j, s in enumerate(sums):
            bit = (s >> k) & 1
            if flip == (j, k):
                bit ^= 1
            t0 = bench.read_time(j, k, period)
            v[(t >= t0 - 0.5 * period) & (t < t0 + 0.05 * period)] = bit * VDD
        cols[f"s{k}"] = v
    cols["phi0"] = np.full_like(t, VDD)
    cols["i(vphi0)"] = np.where((t % period) < period / 2, -1e-3, 0.0)
    path = tmp_path / "adder.dat"
    names = list(cols)
    np.savetxt(path, np.column_stack([cols[n] for n in names]), header=" ".join(names), comments="")
    return path


def test_bench_reads_sums_and_energy(tmp_path):
    pairs = stream.operands(6)
    r = bench.evaluate(_waveforms(tmp_path, pairs, 50), pairs, 50, True, VDD)
    assert r["function_pass"] and r["sums"] == stream.expected(pairs)
    # 1.8 V * 1 mA * 10 ns = 18 pJ per 20 ns cycle
    assert r["energy_fJ_per_addition"]["clocks"] == pytest.approx(18000, rel=0.01)


@pytest.mark.damaged_copy('adder: a wrong sum bit', 'adder bench')
def test_bench_catches_a_wrong_sum_bit(tmp_path):
    pairs = stream.operands(6)
    r = bench.evaluate(_waveforms(tmp_path, pairs, 50, flip=(3, 8)), pairs, 50, True, VDD)
    assert not r["function_pass"]
    assert r["wrong_bits"][0]["addition"] == 3 and r["wrong_bits"][0]["bit"] == 8


def test_operands_enter_skewed_by_a_quarter_cycle():
    period = 20e-9
    pwl = bench.operand_pwl([0, 1, 1, 0], period, 3, VDD).split()
    times = [float(x) for x in pwl[0::2]]
    # bit 3 of operand 1 is set T/8 before its entry cell's phi0 (PHI3) rises in cycle 1
    assert any(abs(t - ((1 + bench.WARMUP) * period + 3 * period / 4 - period / 8)) < 1e-15 for t in times)


def test_carry_out_is_read_on_its_own_stage():
    """s8 (the carry out) leaves bit 7's stage, the same as s7: read both at once."""
    period = 40e-9
    assert bench.read_time(3, 8, period) == bench.read_time(3, 7, period)
    assert bench.read_time(3, 7, period) - bench.read_time(3, 6, period) == pytest.approx(period / 4)


def test_cell_parasitics_join_by_port_name_and_refuse_a_missing_pin(tmp_path):
    """pex.with_cell_parasitics: the block's view of a cell (ports in any order, plus internal nodes
    the routing couples to) calls the cell's own extraction; a pin the extraction has and the block
    lacks is refused."""
    from yoboot.adder import pex
    ext = tmp_path / "ext"
    ext.mkdir()
    (ext / "CAPT_1.pex.spice").write_text(".subckt CAPT_1 IN INB Q VPWR VGND VPB VNB\nC1 IN q1 1f\n.ends\n")
    block = tmp_path / "b.spice"
    block.write_text(".subckt CAPT_1 Q IN INB VGND VPWR VNB VPB q1\n.ends\n"
                     ".subckt top a b c\nX1 c a b 0 vp 0 vp n CAPT_1\nC9 n a 1f\n.ends\n")
    text = pex.with_cell_parasitics(block, "top", ["CAPT_1"], ext, tmp_path / "o.spice").read_text()
    assert "Xpex IN INB Q VPWR VGND VPB VNB q1 CAPT_1__pex" in text
    block.write_text(".subckt CAPT_1 Q IN VGND VPWR VNB VPB\n.ends\n.subckt top a b\nX1 b a 0 vp 0 vp CAPT_1\n.ends\n")
    with pytest.raises(ValueError):
        pex.with_cell_parasitics(block, "top", ["CAPT_1"], ext, tmp_path / "o.spice")
