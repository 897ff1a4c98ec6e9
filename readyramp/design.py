# Design point
import json
import math
import os
import shutil
import tempfile
from contextlib import contextmanager
from pathlib import Path

from . import kit as kits
from .cells import TRIM_BITS


class DesignError(Exception):
    pass


# devices that the cells, the layouts and the model read, each with w and l in um
DEVICES = {
    "cmc": ["ramp_cap", "source1", "source2", "nm0", "reset", "inverter_n", "inverter_p"],
    "latch": ["gate_n", "gate_p", "buffer_n", "buffer_p"],
    "ref": ["mr", "mirror_p", "loop_n", "compensation", "resistor", "startup_sense", "startup_pull",
            "startup_lift", "startup_switch", "ready_source", "ready_cap", "ready_keep", "ready_inverter_n", "ready_inverter_p", "switch_n", "switch_p", "logic_n",
            "logic_p"],
    "trim": ["unit", "input_source", "bias_source", "switch", "cascode", "dump_cascode", "bias_cascode", "diode1", "diode2",
             "enable_n", "enable_p", "logic_n", "logic_p"],
}
COUNTS = ["ref.resistor.segments", "ref.compensation.fingers", "trim.input_fingers", "trim.base_fingers", "trim.copy_fingers",
          "trim.bias_fingers"]
POSITIVE = ["trim.leg_length", "currents.ibias1_mid_ua", "currents.s0_pct"]

# Nothing reads these yet, so they are checked only when present.
OPTIONAL_DEVICES = {"bench": ["diode_p"]}
OPTIONAL_POSITIVE = ["vdd", "target.freq_mhz", "currents.ibias2_ua"]


class _Point:
    """Dotted-key access to a parsed design point, with messages that name the file."""

    def __init__(self, path, data):
        self.path, self.data = path, data

    def fail(self, message):
        return DesignError(f"design point {self.path}: {message}")

    def _walk(self, key):
        """Return (value, True) at KEY, or (None, False) when a part of it is missing."""
        found, walked = self.data, []
        for part in key.split("."):
            if walked and not isinstance(found, dict):
                raise self.fail(f"{'.'.join(walked)} must be a JSON object, got {found!r}")
            if part not in found:
                return None, False
            found = found[part]
            walked.append(part)
        return found, True

    def has(self, key):
        return self._walk(key)[1]

    def get(self, key):
        value, present = self._walk(key)
        if not present:
            raise self.fail(f"{key} is missing")
        return value

    def set(self, key, value):
        *parents, last = key.split(".")
        found = self.data
        for part in parents:
            found = found[part]
        found[last] = value

    def number(self, key):
        value = self.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise self.fail(f"{key} must be a finite number, got {value!r}")
        return float(value)

    def positive(self, key):
        value = self.number(key)
        if value <= 0:
            raise self.fail(f"{key} must be positive, got {value:g}")
        self.set(key, value)

    def count(self, key):
        # refuse bools, which Python takes for integers, and floats such as 16.0
        value = self.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
            raise self.fail(f"{key} must be a positive integer, got {value!r}")
        return value

    def size(self, key):
        value = self.get(key)
        if not isinstance(value, dict):
            raise self.fail(f"{key} must be a JSON object with w and l in um, got {value!r}")
        self.positive(f"{key}.w")
        self.positive(f"{key}.l")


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

    # check every size, count and current that is read
    checked = _Point(path, point)
    for group, names in DEVICES.items():
        for name in names:
            checked.size(f"{group}.{name}")
    for key in COUNTS:
        checked.count(key)
    for key in POSITIVE:
        checked.positive(key)

    # check the mid code against the trim bits of the cells
    code = checked.get("target.mid_code")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** TRIM_BITS:
        raise checked.fail(f"target.mid_code must be an integer code from 0 to {2 ** TRIM_BITS - 1}, got {code!r}")
    if checked.has("target.trim_bits") and checked.get("target.trim_bits") != TRIM_BITS:
        raise checked.fail(f"target.trim_bits must be {TRIM_BITS}, the bits the cells are built with, "
                           f"got {checked.get('target.trim_bits')!r}")

    # The osc_ref layout folds the chain at alternating ends, so only an even count puts both ends at the top.
    segments = checked.get("ref.resistor.segments")
    if segments % 2:
        raise checked.fail(f"ref.resistor.segments must be even for the folded osc_ref layout, got {segments}")

    # check the entries that nothing reads yet when they are given
    for group, names in OPTIONAL_DEVICES.items():
        for name in names:
            if checked.has(f"{group}.{name}"):
                checked.size(f"{group}.{name}")
    for key in OPTIONAL_POSITIVE:
        if checked.has(key):
            checked.positive(key)
    return point


@contextmanager
def staged(out):
    """Yield a staging folder for the outputs of OUT; move its files into OUT only when the block ends cleanly.

    The staging folder sits next to OUT, on the same file system, so every file is moved by a rename.
    """
    out = Path(out)
    anchor = next(folder for folder in (out.parent, *out.parent.parents) if folder.is_dir())
    with tempfile.TemporaryDirectory(prefix=f".{out.name}.staging.", dir=anchor) as folder:
        built = Path(folder) / "built"
        built.mkdir()
        yield built
        _install(built, out, Path(folder) / "old")


def _install(built, out, old):
    """Move every file of BUILT into OUT; on a failure put OUT back as it was and raise."""
    created = [folder for folder in (out, *out.parents) if not folder.exists()]
    out.mkdir(parents=True, exist_ok=True)
    old.mkdir()
    moved = []
    try:
        for source in sorted(built.iterdir()):
            target = out / source.name
            if target.exists():
                shutil.copy2(target, old / source.name)
            os.replace(source, target)
            moved.append(source.name)
    except BaseException:
        # restore the replaced files and remove the new ones
        for name in moved:
            if (old / name).exists():
                os.replace(old / name, out / name)
            else:
                (out / name).unlink()
        for folder in created:
            folder.rmdir()
        raise
