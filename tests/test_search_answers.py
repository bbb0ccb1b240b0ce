"""The committed search answers (yoboot.charact.answers, lib/yoboot__<corner>.search.json): the build does
not search, it checks each answer at its boundary and refuses one found on other inputs.

- The build's run used the committed answers and each held (make charact exits non-zero otherwise).
- A damaged answer file fails the check, each kind once, just past its limit on each side: an fmax one step
  too high (the cell fails at it) and one step too low (it passes the step above); a setup value 10 %
  too small (fails at it) and one search step too large (holds one step tighter), a hold value likewise,
  for a BN stage and a static cell; a fingerprint of another netlist, a missing or garbled file.
- The fingerprint follows the inputs: a netlist changed by one capacitor, a bench module's code or the
  corner change it; a comment in a bench module does not.
"""
from __future__ import annotations

import copy
import json
import re
import shutil
from pathlib import Path

import pytest

from yoboot import library
from yoboot.charact import answers, run, static_run, timing
from yoboot.charact.answers import AnswerError

TT = "tt_025C_1v80"
EXT = library.BUILD / "ext"


def _committed(corner=TT) -> dict:
    return answers.load(corner)


def _answers_dir(tmp_path: Path, edit=None, corner=TT) -> Path:
    """A copy of the committed answer files, `edit(data)` applied to `corner`'s."""
    d = tmp_path / "answers"
    d.mkdir(parents=True, exist_ok=True)
    for p in answers.LIB.glob("*.search.json"):
        shutil.copy(p, d / p.name)
    if edit:
        p = answers.path(corner, d)
        data = json.loads(p.read_text())
        edit(data)
        p.write_text(json.dumps(data))
    return d


def _run(tmp_path: Path, answers_dir: Path, *args: str, capsys=None) -> tuple[int, str]:
    rc = run.main([*args, "--answers", str(answers_dir), "--out", str(tmp_path / "out"), "--jobs", "1"])
    return rc, capsys.readouterr().out if capsys else ""


# --- the build --------------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v80"])
def test_build_used_and_checked_the_committed_answers(corner):
    char = json.loads((library.BUILD / "char" / f"{corner}.json").read_text())
    committed = _committed(corner)
    for cell, fmax in char["fmax_searched"].items():
        a = committed["cells"][cell]["fmax"]
        assert fmax == a and char["fmax_MHz"][cell] == a["MHz"]
        ran = {b["freq_MHz"] for b in char["benches"] if b["cell"] == cell}
        # 25 MHz, the committed fmax and the step above it: no other step is run by the build
        assert ran == {run.REQUIRED_MHZ} | {f for f in (a["MHz"], a["fails_MHz"]) if f}, cell
    assert char["fmax_search_run"] == committed["run"]
    assert set(committed["run"]) == {"command", "commit", "date"}


def test_build_timing_used_the_committed_setup_hold():
    for cell in run.bn_cells():
        t = json.loads((library.BUILD / "charact" / f"{cell}.{TT}.json").read_text())
        a = _committed()["cells"][cell]["constraints"]["pins"]
        assert t["constraints_from"] == "committed answer"
        for pin, c in t["constraints"].items():
            # at the middle grid point, where the search put them
            assert (c["at_ramp_ns"], c["at_load_pf"]) == (timing.RAMPS_NS[TT][1], timing.LOADS_PF[1]), (cell, pin)
            assert (c["setup"], c["hold"]) == (a[pin]["setup"]["holds"], a[pin]["hold"]["holds"]), (cell, pin)


# --- refused answers: no simulation runs -------------------------------------------------------------
@pytest.mark.damaged_copy("search answers: no committed file", "answer check")
def test_missing_answers_refused(tmp_path, capsys):
    empty = tmp_path / "none"
    empty.mkdir()
    rc, out = _run(tmp_path, empty, "BN_BUF_1", "--corner", TT, "--no-timing", capsys=capsys)
    assert rc == 1 and "REFUSED" in out and "no committed search answers" in out and "make search" in out
    assert not (tmp_path / "out" / "char" / f"{TT}.json").exists()


@pytest.mark.damaged_copy("search answers: garbled file", "answer check")
def test_garbled_answers_refused(tmp_path, capsys):
    d = _answers_dir(tmp_path)
    answers.path(TT, d).write_text(answers.path(TT, d).read_text()[:200])
    rc, out = _run(tmp_path, d, "BN_BUF_1", "--corner", TT, "--no-timing", capsys=capsys)
    assert rc == 1 and "not readable" in out


def _other_netlist(tmp_path: Path) -> Path:
    """BN_BUF_1's extracted netlist with one more capacitor: another netlist of the same cell."""
    text = (EXT / "BN_BUF_1.pex.spice").read_text()
    other, n = re.subn(r"^(\.ends)", "Cother BOOT VGND 0.1f\n\\1", text, count=1, flags=re.M)
    assert n == 1
    p = tmp_path / "other" / "BN_BUF_1.pex.spice"
    p.parent.mkdir(parents=True)
    p.write_text(other)
    return p


@pytest.mark.damaged_copy("search answers: BN_BUF_1's fmax fingerprinted on another netlist", "answer check")
def test_answer_for_another_netlist_refused(tmp_path, capsys):
    other = answers.fingerprint("fmax", "BN_BUF_1", TT, _other_netlist(tmp_path), **run.settings("fmax", TT))

    def edit(data):
        data["cells"]["BN_BUF_1"]["fmax"]["fingerprint"] = other
    rc, out = _run(tmp_path, _answers_dir(tmp_path, edit), "BN_BUF_1", "BN_AND2_1", "--corner", TT,
                   capsys=capsys)
    refused = [line for line in out.splitlines() if "REFUSED" in line]
    # the one answer for another netlist, not its neighbours (BN_BUF_1's setup/hold, BN_AND2_1)
    assert rc == 1 and len(refused) == 1 and "BN_BUF_1 fmax" in refused[0] and "make search" in refused[0]


def test_fingerprint_follows_the_inputs(tmp_path, monkeypatch):
    s = run.settings("fmax", TT)
    base = answers.fingerprint("fmax", "BN_BUF_1", TT, **s)
    assert answers.fingerprint("fmax", "BN_BUF_1", TT, EXT / "BN_BUF_1.pex.spice", **s) == base
    assert answers.fingerprint("fmax", "BN_BUF_1", TT, _other_netlist(tmp_path), **s) != base
    assert answers.fingerprint("fmax", "BN_BUF_1", "ss_100C_1v80", **s) != base
    assert answers.fingerprint("fmax", "BN_BUF_1", TT, **{**s, "cycles": s["cycles"] + 8}) != base
    # the bench's code counts, its comments and docstrings do not
    src = (answers.CHARACT / "chain.py").read_text()
    fake = tmp_path / "charact"
    shutil.copytree(answers.CHARACT, fake)
    monkeypatch.setattr(answers, "CHARACT", fake)
    answers.module_code.cache_clear()
    try:
        (fake / "chain.py").write_text(src.replace('"""The chain bench:', '"""The chain bench (reworded):')
                                       + "\n# a comment\n")
        assert answers.fingerprint("fmax", "BN_BUF_1", TT, **s) == base
        answers.module_code.cache_clear()
        (fake / "chain.py").write_text(src.replace("HIGH_FRACTION, LOW_FRACTION = 0.9, 0.1",
                                                   "HIGH_FRACTION, LOW_FRACTION = 0.85, 0.1"))
        assert answers.fingerprint("fmax", "BN_BUF_1", TT, **s) != base
    finally:
        answers.module_code.cache_clear()


# --- answers that no longer hold at their boundary --------------------------------------------------
@pytest.mark.damaged_copy("search answers: BN_AND2_1's fmax one step too high (50 MHz at tt)", "answer check")
def test_fmax_one_step_too_high_fails(tmp_path, capsys):
    assert _committed()["cells"]["BN_AND2_1"]["fmax"]["MHz"] == 35.0, "the case assumes fmax 35 MHz at tt"

    def edit(data):
        data["cells"]["BN_AND2_1"]["fmax"].update({"MHz": 50.0, "fails_MHz": 70.0})
    rc, out = _run(tmp_path, _answers_dir(tmp_path, edit), "BN_AND2_1", "--corner", TT, "--no-timing",
                   capsys=capsys)
    assert rc == 1 and "BN_AND2_1 fmax at tt_025C_1v80" in out and "fails at its committed value 50" in out


@pytest.mark.damaged_copy("search answers: BN_AND2_1's fmax one step too low (none at tt)", "answer check")
def test_fmax_one_step_too_low_fails(tmp_path, capsys):
    def edit(data):
        data["cells"]["BN_AND2_1"]["fmax"].update({"MHz": None, "fails_MHz": 25.0})
    rc, out = _run(tmp_path, _answers_dir(tmp_path, edit), "BN_AND2_1", "--corner", TT, "--no-timing",
                   capsys=capsys)
    assert rc == 1 and "still holds one step past its committed value, at 25" in out


def _bn_timing(tmp_path, answer, cell="BN_BUF_1"):
    return run.timing_corner(cell, TT, tmp_path, tmp_path / "work", answer)


def _bn_answer(edit, cell="BN_BUF_1", pin="IN"):
    a = copy.deepcopy(_committed()["cells"][cell]["constraints"])
    edit(a["pins"][pin])
    return a


@pytest.mark.damaged_copy("search answers: BN_BUF_1's IN setup 10 % too small", "answer check")
def test_bn_setup_ten_percent_too_small_fails(tmp_path):
    step = timing.constraint_step(timing.RAMPS_NS[TT][1])["setup"]

    def edit(pin):
        pin["setup"] = {"holds": 0.9 * pin["setup"]["holds"], "fails": 0.9 * pin["setup"]["holds"] - step}
    with pytest.raises(AnswerError, match=r"BN_BUF_1 IN at tt_025C_1v80: setup .* fails at its committed value"):
        _bn_timing(tmp_path, _bn_answer(edit))


@pytest.mark.damaged_copy("search answers: BN_BUF_1's IN setup one search step too large", "answer check")
def test_bn_setup_one_step_too_large_fails(tmp_path):
    step = timing.constraint_step(timing.RAMPS_NS[TT][1])["setup"]

    def edit(pin):
        pin["setup"] = {"holds": pin["setup"]["holds"] + step, "fails": pin["setup"]["holds"]}
    with pytest.raises(AnswerError, match="setup .* still holds one step past its committed value"):
        _bn_timing(tmp_path, _bn_answer(edit))


# the buffers' holds end at the search range's low end (no failing point) since issue 18: BN_AND2_1's AN has one
@pytest.mark.damaged_copy("search answers: BN_AND2_1's AN hold one step too small / too large", "answer check")
def test_bn_hold_one_step_off_fails(tmp_path):
    step = timing.constraint_step(timing.RAMPS_NS[TT][1])["hold"]
    h = _committed()["cells"]["BN_AND2_1"]["constraints"]["pins"]["AN"]["hold"]
    assert h["fails"] is not None, "the case assumes a hold with a failing point in the search range"
    for new, msg in (({"holds": h["fails"], "fails": h["fails"] - step}, "fails at its committed value"),
                     ({"holds": h["holds"] + step, "fails": h["holds"]}, "still holds one step past")):
        with pytest.raises(AnswerError, match=f"hold .* {msg}"):
            _bn_timing(tmp_path, _bn_answer(lambda pin: pin.update(hold=new), "BN_AND2_1", "AN"), "BN_AND2_1")


def test_answer_points_not_one_step_apart_refused(tmp_path):
    """Refused before anything is simulated."""
    def edit(pin):
        pin["setup"] = {"holds": pin["setup"]["holds"], "fails": pin["setup"]["holds"] - 5.0}
    with pytest.raises(AnswerError, match="not one search step"):
        _bn_timing(tmp_path, _bn_answer(edit))


@pytest.mark.damaged_copy("search answers: ENTRY_1's D setup 10 % too small (rise, middle ramp)", "answer check")
def test_static_setup_ten_percent_too_small_fails(tmp_path):
    from yoboot.charact import static_bench
    a = copy.deepcopy(_committed()["cells"]["ENTRY_1"]["static_constraints"])
    good = a["pins"]["D"]["setup"]["rise"][1]
    tr = timing.RAMPS_NS[TT][1]
    a["pins"]["D"]["setup"]["rise"][1] = {"holds": 0.9 * good["holds"],
                                          "fails": 0.9 * good["holds"] - static_bench.step(tr)}
    with pytest.raises(AnswerError, match=r"ENTRY_1 D setup \(rise, clock ramp 12 ns\).* fails at its committed value"):
        static_run.timing_job("ENTRY_1", TT, tmp_path, a)


@pytest.mark.damaged_copy("search answers: PG2_1's fmax one step too high / too low at tt", "answer check")
def test_static_fmax_one_step_off_fails(tmp_path):
    """The build's static function jobs and their gathering (static_run.jobs, finish) on a damaged answer;
    PG2_1's other jobs (timing, group energy) are left out."""
    from yoboot.charact import ngspice_env
    a = _committed()["cells"]["PG2_1"]["static_fmax"]
    assert (a["MHz"], a["fails_MHz"]) == (70.0, 100.0), "the case assumes PG2_1's fmax 70 MHz at tt"
    for new, msg in (({"MHz": 100.0, "fails_MHz": None}, "fails at its committed value 100"),
                     ({"MHz": 50.0, "fails_MHz": 70.0}, "still holds one step past its committed value, at 70")):
        out = tmp_path / msg[:4]
        damaged = {("static_fmax", "PG2_1", TT): {**a, **new}}
        jobs = [j for j in static_run.jobs(["PG2_1"], [TT], out, damaged, timing_too=False)
                if j.group[0] == "static_function"]
        assert sorted(j.group[1:] for j in jobs) == [("PG2_1", TT)] * len({25.0} | {f for f in new.values() if f})
        results = ngspice_env.run_jobs(jobs, 2, run.ERRORS, log=lambda *_: None)
        failed = static_run.finish(["PG2_1"], [TT], out, results, damaged, log=lambda *_: None)
        assert len(failed) == 1 and "PG2_1 fmax at tt_025C_1v80" in failed[0] and msg in failed[0], failed
