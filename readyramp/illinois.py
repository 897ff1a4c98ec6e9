# Bias search against the cal bench
import concurrent.futures
import json
import os
import re
import signal
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import search, spice

CONFIG = "signoff/characterise.toml"
BENCH = "bias"
CAL_BENCH = "cal"
WORK = "build/illinois"
REPORT = "runs/illinois_osc32m.md"
CORNERS = ("tt", "slow_hot", "fast_cold", "sf_cap_wcs", "fs_cap_bcs")
JOBS = 5

ILLINOIS_EVALUATIONS = 12
BISECTION_EVALUATIONS = 20
TOLERANCE = 0.001

# goal at every corner
GOAL_EVALUATIONS = 6
GOAL_RATIO = 1.6

# The bench stops itself after its 30 minutes in signoff, so this only catches a signoff that hangs.
TIMEOUT_S = 45 * 60

IN_BRACKET = "in bracket"
OUTSIDE_BRACKET = "outside bracket"
OUT_OF_RANGE = "out of trim range"
NO_CAL = "no cal run"
NOT_RUN = "search could not run"

CODE = re.compile(r"^\s*code\s*=(.*)$")


class IllinoisError(Exception):
    pass


@dataclass
class CornerRun:
    corner: str
    illinois: search.Search = None
    bisection: search.Search = None
    points: list = field(default_factory=list)
    error: str = ""


@dataclass(frozen=True)
class Check:
    verdict: str
    codes: search.TrimCodes = None


def target_hz(point, path="the design point"):
    value = point.get("target", {}).get("freq_mhz")
    if value is None:
        raise IllinoisError(f"{path} has no target.freq_mhz to search for")
    return float(value) * 1e6


def unit_length(point):
    """The trim unit's length as the bench's unit_l parameter, such as 30.78u."""
    return f"{point['trim']['unit']['l']:g}u"


# cal bench codes

def read_code(path):
    """The code that the state machine chose, from the `code = N` line of a cal run log."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise IllinoisError(f"cannot read the cal run log {path}: {error.strerror}") from None
    values = [match[1].strip() for match in map(CODE.match, text.splitlines()) if match]
    if len(values) != 1:
        raise IllinoisError(f"{path} gives code {len(values)} times, not once")
    try:
        value = float(values[0])
    except ValueError:
        raise IllinoisError(f"{path} gives code = '{values[0]}', which is not a number") from None
    if not value.is_integer() or not 0 <= value < search.CODES:
        raise IllinoisError(f"{path} gives code = {values[0]}, which is not a code from 0 to {search.CODES - 1}")
    return int(value)


def read_cal(folder, corners):
    """{corner: code} from the cal bench's run folders under FOLDER, with None for a corner that was not run."""
    runs = Path(folder) / "spec" / CAL_BENCH
    if not runs.is_dir():
        raise IllinoisError(f"{folder} holds no cal runs, as {runs} is missing")
    return {corner: read_code(runs / corner / "run.log") if (runs / corner).is_dir() else None
            for corner in corners}


# one bench evaluation

def run_log(out):
    """The one run log of the bias bench under the signoff output folder OUT."""
    logs = sorted(Path(out).glob(f"spec/{BENCH}/*/run.log"))
    if len(logs) != 1:
        raise IllinoisError(f"{out} holds {len(logs)} run logs of the {BENCH} bench, not one")
    return logs[0]


def command(corner, x, unit_l, out, config=CONFIG):
    return ["signoff", "sim", config, BENCH, "--corner", corner, "--samples", "0", "-j", "1",
            "--at", f"x={x:.10g}", "--at", f"unit_l={unit_l}", "--out", str(out)]


def _tail(text, lines=4):
    return " / ".join(text.strip().splitlines()[-lines:]) or "no output"


def evaluate(corner, x, out, unit_l, config=CONFIG, timeout=TIMEOUT_S):
    """Frequency in Hz of the bias bench at CORNER and X, run in its own folder OUT, or None where CLK stops."""
    out = Path(out)
    words = command(corner, x, unit_l, out, config)
    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        process = subprocess.Popen(words, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, start_new_session=True)
    except OSError as error:
        raise IllinoisError(f"cannot run signoff: {error.strerror}") from None
    try:
        printed, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        # kill signoff's whole session, because its ngspice would otherwise run on
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise IllinoisError(f"{' '.join(words)} gave no result within {timeout / 60:g} minutes") from None
    out.with_name(f"{out.name}.txt").write_text(printed)

    # read the run log, even after a failed run
    try:
        log = run_log(out)
    except IllinoisError as error:
        if process.returncode:
            raise IllinoisError(f"{' '.join(words)} exited with {process.returncode}: {_tail(printed)}") from None
        raise error
    freq = search.read_freq(log.read_text(errors="replace"), source=str(log))

    # Accept a failed run only where CLK stopped, because signoff counts the bench's missing periods as a fault.
    if process.returncode and freq is not None:
        raise IllinoisError(f"{' '.join(words)} exited with {process.returncode} although {log} gives "
                            f"{freq * 1e-6:g} MHz: {_tail(printed)}")
    return freq


# searches at one corner

def search_corner(corner, target, unit_l, work=WORK, config=CONFIG, evaluator=None):
    """Illinois then bisection at CORNER, each evaluation in its own folder under WORK/CORNER."""
    evaluator = evaluator or evaluate
    folder = Path(work) / corner
    if folder.exists():
        shutil.rmtree(folder)
    run = CornerRun(corner)

    def say(line):
        print(f"{corner}: {line}", flush=True)

    def bench(method):
        def measure(x):
            count = sum(point["search"] == method for point in run.points) + 1
            out = folder / f"{method}_{count:02d}"
            freq = evaluator(corner, x, out, unit_l, config)
            run.points.append({"search": method, "x": x, "freq_hz": freq, "folder": str(out)})
            return freq
        return measure

    try:
        run.illinois = search.illinois(bench("illinois"), target, tolerance=TOLERANCE,
                                       evaluations=ILLINOIS_EVALUATIONS, progress=say)
        run.bisection = search.bisection(bench("bisection"), target, tolerance=TOLERANCE,
                                         evaluations=BISECTION_EVALUATIONS, progress=say)
    except (IllinoisError, spice.SpiceError, search.SearchError, OSError) as error:
        run.error = str(error)
        say(f"could not run: {error}")
    return run


def run_corners(corners, target, unit_l, work=WORK, config=CONFIG, jobs=JOBS, evaluator=None):
    """{corner: CornerRun}, the corners side by side on JOBS workers."""
    runs = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(search_corner, corner, target, unit_l, work, config, evaluator): corner
                   for corner in corners}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            runs[futures[future]] = future.result()
            print(f"illinois: {done} of {len(futures)} corners done, {futures[future]}", flush=True)
    return {corner: runs[corner] for corner in corners}


# verdicts

def chosen(run):
    """The search whose x is checked: Illinois, or bisection where Illinois did not find x."""
    for found in (run.illinois, run.bisection):
        if found is not None and found.found:
            return found
    return run.illinois


def compare(found, code):
    """Where the cal CODE lies against the two codes that bracket the x of FOUND."""
    if found is None:
        return Check(NOT_RUN)
    if not found.found:
        return Check(found.status)
    codes = search.trim_codes(found.x)
    if codes.out_of_range:
        return Check(OUT_OF_RANGE, codes)
    if code is None:
        return Check(NO_CAL, codes)
    return Check(IN_BRACKET if code in (codes.low, codes.high) else OUTSIDE_BRACKET, codes)


def misses(illinois, bisection):
    """Reasons why ILLINOIS and BISECTION evaluations miss the goal, none where they meet it."""
    found = []
    if illinois > GOAL_EVALUATIONS:
        found.append(f"Illinois took {illinois} evaluations, more than {GOAL_EVALUATIONS}")
    ratio = bisection / illinois

    # allow for rounding, so that 8 against 5 meets 1.6
    if ratio < GOAL_RATIO - 1e-9:
        found.append(f"bisection took {ratio:.2f} times as many, fewer than {GOAL_RATIO:g}")
    return found


def goal(run):
    """Whether RUN meets the goal, and the reasons where it does not."""
    if run.error:
        return False, ["the search could not run"]
    for name, found in (("Illinois", run.illinois), ("bisection", run.bisection)):
        if not found.found:
            return False, [f"{name} ended with {found.status}"]
    reasons = misses(run.illinois.evaluations, run.bisection.evaluations)
    return not reasons, reasons


def summary(run, code):
    if run.error:
        return f"{run.corner}: could not run, {run.error}"
    found = chosen(run)
    check = compare(found, code)
    met, reasons = goal(run)
    place = f"x = {found.x:.4f} at {search.mhz(found.freq)}" if found.found else found.status
    cal = check.verdict if code is None else f"cal code {code} {check.verdict}"
    return (f"{run.corner}: {place}, Illinois {run.illinois.evaluations} and bisection "
            f"{run.bisection.evaluations} evaluations, {cal}, "
            + ("goal met" if met else "goal missed, " + " and ".join(reasons)))


# report

def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def _freq(freq):
    return "none" if freq is None else f"{freq * 1e-6:.4f}"


def _codes(check):
    if check.codes is None or check.codes.out_of_range:
        return "none"
    return f"{check.codes.low} and {check.codes.high}"


def write_report(path, runs, codes, target, unit_l, command="", date="", design_path="", cal=None, work=WORK):
    """Write the run report of RUNS against the cal CODES."""
    target_mhz = target * 1e-6
    lines = ["# Illinois search on osc32m", "",
             f"Generated by ready-ramp illinois (readyramp/illinois.py) on {date} with `{command}`. Run the "
             "command again rather than editing this file.", "",
             "The bias bench runs osc32m's four cells with every trim bit off and draws x LSB currents out of VB1. "
             f"Each LSB current is a copy of the reference branch through one trim unit {unit_l[:-1]} um long, as "
             f"{design_path or 'the design point'} gives it. At each corner the Illinois method looked for the x at "
             f"which CLK runs at {target_mhz:g} MHz within {TOLERANCE * 100:g} %, from the bracket "
             f"{search.BRACKET[0]:g} to {search.BRACKET[1]:g} widened within {search.BOUNDS[0]:g} to "
             f"{search.BOUNDS[1]:g}, with at most {ILLINOIS_EVALUATIONS} evaluations. Bisection then looked for "
             f"the same x from the same bracket with at most {BISECTION_EVALUATIONS}. Each evaluation ran the bench "
             f"through signoff sim in its own run folder under {work}, and a point where CLK does not oscillate "
             "counts as 0 Hz.", "",
             "Each code adds one LSB current to the same bias, so the code that the calibration state machine "
             "chose in the cal bench should be one of the two codes either side of x. The x checked is the "
             "Illinois search's, or the bisection's where the Illinois search did not find one.", ""]
    failed = [run for run in runs.values() if run.error]
    if failed:
        lines += [f"The search at {run.corner} could not run: {run.error}" for run in failed] + [""]

    # results
    rows = []
    for corner, run in runs.items():
        code = codes.get(corner)
        shown = "none" if code is None else code
        if run.error:
            rows.append([corner, "could not run", "", "", "", "", shown, NOT_RUN])
            continue
        found = chosen(run)
        check = compare(found, code)
        rows.append([corner, f"{found.x:.4f}" if found.found else found.status, _freq(found.freq),
                     run.illinois.evaluations, run.bisection.evaluations, _codes(check), shown, check.verdict])
    lines += ["## Results at the corners", ""]
    lines += _table(["Corner", "x", "Frequency (MHz)", "Illinois", "Bisection", "Codes either side",
                     "Cal code", "Cal code against the codes"], rows) + [""]

    # goal
    rows = []
    for corner, run in runs.items():
        met, reasons = goal(run)
        if run.error:
            rows.append([corner, "", "", "", "missed, " + reasons[0]])
            continue
        illinois, bisection = run.illinois.evaluations, run.bisection.evaluations
        rows.append([corner, illinois, bisection, f"{bisection / illinois:.2f}",
                     "met" if met else "missed, " + " and ".join(reasons)])
    lines += ["## Goal", "",
              f"A corner meets the goal when the Illinois search needs at most {GOAL_EVALUATIONS} evaluations and "
              f"bisection needs at least {GOAL_RATIO:g} times as many, both finding x.", ""]
    lines += _table(["Corner", "Illinois", "Bisection", "Bisection over Illinois", "Goal"], rows) + [""]

    # every evaluation
    lines += ["## Evaluations", ""]
    for corner, run in runs.items():
        rows = [[index, point["search"], f"{point['x']:.4f}", _freq(point["freq_hz"])]
                for index, point in enumerate(run.points, 1)]
        lines += [f"### {corner}", ""] + _table(["#", "Search", "x", "Frequency (MHz)"], rows) + [""]

    lines += ["## Running it", "", f"    {command}", "",
              "## Configuration", ""]
    lines += _table(["Item", "Value"], [
        ["Date", date],
        ["Design point", design_path],
        ["Trim unit length", f"{unit_l[:-1]} um"],
        ["Target", f"{target_mhz:g} MHz within {TOLERANCE * 100:g} %"],
        ["Cal runs", cal or "none given"],
        ["Run folders", f"{work}, with every point in {work}/illinois.json"],
    ]) + [""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def _search_data(found):
    if found is None:
        return None
    return {"status": found.status, "x": found.x, "freq_hz": found.freq, "evaluations": found.evaluations,
            "reason": found.reason}


def dump(path, runs, codes, target, unit_l):
    """Every corner's searches and points as JSON."""
    data = {"generated_by": "ready-ramp illinois", "target_hz": target, "unit_l": unit_l, "corners": {}}
    for corner, run in runs.items():
        check = compare(None if run.error else chosen(run), codes.get(corner))
        data["corners"][corner] = {
            "error": run.error, "illinois": _search_data(run.illinois), "bisection": _search_data(run.bisection),
            "cal_code": codes.get(corner), "check": check.verdict, "goal_met": goal(run)[0], "points": run.points}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path
