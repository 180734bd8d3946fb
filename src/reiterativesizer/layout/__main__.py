"""Layout generator command"""

import argparse
import sys

from reiterativesizer.layout import DesignError, build


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m reiterativesizer.layout", description="Draw ota_input from a design file.")
    parser.add_argument("design", help="design file (TOML) with [device.input] and [device.tail]")
    parser.add_argument("out_dir", help="folder for ota_input.gds")
    args = parser.parse_args(argv)
    try:
        path, (width, height) = build(args.design, args.out_dir)
    except DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"wrote {path} ({width / 1000:.2f} um x {height / 1000:.2f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
