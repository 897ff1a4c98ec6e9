# Design point
import json
from pathlib import Path

from . import kit as kits


class DesignError(Exception):
    pass


DEVICES = {
    "cmc": ["source1", "source2", "nm0", "reset", "inverter_n", "inverter_p"],
    "latch": ["gate_n", "gate_p", "buffer_n", "buffer_p"],
}


def _size(point, group, name):
    try:
        size = point[group][name]
        w, l = float(size["w"]), float(size["l"])
    except (KeyError, TypeError, ValueError):
        raise DesignError(f"design point has no valid size for {group}.{name} (w and l in um)") from None
    if w <= 0 or l <= 0:
        raise DesignError(f"design point size of {group}.{name} must be positive, got w={w} l={l}")
    return {"w": w, "l": l}


def load(path):
    """Read and check a design point; raise DesignError with the reason."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"cannot read design point {path}: {error.strerror}") from None
    try:
        point = json.loads(text)
    except json.JSONDecodeError as error:
        raise DesignError(f"design point {path} is not valid JSON: {error}") from None
    if not isinstance(point, dict):
        raise DesignError(f"design point {path} must be a JSON object")

    # check the kit first
    if "kit" not in point:
        raise DesignError(f"design point {path} names no kit")
    try:
        kits.kit(point["kit"])
    except kits.KitError as error:
        raise DesignError(str(error)) from None

    # check every device size
    for group, names in DEVICES.items():
        for name in names:
            point[group][name] = _size(point, group, name)
    point["cmc"]["ramp_cap"] = _size(point, "cmc", "ramp_cap")
    return point
