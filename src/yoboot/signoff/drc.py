"""Magic full DRC and the kit's KLayout deck on a GDS top cell; both must report 0.  Plus lvtn.9,
which neither checks as drawn (the kit KLayout deck has no rule for it, Magic only between devices)."""
from __future__ import annotations

import re
import subprocess
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from .. import kit

PDK = kit.PDK
MAGICRC = PDK / "libs.tech/magic/sky130A.magicrc"
KLAYOUT_DECK = PDK / "libs.tech/klayout/drc/sky130A_mr.drc"
HERE = Path(__file__).parent


def timed(seconds: dict, key: str | None, fn, *args):
    """fn(*args), its wall time kept in seconds[key] (key None: not kept)."""
    t = time.time()
    out = fn(*args)
    if key:
        seconds[key] = round(time.time() - t, 1)
    return out


def magic_drc(gds: Path, top: str, report: Path) -> int:
    """Error count from Magic drc(full); raises if Magic did not check the cell."""
    report.parent.mkdir(parents=True, exist_ok=True)
    p = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(HERE / "magic_drc.tcl"),
         str(Path(gds).resolve()), top, str(Path(report).resolve())],
        capture_output=True, text=True, cwd=report.parent)
    m = re.search(r"YOBOOT_DRC_COUNT (\d+)", p.stdout)
    if not m:
        raise RuntimeError(f"Magic DRC of {top} did not run:\n{p.stdout[-3000:]}\n{p.stderr[-2000:]}")
    return int(m.group(1))


def klayout_drc(gds: Path, top: str, report: Path) -> int:
    """Error count from the kit deck with feol, beol and offgrid switched on (all are off by default)."""
    gds, report = Path(gds).resolve(), Path(report).resolve()
    report.parent.mkdir(parents=True, exist_ok=True)
    cmd = ["klayout", "-b", "-r", str(KLAYOUT_DECK), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
           "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
           "-rd", "thr=2"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0 or not report.exists():
        raise RuntimeError(f"KLayout DRC of {top} failed:\n{p.stdout[-3000:]}\n{p.stderr[-2000:]}")
    return count_lyrdb(report)


def count_lyrdb(report: Path) -> int:
    root = ET.parse(report).getroot()
    items = root.find("items")
    return 0 if items is None else len(items.findall("item"))


def lyrdb_summary(report: Path) -> dict[str, int]:
    root = ET.parse(report).getroot()
    out: dict[str, int] = {}
    items = root.find("items")
    for it in ([] if items is None else items.findall("item")):
        cat = it.findtext("category", "").strip("'")
        out[cat] = out.get(cat, 0) + 1
    return out


def lvtn_hvtp_hits(gds: Path, tops: list[str]) -> dict[str, int]:
    """lvtn.9 over each top of a layout: lvtn nearer hvtp than 0.38 um, or overlapping it."""
    import klayout.db as db
    from .. import template as T
    ly = db.Layout()
    ly.read(str(gds))
    space = round(T.rules()["lvtn.hvtp.space"] / ly.dbu)
    hits = {}
    for top in tops:
        cell = ly.cell(top)
        lvtn, hvtp = (db.Region(cell.begin_shapes_rec(ly.layer(*T.LAYERS[n]))).merged() for n in ("lvtn", "hvtp"))
        hits[top] = lvtn.separation_check(hvtp, space).count() + (lvtn & hvtp).count()
    return hits
