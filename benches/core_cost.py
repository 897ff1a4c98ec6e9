# Simulation cost of one core run
import os
import re
import sys

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def figure(log, name):
    values = re.findall(rf"^\s*{name}\s*=\s*{NUMBER}\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"expected one '{name} = number' line in run.log, found {len(values)}")
    value = float(values[0])
    if value <= 0:
        raise ValueError(f"{name} = {value} is not positive")
    return value


def main():
    path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    try:
        with open(path) as handle:
            log = handle.read()
        sim_us = figure(log, "sim_us")
        cpu_s = figure(log, "ngspice_cpu_s")
    except (OSError, ValueError) as error:
        print(f"core_cost.py: {path}: {error}", file=sys.stderr)
        return 1

    print(f"sim_us_per_core_s = {sim_us / cpu_s:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
