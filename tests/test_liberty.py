# ---------------------------------------------------------------
# test_liberty.py  groups of the DET that signoff does not read
# ---------------------------------------------------------------

# signoff reads no state from an ff group with clocked_on_also, so it
# checks neither senses nor missing arcs of lt_detff_1 and lt_detffr_1 and
# simulates no constraint of them. These tests stand in on the committed
# files.

import pathlib

import pytest
from liberty.parser import parse_liberty

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBS = sorted((ROOT / "lib").glob("lt_*.lib"))
DETS = ("lt_detff_1", "lt_detffr_1")
STORED = {"lt_detff_1": "D", "lt_detffr_1": "(D&RESET_B)"}
OUTPUTS = {"lt_detff_1": ("Q",), "lt_detffr_1": ("Q", "Q_N")}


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
@pytest.mark.parametrize("name", DETS)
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
def test_reset_form_has_q_n_and_scalar_reset_checks(path):
    library = load(path)
    found = cell(library, "lt_detffr_1")
    assert text(pin(found, "Q_N")["function"]) == "IQN"
    assert text(pin(found, "RESET_B")["direction"]) == "input"
    checks = timings(pin(found, "RESET_B"))
    assert sorted(checks) == ["hold_falling", "hold_rising", "setup_falling", "setup_rising"]
    for check in checks.values():
        assert text(check["related_pin"]) == "CLK"
        for table in ("rise_constraint", "fall_constraint"):
            (group,) = check.get_groups(table)
            assert text(group.args[0]) == "scalar"
            assert len(values(group)) == 1 and len(values(group)[0]) == 1


# A scalar holds at every clock slew, so RESET_B's hold covers the slower
# output at the largest load and the slowest clock slew.
@pytest.mark.parametrize("path", LIBS, ids=lambda path: path.stem)
@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_reset_hold_covers_the_slowest_delay(path, edge):
    library = load(path)
    found = cell(library, "lt_detffr_1")
    arc = timings(pin(found, "Q"))[f"{edge}_edge"]
    slews = template(library, text(arc.get_groups("cell_rise")[0].args[0]), "index_1")
    delay = max(slowest_at_largest_load(found, OUTPUTS["lt_detffr_1"], edge, row) for row in range(len(slews)))
    hold = timings(pin(found, "RESET_B"))[f"hold_{edge}"]
    for table in ("rise_constraint", "fall_constraint"):
        assert values(hold.get_groups(table)[0])[0][0] >= delay
