"""Comparison benches (yoboot.compare) and the energy integration they share with the
characterisation bench (yoboot.charact.energy).

* A 100 fF capacitor charged and discharged through 10 kOhm (RC = 1 ns) by a trapezoidal source
  with 10 ns ramps loses 2*(RC/Tr)*(1 - (RC/Tr)*(1 - exp(-Tr/RC)))*C*V^2 per cycle, by steps
  (10 ps ramps) C*V^2: the integration over whole cycles must give both (a sign or window error
  would not).
* One corner run of the five circuits at 20 fF, 1.8 V: BN_BUF_1, ECRL and buf_1 full swing and
  right; buf_1's energy rises with the load by (rising edges per cycle) * dC * V^2.
* BN_BUF_1 with its OUT-side pass gate tied to VGND comes out not working in the results.
"""
from __future__ import annotations

import math
import subprocess

import numpy as np
import pytest

from yoboot import library
from yoboot.charact import energy, ngspice_env
from yoboot.charact.stimulus import phase_pulse_pwl
from yoboot.compare import bench as cmp
from yoboot.compare.run import crossover

from test_sweep import _pass_gate_tied_low

R, C, V, F = 10e3, 100e-15, 1.8, 25e6


def _rc_energy(ramp, work):
    """Energy per cycle (J) a source of period 1/F, ramps `ramp` long, puts into R + C."""
    T = 1 / F
    cycles = 6
    if ramp is None:
        pwl = phase_pulse_pwl([1] * cycles, T, 0, V)
    else:
        pts = []
        for n in range(cycles):
            s = n * T
            pts += [(s, 0), (s + ramp, V), (s + T / 2, V), (s + T / 2 + ramp, 0)]
        pwl = " ".join(f"{t:.6e} {v:g}" for t, v in pts)
    work.mkdir(parents=True, exist_ok=True)
    deck = work / "rc.cir"
    deck.write_text(f"* RC energy\nV1 a 0 PWL({pwl})\nR1 a b {R}\nC1 b 0 {C}\n.control\n"
                    f"set wr_singlescale\nset wr_vecnames\noption numdgt=7\ntran 1p {cycles * T}\n"
                    f"wrdata {work / 'rc.dat'} v(a) i(v1)\nquit\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, env=ngspice_env.env())
    d = np.loadtxt(work / "rc.dat", skiprows=1)
    return energy.per_cycle(d[:, 0], d[:, 1], d[:, 2], T, 2, cycles - 1)


def test_energy_adiabatic_against_abrupt(tmp_path):
    tr = 1 / F / 4
    x = R * C / tr
    # in fJ: pytest.approx's default absolute tolerance (1e-12) would swallow joules of this size
    # the bench's own trapezoid (quarter-period ramps) against 10 ps steps
    adiabatic = _rc_energy(None, tmp_path / "adiabatic") * 1e15
    abrupt = _rc_energy(10e-12, tmp_path / "abrupt") * 1e15
    cv2 = C * V * V * 1e15
    assert abrupt == pytest.approx(cv2, rel=0.03, abs=0)
    expected = 2 * x * (1 - x * (1 - math.exp(-1 / x))) * cv2
    assert adiabatic == pytest.approx(expected, rel=0.05, abs=0)
    assert adiabatic / abrupt == pytest.approx(expected / cv2, rel=0.06, abs=0)


@pytest.fixture(scope="module")
def extracted():
    p = library.BUILD / "ext" / "BN_BUF_1.pex.spice"
    assert p.exists(), "run `make signoff` first (build/ext/BN_BUF_1.pex.spice)"
    return p


@pytest.fixture(scope="module")
def good_run(extracted, tmp_path_factory):
    pts = [(c, 20, 1.8, 25e6) for c in cmp.CIRCUITS] + [(cmp.KIT_CELL, l, 1.8, 25e6) for l in (5, 50)]
    return cmp.run_corner(pts, "tt_025C_1v80", tmp_path_factory.mktemp("good"), cycles=16,
                          bn_netlist_path=extracted)


def _row(res, circuit, load=20):
    return next(r for r in res["rows"] if r["circuit"] == circuit and r["load_fF"] == load)


def test_full_swing_references(good_run):
    for c in ("BN_BUF_1", "ECRL_BUF", "ECRL_BUF_LVT", cmp.KIT_CELL):
        r = _row(good_run, c)
        assert r["logic_ok"] and r["full_swing"], r
    # the diode families lose a threshold: logic right, not full swing
    for c in ("DIODE_INV", "ADCL_INV"):
        r = _row(good_run, c)
        assert r["logic_ok"] and not r["full_swing"], r


def test_cmos_energy_follows_load(good_run):
    small, big = _row(good_run, cmp.KIT_CELL, 5), _row(good_run, cmp.KIT_CELL, 50)
    bits = cmp.lfsr_bits(16)
    rises = sum(1 for a, b in zip(bits[cmp.WARMUP - 1:15], bits[cmp.WARMUP:16]) if b and not a) / (16 - cmp.WARMUP)
    expected = rises * 45e-15 * 1.8 ** 2 * 1e15
    assert big["energy_fJ"] - small["energy_fJ"] == pytest.approx(expected, rel=0.1)


@pytest.mark.damaged_copy('BN_BUF_1 pass gate tied low', 'compare bench')
def test_pass_gate_tied_low_not_working(extracted, tmp_path):
    damaged = tmp_path / "BN_BUF_1_gate_low.spice"
    damaged.write_text(_pass_gate_tied_low(extracted.read_text()))
    res = cmp.run_corner([("BN_BUF_1", 20, 1.8, 25e6), (cmp.KIT_CELL, 20, 1.8, 25e6)], "tt_025C_1v80",
                         tmp_path / "damaged", cycles=16, bn_netlist_path=damaged)
    r = _row(res, "BN_BUF_1")
    assert not r["logic_ok"] and not r["full_swing"]
    # a BN row that does not work never counts as beating buf_1
    wrapped = {"corners": {"tt": res}}
    assert crossover(wrapped, "tt", 25.0) == []
