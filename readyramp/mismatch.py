# Trim unit mismatch
import math
import re
from dataclasses import dataclass

from . import kit as kits


class MismatchError(Exception):
    pass


class UnitSizeError(MismatchError):
    """No allowed size meets the target; BEST is the unit with the least MSB step spread."""

    def __init__(self, message, best):
        super().__init__(message)
        self.best = best


# Mismatch files and parameter prefixes of each kit
FILES = {
    "ihp-sg13g2": {
        "parameters": "sg13g2_moslv_mismatch.lib",
        "instances": "sg13g2_moslv_mod_mismatch.lib",
        "nmos": "sg13g2_lv_nmos",
        "pmos": "sg13g2_lv_pmos",
    },
}
NAMES = ("delvto", "factuo", "dw", "dl")
KINDS = ("nmos", "pmos")

# How the kit's instance file must apply each parameter for the spread below to hold
SIGMA = "(mm_ok!=1?0:1)"
FORMS = {
    "delvto": ("0", "{prefix}_delvto_mm/sqrt(m*l*w*1e12)"),
    "factuo": ("1", "{prefix}_factuo_mm/sqrt(m*l*w*1e12)"),
    "w": ("w", "{prefix}_dw_mm"),
    "l": ("l", "{prefix}_dl_mm"),
}

TARGET_LSB = 0.1
BITS = 5
VDS = 0.3
WIDTH_MIN = 0.3
WIDTH_STEP = 0.01
LENGTHS = (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0, 6.5, 7.0, 7.5, 8.0, 12.0, 16.0, 24.0, 32.0)

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.I)


@dataclass(frozen=True)
class Parameters:
    """Mismatch of one device kind, with areas and lengths in um."""
    kind: str
    delvto: float
    factuo: float
    dw: float
    dl: float
    source: str


@dataclass(frozen=True)
class Unit:
    corner: str
    w: float
    l: float
    vgs: float
    gm_id: float
    spread: float
    msb: float

    @property
    def area(self):
        return self.w * self.l


def _number(text, name, path):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise MismatchError(f"{path}: {name} = {text.strip()} is not a number")
    value = float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)
    if not (math.isfinite(value) and value > 0):
        raise MismatchError(f"{path}: {name} = {text.strip()} must be a positive number")
    return value


def _read(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MismatchError(f"mismatch file {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MismatchError(f"cannot read mismatch file {path}: {error}") from None


def _logical_lines(path):
    lines = []
    for number, line in enumerate(_read(path).splitlines(), 1):
        if line.lstrip().startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line))
    return lines


def _parameters(path):
    found = {}
    for number, line in _logical_lines(path):
        words = line.split(None, 1)
        if words[0].lower() != ".param":
            continue
        body = words[1] if len(words) > 1 else ""
        pairs = re.findall(r"(\w+)\s*=\s*(\S+)", body)
        if not pairs or re.sub(r"(\w+)\s*=\s*(\S+)", "", body).strip():
            raise MismatchError(f"{path} line {number}: cannot read '{line.strip()}'")
        for name, value in pairs:
            name = name.lower()
            if name in found:
                raise MismatchError(f"{path} line {number}: {name} is set twice")
            found[name] = value
    return found


def _arguments(text):
    arguments, depth, start = [], 0, 0
    for index, character in enumerate(text):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if character == "," and depth == 0:
            arguments.append(text[start:index])
            start = index + 1
    arguments.append(text[start:])
    return arguments


def _check_forms(path, prefix):
    """Refuse an instance file that applies PREFIX's parameters in any other form than FORMS."""
    draw = re.compile(r"(\w+)\s*=\s*'\s*agauss\s*\((.*?)\)\s*'")
    used = re.compile(rf"\b{prefix}_\w+_mm\b")
    seen = set()
    for number, line in _logical_lines(path):
        text = line.lower()
        if not used.search(text):
            continue
        for name, body in draw.findall(text):
            arguments = _arguments(re.sub(r"\s+", "", body))
            expected = FORMS.get(name)
            if expected is None or arguments != [expected[0], expected[1].format(prefix=prefix), SIGMA]:
                raise MismatchError(f"{path} line {number}: {name} is drawn as agauss({body.strip()}), "
                                    "a form that the trim mismatch estimate does not model")
            seen.add(name)
        if used.search(draw.sub("", text)):
            raise MismatchError(f"{path} line {number}: {prefix} mismatch is used outside agauss")
    missing = [name for name in FORMS if name not in seen]
    if missing:
        raise MismatchError(f"{path} never applies the {', '.join(missing)} mismatch of {prefix}")


def load(kind, kit_name=kits.DEFAULT_KIT):
    """Read the mismatch parameters of KIND (nmos or pmos) from the kit under PDK_ROOT."""
    if kind not in KINDS:
        raise MismatchError(f"device kind must be one of {', '.join(KINDS)}, got '{kind}'")
    try:
        facts = kits.kit(kit_name)
    except kits.KitError as error:
        raise MismatchError(str(error)) from None
    if kit_name not in FILES:
        raise MismatchError(f"kit '{kit_name}' has no known mismatch files")
    files = FILES[kit_name]
    models = facts["path"] / facts["models"]
    prefix = files[kind]

    # values, then the form in which the kit applies them
    path = models / files["parameters"]
    found = _parameters(path)
    values = {}
    for name in NAMES:
        key = f"{prefix}_{name}_mm"
        if key not in found:
            raise MismatchError(f"{path} has no parameter {key}")
        values[name] = _number(found[key], key, path)
    _check_forms(models / files["instances"], prefix)

    # dw and dl are absolute spreads in m, so convert them to um
    return Parameters(kind, values["delvto"], values["factuo"], values["dw"] * 1e6, values["dl"] * 1e6, str(path))


def terms(parameters, w, l, gm_id):
    """Return the relative current spreads of one device (m = 1) at W and L (um) and GM_ID (1/V)."""
    if not (w > 0 and l > 0):
        raise MismatchError(f"device size must be positive, got W = {w} um, L = {l} um")
    if not (math.isfinite(gm_id) and gm_id > 0):
        raise MismatchError(f"gm/ID must be a positive number, got {gm_id}")
    # Keep all four terms at a sensitivity of one, because factuo, W and L scale the current
    # directly in weak and in strong inversion, and the kit draws each of them on its own.
    root_area = math.sqrt(w * l)
    return {
        "threshold": gm_id * parameters.delvto / root_area,
        "beta": parameters.factuo / root_area,
        "width": parameters.dw / w,
        "length": parameters.dl / l,
    }


def unit_spread(parameters, w, l, gm_id):
    """Return sigma(dI/I) of one device, its four independent terms added in quadrature."""
    return math.sqrt(sum(term ** 2 for term in terms(parameters, w, l, gm_id).values()))


def msb_spread(spread, bits=BITS):
    """Return the spread of the MSB step in LSB, from 2**(bits-1) units against the other ones."""
    on = 2 ** (bits - 1)
    return math.sqrt(on + (on - 1)) * spread


def trim_currents(point):
    """Return (I_base, I_lsb) in A from a design point's mid-code current and s0."""
    try:
        ibias1 = float(point["currents"]["ibias1_mid_ua"]) * 1e-6
        s0 = float(point["currents"]["s0_pct"]) / 100
        mid_code = int(point["target"]["mid_code"])
    except (KeyError, TypeError, ValueError):
        raise MismatchError("design point needs currents.ibias1_mid_ua, currents.s0_pct and target.mid_code") from None
    if not (ibias1 > 0 and s0 > 0 and mid_code >= 0):
        raise MismatchError(f"design point trim currents must be positive, got Ibias1 = {ibias1:g} A, s0 = {s0:g}")
    base = ibias1 / (1 + mid_code * s0)
    return base, base * s0


def evaluate(table, parameters, current, w, l, vds=VDS, vsb=0.0, bits=BITS):
    """Return the Unit of size W x L carrying CURRENT at the table corner's own temperature."""
    temp = table.corner["temp"]
    vgs = table.vgs_for(parameters.kind, current / w, l, vds, vsb, temp, w)
    gm_id = table.lookup(parameters.kind, "gm_id", l, vgs, vds, vsb, temp, w)
    spread = unit_spread(parameters, w, l, gm_id)
    return Unit(table.corner["name"], w, l, vgs, gm_id, spread, msb_spread(spread, bits))


def choose(units, target=TARGET_LSB):
    """Return the unit of least gate area whose MSB step spread is at most TARGET, or None."""
    meeting = [unit for unit in units if unit.msb <= target]
    if not meeting:
        return None
    return min(meeting, key=lambda unit: (unit.area, unit.msb, unit.l))


def widths(table, width_min=WIDTH_MIN, step=WIDTH_STEP):
    """Return the widths on STEP that are at least WIDTH_MIN and inside the table."""
    low = max(width_min, float(table.axes["w"][0]))
    high = float(table.axes["w"][-1])
    first, last = math.ceil(low / step - 1e-9), math.floor(high / step + 1e-9)
    if last < first:
        raise MismatchError(f"no width on a {step:g} um grid lies between {low:g} and {high:g} um")
    return [round(index * step, 6) for index in range(first, last + 1)]


def _least_width(evaluate_at, candidates, grid, target):
    """Return (least meeting unit or None, every unit evaluated) at one length.

    The spread falls as W grows at fixed L and current, because the area terms and the
    inversion level both fall, so the least meeting width is found by bisection. The
    table's own widths are evaluated first, and a rise between them falls back to a full scan.
    """
    cache = {}

    def at(index):
        if index not in cache:
            cache[index] = evaluate_at(candidates[index])
        return cache[index]

    # check that the spread falls over the table's widths
    checkpoints = sorted({0, len(candidates) - 1} | {
        index for index, width in enumerate(candidates) if any(abs(width - point) < 1e-9 for point in grid)})
    spreads = [at(index).msb for index in checkpoints]
    if any(later > earlier for earlier, later in zip(spreads, spreads[1:])):
        units = [at(index) for index in range(len(candidates))]
        return choose(units, target), units

    # bisect between the last failing and the first meeting checkpoint
    meeting = [index for index in checkpoints if at(index).msb <= target]
    if not meeting:
        return None, list(cache.values())
    high = meeting[0]
    if high == 0:
        return at(0), list(cache.values())
    low = max(index for index in checkpoints if index < high)
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle).msb <= target:
            high = middle
        else:
            low = middle
    return at(high), list(cache.values())


def size_unit(table, parameters, current, target=TARGET_LSB, lengths=LENGTHS, width_min=WIDTH_MIN,
              vds=VDS, vsb=0.0, bits=BITS):
    """Return the Unit of least gate area whose MSB step spread is at most TARGET (LSB)."""
    if not (current > 0):
        raise MismatchError(f"unit current must be positive, got {current}")
    if not lengths:
        raise MismatchError("no allowed lengths for the trim unit")
    low, high = float(table.axes["l"][0]), float(table.axes["l"][-1])
    for length in lengths:
        if not (low - 1e-9 <= length <= high + 1e-9):
            raise MismatchError(f"allowed length {length:g} um is outside the tables of corner "
                                f"{table.corner['name']} ({low:g} to {high:g} um)")
    candidates = widths(table, width_min)
    grid = [float(width) for width in table.axes["w"]]

    # least meeting width at each length
    chosen, evaluated = [], []
    for length in sorted(set(float(length) for length in lengths)):
        def evaluate_at(width, length=length):
            return evaluate(table, parameters, current, width, length, vds, vsb, bits)
        unit, units = _least_width(evaluate_at, candidates, grid, target)
        evaluated += units
        if unit is not None:
            chosen.append(unit)

    unit = choose(chosen, target)
    if unit is None:
        best = min(evaluated, key=lambda unit: (unit.msb, unit.area))
        raise UnitSizeError(
            f"no trim unit with W from {candidates[0]:g} to {candidates[-1]:g} um and L from {min(lengths):g} to "
            f"{max(lengths):g} um meets {target:g} LSB at corner {table.corner['name']}; the best is "
            f"W = {best.w:g} um, L = {best.l:g} um at {best.msb:.4f} LSB", best)
    return unit


def worst(results):
    """Return the corner that sets the unit: the largest failing spread, or else the largest area."""
    if not results:
        raise MismatchError("no corner was sized")
    failing = {name: unit for name, (unit, meets) in results.items() if not meets}
    if failing:
        return max(failing, key=lambda name: failing[name].msb)
    return max(results, key=lambda name: (results[name][0].area, results[name][0].msb))


def markdown(results, base_units, target=TARGET_LSB):
    """Return the per-corner sizes as a Markdown table, with the worst corner last."""
    lines = [
        "| Corner | W (um) | L (um) | Area (um2) | VGS (V) | gm/ID (1/V) | Unit spread (%) | MSB step spread (LSB) "
        "| Base leg W (um) | Meets |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]

    def row(label, unit, meets):
        return (f"| {label} | {unit.w:.2f} | {unit.l:g} | {unit.area:.2f} | {unit.vgs:.3f} | {unit.gm_id:.1f} "
                f"| {unit.spread * 100:.2f} | {unit.msb:.4f} | {unit.w * base_units:.1f} "
                f"| {'yes' if meets else f'no, over {target:g}'} |")

    for name, (unit, meets) in results.items():
        lines.append(row(name, unit, meets))
    name = worst(results)
    lines.append(row(f"worst ({name})", *results[name]))
    return "\n".join(lines)
