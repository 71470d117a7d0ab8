# ---------------------------------------------------------------
# test_char.py  characteriser: judge, searches, decks, Liberty
# ---------------------------------------------------------------

import dataclasses
import itertools
import pathlib
import re
import shutil
import tomllib

import pytest

from tally.char import decks, liberty, run
from tally.char.search import CharError, Look, Search, judge
from tally.spice import Corner, SpiceError, batch, measures, read_corners

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = ROOT / "cells"
SCHEMATIC = CELLS / "lt_detff_1.spice"
TT = Corner("tt_1p20V_25C", "tt", 1.2, 25)
ROLES = {"kind": "det", "data": "D", "clock": "CLK", "output": "Q", "high_node": "n1", "low_node": "n2",
         "hold_floor": "clock_to_q", "search_load": "largest", "data_history": "steady", "data_setup": "shared",
         "half_period_ns": 1.5, "settle_ns_per_pf": 250.0, "search_step_ps": 5.0, "setup_reach_ns": 0.4,
         "quiet_settle_ns": 3.0, "loads": (0.001, 0.002, 0.004, 0.007, 0.012), "delay_step_ps": (5.0,) * 5,
         "setup_histories": ("steady",)}


@pytest.fixture(scope="module")
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


# ---------------------------------------------------------------
# judge
# ---------------------------------------------------------------

LOOKS = [Look("written", "q", 1), Look("written", "n1", 0), Look("written", "n2", 0), Look("held", "q", 1)]


def readings(q=1.2, n1=0.0, n2=0.0, held=1.2):
    return {("written", "q"): q, ("written", "n1"): n1, ("written", "n2"): n2, ("held", "q"): held}


def test_judge_passes_clean_levels():
    assert judge(readings(), LOOKS, 1.2, 10) == (True, [])


# Finding S4: a D edge 74 to 84 ps ahead of the clock reached Q, but the
# frozen node stopped at 0.76 V and the bit was lost after the next D change.
@pytest.mark.parametrize("case", [
    readings(q=1.19, n2=0.76, held=0.31),
    readings(q=1.19, n2=0.76, held=1.19),
    readings(q=1.19, n2=0.0, held=0.31),
])
def test_judge_fails_the_half_written_frozen_node(case):
    passed, misses = judge(case, LOOKS, 1.2, 10)
    assert not passed and misses


@pytest.mark.parametrize("node, level, passes", [
    ("n2", 0.119, True), ("n2", 0.121, False),
    ("q", 1.081, True), ("q", 1.079, False),
    ("held", 1.081, True), ("held", 1.079, False),
])
def test_judge_band_edges(node, level, passes):
    case = readings(**{node: level})
    assert judge(case, LOOKS, 1.2, 10)[0] is passes


def test_judge_without_reading_fails():
    case = readings()
    del case[("written", "n1")]
    with pytest.raises(CharError, match="no reading of n1"):
        judge(case, LOOKS, 1.2, 10)


def test_judge_nan_reading_fails():
    with pytest.raises(CharError, match="nan"):
        judge(readings(n1=float("nan")), LOOKS, 1.2, 10)


# ---------------------------------------------------------------
# bisection
# ---------------------------------------------------------------

def drive(search, boundary):
    while not search.done:
        offset = search.next()
        search.record(offset, offset >= boundary)
    return search.result()


def test_search_brackets_the_boundary():
    result = drive(Search("s", -0.2, 0.6, 6), 0.137)
    assert 0.137 <= result <= 0.137 + 0.8 / 64


def test_search_one_step_past_its_count_fails():
    search = Search("s", 0.0, 1.0, 6)
    drive(search, 0.3)
    with pytest.raises(CharError, match="past its 6 steps"):
        search.next()
    with pytest.raises(CharError, match="past its 6 steps"):
        search.record(0.5, True)


def test_search_result_before_its_count_fails():
    search = Search("s", 0.0, 1.0, 6)
    search.record(search.next(), True)
    with pytest.raises(CharError, match="1 of 6 steps"):
        search.result()


@pytest.mark.parametrize("boundary, message", [(-1.0, "no step failed"), (2.0, "no step passed")])
def test_undecided_search_fails(boundary, message):
    with pytest.raises(CharError, match=message):
        drive(Search("s", 0.0, 1.0, 6), boundary)


def test_search_refuses_an_offset_it_did_not_ask_for():
    search = Search("s", 0.0, 1.0, 6)
    with pytest.raises(CharError, match="expected"):
        search.record(0.25, True)


# ---------------------------------------------------------------
# worst values
# ---------------------------------------------------------------

@pytest.mark.parametrize("searched, floor", [(0.3, 0.5), (0.5, 0.3)])
def test_hold_is_never_below_the_clock_to_q_delay(searched, floor):
    assert run.hold_value(searched, floor) == 0.5


@pytest.mark.parametrize("first, second", [(0.2, 0.7), (0.7, 0.2)])
def test_worst_delay_takes_the_slowest_arc(first, second):
    delays = {(0, 0): {"delay_a": first, "delay_b": second}}
    assert run.worst_delay(delays, 0, 0, ("delay_a", "delay_b")) == 0.7


# ---------------------------------------------------------------
# netlists and measures
# ---------------------------------------------------------------

def test_ports_of_the_schematic():
    assert decks.ports(SCHEMATIC.read_text(), "lt_detff_1") == ["D", "CLK", "Q", "VDD", "VSS"]


@pytest.mark.parametrize("case, message", [
    ("char_no_ends.spice", "no .ends"),
    ("char_other_cell.spice", "no .subckt lt_detff_1"),
])
def test_garbled_netlist_fails(case, message):
    with pytest.raises(CharError, match=message):
        decks.ports((CASES / case).read_text(), "lt_detff_1")


def test_missing_netlist_fails(tmp_path):
    grid, cells = run.read_config()
    with pytest.raises(CharError, match="no extracted netlist"):
        run.characterise("lt_detff_1", cells["lt_detff_1"], TT, tmp_path / "none.spice", grid,
                         tmp_path / "runs", 1)


def test_failed_measure_is_never_zero():
    text = "delay2 = failed\nslew2 = 1.0e-10\n"
    with pytest.raises(SpiceError, match="measure delay2 failed"):
        measures(text, ["delay2", "slew2"])


def test_missing_measure_fails():
    with pytest.raises(SpiceError, match="no measure slew3"):
        measures("slew2 = 1.0e-10\n", ["slew2", "slew3"])


def test_measure_that_never_fires_stops_ngspice_run(ngspice, tmp_path):
    deck = "\n".join([
        "* measure that never fires",
        "v1 a 0 pwl(0 0 1n 1)",
        "r1 a 0 1k",
        ".tran 10p 2n",
        ".meas tran never trig v(a) val=2 rise=1 targ v(a) val=0.5 rise=1",
        ".end",
    ])
    with pytest.raises(SpiceError):
        output, _ = batch(tmp_path, deck)
        measures(output, ["never"])


# ---------------------------------------------------------------
# delay figures
# ---------------------------------------------------------------

def delay_values(settled=None, charge_sign=1):
    values = {}
    before = {2: 0, 3: 1, 4: 0, 5: 0, 6: 1, 7: 0}
    for index, level in run.Q_AFTER.items():
        values[f"settled{index}"] = 1.2 * level
        values[f"start{index}"] = 1.2 * before[index]
        values[f"charge{index}"] = -4e-15
        values[f"quiet{index}"] = -1e-11
        values[f"clock{index}"] = charge_sign * (4e-15 if index in (4,) else -4.8e-15)
    for index in (2, 3, 5, 6):
        values[f"delay{index}"] = 1e-10
        values[f"slew{index}"] = 5e-11
    for index in range(4):
        values[f"dcharge{index}"] = -3e-15
        values[f"dquiet{index}"] = -1e-11
        values[f"dpin{index}"] = charge_sign * (-2e-15 if index in (0, 2) else 2e-15)
    if settled:
        values.update(settled)
    return values


def test_delay_figures_of_clean_values():
    figures = run.delay_figures(delay_values(), 1.2, 0.001, 2e-9, 10, "case")
    assert figures["delay_rising_rise"] == pytest.approx(0.1)
    assert figures["data_rise_cap"] == pytest.approx(2e-15 / 1.2 * 1e12)
    assert figures["clock_rise_cap"] == pytest.approx(4.8e-15 / 1.2 * 1e12)


def test_output_energy_takes_off_only_the_swing_made():
    full = run.delay_figures(delay_values(), 1.2, 0.01, 2e-9, 10, "case")
    short = run.delay_figures(delay_values({"settled5": 1.1, "settled2": 1.1}), 1.2, 0.01, 2e-9, 10, "case")
    # the load holds 0.01 pF * 1.2 V * 0.1 V less on each rise
    assert short["output_rise_energy"] - full["output_rise_energy"] == pytest.approx(0.01 * 1.2 * 0.1)
    assert short["output_fall_energy"] == full["output_fall_energy"]


@pytest.mark.parametrize("index, level, message", [
    (5, 1.081, None), (5, 1.079, "edge 5"),
    (3, 0.119, None), (3, 0.121, "edge 3"),
])
def test_output_must_settle_before_d_changes(index, level, message):
    values = delay_values({f"settled{index}": level})
    if message is None:
        run.delay_figures(values, 1.2, 0.001, 2e-9, 10, "case")
    else:
        with pytest.raises(CharError, match=message):
            run.delay_figures(values, 1.2, 0.001, 2e-9, 10, "case")


def test_pin_charge_of_the_wrong_sign_fails():
    with pytest.raises(CharError, match="wrong sign"):
        run.delay_figures(delay_values(charge_sign=-1), 1.2, 0.001, 2e-9, 10, "case")


# ---------------------------------------------------------------
# configuration
# ---------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("none.toml", "no configuration"),
    ("char_garbled.toml", "Expected"),
    ("char_slew_not_in_grid.toml", "not delay slews"),
    ("char_falling_loads.toml", "not strictly rising"),
    ("char_unknown_kind.toml", "does not know"),
    ("char_no_guard.toml", "guard_ps is None"),
])
def test_bad_configuration_fails(case, message):
    with pytest.raises(CharError, match=message):
        run.read_config(CASES / case)


# ---------------------------------------------------------------
# waveforms
# ---------------------------------------------------------------

def test_pwl_refuses_an_edge_that_keeps_the_level():
    with pytest.raises(CharError, match="does not change"):
        decks.pwl([decks.Edge(1e-9, 1), decks.Edge(2e-9, 1)], 1e-11)


def test_pwl_ramps_about_the_half_point():
    text = decks.pwl([decks.Edge(1e-9, 1, "-off")], 2e-11)
    assert text == "pwl(0 0 '9.900000e-10-off' 0 '1.010000e-09-off' 'vdd')"


# ---------------------------------------------------------------
# the search judge on a simulation (finding S4)
# ---------------------------------------------------------------

def test_setup_judge_on_the_schematic(ngspice, tmp_path):
    """90 ps of lead before a rising edge takes Q low but leaves N2 short of VDD; 200 ps is clean."""
    grid, _ = run.read_config()
    deck = decks.search_deck("setup", TT, SCHEMATIC.read_text(), "lt_detff_1", ROLES,
                             0.0186, 0.0186, grid.loads[-1], 0.43e-9, 0.9e-9, grid.step_ps)
    session = run.Session(tmp_path, deck.text)
    verdicts = {}
    with session:
        for offset in (90e-12, 200e-12):
            commands = [f"alterparam off_{name}={offset:.6e}" for name in deck.looks]
            output = session.send(commands + ["reset", "run", *deck.measure_lines])
            values = measures(output, deck.measure_names)
            for name, looks in deck.looks.items():
                seen = {(look.point, look.node): values[f"j_{name}_{look.point}_{look.node}"] for look in looks}
                verdicts[(name, offset)] = judge(seen, looks, TT.vdd, grid.band_pct)
    passed, misses = verdicts[("rise_fall", 90e-12)]
    assert not passed
    assert [miss.split()[0] for miss in misses] == ["n2"]
    for name in deck.looks:
        assert verdicts[(name, 200e-12)] == (True, [])


# ---------------------------------------------------------------
# Liberty
# ---------------------------------------------------------------

def fake_result(hold=0.2, floor=0.45):
    grid, cells = run.read_config()
    delays = {}
    keys = ["delay_rising_rise", "delay_rising_fall", "delay_falling_rise", "delay_falling_fall",
            "slew_rising_rise", "slew_rising_fall", "slew_falling_rise", "slew_falling_fall",
            "clock_rise_energy", "clock_fall_energy", "output_rise_energy", "output_fall_energy",
            "data_rise_energy", "data_fall_energy", "data_rise_cap", "data_fall_cap",
            "clock_rise_cap", "clock_fall_cap"]
    for i in range(len(grid.slews)):
        for j in range(len(grid.loads)):
            delays[(i, j)] = {key: 0.1 + i + j / 10 for key in keys}
    constraints = {}
    for kind in ("setup", "hold"):
        for pair in [(a, b) for a in grid.constraint_slews for b in grid.constraint_slews]:
            constraints[("data", kind, *pair)] = {name: (0.1 if kind == "setup" else hold)
                                          for name in ("rise_rise", "rise_fall", "fall_rise", "fall_fall")}
    hold_floor = {(level, slew): floor for level in (0, 1) for slew in grid.constraint_slews}
    leakage = {state: 50.0 for state in liberty.STATES}
    return run.Characterised("lt_detff_1", TT, grid, cells["lt_detff_1"], delays, constraints,
                             hold_floor, leakage, 81, 1.0, [])


def test_liberty_groups_of_the_det():
    text = liberty.write([fake_result()], {"lt_detff_1": 25.4016}, "case")
    assert 'clocked_on : "CLK";' in text and 'clocked_on_also : "!CLK";' in text
    assert text.count("dont_use : true;") == 1
    for kind in ("rising_edge", "falling_edge", "setup_rising", "hold_rising", "setup_falling", "hold_falling"):
        assert f"timing_type : {kind};" in text
    assert text.count("leakage_power ()") == 8
    assert "no floor at" not in text


@pytest.mark.parametrize("hold, floor, expected", [(0.2, 0.45, "0.45, 0.45"), (0.6, 0.45, "0.6, 0.6")])
def test_liberty_hold_not_below_its_delay(hold, floor, expected):
    text = liberty.write([fake_result(hold, floor)], {"lt_detff_1": 25.4016}, "case")
    block = text.split("timing_type : hold_rising;")[1].split("}")[0]
    assert f'"{expected}"' in block


def test_liberty_without_a_leakage_state_fails():
    result = fake_result()
    del result.leakage[(1, 1, 1)]
    with pytest.raises(CharError, match="no leakage"):
        liberty.write([result], {"lt_detff_1": 25.4016}, "case")


def test_liberty_without_a_search_fails():
    result = fake_result()
    del result.constraints[("data", "hold", 0.0186, 0.6408)]
    with pytest.raises(CharError, match="no D hold rise_rise at 0.0186/0.6408 ns"):
        liberty.write([result], {"lt_detff_1": 25.4016}, "case")


def test_liberty_of_two_corners_fails():
    other = dataclasses.replace(fake_result(), corner=Corner("ss_1p08V_125C", "ss", 1.08, 125))
    with pytest.raises(CharError, match="more than one corner"):
        liberty.write([fake_result(), other], {"lt_detff_1": 25.4016}, "case")


@pytest.mark.parametrize("rise, fall", [(0.0021, 0.0017), (0.0017, 0.0021)])
def test_liberty_pin_capacitance_is_the_larger_edge(rise, fall):
    result = fake_result()
    result.delays[(1, 0)].update(data_rise_cap=rise, data_fall_cap=fall)
    text = liberty.write([result], {"lt_detff_1": 25.4016}, "case")
    block = text.split("pin (D) {")[1]
    assert "capacitance : 0.0021;" in block.split("rise_capacitance")[0]


# ---------------------------------------------------------------
# cell kinds and roles
# ---------------------------------------------------------------

DETFFR = ROOT / "cells" / "lt_detffr_1.spice"
CLKDRV = ROOT / "cells" / "lt_clkdrv_4.spice"
RESET_ROLES = {**ROLES, "reset": "RESET_B", "inverse": "Q_N", "reset_reach_ns": 0.6}
BUFFER_ROLES = {"kind": "buffer", "input": "A", "output": "X", "loads": (0.002, 0.008, 0.025, 0.05, 0.1)}
STATIC_ROLES = {**ROLES, "inverse": "Q_N", "store_node": "s", "loads": (0.001, 0.005, 0.02, 0.05, 0.1),
                "hold_floor": "none", "search_load": "smallest", "data_history": "toggled", "data_setup": "alone",
                "half_period_ns": 3.0, "settle_ns_per_pf": 40.0, "search_step_ps": 10.0, "setup_reach_ns": 0.8,
                "quiet_settle_ns": 0.0, "delay_step_ps": (5.0, 10.0, 10.0, 10.0, 10.0), "setup_histories": ("idle", "steady")}
STATIC_RESET_ROLES = {**STATIC_ROLES, "reset": "RESET_B", "reset_reach_ns": 0.8}


def test_roles_of_the_committed_cells():
    grid, cells = run.read_config()
    assert cells["lt_detffr_1"] == RESET_ROLES
    assert cells["lt_clkdrv_4"] == BUFFER_ROLES
    assert cells["lt_tap_1"] == {"kind": "tap"}
    assert cells["lt_detff_1"] == ROLES
    assert cells["lt_detffk_1"] == STATIC_ROLES
    assert cells["lt_detffkr_1"] == STATIC_RESET_ROLES


@pytest.mark.parametrize("case, message", [
    ("char_misspelt_role.toml", "no use for resett"),
    ("char_buffer_no_input.toml", "lt_clkdrv_4 has no input"),
    ("char_buffer_falling_loads.toml", "load_pf is not strictly rising"),
    ("char_tap_loads.toml", "no use for load_pf"),
    ("char_two_roles.toml", "one pin two roles"),
])
def test_bad_cell_entry_fails(case, message):
    with pytest.raises(CharError, match=message):
        run.read_config(CASES / case)


def test_cell_without_its_reset_role_fails(tmp_path):
    grid, cells = run.read_config(CASES / "char_detffr_no_reset_role.toml")
    with pytest.raises(CharError, match="port RESET_B has no role in char.toml"):
        run.characterise("lt_detffr_1", cells["lt_detffr_1"], TT, DETFFR, grid, tmp_path, 1)
    assert not tmp_path.joinpath("delay_0_0").exists()


def test_netlist_without_reset_b_fails(tmp_path):
    grid, _ = run.read_config()
    with pytest.raises(CharError, match="lt_detffr_1 has no port RESET_B"):
        run.characterise("lt_detffr_1", RESET_ROLES, TT, CASES / "char_detffr_no_reset.spice", grid, tmp_path, 1)


@pytest.mark.parametrize("ports, message", [
    (["D", "RESET_B", "CLK", "Q", "Q_N", "VDD", "VSS"], None),
    (["D", "RESET_B", "CLK", "Q", "VDD", "VSS"], "has no port Q_N"),
    (["D", "RESET_B", "CLK", "Q", "Q_N", "VDD"], "has no port VSS"),
    (["D", "RESET_B", "CLK", "Q", "Q_N", "SCAN", "VDD", "VSS"], "port SCAN has no role"),
])
def test_ports_against_roles(ports, message):
    if message is None:
        decks.check_ports(ports, "lt_detffr_1", RESET_ROLES)
    else:
        with pytest.raises(CharError, match=message):
            decks.check_ports(ports, "lt_detffr_1", RESET_ROLES)


def test_tap_with_rail_capacitance_only_passes(tmp_path):
    grid, cells = run.read_config()
    result = run.characterise("lt_tap_1", cells["lt_tap_1"], TT, CASES / "char_tap_caps.spice", grid, tmp_path, 1)
    assert (result.runs, result.delays, result.leakage) == (0, {}, {})


@pytest.mark.parametrize("case, message", [
    ("char_tap_device.spice", r"holds a device \(X0 VSS"),
    ("char_tap_pin.spice", "port A has no role"),
])
def test_tap_with_a_device_or_a_pin_fails(tmp_path, case, message):
    grid, cells = run.read_config()
    with pytest.raises(CharError, match=message):
        run.characterise("lt_tap_1", cells["lt_tap_1"], TT, CASES / case, grid, tmp_path, 1)


# ---------------------------------------------------------------
# RESET_B: searches at every slew pair, and floors
# ---------------------------------------------------------------

def planned_searches(cell, monkeypatch, tmp_path):
    """Pin, kind, slews, lone event and history of every search that characterise plans for cell."""
    grid, cells = run.read_config()
    roles = cells[cell]
    loads = run.cell_loads(roles, grid)
    figures = {f"{prefix}{name}_{edge}_{sense}": 0.1 for prefix in ("", "inverse_") for name in ("delay", "slew")
               for edge in ("rising", "falling") for sense in ("rise", "fall")}
    monkeypatch.setattr(run, "delay_job", lambda job: ((job[5], job[6]), dict(figures), 1, 0.0))
    monkeypatch.setattr(run, "leak_job", lambda job: ("leakage", {}, 1, 0.0))
    planned = []

    def search(job):
        kind, *_, data_slew, clock_slew, low, reach, settle, folder, pin, single, history = job
        planned.append((pin, kind, data_slew, clock_slew, single, history))
        return (pin, kind, data_slew, clock_slew), {"rise_rise": 0.1}, 1, 0.0, []

    monkeypatch.setattr(run, "search_job", search)
    netlist = CELLS / f"{cell}.spice"
    run.characterise(cell, roles, TT, netlist, grid, tmp_path / cell, 1)
    assert len(loads) == 5
    return grid, roles, planned


@pytest.mark.parametrize("cell", ["lt_detffr_1", "lt_detffkr_1"])
def test_reset_b_is_searched_at_every_slew_pair(cell, monkeypatch, tmp_path):
    grid, roles, planned = planned_searches(cell, monkeypatch, tmp_path)
    pairs = [(a, b) for a in grid.constraint_slews for b in grid.constraint_slews]
    events = [name for name, *_ in decks.SETUP_EVENTS]
    for pin in ("data", "reset"):
        hold = sorted((data_slew, clock_slew) for found, kind, data_slew, clock_slew, *_ in planned
                      if found == pin and kind == "hold")
        assert hold == sorted(pairs)
    setup = sorted((data_slew, clock_slew, single, history) for found, kind, data_slew, clock_slew, single, history
                   in planned if found == "reset" and kind == "setup")
    assert setup == sorted((*pair, single, history) for pair in pairs for single in events
                           for history in roles["setup_histories"])


def test_reset_b_searches_of_a_cell_without_reset_b(monkeypatch, tmp_path):
    _, _, planned = planned_searches("lt_detff_1", monkeypatch, tmp_path)
    assert {found for found, *_ in planned} == {"data"}


@pytest.mark.parametrize("q, q_n", [(0.43, 0.25), (0.25, 0.43)])
def test_hold_floor_is_the_slower_output(q, q_n):
    grid, _ = run.read_config()
    delays = {}
    for i in range(len(grid.slews)):
        for j in range(len(grid.loads)):
            delays[(i, j)] = {f"{prefix}delay_{edge}_{sense}": 0.1 for prefix in ("", "inverse_")
                              for edge in ("rising", "falling") for sense in ("rise", "fall")}
    last = len(grid.loads) - 1
    delays[(0, last)]["delay_rising_fall"] = q
    delays[(0, last)]["inverse_delay_rising_rise"] = q_n
    assert run.hold_floors(delays, grid, True, grid.loads)[(1, 0.0186)] == 0.43
    assert run.hold_floors(delays, grid, False, grid.loads)[(1, 0.0186)] == q
    assert run.hold_floors(delays, grid, True, grid.loads)[(0, 0.0186)] == 0.1


def test_hold_floor_is_taken_at_the_largest_of_the_cells_own_loads():
    grid, _ = run.read_config()
    delays = {(i, j): {f"delay_{edge}_{sense}": 0.1 + j for edge in ("rising", "falling") for sense in ("rise", "fall")}
              for i in range(len(grid.slews)) for j in range(3)}
    assert run.hold_floors(delays, grid, False, (0.001, 0.05, 0.1))[(1, 0.6408)] == pytest.approx(2.1)


# ---------------------------------------------------------------
# figures of the reset form and of the buffer
# ---------------------------------------------------------------

def reset_values(extra=None):
    values = delay_values()
    for index, level in run.Q_AFTER.items():
        before = {2: 0, 3: 1, 4: 0, 5: 0, 6: 1, 7: 0}[index]
        values[f"tsettled{index}"] = 1.2 * (1 - level)
        values[f"tstart{index}"] = 1.2 * (1 - before)
        values[f"tcharge{index}"] = -5e-15 if index in (2, 3, 5, 6) else -1e-15
        values[f"tquiet{index}"] = -1e-11
    for index in (2, 3, 5, 6):
        values[f"tdelay{index}"] = 1.2e-10
        values[f"tslew{index}"] = 3e-11
    for index, level in run.Q_AFTER_RESET.items():
        values[f"settled{index}"] = 1.2 * level
    for index in range(4):
        values[f"rcharge{index}"] = -3.5e-15
        values[f"rquiet{index}"] = -1e-11
        values[f"rpin{index}"] = 2.1e-15 if index in (0, 2) else -2.3e-15
    values.update(extra or {})
    return values


def reset_form_figures(values, reset_half_period=1.2e-8):
    return run.delay_figures(values, 1.2, 0.004, 2e-9, 10, "case", inverse=True, reset_edges=True,
                             reset_half_period=reset_half_period)


def test_reset_form_figures():
    figures = reset_form_figures(reset_values())
    assert figures["inverse_delay_rising_rise"] == pytest.approx(0.12)
    assert figures["reset_rise_cap"] == pytest.approx(2.3e-15 / 1.2 * 1e12)
    assert figures["reset_fall_cap"] == pytest.approx(2.1e-15 / 1.2 * 1e12)
    # Q_N rises at edges 3 and 6, so C VDD squared, the supply's energy into the load, is taken off
    clock = -1.2 * (-5e-15 + 1e-11 * (1e-9 + 9e-12)) * 1e12
    quiet = -1.2 * (-1e-15 + 1e-11 * (1e-9 + 9e-12)) * 1e12
    assert figures["inverse_rise_energy"] == pytest.approx(clock - quiet - 0.004 * 1.2 * 1.2)
    assert figures["inverse_fall_energy"] == pytest.approx(clock - quiet)


@pytest.mark.parametrize("key, level, message", [
    ("settled9", 0.119, None), ("settled9", 0.121, "before RESET_B changes after edge 9"),
    ("settled12", 0.121, "before RESET_B changes after edge 12"),
    ("tsettled5", 0.119, None), ("tsettled5", 0.121, "Q_N is 0.121 V"),
])
def test_reset_and_q_n_must_settle(key, level, message):
    values = reset_values({key: level})
    if message is None:
        reset_form_figures(values)
    else:
        with pytest.raises(CharError, match=message):
            reset_form_figures(values)


def test_reset_energy_takes_the_quiet_current_over_its_own_window():
    values = reset_values({"rcharge1": -3e-15, "rcharge3": -4e-15, "rquiet1": -2e-8, "rquiet3": -1e-8})
    figures = reset_form_figures(values)
    rise = -1.2 * (-3e-15 + 2e-8 * 6e-9) * 1e12, -1.2 * (-4e-15 + 1e-8 * 6e-9) * 1e12
    assert figures["reset_rise_energy"] == pytest.approx(sum(rise) / 2)
    # D's window is still half of the delay half period
    assert figures["data_rise_energy"] == pytest.approx(-1.2 * (-3e-15 + 1e-11 * 1e-9) * 1e12)


@pytest.mark.parametrize("half_period, message", [
    (1e-12, None), (0.0, "no half period of their own"), (-1e-9, "no half period of their own"),
    (None, "no half period of their own"),
])
def test_reset_edges_need_their_own_half_period(half_period, message):
    if message is None:
        reset_form_figures(reset_values(), half_period)
    else:
        with pytest.raises(CharError, match=message):
            reset_form_figures(reset_values(), half_period)


def test_reset_charge_of_the_wrong_sign_fails():
    values = reset_values({"rpin1": 2.3e-15})
    with pytest.raises(CharError, match="reset pin charge"):
        reset_form_figures(values)


def buffer_values(extra=None):
    values = {"delay_rise": 5e-11, "slew_rise": 3e-11, "delay_fall": 6e-11, "slew_fall": 2.5e-11,
              "start_rise": 0.0, "settled_rise": 1.2, "start_fall": 1.2, "settled_fall": 0.0,
              "charge_rise": -8e-14, "quiet_rise": -1e-10, "charge_fall": -2e-15, "quiet_fall": -1e-10,
              "pin_rise": -3e-15, "pin_fall": 2.9e-15}
    values.update(extra or {})
    return values


def test_buffer_figures_take_the_load_off_the_rise():
    figures = run.buffer_figures(buffer_values(), 1.2, 0.05, 2e-9, 10, "case")
    assert figures["output_rise_energy"] == pytest.approx(-1.2 * (-8e-14 + 1e-10 * 2e-9) * 1e12 - 0.05 * 1.44)
    assert figures["output_fall_energy"] == pytest.approx(-1.2 * (-2e-15 + 1e-10 * 2e-9) * 1e12)
    assert figures["input_rise_cap"] == pytest.approx(3e-15 / 1.2 * 1e12)


@pytest.mark.parametrize("extra, message", [
    ({"settled_rise": 1.081}, None), ({"settled_rise": 1.079}, "end of the rise window"),
    ({"settled_fall": 0.121}, "end of the fall window"),
    ({"pin_fall": -2.9e-15}, "wrong sign"),
    ({"delay_fall": -1e-12}, "fall delay"),
])
def test_buffer_figures_just_past_their_limits(extra, message):
    if message is None:
        run.buffer_figures(buffer_values(extra), 1.2, 0.05, 2e-9, 10, "case")
    else:
        with pytest.raises(CharError, match=message):
            run.buffer_figures(buffer_values(extra), 1.2, 0.05, 2e-9, 10, "case")


# ---------------------------------------------------------------
# decks of the reset form
# ---------------------------------------------------------------

@pytest.mark.parametrize("clock, data, reset, open_level", [(1, 1, 1, 0), (1, 1, 0, 1.2), (0, 0, 1, 1.2)])
def test_leak_state_stores_d_and_reset_b(clock, data, reset, open_level):
    levels = decks.leak_state(clock, data, 1, 1.2, reset)
    open_node = "high_level" if clock else "low_level"
    assert levels[open_node] == open_level
    assert levels["reset_level"] == reset * 1.2


def test_search_of_reset_b_holds_d_high():
    deck = decks.search_deck("setup", TT, DETFFR.read_text(), "lt_detffr_1", RESET_ROLES,
                             0.0186, 0.0186, 0.012, 0.43e-9, 0.9e-9, 5, pin="reset")
    assert "vdat reset_b 0 pwl(" in deck.text and "vhold d 0 {vdd}" in deck.text
    deck = decks.search_deck("setup", TT, DETFFR.read_text(), "lt_detffr_1", RESET_ROLES,
                             0.0186, 0.0186, 0.012, 0.43e-9, 0.9e-9, 5)
    assert "vdat d 0 pwl(" in deck.text and "vhold reset_b 0 {vdd}" in deck.text


def test_search_of_a_missing_reset_fails():
    with pytest.raises(CharError, match="no reset pin to search"):
        decks.search_deck("setup", TT, SCHEMATIC.read_text(), "lt_detff_1", ROLES,
                          0.0186, 0.0186, 0.012, 0.43e-9, 0.9e-9, 5, pin="reset")


def test_reset_edges_of_a_cell_without_reset_fail():
    with pytest.raises(CharError, match="no reset pin"):
        decks.delay_deck(TT, SCHEMATIC.read_text(), "lt_detff_1", ROLES, 0.0966, 0.002, 5, reset_edges=True)


def clock_edges(deck_text):
    """50 % times of the edges of vclk."""
    wave = re.search(r"^vclk \S+ 0 pwl\((.*)\)$", deck_text, re.MULTILINE).group(1).split()
    points = [(float(at), level) for at, level in zip(wave[::2], wave[1::2])]
    return [(first[0] + second[0]) / 2 for first, second in zip(points, points[1:]) if first[1] != second[1]]


@pytest.mark.parametrize("slew", run.read_config()[0].slews)
def test_reset_b_quiet_window_clears_the_clock_edge_before_it(slew):
    """The clock edge that resets Q still drew about 100 nA 1 ns after it at ss."""
    deck = decks.delay_deck(TT, DETFFR.read_text(), "lt_detffr_1", RESET_ROLES, slew, 0.001, 5, reset_edges=True)
    edges = clock_edges(deck.text)
    starts = [float(value) for value in re.findall(r"^\.meas tran rquiet\d avg i\(vdd\) from=(\S+)", deck.text,
                                                   re.MULTILINE)]
    assert len(starts) == 4
    for start in starts:
        assert start - max(edge for edge in edges if edge < start) > 3.5e-9


def test_twin_carries_the_load_on_q_n_only():
    deck = decks.delay_deck(TT, DETFFR.read_text(), "lt_detffr_1", RESET_ROLES, 0.0966, 0.007, 5)
    assert "cload q 0 7e-15" in deck.text and "ctload t_q_n 0 7e-15" in deck.text
    assert "xtwin t_d t_reset_b t_clk t_q t_q_n t_vdd vss lt_detffr_1" in deck.text
    assert deck.text.count("vrst reset_b 0 {vdd}") == 1 and "vrstt t_reset_b 0 {vdd}" in deck.text


# ---------------------------------------------------------------
# reset form and buffer on their schematics
# ---------------------------------------------------------------

def test_reset_form_delay_run_on_the_schematic(ngspice, tmp_path):
    """Reset takes Q low at a rising and at a falling edge, and Q_N mirrors Q."""
    grid, _ = run.read_config()
    key, figures, runs, _ = run.delay_job((TT, DETFFR.read_text(), "lt_detffr_1", RESET_ROLES, grid, 1, 0, tmp_path))
    assert (key, runs) == ((1, 0), 1)
    for edge in ("rising", "falling"):
        for sense in ("rise", "fall"):
            assert 0.05 < figures[f"inverse_delay_{edge}_{sense}"] < 0.5
    assert 0.001 < figures["reset_rise_cap"] < 0.005
    assert 0.001 < figures["reset_fall_energy"] < 0.02


def test_reset_b_quiet_current_on_the_schematic(ngspice, tmp_path):
    """Before each RESET_B edge the supply current has fallen well below the clock edge's tail."""
    deck = decks.delay_deck(TT, DETFFR.read_text(), "lt_detffr_1", RESET_ROLES, 0.0186, 0.001, 5, reset_edges=True)
    output, _ = batch(tmp_path, deck.text)
    values = measures(output, deck.names, str(tmp_path))
    quiet = [-values[f"rquiet{index}"] for index in range(4)]
    assert max(quiet) < 30e-9, quiet


def test_buffer_delay_run_on_the_schematic(ngspice, tmp_path):
    grid, _ = run.read_config()
    _, figures, _, _ = run.delay_job((TT, CLKDRV.read_text(), "lt_clkdrv_4", BUFFER_ROLES, grid, 1, 4, tmp_path))
    assert 0.05 < figures["delay_rise"] < 0.6 and 0.05 < figures["delay_fall"] < 0.6
    assert figures["slew_rise"] > 0.1 and figures["slew_fall"] > 0.1


# ---------------------------------------------------------------
# Liberty of the reset form, the buffer and the tap
# ---------------------------------------------------------------

EVENTS = ("rise_rise", "rise_fall", "fall_rise", "fall_fall")


# RESET_B's own value at each slew pair, in the order of grid.constraint_slews
RESET_SETUP = {(0.0186, 0.0186): 0.11, (0.0186, 0.6408): 0.12, (0.6408, 0.0186): 0.14, (0.6408, 0.6408): 0.13}


def fake_reset_result(reset_hold=0.2, floors=(0.45, 0.45)):
    base = fake_result()
    grid = base.grid
    for figures in base.delays.values():
        figures.update({f"inverse_{key}": value for key, value in list(figures.items())
                        if key.startswith(("delay_", "slew_"))})
        figures.update(inverse_rise_energy=0.003, inverse_fall_energy=0.0031, reset_rise_energy=0.0013,
                       reset_fall_energy=0.007, reset_rise_cap=0.0021, reset_fall_cap=0.0019)
    for pair, value in RESET_SETUP.items():
        base.constraints[("reset", "setup", *pair)] = {name: value for name in EVENTS}
        base.constraints[("reset", "hold", *pair)] = {name: reset_hold for name in EVENTS}
    floor = {(level, slew): value for level in (0, 1) for slew, value in zip(grid.constraint_slews, floors)}
    leakage = {state: 60.0 for state in liberty.RESET_STATES}
    return run.Characterised("lt_detffr_1", TT, grid, RESET_ROLES, base.delays, base.constraints, floor,
                             leakage, 101, 1.0, [])


def fake_buffer_result():
    grid, _ = run.read_config()
    keys = ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "output_rise_energy", "output_fall_energy",
            "input_rise_cap", "input_fall_cap")
    delays = {(i, j): {key: 0.05 + i + j / 10 for key in keys}
              for i in range(len(grid.slews)) for j in range(len(BUFFER_ROLES["loads"]))}
    return run.Characterised("lt_clkdrv_4", TT, grid, BUFFER_ROLES, delays, {}, {}, {(0,): 300.0, (1,): 250.0},
                             27, 1.0, [])


def cell_block(text, name):
    return text.split(f"  cell ({name}) {{")[1].split("\n  }\n")[0]


def test_liberty_of_the_reset_form():
    text = liberty.write([fake_reset_result()], {"lt_detffr_1": 30.0}, "case")
    block = cell_block(text, "lt_detffr_1")
    assert 'next_state : "(D&RESET_B)";' in block
    assert "Reset is synchronous" in block and "either polarity" in block
    assert block.count("leakage_power ()") == 16 and 'when : "!CLK&D&!RESET_B&Q";' in block
    reset = block.split("pin (RESET_B) {")[1].split("pin (Q) {")[0]
    for kind in ("setup_rising", "hold_rising", "setup_falling", "hold_falling"):
        assert f"timing_type : {kind};" in reset
    assert reset.count("(constraint_2x2)") == 8 and "scalar" not in reset
    setup = reset.split("timing_type : setup_falling;")[1].split("timing ()")[0]
    assert setup.count('"0.11, 0.12"') == 2 and setup.count('"0.14, 0.13"') == 2
    q_n = block.split("pin (Q_N) {")[1]
    assert 'function : "IQN";' in q_n and q_n.count("timing_type") == 2


@pytest.mark.parametrize("hold, floors, expected", [
    (0.2, (0.45, 0.5), "0.45, 0.5"), (0.2, (0.5, 0.45), "0.5, 0.45"), (0.6, (0.45, 0.5), "0.6, 0.6"),
])
def test_liberty_reset_hold_not_below_the_floor_of_its_clock_slew(hold, floors, expected):
    text = liberty.write([fake_reset_result(hold, floors)], {"lt_detffr_1": 30.0}, "case")
    reset = text.split("pin (RESET_B) {")[1].split("pin (Q) {")[0]
    block = reset.split("timing_type : hold_falling;")[1].split("timing ()")[0]
    assert block.count(f'"{expected}"') == 4


def test_liberty_without_a_reset_search_fails():
    result = fake_reset_result()
    del result.constraints[("reset", "hold", 0.6408, 0.0186)]
    with pytest.raises(CharError, match="no RESET_B hold rise_rise at 0.6408/0.0186 ns"):
        liberty.write([result], {"lt_detffr_1": 30.0}, "case")


def test_liberty_without_a_reset_leakage_state_fails():
    result = fake_reset_result()
    del result.leakage[(1, 1, 0, 1)]
    with pytest.raises(CharError, match="no leakage"):
        liberty.write([result], {"lt_detffr_1": 30.0}, "case")


def test_liberty_of_the_buffer_has_its_own_loads():
    text = liberty.write([fake_result(), fake_buffer_result()], {"lt_detff_1": 25.4016, "lt_clkdrv_4": 7.2576},
                         "case")
    assert 'index_2 ("0.002, 0.008, 0.025, 0.05, 0.1");' in text.split("lu_table_template (delay_5x5_lt_clkdrv_4)")[1]
    block = cell_block(text, "lt_clkdrv_4")
    assert "dont_use : true;" in block and "cell_leakage_power : 275;" in block
    assert 'when : "!A";' in block and 'when : "A";' in block
    assert "timing_type : combinational;" in block and "timing_sense : positive_unate;" in block
    assert block.count("(delay_5x5_lt_clkdrv_4)") == 4 and block.count("(energy_5x5_lt_clkdrv_4)") == 2
    assert "max_capacitance : 0.1;" in block and 'function : "A";' in block
    assert "(delay_5x5)" in cell_block(text, "lt_detff_1")


def test_liberty_of_the_tap():
    tap = run.Characterised("lt_tap_1", TT, run.read_config()[0], {"kind": "tap"}, {}, {}, {}, {}, 0, 0.0, [])
    block = cell_block(liberty.write([tap], {"lt_tap_1": 3.6288}, "case"), "lt_tap_1")
    assert "area : 3.6288;" in block and "dont_touch : true;" in block and "dont_use : true;" in block
    assert "pin (" not in block and "cell_leakage_power : 0;" in block


def test_liberty_cell_without_area_fails():
    with pytest.raises(CharError, match="no area for lt_clkdrv_4"):
        liberty.write([fake_buffer_result()], {"lt_detff_1": 25.4016}, "case")


@pytest.mark.parametrize("single, edges", [("rise_fall", 3), ("fall_rise", 4)])
def test_single_setup_event_starts_from_the_operating_point(single, edges):
    deck = decks.search_deck("setup", TT, DETFFR.read_text(), "lt_detffr_1", RESET_ROLES,
                             0.0186, 0.0186, 0.012, 0.43e-9, 0.9e-9, 5, pin="reset", single=single)
    assert list(deck.looks) == [single]
    assert f".param off_{single}=0\n" in deck.text
    clock = next(line for line in deck.text.splitlines() if line.startswith("vclk"))
    assert clock.count("'vdd'") == edges
    value = 1 if single.endswith("rise") else 0
    data = next(line for line in deck.text.splitlines() if line.startswith("vdat"))
    assert data.startswith("vdat reset_b 0 pwl(0 " + ("0 " if value else "'vdd' "))
    stop = float(next(line for line in deck.text.splitlines() if line.startswith(".tran")).split()[2])
    assert stop == pytest.approx((edges + 1) * deck.half_period, rel=1e-5)


@pytest.mark.parametrize("kind, single", [("setup", "rise_up"), ("hold", "rise_rise")])
def test_single_event_that_does_not_exist_fails(kind, single):
    with pytest.raises(CharError, match="no single"):
        decks.search_deck(kind, TT, DETFFR.read_text(), "lt_detffr_1", RESET_ROLES,
                          0.0186, 0.0186, 0.012, 0.43e-9, 0.9e-9, 5, pin="reset", single=single)


# ---------------------------------------------------------------
# static cells: properties of their entries
# ---------------------------------------------------------------

STATIC = ROOT / "cells" / "lt_detffk_1.spice"
STATIC_RESET = ROOT / "cells" / "lt_detffkr_1.spice"
OWN_LOADS = CASES / "char_det_own_loads.toml"


def edited_config(tmp_path, old, new):
    text = OWN_LOADS.read_text()
    assert text.count(old) == 1
    path = tmp_path / "char.toml"
    path.write_text(text.replace(old, new))
    return path


def test_det_with_its_own_loads():
    _, cells = run.read_config(OWN_LOADS)
    assert cells["lt_detffk_1"] == STATIC_ROLES


@pytest.mark.parametrize("old, new, message", [
    ('hold_floor       = "none"\n', "", "hold_floor = None"),
    ('hold_floor       = "none"\n', 'hold_floor = "no"\n', "hold_floor = 'no', not one of clock_to_q, none"),
    ('search_load      = "smallest"\n', "", "search_load = None"),
    ('search_load      = "smallest"\n', 'search_load = "least"\n', "search_load = 'least'"),
    ("half_period_ns   = 3.0\n", "", "half_period_ns = None"),
    ("half_period_ns   = 3.0\n", "half_period_ns = 0\n", "half_period_ns = 0"),
    ("settle_ns_per_pf = 40\n", "settle_ns_per_pf = -40\n", "settle_ns_per_pf = -40"),
    ("settle_ns_per_pf = 40\n", "settle_ns_per_pf = true\n", "settle_ns_per_pf = True"),
    ("settle_ns_per_pf = 40\n", 'settle_ns_per_pf = "40"\n', "settle_ns_per_pf = '40'"),
    ("search_step_ps   = 10\n", "", "search_step_ps = None"),
    ("search_step_ps   = 10\n", "search_step_ps = 0.0\n", "search_step_ps = 0.0"),
    ("setup_reach_ns   = 0.8\n", "", "setup_reach_ns = None"),
    ("setup_reach_ns   = 0.8\n", "setup_reach_ns = 0\n", "setup_reach_ns = 0"),
    ("setup_reach_ns   = 0.8\n", 'setup_reach_ns = "0.8"\n', "setup_reach_ns = '0.8'"),
    ("quiet_settle_ns  = 0.0\n", "", "quiet_settle_ns = None"),
    ("quiet_settle_ns  = 0.0\n", "quiet_settle_ns = -0.001\n", "quiet_settle_ns = -0.001"),
    ("quiet_settle_ns  = 0.0\n", "quiet_settle_ns = nan\n", "quiet_settle_ns = nan"),
    ("quiet_settle_ns  = 0.0\n", "quiet_settle_ns = inf\n", "quiet_settle_ns = inf"),
    ("quiet_settle_ns  = 0.0\n", 'quiet_settle_ns = "3"\n', "quiet_settle_ns = '3'"),
    ('data_history     = "toggled"\n', "", "data_history = None"),
    ('data_history     = "toggled"\n', 'data_history = "toggle"\n', "data_history = 'toggle'"),
    ('data_setup       = "alone"\n', "", "data_setup = None"),
    ('data_setup       = "alone"\n', 'data_setup = "single"\n', "data_setup = 'single', not one of shared, alone"),
    ('setup_histories  = ["idle", "steady"]\n', "", "setup_histories = None"),
    ('setup_histories  = ["idle", "steady"]\n', "setup_histories = []\n", "setup_histories = []"),
    ('setup_histories  = ["idle", "steady"]\n', 'setup_histories = "steady"\n', "setup_histories = 'steady'"),
    ('setup_histories  = ["idle", "steady"]\n', 'setup_histories = ["idle", "sleepy"]\n', "'sleepy'"),
    ('setup_histories  = ["idle", "steady"]\n', 'setup_histories = ["steady", 1]\n', "setup_histories = ['steady', 1]"),
    ('setup_histories  = ["idle", "steady"]\n', 'setup_histories = ["steady", "steady"]\n', "with none twice"),
    ('store_node       = "s"\n', "", "has no store_node, so it has no idle history"),
    ("delay_step_ps    = [5, 10, 10, 10, 10]\n", "", "delay_step_ps = None, not one step for each of 5 loads"),
    ("delay_step_ps    = [5, 10, 10, 10, 10]\n", "delay_step_ps = [5, 10, 10, 10]\n", "not one step for each of 5"),
    ("delay_step_ps    = [5, 10, 10, 10, 10]\n", "delay_step_ps = [5, 10, 10, 10, 0]\n", "delay_step_ps holding 0"),
    ("delay_step_ps    = [5, 10, 10, 10, 10]\n", "delay_step_ps = 5\n", "delay_step_ps = 5, not one step"),
    ('store_node       = "s"\n', 'store_node       = ""\n', "store_node = ''"),
    ("load_pf          = [0.001, 0.005, 0.02, 0.05, 0.1]\n", "load_pf = [0.001, 0.1, 0.05]\n",
     "load_pf is not strictly rising"),
])
def test_bad_static_entry_fails(tmp_path, old, new, message):
    with pytest.raises(CharError, match=re.escape(message)):
        run.read_config(edited_config(tmp_path, old, new))


def edited_char_toml(tmp_path, cell, old, new):
    """char.toml with old replaced by new in the entry of cell alone."""
    text = run.CONFIG.read_text()
    start = text.index(f"[cell.{cell}]")
    end = text.index("[cell.", start + 1)
    entry = text[start:end]
    assert entry.count(old) == 1
    path = tmp_path / "char.toml"
    path.write_text(text[:start] + entry.replace(old, new) + text[end:])
    return path


def test_reset_reach_is_read_for_each_pin():
    _, cells = run.read_config()
    assert run.setup_reach(cells["lt_detffr_1"], "reset") == 0.6
    assert run.setup_reach(cells["lt_detffr_1"], "data") == 0.4


@pytest.mark.parametrize("cell, old, new, message", [
    ("lt_detffr_1", "reset_reach_ns   = 0.6\n", "", "lt_detffr_1 has reset_reach_ns = None"),
    ("lt_detffr_1", "reset_reach_ns   = 0.6\n", "reset_reach_ns = 0\n", "lt_detffr_1 has reset_reach_ns = 0"),
    ("lt_detffr_1", "reset_reach_ns   = 0.6\n", 'reset_reach_ns = "0.6"\n', "reset_reach_ns = '0.6'"),
    ("lt_detffkr_1", "reset_reach_ns   = 0.8\n", "reset_reach_ns = -0.8\n", "lt_detffkr_1 has reset_reach_ns = -0.8"),
    ("lt_detff_1", "setup_reach_ns   = 0.4\n", "setup_reach_ns   = 0.4\nreset_reach_ns = 0.6\n",
     "lt_detff_1 of kind det has no use for reset_reach_ns"),
])
def test_bad_reset_reach_fails(tmp_path, cell, old, new, message):
    with pytest.raises(CharError, match=re.escape(message)):
        run.read_config(edited_char_toml(tmp_path, cell, old, new))


@pytest.mark.parametrize("old, new, key, value", [
    ("settle_ns_per_pf = 40\n", "settle_ns_per_pf = 0.001\n", "settle_ns_per_pf", 0.001),
    ('hold_floor       = "none"\n', 'hold_floor = "clock_to_q"\n', "hold_floor", "clock_to_q"),
    ('search_load      = "smallest"\n', 'search_load = "largest"\n', "search_load", "largest"),
    ('setup_histories  = ["idle", "steady"]\n', 'setup_histories = ["steady"]\n', "setup_histories", ("steady",)),
    ('setup_histories  = ["idle", "steady"]\n', 'setup_histories = ["pulse", "toggled", "steady", "idle"]\n',
     "setup_histories", ("pulse", "toggled", "steady", "idle")),
])
def test_static_entry_just_inside_its_limits(tmp_path, old, new, key, value):
    _, cells = run.read_config(edited_config(tmp_path, old, new))
    assert cells["lt_detffk_1"][key] == value


@pytest.mark.parametrize("where, loads, index", [
    ("smallest", (0.001, 0.1), 0), ("largest", (0.001, 0.1), 1),
    ("smallest", (0.002, 0.005, 0.1), 0), ("largest", (0.002, 0.005, 0.1), 2),
])
def test_search_load_is_the_named_end_of_the_axis(where, loads, index):
    assert run.search_index({"search_load": where}, len(loads)) == index


def test_search_load_of_an_empty_axis_fails():
    with pytest.raises(CharError, match="no load to search at"):
        run.search_index({"search_load": "smallest"}, 0)




# ---------------------------------------------------------------
# static cells: hold without the CLK to Q floor
# ---------------------------------------------------------------

@pytest.mark.parametrize("floor_kind, expected", [("clock_to_q", True), ("none", False)])
def test_floor_follows_the_entry(floor_kind, expected):
    assert run.floored({"hold_floor": floor_kind}) is expected


@pytest.mark.parametrize("pin", ["data", "reset"])
@pytest.mark.parametrize("hold, floored_value, free_value", [
    (0.449, 0.45, 0.449), (0.451, 0.451, 0.451), (0.2, 0.45, 0.2),
])
def test_written_hold_with_and_without_the_floor(pin, hold, floored_value, free_value):
    result = fake_reset_result()
    for pair in itertools.product(result.grid.constraint_slews, repeat=2):
        result.constraints[(pin, "hold", *pair)] = {"rise_rise": hold, "fall_fall": 0.1}
    result.hold_floor = {key: 0.45 for key in result.hold_floor}
    assert liberty.constraint_rows(result, pin, "hold", 1, "rise_rise") == [[floored_value] * 2] * 2
    assert liberty.constraint_rows(result, pin, "hold", 0, "fall_fall") == [[0.45] * 2] * 2
    result.roles = {**result.roles, "hold_floor": "none"}
    assert liberty.constraint_rows(result, pin, "hold", 1, "rise_rise") == [[free_value] * 2] * 2
    assert liberty.constraint_rows(result, pin, "hold", 0, "fall_fall") == [[0.1] * 2] * 2


def fake_static_result(hold=0.2, reset_hold=0.15, reset=False):
    """A static cell whose CLK to Q is 0.45 ns or more at every point, with no hold floor."""
    base = fake_reset_result(reset_hold=reset_hold)
    loads = STATIC_ROLES["loads"]
    delays = {(i, j): {key: value + 0.45 for key, value in base.delays[(i, 0)].items()}
              for i in range(len(base.grid.slews)) for j in range(len(loads))}
    constraints = {}
    for key, values in base.constraints.items():
        if key[:2] == ("data", "hold"):
            constraints[key] = {name: hold for name in EVENTS}
        elif reset or key[0] == "data":
            constraints[key] = values
    name, roles, states = ("lt_detffkr_1", STATIC_RESET_ROLES, liberty.RESET_STATES) if reset else \
        ("lt_detffk_1", STATIC_ROLES, liberty.STATES)
    return run.Characterised(name, TT, base.grid, roles, delays, constraints, {}, {state: 70.0 for state in states},
                             150, 1.0, [])


def test_liberty_of_a_static_cell_without_reset():
    text = liberty.write([fake_static_result()], {"lt_detffk_1": 40.0}, "case")
    block = cell_block(text, "lt_detffk_1")
    assert 'next_state : "D";' in block and "RESET_B" not in block
    assert block.count("leakage_power ()") == 8 and 'when : "CLK&!D&Q";' in block
    assert "no floor at the cell's own CLK to Q delay" in block and "Reset is synchronous" not in block
    q_n = block.split("pin (Q_N) {")[1]
    assert 'function : "IQN";' in q_n and q_n.count("timing_type") == 2
    assert "max_capacitance : 0.1;" in q_n
    assert block.count("(delay_5x5_lt_detffk_1)") == 16 and block.count("(energy_5x5_lt_detffk_1)") == 4
    assert 'index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");' in text.split("lu_table_template (delay_5x5_lt_detffk_1)")[1]


@pytest.mark.parametrize("hold", [0.2, 0.449])
def test_liberty_hold_of_a_static_cell_is_as_searched(hold):
    text = liberty.write([fake_static_result(hold)], {"lt_detffk_1": 40.0}, "case")
    block = text.split("timing_type : hold_rising;")[1].split("}")[0]
    assert f'"{hold}, {hold}"' in block


def test_liberty_reset_hold_of_a_static_cell_is_as_searched():
    text = liberty.write([fake_static_result(reset_hold=0.15, reset=True)], {"lt_detffkr_1": 45.0}, "case")
    block = cell_block(text, "lt_detffkr_1")
    assert 'next_state : "(D&RESET_B)";' in block and block.count("leakage_power ()") == 16
    assert "no floor at the cell's own CLK to Q delay" in block
    reset = block.split("pin (RESET_B) {")[1].split("pin (Q) {")[0]
    hold = reset.split("timing_type : hold_falling;")[1].split("timing ()")[0]
    assert hold.count('"0.15, 0.15"') == 4


def test_liberty_of_a_static_cell_without_a_hold_search_fails():
    result = fake_static_result()
    del result.constraints[("data", "hold", 0.6408, 0.6408)]
    with pytest.raises(CharError, match="no D hold rise_rise at 0.6408/0.6408 ns"):
        liberty.write([result], {"lt_detffk_1": 40.0}, "case")


# ---------------------------------------------------------------
# static cells: delay-run timing and leakage states
# ---------------------------------------------------------------

@pytest.mark.parametrize("slew, load, base, settle, expected_ns", [
    (0.0186, 0.012, 1.5, 250, 1.5 + 4 * 0.0186 / 0.6 + 3.0),
    (0.6408, 0.1, 3.0, 40, 3.0 + 4 * 0.6408 / 0.6 + 4.0),
])
def test_delay_half_period(slew, load, base, settle, expected_ns):
    assert decks.delay_half_period(slew, load, base, settle) == pytest.approx(expected_ns * 1e-9)
    assert decks.reset_half_period(slew, load, base, settle) == pytest.approx((expected_ns + 10) * 1e-9)


def test_dynamic_delay_deck_keeps_its_timing():
    deck = decks.delay_deck(TT, SCHEMATIC.read_text(), "lt_detff_1", ROLES, 0.0966, 0.007, 5)
    assert deck.half_period == pytest.approx((1.5 + 4 * 0.0966 / 0.6 + 1.75) * 1e-9)


def test_leak_deck_sets_the_storage_node():
    text = decks.leak_deck(TT, STATIC.read_text(), "lt_detffk_1", STATIC_ROLES, 0.001)
    assert ".nodeset v(xdut.n1)={high_level} v(xdut.n2)={low_level} v(q)={output_level} " \
           "v(xdut.s)={output_level}" in text
    assert "v(xdut.s)" not in decks.leak_deck(TT, SCHEMATIC.read_text(), "lt_detff_1", ROLES, 0.001)


@pytest.mark.parametrize("level, output, holds", [
    (1.081, 1, True), (1.079, 1, False), (0.119, 0, True), (0.121, 0, False), (float("nan"), 1, False),
])
def test_static_state_must_hold_at_the_operating_point(level, output, holds):
    if holds:
        run.held_state(level, output, 1.2, 10, "case")
    else:
        with pytest.raises(CharError, match="state is lost"):
            run.held_state(level, output, 1.2, 10, "case")


# ---------------------------------------------------------------
# static cells on their schematics
# ---------------------------------------------------------------

def test_static_leakage_on_the_schematic(ngspice, tmp_path):
    """Every one of the eight states of lt_detffk_1 holds at the operating point."""
    grid, cells = run.read_config()
    name, leakage, runs, _ = run.leak_job((TT, STATIC.read_text(), "lt_detffk_1", cells["lt_detffk_1"], grid,
                                           tmp_path))
    assert (name, runs, sorted(leakage)) == ("leakage", 8, sorted(liberty.STATES))
    assert all(1 < value < 1e4 for value in leakage.values())


def test_static_delay_run_on_the_schematic(ngspice, tmp_path):
    """Q and Q_N of lt_detffk_1, with no reset pin, at both clock edges."""
    grid, cells = run.read_config()
    roles = cells["lt_detffk_1"]
    key, figures, runs, _ = run.delay_job((TT, STATIC.read_text(), "lt_detffk_1", roles, grid, 1, 0, tmp_path))
    assert (key, runs) == ((1, 0), 1)
    for prefix in ("", "inverse_"):
        for edge in ("rising", "falling"):
            for sense in ("rise", "fall"):
                assert 0.1 < figures[f"{prefix}delay_{edge}_{sense}"] < 0.6
    assert "reset_rise_cap" not in figures
    assert 0.001 < figures["data_rise_cap"] < 0.005


def test_setup_judge_of_a_static_cell_on_the_schematic(ngspice, tmp_path):
    """The judge of finding S4 on lt_detffk_1: a lead of -50 ps fails every event, 300 ps passes every one."""
    grid, cells = run.read_config()
    roles = cells["lt_detffk_1"]
    deck = decks.search_deck("setup", TT, STATIC.read_text(), "lt_detffk_1", roles, 0.0186, 0.0186,
                             roles["loads"][0], 0.43e-9, 0.5e-9, grid.step_ps)
    session = run.Session(tmp_path, deck.text)
    verdicts = {}
    with session:
        for offset in (-50e-12, 300e-12):
            commands = [f"alterparam off_{name}={offset:.6e}" for name in deck.looks]
            values = measures(session.send(commands + ["reset", "run", *deck.measure_lines]), deck.measure_names)
            for name, looks in deck.looks.items():
                seen = {(look.point, look.node): values[f"j_{name}_{look.point}_{look.node}"] for look in looks}
                verdicts[(name, offset)] = judge(seen, looks, TT.vdd, grid.band_pct)[0]
    for name in deck.looks:
        assert verdicts[(name, -50e-12)] is False
        assert verdicts[(name, 300e-12)] is True



# ---------------------------------------------------------------
# transients and job order
# ---------------------------------------------------------------

@pytest.mark.parametrize("largest, card", [(5.0, ".tran 5p 2e-08 0 5p"), (10.0, ".tran 5p 2e-08 0 10p")])
def test_transient_card_bounds_the_internal_step(largest, card):
    assert decks.transient(5, largest, 2e-8) == card


@pytest.mark.parametrize("load, largest", [(0.001, "5p"), (0.005, "10p"), (0.1, "10p")])
def test_static_delay_run_takes_the_step_of_its_load(load, largest):
    deck = decks.delay_deck(TT, STATIC.read_text(), "lt_detffk_1", STATIC_ROLES, 0.0966, load, 5)
    assert re.search(rf"^\.tran 5p \S+ 0 {largest}$", deck.text, re.MULTILINE)


def test_delay_run_off_the_load_axis_fails():
    with pytest.raises(CharError, match="0.003 pF is not on the load axis"):
        decks.delay_deck(TT, STATIC.read_text(), "lt_detffk_1", STATIC_ROLES, 0.0966, 0.003, 5)


def test_static_search_takes_its_own_step_and_the_smallest_load():
    deck = decks.search_deck("hold", TT, STATIC.read_text(), "lt_detffk_1", STATIC_ROLES, 0.0186, 0.0186,
                             STATIC_ROLES["loads"][run.search_index(STATIC_ROLES, 5)], 0.43e-9, 0.5e-9, 5)
    assert re.search(r"^\.tran 5p \S+ 0 10p$", deck.text, re.MULTILINE)
    assert "cload q 0 1e-15" in deck.text


def test_dynamic_decks_keep_the_print_step_as_their_largest_step():
    delay = decks.delay_deck(TT, SCHEMATIC.read_text(), "lt_detff_1", ROLES, 0.0966, 0.012, 5)
    search = decks.search_deck("setup", TT, SCHEMATIC.read_text(), "lt_detff_1", ROLES, 0.0186, 0.0186,
                               0.012, 0.43e-9, 0.5e-9, 5)
    for text in (delay.text, search.text):
        assert re.search(r"^\.tran 5p \S+ 0 5p$", text, re.MULTILINE)


@pytest.mark.parametrize("jobs, order", [([1.0, 3.0, 2.0], [3.0, 2.0, 1.0]), ([3.0, 1.0, 2.0], [3.0, 2.0, 1.0])])
def test_pool_runs_the_longest_job_first_and_keeps_the_order(jobs, order):
    seen = []

    def square(job):
        seen.append(job)
        return job * job

    assert run.pool_map(square, jobs, 1, cost=lambda job: job) == [job * job for job in jobs]
    assert seen == order


def test_delay_cost_counts_the_reset_stretch():
    grid, cells = run.read_config()
    plain = run.delay_cost((TT, "", "lt_detffk_1", cells["lt_detffk_1"], grid, 4, 0, None))
    reset = run.delay_cost((TT, "", "lt_detffkr_1", cells["lt_detffkr_1"], grid, 4, 0, None))
    later = run.delay_cost((TT, "", "lt_detffkr_1", cells["lt_detffkr_1"], grid, 4, 1, None))
    assert plain == pytest.approx(7.5 * (3.0 + 4 * 0.6408 / 0.6 + 0.04) * 1e-9)
    assert reset == pytest.approx(plain + 5.5 * (3.0 + 4 * 0.6408 / 0.6 + 0.04 + 10) * 1e-9)
    assert later < reset



# ---------------------------------------------------------------
# static cells: their internal steps against the 5 ps reference
# ---------------------------------------------------------------

REFERENCE = tomllib.loads((CASES / "char_reference_detffk.toml").read_text())
REFERENCE_NETLIST = CASES / "char_reference_detffk.spice"
CORNERS = {corner.name: corner for corner in read_corners()}


def close_to_reference(name, reference, value):
    """1 % or 1 ps for a delay or slew, 2 % or 0.05 fJ for an energy."""
    if "energy" in name:
        return abs(value - reference) <= max(0.02 * abs(reference), 5e-5)
    return abs(value - reference) <= max(0.01 * abs(reference), 0.001)


@pytest.mark.parametrize("name, reference, value, close", [
    ("delay_rising_rise", 0.3, 0.3029, True), ("delay_rising_rise", 0.3, 0.3031, False),
    ("slew_rising_fall", 0.021, 0.0219, True), ("slew_rising_fall", 0.021, 0.0201, True),
    ("slew_rising_fall", 0.021, 0.0221, False), ("output_rise_energy", 0.01, 0.01019, True),
    ("output_rise_energy", 0.01, 0.01021, False), ("inverse_fall_energy", 0.001, 0.00105, True),
    ("inverse_fall_energy", 0.001, 0.00106, False),
])
def test_reference_bounds(name, reference, value, close):
    assert close_to_reference(name, reference, value) is close


def point_id(point):
    if "kind" in point:
        return f"{point['corner']}-{point['kind']}-{point['data_slew']}-{point['clock_slew']}"
    return f"{point['corner']}-{point['slew']}-{point['load']}"


@pytest.mark.parametrize("point", REFERENCE["delay"], ids=point_id)
def test_static_delay_run_against_the_5_ps_reference(ngspice, tmp_path, point):
    grid, cells = run.read_config()
    job = (CORNERS[point["corner"]], REFERENCE_NETLIST.read_text(), "lt_detffk_1", cells["lt_detffk_1"], grid,
           point["slew"], point["load"], tmp_path)
    _, figures, _, _ = run.delay_job(job)
    off = {name: (value, figures[name]) for name, value in point["figures"].items()
           if not close_to_reference(name, value, figures[name])}
    assert not off


# The searches run at the fast slew pair only, to keep the unit tests
# short. The slow pairs stay in the file as the record of the comparison.
@pytest.mark.parametrize("point", [point for point in REFERENCE["search"] if point["data_slew"] == 0.0186
                                   and point["clock_slew"] == 0.0186], ids=point_id)
def test_static_search_against_the_5_ps_reference(ngspice, tmp_path, point):
    grid, cells = run.read_config()
    kind, data_slew, slowest = point["kind"], point["data_slew"], point["slowest_ns"]
    low, reach = run.search_bracket(kind, data_slew, slowest)
    job = (kind, CORNERS[point["corner"]], REFERENCE_NETLIST.read_text(), "lt_detffk_1", cells["lt_detffk_1"],
           grid, data_slew, point["clock_slew"], low * 1e-9, reach * 1e-9, point["settle_ns"] * 1e-9, tmp_path,
           "data", None, None)
    _, results, runs, _, _ = run.search_job(job)
    bound = run.resolution(kind, data_slew, slowest, grid.steps) + grid.guard_ps * 1e-3
    assert runs == grid.steps
    for event, value in point["values"].items():
        assert abs(results[event] - value) <= bound + 1e-9, event



# ---------------------------------------------------------------
# D history of a delay run
# ---------------------------------------------------------------

def data_edges(deck_text):
    """Start level and 50 % times of the edges of vdat."""
    wave = re.search(r"^vdat \S+ 0 pwl\((.*)\)$", deck_text, re.MULTILINE).group(1).split()
    points = [(float(at), level) for at, level in zip(wave[::2], wave[1::2])]
    return points[0][1], [(first[0] + second[0]) / 2 for first, second in zip(points, points[1:])
                          if first[1] != second[1]]


@pytest.mark.parametrize("history, start, count", [("steady", "0", 4), ("toggled", "'vdd'", 5)])
def test_data_history_of_the_delay_run(history, start, count):
    roles = {**STATIC_ROLES, "data_history": history}
    deck = decks.delay_deck(TT, STATIC.read_text(), "lt_detffk_1", roles, 0.0966, 0.001, 5)
    level, edges = data_edges(deck.text)
    assert (level, len(edges)) == (start, count)
    assert edges[-4:] == pytest.approx([at * deck.half_period for at, _ in decks.DATA_EDGES])
    if history == "toggled":
        assert edges[0] == pytest.approx(0.5 * deck.half_period)
    assert deck.names.count("dcharge0") == 1 and "dcharge4" not in deck.names



@pytest.mark.parametrize("setup, kind, pin, singles", [
    ("shared", "setup", "data", [None]), ("alone", "setup", "data", [name for name, *_ in decks.SETUP_EVENTS]),
    ("shared", "setup", "reset", [name for name, *_ in decks.SETUP_EVENTS]), ("alone", "hold", "data", [None]),
    ("alone", "hold", "reset", [None]),
])
def test_setup_events_that_run_alone(setup, kind, pin, singles):
    assert run.setup_singles({"data_setup": setup}, kind, pin) == singles


def test_single_setup_event_of_d_holds_reset_b_high():
    deck = decks.search_deck("setup", TT, STATIC_RESET.read_text(), "lt_detffkr_1", STATIC_RESET_ROLES,
                             0.0186, 0.0186, 0.001, 0.43e-9, 0.5e-9, 5, single="rise_fall")
    assert list(deck.looks) == ["rise_fall"] and "vhold reset_b 0 {vdd}" in deck.text
    data = next(line for line in deck.text.splitlines() if line.startswith("vdat"))
    assert data.startswith("vdat d 0 pwl(0 'vdd' ")


# ---------------------------------------------------------------
# histories of a lone setup event
# ---------------------------------------------------------------

HP = 2e-9


@pytest.mark.parametrize("level, value", [(1, 1), (1, 0), (0, 1), (0, 0)])
def test_history_edges(level, value):
    idle, none = decks.history_edges("idle", level, value, HP)
    assert idle == [decks.Edge(HP, level)] and none == []
    count = 3 if level else 4
    for history, lead in (("steady", []), ("toggled", [decks.Edge((count - 1.5) * HP, 1 - value)]),
                          ("pulse", [decks.Edge((count - 2 / 3) * HP, 1 - value)])):
        clock, found = decks.history_edges(history, level, value, HP)
        assert [edge.time for edge in clock] == pytest.approx([(index + 1) * HP for index in range(count)])
        assert clock[-1].level == level and clock[0].level == 1
        assert [edge.level for edge in found] == [edge.level for edge in lead]
        assert [edge.time for edge in found] == pytest.approx([edge.time for edge in lead])


def test_history_that_does_not_exist_fails():
    with pytest.raises(CharError, match="no setup history 'sleepy'"):
        decks.history_edges("sleepy", 1, 1, HP)


def test_nodeset_of_each_kind_of_cell():
    assert decks.state_nodeset(STATIC_ROLES, 1, "q") == ".nodeset v(xdut.n1)=0 v(xdut.n2)=0 v(xdut.s)={vdd} v(q)={vdd}"
    assert decks.state_nodeset(ROLES, 0, "q") == ".nodeset v(xdut.n1)={vdd} v(xdut.n2)={vdd} v(q)=0"


@pytest.mark.parametrize("history, first, edges", [("idle", 1, 1), ("steady", 1, 4), ("toggled", 0, 4),
                                                   ("pulse", 0, 4)])
def test_lone_setup_deck_after_its_history(history, first, edges):
    deck = decks.search_deck("setup", TT, STATIC_RESET.read_text(), "lt_detffkr_1", STATIC_RESET_ROLES,
                             0.0186, 0.0186, 0.001, 0.43e-9, 0.5e-9, 5, single="fall_fall", history=history)
    lines = deck.text.splitlines()
    clock = next(line for line in lines if line.startswith("vclk"))
    assert clock.startswith("vclk clk 0 pwl(0 'vdd' " if history == "idle" else "vclk clk 0 pwl(0 0 ")
    points = clock.split("pwl(")[1].rstrip(")").split()
    assert len(points) == 2 * (1 + 2 * edges)
    data = next(line for line in lines if line.startswith("vdat"))
    assert data.startswith(f"vdat d 0 pwl(0 {chr(39) + 'vdd' + chr(39) if first else 0} ")
    level = "{vdd}" if first else "0"
    inverse = "0" if first else "{vdd}"
    assert (f".nodeset v(xdut.n1)={inverse} v(xdut.n2)={inverse} v(xdut.s)={level} v(q)={level}") in lines
    stop = float(next(line for line in lines if line.startswith(".tran")).split()[2])
    assert stop == pytest.approx((edges + 1) * deck.half_period, rel=1e-5)


def test_shared_deck_has_no_nodeset():
    deck = decks.search_deck("setup", TT, STATIC.read_text(), "lt_detffk_1", STATIC_ROLES,
                             0.0186, 0.0186, 0.001, 0.43e-9, 0.5e-9, 5)
    assert ".nodeset" not in deck.text


@pytest.mark.parametrize("roles, kind, pin, runs", [
    (STATIC_RESET_ROLES, "setup", "data", [(name, history) for name, *_ in decks.SETUP_EVENTS
                                           for history in ("idle", "steady")]),
    ({**STATIC_RESET_ROLES, "data_setup": "shared"}, "setup", "data", [(None, None)]),
    (STATIC_RESET_ROLES, "hold", "reset", [(None, None)]),
    (RESET_ROLES, "setup", "reset", [(name, "steady") for name, *_ in decks.SETUP_EVENTS]),
])
def test_setup_runs_of_each_pin(roles, kind, pin, runs):
    assert run.setup_runs(roles, kind, pin) == runs


@pytest.mark.parametrize("first, second", [(0.21, 0.19), (0.19, 0.21)])
def test_largest_boundary_over_the_histories_is_kept(first, second):
    found = {}
    run.keep_largest(found, {"rise_rise": first})
    run.keep_largest(found, {"rise_rise": second, "rise_fall": 0.3})
    assert found == {"rise_rise": 0.21, "rise_fall": 0.3}


def test_search_cost_counts_the_edges_of_its_deck():
    grid, cells = run.read_config()
    roles = cells["lt_detffkr_1"]
    hp = decks.search_half_period(0.0186, 0.0186, 0.43e-9, 0.5e-9)
    shared = ("setup", TT, "", "lt_detffkr_1", roles, grid, 0.0186, 0.0186, -0.2e-9, 0.43e-9, 0.5e-9, None, "data",
              None, None)
    alone = shared[:-2] + ("rise_rise", "steady")
    idle = shared[:-2] + ("rise_rise", "idle")
    assert run.search_cost(shared) == pytest.approx(6 * 11 * hp)
    assert run.search_cost(alone) == pytest.approx(6 * 5 * hp)
    assert run.search_cost(idle) == pytest.approx(6 * 2 * hp)


# ---------------------------------------------------------------
# setup reach
# ---------------------------------------------------------------

@pytest.mark.parametrize("reach", [0.4, 0.9])
def test_setup_bracket_follows_the_cells_reach(reach):
    ramp = decks.full_ramp(0.0186)
    assert run.search_bracket("setup", 0.0186, 0.3, reach) == (run.SEARCH_LOW_NS, pytest.approx(reach + ramp))
    assert run.resolution("setup", 0.0186, 0.3, 6, reach) == pytest.approx((reach + ramp - run.SEARCH_LOW_NS) / 64)


def test_setup_reach_leaves_hold_alone():
    assert run.search_bracket("hold", 0.0186, 0.3, 0.4) == run.search_bracket("hold", 0.0186, 0.3, 0.9)


def test_setup_just_past_the_reach_is_undecided():
    low, reach = run.search_bracket("setup", 0.0186, 0.3, 0.4)
    search = Search("s", low, reach, 6)
    with pytest.raises(CharError, match="undecided"):
        drive(search, reach + 0.001)


# ---------------------------------------------------------------
# a stalled transient runs again at the print step
# ---------------------------------------------------------------

STALLED = SpiceError("run: doAnalyses: TRAN:  Timestep too small; time = 5.07645e-08, timestep = 1.25e-23")


def test_tran_card_of_a_static_deck():
    deck = decks.delay_deck(TT, STATIC.read_text(), "lt_detffk_1", STATIC_ROLES, 0.0966, 0.005, 5)
    step, stop, largest = decks.tran_card(deck.text)
    assert (step, largest) == ("5p", "10p")
    assert decks.tran_card(decks.at_print_step(deck.text)) == (step, stop, step)


@pytest.mark.parametrize("text, count", [("* none\n.end\n", 0), (".tran 5p 1n 0 5p\n.tran 5p 2n 0 5p\n", 2),
                                         (".tran 5p 1n\n", 0)])
def test_deck_without_one_tran_card_fails(text, count):
    with pytest.raises(CharError, match=f"a deck with {count} .tran cards"):
        decks.tran_card(text)


@pytest.mark.parametrize("error, card, expected", [
    (STALLED, ".tran 5p 1n 0 10p", True), (STALLED, ".tran 5p 1n 0 5p", False),
    (SpiceError("run: ngspice exited with 1"), ".tran 5p 1n 0 10p", False),
])
def test_only_a_stall_above_the_print_step_runs_again(error, card, expected):
    assert run.stalled(error, card + "\n") is expected


def test_stalled_delay_run_runs_again_at_the_print_step(ngspice, tmp_path, monkeypatch):
    grid, cells = run.read_config()
    seen = []

    def stall_once(folder, text):
        seen.append(decks.tran_card(text)[2])
        if len(seen) == 1:
            raise STALLED
        return batch(folder, text)

    monkeypatch.setattr(run, "batch", stall_once)
    key, figures, runs, _ = run.delay_job((TT, STATIC.read_text(), "lt_detffk_1", cells["lt_detffk_1"], grid, 1, 1,
                                           tmp_path))
    assert (key, runs, seen) == ((1, 1), 2, ["10p", "5p"])
    assert (tmp_path / "print_step" / "run.log").is_file() and 0.1 < figures["delay_rising_rise"] < 0.6


def test_delay_run_that_fails_otherwise_stops(tmp_path, monkeypatch):
    grid, cells = run.read_config()

    def exits(folder, text):
        raise SpiceError(f"{folder}: ngspice exited with 1")

    monkeypatch.setattr(run, "batch", exits)
    with pytest.raises(SpiceError, match="exited with 1"):
        run.delay_job((TT, STATIC.read_text(), "lt_detffk_1", cells["lt_detffk_1"], grid, 1, 1, tmp_path))


def test_stalled_search_step_runs_again_at_the_print_step(ngspice, tmp_path, monkeypatch):
    grid, cells = run.read_config()
    roles = cells["lt_detffk_1"]
    sent = []
    send = run.Session.send

    def stall_once(self, commands):
        sent.append(commands)
        if len(sent) == 2:
            send(self, commands)
            raise STALLED
        return send(self, commands)

    monkeypatch.setattr(run.Session, "send", stall_once)
    grid = dataclasses.replace(grid, steps=2)
    job = ("setup", TT, STATIC.read_text(), "lt_detffk_1", roles, grid, 0.0186, 0.0186, -0.2e-9, 0.6e-9, 0.5e-9,
           tmp_path, "data", None, None)
    _, results, runs, _, _ = run.search_job(job)
    assert runs == grid.steps + 1 and len(results) == 4
    assert sent[2][0].startswith("tran 5p ") and sent[2][0].endswith(" 0 5p")


# ---------------------------------------------------------------
# rest before each event of a delay run
# ---------------------------------------------------------------

SS = Corner("ss_1p08V_125C", "ss", 1.08, 125)


def event_times(roles, reset_edges=False, hp=2e-9, reset_hp=12e-9):
    positions = decks.delay_positions(roles, reset_edges)
    time_of = decks.delay_clock(positions, hp, reset_hp, roles["quiet_settle_ns"] * 1e-9)
    return positions, [time_of(position) for position in positions]


@pytest.mark.parametrize("settle", [0.0, 3.0])
def test_every_event_follows_its_rest(settle):
    roles = {**RESET_ROLES, "quiet_settle_ns": settle}
    positions, times = event_times(roles, reset_edges=True)
    assert positions[0] == 1 and positions[-1] == 12.5
    for (before, after), (start, end) in zip(zip(positions, positions[1:]), zip(times, times[1:])):
        stretch = 2e-9 if after <= decks.DELAY_STOP else 12e-9
        assert end - start == pytest.approx((after - before) * stretch + settle * 1e-9)


def test_toggled_history_rests_before_its_lead_edge():
    positions, times = event_times({**STATIC_ROLES, "quiet_settle_ns": 1.0})
    assert positions[:2] == [decks.DATA_LEAD[0], 1]
    assert times[0] == pytest.approx(0.5 * 2e-9 + 1e-9)


def quiet_windows(text):
    return [(float(start), float(end)) for start, end in
            re.findall(r"^\.meas tran d?quiet\d+ avg i\(vdd\) from=(\S+) to=(\S+)$", text, re.MULTILINE)]


@pytest.mark.parametrize("settle", [0.0, 3.0])
def test_quiet_windows_open_after_the_rest(settle):
    """Each quiet window opens at least the rest and 0.35 half periods after the event before it."""
    roles = {**ROLES, "quiet_settle_ns": settle}
    deck = decks.delay_deck(TT, SCHEMATIC.read_text(), "lt_detff_1", roles, 0.0966, 0.007, 5)
    hp = deck.half_period
    _, times = event_times(roles, hp=hp)
    quiet = quiet_windows(deck.text)
    assert len(quiet) == 10
    for start, _ in quiet:
        before = max(time for time in times if time < start)
        assert start - before >= settle * 1e-9 + 0.35 * hp - 1e-15


def test_delay_cost_is_the_stop_time_of_the_deck():
    grid, cells = run.read_config()
    for name in ("lt_detff_1", "lt_detffr_1"):
        roles = cells[name]
        netlist = (SCHEMATIC if name == "lt_detff_1" else DETFFR).read_text()
        for j in (0, 1):
            deck = decks.delay_deck(TT, netlist, name, roles, grid.slews[2], roles["loads"][j], 5,
                                    reset_edges="reset" in roles and j == 0)
            _, stop, _ = decks.tran_card(deck.text)
            cost = run.delay_cost((TT, netlist, name, roles, grid, 2, j, None))
            assert float(stop) == pytest.approx(cost)


# The D fall energy of lt_detffr_1 at ss, against a run in which every event
# follows 20 ns of rest. With the old window (no rest) the quiet current
# before D's fall was read 0.66 ns after the clock edge that raised Q, and
# the figure came out 4 % low on the schematic (11 % on the extracted cell).
LONG_REST_NS = 20.0
ENERGY_BOUND = 0.02


def detffr_fall_energy(settle, folder):
    grid, cells = run.read_config()
    roles = {**cells["lt_detffr_1"], "quiet_settle_ns": settle}
    _, figures, _, _ = run.delay_job((SS, DETFFR.read_text(), "lt_detffr_1", roles, grid, 0, 1, folder))
    return figures["data_fall_energy"]


@pytest.fixture(scope="module")
def long_rest_energy(ngspice, tmp_path_factory):
    return detffr_fall_energy(LONG_REST_NS, tmp_path_factory.mktemp("long_rest"))


@pytest.mark.parametrize("settle", [
    None,
    pytest.param(0.0, marks=pytest.mark.xfail(strict=True, reason="the old window reads the quiet current in "
                                                                   "the tail of the clock edge that raised Q")),
])
def test_data_fall_energy_against_a_long_rest(long_rest_energy, tmp_path, settle):
    grid, cells = run.read_config()
    rest = cells["lt_detffr_1"]["quiet_settle_ns"] if settle is None else settle
    energy = detffr_fall_energy(rest, tmp_path)
    assert energy == pytest.approx(long_rest_energy, rel=ENERGY_BOUND)
