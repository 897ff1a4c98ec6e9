# Process kit facts
import os
from pathlib import Path


class KitError(Exception):
    pass


# Device models and PCell names of each kit that the tool can draw
KITS = {
    "ihp-sg13g2": {
        "nmos": "sg13_lv_nmos",
        "pmos": "sg13_lv_pmos",
        "mim": "cap_cmim",
        "resistor": "rppd",
        "pcell_library": "SG13_dev",
        "models": "libs.tech/ngspice/models",
        "klayout": "libs.tech/klayout",
    },
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must point at the folder that holds the process kits")
    return Path(root)


def kit(name):
    """Return the facts of kit NAME, after checking that it is installed."""
    if name not in KITS:
        known = ", ".join(sorted(KITS))
        raise KitError(f"kit '{name}' is not one that ready-ramp can use (known: {known})")
    path = pdk_root() / name
    if not path.is_dir():
        raise KitError(f"kit '{name}' is not installed under {pdk_root()}")
    facts = dict(KITS[name])
    facts["name"] = name
    facts["path"] = path
    return facts
