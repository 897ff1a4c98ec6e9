# ready-ramp command line
import argparse
import sys

from . import design, kit


def _netlist(args):
    from . import netlist
    if args.check:
        print(f"netlist: comparing {args.out}/*.spice with the netlists of {args.design}", flush=True)
        differ = netlist.compare(args.design, args.out)
        for line in differ:
            print(f"netlist: {line}")
        print(f"netlist: FAIL, run `ready-ramp netlist` and commit {args.out}" if differ else "netlist: PASS")
        raise SystemExit(1 if differ else 0)
    for path in netlist.write(args.design, args.out):
        print(f"wrote {path}")


def _layout(args):
    from .layout import cells
    for path in cells.write(args.design, args.out):
        print(f"wrote {path}")


def _tables(args):
    from . import spec, spice, tables
    try:
        corners = spec.load(args.spec).corners
        if args.corner:
            corners = [corner for corner in corners if corner["name"] in args.corner]
            missing = sorted(set(args.corner) - {corner["name"] for corner in corners})
            if missing:
                raise spec.SpecError(f"{args.spec} has no corner {', '.join(missing)}")
        if args.jobs:
            from concurrent.futures import ProcessPoolExecutor
            with ProcessPoolExecutor(max_workers=args.jobs) as executor:
                tables.build(corners, root=args.out, executor=executor)
        else:
            tables.build(corners, root=args.out)
    except (spec.SpecError, spice.SpiceError, tables.TableError) as error:
        print(f"ready-ramp: {error}", file=sys.stderr)
        raise SystemExit(2) from None


def _size(args):
    from . import design, latch, model, sizing, spec, tables
    try:
        target = spec.load_target(args.spec)
        out = args.out or f"design/{target.name}.json"
        sizing.check_overwrite(out, args.force)
        sizer = sizing.Sizer(target, design.load(args.base), spec.load(args.limits).corners, args.tables,
                             progress=lambda line: print(line, flush=True))
        point = sizer.run()
        path = sizing.write(point, out)
    except (design.DesignError, latch.LatchError, model.ModelError, sizing.SizingError, spec.SpecError,
            tables.TableError) as error:
        print(f"ready-ramp: {error}", file=sys.stderr)
        raise SystemExit(2) from None
    print(f"size: {sizer.evaluations} model evaluations")
    print(f"wrote {path}")


def _refine(args):
    import datetime
    import shlex
    from . import latch, model, refine, sizing, spec, tables
    point = design.load(args.design)
    if "design" not in point:
        print(f"ready-ramp: design point {args.design} names no design, so its target specification is not known",
              file=sys.stderr)
        raise SystemExit(2)
    name = point["design"]
    report = args.report or f"runs/refine_{name}.md"
    work = args.work or f"{refine.WORK}/{name}"
    command = "ready-ramp refine " + " ".join(shlex.quote(word) for word in args.words)
    date = datetime.date.today().isoformat()
    try:
        target = spec.load_target(args.spec or f"specs/{name}.toml")
        if (target.name, target.kit) != (name, point["kit"]):
            raise refine.RefineError(f"{target.path} specifies {target.name} on {target.kit}, but {args.design} "
                                     f"holds {name} on {point['kit']}")
        if args.jobs is not None and args.jobs < 1:
            raise refine.RefineError(f"--jobs must be at least 1, got {args.jobs}")
        rows = {row["name"]: row for row in spec.load(args.limits).corners}
        simulator = refine.Ngspice(rows, work, args.jobs, point["kit"])
        refiner = refine.Refiner(point, target, simulator, args.evaluations, args.samples,
                                 refine.model_predictions(rows, args.tables),
                                 progress=lambda line: print(line, flush=True))
    except (refine.RefineError, spec.SpecError) as error:
        print(f"ready-ramp: {error}", file=sys.stderr)
        raise SystemExit(2) from None
    failures = (design.DesignError, latch.LatchError, model.ModelError, refine.RefineError, sizing.SizingError,
                tables.TableError)
    try:
        outcome = refiner.run()
    except failures as error:
        refine.write_report(report, refiner, error=str(error), command=command, date=date)
        refine.dump(f"{work}/trajectory.json", refiner)
        print(f"ready-ramp: {error}", file=sys.stderr)
        print(f"wrote {report}; {args.design} is unchanged")
        raise SystemExit(1) from None
    refine.dump(f"{work}/trajectory.json", refiner, outcome)
    try:
        written = refine.conclude(outcome, refiner, args.design, report, target, rows, args.tables, command, date)
    except failures as error:
        refine.write_report(report, refiner, error=f"the design point could not be written: {error}",
                            command=command, date=date)
        print(f"ready-ramp: {error}", file=sys.stderr)
        raise SystemExit(1) from None
    for miss, figure, limit in outcome.misses:
        print(f"refine: miss {miss}: {figure}, against {limit}")
    print(f"refine: {len(outcome.trajectory)} evaluations, {outcome.runs} ngspice runs, "
          f"{outcome.cpu_s / 60:.1f} core-minutes")
    print(f"wrote {' and '.join(map(str, written))}" + ("" if outcome.met else f"; {args.design} is unchanged"))
    if not outcome.met:
        raise SystemExit(1)


def _illinois(args):
    import datetime
    import shlex
    from . import illinois
    point = design.load(args.design)
    corners = list(dict.fromkeys(name.strip() for name in args.corner.split(",") if name.strip()))
    command = "ready-ramp illinois " + " ".join(shlex.quote(word) for word in args.words)
    try:
        if not corners:
            raise illinois.IllinoisError("--corner names no corner")
        if args.jobs < 1:
            raise illinois.IllinoisError(f"--jobs must be at least 1, got {args.jobs}")
        target = illinois.target_hz(point, args.design)
        unit_l = illinois.unit_length(point)
        codes = illinois.read_cal(args.cal, corners) if args.cal else dict.fromkeys(corners)
    except illinois.IllinoisError as error:
        print(f"ready-ramp: {error}", file=sys.stderr)
        raise SystemExit(2) from None
    print(f"illinois: {len(corners)} corners on {min(args.jobs, len(corners))} workers, target "
          f"{target * 1e-6:g} MHz, trim unit {unit_l}, cal codes "
          + ", ".join(f"{corner} {'none' if code is None else code}" for corner, code in codes.items()), flush=True)

    # search every corner, then report
    runs = illinois.run_corners(corners, target, unit_l, args.work, args.config, args.jobs)
    for run in runs.values():
        print(f"illinois: {illinois.summary(run, codes[run.corner])}")
    report = illinois.write_report(args.report, runs, codes, target, unit_l, command=command,
                                   date=datetime.date.today().isoformat(), design_path=args.design, cal=args.cal,
                                   work=args.work)
    data = illinois.dump(f"{args.work}/illinois.json", runs, codes, target, unit_l)
    print(f"wrote {report} and {data}")
    if any(run.error for run in runs.values()):
        raise SystemExit(1)


def _characterise_latch(args):
    from . import latch
    try:
        out = args.out or (latch.SCHEMATIC_OUT if args.schematic else latch.OUT)
        path = latch.characterise(args.corner.split(","), args.config, out, args.schematic)
    except latch.LatchError as error:
        print(f"ready-ramp: {error}", file=sys.stderr)
        raise SystemExit(2) from None
    print(f"wrote {path}")


def _compare(args):
    from . import compare, model, reports, spec, tables
    names = args.corner.split(",")
    try:
        table, worst, _ = compare.run(args.design, args.spec, args.config, args.latch, args.tables, args.extracted,
                                      names, args.out)
    except (compare.CompareError, model.ModelError, spec.SpecError, tables.TableError, reports.ReportError) as error:
        print(f"ready-ramp: {error}", file=sys.stderr)
        raise SystemExit(2) from None
    print(compare.markdown(table, worst))
    failed = [name for name, result in worst.items() if not result.passed]
    print(f"model over {compare.LIMIT_PCT:g} %: {', '.join(failed)}" if failed else f"model within {compare.LIMIT_PCT:g} %")
    raise SystemExit(1 if failed else 0)


def _trim_lengths(text):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"lengths must be numbers in um with commas between them, got '{text}'")


def _trim_unit(args):
    from . import mismatch, spec, tables
    try:
        limits = spec.load(args.spec)
        corners = [limits.corner(name) for name in args.corner.split(",")]
        base, lsb = mismatch.trim_currents(design.load(args.design))
        parameters = mismatch.load("nmos", limits.kit)
        target = mismatch.TARGET_LSB if args.target is None else args.target
        lengths = args.lengths or mismatch.LENGTHS
        print(f"trim-unit: I_base = {base * 1e9:.1f} nA, I_lsb = {lsb * 1e9:.2f} nA, target {target:g} LSB, "
              f"{len(corners)} corners planned", flush=True)

        # size the unit at every corner, keeping the best size where none meets
        results, misses = {}, []
        for done, corner in enumerate(corners, 1):
            table = tables.load(corner, args.tables)
            try:
                results[corner["name"]] = (mismatch.size_unit(table, parameters, lsb, target, lengths), True)
            except mismatch.UnitSizeError as error:
                results[corner["name"]] = (error.best, False)
                misses.append(str(error))
            print(f"trim-unit: {done}/{len(corners)} corners done, {corner['name']}", flush=True)
    except (spec.SpecError, tables.TableError, mismatch.MismatchError) as error:
        print(f"ready-ramp: {error}", file=sys.stderr)
        raise SystemExit(2) from None

    print(mismatch.markdown(results, base / lsb, target))
    for miss in misses:
        print(miss)
    raise SystemExit(1 if misses else 0)


def _check_array(args):
    from . import rules
    from .cells import TRIM_BITS
    from .layout.cells import END_DUMMIES
    unit = design.load(args.design)["trim"]["unit"]
    wanted = rules.Array(unit["w"], unit["l"], 2 ** TRIM_BITS - 1, END_DUMMIES)
    print(f"check-array: {args.gds}, {wanted.units} units of {wanted.w:g} um by {wanted.l:g} um "
          f"with {wanted.ends} dummies at each end", flush=True)
    try:
        findings = rules.check(rules.load(args.gds), wanted)
    except rules.RulesError as error:
        print(f"ready-ramp: {error}", file=sys.stderr)
        raise SystemExit(2) from None
    for finding in findings:
        print(f"check-array: {finding}")
    print("check-array: FAIL" if findings else "check-array: PASS, closed ring, end dummies and dummy stripes")
    raise SystemExit(1 if findings else 0)


class _Help(argparse.ArgumentDefaultsHelpFormatter):
    # an option without a value gives its default in words, which argparse would follow with "(default: None)"
    def _get_help_string(self, action):
        if action.default is None and "(default" in (action.help or ""):
            return action.help
        return super()._get_help_string(action)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ready-ramp", description="Sizing tool for current-mode relaxation oscillators")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser(
        "netlist", formatter_class=_Help, help="write cells/*.spice from the design point",
        description="Reads the design point and writes the SPICE netlist of each cell (NAME.spice) into --out.")
    netlist.add_argument("--design", default="design/osc32m.json", help="design point")
    netlist.add_argument("--out", default="cells", help="folder for the netlists")
    netlist.add_argument("--check", action="store_true",
                         help="write nothing; fail when a netlist in --out differs from the design point's")
    netlist.set_defaults(run=_netlist)

    layout = commands.add_parser(
        "layout", formatter_class=_Help, help="draw build/gds/*.gds from the design point",
        description="Reads the design point and writes the layout of each cell (NAME.gds) into --out.")
    layout.add_argument("--design", default="design/osc32m.json", help="design point")
    layout.add_argument("--out", default="build/gds", help="folder for the layouts")
    layout.set_defaults(run=_layout)

    tables = commands.add_parser(
        "tables", formatter_class=_Help, help="build the device tables of every corner into build/tables",
        description="Reads the corners of --spec and the kit's MOSFET models, and writes the device tables of each "
                    "corner (CORNER.npz) into --out, with the ngspice deck and log of each corner in --out/run/CORNER. "
                    "A table that still matches the kit and the grid is reused. A corner that fails leaves no file "
                    "behind and keeps its earlier table.")
    tables.add_argument("--spec", default="signoff/osc32m.limits.toml", help="specification that lists the corners")
    tables.add_argument("--out", default="build/tables", help="folder for the tables")
    tables.add_argument("--corner", action="append",
                        help="build only this corner, may be repeated (default: every corner of --spec)")
    tables.add_argument("--jobs", type=int,
                        help="corners built side by side (default: one per corner, up to the number of cores)")
    tables.set_defaults(run=_tables)

    size = commands.add_parser(
        "size", formatter_class=_Help, help="write a design point from a target specification",
        description="Reads the target specification, the device tables and the schematic latch timing, and writes "
                    "a design point with the comparator's sources, the ramp capacitor, NM0's width and the trim's "
                    "base leg chosen by the model, the margins of each bound, and the model's predictions at every "
                    "corner. The other sizes come from --base. A target that no size meets is refused with the bound "
                    "that it misses, and nothing is written.")
    size.add_argument("spec", help="target specification, such as specs/osc32m.toml")
    size.add_argument("--base", default="design/osc32m.json", help="design point whose other sizes are kept")
    size.add_argument("--limits", default="signoff/osc32m.limits.toml", help="specification that lists the corners")
    size.add_argument("--tables", default="build/tables", help="folder of the device tables")
    size.add_argument("--out", help="design point to write (default: design/NAME.json, NAME from the specification)")
    size.add_argument("--force", action="store_true",
                      help="replace a design point that ready-ramp size did not write")
    size.set_defaults(run=_size)

    refine = commands.add_parser(
        "refine", formatter_class=_Help, help="move the ramp capacitor, NM0 and the trim unit against ngspice",
        description="Reads a design point, its target specification and the corners, and moves the ramp capacitor's "
                    "width, NM0's width and the trim unit's length against ngspice on the schematic netlists, until "
                    "the frequency at tt is flat from the coldest to the hottest temperature, the two trim coverage "
                    "margins (each with three sigma of the untrimmed frequency's mismatch taken off) are equal, and "
                    "the step at code 0 reaches the calibration's step. The mismatch is run over --samples seeds at "
                    "slow_hot and fast_cold at the start and at the end. It writes the run report, and the design "
                    "point only when every target is met.")
    refine.add_argument("design", help="design point to refine, such as design/osc32m.json")
    refine.add_argument("--spec", help="target specification (default: specs/NAME.toml, NAME from the design point)")
    refine.add_argument("--limits", default="signoff/osc32m.limits.toml", help="specification that lists the corners")
    refine.add_argument("--tables", default="build/tables", help="folder of the device tables, for the model")
    refine.add_argument("--jobs", type=int, help="ngspice runs side by side (default: the cores this process may use)")
    refine.add_argument("--evaluations", type=int, default=24, help="most design points that the search simulates")
    refine.add_argument("--samples", type=int, default=30, help="mismatch seeds at each of slow_hot and fast_cold")
    refine.add_argument("--work", help="folder of the run folders (default: build/refine/NAME)")
    refine.add_argument("--report", help="run report (default: runs/refine_NAME.md)")
    refine.set_defaults(run=_refine)

    illinois = commands.add_parser(
        "illinois", formatter_class=_Help, help="search the bias of each corner and check the cal bench's code",
        description="Reads the design point's target frequency and trim unit, and runs the bias bench of --config "
                    "through 'signoff sim' at each corner, first in an Illinois search and then in a bisection for "
                    "the x LSB currents that give the target within 0.1 %. It checks the code that the cal bench "
                    "chose in --cal against the two codes either side of x, writes the run report and every point "
                    "as JSON in --work, and prints a line for each corner.")
    illinois.add_argument("design", nargs="?", default="design/osc32m.json", help="design point")
    illinois.add_argument("--corner", default="tt,slow_hot,fast_cold,sf_cap_wcs,fs_cap_bcs",
                          help="corners, with commas between them")
    illinois.add_argument("--jobs", type=int, default=5, help="corners searched side by side")
    illinois.add_argument("--cal", help="output folder of 'signoff sim' for the cal bench "
                                        "(default: none, so no corner has a cal code)")
    illinois.add_argument("--config", default="signoff/characterise.toml", help="signoff configuration of the bench")
    illinois.add_argument("--work", default="build/illinois", help="folder of the run folders and the JSON")
    illinois.add_argument("--report", default="runs/illinois_osc32m.md", help="run report")
    illinois.set_defaults(run=_illinois)

    characterise_latch = commands.add_parser(
        "characterise-latch", formatter_class=_Help, help="write the toggle delays and charge of osc_latch per corner",
        description="Runs the latch bench of --config through 'signoff sim' at each corner, and writes the toggle "
                    "delays and charge of osc_latch to --out.")
    characterise_latch.add_argument("--corner", default="tt,slow_hot,fast_cold",
                                    help="corners, with commas between them")
    characterise_latch.add_argument("--config", default="signoff/osc32m.toml",
                                    help="signoff configuration of the bench")
    characterise_latch.add_argument("--schematic", action="store_true",
                                    help="characterise the schematic netlist rather than the extracted one")
    characterise_latch.add_argument("--out", help="timing file to write (default: design/osc_latch.timing.json, "
                                                  "or design/osc_latch.schematic.timing.json with --schematic)")
    characterise_latch.set_defaults(run=_characterise_latch)

    compare = commands.add_parser(
        "compare", formatter_class=_Help, help="compare the model with the extracted cells' benches",
        description="Reads the design point, the corners of --spec, the latch timing, the device tables and the "
                    "extracted netlists, and runs the trip, half and core benches of --config through 'signoff sim'. "
                    "It writes their output into --out and prints the model's error in each figure at each corner.")
    compare.add_argument("--design", default="design/osc32m.json", help="design point")
    compare.add_argument("--spec", default="signoff/osc32m.limits.toml", help="specification that lists the corners")
    compare.add_argument("--config", default="signoff/osc32m.toml", help="signoff configuration of the benches")
    compare.add_argument("--latch", default="design/osc_latch.timing.json",
                         help="latch timing that `make latch` writes")
    compare.add_argument("--tables", default="build/tables",
                         help="folder of the device tables that `make tables` writes")
    compare.add_argument("--extracted", default="build/extracted",
                         help="folder of the extracted netlists that `make extracted` writes")
    compare.add_argument("--corner", default="tt,slow_hot,fast_cold", help="corners, with commas between them")
    compare.add_argument("--out", default="runs/raw/model", help="folder for the output of 'signoff sim'")
    compare.set_defaults(run=_compare)

    trim_unit = commands.add_parser(
        "trim-unit", formatter_class=_Help, help="size the trim unit for the MSB step's mismatch at every corner",
        description="Reads the design point, the corners of --spec, the device tables and the kit's mismatch "
                    "parameters, and prints the size of the trim unit at each corner. It writes no file.")
    trim_unit.add_argument("--design", default="design/osc32m.json", help="design point")
    trim_unit.add_argument("--spec", default="signoff/osc32m.limits.toml", help="specification that lists the corners")
    trim_unit.add_argument("--tables", default="build/tables", help="folder of the device tables")
    trim_unit.add_argument("--corner", default="tt,slow_hot,fast_cold,sf_cap_wcs,fs_cap_bcs",
                           help="corners, with commas between them")
    trim_unit.add_argument("--target", type=float, help="largest MSB step spread in LSB (default: 0.1)")
    trim_unit.add_argument("--lengths", type=_trim_lengths,
                           help="allowed unit lengths in um, with commas between them "
                                "(default: 1 to 8 in steps of 0.5, then 12, 16, 24 and 32)")
    trim_unit.set_defaults(run=_trim_unit)

    check_array = commands.add_parser(
        "check-array", formatter_class=_Help, help="check the trim array's guard ring and dummies in a layout",
        description="Reads the design point and the layout of osc_trim, and prints every fault of the trim array's "
                    "guard ring, end dummies and dummy stripes. It writes no file.")
    check_array.add_argument("--design", default="design/osc32m.json", help="design point")
    check_array.add_argument("--gds", default="build/gds/osc_trim.gds", help="layout of osc_trim")
    check_array.set_defaults(run=_check_array)

    args = parser.parse_args(argv)
    args.words = list(sys.argv[2:] if argv is None else argv[1:])
    try:
        args.run(args)
    except (design.DesignError, kit.KitError) as error:
        print(f"ready-ramp: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
