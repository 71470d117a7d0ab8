# ---------------------------------------------------------------
# test_char.py  characteriser: judge, searches, decks, Liberty
# ---------------------------------------------------------------

import dataclasses
import pathlib
import shutil

import pytest

from tally.char import decks, liberty, run
from tally.char.search import CharError, Look, Search, judge
from tally.spice import Corner, SpiceError, batch, measures

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "cells" / "lt_detff_1.spice"
TT = Corner("tt_1p20V_25C", "tt", 1.2, 25)
ROLES = {"kind": "det", "data": "D", "clock": "CLK", "output": "Q", "high_node": "n1", "low_node": "n2"}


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
            constraints[(kind, *pair)] = {name: (0.1 if kind == "setup" else hold)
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
    del result.constraints[("hold", 0.0186, 0.6408)]
    with pytest.raises(CharError, match="no hold"):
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
