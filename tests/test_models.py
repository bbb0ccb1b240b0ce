"""The trimmed model library (corners.model_lib) must simulate our devices exactly as the kit's
combined library does, and must refuse a device it left out."""
from __future__ import annotations

import re
import subprocess

import pytest

from yoboot.charact import ngspice_env
from yoboot.charact.corners import kit_model_lib, model_lib

DEVICES = """X1 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X2 dp g vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
X3 ds g 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
R1 dn vdd 10k
R2 dp 0 10k
R3 ds vdd 10k
V1 vdd 0 1.8
V2 g 0 0.9
"""


def _op(lib, section, body, tmp_path, name):
    deck = tmp_path / f"{name}.cir"
    deck.write_text(f"* {name}\n.lib {lib} {section}\n{body}.op\n.print op v(dn) v(dp) v(ds)\n.end\n")
    p = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, env=ngspice_env.env())
    return p, {m.group(1): float(m.group(2)) for m in re.finditer(r"^\s*v?\(?(d[nps])\)?\s*=?\s+([-+0-9.eE]+)\s*$",
                                                                   p.stdout, re.M)}


@pytest.mark.parametrize("section", ["tt", "ss"])
def test_trimmed_library_matches_kit(section, tmp_path):
    _, kit = _op(kit_model_lib(), section, DEVICES, tmp_path, "kit")
    _, ours = _op(model_lib(), section, DEVICES, tmp_path, "ours")
    assert set(kit) == {"dn", "dp", "ds"}
    assert ours == kit


@pytest.mark.damaged_copy('model library with a dropped model', 'trimmed library')
def test_trimmed_library_refuses_a_dropped_model(tmp_path):
    # the legacy special_nfet_01v8 comes in through corners/, which the trimmed library leaves out
    body = "X1 d g 0 0 sky130_fd_pr__special_nfet_01v8 W=1 L=0.15\nV1 d 0 1\nV2 g 0 1\n"
    kit_run, _ = _op(kit_model_lib(), "tt", body, tmp_path, "kit_rf")
    ours_run, _ = _op(model_lib(), "tt", body, tmp_path, "ours_rf")
    assert "unknown subckt" not in (kit_run.stdout + kit_run.stderr).lower()
    assert "unknown subckt" in (ours_run.stdout + ours_run.stderr).lower() and ours_run.returncode != 0
