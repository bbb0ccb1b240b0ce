"""GDS written byte for byte the same by every build of one commit.

GDSII keeps a modification and an access time in the library header and in every structure
header; gdstk and KLayout fill them with the time of writing unless told otherwise, so two
builds of the same layout differed in those bytes alone."""
from __future__ import annotations

import datetime
from pathlib import Path

# gdstk's header time (KLayout, with timestamps off, writes zeros: it takes no given time)
TIMESTAMP = datetime.datetime(1970, 1, 1)


def write_gdstk(lib, path) -> None:
    lib.write_gds(str(path), timestamp=TIMESTAMP)


def write_klayout(layout, path: Path, cell=None) -> None:
    """The layout, or only `cell` and what it holds."""
    import klayout.db as db
    opts = db.SaveLayoutOptions()
    opts.set_format_from_filename(str(path))
    opts.gds2_write_timestamps = False
    if cell is not None:
        opts.select_cell(cell.cell_index())
    layout.write(str(path), opts)
