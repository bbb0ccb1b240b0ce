"""Device sizes for a layout, read from the cell's schematic written from the circuit (the circuit is the source)."""
from __future__ import annotations

import re
from pathlib import Path


def device_sizes(schematic: Path, cell: str) -> dict[str, tuple[str, float, float]]:
    """{instance name without its X prefix: (model, W, L)} for the subckt `cell`."""
    text = Path(schematic).read_text()
    body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise SystemExit(f"{schematic}: no .subckt {cell}")
    out = {}
    for line in body.group(0).splitlines():
        if not line[:1] in "Xx":
            continue
        tok = line.split()
        params = dict(t.split("=", 1) for t in tok if "=" in t)
        model = [t for t in tok[1:] if "=" not in t][-1]
        out[tok[0][1:]] = (model, float(params["W"]), float(params["L"]))
    if not out:
        raise SystemExit(f"{schematic}: .subckt {cell} has no devices")
    return out
