# Specification reader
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


def load(path=LIMITS):
    """Read the corners and rows of a specification; raise SpecError with the reason."""
    path = Path(path)
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SpecError(f"specification {path} does not exist") from None
    except OSError as error:
        raise SpecError(f"cannot read specification {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"specification {path} is not valid TOML: {error}") from None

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
