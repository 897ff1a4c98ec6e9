# Table build against one run per point
import argparse
import resource
import shutil
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from readyramp import kit, spec, spice, tables  # noqa: E402

SLICE = {
    "l": [1.0],
    "vgs": [0.0, 1.35, 0.05],
    "vds": [0.025, 1.35, 0.1],
    "vsb": [0.0],
    "temp": [27.0],
}
SEED = 1
OPERATING_POINT = ("ids", "gm", "gds", "vth", "vdss", "cgg", "cgsol", "cgdol", "cdd", "cjd")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def point_deck(corner, l, vgs, vds, vsb, temp, saved):
    lines = [f"operating point at L = {l:g} um, VGS = {vgs:g} V, VDS = {vds:g} V, VSB = {vsb:g} V, {temp:g} C",
             *kit.corner_libraries(corner, ("mos",)),
             f".temp {temp:g}",
             f"vgs g 0 {vgs:g}", f"vds d 0 {vds:g}", f"vbulk b 0 {0.0 - vsb:g}",
             "egate gp 0 g 0 -1", "edrain dp 0 d 0 -1", "ebulk bp 0 b 0 -1",
             f"xn0 d g 0 b sg13_lv_nmos w=1u l={l:g}u", f"xp0 dp gp 0 bp sg13_lv_pmos w=1u l={l:g}u",
             ".control", "set num_threads=1", "op"]
    names = []
    for kind in tables.KINDS:
        for quantity in saved:
            name = f"{kind}_{quantity}"
            names.append(name)
            lines += [f"let {name} = @n.x{kind[0]}0.nsg13_lv_{kind}[{quantity}]", f"echo {name} = $&{name}"]
    return "\n".join(lines + [".endc", ".end", ""]), names


def expected(values, kind):
    value = lambda quantity: values[f"{kind}_{quantity}"]
    found = tables.op_quantities(value)
    found["gm_id"] = value("gm") / abs(value("ids"))
    return found


def slice_ratio(corner, out):
    axes = tables.axes(corner, SLICE)
    points = [(vgs, vds) for vds in axes["vds"] for vgs in axes["vgs"]]
    print(f"slice: corner {corner['name']}, L = 1 um, VSB = 0 V, 27 C, {len(axes['vgs'])} VGS x "
          f"{len(axes['vds'])} VDS = {len(points)} points, nmos and pmos", flush=True)

    # build the slice as a table in one ngspice run, never from the cache
    shutil.rmtree(out / "table", ignore_errors=True)
    before = children_cpu()
    started = time.monotonic()
    status, table_wait4 = tables.build_corner(corner, out / "table", SLICE)
    table_cpu = children_cpu() - before
    table_wall = time.monotonic() - started
    if status != "built":
        raise SystemExit("table_cost.py: the slice table was not rebuilt")
    table = tables.load(corner["name"], out / "table")
    print(f"table: 1 run, {table_cpu:.3f} core-s (wait4 {table_wait4:.3f}), {table_wall:.2f} s wall", flush=True)

    # run every point in its own ngspice process, one after the other
    before = children_cpu()
    started = time.monotonic()
    point_wait4 = 0.0
    worst = dict.fromkeys(tables.QUANTITIES, 0.0)
    for index, (vgs, vds) in enumerate(points):
        deck, names = point_deck(corner, 1.0, vgs, vds, 0.0, 27.0, OPERATING_POINT)
        run = spice.run(deck, out / "points" / "run", figures=names)
        point_wait4 += run.cpu_seconds
        for kind in tables.KINDS:
            for quantity, value in expected(run.values, kind).items():
                found = table.lookup(kind, quantity, 1.0, vgs, vds, 0.0, 27.0)
                if quantity != "gm_id" or vgs >= 0.25:
                    worst[quantity] = max(worst[quantity], abs(found / value - 1))
        if (index + 1) % 50 == 0 or index + 1 == len(points):
            print(f"points: {index + 1}/{len(points)} runs done", flush=True)
    point_cpu = children_cpu() - before
    point_wall = time.monotonic() - started
    print(f"points: {len(points)} runs, {point_cpu:.3f} core-s (wait4 {point_wait4:.3f}), {point_wall:.2f} s wall")
    print("largest table/point difference on the slice (gm_id from 0.25 V of VGS): "
          + ", ".join(f"{quantity} {100 * value:.4f} %" for quantity, value in worst.items()))
    print(f"table_core_s = {table_cpu:.4g}")
    print(f"points_core_s = {point_cpu:.4g}")
    print(f"core_s_ratio = {point_cpu / table_cpu:.4g}", flush=True)


def off_grid(corner, out, count, root):
    table = tables.load(corner["name"], root)
    generator = numpy.random.default_rng(SEED)
    errors = {(kind, quantity): [] for kind in tables.KINDS for quantity in tables.QUANTITIES}
    print(f"off grid: {count} random points of the {corner['name']} table in {root}, seed {SEED}", flush=True)
    for index in range(count):
        l = float(numpy.exp(generator.uniform(numpy.log(0.13), numpy.log(8.0))))
        vgs = float(generator.uniform(0.25, 1.3))
        vds = float(generator.uniform(0.05, 1.3))
        vsb = float(generator.uniform(0.0, 0.6))
        temp = float(generator.uniform(-40.0, 125.0))
        deck, names = point_deck(corner, l, vgs, vds, vsb, temp, OPERATING_POINT)
        run = spice.run(deck, out / "off_grid" / "run", figures=names)
        for kind in tables.KINDS:
            for quantity, value in expected(run.values, kind).items():
                found = table.lookup(kind, quantity, l, vgs, vds, vsb, temp)
                errors[kind, quantity].append(abs(found / value - 1))
        if (index + 1) % 25 == 0 or index + 1 == count:
            print(f"off grid: {index + 1}/{count} runs done", flush=True)
    print("| Device | Quantity | Median error | Largest error |")
    print("|---|---|---|---|")
    for (kind, quantity), found in errors.items():
        print(f"| {kind} | {quantity} | {100 * numpy.median(found):.3f} % | {100 * max(found):.3f} % |")


def width(corner, out, root):
    table = tables.load(corner["name"], root)
    bias = {"nmos": 0.5, "pmos": 0.6}
    print(f"width: |ID|/W against the W = {tables.WIDTH:g} um table at |VDS| = 0.6 V, "
          f"|VGS| = {bias['nmos']:g} V (nmos) and {bias['pmos']:g} V (pmos), 27 C", flush=True)
    print("| Device | L (um) | W = 0.15 um | W = 0.3 um | W = 0.5 um | W = 2 um | W = 5 um |")
    print("|---|---|---|---|---|---|---|")
    for kind in tables.KINDS:
        for l in (0.13, 0.5, 2.0):
            cells = []
            for w in (0.15, 0.3, 0.5, 2.0, 5.0):
                nodes = "d g 0 0" if kind == "nmos" else "dp gp 0 0"
                deck = "\n".join([
                    f"width probe of {kind} at W = {w:g} um, L = {l:g} um",
                    *kit.corner_libraries(corner, ("mos",)),
                    f"vgs g 0 {bias[kind]:g}", "vds d 0 0.6", "egate gp 0 g 0 -1", "edrain dp 0 d 0 -1",
                    f"x1 {nodes} sg13_lv_{kind} w={w:g}u l={l:g}u",
                    ".control", "set num_threads=1", "op",
                    f"let id_w = abs(@n.x1.nsg13_lv_{kind}[ids])/{w:g}", "echo id_w = $&id_w",
                    ".endc", ".end", ""])
                found = spice.run(deck, out / "width" / "run", figures=["id_w"]).values["id_w"]
                reference = table.lookup(kind, "id_w", l, bias[kind], 0.6, 0.0, 27.0)
                cells.append(f"{100 * (found / reference - 1):+.1f} %")
            print(f"| {kind} | {l:g} | " + " | ".join(cells) + " |", flush=True)


def main():
    parser = argparse.ArgumentParser(description="core-seconds of a table slice against one run per point, "
                                                 "the table's error between grid points and its width scaling")
    parser.add_argument("--out", default="build/table_cost")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tables", default="build/tables", help="built tables for the off-grid check")
    parser.add_argument("--off-grid", type=int, default=100, help="random points checked between grid points")
    args = parser.parse_args()
    corner = spec.load(ROOT / "signoff" / "osc32m.limits.toml").corner(args.corner)
    try:
        slice_ratio(corner, Path(args.out))
        off_grid(corner, Path(args.out), args.off_grid, args.tables)
        width(corner, Path(args.out), args.tables)
    except (spice.SpiceError, tables.TableError, kit.KitError) as error:
        print(f"table_cost.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
