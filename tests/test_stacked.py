"""The stacked-row cells (yoboot.layout.bn_stacked: BN_AND3_1, BN_AO21_1): the good layout passes DRC
(both decks) and LVS (the build's sign-off); a damaged copy made here from the build's GDS, with the A and
AN pin labels swapped (the two rails of one dual-rail input exchanged), must fail LVS and, extracted with
parasitics, the function bench (AND3 then computes ~A&B&C, AO21 (~A&B)|C), run in one deck beside the
build's extracted good cell, which must pass it.

(An inner cut of BN_AND3_1's pb or d jumper is not used: with BOOTB/BOOT holding their charge between
cycles, the bench's vectors never expose it, and a test must fail on its damaged input.)
"""
from __future__ import annotations

import gdstk
import pytest

from damage import damaged_extracted, function_pair, good_pex, lvs_of, signed_off

CELLS = ("BN_AND3_1", "BN_AO21_1")


def swap_a_an(cell: gdstk.Cell) -> None:
    """Exchange the texts of the A and AN pin labels."""
    labels = {lb.text: lb for lb in cell.labels if lb.text in ("A", "AN")}
    assert set(labels) == {"A", "AN"}
    labels["A"].text, labels["AN"].text = "AN", "A"


@pytest.fixture(scope="module", params=CELLS)
def swapped(request, tmp_path_factory) -> tuple[str, dict]:
    """(cell, its damaged copy extracted once for both of its checks)."""
    cell = request.param
    return cell, damaged_extracted(cell, swap_a_an, tmp_path_factory.mktemp(f"swap_{cell}"))


@pytest.mark.parametrize("cell", CELLS)
def test_good_cell_drc_and_lvs(cell):
    s = signed_off(cell)
    assert (s["magic_drc_tapped"], s["magic_drc_array"], s["klayout_drc"], s["lvs"]) == (0, 0, 0, "match"), s


@pytest.mark.damaged_copy('BN_AND3_1 / BN_AO21_1: inputs A and AN swapped', 'LVS')
def test_a_an_swapped_fails_lvs(swapped, tmp_path):
    cell, bad = swapped
    assert signed_off(cell)["lvs"] == "match"
    assert not lvs_of(cell, bad, tmp_path)


@pytest.mark.damaged_copy('BN_AND3_1 / BN_AO21_1: inputs A and AN swapped', 'extracted function')
def test_a_an_swapped_fails_function(swapped, tmp_path):
    """tt, 25 MHz, good and damaged in one deck."""
    cell, bad = swapped
    good, damaged = function_pair(cell, good_pex(cell), bad["pex"], tmp_path)
    assert good["pass"], good
    assert not damaged["pass"], damaged
