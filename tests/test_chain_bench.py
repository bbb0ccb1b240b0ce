"""The chain bench (yoboot.charact.chain): every BN stage judged between extracted stages of the library.

- The library's run (build/char) holds, per sign-off corner and frequency, each BN cell's function bench
  (two extracted BN_BUF_1 stages before each input, two after the output, design loads) and each buffer's
  16-stage chain of itself, with per-stage levels, bootstrap precharge and peak, and energy per phi pin.
- A second, independent check: a hand-written deck of eight extracted BN_BUF_1 stages (tests/cases), run by
  plain ngspice on the kit's own model library, gives each stage's OUT high within 20 mV of the bench's.
- The damage the chain bench exists for: BN_BUF_1 with 2 fF more on each bootstrap node passes the bench as
  it was (schematic drivers and loads) and fails the chain bench at tt, 25 MHz, where the good cell passes.
"""
from __future__ import annotations

import json
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from yoboot import kit, library
from yoboot.charact import bench, chain, ngspice_env
from yoboot.charact.corners import FUNCTION_CORNERS
from yoboot.charact.run import REQUIRED_MHZ, SEARCH_MHZ

CASES = Path(__file__).with_name("cases")
HAND_DECK = CASES / "bn_buf_1_chain8.cir"
HAND_BITS = "1010" "011011110110001101001011"      # as written in the deck: warm-up, then the LFSR
HAND_CHECKED = range(4, len(HAND_BITS) - 1)          # after the warm-up, the last vector has no model sample
PERIOD = 40e-9
EXTRACTED = library.BUILD / "ext" / "BN_BUF_1.pex.spice"
BN_CELLS = [c for c in library.cells() if library.facts(c).get("kind") != "static"]
BUFFERS = [c for c in BN_CELLS if library.facts(c)["logic"] == "IN"]


def _char(corner):
    return json.loads((library.BUILD / "char" / f"{corner}.json").read_text())


def _run(netlist: Path, work: Path, *extra: str):
    out = work / "result.json"
    rc = bench.main(["--netlist", str(netlist), "--cell", "BN_BUF_1", "--corner", "tt", "--freq", "25",
                     "--cycles", str(len(HAND_BITS) - 4), "--out", str(out), "--workdir", str(work / "bench"), *extra])
    return rc, json.loads(out.read_text())


# --- the library's run ------------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", FUNCTION_CORNERS)
def test_library_run_has_every_stage_of_every_chain(corner):
    res = _char(corner)
    assert res["surroundings"] == {"reference": "extracted", "drivers": 2, "loads": 2, "wire_F": None}
    at25 = [b for b in res["benches"] if b["freq_MHz"] == REQUIRED_MHZ]
    assert sorted(b["cell"] for b in at25 if b["kind"] == "function") == sorted(BN_CELLS)
    assert sorted(b["cell"] for b in at25 if b["kind"] == "chain") == sorted(BUFFERS)
    for b in res["benches"]:
        roles = [s["role"] for s in b["stages"]]
        n_in = len([p for p in library.facts(b["cell"])["pins"] if p not in ("OUT", "OUTB")
                    and library.facts(b["cell"])["pins"][p]["use"] == "signal"]) // 2
        depth = chain.CHAIN_DEPTH if b["kind"] == "chain" else 1
        assert roles == ["driver"] * 2 * n_in + ["cell"] * depth + ["load"] * 2, (b["cell"], roles)
        load = library.facts(b["cell"])["drive_load_fF"]
        assert [s["load_fF"] for s in b["stages"] if s["role"] == "cell"] == [load] * depth
        for s in b["stages"]:
            # every stage checked on every LFSR vector but the last (no model sample), after the warm-up
            assert s["checked"] == res["cycles"] - 1
            assert set(s["energy_per_cycle_fJ"]) == {"phi0", "phi2", "phi3", "total"}
            # a stage passes exactly when its levels hold (a '1' >= 0.9 VDD, a '0' <= 0.1 VDD) and its '0'
            # side's bootstrap node is discharged
            holds = (s["out_high_min_V"] >= 0.9 * res["vdd"] and s["out_low_max_V"] <= 0.1 * res["vdd"]
                     and s["off_side_boot_max_V"] <= 0.1 * res["vdd"])
            assert s["pass"] == holds, s
            if s["pass"]:
                assert 0.3 < s["boot_precharge_min_V"] <= s["boot_peak_min_V"]
        # the cell's verdict is the whole chain's: any stage that loses its level fails it
        assert b["pass"] == (all(s["pass"] for s in b["stages"]) and b["bootstrap_pass"])
    # fmax: the highest frequency at which every bench of the cell passes, and all below it
    for cell in BN_CELLS:
        ok = [bench.passes_at(res["benches"], cell, f) for f in (REQUIRED_MHZ, *SEARCH_MHZ)]
        want = None
        for f, passed in zip((REQUIRED_MHZ, *SEARCH_MHZ), ok):
            if not passed:
                break
            want = f
        assert res["fmax_MHz"][cell] == want, cell


def test_one_failing_stage_fails_the_cell():
    """max_frequency and passes_at over a made-up result: the chain failing at 35 MHz ends the search
    there even though the function bench passes."""
    def r(kind, mhz, ok):
        return {"cell": "X", "kind": kind, "freq_MHz": mhz, "pass": ok}
    results = [r("function", 25, True), r("chain", 25, True), r("function", 35, True), r("chain", 35, False),
               r("function", 50, True), r("chain", 50, True)]
    assert bench.passes_at(results, "X", 35) is False and bench.passes_at(results, "X", 70) is None
    assert bench.max_frequency(results, "X") == 25


# --- the independent hand-written deck -------------------------------------------------------------------
def _hand_deck_highs(work: Path, wire: str = "3f") -> list[float]:
    ports = re.search(r"^\.subckt BN_BUF_1 (.*)$", EXTRACTED.read_text(), re.M).group(1).split()
    assert ports == "phi3 phi0 phi2 VGND VPWR VPB VNB IN INB OUT OUTB".split(), \
        f"the hand deck connects BN_BUF_1 by port order; the extraction now has {ports}"
    work.mkdir(parents=True, exist_ok=True)
    deck = HAND_DECK.read_text().replace("{MODEL_LIB}", str(kit.MODEL_LIB)).replace("{BN_BUF_1}", str(EXTRACTED))
    deck, n = re.subn(r"^(C\d+b? n\d+b? 0) 3f$", rf"\1 {wire}", deck, flags=re.M)
    assert n == 16, "the hand deck has a 3 fF wire on each of its 16 rails"
    (work / "chain8.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "chain8.cir"], cwd=work, env=ngspice_env.env(), check=True,
                   capture_output=True)
    d = ngspice_env.read_wrdata([work / "chain8.dat"])
    highs = []
    for j in range(8):
        out, outb = d[f"n{j + 1}"], d[f"n{j + 1}b"]
        v = []
        for n in HAND_CHECKED:
            tm = n * PERIOD + (2 + j) * PERIOD / 4 + 3 * PERIOD / 8     # mid plateau of stage j's phi0
            v.append(float(np.interp(tm, d["time"], out if HAND_BITS[n] == "1" else outb)))
        highs.append(min(v))
    return highs


@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    """The chain bench on the library's extracted BN_BUF_1 at tt, 25 MHz: its function bench and its chain."""
    return _run(EXTRACTED, tmp_path_factory.mktemp("good"), "--chain", str(chain.CHAIN_DEPTH))


def test_hand_written_chain_agrees_with_the_bench(good_run, tmp_path):
    hand = _hand_deck_highs(tmp_path / "hand")
    rc, res = good_run
    stages = next(b for b in res["benches"] if b["kind"] == "chain")["stages"]
    # stages 0..6 of the hand deck are loaded by a next stage as the bench's first seven are
    # (d0_0, d0_1, u0 .. u4); its last one has only its wire
    bench_highs = [s["out_high_min_V"] for s in stages[:7]]
    assert [s["stage"] for s in stages[:7]] == ["d0_0", "d0_1", "u0", "u1", "u2", "u3", "u4"]
    diffs = [abs(a - b) for a, b in zip(hand[:7], bench_highs)]
    assert max(diffs) < 0.020, list(zip(hand, bench_highs))


@pytest.mark.damaged_copy("hand-written chain deck with 10 fF of wire on every rail", "hand deck against the bench")
def test_hand_deck_comparison_sees_a_wrong_load(good_run, tmp_path):
    heavy = _hand_deck_highs(tmp_path / "heavy", wire="10f")
    stages = next(b for b in good_run[1]["benches"] if b["kind"] == "chain")["stages"]
    assert max(abs(a - s["out_high_min_V"]) for a, s in zip(heavy[:7], stages[:7])) >= 0.020


# --- the damage only the chain bench sees ----------------------------------------------------------------
def _boot_loaded(work: Path, extra_fF: float) -> Path:
    text, n = re.subn(r"^(\.ends)", f"Cdamage1 BOOT VGND {extra_fF}f\nCdamage2 BOOTB VGND {extra_fF}f\n\\1",
                      EXTRACTED.read_text(), count=1, flags=re.M)
    assert n == 1
    work.mkdir(parents=True, exist_ok=True)
    path = work / "BN_BUF_1.pex.spice"
    path.write_text(text)
    return path


def test_good_extracted_buffer_passes_the_chain_bench(good_run):
    rc, res = good_run
    assert rc == 0 and all(b["pass"] for b in res["benches"]), [b["first_failing_stage"] for b in res["benches"]]


@pytest.mark.damaged_copy("BN_BUF_1 with 2 fF more on each bootstrap node", "chain bench at tt 25 MHz")
def test_bootstrap_load_passes_the_old_bench_and_fails_the_chain(good_run, tmp_path):
    assert good_run[0] == 0, "the good cell passes the chain bench"
    damaged = _boot_loaded(tmp_path / "net", 2.0)
    rc_old, old = _run(damaged, tmp_path / "old", "--surroundings", "schematic")
    assert rc_old == 0 and old["benches"][0]["pass"], "the bench before the chain bench passes it"
    rc, res = _run(damaged, tmp_path / "chain", "--chain", str(chain.CHAIN_DEPTH))
    assert rc == 1
    chain_bench = next(b for b in res["benches"] if b["kind"] == "chain")
    assert not chain_bench["pass"] and chain_bench["first_failing_stage"] is not None


def test_bad_load_is_one_line_error(tmp_path, capsys):
    rc = bench.main(["--netlist", str(EXTRACTED), "--cell", "BN_BUF_1", "--load", "-3",
                     "--out", str(tmp_path / "r.json"), "--workdir", str(tmp_path / "w")])
    err = capsys.readouterr().err.strip().splitlines()
    assert rc == 2 and len(err) == 1 and "--load -3" in err[0] and not (tmp_path / "r.json").exists()
