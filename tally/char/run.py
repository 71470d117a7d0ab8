# ---------------------------------------------------------------
# run.py  ngspice jobs of one cell at one corner
# ---------------------------------------------------------------

import concurrent.futures
import dataclasses
import itertools
import math
import pathlib
import re
import shutil
import tomllib

from tally.char import decks
from tally.char.decks import PIN_ROLES
from tally.char.search import CharError, Search, judge, miss_pct
from tally.spice import Session, SpiceError, batch, measures

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = ROOT / "char.toml"
# roles of each kind: required, then optional
KINDS = {
    "det":    (("data", "clock", "output", "high_node", "low_node"), ("reset", "inverse", "store_node")),
    "buffer": (("input", "output"), ()),
    "tap":    ((), ()),
}
# properties of each kind and their allowed words; every one is required
CHOICES = {
    "det": {"hold_floor": ("clock_to_q", "none"), "search_load": ("largest", "smallest"),
            "data_history": ("steady", "toggled"), "data_setup": ("shared", "alone")},
}
# delay-run timing: half period at no slew and no load, its growth per pF,
# and the largest internal step of a search
TIMING = ("half_period_ns", "settle_ns_per_pf", "search_step_ps", "setup_reach_ns")
# rest before every event of a delay run, which may be none
REST_KEY = "quiet_settle_ns"
# largest internal step of the delay runs, one for each load
STEPS_KEY = "delay_step_ps"
# histories that each lone setup event runs after
HISTORIES_KEY = "setup_histories"
# setup reach of RESET_B, in a cell that has one
RESET_REACH_KEY = "reset_reach_ns"
SEARCH_LOW_NS = -0.2
SETUP_REACH_NS = 0.4


# ---------------------------------------------------------------
# configuration
# ---------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple
    constraint_slews: tuple
    steps: int
    band_pct: float
    step_ps: float
    guard_ps: float


def positive_list(value, name, source):
    if not isinstance(value, list) or not value:
        raise CharError(f"{source}: {name} is not a list")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not item > 0:
            raise CharError(f"{source}: {name} holds {item!r}")
    if sorted(value) != value or len(set(value)) != len(value):
        raise CharError(f"{source}: {name} is not strictly rising")
    return tuple(float(item) for item in value)


def read_config(path=CONFIG):
    path = pathlib.Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CharError(f"{path}: no configuration")
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path}: {error}")
    grid = config.get("grid")
    if not isinstance(grid, dict):
        raise CharError(f"{path}: no [grid]")
    slews = positive_list(grid.get("slew_ns"), "slew_ns", path)
    constraint_slews = positive_list(grid.get("constraint_slew_ns"), "constraint_slew_ns", path)
    missing = [slew for slew in constraint_slews if slew not in slews]
    if missing:
        raise CharError(f"{path}: constraint slews {missing} are not delay slews")
    steps = grid.get("search_steps")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 2:
        raise CharError(f"{path}: search_steps is {steps!r}")
    band = grid.get("band_pct")
    step = grid.get("time_step_ps")
    guard = grid.get("guard_ps")
    for name, value in (("band_pct", band), ("time_step_ps", step), ("guard_ps", guard)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise CharError(f"{path}: {name} is {value!r}")
    result = Grid(slews, positive_list(grid.get("load_pf"), "load_pf", path), constraint_slews,
                  steps, float(band), float(step), float(guard))

    cells = {}
    for name, entry in (config.get("cell") or {}).items():
        cells[name] = cell_entry(name, entry, result, path)
    if not cells:
        raise CharError(f"{path}: no [cell.NAME] entries")
    return result, cells


def cell_entry(name, entry, grid, path):
    """Roles of one cell, with its own load axis where it has one."""
    kind = entry.get("kind")
    if kind not in KINDS:
        raise CharError(f"{path}: cell {name} is of kind {kind!r}, which tally.char does not know")
    required, optional = KINDS[kind]
    lost = [role for role in required if not isinstance(entry.get(role), str)]
    if lost:
        raise CharError(f"{path}: cell {name} has no {', '.join(lost)}")
    choices = CHOICES.get(kind, {})
    properties = (*choices, *TIMING, REST_KEY, STEPS_KEY, HISTORIES_KEY) if kind == "det" else ()
    if kind == "det" and "reset" in entry:
        properties += (RESET_REACH_KEY,)
    known = {"kind", "reason", *required, *optional, *properties}
    if kind != "tap":
        known.add("load_pf")
    stray = sorted(key for key in entry if key not in known)
    if stray:
        raise CharError(f"{path}: cell {name} of kind {kind} has no use for {', '.join(stray)}")
    roles = {"kind": kind}
    for role in (*required, *optional):
        if role in entry:
            if not isinstance(entry[role], str) or not entry[role]:
                raise CharError(f"{path}: cell {name} has {role} = {entry[role]!r}")
            roles[role] = entry[role]
    pins = [roles[role] for role in PIN_ROLES if role in roles]
    if len(set(pins)) != len(pins):
        raise CharError(f"{path}: cell {name} gives one pin two roles")

    # properties
    for key, words in choices.items():
        if entry.get(key) not in words:
            raise CharError(f"{path}: cell {name} has {key} = {entry.get(key)!r}, "
                            f"not one of {', '.join(words)}")
        roles[key] = entry[key]
    timing_keys = (*TIMING, RESET_REACH_KEY) if "reset" in roles else TIMING
    for key in timing_keys if kind == "det" else ():
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise CharError(f"{path}: cell {name} has {key} = {value!r}")
        roles[key] = float(value)
    if kind == "det":
        value = entry.get(REST_KEY)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise CharError(f"{path}: cell {name} has {REST_KEY} = {value!r}")
        roles[REST_KEY] = float(value)

    if "load_pf" in entry:
        roles["loads"] = positive_list(entry["load_pf"], f"cell {name} load_pf", path)
    elif kind != "tap":
        roles["loads"] = grid.loads
    if kind == "det":
        steps = entry.get(STEPS_KEY)
        count = len(roles["loads"])
        if not isinstance(steps, list) or len(steps) != count:
            raise CharError(f"{path}: cell {name} has {STEPS_KEY} = {steps!r}, not one step for each of {count} loads")
        for step in steps:
            if isinstance(step, bool) or not isinstance(step, (int, float)) or not step > 0:
                raise CharError(f"{path}: cell {name} has {STEPS_KEY} holding {step!r}")
        roles[STEPS_KEY] = tuple(float(step) for step in steps)
        roles[HISTORIES_KEY] = histories_entry(entry.get(HISTORIES_KEY), "store_node" in roles, name, path)
    return roles


def histories_entry(histories, static, name, path):
    """The setup histories of a DET entry: known names, none twice, and idle only for a static cell."""
    known = decks.SETUP_HISTORIES
    if (not isinstance(histories, list) or not histories
            or any(not isinstance(history, str) or history not in known for history in histories)
            or len(set(histories)) != len(histories)):
        raise CharError(f"{path}: cell {name} has {HISTORIES_KEY} = {histories!r}, "
                        f"not a list of {', '.join(known)} with none twice")
    # A dynamic cell loses its state at rest, so it has no idle history.
    if "idle" in histories and not static:
        raise CharError(f"{path}: cell {name} has no store_node, so it has no idle history")
    return tuple(histories)


# ---------------------------------------------------------------
# delay runs
# ---------------------------------------------------------------

# Q after each edge of decks.DELAY_EDGES and decks.RESET_CLOCK
Q_AFTER = {2: 1, 3: 0, 4: 0, 5: 1, 6: 0, 7: 0}
Q_AFTER_RESET = {8: 1, 9: 0, 10: 1, 11: 1, 12: 0}

# edge of each arc, for Q and for Q_N
ARC_EDGES = ((5, "rising_rise"), (3, "rising_fall"), (2, "falling_rise"), (6, "falling_fall"))
INVERSE_EDGES = ((3, "rising_rise"), (5, "rising_fall"), (6, "falling_rise"), (2, "falling_fall"))


def delay_figures(values, supply, load, half_period, band_pct, source, inverse=False, reset_edges=False,
                  reset_half_period=None):
    """Delays, slews, energies and pin charges of one delay run, in ns, pJ and pF."""
    if reset_edges and (reset_half_period is None or not reset_half_period > 0):
        raise CharError(f"{source}: the RESET_B edges have no half period of their own")
    levels = [(index, level, "D") for index, level in Q_AFTER.items()]
    if reset_edges:
        levels += [(index, level, "RESET_B") for index, level in Q_AFTER_RESET.items()]
    for index, level, pin in levels:
        level_seen = values[f"settled{index}"]
        if miss_pct(level_seen, level, supply) >= band_pct:
            raise CharError(f"{source}: Q is {level_seen:.3f} V before {pin} changes after edge {index}")
    if inverse:
        for index, level in Q_AFTER.items():
            level_seen = values[f"tsettled{index}"]
            if miss_pct(level_seen, 1 - level, supply) >= band_pct:
                raise CharError(f"{source}: Q_N is {level_seen:.3f} V before D changes after edge {index}")

    # Supply energy of a window less the quiet current before it, in pJ. Every
    # clock edge has a window of the same length, as has every D edge and
    # every RESET_B edge.
    def energy(charge, quiet, span):
        return -supply * (values[charge] - values[quiet] * span) * 1e12

    clock_span = half_period / 2 + 9e-12
    data_span = half_period / 2

    def edge_energy(index, tag=""):
        return energy(f"{tag}charge{index}", f"{tag}quiet{index}", clock_span)

    # Q may stop short of its rail when D changes, so a rise is charged only
    # for the swing it made.
    def load_energy(index, tag=""):
        return load * supply * (values[f"{tag}settled{index}"] - values[f"{tag}start{index}"])

    figures = {}
    arcs = [("", "", ARC_EDGES)] + ([("inverse_", "t", INVERSE_EDGES)] if inverse else [])
    for prefix, tag, edges in arcs:
        for index, key in edges:
            delay = figures[f"{prefix}delay_{key}"] = values[f"{tag}delay{index}"] * 1e9
            slew = figures[f"{prefix}slew_{key}"] = values[f"{tag}slew{index}"] * 1e9
            if not delay > 0 or not slew > 0:
                raise CharError(f"{source}: {prefix}{key} delay {delay} ns, slew {slew} ns")

    # The clock's own share is given on CLK, so Q carries only what its
    # switching adds, less on a rise the energy that the supply delivers
    # to the load (C VDD times the swing of Q).
    quiet_rising = edge_energy(7)
    quiet_falling = edge_energy(4)
    figures["clock_rise_energy"] = quiet_rising
    figures["clock_fall_energy"] = quiet_falling
    figures["output_rise_energy"] = 0.5 * ((edge_energy(5) - quiet_rising - load_energy(5))
                                           + (edge_energy(2) - quiet_falling - load_energy(2)))
    figures["output_fall_energy"] = 0.5 * ((edge_energy(3) - quiet_rising)
                                           + (edge_energy(6) - quiet_falling))

    # Q_N rises where Q falls, on the twin with the load on Q_N
    if inverse:
        twin_rising, twin_falling = edge_energy(7, "t"), edge_energy(4, "t")
        figures["inverse_rise_energy"] = 0.5 * ((edge_energy(3, "t") - twin_rising - load_energy(3, "t"))
                                                + (edge_energy(6, "t") - twin_falling - load_energy(6, "t")))
        figures["inverse_fall_energy"] = 0.5 * ((edge_energy(5, "t") - twin_rising)
                                                + (edge_energy(2, "t") - twin_falling))

    data = [energy(f"dcharge{index}", f"dquiet{index}", data_span) for index in range(4)]
    figures["data_rise_energy"] = 0.5 * (data[0] + data[2])
    figures["data_fall_energy"] = 0.5 * (data[1] + data[3])

    pins = [("data", ("dpin0", "dpin2"), ("dpin1", "dpin3")), ("clock", ("clock7",), ("clock4",))]
    if reset_edges:
        reset = [energy(f"rcharge{index}", f"rquiet{index}", reset_half_period / 2) for index in range(4)]
        figures["reset_rise_energy"] = 0.5 * (reset[1] + reset[3])
        figures["reset_fall_energy"] = 0.5 * (reset[0] + reset[2])
        pins.append(("reset", ("rpin1", "rpin3"), ("rpin0", "rpin2")))
    for name, rising, falling in pins:
        into = [-values[key] for key in rising]
        back = [values[key] for key in falling]
        if min(into) <= 0 or min(back) <= 0:
            raise CharError(f"{source}: {name} pin charge has the wrong sign")
        figures[f"{name}_rise_cap"] = sum(into) / len(into) / supply * 1e12
        figures[f"{name}_fall_cap"] = sum(back) / len(back) / supply * 1e12
    return figures


# A quiet window may draw at most QUIET_RATIO times the supply current at
# rest. Over the 7 x 7 grid of tests/cases/char_wide_grid.toml at both
# corners, on the schematic and on the extracted cell, no quiet window drew
# more than 1.09 times its current at rest. A window 1 ns after X's rise
# into 1.2 pF drew 1e5 times as much at ss_1p08V_125C.
QUIET_RATIO = 2.0
SETTLE_TRIES = 3

# quiet windows after an edge: where, the current, X at the opening, X's
# rail and the current at rest
SETTLE_CHECKS = (("before the fall", "quiet_fall", "level_fall", 1, "rest_fall"),
                 ("after the fall", "quiet_end", "level_end", 0, "quiet_rise"))


class Unsettled(CharError):
    pass


def buffer_settled(values, supply, band_pct, source):
    """Raise Unsettled unless X is on its rail before each quiet window and the window draws near its rest current."""
    keys = ["settled_rise", "settled_fall"]
    for _, current, opening, _, reference in SETTLE_CHECKS:
        keys += [current, opening, reference]
    missing = [key for key in keys if key not in values]
    if missing:
        raise CharError(f"{source}: no measure {', '.join(missing)}")
    for edge, level in (("rise", 1), ("fall", 0)):
        seen = values[f"settled_{edge}"]
        if miss_pct(seen, level, supply) >= band_pct:
            raise Unsettled(f"{source}: output is {seen:.3f} V at the end of the {edge} window")
    for where, current, opening, level, reference in SETTLE_CHECKS:
        seen = values[opening]
        if miss_pct(seen, level, supply) >= band_pct:
            raise Unsettled(f"{source}: output is {seen:.3f} V where the quiet window {where} opens")
        rest, quiet = -values[reference], -values[current]
        if not rest > 0:
            raise CharError(f"{source}: the supply current at rest {where} is {rest * 1e9:.3g} nA")
        if abs(quiet) > QUIET_RATIO * rest:
            raise Unsettled(f"{source}: the quiet window {where} draws {quiet * 1e9:.3g} nA, "
                            f"{abs(quiet) / rest:.1f} times the {rest * 1e9:.3g} nA at rest")


def buffer_figures(values, supply, load, half_period, band_pct, source):
    """Delays, slews, energies and input charges of one buffer run, in ns, pJ and pF."""
    figures = {}
    span = half_period
    for edge, level in (("rise", 1), ("fall", 0)):
        seen = values[f"settled_{edge}"]
        if miss_pct(seen, level, supply) >= band_pct:
            raise CharError(f"{source}: output is {seen:.3f} V at the end of the {edge} window")
        delay = figures[f"delay_{edge}"] = values[f"delay_{edge}"] * 1e9
        slew = figures[f"slew_{edge}"] = values[f"slew_{edge}"] * 1e9
        if not delay > 0 or not slew > 0:
            raise CharError(f"{source}: {edge} delay {delay} ns, slew {slew} ns")
        whole = -supply * (values[f"charge_{edge}"] - values[f"quiet_{edge}"] * span) * 1e12
        delivered = load * supply * (seen - values[f"start_{edge}"]) if level else 0.0
        figures[f"output_{edge}_energy"] = whole - delivered
    into, back = -values["pin_rise"], values["pin_fall"]
    if into <= 0 or back <= 0:
        raise CharError(f"{source}: input pin charge has the wrong sign")
    figures["input_rise_cap"] = into / supply * 1e12
    figures["input_fall_cap"] = back / supply * 1e12
    return figures


def delay_job(args):
    corner, netlist_text, cell, roles, grid, i, j, folder = args
    slew, load = grid.slews[i], cell_loads(roles, grid)[j]
    if roles["kind"] == "buffer":
        return buffer_job(corner, netlist_text, cell, roles, grid, i, j, folder)

    # RESET_B's energies and charge are read on the first load only, as the
    # input pins' tables are
    reset_edges = "reset" in roles and j == 0
    deck = decks.delay_deck(corner, netlist_text, cell, roles, slew, load, grid.step_ps,
                            reset_edges=reset_edges)
    count = 1
    try:
        output, cpu = batch(folder, deck.text)
    except SpiceError as error:
        if not stalled(error, deck.text):
            raise
        print(f"tally.char: {folder}: {STALL} at the cell's own step, run again at the print step", flush=True)
        folder = folder / "print_step"
        output, cpu = batch(folder, decks.at_print_step(deck.text))
        count = 2
    values = measures(output, deck.names, str(folder))
    figures = delay_figures(values, corner.vdd, load, deck.half_period, grid.band_pct, str(folder),
                            inverse="inverse" in roles, reset_edges=reset_edges,
                            reset_half_period=deck.reset_half_period)
    return (i, j), figures, count, cpu


# A run whose output has not settled runs again with a half period at least
# twice as long and long enough for the delays and slews it measured.
def buffer_job(corner, netlist_text, cell, roles, grid, i, j, folder):
    slew, load = grid.slews[i], cell_loads(roles, grid)[j]
    half_period, cpu = None, 0.0
    for attempt in range(SETTLE_TRIES):
        place = folder if attempt == 0 else folder / f"half_period_{attempt + 1}"
        deck = decks.buffer_deck(corner, netlist_text, cell, roles, slew, load, grid.step_ps,
                                 half_period=half_period)
        output, seconds = batch(place, deck.text)
        cpu += seconds
        values = measures(output, deck.names, str(place))
        try:
            buffer_settled(values, corner.vdd, grid.band_pct, str(place))
        except Unsettled as error:
            if attempt == SETTLE_TRIES - 1:
                raise CharError(f"{error}, with a half period of {deck.half_period * 1e9:.3f} ns "
                                f"in the last of {SETTLE_TRIES} runs") from None
            half_period = max(2 * deck.half_period, decks.buffer_need(slew, values))
            print(f"tally.char: {error}, run again with a half period of {half_period * 1e9:.3f} ns", flush=True)
            continue
        figures = buffer_figures(values, corner.vdd, load, deck.half_period, grid.band_pct, str(place))
        return (i, j), figures, attempt + 1, cpu


# The decks keep every breakpoint clear of the time points at which ngspice
# stalls (decks.mark_times). A transient that stalls all the same at a
# largest step above its print step is repeated with its largest step cut to
# the print step, the method that the cells' own steps were compared
# against, and tally.char says so. The CPU time of the stalled run is not
# counted.
STALL = "timestep too small"


def stalled(error, deck_text):
    """True for an ngspice stall in a deck whose largest step is above its print step."""
    step, _, largest = decks.tran_card(deck_text)
    return STALL in str(error).lower() and step != largest


def cell_loads(roles, grid):
    return roles.get("loads", grid.loads)


# ---------------------------------------------------------------
# constraint searches
# ---------------------------------------------------------------

def search_bracket(kind, data_slew, slowest, setup_reach=SETUP_REACH_NS):
    """Ends of a search in ns, for a data slew and the slowest CLK to Q at the search load.

    The far end grows with the data ramp and, for hold, with the time Q
    takes to settle.
    """
    data_ramp = decks.full_ramp(data_slew)
    if kind == "setup":
        return SEARCH_LOW_NS, setup_reach + data_ramp
    if kind == "hold":
        return SEARCH_LOW_NS, 2.5 * slowest + 0.2 + data_ramp
    raise CharError(f"unknown search {kind!r}")


def setup_reach(roles, pin):
    """How far before the clock edge a setup search of D ("data") or RESET_B ("reset") reaches, in ns."""
    return roles[RESET_REACH_KEY] if pin == "reset" else roles["setup_reach_ns"]


def resolution(kind, data_slew, slowest, steps, setup_reach=SETUP_REACH_NS):
    low, reach = search_bracket(kind, data_slew, slowest, setup_reach)
    return (reach - low) / 2 ** steps


def search_index(roles, count):
    """Index of the load on Q during setup and hold searches, in a load axis of count entries."""
    if count < 1:
        raise CharError("no load to search at")
    return 0 if roles["search_load"] == "smallest" else count - 1


def floored(roles):
    """True where hold is never below the cell's own CLK to Q delay (design review, finding S2)."""
    return roles["hold_floor"] == "clock_to_q"


def search_job(args):
    (kind, corner, netlist_text, cell, roles, grid, data_slew, clock_slew, low, reach, settle, folder, pin, single,
     history) = args
    loads = cell_loads(roles, grid)
    deck = decks.search_deck(kind, corner, netlist_text, cell, roles, data_slew, clock_slew,
                             loads[search_index(roles, len(loads))], reach, settle, grid.step_ps,
                             pin=pin, single=single, history=history)
    searches = {name: Search(f"{cell} {roles[pin]} {kind} {name} at {data_slew}/{clock_slew} ns",
                             low, reach, grid.steps)
                for name in deck.looks}
    trace = []
    session = Session(folder, deck.text)
    with session:
        for step in range(grid.steps):
            offsets = {name: search.next() for name, search in searches.items()}
            commands = [f"alterparam off_{name}={offset:.6e}" for name, offset in offsets.items()]
            commands += decks.search_marks(deck, offsets)
            commands += ["reset", "run", *deck.measure_lines]
            try:
                output = session.send(commands)
            except SpiceError as error:
                if not stalled(error, deck.text):
                    raise
                print(f"tally.char: {folder} step {step + 1}: {STALL} at the cell's own step, "
                      f"run again at the print step", flush=True)
                print_step, stop, _ = decks.tran_card(deck.text)
                output = session.send([f"tran {print_step} {stop} 0 {print_step}", *deck.measure_lines])
            values = measures(output, deck.measure_names, f"{folder} step {step + 1}")
            for name, search in searches.items():
                readings = {}
                for look in deck.looks[name]:
                    readings[(look.point, look.node)] = values[f"j_{name}_{look.point}_{look.node}"]
                passed, misses = judge(readings, deck.looks[name], corner.vdd, grid.band_pct)
                search.record(offsets[name], passed)
                trace.append((name, step + 1, offsets[name], passed, misses))
    # The node between the data pair and the clocked branches keeps the charge
    # of the last D change for tens of ns, which moves a boundary by about
    # 2 ps, so every constraint carries a guard.
    results = {name: search.result() * 1e9 + grid.guard_ps * 1e-3 for name, search in searches.items()}
    return (pin, kind, data_slew, clock_slew), results, session.runs, session.cpu_s, trace


# ---------------------------------------------------------------
# leakage
# ---------------------------------------------------------------

def leak_job(args):
    corner, netlist_text, cell, roles, grid, folder = args
    if roles["kind"] == "buffer":
        return buffer_leak_job(args)
    text = decks.leak_deck(corner, netlist_text, cell, roles, cell_loads(roles, grid)[0])
    net_d, net_c, net_q = (roles[key].lower() for key in ("data", "clock", "output"))
    static = "store_node" in roles
    supplies = f"v(vdd)*i(vdd) + v({net_c})*i(vclk) + v({net_d})*i(vdat)"
    if "reset" in roles:
        supplies += f" + v({roles['reset'].lower()})*i(vrst)"
    resets = (0, 1) if "reset" in roles else (None,)
    leakage = {}
    session = Session(folder, text)
    with session:
        for clock, data, reset, output in itertools.product((0, 1), (0, 1), resets, (0, 1)):
            levels = decks.leak_state(clock, data, output, corner.vdd, reset)
            commands = [f"alterparam {name}={value:.6g}" for name, value in levels.items()]
            # every source counts, the inputs' gate and junction leakage too
            commands += ["reset", "op", f"let leak_power = -({supplies})", "print leak_power",
                         f"let output_seen = v({net_q})", "print output_seen"]
            state = (clock, data, output) if reset is None else (clock, data, reset, output)
            label = "".join(str(level) for level in state)
            values = measures(session.send(commands), ["leak_power", "output_seen"], f"{folder} state {label}")
            power = values["leak_power"] * 1e12
            names = ("CLK", "D", "Q") if reset is None else ("CLK", "D", "RESET_B", "Q")
            shown = " ".join(f"{name} {level}" for name, level in zip(names, state))
            if not power > 0:
                raise CharError(f"{folder}: leakage {power:g} pW in state {shown}")
            if static:
                held_state(values["output_seen"], output, corner.vdd, grid.band_pct, f"{folder}: state {shown}")
            leakage[state] = power
    return "leakage", leakage, session.runs, session.cpu_s


def held_state(level, output, supply, band_pct, source):
    """A static cell keeps every state at DC, so an operating point with Q off its rail is a lost state."""
    if not math.isfinite(level) or miss_pct(level, output, supply) >= band_pct:
        raise CharError(f"{source}: Q is {level:.3f} V at the operating point, so the state is lost")


def buffer_leak_job(args):
    corner, netlist_text, cell, roles, grid, folder = args
    text = decks.buffer_leak_deck(corner, netlist_text, cell, roles, cell_loads(roles, grid)[0])
    net_a = roles["input"].lower()
    leakage = {}
    session = Session(folder, text)
    with session:
        for level in (0, 1):
            commands = [f"alterparam input_level={level * corner.vdd:.6g}", "reset", "op",
                        f"let leak_power = -(v(vdd)*i(vdd) + v({net_a})*i(vin))", "print leak_power"]
            values = measures(session.send(commands), ["leak_power"], f"{folder} input {level}")
            power = values["leak_power"] * 1e12
            if not power > 0:
                raise CharError(f"{folder}: leakage {power:g} pW with {roles['input']} at {level}")
            leakage[(level,)] = power
    return "leakage", leakage, session.runs, session.cpu_s


# ---------------------------------------------------------------
# one cell at one corner
# ---------------------------------------------------------------

@dataclasses.dataclass
class Characterised:
    cell: str
    corner: object
    grid: Grid
    roles: dict
    delays: dict
    constraints: dict
    hold_floor: dict
    leakage: dict
    runs: int
    cpu_s: float
    traces: list

    @property
    def kind(self):
        return self.roles["kind"]

    @property
    def loads(self):
        return cell_loads(self.roles, self.grid)


def table(delays, grid, key, loads=None):
    loads = grid.loads if loads is None else loads
    return [[delays[(i, j)][key] for j in range(len(loads))] for i in range(len(grid.slews))]


def worst_delay(delays, slew_index, load_index, keys):
    return max(delays[(slew_index, load_index)][key] for key in keys)


def pool_map(function, jobs, workers, cost=None):
    """Results of function on every job, in the order of jobs.

    With cost, the jobs are handed out longest first, so that no long job
    starts last and leaves the other workers idle.
    """
    order = sorted(range(len(jobs)), key=lambda index: -cost(jobs[index])) if cost else range(len(jobs))
    if workers == 1:
        results = {index: function(jobs[index]) for index in order}
    else:
        with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
            results = dict(zip(order, pool.map(function, [jobs[index] for index in order])))
    return [results[index] for index in range(len(jobs))]


def delay_cost(job):
    """Simulated time of a delay run in s."""
    corner, netlist_text, cell, roles, grid, i, j, folder = job
    slew, load = grid.slews[i], cell_loads(roles, grid)[j]
    if roles["kind"] == "buffer":
        return 3 * decks.buffer_half_period(slew, load)
    timing = (roles["half_period_ns"], roles["settle_ns_per_pf"])
    reset_edges = "reset" in roles and j == 0
    stop = decks.RESET_STOP if reset_edges else decks.DELAY_STOP
    time_of = decks.delay_clock(decks.delay_positions(roles, reset_edges), decks.delay_half_period(slew, load, *timing),
                                decks.reset_half_period(slew, load, *timing), roles[REST_KEY] * 1e-9)
    return time_of(stop)


def search_cost(job):
    """Simulated time of a search in s: its steps times one transient.

    A single event's transient is taken at five half periods, or two when idle.
    """
    (kind, corner, netlist_text, cell, roles, grid, data_slew, clock_slew, low, reach, settle, folder, pin, single,
     history) = job
    edges = decks.EVENT_EDGES if single is None else 1 if history == "idle" else 4
    return grid.steps * (edges + 1) * decks.search_half_period(data_slew, clock_slew, reach, settle)


# device cards that a tap may hold: none but parasitic capacitors
TAP_CARD = re.compile(r"^\s*([^*.+\s]).*$", re.MULTILINE)


def tap_body(netlist_text, cell, source):
    """Check that the subcircuit of a tap holds no device; capacitors between its rails are allowed."""
    start = re.search(rf"^\.subckt[ \t]+{re.escape(cell)}\b.*$", netlist_text, re.IGNORECASE | re.MULTILINE)
    end = re.search(r"^\.ends\b", netlist_text[start.end():], re.IGNORECASE | re.MULTILINE)
    body = netlist_text[start.end():start.end() + end.start()]
    devices = [match.group(0).strip() for match in TAP_CARD.finditer(body) if match.group(1).upper() != "C"]
    if devices:
        raise CharError(f"{source}: {cell} holds a device ({devices[0]}), "
                        f"and a tap is characterised by its area only")


def characterise(cell, roles, corner, netlist_path, grid, folder, workers):
    netlist_path = pathlib.Path(netlist_path)
    try:
        netlist_text = netlist_path.read_text()
    except FileNotFoundError:
        raise CharError(f"{netlist_path}: no extracted netlist, run signoff extract first")
    order = decks.ports(netlist_text, cell, str(netlist_path))
    try:
        decks.check_ports(order, cell, roles)
    except CharError as error:
        raise CharError(f"{netlist_path}: {error}") from None

    if roles["kind"] == "tap":
        tap_body(netlist_text, cell, str(netlist_path))
        return Characterised(cell, corner, grid, roles, {}, {}, {}, {}, 0, 0.0, [])

    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    runs, cpu = 0, 0.0

    loads = cell_loads(roles, grid)
    jobs = [(corner, netlist_text, cell, roles, grid, i, j, folder / f"delay_{i}_{j}")
            for i, j in itertools.product(range(len(grid.slews)), range(len(loads)))]
    delays = {}
    for key, figures, count, seconds in pool_map(delay_job, jobs, workers, delay_cost):
        delays[key] = figures
        runs += count
        cpu += seconds
    _, leakage, count, seconds = leak_job((corner, netlist_text, cell, roles, grid, folder / "leakage"))
    runs += count
    cpu += seconds
    if roles["kind"] == "buffer":
        return Characterised(cell, corner, grid, roles, delays, {}, {}, leakage, runs, cpu, [])

    # A dynamic cell is searched at the largest load, where Q, its storage
    # node, takes longest to settle. A static cell drives Q through an
    # inverter and is searched at the smallest load, where the judge looks
    # soonest after the edge.
    probe = search_index(roles, len(loads))
    floor = hold_floors(delays, grid, "inverse" in roles, loads) if floored(roles) else None

    # RESET_B is searched like D, with D held high, at every slew pair. A
    # reset may be held for any time, and the node between the NAND's series
    # devices creeps towards its leakage level all the while, so each setup
    # event of RESET_B runs alone after the operating point.
    pins = [pin for pin in ("data", "reset") if pin in roles]
    jobs = []
    for data_slew, clock_slew in itertools.product(grid.constraint_slews, repeat=2):
        index = grid.slews.index(clock_slew)
        slowest = worst_delay(delays, index, probe, OUTPUT_ARCS)
        slew_out = max(delays[(index, probe)][key] for key in
                       ("slew_rising_rise", "slew_rising_fall", "slew_falling_rise", "slew_falling_fall"))
        settle = (slowest + 1.5 * slew_out) * 1e-9
        for kind, pin in itertools.product(("setup", "hold"), pins):
            low, reach = search_bracket(kind, data_slew, slowest, setup_reach(roles, pin))
            tag = f"{'reset_' if pin == 'reset' else ''}{kind}_{grid.slews.index(data_slew)}_{index}"
            for single, history in setup_runs(roles, kind, pin):
                jobs.append((kind, corner, netlist_text, cell, roles, grid, data_slew, clock_slew,
                             low * 1e-9, reach * 1e-9, settle, folder / run_name(tag, single, history),
                             pin, single, history))

    constraints = {}
    traces = []
    for key, results, count, seconds, trace in pool_map(search_job, jobs, workers, search_cost):
        keep_largest(constraints.setdefault(key, {}), results)
        runs += count
        cpu += seconds
        traces.append((key, trace))
    return Characterised(cell, corner, grid, roles, delays, constraints, floor or {}, leakage, runs, cpu, traces)


OUTPUT_ARCS = ("delay_rising_rise", "delay_rising_fall", "delay_falling_rise", "delay_falling_fall")


def setup_singles(roles, kind, pin):
    """Setup events of a pin that run alone after the operating point, or [None] for one shared transient.

    RESET_B's always run alone, and D's where the cell's entry says so.
    """
    if kind == "setup" and (pin == "reset" or roles["data_setup"] == "alone"):
        return [name for name, *_ in decks.SETUP_EVENTS]
    return [None]


def setup_runs(roles, kind, pin):
    """Event and history of every search of a pin: each lone setup event after each of the cell's histories."""
    return [(single, history) for single in setup_singles(roles, kind, pin)
            for history in (roles[HISTORIES_KEY] if single else (None,))]


def run_name(tag, single, history):
    return f"{tag}_{single}_{history}" if single else tag


def keep_largest(found, results):
    """Add results to found by event; a lone event runs once for each history, and its largest boundary is kept."""
    for name, value in results.items():
        found[name] = max(value, found.get(name, value))


def hold_floors(delays, grid, inverse, loads):
    """CLK to Q at the largest load for each clock edge and constraint clock slew, and CLK to Q_N where it is slower.

    A D change that stops Q short of its rail leaves Q_N short as well, so
    the bit is safe only once both outputs have switched.
    """
    last = len(loads) - 1
    outputs = ("", "inverse_") if inverse else ("",)
    floor = {}
    for clock_slew in grid.constraint_slews:
        index = grid.slews.index(clock_slew)
        for level, edge in ((1, "rising"), (0, "falling")):
            keys = tuple(f"{prefix}delay_{edge}_{sense}" for prefix in outputs for sense in ("rise", "fall"))
            floor[(level, clock_slew)] = worst_delay(delays, index, last, keys)
    return floor


def hold_value(searched, floor):
    """The dynamic cell's hold is never below its own CLK to Q delay."""
    return max(searched, floor)
