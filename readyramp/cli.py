# ready-ramp command line
import argparse
import sys

from . import design, kit


def _netlist(args):
    from . import netlist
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


def _characterise_latch(args):
    from . import latch
    try:
        path = latch.characterise(args.corner.split(","), args.config, args.out)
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
    point = design.load(args.design)
    try:
        unit = point["trim"]["unit"]
        wanted = rules.Array(float(unit["w"]), float(unit["l"]), 2 ** TRIM_BITS - 1, END_DUMMIES)
    except (KeyError, TypeError, ValueError):
        raise design.DesignError(f"design point {args.design} has no valid size for trim.unit") from None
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ready-ramp", description="Sizing tool for current-mode relaxation oscillators")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write cells/*.spice from the design point")
    netlist.add_argument("--design", default="design/osc32m.json")
    netlist.add_argument("--out", default="cells")
    netlist.set_defaults(run=_netlist)

    layout = commands.add_parser("layout", help="draw build/gds/*.gds from the design point")
    layout.add_argument("--design", default="design/osc32m.json")
    layout.add_argument("--out", default="build/gds")
    layout.set_defaults(run=_layout)

    tables = commands.add_parser("tables", help="build the device tables of every corner into build/tables")
    tables.add_argument("--spec", default="signoff/osc32m.limits.toml")
    tables.add_argument("--out", default="build/tables")
    tables.add_argument("--corner", action="append", help="build only this corner (may be repeated)")
    tables.add_argument("--jobs", type=int, help="corners built side by side (default: one per corner, up to the cores)")
    tables.set_defaults(run=_tables)

    characterise_latch = commands.add_parser("characterise-latch",
                                             help="write the toggle delays and charge of osc_latch per corner")
    characterise_latch.add_argument("--corner", default="tt,slow_hot,fast_cold", help="corners, with commas between them")
    characterise_latch.add_argument("--config", default="signoff/osc32m.toml")
    characterise_latch.add_argument("--out", default="design/osc_latch.timing.json")
    characterise_latch.set_defaults(run=_characterise_latch)

    compare = commands.add_parser("compare", help="compare the model with the extracted cells' benches")
    compare.add_argument("--design", default="design/osc32m.json")
    compare.add_argument("--spec", default="signoff/osc32m.limits.toml")
    compare.add_argument("--config", default="signoff/osc32m.toml")
    compare.add_argument("--latch", default="design/osc_latch.timing.json")
    compare.add_argument("--tables", default="build/tables")
    compare.add_argument("--extracted", default="build/extracted", help="folder that signoff extract wrote")
    compare.add_argument("--corner", default="tt,slow_hot,fast_cold", help="corners, with commas between them")
    compare.add_argument("--out", default="runs/raw/model")
    compare.set_defaults(run=_compare)

    trim_unit = commands.add_parser("trim-unit", help="size the trim unit for the MSB step's mismatch at every corner")
    trim_unit.add_argument("--design", default="design/osc32m.json")
    trim_unit.add_argument("--spec", default="signoff/osc32m.limits.toml")
    trim_unit.add_argument("--tables", default="build/tables")
    trim_unit.add_argument("--corner", default="tt,slow_hot,fast_cold,sf_cap_wcs,fs_cap_bcs",
                           help="corners, with commas between them")
    trim_unit.add_argument("--target", type=float, help="largest MSB step spread in LSB (default 0.1)")
    trim_unit.add_argument("--lengths", type=_trim_lengths,
                           help="allowed unit lengths in um, with commas (default 1 to 8 in 0.5 steps)")
    trim_unit.set_defaults(run=_trim_unit)

    check_array = commands.add_parser("check-array", help="check the trim array's guard ring and dummies in a layout")
    check_array.add_argument("--design", default="design/osc32m.json")
    check_array.add_argument("--gds", default="build/gds/osc_trim.gds")
    check_array.set_defaults(run=_check_array)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (design.DesignError, kit.KitError) as error:
        print(f"ready-ramp: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
