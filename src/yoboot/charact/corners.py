"""Process/voltage/temperature corners (sections of the kit's combined sky130 model library).

One table for the function bench, the timing characterisation and the Liberty writer.
LIBERTY_CORNERS are the ones the library ships timing for; ss_100C_1v60 is simulated for the
datasheet only: at 1.6 V the bootstrap node precharges to ~0.8 V and the stage cannot deliver
a full level there (see each datasheet).
"""
import os
from pathlib import Path

CORNERS = {
    "tt_025C_1v80": {"name": "tt_025C_1v80", "section": "tt", "temp": 25, "vdd": 1.8},
    "ss_100C_1v80": {"name": "ss_100C_1v80", "section": "ss", "temp": 100, "vdd": 1.8},
    "ss_100C_1v60": {"name": "ss_100C_1v60", "section": "ss", "temp": 100, "vdd": 1.6},
}
ALIASES = {"tt": "tt_025C_1v80", "ss18": "ss_100C_1v80", "ss": "ss_100C_1v60"}
LIBERTY_CORNERS = ("tt_025C_1v80", "ss_100C_1v80")
FUNCTION_CORNERS = ("tt_025C_1v80", "ss_100C_1v80")   # must pass; ss_100C_1v60 is reported


def corner(name: str) -> dict:
    key = ALIASES.get(name, name)
    if key not in CORNERS:
        raise KeyError(f"unknown corner {name!r}; known: {', '.join(list(CORNERS) + list(ALIASES))}")
    return CORNERS[key]


def model_lib():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lib = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise FileNotFoundError(f"SKY130 model library not found at {lib} (check PDK_ROOT)")
    return lib
