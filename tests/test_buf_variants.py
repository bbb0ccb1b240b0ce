"""The buffer-variant study (yoboot.sweep.buf_variants, issue 18): its circuits and overlay, and its committed report.

- The study's "library" variant is the library's BN_BUF_1 as its schematic has it (every device's terminals, W
  and L), and "before" differs from it only in the precharge device (the data on its gate, phi3 on its drain) and
  the widths; "eight" has no isolation device.
- The overlay sums the extracted netlist's capacitors between named nets; a capacitor line it cannot read is
  a one-line error, as is a missing extraction.
- The committed report names the run that made it (command, commit, date) and has every variant.
"""
from __future__ import annotations

import re
from collections import Counter

import pytest

from yoboot import library
from yoboot.charact.netlist import read_subckt
from yoboot.layout.sizes import device_sizes
from yoboot.sweep import buf_variants as bv

PEX = library.BUILD / "ext" / "BN_BUF_1.pex.spice"


def _devices(text: str, tmp_path, name: str) -> Counter:
    """(drain, gate, source, W, L) of every device, drain and source in sorted order (a channel has no
    direction)."""
    path = tmp_path / f"{name}.spice"
    path.write_text(text)
    sizes = device_sizes(path, "BN_BUF_1")
    return Counter((*sorted((d.drain, d.source)), d.gate, *sizes[d.name[1:]][1:])
                   for d in read_subckt(path, "BN_BUF_1").devices)


def test_library_variant_is_the_library_schematic(tmp_path):
    caps = bv.overlay(PEX)
    mine = _devices(bv.netlist("library", caps), tmp_path, "library")
    cell = _devices(library.schematic("BN_BUF_1").read_text(), tmp_path, "cell")
    assert mine == cell


def test_before_and_eight_differ_where_they_say(tmp_path):
    caps = bv.overlay(PEX)
    before = _devices(bv.netlist("before", caps), tmp_path, "before")
    # the data on the precharge device's gate, phi3 on its drain, on both sides
    assert before[("n1", "phi3", "IN", 0.42, 0.15)] == 1 and before[("n3", "phi3", "INB", 0.42, 0.15)] == 1
    assert not any(g == "phi3" for *_, g, _w, _l in before)
    eight = _devices(bv.netlist("eight", caps), tmp_path, "eight")
    # eight devices, the pass devices as two fingers each (10 instances): the precharge device straight onto the
    # bootstrap node, no n1/n3 between it and an isolation device
    assert sum(eight.values()) == 10 and eight[("BOOT", "IN", "phi3", 1.36, 0.15)] == 1
    assert not any({"n1", "n3"} & {a, b} for a, b, *_ in eight)


def test_overlay_reads_named_nets_only():
    caps = bv.overlay(PEX)
    assert all(not a.startswith("a_") and not b.startswith("a_") for a, b, _ in caps)
    boot = sum(v for a, b, v in caps if "BOOT" in (a, b))
    assert 0.5 < boot < 5.0, boot


def test_unreadable_capacitor_is_one_line_error(tmp_path):
    bad = tmp_path / "BN_BUF_1.pex.spice"
    bad.write_text(PEX.read_text().replace("\nC0 ", "\nC0 BOOT VGND 0.1pf\nCx ", 1))
    with pytest.raises(bv.VariantError, match="capacitor line not understood"):
        bv.overlay(bad)
    with pytest.raises(bv.VariantError, match="run `make signoff`"):
        bv.overlay(tmp_path / "missing.spice")


def test_committed_report_names_its_run():
    text = bv.REPORT.read_text()
    m = re.search(r"Run: `(python -m yoboot\.sweep\.buf_variants)` on ([0-9a-f]{7,}), (\d{4}-\d{2}-\d{2})\.", text)
    assert m and "uncommitted" not in text.splitlines()[2], "the report names its command, a clean commit and a date"
    for name in bv.VARIANTS:
        assert re.search(rf"^\| {name} \|", text, re.M), name


def test_run_files_each_result_under_its_variant(tmp_path, monkeypatch):
    """run() gathers every climb and tolerance under its own variant and corner (the simulations replaced by
    figures that name them, so a result filed under another variant or corner shows)."""
    names = list(bv.VARIANTS)

    def climb(name, caps, corner, work):
        e = float(names.index(name)) + (0.5 if corner.startswith("ss") else 0.0)
        return {"steps": {25: {"pass": True, "out_high_min_V": 1.7, "out_low_max_V": 0.0, "energy_fJ": e,
                               "first_failing_stage": None}}, "fmax_MHz": 25}

    def tolerance(name, caps, work):
        return {"tolerated_fF": float(names.index(name)), "range": [float(names.index(name)), 8.0]}
    monkeypatch.setattr(bv, "climb", climb)
    monkeypatch.setattr(bv, "tolerance", tolerance)
    r = bv.run(tmp_path, 2)
    for k, name in enumerate(names):
        v = r["variants"][name]
        assert v["tt_025C_1v80"]["steps"][25]["energy_fJ"] == k and v["ss_100C_1v80"]["steps"][25]["energy_fJ"] == k + 0.5
        assert v["tolerance"]["tolerated_fF"] == k
    text = (tmp_path / "bn_buf_variants.md").read_text()
    assert re.search(rf"^\| {names[1]} \|.* 1\.700 V, 1\.0 fJ \| 1\.700 V, 1\.5 fJ \| 1\.00-8\.00 \|$", text, re.M)
