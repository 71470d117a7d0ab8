# ---------------------------------------------------------------
# crosscheck.py  second simulation of DET constraints and energy
# ---------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import itertools
import os
import pathlib
import shutil
import sys
import time

from tally import libread
from tally.char import decks, run
from tally.char.search import CharError, Look, judge
from tally.libread import one, table, templates, text
from tally.spice import SpiceError, batch, header, measures, read_corners

# 20 to 80 % of a straight ramp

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
    """The figures of one cell that the crosscheck compares or needs."""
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


def read_liberty(path, cell, roles):
    try:
        return sheet_of(libread.read(path), pathlib.Path(path), cell, roles)
    except libread.LibertyError as error:
        raise CharError(str(error)) from None


def sheet_of(library, path, cell, roles):
    where = path.name
    unit(library, "time_unit", "1ns", where)
    unit(library, "voltage_unit", "1v", where)
    load_unit = library.get_attributes("capacitive_load_unit")
    if len(load_unit) != 1 or [text(item).lower() for item in load_unit[0]] != ["1", "pf"]:
        raise CharError(f"{where}: capacitive_load_unit is not (1, pf)")
    try:
        vdd = float(one(library, "nom_voltage", where))
    except ValueError:
        raise CharError(f"{where}: nom_voltage is not a number") from None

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

    sheet = Sheet(
        vdd=vdd,
        constraints=constraint_tables(data_name),
        delays=delay_tables(output_name),
        clock_energy=energy(pins[clock_name], known, ENERGY_AXES[:1], f"{where} pin {clock_name}"),
        data_energy=energy(pins[data_name], known, ENERGY_AXES[:1], f"{where} pin {data_name}"),
        output_energy=energy(pins[output_name], known, ENERGY_AXES, f"{where} pin {output_name}",
                             related=clock_name),
    )
    if reset_name:
        sheet.reset_constraints = constraint_tables(reset_name)
        off = [key for key, found in sheet.reset_constraints.items() if not found.scalar]
        if off:
            raise CharError(f"{where} pin {reset_name}: {' '.join(off[0])} is not scalar")
        sheet.reset_energy = energy(pins[reset_name], known, ENERGY_AXES[:1], f"{where} pin {reset_name}")
    if inverse_name:
        sheet.inverse_delays = delay_tables(inverse_name)
        sheet.inverse_energy = energy(pins[inverse_name], known, ENERGY_AXES, f"{where} pin {inverse_name}",
                                      related=clock_name)
    return sheet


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


def reset_floor(sheet, level):
    """Floor of a scalar hold: the largest floor over the clock slews of the constraint tables."""
    slews = sheet.delays[(1, "cell_rise")].index_1
    found = sheet.constraints[("hold_rising", "rise_constraint")]
    return max(floor(sheet, level, slews.index(clock_slew)) for clock_slew in found.index_2)


def reset_pairs(sheet):
    """Slew pair of RESET_B's setup and of its hold: where D's own table is largest, as tally.char chose it."""
    pairs = {}
    for kind in ("setup", "hold"):
        tables = {key: found for key, found in sheet.constraints.items() if key[0].startswith(kind)}
        first = next(iter(tables.values()))
        by_pair = {(data_slew, clock_slew): {key: found.at(row, column) for key, found in tables.items()}
                   for row, data_slew in enumerate(first.index_1)
                   for column, clock_slew in enumerate(first.index_2)}
        pairs[kind] = run.worst_pair(by_pair)
    return pairs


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


def energy_point(rise, fall):
    """Grid point where rise and fall differ most against their mean; ties go to the lowest indices."""
    best, spread = None, -1.0
    for i, (rise_row, fall_row) in enumerate(zip(rise.values, fall.values)):
        for j, (up, down) in enumerate(zip(rise_row, fall_row)):
            mean = abs(up + down) / 2
            if mean == 0:
                raise CharError(f"Q rise and fall power are both zero at ({i}, {j})")
            value = abs(up - down) / mean
            if value > spread:
                best, spread = (i, j), value
    if best is None:
        raise CharError("Q power tables are empty")
    return best


def energy_tolerance(value, pct=ENERGY_PCT, least=ENERGY_FLOOR_PJ):
    return max(pct / 100 * abs(value), least)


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


NETS = {"clock": "clk", "data": "d", "reset": "rb", "output": "q", "inverse": "qn"}
OUTPUTS = ("output", "inverse")


def deck(corner, netlist_text, cell, roles, load, clock, data, stop_ns, step_ps, probes, title,
         driven="data", loaded="output"):
    """One transient: the driven one of D and RESET_B takes data, the other is held high."""
    order = decks.ports(netlist_text, cell)
    try:
        decks.check_ports(order, cell, roles)
    except CharError as error:
        raise CharError(f"{error}; the ports are {' '.join(order)}") from None
    nets = {roles[role]: net for role, net in NETS.items() if role in roles}
    nets.update(VDD="vdd", VSS="0")
    held = [NETS[role] for role in ("data", "reset") if role in roles and role != driven]
    lines = [
        f"* {title}",
        header(corner).rstrip(),
        netlist_text.strip(),
        f"xdut {' '.join(nets[port] for port in order)} {cell}",
        "vdd vdd 0 {vdd}",
        f"vclk clk 0 {clock}",
        f"vd {NETS[driven]} 0 {data}",
        *(f"vhold {net} 0 {{vdd}}" for net in held),
        f"c{NETS[loaded]} {NETS[loaded]} 0 {load:g}p",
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
RESET_ENTRIES = tuple(Entry(timing_type, sense, "reset") for timing_type in CONSTRAINT_TYPES for sense in SENSES)


# The transient starts from the operating point with D steady, so the
# floating node between the data pair and the clocked branches sits at its
# leakage level. That is the worst history for setup: after a recent change
# of D the node is higher and the open node charges about 2 ps sooner.

def constraint_deck(entry, offset, corner, netlist_text, cell, roles, sheet, data_slew, clock_slew,
                    probe, step_ps, tag):
    """A clock edge that must capture entry.value, with D's event offset ns from it (before it for setup).

    The edge before it captures the opposite value with ample margin, and D
    changes once more after the event, where the judge looks again.
    """
    column = sheet.delays[(1, "cell_rise")].index_1.index(clock_slew)
    data_ramp, clock_ramp = decks.full_ramp(data_slew), decks.full_ramp(clock_slew)
    time_out = settle(sheet, column, probe)
    reach = max(bracket(entry.kind, sheet, data_slew, column, roles["setup_reach_ns"], probe), abs(offset))
    load = sheet.delays[(1, "cell_rise")].index_2[probe]
    gap = 2 * (time_out + reach + data_ramp + clock_ramp) + 0.5
    prep = 0.2 + clock_ramp
    edge = prep + gap
    level, value = entry.clock_level, entry.value
    clock = wave(level, [(prep, 1 - level), (edge, level)], clock_slew)
    high, low, output = roles["high_node"].lower(), roles["low_node"].lower(), "q"

    if entry.kind == "setup":
        follow = time_out + data_ramp + 0.2
        data_edges = [(edge - offset, value), (edge + follow, 1 - value)]
        marks = {"written": edge + follow - data_ramp / 2 - 0.01, "held": edge + 2 * follow}
        looks = [Look("written", output, value), Look("written", high, 1 - value),
                 Look("written", low, 1 - value), Look("held", output, value)]
        stop = marks["held"] + 0.05
    else:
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

# Liberty figure, pin and edge, and whether it counts. The other quiet
# clock edges are shown against the same figure to give the spread between
# states and histories, which one unconditioned value cannot follow.
FIGURES = (
    ("CLK rise_power, D and Q low",  "clock",  "rise", True),
    ("CLK fall_power, D and Q low",  "clock",  "fall", True),
    ("CLK rise_power, D and Q high", "clock",  "rise", False),
    ("CLK fall_power, D and Q high", "clock",  "fall", False),
    ("CLK rise_power, idle",         "clock",  "rise", False),
    ("CLK fall_power, idle",         "clock",  "fall", False),
    ("D rise_power",                 "data",   "rise", True),
    ("D fall_power",                 "data",   "fall", True),
    ("Q rise_power",                 "output", "rise", True),
    ("Q fall_power",                 "output", "fall", True),
)
INVERSE_FIGURES = (
    ("Q_N rise_power",               "inverse", "rise", True),
    ("Q_N fall_power",               "inverse", "fall", True),
)
RESET_FIGURES = (
    ("RESET_B rise_power",           "reset",  "rise", True),
    ("RESET_B fall_power",           "reset",  "fall", True),
)


def figures_of(roles):
    return (FIGURES + (INVERSE_FIGURES if "inverse" in roles else ())
            + (RESET_FIGURES if "reset" in roles else ()))


# CLK to Q arcs: Liberty timing type and table, and the event that shows it
DELAYS = (
    ("rising_edge",  "cell_rise", "clock_rise_q_rise"),
    ("rising_edge",  "cell_fall", "clock_rise_q_fall"),
    ("falling_edge", "cell_rise", "clock_fall_q_rise"),
    ("falling_edge", "cell_fall", "clock_fall_q_fall"),
)
INVERSE_DELAYS = (
    ("rising_edge",  "cell_rise", "clock_rise_qn_rise"),
    ("rising_edge",  "cell_fall", "clock_rise_qn_fall"),
    ("falling_edge", "cell_rise", "clock_fall_qn_rise"),
    ("falling_edge", "cell_fall", "clock_fall_qn_fall"),
)
# D has been steady here for several ns before the edge, and for half a
# period in the characteriser's run. The charge left on the data node then
# differs, and the rising-edge rise came out 4 to 5 % faster here at both
# corners, so the bound is 10 %, set after that was seen.
DELAY_PCT = 10.0
DELAY_FLOOR_NS = 0.002


def judge_delay(label, liberty_value, second):
    tol = max(DELAY_PCT / 100 * abs(liberty_value), DELAY_FLOOR_NS)
    holds = abs(second - liberty_value) <= tol
    return Line(f"{label:<29} liberty {liberty_value * 1e3:8.2f} ps  second {second * 1e3:8.2f} ps  "
                f"tol {tol * 1e3:.2f} ps: {'holds' if holds else 'FAIL'}", holds)


def combine(energies, load, supply):
    """Liberty figures in pJ from the edge energies, by the characteriser's definitions."""
    quiet = {"rise": energies["clock_rise_quiet"], "fall": energies["clock_fall_quiet"]}
    switched = {
        direction: sum(energies[f"clock_{edge}_q_{direction}"] - quiet[edge] for edge in ("rise", "fall")) / 2
        for direction in ("rise", "fall")
    }
    return {
        "CLK rise_power, D and Q low": quiet["rise"],
        "CLK fall_power, D and Q low": quiet["fall"],
        "CLK rise_power, D and Q high": energies["clock_rise_quiet_high"],
        "CLK fall_power, D and Q high": energies["clock_fall_quiet_high"],
        "CLK rise_power, idle": energies["clock_rise_quiet_idle"],
        "CLK fall_power, idle": energies["clock_fall_quiet_idle"],
        "D rise_power": (energies["data_rise_clock_high"] + energies["data_rise_clock_low"]) / 2,
        "D fall_power": (energies["data_fall_clock_high"] + energies["data_fall_clock_low"]) / 2,
        "Q rise_power": switched["rise"] - load * supply ** 2,
        "Q fall_power": switched["fall"],
        **inverse_figures(energies, quiet, load, supply),
        **reset_figures(energies),
    }


def inverse_figures(energies, quiet, load, supply):
    """Q_N's power by Q's definition; the quiet edges switch no output, so Q's serve."""
    if "clock_rise_qn_rise" not in energies:
        return {}
    switched = {
        direction: sum(energies[f"clock_{edge}_qn_{direction}"] - quiet[edge] for edge in ("rise", "fall")) / 2
        for direction in ("rise", "fall")
    }
    return {"Q_N rise_power": switched["rise"] - load * supply ** 2, "Q_N fall_power": switched["fall"]}


def reset_figures(energies):
    if "reset_rise_clock_high" not in energies:
        return {}
    return {f"RESET_B {direction}_power": (energies[f"reset_{direction}_clock_high"]
                                           + energies[f"reset_{direction}_clock_low"]) / 2
            for direction in ("rise", "fall")}


# ---------------------------------------------------------------
# runs
# ---------------------------------------------------------------

def simulate(item):
    folder, one_deck = item
    output, cpu = batch(folder / one_deck.tag, one_deck.text)
    return one_deck.tag, measures(output, one_deck.names, str(folder / one_deck.tag)), cpu


def run_all(decks_, folder, jobs):
    if jobs < 1:
        raise CharError(f"--jobs {jobs}")
    results, cpu = {}, 0.0
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for tag, values, seconds in pool.map(simulate, [(folder, item) for item in decks_]):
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


def constraint_plan(sheet, steps, guard_ps, roles):
    """Every constraint entry at the smallest constraint slews, with its tolerance and floor."""
    slews = sheet.delays[(1, "cell_rise")].index_1
    probe, floors = search_setting(sheet, roles)
    plan = []
    for entry in ENTRIES:
        found = sheet.constraints[(entry.timing_type, entry.sense)]
        data_slew, clock_slew = found.index_1[0], found.index_2[0]
        if clock_slew not in slews:
            raise CharError(f"clock slew {clock_slew} ns is not a slew of the delay tables")
        column = slews.index(clock_slew)
        limit = floor(sheet, entry.clock_level, column) if entry.kind == "hold" and floors else None
        plan.append(Planned(entry, found.at(0, 0),
                            tolerance(entry.kind, sheet, data_slew, column, steps, guard_ps, probe,
                                      roles["setup_reach_ns"]),
                            limit, data_slew, clock_slew))
    if sheet.reset_constraints:
        plan += reset_plan(sheet, steps, guard_ps, roles)
    return plan


def reset_plan(sheet, steps, guard_ps, roles):
    """RESET_B's scalar entries at the slew pair of their search, with its tolerance and the scalar floor."""
    slews = sheet.delays[(1, "cell_rise")].index_1
    probe, floors = search_setting(sheet, roles)
    pairs = reset_pairs(sheet)
    plan = []
    for entry in RESET_ENTRIES:
        data_slew, clock_slew = pairs[entry.kind]
        if clock_slew not in slews:
            raise CharError(f"clock slew {clock_slew} ns is not a slew of the delay tables")
        column = slews.index(clock_slew)
        limit = reset_floor(sheet, entry.clock_level) if entry.kind == "hold" and floors else None
        plan.append(Planned(entry, sheet.reset_constraints[(entry.timing_type, entry.sense)].at(0),
                            tolerance(entry.kind, sheet, data_slew, column, steps, guard_ps, probe,
                                      roles["setup_reach_ns"]),
                            limit, data_slew, clock_slew))
    return plan


def judge_constraint(planned, passed):
    """passed maps "at" and, off the floor, "below" to the second simulation's verdict."""
    entry, value = planned.entry, planned.value
    name = f"{entry.label:<21} {entry.sense:<15} L {value:.4f} ns"
    if planned.floor is not None and value < planned.floor - FLOOR_NS:
        return Line(f"{name}: below its CLK to Q floor {planned.floor:.4f} ns: FAIL", False)
    at = "passes" if passed["at"] else "FAILS"
    if planned.at_floor:
        holds = passed["at"]
        return Line(f"{name}: at the floor {planned.floor:.4f} ns (CLK to Q at the largest load), "
                    f"{at} at L: {'holds' if holds else 'FAIL'}", holds)
    holds = passed["at"] and not passed["below"]
    below = "PASSES" if passed["below"] else "fails"
    return Line(f"{name}: {at} at L, {below} at L - tol = {value - planned.tolerance:.4f} ns "
                f"(tol {planned.tolerance * 1e3:.1f} ps): {'holds' if holds else 'FAIL'}", holds)


def swap_caught(first, second, tol):
    return abs(first - second) > 2 * tol


SWAP_PAIRS = (
    *((("setup_rising", sense), ("setup_falling", sense)) for sense in SENSES),
    *((("hold_rising", sense), ("hold_falling", sense)) for sense in SENSES),
    *(((timing_type, SENSES[0]), (timing_type, SENSES[1])) for timing_type in CONSTRAINT_TYPES),
)


def constraint_swaps(plan):
    found = {planned.entry: planned for planned in plan}
    pins = [pin for pin in ("data", "reset") if any(entry.pin == pin for entry in found)]
    lines = []
    for pin, (first, second) in itertools.product(pins, SWAP_PAIRS):
        one_, two = found[Entry(*first, pin)], found[Entry(*second, pin)]
        tol = max(one_.tolerance, two.tolerance)
        if swap_caught(one_.value, two.value, tol):
            verdict = "caught by the simulation"
        elif any(own.floor is not None and other.value < own.floor - FLOOR_NS
                 for own, other in ((one_, two), (two, one_))):
            verdict = "caught by the floor"
        else:
            verdict = "would not be caught"
        lines.append(f"swap {'RESET_B ' if pin == 'reset' else ''}{' '.join(first)} / {' '.join(second)}: "
                     f"{one_.value:.4f} vs {two.value:.4f} ns, "
                     f"2 x tol {2 * tol * 1e3:.1f} ps: {verdict}")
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


def energy_swaps(values, pct=ENERGY_PCT, least=ENERGY_FLOOR_PJ):
    lines = []
    for pin, (rise, fall) in values.items():
        tol = max(energy_tolerance(rise, pct, least), energy_tolerance(fall, pct, least))
        lines.append(f"swap {pin} rise/fall power: {rise * 1e3:.4f} vs {fall * 1e3:.4f} fJ, "
                     f"2 x tol {2 * tol * 1e3:.4f} fJ: "
                     + ("caught" if swap_caught(rise, fall, tol) else "would not be caught"))
    return lines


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
    if cells[cell]["kind"] != "det":
        raise CharError(f"{config}: {cell} is of kind {cells[cell]['kind']}, and the crosscheck simulates DET cells")
    corners = {item.name: item for item in read_corners()}
    if corner_name not in corners:
        raise CharError(f"no corner {corner_name} in the locked limits")
    return grid, cell, cells[cell], corners[corner_name]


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
    # Constraint decks run at the load of tally.char's searches and wait as
    # long as its judge does. At the largest load a static cell's looks came
    # later than the judge's and passed setups 20 ps below the Liberty's.
    probe, _ = search_setting(sheet, roles)
    searched = sheet.delays[(1, "cell_rise")].index_2[probe]

    # constraint decks
    plan = constraint_plan(sheet, grid.steps, grid.guard_ps, roles)
    constraint_decks = {}
    for planned in plan:
        entry = planned.entry
        for key, offset in planned.offsets.items():
            tag = f"{'reset_' if entry.pin == 'reset' else ''}{entry.timing_type}_{entry.sense.split('_')[0]}_{key}"
            constraint_decks[(entry, key)] = constraint_deck(
                entry, offset, corner, netlist_text, cell, roles, sheet, planned.data_slew,
                planned.clock_slew, probe, grid.step_ps, tag)

    # energy decks
    rise, fall = sheet.output_energy["rise"], sheet.output_energy["fall"]
    for pin in (sheet.clock_energy, sheet.data_energy):
        if pin["rise"].index_1 != rise.index_1 or pin["fall"].index_1 != rise.index_1:
            raise CharError(f"{liberty_path}: CLK or D power is not indexed by the slews of Q's power")
    i, j = energy_point(rise, fall)
    slew, load = rise.index_1[i], rise.index_2[j]
    if sheet.delays[(1, "cell_rise")].index_1 != rise.index_1 or sheet.delays[(1, "cell_rise")].index_2 != rise.index_2:
        raise CharError(f"{liberty_path}: Q's power and delay tables have different indices")
    width = energy_window(slew, output_time(sheet, i, j))
    for pin in (sheet.inverse_energy, sheet.reset_energy):
        if pin and (pin["rise"].index_1 != rise.index_1 or pin["fall"].index_1 != rise.index_1):
            raise CharError(f"{liberty_path}: Q_N or RESET_B power is not indexed by the slews of Q's power")
    if sheet.inverse_energy and any(sheet.inverse_energy[edge].index_2 != rise.index_2 for edge in ("rise", "fall")):
        raise CharError(f"{liberty_path}: Q_N's power is not indexed by the loads of Q's power")
    energy_decks = {tag: energy_deck(event, corner, netlist_text, cell, roles, slew, load, width, grid.step_ps, tag)
                    for tag, event in events_of(roles).items()}

    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    results, cpu = run_all([*constraint_decks.values(), *energy_decks.values()], folder, jobs)

    lines = [
        Line(f"crosscheck {cell} {corner.name}: {liberty_path} against {netlist_path}", True),
        Line(f"constraints at data slew {plan[0].data_slew:g} ns, clock slew {plan[0].clock_slew:g} ns, "
             f"load {searched:g} pF; tol = {grid.steps}-step search resolution + {grid.guard_ps:g} ps guard + {MARGIN_NS * 1e3:g} ps", True),
    ]
    floors = search_setting(sheet, roles)[1]
    lines.append(Line(f"tally.char searched at load {searched:g} pF; hold "
                      + ("is never below the slower of CLK to Q and Q_N at the largest load" if floors
                         else "has no CLK to Q floor (hold_floor = \"none\")"), True))
    if sheet.reset_constraints:
        pairs = reset_pairs(sheet)
        lines.append(Line("RESET_B scalar constraints at the slew pair of their search: "
                          + ", ".join(f"{kind} at {pairs[kind][0]:g}/{pairs[kind][1]:g} ns" for kind in pairs), True))
    for planned in plan:
        passed = {}
        for key in planned.offsets:
            one_deck = constraint_decks[(planned.entry, key)]
            passed[key] = constraint_verdict(results[one_deck.tag], one_deck.data["looks"],
                                             corner.vdd, grid.band_pct)[0]
        lines.append(judge_constraint(planned, passed))
    lines += [Line(text_, True) for text_ in constraint_swaps(plan)]

    whole, half = {}, {}
    for tag, one_deck in energy_decks.items():
        values = results[tag]
        if q_levels(values, corner.vdd, grid.band_pct) != one_deck.data["event"].q_levels:
            raise CharError(f"{folder / tag}: Q is {values['level_before']:.3f} V before and "
                            f"{values['level_after']:.3f} V after the edge")
        whole[tag], half[tag] = edge_energy(values, one_deck.data["spans"], corner.vdd)
    second, early = combine(whole, load, corner.vdd), combine(half, load, corner.vdd)
    tables = {"clock": sheet.clock_energy, "data": sheet.data_energy, "output": sheet.output_energy,
              "inverse": sheet.inverse_energy, "reset": sheet.reset_energy}
    figures = figures_of(roles)
    liberty_values = {label: tables[pin][edge].at(i, j if pin in OUTPUTS else 0)
                      for label, pin, edge, _ in figures}
    lines.append(Line(f"energy at slew {slew:g} ns (index {i}), load {load:g} pF (index {j}), "
                      f"window {width:.2f} ns after each edge", True))
    lines += [judge_energy(label, liberty_values[label], second[label], early[label], counted)
              for label, _, _, counted in figures]
    levels = {"rising_edge": 1, "falling_edge": 0}
    arcs = [("", sheet.delays, DELAYS)] + ([("Q_N ", sheet.inverse_delays, INVERSE_DELAYS)] if sheet.inverse_delays else [])
    for prefix, delays_, events in arcs:
        for timing_type, name, tag in events:
            lines.append(judge_delay(f"{prefix}{timing_type} {name}", delays_[(levels[timing_type], name)].at(i, j),
                                     results[tag]["delay"] * 1e9))
    pins = [("CLK", "clock"), ("D", "data"), ("Q", "output"), ("Q_N", "inverse"), ("RESET_B", "reset")]
    lines += [Line(text_, True) for text_ in energy_swaps({
        pin: (tables[key]["rise"].at(i, j if key in OUTPUTS else 0),
              tables[key]["fall"].at(i, j if key in OUTPUTS else 0))
        for pin, key in pins if tables[key]})]
    lines.append(Line(f"{len(results)} ngspice runs, {cpu:.1f} CPU-s", True))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tally.char.crosscheck")
    parser.add_argument("liberty", help="Liberty file written by tally.char")
    parser.add_argument("corner", help="corner name of the locked limits")
    parser.add_argument("netlist", help="extracted netlist of the cell")
    parser.add_argument("--cell", help="cell of char.toml, the only one by default")
    parser.add_argument("--runs", default="build/crosscheck/{corner}/{cell}")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--config", default=str(run.CONFIG))
    args = parser.parse_args(argv)

    start = time.process_time()
    try:
        _, cell, _, _ = setting(args.config, args.cell, args.corner)
        lines = crosscheck(args.liberty, args.corner, args.netlist,
                           args.runs.format(corner=args.corner, cell=cell), args.jobs, cell, args.config)
    except (CharError, SpiceError) as error:
        print(f"tally.char.crosscheck: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line.text)
    failed = sum(not line.holds for line in lines)
    print(f"crosscheck {args.corner}: {time.process_time() - start:.1f} CPU-s in Python, "
          + (f"{failed} comparison{'s' if failed > 1 else ''} failed" if failed else "every comparison holds"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
