# ---------------------------------------------------------------
# test_crosscheck.py  second simulation of DET constraints and energy
# ---------------------------------------------------------------

import pathlib
import re
import shutil

import pytest

from tally.char import crosscheck, decks, run
from tally.char.crosscheck import Entry, Planned
from tally.libread import Table
from tally.char.search import CharError
from tally.spice import read_corners

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BASE = CASES / "crosscheck_tt.lib"
SCHEMATIC = ROOT / "cells" / "lt_detff_1.spice"
ROLES = run.read_config()[1]["lt_detff_1"]
CORNERS = {corner.name: corner for corner in read_corners()}
TT = CORNERS["tt_1p20V_25C"]

PCT = crosscheck.ENERGY_PCT / 100
LEAST = crosscheck.ENERGY_FLOOR_PJ


@pytest.fixture(scope="module")
def sheet():
    return crosscheck.read_liberty(BASE, "lt_detff_1", ROLES)


# ---------------------------------------------------------------
# Liberty
# ---------------------------------------------------------------

def test_reads_the_base_case(sheet):
    assert sheet.vdd == 1.2
    assert sheet.constraints[("setup_rising", "rise_constraint")].at(0, 0) == 0.0957813
    assert sheet.constraints[("hold_falling", "fall_constraint")].at(0, 0) == 0.768613
    assert sheet.delays[(1, "cell_rise")].at(0, -1) == 0.432393
    assert sheet.delays[(0, "cell_rise")].at(0, -1) == 0.4157
    assert sheet.clock_energy["rise"].at(1) == -0.000597279
    assert sheet.data_energy["fall"].at(1) == 0.00540703
    assert sheet.output_energy["rise"].at(1, 3) == 0.00282721
    assert sheet.output_energy["fall"].at(1, 3) == 0.00250305


@pytest.mark.parametrize("path, cell, message", [
    (CASES / "none.lib", "lt_detff_1", "no Liberty file"),
    (CASES / "crosscheck_garbled.lib", "lt_detff_1", "unreadable Liberty"),
    (CASES / "crosscheck_no_table.lib", "lt_detff_1", "hold_falling: no fall_constraint table"),
    (BASE, "lt_other_1", r"0 cell \(lt_other_1\) groups"),
])
def test_bad_liberty_fails(path, cell, message):
    with pytest.raises(CharError, match=message):
        crosscheck.read_liberty(path, cell, ROLES)


def test_missing_liberty_stops_the_command(capsys):
    code = crosscheck.main([str(CASES / "none.lib"), "tt_1p20V_25C", str(SCHEMATIC), "--jobs", "1",
                            "--cell", "lt_detff_1"])
    assert code == 1
    assert "no Liberty file" in capsys.readouterr().err


def test_liberty_of_another_corner_fails(tmp_path):
    with pytest.raises(CharError, match="nom_voltage 1.2 V, corner ss_1p08V_125C has 1.08 V"):
        crosscheck.crosscheck(BASE, "ss_1p08V_125C", SCHEMATIC, tmp_path, 1, cell="lt_detff_1")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="no netlist"):
        crosscheck.crosscheck(BASE, "tt_1p20V_25C", tmp_path / "none.spice", tmp_path, 1, cell="lt_detff_1")


# ---------------------------------------------------------------
# tolerances and floors
# ---------------------------------------------------------------

def test_tolerance_is_the_search_resolution_the_guard_and_two_ps(sheet):
    ramp = 0.0186 / 0.6
    setup = (0.4 + ramp + 0.2) / 64 + 0.005 + 0.002
    hold = (2.5 * 0.432393 + 0.2 + ramp + 0.2) / 64 + 0.005 + 0.002
    assert crosscheck.tolerance("setup", sheet, 0.0186, 0, 6, 5) == pytest.approx(setup)
    assert crosscheck.tolerance("hold", sheet, 0.0186, 0, 6, 5) == pytest.approx(hold)


def test_plan_of_the_base_case(sheet):
    plan = {planned.entry: planned for planned in crosscheck.constraint_plan(sheet, 6, 5, ROLES)}
    assert len(plan) == 8
    at_floor = {entry for entry, planned in plan.items() if planned.at_floor}
    assert at_floor == {Entry("hold_rising", "rise_constraint"), Entry("hold_falling", "rise_constraint")}
    assert plan[Entry("hold_rising", "rise_constraint")].floor == 0.432393
    assert plan[Entry("hold_falling", "rise_constraint")].floor == 0.4157
    assert set(plan[Entry("hold_rising", "rise_constraint")].offsets) == {"at"}
    assert set(plan[Entry("hold_rising", "fall_constraint")].offsets) == {"at", "below"}


def delay_sheet(rise, fall):
    def one(value):
        return Table((0.0186,), (0.012,), ((value,),))
    delays = {}
    for level in (0, 1):
        delays[(level, "cell_rise")] = one(rise if level else 0.1)
        delays[(level, "cell_fall")] = one(fall if level else 0.1)
        delays[(level, "rise_transition")] = one(0.05)
        delays[(level, "fall_transition")] = one(0.05)
    return crosscheck.Sheet(1.2, {}, delays, {}, {}, {})


@pytest.mark.parametrize("rise, fall", [(0.43, 0.25), (0.25, 0.43)])
def test_floor_is_the_slower_arc_of_its_edge(rise, fall):
    sheet = delay_sheet(rise, fall)
    assert crosscheck.floor(sheet, 1, 0) == 0.43
    assert crosscheck.floor(sheet, 0, 0) == 0.1
    assert crosscheck.slowest(sheet, 0) == 0.43
    assert crosscheck.output_time(sheet, 0, 0) == pytest.approx(0.48)


@pytest.mark.parametrize("timing_type, sense, level, value", [
    ("setup_rising", "rise_constraint", 1, 1),
    ("setup_rising", "fall_constraint", 1, 0),
    ("setup_falling", "rise_constraint", 0, 1),
    ("setup_falling", "fall_constraint", 0, 0),
    ("hold_rising", "rise_constraint", 1, 0),
    ("hold_rising", "fall_constraint", 1, 1),
    ("hold_falling", "rise_constraint", 0, 0),
    ("hold_falling", "fall_constraint", 0, 1),
])
def test_entry_edges(timing_type, sense, level, value):
    entry = Entry(timing_type, sense)
    assert (entry.clock_level, entry.value) == (level, value)


# ---------------------------------------------------------------
# constraint verdicts
# ---------------------------------------------------------------

SETUP = Entry("setup_rising", "fall_constraint")
HOLD = Entry("hold_rising", "rise_constraint")
TOL = 0.0119


def oracle(planned, boundary):
    """A second simulation that passes exactly from boundary up."""
    return {key: offset >= boundary for key, offset in planned.offsets.items()}


@pytest.mark.parametrize("boundary, holds", [
    (0.1 - TOL + 1e-4, True),
    (0.1 - TOL - 1e-4, False),
    (0.1 - 1e-4, True),
    (0.1 + 1e-4, False),
])
def test_constraint_just_inside_and_past(boundary, holds):
    planned = Planned(SETUP, 0.1, TOL, None, 0.0186, 0.0186)
    line = crosscheck.judge_constraint(planned, oracle(planned, boundary))
    assert line.holds is holds
    assert ("holds" in line.text) is holds


@pytest.mark.parametrize("value, at_floor", [(0.4304, True), (0.4296, True), (0.4306, False)])
def test_floor_band(value, at_floor):
    assert Planned(HOLD, value, 0.0256, 0.43, 0.0186, 0.0186).at_floor is at_floor


@pytest.mark.parametrize("passes, holds", [(True, True), (False, False)])
def test_hold_at_the_floor_needs_only_a_pass(passes, holds):
    planned = Planned(HOLD, 0.4324, 0.0256, 0.4324, 0.0186, 0.0186)
    assert planned.offsets == {"at": 0.4324}
    line = crosscheck.judge_constraint(planned, {"at": passes})
    assert line.holds is holds
    assert "at the floor 0.4324 ns" in line.text


def test_hold_below_its_floor_fails():
    planned = Planned(HOLD, 0.4294, 0.0256, 0.43, 0.0186, 0.0186)
    line = crosscheck.judge_constraint(planned, oracle(planned, 0.3))
    assert not line.holds and "below its CLK to Q floor" in line.text


@pytest.mark.parametrize("first, second", [(0.1, 0.1 + 2 * TOL + 1e-4), (0.1 + 2 * TOL + 1e-4, 0.1)])
def test_swap_just_past_twice_the_tolerance_is_caught(first, second):
    assert crosscheck.swap_caught(first, second, TOL)


@pytest.mark.parametrize("first, second", [(0.1, 0.1 + 2 * TOL - 1e-4), (0.1 + 2 * TOL - 1e-4, 0.1)])
def test_swap_just_inside_twice_the_tolerance_is_missed(first, second):
    assert not crosscheck.swap_caught(first, second, TOL)


def test_swap_lines_of_the_base_case(sheet):
    lines = crosscheck.constraint_swaps(crosscheck.constraint_plan(sheet, 6, 5, ROLES))
    assert len(lines) == 8
    verdict = {line.split(":")[0]: line.rsplit(": ", 1)[1] for line in lines}
    assert verdict["swap setup_rising rise_constraint / setup_falling rise_constraint"] == "would not be caught"
    assert verdict["swap hold_rising rise_constraint / hold_falling rise_constraint"] == "caught by the floor"
    assert verdict["swap hold_rising fall_constraint / hold_falling fall_constraint"] == "caught by the simulation"


# ---------------------------------------------------------------
# energy verdicts
# ---------------------------------------------------------------

@pytest.mark.parametrize("liberty, second, holds", [
    (2.5e-3, 2.5e-3 * (1 + PCT) - 1e-8, True),
    (2.5e-3, 2.5e-3 * (1 + PCT) + 1e-8, False),
    (2.5e-3, 2.5e-3 * (1 - PCT) + 1e-8, True),
    (2.5e-3, 2.5e-3 * (1 - PCT) - 1e-8, False),
    (-2e-4, -2e-4 + LEAST - 1e-8, True),
    (-2e-4, -2e-4 + LEAST + 1e-8, False),
    (-2e-4, -2e-4 - LEAST - 1e-8, False),
])
def test_energy_just_inside_and_past(liberty, second, holds):
    line = crosscheck.judge_energy("Q rise_power", liberty, second, second)
    assert line.holds is holds


@pytest.mark.parametrize("drift, holds", [(0.99, True), (1.01, False)])
def test_energy_must_settle_in_its_window(drift, holds):
    tol = PCT * 2.5e-3
    line = crosscheck.judge_energy("Q rise_power", 2.5e-3, 2.5e-3, 2.5e-3 - drift * crosscheck.SETTLED_PART * tol)
    assert line.holds is holds
    assert ("not settled" in line.text) is not holds


def test_state_spread_is_shown_but_not_counted():
    line = crosscheck.judge_energy("CLK rise_power, idle", -6e-4, -9e-4, -9e-4, counted=False)
    assert line.holds and "outside tol" in line.text


@pytest.mark.parametrize("rise, fall, caught", [
    (2.8e-3, 2.5e-3, False),
    (2.5e-3, 2.8e-3, False),
    (5.0e-3, 2.5e-3, True),
    (2.5e-3, 5.0e-3, True),
])
def test_energy_swap(rise, fall, caught):
    line, = crosscheck.energy_swaps({"Q": (rise, fall)})
    assert line.endswith("would not be caught") is not caught


def test_combine_follows_the_definitions():
    energies = {tag: 0.0 for tag in crosscheck.EVENTS}
    energies.update({
        "clock_rise_quiet": -1e-4, "clock_fall_quiet": 5e-3,
        "clock_rise_q_rise": 13e-3, "clock_fall_q_rise": 19e-3,
        "clock_rise_q_fall": 2e-3, "clock_fall_q_fall": 8e-3,
        "data_rise_clock_high": 1e-3, "data_rise_clock_low": 3e-3,
        "data_fall_clock_high": 6e-3, "data_fall_clock_low": 4e-3,
    })
    figures = crosscheck.combine(energies, 0.007, 1.2)
    assert figures["CLK rise_power, D and Q low"] == -1e-4
    assert figures["CLK fall_power, D and Q low"] == 5e-3
    assert figures["D rise_power"] == pytest.approx(2e-3)
    assert figures["D fall_power"] == pytest.approx(5e-3)
    assert figures["Q rise_power"] == pytest.approx(((13e-3 + 1e-4) + (19e-3 - 5e-3)) / 2 - 0.007 * 1.44)
    assert figures["Q fall_power"] == pytest.approx(((2e-3 + 1e-4) + (8e-3 - 5e-3)) / 2)


@pytest.mark.parametrize("level, expected", [(1.2, 1), (1.081, 1), (1.079, None), (0.119, 0), (0.121, None)])
def test_q_away_from_its_rail_is_no_level(level, expected):
    values = {"level_before": level, "level_after": level}
    assert crosscheck.q_levels(values, 1.2, 10) == [expected, expected]


# ---------------------------------------------------------------
# grid point of the energy check
# ---------------------------------------------------------------

def square(rows):
    return Table((0.1, 0.2), (0.001, 0.002), tuple(tuple(row) for row in rows))


@pytest.mark.parametrize("rise, fall, point", [
    ([[2.0, 2.0], [2.4, 2.0]], [[2.0, 2.1], [2.0, 2.0]], (1, 0)),
    ([[2.0, 2.0], [2.0, 2.1]], [[2.0, 2.4], [2.0, 2.0]], (0, 1)),
    ([[10.0, 1.5], [2.0, 2.0]], [[9.0, 1.0], [2.0, 2.0]], (0, 1)),
    ([[2.0, 2.0], [2.2, 2.2]], [[2.0, 2.0], [2.0, 2.0]], (1, 0)),
])
def test_point_of_largest_relative_difference(rise, fall, point):
    assert crosscheck.energy_point(square(rise), square(fall)) == point
    assert crosscheck.energy_point(square(fall), square(rise)) == point


def test_point_of_the_base_case(sheet):
    assert crosscheck.energy_point(sheet.output_energy["rise"], sheet.output_energy["fall"]) == (1, 3)


def test_point_with_zero_mean_fails():
    with pytest.raises(CharError, match="both zero"):
        crosscheck.energy_point(square([[1.0, 0.0], [1.0, 1.0]]), square([[1.0, 0.0], [1.0, 1.0]]))


# ---------------------------------------------------------------
# waveforms and decks
# ---------------------------------------------------------------

PWL = re.compile(r"^(vclk|vd) \S+ 0 pwl\((.*)\)$", re.MULTILINE)


def crossings(deck_text):
    """50 % crossings of CLK and D as (time in ns, new level)."""
    found = {}
    for name, body in PWL.findall(deck_text):
        words = body.split()
        points = [(float(words[k][:-1]), 0 if words[k + 1] == "0" else 1) for k in range(0, len(words), 2)]
        found[name] = [((first[0] + second[0]) / 2, second[1])
                       for first, second in zip(points, points[1:]) if first[1] != second[1]]
    return found


def test_wave_refuses_an_edge_that_keeps_the_level():
    with pytest.raises(CharError, match="keeps the level"):
        crosscheck.wave(0, [(1.0, 1), (2.0, 1)], 0.0186)


def test_wave_refuses_overlapping_edges():
    with pytest.raises(CharError, match="overlaps"):
        crosscheck.wave(0, [(1.0, 1), (1.01, 0)], 0.0186)


@pytest.mark.parametrize("entry", crosscheck.ENTRIES, ids=lambda entry: f"{entry.timing_type}-{entry.sense}")
def test_constraint_deck_places_the_data_edge(sheet, entry):
    deck = crosscheck.constraint_deck(entry, 0.1, TT, SCHEMATIC.read_text(), "lt_detff_1", ROLES, sheet,
                                      0.0186, 0.0186, -1, 5, "case")
    edges = crossings(deck.text)
    clock_at, clock_level = edges["vclk"][-1]
    assert clock_level == entry.clock_level and len(edges["vclk"]) == 2
    rises = entry.sense == "rise_constraint"
    if entry.kind == "setup":
        event = [edge for edge in edges["vd"] if edge[0] < clock_at][-1]
        assert event == (pytest.approx(clock_at - 0.1), int(rises))
    else:
        event = [edge for edge in edges["vd"] if edge[0] > clock_at][0]
        assert event == (pytest.approx(clock_at + 0.1), int(rises))


@pytest.mark.parametrize("tag", sorted(crosscheck.EVENTS))
def test_energy_deck_ends_on_its_edge(tag):
    event = crosscheck.EVENTS[tag]
    deck = crosscheck.energy_deck(event, TT, SCHEMATIC.read_text(), "lt_detff_1", ROLES, 0.0966, 0.007, 5.0, 5,
                                  tag)
    edges = crossings(deck.text)
    pin = "vclk" if event.pin == "clock" else "vd"
    last = max(time_ for name in edges for time_, _ in edges[name])
    assert edges[pin][-1] == (last, event.level if event.pin == "clock" else event.value)


# ---------------------------------------------------------------
# two entries on the schematic
# ---------------------------------------------------------------

@pytest.fixture(scope="module")
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def test_constraint_decks_on_the_schematic(ngspice, sheet, tmp_path):
    cases = [(Entry("setup_rising", "fall_constraint"), 0.3, True),
             (Entry("setup_rising", "fall_constraint"), -0.1, False),
             (Entry("hold_falling", "rise_constraint"), 1.2, True),
             (Entry("hold_falling", "rise_constraint"), -0.1, False)]
    decks = [crosscheck.constraint_deck(entry, offset, TT, SCHEMATIC.read_text(), "lt_detff_1", ROLES, sheet,
                                        0.0186, 0.0186, -1, 5, f"case{number}")
             for number, (entry, offset, _) in enumerate(cases)]
    results, _ = crosscheck.run_all(decks, tmp_path, 3)
    for deck, (_, _, passes) in zip(decks, cases):
        passed, _ = crosscheck.constraint_verdict(results[deck.tag], deck.data["looks"], TT.vdd, 10)
        assert passed is passes


# ---------------------------------------------------------------
# CLK to Q delays
# ---------------------------------------------------------------

@pytest.mark.parametrize("liberty_value, second, holds", [
    (0.1356, 0.1356 * 0.901, True), (0.1356, 0.1356 * 0.899, False),
    (0.1356, 0.1356 * 1.099, True), (0.1356, 0.1356 * 1.101, False),
    (0.0150, 0.0169, True), (0.0150, 0.0171, False),
])
def test_delay_within_ten_percent_or_two_ps(liberty_value, second, holds):
    assert crosscheck.judge_delay("arc", liberty_value, second).holds is holds


def test_every_arc_has_its_event():
    assert {tag for _, _, tag in crosscheck.DELAYS} <= set(crosscheck.EVENTS)
    assert len({(timing_type, name) for timing_type, name, _ in crosscheck.DELAYS}) == 4


# ---------------------------------------------------------------
# reset form: RESET_B at its one slew pair, and Q_N
# ---------------------------------------------------------------

RESET_BASE = CASES / "crosscheck_detffr_tt.lib"
DETFFR = ROOT / "cells" / "lt_detffr_1.spice"
RESET_ROLES = run.read_config()[1]["lt_detffr_1"]


@pytest.fixture(scope="module")
def reset_sheet():
    return crosscheck.read_liberty(RESET_BASE, "lt_detffr_1", RESET_ROLES)


def test_reads_the_reset_case(reset_sheet):
    assert reset_sheet.reset_constraints[("setup_falling", "rise_constraint")].at(0) == 0.378375
    assert reset_sheet.reset_constraints[("hold_falling", "fall_constraint")].scalar
    assert reset_sheet.inverse_delays[(0, "cell_fall")].at(0, -1) == 0.215594
    assert reset_sheet.inverse_energy["rise"].at(4, 0) == 0.00348738
    assert reset_sheet.reset_energy["fall"].at(1) == 0.00700394


@pytest.mark.parametrize("path, message", [
    (CASES / "crosscheck_detffr_reset_table.lib", "pin RESET_B: hold_rising rise_constraint is not scalar"),
    (CASES / "crosscheck_detffr_no_qn.lib", r"0 pin \(Q_N\) groups"),
])
def test_bad_reset_liberty_fails(path, message):
    with pytest.raises(CharError, match=message):
        crosscheck.read_liberty(path, "lt_detffr_1", RESET_ROLES)


def test_reset_netlist_without_reset_b_fails(tmp_path):
    with pytest.raises(CharError, match="lt_detffr_1 has no port RESET_B"):
        crosscheck.crosscheck(RESET_BASE, "tt_1p20V_25C", CASES / "char_detffr_no_reset.spice", tmp_path, 1,
                              cell="lt_detffr_1")


@pytest.mark.parametrize("cell, message", [
    ("lt_clkdrv_4", "of kind buffer"), ("lt_tap_1", "of kind tap"), (None, "6 cells, name one with --cell"),
])
def test_crosscheck_of_a_cell_that_is_no_det_fails(tmp_path, cell, message):
    with pytest.raises(CharError, match=message):
        crosscheck.crosscheck(BASE, "tt_1p20V_25C", SCHEMATIC, tmp_path, 1, cell=cell)


def test_reset_pairs_of_the_case(reset_sheet):
    assert crosscheck.reset_pairs(reset_sheet) == {"setup": (0.6408, 0.6408), "hold": (0.0186, 0.6408)}


def pair_sheet(first, second):
    def square(top_left, bottom_right):
        return Table((0.0186, 0.6408), (0.0186, 0.6408), ((top_left, 0.1), (0.1, bottom_right)))
    constraints = {(timing_type, sense): square(0.1, 0.1)
                   for timing_type in crosscheck.CONSTRAINT_TYPES for sense in crosscheck.SENSES}
    constraints[("setup_falling", "fall_constraint")] = square(first, second)
    constraints[("hold_rising", "rise_constraint")] = square(second, first)
    return crosscheck.Sheet(1.2, constraints, {}, {}, {}, {})


@pytest.mark.parametrize("first, second, setup, hold", [
    (0.31, 0.30, (0.0186, 0.0186), (0.6408, 0.6408)),
    (0.30, 0.31, (0.6408, 0.6408), (0.0186, 0.0186)),
])
def test_reset_pair_follows_the_largest_entry_of_d(first, second, setup, hold):
    assert crosscheck.reset_pairs(pair_sheet(first, second)) == {"setup": setup, "hold": hold}


def reset_floor_sheet(fast, slow, inverse=None):
    def column(one, two):
        return Table((0.0186, 0.6408), (0.012,), ((one,), (two,)))
    delays = {}
    for level in (0, 1):
        delays[(level, "cell_rise")] = column(fast if level else 0.1, slow if level else 0.1)
        delays[(level, "cell_fall")] = column(0.1, 0.1)
    constraints = {("hold_rising", "rise_constraint"): Table((0.0186, 0.6408), (0.0186, 0.6408),
                                                               ((0.5, 0.5), (0.5, 0.5)))}
    inverse_delays = {}
    if inverse is not None:
        inverse_delays = {key: column(0.1, 0.1) for key in delays}
        inverse_delays[(1, "cell_fall")] = column(inverse, 0.1)
    return crosscheck.Sheet(1.2, constraints, delays, {}, {}, {}, inverse_delays=inverse_delays)


@pytest.mark.parametrize("fast, slow", [(0.3, 0.45), (0.45, 0.3)])
def test_reset_floor_is_the_slowest_clock_slew(fast, slow):
    assert crosscheck.reset_floor(reset_floor_sheet(fast, slow), 1) == 0.45
    assert crosscheck.reset_floor(reset_floor_sheet(fast, slow), 0) == 0.1


@pytest.mark.parametrize("q, q_n, expected", [(0.45, 0.5, 0.5), (0.5, 0.45, 0.5)])
def test_floor_takes_q_n_where_it_is_slower(q, q_n, expected):
    sheet = reset_floor_sheet(q, 0.1, inverse=q_n)
    assert crosscheck.floor(sheet, 1, 0) == expected


def test_reset_plan_of_the_case(reset_sheet):
    plan = [planned for planned in crosscheck.constraint_plan(reset_sheet, 6, 5, RESET_ROLES)
            if planned.entry.pin == "reset"]
    assert len(plan) == 8
    by_entry = {planned.entry: planned for planned in plan}
    setup = by_entry[Entry("setup_falling", "rise_constraint", "reset")]
    assert (setup.value, setup.data_slew, setup.clock_slew, setup.floor) == (0.378375, 0.6408, 0.6408, None)
    hold = by_entry[Entry("hold_falling", "rise_constraint", "reset")]
    assert (hold.data_slew, hold.clock_slew) == (0.0186, 0.6408)
    assert hold.floor == crosscheck.reset_floor(reset_sheet, 0) and hold.at_floor
    assert set(hold.offsets) == {"at"}


def test_swap_lines_of_the_reset_case(reset_sheet):
    lines = crosscheck.constraint_swaps(crosscheck.constraint_plan(reset_sheet, 6, 5, RESET_ROLES))
    assert len(lines) == 16
    assert sum(line.startswith("swap RESET_B ") for line in lines) == 8


def test_reset_constraint_deck_drives_reset_b_and_holds_d(reset_sheet):
    entry = Entry("setup_rising", "rise_constraint", "reset")
    deck = crosscheck.constraint_deck(entry, 0.2, TT, DETFFR.read_text(), "lt_detffr_1", RESET_ROLES,
                                      reset_sheet, 0.6408, 0.6408, -1, 5, "case")
    assert "\nvd rb 0 pwl(" in deck.text and "\nvhold d 0 {vdd}" in deck.text and "\ncq q 0 0.012p" in deck.text
    assert "xdut d rb clk q qn vdd 0 lt_detffr_1" in deck.text


def test_inverse_energy_deck_loads_q_n(reset_sheet):
    event = crosscheck.INVERSE_EVENTS["clock_rise_qn_rise"]
    deck = crosscheck.energy_deck(event, TT, DETFFR.read_text(), "lt_detffr_1", RESET_ROLES, 0.0966, 0.007, 5.0,
                                  5, "case")
    assert "\ncqn qn 0 0.007p" in deck.text and "\ncq q" not in deck.text
    assert "targ v(qn) val='0.5*vdd'" in deck.text and "rise=1" in deck.text.split("targ v(qn)")[1]
    assert "\nvhold rb 0 {vdd}" in deck.text


def test_combine_adds_q_n_and_reset_b():
    energies = {tag: 0.0 for tag in {**crosscheck.EVENTS, **crosscheck.INVERSE_EVENTS, **crosscheck.RESET_EVENTS}}
    energies.update({
        "clock_rise_quiet": -1e-4, "clock_fall_quiet": 5e-3,
        "clock_rise_qn_rise": 14e-3, "clock_fall_qn_rise": 20e-3,
        "clock_rise_qn_fall": 3e-3, "clock_fall_qn_fall": 9e-3,
        "reset_rise_clock_high": 1e-3, "reset_rise_clock_low": 2e-3,
        "reset_fall_clock_high": 7e-3, "reset_fall_clock_low": 6e-3,
    })
    figures = crosscheck.combine(energies, 0.007, 1.2)
    assert figures["Q_N rise_power"] == pytest.approx(((14e-3 + 1e-4) + (20e-3 - 5e-3)) / 2 - 0.007 * 1.44)
    assert figures["Q_N fall_power"] == pytest.approx(((3e-3 + 1e-4) + (9e-3 - 5e-3)) / 2)
    assert figures["RESET_B rise_power"] == pytest.approx(1.5e-3)
    assert figures["RESET_B fall_power"] == pytest.approx(6.5e-3)


def test_events_and_figures_of_each_cell():
    detff, detffr = ROLES, RESET_ROLES
    assert set(crosscheck.events_of(detff)) == set(crosscheck.EVENTS)
    assert len(crosscheck.events_of(detffr)) == len(crosscheck.EVENTS) + 8
    assert [label for label, *_ in crosscheck.figures_of(detffr)][-4:] == [
        "Q_N rise_power", "Q_N fall_power", "RESET_B rise_power", "RESET_B fall_power"]


def test_reset_constraint_decks_on_the_schematic(ngspice, reset_sheet, tmp_path):
    entry = Entry("setup_falling", "rise_constraint", "reset")
    cases = [(0.6, True), (-0.1, False)]
    decks = [crosscheck.constraint_deck(entry, offset, TT, DETFFR.read_text(), "lt_detffr_1", RESET_ROLES,
                                        reset_sheet, 0.6408, 0.6408, -1, 5, f"case{number}")
             for number, (offset, _) in enumerate(cases)]
    results, _ = crosscheck.run_all(decks, tmp_path, 2)
    for deck, (_, passes) in zip(decks, cases):
        passed, _ = crosscheck.constraint_verdict(results[deck.tag], deck.data["looks"], TT.vdd, 10)
        assert passed is passes


# ---------------------------------------------------------------
# static cells: no hold floor, searches at the smallest load
# ---------------------------------------------------------------

STATIC_BASE = CASES / "crosscheck_static_tt.lib"
STATIC = ROOT / "cells" / "lt_detffk_1.spice"
STATIC_ROLES = run.read_config()[1]["lt_detffk_1"]
STATIC_RESET_ROLES = run.read_config()[1]["lt_detffkr_1"]


@pytest.fixture(scope="module")
def static_sheet():
    return crosscheck.read_liberty(STATIC_BASE, "lt_detffk_1", STATIC_ROLES)


def test_reads_the_static_case(static_sheet):
    assert static_sheet.delays[(1, "cell_rise")].index_2 == (0.001, 0.005, 0.02, 0.05, 0.1)
    assert static_sheet.inverse_delays[(0, "cell_rise")].at(1, 1) == 0.226622
    assert static_sheet.constraints[("hold_rising", "rise_constraint")].at(0, 0) == 0.170925
    assert not static_sheet.reset_constraints and not static_sheet.reset_energy


def test_plan_of_the_static_case_has_no_floor(static_sheet):
    plan = crosscheck.constraint_plan(static_sheet, 6, 5, STATIC_ROLES)
    assert len(plan) == 8
    assert all(planned.floor is None and set(planned.offsets) == {"at", "below"} for planned in plan)
    hold = {planned.entry: planned for planned in plan}[Entry("hold_rising", "rise_constraint")]
    assert hold.tolerance == pytest.approx(crosscheck.tolerance("hold", static_sheet, 0.0186, 0, 6, 5, 0))
    assert hold.tolerance < crosscheck.tolerance("hold", static_sheet, 0.0186, 0, 6, 5, -1)


def test_static_hold_below_its_delay_is_judged_by_the_simulation():
    planned = Planned(HOLD, 0.17, 0.0256, None, 0.0186, 0.0186)
    line = crosscheck.judge_constraint(planned, {"at": True, "below": False})
    assert line.holds and "below its CLK to Q floor" not in line.text


def two_load_sheet(small, large):
    def one(value_small, value_large):
        return Table((0.0186,), (0.001, 0.1), ((value_small, value_large),))
    delays = {}
    for level in (0, 1):
        delays[(level, "cell_rise")] = one(small, large)
        delays[(level, "cell_fall")] = one(0.1, 0.1)
    return crosscheck.Sheet(1.2, {}, delays, {}, {}, {})


@pytest.mark.parametrize("small, large", [(0.3, 0.8), (0.8, 0.3)])
def test_tolerance_follows_the_search_load(small, large):
    sheet = two_load_sheet(small, large)
    smallest, _ = crosscheck.search_setting(sheet, STATIC_ROLES)
    largest, _ = crosscheck.search_setting(sheet, ROLES)
    ramp = 0.0186 / 0.6
    for index, delay in ((smallest, small), (largest, large)):
        expected = (2.5 * delay + 0.2 + ramp + 0.2) / 64 + 0.005 + crosscheck.MARGIN_NS
        assert crosscheck.tolerance("hold", sheet, 0.0186, 0, 6, 5, index) == pytest.approx(expected)


def test_swap_lines_of_the_static_case(static_sheet):
    lines = crosscheck.constraint_swaps(crosscheck.constraint_plan(static_sheet, 6, 5, STATIC_ROLES))
    assert len(lines) == 8 and not any("caught by the floor" in line for line in lines)


def test_static_reset_case_reads_scalar_reset_b():
    sheet = crosscheck.read_liberty(STATIC_BASE, "lt_detffkr_1", STATIC_RESET_ROLES)
    plan = crosscheck.constraint_plan(sheet, 6, 5, STATIC_RESET_ROLES)
    reset = [planned for planned in plan if planned.entry.pin == "reset"]
    assert len(reset) == 8 and all(planned.floor is None for planned in reset)
    assert crosscheck.reset_pairs(sheet) == {"setup": (0.6408, 0.6408), "hold": (0.6408, 0.6408)}


def test_static_events_have_q_n_and_no_reset_b():
    assert set(crosscheck.events_of(STATIC_ROLES)) == set(crosscheck.EVENTS) | set(crosscheck.INVERSE_EVENTS)
    assert [label for label, *_ in crosscheck.figures_of(STATIC_ROLES)][-2:] == ["Q_N rise_power", "Q_N fall_power"]


def test_static_constraint_decks_on_the_schematic(ngspice, static_sheet, tmp_path):
    """Setup and hold of lt_detffk_1 at 1 fF, the load of the characteriser's searches."""
    cases = [(Entry("setup_falling", "rise_constraint"), 0.3, True),
             (Entry("setup_falling", "rise_constraint"), -0.1, False),
             (Entry("hold_rising", "fall_constraint"), 0.5, True),
             (Entry("hold_rising", "fall_constraint"), 0.0, False)]
    decks = [crosscheck.constraint_deck(entry, offset, TT, STATIC.read_text(), "lt_detffk_1", STATIC_ROLES,
                                        static_sheet, 0.0186, 0.0186, 0, 5, f"case{number}")
             for number, (entry, offset, _) in enumerate(cases)]
    assert all("\ncq q 0 0.001p" in deck.text for deck in decks)
    results, _ = crosscheck.run_all(decks, tmp_path, 2)
    for deck, (_, _, passes) in zip(decks, cases):
        passed, _ = crosscheck.constraint_verdict(results[deck.tag], deck.data["looks"], TT.vdd, 10)
        assert passed is passes
