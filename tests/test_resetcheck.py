# ---------------------------------------------------------------
# test_resetcheck.py  RESET_B setup and hold check
# ---------------------------------------------------------------

import pathlib
import shutil

import pytest

from tally import resetcheck
from tally.char import run
from tally.spice import header, read_corners

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "cells" / "lt_detffr_1.spice"
BASE = CASES / "resetcheck_tt.lib"
SLOW, FAST = 0.6408, 0.0186


@pytest.fixture(scope="module")
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


@pytest.fixture(scope="module")
def tt():
    return {corner.name: corner for corner in read_corners()}["tt_1p20V_25C"]


@pytest.fixture(scope="module")
def config():
    return run.read_config()


def sheet(path, cell, config, corner):
    grid, cells = config
    roles = cells[cell]
    return resetcheck.read_sheet(path, cell, roles, grid.constraint_slews, resetcheck.search_load(roles, grid),
                                 corner.vdd)


def cases_of(path, cell, config, corner):
    grid, cells = config
    return resetcheck.plan(sheet(path, cell, config, corner), grid.constraint_slews,
                           resetcheck.case_loads(cells[cell], grid))


def one_case(path, config, corner, timing_type, sense, reset_slew, clock_slew, load=0.001):
    found = [case for case in cases_of(path, "lt_detffr_1", config, corner)
             if (case.entry.timing_type, case.entry.sense, case.reset_slew, case.clock_slew, case.load)
             == (timing_type, sense, reset_slew, clock_slew, load)]
    assert len(found) == 1
    return found[0]


def run_case(case, config, corner, folder):
    grid, cells = config
    roles = cells["lt_detffr_1"]
    found = sheet(BASE, "lt_detffr_1", config, corner)
    outcomes, runs, _ = resetcheck.check([case], "lt_detffr_1", roles, SCHEMATIC.read_text(), header(corner),
                                         found, corner.vdd, grid, folder)
    assert runs == 1
    return outcomes[0]


# ---------------------------------------------------------------
# loads and cases
# ---------------------------------------------------------------

def test_dynamic_cell_runs_at_1_ff_and_its_largest_load(config):
    grid, cells = config
    assert resetcheck.case_loads(cells["lt_detffr_1"], grid) == (0.001, grid.loads[-1])


def test_static_cell_searched_at_1_ff_runs_at_it_once(config):
    grid, cells = config
    assert resetcheck.case_loads(cells["lt_detffkr_1"], grid) == (0.001,)


@pytest.mark.parametrize("loads, searched, expected", [
    ((0.001, 0.012), "largest", (0.001, 0.012)),
    ((0.001, 0.1), "smallest", (0.001,)),
    ((0.002, 0.005), "smallest", (0.001, 0.002)),
])
def test_loads_are_1_ff_and_the_search_load_once_each(config, loads, searched, expected):
    grid, _ = config
    assert resetcheck.case_loads({"loads": loads, "search_load": searched}, grid) == expected


@pytest.mark.parametrize("cell, count, loads", [("lt_detffr_1", 64, 2), ("lt_detffkr_1", 32, 1)])
def test_every_entry_at_every_pair_and_load_once(config, tt, cell, count, loads):
    cases = cases_of(BASE, cell, config, tt)
    points = {(case.entry, case.reset_slew, case.clock_slew, case.load) for case in cases}
    assert len(cases) == len(points) == count == 8 * 4 * loads


def test_table_entry_at_its_own_pair_and_scalar_at_every_pair(config, tt):
    cases = cases_of(CASES / "resetcheck_detffr_above.lib", "lt_detffr_1", config, tt)
    table = {(case.reset_slew, case.clock_slew): case.limit for case in cases
             if case.entry == resetcheck.Entry("setup_rising", "rise_constraint", "reset")}
    assert table == {(FAST, FAST): 0.1699, (FAST, SLOW): 0.1699, (SLOW, FAST): 0.2, (SLOW, SLOW): 0.1699}
    entry = resetcheck.Entry("setup_rising", "fall_constraint", "reset")
    scalar = {case.limit for case in cases if case.entry == entry}
    assert scalar == {0.4566}


@pytest.mark.parametrize("timing_type, sense, level, value", [
    ("setup_rising", "rise_constraint", 1, 1),
    ("setup_falling", "fall_constraint", 0, 0),
    ("hold_rising", "rise_constraint", 1, 0),
    ("hold_falling", "fall_constraint", 0, 1),
])
def test_entry_edges(timing_type, sense, level, value):
    entry = resetcheck.Entry(timing_type, sense)
    assert (entry.clock_level, entry.value) == (level, value)


# ---------------------------------------------------------------
# inputs that stop the check
# ---------------------------------------------------------------

def main(tmp_path, capsys, liberty=BASE, netlist=SCHEMATIC, cell="lt_detffr_1", corner="tt_1p20V_25C",
         model_header=None):
    path = tmp_path / "header.spice"
    path.write_text(model_header if model_header is not None
                    else header({found.name: found for found in read_corners()}[corner]))
    code = resetcheck.main(["--cell", cell, "--corner", corner, "--liberty", str(liberty), "--netlist",
                            str(netlist), "--header", str(path), "--folder", str(tmp_path / "runs")])
    return code, capsys.readouterr()


@pytest.mark.parametrize("liberty, message", [
    ("none.lib", "no Liberty file"),
    ("resetcheck_garbled.lib", "unreadable Liberty"),
    ("resetcheck_other_index.lib", "neither a scalar nor a table on the constraint slews"),
])
def test_bad_liberty_fails(tmp_path, capsys, liberty, message):
    code, printed = main(tmp_path, capsys, liberty=CASES / liberty)
    assert code == 1 and message in printed.err and "held =" not in printed.out


def test_liberty_of_another_corner_fails(tmp_path, capsys):
    code, printed = main(tmp_path, capsys, corner="ss_1p08V_125C")
    assert code == 1 and "the corner runs at 1.08 V" in printed.err


def test_cell_without_reset_fails(tmp_path, capsys):
    code, printed = main(tmp_path, capsys, cell="lt_detff_1")
    assert code == 1 and "no flip-flop with RESET_B" in printed.err


@pytest.mark.parametrize("netlist, message", [
    ("none.spice", "no netlist"),
    ("resetcheck_no_cell.spice", "no .subckt lt_detffr_1"),
])
def test_bad_netlist_fails(tmp_path, capsys, netlist, message):
    code, printed = main(tmp_path, capsys, netlist=CASES / netlist)
    assert code == 1 and message in printed.err and "held =" not in printed.out


def test_ngspice_error_fails(ngspice, tmp_path, capsys):
    code, printed = main(tmp_path, capsys, model_header="* no models\n.param vdd=1.2\n")
    assert code == 1 and "error" in printed.err.lower() and "held =" not in printed.out


def test_history_not_reached_fails(ngspice, tmp_path, config, tt, monkeypatch):
    # RESET_B starts at the level Q must end at, so the history edges write it before the event
    original = resetcheck.levels
    monkeypatch.setattr(resetcheck, "levels", lambda entry, vdd: {**original(entry, vdd),
                                                                    "reset_from": entry.value * vdd})
    case = one_case(BASE, config, tt, "setup_rising", "rise_constraint", SLOW, FAST)
    with pytest.raises(resetcheck.ResetError, match="history was not reached"):
        run_case(case, config, tt, tmp_path)


def test_prints_every_case_and_the_figures(tmp_path, capsys, monkeypatch):
    def check(cases, *args):
        outcomes = [resetcheck.Outcome(case, {}) for case in cases]
        outcomes[0].misses["steady"] = ["Q 0.500 V at judge 1"]
        return outcomes, len(cases), 0.0

    monkeypatch.setattr(resetcheck, "check", check)
    code, printed = main(tmp_path, capsys)
    lines = printed.out.splitlines()
    assert code == 0
    assert lines[0].endswith("MISSED after steady: Q 0.500 V at judge 1")
    assert sum(line.endswith("  held") for line in lines) == 63
    assert lines[-4:] == ["held = 31", "cases = 32", "held_search_load = 32", "cases_search_load = 32"]


def test_static_cell_prints_one_load(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(resetcheck, "check", lambda cases, *args: ([resetcheck.Outcome(case, {}) for case in cases],
                                                                    len(cases), 0.0))
    code, printed = main(tmp_path, capsys, liberty=BASE, cell="lt_detffkr_1",
                         netlist=ROOT / "cells" / "lt_detffkr_1.spice")
    assert code == 0 and printed.out.splitlines()[-2:] == ["held = 32", "cases = 32"]


@pytest.mark.parametrize("level, misses", [(1.081, []), (1.079, ["Q 1.079 V at judge 2"])])
def test_judge_band_just_inside_and_past(config, tt, level, misses):
    case = one_case(BASE, config, tt, "setup_rising", "rise_constraint", SLOW, FAST)
    values = {"before_q": 0.0, "judge1_q": 1.2, "judge1_qn": 0.0, "judge2_q": level, "judge2_qn": 0.0}
    assert resetcheck.verdict(values, case, "steady", 1.2, 10) == misses


# ---------------------------------------------------------------
# the judge around a boundary
# ---------------------------------------------------------------

# On the schematic at tt_1p20V_25C with 1 fF, setup_rising rise_constraint
# at RESET_B 0.6408 ns and CLK 0.0186 ns holds from 0.174 ns on. The Liberty
# cases put it at 0.200 ns and 0.165 ns.
@pytest.mark.parametrize("liberty, held", [("resetcheck_detffr_above.lib", True),
                                           ("resetcheck_detffr_below.lib", False)])
def test_setup_just_past_the_boundary(ngspice, tmp_path, config, tt, liberty, held):
    case = one_case(CASES / liberty, config, tt, "setup_rising", "rise_constraint", SLOW, FAST)
    outcome = run_case(case, config, tt, tmp_path)
    assert outcome.held is held
    assert list(outcome.misses) == ([] if held else ["steady"])
