# Refinement against ngspice
import concurrent.futures
import copy
import json
import math
import os
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from scipy import optimize

from . import design, kit as kits, netlist, sizing, spice

WORK = "build/refine"
MAX_EVALUATIONS = 24
SAMPLES = 30
SIGMAS = 3.0

# measurement window of each transient
TSTART_US = 2.6
TSTOP_US = 3.6
MAXSTEP_NS = 0.1
WINDOW = 20
SETTLED_PCT = 0.1
# At the default reltol the mean of 20 periods wanders by 0.05 % from window to window, which is
# as large as the step's tolerance; at 1e-4 it wanders by 0.013 % for 19 % more time.
RELTOL = 1e-4

# what the result must hold
SLOPE_LIMIT_PCT = 0.5
BALANCE_LIMIT_PCT = 0.3
MID_RANGE_MHZ = (30.0, 34.0)

# The trim's range is widened until the step at code 0 reaches the calibration's step less this,
# because nothing else in the vector widens it, and three sigma of mismatch takes most of it.
STEP_GUARD_PCT = 0.01
STEP_CORNER = "sf_cap_wcs"

# the search stops once every residual is within these, in percent
TOLERANCE = {"slope": 0.1, "balance": 0.1, "step": 0.01}

SLOW_CORNERS = sizing.SLOW_CORNERS
FAST_CORNERS = sizing.FAST_CORNERS
MISMATCH_CORNERS = {"slow": "slow_hot", "fast": "fast_cold"}


class RefineError(Exception):
    pass


@dataclass(frozen=True)
class Knob:
    name: str
    key: str
    step: float
    low: float
    high: float
    grid: float
    fingers: bool = False

    def snap(self, value):
        value = min(max(value, self.low), self.high)
        if self.fingers:
            # a device drawn as equal fingers snaps to a width that splits on the grid
            return sizing._grid(value, self.grid)
        return round(round(value / self.grid) * self.grid, 4)


KNOBS = (
    Knob("ramp_cap", "cmc.ramp_cap.w", 0.1, 2.0, 40.0, 0.01),
    Knob("nm0", "cmc.nm0.w", 0.2, 1.0, 12.0, 0.01, fingers=True),
    Knob("unit_length", "trim.unit.l", 1.0, 16.0, 64.0, 0.01),
)


@dataclass(frozen=True)
class Condition:
    name: str
    corner: str
    code: int
    temp: float = None
    seed: int = None


@dataclass
class Figure:
    freq_mhz: float = None
    idd_ua: float = None
    cpu_s: float = 0.0
    reason: str = ""


def search_conditions(target):
    mid, top = target.mid_code, target.codes - 1
    return ([Condition("tt_cold", "tt", mid, target.temp_min), Condition("tt", "tt", mid, target.temp_nominal),
             Condition("tt_hot", "tt", mid, target.temp_max)]
            + [Condition(f"{name}_top", name, top) for name in SLOW_CORNERS]
            + [Condition(f"{name}_bottom", name, 0) for name in FAST_CORNERS]
            + [Condition(f"{STEP_CORNER}_bottom", STEP_CORNER, 0), Condition(f"{STEP_CORNER}_first", STEP_CORNER, 1)])


def step_conditions(corners, known=()):
    """Codes 0 and 1 at each corner, less the conditions already in KNOWN."""
    names = {condition.name for condition in known}
    found = []
    for name in corners:
        found += [Condition(f"{name}_bottom", name, 0), Condition(f"{name}_first", name, 1)]
    return [condition for condition in found if condition.name not in names]


def mismatch_conditions(target, samples):
    return [Condition(f"{corner}_seed{seed}", corner, target.mid_code, seed=seed)
            for corner in MISMATCH_CORNERS.values() for seed in range(1, samples + 1)]


# figures of one design point

def slope(cold, mid, hot):
    """Frequency at the cold and hot ends against the middle temperature, and the span between the ends, in %."""
    return (cold / mid - 1) * 100, (hot / mid - 1) * 100, (hot - cold) / mid * 100


def sigma(values):
    """Relative sigma of a sample, with n - 1 in the divisor."""
    values = numpy.asarray(values, dtype=float)
    if len(values) < 2:
        raise RefineError(f"a sigma needs at least 2 samples, got {len(values)}")
    spread = float(numpy.std(values, ddof=1) / numpy.mean(values))
    # equal samples mean that the mismatch sections or the seed did not act
    if not spread > 0:
        raise RefineError(f"all {len(values)} samples gave {values[0]:g}, so the mismatch did not act")
    return spread


def margins(top, bottom, sigma_slow, sigma_fast, low_mhz, high_mhz):
    """Least coverage margins in % with SIGMAS of the untrimmed spread taken off, and their corners.

    TOP holds f at the highest code at each slow corner, BOTTOM f at code 0 at each fast corner.
    """
    if not top or not bottom:
        raise RefineError("coverage needs f at the top code at a slow corner and f(0) at a fast corner")
    slow = {name: (value * (1 - SIGMAS * sigma_slow) / low_mhz - 1) * 100 for name, value in top.items()}
    fast = {name: (1 - value * (1 + SIGMAS * sigma_fast) / high_mhz) * 100 for name, value in bottom.items()}
    slow_corner = min(slow, key=slow.get)
    fast_corner = min(fast, key=fast.get)
    return slow[slow_corner], slow_corner, fast[fast_corner], fast_corner


@dataclass
class Evaluation:
    index: int
    kind: str
    sizes: dict
    figures: dict
    metrics: dict = field(default_factory=dict)
    residuals: list = None

    def missing(self):
        return [(name, figure.reason) for name, figure in self.figures.items() if figure.freq_mhz is None]

    def freq(self, name):
        return self.figures[name].freq_mhz


def assess(evaluation, target, sigmas, step_goal):
    """Fill in the figures that the targets read, and the residuals scaled by the search's tolerances."""
    missing = evaluation.missing()
    if missing:
        return None
    freq = evaluation.freq
    cold, hot, span = slope(freq("tt_cold"), freq("tt"), freq("tt_hot"))
    slow, slow_corner, fast, fast_corner = margins(
        {name: freq(f"{name}_top") for name in SLOW_CORNERS}, {name: freq(f"{name}_bottom") for name in FAST_CORNERS},
        sigmas["slow"], sigmas["fast"], target.low_mhz, target.high_mhz)
    step = (freq(f"{STEP_CORNER}_first") / freq(f"{STEP_CORNER}_bottom") - 1) * 100
    evaluation.metrics = {"f_mid_mhz": freq("tt"), "slope_cold_pct": cold, "slope_hot_pct": hot, "slope_pct": span,
                          "step0_pct": step, "slow_margin_pct": slow, "slow_corner": slow_corner,
                          "fast_margin_pct": fast, "fast_corner": fast_corner, "balance_pct": slow - fast}
    evaluation.residuals = [span / TOLERANCE["slope"], (slow - fast) / TOLERANCE["balance"],
                            (step - step_goal) / TOLERANCE["step"]]
    return evaluation.residuals


def worst_residual(evaluation):
    return max(abs(value) for value in evaluation.residuals) if evaluation.residuals else math.inf


# ngspice runs

def corner_header(row, condition, kit_name):
    libraries = kits.corner_libraries(dict(row, kit=kit_name), mismatch=condition.seed is not None)
    temp = row["temp"] if condition.temp is None else condition.temp
    return "\n".join(libraries + [f".option seed={condition.seed or 1}", f".temp {temp:g}"])


def deck(row, condition, cells, kit_name):
    vdd = row["vdd"]
    if not 0 <= condition.code < 32:
        raise RefineError(f"{condition.name}: code {condition.code} does not fit the 5 bits of osc_trim")
    includes = "\n".join(f".include {Path(cells).resolve() / name}.spice" for name in sizing.CELL_FILES)
    return f"""refine: osc32m at code {condition.code}, {condition.name}
.option reltol={RELTOL:g}
{corner_header(row, condition, kit_name)}
{includes}
{stimulus(vdd, condition.code)}
.tran 0.05n {TSTOP_US}u {TSTART_US}u {MAXSTEP_NS}n
{wave_control("wave.txt")}
"""


def stimulus(vdd, code):
    """Supply, EN rising at 50 ns, CODE on the TRIM pins, and osc32m with 20 fF on CLK."""
    trim = [f"{vdd * (code >> bit & 1):g}" for bit in range(5)]
    return "\n".join([f"vdd vdd 0 {vdd}", "vss vss 0 0", f"ven en 0 pwl(0 0 50n 0 51n {vdd})",
                      *[f"vt{bit} trim{bit} 0 {trim[bit]}" for bit in range(5)],
                      "xdut vdd vss en trim0 trim1 trim2 trim3 trim4 clk osc32m", "cload clk 0 20f"])


def wave_control(out):
    """Control block that runs the transient on one thread and writes CLK and the supply current to OUT."""
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {out} v(clk) i(vdd)
.endc
.end"""


def rising_edges(time, wave, level):
    above = wave >= level
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def measure(time, clk, supply, vdd):
    """Frequency in MHz and mean supply current in uA over the last WINDOW periods of CLK.

    Returns a Figure whose reason says why it holds no frequency: too few edges, or a window whose
    two halves differ by more than SETTLED_PCT.
    """
    edges = rising_edges(time, clk, vdd / 2)
    if len(edges) < WINDOW + 1:
        return Figure(reason=f"CLK rose {len(edges)} times from {TSTART_US:g} us to {TSTOP_US:g} us, fewer than "
                             f"the {WINDOW + 1} edges of the window")
    edges = edges[-(WINDOW + 1):]
    half = WINDOW // 2
    first, last = (edges[half] - edges[0]) / half, (edges[-1] - edges[half]) / (WINDOW - half)
    moved = abs(last / first - 1) * 100
    if moved > SETTLED_PCT:
        return Figure(reason=f"the period moved by {moved:.3f} % within the last {WINDOW} periods, more than the "
                             f"{SETTLED_PCT:g} % of a settled oscillator")
    span = edges[-1] - edges[0]
    return Figure(freq_mhz=float(WINDOW / span * 1e-6), idd_ua=mean_current_ua(time, supply, edges[0], edges[-1]))


def mean_current_ua(time, supply, start, end):
    """Magnitude of the mean supply current from START to END in uA, by the trapezoid rule."""
    inside = (time > start) & (time < end)
    times = numpy.r_[start, time[inside], end]
    currents = numpy.interp(times, time, supply)
    charge = numpy.sum((currents[1:] + currents[:-1]) / 2 * numpy.diff(times))
    return float(abs(charge) / (end - start) * 1e6)


def transient(text, folder, vdd, kit_name):
    """Run one deck in its own FOLDER and measure CLK; an ngspice failure gives a Figure with its reason."""
    try:
        run = spice.run(text, folder, kit_name=kit_name)
        columns = spice.read_wrdata(Path(folder) / "wave.txt", ["time", "v(clk)", "i(vdd)"])
    except (spice.SpiceError, kits.KitError, OSError) as error:
        return Figure(reason=str(error))
    figure = measure(columns["time"], columns["v(clk)"], columns["i(vdd)"], vdd)
    figure.cpu_s = float(run.cpu_seconds)
    (Path(folder) / "wave.txt").unlink()
    return figure


class Ngspice:
    """Runs each condition of a design point as its own transient, side by side on a process pool."""

    def __init__(self, rows, folder, jobs=None, kit_name=kits.DEFAULT_KIT):
        self.rows, self.folder, self.kit_name = rows, Path(folder), kit_name
        self.jobs = jobs or len(os.sched_getaffinity(0))
        self.batches = 0

    def run(self, points, conditions, progress=lambda line: None):
        """Figures of every condition at every point, as a list of {condition name: Figure}."""
        self.batches += 1
        jobs = []
        for index, point in enumerate(points):
            folder = self.folder / f"batch{self.batches:03d}" / f"point{index}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "design.json").write_text(json.dumps(point, indent=2) + "\n")
            try:
                netlist.write(folder / "design.json", folder / "cells")
            except design.DesignError as error:
                raise RefineError(str(error)) from None
            for condition in conditions:
                row = self.rows[condition.corner]
                jobs.append((index, condition, deck(row, condition, folder / "cells", self.kit_name),
                             folder / condition.name, row["vdd"]))
        results = [{} for _ in points]
        with concurrent.futures.ProcessPoolExecutor(max_workers=self.jobs) as pool:
            futures = {pool.submit(transient, text, run_folder, vdd, self.kit_name): (index, condition)
                       for index, condition, text, run_folder, vdd in jobs}
            for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
                index, condition = futures[future]
                results[index][condition.name] = future.result()
                progress(f"refine: {done} of {len(jobs)} runs done")
        return [{condition.name: found[condition.name] for condition in conditions} for found in results]


# the search

class _Met(Exception):
    pass


class _Spent(Exception):
    pass


@dataclass
class Outcome:
    met: bool
    misses: list
    best: Evaluation
    trajectory: list
    sigmas_start: dict
    sigmas_end: dict
    samples: dict
    predictions: dict
    point: dict
    runs: int
    cpu_s: float
    wall_s: float
    stopped: str


class Refiner:
    """Moves the knobs of POINT against a simulator until the slope, the balance of the coverage margins
    and the step at code 0 are on target, within MAX_EVALUATIONS design points."""

    def __init__(self, point, target, simulator, max_evaluations=MAX_EVALUATIONS, samples=SAMPLES, model=None,
                 progress=None):
        self.point, self.target, self.simulator = copy.deepcopy(point), target, simulator
        self.max_evaluations, self.samples = max_evaluations, samples
        self.model = model or (lambda point, conditions: {})
        self.progress = progress or (lambda line: None)
        self.step_goal = target.cal_step_pct - STEP_GUARD_PCT
        self.conditions = search_conditions(target)
        self.trajectory, self.cache = [], {}
        self.runs, self.cpu_s = 0, 0.0
        self.sigmas = self.samples_start = self.predictions_start = None

    def sizes(self, vector):
        return {knob.name: knob.snap(value) for knob, value in zip(KNOBS, vector)}

    def point_at(self, sizes):
        point = copy.deepcopy(self.point)
        for knob in KNOBS:
            design._Point("the refined point", point).set(knob.key, sizes[knob.name])
        return point

    def simulate(self, points, conditions):
        found = self.simulator.run(points, conditions, self.progress)
        for figures in found:
            self.runs += len(figures)
            self.cpu_s += sum(figure.cpu_s for figure in figures.values())
        return found

    def evaluate(self, vectors, kind):
        """Evaluations at VECTORS, from the cache where the snapped sizes were simulated before."""
        wanted = [self.sizes(vector) for vector in vectors]
        new = []
        for sizes in wanted:
            key = tuple(sizes.values())
            if key not in self.cache and key not in [tuple(item.values()) for item in new]:
                new.append(sizes)
        if len(self.trajectory) + len(new) > self.max_evaluations:
            raise _Spent()
        simulated = self.simulate([self.point_at(sizes) for sizes in new], self.conditions) if new else []
        for sizes, figures in zip(new, simulated):
            evaluation = Evaluation(len(self.trajectory) + 1, kind, sizes, figures)
            self.trajectory.append(evaluation)
            self.cache[tuple(sizes.values())] = evaluation
            if assess(evaluation, self.target, self.sigmas, self.step_goal) is None:
                name, reason = evaluation.missing()[0]
                raise RefineError(f"evaluation {evaluation.index} ({self.describe(sizes)}): {name} gave no figure: "
                                  f"{reason}")
            metrics = evaluation.metrics
            self.progress(f"refine: evaluation {evaluation.index} ({kind}), {self.describe(sizes)}: "
                          f"f(16) {metrics['f_mid_mhz']:.3f} MHz, slope {metrics['slope_pct']:+.3f} %, "
                          f"margins {metrics['slow_margin_pct']:+.3f} % / {metrics['fast_margin_pct']:+.3f} %, "
                          f"step at code 0 {metrics['step0_pct']:.3f} %")
        return [self.cache[tuple(sizes.values())] for sizes in wanted]

    @staticmethod
    def describe(sizes):
        return ", ".join(f"{name} {value:g} um" for name, value in sizes.items())

    def measure_sigma(self, point, when):
        conditions = mismatch_conditions(self.target, self.samples)
        self.progress(f"refine: {len(conditions)} mismatch runs at {when}")
        figures = self.simulate([point], conditions)[0]
        missing = [(name, figure.reason) for name, figure in figures.items() if figure.freq_mhz is None]
        if missing:
            raise RefineError(f"mismatch run {missing[0][0]} at {when} gave no figure: {missing[0][1]}")
        found, samples = {}, {}
        for side, corner in MISMATCH_CORNERS.items():
            values = [figures[condition.name].freq_mhz for condition in conditions if condition.corner == corner]
            found[side], samples[corner] = sigma(values), values
            self.progress(f"refine: f({self.target.mid_code}) at {corner} spreads by {found[side] * 100:.3f} % "
                          f"sigma over {len(values)} seeds at {when}")
        return found, samples

    def search(self):
        start = design._Point("the start point", self.point)
        vector0 = numpy.array([start.number(knob.key) for knob in KNOBS], dtype=float)

        def residuals(vector):
            evaluation = self.evaluate([vector], "search")[0]
            ends = max(abs(evaluation.metrics["slope_cold_pct"]), abs(evaluation.metrics["slope_hot_pct"]))
            if worst_residual(evaluation) <= 1 and ends <= SLOPE_LIMIT_PCT:
                raise _Met()
            return numpy.array(evaluation.residuals)

        def jacobian(vector):
            base = self.evaluate([vector], "search")[0]
            steps = []
            for index, knob in enumerate(KNOBS):
                moved = numpy.array(vector, dtype=float)
                # step inward from a bound
                moved[index] += knob.step if vector[index] + knob.step <= knob.high else -knob.step
                steps.append(moved)
            columns = self.evaluate(steps, "derivative")
            matrix = numpy.zeros((3, len(KNOBS)))
            for index, (knob, column) in enumerate(zip(KNOBS, columns)):
                change = column.sizes[knob.name] - base.sizes[knob.name]
                if change == 0:
                    raise RefineError(f"a step of {knob.step:g} um in {knob.name} did not move its size")
                matrix[:, index] = (numpy.array(column.residuals) - numpy.array(base.residuals)) / change
            return matrix

        bounds = ([knob.low for knob in KNOBS], [knob.high for knob in KNOBS])
        try:
            result = optimize.least_squares(residuals, vector0, jac=jacobian, bounds=bounds,
                                            x_scale=[knob.step for knob in KNOBS], method="trf",
                                            max_nfev=self.max_evaluations, xtol=1e-4, ftol=1e-6, gtol=1e-8)
            return f"the least-squares search ended: {result.message}"
        except _Met:
            return "every target of the search is met"
        except _Spent:
            return f"the search used its {self.max_evaluations} evaluations"

    def check_start(self):
        if self.max_evaluations < 1 + len(KNOBS):
            raise RefineError(f"{self.max_evaluations} evaluations cannot hold one point and its {len(KNOBS)} "
                              "derivatives")
        if self.samples < 2:
            raise RefineError(f"a spread needs at least 2 mismatch samples, got {self.samples}")
        if self.target.trim_bits != 5:
            raise RefineError(f"{self.target.path}: [trim] bits is {self.target.trim_bits}, but osc_trim is drawn "
                              "with 5 bits")
        for knob in KNOBS:
            value = design._Point("the start point", self.point).number(knob.key)
            if not knob.low < value < knob.high:
                raise RefineError(f"{knob.key} is {value:g} um, outside the search's {knob.low:g} um to "
                                  f"{knob.high:g} um")

    def run(self):
        start = time.monotonic()
        self.check_start()
        self.predictions_start = self.model(self.point, self.conditions)
        self.sigmas, self.samples_start = self.measure_sigma(self.point, "the start")
        stopped = self.search()
        best = min(self.trajectory, key=worst_residual)
        self.progress(f"refine: {stopped}; best is evaluation {best.index}, {self.describe(best.sizes)}")

        # the step at code 0 at the other corners, and the spread at the end
        point = self.point_at(best.sizes)
        extra = self.simulate([point], step_conditions(self.simulator.rows, self.conditions))[0]
        sigmas_end, samples_end = self.measure_sigma(point, "the end")
        final = Evaluation(best.index, best.kind, best.sizes, {**best.figures, **extra})
        missing = final.missing()
        if missing:
            raise RefineError(f"the step run {missing[0][0]} gave no figure: {missing[0][1]}")
        assess(final, self.target, sigmas_end, self.step_goal)
        final.metrics["steps_pct"] = {name: (final.freq(f"{name}_first") / final.freq(f"{name}_bottom") - 1) * 100
                                      for name in self.simulator.rows}
        predictions = self.model(point, self.conditions + step_conditions(self.simulator.rows, self.conditions))
        misses = self.misses(final)
        return Outcome(met=not misses, misses=misses, best=final, trajectory=self.trajectory,
                       sigmas_start=self.sigmas, sigmas_end=sigmas_end,
                       samples={"start": self.samples_start, "end": samples_end},
                       predictions={"start": self.predictions_start, "end": predictions}, point=point, runs=self.runs,
                       cpu_s=self.cpu_s, wall_s=time.monotonic() - start, stopped=stopped)

    def misses(self, final):
        """Each target that the final sizes miss: (target, figure, limit) in words."""
        metrics, found = final.metrics, []
        for end in ("cold", "hot"):
            value = metrics[f"slope_{end}_pct"]
            if abs(value) > SLOPE_LIMIT_PCT:
                found.append((f"slope_{end}", f"{value:+.3f} %", f"within +-{SLOPE_LIMIT_PCT:g} %, "
                              f"{abs(value) - SLOPE_LIMIT_PCT:.3f} % past it"))
        low, high = MID_RANGE_MHZ
        value = metrics["f_mid_mhz"]
        if not low <= value <= high:
            past = low - value if value < low else value - high
            found.append(("f_mid", f"{value:.3f} MHz", f"{low:g} to {high:g} MHz, {past:.3f} MHz outside"))
        value = metrics["balance_pct"]
        if abs(value) > BALANCE_LIMIT_PCT:
            found.append(("balance", f"{value:+.3f} %", f"within +-{BALANCE_LIMIT_PCT:g} %, "
                          f"{abs(value) - BALANCE_LIMIT_PCT:.3f} % past it"))
        for side in ("slow", "fast"):
            value = metrics[f"{side}_margin_pct"]
            if value < 0:
                found.append((f"coverage_{side}", f"{value:+.3f} % at {metrics[f'{side}_corner']}",
                              f"at least 0 with {SIGMAS:g} sigma taken off, {-value:.3f} % short"))
        for name, value in metrics["steps_pct"].items():
            if value > self.target.cal_step_pct:
                found.append((f"step0_{name}", f"{value:.3f} %", f"at most {self.target.cal_step_pct:g} %, "
                              f"{value - self.target.cal_step_pct:.3f} % over"))
        return found


# the model beside ngspice

def model_predictions(rows, tables_root=sizing.TABLES, latch_path=sizing.LATCH_SCHEMATIC):
    """A function of a design point and conditions that gives the model's frequency at each condition."""
    def predict(point, conditions):
        found, models = {}, {}
        for condition in conditions:
            row = dict(rows[condition.corner])
            if condition.temp is not None:
                row["temp"] = condition.temp
            key = (condition.corner, row["temp"])
            if key not in models:
                models[key] = sizing.oscillator(point, row, tables_root, latch_path)
            found[condition.name] = float(models[key].predict(condition.code)[0].freq_mhz)
        return found
    return predict


# output

REFINED_BY = "refined by ready-ramp refine"


def refined_point(outcome, target, rows, tables_root, report, s0=None):
    """The design point with the refined sizes, the model's s0 at them and the figures of the result."""
    point = copy.deepcopy(outcome.point)
    if s0 is None:
        s0 = sizing.Sizer(target, point, list(rows.values()), tables_root).s0()
    point["currents"]["s0_pct"] = round(s0 * 100, 4)
    metrics = outcome.best.metrics
    point["note"] = (f"{REFINED_BY} (readyramp/refine.py) from {target.path}: {', '.join(knob.key for knob in KNOBS)} "
                     f"moved against ngspice ({report}); the other sizes come from the plan's first budget and the "
                     "runs in runs/")
    point["refine"] = {
        "sizes_um": dict(outcome.best.sizes),
        "f_mid_mhz": round(metrics["f_mid_mhz"], 4),
        "slope_cold_pct": round(metrics["slope_cold_pct"], 4), "slope_hot_pct": round(metrics["slope_hot_pct"], 4),
        "slow_margin_pct": round(metrics["slow_margin_pct"], 4), "fast_margin_pct": round(metrics["fast_margin_pct"], 4),
        "balance_pct": round(metrics["balance_pct"], 4),
        "step0_pct": {name: round(value, 4) for name, value in metrics["steps_pct"].items()},
        "sigma_pct": {corner: round(outcome.sigmas_end[side] * 100, 4) for side, corner in MISMATCH_CORNERS.items()},
        "evaluations": len(outcome.trajectory), "runs": outcome.runs,
        "core_minutes": round(outcome.cpu_s / 60, 1), "report": str(report),
    }
    return point


def _row(cells):
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def _table(header, rows):
    return [_row(header), _row(["---"] * len(header))] + [_row(row) for row in rows]


def _beside(conditions, figures, model):
    """Rows of ngspice's frequency and the model's at each condition that ngspice measured."""
    rows = []
    for condition in conditions:
        simulated = figures.get(condition.name)
        if simulated is None or simulated.freq_mhz is None:
            continue
        if condition.name in model:
            rows.append([condition.name, condition.code, f"{simulated.freq_mhz:.3f}", f"{model[condition.name]:.3f}",
                         f"{(model[condition.name] / simulated.freq_mhz - 1) * 100:+.2f} %"])
        else:
            rows.append([condition.name, condition.code, f"{simulated.freq_mhz:.3f}", "no model figure", ""])
    return rows


def write_report(path, refiner, outcome=None, error=None, command="", date=""):
    """Write the run report: the trajectory, and the result with the model beside ngspice."""
    target = refiner.target
    mid = target.mid_code
    cold, hot = f"{target.temp_min:g} C", f"{target.temp_max:g} C"
    lines = [f"# Refinement of {refiner.point.get('design', '?')}", "",
             f"Written by ready-ramp refine (readyramp/refine.py) on {date} with `{command}`. "
             "Each evaluation ran ngspice on the schematic netlists of one design point, one transient a condition "
             f"in its own run folder with one thread, and measured the last {WINDOW} periods from "
             f"{TSTART_US:g} us to {TSTOP_US:g} us after EN rose at 50 ns, at a {MAXSTEP_NS:g} ns maximum step.", ""]
    if error:
        lines += [f"The refinement stopped: {error}", "", "The design point was not changed.", ""]
    elif outcome and outcome.met:
        lines += [f"Every target is met, and the design point was written. {outcome.stopped.capitalize()}.", ""]
    elif outcome:
        lines += [f"{outcome.stopped.capitalize()}. The final sizes miss these targets, so the design point was not "
                  "changed:", ""]
        lines += [f"- {name}: {figure}, against {limit}" for name, figure, limit in outcome.misses] + [""]

    # spread
    if refiner.sigmas:
        rows = [["Start", *[f"{refiner.sigmas[side] * 100:.3f} %" for side in MISMATCH_CORNERS]]]
        if outcome:
            rows.append(["End", *[f"{outcome.sigmas_end[side] * 100:.3f} %" for side in MISMATCH_CORNERS]])
        lines += ["## Untrimmed spread", "",
                  f"f({mid}) over seeds 1 to {refiner.samples} of the kit's mismatch sections. {SIGMAS:g} sigma of "
                  f"the spread at {MISMATCH_CORNERS['slow']} comes off the margins of the slow corners, and that at "
                  f"{MISMATCH_CORNERS['fast']} off the fast corners'.", ""]
        lines += _table(["When", *[f"Sigma at {corner}" for corner in MISMATCH_CORNERS.values()]], rows) + [""]

    # trajectory
    rows = []
    for evaluation in refiner.trajectory:
        cpu = sum(figure.cpu_s for figure in evaluation.figures.values())
        sizes = [f"{evaluation.sizes[knob.name]:g}" for knob in KNOBS]
        if evaluation.metrics:
            metrics = evaluation.metrics
            cells = [f"{metrics['f_mid_mhz']:.3f}", f"{metrics['slope_cold_pct']:+.3f} %",
                     f"{metrics['slope_hot_pct']:+.3f} %", f"{metrics['step0_pct']:.3f} %",
                     f"{metrics['slow_margin_pct']:+.3f} %", f"{metrics['fast_margin_pct']:+.3f} %",
                     f"{worst_residual(evaluation):.2f}"]
        else:
            name, reason = evaluation.missing()[0]
            cells = [f"no figure at {name}: {reason}", "", "", "", "", "", ""]
        rows.append([evaluation.index, evaluation.kind, *sizes, *cells, f"{cpu:.0f}"])
    lines += ["## Trajectory", "",
              f"Residuals are scaled by the search's tolerances: the span from {cold} to {hot} by "
              f"{TOLERANCE['slope']:g} %, the slow less the fast margin by {TOLERANCE['balance']:g} % and the step at "
              f"code 0 at {STEP_CORNER} against {refiner.step_goal:g} % by {TOLERANCE['step']:g} %. A derivative is "
              "a point one step away in one size.", ""]
    lines += _table(["#", "Kind", *[f"{knob.name} (um)" for knob in KNOBS], f"f({mid}) at tt (MHz)", f"{cold}",
                     f"{hot}", "Step at code 0", "Slow margin", "Fast margin", "Worst residual", "CPU (s)"], rows)
    lines.append("")

    # the model at the start
    if refiner.trajectory and refiner.predictions_start is not None:
        first = refiner.trajectory[0]
        lines += ["## Model at the start", "",
                  "The model's frequency at the sizes of evaluation 1 beside ngspice's, at every condition of the "
                  "search:", ""]
        lines += _table(["Condition", "Code", "ngspice (MHz)", "Model (MHz)", "Model against ngspice"],
                        _beside(refiner.conditions, first.figures, refiner.predictions_start)) + [""]

    # result
    if outcome:
        best, metrics = outcome.best, outcome.best.metrics
        rows = [[f"f({mid}) at tt, 27 C", f"{metrics['f_mid_mhz']:.3f} MHz", f"{MID_RANGE_MHZ[0]:g} to {MID_RANGE_MHZ[1]:g} MHz"],
                [f"f at {cold} against 27 C, tt", f"{metrics['slope_cold_pct']:+.3f} %", f"within +-{SLOPE_LIMIT_PCT:g} %"],
                [f"f at {hot} against 27 C, tt", f"{metrics['slope_hot_pct']:+.3f} %", f"within +-{SLOPE_LIMIT_PCT:g} %"],
                ["Slow coverage margin", f"{metrics['slow_margin_pct']:+.3f} % at {metrics['slow_corner']}", "at least 0"],
                ["Fast coverage margin", f"{metrics['fast_margin_pct']:+.3f} % at {metrics['fast_corner']}", "at least 0"],
                ["Slow less fast margin", f"{metrics['balance_pct']:+.3f} %", f"within +-{BALANCE_LIMIT_PCT:g} %"]]
        rows += [[f"Step at code 0, {name}", f"{value:.3f} %", f"at most {target.cal_step_pct:g} %"]
                 for name, value in metrics["steps_pct"].items()]
        conditions = refiner.conditions + step_conditions(refiner.simulator.rows, refiner.conditions)
        jobs = getattr(refiner.simulator, "jobs", None)
        lines += ["## Result", "",
                  f"Evaluation {best.index}: {Refiner.describe(best.sizes)}. The margins take off the spread at the "
                  "end.", ""]
        lines += _table(["Figure", "Value", "Target"], rows) + [""]
        lines += ["The model's frequency for these sizes beside ngspice's:", ""]
        lines += _table(["Condition", "Code", "ngspice (MHz)", "Model (MHz)", "Model against ngspice"],
                        _beside(conditions, best.figures, outcome.predictions["end"])) + [""]
        lines += ["## Cost", "",
                  f"{len(outcome.trajectory)} evaluations of {len(refiner.conditions)} runs each, and "
                  f"{outcome.runs} ngspice runs in all with the mismatch and step runs: "
                  f"{outcome.cpu_s / 60:.1f} core-minutes of ngspice and {outcome.wall_s / 60:.1f} minutes of wall time"
                  + (f" on {jobs} workers." if jobs else "."), ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def dump(path, refiner, outcome=None):
    """Every evaluation's sizes and figures, and the mismatch samples, as JSON beside the run folders."""
    data = {"trajectory": [{"index": evaluation.index, "kind": evaluation.kind, "sizes": evaluation.sizes,
                            "figures": {name: vars(figure) for name, figure in evaluation.figures.items()}}
                           for evaluation in refiner.trajectory],
            "samples": dict(refiner.samples_start or {})}
    if outcome:
        data["samples_end"] = outcome.samples["end"]
        data["final"] = {name: vars(figure) for name, figure in outcome.best.figures.items()}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def conclude(outcome, refiner, design_path, report, target, rows, tables_root, command="", date="", s0=None):
    """Write the design point when every target is met, then the run report; return the paths written."""
    written = []
    if outcome.met:
        written.append(sizing.write(refined_point(outcome, target, rows, tables_root, report, s0), design_path))
    written.insert(0, write_report(report, refiner, outcome, command=command, date=date))
    return written
