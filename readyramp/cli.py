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

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (design.DesignError, kit.KitError) as error:
        print(f"ready-ramp: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
