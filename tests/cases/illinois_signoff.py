# Stand-in for signoff sim on the bias bench
import os
import sys
from pathlib import Path

words = sys.argv[1:]
mode = os.environ.get("ILLINOIS_SIGNOFF_MODE", "linear")


def option(name):
    return [words[index + 1] for index, word in enumerate(words) if word == name]


# name the run folder as signoff does
out = Path(option("--out")[0])
corner = option("--corner")[0]
params = dict(value.split("=", 1) for value in option("--at"))
x = float(params["x"])
folder = out / "spec" / "bias" / ("_".join([corner] + [f"{name}_{value}" for name, value in sorted(params.items())]))
print(f"signoff sim: bias at {corner}, x = {params['x']}, unit_l = {params.get('unit_l')}")

# stop before ngspice
if mode == "crash":
    print("signoff: the bench bias does not build", file=sys.stderr)
    sys.exit(2)

# write the bench's log
lines = ["", "Circuit: osc32m at code 0 with x LSB currents added", "", "lsb_na = 62.41"]
if mode == "stopped":
    lines.append("bias: CLK does not oscillate")
elif mode == "garbled":
    lines.append("freq_mhz = 3.2e+O1")
elif mode == "silent":
    lines.append("bias: the two halves of the periods differ by more than 0.1 %")
else:
    lines.append(f"freq_mhz = {32 * (0.6 + x / 40):.9g}")
lines += ["sim_us = 3.2", "ngspice_cpu_s = 212.5"]
folders = [folder, folder.with_name(folder.name + "_seed_1")] if mode == "twice" else [folder]
for place in folders:
    place.mkdir(parents=True)
    (place / "run.log").write_text("\n".join(lines) + "\n")
    (place / "argv.txt").write_text(" ".join(words) + "\n")
sys.exit(1 if mode in ("stopped", "fault") else 0)
