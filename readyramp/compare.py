# Model against ngspice
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import corners as reduction
from . import design, kit as kits, model, reports, spec, tables

FIGURES = {
    "vgs0_v": "Vgs0 (trip voltage)",
    "t_cmp_ns": "t_cmp",
    "t_half_ns": "Half period",
    "idd_ua": "Core supply current",
}
LIMIT_PCT = 5.0

# bias diodes of the benches, as (size, current) for the Ibias1 and the Ibias2 source: the core bench
# gives each source its own diode, the Ibias2 one at half the source's width for both halves; the trip
# and half benches give the Ibias2 source a diode of its own size
CORE_DIODES = (({"w": 16.0, "l": 4.0}, 5e-6), ({"w": 2.0, "l": 2.0}, 5e-6))
HALF_DIODES = (({"w": 16.0, "l": 4.0}, 5e-6), ({"w": 4.0, "l": 2.0}, 10e-6))


class CompareError(Exception):
    pass


def missing_inputs(latch_path, tables_root, extracted, names):
    """Return a line for every input of the comparison that does not exist, with the make target that writes it."""
    wanted = [(Path(extracted) / f"{cell}.spice", "make extracted", "build/extracted")
              for cell in ("osc_cmc", "osc_latch")]
    wanted += [(Path(tables_root) / f"{name}.npz", "make tables", "build/tables") for name in names]
    wanted.append((Path(latch_path), "make latch", "design/osc_latch.timing.json"))
    return [f"{path} is missing (`{target}` writes {written})"
            for path, target, written in wanted if not path.is_file()]


def latch_timing(path, corner):
    """Mean release delay and charge of the two toggles of osc_latch at CORNER."""
    try:
        timing = json.loads(Path(path).read_text())["corners"][corner]
        release = (timing["c1"]["release_ns"] + timing["c2"]["release_ns"]) / 2
        charge = (timing["c1"]["charge_fc"] + timing["c2"]["charge_fc"]) / 2
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CompareError(f"{path} has no latch timing for corner {corner} ({error})") from None
    return {"t_release_ns": release, "q_toggle_fc": charge}


def predict(point, corner_rows, latch_path, tables_root, extracted):
    """Model predictions for every corner in CORNER_ROWS, each a pair for the half and the core benches.

    EXTRACTED is the folder that holds osc_cmc.spice and osc_latch.spice.
    """
    facts = kits.kit(point["kit"])
    extracted = Path(extracted)
    wires = model.wiring(extracted / "osc_cmc.spice")
    latch_wires = model.wiring(extracted / "osc_latch.spice")
    miller = model.coupling(extracted / "osc_cmc.spice", "Q", "RAMP")
    feedback = model.coupling(extracted / "osc_cmc.spice", "Q", "OUT")
    out_wire = (latch_wires.get("C1", 0.0) + latch_wires.get("C2", 0.0)) / 2
    cap = point["cmc"]["ramp_cap"]
    found = {}
    for row in corner_rows:
        corner = model.Corner(row["name"], row["process"], row["vdd"], row["temp"], row.get("cap", "typ"),
                              row.get("res", "typ"))
        ramp_cap = model.mim_capacitance(facts["path"], cap["w"], cap["l"], corner.cap, corner.temp)
        table = tables.load(corner.name, tables_root)
        latch = latch_timing(latch_path, corner.name)
        found[corner.name] = tuple(model.Core(point, table, corner, latch, ramp_cap, wires, diodes, miller,
                                              out_wire, feedback).predict() for diodes in (HALF_DIODES, CORE_DIODES))
        print(f"predicted {corner.name}", file=sys.stderr)
    return found


def _sim(config, bench, corner, out, extra=()):
    out.mkdir(parents=True, exist_ok=True)
    text = out / f"{bench}_{corner}.txt"
    command = ["signoff", "sim", "-j", "1", "--out", str(out / f"{bench}_{corner}"), config, bench,
               "--corner", corner, *extra]
    with open(text, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.PIPE, text=True)
    if done.returncode != 0:
        # let the report reader quote the logs of the runs that gave no figures
        why = done.stderr.strip()[-400:] or f"exit status {done.returncode}"
        try:
            reports.read(text, bench, logs=out / f"{bench}_{corner}", config=config)
        except reports.ReportError as error:
            why = str(error)
        raise CompareError(f"{' '.join(command)} failed: {why}")
    try:
        runs = reports.read(text, bench)
    except reports.ReportError as error:
        raise CompareError(str(error)) from None
    if len(runs) != 1:
        raise CompareError(f"{text}: expected one run of {bench}, found {len(runs)}")
    return runs[0]


def simulate(config, corner, out):
    """Trip, one-half and core figures of CORNER on the extracted cells."""
    try:
        trip = _sim(config, "trip", corner, out).figure("trip_v")
        half = _sim(config, "half", corner, out, ["--at", f"trip_v={trip:.5f}"])
        core = _sim(config, "core", corner, out)
        figures = {
            "vgs0_v": trip,
            "t_cmp_ns": half.figure("t_cmp_ns"),
            "t_half_ns": 1e3 / (2 * core.figure("freq_mhz")),
            "idd_ua": core.figure("idd_ua"),
        }
    except reports.ReportError as error:
        raise CompareError(str(error)) from None
    print(f"simulated {corner}", file=sys.stderr)
    return figures


def errors(predicted, simulated):
    """Percentage error of each figure at each corner."""
    table = {}
    for corner, sim in simulated.items():
        if corner not in predicted:
            raise CompareError(f"no prediction for corner {corner}")
        half, core = predicted[corner]
        values = {"vgs0_v": half.vgs0, "t_cmp_ns": half.t_cmp * 1e9, "t_half_ns": core.t_half * 1e9,
                  "idd_ua": core.idd_ua}
        table[corner] = {}
        for name in FIGURES:
            if name not in sim or not sim[name] > 0:
                raise CompareError(f"corner {corner}: no usable simulated {name}")
            table[corner][name] = (values[name], sim[name], (values[name] / sim[name] - 1) * 100)
    return table


def worst(table):
    """Worst absolute error of each figure over the corners, as the specification's model rows take it."""
    figures = {corner: {name: abs(entry[2]) for name, entry in row.items()} for corner, row in table.items()}
    rows = [{"name": name, "figure": name, "max": LIMIT_PCT} for name in FIGURES]
    return reduction.reduce(figures, rows, list(table))


def markdown(table, worst_rows):
    lines = ["| Corner | Figure | Model | ngspice | Error |", "|---|---|---|---|---|"]
    for corner, row in table.items():
        for name, (guess, sim, error) in row.items():
            lines.append(f"| {corner} | {FIGURES[name]} | {guess:.4g} | {sim:.4g} | {error:+.2f} % |")
    lines += ["", "| Figure | Worst corner | Worst error | Within 5 % |", "|---|---|---|---|"]
    for name, result in worst_rows.items():
        lines.append(f"| {FIGURES[name]} | {result.corner} | {result.value:.2f} % | {'yes' if result.passed else 'no'} |")
    return "\n".join(lines)


def run(point_path, limits, config, latch_path, tables_root, extracted, names, out):
    point = design.load(point_path)
    rows = [row for row in spec.load(limits).corners if row["name"] in names]
    missing = sorted(set(names) - {row["name"] for row in rows})
    if missing:
        raise CompareError(f"{limits} has no corner {', '.join(missing)}")
    absent = missing_inputs(latch_path, tables_root, extracted, names)
    if absent:
        raise CompareError("cannot compare without its inputs:\n" + "\n".join(f"  {line}" for line in absent))
    predicted = predict(point, rows, latch_path, tables_root, extracted)
    with ThreadPoolExecutor(max_workers=len(names)) as pool:
        simulated = dict(zip(names, pool.map(lambda name: simulate(config, name, Path(out)), names)))
    table = errors(predicted, simulated)
    return table, worst(table), predicted
