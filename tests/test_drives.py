"""Drive variants BN_BUF_2 / BN_BUF_4 / BN_AND2_2 at the load they are sized for (cell.toml drive_load_fF;
re-measured on the corrected R+C extraction, see each schematic's header).

Each cell's extracted (R+C) netlist passes the function bench at tt, 25 MHz, which loads it with its design
load between extracted stages (the build's characterisation, build/char).  A damaged copy with every pass
device cut to one finger (all but the first M1/M6 finger deleted) must fail at the same load, run in one
deck beside the good cell, which must pass there too: the drive is what the cell is sized for.
"""
from __future__ import annotations

import pytest

from damage import built_bench, function_pair, good_pex, one_finger

DRIVES = ("BN_BUF_2", "BN_BUF_4", "BN_AND2_2")


@pytest.mark.parametrize("cell", DRIVES)
def test_drive_passes_at_design_load(cell):
    result = built_bench(cell)         # tt, 25 MHz, at its design load between extracted stages
    assert result["pass"] and result["function_pass"] and result["bootstrap_pass"], result
    assert result["cycles_checked"] >= 12


@pytest.mark.parametrize("cell", DRIVES)
@pytest.mark.damaged_copy('drive-2/4 cells with one pass finger', 'function at design load')
def test_one_finger_fails_at_design_load(cell, tmp_path):
    one = tmp_path / f"{cell}_one_finger.spice"
    one.write_text(one_finger(good_pex(cell).read_text(), cell))
    good, bad = function_pair(cell, good_pex(cell), one, tmp_path)      # tt, 25 MHz, design load
    assert good["pass"] and good["function_pass"] and good["bootstrap_pass"], good
    assert not bad["pass"], bad
    assert not bad["function_pass"], "one finger must lose the swing at the design load"
