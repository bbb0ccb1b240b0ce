"""PNG picture of a cell's layout (klayout.lay), with the kit's layer colours where we can."""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer -> (fill colour, dither pattern); drawn in this order
STYLE = [
    ((64, 20), 0xC8E6C9, 1), ((93, 44), 0xFFF59D, 1), ((125, 44), 0xFFCC80, 1),
    ((65, 20), 0x43A047, 0), ((66, 20), 0xE53935, 0), ((95, 20), 0xBDBDBD, 1),
    ((66, 44), 0x212121, 0), ((67, 20), 0x8E24AA, 5), ((67, 44), 0x000000, 0),
    ((68, 20), 0x1E88E5, 9), ((68, 44), 0x0D47A1, 0), ((235, 4), 0x000000, 1), ((236, 0), 0x000000, 1),
]


def render(gds: Path, png: Path, px_per_um: int = 120) -> Path:
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.clear_layers()
    for (l, d), colour, dither in STYLE:
        p = lay.LayerProperties()
        p.source = f"{l}/{d}@1"
        p.fill_color = colour
        p.frame_color = colour
        p.dither_pattern = dither
        view.insert_layer(view.end_layers(), p)
    for (l, d) in ((67, 5), (68, 5)):
        p = lay.LayerProperties(); p.source = f"{l}/{d}@1"; p.frame_color = 0x000000
        view.insert_layer(view.end_layers(), p)
    view.max_hier()
    # the picture is the cell's own extent (plus a margin), not the view's square default
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(0.3, 0.3)
    w = int(box.width() * px_per_um)
    h = int(box.height() * px_per_um)
    view.resize(w, h)
    view.zoom_box(box)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), w, h)
    return png


if __name__ == "__main__":
    print(render(Path(sys.argv[1]), Path(sys.argv[2])))
