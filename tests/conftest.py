"""The CI's closing summary: after the test session, one table of the library as built (sign-off,
function per corner, fmax), the build steps' times, every damaged copy and whether its check caught
it, the lines tests record with `ci_record` (the kit XOR result), and last the unmet list
(yoboot.targets: every row of spec/targets.toml whose figure is not met, measured).  Everything travels in the
test reports' user_properties, so the summary is complete when pytest-xdist runs the tests in
worker processes.

A test that damages a copy carries `@pytest.mark.damaged_copy(fault, check)`: it asserts the good
cell passes and the damaged one fails, so it passing means the copy was caught.
"""
from __future__ import annotations

import json

import pytest

from yoboot import kit, library, targets
from yoboot.charact.corners import FUNCTION_CORNERS

def pytest_configure(config):
    problem = kit.check()      # the set-up `make` checks first, for a pytest run on its own too
    if problem:
        pytest.exit(problem, returncode=2)
    config.addinivalue_line("markers", "damaged_copy(fault, check): the test makes a damaged copy "
                            "(fault) and asserts that `check` catches it")


# The files with the longest simulations, longest first: pytest-xdist hands out whole files in collection
# order (--dist loadfile --no-loadscope-reorder), so these start at once and no worker is left alone with
# one of them at the end while the others idle.  Every other file follows in its usual order.
LONG_FILES = ("test_adder_static.py", "test_search_answers.py", "test_reproducible.py", "test_maj3.py",
              "test_chain_bench.py", "test_hv.py", "test_views.py", "test_static.py", "test_stacked.py")


def pytest_collection_modifyitems(items):
    rank = {name: i for i, name in enumerate(LONG_FILES)}
    items.sort(key=lambda item: rank.get(item.path.name, len(rank)))


@pytest.fixture
def ci_record(request):
    """ci_record(topic, text): a line for the closing summary."""
    return lambda topic, text: request.node.user_properties.append(("ci_record", (topic, text)))


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    mark = item.get_closest_marker("damaged_copy")
    if mark and rep.when == "call":
        rep.user_properties.append(("damaged_copy", mark.args))


def _json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError):
        return None


def library_table() -> list[str]:
    signoff = (_json(library.BUILD / "signoff" / "summary.json") or {}).get("cells", {})
    fn = {c: _json(library.BUILD / "char" / f"{c}.json") or {} for c in FUNCTION_CORNERS}
    rows = [f"{'cell':10s} {'sites':>5s} {'Magic':>5s} {'KLayout':>7s} {'LVS':>5s} "
            + " ".join(f"{c[:2] + c[-4:]:>11s}" for c in FUNCTION_CORNERS) + "  (function at 25 MHz / fmax MHz)"]
    for cell in library.cells():
        s = signoff.get(cell, {})
        magic = (f"{s['magic_drc_tapped']}/{s['magic_drc_array']}" if "magic_drc_tapped" in s else "-")
        cols = []
        for corner in FUNCTION_CORNERS:
            try:
                ok = targets.passes_at(cell, corner)
            except targets.NotMeasured:
                ok = False
            if library.facts(cell).get("kind") == "static":
                fmax = (_json(library.BUILD / "char" / "static" / f"{cell}.{corner}.json") or {}).get("fmax_MHz")
            else:
                fmax = fn[corner].get("fmax_MHz", {}).get(cell)
            cols.append(f"{('pass' if ok else 'FAIL') + '/' + (f'{fmax:g}' if fmax else '-'):>11s}")
        rows.append(f"{cell:10s} {s.get('sites', '-'):>5} {magic:>5s} {s.get('klayout_drc', '-'):>7} "
                    f"{s.get('lvs', '-'):>5s} " + " ".join(cols))
    return rows


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    tr.section("yoboot CI summary")
    steps = sorted((library.BUILD / "steps").glob("*"), key=lambda f: f.stat().st_mtime)
    if steps:
        tr.write_line("build steps (wall s): " + ", ".join(f"{f.name} {f.read_text().strip()}" for f in steps))
    for line in library_table():
        tr.write_line(line)
    damaged, records = [], []
    for key in ("passed", "failed"):
        for rep in tr.stats.get(key, []):
            for name, args in getattr(rep, "user_properties", []):
                if name == "damaged_copy":
                    case = rep.nodeid.partition("[")[2].rstrip("]")   # the parameter of a parametrized test
                    fault = f"{args[0]} [{case}]" if case else args[0]
                    damaged.append((fault, args[1], rep.passed, rep.nodeid.split("::")[0]))
                elif name == "ci_record" and rep.when == "call":
                    records.append(tuple(args))
    if damaged:
        tr.write_line(f"damaged copies: {sum(d[2] for d in damaged)} caught of {len(damaged)} made")
        for fault, check, caught, where in sorted(damaged):
            tr.write_line(f"  {'caught ' if caught else 'MISSED '} {fault} -- {check} ({where})")
    for topic, text in records:
        tr.write_line(f"{topic}: {text}")
    # the last thing CI prints: what the library does not meet yet (spec/targets.toml)
    for line in targets.unmet_lines():
        tr.write_line(line)
