"""The thick-oxide (HV) row template: 4.07 um rows as sky130_fd_sc_hvl would have them.

The kit installed here ships no sky130_fd_sc_hvl library, so the row is rebuilt from what the kit
does ship and from the rules:
- site, site width, row height and routing tracks from the kit's own OpenLane/flow files for
  sc_hvl ($PDK_ROOT/sky130A/libs.tech/openlane/sky130_fd_sc_hvl/{config.tcl,tracks.info}), read here;
- rails as sc_hvl's LEF pins (a public fact of the kit library): VNB / VPB met1 0.23 tall centred on
  the row edges over li1 rails on in-cell tap strips, VGND / VPWR met1 0.255..0.625 from the edge;
- every well, implant and thick-oxide edge derived from the rule values (PDKMaster c4m-pdk-sky130
  where it carries them, the kit periphery rules by name where it does not): each cell carries a
  ptap strip (VNB) along the bottom edge and an ntap strip in an nwell (VPB) along the top edge,
  the whole cell under HVI, so that cells abut in any order and rows flip in Y.
The kit layer map and the rule values shared with sc_hd come from yoboot.template (not restated).
"""
from __future__ import annotations

import functools
import re
import sys
from pathlib import Path

from . import kit
from . import template as T

KIT_HVL = kit.PDK / "libs.tech/openlane/sky130_fd_sc_hvl"


def _kit_hvl_config() -> dict[str, str]:
    text = (KIT_HVL / "config.tcl").read_text()
    return dict(re.findall(r'set ::env\((PLACE_SITE\w*)\)\s+"?([\w.]+)"?', text))


def _kit_hvl_tracks() -> dict[tuple[str, str], tuple[float, float]]:
    out = {}
    for line in (KIT_HVL / "tracks.info").read_text().splitlines():
        tok = line.split()
        if len(tok) == 4:
            out[(tok[0], tok[1])] = (float(tok[2]), float(tok[3]))
    return out


_cfg = _kit_hvl_config()
_tracks = _kit_hvl_tracks()

# --- row geometry (um) -----------------------------------------------------------------------
SITE = _cfg["PLACE_SITE"]                           # unithv
SITE_WIDTH = float(_cfg["PLACE_SITE_WIDTH"])        # 0.48
ROW_HEIGHT = float(_cfg["PLACE_SITE_HEIGHT"])       # 4.07
GRID = T.GRID
# routing tracks (offset, pitch): li1 and met2 on the site pitch, met1 on its own
TRACK_X_OFFSET, TRACK_X_PITCH = _tracks[("li1", "X")]
MET1_TRACK_Y_OFFSET, MET1_TRACK_Y_PITCH = _tracks[("met1", "Y")]

# rails, as sc_hvl's pins: body rails on the edges (VNB bottom, VPB top), supplies inside them
BODY_RAIL_HEIGHT = 0.23                     # met1 VNB / VPB, centred on y=0 / y=ROW_HEIGHT
SUPPLY_RAIL_Y = (0.255, 0.625)              # met1 VGND; VPWR mirrored about the row's middle
LI_RAIL_WIDTH = T.LI_RAIL_WIDTH             # li1 body rails over the tap strips (as sc_hd's li1 rail)


def mirrored(y: float) -> float:
    """The same distance from the top edge as y is from the bottom one."""
    return T.snap(ROW_HEIGHT - y)


@functools.lru_cache(maxsize=None)
def rules() -> dict[str, float]:
    """sc_hd's rule values (template.rules) with the thick-oxide ones on top (PDKMaster where it has
    them; kit periphery rule names otherwise)."""
    from c4m.pdk import sky130
    P = sky130.tech.primitives
    difftap, hvi, gate = P["difftap"], P["hvi"], P["hvmosgate"]
    hvi_rules = {p.name: p for p in P if "hvi" in p.name}

    def rule_value(fragment: str) -> float:
        hits = [rl for name, rl in hvi_rules.items() if fragment in name]
        if len(hits) != 1:
            raise SystemExit(f"template_hv: PDKMaster rule {fragment!r} matched {len(hits)} rules")
        rl = hits[0]
        return getattr(rl, "min_space", None) or getattr(rl, "min_width")

    r = dict(T.rules())
    r.update({
        "hvi.width": hvi.min_width,                                     # hvi.1
        "hvi.space": hvi.min_space,                                     # hvi.2a
        "hvi.diff.enc": difftap.min_oxide_enclosure[0].min(),           # diff/tap enclosed by hvi
        "diff.width": rule_value("MinWidth(inside(difftap,hvi)"),       # diff/tap.14
        "diff.space": rule_value("Spacing(inside(difftap,hvi),None"),   # diff/tap.15a
        "ndiff.ptap.space": rule_value("Spacing(inside(difftap,(hvi,nsdm))"),  # diff/tap.15b
        "nwell.ndiff.space": difftap.min_substrate_enclosure4oxide[hvi].max(),  # diff/tap.18+20
        "nwell.ntap.enc": difftap.min_well_enclosure4oxide[hvi][0].max(),       # diff/tap.17+19
        "nwell.width": P["nwm"].min_width,
        "poly.endcap": gate.min_polyactive_extension,
        "licon.gate.space": gate.min_contactgate_space,
        "nfet.min_l": gate.min_l,                                       # poly.13
        "nfet.min_w": gate.min_w,
        "implant.diff.enc": difftap.min_implant_enclosure[0].max(),     # nsd/psd.5 (0.125)
    })
    # kit periphery rules PDKMaster does not carry (Magic's sky130A.tech uses the same values)
    r.update({
        "hvntm.width": 0.7,            # hvntm.1
        "hvntm.space": 0.7,            # hvntm.2
        "hvntm.ndiff.enc": 0.185,      # hvntm.4: hvntm enclosure of n+ diff in hvi
        "hvntm.ptap.space": 0.185,     # hvntm.5: hvntm to p+ tap (Magic: hvntm_block = mvpsd grown 0.185)
        "tap.licon.enc": 0.06,         # licon.7 / licon.5c across the strip
    })
    return r


# --- tap strips, wells, implants, oxide (derived from the rules) --------------------------------
def _derive() -> dict[str, float]:
    r = rules()
    tap_half = T.snap(r["licon.width"] / 2 + r["tap.licon.enc"])           # tap strip +-0.145
    implant = r["implant.diff.enc"]
    # n+ diffusion clears the ptap strip, and its hvntm (enclosure hvntm.4) stays half the hvntm
    # spacing off the edge, where the flipped row below mirrors it
    hvntm_y0 = T.snap(max(tap_half + r["hvntm.ptap.space"], r["hvntm.space"] / 2))   # 0.35
    ndiff_y0 = T.snap(max(tap_half + r["ndiff.ptap.space"], hvntm_y0 + r["hvntm.ndiff.enc"]))  # 0.535
    nwell_y0 = T.snap(ROW_HEIGHT - tap_half - r["nwell.ntap.enc"])             # 3.595
    ndiff_y1 = T.snap(nwell_y0 - r["nwell.ndiff.space"])                       # 3.165
    return {
        "tap_half": tap_half,
        "implant": implant,
        "ndiff_y": (ndiff_y0, ndiff_y1),
        "nwell_y0": nwell_y0,
        "well_over": T.snap(r["nwell.ntap.enc"] + tap_half),                   # nwell / hvi past the edges
        "nsdm_y": (T.snap(tap_half + implant), T.snap(ndiff_y1 + implant)),
        "hvntm_y": (hvntm_y0, T.snap(ndiff_y1 + r["hvntm.ndiff.enc"])),
    }


_d = _derive()
TAP_HALF = _d["tap_half"]                  # tap strips span +-TAP_HALF about each edge, full width
TAP_IMPLANT_X_OVERHANG = _d["implant"]     # psdm/nsdm of the tap strips past the cell's x edges
TAP_IMPLANT_HALF = T.snap(TAP_HALF + _d["implant"])
NDIFF_Y = _d["ndiff_y"]                    # where n+ diffusion may stand: (0.535, 3.165)
NWELL_Y = (_d["nwell_y0"], T.snap(ROW_HEIGHT + _d["well_over"]))
WELL_X_OVERHANG = _d["well_over"]          # nwell and hvi past the x edges (the ntap runs to the edge)
HVI_Y = (T.snap(-_d["well_over"]), NWELL_Y[1])
NSDM_Y = _d["nsdm_y"]                      # the cell's n+ implant band (0..width)
HVNTM_Y = _d["hvntm_y"]                    # n tip implant band over the NMOS (0..width, every cell)

# --- power-clock bars: met1 on the kit's sc_hvl met1 tracks ---------------------------------------
CLOCK_BAR_HEIGHT = T.CLOCK_BAR_HEIGHT      # mcon 0.17 + 0.03 met1 enclosure each side


def met1_track(k: int) -> float:
    return T.snap(MET1_TRACK_Y_OFFSET + k * MET1_TRACK_Y_PITCH)


# tracks 0/1 and 9/10 hold the rails; the stage's levels climb from track 4 (clear of the control
# chains, whose diffusion ends at most at NDIFF_Y[0] + 0.84)
CLOCK_BAR_Y = {"phi3": met1_track(4), "phi0": met1_track(5), "phi2": met1_track(6), "phi1": met1_track(7)}
LI_TOP_LIMIT = T.snap(ROW_HEIGHT - LI_RAIL_WIDTH / 2 - T.rules()["li.space"])   # below the VPB li1 rail

LAYERS = {**T.LAYERS, "hvi": (75, 20), "hvntm": (125, 20)}


def tcl() -> str:
    out = [f"set yb_hv_row_height {ROW_HEIGHT}", f"set yb_hv_site {SITE}",
           f"set yb_hv_site_width {SITE_WIDTH}"]
    out += [f"set yb_hv_clock_bar_y({n}) {y}" for n, y in CLOCK_BAR_Y.items()]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if "--tcl" in sys.argv:
        sys.stdout.write(tcl())
    else:
        for name in ("SITE", "SITE_WIDTH", "ROW_HEIGHT", "TAP_HALF", "NDIFF_Y", "NWELL_Y", "HVI_Y",
                     "NSDM_Y", "HVNTM_Y", "CLOCK_BAR_Y", "LI_TOP_LIMIT"):
            print(f"{name:14s} {globals()[name]}")
        for k, v in rules().items():
            print(f"{k:24s} {v}")
