# Process kit facts
import hashlib
import os
import re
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


# Corner sections of each kit's model libraries
CORNER_LIBRARIES = {
    "ihp-sg13g2": {
        "mos": ("cornerMOSlv.lib", "mos", ("tt", "ss", "ff", "sf", "fs")),
        "res": ("cornerRES.lib", "res", ("typ", "bcs", "wcs")),
        "cap": ("cornerCAP.lib", "cap", ("typ", "bcs", "wcs")),
    },
}
CORNER_KEYS = {"mos": "process", "res": "res", "cap": "cap"}
PARTS = ("mos", "res", "cap")
DEFAULT_KIT = "ihp-sg13g2"


def _sections(corner, parts):
    name = corner.get("kit", DEFAULT_KIT)
    facts = kit(name)
    sections = []
    for part in parts:
        library, prefix, choices = CORNER_LIBRARIES[name][part]
        if part == "mos" and "process" not in corner:
            raise KitError(f"corner '{corner.get('name', '?')}' names no process")
        choice = corner.get(CORNER_KEYS[part], "typ")
        if choice not in choices:
            raise KitError(f"corner '{corner.get('name', '?')}' asks for {CORNER_KEYS[part]} '{choice}', "
                           f"which {name} does not have (known: {', '.join(choices)})")
        sections.append((library, f"{prefix}_{choice}"))
    return facts, sections


def corner_libraries(corner, parts=PARTS):
    """Return the .lib lines that load the model sections of CORNER."""
    _, sections = _sections(corner, parts)
    return [f".lib {library} {section}" for library, section in sections]


def _included(path, text, found):
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0].lower() not in (".include", ".inc", ".lib"):
            continue
        child = path.parent / words[1].strip("'\"")
        if not child.is_file():
            raise KitError(f"{path} reads {child.name}, which is missing")
        if child not in found:
            found.append(child)
            _included(child, child.read_text(errors="replace"), found)


def corner_files(corner, parts=PARTS):
    """Return every kit file that ngspice reads for CORNER: libraries, their includes, .spiceinit and OSDI models."""
    facts, sections = _sections(corner, parts)
    models = facts["path"] / facts["models"]
    found = []

    # follow each corner section and what it includes
    for library, section in sections:
        path = models / library
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise KitError(f"cannot read {path}: {error.strerror}") from None
        if path not in found:
            found.append(path)
        body = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", text, re.M | re.S | re.I)
        if not body:
            raise KitError(f"{path} has no section {section}")
        _included(path, body[1], found)

    # add the simulator start-up file and the compiled models that it loads
    spiceinit = models.parent / ".spiceinit"
    if not spiceinit.is_file():
        raise KitError(f"{facts['name']} has no ngspice start-up file at {spiceinit}")
    found.append(spiceinit)
    for match in re.finditer(r"^\s*osdi\s+'?([^'\s]+)'?", spiceinit.read_text(), re.M):
        osdi = match[1].replace("$PDK_ROOT", str(pdk_root())).replace("$PDK", facts["name"])
        if not Path(osdi).is_file():
            raise KitError(f"{spiceinit} loads {osdi}, which is missing")
        found.append(Path(osdi))
    return found


def checksums(corner, parts=PARTS):
    """Return the sha256 of every file in corner_files(), keyed by its path inside the kit."""
    path = kit(corner.get("kit", DEFAULT_KIT))["path"]
    sums = {}
    for file in corner_files(corner, parts):
        sums[str(file.relative_to(path))] = hashlib.sha256(file.read_bytes()).hexdigest()
    return sums
