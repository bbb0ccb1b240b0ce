"""Views: LEF from GDS (and its pin check), Liberty from ngspice characterisation, OpenSTA read-back."""
from __future__ import annotations

import inspect
import re
import sys
from pathlib import Path

import pytest

from yoboot.views import lef, liberty, sta_check

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "tests" / "cases"))
import lef_case_gds  # noqa: E402

NETLIST = REPO / "build" / "ext" / "BN_BUF_1.pex.spice"   # extracted with parasitics
CORNER = "tt_025C_1v80"
OFF_GRID = {"ramp_ns": 10.0, "load_pf": 0.0035, "out": "OUT"}  # between the tt grid points


# --- LEF ----------------------------------------------------------------------------------
# the case GDS stands in for BN_BUF_1 only (the committed LEF of the whole library is held equal
# to the build by test_committed_views_equal_build)
CASE_DIRECTIONS = {"BN_BUF_1": lef.cell_directions()["BN_BUF_1"]}


def test_lef_pins_match_case_gds(tmp_path):
    gds_dir = tmp_path / "gds"
    lef_case_gds.make(gds_dir / "BN_BUF_1.gds")
    text = lef.library(CASE_DIRECTIONS, gds_dir)
    (tmp_path / "case.lef").write_text(text)
    assert lef.check(tmp_path / "case.lef", gds_dir) == []
    pins = lef.parse_pins(text)["BN_BUF_1"]
    assert set(pins) == {"IN", "INB", "OUT", "OUTB", "phi0", "phi2", "phi3", "VPWR", "VGND", "VPB", "VNB"}
    assert "USE CLOCK" in text.split("PIN phi0")[1].split("END phi0")[0]
    assert "LAYER pwell" in text.split("PIN VNB")[1].split("END VNB")[0]
    assert "OBS" in text  # the internal li1 strap and li1 rails


@pytest.mark.damaged_copy('LEF pin moved off its shape (case cell)', 'LEF-vs-layout')
def test_lef_check_catches_moved_pin(tmp_path):
    good, moved = tmp_path / "good", tmp_path / "moved"
    lef_case_gds.make(good / "BN_BUF_1.gds")
    lef_case_gds.make(moved / "BN_BUF_1.gds", move_in_pin_by=lef.T.SITE_WIDTH)
    (tmp_path / "good.lef").write_text(lef.library(CASE_DIRECTIONS, good))
    problems = lef.check(tmp_path / "good.lef", moved)
    assert problems and all("BN_BUF_1/IN " in p for p in problems), problems


def test_lef_rejects_unlabelled_pin_shape(tmp_path):
    import gdstk
    path = lef_case_gds.make(tmp_path / "BN_BUF_1.gds")
    lib = gdstk.read_gds(str(path))
    ld = lef.T.LAYERS["li1.pin"]
    lib.cells[0].add(gdstk.rectangle((2.3, 2.0), (2.47, 2.3), layer=ld[0], datatype=ld[1]))
    lib.write_gds(str(path))
    with pytest.raises(lef.LefError, match="without a label"):
        lef.macro("BN_BUF_1", path, lef.cell_directions()["BN_BUF_1"])


# --- Liberty ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tt_lib():
    """The committed tt Liberty (the build regenerates it from the extracted netlist and
    test_committed_views_equal_build holds the two equal)."""
    return REPO / "lib" / f"yoboot__{CORNER}.lib"


def test_liberty_structure(tt_lib):
    text = tt_lib.read_text().split("cell (BN_BUF_1)")[1].split("\n  cell (")[0]
    assert 'enable : "phi0"' in text and 'data_in : "IN"' in text
    assert 'function : "IQ"' in text and 'function : "IQN"' in text
    for clk in ("phi0", "phi2", "phi3"):
        assert re.search(rf"pin \({clk}\) \{{\s*direction : input;\s*clock : true;", text)
    assert text.count("setup_rising") == 2 and text.count("hold_rising") == 2


def test_liberty_off_grid_point_within_10pct(tt_lib, tmp_path):
    res = liberty.check_arc(NETLIST, tt_lib, OFF_GRID, tmp_path)
    assert res["ok"], res


# the arc each cell is re-checked on: BN stages and ENTRY their OUTB / OUT from phi0, PG2 GCLK from
# phi2, CAPT Q from IN (preset) and INB (clear)
CHECKED_OUTPUT = {"entry": "OUT", "gate": "GCLK", "capture": "Q"}


def off_grid_point(lib_text: str, cell: str) -> dict:
    """Midway between the first two slews and the first two loads of the cell's own arc tables."""
    from yoboot import library
    from yoboot.charact import timing
    out = CHECKED_OUTPUT.get(library.facts(cell).get("bench"), "OUTB")
    t = liberty.read_arc_tables(lib_text, cell, out)
    return {"ramp_ns": round((t["slews"][0] + t["slews"][1]) / 2 / timing.SLEW_PER_RAMP, 5),
            "load_pf": round((t["loads"][0] + t["loads"][1]) / 2, 6), "out": out}


def _cells():
    from yoboot import library
    return library.cells()


@pytest.fixture
def one_simulation(monkeypatch):
    """check_arc re-simulates the netlist at the point whichever Liberty it then reads: a good and a damaged
    Liberty of the same cell are judged on one simulation (the first call's; its arguments but the scratch
    directory make the key).  Yields the list of simulations run."""
    from yoboot.charact import static_bench, timing
    runs = []

    def once(fn):
        sig, cache = inspect.signature(fn), {}

        def wrapped(*a, **k):
            bound = sig.bind(*a, **k)
            bound.apply_defaults()
            key = repr({n: v for n, v in bound.arguments.items() if n != "workdir"})
            if key not in cache:
                runs.append(key)
                cache[key] = fn(*a, **k)
            return cache[key]
        return wrapped
    monkeypatch.setattr(timing, "measure_point", once(timing.measure_point))
    monkeypatch.setattr(static_bench, "measure_point", once(static_bench.measure_point))
    return runs


@pytest.mark.parametrize("cell", _cells())
def test_every_cell_off_grid_arc_within_10pct(cell, tt_lib, tmp_path):
    """One arc per cell, re-simulated on its extracted netlist between the tt grid points."""
    point = off_grid_point(tt_lib.read_text(), cell)
    res = liberty.check_arc(REPO / "build" / "ext" / f"{cell}.pex.spice", tt_lib, point, tmp_path)
    assert res["ok"], res


@pytest.mark.damaged_copy("CAPT_1 tt Liberty: Q fall_transition doubled", "off-grid re-simulation")
def test_static_liberty_changed_transition_is_caught(tt_lib, tmp_path, one_simulation):
    text = tt_lib.read_text()
    cell = re.search(r"  cell \(CAPT_1\) \{.*?\n  \}\n", text, re.S).group(0)
    doubled = re.sub(r"(fall_transition\(yb_delay_CAPT_1\) \{\s*values\()(.*?\))",
                     lambda m: m.group(1) + re.sub(r"\d+\.\d+", lambda v: f"{2 * float(v.group()):.5f}", m.group(2)),
                     cell, flags=re.S)
    assert doubled != cell
    (tmp_path / "doubled.lib").write_text(text.replace(cell, doubled))
    point = off_grid_point(text, "CAPT_1")
    netlist = REPO / "build" / "ext" / "CAPT_1.pex.spice"
    assert liberty.check_arc(netlist, tt_lib, point, tmp_path / "good")["ok"]
    res = liberty.check_arc(netlist, tmp_path / "doubled.lib", point, tmp_path / "bad")
    assert not res["ok"] and res["fall_transition"]["error"] > liberty.TOLERANCE
    assert len(one_simulation) == 1


@pytest.mark.damaged_copy('BN_BUF_1 tt Liberty: cell_rise halved', 'off-grid re-simulation')
def test_liberty_halved_delay_is_caught(tt_lib, tmp_path, one_simulation):
    text = tt_lib.read_text()

    def halve(m):
        vals = re.sub(r"\d+\.\d+", lambda v: f"{float(v.group()) / 2:.5f}", m.group(2))
        return m.group(1) + vals
    bad = re.sub(r"(cell_rise\(delay_template\) \{\s*values\()(.*?\))", halve, text, flags=re.S)
    assert bad != text
    (tmp_path / "halved.lib").write_text(bad)
    assert liberty.check_arc(NETLIST, tt_lib, OFF_GRID, tmp_path / "good")["ok"]
    res = liberty.check_arc(NETLIST, tmp_path / "halved.lib", OFF_GRID, tmp_path / "bad")
    assert not res["ok"] and res["cell_rise"]["error"] > liberty.TOLERANCE
    assert len(one_simulation) == 1


# --- OpenSTA ------------------------------------------------------------------------------

def test_sta_reports_path_through_cell(tt_lib, tmp_path):
    out = sta_check.run(tt_lib, ramp=10.0, workdir=tmp_path)
    assert re.search(r"\^ s0/OUT \(BN_BUF_1\)", out)


@pytest.mark.damaged_copy('Liberty without the phi0 arcs', 'OpenSTA path')
def test_sta_fails_without_arcs(tt_lib, tmp_path):
    # phi0 -> OUT/OUTB arcs removed: STA runs but finds no path through the cell
    text = re.sub(r'      timing \(\) \{\n        related_pin : "phi0";\n        timing_type : (rising|falling)_edge;'
                  r'.*?\n      \}\n', "", tt_lib.read_text(), flags=re.S)
    assert "rising_edge" not in text
    (tmp_path / "noarc.lib").write_text(text)
    with pytest.raises(sta_check.StaError, match="no path"):
        sta_check.run(tmp_path / "noarc.lib", ramp=10.0, workdir=tmp_path)


@pytest.mark.damaged_copy('Liberty with a renamed cell', 'OpenSTA link')
def test_sta_fails_on_unlinkable_liberty(tt_lib, tmp_path):
    (tmp_path / "renamed.lib").write_text(tt_lib.read_text().replace("cell (BN_BUF_1)", "cell (BN_BUF_X)"))
    with pytest.raises(sta_check.StaError, match="failed or warned"):
        sta_check.run(tmp_path / "renamed.lib", ramp=10.0, workdir=tmp_path)


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v80"])
def test_liberty_min_period_is_the_chain_fmax(corner):
    """Each BN stage's power-clock pins carry min_period = 1 / (its fmax in the chain bench at that corner);
    a stage that passes no tested frequency there is dont_use."""
    import json
    from yoboot import library
    fmax = json.loads((library.BUILD / "char" / f"{corner}.json").read_text())["fmax_MHz"]
    text = (REPO / "lib" / f"yoboot__{corner}.lib").read_text()
    for cell, f in fmax.items():
        body = text.split(f"cell ({cell})")[1].split("\n  cell (")[0]
        periods = [float(x) for x in re.findall(r"min_period : ([\d.]+);", body)]
        if f:
            assert periods == [pytest.approx(1000.0 / f, abs=1e-3)] * 3 and "dont_use" not in body, cell
        else:
            assert periods == [] and "dont_use : true;" in body, cell


def test_sta_min_period_check_just_inside_and_past(tt_lib, tmp_path):
    import json
    from yoboot import library
    fmax = json.loads((library.BUILD / "char" / f"{CORNER}.json").read_text())["fmax_MHz"]["BN_BUF_1"]
    assert fmax, "BN_BUF_1 passes a frequency at tt"
    period = 1000.0 / fmax
    assert sta_check.min_period_slack(tt_lib, period, workdir=tmp_path / "at") == pytest.approx(0.0, abs=1e-3)
    assert sta_check.min_period_slack(tt_lib, period * 0.99, workdir=tmp_path / "past") < 0


def test_committed_views_equal_build():
    from yoboot.views import build as views
    assert views.compare() == []


@pytest.mark.damaged_copy('committed view: one number changed', 'view comparison')
def test_changed_number_in_committed_view_is_caught(tmp_path, monkeypatch):
    from yoboot.views import build as views
    changed = tmp_path / "lib"
    changed.mkdir()
    for _, committed in views.committed_pairs():
        (changed / committed.name).write_text(committed.read_text())
    lib = changed / f"yoboot__{CORNER}.lib"
    lib.write_text(lib.read_text().replace("area : ", "area : 1", 1))
    monkeypatch.setattr(views, "COMMITTED", changed)
    assert views.compare() == [lib.name]


def test_view_comparison_numbers():
    """Run-to-run extraction noise in the last digit passes; a 1 % change, a changed area or a
    changed word fails."""
    from yoboot.views.build import same_view
    good = 'area : 30.0288;\n values("0.03842, 0.05109, 0.07218", "11.91472, 11.88459, 11.83493");'
    assert same_view(good, good.replace("0.05109", "0.05108").replace("11.83493", "11.83494"))
    assert not same_view(good, good.replace("0.05109", "0.05160"))      # +1 %
    assert not same_view(good, good.replace("11.83493", "11.95328"))    # +1 %
    assert not same_view(good, good.replace("30.0288", "30.0750"))      # area of one more 0.046 um2
    assert not same_view(good, good.replace("area", "aera"))
    assert not same_view(good, good.replace(", 0.07218", ""))


# --- Liberty of a multi-input cell from outside cells/ (facts passed explicitly) -------------

AND2_CASE = REPO / "tests" / "cases" / "BNT_AND2"
AND2_GRID = {"ramps": (8.0, 16.0), "loads": (0.002, 0.010)}
AND2_OFF_GRID = {"ramp_ns": 12.0, "load_pf": 0.005, "out": "OUT"}


@pytest.fixture(scope="module")
def and2_lib(tmp_path_factory):
    import tomllib
    from yoboot.charact import timing
    work = tmp_path_factory.mktemp("and2")
    facts = tomllib.loads((AND2_CASE / "cell.toml").read_text())
    char = timing.characterise(AND2_CASE / "BNT_AND2.spice", CORNER, work / "char", bisect_steps=3,
                               facts=facts, **AND2_GRID)
    lib = work / "and2.lib"
    lib.write_text(liberty.write_library([char], {"BNT_AND2": 1.0}, {"BNT_AND2": 25.0}))
    return char, lib, facts


def test_liberty_multi_input_cell(and2_lib):
    char, lib, _ = and2_lib
    text = lib.read_text()
    assert 'data_in : "A&B"' in text
    assert text.count("setup_rising") == 4 and text.count("hold_rising") == 4
    for pin in ("A", "AN", "B", "BN"):
        cap = float(re.search(rf"pin \({pin}\) \{{\s*direction : input;\s*capacitance : ([\d.]+);", text).group(1))
        assert cap > 0, pin
    # each input is measured with the other one sensitising (B = 1 for A, A = 1 for B)
    assert char["constraints"]["A"]["vector"] == {"A": 1, "B": 1}
    assert char["constraints"]["AN"]["vector"] == {"A": 0, "B": 1}
    assert char["constraints"]["BN"]["vector"] == {"A": 1, "B": 0}
    assert char["constraints"]["A"]["output"] == "OUT" and char["constraints"]["BN"]["output"] == "OUTB"
    assert char["arc_vectors"] == {"OUT": {"A": 1, "B": 1}, "OUTB": {"A": 0, "B": 0}}


@pytest.mark.damaged_copy('AND2 case Liberty slowed', 'off-grid re-simulation')
def test_liberty_multi_input_off_grid_and_damage(and2_lib, tmp_path, one_simulation):
    _, lib, facts = and2_lib
    res = liberty.check_arc(AND2_CASE / "BNT_AND2.spice", lib, AND2_OFF_GRID, tmp_path / "ok", facts=facts)
    assert res["ok"], res
    text = lib.read_text()
    bad = re.sub(r"(cell_rise\(delay_template\) \{\s*values\()(.*?\))",
                 lambda m: m.group(1) + re.sub(r"\d+\.\d+", lambda v: f"{float(v.group()) * 1.5:.5f}", m.group(2)),
                 text, flags=re.S)
    assert bad != text
    (tmp_path / "slow.lib").write_text(bad)
    res = liberty.check_arc(AND2_CASE / "BNT_AND2.spice", tmp_path / "slow.lib", AND2_OFF_GRID, tmp_path / "bad",
                            facts=facts)
    assert not res["ok"] and res["cell_rise"]["error"] > liberty.TOLERANCE
    assert len(one_simulation) == 1
