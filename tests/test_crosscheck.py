# ---------------------------------------------------------------
# test_crosscheck.py  second simulation of every characterised cell
# ---------------------------------------------------------------

import itertools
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
    assert sheet.leakage.pins == ("CLK", "D", "Q")
    assert sheet.leakage.states[(0, 1, 1)] == 64.9365 and len(sheet.leakage.states) == 8
    assert sheet.leakage.cell == 63.2258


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


def pairs_of(sheet, roles):
    return crosscheck.constraint_pairs(sheet, 6, 5, roles)


def test_plan_of_the_base_case(sheet):
    pairs = pairs_of(sheet, ROLES)
    assert len(pairs) == 8
    points = {(first.entry, second.entry): (first.data_slew, first.clock_slew) for first, second in pairs}
    assert all((first.data_slew, first.clock_slew) == (second.data_slew, second.clock_slew)
               for first, second in pairs)
    assert points[(Entry("setup_rising", "rise_constraint"), Entry("setup_falling", "rise_constraint"))] \
        == (0.0186, 0.6408)
    assert points[(Entry("hold_rising", "rise_constraint"), Entry("hold_falling", "rise_constraint"))] \
        == (0.6408, 0.6408)
    assert points[(Entry("hold_rising", "rise_constraint"), Entry("hold_rising", "fall_constraint"))] \
        == (0.0186, 0.0186)
    plan = crosscheck.constraint_plan(pairs)
    assert len(plan) == 12 and len(set(plan)) == 12
    assert {planned.entry for planned in plan} == set(crosscheck.ENTRIES)
    at_floor = {(planned.entry, planned.data_slew, planned.clock_slew) for planned in plan if planned.at_floor}
    assert at_floor == {(Entry("hold_rising", "rise_constraint"), 0.0186, 0.0186),
                        (Entry("hold_falling", "rise_constraint"), 0.0186, 0.0186),
                        (Entry("hold_falling", "rise_constraint"), 0.6408, 0.6408)}
    by_key = {(planned.entry, planned.data_slew, planned.clock_slew): planned for planned in plan}
    assert by_key[(Entry("hold_rising", "rise_constraint"), 0.0186, 0.0186)].floor == 0.432393
    assert by_key[(Entry("hold_falling", "rise_constraint"), 0.0186, 0.0186)].floor == 0.4157
    assert set(by_key[(Entry("hold_rising", "rise_constraint"), 0.0186, 0.0186)].offsets) == {"at"}
    assert set(by_key[(Entry("hold_rising", "fall_constraint"), 0.0186, 0.0186)].offsets) == {"at", "below"}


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


@pytest.mark.parametrize("at, below, holds, shown", [
    ({"idle": True, "steady": True}, {"idle": True, "steady": False}, True, "fails (steady) at L - tol"),
    ({"idle": True, "steady": True}, {"idle": False, "steady": True}, True, "fails (idle) at L - tol"),
    ({"idle": True, "steady": False}, {"idle": False, "steady": False}, False, "FAILS (steady) at L"),
    ({"idle": False, "steady": True}, {"idle": False, "steady": False}, False, "FAILS (idle) at L"),
    ({"idle": True, "steady": True}, {"idle": True, "steady": True}, False, "PASSES at L - tol"),
])
def test_setup_holds_after_every_history(at, below, holds, shown):
    planned = Planned(SETUP, 0.1, TOL, None, 0.0186, 0.0186)
    line = crosscheck.judge_constraint(planned, {"at": at, "below": below})
    assert line.holds is holds
    assert shown in line.text


def test_setup_without_a_history_fails():
    planned = Planned(SETUP, 0.1, TOL, None, 0.0186, 0.0186)
    with pytest.raises(CharError, match="without a history"):
        crosscheck.judge_constraint(planned, {"at": {}, "below": {"steady": False}})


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


def test_swaps_of_the_base_case(sheet):
    swaps = crosscheck.constraint_swaps(pairs_of(sheet, ROLES))
    assert len(swaps) == 8
    verdict = {swap.label: swap.caught for swap in swaps}
    # at the smallest slews these two setups differ by 0 and 10 ps, less than 2 x tol
    assert verdict["D setup_rising / setup_falling rise_constraint"] == "caught by the simulation"
    assert verdict["D setup_rising / setup_falling fall_constraint"] == "caught by the simulation"
    assert verdict["D hold_rising / hold_falling rise_constraint"] == "caught by the floor"
    assert verdict["D hold_rising / hold_falling fall_constraint"] == "caught by the simulation"


def pair_sheet_2x2(first, second):
    """Two setup tables of one sense whose difference is largest at different slew pairs."""
    slews = (0.0186, 0.6408)
    delays = {(level, name): Table(slews, (0.012,), ((0.2,), (0.3,)))
              for level in (0, 1) for name in crosscheck.DELAY_TABLES}
    constraints = {(timing_type, sense): Table(slews, slews, ((0.1, 0.1), (0.1, 0.1)))
                   for timing_type in crosscheck.CONSTRAINT_TYPES for sense in crosscheck.SENSES}
    constraints[("setup_rising", "rise_constraint")] = Table(slews, slews, tuple(map(tuple, first)))
    constraints[("setup_falling", "rise_constraint")] = Table(slews, slews, tuple(map(tuple, second)))
    return crosscheck.Sheet(1.2, constraints, delays, {}, {}, {})


@pytest.mark.parametrize("first, second, point", [
    ([[0.10, 0.10], [0.10, 0.10]], [[0.11, 0.10], [0.10, 0.15]], (0.6408, 0.6408)),
    ([[0.10, 0.10], [0.10, 0.10]], [[0.15, 0.10], [0.10, 0.11]], (0.0186, 0.0186)),
    ([[0.10, 0.10], [0.10, 0.10]], [[0.10, 0.14], [0.10, 0.10]], (0.0186, 0.6408)),
])
def test_constraint_pair_takes_the_slew_pair_where_the_two_differ_most(first, second, point):
    for one, two in ((first, second), (second, first)):
        pair = pairs_of(pair_sheet_2x2(one, two), ROLES)[0]
        assert {planned.entry.timing_type for planned in pair} == {"setup_rising", "setup_falling"}
        assert all((planned.data_slew, planned.clock_slew) == point for planned in pair)


@pytest.mark.parametrize("order", [0, 1])
def test_constraint_pair_weighs_the_difference_against_its_tolerance(order):
    """Setup's tolerance grows with the data ramp, so 25 ps apart at the fast data slew beats 30 ps at the slow one."""
    tables = [[[0.1, 0.1], [0.1, 0.1]], [[0.125, 0.1], [0.13, 0.1]]]
    sheet = pair_sheet_2x2(*tables[order:], *tables[:order])
    small = crosscheck.tolerance("setup", sheet, 0.0186, 0, 6, 5, -1, ROLES["setup_reach_ns"])
    large = crosscheck.tolerance("setup", sheet, 0.6408, 0, 6, 5, -1, ROLES["setup_reach_ns"])
    assert 0.025 / small > 0.030 / large
    pair = pairs_of(sheet, ROLES)[0]
    assert all((planned.data_slew, planned.clock_slew) == (0.0186, 0.0186) for planned in pair)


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
    tol = max(crosscheck.energy_tolerance(rise), crosscheck.energy_tolerance(fall))
    swap = crosscheck.Swap("Q rise_power / fall_power", "slew 0.0966 ns", rise, fall, tol, "energy")
    assert (swap.caught is not None) is caught


def combine(sheet, roles, energies, load, supply):
    """Every energy figure of the cell whose events are at hand."""
    return {figure.label: figure.quantity.value(energies, load, supply)
            for figure in crosscheck.det_figures(sheet, roles).values()
            if figure.kind == "energy" and all(tag in energies for tag in figure.needs)}


def test_combine_follows_the_definitions(sheet):
    energies = {tag: 0.0 for tag in crosscheck.EVENTS}
    energies.update({
        "clock_rise_quiet": -1e-4, "clock_fall_quiet": 5e-3,
        "clock_rise_q_rise": 13e-3, "clock_fall_q_rise": 19e-3,
        "clock_rise_q_fall": 2e-3, "clock_fall_q_fall": 8e-3,
        "data_rise_clock_high": 1e-3, "data_rise_clock_low": 3e-3,
        "data_fall_clock_high": 6e-3, "data_fall_clock_low": 4e-3,
    })
    figures = combine(sheet, ROLES, energies, 0.007, 1.2)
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
def test_point_of_largest_difference_against_the_tolerance(rise, fall, point):
    assert crosscheck.table_point(square(rise), square(fall), crosscheck.energy_tolerance) == point
    assert crosscheck.table_point(square(fall), square(rise), crosscheck.energy_tolerance) == point


@pytest.mark.parametrize("first, second, point", [
    # 4 ps apart at 10 ps, where the 2 ps floor holds, beats 15 ps apart at 200 ps
    ([[0.010, 0.2], [0.2, 0.2]], [[0.014, 0.215], [0.2, 0.2]], (0, 0)),
    ([[0.010, 0.2], [0.2, 0.2]], [[0.011, 0.250], [0.2, 0.2]], (0, 1)),
])
def test_delay_point_follows_the_floor_of_the_tolerance(first, second, point):
    assert crosscheck.table_point(square(first), square(second), crosscheck.delay_tolerance) == point
    assert crosscheck.table_point(square(second), square(first), crosscheck.delay_tolerance) == point


def test_point_of_the_base_case(sheet):
    rise, fall = sheet.output_energy["rise"], sheet.output_energy["fall"]
    assert crosscheck.table_point(rise, fall, crosscheck.energy_tolerance) == (1, 3)


def test_point_with_zero_tolerance_fails():
    with pytest.raises(CharError, match="tolerance 0"):
        crosscheck.table_point(square([[1.0, 0.0], [1.0, 1.0]]), square([[0.0, 0.0], [1.0, 1.0]]),
                               lambda value: 0.0)


def test_point_of_tables_on_other_indices_fails():
    other = Table((0.1, 0.3), (0.001, 0.002), ((1.0, 1.0), (1.0, 1.0)))
    with pytest.raises(CharError, match="different indices"):
        crosscheck.table_point(square([[1.0, 1.0], [1.0, 1.0]]), other, crosscheck.energy_tolerance)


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


HOLDS = [entry for entry in crosscheck.ENTRIES if entry.kind == "hold"]
SETUPS = [entry for entry in crosscheck.ENTRIES if entry.kind == "setup"]


@pytest.mark.parametrize("entry", HOLDS, ids=lambda entry: f"{entry.timing_type}-{entry.sense}")
def test_hold_deck_places_the_data_edge(sheet, entry):
    deck = crosscheck.constraint_deck(entry, 0.1, TT, SCHEMATIC.read_text(), "lt_detff_1", ROLES, sheet,
                                      0.0186, 0.0186, -1, 5, "case")
    edges = crossings(deck.text)
    clock_at, clock_level = edges["vclk"][-1]
    assert clock_level == entry.clock_level and len(edges["vclk"]) == 2
    event = [edge for edge in edges["vd"] if edge[0] > clock_at][0]
    assert event == (pytest.approx(clock_at + 0.1), int(entry.sense == "rise_constraint"))


@pytest.mark.parametrize("history", decks.SETUP_HISTORIES)
@pytest.mark.parametrize("entry", SETUPS, ids=lambda entry: f"{entry.timing_type}-{entry.sense}")
def test_setup_deck_runs_its_history(static_sheet, entry, history):
    deck = crosscheck.constraint_deck(entry, 0.1, TT, STATIC.read_text(), "lt_detffk_1", STATIC_ROLES,
                                      static_sheet, 0.0186, 0.0186, 0, 5, "case", history)
    edges = crossings(deck.text)
    clock_at, clock_level = edges["vclk"][-1]
    assert clock_level == entry.clock_level and len(edges["vclk"]) == (1 if history == "idle" else 3)
    value = entry.value
    before = [edge for edge in edges["vd"] if edge[0] < clock_at]
    assert before[-1] == (pytest.approx(clock_at - 0.1), value)
    hp = clock_at / (1 if history == "idle" else 3)
    lead = {"toggled": [(pytest.approx(clock_at - 1.5 * hp), 1 - value)],
            "pulse": [(pytest.approx(clock_at - 2 * hp / 3), 1 - value)]}
    assert before[:-1] == lead.get(history, [])
    first = value if history in ("toggled", "pulse") else 1 - value
    assert f" v(q)={'{vdd}' if first else 0}\n" in deck.text
    assert deck.data["before"] == (value if history == "pulse" else 1 - value)

    # the judge looks when tally.char's does
    column = static_sheet.delays[(1, "cell_rise")].index_1.index(0.0186)
    reach = crosscheck.bracket("setup", static_sheet, 0.0186, column, STATIC_ROLES["setup_reach_ns"], 0)
    settle = crosscheck.settle(static_sheet, column, 0)
    assert hp == pytest.approx(decks.search_half_period(0.0186, 0.0186, reach * 1e-9, settle * 1e-9) * 1e9)
    written = re.search(r"j_written_q find v\(q\) at=(\S+)n", deck.text).group(1)
    assert float(written) == pytest.approx(clock_at + hp / 3 - decks.full_ramp(0.0186) / 2 - 0.01, abs=1e-6)


@pytest.mark.parametrize("history", ["sleepy", None])
def test_setup_deck_without_a_known_history_fails(sheet, history):
    with pytest.raises(CharError, match="no setup history"):
        crosscheck.constraint_deck(SETUPS[0], 0.1, TT, SCHEMATIC.read_text(), "lt_detff_1", ROLES, sheet,
                                   0.0186, 0.0186, -1, 5, "case", history)


@pytest.mark.parametrize("past, fails", [(-0.001, False), (0.001, True)])
def test_setup_offset_just_inside_and_past_the_reading_before_it(static_sheet, past, fails):
    column = static_sheet.delays[(1, "cell_rise")].index_1.index(0.0186)
    reach = crosscheck.bracket("setup", static_sheet, 0.0186, column, STATIC_ROLES["setup_reach_ns"], 0)
    settle = crosscheck.settle(static_sheet, column, 0)
    hp = decks.search_half_period(0.0186, 0.0186, reach * 1e-9, settle * 1e-9) * 1e9
    offset = hp / 2 - decks.full_ramp(0.0186) + past

    def build():
        return crosscheck.constraint_deck(SETUPS[0], offset, TT, STATIC.read_text(), "lt_detffk_1", STATIC_ROLES,
                                          static_sheet, 0.0186, 0.0186, 0, 5, "case", "steady")
    if fails:
        with pytest.raises(CharError, match="past Q's reading"):
            build()
    else:
        build()


def test_hold_deck_with_a_history_fails(sheet):
    with pytest.raises(CharError, match="no history"):
        crosscheck.constraint_deck(HOLDS[0], 0.1, TT, SCHEMATIC.read_text(), "lt_detff_1", ROLES, sheet,
                                   0.0186, 0.0186, -1, 5, "case", "steady")


def test_histories_of_each_kind_of_cell():
    assert crosscheck.setup_histories(STATIC_ROLES) == decks.SETUP_HISTORIES
    assert crosscheck.setup_histories(ROLES) == ("steady", "toggled", "pulse")


@pytest.mark.parametrize("cell, entry, key, histories", [
    ("lt_detffk_1", SETUPS[0], "at", decks.SETUP_HISTORIES),
    ("lt_detffk_1", SETUPS[0], "below", ("idle", "steady")),
    ("lt_detff_1", SETUPS[0], "at", ("steady", "toggled", "pulse")),
    ("lt_detff_1", SETUPS[0], "below", ("steady",)),
    ("lt_detffk_1", HOLDS[0], "below", (None,)),
])
def test_histories_of_the_decks_of_an_entry(cell, entry, key, histories):
    assert crosscheck.deck_histories(entry, key, run.read_config()[1][cell]) == histories


@pytest.mark.parametrize("level, reached", [(1.2 * 0.101, False), (1.2 * 0.099, True), (1.2 * 0.901, True)])
def test_history_reached_within_the_band(level, reached):
    deck = crosscheck.Deck("case", "", [], {"before": 0 if level < 0.6 else 1})
    if reached:
        crosscheck.history_reached({"before": level}, deck, 1.2, 10)
    else:
        with pytest.raises(CharError, match="before the edge"):
            crosscheck.history_reached({"before": level}, deck, 1.2, 10)


def test_history_without_a_reading_fails():
    deck = crosscheck.Deck("case", "", [], {"before": 0})
    with pytest.raises(CharError, match="no reading of Q before the edge"):
        crosscheck.history_reached({}, deck, 1.2, 10)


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
                                        0.0186, 0.0186, -1, 5, f"case{number}",
                                        "steady" if entry.kind == "setup" else None)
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


def test_every_arc_has_its_event(sheet):
    figures = crosscheck.det_figures(sheet, ROLES)
    delays = [figure for figure in figures.values() if figure.kind == "delay"]
    assert len(delays) == 8
    assert {figure.event for figure in delays} == {"clock_rise_q_rise", "clock_rise_q_fall",
                                                    "clock_fall_q_rise", "clock_fall_q_fall"}
    assert figures[("Q", "falling_edge", "fall_transition")].event == "clock_fall_q_fall"
    assert figures[("Q", "falling_edge", "fall_transition")].quantity == "slew"


# ---------------------------------------------------------------
# reset form: RESET_B's tables, and Q_N
# ---------------------------------------------------------------

RESET_BASE = CASES / "crosscheck_detffr_tt.lib"
DETFFR = ROOT / "cells" / "lt_detffr_1.spice"
RESET_ROLES = run.read_config()[1]["lt_detffr_1"]


@pytest.fixture(scope="module")
def reset_sheet():
    return crosscheck.read_liberty(RESET_BASE, "lt_detffr_1", RESET_ROLES)


def test_reads_the_reset_case(reset_sheet):
    assert reset_sheet.reset_constraints[("setup_falling", "rise_constraint")].at(0, 1) == 0.248672
    assert reset_sheet.reset_constraints[("setup_rising", "rise_constraint")].at(1, 0) == 0.222
    assert reset_sheet.reset_constraints[("hold_falling", "fall_constraint")].index_1 == (0.0186, 0.6408)
    assert reset_sheet.inverse_delays[(0, "cell_fall")].at(0, -1) == 0.215594
    assert reset_sheet.inverse_energy["rise"].at(4, 0) == 0.00348738
    assert reset_sheet.reset_energy["fall"].at(1) == 0.00700394


@pytest.mark.parametrize("path, message", [
    (CASES / "crosscheck_detffr_reset_scalar.lib",
     "pin RESET_B: hold_rising rise_constraint is not on the slews of D's tables"),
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
    ("lt_tap_1", "of kind tap"), (None, "6 cells, name one with --cell"), ("lt_none_1", "no entry for lt_none_1"),
])
def test_crosscheck_of_a_cell_without_timing_fails(tmp_path, cell, message):
    with pytest.raises(CharError, match=message):
        crosscheck.crosscheck(BASE, "tt_1p20V_25C", SCHEMATIC, tmp_path, 1, cell=cell)


def reset_sheet_of(reset_tables):
    """A sheet with flat D tables and RESET_B tables of reset_tables, others flat."""
    def square(values):
        return Table((0.0186, 0.6408), (0.0186, 0.6408), values)
    flat = square(((0.1, 0.1), (0.1, 0.1)))
    keys = [(timing_type, sense) for timing_type in crosscheck.CONSTRAINT_TYPES for sense in crosscheck.SENSES]
    delays = {(level, name): Table((0.0186, 0.6408), (0.012,), ((0.1,), (0.1,)))
              for level in (0, 1) for name in crosscheck.DELAY_TABLES}
    reset = {key: square(reset_tables[key]) if key in reset_tables else flat for key in keys}
    return crosscheck.Sheet(1.2, {key: flat for key in keys}, delays, {}, {}, {}, reset_constraints=reset)


@pytest.mark.parametrize("first, second, point", [
    (((0.3, 0.1), (0.5, 0.1)), ((0.3, 0.1), (0.1, 0.1)), (0.6408, 0.0186)),
    (((0.3, 0.1), (0.1, 0.1)), ((0.3, 0.1), (0.5, 0.1)), (0.6408, 0.0186)),
    (((0.3, 0.5), (0.1, 0.1)), ((0.3, 0.1), (0.1, 0.1)), (0.0186, 0.6408)),
])
def test_reset_pair_runs_where_its_own_tables_differ_most(first, second, point):
    sheet = reset_sheet_of({("setup_rising", "rise_constraint"): first, ("setup_falling", "rise_constraint"): second})
    pairs = pairs_of(sheet, RESET_ROLES)
    reset = {(one.entry, two.entry): (one, two) for one, two in pairs if one.entry.pin == "reset"}
    one, two = reset[(Entry("setup_rising", "rise_constraint", "reset"),
                      Entry("setup_falling", "rise_constraint", "reset"))]
    assert (one.data_slew, one.clock_slew) == (two.data_slew, two.clock_slew) == point
    row, column = (0.0186, 0.6408).index(point[0]), (0.0186, 0.6408).index(point[1])
    assert (one.value, two.value) == (first[row][column], second[row][column])
    d_pairs = [(one, two) for one, two in pairs if one.entry.pin == "data"]
    assert len(d_pairs) == 8 and len(reset) == 8


def floor_sheet(fast, slow, inverse=None):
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


@pytest.mark.parametrize("q, q_n, expected", [(0.45, 0.5, 0.5), (0.5, 0.45, 0.5)])
def test_floor_takes_q_n_where_it_is_slower(q, q_n, expected):
    sheet = floor_sheet(q, 0.1, inverse=q_n)
    assert crosscheck.floor(sheet, 1, 0) == expected


def test_reset_plan_of_the_case(reset_sheet):
    plan = [planned for planned in crosscheck.constraint_plan(pairs_of(reset_sheet, RESET_ROLES))
            if planned.entry.pin == "reset"]
    assert 8 <= len(plan) <= 16
    assert {planned.entry for planned in plan} == {Entry(*key, "reset") for key in
                                                   itertools.product(crosscheck.CONSTRAINT_TYPES, crosscheck.SENSES)}
    slews = reset_sheet.delays[(1, "cell_rise")].index_1
    for planned in plan:
        found = reset_sheet.reset_constraints[(planned.entry.timing_type, planned.entry.sense)]
        row, column = found.index_1.index(planned.data_slew), found.index_2.index(planned.clock_slew)
        assert planned.value == found.at(row, column)
        if planned.entry.kind == "hold":
            column = slews.index(planned.clock_slew)
            assert planned.floor == crosscheck.floor(reset_sheet, planned.entry.clock_level, column)
        else:
            assert planned.floor is None
            reach = crosscheck.bracket("setup", reset_sheet, planned.data_slew, slews.index(planned.clock_slew),
                                       RESET_ROLES["reset_reach_ns"])
            assert reach == pytest.approx(RESET_ROLES["reset_reach_ns"] + planned.data_slew / 0.6)
            assert planned.tolerance == pytest.approx(crosscheck.tolerance(
                "setup", reset_sheet, planned.data_slew, slews.index(planned.clock_slew), 6, 5, -1,
                RESET_ROLES["reset_reach_ns"]))


def test_swaps_of_the_reset_case(reset_sheet):
    swaps = crosscheck.constraint_swaps(pairs_of(reset_sheet, RESET_ROLES))
    assert len(swaps) == 16
    reset = [swap for swap in swaps if swap.label.startswith("RESET_B ")]
    assert len(reset) == 8
    where = {swap.label: swap.where for swap in reset}
    # 187 ps apart against a 20 ps tolerance at the fast RESET_B, 208 ps against 36 ps at the slow one
    assert where["RESET_B setup_rising / setup_falling rise_constraint"] == "RESET_B slew 0.0186 ns, CLK slew 0.6408 ns"


def test_reset_constraint_deck_drives_reset_b_and_holds_d(reset_sheet):
    entry = Entry("setup_rising", "rise_constraint", "reset")
    deck = crosscheck.constraint_deck(entry, 0.2, TT, DETFFR.read_text(), "lt_detffr_1", RESET_ROLES,
                                      reset_sheet, 0.6408, 0.6408, -1, 5, "case", "steady")
    assert "\nvd rb 0 pwl(" in deck.text and "\nvhold d 0 {vdd}" in deck.text and "\ncq q 0 0.012p" in deck.text
    assert "\n.nodeset v(xdut.n1)={vdd} v(xdut.n2)={vdd} v(q)=0\n" in deck.text
    assert "xdut d rb clk q qn vdd 0 lt_detffr_1" in deck.text


def test_inverse_energy_deck_loads_q_n(reset_sheet):
    event = crosscheck.INVERSE_EVENTS["clock_rise_qn_rise"]
    deck = crosscheck.energy_deck(event, TT, DETFFR.read_text(), "lt_detffr_1", RESET_ROLES, 0.0966, 0.007, 5.0,
                                  5, "case")
    assert "\ncqn qn 0 0.007p" in deck.text and "\ncq q" not in deck.text
    assert "targ v(qn) val='0.5*vdd'" in deck.text and "rise=1" in deck.text.split("targ v(qn)")[1]
    assert "\nvhold rb 0 {vdd}" in deck.text


def test_combine_adds_q_n_and_reset_b(reset_sheet):
    energies = {tag: 0.0 for tag in {**crosscheck.EVENTS, **crosscheck.INVERSE_EVENTS, **crosscheck.RESET_EVENTS}}
    energies.update({
        "clock_rise_quiet": -1e-4, "clock_fall_quiet": 5e-3,
        "clock_rise_qn_rise": 14e-3, "clock_fall_qn_rise": 20e-3,
        "clock_rise_qn_fall": 3e-3, "clock_fall_qn_fall": 9e-3,
        "reset_rise_clock_high": 1e-3, "reset_rise_clock_low": 2e-3,
        "reset_fall_clock_high": 7e-3, "reset_fall_clock_low": 6e-3,
    })
    figures = combine(reset_sheet, RESET_ROLES, energies, 0.007, 1.2)
    assert figures["Q_N rise_power"] == pytest.approx(((14e-3 + 1e-4) + (20e-3 - 5e-3)) / 2 - 0.007 * 1.44)
    assert figures["Q_N fall_power"] == pytest.approx(((3e-3 + 1e-4) + (9e-3 - 5e-3)) / 2)
    assert figures["RESET_B rise_power"] == pytest.approx(1.5e-3)
    assert figures["RESET_B fall_power"] == pytest.approx(6.5e-3)


def test_events_and_figures_of_each_cell(sheet, reset_sheet):
    detff, detffr = ROLES, RESET_ROLES
    assert set(crosscheck.events_of(detff)) == set(crosscheck.EVENTS)
    assert len(crosscheck.events_of(detffr)) == len(crosscheck.EVENTS) + 8
    figures = crosscheck.det_figures(reset_sheet, detffr)
    assert {"Q_N rise_power", "Q_N fall_power", "RESET_B rise_power", "RESET_B fall_power"} <= {
        figure.label for figure in figures.values()}
    for one_sheet, roles in ((sheet, detff), (reset_sheet, detffr)):
        needs = {tag for figure in crosscheck.det_figures(one_sheet, roles).values() for tag in figure.needs}
        assert needs == set(crosscheck.events_of(roles))


def test_pairs_of_each_cell():
    # rise/fall of both edges and both tables, rising/falling of four tables, then the energies
    assert len(crosscheck.det_pairs(ROLES)) == 8 + 3
    # the same for Q_N, Q against Q_N for eight tables, and Q against Q_N for two energies
    assert len(crosscheck.det_pairs(RESET_ROLES)) == 16 + 8 + 5 + 2
    keys = [(first, second) for first, second, _ in crosscheck.det_pairs(RESET_ROLES)]
    assert (("Q", "rising_edge", "cell_fall"), ("Q_N", "rising_edge", "cell_fall")) in keys
    assert (("Q", "fall_power"), ("Q_N", "fall_power")) in keys
    riders = {first: ride for first, _, ride in crosscheck.det_pairs(ROLES) if ride}
    assert list(riders) == [("CLK", "rise_power")] and len(riders[("CLK", "rise_power")]) == 4


def test_reset_constraint_decks_on_the_schematic(ngspice, reset_sheet, tmp_path):
    entry = Entry("setup_falling", "rise_constraint", "reset")
    cases = [(0.6, True), (-0.1, False)]
    decks = [crosscheck.constraint_deck(entry, offset, TT, DETFFR.read_text(), "lt_detffr_1", RESET_ROLES,
                                        reset_sheet, 0.6408, 0.6408, -1, 5, f"case{number}", "steady")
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
    plan = crosscheck.constraint_plan(pairs_of(static_sheet, STATIC_ROLES))
    assert 8 <= len(plan) <= 16
    assert all(planned.floor is None and set(planned.offsets) == {"at", "below"} for planned in plan)
    slews = static_sheet.delays[(1, "cell_rise")].index_1
    for planned in plan:
        if planned.entry.kind == "hold":
            column = slews.index(planned.clock_slew)
            assert planned.tolerance == pytest.approx(
                crosscheck.tolerance("hold", static_sheet, planned.data_slew, column, 6, 5, 0))
            assert planned.tolerance < crosscheck.tolerance("hold", static_sheet, planned.data_slew, column, 6, 5, -1)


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


def test_swaps_of_the_static_case(static_sheet):
    swaps = crosscheck.constraint_swaps(pairs_of(static_sheet, STATIC_ROLES))
    assert len(swaps) == 8 and not any(swap.caught == "caught by the floor" for swap in swaps)


def test_static_reset_case_reads_reset_b_tables():
    sheet = crosscheck.read_liberty(STATIC_BASE, "lt_detffkr_1", STATIC_RESET_ROLES)
    plan = crosscheck.constraint_plan(pairs_of(sheet, STATIC_RESET_ROLES))
    reset = [planned for planned in plan if planned.entry.pin == "reset"]
    assert 8 <= len(reset) <= 16 and all(planned.floor is None for planned in reset)
    assert {(planned.data_slew, planned.clock_slew) for planned in reset} != {(0.6408, 0.6408)}


def test_static_events_have_q_n_and_no_reset_b(static_sheet):
    assert set(crosscheck.events_of(STATIC_ROLES)) == set(crosscheck.EVENTS) | set(crosscheck.INVERSE_EVENTS)
    labels = {figure.label for figure in crosscheck.det_figures(static_sheet, STATIC_ROLES).values()}
    assert {"Q_N rise_power", "Q_N fall_power"} <= labels and not any("RESET_B" in label for label in labels)


def test_static_constraint_decks_on_the_schematic(ngspice, static_sheet, tmp_path):
    """Setup and hold of lt_detffk_1 at 1 fF, the load of the characteriser's searches."""
    setup = Entry("setup_falling", "rise_constraint")
    cases = [(setup, 0.3, True, history) for history in decks.SETUP_HISTORIES]
    cases += [(setup, -0.1, False, history) for history in decks.SETUP_HISTORIES]
    cases += [(Entry("hold_rising", "fall_constraint"), 0.5, True, None),
              (Entry("hold_rising", "fall_constraint"), 0.0, False, None)]
    runs = [crosscheck.constraint_deck(entry, offset, TT, STATIC.read_text(), "lt_detffk_1", STATIC_ROLES,
                                       static_sheet, 0.0186, 0.0186, 0, 5, f"case{number}", history)
            for number, (entry, offset, _, history) in enumerate(cases)]
    assert all("\ncq q 0 0.001p" in deck.text for deck in runs)
    results, _ = crosscheck.run_all(runs, tmp_path, 2)
    for deck, (_, _, passes, history) in zip(runs, cases):
        if history:
            crosscheck.history_reached(results[deck.tag], deck, TT.vdd, 10)
        passed, _ = crosscheck.constraint_verdict(results[deck.tag], deck.data["looks"], TT.vdd, 10)
        assert passed is passes, deck.tag


# ---------------------------------------------------------------
# pairs at their own points and the list of pairs below tolerance
# ---------------------------------------------------------------

PAST = 2 * TOL + 1e-4
INSIDE = 2 * TOL - 1e-4


def setup_swap(first, second):
    return crosscheck.Swap("D setup_rising / setup_falling rise_constraint",
                           "D slew 0.0186 ns, CLK slew 0.6408 ns", first, second, TOL, "time")


@pytest.mark.parametrize("first, second", [(0.1, 0.1 + PAST), (0.1 + PAST, 0.1)])
def test_pair_just_past_twice_its_tolerance_prints_one_caught_line(first, second):
    lines = crosscheck.swap_lines([setup_swap(first, second)])
    assert [line.text for line in lines] == [
        f"pair D setup_rising / setup_falling rise_constraint at D slew 0.0186 ns, CLK slew 0.6408 ns: "
        f"{first:.4f} vs {second:.4f} ns, tol 11.9 ps: caught by the simulation",
        "pairs a swap would not change past tolerance: none",
    ]


@pytest.mark.parametrize("first, second", [(0.1, 0.1 + INSIDE), (0.1 + INSIDE, 0.1)])
def test_pair_just_inside_is_listed_with_both_values(first, second):
    lines = crosscheck.swap_lines([setup_swap(0.1, 0.1 + PAST), setup_swap(first, second)])
    assert lines[1].text == "pairs a swap would not change past tolerance: 1"
    assert lines[2].text == (f"  D setup_rising / setup_falling rise_constraint at D slew 0.0186 ns, "
                             f"CLK slew 0.6408 ns: {first:.4f} vs {second:.4f} ns, tol 11.9 ps")
    assert len(lines) == 3 and all(line.holds for line in lines)


def test_swap_units_of_energy_and_leakage():
    energy = crosscheck.Swap("Q rise_power / fall_power", "slew 0.0966 ns, load 0.007 pF", 2.8e-3, 2.5e-3,
                             2.24e-4, "energy")
    leak = crosscheck.Swap("leakage !A / A", "", 187.5, 138.0, 9.375, "leakage")
    assert energy.text.endswith(": 2.8000 vs 2.5000 fJ, tol 0.2240 fJ") and energy.caught is None
    assert leak.text == "leakage !A / A: 187.5 vs 138 pW, tol 9.375 pW" and leak.caught


def test_energy_point_of_an_input_pin_has_the_smallest_load(sheet):
    figures = crosscheck.det_figures(sheet, ROLES)
    chosen = {(first, second): point for first, second, point, _ in
              crosscheck.figure_pairs(figures, crosscheck.det_pairs(ROLES))}
    assert chosen[(("D", "rise_power"), ("D", "fall_power"))][1] == 0
    assert chosen[(("CLK", "rise_power"), ("CLK", "fall_power"))][1] == 0
    assert chosen[(("Q", "rise_power"), ("Q", "fall_power"))] == (1, 3)


def test_events_are_run_once_at_a_point_and_energy_wins(sheet):
    figures = crosscheck.det_figures(sheet, ROLES)
    delay = (("Q", "rising_edge", "cell_rise"), ("Q", "rising_edge", "cell_fall"), (1, 3), ())
    energy = (("Q", "rise_power"), ("Q", "fall_power"), (1, 3), ())
    for chosen in ([delay, energy], [energy, delay]):
        wanted = crosscheck.event_plan(figures, chosen)
        assert list(wanted) == [(1, 3)]
        assert wanted[(1, 3)] == {tag: "energy" for tag in ("clock_rise_q_rise", "clock_fall_q_rise",
                                                             "clock_rise_q_fall", "clock_fall_q_fall",
                                                             "clock_rise_quiet", "clock_fall_quiet")}
    wanted = crosscheck.event_plan(figures, [delay, (*energy[:2], (1, 4), ())])
    assert wanted[(1, 3)] == {"clock_rise_q_rise": "delay", "clock_rise_q_fall": "delay"}


@pytest.mark.parametrize("slew, time_out", [(0.0186, 0.15), (0.6408, 1.2)])
def test_delay_window_is_shorter_and_leads_past_the_setup_reach(slew, time_out):
    assert crosscheck.delay_window(slew, time_out) < crosscheck.energy_window(slew, time_out)
    assert crosscheck.delay_window(slew, time_out) > 0.8 + decks.full_ramp(slew)


def test_delay_event_measures_the_transition_of_its_output(reset_sheet):
    event = crosscheck.INVERSE_EVENTS["clock_fall_qn_fall"]
    deck = crosscheck.energy_deck(event, TT, DETFFR.read_text(), "lt_detffr_1", RESET_ROLES, 0.0966, 0.007,
                                  3.0, 5, "case")
    assert "slew" in deck.names
    assert re.search(r"meas tran slew trig v\(qn\) val='0.8\*vdd' \S+ fall=1 targ v\(qn\) val='0.2\*vdd'",
                     deck.text)


# ---------------------------------------------------------------
# leakage
# ---------------------------------------------------------------

@pytest.mark.parametrize("when, state", [
    ("!CLK&D&Q", (0, 1, 1)), ("Q&!CLK&D", (0, 1, 1)), ("CLK & !D & !Q", (1, 0, 0)),
])
def test_state_of_a_when_string(when, state):
    assert crosscheck.state_of(when, ("CLK", "D", "Q"), "case") == state


@pytest.mark.parametrize("when, message", [
    ("CLK|D&Q", "is not one level"), ("!!CLK&D&Q", "is not one level"), ("CLK&D&Q&Q", "is not one level"),
    ("CLK&D&X", "is not one level"), ("CLK&D", "leaves out Q"), ("", "is not one level"),
])
def test_garbled_when_string_fails(when, message):
    with pytest.raises(CharError, match=message):
        crosscheck.state_of(when, ("CLK", "D", "Q"), "case")


@pytest.mark.parametrize("liberty_value, second, holds", [
    (162.754, 162.754 * 1.049, True), (162.754, 162.754 * 1.051, False),
    (162.754, 162.754 * 0.951, True), (162.754, 162.754 * 0.949, False),
    (162.754 * 2, 162.754, False), (162.754 / 2, 162.754, False),
    (1.6e-10, 162.754, False), (162.754e12, 162.754, False),
])
def test_leakage_within_its_percent(liberty_value, second, holds):
    assert crosscheck.judge_leakage("cell_leakage_power", liberty_value, second).holds is holds


def test_state_lost_at_the_operating_point_fails():
    line = crosscheck.judge_leakage("CLK&D&Q", 100.0, 100.0, lost="Q at 0.300 V, so the state is lost")
    assert not line.holds and "state is lost" in line.text


@pytest.mark.parametrize("pins, count", [(("A",), 1), (("CLK", "D", "Q"), 12), (("CLK", "D", "RESET_B", "Q"), 32)])
def test_leakage_pairs_differ_in_one_pin(pins, count):
    states = {state: 100.0 + 10 * number for number, state in enumerate(itertools.product((0, 1), repeat=len(pins)))}
    swaps = crosscheck.leakage_pairs(crosscheck.Leakage(pins, states, 100.0))
    assert len(swaps) == count
    for swap in swaps:
        first, second = swap.label.removeprefix("leakage ").split(" / ")
        assert sum(one != two for one, two in zip(first.split("&"), second.split("&"))) == 1


@pytest.mark.parametrize("low, high, caught", [(100.0, 110.0, False), (110.0, 100.0, False),
                                               (100.0, 112.0, True), (112.0, 100.0, True)])
def test_leakage_pair_tolerance_is_the_larger_one(low, high, caught):
    swap, = crosscheck.leakage_pairs(crosscheck.Leakage(("A",), {(0,): low, (1,): high}, 105.0))
    assert swap.tolerance == pytest.approx(max(low, high) * crosscheck.LEAK_PCT / 100)
    assert (swap.caught is not None) is caught


@pytest.mark.parametrize("state, levels", [
    ((1, 1, 0, 1), {"level_clk": 1, "level_d": 1, "level_rb": 0, "level_high_node": 1, "level_low_node": 0,
                    "level_output": 1, "level_inverse": 0}),
    ((0, 1, 1, 0), {"level_clk": 0, "level_d": 1, "level_rb": 1, "level_low_node": 0, "level_high_node": 1,
                    "level_output": 0, "level_inverse": 1}),
])
def test_state_levels_of_the_reset_cell(state, levels):
    assert crosscheck.state_levels(state, RESET_ROLES) == levels


def test_state_levels_of_a_static_cell_set_its_store_node():
    levels = crosscheck.state_levels((1, 0, 1), STATIC_ROLES)
    assert levels["level_store_node"] == 1 and levels["level_inverse"] == 0 and levels["level_high_node"] == 1


def test_leak_deck_sets_every_storage_node():
    text, power = crosscheck.leak_deck(TT, STATIC.read_text(), "lt_detffk_1", STATIC_ROLES)
    nodeset = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert nodeset == [".nodeset v(xdut.n1)={level_high_node} v(xdut.n2)={level_low_node} "
                       "v(xdut.s)={level_store_node} v(q)={level_output} v(qn)={level_inverse}"]
    assert power == "v(vdd)*i(vdd) + v(clk)*i(vclk) + v(d)*i(vd)"


def test_missing_leakage_group_fails():
    with pytest.raises(CharError, match="no leakage_power groups"):
        crosscheck.read_liberty(CASES / "crosscheck_clkdrv_no_leakage.lib", "lt_clkdrv_4", BUFFER_ROLES)


@pytest.mark.parametrize("name, message", [
    ("crosscheck_clkdrv_one_state.lib", "no leakage_power of state A"),
    ("crosscheck_clkdrv_no_cell_leakage.lib", "no cell_leakage_power"),
])
def test_incomplete_leakage_fails(name, message):
    with pytest.raises(CharError, match=message):
        crosscheck.read_liberty(CASES / name, "lt_clkdrv_4", BUFFER_ROLES)


def test_static_state_lost_at_the_operating_point_fails():
    leakage = crosscheck.Leakage(("CLK", "D", "Q"), {state: 100.0 for state in itertools.product((0, 1), repeat=3)},
                                 100.0)
    found = {state: (100.0, 1.2 * state[-1]) for state in leakage.states}
    found[(1, 0, 1)] = (100.0, 0.6)
    lines = crosscheck.leakage_lines(leakage, found, STATIC_ROLES, 1.2, 10)
    assert [line.text.split()[0] for line in lines if not line.holds] == ["CLK&!D&Q"]
    # a dynamic cell's floating node may drift at DC, and its Liberty gives what it drifts to
    assert all(line.holds for line in crosscheck.leakage_lines(leakage, found, ROLES, 1.2, 10))


def test_garbled_state_of_the_buffer_fails():
    with pytest.raises(CharError, match='when "A\\|!A" is not one level of each of A'):
        crosscheck.read_liberty(CASES / "crosscheck_clkdrv_garbled_when.lib", "lt_clkdrv_4", BUFFER_ROLES)


@pytest.mark.xfail(strict=True, reason="crosscheck_detffr_tt.lib was characterised before the schematic of "
                   "lt_detffr_1 changed, and its leakage is up to 12.5 % off the schematic's today")
def test_reset_cell_leakage_on_the_schematic(ngspice, reset_sheet, tmp_path):
    found, runs, _ = crosscheck.leak_run(TT, DETFFR.read_text(), "lt_detffr_1", RESET_ROLES,
                                         reset_sheet.leakage, tmp_path)
    assert runs == 16
    lines = crosscheck.leakage_lines(reset_sheet.leakage, found, RESET_ROLES, TT.vdd, 10)
    assert len(lines) == 17 and all(line.holds for line in lines)


def test_static_reset_cell_leakage_on_the_schematic(ngspice, tmp_path):
    """Every state of lt_detffr_1's static twin; the case came within 1.2 % of the schematic today."""
    sheet = crosscheck.read_liberty(STATIC_BASE, "lt_detffkr_1", STATIC_RESET_ROLES)
    found, runs, _ = crosscheck.leak_run(TT, (ROOT / "cells" / "lt_detffkr_1.spice").read_text(), "lt_detffkr_1",
                                         STATIC_RESET_ROLES, sheet.leakage, tmp_path)
    assert runs == 16
    lines = crosscheck.leakage_lines(sheet.leakage, found, STATIC_RESET_ROLES, TT.vdd, 10)
    assert len(lines) == 17 and all(line.holds for line in lines)


# ---------------------------------------------------------------
# buffer: lt_clkdrv_4
# ---------------------------------------------------------------

BUFFER_BASE = CASES / "crosscheck_clkdrv_tt.lib"
CLKDRV = ROOT / "cells" / "lt_clkdrv_4.spice"
BUFFER_ROLES = run.read_config()[1]["lt_clkdrv_4"]


@pytest.fixture(scope="module")
def buffer_sheet():
    return crosscheck.read_liberty(BUFFER_BASE, "lt_clkdrv_4", BUFFER_ROLES)


def test_reads_the_buffer_case(buffer_sheet):
    assert buffer_sheet.delays["cell_rise"].index_2 == (0.002, 0.008, 0.025, 0.05, 0.1)
    assert buffer_sheet.delays["cell_fall"].at(4, 0) == 0.192164
    assert buffer_sheet.delays["rise_transition"].at(1, 4) == 0.18964
    assert buffer_sheet.energy["fall"].at(1, 0) == 0.0101479
    assert buffer_sheet.caps == {"capacitance": 0.00296881, "rise_capacitance": 0.00296881,
                                 "fall_capacitance": 0.00296317}
    assert buffer_sheet.leakage.pins == ("A",) and buffer_sheet.leakage.states == {(0,): 192.938, (1,): 145.127}
    assert buffer_sheet.leakage.cell == 169.032


def test_buffer_liberty_without_its_arc_fails():
    with pytest.raises(CharError, match="0 timing groups of type combinational"):
        crosscheck.read_liberty(CASES / "crosscheck_tt.lib", "lt_detff_1",
                                {**BUFFER_ROLES, "input": "D", "output": "Q"})


def test_buffer_deck_toggles_a_before_its_edge():
    deck = crosscheck.buffer_deck(1, TT, CLKDRV.read_text(), "lt_clkdrv_4", BUFFER_ROLES, 0.0966, 0.002, 3.0, 5,
                                  "case")
    assert "\nxdut a x vdd 0 lt_clkdrv_4\n" in deck.text and "\ncx x 0 0.002p\n" in deck.text
    source = re.search(r"^vin a 0 pwl\((.*)\)$", deck.text, re.MULTILINE).group(1).split()
    levels = [0 if word == "0" else 1 for word in source[1::2]]
    assert levels == [1, 1, 0, 0, 1]


def test_buffer_points_of_the_case(buffer_sheet):
    tables = crosscheck.buffer_tables(buffer_sheet)
    points = [crosscheck.table_point(tables[first], tables[second],
                                     crosscheck.energy_tolerance if quantity == "energy" else crosscheck.delay_tolerance)
              for first, second, quantity in crosscheck.BUFFER_PAIRS]
    assert points == [(4, 0), (4, 1), (1, 0)]


def test_buffer_on_the_schematic(ngspice, tmp_path):
    """Both edges at each of the three points of the case, and both leakage states."""
    report = crosscheck.crosscheck(BUFFER_BASE, "tt_1p20V_25C", CLKDRV, tmp_path, 2, cell="lt_clkdrv_4")
    assert [line.text for line in report.lines if not line.holds] == []
    assert report.runs == 3 * 2 + 2
    assert sum(line.text.startswith("cell_rise ") for line in report.lines) == 3
    assert sum(line.text.startswith("A capacitance ") for line in report.lines) == 3
    texts = [line.text for line in report.lines]
    assert "pair X rise_power / fall_power at slew 0.0966 ns, load 0.002 pF: " \
           "6.5174 vs 10.1479 fJ, tol 0.8118 fJ: caught by the simulation" in texts
    assert "pair leakage !A / A: 192.9 vs 145.1 pW, tol 9.647 pW: caught by the simulation" in texts
    heading = texts.index("pairs a swap would not change past tolerance: 2")
    assert texts[heading + 1].startswith("  X cell_rise / cell_fall at slew 0.6408 ns, load 0.002 pF: ")


@pytest.mark.parametrize("path, failing", [
    (CASES / "crosscheck_clkdrv_leak_1e12.lib", "cell_leakage_power"),
    (CASES / "crosscheck_clkdrv_leak_half.lib", "!A"),
])
def test_buffer_leakage_off_by_a_factor_fails(ngspice, tmp_path, path, failing):
    sheet = crosscheck.read_liberty(path, "lt_clkdrv_4", BUFFER_ROLES)
    found, runs, _ = crosscheck.leak_run(TT, CLKDRV.read_text(), "lt_clkdrv_4", BUFFER_ROLES, sheet.leakage, tmp_path)
    assert runs == 2
    lines = crosscheck.leakage_lines(sheet.leakage, found, BUFFER_ROLES, TT.vdd, 10)
    assert [line.text.split()[0] for line in lines if not line.holds] == [failing]


# ---------------------------------------------------------------
# order of the runs
# ---------------------------------------------------------------

@pytest.mark.parametrize("stops", [(3.0, 9.0, 1.5), (9.0, 1.5, 3.0)])
def test_longest_deck_runs_first(tmp_path, monkeypatch, stops):
    seen = []

    def simulate(item):
        _, one_deck = item
        seen.append(one_deck.tag)
        return one_deck.tag, {"value": 1.0}, 0.5

    monkeypatch.setattr(crosscheck, "simulate", simulate)
    runs = [crosscheck.Deck(f"deck{number}", f".tran 5p {stop:.6f}n\n", [], {}) for number, stop in enumerate(stops)]
    results, cpu = crosscheck.run_all(runs, tmp_path, 1)
    order = sorted(range(3), key=lambda number: -stops[number])
    assert seen == [f"deck{number}" for number in order]
    assert set(results) == {"deck0", "deck1", "deck2"} and cpu == 1.5


def test_deck_without_a_transient_runs_last():
    assert crosscheck.deck_length(crosscheck.Deck("case", "* no analysis\n", [], {})) == 0.0
