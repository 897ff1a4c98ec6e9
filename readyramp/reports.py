# Bench reports
import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import spice

CODES = {0: 8.39, 16: 10.0, 31: 11.51}
SUPPLIES = (1.08, 1.20, 1.32)
NOMINAL_SUPPLY = 1.20
TRIP_LIMIT_PCT = 1.0
CORE_FIGURES = ("freq_mhz", "duty_pct", "idd_ua", "sim_us_per_core_s")

TRAILER = "Not a sign-off."
CONFIG = "signoff/osc32m.toml"
RUN = re.compile(r"^(?P<head>[^:]+):(?P<figures>.*)$")
FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")

# What signoff prints in place of the figures of a run that gave none
FAILED = re.compile(r"^(?P<fault>.*?); see (?P<log>\S+)$")
NO_FIGURES = "no line 'name = number' was printed"


class ReportError(Exception):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    head: str
    figures: dict
    fault: str = ""
    log: str = ""

    def figure(self, name):
        if name not in self.figures:
            raise ReportError(f"run '{self.head}' has no figure {name}")
        return self.figures[name]


@dataclass
class Report:
    lines: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def _figures(text, where):
    figures = {}
    for item in text.split(","):
        match = FIGURE.match(item)
        if not match:
            raise ReportError(f"{where}: cannot read '{item.strip()}' as name=value")
        name, value = match["name"], match["value"]
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{where}: figure {name} is '{value}', not a number") from None
        if not math.isfinite(number):
            raise ReportError(f"{where}: figure {name} is '{value}'")
        if name in figures:
            raise ReportError(f"{where}: figure {name} is given twice")
        figures[name] = number
    return figures


def _failed_run(words, head, text):
    text = text.strip()
    if match := FAILED.match(text):
        return Run(words[0], words[1], head, {}, match["fault"], match["log"])
    if text == NO_FIGURES or "=" not in text:
        return Run(words[0], words[1], head, {}, text)
    return None


def _deck(bench, config):
    """Return the deck or command of BENCH as the signoff configuration and its includes name it."""
    seen, queue = [], [Path(config)]
    while queue:
        path = queue.pop(0)
        if path in seen:
            continue
        seen.append(path)
        try:
            settings = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            return f"unknown, because {path} cannot be read ({error})"
        for entry in settings.get("bench", []):
            if entry.get("name") == bench:
                return entry.get("deck") or f"command '{entry.get('command')}'"
        included = settings.get("include", [])
        queue += [Path(name) for name in ([included] if isinstance(included, str) else included)]
    return f"unknown, because {config} names no bench {bench}"


def _log_paths(run, logs):
    paths = [Path(run.log)] if run.log else []
    if logs:
        # name the folder as signoff does, from the corner and conditions of the run
        point = run.head.split(maxsplit=1)[1]
        base = point.removesuffix(" mismatch")
        folder = Path(logs) / "spec" / run.bench
        if base != point:
            paths += sorted(folder.glob(re.sub(r"[^\w.+-]", "_", base) + "_sample_*/run.log"))
        else:
            paths.append(folder / re.sub(r"[^\w.+-]", "_", point) / "run.log")
    return paths


def explain(run, logs=None, config=CONFIG):
    """Return the lines that say why RUN gave no figures, from the first error line of its log."""
    deck = _deck(run.bench, config)
    paths = _log_paths(run, logs)
    found = next((path for path in paths if path.is_file()), None)
    said = f"signoff says: {run.fault}"
    if found is None:
        looked = ", ".join(map(str, paths)) or "nothing, because signoff named no log and no --logs folder was given"
        return [f"{run.head}: deck {deck} gave no figures, and no log of the run was found (looked for {looked})",
                f"  {said}"]

    # take the first error line of the log
    text = found.read_text(errors="replace")
    cause, number = spice.first_error(text)
    if cause is None:
        last = next((line.strip() for line in reversed(text.splitlines()) if line.strip()), "")
        return [f"{run.head}: deck {deck} gave no figures, and its log holds no ngspice error line",
                f"  the log ends with: {last}" if last else "  the log is empty", f"  {said}", f"  log: {found}"]
    lines = [f"{run.head}: deck {deck}: {cause}"]

    # point at the line, which ngspice counts in run.sp and not in the deck
    if number:
        written = found.parent / "run.sp"
        quoted = spice.quote_line(written, number)
        lines.append(f"  ngspice's line {number} counts the lines of {written} (the deck as signoff wrote it)"
                     + (f", where it reads: {quoted}" if quoted else ""))
        if quoted and (place := _line_in(deck, quoted)):
            lines.append(f"  that is line {place} of {deck}")
    return lines + [f"  {said}", f"  log: {found}"]


def _line_in(deck, wanted):
    try:
        lines = Path(deck).read_text(errors="replace").splitlines()
    except OSError:
        return None
    places = [number for number, line in enumerate(lines, 1) if line.strip() == wanted]
    return places[0] if len(places) == 1 else None


def parse(text, bench, source="signoff output", empty=False, logs=None, config=CONFIG):
    """Return the runs of BENCH in the text that 'signoff sim' printed; no run is an error unless EMPTY.

    A run that gave no figures is an error that quotes its log, found where signoff
    names it or under LOGS, the folder given to 'signoff sim --out'.
    """
    runs = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith(TRAILER):
            continue
        where = f"{source}:{number}"
        match = RUN.match(line)
        words = match["head"].split() if match else []
        if len(words) < 2:
            raise ReportError(f"{where}: not a run line: '{line.strip()}'")
        if words[0] != bench:
            raise ReportError(f"{where}: run of bench {words[0]}, expected {bench}")
        head = match["head"].strip()
        failed = _failed_run(words, head, match["figures"])
        runs.append(failed or Run(words[0], words[1], head, _figures(match["figures"], where)))

    # explain every run that gave no figures
    failed = [run for run in runs if not run.figures]
    if failed:
        lines = [line for run in failed for line in explain(run, logs, config)]
        raise ReportError(f"{source}: cannot read {len(failed)} of {len(runs)} runs of {bench}, "
                          "which gave no figures\n" + "\n".join(lines))
    if not runs and not empty:
        raise ReportError(f"{source} holds no runs of {bench}")
    return runs


def read(path, bench, logs=None, config=CONFIG):
    """Read the runs of BENCH from a file of 'signoff sim' output."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    return parse(text, bench, str(path), logs=logs, config=config)


def _match(value, choices, tolerance):
    for key, choice in choices.items():
        if abs(value - choice) <= tolerance:
            return key
    return None


def trip(runs):
    """Check the trip voltage against the supply and the code at every corner."""
    table = {}
    for run in runs:
        current, supply = run.figure("ibias2_ua"), run.figure("supply_v")
        code = _match(current, CODES, 0.005)
        if code is None:
            raise ReportError(f"run '{run.head}': Ibias2 of {current} uA belongs to none of codes {sorted(CODES)}")
        nearest = _match(supply, {s: s for s in SUPPLIES}, 0.0005)
        if nearest is None:
            raise ReportError(f"run '{run.head}': supply {supply} V is none of {SUPPLIES}")
        key = (run.corner, code, nearest)
        if key in table:
            raise ReportError(f"run '{run.head}': a second run at code {code} and {supply} V")
        table[key] = run.figure("trip_v")

    report = Report()
    for corner in sorted({key[0] for key in table}):
        report.lines += [f"Trip voltage at {corner} (V)", "",
                         "| Code | Ibias2 (uA) | " + " | ".join(f"{s:.2f} V" for s in SUPPLIES)
                         + " | Largest deviation (%) |",
                         "|---|---|" + "---|" * len(SUPPLIES) + "---|"]

        # tabulate each code
        for code, current in CODES.items():
            trips = []
            for supply in SUPPLIES:
                if (corner, code, supply) not in table:
                    raise ReportError(f"no trip voltage at {corner}, code {code} and {supply} V")
                trips.append(table[corner, code, supply])
            nominal = trips[SUPPLIES.index(NOMINAL_SUPPLY)]
            deviation = max(abs(value / nominal - 1) * 100 for value in trips)
            report.lines.append(f"| {code} | {current:.2f} | " + " | ".join(f"{v:.5f}" for v in trips)
                                + f" | {deviation:.3f} |")
            if not deviation < TRIP_LIMIT_PCT:
                report.failures.append(f"{corner}: the trip at code {code} moves by {deviation:.3f} % "
                                       f"with the supply, limit {TRIP_LIMIT_PCT} %")

        # check the rise with the code
        codes = sorted(CODES)
        for supply in SUPPLIES:
            for low, high in zip(codes, codes[1:]):
                if not table[corner, high, supply] > table[corner, low, supply]:
                    report.failures.append(f"{corner}: at {supply:.2f} V the trip does not rise "
                                           f"from code {low} to code {high}")
        report.lines.append("")
    return report


def core(runs):
    """Check that every core run gives its figures and a positive cost."""
    report = Report()
    report.lines += ["| Run | " + " | ".join(CORE_FIGURES) + " |",
                     "|---|" + "---|" * len(CORE_FIGURES)]
    for run in runs:
        values = [run.figure(name) for name in CORE_FIGURES]
        report.lines.append(f"| {run.head} | " + " | ".join(f"{value:.5g}" for value in values) + " |")
        for name, value in zip(CORE_FIGURES, values):
            if not value > 0:
                report.failures.append(f"run '{run.head}': {name} = {value} is not positive")
    return report


CHECKS = {"trip": trip, "core": core}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m readyramp.reports",
                                     description="Read and check the output of a 'signoff sim' run")
    parser.add_argument("bench", choices=sorted(CHECKS))
    parser.add_argument("path", help="the text that 'signoff sim' printed")
    parser.add_argument("--logs", help="the folder given to 'signoff sim --out', searched for the log of a run "
                                       "whose line names none (default: only the logs that the lines name)")
    parser.add_argument("--config", default=CONFIG,
                        help="signoff configuration that names the bench's deck (default: %(default)s)")
    args = parser.parse_args(argv)

    print(f"reading {args.path}", file=sys.stderr)
    try:
        runs = read(args.path, args.bench, args.logs, args.config)
        print(f"checking {len(runs)} runs of {args.bench}", file=sys.stderr)
        report = CHECKS[args.bench](runs)
    except ReportError as error:
        print(f"reports: {error}", file=sys.stderr)
        return 2

    print("\n".join(report.lines))
    for failure in report.failures:
        print(f"FAIL {failure}")
    print("PASS" if report.passed else f"{len(report.failures)} checks failed")
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
