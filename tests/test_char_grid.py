# ---------------------------------------------------------------
# test_char_grid.py  breakpoints, buffer settling and a wide grid
# ---------------------------------------------------------------

import dataclasses
import math
import pathlib
import shutil

import numpy
import pytest

from tally.char import decks, run
from tally.char.search import CharError
from tally.spice import Corner, Session, SpiceError, batch, measures

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CLKDRV = ROOT / "cells" / "lt_clkdrv_4.spice"
DETFFK = ROOT / "cells" / "lt_detffk_1.spice"
WIDE = CASES / "char_wide_grid.toml"
TT = Corner("tt_1p20V_25C", "tt", 1.2, 25)
SS = Corner("ss_1p08V_125C", "ss", 1.08, 125)
CORNERS = (TT, SS)
STALLED = SpiceError("run: doAnalyses: TRAN:  Timestep too small; time = 2.28252e-08, timestep = 6.25e-24")


@pytest.fixture(scope="module")
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def wide():
    grid, cells = run.read_config(WIDE)
    return grid, cells["lt_clkdrv_4"]


# ---------------------------------------------------------------
# breakpoints and ngspice's own time points
# ---------------------------------------------------------------

# Corners of the input of the old buffer deck at slew 0.4881 ns and load
# 0.3681 pF (half period 11.616 ns), which stalled at the third one.
FAILING = (1.120925e-08, 1.202275e-08, 2.282525e-08, 2.363875e-08)
FAILING_STOP = 3.4848e-08
STEP = 5e-12


def test_breakpoint_on_a_time_point_is_found():
    assert decks.crowded(FAILING, STEP, STEP, FAILING_STOP) == FAILING[2]
    assert decks.crowded(FAILING[::-1], STEP, STEP, FAILING_STOP) == FAILING[2]


@pytest.mark.parametrize("share, found", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False)])
def test_clearance_edges(share, found):
    moved = [*FAILING[:2], *(at + share * decks.CLEARANCE for at in FAILING[2:])]
    assert (decks.crowded(moved, STEP, STEP, FAILING_STOP) is not None) is found


def test_marks_clear_every_breakpoint():
    marks = decks.mark_times(FAILING, STEP, STEP, FAILING_STOP)
    assert len(marks) == 1 and FAILING[1] < marks[0] < FAILING[2]
    assert decks.crowded([*FAILING, *marks], STEP, STEP, FAILING_STOP) is None


def test_marks_past_their_limit_fail(monkeypatch):
    monkeypatch.setattr(decks, "MARK_LIMIT", 0)
    with pytest.raises(CharError, match="after 0 marks"):
        decks.mark_times(FAILING, STEP, STEP, FAILING_STOP)


def test_corners_take_the_shift_of_each_parameter():
    text = "vdat d 0 pwl(0 0 '1.888200e-08-off_a' 0 '1.995000e-08-off_a' 'vdd' 2.1e-08 'vdd' '2.2e-08+off_b' 0)"
    found = decks.corners(text, {"off_a": 1e-10, "off_b": 2e-10})
    assert found == pytest.approx([0, 1.8782e-08, 1.985e-08, 2.1e-08, 2.22e-08], abs=1e-20)


@pytest.mark.parametrize("text, message", [
    ("v d 0 pwl(0 0 '1e-08+off_b' 0)", "no value for off_b"),
    ("v d 0 pwl(0 0 late 0)", "unreadable pwl time late"),
    ("v d 0 pwl(0 0 1e-08)", "a pwl\\(\\) with 3 values"),
    ("v d 0 pwl(0 0 2e-08 0 1e-08 0)", "does not follow"),
])
def test_garbled_corners_fail(text, message):
    with pytest.raises(CharError, match=message):
        decks.corners(text, {"off_a": 0.0})


STOP = 20e-9


@pytest.mark.parametrize("line", [".meas tran a find v(x) at={at:.9e}", ".meas tran a integ i(vdd) from=1e-09 to={at:.9e}",
                                  "vin a 0 pwl(0 0 {at:.9e} 'vdd')"])
@pytest.mark.parametrize("share, passes", [(1.0, True), (0.99, False)])
def test_stop_margin_edges(line, share, passes):
    lines = [line.format(at=STOP - share * decks.STOP_MARGIN)]
    if passes:
        decks.check_stop(lines, STOP)
    else:
        with pytest.raises(CharError, match="of the stop time"):
            decks.check_stop(lines, STOP)


def test_a_mark_may_sit_close_to_the_stop():
    decks.check_stop([decks.mark_source([f"{STOP - 2e-12:.6e}"])], STOP)


def test_buffer_deck_marks_the_corner_that_stalled():
    _, roles = wide()
    deck = decks.buffer_deck(TT, CLKDRV.read_text(), "lt_clkdrv_4", roles, 0.4881, 0.3681, 5, half_period=11.616e-9)
    marks = [line for line in deck.text.splitlines() if line.startswith("vmark ")]
    assert len(marks) == 1 and "2.282325e-08 0" in marks[0]


def without_marks(text):
    return "\n".join(line for line in text.splitlines() if not line.startswith("vmark ")) + "\n"


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_buffer_run_stalls_without_its_mark_and_not_with_it(ngspice, tmp_path, corner):
    _, roles = wide()
    deck = decks.buffer_deck(corner, CLKDRV.read_text(), "lt_clkdrv_4", roles, 0.4881, 0.3681, 5,
                             half_period=11.616e-9)
    with pytest.raises(SpiceError):
        batch(tmp_path / "bare", without_marks(deck.text))
    assert "Timestep too small" in (tmp_path / "bare" / "run.log").read_text()
    output, _ = batch(tmp_path / "marked", deck.text)
    assert measures(output, deck.names)["delay_fall"] > 0


# The setup search of lt_detffk_1 with a 0.9 ns reach at data slew 0.6408 ns
# and clock slew 0.0186 ns; its fourth step stalled on a corner of D at
# 50.7645 ns, 15 ps plus a whole number of 10 ps steps after the clock
# corner at 45.3195 ns.
SEARCH_OFFSETS = {"rise_rise": 2.065e-10, "rise_fall": 4.775e-10, "fall_rise": 4.775e-10, "fall_fall": 2.065e-10}


def reach_search(corner, kind="setup"):
    grid, cells = run.read_config()
    roles = {**cells["lt_detffk_1"], "setup_reach_ns": 0.9}
    reach = (0.9 + decks.full_ramp(0.6408)) * 1e-9
    return decks.search_deck(kind, corner, DETFFK.read_text(), "lt_detffk_1", roles, 0.6408, 0.0186,
                             roles["loads"][0], reach, 0.5e-9, grid.step_ps)


def test_search_marks_follow_the_offsets():
    deck = reach_search(TT)
    placed = decks.search_marks(deck, SEARCH_OFFSETS)
    values = [float(command.split("=")[1]) for command in placed]
    assert len(placed) == decks.MARK_LIMIT and values == sorted(values)
    used = [value for value in values if value < deck.stop]
    assert used and 50.7645e-9 not in used
    free = decks.search_marks(deck, dict.fromkeys(SEARCH_OFFSETS, 3e-10))
    assert [float(command.split("=")[1]) for command in free] == pytest.approx(decks.parked(deck.stop, 6))


def test_search_corner_near_the_stop_fails():
    deck = reach_search(TT)
    latest = max(decks.corners(deck.waves, {f"off_{name}": value for name, value in SEARCH_OFFSETS.items()}))
    decks.search_marks(dataclasses.replace(deck, stop=latest + decks.STOP_MARGIN), SEARCH_OFFSETS)
    with pytest.raises(CharError, match="of the stop time"):
        decks.search_marks(dataclasses.replace(deck, stop=latest + 0.99 * decks.STOP_MARGIN), SEARCH_OFFSETS)


def test_offsets_that_turn_a_waveform_back_fail():
    deck = reach_search(TT, "hold")
    with pytest.raises(CharError, match="does not follow"):
        decks.search_marks(deck, dict.fromkeys(SEARCH_OFFSETS, deck.half_period))


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_search_stalls_without_its_marks_and_not_with_them(ngspice, tmp_path, corner):
    deck = reach_search(corner)
    offsets = [f"alterparam off_{name}={offset:.6e}" for name, offset in SEARCH_OFFSETS.items()]
    with pytest.raises(SpiceError, match="Timestep too small"):
        with Session(tmp_path / "bare", deck.text) as session:
            session.send([*offsets, "reset", "run", *deck.measure_lines])
    with Session(tmp_path / "marked", deck.text) as session:
        output = session.send([*offsets, *decks.search_marks(deck, SEARCH_OFFSETS), "reset", "run",
                               *deck.measure_lines])
    assert len(measures(output, deck.measure_names)) == len(deck.measure_names)


def test_det_decks_keep_clear_of_their_stop_time():
    """Every delay deck of char.toml, and a setup and a hold deck of each cell, pass check_stop as they are built."""
    grid, cells = run.read_config()
    count = 0
    for name, roles in cells.items():
        if roles["kind"] != "det":
            continue
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        for slew in grid.slews:
            for load in roles["loads"]:
                deck = decks.delay_deck(TT, text, name, roles, slew, load, grid.step_ps,
                                        reset_edges="reset" in roles and load == roles["loads"][0])
                _, stop, _ = decks.tran_card(deck.text)
                assert decks.crowded(decks.corners(deck.text), decks.largest_step(roles, load) * 1e-12,
                                     grid.step_ps * 1e-12, float(stop)) is None
                count += 1
        for kind in ("setup", "hold"):
            deck = decks.search_deck(kind, TT, text, name, roles, grid.slews[-1], grid.slews[0], roles["loads"][0],
                                     1.5e-9, 0.5e-9, grid.step_ps)
            assert deck.stop - max(float(line.split("at=")[1]) for line in deck.measure_lines) >= decks.STOP_MARGIN
    assert count == sum(len(grid.slews) * len(roles["loads"]) for roles in cells.values() if roles["kind"] == "det")


# ---------------------------------------------------------------
# buffer half period
# ---------------------------------------------------------------

# Time in ns after the input's 50 % point at which the supply current of the
# extracted lt_clkdrv_4, averaged over a window 0.18 times that time, stayed
# within twice its level at rest: X's rise, the longer of its two edges, with
# a 31 ps input ramp and 200 ns half periods.
SETTLE_LOADS = (0.001, 0.002, 0.01, 0.025, 0.05, 0.1, 0.2, 0.3681, 0.6, 0.8, 1.2)
SETTLE_NS = {
    "tt_1p20V_25C":  (0.20, 0.20, 0.25, 0.45, 0.80, 1.45, 2.75, 4.95, 8.00, 10.60, 15.90),
    "ss_1p08V_125C": (0.30, 0.30, 0.35, 0.60, 1.00, 1.85, 3.55, 6.40, 10.35, 13.75, 20.55),
}


def measured_settle(corner, load):
    return float(numpy.interp(load, SETTLE_LOADS, SETTLE_NS[corner])) * 1e-9


def grids():
    grid, cells = run.read_config()
    wide_grid, roles = wide()
    return [("char.toml", grid.slews, cells["lt_clkdrv_4"]["loads"]), ("wide", wide_grid.slews, roles["loads"])]


@pytest.mark.parametrize("name, slews, loads", grids(), ids=lambda value: value if isinstance(value, str) else "")
def test_half_period_is_positive_and_leaves_a_quiet_window(name, slews, loads):
    for slew in slews:
        for load in (0.0, *loads):
            hp = decks.buffer_half_period(slew, load)
            ramp = decks.full_ramp(slew) * 1e-9
            assert hp > 0 and hp - decks.quiet_length(hp) > ramp + decks.WINDOW_LEAD, (slew, load)


@pytest.mark.parametrize("corner", SETTLE_NS)
@pytest.mark.parametrize("name, slews, loads", grids(), ids=lambda value: value if isinstance(value, str) else "")
def test_half_period_outlasts_the_measured_settling(name, slews, loads, corner):
    """X's edge ends half a ramp after the input's 50 % point, and settles after that."""
    for slew in slews:
        for load in loads:
            hp = decks.buffer_half_period(slew, load)
            ramp = decks.full_ramp(slew) * 1e-9
            opens = hp - decks.quiet_length(hp)
            assert opens >= ramp + decks.WINDOW_LEAD + measured_settle(corner, load), (slew, load)


def test_half_period_just_past_its_quiet_window():
    _, roles = wide()
    ramp = decks.full_ramp(0.6408) * 1e-9
    least = ramp + decks.WINDOW_LEAD + decks.QUIET_NS * 1e-9
    decks.buffer_deck(TT, CLKDRV.read_text(), "lt_clkdrv_4", roles, 0.6408, 0.001, 5, half_period=least * 1.001)
    with pytest.raises(CharError, match="leaves no quiet window"):
        decks.buffer_deck(TT, CLKDRV.read_text(), "lt_clkdrv_4", roles, 0.6408, 0.001, 5, half_period=least * 0.999)


@pytest.mark.parametrize("first, second", [((0.3e-9, 0.2e-9), (0.1e-9, 0.4e-9)), ((0.1e-9, 0.4e-9), (0.3e-9, 0.2e-9))])
def test_need_takes_the_slower_edge_in_either_order(first, second):
    values = {"delay_rise": first[0], "slew_rise": first[1], "delay_fall": second[0], "slew_fall": second[1]}
    need = decks.buffer_need(0.0186, values)
    ramp = decks.full_ramp(0.0186) * 1e-9
    settle = ramp / 2 + decks.WINDOW_LEAD + 0.3e-9 + decks.SETTLE_SLEWS * 0.4e-9
    assert need == pytest.approx(decks.settled_half_period(settle))


# ---------------------------------------------------------------
# settling of X before each quiet window
# ---------------------------------------------------------------

def settled_values(extra=None):
    values = {"settled_rise": 1.2, "settled_fall": 0.0, "level_fall": 1.2, "level_end": 0.0,
              "quiet_rise": -1.0e-10, "rest_fall": -1.5e-10, "quiet_fall": -1.52e-10, "quiet_end": -1.01e-10}
    values.update(extra or {})
    return values


def test_settled_run_passes():
    run.buffer_settled(settled_values(), 1.2, 10, "case")


@pytest.mark.parametrize("extra, message", [
    ({"quiet_fall": -3.0e-10}, None),
    ({"quiet_fall": -3.01e-10}, "before the fall draws"),
    ({"quiet_fall": 3.01e-10}, "before the fall draws"),
    ({"quiet_end": -2.0e-10}, None),
    ({"quiet_end": -2.01e-10}, "after the fall draws"),
    ({"level_fall": 1.081}, None),
    ({"level_fall": 1.079}, "where the quiet window before the fall opens"),
    ({"level_end": 0.119}, None),
    ({"level_end": 0.121}, "where the quiet window after the fall opens"),
    ({"settled_rise": 1.079}, "end of the rise window"),
])
def test_settle_checks_just_past_their_limits(extra, message):
    if message is None:
        run.buffer_settled(settled_values(extra), 1.2, 10, "case")
    else:
        with pytest.raises(run.Unsettled, match=message):
            run.buffer_settled(settled_values(extra), 1.2, 10, "case")


@pytest.mark.parametrize("extra, where", [
    ({"quiet_fall": -1e-8}, "before the fall"),
    ({"quiet_end": -1e-8}, "after the fall"),
])
def test_each_window_answers_for_itself(extra, where):
    with pytest.raises(run.Unsettled, match=where):
        run.buffer_settled(settled_values(extra), 1.2, 10, "case")


@pytest.mark.parametrize("extra, message", [
    ({"rest_fall": 0.0}, "at rest before the fall is -?0 nA"),
    ({"quiet_rise": 2e-10}, "at rest after the fall is -0.2 nA"),
])
def test_garbled_current_at_rest_fails(extra, message):
    with pytest.raises(CharError, match=message) as caught:
        run.buffer_settled(settled_values(extra), 1.2, 10, "case")
    assert not isinstance(caught.value, run.Unsettled)


def test_missing_settle_measure_fails():
    values = settled_values()
    del values["level_end"]
    with pytest.raises(CharError, match="no measure level_end"):
        run.buffer_settled(values, 1.2, 10, "case")


# ---------------------------------------------------------------
# runs again with a longer half period
# ---------------------------------------------------------------

RUN_VALUES = {"delay_rise": 5e-11, "slew_rise": 3e-11, "delay_fall": 6e-11, "slew_fall": 2.5e-11,
              "start_rise": 0.0, "start_fall": 1.2, "charge_rise": -8e-14, "charge_fall": -2e-15,
              "level_rise": 0.0, "pin_rise": -3e-15, "pin_fall": 2.9e-15, **settled_values()}


def fake_batch(outcomes, seen):
    """A stand-in for ngspice that answers each deck with the next of outcomes."""
    def answer(folder, text):
        seen.append((pathlib.Path(folder), text))
        values = {**RUN_VALUES, **outcomes[min(len(seen), len(outcomes)) - 1]}
        return "".join(f"{name} = {value:e}\n" for name, value in values.items()), 0.5
    return answer


def first_corner(text):
    wave = next(line for line in text.splitlines() if line.startswith("vin "))
    return float(wave.split()[5])


def test_unsettled_run_runs_again_with_a_longer_half_period(tmp_path, monkeypatch):
    grid, roles = wide()
    seen = []
    monkeypatch.setattr(run, "batch", fake_batch([{"quiet_fall": -1e-8}, {}], seen))
    key, figures, runs, cpu = run.delay_job((TT, CLKDRV.read_text(), "lt_clkdrv_4", roles, grid, 1, 2, tmp_path))
    assert (key, runs, cpu) == ((1, 2), 2, 1.0)
    assert [folder for folder, _ in seen] == [tmp_path, tmp_path / "half_period_2"]
    ramp = decks.full_ramp(grid.slews[1]) * 1e-9
    first, second = (first_corner(text) + ramp / 2 for _, text in seen)
    assert second >= 2 * first * (1 - 1e-6)
    assert figures["delay_fall"] == pytest.approx(0.06)


def test_run_that_never_settles_fails_loudly(tmp_path, monkeypatch):
    grid, roles = wide()
    seen = []
    monkeypatch.setattr(run, "batch", fake_batch([{"level_end": 0.6}], seen))
    with pytest.raises(CharError, match=f"in the last of {run.SETTLE_TRIES} runs"):
        run.delay_job((TT, CLKDRV.read_text(), "lt_clkdrv_4", roles, grid, 0, 0, tmp_path))
    assert len(seen) == run.SETTLE_TRIES


def test_stalled_buffer_run_fails_loudly(tmp_path, monkeypatch):
    grid, roles = wide()

    def stalls(folder, text):
        raise STALLED

    monkeypatch.setattr(run, "batch", stalls)
    with pytest.raises(SpiceError, match="Timestep too small"):
        run.delay_job((TT, CLKDRV.read_text(), "lt_clkdrv_4", roles, grid, 4, 5, tmp_path))


def test_buffer_on_a_model_of_no_kit_fails(ngspice, tmp_path):
    grid, roles = wide()
    with pytest.raises(SpiceError, match="exited with 1"):
        run.delay_job((TT, (CASES / "char_clkdrv_nokit.spice").read_text(), "lt_clkdrv_4", roles, grid, 0, 0,
                       tmp_path))


# ---------------------------------------------------------------
# lt_clkdrv_4 on the wide grid
# ---------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_wide_grid_keeps_every_point(ngspice, tmp_path, corner):
    grid, roles = wide()
    result = run.characterise("lt_clkdrv_4", roles, corner, CLKDRV, grid, tmp_path, 2)
    points = len(grid.slews) * len(roles["loads"])
    assert sorted(result.delays) == sorted((i, j) for i in range(7) for j in range(7))
    assert result.runs == points + 2, "a point ran again with a longer half period"
    for figures in result.delays.values():
        assert all(math.isfinite(value) for value in figures.values())
        assert min(figures[key] for key in ("delay_rise", "delay_fall", "slew_rise", "slew_fall")) > 0
