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

def frame(corner, netlist_text, cell, roles, load, lines, root=None):
    order = ports(netlist_text, cell)
    nets = {port: port.lower() for port in order}
    for role in ("data", "clock", "output"):
        if roles[role] not in nets:
            raise CharError(f"{cell} has no port {roles[role]}")
    for rail in ("VDD", "VSS"):
        if rail not in nets:
            raise CharError(f"{cell} has no port {rail}")
    return "".join([
        f"* characterisation of {cell}\n",
        header(corner, root),
        netlist_text.rstrip() + "\n",
        "vdd vdd 0 {vdd}\n",
        "vss vss 0 0\n",
        f"xdut {' '.join(nets[port] for port in order)} {cell}\n",
        f"cload {nets[roles['output']]} 0 {number(load * 1e-12)}\n",
        "\n".join(lines) + "\n",
    ])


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


def delay_half_period(slew, load):
    """Half period in s for an input slew in ns and a load in pF."""
    return (1.5 + 4 * full_ramp(slew) + 0.25 * load * 1e3) * 1e-9


@dataclasses.dataclass
class DelayDeck:
    text: str
    half_period: float
    names: list


def delay_deck(corner, netlist_text, cell, roles, slew, load, step_ps, root=None):
    hp = delay_half_period(slew, load)
    ramp = full_ramp(slew) * 1e-9
    clock = [Edge(index * hp, level) for index, level, _, _ in DELAY_EDGES]
    data = [Edge(at * hp, level) for at, level in DATA_EDGES]
    net_d, net_c, net_q = (roles[key].lower() for key in ("data", "clock", "output"))
    half = "'0.5*vdd'"
    lines = [
        f"vclk {net_c} 0 {pwl(clock, ramp)}",
        f"vdat {net_d} 0 {pwl(data, ramp)}",
        f".tran {step_ps}p {number(7.5 * hp)}",
    ]
    names = []

    def meas(name, body):
        lines.append(f".meas tran {name} {body}")
        names.append(name)

    for index, level, _, output in DELAY_EDGES:
        at = index * hp
        clock_sense = "rise" if level else "fall"
        start = at - ramp / 2 - 10e-12
        end = at + hp / 2 - ramp / 2 - 1e-12
        quiet = at - 0.15 * hp
        if index == 1:
            continue
        if output:
            window = at - hp / 4
            low, high = ("'0.2*vdd'", "'0.8*vdd'") if output == "rise" else ("'0.8*vdd'", "'0.2*vdd'")
            meas(f"delay{index}", f"trig v({net_c}) val={half} td={window:.6e} {clock_sense}=1 "
                                  f"targ v({net_q}) val={half} td={window:.6e} {output}=1")
            meas(f"slew{index}", f"trig v({net_q}) val={low} td={window:.6e} {output}=1 "
                                 f"targ v({net_q}) val={high} td={window:.6e} {output}=1")
        meas(f"settled{index}", f"find v({net_q}) at={end:.6e}")
        meas(f"start{index}", f"find v({net_q}) at={start:.6e}")
        meas(f"charge{index}", f"integ i(vdd) from={start:.6e} to={end:.6e}")
        meas(f"quiet{index}", f"avg i(vdd) from={quiet:.6e} to={start:.6e}")
        meas(f"clock{index}", f"integ i(vclk) from={start:.6e} to={at + ramp / 2 + 50e-12:.6e}")

    for number_, (at, _) in enumerate(DATA_EDGES):
        mid = at * hp
        start = mid - ramp / 2 - 10e-12
        end = mid + hp / 2 - ramp / 2 - 10e-12
        meas(f"dcharge{number_}", f"integ i(vdd) from={start:.6e} to={end:.6e}")
        meas(f"dquiet{number_}", f"avg i(vdd) from={mid - 0.15 * hp:.6e} to={start:.6e}")
        meas(f"dpin{number_}", f"integ i(vdat) from={start:.6e} to={mid + ramp / 2 + 50e-12:.6e}")

    text = frame(corner, netlist_text, cell, roles, load, lines, root) + ".end\n"
    return DelayDeck(text, hp, names)


# ---------------------------------------------------------------
# constraint searches: four events of one transient
# ---------------------------------------------------------------

# event name, edge index, clock level after it, D value captured
SETUP_EVENTS = (("rise_rise", 2, 1, 1), ("rise_fall", 4, 1, 0), ("fall_rise", 7, 0, 1), ("fall_fall", 9, 0, 0))
HOLD_EVENTS = (("rise_rise", 2, 1, 0), ("rise_fall", 4, 1, 1), ("fall_rise", 7, 0, 0), ("fall_fall", 9, 0, 1))
EVENT_EDGES = 10


@dataclasses.dataclass
class SearchDeck:
    text: str
    half_period: float
    looks: dict
    points: dict
    measure_lines: list
    measure_names: list


def search_half_period(data_slew, clock_slew, reach, settle):
    """Half period in s with room for offsets up to reach s and an output that settles in settle s."""
    data_ramp = full_ramp(data_slew) * 1e-9
    ramps = 2 * (data_ramp + full_ramp(clock_slew) * 1e-9)
    return max(2.5e-9 + ramps, 2 * (reach + data_ramp + 0.2e-9), 3 * (settle + data_ramp))


def search_deck(kind, corner, netlist_text, cell, roles, data_slew, clock_slew, load, reach,
                settle, step_ps, root=None):
    if kind not in ("setup", "hold"):
        raise CharError(f"unknown search {kind!r}")
    hp = search_half_period(data_slew, clock_slew, reach, settle)
    data_ramp = full_ramp(data_slew) * 1e-9
    clock_ramp = full_ramp(clock_slew) * 1e-9
    edges = [(index + 1) * hp for index in range(EVENT_EDGES)]
    clock = [Edge(at, 1 - index % 2) for index, at in enumerate(edges)]

    if kind == "setup":
        data = []
        for name, index, _, value in SETUP_EVENTS:
            at = edges[index]
            data += [Edge(at, value, f"-off_{name}"), Edge(at + hp / 3, 1 - value),
                     Edge(at + 2 * hp / 3, value)]
        events = SETUP_EVENTS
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

    net_d, net_c, net_q = (roles[key].lower() for key in ("data", "clock", "output"))
    high, low = roles["high_node"].lower(), roles["low_node"].lower()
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
    lines = [
        f".param {params}",
        f"vclk {net_c} 0 {pwl(clock, clock_ramp)}",
        f"vdat {net_d} 0 {pwl(data, data_ramp)}",
        f".tran {step_ps}p {number(edges[-1] + hp)}",
    ]
    text = frame(corner, netlist_text, cell, roles, load, lines, root) + ".end\n"
    return SearchDeck(text, hp, looks, points, measure_lines, measure_names)


# ---------------------------------------------------------------
# leakage: DC operating point of each state of CLK, D and Q
# ---------------------------------------------------------------

# A floating node settles where its leakage balances, which may lose the
# state; the operating point then gives the leakage the cell drifts to.

def leak_deck(corner, netlist_text, cell, roles, load, root=None):
    net_d, net_c, net_q = (roles[key].lower() for key in ("data", "clock", "output"))
    high, low = roles["high_node"].lower(), roles["low_node"].lower()
    lines = [
        ".param clock_level=0 data_level=0 high_level=0 low_level=0 output_level=0",
        f"vclk {net_c} 0 {{clock_level}}",
        f"vdat {net_d} 0 {{data_level}}",
        f".nodeset v(xdut.{high})={{high_level}} v(xdut.{low})={{low_level}} v({net_q})={{output_level}}",
    ]
    return frame(corner, netlist_text, cell, roles, load, lines, root) + ".end\n"


def leak_state(clock, data, output, supply):
    """Source and node levels of a state: the node open to D is !D, the frozen one !Q."""
    open_node, frozen = ("high", "low") if clock else ("low", "high")
    levels = {"clock_level": clock, "data_level": data, "output_level": output,
              f"{open_node}_level": 1 - data, f"{frozen}_level": 1 - output}
    return {name: level * supply for name, level in levels.items()}
