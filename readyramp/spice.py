# ngspice runner
import math
import os
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import kit as kits

TIMEOUT = 3600.0
ITERATIONS = {"itl1": 100, "itl2": 50, "itl4": 10}
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# Lines that ngspice writes when a measure finds nothing, and when later
# lines of the control block use the missing vector
MEASURE_FAILURES = [
    re.compile(r"^\s*meas\w*\s.*\sfailed!\s*$", re.I),
    re.compile(r"^Error: measure\s"),
    re.compile(r"^Error: RHS \".*\" invalid"),
    re.compile(r"^Error: &\S+: no such variable\."),
]
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|\bfailed!", re.I)

# Lines that say why ngspice stopped or never started. A numparam message
# stands on the line after "Netlist line no. N:", so that line counts too.
CAUSE = re.compile(r"^\s*(error|fatal)\b|\berror:|\bnot found\b|\bfailed to run command\b", re.I)
NETLIST_LINE = re.compile(r"^\s*Netlist line no\. (\d+):\s*$")
LINE_NUMBER = re.compile(r"\bline(?: no\.)?\s+(\d+)\b", re.I)


class SpiceError(Exception):
    pass


@dataclass
class Run:
    folder: Path
    values: dict
    cpu_seconds: float
    log: str = field(repr=False)


def first_error(text):
    """Return the first error line of an ngspice log and the line number that ngspice gives with it.

    Either is None where the log holds no such line or no number.
    """
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if not line.strip() or line.lstrip().startswith(("Warning", "Note")):
            continue
        numbered = NETLIST_LINE.match(lines[index - 1]) if index else None
        if NETLIST_LINE.match(line) or not (CAUSE.search(line) or numbered):
            continue
        number = LINE_NUMBER.search(line) or numbered
        return line.strip(), int(number[1]) if number else None
    return None, None


def quote_line(path, number):
    """Return line NUMBER of the file at PATH, stripped, or None where there is no such line."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError:
        return None
    return lines[number - 1].strip() if 0 < number <= len(lines) else None


def environment(kit_name=kits.DEFAULT_KIT):
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kits.pdk_root())
    env["PDK"] = kit_name
    env["OMP_NUM_THREADS"] = "1"
    return env


def prepare(folder, kit_name=kits.DEFAULT_KIT):
    """Make an empty run folder holding the kit's ngspice start-up file."""
    facts = kits.kit(kit_name)
    spiceinit = facts["path"] / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise kits.KitError(f"{kit_name} has no ngspice start-up file at {spiceinit}")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    return folder


def _with_limits(deck, iterations):
    # put the iteration limits right after the title line, so every analysis
    # of the deck is bounded by counts
    lines = deck.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise SpiceError("a deck must begin with its title line")
    limits = " ".join(f"{name}={value}" for name, value in iterations.items())
    body = "\n".join(lines[1:])
    if not re.search(r"^\s*\.end\s*$", body, re.M | re.I):
        raise SpiceError("the deck has no .end line")
    if not re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", body, re.M | re.I):
        raise SpiceError("the deck's control block must set num_threads=1")
    return f"{lines[0]}\n.option {limits}\n{body}\n"


def execute(folder, deck_name="deck.sp", timeout=TIMEOUT, kit_name=kits.DEFAULT_KIT):
    """Run ngspice -b on a deck that is already in FOLDER; return its log and CPU seconds."""
    folder = Path(folder)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    log_path = folder / "run.log"
    with log_path.open("w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, env=environment(kit_name),
                                   stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)

    # reap the process here to read its own CPU time; the timer only ends a
    # run that no count limit has stopped
    stopped = threading.Event()

    def stop():
        stopped.set()
        process.kill()

    timer = threading.Timer(timeout, stop)
    timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    except BaseException:
        process.kill()
        os.wait4(process.pid, 0)
        raise
    finally:
        timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    if stopped.is_set():
        raise SpiceError(f"ngspice in {folder} ran past the time-out of {timeout:g} s and was stopped")
    if process.returncode != 0:
        cause, number = first_error(text)
        errors = [line for line in text.splitlines() if ERROR.search(line)]
        detail = cause or (errors[0].strip() if errors else f"exit status {process.returncode}")
        if number:
            # quote the line, because a deck written by run has an .option line after
            # its title and ngspice's numbers there run one ahead of the caller's deck
            quoted = quote_line(folder / deck_name, number)
            detail += (f" (ngspice's line {number} counts the lines of {folder / deck_name}"
                       + (f", where it reads '{quoted}')" if quoted is not None else ")"))
        raise SpiceError(f"ngspice failed in {folder}: {detail}")
    return text, usage.ru_utime + usage.ru_stime


def parse(text, figures=(), may_fail=(), source="ngspice output"):
    """Read `name = value` lines of FIGURES and MAY_FAIL from TEXT.

    A name in MAY_FAIL that has no value comes back as None, and the error
    lines of a measure that found nothing are then accepted.
    """
    wanted = list(figures) + [name for name in may_fail if name not in figures]
    found = {name: [] for name in wanted}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=(.*)$", line)
        if match and match[1] in found:
            found[match[1]].append(match[2].strip())

    # read each value
    values = {}
    for name in wanted:
        lines = found[name]
        if len(lines) > 1:
            raise SpiceError(f"{source} gives {name} {len(lines)} times")
        text_value = lines[0] if lines else ""
        if not text_value:
            if name in may_fail and name not in figures:
                values[name] = None
                continue
            raise SpiceError(f"{source} gives no value for {name}")
        if not NUMBER.fullmatch(text_value):
            raise SpiceError(f"{source} gives {name} = '{text_value}', which is not a number")
        value = float(text_value)
        if not math.isfinite(value):
            raise SpiceError(f"{source} gives {name} = {text_value}, which is not finite")
        values[name] = value

    # refuse every error that a missing measure allowed to fail does not explain
    missing = any(value is None for value in values.values())
    for line in text.splitlines():
        if not ERROR.search(line):
            continue
        if missing and any(pattern.search(line) for pattern in MEASURE_FAILURES):
            continue
        raise SpiceError(f"{source} reports an error: {line.strip()}")
    return values


def run(deck, folder, figures=(), may_fail=(), timeout=TIMEOUT, iterations=None,
        kit_name=kits.DEFAULT_KIT, files=None):
    """Write DECK into its own run FOLDER, run it and return its figures.

    FILES maps names to text that is written next to the deck (included
    netlists, for example).
    """
    folder = prepare(folder, kit_name)
    (folder / "deck.sp").write_text(_with_limits(deck, {**ITERATIONS, **(iterations or {})}))
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    text, cpu = execute(folder, timeout=timeout, kit_name=kit_name)
    values = parse(text, figures, may_fail, source=f"ngspice run in {folder}")
    return Run(folder=folder, values=values, cpu_seconds=cpu, log=text)


def read_wrdata(path, names=None, rows=None):
    """Read an ngspice wrdata file written with wr_vecnames; return {column name: array}."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise SpiceError(f"cannot read wrdata file {path}: {error.strerror}") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"wrdata file {path} holds no data rows")

    # check the header
    header = lines[0].split()
    if any(NUMBER.fullmatch(word) for word in header):
        raise SpiceError(f"wrdata file {path} has no header of vector names")
    if len(set(header)) != len(header):
        raise SpiceError(f"wrdata file {path} names a column twice")
    for name in names or ():
        if name not in header:
            raise SpiceError(f"wrdata file {path} has no column {name}")

    # read the rows
    data = numpy.empty((len(lines) - 1, len(header)))
    for index, line in enumerate(lines[1:]):
        words = line.split()
        if len(words) != len(header):
            raise SpiceError(f"wrdata file {path} line {index + 2} has {len(words)} columns, "
                             f"the header has {len(header)}")
        try:
            data[index] = [float(word) for word in words]
        except ValueError:
            word = next(word for word in words if not NUMBER.fullmatch(word))
            raise SpiceError(f"wrdata file {path} line {index + 2} holds '{word}', which is not a number") from None
        if not numpy.isfinite(data[index]).all():
            raise SpiceError(f"wrdata file {path} line {index + 2} holds a value that is not finite")
    if rows is not None and len(data) != rows:
        raise SpiceError(f"wrdata file {path} has {len(data)} rows, expected {rows}")
    return {name: data[:, column] for column, name in enumerate(header)}
