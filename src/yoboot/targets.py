"""Measure every row of spec/targets.toml and print what is unmet.

    python -m yoboot.targets            # the unmet rows: target, measured, where (make unmet)
    python -m yoboot.targets --all      # every row with its measurement and state

Each row has one small registered measurement (`@measures(id)`) that reads the build (build/...) or, for a
run too long for CI, the committed report the row names.  A measurement returns the figure (a number) and
a short text, or None for the figure where what it measures is not built yet.  The state of a row is
whether its figure holds its limit; tests/test_targets.py fails where that differs from the row's `met`.
"""
from __future__ import annotations

import argparse
import importlib.util
import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from . import library, spec
from .charact.corners import CORNERS, FUNCTION_CORNERS, LIBERTY_CORNERS
from .charact import bench
from .charact.run import REQUIRED_MHZ

BUILD = library.BUILD
REPORTS = library.ROOT / "reports"
LIB = library.ROOT / "lib"
STATIC_CELLS = "static"
CAPTURE_CELLS = ("CAPT_1", "CAPT_2", "CAPTR_1")
ALL_CORNERS = ("tt_025C_1v80", "ss_100C_1v80", "ff_n40C_1v95", "tt_100C_1v80")


class NotMeasured(RuntimeError):
    """The build or report a measurement reads is not there (the text says which step makes it)."""


@dataclass(frozen=True)
class Measured:
    value: float | None     # None: the thing is not built yet, so the figure cannot hold
    text: str


MEASURES: dict[str, Callable[[], Measured]] = {}


def measures(id_: str):
    def register(fn):
        MEASURES[id_] = fn
        return fn
    return register


def state(t: spec.Target) -> tuple[Measured | None, bool | None, str]:
    """(measurement, holds, why not measured): holds is None when the figure could not be read."""
    try:
        m = MEASURES[t.id]()
    except NotMeasured as e:
        return None, None, str(e)
    except Exception as e:          # a measurement that breaks is reported on its row; the test fails it
        return None, None, f"measurement failed: {type(e).__name__}: {e}"
    return m, (m.value is not None and t.holds(m.value)), ""


# --- readers ------------------------------------------------------------------------------------------------
def _report(path: Path, step: str) -> str:
    """A file the build or a long run wrote; NotMeasured naming the step that writes it when it is missing."""
    if not path.exists():
        raise NotMeasured(f"{path.relative_to(library.ROOT)} missing (run {step})")
    return path.read_text()


def _json(path: Path, step: str):
    return json.loads(_report(path, step))


def md_tables(text: str) -> list[list[dict[str, str]]]:
    """Every Markdown table in `text` as a list of rows, each a dict header -> cell text."""
    tables, lines = [], text.splitlines()
    i = 0
    while i + 1 < len(lines):
        if lines[i].startswith("|") and re.match(r"^\|(\s*:?-+:?\s*\|)+\s*$", lines[i + 1]):
            head = [c.strip() for c in lines[i].strip().strip("|").split("|")]
            rows, i = [], i + 2
            while i < len(lines) and lines[i].startswith("|"):
                cells = [c.strip() for c in lines[i].strip().strip("|").split("|")]
                rows.append(dict(zip(head, cells)))
                i += 1
            tables.append(rows)
        else:
            i += 1
    return tables


def _table_with(text: str, column: str, where: str) -> list[dict[str, str]]:
    for rows in md_tables(text):
        if rows and column in rows[0]:
            return rows
    raise NotMeasured(f"{where} has no table with a column {column!r}")


def _count(names, what: str) -> Measured:
    names = sorted(names)
    return Measured(len(names), f"{len(names)} {what}" + (f": {', '.join(names)}" if names else ""))


def not_built(module: str | None = None, path: Path | None = None) -> Measured:
    """For a row whose bench or flow does not exist yet: None while it is missing; once it exists the row
    needs a real measurement, so this refuses to stand in for one."""
    exists = (importlib.util.find_spec(module) is not None) if module else path.exists()
    name = module or str(path.relative_to(library.ROOT))
    if exists:
        raise RuntimeError(f"{name} exists now: measure the row's figure with it (yoboot.targets)")
    return Measured(None, f"not built ({name} does not exist)")


# --- sign-off -----------------------------------------------------------------------------------------------
def _signoff() -> dict:
    return _json(BUILD / "signoff" / "summary.json", "make signoff")["cells"]


@measures("magic_drc")
def _magic_drc():
    s = _signoff()
    bad = {c: r["magic_drc_tapped"] + r["magic_drc_array"] for c, r in s.items()}
    return Measured(sum(bad.values()), f"{sum(bad.values())} errors over {len(s)} cells"
                    + "".join(f"; {c} {n}" for c, n in bad.items() if n))


@measures("klayout_drc")
def _klayout_drc():
    s = _signoff()
    n = sum(r["klayout_drc"] for r in s.values())
    return Measured(n, f"{n} errors over {len(s)} cells")


@measures("lvs")
def _lvs():
    return _count([c for c, r in _signoff().items() if r["lvs"] != "match"], "cells do not match")


def sites(cell: str) -> Measured:
    n = _signoff()[cell]["sites"]
    return Measured(n, f"{cell} {n} sites")


for _id in ("bn_buf_1_sites", "bn_buf_2_sites", "bn_buf_4_sites"):
    measures(_id)(lambda i=_id: sites(spec.target(i).cells[0]))


# --- function -----------------------------------------------------------------------------------------------
def _char(corner: str) -> dict:
    return _json(BUILD / "char" / f"{corner}.json", "make charact")


def passes_at(cell: str, corner: str, mhz: float = REQUIRED_MHZ) -> bool:
    """Whether a cell's extracted function bench (a BN stage's or a static cell's) passes at `corner`, `mhz`."""
    if library.facts(cell).get("kind") == STATIC_CELLS:
        benches = _json(BUILD / "char" / "static" / f"{cell}.{corner}.json", "make charact")["benches"]
    else:
        benches = _char(corner)["benches"]
    return bool(bench.passes_at(benches, cell, mhz))


def failing_at(corner: str, mhz: float = REQUIRED_MHZ) -> list[str]:
    return [c for c in library.cells() if not passes_at(c, corner, mhz)]


for _corner in CORNERS:
    measures(f"function_{_corner}")(
        lambda c=_corner: _count(failing_at(c), f"of {len(library.cells())} cells fail at {REQUIRED_MHZ:g} MHz"))


def device_extreme(group: str, key: str, worst_key: str, pick=max) -> Measured:
    """The largest (or, pick=min, smallest) of a bench figure over every BN stage at the sign-off
    corners, REQUIRED_MHZ: bench[group][key], with the device bench[group]["worst"][worst_key] names."""
    found = []
    for corner in FUNCTION_CORNERS:
        for b in _char(corner)["benches"]:
            v = b[group][key] if b["freq_MHz"] == REQUIRED_MHZ and b.get("kind", "function") == "function" else None
            if v is not None:
                found.append((v, b["cell"], corner, b[group]["worst"][worst_key]["device"]))
    if not found:
        raise NotMeasured(f"no {REQUIRED_MHZ:g} MHz bench in build/char (run make charact)")
    v, cell, corner, dev = pick(found)
    return Measured(v, f"{v:.3f} V, {cell} {dev} at {corner}")


@measures("gate_oxide")
def _gate_oxide():
    figures = [device_extreme("gate_oxide", f"{f}_max_V", f) for f in ("vgs_on", "vgd_on", "vgb_off")]
    worst, name = max(zip(figures, ("Vgs on", "Vgd on", "Vgb off")), key=lambda x: x[0].value)
    return Measured(worst.value, f"{name} {worst.text} (" + ", ".join(
        f"{n} {m.value:.3f}" for m, n in zip(figures, ("Vgs on", "Vgd on", "Vgb off"))) + " V)")


@measures("device_vds")
def _device_vds():
    return device_extreme("device_terminals", "vds_max_V", "vds")


@measures("device_vbs_forward")
def _device_vbs_forward():
    return device_extreme("device_terminals", "vbs_max_V", "vbs_max")


@measures("device_vbs_reverse")
def _device_vbs_reverse():
    return device_extreme("device_terminals", "vbs_min_V", "vbs_min", pick=min)


def chains_failing(char: dict, mhz: float = REQUIRED_MHZ) -> Measured:
    """The buffers whose chain of themselves (bench kind "chain") fails in a corner's results `char` at
    `mhz`, with the stage each loses its level from."""
    benches = [b for b in char["benches"] if b.get("kind") == "chain" and b["freq_MHz"] == mhz]
    if not benches:
        raise NotMeasured(f"build/char/{char['corner']}.json has no chain bench at {mhz:g} MHz (run make charact)")
    bad = {b["cell"]: b["first_failing_stage"] or "bootstrap" for b in benches if not b["pass"]}
    return Measured(len(bad), f"{len(bad)} of {len(benches)} chains fail at {mhz:g} MHz"
                    + (": " + ", ".join(f"{c} from {s}" for c, s in sorted(bad.items())) if bad else ""))


def lowest_fmax(char: dict, cells: tuple[str, ...] = ()) -> Measured:
    """The lowest fmax (0 where a cell fails at 25 MHz) over `cells` (default every BN stage) in a corner's
    results `char`."""
    fmax = char["fmax_MHz"]
    got = {c: fmax[c] or 0.0 for c in (cells or sorted(fmax))}
    low = min(got.values())
    return Measured(low, f"{low:g} MHz (" + ", ".join(f"{c} {v:g}" for c, v in sorted(got.items())) + ")")


for _corner in FUNCTION_CORNERS:
    measures(f"bn_chain_{_corner}")(lambda c=_corner: chains_failing(_char(c)))
    measures(f"fmax_{_corner}")(lambda c=_corner: lowest_fmax(_char(c)))
    measures(f"fmax_drive2_{_corner}")(lambda c=_corner: lowest_fmax(_char(c), spec.target(f"fmax_drive2_{c}").cells))


# --- cells and views ----------------------------------------------------------------------------------------
def edge_profile_problems(rule: str) -> list[str]:
    """Cells whose edge profile (qa.abutment) breaks `rule`."""
    from .qa import abutment
    out = []
    for c in library.cells():
        gds = library.gds(c)
        if not gds.exists():
            raise NotMeasured(f"{gds.relative_to(library.ROOT)} missing (run make signoff)")
        if abutment.check_cell(gds, c)[rule]:
            out.append(c)
    return out


@measures("edge_margin")
def _edge_margin():
    from . import template as T
    return _count(edge_profile_problems("met1"),
                  f"of {len(library.cells())} cells have met1 other than the rails within {T.edge_margin():g} um "
                  "of an edge")


@measures("hvtp_upper_half")
def _hvtp_upper_half():
    from . import template as T
    return _count(edge_profile_problems("hvtp"),
                  f"of {len(library.cells())} cells lack the kit's hvtp band (y {T.HVTP_Y[0]}-{T.HVTP_Y[1]}) "
                  "at an edge or along VPWR")


@measures("abutment_all_with_all")
def _abutment_all_with_all():
    a = _json(BUILD / "signoff" / "summary.json", "make signoff")["abutment_array"]
    bad = a["hits"]["magic"] + a["hits"]["klayout"] + len(a["abutments_missing"])
    ok = bad == 0 and a["cells"] == library.cells()
    return Measured(int(ok), f"{'clean' if ok else 'NOT clean'}: {a['abutments']} abutments of {len(a['cells'])} "
                    f"cells and {len(a['kit'])} kit cells ({len(a['abutments_missing'])} missing), {a['rows']} rows; "
                    f"Magic {a['hits']['magic']}, KLayout {a['hits']['klayout']} hits")


@measures("carry_cell_maj3_2")
def _maj3_2():
    n = int("BN_MAJ3_2" in library.cells())
    return Measured(n, "in the library" if n else "not in cells/")


def liberty_files() -> dict[str, Path]:
    return {c: LIB / f"yoboot__{c}.lib" for c in LIBERTY_CORNERS}


def liberty_cells(text: str) -> dict[str, str]:
    """cell name -> its Liberty group's text (up to the next cell)."""
    parts = re.split(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", text, flags=re.M)
    return dict(zip(parts[1::2], parts[2::2]))


def lacking_setup_hold(liberty: str) -> set[str]:
    """Capture cells without both a setup and a hold arc in one Liberty file's text."""
    cells = liberty_cells(liberty)
    return {c for c in CAPTURE_CELLS
            if not (re.search(r"timing_type\s*:\s*setup_", cells.get(c, ""))
                    and re.search(r"timing_type\s*:\s*hold_", cells.get(c, "")))}


@measures("capture_setup_hold")
def _capture_setup_hold():
    bad = set().union(*(lacking_setup_hold(p.read_text()) for p in liberty_files().values()))
    return _count(bad, "capture cells lack setup/hold arcs")


# as OpenROAD-flow-scripts reads a platform's and ADDITIONAL_LIBS' Liberty (scripts/synth_stdcells.tcl)
ORFS_READ_LIBERTY = ("read_liberty -overwrite -setattr liberty_cell -lib {lib}; "
                     "read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func "
                     "-ignore_buses {lib}")


def yosys_error(path: Path) -> str:
    """Yosys's first error reading a Liberty file as ORFS does, or "" when it reads it."""
    p = subprocess.run(["yosys", "-q", "-p", ORFS_READ_LIBERTY.format(lib=path)], capture_output=True, text=True)
    if not p.returncode:
        return ""
    return next((l.strip() for l in (p.stderr + p.stdout).splitlines() if "ERROR" in l), f"exit {p.returncode}")


@measures("yosys_reads_liberty")
def _yosys_reads_liberty():
    errors = {path.name: yosys_error(path) for path in liberty_files().values()}
    return _count([f"{name} ({e})" for name, e in errors.items() if e], "Liberty files stop Yosys")


def lacking_internal_power(liberty: str) -> set[str]:
    return {cell for cell, body in liberty_cells(liberty).items() if "internal_power" not in body}


@measures("liberty_internal_power")
def _liberty_internal_power():
    bad = set().union(*(lacking_internal_power(p.read_text()) for p in liberty_files().values()))
    return Measured(len(bad), f"{len(bad)} of {len(library.cells())} cells have no internal_power")


@measures("liberty_corners")
def _liberty_corners():
    return _count([c for c in ALL_CORNERS if not (LIB / f"yoboot__{c}.lib").exists()], "corners missing")


@measures("liberty_resimulated")
def _liberty_resimulated():
    return not_built(module="yoboot.qa.resim")


@measures("gates_just_past")
def _gates_just_past():
    return not_built(path=library.ROOT / "spec" / "sta.toml")


# --- CI ------------------------------------------------------------------------------------------------------
def ci_minutes(text: str) -> Measured:
    """The whole `.ci/run` of reports/ci_time.md (yoboot.qa.ci_time), in minutes, with its run."""
    m = re.search(r"\*\*(\d+) s \([\d.]+ min\)\*\*, exit (\d+)", text)
    run = re.search(r"on commit (\S+), (\S+):", text)
    if not m or not run:
        raise NotMeasured("reports/ci_time.md has no run line (python -m yoboot.qa.ci_time --commit)")
    if int(m.group(2)):
        return Measured(None, f"the run of {run.group(1)} failed (exit {m.group(2)})")
    # unrounded: a run one second past the limit misses it
    return Measured(int(m.group(1)) / 60, f"{int(m.group(1))} s on commit {run.group(1)}, {run.group(2).rstrip(':')}")


@measures("ci_minutes_2cores")
def _ci_minutes():
    return ci_minutes(_report(REPORTS / "ci_time.md", "python -m yoboot.qa.ci_time --commit"))


# --- the routed block ---------------------------------------------------------------------------------------
def _block() -> dict:
    return _json(BUILD / "block" / "summary.json", "make block")


@measures("block_clean")
def _block_clean():
    r = _block()
    faults = {"router": r["drt_violations"], "Magic": r["magic_drc"], "KLayout": r["klayout_drc"],
              "LVS": int(r["lvs"] != "match"), "phase": len(r["phase_problems"])}
    n = sum(faults.values())
    return Measured(n, f"{n} ({', '.join(f'{k} {v}' for k, v in faults.items())})")


def _wns(corner: str) -> Measured:
    t = _block()["timing"].get(corner)
    if t is None or "error" in t:
        raise NotMeasured(f"block STA at {corner}: {t and t['error']}")
    return Measured(t["wns_ns"], f"{t['wns_ns']:.3f} ns")


for _corner in LIBERTY_CORNERS:
    measures(f"block_setup_wns_{_corner}")(lambda c=_corner: _wns(c))


@measures("block_hold_whs")
def _block_hold():
    timing = _block()["timing"]
    worst = min((t["whs_ns"], c) for c, t in timing.items() if "error" not in t)
    return Measured(worst[0], f"{worst[0]:.3f} ns at {worst[1]}")


@measures("orfs_drop_in")
def _orfs():
    return not_built(path=library.ROOT / "orfs")


# --- interface energy ---------------------------------------------------------------------------------------
def _static(name: str) -> dict:
    return _json(BUILD / "char" / "static" / name, "make charact")


@measures("entry_energy")
def _entry_energy():
    r = _static("ENTRY_1.tt_025C_1v80.json")
    e = next(b for b in r["benches"] if b["freq_MHz"] == 25.0)["energy_per_cycle_fJ"]
    return Measured(e["total"], f"{e['total']:.1f} fJ (VPWR {e['VPWR']:.1f})")


@measures("pg2_active_overhead")
def _pg2_active():
    g = _static("PG2_1.group.json")
    return Measured(g["gate_overhead_fJ_per_cycle"], f"{g['gate_overhead_fJ_per_cycle']:.1f} fJ")


@measures("pg2_idle")
def _pg2_idle():
    e = _static("PG2_1.group.json")["configs"]["gate0"]["energy_per_cycle_fJ"]
    return Measured(e["total"], f"{e['total']:.1f} fJ (VPWR {e['vpwr']:.1f})")


# --- proof block and long runs: the committed reports ------------------------------------------------------
ADDER_REPORT = REPORTS / "adder" / "adder.md"


def adder_row(text: str, mhz: int) -> dict[str, str]:
    """The row of reports/adder/adder.md's energy/function table at `mhz`."""
    for r in _table_with(text, "BNCRL function", "reports/adder/adder.md"):
        if r["MHz"] == str(mhz):
            return r
    raise NotMeasured(f"reports/adder/adder.md has no {mhz} MHz row")


def adder_function(text: str, mhz: int) -> Measured:
    verdict = adder_row(text, mhz)["BNCRL function"]
    if verdict == "PASS":
        return Measured(0, "PASS")
    m = re.fullmatch(r"FAIL: (\d+) of (\d+) bits", verdict)
    if not m:
        raise NotMeasured(f"reports/adder/adder.md: {mhz} MHz verdict {verdict!r} not understood")
    return Measured(int(m.group(1)), f"{m.group(1)} of {m.group(2)} bits wrong")


for _mhz in (25, 50, 75, 100):
    measures(f"adder_function_{_mhz}MHz")(
        lambda f=_mhz: adder_function(_report(ADDER_REPORT, "make adder"), f))


@measures("adder_energy_ratio")
def _adder_energy_ratio():
    r = adder_row(_report(ADDER_REPORT, "make adder"), 25)
    ratio = float(r["BNCRL"]) / float(r["static"])
    return Measured(round(ratio, 3), f"{ratio:.2f} ({r['BNCRL']} / {r['static']} fJ)")


CHAIN_REPORT = REPORTS / "adder" / "chain.md"


def carry_chain_ss(text: str) -> Measured:
    """reports/adder/chain.md's verdict for the chain at ss_100C_1v80, 25 MHz: 1 passes, 0 fails."""
    m = re.search(r"At ss_100C_1v80 \([^)]*\) the chain (passes|fails)[^:]* at 25 MHz:?\s*(\d+)?", text)
    if not m:
        raise NotMeasured("reports/adder/chain.md states no ss_100C_1v80 result at 25 MHz")
    ok = m.group(1) == "passes"
    return Measured(int(ok), "PASS" if ok else f"FAIL ({m.group(2)} carry rails wrong)")


@measures("carry_chain_ss_100C_1v80")
def _carry_chain_ss():
    return carry_chain_ss(_report(CHAIN_REPORT, "python -m yoboot.adder.chain"))


def hv_cells() -> list[str]:
    """The thick-oxide cells but their tap."""
    from .layout import hv
    from .signoff.hv import TAP
    return [c for c in hv.cells() if c != TAP]


@measures("hv_stage_set")
def _hv_stage_set():
    have = {c.removesuffix("_HV") for c in hv_cells()}
    bn = [c for c in library.cells() if library.facts(c).get("kind") != STATIC_CELLS]
    return _count([c for c in bn if c not in have], f"of {len(bn)} BN stages have no thick-oxide variant")


@measures("hv_views")
def _hv_views():
    lef = (LIB / "yoboot.lef").read_text()
    libs = [p.read_text() for p in LIB.glob("*.lib")]
    cells = hv_cells()
    return _count([c for c in cells if not (re.search(rf"^MACRO {c}\b", lef, re.M)
                                             and any(c in liberty_cells(t) for t in libs))],
                  f"of {len(cells)} thick-oxide cells have no LEF/Liberty")


HV_REPORT = REPORTS / "hv" / "summary.md"


def hv_extracted(text: str, column: str) -> list[tuple[float, str, str]]:
    """(value of `column`, cell, case) for every extracted row of reports/hv/summary.md's bench table."""
    rows = _table_with(text, column, "reports/hv/summary.md")
    found = [(float(r[column]), r["cell"], r["netlist, corner, VDD"]) for r in rows
             if r["netlist, corner, VDD"].startswith("extracted")]
    if not found:
        raise NotMeasured("reports/hv/summary.md lists no extracted stage")
    return found


@measures("hv_bootstrap_gain")
def _hv_gain():
    found = hv_extracted(_report(HV_REPORT, "make hv"), "bootstrap gain min (> 0.9)")
    g, cell, case = min(found)
    return Measured(g, f"{g:.4f} ({cell}, {case}; best {max(found)[0]:.4f})")


@measures("hv_gate_oxide")
def _hv_gate_oxide():
    found = hv_extracted(_report(HV_REPORT, "make hv"), "BOOT oxide max V")
    v, cell, case = max(found)
    at_3v3 = max(f for f in found if f[2].endswith(" 3.3V"))
    return Measured(v, f"{v:.3f} V ({cell}, {case}; at 3.3 V {at_3v3[0]:.3f} V, {at_3v3[1]})")


# --- the list -----------------------------------------------------------------------------------------------
def rows(only_unmet: bool) -> list[tuple[spec.Target, Measured | None, bool | None, str]]:
    out = []
    for t in spec.targets():
        m, holds, why = state(t)
        if only_unmet and t.met and holds is not False:
            continue
        out.append((t, m, holds, why))
    return out


def disagreement(t: spec.Target, holds: bool | None) -> str:
    """What is wrong with a row's `met` given its measurement ("" when the row tells the truth)."""
    if holds is None:
        return "not measured"
    if holds != t.met:
        return ("met now: take it off the list (met = true)" if holds
                else "missed: put it on the list (met = false)")
    return ""


def format_row(t: spec.Target, m: Measured | None, holds: bool | None, why: str) -> list[str]:
    limit = f"{'<=' if t.sense == 'max' else '>='} {t.limit:g} {t.unit}".rstrip()
    measured = m.text if m else f"not measured here: {why}"
    wrong = disagreement(t, holds) if m else ""
    issue = f" [issue {t.issue}]" if t.issue else ""
    return [f"- {t.id}{issue}: measured {measured}; limit {limit}" + (f"  ** {wrong}" if wrong else ""),
            f"    {t.what}; where: {t.where}"]


def unmet_lines() -> list[str]:
    found = rows(only_unmet=True)
    head = (f"unmet list: {len(found)} of {len(spec.targets())} targets not met (spec/targets.toml); "
            "no release while it holds a row")
    return [head] + [line for r in found for line in format_row(*r)]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--all", action="store_true", help="every row, met or not")
    a = ap.parse_args(argv)
    if a.all:
        for t, m, holds, why in rows(only_unmet=False):
            first, second = format_row(t, m, holds, why)
            print(f"[{'unmeasured' if holds is None else 'met' if holds else 'UNMET':>10s}] {first[2:]}\n{second}")
    else:
        print("\n".join(unmet_lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
