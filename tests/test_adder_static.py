"""The static reference adder (yoboot.adder.static_ref): the routed, extracted block's registered
outputs against a+b, LVS against the routed netlist, the transistor count, the summary.

Damaged inputs shown failing: wrong expected sums (one bit flipped), the extracted netlist with its
nets s0 and s1 exchanged behind the ports (simulated), the LVS schematic with s0 and s1 swapped, a netlist with one
device removed (count).  Reads the block `make static-ref` builds (make test runs it first), and its
bench of the good adder (4 additions at 50 MHz) from the waves that run left.  Simulates one deck:
the good and the swapped adder side by side on the shortest stream, 2 additions at 50 MHz.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from yoboot import library
from yoboot.adder import stream
from yoboot.adder import static_ref_bench as bench
from yoboot.adder.static_ref import TOP
from yoboot.signoff.lvs import lvs

OUT = library.BUILD / "adder" / "static"
PEX = OUT / "pex" / f"{TOP}.pex.spice"
CASES = Path(__file__).parent / "cases"
PAIRS = stream.operands(4)          # the bench make static-ref runs (--count 4 --freqs 50)
FREQ_MHZ = 50
WAVES = OUT / "bench" / f"{FREQ_MHZ}MHz"
# the shortest stream (stream.operands needs 2): 255+255 = 510 has s0 = 0 and s1 = 1
SHORT = stream.operands(2)


@pytest.fixture(scope="module")
def built() -> Path:
    assert PEX.exists(), f"the routed static adder is not built ({PEX} missing): run make static-ref"
    return PEX


def _swap_nets(text: str, a: str, b: str, top: str = TOP) -> str:
    """`text` with nets a and b (and their resistor-split pieces a.t0, a.n1, ...) exchanged inside
    subckt `top`, its header left alone: the flop that drove port a now drives port b."""
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"(?im)^\.subckt {top} [^\n]*\n", text)
    assert m
    swap = {a: b, b: a}
    body = re.sub(rf"(?<![\w/.])({a}|{b})(?=[.\s]|$)", lambda x: swap[x.group(1)], text[m.end():], flags=re.M)
    return text[:m.end()] + body


@pytest.fixture(scope="module")
def good(built) -> dict:
    """The good adder's bench as make static-ref ran it (bench.read: the same deck, waves no older
    than the netlist)."""
    return bench.read(built, TOP, PAIRS, FREQ_MHZ, WAVES)


@pytest.fixture(scope="module")
def short(built, tmp_path_factory) -> dict[str, dict]:
    """The good adder and the copy with s0 and s1 exchanged in one ngspice run on SHORT."""
    work = tmp_path_factory.mktemp("adder_static")
    swapped = work / "swapped.pex.spice"
    # its top renamed: one deck cannot hold two subckts of the same name
    text = _swap_nets(built.read_text(), "s0", "s1")
    swapped.write_text(re.sub(rf"(?im)^(\.subckt\s+){TOP}\b", rf"\g<1>{TOP}_swapped", text, count=1))
    return bench.simulate_many({"good": (built, TOP), "swapped": (swapped, f"{TOP}_swapped")},
                               SHORT, FREQ_MHZ, work / "short")


def test_registered_outputs_equal_the_sums(good):
    assert bench.check(good, stream.expected(PAIRS)) == []


@pytest.mark.damaged_copy('static adder: a wrong expected sum', 'adder bench')
def test_wrong_expected_sum_fails(good):
    assert bench.check(good, stream.expected(PAIRS)) == []
    wrong = stream.expected(PAIRS)
    wrong[2] ^= 1 << 3
    errors = bench.check(good, wrong)
    assert len(errors) == 1 and errors[0].startswith(f"{PAIRS[2][0]}+{PAIRS[2][1]}")


@pytest.mark.damaged_copy('static adder: two output bits swapped', 'adder bench')
def test_swapped_output_bits_fail(short):
    sums = stream.expected(SHORT)
    # s0 and s1 differ in one sum of the stream only (510), so that addition alone must read wrong
    assert [s for s in sums if ((s >> 0) ^ (s >> 1)) & 1] == [510]
    assert bench.check(short["good"], sums) == []
    errors = bench.check(short["swapped"], sums)
    assert [e.split(":")[0] for e in errors] == ["255+255"], errors


def test_energy_is_summed_over_every_source(good):
    e = bench.energy(good)
    assert set(e["by_source_fj"]) == {"VPWR", "CLK", "inputs"}
    assert e["energy_fj"] == pytest.approx(sum(e["by_source_fj"].values()), abs=0.01)
    assert e["by_source_fj"]["VPWR"] > 0 and e["energy_cmos_drivers_fj"] >= e["by_source_fj"]["VPWR"]


@pytest.mark.damaged_copy('static adder: outputs swapped in the schematic', 'LVS')
def test_lvs_matches_and_fails_with_swapped_outputs(built, tmp_path):
    extracted, schematic = OUT / "ext" / f"{TOP}.lvs.spice", OUT / f"{TOP}.spice"
    assert lvs(TOP, extracted, schematic, tmp_path / "good.report")
    text = schematic.read_text()
    # swap which flop drives s0 and s1 (the ports stay): a different circuit
    swapped = re.sub(r"\b(s0|s1)\b(?=[^\n]*sky130_fd_sc_hd__dfxtp)",
                     lambda m: "s1" if m.group(1) == "s0" else "s0", text)
    assert swapped != text
    damaged = tmp_path / "swapped.spice"
    damaged.write_text(swapped)
    assert not lvs(TOP, extracted, damaged, tmp_path / "bad.report")


def test_transistor_count_walks_the_hierarchy(tmp_path):
    case = CASES / "adder_static_count.spice"
    assert bench.transistor_count(case, "top") == 7
    fewer = tmp_path / "fewer.spice"
    fewer.write_text(re.sub(r"^X2 .*\n", "", case.read_text(), flags=re.M))
    assert bench.transistor_count(fewer, "top") == 5


def test_summary(built):
    s = json.loads((OUT / "summary.json").read_text())
    assert {"area_um2", "die_um2", "transistors", "latency_cycles", "energy_fj", "function_pass",
            "drc_magic", "drc_klayout", "lvs", "runtime_s"} <= set(s)
    assert (s["drc_magic"], s["drc_klayout"], s["lvs"]) == (0, 0, "match")
    assert all(s["function_pass"].values())
    assert s["transistors"] == bench.transistor_count(PEX, TOP)
    assert 0 < s["area_um2"] < s["die_um2"]
