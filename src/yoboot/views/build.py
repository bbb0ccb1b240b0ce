"""All library views from the build: LEF from the GDS, Liberty per corner from the extracted-netlist
characterisation, OpenSTA read-back; and the comparison of the committed copies in lib/.

    python -m yoboot.views.build            # build/lef, build/lib, STA check
    python -m yoboot.views.build --commit   # ... and copy them into lib/
    python -m yoboot.views.build --compare  # committed lib/ files must equal the regenerated ones
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import sys
from pathlib import Path

from .. import library
from ..charact.corners import LIBERTY_CORNERS
from . import lef, liberty, liberty_static, sta_check

COMMITTED = library.ROOT / "lib"
BUILT_LEF = library.BUILD / "lef" / "yoboot.lef"
BUILT_LIB = library.BUILD / "lib"
CHARACT = library.BUILD / "charact"
STA_DIR = library.BUILD / "sta"
STA_CHAIN_CELL = "BN_BUF_1"


def lib_name(corner: str) -> str:
    return f"yoboot__{corner}.lib"


def build() -> list[Path]:
    BUILT_LEF.parent.mkdir(parents=True, exist_ok=True)
    BUILT_LEF.write_text(lef.library(lef.cell_directions(), lef.GDS_DIR))
    problems = lef.check(BUILT_LEF, lef.GDS_DIR)
    if problems:
        raise SystemExit("LEF does not match the GDS:\n  " + "\n  ".join(problems))
    out = [BUILT_LEF]
    BUILT_LIB.mkdir(parents=True, exist_ok=True)
    for corner in LIBERTY_CORNERS:
        chars = []
        for cell in library.cells():
            f = CHARACT / f"{cell}.{corner}.json"
            if not f.exists():
                raise SystemExit(f"no characterisation {f}: run `make charact` first")
            chars.append(json.loads(f.read_text()))
        # static interface cells (charact.static_bench) have their own cell groups and templates
        static = [c for c in chars if c.get("kind") == "static"]
        chars = [c for c in chars if c.get("kind") != "static"]
        fn = library.BUILD / "char" / f"{corner}.json"
        if not fn.exists():
            raise SystemExit(f"no function results {fn}: run `make charact` first")
        text = liberty.write_library(chars, {c["cell"]: liberty.lef_area(BUILT_LEF, c["cell"]) for c in chars},
                                     json.loads(fn.read_text())["fmax_MHz"])
        if static:
            text = text[:text.rindex("}")] + liberty_static.groups(
                static, {c["cell"]: liberty.lef_area(BUILT_LEF, c["cell"]) for c in static},
                {c["cell"]: library.facts(c["cell"]) for c in static}) + "}\n"
        path = BUILT_LIB / lib_name(corner)
        path.write_text(text)
        ramp = min(chars[0]["slews_ns"]) / 0.6 * 1.25   # a phase a little slower than the grid's fastest
        # the STA chain is two buffer stages (sta_check wires IN/INB); every cell of the Liberty
        # is parsed and linked-checked when OpenSTA reads the library
        sta_check.run(path, ramp, cell=STA_CHAIN_CELL, workdir=STA_DIR / corner)
        out.append(path)
        print(f"wrote {path}; OpenSTA reads it and reports a path")
    return out


def committed_pairs() -> list[tuple[Path, Path]]:
    return [(BUILT_LEF, COMMITTED / "yoboot.lef")] + \
           [(BUILT_LIB / lib_name(c), COMMITTED / lib_name(c)) for c in LIBERTY_CORNERS]


# Two builds of the same sources differ in the last printed digit: Magic's extraction sums
# capacitances in a run-dependent order (0.68601f vs 0.686f on one node of BN_BUF_4), and two
# clean builds gave 0.05109 vs 0.05108 ns and 11.83493 vs 11.83494 ns.  Numbers therefore count as
# equal within 0.1 % (relative) or 2e-5 (absolute, two units of the 5th decimal); all other text
# must be identical.  A delay changed by 1 % or an area changed by one site still fails.
NUMBER = re.compile(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?")
REL_NOISE, ABS_NOISE = 1e-3, 2e-5


def same_view(a: str, b: str) -> bool:
    """True when two views have the same text and numbers equal within the extraction's noise."""
    if NUMBER.split(a) != NUMBER.split(b):
        return False
    na, nb = NUMBER.findall(a), NUMBER.findall(b)
    return len(na) == len(nb) and all(
        x == y or abs(float(x) - float(y)) <= max(ABS_NOISE, REL_NOISE * max(abs(float(x)), abs(float(y))))
        for x, y in zip(na, nb))


def compare() -> list[str]:
    """Names of committed views that differ from (or lack) their regenerated twin."""
    bad = []
    for built, committed in committed_pairs():
        if not committed.exists() or not built.exists() or not same_view(committed.read_text(), built.read_text()):
            bad.append(committed.name)
    return bad


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--commit", action="store_true", help="copy the regenerated views into lib/")
    ap.add_argument("--compare", action="store_true", help="fail when lib/ differs from the build")
    ap.add_argument("--out", type=Path, help="write lef/, lib/, sta/ here instead of build/ "
                    "(GDS from build/gds; characterisation from --charact)")
    ap.add_argument("--charact", type=Path, help="characterisation JSON directory (default build/charact)")
    a = ap.parse_args(argv)
    global BUILT_LEF, BUILT_LIB, CHARACT, STA_DIR
    if a.out:
        BUILT_LEF, BUILT_LIB, STA_DIR = a.out / "lef" / "yoboot.lef", a.out / "lib", a.out / "sta"
    if a.charact:
        CHARACT = a.charact
    build()
    if a.commit:
        COMMITTED.mkdir(exist_ok=True)
        for built, committed in committed_pairs():
            shutil.copyfile(built, committed)
            print(f"committed copy {committed}")
    if a.compare:
        bad = compare()
        if bad:
            print(f"committed views differ from the regenerated ones: {', '.join(bad)} "
                  f"(run `make commit` and review the diff)", file=sys.stderr)
            return 1
        print("committed views equal the regenerated ones")
    return 0


if __name__ == "__main__":
    sys.exit(main())
