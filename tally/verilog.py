# ---------------------------------------------------------------
# verilog.py  Verilog cell models from a Liberty file
# ---------------------------------------------------------------

import argparse
import collections
import pathlib
import sys

import lark
import sympy
from liberty.boolean_functions import parse_boolean_function

from tally.libread import LibertyError, numbers, read, single, templates, text
from tally.libread import table as shared_table
from sympy.logic import boolalg

ROOT = pathlib.Path(__file__).resolve().parent.parent

# second entry of index_1 and of index_2, counted from zero
POINT = (1, 1)

DELAY_AXES      = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_AXES = ("constrained_pin_transition", "related_pin_transition")

CELL_GROUPS = {"pin", "ff", "pg_pin", "leakage_power"}
PIN_GROUPS  = {"timing", "internal_power"}
FF_KEYS     = {"next_state", "clocked_on", "clocked_on_also"}
PIN_REFUSED = {"three_state", "x_function", "state_function", "internal_node"}

EDGE_TYPES  = {"rising_edge", "falling_edge"}
CHECK_TYPES = {"setup_rising", "hold_rising", "setup_falling", "hold_falling"}
SENSES      = {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}

Path  = collections.namedtuple("Path", "edge source output polarity data rise fall slew load")
Check = collections.namedtuple("Check", "edge clock pin setup hold")


# Liberty errors and the generator's own are one kind to its callers
VerilogError = LibertyError


# ---------------------------------------------------------------
# Liberty access
# ---------------------------------------------------------------

def read_library(path):
    path = pathlib.Path(path)
    library = read(path)

    # every specify number is written in ns under `timescale 1ns/1ps
    unit = single(library, "time_unit", path.name)
    if unit is None or unit.replace(" ", "") != "1ns":
        raise VerilogError(f"{path}: time_unit is {unit}, only 1ns is handled")
    try:
        capacitance_unit(library)
    except VerilogError as error:
        raise VerilogError(f"{path}: {error}") from None
    return library


def capacitance_unit(library):
    value = library.get_attributes("capacitive_load_unit")
    if len(value) != 1 or not isinstance(value[0], list) or len(value[0]) != 2:
        raise VerilogError("capacitive_load_unit missing or unreadable")
    scale, unit = value[0]
    unit = {"pf": "pF", "ff": "fF"}.get(text(unit).lower(), text(unit))
    return unit if float(scale) == 1 else f"x {number(scale)} {unit}"


def table(timing, name, axes, known, where):
    found = shared_table(timing, name, axes, known, where)
    if found.scalar:
        return found
    rows, columns = len(found.index_1), len(found.index_2)
    if rows <= POINT[0] or columns <= POINT[1]:
        raise VerilogError(f"{where} {name}: {rows} x {columns} table has no entry "
                           f"({POINT[0] + 1}, {POINT[1] + 1})")
    return found


def at_point(found):
    """Value and its two index entries; a scalar table has no index entries."""
    if found.scalar:
        return found.at(0), None, None
    row, column = POINT
    return found.values[row][column], found.index_1[row], found.index_2[column]


def larger(first, second):
    one, two = at_point(first), at_point(second)
    return one if one[0] >= two[0] else two


# ---------------------------------------------------------------
# logic
# ---------------------------------------------------------------

def function(value, where):
    try:
        return parse_boolean_function(value)
    except lark.exceptions.LarkError:
        raise VerilogError(f"{where}: unreadable function {value!r}") from None


def expression(tree, top=True):
    if isinstance(tree, sympy.Symbol):
        return tree.name
    if tree is sympy.true or isinstance(tree, boolalg.BooleanTrue):
        return "1'b1"
    if tree is sympy.false or isinstance(tree, boolalg.BooleanFalse):
        return "1'b0"
    if isinstance(tree, boolalg.Not):
        return "~" + expression(tree.args[0], top=False)
    operators = {boolalg.And: " & ", boolalg.Or: " | ", boolalg.Xor: " ^ "}
    for kind, operator in operators.items():
        if isinstance(tree, kind):
            inner = operator.join(expression(arg, top=False)
                                  for arg in sorted(tree.args, key=str))
            return inner if top else f"({inner})"
    raise VerilogError(f"no Verilog form for {tree}")


def state_polarity(tree, ff):
    inverted = isinstance(tree, boolalg.Not)
    if inverted:
        tree = tree.args[0]
    if not isinstance(tree, sympy.Symbol) or tree.name not in (ff["state"], ff["inverse"]):
        return None
    return "-" if inverted != (tree.name == ff["inverse"]) else "+"


def clock_edge(value, where):
    tree = function(value, where)
    if isinstance(tree, sympy.Symbol):
        return tree.name, "posedge"
    if isinstance(tree, boolalg.Not) and isinstance(tree.args[0], sympy.Symbol):
        return tree.args[0].name, "negedge"
    raise VerilogError(f"{where}: clock {value!r} is not a single pin or its inverse")


def flip_flop(cell, inputs):
    name = text(cell.args[0])
    groups = cell.get_groups("ff")
    if not groups:
        return None
    if len(groups) > 1:
        raise VerilogError(f"{name}: {len(groups)} ff groups")
    group = groups[0]
    where = f"{name} ff"
    if len(group.args) != 2:
        raise VerilogError(f"{where}: expected two state variables, found {len(group.args)}")

    for attribute in group.attributes:
        if attribute.name not in FF_KEYS:
            raise VerilogError(f"{where}: {attribute.name} not handled")
    for key in ("next_state", "clocked_on"):
        if single(group, key, where) is None:
            raise VerilogError(f"{where}: no {key}")

    next_state = function(single(group, "next_state", where), f"{where} next_state")
    stray = sorted(str(symbol) for symbol in next_state.free_symbols if str(symbol) not in inputs)
    if stray:
        raise VerilogError(f"{where}: next_state names {' '.join(stray)}, not input pins")

    edges = [clock_edge(single(group, "clocked_on", where), f"{where} clocked_on")]
    also = single(group, "clocked_on_also", where)
    if also is not None:
        second = clock_edge(also, f"{where} clocked_on_also")
        if second[0] != edges[0][0] or second[1] == edges[0][1]:
            raise VerilogError(f"{where}: clocked_on_also {also!r} is not the other edge "
                               f"of {edges[0][0]}")
        edges.append(second)
    if edges[0][0] not in inputs:
        raise VerilogError(f"{where}: clock {edges[0][0]} is not an input pin")

    state, inverse = (text(arg) for arg in group.args)
    return {"state": state, "inverse": inverse, "next": next_state, "edges": edges}


# ---------------------------------------------------------------
# cell model
# ---------------------------------------------------------------

def pins_of(cell):
    name = text(cell.args[0])
    for group in cell.groups:
        if group.group_name not in CELL_GROUPS:
            raise VerilogError(f"{name}: {group.group_name} group not handled")

    pins = []
    for group in cell.get_groups("pin"):
        if len(group.args) != 1:
            raise VerilogError(f"{name}: pin group with {len(group.args)} names")
        pin = text(group.args[0])
        where = f"{name} pin {pin}"
        for inner in group.groups:
            if inner.group_name not in PIN_GROUPS:
                raise VerilogError(f"{where}: {inner.group_name} group not handled")
        for key in PIN_REFUSED:
            if key in group:
                raise VerilogError(f"{where}: {key} not handled")
        direction = single(group, "direction", where)
        if direction not in ("input", "output"):
            raise VerilogError(f"{where}: direction {direction} not handled")
        pins.append((pin, direction, group))
    if len({pin for pin, _, _ in pins}) != len(pins):
        raise VerilogError(f"{name}: a pin is given twice")
    return pins


def arcs(cell, pins, known):
    name = text(cell.args[0])
    found = {}
    for pin, _, group in pins:
        for timing in group.get_groups("timing"):
            kind = single(timing, "timing_type", f"{name} pin {pin}") or "combinational"
            related = single(timing, "related_pin", f"{name} pin {pin}")
            where = f"{name} pin {pin} {kind} arc from {related}"
            if related is None or len(related.split()) != 1:
                raise VerilogError(f"{where}: one related pin needed")
            if kind not in EDGE_TYPES | CHECK_TYPES | {"combinational"}:
                raise VerilogError(f"{where}: timing_type not handled")
            key = (pin, related, kind)
            if key in found:
                raise VerilogError(f"{where}: given twice, conditional arcs are not handled")

            if kind in CHECK_TYPES:
                rise = table(timing, "rise_constraint", CONSTRAINT_AXES, known, where)
                fall = table(timing, "fall_constraint", CONSTRAINT_AXES, known, where)
                found[key] = larger(rise, fall)
            else:
                rise = at_point(table(timing, "cell_rise", DELAY_AXES, known, where))
                fall = at_point(table(timing, "cell_fall", DELAY_AXES, known, where))
                sense = single(timing, "timing_sense", where) or "non_unate"
                if sense not in SENSES:
                    raise VerilogError(f"{where}: timing_sense {sense} not handled")
                found[key] = (rise, fall, sense)
    return found


def model(cell, library, source):
    name = text(cell.args[0])
    known = templates(library)
    pins = pins_of(cell)
    inputs = [pin for pin, direction, _ in pins if direction == "input"]
    outputs = [(pin, group) for pin, direction, group in pins if direction == "output"]
    ff = flip_flop(cell, inputs)
    found = arcs(cell, pins, known)
    used = set(found)

    state = {ff["state"], ff["inverse"]} if ff else set()
    clash = state & {pin for pin, _, _ in pins}
    if clash:
        raise VerilogError(f"{name}: state variable {' '.join(sorted(clash))} is also a pin")

    # outputs and their paths
    assigns, paths, needs_inverse = [], [], False
    for pin, group in outputs:
        where = f"{name} pin {pin}"
        value = single(group, "function", where)
        if value is None:
            raise VerilogError(f"{where}: output without function")
        tree = function(value, f"{where} function")
        names = {str(symbol) for symbol in tree.free_symbols}
        assigns.append((pin, expression(tree)))

        if names & state:
            polarity = state_polarity(tree, ff)
            if polarity is None:
                raise VerilogError(f"{where}: function {value!r} is not one state variable")
            needs_inverse |= ff["inverse"] in names
            for clock, edge in ff["edges"]:
                kind = "rising_edge" if edge == "posedge" else "falling_edge"
                key = (pin, clock, kind)
                if key not in found:
                    raise VerilogError(f"{where}: no {kind} arc from {clock}")
                used.discard(key)
                rise, fall, _ = found[key]
                paths.append(Path(edge, clock, pin, polarity, expression(ff["next"]),
                                  rise[0], fall[0], rise[1], rise[2]))
            continue

        stray = sorted(names - set(inputs))
        if stray:
            raise VerilogError(f"{where}: function names {' '.join(stray)}, not input pins")
        for related in sorted(names):
            key = (pin, related, "combinational")
            if key not in found:
                raise VerilogError(f"{where}: no combinational arc from {related}")
            used.discard(key)
            rise, fall, sense = found[key]
            paths.append(Path(None, related, pin, SENSES[sense], None,
                              rise[0], fall[0], rise[1], rise[2]))

    # setup and hold against each clock edge
    checks = []
    if ff:
        data_pins = sorted(str(symbol) for symbol in ff["next"].free_symbols)
        for pin in data_pins:
            for clock, edge in ff["edges"]:
                suffix = "rising" if edge == "posedge" else "falling"
                pair = []
                for kind in ("setup", "hold"):
                    key = (pin, clock, f"{kind}_{suffix}")
                    if key not in found:
                        raise VerilogError(f"{name} pin {pin}: no {kind}_{suffix} arc from {clock}")
                    used.discard(key)
                    pair.append(found[key])
                setup, hold = pair
                checks.append(Check(edge, clock, pin, setup, hold))
    if used:
        pin, related, kind = sorted(used)[0]
        raise VerilogError(f"{name} pin {pin}: {kind} arc from {related} matches no "
                           f"function or clock edge of the cell")

    return write(name, source, pins, ff, needs_inverse, assigns, paths, checks,
                 capacitance_unit(library))


def number(value):
    return repr(float(value))


def write(name, source, pins, ff, needs_inverse, assigns, paths, checks, load_unit):
    row, column = POINT
    lines = [f"// {name}.v  generated by tally.verilog from {source}, rebuild with make, do not edit"]
    if paths:
        lines += [
            f"// Path delays are cell_rise and cell_fall at entry {row + 1} of index_1 (input slew)",
            f"// and entry {column + 1} of index_2 (output load) of each table.",
        ]
    if checks:
        lines += [
            f"// Timing checks take the larger of rise_constraint and fall_constraint at entry {row + 1}",
            f"// of index_1 (data slew) and entry {column + 1} of index_2 (clock slew).",
        ]
        if any(point[1] is None for check in checks for point in (check.setup, check.hold)):
            lines.append("// A scalar constraint has no slews and is taken as it stands.")
    lines += ["", "`timescale 1ns/1ps", "`celldefine"]
    ports = ", ".join(pin for pin, _, _ in pins)
    lines.append(f"module {name} ({ports});")
    for pin, direction, _ in pins:
        lines.append(f"  {direction:<6} {pin};")

    if ff:
        lines += ["", f"  reg  {ff['state']};"]
        if needs_inverse:
            lines.append(f"  wire {ff['inverse']};")
        events = " or ".join(f"{edge} {clock}" for clock, edge in ff["edges"])
        lines.append("")
        stored = sorted(str(symbol) for symbol in ff["next"].free_symbols)
        if len(ff["edges"]) > 1 and len(stored) > 1:
            lines.append(f"  // {' and '.join(stored)} act only at the next edge of "
                         f"{ff['edges'][0][0]}, of either polarity")
        lines += [f"  always @({events})", f"    {ff['state']} <= {expression(ff['next'])};"]
        if needs_inverse:
            lines += ["", f"  assign {ff['inverse']} = ~{ff['state']};"]

    if assigns:
        lines.append("")
        lines += [f"  assign {pin} = {value};" for pin, value in assigns]

    # a cell without pins gets the kit's empty specify block
    if not pins:
        lines += ["", "  specify", "  endspecify"]

    if paths or checks:
        rows = []
        for path in paths:
            if path.edge:
                data = path.data if " " not in path.data else f"({path.data})"
                head = f"({path.edge} {path.source} => ({path.output} {path.polarity}: {data}))"
            else:
                head = f"({path.source} {path.polarity}=> {path.output})"
            rows.append((f"{head} = ({number(path.rise)}, {number(path.fall)});",
                         f"slew {number(path.slew)} ns, load {number(path.load)} {load_unit}"))
        for check in checks:
            points = [f"{check.pin} scalar" if point[1] is None else
                      f"{check.pin} slew {number(point[1])} ns, {check.clock} slew {number(point[2])} ns"
                      for point in (check.setup, check.hold)]
            note = points[0] if points[0] == points[1] else f"setup {points[0]}, hold {points[1]}"
            rows.append((f"$setuphold ({check.edge} {check.clock}, {check.pin}, "
                         f"{number(check.setup[0])}, {number(check.hold[0])});", note))
        width = max(len(statement) for statement, _ in rows)
        lines += ["", "  specify"]
        lines += [f"    {statement:<{width}}  // {note}" for statement, note in rows]
        lines.append("  endspecify")

    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------
# command line
# ---------------------------------------------------------------

def shown(path):
    path = pathlib.Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def build(liberty, cells=None):
    library = read_library(liberty)
    found = {text(group.args[0]): group for group in library.get_groups("cell") if group.args}
    if not found:
        raise VerilogError(f"{liberty}: no cell")
    missing = [cell for cell in cells or [] if cell not in found]
    if missing:
        raise VerilogError(f"{liberty}: no cell {' '.join(missing)}")
    models = {}
    for name in cells or found:
        try:
            models[name] = model(found[name], library, shown(liberty))
        except VerilogError as error:
            raise VerilogError(f"{liberty}: {error}") from None
    return models


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tally.verilog")
    parser.add_argument("liberty")
    parser.add_argument("outdir")
    parser.add_argument("--cell", action="append", help="only this cell, may repeat")
    args = parser.parse_args(argv)

    try:
        models = build(args.liberty, args.cell)
    except VerilogError as error:
        print(f"tally.verilog: {error}", file=sys.stderr)
        return 1

    outdir = pathlib.Path(args.outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    for name, content in models.items():
        (outdir / f"{name}.v").write_text(content)
    return 0


if __name__ == "__main__":
    sys.exit(main())
