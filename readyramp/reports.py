# Bench reports
import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

CODES = {0: 8.39, 16: 10.0, 31: 11.51}
SUPPLIES = (1.08, 1.20, 1.32)
NOMINAL_SUPPLY = 1.20
TRIP_LIMIT_PCT = 1.0
CORE_FIGURES = ("freq_mhz", "duty_pct", "idd_ua", "sim_us_per_core_s")

TRAILER = "Not a sign-off."
RUN = re.compile(r"^(?P<head>[^:]+):(?P<figures>.*)$")
FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")


class ReportError(Exception):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    head: str
    figures: dict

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


def parse(text, bench, source="signoff output", empty=False):
    """Return the runs of BENCH in the text that 'signoff sim' printed; no run is an error unless EMPTY."""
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
        runs.append(Run(words[0], words[1], match["head"].strip(), _figures(match["figures"], where)))

    if not runs and not empty:
        raise ReportError(f"{source} holds no runs of {bench}")
    return runs


def read(path, bench):
    """Read the runs of BENCH from a file of 'signoff sim' output."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    return parse(text, bench, str(path))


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
    args = parser.parse_args(argv)

    print(f"reading {args.path}", file=sys.stderr)
    try:
        runs = read(args.path, args.bench)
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
