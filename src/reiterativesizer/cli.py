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
                          temp=args.temp, vdd=args.vdd, vicm=args.vicm, predicted=args.predicted)
    except (MarginError, CornerError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1


def _plots(args):
    from .corners import CornerError
    from .plots import PlotError, draw_residue, plot_benches, plot_tables, residue_rows
    from .tables import TableError
    try:
        plot_tables(args.tables, args.out)
        plot_benches(args.signoff, args.out)
        draw_residue(residue_rows(args.residue), f"{args.out}/residue.png")
        print(f"wrote {args.out}/residue.png")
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


def _noise(args):
    from .corners import CornerError
    from .noise import NoiseError, run_breakdown
    from .spice import SpiceError
    try:
        run_breakdown(args.corner, args.netlist, args.out, predicted=args.predicted)
    except (NoiseError, CornerError, SpiceError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1


def _bench(args):
    from .corners import CornerError
    from .spice import SpiceError
    from .study import StudyError, run_bench
    try:
        folder, found = run_bench(args.bench, args.corner, args.netlist, args.out, temp=args.temp, vdd=args.vdd,
                                  declared=args.declared_tc)
    except (StudyError, SpiceError, CornerError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print(f"ran {args.bench} at {args.corner} in {folder}")
    for name, value in found:
        print(f"{name} = {value}")


def _study_tc(args):
    from .corners import CornerError
    from .spice import SpiceError
    from .study import StudyError, study_tc
    try:
        study_tc(args.netlist, args.signoff)
    except (StudyError, SpiceError, CornerError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1


def _size(args):
    from .corners import CornerError
    from .sizer import SizeError, run_size
    from .spec import SpecError
    from .tables import TableError
    try:
        run_size(args.spec, args.design, args.predicted)
    except (SizeError, SpecError, CornerError, TableError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1


def _compare(args):
    from .compare import CompareError, run_compare
    try:
        return run_compare(args.predicted, args.values, args.pending)
    except CompareError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1


def _wiring(args):
    from .wiring import WiringError, report
    try:
        report(args.netlist, args.design)
    except WiringError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1


def _residue(args):
    from .corners import CornerError
    from .residue import ResidueError, format_rows, run_residue
    try:
        rows = run_residue(args.spec, args.signoff, args.out)
    except (ResidueError, CornerError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print(format_rows(rows), end="")
    print(f"wrote {args.out}/residue.csv")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reiterativesizer")
    sub = parser.add_subparsers(dest="command", required=True)

    render = sub.add_parser("render", help="render netlist/ota.spice and netlist/ota_input.spice")
    render.add_argument("--design", default="design/ota.toml")
    render.add_argument("--out", default="netlist")
    render.set_defaults(func=_render)

    op = sub.add_parser("op", help="operating-point margins of the stack devices at one corner")
    op.add_argument("--corner", default="tt")
    op.add_argument("--design", default="design/ota.toml")
    op.add_argument("--netlist", default="netlist/ota.spice")
    op.add_argument("--out", default="build/op")
    op.add_argument("--temp", type=float, help="temperature in C in place of the corner's")
    op.add_argument("--vdd", type=float, help="supply in V in place of the corner's")
    op.add_argument("--vicm", type=float, help="input common mode in V in place of the design file's")
    op.add_argument("--predicted", default="build/ota/predicted.csv",
                    help="the sizer's predictions, for the folding-net and pfet cascode source levels")
    op.set_defaults(func=_op)

    tables = sub.add_parser("tables", help="device tables at every corner of the specification")
    tables.add_argument("--out", default="build/tables")
    tables.add_argument("--workers", type=int, help="ngspice runs at once, the core count by default")
    tables.set_defaults(func=_tables)

    plots = sub.add_parser("plots", help="table plots, and loop-gain and swing plots from the benches' run folders")
    plots.add_argument("--tables", default="build/tables", help="the device tables' folder")
    plots.add_argument("--signoff", default="build/signoff/ota", help="the sign-off's output folder")
    plots.add_argument("--residue", default="build/residue/residue.csv", help="the behavioural loop's table")
    plots.add_argument("--out", default="build/plots")
    plots.set_defaults(func=_plots)

    noise = sub.add_parser("noise", help="input-referred noise shares of every device at one corner")
    noise.add_argument("--corner", required=True)
    noise.add_argument("--netlist", default="netlist", help="the folder of ota.spice")
    noise.add_argument("--out", default="build/noise")
    noise.add_argument("--predicted", default="build/ota/predicted.csv", help="the sizer's predictions, if any")
    noise.set_defaults(func=_noise)

    bench = sub.add_parser("bench", help="one bench at a corner or crossing, as the sign-off runs it")
    bench.add_argument("bench", help="a deck of benches/, without .sp")
    bench.add_argument("--corner", required=True, help="a corner of the specification or a crossing")
    bench.add_argument("--temp", type=float, help="temperature in C in place of the case's")
    bench.add_argument("--vdd", type=float, help="supply in V in place of the case's")
    bench.add_argument("--declared-tc", action="store_true", help="emulate the declared coefficient of res_xhigh_po")
    bench.add_argument("--netlist", default="netlist", help="the folder of ota.spice and ota_input.spice")
    bench.add_argument("--out", default="build/bench")
    bench.set_defaults(func=_bench)

    study_tc = sub.add_parser("study-tc", help="supply and noise with and without the declared resistor coefficient")
    study_tc.add_argument("--netlist", default="netlist", help="the folder of ota.spice and ota_input.spice")
    study_tc.add_argument("--signoff", default="build/signoff/ota", help="the sign-off's output folder")
    study_tc.set_defaults(func=_study_tc)

    size = sub.add_parser("size", help="size the main amplifier, its boosters and its bias from a specification file")
    size.add_argument("spec", help="the specification file, for example spec/ota.toml")
    size.add_argument("--design", default="design/ota.toml", help="the design file to write")
    size.add_argument("--predicted", default="build/ota/predicted.csv", help="the predicted figures to write")
    size.set_defaults(func=_size)

    compare = sub.add_parser("compare", help="predicted figures beside the last sign-off's simulated ones")
    compare.add_argument("--predicted", default="build/ota/predicted.csv")
    compare.add_argument("--values", default="build/signoff/ota/spec/values.csv")
    compare.add_argument("--pending", default="signoff/pending")
    compare.set_defaults(func=_compare)

    wiring = sub.add_parser("wiring", help="wiring resistance of the extracted input stage's supply, common-source and well paths")
    wiring.add_argument("--netlist", default="build/signoff/ota/netlists/ota_input.spice", help="the sign-off's extracted netlist")
    wiring.add_argument("--design", default="design/ota.toml", help="the design file, for the tail current")
    wiring.set_defaults(func=_wiring)

    residue = sub.add_parser("residue", help="behavioural loop of the converter: the extended conversion's error and "
                                            "the counting mode's error of the amplifier over N")
    residue.add_argument("--spec", default="spec/ota.toml", help="the specification, for the converter's settings")
    residue.add_argument("--signoff", default="build/signoff/ota", help="the sign-off's output folder")
    residue.add_argument("--out", default="build/residue")
    residue.set_defaults(func=_residue)

    args = parser.parse_args(argv)
    try:
        return args.func(args) or 0
    except DesignError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
