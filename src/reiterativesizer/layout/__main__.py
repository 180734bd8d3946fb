"""Layout generator command"""

import argparse
import sys
import time

from reiterativesizer.layout import CELLS, DesignError, build_cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m reiterativesizer.layout", description="Draw the OTA's cells from a design file.")
    parser.add_argument("design", help="design file (TOML)")
    parser.add_argument("out_dir", help="folder for the GDS files, one a cell")
    parser.add_argument("--cell", action="append", choices=list(CELLS), help="draw only this cell (repeatable)")
    args = parser.parse_args(argv)
    for name in args.cell or list(CELLS):
        start = time.monotonic()
        try:
            path, (width, height) = build_cell(name, args.design, args.out_dir)
        except DesignError as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            return 2
        print(f"wrote {path} ({width / 1000:.2f} um x {height / 1000:.2f} um, {time.monotonic() - start:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
