# Device tables
import hashlib
import json
import math
import os
import shutil
from concurrent.futures import ProcessPoolExecutor, as_completed, wait
from pathlib import Path

import numpy
from scipy import interpolate, optimize

from . import kit as kits
from . import spice

ROOT = "build/tables"
FORMAT = 5
KINDS = ("nmos", "pmos")
QUANTITIES = ("id_w", "gm_id", "vth", "vdsat", "gds_w", "cgg_w", "cgd_w", "cdd_w")
LOGARITHMIC = ("id_w", "gds_w")
AXES = ("temp", "vsb", "w", "l", "vgs", "vds")
WIDTH = 1.0
GEOMETRIC = ("w", "l")

# W, L and VSB are lists; VGS and VDS are (start, stop, step) of the DC sweep. Width is an axis,
# because current per width at W = 2 um differs from W = 1 um by up to 19 % near threshold.
GRID = {
    "w": [0.5, 1.0, 2.0, 4.0, 8.0, 16.0],
    "l": [0.13, 0.15, 0.18, 0.22, 0.26, 0.3, 0.4, 0.5, 0.7, 1.0, 1.4, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0, 24.0, 32.0],
    "vgs": [0.0, 1.35, 0.025],
    "vds": [0.025, 1.35, 0.05],
    "vsb": [0.0, 0.2, 0.4, 0.6],
    "temp": [-40.0, 0.0, 27.0, 85.0, 125.0],
}

# Operating-point values of the PSP model read for every device
SAVED = ("ids", "gds", "vth", "vdss", "cgg", "cgd", "cgsol", "cgdol", "cdd", "cjd")


class TableError(Exception):
    pass


def sweep(start, stop, step):
    count = int(math.floor((stop - start) / step + 1e-6)) + 1
    return numpy.round(start + step * numpy.arange(count), 9)


def axes(corner, grid):
    """Return the axis values of a table, with the corner's own temperature added."""
    grid = {"w": [WIDTH], **grid}
    for name in ("w", "l", "vsb", "temp"):
        if not grid[name] or sorted(set(grid[name])) != list(grid[name]):
            raise TableError(f"table grid {name} must be a non-empty ascending list, got {grid[name]}")
    temps = sorted(set(float(temp) for temp in grid["temp"]) | {float(corner["temp"])})
    values = {
        "temp": numpy.array(temps),
        "vsb": numpy.array(grid["vsb"], dtype=float),
        "w": numpy.array(grid["w"], dtype=float),
        "l": numpy.array(grid["l"], dtype=float),
        "vgs": sweep(*grid["vgs"]),
        "vds": sweep(*grid["vds"]),
    }
    for name in ("vgs", "vds"):
        if len(values[name]) < 2:
            raise TableError(f"table grid {name} must hold at least two points")
    return values


def _device(kind, index):
    letter = kind[0]
    return f"x{letter}{index}", f"@n.x{letter}{index}.nsg13_lv_{kind}"


def _sizes(values):
    return [(width, length) for width in values["w"] for length in values["l"]]


def deck(corner, grid=GRID):
    """Return the ngspice deck that sweeps every device of the tables of CORNER."""
    values = axes(corner, grid)
    libraries = kits.corner_libraries(corner, ("mos",))
    facts = kits.KITS[corner.get("kit", kits.DEFAULT_KIT)]
    vgs, vds = grid["vgs"], grid["vds"]

    lines = [f"ready-ramp device tables at corner {corner['name']}", *libraries, ""]

    # bias sources; the PMOS terminals mirror the NMOS ones, so both read magnitudes
    lines += [
        "vgs g 0 0",
        f"vds d 0 {vds[0]}",
        "vbulk b 0 0",
        "egate gp 0 g 0 -1",
        "edrain dp 0 d 0 -1",
        "ebulk bp 0 b 0 -1",
        "",
    ]

    # one device of each width, length and kind
    vectors = ["v(d)"]
    for kind, nodes in (("nmos", "d g 0 b"), ("pmos", "dp gp 0 bp")):
        for index, (width, length) in enumerate(_sizes(values)):
            name, handle = _device(kind, index)
            lines.append(f"{name} {nodes} {facts[kind]} w={width:g}u l={length:g}u")
            vectors += [f"{handle}[{quantity}]" for quantity in SAVED]

    # every temperature and body bias in one process
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"save {vector}" for vector in vectors]
    for step, temp in enumerate(values["temp"]):
        lines.append(f"option temp={temp:g}")
        for bias, vsb in enumerate(values["vsb"]):
            lines += [
                f"alter vbulk dc={0.0 - vsb:g}",
                f"dc vgs {vgs[0]:g} {vgs[1]:g} {vgs[2]:g} vds {vds[0]:g} {vds[1]:g} {vds[2]:g}",
                f"wrdata sweep_{step}_{bias}.txt {' '.join(vectors)}",
                "destroy all",
            ]
    lines += [f"echo sweeps = {len(values['temp']) * len(values['vsb'])}", ".endc", ".end", ""]
    return "\n".join(lines)


def cache_key(corner, grid=GRID):
    """Return the key of a table and the checksums of the kit files that it depends on."""
    checksums = kits.checksums(corner, ("mos",))
    text = deck(corner, grid)
    content = {
        "format": FORMAT,
        "checksums": checksums,
        "grid": grid,
        "deck": text,
        "iterations": spice.ITERATIONS,
    }
    key = hashlib.sha256(json.dumps(content, sort_keys=True).encode()).hexdigest()
    return key, checksums


def _stored_key(path):
    try:
        with numpy.load(path) as stored:
            return str(stored["key"])
    except (OSError, KeyError, ValueError):
        return None


def _read_sweeps(folder, corner, grid):
    values = axes(corner, grid)
    shape = tuple(len(values[name]) for name in AXES)
    raw = {(kind, quantity): numpy.empty(shape) for kind in KINDS for quantity in SAVED}
    rows = len(values["vgs"]) * len(values["vds"])

    for step in range(len(values["temp"])):
        for bias in range(len(values["vsb"])):
            path = folder / f"sweep_{step}_{bias}.txt"
            columns = spice.read_wrdata(path, rows=rows)
            grid_shape = (len(values["vds"]), len(values["vgs"]))

            # check that the rows run over VGS first, then VDS
            swept_vgs = columns["v-sweep"].reshape(grid_shape)
            swept_vds = columns["v(d)"].reshape(grid_shape)
            if (numpy.abs(swept_vgs - values["vgs"][None, :]).max() > 1e-6
                    or numpy.abs(swept_vds - values["vds"][:, None]).max() > 1e-6):
                raise TableError(f"{path} does not follow the table grid of VGS and VDS")

            for kind in KINDS:
                for index in range(len(values["w"]) * len(values["l"])):
                    handle = _device(kind, index)[1]
                    width, length = divmod(index, len(values["l"]))
                    for quantity in SAVED:
                        name = f"{handle}[{quantity}]"
                        if name not in columns:
                            raise TableError(f"{path} has no column {name}")
                        raw[kind, quantity][step, bias, width, length] = columns[name].reshape(grid_shape).T
    return values, raw


def op_quantities(value, width=WIDTH):
    """Stored table quantities from the PSP operating-point values that VALUE(name) returns."""
    return {
        "id_w": numpy.abs(value("ids")) / width,
        "vth": numpy.abs(value("vth")),
        "vdsat": numpy.abs(value("vdss")),
        "gds_w": value("gds") / width,
        "cgg_w": (value("cgg") + value("cgsol") + value("cgdol")) / width,
        "cgd_w": (value("cgd") + value("cgdol")) / width,
        "cdd_w": (value("cdd") + value("cgdol") + value("cjd")) / width,
    }


def _quantities(raw, kind, corner, widths):
    data = op_quantities(lambda name: raw[kind, name], widths[None, None, :, None, None, None])
    for quantity in LOGARITHMIC:
        if not (data[quantity] > 0).all():
            raise TableError(f"{kind} {quantity} at corner {corner['name']} is not positive somewhere on the grid")
    return data


def build_corner(corner, root=ROOT, grid=GRID):
    """Build the tables of one corner unless the cached ones still match; return (status, core-seconds)."""
    root = Path(root)
    path = root / f"{corner['name']}.npz"
    key, checksums = cache_key(corner, grid)
    if path.exists() and _stored_key(path) == key:
        return "reused", 0.0

    # work in a scratch folder that takes the run folder's place only once the table is stored
    scratch = root / "run" / f".{corner['name']}.scratch"
    partial = root / f".{corner['name']}.partial.npz"
    try:
        return _build_in(corner, grid, key, checksums, scratch, partial, path)
    except BaseException:
        shutil.rmtree(scratch, ignore_errors=True)
        partial.unlink(missing_ok=True)
        raise


def _build_in(corner, grid, key, checksums, folder, partial, path):
    # run every sweep of the corner in one ngspice process
    text = deck(corner, grid)
    sweeps = len(axes(corner, grid)["temp"]) * len(grid["vsb"])
    run = spice.run(text, folder, figures=["sweeps"], kit_name=corner.get("kit", kits.DEFAULT_KIT))
    if run.values["sweeps"] != sweeps:
        raise TableError(f"ngspice in {folder} reports {run.values['sweeps']:g} sweeps, expected {sweeps}")
    values, raw = _read_sweeps(folder, corner, grid)

    # store the tables with what they were made from
    arrays = {name: values[name] for name in AXES}
    for kind in KINDS:
        for quantity, table in _quantities(raw, kind, corner, values["w"]).items():
            if not numpy.isfinite(table).all():
                raise TableError(f"{kind} {quantity} at corner {corner['name']} is not finite somewhere")
            arrays[f"{kind}_{quantity}"] = table
    meta = {
        "corner": corner,
        "grid": grid,
        "checksums": checksums,
        "deck_sha256": hashlib.sha256(text.encode()).hexdigest(),
        "cpu_seconds": run.cpu_seconds,
    }
    numpy.savez_compressed(partial, key=numpy.array(key), meta=numpy.array(json.dumps(meta)), **arrays)
    os.replace(partial, path)

    # keep the deck and its log, drop the sweep files
    for sweep_file in folder.glob("sweep_*.txt"):
        sweep_file.unlink()
    kept = folder.parent / corner["name"]
    shutil.rmtree(kept, ignore_errors=True)
    folder.rename(kept)
    return "built", run.cpu_seconds


def _corner_of(corner):
    if isinstance(corner, dict):
        kits.kit(corner.get("kit", kits.DEFAULT_KIT))
        return corner
    from . import spec
    return spec.load().corner(corner)


def _remove_if_empty(folders):
    for folder in folders:
        try:
            folder.rmdir()
        except OSError:
            pass


def build(corners, root=ROOT, executor=None, grid=GRID):
    """Build or reuse the tables of every corner; return {corner name: "built" or "reused"}."""
    corners = [_corner_of(corner) for corner in corners]
    if not corners:
        raise TableError("no corners to build tables for")
    names = [corner["name"] for corner in corners]
    for name in names:
        if names.count(name) > 1:
            raise TableError(f"corner '{name}' is asked for more than once")
    planned = len(corners)
    own = executor is None
    if own:
        executor = ProcessPoolExecutor(max_workers=min(os.cpu_count() or 1, planned))
    print(f"tables: {planned} corners planned in {root}", flush=True)

    statuses = {}
    total = 0.0
    made = [folder for folder in (Path(root), Path(root) / "run") if not folder.exists()]
    futures = {}
    try:
        futures = {executor.submit(build_corner, corner, str(root), grid): corner["name"] for corner in corners}
        for future in as_completed(futures):
            name = futures[future]
            status, cpu = future.result()
            statuses[name] = status
            total += cpu
            print(f"tables: {len(statuses)}/{planned} corners done, {name} {status}"
                  + (f" in {cpu:.1f} core-s" if status == "built" else ""), flush=True)
    except BaseException:
        # let the running corners finish, so that no scratch folder comes back after the clean-up
        for future in futures:
            future.cancel()
        wait(futures)
        _remove_if_empty(reversed(made))
        raise
    finally:
        if own:
            executor.shutdown(cancel_futures=True)
    print(f"tables: {planned}/{planned} corners ready, {total:.1f} core-s of ngspice", flush=True)
    return statuses


class Table:
    """Device tables of one corner, as cubic splines of ln ID, ln gds and the other quantities."""

    def __init__(self, corner, values, arrays, meta):
        self.corner = corner
        self.axes = values
        self.meta = meta
        self._arrays = arrays
        self._interpolators = {}

    def _interpolator(self, kind, quantity):
        if (kind, quantity) not in self._interpolators:
            data = self._arrays[f"{kind}_{quantity}"]
            if quantity in LOGARITHMIC:
                data = numpy.log(data)

            # drop axes of a single point; a query must then sit on that point
            kept = [index for index, name in enumerate(AXES) if len(self.axes[name]) > 1]
            coefficients = data.reshape([len(self.axes[AXES[index]]) for index in kept])

            # solve the not-a-knot spline along one axis at a time, because
            # RegularGridInterpolator(method="cubic") sets up the same spline
            # with an iterative solver that takes about 10 s on a full table
            knots, degrees = [], []
            for position, index in enumerate(kept):
                axis = self._axis(AXES[index])
                degree = 3 if len(axis) >= 4 else 1
                spline = interpolate.make_interp_spline(axis, coefficients, k=degree, axis=position)
                coefficients = numpy.moveaxis(spline.c, 0, position)
                knots.append(spline.t)
                degrees.append(degree)
            spline = interpolate.NdBSpline(tuple(knots), coefficients, tuple(degrees), extrapolate=False)
            self._interpolators[kind, quantity] = (kept, spline)
        return self._interpolators[kind, quantity]

    def _axis(self, name):
        return numpy.log(self.axes[name]) if name in GEOMETRIC else self.axes[name]

    def _point(self, kind, quantity, query):
        point = []
        for name, value in zip(AXES, query):
            axis = self.axes[name]
            low, high = axis[0], axis[-1]
            slack = 1e-9 * max(1.0, abs(low), abs(high))
            if not (low - slack <= value <= high + slack):
                raise TableError(f"{kind} {quantity} asked at {name} = {value:g}, outside the table of corner "
                                 f"{self.corner['name']} ({low:g} to {high:g})")
            value = min(max(value, low), high)
            point.append(math.log(value) if name in GEOMETRIC else value)
        return point

    def _value(self, kind, quantity, point, slope=False):
        kept, spline = self._interpolator(kind, quantity)
        order = tuple(1 if slope and AXES[index] == "vgs" else 0 for index in kept)
        value = float(spline(numpy.array([[point[index] for index in kept]]), nu=order)[0])
        if not math.isfinite(value):
            raise TableError(f"{kind} {quantity} of corner {self.corner['name']} has no value at {point}")
        if slope or quantity not in LOGARITHMIC:
            return value
        return math.exp(value)

    def lookup(self, kind, quantity, l, vgs, vds, vsb=0.0, temp=27.0, w=WIDTH):
        """Return QUANTITY of KIND at W and L (um) and the magnitudes VGS, VDS, VSB (V) and TEMP (C)."""
        if kind not in KINDS:
            raise TableError(f"device kind must be one of {', '.join(KINDS)}, got '{kind}'")
        if quantity not in QUANTITIES:
            raise TableError(f"table quantity must be one of {', '.join(QUANTITIES)}, got '{quantity}'")
        query = [float(temp), float(vsb), float(w), float(l), float(vgs), float(vds)]
        if not all(math.isfinite(value) for value in query):
            raise TableError(f"{kind} {quantity} asked at a point that is not finite: {query}")
        point = self._point(kind, quantity, query)

        # take gm/ID as the slope of ln ID, because the model's own gm over ID
        # spikes where leakage outgrows a channel current of 1e-17 A and a
        # spline through those points rings into the bias points around them
        if quantity == "gm_id":
            return self._value(kind, "id_w", point, slope=True)
        return self._value(kind, quantity, point)

    def vgs_for(self, kind, id_w, l, vds, vsb=0.0, temp=27.0, w=WIDTH):
        """Return the |VGS| at which KIND carries |ID|/W = ID_W (A/um)."""
        if not id_w > 0:
            raise TableError(f"{kind} current density must be positive, got {id_w}")
        target = math.log(id_w)
        low, high = self.axes["vgs"][0], self.axes["vgs"][-1]

        def error(vgs):
            return math.log(self.lookup(kind, "id_w", l, vgs, vds, vsb, temp, w)) - target

        at_low, at_high = error(low), error(high)
        if at_low > 0 or at_high < 0:
            floor = self.lookup(kind, "id_w", l, low, vds, vsb, temp, w)
            ceiling = self.lookup(kind, "id_w", l, high, vds, vsb, temp, w)
            raise TableError(f"{kind} |ID|/W = {id_w:g} A/um at L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V, "
                             f"{temp:g} C is outside the table of corner {self.corner['name']} "
                             f"({floor:.3g} to {ceiling:.3g} A/um)")
        if at_low == 0:
            return float(low)
        if at_high == 0:
            return float(high)
        return float(optimize.brentq(error, low, high, xtol=1e-7))


def load(corner, root=ROOT):
    """Load the tables of CORNER (a name or a corner of the specification) from ROOT."""
    if isinstance(corner, dict):
        kits.kit(corner.get("kit", kits.DEFAULT_KIT))
        name = corner["name"]
    else:
        name = str(corner)
    path = Path(root) / f"{name}.npz"
    if not path.exists():
        raise TableError(f"no device tables for corner '{name}' in {root} (`make tables` writes build/tables)")
    try:
        with numpy.load(path) as stored:
            arrays = {key: stored[key] for key in stored.files}
    except (OSError, ValueError) as error:
        raise TableError(f"cannot read device tables {path}: {error}") from None

    # refuse tables made from other kit files or another grid
    meta = json.loads(str(arrays.pop("meta")))
    stored_corner = meta["corner"]
    if isinstance(corner, dict) and corner.get("kit", kits.DEFAULT_KIT) != stored_corner.get("kit"):
        raise TableError(f"device tables {path} were built for kit {stored_corner.get('kit')}")
    key, _ = cache_key(corner if isinstance(corner, dict) else stored_corner, meta["grid"])
    if str(arrays.pop("key")) != key:
        raise TableError(f"device tables {path} are out of date with the kit's model files or the deck; "
                         "run `make tables` again")
    values = {name: arrays.pop(name) for name in AXES}
    return Table(stored_corner, values, arrays, meta)
