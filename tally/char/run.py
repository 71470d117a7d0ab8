# ---------------------------------------------------------------
# run.py  ngspice jobs of one cell at one corner
# ---------------------------------------------------------------

import concurrent.futures
import dataclasses
import itertools
import pathlib
import shutil
import tomllib

from tally.char import decks
from tally.char.search import CharError, Search, judge, miss_pct
from tally.spice import Session, batch, measures

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = ROOT / "char.toml"
ROLES = ("kind", "data", "clock", "output", "high_node", "low_node")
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
        lost = [role for role in ROLES if not isinstance(entry.get(role), str)]
        if lost:
            raise CharError(f"{path}: cell {name} has no {', '.join(lost)}")
        if entry["kind"] != "det":
            raise CharError(f"{path}: cell {name} is of kind {entry['kind']!r}, which tally.char does not know")
        cells[name] = {role: entry[role] for role in ROLES}
    if not cells:
        raise CharError(f"{path}: no [cell.NAME] entries")
    return result, cells


# ---------------------------------------------------------------
# delay runs
# ---------------------------------------------------------------

# Q after each edge of decks.DELAY_EDGES
Q_AFTER = {2: 1, 3: 0, 4: 0, 5: 1, 6: 0, 7: 0}


def delay_figures(values, supply, load, half_period, band_pct, source):
    """Delays, slews, energies and pin charges of one delay run, in ns, pJ and pF."""
    for index, level in Q_AFTER.items():
        level_seen = values[f"settled{index}"]
        if miss_pct(level_seen, level, supply) >= band_pct:
            raise CharError(f"{source}: Q is {level_seen:.3f} V before D changes after edge {index}")

    # Supply energy of a window less the quiet current before it, in pJ. Every
    # clock edge has a window of the same length, as has every D edge.
    def energy(charge, quiet, span):
        return -supply * (values[charge] - values[quiet] * span) * 1e12

    clock_span = half_period / 2 + 9e-12
    data_span = half_period / 2

    def edge_energy(index):
        return energy(f"charge{index}", f"quiet{index}", clock_span)

    # Q may stop short of its rail when D changes, so a rise is charged only
    # for the swing it made.
    def load_energy(index):
        return load * supply * (values[f"settled{index}"] - values[f"start{index}"])

    figures = {}
    for index, key in ((5, "rising_rise"), (3, "rising_fall"), (2, "falling_rise"), (6, "falling_fall")):
        figures[f"delay_{key}"] = values[f"delay{index}"] * 1e9
        figures[f"slew_{key}"] = values[f"slew{index}"] * 1e9
        if not figures[f"delay_{key}"] > 0 or not figures[f"slew_{key}"] > 0:
            raise CharError(f"{source}: {key} delay {figures[f'delay_{key}']} ns, slew {figures[f'slew_{key}']} ns")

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

    data = [energy(f"dcharge{index}", f"dquiet{index}", data_span) for index in range(4)]
    figures["data_rise_energy"] = 0.5 * (data[0] + data[2])
    figures["data_fall_energy"] = 0.5 * (data[1] + data[3])

    for name, rising, falling in (("data", ("dpin0", "dpin2"), ("dpin1", "dpin3")),
                                  ("clock", ("clock7",), ("clock4",))):
        into = [-values[key] for key in rising]
        back = [values[key] for key in falling]
        if min(into) <= 0 or min(back) <= 0:
            raise CharError(f"{source}: {name} pin charge has the wrong sign")
        figures[f"{name}_rise_cap"] = sum(into) / len(into) / supply * 1e12
        figures[f"{name}_fall_cap"] = sum(back) / len(back) / supply * 1e12
    return figures


def delay_job(args):
    corner, netlist_text, cell, roles, grid, i, j, folder = args
    slew, load = grid.slews[i], grid.loads[j]
    deck = decks.delay_deck(corner, netlist_text, cell, roles, slew, load, grid.step_ps)
    output, cpu = batch(folder, deck.text)
    values = measures(output, deck.names, str(folder))
    figures = delay_figures(values, corner.vdd, load, deck.half_period, grid.band_pct, str(folder))
    return (i, j), figures, 1, cpu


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
    kind, corner, netlist_text, cell, roles, grid, data_slew, clock_slew, low, reach, settle, folder = args
    deck = decks.search_deck(kind, corner, netlist_text, cell, roles, data_slew, clock_slew,
                             grid.loads[-1], reach, settle, grid.step_ps)
    searches = {name: Search(f"{cell} {kind} {name} at {data_slew}/{clock_slew} ns", low, reach, grid.steps)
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
    return (kind, data_slew, clock_slew), results, session.runs, session.cpu_s, trace


# ---------------------------------------------------------------
# leakage
# ---------------------------------------------------------------

def leak_job(args):
    corner, netlist_text, cell, roles, grid, folder = args
    text = decks.leak_deck(corner, netlist_text, cell, roles, grid.loads[0])
    net_d, net_c = roles["data"].lower(), roles["clock"].lower()
    leakage = {}
    session = Session(folder, text)
    with session:
        for clock, data, output in itertools.product((0, 1), repeat=3):
            levels = decks.leak_state(clock, data, output, corner.vdd)
            commands = [f"alterparam {name}={value:.6g}" for name, value in levels.items()]
            # every source counts, the inputs' gate and junction leakage too
            commands += ["reset", "op",
                         f"let leak_power = -(v(vdd)*i(vdd) + v({net_c})*i(vclk) + v({net_d})*i(vdat))",
                         "print leak_power"]
            values = measures(session.send(commands), ["leak_power"], f"{folder} state {clock}{data}{output}")
            power = values["leak_power"] * 1e12
            if not power > 0:
                raise CharError(f"{folder}: leakage {power:g} pW in state CLK {clock} D {data} Q {output}")
            leakage[(clock, data, output)] = power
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


def table(delays, grid, key):
    return [[delays[(i, j)][key] for j in range(len(grid.loads))] for i in range(len(grid.slews))]


def worst_delay(delays, slew_index, load_index, keys):
    return max(delays[(slew_index, load_index)][key] for key in keys)


def pool_map(function, jobs, workers):
    if workers == 1:
        return [function(job) for job in jobs]
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, jobs))


def characterise(cell, roles, corner, netlist_path, grid, folder, workers):
    netlist_path = pathlib.Path(netlist_path)
    try:
        netlist_text = netlist_path.read_text()
    except FileNotFoundError:
        raise CharError(f"{netlist_path}: no extracted netlist, run signoff extract first")
    decks.ports(netlist_text, cell, str(netlist_path))

    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    runs, cpu = 0, 0.0

    jobs = [(corner, netlist_text, cell, roles, grid, i, j, folder / f"delay_{i}_{j}")
            for i, j in itertools.product(range(len(grid.slews)), range(len(grid.loads)))]
    jobs_leak = [(corner, netlist_text, cell, roles, grid, folder / "leakage")]
    delays = {}
    for key, figures, count, seconds in pool_map(delay_job, jobs, workers):
        delays[key] = figures
        runs += count
        cpu += seconds
    _, leakage, count, seconds = leak_job(jobs_leak[0])
    runs += count
    cpu += seconds

    # Hold is searched at the largest load, where Q takes longest to settle.
    last = len(grid.loads) - 1
    arcs = {1: ("delay_rising_rise", "delay_rising_fall"), 0: ("delay_falling_rise", "delay_falling_fall")}
    jobs = []
    floor = {}
    for data_slew, clock_slew in itertools.product(grid.constraint_slews, repeat=2):
        index = grid.slews.index(clock_slew)
        slowest = worst_delay(delays, index, last, arcs[1] + arcs[0])
        slew_out = max(delays[(index, last)][key] for key in
                       ("slew_rising_rise", "slew_rising_fall", "slew_falling_rise", "slew_falling_fall"))
        settle = (slowest + 1.5 * slew_out) * 1e-9
        for level in (1, 0):
            floor[(level, clock_slew)] = worst_delay(delays, index, last, arcs[level])
        for kind in ("setup", "hold"):
            low, reach = search_bracket(kind, data_slew, slowest)
            tag = f"{kind}_{grid.slews.index(data_slew)}_{index}"
            jobs.append((kind, corner, netlist_text, cell, roles, grid, data_slew, clock_slew,
                         low * 1e-9, reach * 1e-9, settle, folder / tag))

    constraints = {}
    traces = []
    for key, results, count, seconds, trace in pool_map(search_job, jobs, workers):
        constraints[key] = results
        runs += count
        cpu += seconds
        traces.append((key, trace))
    return Characterised(cell, corner, grid, roles, delays, constraints, floor, leakage, runs, cpu, traces)


def hold_value(searched, floor):
    """The dynamic cell's hold is never below its own CLK to Q delay."""
    return max(searched, floor)
