# Sizing from the target specification
import copy
import json
import math
import os
import re
from pathlib import Path

from scipy import optimize

from . import compare, design, kit as kits, latch as latch_timing, model, spec, tables
from .cells import finger_width

TABLES = "build/tables"
LATCH = "design/osc_latch.timing.json"
LATCH_SCHEMATIC = "design/osc_latch.schematic.timing.json"
DESIGNS = "build/designs"
KNEE_DROP = model.KNEE_DROP
CELL_FILES = ("osc_cmc", "osc_latch", "osc_ref", "osc_trim", "osc32m")


class SizingError(Exception):
    pass


def corner_of(row):
    return model.Corner(row["name"], row["process"], row["vdd"], row["temp"], row.get("cap", "typ"),
                        row.get("res", "typ"))


def _subcircuits(text):
    """Text of each .subckt block of a netlist, by name."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b", text, re.M | re.S | re.I):
        found[match[1]] = match[0]
    return found


def wiring(netlists):
    """Wiring of osc_cmc and osc_latch from NETLISTS, or None for schematic netlists without any.

    Returns (wires of osc_cmc, Q-RAMP coupling, Q-OUT coupling, mean wiring of C1 and C2).
    """
    text = "\n".join(Path(path).read_text() for path in netlists)
    if not re.search(r"^Cw", text, re.M):
        return None
    blocks = _subcircuits(text)
    for name in ("osc_cmc", "osc_latch"):
        if name not in blocks:
            raise SizingError(f"the netlists {', '.join(map(str, netlists))} hold no subcircuit {name}")
    cmc = ("subcircuit osc_cmc", blocks["osc_cmc"])
    latch = ("subcircuit osc_latch", blocks["osc_latch"])
    latch_wires = model.wiring(*latch)
    return (model.wiring(*cmc), model.coupling(cmc[0], "Q", "RAMP", cmc[1]), model.coupling(cmc[0], "Q", "OUT", cmc[1]),
            (latch_wires.get("C1", 0.0) + latch_wires.get("C2", 0.0)) / 2)


def oscillator(point, row, tables_root=TABLES, latch_path=LATCH, wires=None, table=None):
    """Model of the whole oscillator of design POINT at the corner ROW of the specification."""
    corner = corner_of(row)
    facts = kits.kit(point["kit"])
    table = table or tables.load(row["name"], tables_root)
    try:
        latch = compare.latch_timing(latch_path, row["name"])
    except compare.CompareError as error:
        raise SizingError(str(error)) from None
    cap = point["cmc"]["ramp_cap"]
    ramp = model.mim_capacitance(facts["path"], cap["w"], cap["l"], corner.cap, corner.temp)
    resistor = point["ref"]["resistor"]
    ohms = resistor["segments"] * kits.rppd_resistance(facts["path"], resistor["w"], resistor["l"], corner.res,
                                                       corner.temp)
    cmc_wires, miller, feedback, out_wire = wires or ({}, 0.0, 0.0, 0.0)
    return model.Oscillator(point, table, corner, latch, ramp, ohms, cmc_wires, miller, out_wire, feedback)


def design_netlist(name, root=DESIGNS):
    """Schematic netlists that `make designs` writes for design NAME; a missing one fails."""
    paths = [Path(root) / name / f"{cell}.spice" for cell in CELL_FILES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SizingError(f"{', '.join(missing)} missing (`make designs` writes {root}/{name})")
    return paths


def predict_at(name, corner_name, netlists, code, knee_code, limits=spec.LIMITS, tables_root=TABLES, temp=None,
               vdd=None):
    """Model figures of design NAME at a corner: frequency and supply current at CODE, and the
    diode voltage and 1 % knee of the mirror's output at KNEE_CODE.

    Extracted netlists take their wiring and the extracted latch's timing, schematic ones the
    schematic latch's. TEMP and VDD, when given, replace the corner's own.
    """
    point = design.load(f"design/{name}.json")
    row = dict(spec.load(limits).corner(corner_name))
    row.update({key: value for key, value in (("temp", temp), ("vdd", vdd)) if value is not None})
    wires = wiring(netlists)
    osc = oscillator(point, row, tables_root, LATCH if wires else LATCH_SCHEMATIC, wires)
    running, bias, _ = osc.predict(code)
    knee, mirror = osc.headroom(knee_code, bias)
    return {"freq_mhz": running.freq_mhz, "idd_ua": running.idd_ua, "diode_v": mirror.vb1, "headroom_v": knee,
            "wired": wires is not None}


# Size step

LATCH_LOAD_FF = 20.0
SLOW_CORNERS = ("slow_hot", "sf_cap_wcs")
FAST_CORNERS = ("fast_cold", "fs_cap_bcs")
NM0_RANGE = (1.0, 12.0)
CAP_RANGE = (2.0, 40.0)
BASE_RANGE = (8, 64)
MODEL_ACCURACY = 0.05


def _grid(width, step=0.01):
    """The multiple of STEP nearest WIDTH that splits into the fewest fingers a row allows, each on the grid.

    A width that does not split evenly would be drawn as many narrow fingers, which carry a different
    current per width.
    """
    from .cells import FINGER_MAX, fingers
    start = round(width / step)
    for offset in sorted(range(-start + 1, start), key=lambda offset: (abs(offset), offset)):
        value = round((start + offset) * step, 2)
        try:
            if fingers(value) == max(1, math.ceil(value / FINGER_MAX - 1e-9)):
                return value
        except ValueError:
            continue
    raise SizingError(f"no width near {width:g} um splits into equal fingers on the grid")


def _latch_directions(path, corner):
    """Both directions of the latch's timing at CORNER, from a timing file that latch.load has checked."""
    try:
        corners = latch_timing.load(path)["corners"]
    except latch_timing.LatchError as error:
        raise SizingError(str(error)) from None
    if corner not in corners:
        raise SizingError(f"{path} has no latch timing for corner {corner}")
    return corners[corner]


def design_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise SizingError(f"cannot read {path}: {error}") from None


def duty_pct(running, latch):
    """Duty cycle of CLK from the two halves' ramps and the latch's own delays in each direction.

    CLK rises clk_ns after C2 and falls clk_ns after C1, and each half starts its ramp when the
    other's event has released it, so the two directions' delays set the high time.
    """
    ramp = running.t_half - running.t_latch
    c1, c2 = latch["c1"], latch["c2"]
    high = c2["release_ns"] * 1e-9 + ramp + (c1["clk_ns"] - c2["clk_ns"]) * 1e-9
    period = 2 * ramp + (c1["release_ns"] + c2["release_ns"]) * 1e-9
    return 100 * high / period


class Sizer:
    """The size step: a design point for TARGET from the tables and the model."""

    def __init__(self, target, base, rows, tables_root=TABLES, latch_path=LATCH_SCHEMATIC, progress=None):
        self.target, self.rows = target, {row["name"]: row for row in rows}
        self.tables_root, self.latch_path = tables_root, latch_path
        self.progress = progress or (lambda line: None)
        self.point = copy.deepcopy(base)
        self.tables = {}
        self.slopes = {}
        self.evaluations = 0

    def table(self, name):
        if name not in self.tables:
            self.tables[name] = tables.load(name, self.tables_root)
        return self.tables[name]

    def row(self, name, temp=None, vdd=None):
        row = dict(self.rows[name])
        if temp is not None:
            row["temp"] = temp
        if vdd is not None:
            row["vdd"] = vdd
        return row

    def model(self, name, temp=None, vdd=None):
        return oscillator(self.point, self.row(name, temp, vdd), self.tables_root, self.latch_path,
                          table=self.table(name))

    def predict(self, name, code, temp=None):
        self.evaluations += 1
        return self.model(name, temp).predict(code)[0]

    def set_ramp(self, width):
        self.point["cmc"]["ramp_cap"] = {"w": round(width, 2), "l": self.target.ramp_cap_l_um}

    # ramp capacitor for the target frequency at mid-code

    def solve_ramp(self):
        """Ramp capacitor width at which the model gives the target frequency at tt and mid-code."""
        code, goal = self.target.mid_code, self.target.freq_mhz
        error = lambda width: (self.set_ramp(width), self.predict("tt", code).freq_mhz / goal - 1)[1]
        low, high = CAP_RANGE
        if error(low) < 0:
            raise SizingError(f"even a ramp capacitor {low:g} um wide gives less than {goal:g} MHz at "
                              f"{self.target.ibias1_ua:g} uA; raise ibias1_ua")
        if error(high) > 0:
            raise SizingError(f"even a ramp capacitor {high:g} um wide gives more than {goal:g} MHz at "
                              f"{self.target.ibias1_ua:g} uA; lower ibias1_ua")
        width = optimize.brentq(error, low, high, xtol=0.005)
        self.set_ramp(width)
        return width

    # NM0's width where the frequency does not move from cold to hot at tt

    def slope(self, width):
        width = _grid(width)
        if width in self.slopes:
            self.point["cmc"]["nm0"]["w"], self.point["cmc"]["ramp_cap"] = width, dict(self.slopes[width][1])
            return self.slopes[width][0]
        self.point["cmc"]["nm0"]["w"] = width
        self.solve_ramp()
        cold = self.predict("tt", self.target.mid_code, self.target.temp_min).freq_mhz
        hot = self.predict("tt", self.target.mid_code, self.target.temp_max).freq_mhz
        self.progress(f"size: NM0 {self.point['cmc']['nm0']['w']:g} um, ramp capacitor "
                      f"{self.point['cmc']['ramp_cap']['w']:g} um, f from {self.target.temp_min:g} C to "
                      f"{self.target.temp_max:g} C {(hot / cold - 1) * 100:+.3f} %")
        self.slopes[width] = (hot / cold - 1, dict(self.point["cmc"]["ramp_cap"]))
        return hot / cold - 1

    def place_nm0(self):
        low, high = NM0_RANGE
        at_low, at_high = self.slope(low), self.slope(high)
        if at_low * at_high > 0:
            raise SizingError(f"no NM0 width from {low:g} um to {high:g} um gives a flat frequency over "
                              f"temperature at tt ({at_low * 100:+.2f} % and {at_high * 100:+.2f} % at the ends)")
        width = optimize.brentq(self.slope, low, high, xtol=0.02)
        return self.slope(width)

    # sources of the comparator for the chosen Ibias1

    def scale_sources(self):
        trim = self.model("tt").mirror(self.target.mid_code)
        diode = self.point["trim"]["diode1"]
        cmc = self.point["cmc"]
        ratio = cmc["source2"]["w"] / cmc["source1"]["w"]
        cmc["source1"]["w"] = _grid(diode["w"] * self.target.ibias1_ua * 1e-6 / trim.itrim, 0.1)
        cmc["source2"]["w"] = _grid(cmc["source1"]["w"] * ratio, 0.1)
        return trim.itrim

    # trim: s0 under the calibration's step, then the coverage bounds

    def steps(self):
        """Frequency step at code 0 and the frequencies at codes 0 and 31 at every corner."""
        found = {}
        for name in self.rows:
            low, next_up, top = (self.predict(name, code).freq_mhz for code in (0, 1, self.target.codes - 1))
            found[name] = {"f0_mhz": low, "f31_mhz": top, "step0_pct": (next_up / low - 1) * 100}
        return found

    def s0(self):
        """Current step at code 0, one unit leg over the base leg, at tt and mid-supply."""
        osc = self.model("tt")
        mirror = osc.mirror(0)
        return osc.current(osc.unit, mirror.ng, mirror.s1) / osc.current(osc.trim["NMB"], mirror.ng, mirror.s1)

    def choose_base(self):
        """Fewest base fingers, so the widest trim range, whose step at code 0 stays under the
        calibration's step less the model's accuracy at every corner."""
        limit = self.target.cal_step_pct * (1 - MODEL_ACCURACY)
        trim = self.point["trim"]
        for _ in range(BASE_RANGE[1] - BASE_RANGE[0]):
            steps = self.steps()
            worst = max(entry["step0_pct"] for entry in steps.values())
            count = trim["base_fingers"]
            self.progress(f"size: {count} base fingers, s0 {self.s0() * 100:.3f} %, largest step at code 0 "
                          f"{worst:.3f} % against {limit:.3f} %")

            # the step scales with s0, so one fewer finger is tried only where its step still fits
            fewer = worst * count / (count - 1)
            if worst <= limit and (fewer > limit or count - 1 < BASE_RANGE[0]):
                return steps, worst, limit
            move = -1 if worst <= limit else 1
            if not BASE_RANGE[0] <= count + move <= BASE_RANGE[1]:
                break
            trim["base_fingers"] = count + move
            self.scale_sources()
            self.solve_ramp()
        raise SizingError(f"no base leg from {BASE_RANGE[0]} to {BASE_RANGE[1]} fingers keeps the frequency step "
                          f"at code 0 under {limit:.3f} % ({self.target.cal_step_pct:g} % less the model's "
                          f"{MODEL_ACCURACY * 100:g} %)")

    def check_trim(self):
        target = self.target
        coverable(target, self.spread())
        steps, worst, limit = self.choose_base()
        slow = min(steps[name]["f31_mhz"] / target.low_mhz - 1 for name in SLOW_CORNERS if name in steps)
        fast = min(1 - steps[name]["f0_mhz"] / target.high_mhz for name in FAST_CORNERS if name in steps)
        for name, entry in steps.items():
            self.progress(f"size: {name}: f(0) {entry['f0_mhz']:.3f} MHz, f({target.codes - 1}) "
                          f"{entry['f31_mhz']:.3f} MHz, step at code 0 {entry['step0_pct']:.3f} %")
        if slow < 0:
            raise SizingError(f"f({target.codes - 1}) falls {-slow * 100:.2f} % short of {target.low_mhz:.2f} MHz at "
                              f"{', '.join(SLOW_CORNERS)}, so the trim does not cover the slow corners")
        if fast < 0:
            raise SizingError(f"f(0) lies {-fast * 100:.2f} % above {target.high_mhz:.2f} MHz at "
                              f"{', '.join(FAST_CORNERS)}, so the trim does not cover the fast corners")
        return {"base_fingers": self.point["trim"]["base_fingers"], "s0_pct": round(self.s0() * 100, 4),
                "step0_max_pct": round(worst, 4), "step_limit_pct": round(limit, 4),
                "step_margin_pct": round(target.cal_step_pct - worst, 4),
                "coverage_slow_margin_pct": round(slow * 100, 3), "coverage_fast_margin_pct": round(fast * 100, 3)}

    def spread(self):
        """Largest ratio of a fast corner's mid-code frequency to a slow corner's."""
        code = self.target.mid_code
        fast = max(self.predict(name, code).freq_mhz for name in FAST_CORNERS if name in self.rows)
        slow = min(self.predict(name, code).freq_mhz for name in SLOW_CORNERS if name in self.rows)
        return fast / slow

    # regulated cascode: the forms of Vds1 and the knee against the diode at every corner

    def check_headroom(self):
        found = {}
        top = self.target.codes - 1
        for name in self.rows:
            osc = self.model(name)
            knee, mirror = osc.headroom(top)
            trim = self.point["trim"]
            replica = {"w": trim["unit"]["w"] * trim["bias_fingers"], "l": trim["leg_length"]}
            # a form that is off the table is not used; the knee comes from the tables either way
            try:
                forms = model.cascode(osc.table, replica, trim["cascode"], mirror.branches["trim_replica"] * 1e-6,
                                      mirror.itrim, osc.corner.temp, vds2=mirror.vr, finger=trim["unit"]["w"],
                                      finger3=finger_width(trim["cascode"]["w"]))
                region, vds1 = forms.region, round(forms.vds1, 4)
            except model.ModelError as error:
                region, vds1 = f"no form taken: {error}", None
            # the diode leaves the least at the lowest supply, so each corner is also taken there
            low_knee, low_mirror = self.model(name, vdd=self.target.vdd_min).headroom(top)
            margin = min(mirror.vb1 - knee, low_mirror.vb1 - low_knee)
            if margin <= 0:
                raise SizingError(f"at {name} the PMOS diode leaves {min(mirror.vb1, low_mirror.vb1):.3f} V at the "
                                  f"mirror's output, below its knee")
            found[name] = {"region": region, "vds1_v": vds1, "s1_v": round(mirror.s1, 4),
                           "knee_v": round(knee, 4), "diode_v": round(mirror.vb1, 4),
                           "diode_low_supply_v": round(low_mirror.vb1, 4), "margin_v": round(margin, 4)}
            form = f"Vds1 form {vds1:.3f} V ({region} inversion)" if vds1 is not None else region
            self.progress(f"size: {name}: mirror knee {knee:.3f} V, diode {mirror.vb1:.3f} V "
                          f"({low_mirror.vb1:.3f} V at {self.target.vdd_min:g} V), S1 {mirror.s1:.3f} V, {form}")
        return found

    # predictions at every corner

    def predictions(self):
        found = {}
        for name in self.rows:
            latch = _latch_directions(self.latch_path, name)
            osc = self.model(name)
            mid, bias, _ = osc.predict(self.target.mid_code)
            top = osc.predict(self.target.codes - 1)[0]
            knee, mirror = osc.headroom(self.target.codes - 1, bias)
            found[name] = {"freq_mhz": round(float(mid.freq_mhz), 4), "idd_ua": round(float(mid.idd_ua), 3),
                           "idd_top_ua": round(float(top.idd_ua), 3),
                           "duty_pct": round(duty_pct(mid, latch), 3),
                           "headroom_v": round(knee, 4), "diode_v": round(mirror.vb1, 4)}
        return found

    def check_current(self, predictions):
        worst = max(predictions, key=lambda name: predictions[name]["idd_top_ua"])
        value = predictions[worst]["idd_top_ua"]
        if value > self.target.idd_max_ua:
            raise SizingError(f"the supply current at code {self.target.codes - 1} reaches {value:.1f} uA at {worst}, "
                              f"over [load] idd_max_ua {self.target.idd_max_ua:g} uA")

    def run(self):
        target = self.target
        if target.clk_load_ff != LATCH_LOAD_FF:
            raise SizingError(f"{target.path}: [load] clk_load_ff is {target.clk_load_ff:g} fF, but the latch's "
                              f"timing is characterised with {LATCH_LOAD_FF:g} fF on CLK")
        if target.trim_bits != 5:
            raise SizingError(f"{target.path}: [trim] bits is {target.trim_bits}, but osc_trim is drawn with 5 bits")
        self.progress(f"size: {target.name}, {target.freq_mhz:g} MHz, Ibias1 {target.ibias1_ua:g} uA at mid-code")
        itrim = self.scale_sources()
        self.progress(f"size: mirror gives {itrim * 1e6:.3f} uA at mid-code, comparator sources "
                      f"{self.point['cmc']['source1']['w']:g} um and {self.point['cmc']['source2']['w']:g} um")
        slope = self.place_nm0()
        trim = self.check_trim()
        headroom = self.check_headroom()
        predictions = self.predictions()
        self.check_current(predictions)
        itrim = self.model("tt").mirror(target.mid_code).itrim
        ibias1 = itrim * self.point["cmc"]["source1"]["w"] / self.point["trim"]["diode1"]["w"] * 1e6
        self.point.update({
            "design": target.name,
            "note": f"{WRITTEN_BY} (readyramp/sizing.py) from {target.path}; do not edit",
            "vdd": target.vdd,
            "target": {"freq_mhz": target.freq_mhz, "trim_bits": target.trim_bits, "mid_code": target.mid_code},
        })
        self.point["currents"]["ibias1_mid_ua"] = target.ibias1_ua
        self.point["sizing"] = {"ibias1_mid_ua": round(ibias1, 4), "slope_pct": round(slope * 100, 4), "trim": trim,
                                "headroom": headroom, "evaluations": self.evaluations}
        self.point["predictions"] = predictions
        return self.point


def coverable(target, spread):
    """Refuse a calibration step too small for the trim to span SPREAD within the accuracy.

    The steps shrink as the code rises, so f(top)/f(0) is at most 1 + top * step; the slow corner's
    f(top) must reach the low bound while the fast corner's f(0) stays under the high one.
    """
    top = target.codes - 1
    reach = 1 + top * target.cal_step_pct / 100
    needed = spread * target.low_mhz / target.high_mhz
    if reach < needed:
        raise SizingError(f"{target.path}: [trim] cal_step_pct {target.cal_step_pct:g} % lets {target.trim_bits} bits "
                          f"span at most {reach:.3f}, but the corners spread by {spread:.3f} and the accuracy of "
                          f"+-{target.accuracy_pct:g} % leaves {needed:.3f} to span")
    return reach, needed


WRITTEN_BY = "written by ready-ramp size"


def check_overwrite(path, force=False):
    """Refuse to replace a design point that the size step did not write, unless FORCE."""
    path = Path(path)
    if force or not path.exists():
        return
    data = design_json(path)
    note = data.get("note", "") if isinstance(data, dict) else ""
    if not str(note).startswith(WRITTEN_BY):
        raise SizingError(f"{path} was not written by ready-ramp size (its note reads '{note}'), so it is kept; "
                          "write elsewhere with --out, or replace it with --force")


def write(point, path):
    """Write the design point whole, after reading it back through the design point's checks."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(path.name + ".part")
    scratch.write_text(json.dumps(point, indent=2) + "\n")
    try:
        design.load(scratch)
    except design.DesignError:
        scratch.unlink()
        raise
    os.replace(scratch, path)
    return path
