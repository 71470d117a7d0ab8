# ---------------------------------------------------------------
# resetcheck.py  RESET_B setup and hold against the Liberty
# ---------------------------------------------------------------

import argparse
import dataclasses
import itertools
import math
import os
import pathlib
import shutil
import sys
import time

from tally import libread
from tally.char import decks, run
from tally.char.crosscheck import (CONSTRAINT_AXES, CONSTRAINT_TYPES, DELAY_AXES, DELAY_TABLES, SENSES, Entry,
                                   group_named, timing)
from tally.char.search import CharError, miss_pct
from tally.libread import LibertyError, one, text
from tally.spice import Session, SpiceError, measures, number, read_corners

ROOT = pathlib.Path(__file__).resolve().parents[1]

EDGE_TYPES = ("rising_edge", "falling_edge")

# judge times after the event edge and after RESET_B's return ramp, in s
JUDGE_DELAY = 2.4e-9
SETTLED_DELAY = 1.0e-9

# RESET_B's return ramp starts this long after the first judge, and no
# RESET_B ramp of the event may come closer than this to a reading
GAP = 10e-12

# every case is judged at this load, and at the search load as well
SMALL_LOAD_PF = 0.001

# clock edges of a steady history, the event edge included, and the time
# before the first of them
STEADY_EDGES = 3
LEAD = 0.2e-9


class ResetError(Exception):
    pass


# ---------------------------------------------------------------
# Liberty
# ---------------------------------------------------------------

ENTRIES = tuple(Entry(timing_type, sense, "reset") for timing_type in CONSTRAINT_TYPES for sense in SENSES)


@dataclasses.dataclass(frozen=True)
class Sheet:
    """RESET_B's constraint tables by entry, and Q's slowest delay and slew in ns by clock slew."""
    constraints: dict
    delays: dict


def same(first, second):
    return math.isclose(first, second, rel_tol=1e-6, abs_tol=1e-9)


def place(values, wanted):
    for index, value in enumerate(values):
        if same(value, wanted):
            return index
    return None


def read_sheet(path, cell, roles, slews, load, vdd):
    """The RESET_B constraints of cell and Q's delays at the search load, from the Liberty at path."""
    try:
        return sheet_of(libread.read(path), pathlib.Path(path).name, cell, roles, slews, load, vdd)
    except LibertyError as error:
        raise ResetError(str(error)) from None


def sheet_of(library, where, cell, roles, slews, load, vdd):
    unit = one(library, "time_unit", where).replace(" ", "").lower()
    if unit != "1ns":
        raise ResetError(f"{where}: time_unit is {unit}, only 1ns is read")
    nominal = one(library, "nom_voltage", where)
    try:
        nominal = float(nominal)
    except ValueError:
        raise ResetError(f"{where}: nom_voltage {nominal!r} is not a number") from None
    if not math.isfinite(nominal) or abs(nominal - vdd) > 1e-6:
        raise ResetError(f"{where}: nom_voltage {nominal:g} V, the corner runs at {vdd:g} V")
    known = libread.templates(library)
    body = group_named(library, "cell", cell, where)
    where = f"{where} {cell}"
    reset, clock, output = roles["reset"], roles["clock"], roles["output"]

    # RESET_B: a scalar, or a table on the constraint grid
    pin = group_named(body, "pin", reset, where)
    constraints = {}
    for entry in ENTRIES:
        group = timing(pin, entry.timing_type, clock, f"{where} pin {reset}")
        label = f"{where} {reset} {entry.timing_type} {entry.sense}"
        found = libread.table(group, entry.sense, CONSTRAINT_AXES, known, f"{where} {reset} {entry.timing_type}")
        if not found.scalar and (len(found.index_1) != len(slews) or len(found.index_2) != len(slews)
                                 or not all(map(same, found.index_1, slews))
                                 or not all(map(same, found.index_2, slews))):
            raise ResetError(f"{label}: a table on {', '.join(map(number, found.index_1))} x "
                             f"{', '.join(map(number, found.index_2))} ns, neither a scalar nor a table on "
                             f"the constraint slews {', '.join(map(number, slews))} ns")
        values = [value for row in found.values for value in row]
        if not all(map(math.isfinite, values)):
            raise ResetError(f"{label}: holds {values}")
        constraints[entry] = found

    # Q at the search load, for the half period of the searches
    pin = group_named(body, "pin", output, where)
    tables = []
    for edge_type in EDGE_TYPES:
        group = timing(pin, edge_type, clock, f"{where} pin {output}")
        tables += [(name, libread.table(group, name, DELAY_AXES, known, f"{where} {output} {edge_type}"))
                   for name in DELAY_TABLES]
    delays = {}
    for slew in slews:
        found = {}
        for name, table in tables:
            row, column = place(table.index_1, slew), place(table.index_2, load)
            if table.scalar or row is None or column is None:
                raise ResetError(f"{where} {output} {name}: no entry at CLK slew {number(slew)} ns "
                                 f"and load {number(load)} pF")
            found.setdefault(name, []).append(table.at(row, column))
        slowest = max(found["cell_rise"] + found["cell_fall"])
        slew_out = max(found["rise_transition"] + found["fall_transition"])
        if not slowest > 0 or not slew_out > 0:
            raise ResetError(f"{where} {output}: delay {slowest} ns, slew {slew_out} ns at CLK slew {number(slew)} ns")
        delays[slew] = (slowest, slew_out)
    return Sheet(constraints, delays)


# ---------------------------------------------------------------
# cases
# ---------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Case:
    entry: Entry
    reset_slew: float
    clock_slew: float
    load: float
    limit: float

    @property
    def label(self):
        return (f"{self.entry.timing_type:<13} {self.entry.sense:<15} RESET_B {number(self.reset_slew):<6} "
                f"CLK {number(self.clock_slew):<6} ns  {self.load * 1e3:>4g} fF  L {self.limit:7.4f} ns")


def search_load(roles, grid):
    """Load on Q in pF of the characteriser's setup and hold searches."""
    loads = run.cell_loads(roles, grid)
    return loads[run.search_index(roles, len(loads))]


def case_loads(roles, grid):
    """1 fF and the search load, each once, in pF."""
    return tuple(sorted({SMALL_LOAD_PF, search_load(roles, grid)}))


def plan(sheet, slews, loads):
    """Every case: each entry at each slew pair and load, a table entry at its own pair, a scalar at every pair."""
    cases = []
    for entry in ENTRIES:
        table = sheet.constraints[entry]
        for (row, reset_slew), (column, clock_slew) in itertools.product(enumerate(slews), repeat=2):
            limit = table.at(0) if table.scalar else table.at(row, column)
            cases += [Case(entry, reset_slew, clock_slew, load, limit) for load in loads]
    return cases


def histories(kind, roles):
    """Histories a case runs after: the characteriser's own for a setup, steady for a hold."""
    return tuple(roles[run.HISTORIES_KEY]) if kind == "setup" else ("steady",)


# ---------------------------------------------------------------
# decks
# ---------------------------------------------------------------

@dataclasses.dataclass
class Deck:
    text: str
    waves: str
    stop: float
    before: float
    judges: tuple
    span: tuple
    largest: float
    print_step: float
    mark_names: list


def ramp_points(edges, ramp, start):
    """PWL points of a 0/VDD wave; edges are (50 % time, parameter shift, new level parameter)."""
    points = [f"0 '{start}'"]
    level = start
    for at, shift, new in edges:
        points += [f"{decks.time_text(at - ramp / 2, shift)} '{level}'",
                   f"{decks.time_text(at + ramp / 2, shift)} '{new}'"]
        level = new
    return "pwl(" + " ".join(points) + ")"


def nodeset(roles, output):
    """The cell at rest holding the level "stored": both storage nodes at its inverse, the store node and Q at it."""
    levels = [(f"xdut.{roles['high_node'].lower()}", "vdd-stored"), (f"xdut.{roles['low_node'].lower()}", "vdd-stored")]
    if "store_node" in roles:
        levels.append((f"xdut.{roles['store_node'].lower()}", "stored"))
    levels.append((output, "stored"))
    return ".nodeset " + " ".join(f"v({node})={{{level}}}" for node, level in levels)


def reset_deck(kind, history, cell, roles, netlist_text, header_text, sheet, reset_slew, clock_slew, offsets,
               step_ps):
    """One event edge after history; the entry's levels, RESET_B's offset off_reset and the load are parameters.

    A setup moves RESET_B off_reset before the event edge, a hold
    off_reset after it. offsets are the values in s that the deck will run.
    """
    order = decks.ports(netlist_text, cell)
    decks.check_ports(order, cell, roles)
    nets = {port: port.lower() for port in order}
    net_clock, net_reset, net_data = (nets[roles[role]] for role in ("clock", "reset", "data"))
    net_output, net_inverse = nets[roles["output"]], nets[roles["inverse"]]

    # the half period of the characteriser's searches
    slowest, slew_out = sheet.delays[clock_slew]
    reach = run.search_bracket(kind, reset_slew, slowest, run.setup_reach(roles, "reset"))[1]
    half = decks.search_half_period(reset_slew, clock_slew, reach * 1e-9, (slowest + 1.5 * slew_out) * 1e-9)
    reset_ramp = decks.full_ramp(reset_slew) * 1e-9
    clock_ramp = decks.full_ramp(clock_slew) * 1e-9

    # The operating point already holds the old state, so a steady history
    # starts its first edge right away and only the edges that follow are a
    # half period apart.
    if history == "idle":
        lead, count = half, 1
    elif history == "steady":
        lead, count = LEAD + clock_ramp, STEADY_EDGES
    else:
        raise ResetError(f"no history {history!r}")
    clock_edges = [(lead + index * half, "", ("clock_to", "clock_from")[index % 2]) for index in range(count)]
    edge = clock_edges[-1][0]
    first = edge + JUDGE_DELAY

    # RESET_B's event ramp starts after the reading of Q before the edge. Its
    # return ramp starts after the first judge and after the event ramp of
    # every case of the deck, which a long hold can push past that judge.
    if kind == "setup":
        before = edge - half / 2
        span = (min(offsets), half / 2 - reset_ramp / 2 - GAP)
        latest = edge - min(offsets) + reset_ramp / 2
    elif kind == "hold":
        taken = edge - half / 2
        before = taken - reset_ramp / 2 - GAP
        span = (reset_ramp - half / 2 + GAP, max(offsets))
        latest = edge + max(offsets) + reset_ramp / 2
    else:
        raise ResetError(f"unknown constraint {kind!r}")
    back = max(first, latest) + GAP + reset_ramp / 2
    second = back + reset_ramp / 2 + SETTLED_DELAY
    if kind == "setup":
        reset_edges = [(edge, "-off_reset", "reset_to"), (back, "", "reset_from")]
    else:
        reset_edges = [(taken, "", "reset_to"), (edge, "+off_reset", "reset_from"), (back, "", "reset_to")]
    stop = float(number(second + 2 * decks.STOP_MARGIN))

    waves = [f"vclk {net_clock} 0 {ramp_points(clock_edges, clock_ramp, 'clock_from')}",
             f"vrst {net_reset} 0 {ramp_points(reset_edges, reset_ramp, 'reset_from')}"]
    mark_names = [f"mark_{index + 1}" for index in range(decks.MARK_LIMIT)]
    parked = " ".join(f"{name}={at:.6e}" for name, at in zip(mark_names, decks.parked(stop, decks.MARK_LIMIT)))
    lines = [
        f"* RESET_B {kind} of {cell} after {history}, RESET_B slew {number(reset_slew)} ns, "
        f"CLK slew {number(clock_slew)} ns",
        header_text.rstrip(),
        netlist_text.rstrip(),
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"xdut {' '.join(nets[port] for port in order)} {cell}",
        ".param off_reset=0 clock_from=0 clock_to=0 reset_from=0 reset_to=0 stored=0 output_load=1e-15",
        f".param {parked}",
        *waves,
        decks.mark_source([f"'{name}'" for name in mark_names]),
        f"vdat {net_data} 0 {{vdd}}",
        f"cload {net_output} 0 {{output_load}}",
        f"cinverse {net_inverse} 0 {{output_load}}",
        nodeset(roles, net_output),
        decks.transient(step_ps, roles["search_step_ps"], stop),
        ".end",
    ]
    return Deck("\n".join(lines) + "\n", "\n".join(waves), stop, before, (first, second), span,
                roles["search_step_ps"] * 1e-12, step_ps * 1e-12, mark_names)


def levels(entry, vdd):
    """Levels in V of CLK and RESET_B before and after their edges, and of the state the nodeset holds."""
    return {
        "clock_from": (1 - entry.clock_level) * vdd,
        "clock_to": entry.clock_level * vdd,
        "reset_from": (1 - entry.value) * vdd,
        "reset_to": entry.value * vdd,
        "stored": (1 - entry.value) * vdd,
    }


def run_commands(deck, case, vdd, roles):
    """alterparam, marks, run and readings of one case on its deck."""
    offset = float(f"{case.limit * 1e-9:.6e}")
    low, high = deck.span
    if not low <= offset <= high:
        raise ResetError(f"{case.label}: L lies outside {low * 1e9:.4f} to {high * 1e9:.4f} ns, where RESET_B's "
                         f"ramp would meet the edge before or the reading of Q before the event")
    values = {"off_reset": offset, **levels(case.entry, vdd), "output_load": case.load * 1e-12}
    commands = [f"alterparam {name}={value:.6e}" for name, value in values.items()]

    # RESET_B's corners move with L, so every run places the marks anew
    breaks = decks.corners(deck.waves, {"off_reset": offset})
    marks = decks.mark_times(breaks, deck.largest, deck.print_step, deck.stop)
    marks += decks.parked(deck.stop, len(deck.mark_names) - len(marks))
    commands += [f"alterparam {name}={at:.6e}" for name, at in zip(deck.mark_names, marks)]

    output, inverse = roles["output"].lower(), roles["inverse"].lower()
    commands += ["reset", "run", f"meas tran before_q find v({output}) at={deck.before:.6e}"]
    for index, at in enumerate(deck.judges):
        commands += [f"meas tran judge{index + 1}_q find v({output}) at={at:.6e}",
                     f"meas tran judge{index + 1}_qn find v({inverse}) at={at:.6e}"]
    return commands


READINGS = ("before_q", "judge1_q", "judge1_qn", "judge2_q", "judge2_qn")


def verdict(values, case, history, vdd, band_pct):
    """The misses of one run, or an error where Q was not at its old level before the event."""
    value = case.entry.value
    before = values["before_q"]
    if miss_pct(before, 1 - value, vdd) >= band_pct:
        raise ResetError(f"{case.label}: Q is {before:.3f} V before the event after {history}, not at "
                         f"{1 - value}, so the history was not reached")
    misses = []
    for index in (1, 2):
        for name, rail in (("Q", value), ("Q_N", 1 - value)):
            level = values[f"judge{index}_{name.replace('_', '').lower()}"]
            if miss_pct(level, rail, vdd) >= band_pct:
                misses.append(f"{name} {level:.3f} V at judge {index}")
    return misses


# ---------------------------------------------------------------
# runs
# ---------------------------------------------------------------

@dataclasses.dataclass
class Outcome:
    case: Case
    misses: dict

    @property
    def held(self):
        return not self.misses

    @property
    def line(self):
        if self.held:
            return f"{self.case.label}  held"
        found = "; ".join(f"after {history}: {', '.join(misses)}" for history, misses in self.misses.items())
        return f"{self.case.label}  MISSED {found}"


def check(cases, cell, roles, netlist_text, header_text, sheet, vdd, grid, folder):
    """Run every case after each of its histories, one ngspice process for each deck."""
    found = {case: {} for case in cases}
    shapes = {}
    for case in cases:
        for history in histories(case.entry.kind, roles):
            shapes.setdefault((case.entry.kind, history, case.reset_slew, case.clock_slew), []).append(case)

    runs, cpu = 0, 0.0
    folder = pathlib.Path(folder)
    for (kind, history, reset_slew, clock_slew), members in shapes.items():
        offsets = [float(f"{case.limit * 1e-9:.6e}") for case in members]
        deck = reset_deck(kind, history, cell, roles, netlist_text, header_text, sheet, reset_slew, clock_slew,
                          offsets, grid.step_ps)
        tag = f"{kind}_{history}_{grid.slews.index(reset_slew)}_{grid.slews.index(clock_slew)}"
        session = Session(folder / tag, deck.text)
        with session:
            for case in members:
                output = session.send(run_commands(deck, case, vdd, roles))
                values = measures(output, READINGS, f"{folder / tag}: {case.label}")
                misses = verdict(values, case, history, vdd, grid.band_pct)
                if misses:
                    found[case][history] = misses
        runs += session.runs
        cpu += session.cpu_s
    return [Outcome(case, found[case]) for case in cases], runs, cpu


# ---------------------------------------------------------------
# command line
# ---------------------------------------------------------------

def read_text(path, what):
    if not path:
        raise ResetError(f"no {what} given")
    try:
        return pathlib.Path(path).read_text()
    except (FileNotFoundError, IsADirectoryError):
        raise ResetError(f"{path}: no {what}") from None


def supply(given, corner):
    if given:
        try:
            return float(given)
        except ValueError:
            raise ResetError(f"supply {given!r} is not a number") from None
    return read_corners(names=(corner,))[0].vdd


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tally.resetcheck")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--liberty", help="lib/lt_CORNER.lib by default")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--config", default=str(run.CONFIG))
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        if not args.corner:
            raise ResetError("no corner given")
        liberty = args.liberty or ROOT / "lib" / f"lt_{args.corner}.lib"
        folder = pathlib.Path(args.folder or ROOT / "build" / "resetcheck" / args.corner / args.cell) / "resetcheck"
        grid, cells = run.read_config(args.config)
        roles = cells.get(args.cell)
        if roles is None:
            raise ResetError(f"{args.config}: no entry for {args.cell}")
        lost = [role for role in ("reset", "inverse") if role not in roles]
        if roles["kind"] != "det" or lost:
            raise ResetError(f"{args.cell} is no flip-flop with RESET_B and Q_N")
        vdd = supply(args.vdd, args.corner)
        sheet = read_sheet(liberty, args.cell, roles, grid.constraint_slews, search_load(roles, grid), vdd)
        netlist_text = read_text(args.netlist, "netlist")
        decks.ports(netlist_text, args.cell, str(args.netlist))
        header_text = read_text(args.header, "model header")
        cases = plan(sheet, grid.constraint_slews, case_loads(roles, grid))
        if folder.exists():
            shutil.rmtree(folder)
        outcomes, runs, cpu = check(cases, args.cell, roles, netlist_text, header_text, sheet, vdd, grid, folder)
    except (ResetError, CharError, SpiceError) as error:
        print(f"resetcheck: {error}", file=sys.stderr)
        return 1

    for outcome in outcomes:
        print(outcome.line)
    print(f"resetcheck {args.cell} {args.corner}: {liberty} against {args.netlist}, {runs} ngspice runs, "
          f"{cpu:.1f} CPU-s, {time.monotonic() - start:.1f} s")
    for name, load in figure_loads(outcomes):
        chosen = [outcome for outcome in outcomes if outcome.case.load == load]
        print(f"held{name} = {sum(outcome.held for outcome in chosen)}")
        print(f"cases{name} = {len(chosen)}")
    return 0


def figure_loads(outcomes):
    """Suffix of the figures of each load: none at 1 fF, the issue's own load, and _search_load at the other."""
    loads = sorted({outcome.case.load for outcome in outcomes})
    if SMALL_LOAD_PF not in loads or len(loads) > 2:
        raise ResetError(f"cases at {', '.join(f'{load * 1e3:g}' for load in loads)} fF")
    return [("" if load == SMALL_LOAD_PF else "_search_load", load) for load in loads]


if __name__ == "__main__":
    sys.exit(main())
