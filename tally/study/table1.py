# ---------------------------------------------------------------
# table1.py  Table 1 sweeps of schematic readings
# ---------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import dataclasses
import itertools
import math
import os
import pathlib
import re
import subprocess
import sys
import textwrap
import time

from tally.spice import Corner, SpiceError as StudyError, header, number, read_corners, spiceinit

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "table1.sp"
LIMITS = ROOT / "signoff" / "slices.limits.toml"
LIBRARY_CELL = ROOT / "cells" / "lt_detff_1.spice"
RUNS = ROOT / "build" / "study" / "table1"
RECORDS = ROOT / "doc" / "table1"

CORNERS = ("tt_1p20V_25C", "ss_1p08V_125C")
SLEWS_PS = (10, 25, 50, 100)
JOBS = 3

# A run that hangs fails the study. A schematic run takes about 1 s.
RUN_TIMEOUT_S = 300

ROWS = ("row_1", "row_1t", "row_2t", "row_3t", "row_4t")
NODES = ("d", "clk", "n1", "n2", "q")

# Data, Clock, N1, N2 and Q of each row as printed, 1 for the high rail
PRINTED = {
    "row_1":  (0, 0, 1, 1, 0),
    "row_1t": (0, 1, 1, 1, 0),
    "row_2t": (1, 1, 1, 0, 0),
    "row_3t": (1, 0, 0, 0, 1),
    "row_4t": (0, 0, 0, 1, 1),
}
BAND_PCT = 10

LEVELS = [f"{row}_{node}" for row in ROWS for node in NODES]
FIGURES = ["supply", *LEVELS, *ROWS, "q_rows"]

FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
FAULT = re.compile(r"\berror\b|timestep too small|simulation interrupted", re.IGNORECASE)

# ---------------------------------------------------------------
# deck
# ---------------------------------------------------------------

def deck(bench_text, corner, clk_edge_ps, root=None):
    _, _, body = bench_text.partition("\n")
    if not re.search(r"^\.param\s+clk_edge\s*=", body, re.MULTILINE | re.IGNORECASE):
        raise StudyError("the bench has no .param clk_edge")
    if not re.search(r"^vclk\s.*\bclk_edge\b", body, re.MULTILINE | re.IGNORECASE):
        raise StudyError("the bench's vclk does not use clk_edge")

    lines = body.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise StudyError("the bench does not end with .end")

    # The corner's supply and the edge time come after the bench's own
    # values, which they replace, as signoff does for vdd.
    return "".join([
        header(corner, root),
        ".include cells.spice\n",
        "\n".join(lines[:-1]) + "\n",
        f".param vdd={number(corner.vdd)}\n",
        f".param clk_edge={number(clk_edge_ps)}p\n",
        ".end\n",
    ])


# ---------------------------------------------------------------
# figures
# ---------------------------------------------------------------

def read_figures(text, source="ngspice", names=FIGURES):
    for line in text.splitlines():
        if FAULT.search(line):
            raise StudyError(f"{source}: {line.strip()}")

    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match is None:
            continue
        name = match.group(1).lower()
        if name not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise StudyError(f"{source}: unreadable figure {line.strip()}")
        if not math.isfinite(value):
            raise StudyError(f"{source}: figure {name} is {match.group(2)}")
        figures[name] = value

    missing = [name for name in names if name not in figures]
    if missing:
        raise StudyError(f"{source}: no figure {', '.join(missing)}")
    if figures["supply"] <= 0:
        raise StudyError(f"{source}: supply {figures['supply']} V")
    return figures


def miss_pct(level, rail, supply):
    """Distance of a level from its printed rail in % of VDD, 0 beyond the rail."""
    distance = supply - level if rail else level
    return max(0.0, distance / supply * 100)


@dataclasses.dataclass
class Result:
    figures: dict
    misses: dict

    @property
    def rows(self):
        return {row: int(self.figures[row]) for row in ROWS}

    @property
    def rows_met(self):
        return sum(self.rows.values())

    @property
    def q_rows(self):
        return int(self.figures["q_rows"])

    @property
    def worst_pct(self):
        return max(self.misses.values())


def judge(figures, source="ngspice"):
    supply = figures["supply"]
    misses = {}
    for row in ROWS:
        for node, rail in zip(NODES, PRINTED[row]):
            misses[f"{row}_{node}"] = miss_pct(figures[f"{row}_{node}"], rail, supply)

    # The bench judges the rows itself. Its verdict must agree with the
    # printed table above, apart from levels that round onto the band edge.
    for row in ROWS:
        flag = figures[row]
        if flag not in (0, 1):
            raise StudyError(f"{source}: {row} = {flag}")
        row_misses = [misses[f"{row}_{node}"] for node in NODES]
        edge = any(abs(miss - BAND_PCT) < 1e-3 for miss in row_misses)
        if not edge and flag != all(miss < BAND_PCT for miss in row_misses):
            raise StudyError(f"{source}: {row} = {flag:g} disagrees with its levels")
    if figures["q_rows"] not in range(6):
        raise StudyError(f"{source}: q_rows = {figures['q_rows']}")
    return Result(figures, misses)


# ---------------------------------------------------------------
# running one point
# ---------------------------------------------------------------

def simulate(folder, deck_text, cell_text, root=None, timeout=RUN_TIMEOUT_S):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    (folder / "cells.spice").write_text(cell_text)
    (folder / ".spiceinit").write_text(spiceinit(root))

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    environment.pop("SPICE_USERINIT_DIR", None)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=timeout)
    except FileNotFoundError:
        raise StudyError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise StudyError(f"{folder}: ngspice did not finish in {timeout} s")

    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise StudyError(f"{folder}: ngspice exited with {result.returncode}")
    return output


# ---------------------------------------------------------------
# circuits
# ---------------------------------------------------------------

def device(name, drain, gate, source, body, model, width):
    return f"{name:<5}{drain:<5}{gate:<5}{source:<5}{body:<4}sg13_lv_{model} w={width:.2f}u l=0.13u ng=1 m=1"


def subcircuit(blocks):
    lines = [".subckt lt_detff_1 D CLK Q VDD VSS"]
    for label, devices in blocks:
        lines += ["", f"* {label}", *(device(*item) for item in devices)]
    lines += ["", ".ends lt_detff_1"]
    return "\n".join(lines) + "\n"


def clock_inverter(widths):
    return ("clock inverter", [
        ("XM7", "CLKB", "CLK", "VDD", "VDD", "pmos", widths["clock_p"]),
        ("XM8", "CLKB", "CLK", "VSS", "VSS", "nmos", widths["clock_n"]),
    ])


def cross_branch(widths):
    return subcircuit([
        clock_inverter(widths),
        ("shared data pair", [
            ("XM1", "P", "D", "VDD", "VDD", "pmos", widths["data_p"]),
            ("XM2", "N", "D", "VSS", "VSS", "nmos", widths["data_n"]),
        ]),
        ("clocked branches, NMOS exchanged", [
            ("XM3", "N1", "CLKB", "P", "VDD", "pmos", widths["pass_p"]),
            ("XM4", "N2", "CLK", "P", "VDD", "pmos", widths["pass_p"]),
            ("XM5", "N1", "CLKB", "N", "VSS", "nmos", widths["pass_n"]),
            ("XM6", "N2", "CLK", "N", "VSS", "nmos", widths["pass_n"]),
        ]),
        c_element_output(widths),
    ])


def edge_window(widths, output):
    return subcircuit([
        clock_inverter(widths),
        ("data inverter", [
            ("XM1", "N2", "D", "VDD", "VDD", "pmos", widths["data_p"]),
            ("XM2", "N2", "D", "VSS", "VSS", "nmos", widths["data_n"]),
        ]),
        ("PMOS pair on in the falling-edge overlap, NMOS pair in the rising", [
            ("XM3", "N1", "CLK", "PW", "VDD", "pmos", widths["pass_p"]),
            ("XM4", "PW", "CLKB", "N2", "VDD", "pmos", widths["pass_p"]),
            ("XM5", "N1", "CLK", "NW", "VSS", "nmos", widths["pass_n"]),
            ("XM6", "NW", "CLKB", "N2", "VSS", "nmos", widths["pass_n"]),
        ]),
        output(widths),
    ])


def latch_output(widths):
    return ("output inverter and keeper", [
        ("XM9", "Q", "N1", "VDD", "VDD", "pmos", widths["out_p"]),
        ("XM10", "Q", "N1", "VSS", "VSS", "nmos", widths["out_n"]),
        ("XM11", "N1", "Q", "VDD", "VDD", "pmos", widths["keep"]),
        ("XM12", "N1", "Q", "VSS", "VSS", "nmos", widths["keep"]),
    ])


def c_element_output(widths):
    return ("inverting C-element", [
        ("XM9", "PS", "N1", "VDD", "VDD", "pmos", widths["stack"]),
        ("XM10", "Q", "N2", "PS", "VDD", "pmos", widths["stack"]),
        ("XM11", "Q", "N1", "NS", "VSS", "nmos", widths["stack"]),
        ("XM12", "NS", "N2", "VSS", "VSS", "nmos", widths["stack"]),
    ])


# ---------------------------------------------------------------
# attempts
# ---------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Attempt:
    name: str
    record: str
    build: object
    grids: tuple
    representative: dict

    def sizings(self):
        """Device widths of every grid point, then the representative point, each once."""
        result = []
        for axes in self.grids:
            for values in itertools.product(*axes.values()):
                sizing = device_widths(dict(zip(axes, values)))
                if sizing not in result:
                    result.append(sizing)
        if self.representative not in result:
            result.append(dict(self.representative))
        return result


# An axis named after a device pair sets both of its devices.
PAIRS = ("clock", "data")


def device_widths(groups):
    result = {}
    for name, width in groups.items():
        if name in PAIRS:
            result[f"{name}_p"] = result[f"{name}_n"] = width
        else:
            result[name] = width
    return result


GRID = (0.15, 0.30, 0.50, 0.70)

# widths of lt_detff_1 for each device group it has
LIBRARY = {"clock_p": 0.50, "clock_n": 0.30, "data_p": 0.50, "data_n": 0.30,
           "pass_p": 0.70, "pass_n": 0.60, "stack": 0.15}

# The second grid of the cross-branch reading runs the NMOS branches and the
# clock inverter up to 1.08 um, the row's NMOS limit, because its best points
# of the first grid lie at 0.70 on both.
ATTEMPTS = [
    Attempt("cross_branch", "cross_branch", cross_branch,
            ({"pass_p": GRID, "pass_n": GRID, "stack": GRID, "data": (0.15, 0.50), "clock": (0.30, 0.70)},
             {"pass_p": (0.15, 0.30), "pass_n": (0.70, 1.08), "stack": (0.15, 0.30), "data": (0.15, 0.50),
              "clock": (0.70, 1.08)}),
            LIBRARY),
    Attempt("edge_window", "third_reading", lambda sizing: edge_window(sizing, c_element_output),
            ({"pass_p": GRID, "pass_n": GRID, "stack": GRID, "data": (0.30, 0.70), "clock": (0.15, 0.50)},),
            LIBRARY),
    Attempt("edge_window_keeper", "third_reading", lambda sizing: edge_window(sizing, latch_output),
            ({"pass_p": (0.30, 0.70), "pass_n": (0.30, 0.70), "out_p": (0.15, 0.70),
              "out_n": (0.15, 0.70), "keep": (0.15,), "data": (0.70,), "clock": (0.15, 0.50)},),
            {"clock_p": 0.50, "clock_n": 0.30, "data_p": 0.50, "data_n": 0.30, "pass_p": 0.70,
             "pass_n": 0.60, "out_p": 0.30, "out_n": 0.30, "keep": 0.15}),
]
RECORD_NAMES = ("cross_branch", "third_reading")

# devices set by each axis
AXIS_DEVICES = {
    "pass_p": "M3, M4", "pass_n": "M5, M6", "stack": "M9 to M12", "data": "M1, M2",
    "clock": "M7, M8", "out_p": "M9", "out_n": "M10", "keep": "M11, M12",
}


def tag(sizing, slew_ps):
    return "_".join(f"{name}{width:.2f}" for name, width in sorted(sizing.items())) + f"_edge{slew_ps}"


# ---------------------------------------------------------------
# sweep
# ---------------------------------------------------------------

@dataclasses.dataclass
class Run:
    attempt: str
    sizing: dict
    slew_ps: int
    corner: Corner
    result: Result

    @property
    def point(self):
        return (self.attempt, tuple(sorted(self.sizing.items())), self.slew_ps)


def run_point(cell_text, corner, slew_ps, folder, bench_text=None, root=None):
    bench_text = BENCH.read_text() if bench_text is None else bench_text
    output = simulate(folder, deck(bench_text, corner, slew_ps, root), cell_text, root)
    return judge(read_figures(output, folder), folder)


# ---------------------------------------------------------------
# rising edge after row 4T
# ---------------------------------------------------------------

# Table 1 has no capture at a rising edge, and none of its rows joins N1 and
# N2 at one. The check adds a rising CLK edge at 24 ns with D low, after
# row 4T, which must give the state of row 1T again.
NEXT_LEVELS = ("next_n1", "next_n2", "next_q")
NEXT_PRINTED = (1, 1, 0)


def next_edge_deck(bench_text, corner, slew_ps, root=None):
    text = deck(bench_text, corner, slew_ps, root)
    measures = "".join(f"meas tran {level} find v({probe}) at=27.5n\n"
                       for level, probe in zip(NEXT_LEVELS, ("xdut.n1", "xdut.n2", "q")))
    edits = [
        ("{16n+clk_edge} 0)", "{16n+clk_edge} 0  24n 0  {24n+clk_edge} {vdd})"),
        ("tran 4.7p 24n\n", "tran 4.7p 28n\n"),
        ("\nprint row_1 ", f"\n{measures}print row_1 "),
    ]
    for old, new in edits:
        if text.count(old) != 1:
            raise StudyError(f"the bench no longer holds {old.strip()!r} once, so no edge can be added")
        text = text.replace(old, new)
    return text


@dataclasses.dataclass
class NextEdge:
    levels: dict
    misses: dict

    @property
    def met(self):
        return all(miss < BAND_PCT for miss in self.misses.values())


def run_next_edge(cell_text, corner, slew_ps, folder, bench_text=None, root=None):
    bench_text = BENCH.read_text() if bench_text is None else bench_text
    output = simulate(folder, next_edge_deck(bench_text, corner, slew_ps, root), cell_text, root)
    figures = read_figures(output, folder, [*FIGURES, *NEXT_LEVELS])
    levels = {name: figures[name] for name in NEXT_LEVELS}
    misses = {name: miss_pct(levels[name], rail, figures["supply"])
              for name, rail in zip(NEXT_LEVELS, NEXT_PRINTED)}
    return NextEdge(levels, misses)


def sweep(attempts, corners, bench_text, runs=RUNS, slews=SLEWS_PS, jobs=JOBS, root=None, report=print):
    if not 1 <= jobs <= JOBS:
        raise StudyError(f"{jobs} jobs asked for, at most {JOBS} ngspice runs may share the machine")

    tasks = []
    for attempt in attempts:
        for sizing in attempt.sizings():
            cell = attempt.build(sizing)
            for slew_ps in slews:
                for corner in corners:
                    folder = pathlib.Path(runs) / attempt.name / tag(sizing, slew_ps) / corner.name
                    tasks.append((attempt.name, sizing, slew_ps, corner, cell, folder))

    report(f"tally.study.table1: {len(tasks)} runs, {jobs} at a time")
    done = [None] * len(tasks)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_point, cell, corner, slew_ps, folder, bench_text, root): index
                   for index, (_, _, slew_ps, corner, cell, folder) in enumerate(tasks)}
        try:
            for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
                index = futures[future]
                name, sizing, slew_ps, corner, _, _ = tasks[index]
                done[index] = Run(name, sizing, slew_ps, corner, future.result())
                if count % 200 == 0:
                    report(f"  {count} of {len(tasks)} runs")
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return done


# ---------------------------------------------------------------
# points and summary
# ---------------------------------------------------------------

def points(runs, corners):
    """Runs grouped by point, each complete at every corner."""
    grouped = {}
    for run in runs:
        grouped.setdefault(run.point, {})[run.corner.name] = run
    for key, by_corner in grouped.items():
        missing = [corner.name for corner in corners if corner.name not in by_corner]
        if missing:
            raise StudyError(f"point {key} has no run at {', '.join(missing)}")
    return [[by_corner[corner.name] for corner in corners] for by_corner in grouped.values()]


def rank(point):
    """Sort key of a point, best first: rows met, Q rows, then the worst miss."""
    rows = sum(run.result.rows_met for run in point)
    q_rows = sum(run.result.q_rows for run in point)
    worst = max(run.result.worst_pct for run in point)
    first = point[0]
    return (-rows, -q_rows, worst, sum(first.sizing.values()), first.slew_ps, first.point)


def best_point(point_list):
    if not point_list:
        raise StudyError("no points to choose from")
    return min(point_list, key=rank)


def node_spread(runs, level):
    """Points in band, worst level and best level of one level name over runs."""
    misses = [(run.result.misses[level], index) for index, run in enumerate(runs)]
    inside = sum(miss < BAND_PCT for miss, _ in misses)
    worst = runs[max(misses, key=lambda item: (item[0], -item[1]))[1]]
    best = runs[min(misses)[1]]
    return inside, worst.result.figures[level], best.result.figures[level]


def failing_levels(columns):
    """Level names outside the band at some point of some column of runs."""
    return [level for level in LEVELS
            if any(run.result.misses[level] >= BAND_PCT for runs in columns for run in runs)]


# ---------------------------------------------------------------
# CSV and records
# ---------------------------------------------------------------

# The sources D and CLK are left out of the CSV, and levels are kept to
# the millivolt, so the sweep stays a short report.
STORED = [f"{row}_{node}" for row in ROWS for node in ("n1", "n2", "q")]


def write_csv(path, runs, next_checks=()):
    groups = sorted({name for run in runs for name in run.sizing})
    columns = ["attempt", *[f"w_{name}_um" for name in groups], "clk_edge_ps", "corner",
               *STORED, *ROWS, "q_rows", "worst_pct", *NEXT_LEVELS]
    checked = {(check.attempt, tuple(sorted(check.sizing.items())), check.slew_ps, check.corner.name): check.result
               for check in next_checks}
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write("# generated by tally.study.table1 (make study), do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for run in runs:
            figures = run.result.figures
            writer.writerow([
                run.attempt,
                *[f"{run.sizing[name]:.2f}" if name in run.sizing else "" for name in groups],
                run.slew_ps, run.corner.name,
                *[f"{figures[name]:.3f}" for name in STORED],
                *[int(figures[row]) for row in ROWS],
                int(figures["q_rows"]),
                f"{run.result.worst_pct:.2f}",
                *next_levels(checked.get((run.attempt, tuple(sorted(run.sizing.items())), run.slew_ps,
                                          run.corner.name))),
            ])


def next_levels(result):
    if result is None:
        return [""] * len(NEXT_LEVELS)
    return [f"{result.levels[name]:.3f}" for name in NEXT_LEVELS]


TIMES = {"row_1": "1", "row_1t": "1T", "row_2t": "2T", "row_3t": "3T", "row_4t": "4T"}


def simple_table(title, header, rows):
    columns = list(zip(header, *rows))
    widths = [max(len(cell) for cell in column) for column in columns]
    rule = "   " + "  ".join("=" * width for width in widths)

    def line(cells):
        return ("   " + "  ".join(cell.ljust(width) for cell, width in zip(cells, widths))).rstrip()

    lines = [f".. table:: {title}", "", rule, line(header), rule]
    lines += [line(cells) for cells in rows]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def join(items):
    """Record text from paragraphs and tables, paragraphs wrapped at 79 columns."""
    return "\n".join(item if "\n" in item or item.startswith("..") else textwrap.fill(item, 79)
                     for item in items)


def volts(value):
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def describe(sizing):
    return ", ".join(f"{name} {width:.2f}" for name, width in sorted(sizing.items()))


def rows_table(title, point):
    body = []
    for run in point:
        for row in ROWS:
            levels = [volts(run.result.figures[f"{row}_{node}"]) for node in NODES]
            body.append([TIMES[row], run.corner.name, *levels, "yes" if run.result.rows[row] else "no"])
    return simple_table(title, ["time", "corner", "Data", "Clock", "N1", "N2", "Q", "met"], body)


def printed_levels(row):
    return " ".join(str(level) for level in PRINTED[row][2:])


def chosen_points(attempt, point_list):
    """The representative point at 50 ps, where the sweep holds it, and the best point."""
    chosen = [("representative", point) for point in point_list
              if point[0].sizing == attempt.representative and point[0].slew_ps == 50]
    return chosen[:1] + [("best", best_point(point_list))]


def meets_table(point):
    return all(run.result.rows_met == 5 and run.result.q_rows == 5 for run in point)


@dataclasses.dataclass
class NextCheck:
    attempt: str
    label: str
    sizing: dict
    slew_ps: int
    corner: Corner
    result: NextEdge


def check_next_edges(attempts, runs, corners, bench_text, folder=RUNS, jobs=JOBS, root=None):
    """The rising edge after row 4T at the chosen points and at every point that meets Table 1."""
    tasks = []
    for attempt in attempts:
        point_list = points([run for run in runs if run.attempt == attempt.name], corners)
        chosen = chosen_points(attempt, point_list)
        chosen += [("meets Table 1", point) for point in point_list
                   if meets_table(point) and all(point is not other for _, other in chosen)]
        for label, point in chosen:
            sizing, slew_ps = point[0].sizing, point[0].slew_ps
            for corner in corners:
                where = pathlib.Path(folder) / attempt.name / "next_edge" / tag(sizing, slew_ps) / corner.name
                tasks.append((attempt, label, sizing, slew_ps, corner, where))

    checks = {attempt.name: [] for attempt in attempts}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_next_edge, attempt.build(sizing), corner, slew_ps, where, bench_text, root)
                   for attempt, _, sizing, slew_ps, corner, where in tasks]
        for (attempt, label, sizing, slew_ps, corner, _), future in zip(tasks, futures):
            checks[attempt.name].append(NextCheck(attempt.name, label, sizing, slew_ps, corner, future.result()))
    return checks


def attempt_figures(attempt, runs, corners, next_edges=()):
    point_list = points(runs, corners)
    chosen = dict(chosen_points(attempt, point_list))
    representative = [chosen["representative"]] if "representative" in chosen else []
    best = chosen["best"]
    count = len(point_list)

    slews = ", ".join(f"{slew} ps" for slew in sorted({point[0].slew_ps for point in point_list}))
    grid = []
    for number, axes in enumerate(attempt.grids, 1):
        grid += [[str(number), axis, AXIS_DEVICES[axis], ", ".join(f"{width:.2f}" for width in values)]
                 for axis, values in axes.items()]
    grid.append(["all", "CLK edge", "vclk of the bench", slews])
    grids = "grid" if len(attempt.grids) == 1 else f"{len(attempt.grids)} grids"
    text = [f"The sweep of ``{attempt.name}`` covers the {grids} of the following table (widths in um) "
            f"and the representative point, {count} points at each corner.", "",
            simple_table(f"{attempt.name}, grid", ["grid", "axis", "devices", "values"], grid), ""]
    if representative:
        text += [f"The representative point has {describe(attempt.representative)} and a 50 ps CLK edge. "
                 "Its levels (V) are given in the following table.", "",
                 rows_table(f"{attempt.name}, representative point", representative[0]), ""]
    text += [f"The best point has {describe(best[0].sizing)} and a {best[0].slew_ps} ps CLK edge. "
             "It is the point with the most rows met over both corners, then the most Q rows, then the "
             "smallest distance of any node from its printed level. Its levels (V) are given in the "
             "following table.", "",
             rows_table(f"{attempt.name}, best point", best), ""]

    columns = [[point[index] for point in point_list] for index in range(len(corners))]
    counts = []
    for label, test in [*[(TIMES[row], lambda run, row=row: run.result.rows[row]) for row in ROWS],
                        ("Q of all five rows", lambda run: run.result.q_rows == 5),
                        ("all five rows", lambda run: run.result.rows_met == 5)]:
        counts.append([label, *[str(sum(bool(test(run)) for run in runs)) for runs in columns]])
    both = sum(all(run.result.rows_met == 5 and run.result.q_rows == 5 for run in point) for point in point_list)
    text += [f"The number of points that meet each row is given in the following table. {both} of {count} "
             "points meet all five rows, and Q in all of them, at both corners.", "",
             simple_table(f"{attempt.name}, points met of {count}", ["row", *[corner.name for corner in corners]],
                          counts), ""]

    misses = []
    for level in failing_levels(columns):
        row, node = level.rsplit("_", 1)
        cells = [TIMES[row], node.upper() if node in ("n1", "n2", "q") else node.capitalize(),
                 str(PRINTED[row][NODES.index(node)])]
        for runs in columns:
            inside, worst, best = node_spread(runs, level)
            cells += [str(inside), volts(worst), volts(best)]
        misses.append(cells)
    if misses:
        header = ["row", "node", "printed"]
        for corner in corners:
            header += [f"in band {corner.process}", f"worst {corner.process}", f"best {corner.process}"]
        text += ["Every node that leaves the band of 10 % of VDD at some point is listed in the following "
                 "table, with the number of points at which it lies in the band and its worst and best "
                 "level (V) over the sweep.", "",
                 simple_table(f"{attempt.name}, nodes out of band", header, misses), ""]

    if next_edges:
        body = [[check.label, check.corner.name, *[volts(check.result.levels[name]) for name in NEXT_LEVELS],
                 "yes" if check.result.met else "no"]
                for check in next_edges if check.label in ("representative", "best")]
        text += ["Table 1 has no capture at a rising edge. A rising CLK edge at 24 ns with D low, after "
                 "row 4T, must give the state of row 1T again (N1 1, N2 1, Q 0), read at 27.5 ns. Its "
                 "levels (V) at the representative and the best point are given in the following table.", "",
                 simple_table(f"{attempt.name}, rising edge after row 4T",
                              ["point", "corner", "N1", "N2", "Q", "met"], body), ""]
        others = [check for check in next_edges if meets_table(
            [run for run in runs if (run.sizing, run.slew_ps) == (check.sizing, check.slew_ps)])]
        if others:
            groups = {}
            for check in others:
                groups.setdefault((tuple(sorted(check.sizing.items())), check.slew_ps), []).append(check)
            passed = sum(all(check.result.met for check in group) for group in groups.values())
            spread = {name: [check.result.levels[name] for check in others] for name in NEXT_LEVELS}
            text += [f"The edge was also run at every point that meets all five rows and Q at both corners "
                     f"({len(groups)} point{'' if len(groups) == 1 else 's'}). {passed} of them give row 1T again at "
                     f"both corners. Over these points N2 lies between {volts(min(spread['next_n2']))} and "
                     f"{volts(max(spread['next_n2']))} V and Q between {volts(min(spread['next_q']))} and "
                     f"{volts(max(spread['next_q']))} V after the edge. The levels of each are in the CSV "
                     "(next_n1, next_n2, next_q).", ""]
    return join(text)


MARK_START = ".. figures written by tally.study.table1"
MARK_END = ".. end of figures"


def record_figures(record, attempts, runs, corners, version, next_edges=None):
    csv_name = f"{record}.csv"
    next_edges = next_edges or {}
    total = len(runs) + sum(len(next_edges.get(attempt.name, ())) for attempt in attempts)
    text = [MARK_START, "",
            f"The figures below were written by ``tally.study.table1`` in ``make study`` "
            f"with ngspice-{version}, {total} runs at the corners {' and '.join(corner.name for corner in corners)}. "
            f"The full sweep is in ``doc/table1/{csv_name}``.", ""]
    for attempt in attempts:
        text.append(attempt_figures(attempt, [run for run in runs if run.attempt == attempt.name], corners,
                                    next_edges.get(attempt.name, ())))
    text.append(MARK_END)
    return join(text) + "\n"


def replace_figures(path, figures):
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no record to write the figures into")
    text = path.read_text()
    start, end = text.find(MARK_START), text.find(MARK_END)
    if start < 0 or end < start:
        raise StudyError(f"{path}: no figure markers")
    path.write_text(text[:start] + figures + text[end + len(MARK_END) + 1:])


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise StudyError("ngspice is not on PATH")
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if match is None:
        raise StudyError("ngspice -v printed no version")
    return match.group(1)


# ---------------------------------------------------------------
# command line
# ---------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="tally.study.table1",
                                     description="Table 1 sweeps of schematic readings of lt_detff_1")
    parser.add_argument("--record", action="append", choices=RECORD_NAMES,
                        help="record to run (default: every record)")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"parallel ngspice runs, at most {JOBS}")
    options = parser.parse_args(argv)

    start = time.time()
    try:
        corners = read_corners(LIMITS)
        version = ngspice_version()
        bench_text = BENCH.read_text()
        records = options.record or list(RECORD_NAMES)
        attempts = [attempt for attempt in ATTEMPTS if attempt.record in records]
        runs = sweep(attempts, corners, bench_text, jobs=options.jobs)
        next_edges = check_next_edges(attempts, runs, corners, bench_text)

        for record in records:
            chosen = [attempt for attempt in attempts if attempt.record == record]
            record_runs = [run for run in runs if run.attempt in {attempt.name for attempt in chosen}]
            checks = [check for attempt in chosen for check in next_edges[attempt.name]]
            write_csv(RECORDS / f"{record}.csv", record_runs, checks)
            figures = record_figures(record, chosen, record_runs, corners, version, next_edges)
            replace_figures(RECORDS / f"{record}.rst", figures)
            print(figures)
    except StudyError as error:
        print(f"tally.study.table1: {error}", file=sys.stderr)
        return 1

    children = os.times()
    count = len(runs) + sum(len(checks) for checks in next_edges.values())
    print(f"tally.study.table1: {count} runs, wall {time.time() - start:.0f} s, "
          f"CPU {children.children_user + children.children_system:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
