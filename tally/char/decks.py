# ---------------------------------------------------------------
# decks.py  transients of the DET characterisation
# ---------------------------------------------------------------

import dataclasses
import re

from tally.char.search import CharError, Look
from tally.spice import header, number

SLEW_SPAN = 0.6


# ---------------------------------------------------------------
# netlist and waveforms
# ---------------------------------------------------------------

SUBCKT = re.compile(r"^\.subckt[ \t]+(\S+)((?:[ \t]+\S+)*)[ \t]*$", re.IGNORECASE | re.MULTILINE)


def ports(netlist_text, cell, source="netlist"):
    for match in SUBCKT.finditer(netlist_text):
        if match.group(1).lower() == cell.lower():
            names = match.group(2).split()
            if not names:
                raise CharError(f"{source}: {cell} has no ports")
            if not re.search(r"^\.ends\b", netlist_text[match.end():], re.IGNORECASE | re.MULTILINE):
                raise CharError(f"{source}: {cell} has no .ends")
            return names
    raise CharError(f"{source}: no .subckt {cell}")


def full_ramp(slew):
    """Time of a straight ramp whose 20 to 80 % part lasts slew."""
    return slew / SLEW_SPAN


@dataclasses.dataclass(frozen=True)
class Edge:
    """A transition whose 50 % point lies at time, moved by a parameter."""
    time: float
    level: int
    shift: str = ""


def pwl(edges, ramp, supply="vdd"):
    if not edges:
        raise CharError("a waveform has no edges")
    level = 1 - edges[0].level
    points = [f"0 {level_text(level, supply)}"]
    for edge in edges:
        if edge.level == level:
            raise CharError(f"edge at {edge.time:g} s does not change the level")
        for fraction, value in ((-0.5, level), (0.5, edge.level)):
            at = edge.time + fraction * ramp
            points.append(f"{time_text(at, edge.shift)} {level_text(value, supply)}")
        level = edge.level
    return "pwl(" + " ".join(points) + ")"


def time_text(at, shift):
    if not shift:
        return f"{at:.6e}"
    return f"'{at:.6e}{shift}'"


def level_text(level, supply):
    return f"'{supply}'" if level else "0"


# ---------------------------------------------------------------
# common deck
# ---------------------------------------------------------------

PIN_ROLES = ("data", "reset", "clock", "input", "output", "inverse")
RAILS = ("VDD", "VSS")
TWIN = "t_"


def transient(step_ps, largest_ps, stop):
    """A .tran card with print step step_ps and internal steps of at most largest_ps."""
    return f".tran {number(step_ps)}p {number(stop)} 0 {number(largest_ps)}p"


TRAN = re.compile(r"^\.tran (\S+) (\S+) 0 (\S+)$", re.MULTILINE)


def tran_card(text):
    """Print step, stop time and largest step of the one .tran card of a deck, as written."""
    found = TRAN.findall(text)
    if len(found) != 1:
        raise CharError(f"a deck with {len(found)} .tran cards of the form .tran STEP STOP 0 LARGEST")
    return found[0]


def at_print_step(text):
    """The deck with its largest internal step cut to its print step."""
    step, stop, _ = tran_card(text)
    return TRAN.sub(f".tran {step} {stop} 0 {step}", text)


def check_ports(order, cell, roles):
    """Every role names a port, and every signal port has a role."""
    named = [roles[role] for role in PIN_ROLES if role in roles]
    for pin in (*named, *RAILS):
        if pin not in order:
            raise CharError(f"{cell} has no port {pin}")
    stray = [port for port in order if port not in named and port not in RAILS]
    if stray:
        raise CharError(f"{cell}: port {', '.join(stray)} has no role in char.toml")


def frame(corner, netlist_text, cell, roles, load, lines, root=None, loaded="output"):
    order = ports(netlist_text, cell)
    check_ports(order, cell, roles)
    nets = {port: port.lower() for port in order}
    return "".join([
        f"* characterisation of {cell}\n",
        header(corner, root),
        netlist_text.rstrip() + "\n",
        "vdd vdd 0 {vdd}\n",
        "vss vss 0 0\n",
        f"xdut {' '.join(nets[port] for port in order)} {cell}\n",
        f"cload {nets[roles[loaded]]} 0 {number(load * 1e-12)}\n",
        "\n".join(lines) + "\n",
    ])


def twin(netlist_text, cell, roles, load, sources):
    """A second instance with the load on the inverse output, its own supply and copies of the input sources."""
    order = ports(netlist_text, cell)
    nets = {port: TWIN + port.lower() for port in order}
    nets["VSS"] = "vss"
    lines = [
        f"vtdd {nets['VDD']} 0 {{vdd}}",
        f"xtwin {' '.join(nets[port] for port in order)} {cell}",
        f"ctload {nets[roles['inverse']]} 0 {number(load * 1e-12)}",
    ]
    lines += [f"{name}t {TWIN}{net} 0 {wave}" for name, net, wave in sources]
    return lines


# ---------------------------------------------------------------
# breakpoints and the simulator's own time points
# ---------------------------------------------------------------

# After a breakpoint (a waveform corner or the stop time) ngspice's first
# step is a tenth of the step it had in hand or of the gap to the next
# breakpoint, and never more than twice the step that reached the
# breakpoint. While nothing moves it doubles the step up to its largest.
# From t = 0 it starts at a hundredth of the print step and takes that
# step twice. Its time points then lie at fixed offsets from the last
# breakpoint, and on the buffer and search decks that stalled they matched
# every time point ngspice took. A later breakpoint that falls exactly on
# one of them is reached about 1e-21 s short, after the rounding of
# thousands of steps, and ngspice stalls on the step that is left
# ("Timestep too small"). A stop time moved by 1e-17 s ran through, so
# CLEARANCE is wide. It is also kept below a hundredth of the step that
# lands there, so that two corners a short gap apart are not taken for such
# a meeting. A breakpoint that is met gets a mark before it, a corner of the
# flat source vmark, which starts the sequence afresh.
CLEARANCE = 0.05e-12
MARK_LIMIT = 6
MARK_NET = "tally_mark"
# places of a mark before the breakpoint it clears, in steps, the first that works
MARK_SHARES = (0.4, 0.6, 0.3, 0.7, 0.5)

# no corner and no measure ends within two print steps of the stop time
STOP_MARGIN = 10e-12

PWL = re.compile(r"pwl\(([^)]*)\)", re.IGNORECASE)
PWL_TIME = re.compile(r"^'?(\d+(?:\.\d*)?(?:e[+-]?\d+)?)(?:([+-])(\w+))?'?$", re.IGNORECASE)
MEASURE_END = re.compile(r"\b(?:at|to)=(\S+)")


def corners(text, values=None):
    """Times in s of the points of every pwl() in text, with shifts by parameter taken from values."""
    found = []
    for body in PWL.findall(text):
        tokens = body.split()
        if not tokens or len(tokens) % 2:
            raise CharError(f"a pwl() with {len(tokens)} values")
        last = None
        for token in tokens[::2]:
            match = PWL_TIME.match(token)
            if match is None:
                raise CharError(f"unreadable pwl time {token}")
            at = float(match.group(1))
            if match.group(3):
                name = match.group(3)
                if values is None or name not in values:
                    raise CharError(f"pwl time {token} has no value for {name}")
                at += values[name] if match.group(2) == "+" else -values[name]
            if last is not None and not at > last:
                raise CharError(f"pwl time {token} at {at:.6e} s does not follow {last:.6e} s")
            found.append(at)
            last = at
    return found


def crowded(breaks, largest, print_step, stop):
    """The first breakpoint up to stop that ngspice reaches within CLEARANCE of its own time point, or None.

    Times in s. The offsets are exact where no node moves. Where one does,
    the step follows the truncation error and no offset is fixed.
    """
    times = sorted({at for at in breaks if 0 < at < stop}) + [stop]
    delta = min(stop / 100, print_step) / 10
    held = stop / 50
    at = 0.0
    for number_, target in enumerate(times):
        step = min(delta, 0.1 * min(held, target - at))
        if number_ == 0:
            step /= 10
        taken = 0
        while at + step < target - CLEARANCE:
            at += step
            taken += 1
            if number_ or taken > 1:
                step = min(2 * step, largest)
            if step == largest and target - at > 3 * largest:
                at += (int((target - at) / largest) - 2) * largest
        if abs(at + step - target) < min(CLEARANCE, step / 100):
            return target
        held, delta, at = step, min(2 * (target - at), largest), target
    return None


def mark_times(breaks, largest, print_step, stop):
    """Marks in s that keep every breakpoint up to stop clear of ngspice's own time points."""
    marks = []
    while True:
        target = crowded([*breaks, *marks], largest, print_step, stop)
        if target is None:
            return sorted(marks)
        if len(marks) == MARK_LIMIT:
            raise CharError(f"the breakpoint at {target:.6e} s meets a time point of ngspice "
                            f"after {MARK_LIMIT} marks")
        before = max([0.0, *(at for at in [*breaks, *marks] if at < target)])
        reach = min(largest, target - before)
        tried = [float(f"{target - share * reach:.6e}") for share in MARK_SHARES]
        for mark in tried:
            found = crowded([*breaks, *marks, mark], largest, print_step, stop)
            if found is None or found > target:
                break
        marks.append(mark)


def mark_source(points):
    """The flat source vmark with a corner at each of points, written as times or as quoted parameters."""
    return f"vmark {MARK_NET} 0 pwl(0 0 " + " ".join(f"{point} 0" for point in points) + ")"


def marked(lines, step_ps, largest_ps, stop):
    """The mark source that the waveforms among lines need, as a list of at most one line."""
    times = mark_times(corners("\n".join(lines)), largest_ps * 1e-12, step_ps * 1e-12, stop)
    return [mark_source([f"{at:.6e}" for at in times])] if times else []


def check_stop(lines, stop, values=None):
    """No pwl corner and no measure among lines ends within STOP_MARGIN of the stop time; marks may."""
    text = "\n".join(line for line in lines if not line.startswith("vmark "))
    ends = corners(text, values)
    for line in lines:
        if line.lstrip(".").startswith("meas"):
            ends += [float(value) for value in MEASURE_END.findall(line)]
    latest = max(ends, default=0.0)
    if latest > stop - STOP_MARGIN:
        raise CharError(f"a corner or measure at {latest:.6e} s is within {STOP_MARGIN * 1e12:g} ps "
                        f"of the stop time {stop:.6e} s")


# ---------------------------------------------------------------
# delay run: four CLK to Q arcs and the energies around them
# ---------------------------------------------------------------

# edge index, clock level after it, value of D at it, output edge or None
DELAY_EDGES = (
    (1, 1, 0, None),
    (2, 0, 1, "rise"),
    (3, 1, 0, "fall"),
    (4, 0, 0, None),
    (5, 1, 1, "rise"),
    (6, 0, 0, "fall"),
    (7, 1, 0, None),
)
DATA_EDGES = ((1.5, 1), (2.5, 0), (4.5, 1), (5.5, 0))
DATA_LEAD = (0.5, 0)
DELAY_STOP = 7.5

# RESET_B edges follow with D high, one of each sense at each clock level,
# and the clock edges between them show that reset acts at both. Positions
# past DELAY_STOP count in half periods of the reset stretch.
RESET_CLOCK = ((8, 0, 1, "rise"), (9, 1, 0, "fall"), (10, 0, 1, "rise"), (11, 1, 1, None), (12, 0, 0, "fall"))
RESET_DATA = ((7.5, 1),)
RESET_EDGES = ((8.5, 0), (9.5, 1), (11.5, 0), (12.5, 1))
RESET_STOP = 13.0

# After the clock edge that resets Q, and after each RESET_B edge, the floating
# nodes P, N and NR drift in subthreshold and the supply current falls roughly
# as 1/t. The reset stretch is given this much more than a delay half period.
# With none, the quiet window before a RESET_B rise lay about 1 ns after that
# clock edge and read 65 to 140 nA, six to nine times what it reads now, and
# the rise energy came out 2 to 7 % low.
RESET_SETTLE_NS = 10.0


def largest_step(roles, load):
    """Largest internal step in ps of the delay run at a load of the cell's axis."""
    if load not in roles["loads"]:
        raise CharError(f"load {load:g} pF is not on the load axis")
    return roles["delay_step_ps"][roles["loads"].index(load)]


def delay_half_period(slew, load, base, settle):
    """Half period in s for an input slew in ns and a load in pF.

    base is the half period in ns at no slew and no load, settle the time
    the output takes per pF of load, in ns per pF.
    """
    return (base + 4 * full_ramp(slew) + settle * load) * 1e-9


def reset_half_period(slew, load, base, settle):
    """Half period in s of the RESET_B stretch, on the terms of delay_half_period."""
    return delay_half_period(slew, load, base, settle) + RESET_SETTLE_NS * 1e-9


def delay_positions(roles, reset_edges):
    """Positions of the events of a delay run, in half periods, in time order."""
    found = {index for index, *_ in DELAY_EDGES} | {at for at, _ in DATA_EDGES}
    if roles["data_history"] == "toggled":
        found.add(DATA_LEAD[0])
    if reset_edges:
        found |= {index for index, *_ in RESET_CLOCK} | {at for at, _ in RESET_DATA + RESET_EDGES}
    return sorted(found)


def delay_clock(positions, hp, reset_hp, settle):
    """Time in s of a position, with settle s of rest before every event.

    A window ends half a period after its edge, and the quiet current of the
    next event is read only after the rest that follows.
    """
    def time_of(at):
        if at <= DELAY_STOP:
            base = at * hp
        else:
            base = DELAY_STOP * hp + (at - DELAY_STOP) * reset_hp
        return base + settle * sum(1 for position in positions if position <= at)
    return time_of


@dataclasses.dataclass
class DelayDeck:
    text: str
    half_period: float
    names: list
    reset_half_period: float = None


def input_window(meas, letter, index, source, at, hp, ramp):
    """Supply charge, quiet current and pin charge around an input edge at time at."""
    start = at - ramp / 2 - 10e-12
    end = at + hp / 2 - ramp / 2 - 10e-12
    meas(f"{letter}charge{index}", f"integ i(vdd) from={start:.6e} to={end:.6e}")
    meas(f"{letter}quiet{index}", f"avg i(vdd) from={at - 0.15 * hp:.6e} to={start:.6e}")
    meas(f"{letter}pin{index}", f"integ i({source}) from={start:.6e} to={at + ramp / 2 + 50e-12:.6e}")


def delay_deck(corner, netlist_text, cell, roles, slew, load, step_ps, root=None, reset_edges=False):
    reset, inverse = roles.get("reset"), roles.get("inverse")
    if reset_edges and not reset:
        raise CharError(f"{cell} has no reset pin for its edges")
    timing = (roles["half_period_ns"], roles["settle_ns_per_pf"])
    hp = delay_half_period(slew, load, *timing)
    ramp = full_ramp(slew) * 1e-9
    clock_edges = DELAY_EDGES + (RESET_CLOCK if reset_edges else ())
    data_edges = DATA_EDGES + (RESET_DATA if reset_edges else ())
    stop = RESET_STOP if reset_edges else DELAY_STOP
    reset_hp = reset_half_period(slew, load, *timing) if reset_edges else None
    time_of = delay_clock(delay_positions(roles, reset_edges), hp, reset_hp, roles["quiet_settle_ns"] * 1e-9)

    clock = [Edge(time_of(index), level) for index, level, _, _ in clock_edges]
    data = [Edge(time_of(at), level) for at, level in data_edges]

    # With a toggled history D falls half a period before the first clock
    # edge, so the first measured D edge does not follow the operating point.
    if roles["data_history"] == "toggled":
        data.insert(0, Edge(time_of(DATA_LEAD[0]), DATA_LEAD[1]))
    net_d, net_c, net_q = (roles[key].lower() for key in ("data", "clock", "output"))
    half = "'0.5*vdd'"

    sources = [("vclk", net_c, pwl(clock, ramp)), ("vdat", net_d, pwl(data, ramp))]
    if reset:
        wave = pwl([Edge(time_of(at), level) for at, level in RESET_EDGES], ramp) if reset_edges else "{vdd}"
        sources.append(("vrst", reset.lower(), wave))
    lines = [f"{name} {net} 0 {wave}" for name, net, wave in sources]
    if inverse:
        lines += twin(netlist_text, cell, roles, load, sources)
    stop_time = float(number(time_of(stop)))
    lines += marked(lines, step_ps, largest_step(roles, load), stop_time)
    lines.append(transient(step_ps, largest_step(roles, load), stop_time))
    names = []

    def meas(name, body):
        lines.append(f".meas tran {name} {body}")
        names.append(name)

    def output_edge(tag, net, index, at, clock_sense, output):
        window = at - hp / 4
        low, high = ("'0.2*vdd'", "'0.8*vdd'") if output == "rise" else ("'0.8*vdd'", "'0.2*vdd'")
        meas(f"{tag}delay{index}", f"trig v({net_c}) val={half} td={window:.6e} {clock_sense}=1 "
                                   f"targ v({net}) val={half} td={window:.6e} {output}=1")
        meas(f"{tag}slew{index}", f"trig v({net}) val={low} td={window:.6e} {output}=1 "
                                  f"targ v({net}) val={high} td={window:.6e} {output}=1")

    for index, level, _, output in DELAY_EDGES:
        at = time_of(index)
        clock_sense = "rise" if level else "fall"
        start = at - ramp / 2 - 10e-12
        end = at + hp / 2 - ramp / 2 - 1e-12
        quiet = at - 0.15 * hp
        if index == 1:
            continue
        if output:
            output_edge("", net_q, index, at, clock_sense, output)
        meas(f"settled{index}", f"find v({net_q}) at={end:.6e}")
        meas(f"start{index}", f"find v({net_q}) at={start:.6e}")
        meas(f"charge{index}", f"integ i(vdd) from={start:.6e} to={end:.6e}")
        meas(f"quiet{index}", f"avg i(vdd) from={quiet:.6e} to={start:.6e}")
        meas(f"clock{index}", f"integ i(vclk) from={start:.6e} to={at + ramp / 2 + 50e-12:.6e}")

    for number_, (at, _) in enumerate(DATA_EDGES):
        input_window(meas, "d", number_, "vdat", time_of(at), hp, ramp)

    # the inverse output on the twin, whose supply is its own
    if inverse:
        net_qn = TWIN + inverse.lower()
        for index, level, _, output in DELAY_EDGES[1:]:
            at = time_of(index)
            start = at - ramp / 2 - 10e-12
            end = at + hp / 2 - ramp / 2 - 1e-12
            if output:
                output_edge("t", net_qn, index, at, "rise" if level else "fall",
                            "fall" if output == "rise" else "rise")
            meas(f"tsettled{index}", f"find v({net_qn}) at={end:.6e}")
            meas(f"tstart{index}", f"find v({net_qn}) at={start:.6e}")
            meas(f"tcharge{index}", f"integ i(vtdd) from={start:.6e} to={end:.6e}")
            meas(f"tquiet{index}", f"avg i(vtdd) from={at - 0.15 * hp:.6e} to={start:.6e}")

    if reset_edges:
        for index, _, _, _ in RESET_CLOCK:
            end = time_of(index) + reset_hp / 2 - ramp / 2 - 1e-12
            meas(f"settled{index}", f"find v({net_q}) at={end:.6e}")
        for number_, (at, _) in enumerate(RESET_EDGES):
            input_window(meas, "r", number_, "vrst", time_of(at), reset_hp, ramp)

    check_stop(lines, stop_time)
    text = frame(corner, netlist_text, cell, roles, load, lines, root) + ".end\n"
    return DelayDeck(text, hp, names, reset_hp)


# ---------------------------------------------------------------
# constraint searches: four events of one transient
# ---------------------------------------------------------------

# event name, edge index, clock level after it, D value captured
SETUP_EVENTS = (("rise_rise", 2, 1, 1), ("rise_fall", 4, 1, 0), ("fall_rise", 7, 0, 1), ("fall_fall", 9, 0, 0))
HOLD_EVENTS = (("rise_rise", 2, 1, 0), ("rise_fall", 4, 1, 1), ("fall_rise", 7, 0, 0), ("fall_fall", 9, 0, 1))
EVENT_EDGES = 10

# A setup event that runs alone does so once after each history of the
# cell's entry, and its boundary is the largest of them. Every history
# starts from an operating point that holds D's first level. In "idle" the
# event edge is the first one. In "steady" the clock runs and D keeps the
# inverse of the captured value. In "toggled" D leaves the captured value
# half a period after the edge before last, so the last edge writes its
# inverse. In "pulse" the last edge writes the captured value and D leaves
# it a third of a period later.
SETUP_HISTORIES = ("idle", "steady", "toggled", "pulse")


@dataclasses.dataclass
class SearchDeck:
    text: str
    half_period: float
    looks: dict
    points: dict
    measure_lines: list
    measure_names: list
    waves: str = ""
    stop: float = 0.0
    largest: float = 0.0
    print_step: float = 0.0
    mark_names: list = dataclasses.field(default_factory=list)


def search_half_period(data_slew, clock_slew, reach, settle):
    """Half period in s with room for offsets up to reach s and an output that settles in settle s."""
    data_ramp = full_ramp(data_slew) * 1e-9
    ramps = 2 * (data_ramp + full_ramp(clock_slew) * 1e-9)
    return max(2.5e-9 + ramps, 2 * (reach + data_ramp + 0.2e-9), 3 * (settle + data_ramp))


def state_nodeset(roles, stored, output):
    """A .nodeset of the cell at rest holding stored: both storage nodes at its inverse, the store node and Q at it."""
    levels = {f"xdut.{roles['high_node'].lower()}": 1 - stored, f"xdut.{roles['low_node'].lower()}": 1 - stored}
    if "store_node" in roles:
        levels[f"xdut.{roles['store_node'].lower()}"] = stored
    levels[output] = stored
    return ".nodeset " + " ".join(f"v({node})={'{vdd}' if level else 0}" for node, level in levels.items())


def history_edges(history, level, value, hp):
    """Clock edges up to a lone setup event's edge, which captures value into level, and D's edges before it."""
    if history not in SETUP_HISTORIES:
        raise CharError(f"no setup history {history!r}")
    if history == "idle":
        return [Edge(hp, level)], []
    count = 3 if level else 4
    clock = [Edge((index + 1) * hp, 1 - index % 2) for index in range(count)]
    event = clock[-1].time
    lead = {"toggled": [Edge(event - 1.5 * hp, 1 - value)], "pulse": [Edge(event - 2 * hp / 3, 1 - value)]}
    return clock, lead.get(history, [])


def search_deck(kind, corner, netlist_text, cell, roles, data_slew, clock_slew, load, reach,
                settle, step_ps, root=None, pin="data", single=None, history="steady"):
    """Setup or hold of the pin of role pin; the other one of D and RESET_B is held high.

    With single, the deck holds that setup event alone after history.
    """
    if kind not in ("setup", "hold"):
        raise CharError(f"unknown search {kind!r}")
    if pin not in ("data", "reset") or pin not in roles:
        raise CharError(f"{cell} has no {pin} pin to search")
    hp = search_half_period(data_slew, clock_slew, reach, settle)
    data_ramp = full_ramp(data_slew) * 1e-9
    clock_ramp = full_ramp(clock_slew) * 1e-9
    edges = [(index + 1) * hp for index in range(EVENT_EDGES)]
    clock = [Edge(at, 1 - index % 2) for index, at in enumerate(edges)]
    setup_events = SETUP_EVENTS
    lead = []
    if single is not None:
        found = [event for event in SETUP_EVENTS if event[0] == single]
        if kind != "setup" or not found:
            raise CharError(f"no single {kind} event {single!r}")
        name, _, level, value = found[0]
        clock, lead = history_edges(history, level, value, hp)
        edges = [edge.time for edge in clock]
        setup_events = ((name, len(edges) - 1, level, value),)

    if kind == "setup":
        data = list(lead)
        for name, index, _, value in setup_events:
            at = edges[index]
            data += [Edge(at, value, f"-off_{name}"), Edge(at + hp / 3, 1 - value),
                     Edge(at + 2 * hp / 3, value)]
        events = setup_events
    else:
        # D takes the captured value half a period before each event, leaves
        # it at the offset and comes back half a period after the edge.
        data = [Edge(edges[1] + hp / 2, 0)]
        for name, index, _, value in HOLD_EVENTS:
            at = edges[index]
            if index > 2:
                data.append(Edge(edges[index - 1] + hp / 2, value))
            data += [Edge(at, 1 - value, f"+off_{name}"), Edge(at + hp / 2, value)]
        events = HOLD_EVENTS
    data.sort(key=lambda edge: edge.time)

    net_d, net_c, net_q = (roles[key].lower() for key in (pin, "clock", "output"))
    high, low = roles["high_node"].lower(), roles["low_node"].lower()
    steady = [roles[role].lower() for role in ("data", "reset") if role in roles and role != pin]
    looks, points, measure_lines, measure_names = {}, {}, [], []
    for name, index, level, value in events:
        at = edges[index]
        frozen = low if level else high
        if kind == "setup":
            first = at + hp / 3 - data_ramp / 2 - 10e-12
            second = at + 2 * hp / 3 - data_ramp / 2 - 10e-12
            marks = {"written": first, "held": second}
            wanted = [Look("written", net_q, value), Look("written", high, 1 - value),
                      Look("written", low, 1 - value), Look("held", net_q, value)]
        else:
            held = at + hp / 2 - data_ramp / 2 - 10e-12
            restored = at + hp - clock_ramp / 2 - 10e-12
            marks = {"held": held, "restored": restored}
            wanted = [Look("held", net_q, value), Look("restored", net_q, value),
                      Look("restored", high, 1 - value), Look("restored", low, 1 - value)]
        looks[name] = wanted
        points[name] = marks
        for look in wanted:
            tag = f"j_{name}_{look.point}_{look.node}"
            if tag not in measure_names:
                measure_lines.append(f"meas tran {tag} find v(xdut.{look.node}) at={marks[look.point]:.6e}"
                                     if look.node in (high, low) else
                                     f"meas tran {tag} find v({look.node}) at={marks[look.point]:.6e}")
                measure_names.append(tag)

    params = " ".join(f"off_{name}=0" for name, *_ in events)
    stop = float(number(edges[-1] + hp))
    check_stop(measure_lines, stop)
    waves = [f"vclk {net_c} 0 {pwl(clock, clock_ramp)}", f"vdat {net_d} 0 {pwl(data, data_ramp)}"]

    # D's corners move with the offsets, so every run places the marks anew
    mark_names = [f"mark_{number_ + 1}" for number_ in range(MARK_LIMIT)]
    unused = " ".join(f"{name}={at:.6e}" for name, at in zip(mark_names, parked(stop, MARK_LIMIT)))
    lines = [
        f".param {params}",
        f".param {unused}",
        *waves,
        mark_source([f"'{name}'" for name in mark_names]),
        *(f"vhold {net} 0 {{vdd}}" for net in steady),
        transient(step_ps, roles["search_step_ps"], stop),
    ]

    # Without a nodeset ngspice may solve the frozen storage node against the
    # open one, a state that no edge leaves behind. The first edge then
    # rewrites it, which left a keeper node of lt_detffkr_1 below ground and
    # moved a setup at ss by 6 ps.
    if single is not None:
        lines.append(state_nodeset(roles, 1 - data[0].level, net_q))
    text = frame(corner, netlist_text, cell, roles, load, lines, root) + ".end\n"
    return SearchDeck(text, hp, looks, points, measure_lines, measure_names, "\n".join(waves), stop,
                      roles["search_step_ps"] * 1e-12, step_ps * 1e-12, mark_names)


def parked(stop, count):
    """Places past the stop time for the marks that a run does not need."""
    return [stop + (number_ + 1) * 1e-9 for number_ in range(count)]


def search_marks(deck, offsets):
    """alterparam commands that place the marks of a search deck for offsets in s, given by event."""
    values = {f"off_{name}": float(f"{offset:.6e}") for name, offset in offsets.items()}
    breaks = corners(deck.waves, values)
    latest = max(breaks)
    if latest > deck.stop - STOP_MARGIN:
        raise CharError(f"a corner at {latest:.6e} s is within {STOP_MARGIN * 1e12:g} ps of the stop time "
                        f"{deck.stop:.6e} s")
    times = mark_times(breaks, deck.largest, deck.print_step, deck.stop)
    times += parked(deck.stop, len(deck.mark_names) - len(times))
    return [f"alterparam {name}={at:.6e}" for name, at in zip(deck.mark_names, times)]


# ---------------------------------------------------------------
# leakage: DC operating point of each state of CLK, D and Q
# ---------------------------------------------------------------

# A floating node settles where its leakage balances, which may lose the
# state; the operating point then gives the leakage the cell drifts to.

def leak_deck(corner, netlist_text, cell, roles, load, root=None):
    net_d, net_c, net_q = (roles[key].lower() for key in ("data", "clock", "output"))
    high, low = roles["high_node"].lower(), roles["low_node"].lower()
    params = "clock_level=0 data_level=0 high_level=0 low_level=0 output_level=0"
    nodeset = f".nodeset v(xdut.{high})={{high_level}} v(xdut.{low})={{low_level}} v({net_q})={{output_level}}"

    # The storage node of a static cell sits in a keeper loop, so the
    # operating point needs its side as well.
    if "store_node" in roles:
        nodeset += f" v(xdut.{roles['store_node'].lower()})={{output_level}}"
    lines = [
        f".param {params}" + (" reset_level=0" if "reset" in roles else ""),
        f"vclk {net_c} 0 {{clock_level}}",
        f"vdat {net_d} 0 {{data_level}}",
        *([f"vrst {roles['reset'].lower()} 0 {{reset_level}}"] if "reset" in roles else []),
        nodeset,
    ]
    return frame(corner, netlist_text, cell, roles, load, lines, root) + ".end\n"


def leak_state(clock, data, output, supply, reset=None):
    """Source and node levels of a state: the node open to D is !(D & RESET_B), the frozen one !Q."""
    open_node, frozen = ("high", "low") if clock else ("low", "high")
    stored = data if reset is None else data & reset
    levels = {"clock_level": clock, "data_level": data, "output_level": output,
              f"{open_node}_level": 1 - stored, f"{frozen}_level": 1 - output}
    if reset is not None:
        levels["reset_level"] = reset
    return {name: level * supply for name, level in levels.items()}


# ---------------------------------------------------------------
# buffer: one rise and one fall of the input
# ---------------------------------------------------------------

BUFFER_EDGES = ((1, 1), (2, 0))
REST = "r_"

# X settles SETTLE_NS plus SETTLE_NS_PER_PF per pF after the input's 50 %
# point, and half the input ramp later for a slow input. With 200 ns half
# periods on the extracted cell at ss_1p08V_125C, the supply current,
# averaged over a quiet window, came within twice its level at rest 0.30 ns
# after the input edge at 1 fF and 20.6 ns after X's rise into 1.2 pF, or
# 16.9 ns per pF (15.9 ns at tt_1p20V_25C). The quiet window before an edge
# closes where the edge's own window opens, half a ramp and WINDOW_LEAD
# before its 50 % point. It takes QUIET_SHARE of the half period and at
# least QUIET_NS, because at tt a window of 0.1 ns after a settled X read
# from 0.8 to 1.9 times the 0.1 nA at rest.
SETTLE_NS = 0.5
SETTLE_NS_PER_PF = 20.0
QUIET_SHARE = 0.15
QUIET_NS = 0.5
WINDOW_LEAD = 10e-12

# From a run's own delays and slews: the same supply current came within
# twice its rest level 4.7 to 6.6 output slews after X's 50 % point, at
# 0.1 to 1.2 pF at both corners.
SETTLE_SLEWS = 7


def quiet_length(half_period):
    return max(QUIET_SHARE * half_period, QUIET_NS * 1e-9)


def settled_half_period(settle):
    """Half period in s whose quiet window opens settle s after the window of the edge before it."""
    return max(settle / (1 - QUIET_SHARE), settle + QUIET_NS * 1e-9)


def buffer_half_period(slew, load):
    """First half period in s for an input slew in ns and a load in pF."""
    return settled_half_period((full_ramp(slew) + SETTLE_NS + SETTLE_NS_PER_PF * load) * 1e-9 + WINDOW_LEAD)


def buffer_need(slew, values):
    """Half period in s that the delays and slews of a run, in s, call for."""
    settle = max(values["delay_rise"], values["delay_fall"]) + SETTLE_SLEWS * max(values["slew_rise"],
                                                                                   values["slew_fall"])
    return settled_half_period(full_ramp(slew) * 1e-9 / 2 + WINDOW_LEAD + settle)


def buffer_deck(corner, netlist_text, cell, roles, slew, load, step_ps, root=None, half_period=None):
    hp = buffer_half_period(slew, load) if half_period is None else half_period
    ramp = full_ramp(slew) * 1e-9
    quiet_span = quiet_length(hp)
    if not hp - quiet_span > ramp + WINDOW_LEAD:
        raise CharError(f"half period {hp:.6e} s leaves no quiet window between two {ramp:.6e} s ramps")
    net_a, net_x = roles["input"].lower(), roles["output"].lower()
    half = "'0.5*vdd'"

    # A second instance, held with its input high, draws the supply current
    # at rest that the quiet window before the fall is held against.
    order = ports(netlist_text, cell)
    rest = {port: REST + port.lower() for port in order}
    rest["VSS"] = "vss"
    lines = [
        f"vin {net_a} 0 {pwl([Edge(at * hp, level) for at, level in BUFFER_EDGES], ramp)}",
        f"vrdd {rest['VDD']} 0 {{vdd}}",
        f"vrin {rest[roles['input']]} 0 {{vdd}}",
        f"xrest {' '.join(rest[port] for port in order)} {cell}",
    ]
    names = []

    def meas(name, body):
        lines.append(f".meas tran {name} {body}")
        names.append(name)

    def quiet(name, supply, close):
        meas(name, f"avg i({supply}) from={close - quiet_span:.6e} to={close:.6e}")

    for at, level in BUFFER_EDGES:
        edge = "rise" if level else "fall"
        mid = at * hp
        window = mid - hp / 4
        start = mid - ramp / 2 - WINDOW_LEAD
        end = start + hp
        low, high = ("'0.2*vdd'", "'0.8*vdd'") if level else ("'0.8*vdd'", "'0.2*vdd'")
        meas(f"delay_{edge}", f"trig v({net_a}) val={half} td={window:.6e} {edge}=1 "
                              f"targ v({net_x}) val={half} td={window:.6e} {edge}=1")
        meas(f"slew_{edge}", f"trig v({net_x}) val={low} td={window:.6e} {edge}=1 "
                             f"targ v({net_x}) val={high} td={window:.6e} {edge}=1")
        meas(f"start_{edge}", f"find v({net_x}) at={start:.6e}")
        meas(f"settled_{edge}", f"find v({net_x}) at={end:.6e}")
        meas(f"charge_{edge}", f"integ i(vdd) from={start:.6e} to={end:.6e}")
        meas(f"level_{edge}", f"find v({net_x}) at={start - quiet_span:.6e}")
        quiet(f"quiet_{edge}", "vdd", start)
        meas(f"pin_{edge}", f"integ i(vin) from={start:.6e} to={mid + ramp / 2 + 50e-12:.6e}")

    # after the fall, a last quiet window where a third edge would open
    meas("level_end", f"find v({net_x}) at={end - quiet_span:.6e}")
    quiet("quiet_end", "vdd", end)
    quiet("rest_fall", "vrdd", 2 * hp - ramp / 2 - WINDOW_LEAD)

    # twice the margin, so that rounding to the six digits of the card keeps it
    stop = float(number(end + 2 * STOP_MARGIN))
    lines += marked(lines, step_ps, step_ps, stop)
    lines.append(transient(step_ps, step_ps, stop))
    check_stop(lines, stop)
    text = frame(corner, netlist_text, cell, roles, load, lines, root) + ".end\n"
    return DelayDeck(text, hp, names)


def buffer_leak_deck(corner, netlist_text, cell, roles, load, root=None):
    lines = [".param input_level=0", f"vin {roles['input'].lower()} 0 {{input_level}}"]
    return frame(corner, netlist_text, cell, roles, load, lines, root) + ".end\n"
