"""Gate-oxide figures of the function bench (charact.bench.oxide_stress), issue 14.

Vgs and Vgd count while the device conducts (gate above the lower of source/drain by more than its
own threshold), Vgb while it does not.  Two small cases with known answers:

* synthetic waveforms (no simulator): one device on with known Vgs/Vgd, one off with its gate high
  above a grounded bulk (the bootstrapped pass device at the top of phi0: gate one threshold or less
  above both channel terminals);
* one real nfet_01v8_lvt in ngspice, driven through the same three states, its threshold read the
  way the bench reads it (the instance's BSIM4 vth over the transient).

Each is also given damaged input -- gate and bulk exchanged, the on/off judgement inverted or made
without the threshold -- and must then give a different answer: checks that could not fail would
prove nothing.
"""
import numpy as np
import pytest

from yoboot.charact import ngspice_env
from yoboot.charact.bench import _vth_vector, oxide_stress
from yoboot.charact.corners import corner as corner_cfg, model_lib
from yoboot.charact.netlist import Device

LVT = "sky130_fd_pr__nfet_01v8_lvt"


# --- synthetic waveforms --------------------------------------------------------------------

T = np.arange(6) * 1e-9
# per sample: 0-1 both quiet, 2-3 A conducts (g 2.5, s 0.2, d 1.0: Vgs 2.3, Vgd 1.5),
# 4-5 B off with its gate at 2.2 over s = d = 2.0 (0.2 V above, threshold 0.5 V): Vgb 2.2
NETS = {
    "ga": [0, 0, 2.5, 2.5, 0, 0], "sa": [0, 0, 0.2, 0.2, 0, 0], "da": [0, 0, 1.0, 1.0, 0, 0],
    "gb": [0, 0, 0.4, 0.4, 2.2, 2.2], "sb": [0, 0, 0.1, 0.1, 2.0, 2.0], "db": [0, 0, 0.1, 0.1, 2.0, 2.0],
    "0": [0] * 6,
}
DEV_A = Device("XA", "da", "ga", "sa", "0", LVT)
DEV_B = Device("XB", "db", "gb", "sb", "0", LVT)


def _synthetic(devices, vth=lambda dev: np.full(len(T), 0.5)):
    return oxide_stress(devices, lambda n: np.array(NETS[n], dtype=float), vth, T)


def test_synthetic_known_figures():
    ox, term = _synthetic([DEV_A, DEV_B])
    assert ox["vgs_on_max_V"] == pytest.approx(2.3) and ox["worst"]["vgs_on"]["device"] == "XA"
    assert ox["vgd_on_max_V"] == pytest.approx(1.5) and ox["worst"]["vgd_on"]["device"] == "XA"
    # B's gate stands 2.2 V over the bulk while 0.3 V short of conducting; A, off at 0-1 and 4-5, has 0 V
    assert ox["vgb_off_max_V"] == pytest.approx(2.2) and ox["worst"]["vgb_off"]["device"] == "XB"
    w = ox["worst"]["vgb_off"]
    assert w["state"] == "off" and w["pair"] == "gb" and w["overdrive_V"] == pytest.approx(-0.3)
    assert w["t_ns"] == pytest.approx(4.0) and w["vth_V"] == pytest.approx(0.5)
    # B never conducts (0.3 and 0.2 V over its lower terminal, threshold 0.5 V): its Vgs counts
    # only as the off-state overlap figure
    assert term["vds_max_V"] == pytest.approx(0.8) and term["worst"]["vds"]["device"] == "XA"
    assert term["vbs_min_V"] == pytest.approx(-2.0) and term["worst"]["vbs_min"]["device"] == "XB"
    assert term["vgsd_off_max_V"] == pytest.approx(0.3) and term["worst"]["vgsd_off"]["device"] == "XB"
    assert term["vgb_on_max_V"] == pytest.approx(2.5) and term["worst"]["vgb_on"]["overdrive_V"] == pytest.approx(1.8)


def test_synthetic_per_device_figures_in_both_orders():
    """Each device's own figures (the datasheet's stress table): A's and B's apart, whichever comes first,
    and the cell's figure the largest of them."""
    for devices in ([DEV_A, DEV_B], [DEV_B, DEV_A]):
        ox, _ = _synthetic(devices)
        a, b = ox["per_device"]["XA"], ox["per_device"]["XB"]
        assert (a["vgs_on_max_V"], a["vgd_on_max_V"], a["vgb_off_max_V"], a["vds_max_V"]) == \
            pytest.approx((2.3, 1.5, 0.0, 0.8))
        # B never conducts: no on-state figure; its off-state gate-bulk 2.2 V, its Vds 0
        assert (b["vgs_on_max_V"], b["vgd_on_max_V"]) == (None, None)
        assert (b["vgb_off_max_V"], b["vds_max_V"]) == pytest.approx((2.2, 0.0))
        for k in ("vgs_on", "vgd_on", "vgb_off"):
            assert ox[f"{k}_max_V"] == max(d[f"{k}_max_V"] or 0.0 for d in ox["per_device"].values())


def _triple(ox):
    return tuple(ox[f"{k}_max_V"] for k in ("vgs_on", "vgd_on", "vgb_off"))


@pytest.mark.damaged_copy("oxide figures: gate and bulk exchanged on the conducting device", "oxide_stress known answer")
def test_synthetic_gate_bulk_swapped_differs():
    """|Vgb| is the same either way round, so the swap shows in the judgement: A, with its gate on
    the grounded bulk net, never conducts and its 2.5 V 'bulk' lands in Vgb off."""
    good, _ = _synthetic([DEV_A, DEV_B])
    swapped = Device("XA", "da", "0", "sa", "ga", LVT)
    bad, _ = _synthetic([swapped, DEV_B])
    assert _triple(good) == pytest.approx((2.3, 1.5, 2.2))
    assert bad["vgs_on_max_V"] is None and bad["vgb_off_max_V"] == pytest.approx(2.5)


@pytest.mark.damaged_copy("oxide figures: on/off judgement inverted", "oxide_stress known answer")
def test_synthetic_inverted_judgement_differs():
    good, _ = _synthetic([DEV_A, DEV_B])
    # a threshold above every overdrive calls every sample off; a negative "overdrive" limit
    # (gate above the lower terminal by more than -inf) calls every sample on
    all_off, _ = _synthetic([DEV_A, DEV_B], vth=lambda dev: np.full(len(T), 10.0))
    assert all_off["vgs_on_max_V"] is None and all_off["vgb_off_max_V"] == pytest.approx(2.5)
    assert (all_off["vgs_on_max_V"], all_off["vgb_off_max_V"]) != (good["vgs_on_max_V"], good["vgb_off_max_V"])
    # without the threshold (conducting whenever the gate is above the lower terminal) B counts as
    # on at the top and its 2.2 V over the bulk disappears from Vgb off
    no_vth, _ = _synthetic([DEV_A, DEV_B], vth=lambda dev: np.zeros(len(T)))
    assert good["vgb_off_max_V"] == pytest.approx(2.2) and no_vth["vgb_off_max_V"] == pytest.approx(0.0)


@pytest.mark.damaged_copy("oxide figures: conduction judged from the higher channel terminal", "oxide_stress known answer")
def test_conducts_from_the_lower_terminal():
    """C: gate 1.2 V, source 0, drain 1.6 V, threshold 0.5 V: the channel forms from the source end
    (1.2 V over the lower terminal), although the gate is below the drain; judged from the drain
    (or as |Vgs| alone with source and drain exchanged) it would count as off."""
    nets = {"g": [0, 1.2], "s": [0, 0], "d": [0, 1.6], "0": [0, 0]}
    c = Device("XC", "d", "g", "s", "0", LVT)
    flipped = Device("XC", "s", "g", "d", "0", LVT)
    for dev in (c, flipped):
        ox, _ = oxide_stress([dev], lambda n: np.array(nets[n], dtype=float),
                             lambda d: np.array([0.5, 0.5]), np.array([0, 1e-9]))
        # Vgs/Vgd swap names with the terminals, the judgement and Vgb off do not
        assert sorted(_triple(ox)[:2]) == pytest.approx([0.4, 1.2])
        assert ox["vgb_off_max_V"] == pytest.approx(0.0)


def test_pmos_is_mirrored():
    """A PMOS with its gate 1.8 V below both terminals at 1.8 V conducts (Vgs -1.8); with the gate
    at 1.8 V it is off and its gate faces an nwell at 1.8 V (Vgb 0)."""
    nets = {"g": [0.0, 1.8], "s": [1.8, 1.8], "d": [1.8, 1.8], "w": [1.8, 1.8]}
    dev = Device("XP", "d", "g", "s", "w", "sky130_fd_pr__pfet_01v8")
    ox, _ = oxide_stress([dev], lambda n: np.array(nets[n]), lambda d: np.array([-0.45, -0.45]), np.array([0, 1e-9]))
    assert ox["vgs_on_max_V"] == pytest.approx(1.8) and ox["worst"]["vgs_on"]["V"] == pytest.approx(-1.8)
    assert ox["vgb_off_max_V"] == pytest.approx(0.0)


# --- one real device in ngspice -------------------------------------------------------------

# (time ns, gate, source, drain): on (Vgs 1.8, Vgd 0.3: the channel from the source end, the gate
# only 0.3 V above the drain), then source and drain lifted to 2.0 V with the gate to 2.3 V (0.3 V
# over both, below the ~0.7 V threshold at Vsb = 2.0: off, Vgb 2.3), then back down with the gate
# low (off, Vgb 0.3)
STEPS = [(0, 0, 0, 0), (1, 0, 0, 0), (2, 1.8, 0, 1.5), (10, 1.8, 0, 1.5), (12, 2.3, 2.0, 2.0),
         (20, 2.3, 2.0, 2.0), (22, 0.3, 0, 0), (30, 0.3, 0, 0)]


def _pwl(col):
    return "PWL(" + " ".join(f"{s[0]}n {s[col]}" for s in STEPS) + ")"


@pytest.fixture(scope="module")
def one_device(tmp_path_factory):
    work = tmp_path_factory.mktemp("oxide_deck")
    dev = Device("XM1", "d", "g", "s", "0", LVT)
    cfg = corner_cfg("tt_025C_1v80")
    vth = _vth_vector("xb0u0", dev)               # the cell is Xb0u0 in the bench: same here
    deck = (f"* oxide test\n.lib {model_lib()} {cfg['section']}\n.temp {cfg['temp']}\n"
            f".subckt one d g s\nXM1 d g s 0 {LVT} W=1.36 L=1.0\n.ends one\n"
            f"Xb0u0 d g s one\nVg g 0 {_pwl(1)}\nVs s 0 {_pwl(2)}\nVd d 0 {_pwl(3)}\n"
            f".save all\n.save {vth}\n"
            f".control\nset wr_singlescale\nset wr_vecnames\ntran 20p 30n\n"
            f"wrdata {work / 'ox.dat'} v(g) v(s) v(d) {vth}\nquit\n.endc\n.end\n")
    rc, log = ngspice_env.run_batch(deck, work / "ox.cir", "ox.dat")
    assert rc == 0, log.read_text()[-2000:]
    data = ngspice_env.read_wrdata([work / "ox.dat"])
    wave = {"g": data["v(g)"], "s": data["v(s)"], "d": data["v(d)"], "0": np.zeros_like(data["time"])}
    return dev, wave, data[vth.lower()], data["time"]


def test_one_device_in_ngspice(one_device):
    dev, wave, vth, t = one_device
    at_top = (t > 13e-9) & (t < 19e-9)
    assert 0.55 < vth[at_top].min() and vth[at_top].max() < 1.0      # body effect at Vsb = 2 V
    ox, term = oxide_stress([dev], wave.__getitem__, lambda d: vth, t)
    assert ox["vgs_on_max_V"] == pytest.approx(1.8, abs=1e-3)
    assert ox["vgd_on_max_V"] == pytest.approx(0.3, abs=1e-3)
    assert ox["vgb_off_max_V"] == pytest.approx(2.3, abs=1e-3)
    w = ox["worst"]["vgb_off"]
    assert w["state"] == "off" and w["device"] == "XM1" and w["overdrive_V"] < -0.2
    assert term["vds_max_V"] == pytest.approx(1.5, abs=1e-3)


@pytest.mark.damaged_copy("oxide figures (ngspice device): gate/bulk swapped, threshold ignored", "oxide_stress known answer")
def test_one_device_damaged_inputs_differ(one_device):
    dev, wave, vth, t = one_device
    good, _ = oxide_stress([dev], wave.__getitem__, lambda d: vth, t)
    swapped = Device("XM1", "d", "0", "s", "g", LVT)
    bad, _ = oxide_stress([swapped], wave.__getitem__, lambda d: vth, t)
    assert good["vgs_on_max_V"] == pytest.approx(1.8, abs=1e-3) and bad["vgs_on_max_V"] is None
    # on whenever the gate is above the lower terminal: the lifted state (gate 0.3 V over both) is
    # then "on", and Vgb off falls from 2.3 V to what the gate reaches while truly below
    no_vth, _ = oxide_stress([dev], wave.__getitem__, lambda d: np.zeros_like(vth), t)
    assert no_vth["vgb_off_max_V"] < 2.0 < good["vgb_off_max_V"]
    inverted, _ = oxide_stress([dev], wave.__getitem__, lambda d: np.full_like(vth, 5.0), t)
    assert inverted["vgs_on_max_V"] is None and good["vgs_on_max_V"] is not None
