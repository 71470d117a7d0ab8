# ---------------------------------------------------------------
# test_study.py  Table 1 study runner
# ---------------------------------------------------------------

import pathlib
import re
import shutil

import pytest

from tally.study import table1

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
KIT_ROOT = "/opt/pdk"


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in table1.read_corners()}


def printed_figures(levels=None):
    """ngspice output of a clean run at 1.2 V that matches every printed row."""
    values = {"supply": 1.2}
    for row in table1.ROWS:
        for node, rail in zip(table1.NODES, table1.PRINTED[row]):
            values[f"{row}_{node}"] = 1.2 * rail
        values[row] = 1
    values["q_rows"] = 5
    values.update(levels or {})
    return "\n".join(f"{name:<20}=  {value:e}" for name, value in values.items()) + "\n"


# ---------------------------------------------------------------
# corners
# ---------------------------------------------------------------

def test_locked_corners_are_read(corners):
    assert [(corner.process, corner.vdd, corner.temp) for corner in corners.values()] == [
        ("tt", 1.20, 25), ("ss", 1.08, 125)]


@pytest.mark.parametrize("case, message", [
    ("study_corners_garbled.toml", "study_corners_garbled.toml"),
    ("study_corners_no_vdd.toml", "tt_1p20V_25C has no usable vdd"),
    ("study_corners_no_ss.toml", "no corner ss_1p08V_125C"),
    ("none.toml", "no limits file"),
])
def test_bad_corner_file_fails(case, message):
    with pytest.raises(table1.StudyError, match=message):
        table1.read_corners(CASES / case)


@pytest.mark.parametrize("name", table1.CORNERS)
def test_header_equals_signoff(corners, name):
    expected = (FIXTURES / f"table1_{name}_header.sp").read_text()
    assert table1.header(corners[name], KIT_ROOT) == expected


# ---------------------------------------------------------------
# deck
# ---------------------------------------------------------------

def test_deck_sets_corner_and_edge_after_the_bench(corners):
    text = table1.deck(table1.BENCH.read_text(), corners["ss_1p08V_125C"], 10, KIT_ROOT)
    lines = text.splitlines()
    assert "\n".join(lines[:11]) + "\n" == table1.header(corners["ss_1p08V_125C"], KIT_ROOT)
    assert [line for line in lines if line.startswith(".param clk_edge=")] == [
        ".param clk_edge=50p", ".param clk_edge=10p"]
    assert [line for line in lines if line.startswith(".param vdd=")] == [
        ".param vdd=1.08", ".param vdd=1.2", ".param vdd=1.08"]
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_bench_without_edge_parameter_fails(corners):
    text = table1.BENCH.read_text().replace("clk_edge", "clk_rise")
    with pytest.raises(table1.StudyError, match="no .param clk_edge"):
        table1.deck(text, corners["tt_1p20V_25C"], 50, KIT_ROOT)


def test_next_edge_deck_adds_one_rising_edge(corners):
    text = table1.next_edge_deck(table1.BENCH.read_text(), corners["tt_1p20V_25C"], 25, KIT_ROOT)
    clock = [line for line in text.splitlines() if line.startswith("vclk")]
    assert len(clock) == 1 and clock[0].endswith("{16n+clk_edge} 0  24n 0  {24n+clk_edge} {vdd})")
    assert "tran 4.7p 28n\n" in text
    assert text.index("meas tran next_q find v(q) at=27.5n") < text.index("print row_1 ")


def test_next_edge_on_a_changed_bench_fails(corners):
    text = table1.BENCH.read_text().replace("tran 4.7p 24n", "tran 4.7p 30n")
    with pytest.raises(table1.StudyError, match="tran 4.7p 24n"):
        table1.next_edge_deck(text, corners["tt_1p20V_25C"], 25, KIT_ROOT)


# ---------------------------------------------------------------
# figures
# ---------------------------------------------------------------

def test_clean_figures_are_read():
    figures = table1.read_figures(printed_figures())
    assert len(figures) == len(table1.FIGURES)
    assert table1.judge(figures).worst_pct == 0


@pytest.mark.parametrize("name", ["row_3t_n2", "row_2t", "q_rows", "supply"])
def test_missing_figure_fails(name):
    text = "\n".join(line for line in printed_figures().splitlines() if not line.startswith(f"{name} "))
    with pytest.raises(table1.StudyError, match=f"no figure {name}"):
        table1.read_figures(text)


@pytest.mark.parametrize("line, message", [
    ("row_1_n1            =  nan", "row_1_n1 is nan"),
    ("row_1_n1            =  failed", "unreadable figure"),
    ("Error: no such vector xdut.n1", "no such vector"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.6e-08", "Timestep too small"),
])
def test_garbled_output_fails(line, message):
    with pytest.raises(table1.StudyError, match=message):
        table1.read_figures(printed_figures() + line + "\n")


@pytest.mark.parametrize("level, miss, inside", [(0.905, 9.5, True), (0.895, 10.5, False)])
def test_band_of_ten_percent(level, miss, inside):
    result = table1.judge(table1.read_figures(printed_figures(
        {"row_1_n1": 1.2 * level, "row_1": int(inside)})))
    assert result.misses["row_1_n1"] == pytest.approx(miss)
    assert result.rows["row_1"] == int(inside)


def test_bench_verdict_against_levels_fails():
    figures = table1.read_figures(printed_figures({"row_3t_n2": 0.6}))
    with pytest.raises(table1.StudyError, match="row_3t = 1 disagrees"):
        table1.judge(figures)


# ---------------------------------------------------------------
# best point and worst levels
# ---------------------------------------------------------------

def point(rows=5, q_rows=5, worst=0.0, width=0.15, slew_ps=50):
    figures = {row: float(index < rows) for index, row in enumerate(table1.ROWS)} | {"q_rows": q_rows}
    result = table1.Result(figures, {"row_3t_n2": worst})
    corner = table1.Corner("tt_1p20V_25C", "tt", 1.2, 25)
    return [table1.Run("attempt", {"pass_p": width}, slew_ps, corner, result)]


@pytest.mark.parametrize("better, worse", [
    (point(rows=5), point(rows=4)),
    (point(rows=5, q_rows=3), point(rows=4, q_rows=5)),
    (point(rows=4, q_rows=5), point(rows=4, q_rows=4)),
    (point(rows=4, worst=30.0), point(rows=4, worst=31.0)),
    (point(worst=3.0, width=0.15), point(worst=3.0, width=0.30)),
    (point(worst=3.0, slew_ps=10), point(worst=3.0, slew_ps=25)),
])
def test_best_point_in_both_orders(better, worse):
    assert table1.best_point([better, worse]) is better
    assert table1.best_point([worse, better]) is better


def level_run(volts):
    figures = {"row_3t_n2": volts, **{row: 0 for row in table1.ROWS}, "q_rows": 4}
    misses = dict.fromkeys(table1.LEVELS, 0.0) | {"row_3t_n2": volts / 1.2 * 100}
    return table1.Run("attempt", {}, 50, None, table1.Result(figures, misses))


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_node_spread_in_any_order(order):
    runs = [level_run(volts) for volts in (0.114, 0.126, 0.6)]
    inside, worst, best = table1.node_spread([runs[index] for index in order], "row_3t_n2")
    assert (inside, worst, best) == (1, 0.6, 0.114)


def test_level_just_past_the_band_is_listed():
    assert table1.failing_levels([[level_run(0.114)]]) == []
    assert table1.failing_levels([[level_run(0.114), level_run(0.126)]]) == ["row_3t_n2"]


# ---------------------------------------------------------------
# sweep and records
# ---------------------------------------------------------------

def test_sizings_hold_each_point_once():
    attempt = table1.Attempt("attempt", "record", table1.cross_branch,
                             ({"pass_p": (0.15, 0.30), "clock": (0.70,)}, {"pass_p": (0.30, 0.50), "clock": (0.70,)}),
                             {"pass_p": 0.15, "clock_p": 0.70, "clock_n": 0.70})
    assert attempt.sizings() == [{"pass_p": width, "clock_p": 0.70, "clock_n": 0.70} for width in (0.15, 0.30, 0.50)]


def test_more_than_three_jobs_refused(corners):
    with pytest.raises(table1.StudyError, match="at most 3"):
        table1.sweep([], list(corners.values()), table1.BENCH.read_text(), jobs=4)


def test_record_without_marks_fails(tmp_path):
    record = tmp_path / "record.rst"
    shutil.copy(CASES / "study_record_no_marks.rst", record)
    with pytest.raises(table1.StudyError, match="no figure markers"):
        table1.replace_figures(record, "figures\n")


def test_record_figures_replace_the_old(tmp_path):
    record = tmp_path / "record.rst"
    record.write_text(f"Title\n=====\n\n{table1.MARK_START}\nold\n{table1.MARK_END}\n\nVerdict.\n")
    table1.replace_figures(record, f"{table1.MARK_START}\nnew\n{table1.MARK_END}\n")
    assert record.read_text() == f"Title\n=====\n\n{table1.MARK_START}\nnew\n{table1.MARK_END}\n\nVerdict.\n"


# ---------------------------------------------------------------
# runs in ngspice
# ---------------------------------------------------------------

STAND_IN = """\
.subckt lt_detff_1 D CLK Q VDD VSS
vn1  n1  0  {vdd}
vq   q   0  0
.ends lt_detff_1
"""


def test_run_without_n2_fails(corners, tmp_path):
    with pytest.raises(table1.StudyError):
        table1.run_point(STAND_IN, corners["tt_1p20V_25C"], 50, tmp_path / "run")


# The fixture is the printed output of
# signoff sim signoff/slices.toml table1 --corner tt_1p20V_25C --schematic
def test_library_schematic_matches_signoff(corners, tmp_path):
    first = (FIXTURES / "table1_tt_schematic.txt").read_text().splitlines()[0]
    printed = dict(re.findall(r"(\w+)=(-?[0-9.]+(?:e[-+]?[0-9]+)?)", first))
    assert all(level in printed for level in table1.LEVELS)

    result = table1.run_point(table1.LIBRARY_CELL.read_text(), corners["tt_1p20V_25C"], 50, tmp_path / "run")
    for level in table1.LEVELS:
        assert result.figures[level] == pytest.approx(float(printed[level]), abs=1e-3), level
    assert [result.rows[row] for row in table1.ROWS] == [1, 1, 0, 1, 1]
