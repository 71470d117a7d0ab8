# ---------------------------------------------------------------
# test_liberty.py  groups of the DET that signoff does not read
# ---------------------------------------------------------------

# signoff reads no state from an ff group with clocked_on_also, so it
# checks neither senses nor missing arcs of the DET cells and simulates no
# constraint of them. These tests stand in on the committed files.

import pathlib

import pytest
from liberty.parser import parse_liberty

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBS = sorted((ROOT / "lib").glob("lt_*.lib"))
DETS = ("lt_detff_1", "lt_detffr_1", "lt_detffk_1", "lt_detffkr_1")
STORED = {"lt_detff_1": "D", "lt_detffr_1": "(D&RESET_B)", "lt_detffk_1": "D", "lt_detffkr_1": "(D&RESET_B)"}
OUTPUTS = {"lt_detff_1": ("Q",), "lt_detffr_1": ("Q", "Q_N"), "lt_detffk_1": ("Q", "Q_N"), "lt_detffkr_1": ("Q", "Q_N")}
RESETS = ("lt_detffr_1", "lt_detffkr_1")

# dynamic cells, whose hold is never below their own CLK to Q, and static
# cells, whose outputs are driven by inverters from the storage node
DYNAMIC = ("lt_detff_1", "lt_detffr_1")
STATIC = ("lt_detffk_1", "lt_detffkr_1")

# lt_shift8 puts 50 fF on every other Q pin
SHIFT_LOAD = 0.05


def text(value):
    return str(value).strip('"')


def load(path):
    return parse_liberty(path.read_text())


def cell(library, name):
    for group in library.get_groups("cell"):
        if text(group.args[0]) == name:
            return group
    pytest.fail(f"no cell {name}")


def pin(group, name):
    for found in group.get_groups("pin"):
        if text(found.args[0]) == name:
            return found
    pytest.fail(f"no pin {name}")


def values(table):
    rows = table["values"]
    rows = rows if isinstance(rows, list) else [rows]
    rows = [item for row in rows for item in (row if isinstance(row, list) else [row])]
    return [[float(item) for item in text(row).split(",")] for row in rows]


def template(library, name, key):
    for group in library.get_groups("lu_table_template"):
        if text(group.args[0]) == name:
            (row,) = values({"values": group[key]})
            return row
    pytest.fail(f"no template {name}")


def timings(group):
    return {text(found["timing_type"]): found for found in group.get_groups("timing")}


def check_edges(found, output):
    arcs = timings(pin(found, output))
    assert sorted(arcs) == ["falling_edge", "rising_edge"], output
    return arcs.values()


def slowest_at_largest_load(found, outputs, edge, row):
    return max(values(timings(pin(found, output))[f"{edge}_edge"].get_groups(table)[0])[row][-1]
               for output in outputs for table in ("cell_rise", "cell_fall"))


def test_both_corners_are_committed():
    assert [path.name for path in LIBS] == ["lt_ss_1p08V_125C.lib", "lt_tt_1p20V_25C.lib"]


@pytest.mark.parametrize("path", LIBS, ids=lambda path: path.stem)
@pytest.mark.parametrize("name", DETS)
def test_det_state_and_dont_use(path, name):
    found = cell(load(path), name)
    assert text(found["dont_use"]) == "true"
    (ff,) = found.get_groups("ff")
    assert text(ff["next_state"]) == STORED[name]
    assert text(ff["clocked_on"]) == "CLK"
    assert text(ff["clocked_on_also"]) == "!CLK"
    assert text(pin(found, "Q")["function"]) == "IQ"


@pytest.mark.parametrize("path", LIBS, ids=lambda path: path.stem)
@pytest.mark.parametrize("name", DETS)
def test_det_has_an_arc_and_constraints_at_each_edge(path, name):
    found = cell(load(path), name)
    arcs = [arc for output in OUTPUTS[name] for arc in check_edges(found, output)]
    for arc in arcs:
        assert text(arc["related_pin"]) == "CLK"
        assert text(arc["timing_sense"]) == "non_unate"
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            rows = values(arc.get_groups(table)[0])
            assert len(rows) == 5 and all(len(row) == 5 for row in rows)
            assert min(min(row) for row in rows) > 0
    checks = timings(pin(found, "D"))
    assert sorted(checks) == ["hold_falling", "hold_rising", "setup_falling", "setup_rising"]
    for check in checks.values():
        for table in ("rise_constraint", "fall_constraint"):
            rows = values(check.get_groups(table)[0])
            assert len(rows) == 2 and all(len(row) == 2 for row in rows)


# Finding S2: the dynamic cell's hold is at least its own CLK to Q delay at
# the largest load, for the same clock edge and clock slew, and that of
# its slower output where it has two.
@pytest.mark.parametrize("path", LIBS, ids=lambda path: path.stem)
@pytest.mark.parametrize("name", DYNAMIC)
@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_det_hold_covers_its_own_delay(path, name, edge):
    library = load(path)
    found = cell(library, name)
    arc = timings(pin(found, "Q"))[f"{edge}_edge"]
    hold = timings(pin(found, "D"))[f"hold_{edge}"]
    slews = template(library, text(arc.get_groups("cell_rise")[0].args[0]), "index_1")
    clock_slews = template(library, text(hold.get_groups("rise_constraint")[0].args[0]), "index_2")
    for column, slew in enumerate(clock_slews):
        delay = slowest_at_largest_load(found, OUTPUTS[name], edge, slews.index(slew))
        for table in ("rise_constraint", "fall_constraint"):
            for constraint in values(hold.get_groups(table)[0]):
                assert constraint[column] >= delay


# ---------------------------------------------------------------
# reset form
# ---------------------------------------------------------------

@pytest.mark.parametrize("path", LIBS, ids=lambda path: path.stem)
@pytest.mark.parametrize("name", RESETS)
def test_reset_form_has_q_n_and_reset_tables_as_d(path, name):
    library = load(path)
    found = cell(library, name)
    assert text(pin(found, "Q_N")["function"]) == "IQN"
    assert text(pin(found, "RESET_B")["direction"]) == "input"
    checks = timings(pin(found, "RESET_B"))
    data = timings(pin(found, "D"))
    assert sorted(checks) == ["hold_falling", "hold_rising", "setup_falling", "setup_rising"]
    for kind, check in checks.items():
        assert text(check["related_pin"]) == "CLK"
        for table in ("rise_constraint", "fall_constraint"):
            (group,) = check.get_groups(table)
            (own,) = data[kind].get_groups(table)
            assert text(group.args[0]) == text(own.args[0]) == "constraint_2x2"
            rows = values(group)
            assert len(rows) == 2 and all(len(row) == 2 for row in rows)
            assert min(min(row) for row in rows) > 0


# RESET_B's hold covers the slower output at the largest load, for the same
# clock edge and clock slew, as D's does.
@pytest.mark.parametrize("path", LIBS, ids=lambda path: path.stem)
@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_reset_hold_covers_its_own_delay(path, edge):
    library = load(path)
    found = cell(library, "lt_detffr_1")
    arc = timings(pin(found, "Q"))[f"{edge}_edge"]
    hold = timings(pin(found, "RESET_B"))[f"hold_{edge}"]
    slews = template(library, text(arc.get_groups("cell_rise")[0].args[0]), "index_1")
    clock_slews = template(library, text(hold.get_groups("rise_constraint")[0].args[0]), "index_2")
    for column, slew in enumerate(clock_slews):
        delay = slowest_at_largest_load(found, OUTPUTS["lt_detffr_1"], edge, slews.index(slew))
        for table in ("rise_constraint", "fall_constraint"):
            for constraint in values(hold.get_groups(table)[0]):
                assert constraint[column] >= delay


# ---------------------------------------------------------------
# static cells
# ---------------------------------------------------------------

@pytest.mark.parametrize("path", LIBS, ids=lambda path: path.stem)
@pytest.mark.parametrize("name", STATIC)
def test_static_cell_has_q_n_and_its_own_loads(path, name):
    library = load(path)
    found = cell(library, name)
    assert text(pin(found, "Q_N")["function"]) == "IQN"
    assert ("RESET_B" in STORED[name]) is any(text(group.args[0]) == "RESET_B" for group in found.get_groups("pin"))
    for output in OUTPUTS[name]:
        group = pin(found, output)
        assert float(text(group["max_capacitance"])) >= SHIFT_LOAD
        for arc in check_edges(found, output):
            loads = template(library, text(arc.get_groups("cell_rise")[0].args[0]), "index_2")
            assert loads[-1] >= SHIFT_LOAD and loads[-1] == float(text(group["max_capacitance"]))


# Finding S2: a static cell may take D from the Q or Q_N of its neighbour
# with no buffer, as in lt_shift8 and lt_johnson4. At every load of the
# tables, an output edge of either sense must come later than the hold of a
# D edge of the same sense at the output's own slew, for the same clock edge
# and clock slew. The hold table is read linearly along its data slews, as
# timing tools read it, and beyond its last slew as well.
def interpolated(slews, column, slew):
    (low, high), (first, last) = slews, column
    return first + (last - first) * (slew - low) / (high - low)


def chain_margins(library, found, name, edge):
    """Output delay less the hold it must clear, for every output, sense, clock slew and load."""
    hold = timings(pin(found, "D"))[f"hold_{edge}"]
    template_name = text(hold.get_groups("rise_constraint")[0].args[0])
    data_slews, clock_slews = template(library, template_name, "index_1"), template(library, template_name, "index_2")
    margins = []
    for output in OUTPUTS[name]:
        arc = timings(pin(found, output))[f"{edge}_edge"]
        slews = template(library, text(arc.get_groups("cell_rise")[0].args[0]), "index_1")
        for sense in ("rise", "fall"):
            delays = values(arc.get_groups(f"cell_{sense}")[0])
            transitions = values(arc.get_groups(f"{sense}_transition")[0])
            holds = values(hold.get_groups(f"{sense}_constraint")[0])
            for column, clock_slew in enumerate(clock_slews):
                row = slews.index(clock_slew)
                for delay, transition in zip(delays[row], transitions[row]):
                    needed = interpolated(data_slews, [line[column] for line in holds], transition)
                    margins.append((delay - needed, output, sense, clock_slew, transition))
    return margins


@pytest.mark.parametrize("path", LIBS, ids=lambda path: path.stem)
@pytest.mark.parametrize("name", STATIC)
@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_static_hold_lies_below_its_own_delay(path, name, edge):
    library = load(path)
    misses = [margin for margin in chain_margins(library, cell(library, name), name, edge) if not margin[0] > 0]
    assert not misses


# the check itself, on a Liberty that tally.char wrote for the schematics

CASE = ROOT / "tests" / "cases" / "verilog_static.lib"


@pytest.mark.parametrize("slew, expected", [(0.0186, 0.2), (0.6408, 0.4), (0.9519, 0.5), (0.0, 0.194)])
def test_hold_table_is_read_linearly_beyond_its_slews(slew, expected):
    assert interpolated((0.0186, 0.6408), (0.2, 0.4), slew) == pytest.approx(expected, abs=1e-3)


def test_hold_table_of_three_slews_fails():
    with pytest.raises(ValueError):
        interpolated((0.0186, 0.3, 0.6408), (0.2, 0.3, 0.4), 0.1)


@pytest.mark.parametrize("step, holds", [(-1e-4, True), (1e-4, False)])
def test_chain_check_just_past_its_limit(tmp_path, step, holds):
    """hold_rising's rise constraint is moved to 0.1 ps either side of the tightest rising output."""
    library = load(CASE)
    margins = [margin for margin in chain_margins(library, cell(library, "lt_detffk_1"), "lt_detffk_1", "rising")
               if margin[2] == "rise" and margin[3] == 0.0186]
    shift = min(margins)[0] + step
    source = CASE.read_text()
    block = source.index("cell (lt_detffk_1)")
    start = source.index("timing_type : hold_rising;", block)
    old = source[start:source.index("fall_constraint", start)]
    rows = [[float(item) for item in row.split(",")] for row in old.split('"')[1::2]]
    new_rows = ", \\\n".join(f'            "{row[0] + shift:.9g}, {row[1]:.9g}"' for row in rows)
    new = old[:old.index("values (")] + "values ( \\\n" + new_rows + " \\\n          );\n        }\n        "
    edited = tmp_path / "edited.lib"
    edited.write_text(source[:start] + new + source[start + len(old):])
    library = load(edited)
    assert all(margin[0] > 0 for margin in chain_margins(library, cell(library, "lt_detffk_1"), "lt_detffk_1",
                                                          "rising")) is holds


@pytest.mark.parametrize("name", STATIC)
@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_chain_check_of_the_schematic_case(name, edge):
    library = load(CASE)
    assert all(margin[0] > 0 for margin in chain_margins(library, cell(library, name), name, edge))
