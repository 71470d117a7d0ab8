# ---------------------------------------------------------------
# __main__.py  characterise cells into one Liberty file
# ---------------------------------------------------------------

import argparse
import os
import pathlib
import sys
import time

from tally import frame
from tally.char import liberty, run
from tally.char.search import CharError
from tally.spice import SpiceError, read_corners

ROOT = pathlib.Path(__file__).resolve().parents[2]


def area(frame_data, name):
    entry = frame.cell(frame_data, name)
    size = frame_data["frame"]
    return round(entry["sites"] * size["site_width"] * size["height"], 6)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tally.char")
    parser.add_argument("corner", help="corner name of the locked limits")
    parser.add_argument("output", help="Liberty file to write")
    parser.add_argument("--cells", nargs="*", help="cells of char.toml, all by default")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--runs", default="build/char/{corner}/{cell}")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--config", default=str(ROOT / "char.toml"))
    args = parser.parse_args(argv)

    try:
        grid, cells = run.read_config(args.config)
        corners = {corner.name: corner for corner in read_corners()}
        if args.corner not in corners:
            raise CharError(f"no corner {args.corner} in the locked limits")
        corner = corners[args.corner]
        names = args.cells or sorted(cells)
        unknown = [name for name in names if name not in cells]
        if unknown:
            raise CharError(f"no char.toml entry for {', '.join(unknown)}")
        frame_data = frame.load()
        areas = {name: area(frame_data, name) for name in names}

        results = []
        for name in names:
            start = time.monotonic()
            result = run.characterise(name, cells[name], corner, args.netlist.format(cell=name), grid,
                                      args.runs.format(corner=corner.name, cell=name), args.jobs)
            print(f"tally.char {name} {corner.name}: {result.runs} runs, {result.cpu_s:.1f} CPU-s, "
                  f"{time.monotonic() - start:.1f} s on {args.jobs} jobs")
            results.append(result)

        sources = ", ".join(args.netlist.format(cell=name) for name in names)
        text = liberty.write(results, areas, sources)
    except (CharError, SpiceError, frame.FrameError) as error:
        print(f"tally.char: {error}", file=sys.stderr)
        return 1

    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
