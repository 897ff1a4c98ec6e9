# Specification reader
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit as kits

LIMITS = "signoff/osc32m.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")


class SpecError(Exception):
    pass


@dataclass
class Spec:
    path: Path
    kit: str
    corners: list
    rows: list

    def corner(self, name):
        for corner in self.corners:
            if corner["name"] == name:
                return corner
        known = ", ".join(corner["name"] for corner in self.corners)
        raise SpecError(f"{self.path} has no corner '{name}' (corners: {known})")


def _number(path, corner, key):
    value = corner.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{path}: corner '{corner.get('name', '?')}' needs a number for {key}, got {value!r}")
    return float(value)


def _corner(path, kit, entry):
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise SpecError(f"{path}: a [[corner]] entry has no name")
    for key in ("process", "vdd", "temp"):
        if key not in entry:
            raise SpecError(f"{path}: corner '{name}' has no {key}")

    # check the model sections
    if entry["process"] not in PROCESSES:
        raise SpecError(f"{path}: corner '{name}' has unknown process '{entry['process']}' "
                        f"(known: {', '.join(PROCESSES)})")
    for key in ("res", "cap"):
        if entry.get(key, "typ") not in PASSIVE_CORNERS:
            raise SpecError(f"{path}: corner '{name}' has unknown {key} corner '{entry[key]}' "
                            f"(known: {', '.join(PASSIVE_CORNERS)})")

    return {
        "name": name,
        "kit": kit,
        "process": entry["process"],
        "vdd": _number(path, entry, "vdd"),
        "temp": _number(path, entry, "temp"),
        "res": entry.get("res", "typ"),
        "cap": entry.get("cap", "typ"),
    }


def _read_toml(path, what, error_class):
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise error_class(f"{what} {path} does not exist") from None
    except OSError as error:
        raise error_class(f"cannot read {what} {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise error_class(f"{what} {path} is not valid TOML: {error}") from None


def load(path=LIMITS):
    """Read the corners and rows of a specification; raise SpecError with the reason."""
    path = Path(path)
    data = _read_toml(path, "specification", SpecError)

    # check the kit name before anything is simulated with it
    kit = data.get("kit")
    if kit not in kits.KITS:
        known = ", ".join(sorted(kits.KITS))
        raise SpecError(f"{path}: kit {kit!r} is not one that ready-ramp can use (known: {known})")

    # read the corners
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise SpecError(f"{path} has no [[corner]] entries")
    corners = [_corner(path, kit, entry) for entry in entries]
    names = [corner["name"] for corner in corners]
    for name in names:
        if names.count(name) > 1:
            raise SpecError(f"{path}: corner '{name}' is given more than once")

    # read the rows
    rows = data.get("spec", [])
    for row in rows:
        if not row.get("name") or not row.get("figure"):
            raise SpecError(f"{path}: a [[spec]] row needs a name and a figure, got {row!r}")
        for corner in row.get("corners", []):
            if corner not in names:
                raise SpecError(f"{path}: row '{row['name']}' names corner '{corner}', which is not defined")

    return Spec(path=path, kit=kit, corners=corners, rows=rows)


def corners(path=LIMITS):
    return load(path).corners


class TargetError(SpecError):
    pass


# Sections and keys of a target file, with the Target field and the kind of value each gives
TARGET_KEYS = {
    "frequency": {"target_mhz": ("freq_mhz", "positive"), "accuracy_pct": ("accuracy_pct", "positive")},
    "supply": {"nominal_v": ("vdd", "positive"), "min_v": ("vdd_min", "positive"), "max_v": ("vdd_max", "positive")},
    "temperature": {"min_c": ("temp_min", "number"), "nominal_c": ("temp_nominal", "number"),
                    "max_c": ("temp_max", "number")},
    "trim": {"bits": ("trim_bits", "bits"), "step_max_pct": ("step_max_pct", "positive"),
             "cal_step_pct": ("cal_step_pct", "positive")},
    "load": {"idd_max_ua": ("idd_max_ua", "positive"), "clk_load_ff": ("clk_load_ff", "positive")},
    "choice": {"ibias1_ua": ("ibias1_ua", "positive"), "ramp_cap_l_um": ("ramp_cap_l_um", "positive")},
}
TARGET_TOP_KEYS = ("name", "kit")
TRIM_BITS_RANGE = (1, 8)
IDENTIFIER = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


@dataclass
class Target:
    name: str
    kit: str
    path: Path
    freq_mhz: float
    accuracy_pct: float
    vdd: float
    vdd_min: float
    vdd_max: float
    temp_min: float
    temp_nominal: float
    temp_max: float
    trim_bits: int
    step_max_pct: float
    cal_step_pct: float
    idd_max_ua: float
    clk_load_ff: float
    ibias1_ua: float
    ramp_cap_l_um: float

    @property
    def codes(self):
        return 2 ** self.trim_bits

    @property
    def mid_code(self):
        return 2 ** (self.trim_bits - 1)

    @property
    def low_mhz(self):
        return self.freq_mhz * (1 - self.accuracy_pct / 100)

    @property
    def high_mhz(self):
        return self.freq_mhz * (1 + self.accuracy_pct / 100)


def _target_value(path, section, key, value, kind):
    label = f"[{section}] {key}"

    # refuse bools, which Python takes for integers, and floats such as 5.0
    if kind == "bits":
        if isinstance(value, bool) or not isinstance(value, int):
            raise TargetError(f"{path}: {label} must be a positive integer, got {value!r}")
        low, high = TRIM_BITS_RANGE
        if not low <= value <= high:
            raise TargetError(f"{path}: {label} must be from {low} to {high}, got {value}")
        return value

    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TargetError(f"{path}: {label} must be a finite number, got {value!r}")
    if kind == "positive" and value <= 0:
        raise TargetError(f"{path}: {label} must be positive, got {value:g}")
    return float(value)


def _target_order(path, section, values, low, middle, high):
    """Check that LOW <= MIDDLE <= HIGH among the keys of SECTION."""
    if values[low] > values[middle]:
        raise TargetError(f"{path}: [{section}] {low} ({values[low]:g}) is above {middle} ({values[middle]:g})")
    if values[high] < values[middle]:
        raise TargetError(f"{path}: [{section}] {high} ({values[high]:g}) is below {middle} ({values[middle]:g})")


def load_target(path):
    """Read and check a target specification; raise TargetError with the file and the key."""
    path = Path(path)
    data = _read_toml(path, "target specification", TargetError)

    # refuse unknown keys and sections
    for key, value in data.items():
        if key in TARGET_TOP_KEYS or key in TARGET_KEYS:
            continue
        if isinstance(value, dict):
            raise TargetError(f"{path}: [{key}] is not a known section (known: {', '.join(TARGET_KEYS)})")
        raise TargetError(f"{path}: {key} is not a known key at the top (known: {', '.join(TARGET_TOP_KEYS)})")
    for section, keys in TARGET_KEYS.items():
        if section not in data:
            raise TargetError(f"{path}: section [{section}] is missing")
        if not isinstance(data[section], dict):
            raise TargetError(f"{path}: [{section}] must be a section, got {data[section]!r}")
        for key in data[section]:
            if key not in keys:
                raise TargetError(f"{path}: [{section}] {key} is not a known key (known: {', '.join(keys)})")

    # check the name and the kit
    for key in TARGET_TOP_KEYS:
        if key not in data:
            raise TargetError(f"{path}: {key} is missing")
    name = data["name"]
    if not isinstance(name, str) or not IDENTIFIER.fullmatch(name):
        raise TargetError(f"{path}: name must be a plain identifier (letters, digits and underscores, "
                          f"starting with a letter), got {name!r}")
    kit = data["kit"]
    if not isinstance(kit, str) or kit not in kits.KITS:
        known = ", ".join(sorted(kits.KITS))
        raise TargetError(f"{path}: kit {kit!r} is not one that ready-ramp can use (known: {known})")

    # read the values
    fields = {}
    for section, keys in TARGET_KEYS.items():
        for key, (field, kind) in keys.items():
            if key not in data[section]:
                raise TargetError(f"{path}: [{section}] {key} is missing")
            fields[field] = _target_value(path, section, key, data[section][key], kind)

    # check the ranges and the trim steps
    _target_order(path, "supply", data["supply"], "min_v", "nominal_v", "max_v")
    _target_order(path, "temperature", data["temperature"], "min_c", "nominal_c", "max_c")
    trim = data["trim"]
    if trim["cal_step_pct"] > trim["step_max_pct"]:
        raise TargetError(f"{path}: [trim] cal_step_pct ({trim['cal_step_pct']:g}) is above "
                          f"step_max_pct ({trim['step_max_pct']:g})")

    return Target(name=name, kit=kit, path=path, **fields)
