"""The chain bench (yoboot.charact.chain): every BN stage judged between extracted stages of the library.

- The library's run (build/char) holds, per sign-off corner and frequency, each BN cell's function bench
  (two extracted BN_BUF_1 stages before each input, two after the output, design loads) and each buffer's
  16-stage chain of itself, with per-stage levels, bootstrap precharge and peak, and energy per phi pin.
- A second, independent check: an independently written deck of eight extracted BN_BUF_1 stages (tests/cases), run by
  plain ngspice on the kit's own model library, gives each stage's OUT high within 20 mV of the build's
  chain bench (the same extracted netlist, corner, frequency and bits); the same deck with 100 fF of wire
  on every rail does not.
- The damage the chain bench exists for: BN_BUF_1 with 1.8 fF more on each bootstrap node passes the bench as
  it was (schematic drivers and loads) and fails between extracted stages at tt, 25 MHz: already at its own
  stage of the function bench, on the shortest stimulus the bench accepts, where the good cell beside it in
  the same deck passes.
"""
from __future__ import annotations

import functools
import json
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from yoboot import kit, library
from yoboot.charact import bench, chain, ngspice_env
from yoboot.charact.corners import FUNCTION_CORNERS
from yoboot.charact.run import REQUIRED_MHZ, STEPS_MHZ

from damage import built_bench, function_pair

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
    # fmax: the committed search answer, which the build ran at its boundary: every bench of the cell passes
    # at 25 MHz and at fmax, a bench fails at the step above (test_search_answers shows damaged answers fail)
    for cell in BN_CELLS:
        fmax = res["fmax_MHz"][cell]
        above = next((f for f in STEPS_MHZ if fmax is None or f > fmax), None)
        if fmax is not None:
            assert bench.passes_at(res["benches"], cell, REQUIRED_MHZ) and bench.passes_at(res["benches"], cell, fmax)
        if above is not None:
            assert bench.passes_at(res["benches"], cell, above) is False, cell


def test_one_failing_stage_fails_the_cell():
    """max_frequency and passes_at over a made-up result: the chain failing at 35 MHz ends the search
    there even though the function bench passes."""
    def r(kind, mhz, ok):
        return {"cell": "X", "kind": kind, "freq_MHz": mhz, "pass": ok}
    results = [r("function", 25, True), r("chain", 25, True), r("function", 35, True), r("chain", 35, False),
               r("function", 50, True), r("chain", 50, True)]
    assert bench.passes_at(results, "X", 35) is False and bench.passes_at(results, "X", 70) is None
    assert bench.max_frequency(results, "X") == 25


# --- the independent deck (written apart from the bench) -------------------------------------------------------------------
@functools.lru_cache(maxsize=None)
def _build_bench(kind: str) -> dict:
    """BN_BUF_1's bench of `kind` ("function" or "chain") at tt, 25 MHz as `make charact` ran it into
    build/char: the extracted netlist, the library's 24 LFSR cycles after the warm-up, the bench's deck."""
    res = _char("tt_025C_1v80")
    assert res["cycles"] == len(HAND_BITS) - 4 and "".join(res["stimulus"]["BN_BUF_1"]["vectors"]) == HAND_BITS
    depth = chain.CHAIN_DEPTH if kind == "chain" else 1
    decks = (Path(s["deck"]).read_text() for s in res["sessions"])
    assert any(f".include {EXTRACTED.resolve()}\n" in d and re.search(rf"^\* bench b\d+: BN_BUF_1 x{depth} at 25 MHz", d, re.M)
               for d in decks), f"the build ran no {kind} bench of {EXTRACTED} at 25 MHz"
    assert EXTRACTED.stat().st_mtime <= (library.BUILD / "char" / "tt_025C_1v80.json").stat().st_mtime, \
        f"{EXTRACTED} is newer than the build's bench: run `make charact`"
    return built_bench("BN_BUF_1", kind=kind)


def _hand_deck(work: Path, wire: str = "10f", stop_ns: float | None = None) -> dict:
    """Run the hand deck (its wire on each of its 16 rails; the transient cut at stop_ns if given) with plain
    ngspice: its waveforms."""
    ports = re.search(r"^\.subckt BN_BUF_1 (.*)$", EXTRACTED.read_text(), re.M).group(1).split()
    assert ports == "phi3 phi0 phi2 VGND VPWR VPB VNB IN INB OUT OUTB".split(), \
        f"the hand deck connects BN_BUF_1 by port order; the extraction now has {ports}"
    work.mkdir(parents=True, exist_ok=True)
    deck = HAND_DECK.read_text().replace("{MODEL_LIB}", str(kit.MODEL_LIB)).replace("{BN_BUF_1}", str(EXTRACTED))
    deck, n = re.subn(r"^(C\d+b? n\d+b? 0) 10f$", rf"\1 {wire}", deck, flags=re.M)
    assert n == 16, "the hand deck has a 10 fF wire on each of its 16 rails"
    if stop_ns is not None:
        deck, n = re.subn(r"^tran 0\.1n 1200n$", f"tran 0.1n {stop_ns:g}n", deck, flags=re.M)
        assert n == 1
    (work / "chain8.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "chain8.cir"], cwd=work, env=ngspice_env.env(), check=True,
                   capture_output=True)
    return ngspice_env.read_wrdata([work / "chain8.dat"])


def _stage_highs(d: dict, vectors=HAND_CHECKED) -> list[float]:
    """Each of the eight stages' OUT high: the lowest '1' over `vectors`, mid plateau of the stage's phi0."""
    highs = []
    for j in range(8):
        out, outb = d[f"n{j + 1}"], d[f"n{j + 1}b"]
        v = []
        for n in vectors:
            tm = n * PERIOD + (2 + j) * PERIOD / 4 + 3 * PERIOD / 8     # mid plateau of stage j's phi0
            assert tm <= d["time"][-1]
            v.append(float(np.interp(tm, d["time"], out if HAND_BITS[n] == "1" else outb)))
        highs.append(min(v))
    return highs


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    """The hand deck as written (10 fF of wire per rail, BN_BUF_1's design load), over all its bits."""
    return _hand_deck(tmp_path_factory.mktemp("hand"))


def _bench_highs() -> list[float]:
    stages = _build_bench("chain")["stages"]
    # stages 0..6 of the hand deck are loaded by a next stage as the bench's first seven are
    # (d0_0, d0_1, u0 .. u4); its last one has only its wire
    assert [s["stage"] for s in stages[:7]] == ["d0_0", "d0_1", "u0", "u1", "u2", "u3", "u4"]
    return [s["out_high_min_V"] for s in stages[:7]]


def _max_diff(highs: list[float]) -> float:
    return max(abs(a - b) for a, b in zip(highs[:7], _bench_highs()))


def test_hand_written_chain_agrees_with_the_bench(hand):
    highs = _stage_highs(hand)
    assert _max_diff(highs) < 0.020, list(zip(highs, _bench_highs()))


# The wrong deck's stages read about 60 mV lower than the bench's from its first checked vectors on (1.726 V
# against 1.786 V at tt over the whole transient), so it runs only through the first four (its last stage
# samples vector n 2.6 periods on: 400 ns, a third of the deck's transient); the good deck is judged on the
# same four vectors too.
WRONG_VECTORS = HAND_CHECKED[:4]
WRONG_STOP_NS = round((WRONG_VECTORS[-1] + 3) * PERIOD * 1e9)


@pytest.mark.damaged_copy("independent chain deck with 100 fF of wire on every rail", "independent deck against the bench")
def test_hand_deck_comparison_sees_a_wrong_load(hand, tmp_path):
    assert _max_diff(_stage_highs(hand, WRONG_VECTORS)) < 0.020
    heavy = _hand_deck(tmp_path / "heavy", wire="100f", stop_ns=WRONG_STOP_NS)
    assert _max_diff(_stage_highs(heavy, WRONG_VECTORS)) >= 0.020


# --- the damage only the chain bench sees ----------------------------------------------------------------
def _boot_loaded(work: Path, extra_fF: float) -> Path:
    text, n = re.subn(r"^(\.ends)", f"Cdamage1 BOOT VGND {extra_fF}f\nCdamage2 BOOTB VGND {extra_fF}f\n\\1",
                      EXTRACTED.read_text(), count=1, flags=re.M)
    assert n == 1
    work.mkdir(parents=True, exist_ok=True)
    path = work / "BN_BUF_1.pex.spice"
    path.write_text(text)
    return path


def test_good_extracted_buffer_passes_the_chain_bench():
    for kind in ("function", "chain"):
        b = _build_bench(kind)
        assert b["pass"] and b["function_pass"], (kind, b["first_failing_stage"])


@pytest.mark.damaged_copy("BN_BUF_1 with 1.8 fF more on each bootstrap node", "function bench between extracted stages")
def test_bootstrap_load_passes_the_old_bench_and_fails_between_extracted_stages(tmp_path):
    damaged = _boot_loaded(tmp_path / "net", 1.8)
    rc_old, old = _run(damaged, tmp_path / "old", "--surroundings", "schematic")
    assert rc_old == 0 and old["benches"][0]["pass"], "the bench before the chain bench passes it"
    # the function bench (depth 1) on the shortest stimulus it accepts, the good cell beside the damaged one
    # in the same deck: the damaged stage itself (u0) loses its '1' (1.60 V at tt, 25 MHz, where 1.62 V is
    # needed; 1.64 V between schematic stages), so the 16-stage chain is not needed to see it
    good, bad = function_pair("BN_BUF_1", EXTRACTED, damaged, tmp_path / "pair", depth=1)
    assert good["pass"], good["first_failing_stage"]
    assert not bad["pass"] and bad["first_failing_stage"] is not None


def test_bad_load_is_one_line_error(tmp_path, capsys):
    rc = bench.main(["--netlist", str(EXTRACTED), "--cell", "BN_BUF_1", "--load", "-3",
                     "--out", str(tmp_path / "r.json"), "--workdir", str(tmp_path / "w")])
    err = capsys.readouterr().err.strip().splitlines()
    assert rc == 2 and len(err) == 1 and "--load -3" in err[0] and not (tmp_path / "r.json").exists()
