"""The adder's carry-chain bench (yoboot.adder.chain): eight carry cells in a ripple chain, each rail
loaded as in the routed adder, every carry flipping each cycle.

- On the schematics (BN_MAJ3_1 carries, BN_XOR3_1 sums, 7 fF per rail, tt, 25 MHz) the chain adds:
  every carry and sum rail reads its level in every checked cycle.
- The same chain with 2 fF more on each bootstrap node of BN_MAJ3_1 (a weaker bootstrap, as the
  extracted cell has) must fail: each stage delivers a slightly lower carry, the next one precharges
  lower, and the levels collapse a few stages on (the extracted adder's failure mode).
- The routed adder's rail capacitances are read along the carry chain (bit 0's carry, then each carry
  cell whose C is the previous carry); a netlist whose chain is broken yields a shorter chain.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from yoboot.adder import chain

ROOT = Path(__file__).resolve().parents[1]
MAJ3 = ROOT / "cells" / "BN_MAJ3_1" / "BN_MAJ3_1.spice"
XOR3 = ROOT / "cells" / "BN_XOR3_1" / "BN_XOR3_1.spice"
ROUTED_CASE = Path(__file__).with_name("cases") / "chain_routed.sim.spice"
CYCLES = 18     # the fewest the bench takes: warm-up, toggling carries, generate/kill, two LFSR cycles


def _boot_loaded(tmp: Path) -> Path:
    text, n = re.subn(r"^(\.ends BN_MAJ3_1)", "Cdamage1 BOOT VGND 2f\nCdamage2 BOOTB VGND 2f\n\\1",
                      MAJ3.read_text(), flags=re.M)
    assert n == 1
    out = tmp / "BN_MAJ3_1.spice"
    out.write_text(text)
    return out


def test_chain_passes_on_schematics_and_fails_with_a_weaker_bootstrap(tmp_path):
    cases = {"good": MAJ3, "damaged": _boot_loaded(tmp_path)}

    def one(item):
        name, netlist = item
        return name, chain.run_one(netlist, "BN_MAJ3_1", XOR3, 25.0, "tt", chain.WIRE_F, chain.STAGES,
                                   CYCLES, tmp_path / name)

    with ThreadPoolExecutor(2) as pool:
        res = dict(pool.map(one, cases.items()))
    good, bad = res["good"], res["damaged"]
    assert good["pass"], good["wrong_rails"]
    assert good["rails_checked"] == 4 * chain.STAGES * (CYCLES - chain.WARMUP)
    assert good["carry_high_min_V"] >= 0.9 * 1.8
    assert not bad["pass"]
    # the damage shows as a carry level sinking along the chain, not as a first-stage fault
    highs = [s["carry_high_min_V"] for s in bad["stages"]]
    assert highs[0] >= 0.9 * 1.8 and highs[-1] < 0.9 * 1.8


def test_routed_wire_follows_the_carry_chain(tmp_path):
    assert [(round(t * 1e15, 3), round(f * 1e15, 3)) for t, f in chain.routed_wire(ROUTED_CASE)] == \
        [(3.0, 1.25), (3.5, 4.0), (1.5, 0.75)]
    # the last carry cell reads another net on C: the chain stops after c2
    broken = tmp_path / "broken.sim.spice"
    broken.write_text(ROUTED_CASE.read_text().replace("a2 a2n b2 Y/C b2n", "a2 a2n b2 Z/C b2n"))
    assert len(chain.routed_wire(broken)) == 2


def test_data_toggles_every_carry_and_covers_generate_and_kill(tmp_path):
    items = chain.data(CYCLES)
    carries = [chain.carries(it) for it in items]
    toggling = range(chain.WARMUP, chain.WARMUP + chain.TOGGLE_CYCLES)
    for n in toggling:
        if n > chain.WARMUP:
            assert all(carries[n][j] != carries[n - 1][j] for j in range(chain.STAGES + 1))
    gen_kill = range(chain.WARMUP + chain.TOGGLE_CYCLES, chain.WARMUP + chain.TOGGLE_CYCLES + chain.GEN_KILL_CYCLES)
    assert {items[n]["a"][1] & items[n]["b"][1] for n in gen_kill} == {0, 1}
    with pytest.raises(chain.ChainError):
        chain.run(MAJ3, "BN_MAJ3_1", [25.0], cycles=CYCLES - 1, sum_netlist=XOR3, workdir=tmp_path)
