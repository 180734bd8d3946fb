"""Command line"""
import argparse
import sys

from .design import DesignError


def _render(args):
    from .render import render
    for path in render(args.design, args.out):
        print(f"wrote {path}")


def _op(args):
    from .corners import CornerError
    from .margins import MarginError, run_report
    try:
        return run_report(args.corner, args.design, args.netlist, args.out,
                          temp=args.temp, vdd=args.vdd, vicm=args.vicm)
    except (MarginError, CornerError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1


def _plots(args):
    from .corners import CornerError
    from .plots import PlotError, plot_benches, plot_tables
    from .tables import TableError
    try:
        plot_tables(args.tables, args.out)
        plot_benches(args.signoff, args.out)
    except (PlotError, CornerError, TableError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1


def _tables(args):
    from .corners import CornerError
    from .tables import TableError, build
    try:
        build(args.out, args.workers)
    except (TableError, CornerError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reiterativesizer")
    sub = parser.add_subparsers(dest="command", required=True)

    render = sub.add_parser("render", help="render netlist/ota.spice and netlist/ota_input.spice")
    render.add_argument("--design", default="design/ota_hand.toml")
    render.add_argument("--out", default="netlist")
    render.set_defaults(func=_render)

    op = sub.add_parser("op", help="operating-point margins of the stack devices at one corner")
    op.add_argument("--corner", default="tt")
    op.add_argument("--design", default="design/ota_hand.toml")
    op.add_argument("--netlist", default="netlist/ota.spice")
    op.add_argument("--out", default="build/op")
    op.add_argument("--temp", type=float, help="temperature in C in place of the corner's")
    op.add_argument("--vdd", type=float, help="supply in V in place of the corner's")
    op.add_argument("--vicm", type=float, help="input common mode in V in place of the design file's")
    op.set_defaults(func=_op)

    tables = sub.add_parser("tables", help="device tables at every corner of the specification")
    tables.add_argument("--out", default="build/tables")
    tables.add_argument("--workers", type=int, help="ngspice runs at once, the core count by default")
    tables.set_defaults(func=_tables)

    plots = sub.add_parser("plots", help="table plots, and loop-gain and swing plots from the benches' run folders")
    plots.add_argument("--tables", default="build/tables", help="the device tables' folder")
    plots.add_argument("--signoff", default="build/signoff/ota", help="the sign-off's output folder")
    plots.add_argument("--out", default="build/plots")
    plots.set_defaults(func=_plots)

    args = parser.parse_args(argv)
    try:
        return args.func(args) or 0
    except DesignError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
