# ---------------------------------------------------------------
# __main__.py  draw one slice into a GDS file
# ---------------------------------------------------------------

import argparse
import sys

from tally.draw import DrawError, build
from tally.frame import FrameError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tally.draw", description="Draw one slice into a GDS file.")
    parser.add_argument("cell", help="cell name, as in frame.toml")
    parser.add_argument("gds", help="output GDS file")
    parser.add_argument("--frame", help="frame file (default: frame.toml of the repository)")
    options = parser.parse_args(argv)
    try:
        path = build(options.cell, options.gds, options.frame)
    except (DrawError, FrameError) as error:
        print(f"tally.draw: {error}", file=sys.stderr)
        return 1
    print(f"tally.draw: {options.cell} written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
