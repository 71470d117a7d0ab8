# ---------------------------------------------------------------
# run.py  ngspice jobs of one cell at one corner
# ---------------------------------------------------------------

import concurrent.futures
import dataclasses
import itertools
import pathlib
import re
import shutil
import tomllib

from tally.char import decks
from tally.char.decks import PIN_ROLES
from tally.char.search import CharError, Search, judge, miss_pct
from tally.spice import Session, batch, measures

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = ROOT / "char.toml"
# roles of each kind: required, then optional
KINDS = {
    "det":    (("data", "clock", "output", "high_node", "low_node"), ("reset", "inverse")),
    "buffer": (("input", "output"), ()),
    "tap":    ((), ()),
}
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
    known = {"kind", "reason", "load_pf", *required, *optional}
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
    if "load_pf" in entry:
        if kind != "buffer":
            raise CharError(f"{path}: cell {name} of kind {kind} has no use for load_pf")
        roles["loads"] = positive_list(entry["load_pf"], f"cell {name} load_pf", path)
    elif kind == "buffer":
        roles["loads"] = grid.loads
    return roles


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
    # switching adds, less the energy stored in the load on a rise.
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
        stored = load * supply * (seen - values[f"start_{edge}"]) if level else 0.0
        figures[f"output_{edge}_energy"] = whole - stored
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
        deck = decks.buffer_deck(corner, netlist_text, cell, roles, slew, load, grid.step_ps)
        output, cpu = batch(folder, deck.text)
        values = measures(output, deck.names, str(folder))
        figures = buffer_figures(values, corner.vdd, load, deck.half_period, grid.band_pct, str(folder))
        return (i, j), figures, 1, cpu

    # RESET_B's energies and charge are read on the first load only, as the
    # input pins' tables are
    reset_edges = "reset" in roles and j == 0
    deck = decks.delay_deck(corner, netlist_text, cell, roles, slew, load, grid.step_ps,
                            reset_edges=reset_edges)
    output, cpu = batch(folder, deck.text)
    values = measures(output, deck.names, str(folder))
    figures = delay_figures(values, corner.vdd, load, deck.half_period, grid.band_pct, str(folder),
                            inverse="inverse" in roles, reset_edges=reset_edges,
                            reset_half_period=deck.reset_half_period)
    return (i, j), figures, 1, cpu


def cell_loads(roles, grid):
    return roles.get("loads", grid.loads)


# ---------------------------------------------------------------
# constraint searches
# ---------------------------------------------------------------

def search_bracket(kind, data_slew, slowest):
    """Ends of a search in ns, for a data slew and the slowest CLK to Q at the largest load.

    The far end grows with the data ramp and, for hold, with the time Q
    takes to settle.
    """
    data_ramp = decks.full_ramp(data_slew)
    if kind == "setup":
        return SEARCH_LOW_NS, SETUP_REACH_NS + data_ramp
    if kind == "hold":
        return SEARCH_LOW_NS, 2.5 * slowest + 0.2 + data_ramp
    raise CharError(f"unknown search {kind!r}")


def resolution(kind, data_slew, slowest, steps):
    low, reach = search_bracket(kind, data_slew, slowest)
    return (reach - low) / 2 ** steps

def search_job(args):
    kind, corner, netlist_text, cell, roles, grid, data_slew, clock_slew, low, reach, settle, folder, pin, single = args
    deck = decks.search_deck(kind, corner, netlist_text, cell, roles, data_slew, clock_slew,
                             grid.loads[-1], reach, settle, grid.step_ps, pin=pin, single=single)
    searches = {name: Search(f"{cell} {roles[pin]} {kind} {name} at {data_slew}/{clock_slew} ns",
                             low, reach, grid.steps)
                for name in deck.looks}
    trace = []
    session = Session(folder, deck.text)
    with session:
        for step in range(grid.steps):
            offsets = {name: search.next() for name, search in searches.items()}
            commands = [f"alterparam off_{name}={offset:.6e}" for name, offset in offsets.items()]
            commands += ["reset", "run", *deck.measure_lines]
            output = session.send(commands)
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
    text = decks.leak_deck(corner, netlist_text, cell, roles, grid.loads[0])
    net_d, net_c = roles["data"].lower(), roles["clock"].lower()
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
            commands += ["reset", "op", f"let leak_power = -({supplies})", "print leak_power"]
            state = (clock, data, output) if reset is None else (clock, data, reset, output)
            label = "".join(str(level) for level in state)
            values = measures(session.send(commands), ["leak_power"], f"{folder} state {label}")
            power = values["leak_power"] * 1e12
            if not power > 0:
                names = ("CLK", "D", "Q") if reset is None else ("CLK", "D", "RESET_B", "Q")
                shown = " ".join(f"{name} {level}" for name, level in zip(names, state))
                raise CharError(f"{folder}: leakage {power:g} pW in state {shown}")
            leakage[state] = power
    return "leakage", leakage, session.runs, session.cpu_s


def buffer_leak_job(args):
    corner, netlist_text, cell, roles, grid, folder = args
    text = decks.buffer_leak_deck(corner, netlist_text, cell, roles, grid.loads[0])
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
    reset_pairs: dict = dataclasses.field(default_factory=dict)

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


def pool_map(function, jobs, workers):
    if workers == 1:
        return [function(job) for job in jobs]
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, jobs))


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
    for key, figures, count, seconds in pool_map(delay_job, jobs, workers):
        delays[key] = figures
        runs += count
        cpu += seconds
    _, leakage, count, seconds = leak_job((corner, netlist_text, cell, roles, grid, folder / "leakage"))
    runs += count
    cpu += seconds
    if roles["kind"] == "buffer":
        return Characterised(cell, corner, grid, roles, delays, {}, {}, leakage, runs, cpu, [])

    # Hold is searched at the largest load, where Q takes longest to settle.
    last = len(grid.loads) - 1
    floor = hold_floors(delays, grid, "inverse" in roles)
    jobs = []
    bounds = {}
    for data_slew, clock_slew in itertools.product(grid.constraint_slews, repeat=2):
        index = grid.slews.index(clock_slew)
        slowest = worst_delay(delays, index, last, OUTPUT_ARCS)
        slew_out = max(delays[(index, last)][key] for key in
                       ("slew_rising_rise", "slew_rising_fall", "slew_falling_rise", "slew_falling_fall"))
        settle = (slowest + 1.5 * slew_out) * 1e-9
        for kind in ("setup", "hold"):
            low, reach = search_bracket(kind, data_slew, slowest)
            bounds[(kind, data_slew, clock_slew)] = (low * 1e-9, reach * 1e-9, settle)
            tag = f"{kind}_{grid.slews.index(data_slew)}_{index}"
            jobs.append((kind, corner, netlist_text, cell, roles, grid, data_slew, clock_slew,
                         low * 1e-9, reach * 1e-9, settle, folder / tag, "data", None))

    constraints = {}
    traces = []

    def search_all(jobs):
        nonlocal runs, cpu
        for key, results, count, seconds, trace in pool_map(search_job, jobs, workers):
            constraints.setdefault(key, {}).update(results)
            runs += count
            cpu += seconds
            traces.append((key, trace))

    search_all(jobs)

    # RESET_B is searched at the one slew pair where D's own constraint is
    # largest. A reset may be held for any time, and the node between the
    # NAND's series devices creeps towards its leakage level all the while, so
    # each setup event of RESET_B runs alone after the operating point.
    pairs = {}
    if "reset" in roles:
        jobs = []
        for kind in ("setup", "hold"):
            pairs[kind] = worst_pair(written(constraints, floor, grid, kind))
            data_slew, clock_slew = pairs[kind]
            low, reach, settle = bounds[(kind, data_slew, clock_slew)]
            tag = f"reset_{kind}_{grid.slews.index(data_slew)}_{grid.slews.index(clock_slew)}"
            singles = [name for name, *_ in decks.SETUP_EVENTS] if kind == "setup" else [None]
            for single in singles:
                jobs.append((kind, corner, netlist_text, cell, roles, grid, data_slew, clock_slew,
                             low, reach, settle, folder / (f"{tag}_{single}" if single else tag), "reset", single))
        search_all(jobs)
    return Characterised(cell, corner, grid, roles, delays, constraints, floor, leakage, runs, cpu, traces,
                         pairs)


OUTPUT_ARCS = ("delay_rising_rise", "delay_rising_fall", "delay_falling_rise", "delay_falling_fall")


def hold_floors(delays, grid, inverse):
    """CLK to Q at the largest load for each clock edge and constraint clock slew, and CLK to Q_N where it is slower.

    A D change that stops Q short of its rail leaves Q_N short as well, so
    the bit is safe only once both outputs have switched.
    """
    last = len(grid.loads) - 1
    outputs = ("", "inverse_") if inverse else ("",)
    floor = {}
    for clock_slew in grid.constraint_slews:
        index = grid.slews.index(clock_slew)
        for level, edge in ((1, "rising"), (0, "falling")):
            keys = tuple(f"{prefix}delay_{edge}_{sense}" for prefix in outputs for sense in ("rise", "fall"))
            floor[(level, clock_slew)] = worst_delay(delays, index, last, keys)
    return floor


def event_level(event):
    """Clock level after the clock edge of a search event such as "rise_fall"."""
    return 1 if event.split("_")[0] == "rise" else 0


def written(constraints, floor, grid, kind):
    """D's constraints as the Liberty gives them, by slew pair."""
    found = {}
    for data_slew, clock_slew in itertools.product(grid.constraint_slews, repeat=2):
        results = constraints[("data", kind, data_slew, clock_slew)]
        if kind == "hold":
            found[(data_slew, clock_slew)] = {event: hold_value(value, floor[(event_level(event), clock_slew)])
                                              for event, value in results.items()}
        else:
            found[(data_slew, clock_slew)] = dict(results)
    return found


def worst_pair(by_pair):
    """The slew pair whose largest value is largest; the first such pair on a tie."""
    if not by_pair:
        raise CharError("no slew pair to choose from")
    best, largest = None, None
    for pair, values in by_pair.items():
        if not values:
            raise CharError(f"no constraint at slew pair {pair}")
        value = max(values.values())
        if largest is None or value > largest:
            best, largest = pair, value
    return best


def reset_floor(floor, level, grid):
    """Floor of a scalar hold: the slowest CLK to Q of that edge over every clock slew of the tables."""
    return max(floor[(level, clock_slew)] for clock_slew in grid.constraint_slews)


def hold_value(searched, floor):
    """The dynamic cell's hold is never below its own CLK to Q delay."""
    return max(searched, floor)
