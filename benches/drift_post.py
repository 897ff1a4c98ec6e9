# Drift of the nine points of the drift bench
import os
import re
import sys

TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (1.08, 1.2, 1.32)
NOMINAL = (27.0, 1.2)
LATE_NS = 100.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POINT = re.compile(rf"^drift_point = ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$")


def points(log):
    """Frequency of each (temperature, supply) point; a missing, repeated, garbled or late point fails.

    A point whose first edge comes more than LATE_NS after its window opens was not running at that
    supply yet, so its frequency would mix two supplies.
    """
    found = {}
    for line in log.splitlines():
        if not line.startswith("drift_point"):
            continue
        match = POINT.match(line.strip())
        if not match:
            raise ValueError(f"cannot read '{line.strip()}'")
        temp, supply, freq, late = (float(value) for value in match.groups())
        key = (temp, supply)
        if key in found:
            raise ValueError(f"point {temp:g} C, {supply:g} V is given twice")
        if not freq > 0:
            raise ValueError(f"point {temp:g} C, {supply:g} V has frequency {freq:g}")
        if not 0 <= late <= LATE_NS:
            raise ValueError(f"point {temp:g} C, {supply:g} V starts {late:g} ns into its window, "
                             f"so the oscillator was not running at that supply")
        found[key] = freq
    missing = [(t, v) for t in TEMPS for v in SUPPLIES if (t, v) not in found]
    if missing:
        raise ValueError("no frequency at " + ", ".join(f"{t:g} C {v:g} V" for t, v in missing))
    return found


def drift(found):
    """Largest |f/f(27 C, 1.20 V) - 1| in %, and the point where it occurs."""
    nominal = found[NOMINAL]
    worst = max(found, key=lambda key: abs(found[key] / nominal - 1))
    return abs(found[worst] / nominal - 1) * 100, worst


def main():
    path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    try:
        with open(path) as handle:
            found = points(handle.read())
    except (OSError, ValueError) as error:
        print(f"drift_post.py: {path}: {error}", file=sys.stderr)
        return 1
    value, (temp, supply) = drift(found)
    print(f"f_nominal_mhz = {found[NOMINAL]:.5g}")
    print(f"abs_pct = {value:.4g}")
    print(f"worst_temp_c = {temp:g}")
    print(f"worst_supply_v = {supply:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
