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


def corner_libraries(corner, parts=PARTS, mismatch=False):
    """Return the .lib lines that load the model sections of CORNER, with the kit's mismatch where MISMATCH."""
    _, sections = _sections(corner, parts)
    end = "_mismatch" if mismatch else ""
    return [f".lib {library} {section}{end}" for library, section in sections]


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


def rppd_resistance(kit_path, w, l, res_corner="typ", temp=27.0):
    """Resistance in ohms of one straight rppd of drawn W by L um at RES_CORNER and TEMP in C, at low bias.

    The r3_cmc body is rsh*L/Weff with its temperature terms, and each of the
    two ends adds rc with its own temperature coefficient. The model's depletion
    factor divides out of the body at zero bias, so it does not appear here.
    """
    # check the corner and read both libraries
    library, prefix, choices = CORNER_LIBRARIES[DEFAULT_KIT]["res"]
    if res_corner not in choices:
        raise KitError(f"resistor corner '{res_corner}' is not one of {', '.join(choices)}")
    section = f"{prefix}_{res_corner}"
    models = Path(kit_path) / KITS[DEFAULT_KIT]["models"]
    texts = {}
    for name in (library, "resistors_mod.lib"):
        try:
            texts[name] = (models / name).read_text(errors="replace")
        except OSError as error:
            raise KitError(f"cannot read {models / name}: {error.strerror}") from None

    def number(text, name, where):
        try:
            return float(text)
        except ValueError:
            raise KitError(f"{where} gives {name} = '{text}', which is not a number") from None

    # read the sheet resistance of the corner
    where = f"{models / library} section {section}"
    block = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", texts[library], re.M | re.S | re.I)
    if not block:
        raise KitError(f"{models / library} has no section {section}")
    sheet = re.search(r"^\s*\.param\s+rsh_rppd[ \t]*=[ \t]*(\S*)", block[1], re.M | re.I)
    if not sheet:
        raise KitError(f"{where} sets no rsh_rppd")
    rsh = number(sheet[1], "rsh_rppd", where)

    # join the continued lines of the subcircuit and drop their comments
    where = f"{models / 'resistors_mod.lib'} subcircuit rppd"
    subcircuit = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", texts["resistors_mod.lib"], re.M | re.S | re.I)
    if not subcircuit:
        raise KitError(f"{models / 'resistors_mod.lib'} has no subcircuit rppd")
    lines = [line.split(";")[0].lower() for line in re.sub(r"\n\s*\+", " ", subcircuit[1]).splitlines()]
    params = next((line for line in lines if line.lstrip().startswith(".param")), None)
    card = next((line for line in lines if re.match(r"\s*\.model\s+\w+\s+r3_cmc\b", line)), None)
    if params is None or card is None:
        raise KitError(f"{where} has no .param line or no r3_cmc model")
    params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", params))
    card = dict(re.findall(r"(\w+)\s*=\s*(\S+)", card))

    # read the geometry of the subcircuit
    width = re.fullmatch(r"w\+(\S+)", params.get("weff", ""))
    if not width:
        raise KitError(f"{where} gives weff = '{params.get('weff')}', not w plus a constant")
    if not re.fullmatch(r"\(b\+1\)\*l(\+\(.*\)\*b)?", params.get("leff", "")):
        raise KitError(f"{where} gives leff = '{params.get('leff')}', which does not reduce to l without bends")
    if not re.fullmatch(r"rzspec/w(-\(postsim>0\)\*\w+/w)?", params.get("rz", "")) or card.get("rc") != "rz":
        raise KitError(f"{where} does not set rc = rzspec/w")
    if "postsim" in params["rz"] and number(params.get("postsim", "0"), "postsim", where) != 0:
        raise KitError(f"{where} turns postsim on by default")
    if "rzspec" not in params:
        raise KitError(f"{where} sets no rzspec")
    width_offset = number(width[1], "the weff offset", where) * 1e6
    contact = number(params["rzspec"], "rzspec", where) / (w * 1e-6)

    # read the model card
    missing = [name for name in ("xw", "tc1", "tc2", "tc1rc") if name not in card]
    if missing:
        raise KitError(f"{where} model sets no {', '.join(missing)}")
    values = {name: number(card.get(name, "0"), name, where) for name in ("xw", "tc1", "tc2", "tc1rc", "tc2rc")}

    # Take tnom from the card, else 27 C, because ngspice's .option tnom does
    # not reach this OSDI model.
    tnom = number(card.get("tnom", "27"), "tnom", where)

    # Add both width offsets to W: the subcircuit passes W already widened,
    # and the model adds xw on top of that.
    delta = temp - tnom
    body = rsh * l / (w + width_offset + values["xw"]) * (1 + values["tc1"] * delta + values["tc2"] * delta ** 2)
    ends = 2 * contact * (1 + values["tc1rc"] * delta + values["tc2rc"] * delta ** 2)
    return body + ends
