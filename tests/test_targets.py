"""The unmet list (spec/targets.toml, yoboot.targets): every row is measured on this build and tells the
truth -- a row marked unmet whose figure is met fails, and so does a figure that misses its limit while its
row says met.  The measurements themselves are shown to change on damaged inputs."""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import gdstk
import pytest

from yoboot import library, spec, targets
from yoboot import template as T

ROWS = spec.targets()


def test_every_row_has_one_measurement():
    assert set(targets.MEASURES) == {t.id for t in ROWS}


@pytest.mark.parametrize("row", ROWS, ids=lambda t: t.id)
def test_row_tells_the_truth(row):
    m, holds, why = targets.state(row)
    assert holds is not None, f"{row.id} not measured: {why}"
    assert targets.disagreement(row, holds) == "", "\n".join(targets.format_row(row, m, holds, why))


@pytest.mark.damaged_copy("a met row marked unmet, an unmet row marked met", "unmet-list truth")
def test_a_row_with_the_wrong_state_is_caught():
    for id_ in ("magic_drc", "entry_energy"):
        row = spec.target(id_)
        _, holds, _ = targets.state(row)
        assert targets.disagreement(row, holds) == ""
        flipped = dataclasses.replace(row, met=not row.met)
        assert targets.disagreement(flipped, holds).startswith("met now" if holds else "missed")


@pytest.mark.damaged_copy("a limit the measured figure misses (just past it)", "unmet-list truth")
def test_a_figure_just_past_its_limit_is_caught():
    row = spec.target("klayout_drc")
    m, holds, _ = targets.state(row)
    assert holds and m.value == 0
    # just inside: the limit at the measured value; just past: one error fewer allowed
    assert dataclasses.replace(row, limit=m.value).holds(m.value)
    assert not dataclasses.replace(row, limit=m.value - 1).holds(m.value)
    row = spec.target("entry_energy")
    m, _, _ = targets.state(row)
    assert dataclasses.replace(row, limit=m.value).holds(m.value)
    assert not dataclasses.replace(row, limit=m.value - 0.01).holds(m.value)


@pytest.mark.parametrize("bad, why", [
    ('sense = "most"', "sense"), ('colour = "red"', "unknown fields"), (None, "twice")])
def test_a_malformed_spec_is_refused(tmp_path, bad, why):
    row = ('[[target]]\nid = "x"\nwhat = "w"\nlimit = 0\nsense = "max"\nunit = ""\nwhere = "w"\nmet = true\n')
    text = row + row if bad is None else row.replace('sense = "max"', bad) if bad.startswith("sense") else row + bad
    path = tmp_path / "targets.toml"
    path.write_text(text)
    with pytest.raises(spec.SpecError, match=why):
        spec.targets(path)


def test_a_built_bench_needs_a_real_measurement():
    assert targets.not_built(module="yoboot.nokit_bench").value is None
    with pytest.raises(RuntimeError, match="exists now"):
        targets.not_built(module="yoboot.targets")


def _with_box(src: Path, out: Path, layer: str, box: tuple[float, float, float, float]) -> Path:
    lib = gdstk.read_gds(str(src))
    lay, dt = T.LAYERS[layer]
    lib.top_level()[0].add(gdstk.rectangle(box[:2], box[2:], layer=lay, datatype=dt))
    lib.write_gds(str(out))
    return out


@pytest.mark.damaged_copy("BN_BUF_1 with met1 0.005 um inside the edge margin and no hvtp",
                          "edge-margin and hvtp-band measurements")
def test_edge_margin_and_hvtp_band_measurements(tmp_path, monkeypatch):
    assert targets.edge_profile_problems("met1") == [] and targets.edge_profile_problems("hvtp") == []
    m = T.edge_margin()
    damaged = _with_box(library.gds("BN_BUF_1"), tmp_path / "BN_BUF_1.gds", "met1", (m - 0.005, 2.2, m + 0.3, 2.4))
    lib = gdstk.read_gds(str(damaged))
    cell = lib.top_level()[0]
    for p in [p for p in cell.polygons if (p.layer, p.datatype) == T.LAYERS["hvtp"]]:
        cell.remove(p)
    lib.write_gds(str(damaged))
    real = library.gds
    monkeypatch.setattr(library, "gds", lambda c: damaged if c == "BN_BUF_1" else real(c))
    assert targets.edge_profile_problems("met1") == ["BN_BUF_1"]
    assert targets.edge_profile_problems("hvtp") == ["BN_BUF_1"]


def test_adder_report_reader():
    text = targets.ADDER_REPORT.read_text()
    assert targets.adder_function(text, 25).value == 0
    fifty = targets.adder_function(text, 50)
    assert fifty.value > 0
    damaged = re.sub(r"^(\| 25 \| [\d.]+ \| )PASS", r"\1FAIL: 3 of 144 bits", text, count=1, flags=re.M)
    assert damaged != text and targets.adder_function(damaged, 25).value == 3
    with pytest.raises(targets.NotMeasured):
        targets.adder_function(text.replace(f"FAIL: {fifty.value} of", "FAIL: many of"), 50)


def test_carry_chain_report_reader():
    text = targets.CHAIN_REPORT.read_text()
    assert targets.carry_chain_ss(text).value == 0
    passed = re.sub(r"(At ss_100C_1v80 \([^)]*\) the chain )fails already", r"\1passes", text)
    assert passed != text and targets.carry_chain_ss(passed).value == 1
    with pytest.raises(targets.NotMeasured):
        targets.carry_chain_ss(text.replace("At ss_100C_1v80", "At tt_025C_1v80"))


@pytest.mark.damaged_copy("a chain result flipped, an fmax lowered", "chain and fmax readers")
def test_chain_and_fmax_readers():
    import copy
    import json
    char = json.loads((library.BUILD / "char" / "tt_025C_1v80.json").read_text())
    chains = [b for b in char["benches"] if b["kind"] == "chain" and b["freq_MHz"] == 25.0]
    n = targets.chains_failing(char).value
    flipped = copy.deepcopy(char)
    b = next(b for b in flipped["benches"] if b["kind"] == "chain" and b["freq_MHz"] == 25.0)
    b["pass"], b["first_failing_stage"] = not b["pass"], (None if b["pass"] is False else "u3")
    assert targets.chains_failing(flipped).value == n + (1 if chains[0]["pass"] else -1)
    with pytest.raises(targets.NotMeasured):
        targets.chains_failing(char, mhz=12.5)
    low = targets.lowest_fmax(char).value
    assert low == min(v or 0.0 for v in char["fmax_MHz"].values())
    worse = copy.deepcopy(char)
    worse["fmax_MHz"]["BN_BUF_2"] = None
    assert targets.lowest_fmax(worse).value == 0.0
    assert targets.lowest_fmax(worse, ("BN_XOR2_2",)).value == (char["fmax_MHz"]["BN_XOR2_2"] or 0.0)


def test_liberty_readers():
    text = targets.liberty_files()["tt_025C_1v80"].read_text()
    assert targets.lacking_setup_hold(text) == set(targets.CAPTURE_CELLS)
    assert targets.lacking_internal_power(text) == set(library.cells())
    # CAPT_1 given the two arcs and an internal_power group reads as having them, the others still lack
    start = text.index("cell (CAPT_1)")
    arcs = "\n  timing () { timing_type : setup_rising; }\n  timing () { timing_type : hold_rising; }\n" \
           "  internal_power () { }\n"
    grown = text[:start] + text[start:].replace("{", "{" + arcs, 1)
    assert targets.lacking_setup_hold(grown) == set(targets.CAPTURE_CELLS) - {"CAPT_1"}
    assert targets.lacking_internal_power(grown) == set(library.cells()) - {"CAPT_1"}


def test_hv_report_reader():
    text = targets.HV_REPORT.read_text()
    oxide = targets.hv_extracted(text, "BOOT oxide max V")
    assert oxide and all(case.startswith("extracted") for _, _, case in oxide)
    worst = max(oxide)[0]
    # the worst extracted figure cut below the rating on its row reads as a lower maximum
    damaged = text.replace(f"| {worst:g} |", "| 5.4 |", 1)
    assert damaged != text and max(targets.hv_extracted(damaged, "BOOT oxide max V"))[0] < worst
    with pytest.raises(targets.NotMeasured):
        targets.hv_extracted(text.replace("extracted", "schematic"), "BOOT oxide max V")


def _drop_cells(text: str, cells) -> str:
    for cell in cells:
        start = text.index(f"cell ({cell})")
        depth, i = 0, text.index("{", start)
        for i in range(i, len(text)):
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            if depth == 0:
                break
        text = text[:start] + text[i + 1:]
    return text


def test_yosys_reader(tmp_path):
    lib = targets.liberty_files()["tt_025C_1v80"]
    assert set(targets.liberty_cells(lib.read_text())) == set(library.cells())
    assert "CAPT" in targets.yosys_error(lib)
    without = tmp_path / "without_capture.lib"
    without.write_text(_drop_cells(lib.read_text(), targets.CAPTURE_CELLS))
    assert targets.yosys_error(without) == ""


@pytest.mark.damaged_copy("a CI-time report one second past 30 minutes, a failed run, a garbled report",
                          "ci_minutes_2cores reader")
def test_ci_minutes_reader_changes_on_a_damaged_report():
    """The CI-time row reads reports/ci_time.md (yoboot.qa.ci_time): 1800 s holds the 30-minute limit,
    1801 s misses it, a failed run has no figure, a report without its run line is not measured."""
    row = spec.target("ci_minutes_2cores")
    text = (library.ROOT / "reports" / "ci_time.md").read_text()
    line = re.search(r"\*\*\d+ s \([\d.]+ min\)\*\*, exit \d+", text).group(0)
    at = lambda s, rc=0: text.replace(line, f"**{s} s ({s / 60:.1f} min)**, exit {rc}")
    assert row.holds(targets.ci_minutes(at(1800)).value)
    assert not row.holds(targets.ci_minutes(at(1801)).value)
    assert targets.ci_minutes(at(1000, rc=1)).value is None
    with pytest.raises(targets.NotMeasured):
        targets.ci_minutes(text.replace("on commit", "at commit"))


def test_buffer_width_rows_just_past_their_limits(monkeypatch):
    """The width rows read the sign-off summary's sites; each holds at its limit and fails one site past it,
    whichever buffer is the wider (the rows are per cell)."""
    for sizes in ({"BN_BUF_1": 24, "BN_BUF_2": 26, "BN_BUF_4": 30}, {"BN_BUF_1": 25, "BN_BUF_2": 25, "BN_BUF_4": 31}):
        monkeypatch.setattr(targets, "_signoff", lambda s=sizes: {c: {"sites": n} for c, n in s.items()})
        for cell, limit in (("BN_BUF_1", 24), ("BN_BUF_2", 25), ("BN_BUF_4", 30)):
            row = spec.target(f"bn_buf_{cell[-1]}_sites")
            m, holds, _ = targets.state(row)
            assert row.limit == limit and m.value == sizes[cell] and holds == (sizes[cell] <= limit)
