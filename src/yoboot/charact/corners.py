"""Process/voltage/temperature corners for characterisation (sections of the combined sky130 lib)."""
import os
from pathlib import Path

CORNERS = {
    "tt": {"name": "tt_025C_1v80", "section": "tt", "temp": 25, "vdd": 1.8},
    "ss": {"name": "ss_100C_1v60", "section": "ss", "temp": 100, "vdd": 1.6},
    # extra, not a sign-off corner: separates the slow-process effect from the low-voltage one
    "ss18": {"name": "ss_100C_1v80", "section": "ss", "temp": 100, "vdd": 1.8},
}


def model_lib():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lib = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise FileNotFoundError(f"SKY130 model library not found at {lib} (check PDK_ROOT)")
    return lib
