# ---------------------------------------------------------------
# crosscheck.py  second simulation of every characterised cell
# ---------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import itertools
import math
import os
import pathlib
import re
import shutil
import sys
import time

from tally import libread
from tally.char import decks, run
from tally.char.search import CharError, Look, judge, miss_pct
from tally.libread import one, table, templates, text
from tally.spice import Session, SpiceError, batch, header, measures, read_corners

# resolution of the searches in tally.char is widened by this much
MARGIN_NS = 0.002
FLOOR_NS = 0.0005

ENERGY_PCT = 8.0
ENERGY_FLOOR_PJ = 5e-5

# quiet current is averaged over this long before a window
QUIET_NS = 0.5

# A compared energy may move by this part of its tolerance over the second
# half of its window. Floating nodes charge in subthreshold after some edges,
# so the supply current falls roughly as 1/t and never settles to leakage.
SETTLED_PART = 0.25

# The pin charge is taken here over the whole window after the edge, and by
# the characteriser only to 50 ps past the ramp. On lt_clkdrv_4 the two came
# within 0.6 % at tt and 4 % at ss, at every point that was run.
CAP_PCT = 10.0

# Each state is solved here from a deck of its own, with its levels read
# from the when string and a nodeset on every storage node and output. On
# every cell at both corners that came within 0.001 % of the Liberty. 5 % is
# far above that and far below a factor of 2 (50 or 100 % off) or a lost
# factor of 1e12.
LEAK_PCT = 5.0

CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")
SENSES = ("rise_constraint", "fall_constraint")
ARC_TYPES = {1: "rising_edge", 0: "falling_edge"}
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

CONSTRAINT_AXES = ("constrained_pin_transition", "related_pin_transition")
DELAY_AXES = ("input_net_transition", "total_output_net_capacitance")
ENERGY_AXES = ("input_transition_time", "total_output_net_capacitance")


# ---------------------------------------------------------------
# Liberty
# ---------------------------------------------------------------

@dataclasses.dataclass
class Sheet:
    """The figures of one DET cell that the crosscheck compares or needs."""
    vdd: float
    constraints: dict
    delays: dict
    clock_energy: dict
    data_energy: dict
    output_energy: dict
    reset_constraints: dict = dataclasses.field(default_factory=dict)
    inverse_delays: dict = dataclasses.field(default_factory=dict)
    reset_energy: dict = dataclasses.field(default_factory=dict)
    inverse_energy: dict = dataclasses.field(default_factory=dict)
    leakage: "Leakage" = None


@dataclasses.dataclass
class BufferSheet:
    """The figures of one buffer: tables by name, X's energy by edge, A's capacitances."""
    vdd: float
    delays: dict
    energy: dict
    caps: dict
    leakage: "Leakage"


@dataclasses.dataclass(frozen=True)
class Leakage:
    """Leakage in pW by state, each state a tuple of levels in the order of pins."""
    pins: tuple
    states: dict
    cell: float


def group_named(parent, kind, name, where):
    found = [group for group in parent.get_groups(kind) if group.args and text(group.args[0]) == name]
    if len(found) != 1:
        raise CharError(f"{where}: {len(found)} {kind} ({name}) groups")
    return found[0]


def timing(pin, timing_type, clock, where):
    found = [group for group in pin.get_groups("timing")
             if group.get_attributes("timing_type") and text(group["timing_type"]) == timing_type]
    if len(found) != 1:
        raise CharError(f"{where}: {len(found)} timing groups of type {timing_type}")
    related = one(found[0], "related_pin", f"{where} {timing_type}")
    if related != clock:
        raise CharError(f"{where} {timing_type}: related pin {related}, expected {clock}")
    return found[0]


def energy(pin, known, axes, where, related=None):
    groups = pin.get_groups("internal_power")
    if related is not None:
        groups = [group for group in groups if group.get_attributes("related_pin")
                  and text(group["related_pin"]) == related]
    if len(groups) != 1:
        raise CharError(f"{where}: {len(groups)} internal_power groups")
    return {edge: table(groups[0], f"{edge}_power", axes, known, f"{where} internal_power")
            for edge in ("rise", "fall")}


def unit(library, key, expected, where):
    value = one(library, key, where).replace(" ", "").lower()
    if value != expected:
        raise CharError(f"{where}: {key} is {value}, only {expected} is read")


def number_of(group, key, where):
    value = one(group, key, where)
    try:
        found = float(value)
    except ValueError:
        raise CharError(f"{where}: {key} {value!r} is not a number") from None
    if not math.isfinite(found):
        raise CharError(f"{where}: {key} is {value}")
    return found


def state_of(when, pins, where):
    """Levels of pins in a when string such as "!CLK&D&Q", which names every pin once."""
    levels = {}
    for term in when.split("&"):
        term = term.strip()
        name = term[1:] if term.startswith("!") else term
        if name not in pins or name in levels:
            raise CharError(f'{where}: when "{when}" is not one level of each of {", ".join(pins)}')
        levels[name] = 0 if term.startswith("!") else 1
    if len(levels) != len(pins):
        raise CharError(f'{where}: when "{when}" leaves out {", ".join(pin for pin in pins if pin not in levels)}')
    return tuple(levels[name] for name in pins)


def leakage_of(body, pins, where):
    """cell_leakage_power and one leakage_power group for every state of pins."""
    cell = number_of(body, "cell_leakage_power", where)
    groups = body.get_groups("leakage_power")
    if not groups:
        raise CharError(f"{where}: no leakage_power groups")
    states = {}
    for group in groups:
        state = state_of(one(group, "when", f"{where} leakage_power"), pins, f"{where} leakage_power")
        if state in states:
            raise CharError(f"{where}: two leakage_power groups of state {label_of(state, pins)}")
        states[state] = number_of(group, "value", f"{where} leakage_power {label_of(state, pins)}")
    missing = [state for state in itertools.product((0, 1), repeat=len(pins)) if state not in states]
    if missing:
        raise CharError(f"{where}: no leakage_power of state {label_of(missing[0], pins)}")
    return Leakage(tuple(pins), {state: states[state] for state in sorted(states)}, cell)


def label_of(state, pins):
    return "&".join(name if level else f"!{name}" for name, level in zip(pins, state))


def read_liberty(path, cell, roles):
    try:
        library = libread.read(path)
        if roles.get("kind") == "buffer":
            return buffer_sheet_of(library, pathlib.Path(path), cell, roles)
        return sheet_of(library, pathlib.Path(path), cell, roles)
    except libread.LibertyError as error:
        raise CharError(str(error)) from None


def library_of(library, where):
    """Supply of a library whose units are the ones read here."""
    unit(library, "time_unit", "1ns", where)
    unit(library, "voltage_unit", "1v", where)
    unit(library, "leakage_power_unit", "1pw", where)
    load_unit = library.get_attributes("capacitive_load_unit")
    if len(load_unit) != 1 or [text(item).lower() for item in load_unit[0]] != ["1", "pf"]:
        raise CharError(f"{where}: capacitive_load_unit is not (1, pf)")
    try:
        return float(one(library, "nom_voltage", where))
    except ValueError:
        raise CharError(f"{where}: nom_voltage is not a number") from None


def sheet_of(library, path, cell, roles):
    where = path.name
    vdd = library_of(library, where)
    known = templates(library)
    body = group_named(library, "cell", cell, where)
    clock_name, data_name, output_name = roles["clock"], roles["data"], roles["output"]
    reset_name, inverse_name = roles.get("reset"), roles.get("inverse")
    where = f"{where} {cell}"
    names = [name for name in (clock_name, data_name, output_name, reset_name, inverse_name) if name]
    pins = {name: group_named(body, "pin", name, where) for name in names}

    def constraint_tables(pin_name):
        found = {}
        for timing_type in CONSTRAINT_TYPES:
            group = timing(pins[pin_name], timing_type, clock_name, f"{where} pin {pin_name}")
            for sense in SENSES:
                found[(timing_type, sense)] = table(group, sense, CONSTRAINT_AXES, known,
                                                    f"{where} {pin_name} {timing_type}")
        return found

    def delay_tables(pin_name):
        found = {}
        for level, timing_type in ARC_TYPES.items():
            group = timing(pins[pin_name], timing_type, clock_name, f"{where} pin {pin_name}")
            for name in DELAY_TABLES:
                found[(level, name)] = table(group, name, DELAY_AXES, known, f"{where} {pin_name} {timing_type}")
        return found

    state_pins = [name for name in (clock_name, data_name, reset_name, output_name) if name]
    sheet = Sheet(
        vdd=vdd,
        constraints=constraint_tables(data_name),
        delays=delay_tables(output_name),
        clock_energy=energy(pins[clock_name], known, ENERGY_AXES[:1], f"{where} pin {clock_name}"),
        data_energy=energy(pins[data_name], known, ENERGY_AXES[:1], f"{where} pin {data_name}"),
        output_energy=energy(pins[output_name], known, ENERGY_AXES, f"{where} pin {output_name}",
                             related=clock_name),
        leakage=leakage_of(body, state_pins, where),
    )
    if reset_name:
        sheet.reset_constraints = constraint_tables(reset_name)
        grid_of_d = sheet.constraints[(CONSTRAINT_TYPES[0], SENSES[0])]
        off = [key for key, found in sheet.reset_constraints.items()
               if (found.index_1, found.index_2) != (grid_of_d.index_1, grid_of_d.index_2)]
        if off:
            raise CharError(f"{where} pin {reset_name}: {' '.join(off[0])} is not on the slews "
                            f"of {data_name}'s tables")
        sheet.reset_energy = energy(pins[reset_name], known, ENERGY_AXES[:1], f"{where} pin {reset_name}")
    if inverse_name:
        sheet.inverse_delays = delay_tables(inverse_name)
        sheet.inverse_energy = energy(pins[inverse_name], known, ENERGY_AXES, f"{where} pin {inverse_name}",
                                      related=clock_name)
    return sheet


def buffer_sheet_of(library, path, cell, roles):
    where = path.name
    vdd = library_of(library, where)
    known = templates(library)
    body = group_named(library, "cell", cell, where)
    where = f"{where} {cell}"
    source, output = roles["input"], roles["output"]
    pin_in = group_named(body, "pin", source, where)
    pin_out = group_named(body, "pin", output, where)
    arc = timing(pin_out, "combinational", source, f"{where} pin {output}")
    caps = {key: number_of(pin_in, key, f"{where} pin {source}")
            for key in ("capacitance", "rise_capacitance", "fall_capacitance")}
    return BufferSheet(
        vdd=vdd,
        delays={name: table(arc, name, DELAY_AXES, known, f"{where} {output} combinational")
                for name in DELAY_TABLES},
        energy=energy(pin_out, known, ENERGY_AXES, f"{where} pin {output}", related=source),
        caps=caps,
        leakage=leakage_of(body, [source], where),
    )


# ---------------------------------------------------------------
# figures taken from the Liberty
# ---------------------------------------------------------------

def slowest(sheet, column, load=-1):
    """Largest CLK to Q delay of both arcs at clock slew index column and load index load."""
    return max(sheet.delays[(level, name)].at(column, load) for level in (0, 1)
               for name in ("cell_rise", "cell_fall"))


def floor(sheet, level, column):
    """Slower of CLK to Q and CLK to Q_N of one clock edge at clock slew index column and the largest load."""
    return max(tables[(level, name)].at(column, -1) for tables in (sheet.delays, sheet.inverse_delays) if tables
               for name in ("cell_rise", "cell_fall"))


def settle(sheet, column, load=-1):
    """Time in ns for Q to settle at load index load, as tally.char.run allows for it."""
    slew = max(sheet.delays[(level, name)].at(column, load) for level in (0, 1)
               for name in ("rise_transition", "fall_transition"))
    return slowest(sheet, column, load) + 1.5 * slew


def bracket(kind, sheet, data_slew, column, setup_reach=run.SETUP_REACH_NS, load=-1):
    """The far end of tally.char's search bracket in ns, for a search at load index load."""
    return run.search_bracket(kind, data_slew, slowest(sheet, column, load), setup_reach)[1]


def tolerance(kind, sheet, data_slew, column, steps, guard_ps, load=-1, setup_reach=run.SETUP_REACH_NS):
    """One search step, the characteriser's guard and a margin, in ns, for a search at load index load."""
    return (run.resolution(kind, data_slew, slowest(sheet, column, load), steps, setup_reach)
            + guard_ps * 1e-3 + MARGIN_NS)


def search_setting(sheet, roles):
    """Load index of tally.char's searches and whether hold carries the CLK to Q floor, from the cell's entry."""
    return run.search_index(roles, len(sheet.delays[(1, "cell_rise")].index_2)), run.floored(roles)


def energy_tolerance(value, pct=ENERGY_PCT, least=ENERGY_FLOOR_PJ):
    return max(pct / 100 * abs(value), least)


# D has been steady here for several ns before the edge, and for half a
# period in the characteriser's run. The charge left on the data node then
# differs, and the rising-edge rise came out 4 to 5 % faster here at both
# corners, so the bound is 10 %, set after that was seen.
DELAY_PCT = 10.0
DELAY_FLOOR_NS = 0.002


def delay_tolerance(value):
    return max(DELAY_PCT / 100 * abs(value), DELAY_FLOOR_NS)


def leak_tolerance(value):
    return LEAK_PCT / 100 * abs(value)


# ---------------------------------------------------------------
# points of the pairs
# ---------------------------------------------------------------

def most_apart(points, first, second, tolerance_of):
    """The point where first and second differ most against the larger of their tolerances.

    first and second give a figure at a point, tolerance_of a figure's
    tolerance there. Ties go to the earliest point.
    """
    best, score = None, -1.0
    for point in points:
        one_, two = first(point), second(point)
        tol = max(tolerance_of(one_, point), tolerance_of(two, point))
        if not tol > 0:
            raise CharError(f"tolerance {tol:g} at {point}")
        apart = abs(one_ - two) / tol
        if apart > score:
            best, score = point, apart
    if best is None:
        raise CharError("no point to choose from")
    return best


def grid_points(found):
    """Every (row, column) of a table, row by row; one column for a 1-D table."""
    return [(row, column) for row in range(len(found.values)) for column in range(len(found.values[0]))]


def table_point(first, second, tolerance_of):
    """Grid point of two tables on the same indices where they differ most against their tolerance."""
    if first.index_1 != second.index_1 or first.index_2 != second.index_2:
        raise CharError("a pair of tables on different indices")
    return most_apart(grid_points(first), lambda point: first.at(*point), lambda point: second.at(*point),
                      lambda value, point: tolerance_of(value))


def swap_caught(first, second, tol):
    return abs(first - second) > 2 * tol


# ---------------------------------------------------------------
# decks
# ---------------------------------------------------------------

def wave(start_level, edges, slew):
    """PWL text of a 0/VDD signal; edges are (50 % time in ns, new level)."""
    width = decks.full_ramp(slew)
    level = start_level
    points = [(0.0, level)]
    for at, new in sorted(edges):
        if new == level:
            raise CharError(f"edge at {at:g} ns keeps the level {level}")
        begin = at - width / 2
        if begin <= points[-1][0]:
            raise CharError(f"edge at {at:g} ns overlaps the one before")
        points += [(begin, level), (at + width / 2, new)]
        level = new
    return "pwl(" + " ".join(f"{at:.6f}n {'{vdd}' if value else '0'}" for at, value in points) + ")"


@dataclasses.dataclass
class Deck:
    tag: str
    text: str
    names: list
    data: dict


NETS = {"clock": "clk", "data": "d", "reset": "rb", "output": "q", "inverse": "qn", "input": "a"}
OUTPUTS = ("output", "inverse")


def instance(netlist_text, cell, roles):
    """The netlist and one instance of the cell on the nets of NETS."""
    order = decks.ports(netlist_text, cell)
    try:
        decks.check_ports(order, cell, roles)
    except CharError as error:
        raise CharError(f"{error}; the ports are {' '.join(order)}") from None
    nets = {roles[role]: net for role, net in NETS.items() if role in roles}
    nets.update(VDD="vdd", VSS="0")
    if roles.get("kind") == "buffer":
        nets[roles["output"]] = "x"
    return [netlist_text.strip(), f"xdut {' '.join(nets[port] for port in order)} {cell}", "vdd vdd 0 {vdd}"]


def deck(corner, netlist_text, cell, roles, load, clock, data, stop_ns, step_ps, probes, title,
         driven="data", loaded="output", nodeset=None):
    """One transient: the driven one of D and RESET_B takes data, the other is held high."""
    held = [NETS[role] for role in ("data", "reset") if role in roles and role != driven]
    lines = [
        f"* {title}",
        header(corner).rstrip(),
        *instance(netlist_text, cell, roles),
        f"vclk clk 0 {clock}",
        f"vd {NETS[driven]} 0 {data}",
        *(f"vhold {net} 0 {{vdd}}" for net in held),
        f"c{NETS[loaded]} {NETS[loaded]} 0 {load:g}p",
        *([nodeset] if nodeset else []),
        f".tran {step_ps:g}p {stop_ns:.6f}n",
        *[f".meas tran {name} {body}" for name, body in probes],
        ".end",
    ]
    return "\n".join(lines) + "\n", [name for name, _ in probes]


def node(name, roles):
    inner = {roles["high_node"].lower(), roles["low_node"].lower()}
    return f"v(xdut.{name})" if name in inner else f"v({name})"


# ---------------------------------------------------------------
# constraint decks: one event per transient
# ---------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Entry:
    timing_type: str
    sense: str
    pin: str = "data"

    @property
    def kind(self):
        return self.timing_type.split("_")[0]

    @property
    def clock_level(self):
        """Level of CLK after the clock edge of the check."""
        return 1 if self.timing_type.endswith("rising") else 0

    @property
    def label(self):
        return f"{'RESET_B ' if self.pin == 'reset' else ''}{self.timing_type}"

    @property
    def value(self):
        """The value of D (or RESET_B) that the clock edge must capture."""
        data_rises = self.sense == "rise_constraint"
        return int(data_rises) if self.kind == "setup" else int(not data_rises)


ENTRIES = tuple(Entry(timing_type, sense) for timing_type in CONSTRAINT_TYPES for sense in SENSES)


def constraint_deck(entry, offset, corner, netlist_text, cell, roles, sheet, data_slew, clock_slew,
                    probe, step_ps, tag, history=None):
    """A clock edge that must capture entry.value, with D's event offset ns from it (before it for setup).

    A setup deck runs after history. In a hold deck the edge before the
    event captures the opposite value with ample margin, and D changes once
    more after the event, where the judge looks again.
    """
    if entry.kind == "setup":
        return setup_deck(entry, offset, corner, netlist_text, cell, roles, sheet, data_slew, clock_slew,
                          probe, step_ps, tag, history)
    if history is not None:
        raise CharError(f"{tag}: a hold deck has no history")
    column = sheet.delays[(1, "cell_rise")].index_1.index(clock_slew)
    data_ramp, clock_ramp = decks.full_ramp(data_slew), decks.full_ramp(clock_slew)
    time_out = settle(sheet, column, probe)
    reach = max(bracket(entry.kind, sheet, data_slew, column, run.setup_reach(roles, entry.pin), probe),
                abs(offset))
    load = sheet.delays[(1, "cell_rise")].index_2[probe]
    gap = 2 * (time_out + reach + data_ramp + clock_ramp) + 0.5
    prep = 0.2 + clock_ramp
    edge = prep + gap
    level, value = entry.clock_level, entry.value
    clock = wave(level, [(prep, 1 - level), (edge, level)], clock_slew)
    high, low, output = roles["high_node"].lower(), roles["low_node"].lower(), "q"

    follow = reach + data_ramp + 0.3
    data_edges = [(prep + gap / 2, value), (edge + offset, 1 - value), (edge + follow, value)]
    marks = {"held": edge + follow - data_ramp / 2 - 0.01,
             "restored": edge + follow + time_out + data_ramp + 0.2}
    looks = [Look("held", output, value), Look("restored", output, value),
             Look("restored", high, 1 - value), Look("restored", low, 1 - value)]
    stop = marks["restored"] + 0.05
    data = wave(1 - value, data_edges, data_slew)

    probes = [(f"j_{look.point}_{look.node}", f"find {node(look.node, roles)} at={marks[look.point]:.6f}n")
              for look in looks]
    title = (f"crosscheck {entry.timing_type} {entry.sense} of {cell}, {roles[entry.pin]} "
             f"{offset * 1e3:.2f} ps from CLK")
    text_, names = deck(corner, netlist_text, cell, roles, load, clock, data, stop, step_ps, probes, title,
                        driven=entry.pin)
    return Deck(tag, text_, names, {"looks": looks})


def constraint_verdict(values, looks, supply, band_pct):
    readings = {(look.point, look.node): values[f"j_{look.point}_{look.node}"] for look in looks}
    return judge(readings, looks, supply, band_pct)


# ---------------------------------------------------------------
# setup decks: one history per transient
# ---------------------------------------------------------------

# A setup deck runs on the half period of tally.char's searches, and its
# judge looks when tally.char's does, a third of a half period after the
# edge. Looking 0.13 ns later let Q finish a slower write and put a setup
# of lt_detffkr_1 at ss 7 ps lower. Each deck starts from an operating point
# held by a nodeset, and Q is read before the event to show that the
# history took place.

def setup_histories(roles):
    """Histories of the setup decks: every one that the cell can hold, so the characteriser's and more."""
    return tuple(history for history in decks.SETUP_HISTORIES if history != "idle" or "store_node" in roles)


# A setup must pass at L after every history, and fail at L - tol after at
# least one of those that tally.char took the largest boundary of.
def deck_histories(entry, key, roles):
    """Histories of an entry's decks at offset key, or (None,) for a hold."""
    if entry.kind != "setup":
        return (None,)
    return setup_histories(roles) if key == "at" else roles[run.HISTORIES_KEY]


def setup_deck(entry, offset, corner, netlist_text, cell, roles, sheet, data_slew, clock_slew, probe, step_ps,
               tag, history):
    """A clock edge that must capture entry.value after history, with D's event offset ns before it."""
    if history not in decks.SETUP_HISTORIES:
        raise CharError(f"{tag}: no setup history {history!r}")
    column = sheet.delays[(1, "cell_rise")].index_1.index(clock_slew)
    data_ramp = decks.full_ramp(data_slew)
    reach = bracket("setup", sheet, data_slew, column, run.setup_reach(roles, entry.pin), probe)
    hp = decks.search_half_period(data_slew, clock_slew, reach * 1e-9, settle(sheet, column, probe) * 1e-9) * 1e9
    if offset > hp / 2 - data_ramp:
        raise CharError(f"{tag}: D {offset:g} ns before the edge is past Q's reading half a period before it")
    load = sheet.delays[(1, "cell_rise")].index_2[probe]
    level, value = entry.clock_level, entry.value

    # clock and D before the event
    if history == "idle":
        edge, clock_edges = hp, [(hp, level)]
    else:
        edge, clock_edges = 3 * hp, [(hp, level), (2 * hp, 1 - level), (3 * hp, level)]
    lead = {"toggled": [(edge - 1.5 * hp, 1 - value)], "pulse": [(edge - 2 * hp / 3, 1 - value)]}.get(history, [])
    first = value if lead else 1 - value
    before = value if history == "pulse" else 1 - value
    clock = wave(1 - level, clock_edges, clock_slew)
    data = wave(first, [*lead, (edge - offset, value), (edge + hp / 3, 1 - value), (edge + 2 * hp / 3, value)],
                data_slew)

    # judge points as tally.char's
    high, low, output = roles["high_node"].lower(), roles["low_node"].lower(), "q"
    marks = {"written": edge + hp / 3 - data_ramp / 2 - 0.01, "held": edge + 2 * hp / 3 - data_ramp / 2 - 0.01}
    looks = [Look("written", output, value), Look("written", high, 1 - value),
             Look("written", low, 1 - value), Look("held", output, value)]
    probes = [(f"j_{look.point}_{look.node}", f"find {node(look.node, roles)} at={marks[look.point]:.6f}n")
              for look in looks]
    probes.append(("before", f"find v({output}) at={edge - hp / 2:.6f}n"))

    title = (f"crosscheck {entry.timing_type} {entry.sense} of {cell} after {history}, {roles[entry.pin]} "
             f"{offset * 1e3:.2f} ps before CLK")
    text_, names = deck(corner, netlist_text, cell, roles, load, clock, data, edge + hp, step_ps, probes, title,
                        driven=entry.pin, nodeset=decks.state_nodeset(roles, first, output))
    return Deck(tag, text_, names, {"looks": looks, "before": before})


def history_reached(values, one_deck, supply, band_pct):
    """Q is at its level before the event, or the deck did not run its history."""
    level = values.get("before")
    if level is None:
        raise CharError(f"{one_deck.tag}: no reading of Q before the edge")
    if miss_pct(level, one_deck.data["before"], supply) >= band_pct:
        raise CharError(f"{one_deck.tag}: Q is {level:.3f} V before the edge, not at {one_deck.data['before']}")


# ---------------------------------------------------------------
# energy decks: one event per transient
# ---------------------------------------------------------------

def output_time(sheet, row, column):
    """Longest CLK to Q delay plus transition of both arcs at one grid point, in ns."""
    return max(sheet.delays[(level, f"cell_{edge}")].at(row, column)
               + sheet.delays[(level, f"{edge}_transition")].at(row, column)
               for level in (0, 1) for edge in ("rise", "fall"))


def energy_window(slew, time_out):
    """Window in ns after an edge, long enough for Q and the supply current to settle."""
    return 2.0 + 6 * decks.full_ramp(slew) + 4 * time_out


# An event that only gives delays and transitions at its point runs with
# this shorter window, in which Q settles and D leads the clock edge by more
# than the static cells' setup reach of 0.8 ns. At the slowest slew it cuts
# the transient to about half.
def delay_window(slew, time_out):
    return 1.0 + 3 * decks.full_ramp(slew) + 2 * time_out


@dataclasses.dataclass(frozen=True)
class Event:
    """A clock edge into level, with D at value and Q at before, or a D edge to value at clock level.

    driven names the input that takes the data edges (the other one of D and
    RESET_B is held high), and loaded the output that carries the load.
    """
    pin: str
    level: int
    value: int
    before: int
    idle: bool = False
    driven: str = "data"
    loaded: str = "output"

    @property
    def q_levels(self):
        return [self.before, self.value if self.pin == "clock" else self.before]


def transition_probe(net, sense, start):
    """20 to 80 % transition of the first output edge after start ns."""
    low, high = ("'0.2*vdd'", "'0.8*vdd'") if sense == "rise" else ("'0.8*vdd'", "'0.2*vdd'")
    return ("slew", f"trig v({net}) val={low} td={start:.6f}n {sense}=1 "
                    f"targ v({net}) val={high} td={start:.6f}n {sense}=1")


def energy_deck(event, corner, netlist_text, cell, roles, slew, load, width, step_ps, tag):
    """One edge at the end of its history, then width ns of window.

    By default D has taken both values and each was captured in the last
    three windows, so every internal node has been driven recently. An idle
    event starts from the operating point with D steady, where the floating
    nodes between the data pair and the clocked branches sit at their leakage
    levels.
    """
    start_at = 0.2 + decks.full_ramp(slew)
    level, value, before = event.level, event.value, event.before
    if event.pin == "clock" and event.idle:
        if value != before:
            raise CharError(f"{tag}: an idle event keeps Q")
        clock = wave(level, [(start_at, 1 - level), (start_at + 2 * width, level)], slew)
        data = "{vdd}" if value else "0"
        edge = start_at + 2 * width
    elif event.pin == "clock":
        edge = start_at + 3 * width
        clock = wave(1 - level, [(start_at, level), (start_at + width, 1 - level), (edge, level)], slew)
        steps = [(start_at + width / 2, before)] + ([(start_at + 2 * width, value)] if value != before else [])
        data = wave(1 - before, steps, slew)
    else:
        if before == value:
            raise CharError(f"{tag}: a D edge to the stored value")
        edge = start_at + 2 * width
        clock = wave(level, [(start_at, 1 - level), (start_at + width, level)], slew)
        data = wave(value, [(start_at + width / 2, 1 - value), (edge, value)], slew)

    start = edge - decks.full_ramp(slew) / 2 - 0.01
    end = edge + width
    probes = []
    if event.pin == "clock" and event.value != event.before:
        clock_sense = "rise" if level else "fall"
        output_sense = "rise" if value else "fall"
        if event.loaded == "inverse":
            output_sense = "fall" if value else "rise"
        probes.append(("delay", f"trig v(clk) val='0.5*vdd' td={start:.6f}n {clock_sense}=1 "
                                f"targ v({NETS[event.loaded]}) val='0.5*vdd' td={start:.6f}n {output_sense}=1"))
        probes.append(transition_probe(NETS[event.loaded], output_sense, start))
    probes += [
        ("quiet", f"avg i(vdd) from={start - QUIET_NS:.6f}n to={start:.6f}n"),
        ("charge", f"integ i(vdd) from={start:.6f}n to={end:.6f}n"),
        ("charge_half", f"integ i(vdd) from={start:.6f}n to={edge + width / 2:.6f}n"),
        ("level_before", f"find v(q) at={start:.6f}n"),
        ("level_after", f"find v(q) at={end:.6f}n"),
    ]
    text_, names = deck(corner, netlist_text, cell, roles, load, clock, data, end + 0.05,
                        step_ps, probes, f"crosscheck energy {tag} of {cell}",
                        driven=event.driven, loaded=event.loaded)
    spans = {"whole": (end - start) * 1e-9, "half": (edge + width / 2 - start) * 1e-9}
    return Deck(tag, text_, names, {"spans": spans, "event": event})


def edge_energy(values, spans, supply):
    """Supply energy in pJ over the whole window and over its first half, less the quiet current before the edge."""
    return tuple(-supply * (values[charge] - values["quiet"] * spans[key]) * 1e12
                 for charge, key in (("charge", "whole"), ("charge_half", "half")))


def q_levels(values, supply, band_pct):
    return [None if 100 * min(values[key], supply - values[key]) / supply >= band_pct
            else int(values[key] > supply / 2) for key in ("level_before", "level_after")]


EVENTS = {
    "clock_rise_quiet":      Event("clock", 1, 0, 0),
    "clock_fall_quiet":      Event("clock", 0, 0, 0),
    "clock_rise_quiet_high": Event("clock", 1, 1, 1),
    "clock_fall_quiet_high": Event("clock", 0, 1, 1),
    "clock_rise_quiet_idle": Event("clock", 1, 0, 0, idle=True),
    "clock_fall_quiet_idle": Event("clock", 0, 0, 0, idle=True),
    "clock_rise_q_rise":     Event("clock", 1, 1, 0),
    "clock_fall_q_rise":     Event("clock", 0, 1, 0),
    "clock_rise_q_fall":     Event("clock", 1, 0, 1),
    "clock_fall_q_fall":     Event("clock", 0, 0, 1),
    "data_rise_clock_high":  Event("data", 1, 1, 0),
    "data_rise_clock_low":   Event("data", 0, 1, 0),
    "data_fall_clock_high":  Event("data", 1, 0, 1),
    "data_fall_clock_low":   Event("data", 0, 0, 1),
}
INVERSE_EVENTS = {
    "clock_rise_qn_rise":    Event("clock", 1, 0, 1, loaded="inverse"),
    "clock_fall_qn_rise":    Event("clock", 0, 0, 1, loaded="inverse"),
    "clock_rise_qn_fall":    Event("clock", 1, 1, 0, loaded="inverse"),
    "clock_fall_qn_fall":    Event("clock", 0, 1, 0, loaded="inverse"),
}
RESET_EVENTS = {
    "reset_rise_clock_high": Event("data", 1, 1, 0, driven="reset"),
    "reset_rise_clock_low":  Event("data", 0, 1, 0, driven="reset"),
    "reset_fall_clock_high": Event("data", 1, 0, 1, driven="reset"),
    "reset_fall_clock_low":  Event("data", 0, 0, 1, driven="reset"),
}


def events_of(roles):
    found = dict(EVENTS)
    if "inverse" in roles:
        found.update(INVERSE_EVENTS)
    if "reset" in roles:
        found.update(RESET_EVENTS)
    return found


# ---------------------------------------------------------------
# figures of the DET cells: Liberty table and the events that show it
# ---------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Formula:
    """An energy in pJ: the mean of plus less the mean of minus.

    On a rise C VDD squared, the energy that the supply delivers to the load, is taken off as well.
    """
    plus: tuple
    minus: tuple = ()
    delivered: bool = False

    @property
    def needs(self):
        return (*self.plus, *self.minus)

    def value(self, energies, load, supply):
        found = sum(energies[tag] for tag in self.plus) / len(self.plus)
        if self.minus:
            found -= sum(energies[tag] for tag in self.minus) / len(self.minus)
        return found - (load * supply ** 2 if self.delivered else 0.0)


@dataclasses.dataclass(frozen=True)
class Figure:
    """One Liberty table and how the crosscheck's events give it.

    kind is "delay" (quantity is the measure "delay" or "slew") or "energy"
    (quantity is a Formula). A flat table has no load index, so its grid
    point is (slew index, 0) and it is compared at any load.
    """
    label: str
    kind: str
    table: object
    quantity: object
    flat: bool = False
    counted: bool = True

    @property
    def needs(self):
        return self.quantity.needs

    def liberty(self, point):
        row, column = point
        return self.table.at(row, 0 if self.flat else column)

    def tolerance(self, value):
        return energy_tolerance(value) if self.kind == "energy" else delay_tolerance(value)


@dataclasses.dataclass(frozen=True)
class DelayFigure(Figure):
    event: str = ""

    @property
    def needs(self):
        return (self.event,)


def delay_figure(name, timing_type, table_name, found, short):
    clock_edge = "rise" if timing_type == "rising_edge" else "fall"
    direction = "rise" if "rise" in table_name else "fall"
    quantity = "delay" if table_name.startswith("cell") else "slew"
    return DelayFigure(f"{name} {timing_type} {table_name}", "delay", found, quantity,
                       event=f"clock_{clock_edge}_{short}_{direction}")


def switched(short, direction):
    """Formula of Q's (or Q_N's) power: the switching edges less the quiet ones, at both clock edges."""
    return Formula(tuple(f"clock_{edge}_{short}_{direction}" for edge in ("rise", "fall")),
                   ("clock_rise_quiet", "clock_fall_quiet"), delivered=direction == "rise")


# Quiet clock edges in other states and histories, shown against CLK's own
# figure but not counted. They give the spread between states, which one
# unconditioned value cannot follow.
SPREAD = (
    ("CLK rise_power, D and Q high", "rise", "clock_rise_quiet_high"),
    ("CLK fall_power, D and Q high", "fall", "clock_fall_quiet_high"),
    ("CLK rise_power, idle",         "rise", "clock_rise_quiet_idle"),
    ("CLK fall_power, idle",         "fall", "clock_fall_quiet_idle"),
)


def det_figures(sheet, roles):
    """Every delay and energy figure of a DET cell, by key."""
    figures = {}
    outputs = [("Q", "q", sheet.delays, sheet.output_energy)]
    if "inverse" in roles:
        outputs.append(("Q_N", "qn", sheet.inverse_delays, sheet.inverse_energy))
    for name, short, delays_, energies in outputs:
        for level, timing_type in ARC_TYPES.items():
            for table_name in DELAY_TABLES:
                figures[(name, timing_type, table_name)] = delay_figure(
                    name, timing_type, table_name, delays_[(level, table_name)], short)
        for direction in ("rise", "fall"):
            figures[(name, f"{direction}_power")] = Figure(f"{name} {direction}_power", "energy",
                                                           energies[direction], switched(short, direction))
    inputs = [("CLK", "clock", sheet.clock_energy), ("D", "data", sheet.data_energy)]
    if "reset" in roles:
        inputs.append(("RESET_B", "reset", sheet.reset_energy))
    for name, pin, energies in inputs:
        for direction in ("rise", "fall"):
            if pin == "clock":
                label, formula = f"CLK {direction}_power, D and Q low", Formula((f"clock_{direction}_quiet",))
            else:
                label = f"{name} {direction}_power"
                formula = Formula(tuple(f"{pin}_{direction}_clock_{level}" for level in ("high", "low")))
            figures[(name, f"{direction}_power")] = Figure(label, "energy", energies[direction], formula, flat=True)
    for label, direction, tag in SPREAD:
        figures[label] = Figure(label, "energy", sheet.clock_energy[direction], Formula((tag,)),
                                flat=True, counted=False)
    return figures


def det_pairs(roles, keys=()):
    """Keys of the figure pairs that a swap could exchange, and the figures that ride along with each.

    Every figure of keys rides along with Q's rise and fall power, at the
    one point where today's crosscheck compared them all.
    """
    names = ["Q"] + (["Q_N"] if "inverse" in roles else [])
    pairs = []
    for name in names:
        for timing_type in ARC_TYPES.values():
            pairs.append(((name, timing_type, "cell_rise"), (name, timing_type, "cell_fall"), ()))
            pairs.append(((name, timing_type, "rise_transition"), (name, timing_type, "fall_transition"), ()))
        for table_name in DELAY_TABLES:
            pairs.append(((name, "rising_edge", table_name), (name, "falling_edge", table_name), ()))
    if "inverse" in roles:
        for timing_type, table_name in itertools.product(ARC_TYPES.values(), DELAY_TABLES):
            pairs.append((("Q", timing_type, table_name), ("Q_N", timing_type, table_name), ()))
    pins = [*names, "CLK", "D"] + (["RESET_B"] if "reset" in roles else [])
    for name in pins:
        riders = tuple(label for label, *_ in SPREAD) if name == "CLK" else ()
        if name == "Q":
            riders = tuple(keys)
        pairs.append(((name, "rise_power"), (name, "fall_power"), riders))
    if "inverse" in roles:
        pairs += [(("Q", f"{direction}_power"), ("Q_N", f"{direction}_power"), ()) for direction in ("rise", "fall")]
    return pairs


def pair_label(first, second):
    """Name of a pair from the words of its two keys, a differing word written as "one / other"."""
    return " ".join(one_ if one_ == two else f"{one_} / {two}" for one_, two in zip(first, second))


# ---------------------------------------------------------------
# buffer decks and figures
# ---------------------------------------------------------------

BUFFER_EVENTS = {"input_rise": 1, "input_fall": 0}


def buffer_deck(value, corner, netlist_text, cell, roles, slew, load, width, step_ps, tag):
    """A toggles once, then takes value; the window of width ns follows that edge."""
    start_at = 0.2 + decks.full_ramp(slew)
    edge = start_at + width
    source = wave(value, [(start_at, 1 - value), (edge, value)], slew)
    start = edge - decks.full_ramp(slew) / 2 - 0.01
    end = edge + width
    sense = "rise" if value else "fall"
    probes = [
        ("delay", f"trig v(a) val='0.5*vdd' td={start:.6f}n {sense}=1 "
                  f"targ v(x) val='0.5*vdd' td={start:.6f}n {sense}=1"),
        transition_probe("x", sense, start),
        ("quiet", f"avg i(vdd) from={start - QUIET_NS:.6f}n to={start:.6f}n"),
        ("charge", f"integ i(vdd) from={start:.6f}n to={end:.6f}n"),
        ("charge_half", f"integ i(vdd) from={start:.6f}n to={edge + width / 2:.6f}n"),
        ("pin", f"integ i(vin) from={start:.6f}n to={end:.6f}n"),
        ("level_before", f"find v(x) at={start:.6f}n"),
        ("level_after", f"find v(x) at={end:.6f}n"),
    ]
    lines = [
        f"* crosscheck {tag} of {cell}",
        header(corner).rstrip(),
        *instance(netlist_text, cell, roles),
        f"vin a 0 {source}",
        f"cx x 0 {load:g}p",
        f".tran {step_ps:g}p {end + 0.05:.6f}n",
        *[f".meas tran {name} {body}" for name, body in probes],
        ".end",
    ]
    spans = {"whole": (end - start) * 1e-9, "half": (edge + width / 2 - start) * 1e-9}
    return Deck(tag, "\n".join(lines) + "\n", [name for name, _ in probes], {"spans": spans, "value": value})


def buffer_figures(values, value, spans, load, supply, band_pct, source):
    """Delay and slew in ns, energy and its first half in pJ, pin capacitance in pF of one buffer edge."""
    for key, level in (("level_before", 1 - value), ("level_after", value)):
        if miss_pct(values[key], level, supply) >= band_pct:
            raise CharError(f"{source}: X is {values[key]:.3f} V at {key.replace('level_', '')} of the window")
    whole, half = edge_energy(values, spans, supply)
    delivered = load * supply * (values["level_after"] - values["level_before"]) if value else 0.0
    return {"delay": values["delay"] * 1e9, "slew": values["slew"] * 1e9,
            "energy": whole - delivered, "energy_half": half - delivered,
            "cap": (-values["pin"] if value else values["pin"]) / supply * 1e12}


def buffer_time(sheet, row, column):
    return max(sheet.delays[f"cell_{edge}"].at(row, column) + sheet.delays[f"{edge}_transition"].at(row, column)
               for edge in ("rise", "fall"))


# ---------------------------------------------------------------
# leakage: DC operating point of every state
# ---------------------------------------------------------------

def leak_deck(corner, netlist_text, cell, roles):
    """Every input at a level parameter and, in a DET cell, a nodeset on each storage node and output."""
    inputs = [role for role in ("clock", "data", "reset", "input") if role in roles]
    lines = [f"* crosscheck leakage of {cell}", header(corner).rstrip(), *instance(netlist_text, cell, roles)]
    levels = [f"level_{NETS[role]}=0" for role in inputs]
    nodes = []
    if roles["kind"] == "det":
        stored = [role for role in ("high_node", "low_node", "store_node") if role in roles]
        nodes = [f"v(xdut.{roles[role].lower()})={{level_{role}}}" for role in stored]
        nodes += [f"v({NETS[role]})={{level_{role}}}" for role in OUTPUTS if role in roles]
        levels += [f"level_{role}=0" for role in stored] + [f"level_{role}=0" for role in OUTPUTS if role in roles]
    lines.append(f".param {' '.join(levels)}")
    lines += [f"v{NETS[role]} {NETS[role]} 0 {{level_{NETS[role]}}}" for role in inputs]
    if nodes:
        lines.append(f".nodeset {' '.join(nodes)}")
    lines.append(".end")
    power = " + ".join(["v(vdd)*i(vdd)", *(f"v({NETS[role]})*i(v{NETS[role]})" for role in inputs)])
    return "\n".join(lines) + "\n", power


def state_levels(state, roles):
    """Parameter levels (0 or 1) of a Liberty state: CLK, D, RESET_B and Q, or A.

    The node open to the data pair (N1 at CLK high, N2 at CLK low) is the
    inverse of D and RESET_B, the frozen one the inverse of Q, and the static
    cell's store node follows Q.
    """
    if roles["kind"] == "buffer":
        return {"level_a": state[0]}
    if "reset" in roles:
        clock, data, reset, output = state
    else:
        (clock, data, output), reset = state, 1
    open_node, frozen = ("high_node", "low_node") if clock else ("low_node", "high_node")
    levels = {"level_clk": clock, "level_d": data, f"level_{open_node}": 1 - (data & reset),
              f"level_{frozen}": 1 - output, "level_output": output}
    if "reset" in roles:
        levels["level_rb"] = reset
    if "store_node" in roles:
        levels["level_store_node"] = output
    if "inverse" in roles:
        levels["level_inverse"] = 1 - output
    return levels


def leak_run(corner, netlist_text, cell, roles, leakage, folder):
    """Leakage in pW and the output level in V of every state; returns them, the runs and the CPU seconds."""
    text_, power = leak_deck(corner, netlist_text, cell, roles)
    output = "x" if roles["kind"] == "buffer" else "q"
    found = {}
    session = Session(folder, text_)
    with session:
        for state in leakage.states:
            commands = [f"alterparam {name}={level * corner.vdd:.6g}"
                        for name, level in state_levels(state, roles).items()]
            commands += ["reset", "op", f"let leak_power = -({power})", "print leak_power",
                         f"let output_seen = v({output})", "print output_seen"]
            values = measures(session.send(commands), ["leak_power", "output_seen"],
                              f"{folder} state {label_of(state, leakage.pins)}")
            found[state] = (values["leak_power"] * 1e12, values["output_seen"])
    return found, session.runs, session.cpu_s


def judge_leakage(label, liberty_value, second, lost=None):
    """Liberty and second leakage in pW; lost names a state the operating point did not keep."""
    tol = leak_tolerance(liberty_value)
    close = abs(second - liberty_value) <= tol
    verdict = "holds" if close and not lost else "FAIL" + (f", {lost}" if lost else "")
    return Line(f"{label:<29} liberty {liberty_value:10.4g} pW  second {second:10.4g} pW  "
                f"diff {second - liberty_value:+.4g} pW  tol {tol:.4g} pW: {verdict}", close and not lost)


def leakage_lines(leakage, found, roles, supply, band_pct):
    lines = []
    for state, liberty_value in leakage.states.items():
        power, level = found[state]
        lost = None
        # a static cell keeps every state at DC
        if "store_node" in roles and miss_pct(level, state[-1], supply) >= band_pct:
            lost = f"Q at {level:.3f} V, so the state is lost"
        lines.append(judge_leakage(label_of(state, leakage.pins), liberty_value, power, lost))
    mean = sum(power for power, _ in found.values()) / len(found)
    lines.append(judge_leakage("cell_leakage_power", leakage.cell, mean))
    return lines


def leakage_pairs(leakage):
    """States that differ in one pin only."""
    found = []
    for first, second in itertools.combinations(leakage.states, 2):
        if sum(one_ != two for one_, two in zip(first, second)) == 1:
            found.append(Swap(f"leakage {label_of(first, leakage.pins)} / {label_of(second, leakage.pins)}",
                              "", leakage.states[first], leakage.states[second],
                              max(leak_tolerance(leakage.states[first]), leak_tolerance(leakage.states[second])),
                              "leakage"))
    return found


# ---------------------------------------------------------------
# runs
# ---------------------------------------------------------------

def simulate(item):
    folder, one_deck = item
    output, cpu = batch(folder / one_deck.tag, one_deck.text)
    return one_deck.tag, measures(output, one_deck.names, str(folder / one_deck.tag)), cpu


TRAN_STOP = re.compile(r"^\.tran \S+ (\S+)n$", re.MULTILINE)


def deck_length(one_deck):
    """Simulated time of a deck in ns, or 0 for a deck without a transient."""
    found = TRAN_STOP.search(one_deck.text)
    return float(found.group(1)) if found else 0.0


# The longest decks are handed out first, so that no long deck starts last
# and leaves the other workers idle.
def run_all(decks_, folder, jobs):
    if jobs < 1:
        raise CharError(f"--jobs {jobs}")
    results, cpu = {}, 0.0
    ordered = sorted(decks_, key=deck_length, reverse=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for tag, values, seconds in pool.map(simulate, [(folder, item) for item in ordered]):
            results[tag] = values
            cpu += seconds
    return results, cpu


# ---------------------------------------------------------------
# comparisons
# ---------------------------------------------------------------

@dataclasses.dataclass
class Line:
    text: str
    holds: bool


@dataclasses.dataclass(frozen=True)
class Planned:
    entry: Entry
    value: float
    tolerance: float
    floor: float
    data_slew: float
    clock_slew: float

    @property
    def at_floor(self):
        return self.floor is not None and abs(self.value - self.floor) <= FLOOR_NS

    @property
    def offsets(self):
        if self.at_floor:
            return {"at": self.value}
        return {"at": self.value, "below": self.value - self.tolerance}


def pin_tables(sheet, pin):
    """Constraint tables of D ("data") or RESET_B ("reset"), by timing type and sense."""
    return sheet.reset_constraints if pin == "reset" else sheet.constraints


def planned_at(sheet, entry, row, column, steps, guard_ps, roles):
    """An entry at row (its pin's slew) and column (clock slew) of its table, with its tolerance and floor."""
    slews = sheet.delays[(1, "cell_rise")].index_1
    probe, floors = search_setting(sheet, roles)
    found = pin_tables(sheet, entry.pin)[(entry.timing_type, entry.sense)]
    data_slew, clock_slew = found.index_1[row], found.index_2[column]
    if clock_slew not in slews:
        raise CharError(f"clock slew {clock_slew} ns is not a slew of the delay tables")
    index = slews.index(clock_slew)
    limit = floor(sheet, entry.clock_level, index) if entry.kind == "hold" and floors else None
    reach = run.setup_reach(roles, entry.pin)
    return Planned(entry, found.at(row, column),
                   tolerance(entry.kind, sheet, data_slew, index, steps, guard_ps, probe, reach),
                   limit, data_slew, clock_slew)


SWAP_PAIRS = (
    *((("setup_rising", sense), ("setup_falling", sense)) for sense in SENSES),
    *((("hold_rising", sense), ("hold_falling", sense)) for sense in SENSES),
    *(((timing_type, SENSES[0]), (timing_type, SENSES[1])) for timing_type in CONSTRAINT_TYPES),
)


def constraint_pairs(sheet, steps, guard_ps, roles):
    """Each pair of constraint entries that a swap could exchange, both planned at the pair's own point.

    The point is the slew pair of the tables where the two differ most
    against the larger tolerance, for D and for RESET_B alike.
    """
    found = []
    points = grid_points(sheet.constraints[ENTRIES[0].timing_type, ENTRIES[0].sense])
    for pin in ("data", "reset") if sheet.reset_constraints else ("data",):
        for first, second in SWAP_PAIRS:
            entries = Entry(*first, pin), Entry(*second, pin)
            plans = {point: [planned_at(sheet, entry, *point, steps, guard_ps, roles) for entry in entries]
                     for point in points}
            point = most_apart(points, lambda at: plans[at][0].value, lambda at: plans[at][1].value,
                               lambda value, at: max(planned.tolerance for planned in plans[at]))
            found.append(tuple(plans[point]))
    return found


def constraint_plan(pairs):
    """The entries of the pairs, each entry and slew pair once, in the order first met."""
    return list(dict.fromkeys(planned for pair in pairs for planned in pair))


def verdict(result):
    """Whether every run passed, and the histories that failed, from one verdict or from a verdict by history."""
    if not isinstance(result, dict):
        return bool(result), []
    if not result:
        raise CharError("a setup entry without a history")
    return all(result.values()), [history for history, passed in result.items() if not passed]


def judge_constraint(planned, passed):
    """passed maps "at" and, off the floor, "below" to the second simulation's verdict.

    A setup's verdicts are given by history. It must pass at L after every
    history and fail at L - tol after at least one.
    """
    entry, value = planned.entry, planned.value
    name = f"{entry.label:<21} {entry.sense:<15} L {value:.4f} ns"
    if planned.floor is not None and value < planned.floor - FLOOR_NS:
        return Line(f"{name}: below its CLK to Q floor {planned.floor:.4f} ns: FAIL", False)
    at_passes, at_failed = verdict(passed["at"])
    at = "passes" if at_passes else f"FAILS ({', '.join(at_failed)})" if at_failed else "FAILS"
    if planned.at_floor:
        return Line(f"{name}: at the floor {planned.floor:.4f} ns (CLK to Q at the largest load), "
                    f"{at} at L: {'holds' if at_passes else 'FAIL'}", at_passes)
    below_passes, below_failed = verdict(passed["below"])
    holds = at_passes and not below_passes
    below = "PASSES" if below_passes else f"fails ({', '.join(below_failed)})" if below_failed else "fails"
    return Line(f"{name}: {at} at L, {below} at L - tol = {value - planned.tolerance:.4f} ns "
                f"(tol {planned.tolerance * 1e3:.1f} ps): {'holds' if holds else 'FAIL'}", holds)



@dataclasses.dataclass(frozen=True)
class Swap:
    """A pair at its point: both Liberty values, the larger tolerance and what catches a swap, if anything."""
    label: str
    where: str
    first: float
    second: float
    tolerance: float
    quantity: str
    caught: str = None

    def __post_init__(self):
        if self.caught is None and swap_caught(self.first, self.second, self.tolerance):
            object.__setattr__(self, "caught", "caught by the simulation")

    @property
    def text(self):
        scale, digits, unit_ = {"time": (1e3, ".1f", "ps"), "energy": (1e3, ".4f", "fJ"),
                                "leakage": (1.0, ".4g", "pW")}[self.quantity]
        if self.quantity == "time":
            values = f"{self.first:.4f} vs {self.second:.4f} ns"
        elif self.quantity == "energy":
            values = f"{self.first * scale:.4f} vs {self.second * scale:.4f} fJ"
        else:
            values = f"{self.first:.4g} vs {self.second:.4g} pW"
        at = f" at {self.where}" if self.where else ""
        return f"{self.label}{at}: {values}, tol {self.tolerance * scale:{digits}} {unit_}"


def constraint_swap(first, second):
    pin = "RESET_B" if first.entry.pin == "reset" else "D"
    label = pair_label((pin, first.entry.timing_type, first.entry.sense),
                       (pin, second.entry.timing_type, second.entry.sense))
    tol = max(first.tolerance, second.tolerance)
    caught = None
    if not swap_caught(first.value, second.value, tol) and any(
            own.floor is not None and other.value < own.floor - FLOOR_NS
            for own, other in ((first, second), (second, first))):
        caught = "caught by the floor"
    return Swap(label, f"{pin} slew {first.data_slew:g} ns, CLK slew {first.clock_slew:g} ns",
                first.value, second.value, tol, "time", caught)


def constraint_swaps(pairs):
    return [constraint_swap(first, second) for first, second in pairs]


def swap_lines(swaps):
    """One line for each caught pair, then every other pair under one heading."""
    lines = [Line(f"pair {swap.text}: {swap.caught}", True) for swap in swaps if swap.caught]
    missed = [swap for swap in swaps if not swap.caught]
    lines.append(Line(f"pairs a swap would not change past tolerance: {len(missed) or 'none'}", True))
    lines += [Line(f"  {swap.text}", True) for swap in missed]
    return lines


def judge_energy(label, liberty_value, second, half, counted=True, pct=ENERGY_PCT, least=ENERGY_FLOOR_PJ):
    """second is the figure over the whole window, half over its first half."""
    tol = energy_tolerance(liberty_value, pct, least)
    close = abs(second - liberty_value) <= tol
    settled = abs(second - half) <= SETTLED_PART * tol
    if not counted:
        verdict = f"{'inside' if close else 'outside'} tol, state spread, not counted"
    else:
        verdict = "holds" if close and settled else "FAIL" if settled else "FAIL, not settled"
    return Line(f"{label:<29} liberty {liberty_value * 1e3:8.4f} fJ  second {second * 1e3:8.4f} fJ "
                f"(half window {half * 1e3:8.4f})  diff {(second - liberty_value) * 1e3:+.4f} fJ  "
                f"tol {tol * 1e3:.4f} fJ: {verdict}", not counted or (close and settled))


def judge_delay(label, liberty_value, second):
    tol = delay_tolerance(liberty_value)
    holds = abs(second - liberty_value) <= tol
    return Line(f"{label:<29} liberty {liberty_value * 1e3:8.2f} ps  second {second * 1e3:8.2f} ps  "
                f"tol {tol * 1e3:.2f} ps: {'holds' if holds else 'FAIL'}", holds)


def judge_cap(label, liberty_value, second):
    tol = CAP_PCT / 100 * abs(liberty_value)
    holds = abs(second - liberty_value) <= tol
    return Line(f"{label:<29} liberty {liberty_value * 1e3:8.4f} fF  second {second * 1e3:8.4f} fF  "
                f"tol {tol * 1e3:.4f} fF: {'holds' if holds else 'FAIL'}", holds)


# ---------------------------------------------------------------
# one corner
# ---------------------------------------------------------------

def setting(config, cell, corner_name):
    grid, cells = run.read_config(config)
    if cell is None:
        if len(cells) != 1:
            raise CharError(f"{config}: {len(cells)} cells, name one with --cell")
        cell = next(iter(cells))
    if cell not in cells:
        raise CharError(f"{config}: no entry for {cell}")
    if cells[cell]["kind"] not in ("det", "buffer"):
        raise CharError(f"{config}: {cell} is of kind {cells[cell]['kind']}, "
                        f"and the crosscheck simulates DET cells and buffers")
    corners = {item.name: item for item in read_corners()}
    if corner_name not in corners:
        raise CharError(f"no corner {corner_name} in the locked limits")
    return grid, cell, cells[cell], corners[corner_name]


@dataclasses.dataclass
class Report:
    lines: list
    runs: int
    cpu_s: float
    swaps: list


def point_text(slews, loads, point, flat=False):
    row, column = point
    if flat:
        return f"slew {slews[row]:g} ns"
    return f"slew {slews[row]:g} ns, load {loads[column]:g} pF"


def crosscheck(liberty_path, corner_name, netlist_path, folder, jobs, cell=None, config=run.CONFIG):
    grid, cell, roles, corner = setting(config, cell, corner_name)
    sheet = read_liberty(liberty_path, cell, roles)
    if abs(sheet.vdd - corner.vdd) > 1e-6:
        raise CharError(f"{liberty_path}: nom_voltage {sheet.vdd:g} V, corner {corner.name} has {corner.vdd:g} V")
    try:
        netlist_text = pathlib.Path(netlist_path).read_text()
    except FileNotFoundError:
        raise CharError(f"{netlist_path}: no netlist") from None
    decks.ports(netlist_text, cell)
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    head = Line(f"crosscheck {cell} {corner.name}: {liberty_path} against {netlist_path}", True)
    if roles["kind"] == "buffer":
        report = buffer_crosscheck(sheet, grid, cell, roles, corner, netlist_text, folder, jobs)
    else:
        report = det_crosscheck(sheet, grid, cell, roles, corner, netlist_text, folder, jobs, liberty_path)

    found, runs, cpu = leak_run(corner, netlist_text, cell, roles, sheet.leakage, folder / "leakage")
    report.lines += [Line(f"leakage at the DC operating point of each state, tol {LEAK_PCT:g} %", True),
                     *leakage_lines(sheet.leakage, found, roles, corner.vdd, grid.band_pct)]
    report.lines.insert(0, head)
    report.runs += runs
    report.cpu_s += cpu
    report.lines += swap_lines(report.swaps + leakage_pairs(sheet.leakage))
    return report


def check_indices(sheet, liberty_path):
    rise = sheet.output_energy["rise"]
    delays_ = sheet.delays[(1, "cell_rise")]
    if delays_.index_1 != rise.index_1 or delays_.index_2 != rise.index_2:
        raise CharError(f"{liberty_path}: Q's power and delay tables have different indices")
    for pin in (sheet.clock_energy, sheet.data_energy, sheet.inverse_energy, sheet.reset_energy):
        if pin and (pin["rise"].index_1 != rise.index_1 or pin["fall"].index_1 != rise.index_1):
            raise CharError(f"{liberty_path}: an input's or Q_N's power is not indexed by the slews of Q's power")
    if sheet.inverse_energy and any(sheet.inverse_energy[edge].index_2 != rise.index_2 for edge in ("rise", "fall")):
        raise CharError(f"{liberty_path}: Q_N's power is not indexed by the loads of Q's power")


def figure_pairs(figures, pairs):
    """Each pair of figures at its own grid point, with the figures that ride along.

    A pair of flat tables takes load index 0, the smallest load, at which
    the characteriser reads the input pins.
    """
    chosen = []
    for first, second, riders in pairs:
        one_, two = figures[first], figures[second]
        if one_.flat != two.flat or one_.kind != two.kind:
            raise CharError(f"{one_.label} and {two.label} are no pair")
        point = table_point(one_.table, two.table, one_.tolerance)
        chosen.append((first, second, point, tuple(figures[label] for label in riders)))
    return chosen


def event_plan(figures, chosen):
    """Events of each point, as "energy" where an energy figure needs them there and "delay" otherwise."""
    wanted = {}
    for first, second, point, riders in chosen:
        for figure in (figures[first], figures[second], *riders):
            for tag in figure.needs:
                uses = wanted.setdefault(point, {})
                if uses.get(tag) != "energy":
                    uses[tag] = figure.kind
    return wanted


def det_crosscheck(sheet, grid, cell, roles, corner, netlist_text, folder, jobs, liberty_path):
    check_indices(sheet, liberty_path)
    slews, loads = sheet.delays[(1, "cell_rise")].index_1, sheet.delays[(1, "cell_rise")].index_2
    # Constraint decks run at the load of tally.char's searches and wait as
    # long as its judge does. At the largest load a static cell's looks came
    # later than the judge's and passed setups 20 ps below the Liberty's.
    probe, floors = search_setting(sheet, roles)

    # constraint decks
    pairs = constraint_pairs(sheet, grid.steps, grid.guard_ps, roles)
    plan = constraint_plan(pairs)
    constraint_decks = {}
    for planned in plan:
        entry = planned.entry
        where = f"{slews.index(planned.data_slew)}{slews.index(planned.clock_slew)}"
        for key, offset in planned.offsets.items():
            tag = (f"{'reset_' if entry.pin == 'reset' else ''}{entry.timing_type}_{entry.sense.split('_')[0]}"
                   f"_{where}_{key}")
            for history in deck_histories(entry, key, roles):
                constraint_decks[(planned, key, history)] = constraint_deck(
                    entry, offset, corner, netlist_text, cell, roles, sheet, planned.data_slew,
                    planned.clock_slew, probe, grid.step_ps, f"{tag}_{history}" if history else tag, history)

    # energy and delay decks, each event once at each point
    figures = det_figures(sheet, roles)
    chosen = figure_pairs(figures, det_pairs(roles, figures))
    wanted = event_plan(figures, chosen)
    events = events_of(roles)
    energy_decks = {}
    for (row, column), tags in sorted(wanted.items()):
        time_out = output_time(sheet, row, column)
        for tag, use in sorted(tags.items()):
            width = (energy_window if use == "energy" else delay_window)(slews[row], time_out)
            name = f"{tag}_{row}{column}" + ("" if use == "energy" else "_delay")
            energy_decks[(tag, (row, column))] = energy_deck(events[tag], corner, netlist_text, cell, roles,
                                                             slews[row], loads[column], width, grid.step_ps, name)

    results, cpu = run_all([*constraint_decks.values(), *energy_decks.values()], folder, jobs)
    runs = len(results)

    lines = [Line(f"tally.char searched at load {loads[probe]:g} pF; hold "
                  + ("is never below the slower of CLK to Q and Q_N at the largest load" if floors
                     else "has no CLK to Q floor (hold_floor = \"none\")"), True),
             Line(f"constraint tol = {grid.steps}-step search resolution + {grid.guard_ps:g} ps guard "
                  f"+ {MARGIN_NS * 1e3:g} ps", True),
             Line(f"setups must pass at L after each of {', '.join(setup_histories(roles))}, and fail at "
                  f"L - tol after at least one of {', '.join(roles[run.HISTORIES_KEY])}", True)]
    by_slews = {}
    for planned in plan:
        by_slews.setdefault((planned.entry.pin, planned.data_slew, planned.clock_slew), []).append(planned)
    for (pin, data_slew, clock_slew), planned_ in by_slews.items():
        lines.append(Line(f"constraints of {'RESET_B' if pin == 'reset' else 'D'} at its slew {data_slew:g} ns, "
                          f"CLK slew {clock_slew:g} ns, load {loads[probe]:g} pF", True))
        for planned in planned_:
            passed = {}
            for key in planned.offsets:
                found = {}
                for history in deck_histories(planned.entry, key, roles):
                    one_deck = constraint_decks[(planned, key, history)]
                    if history:
                        history_reached(results[one_deck.tag], one_deck, corner.vdd, grid.band_pct)
                    found[history] = constraint_verdict(results[one_deck.tag], one_deck.data["looks"],
                                                        corner.vdd, grid.band_pct)[0]
                passed[key] = found if planned.entry.kind == "setup" else found[None]
            lines.append(judge_constraint(planned, passed))

    for point in sorted(wanted):
        row, column = point
        load = loads[column]
        whole, half, measured = {}, {}, {}
        for (tag, at), one_deck in energy_decks.items():
            if at != point:
                continue
            values = results[one_deck.tag]
            if q_levels(values, corner.vdd, grid.band_pct) != one_deck.data["event"].q_levels:
                raise CharError(f"{folder / one_deck.tag}: Q is {values['level_before']:.3f} V before and "
                                f"{values['level_after']:.3f} V after the edge")
            if wanted[point][tag] == "energy":
                whole[tag], half[tag] = edge_energy(values, one_deck.data["spans"], corner.vdd)
            measured[tag] = values
        time_out = output_time(sheet, row, column)
        lines.append(Line(f"energy and delay at {point_text(slews, loads, point)} (indices {row}, {column}), "
                          f"window {energy_window(slews[row], time_out):.2f} ns after each edge, "
                          f"{delay_window(slews[row], time_out):.2f} ns for delays alone", True))
        for figure in figures.values():
            if not all(tag in (measured if figure.kind == "delay" else whole) for tag in figure.needs):
                continue
            if figure.kind == "delay":
                lines.append(judge_delay(figure.label, figure.liberty(point),
                                         measured[figure.event][figure.quantity] * 1e9))
            else:
                lines.append(judge_energy(figure.label, figure.liberty(point),
                                          figure.quantity.value(whole, load, corner.vdd),
                                          figure.quantity.value(half, load, corner.vdd), figure.counted))

    swaps = constraint_swaps(pairs)
    for first, second, point, _ in chosen:
        one_, two = figures[first], figures[second]
        tol = max(one_.tolerance(one_.liberty(point)), two.tolerance(two.liberty(point)))
        swaps.append(Swap(pair_label(first, second), point_text(slews, loads, point, one_.flat and two.flat),
                          one_.liberty(point), two.liberty(point), tol,
                          "time" if one_.kind == "delay" else "energy"))
    return Report(lines, runs, cpu, swaps)


BUFFER_PAIRS = (
    ("cell_rise", "cell_fall", "time"),
    ("rise_transition", "fall_transition", "time"),
    ("rise_power", "fall_power", "energy"),
)


def buffer_tables(sheet):
    tables = dict(sheet.delays)
    tables.update({f"{edge}_power": sheet.energy[edge] for edge in ("rise", "fall")})
    return tables


def buffer_crosscheck(sheet, grid, cell, roles, corner, netlist_text, folder, jobs):
    slews, loads = sheet.delays["cell_rise"].index_1, sheet.delays["cell_rise"].index_2
    tables = buffer_tables(sheet)
    for name, found in tables.items():
        if found.index_1 != slews or found.index_2 != loads:
            raise CharError(f"{cell}: {name} is not on the indices of cell_rise")
    chosen = []
    for first, second, quantity in BUFFER_PAIRS:
        tolerance_of = energy_tolerance if quantity == "energy" else delay_tolerance
        chosen.append((first, second, quantity, table_point(tables[first], tables[second], tolerance_of)))

    buffer_decks = {}
    for point in sorted({point for *_, point in chosen}):
        row, column = point
        width = energy_window(slews[row], buffer_time(sheet, row, column))
        for tag, value in BUFFER_EVENTS.items():
            buffer_decks[(tag, point)] = buffer_deck(value, corner, netlist_text, cell, roles, slews[row],
                                                     loads[column], width, grid.step_ps, f"{tag}_{row}{column}")
    results, cpu = run_all(list(buffer_decks.values()), folder, jobs)

    lines = []
    source, output = roles["input"], roles["output"]
    for point in sorted({point for *_, point in chosen}):
        row, column = point
        measured = {}
        for tag, value in BUFFER_EVENTS.items():
            one_deck = buffer_decks[(tag, point)]
            measured[value] = buffer_figures(results[one_deck.tag], value, one_deck.data["spans"], loads[column],
                                             corner.vdd, grid.band_pct, str(folder / one_deck.tag))
        width = energy_window(slews[row], buffer_time(sheet, row, column))
        lines.append(Line(f"{source} to {output} at {point_text(slews, loads, point)} (indices {row}, {column}), "
                          f"window {width:.2f} ns after each edge", True))
        for edge, value in (("rise", 1), ("fall", 0)):
            found = measured[value]
            lines.append(judge_delay(f"cell_{edge}", tables[f"cell_{edge}"].at(row, column), found["delay"]))
            lines.append(judge_delay(f"{edge}_transition", tables[f"{edge}_transition"].at(row, column),
                                     found["slew"]))
            lines.append(judge_energy(f"{output} {edge}_power", tables[f"{edge}_power"].at(row, column),
                                      found["energy"], found["energy_half"]))
            lines.append(judge_cap(f"{source} {edge}_capacitance", sheet.caps[f"{edge}_capacitance"], found["cap"]))
        lines.append(judge_cap(f"{source} capacitance", sheet.caps["capacitance"],
                               max(measured[1]["cap"], measured[0]["cap"])))

    swaps = []
    for first, second, quantity, point in chosen:
        row, column = point
        one_, two = tables[first].at(row, column), tables[second].at(row, column)
        tolerance_of = energy_tolerance if quantity == "energy" else delay_tolerance
        swaps.append(Swap(f"{output} {first} / {second}", point_text(slews, loads, point), one_, two,
                          max(tolerance_of(one_), tolerance_of(two)), quantity))
    return Report(lines, len(results), cpu, swaps)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tally.char.crosscheck")
    parser.add_argument("liberty", help="Liberty file written by tally.char")
    parser.add_argument("corner", help="corner name of the locked limits")
    parser.add_argument("netlist", help="extracted netlist of the cell")
    parser.add_argument("--cell", help="cell of char.toml, the only one by default")
    parser.add_argument("--runs", default="build/crosscheck/{corner}/{cell}")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--config", default=str(run.CONFIG))
    args = parser.parse_args(argv)

    start = time.process_time()
    try:
        _, cell, _, _ = setting(args.config, args.cell, args.corner)
        report = crosscheck(args.liberty, args.corner, args.netlist,
                            args.runs.format(corner=args.corner, cell=cell), args.jobs, cell, args.config)
    except (CharError, SpiceError) as error:
        print(f"tally.char.crosscheck: {error}", file=sys.stderr)
        return 1
    for line in report.lines:
        print(line.text)
    failed = sum(not line.holds for line in report.lines)
    print(f"crosscheck {cell} {args.corner}: {report.runs} ngspice runs, {report.cpu_s:.1f} CPU-s, "
          f"{time.process_time() - start:.1f} CPU-s in Python, "
          + (f"{failed} comparison{'s' if failed > 1 else ''} failed" if failed else "every comparison holds"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
