# ---------------------------------------------------------------
# test_benches.py  measurement logic of the benches
# ---------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)", re.IGNORECASE)


# ---------------------------------------------------------------
# running a bench
# ---------------------------------------------------------------

@pytest.fixture(scope="session")
def ngspice():
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")
    return program


def pwl(points):
    """PWL source text from (time in ns, fraction of VDD) pairs."""
    return "pwl(" + "  ".join(f"{time:g}n {{{level:g}*vdd}}" for time, level in points) + ")"


PORTS = {
    "lt_detff_1":   "D CLK Q VDD VSS",
    "lt_detffr_1":  "D RESET_B CLK Q Q_N VDD VSS",
    "lt_detffk_1":  "D CLK Q Q_N VDD VSS",
    "lt_detffkr_1": "D RESET_B CLK Q Q_N VDD VSS",
}


def stand_in(waveforms, cell="lt_detff_1"):
    """A cell whose inner nodes and Q are ideal sources."""
    lines = [f".subckt {cell} {PORTS[cell]}"]
    for node, points in waveforms.items():
        lines.append(f"v{node}  {node}  0  {pwl(points)}")
    if "Q_N" in PORTS[cell]:
        lines.append("rq_n  q_n  0  1meg")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def run_bench(ngspice, folder, bench_text, cell_text):
    # The stand-in goes right under the title line, so a truncated bench
    # still receives it.
    title, _, body = bench_text.partition("\n")
    deck = folder / "deck.sp"
    deck.write_text(f"{title}\n{cell_text}{body}")

    # A .spiceinit in the run folder shadows any in the home folder.
    (folder / ".spiceinit").write_text("set num_threads=1\nset rndseed=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)

    # printed figures, numbers only
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match is None:
            continue
        try:
            figures[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            pass
    return result, figures


# ---------------------------------------------------------------
# table1
# ---------------------------------------------------------------

ROWS = ["row_1", "row_1t", "row_2t", "row_3t", "row_4t"]

# N1, N2 and Q of each row as printed in the paper, in units of VDD
PRINTED = {
    "n1": [1, 1, 1, 0, 0],
    "n2": [1, 1, 0, 0, 1],
    "q":  [0, 0, 0, 1, 1],
}


def row_levels(levels):
    """Hold one level through each 4 ns row, the first also through set-up."""
    points = [(0, levels[0])]
    for index, level in enumerate(levels):
        start = 4 + 4 * index
        points += [(start + 0.1, level), (start + 4, level)]
    return points


def table1_cell(changes=(), drop=()):
    levels = {node: list(values) for node, values in PRINTED.items()}
    for node, row, level in changes:
        levels[node][ROWS.index(row)] = level
    return stand_in({node: row_levels(values) for node, values in levels.items() if node not in drop})


def run_table1(ngspice, folder, cell_text):
    return run_bench(ngspice, folder, (BENCHES / "table1.sp").read_text(), cell_text)


def test_table1_printed_states_match_every_row(ngspice, tmp_path):
    _, figures = run_table1(ngspice, tmp_path, table1_cell())
    assert [figures.get(row) for row in ROWS] == [1, 1, 1, 1, 1]
    assert figures.get("q_rows") == 5


@pytest.mark.parametrize("node, row, level, matches", [
    ("n1", "row_1",  0.905, 1),
    ("n1", "row_1",  0.895, 0),
    ("n2", "row_3t", 0.095, 1),
    ("n2", "row_3t", 0.105, 0),
    ("q",  "row_4t", 0.905, 1),
    ("q",  "row_4t", 0.895, 0),
    ("q",  "row_1t", 0.095, 1),
    ("q",  "row_1t", 0.105, 0),
])
def test_table1_band_of_ten_percent(ngspice, tmp_path, node, row, level, matches):
    _, figures = run_table1(ngspice, tmp_path, table1_cell([(node, row, level)]))
    assert figures.get(row) == matches
    assert all(figures.get(other) == 1 for other in ROWS if other != row)


@pytest.mark.parametrize("node, row, level", [
    ("n1", "row_1",   1.05),
    ("n2", "row_1t",  1.05),
    ("n1", "row_3t", -0.05),
    ("n2", "row_3t", -0.05),
])
def test_table1_node_beyond_rail_matches(ngspice, tmp_path, node, row, level):
    _, figures = run_table1(ngspice, tmp_path, table1_cell([(node, row, level)]))
    assert figures.get(row) == 1


@pytest.mark.parametrize("levels", [[0, 1, 0, 0, 1], [1, 0, 1, 1, 1]])
def test_table1_q_rows_counts_matching_q(ngspice, tmp_path, levels):
    changes = [("q", row, level) for row, level in zip(ROWS, levels)]
    _, figures = run_table1(ngspice, tmp_path, table1_cell(changes))
    assert figures.get("q_rows") == 3
    expected = [int(level == printed) for level, printed in zip(levels, PRINTED["q"])]
    assert [figures.get(row) for row in ROWS] == expected


def test_table1_without_n1_fails(ngspice, tmp_path):
    result, figures = run_table1(ngspice, tmp_path, table1_cell(drop=["n1"]))
    assert result.returncode != 0 or not any(row in figures for row in ROWS)


# ---------------------------------------------------------------
# retention
# ---------------------------------------------------------------

# edge, frozen node, time of the clock edge (ns), rail of the frozen node
EDGES = [
    ("rise_up",   "n2", 10, 0),
    ("fall_down", "n1", 15, 1),
    ("fall_up",   "n1", 25, 0),
    ("rise_down", "n2", 30, 1),
]
EDGE_NAMES = [edge[0] for edge in EDGES]

Q_TOGGLING = [(0, 0), (10.1, 0), (10.2, 1), (15.1, 1), (15.2, 0),
              (25.1, 0), (25.2, 1), (30.1, 1), (30.2, 0)]
Q_STILL    = [(0, 0), (33.5, 0)]


def frozen_level(rail, move):
    """Level of a node moved toward the other rail by move % of VDD."""
    return rail + (move if rail == 0 else -move) / 100


# The bench prints the figures of lt_detffr_1 with a tag before the unit.
TAGS = {"lt_detff_1": "", "lt_detffr_1": "_detffr"}


def named(base, cell, unit="pct"):
    return f"{base}{TAGS[cell]}_{unit}"


def retention_cell(moves=None, q=Q_TOGGLING, drop=(), spikes=None, cell="lt_detff_1"):
    """Stand-in from (move as Q leaves its rail, move in the window) per edge.

    Every move is in % of VDD toward the other rail. The node holds its first
    value until Q has finished its swing and the second from 0.6 ns to 3.2 ns
    after the edge, which covers the measuring window of 1 ns to 3 ns. A spike
    (time after the edge in ns, move) is a 100 ps triangle on the second value.
    """
    moves = dict.fromkeys(EDGE_NAMES, (0, 2)) | (moves or {})
    spikes = spikes or {}
    waveforms = {"n1": [], "n2": []}
    for name, node, time, rail in EDGES:
        start, window = (frozen_level(rail, move) for move in moves[name])
        points = waveforms[node]
        points += [(points[-1][0] + 0.4 if points else 0, start), (time + 0.2, start), (time + 0.6, window)]
        if name in spikes:
            offset, move = spikes[name]
            peak = frozen_level(rail, move)
            points += [(time + offset - 0.05, window), (time + offset, peak), (time + offset + 0.05, window)]
        points.append((time + 3.2, window))
    waveforms["q"] = q
    return stand_in({node: points for node, points in waveforms.items() if node not in drop}, cell)


def both_cells(make):
    return lambda: make() + make(cell="lt_detffr_1")


def run_retention(ngspice, folder, *cells):
    """Run the retention bench; a cell left out gets a clean stand-in."""
    text = "".join(cells)
    for cell in TAGS:
        if f".subckt {cell} " not in text:
            text += retention_cell(cell=cell)
    return run_bench(ngspice, folder, (BENCHES / "retention.sp").read_text(), text)


CELLS = list(TAGS)


@pytest.mark.parametrize("cell", CELLS)
def test_retention_clean_run(ngspice, tmp_path, cell):
    _, figures = run_retention(ngspice, tmp_path, retention_cell(cell=cell))
    for name, _, _, _ in EDGES:
        assert figures.get(named(f"delay_{name}", cell, "ns")) == pytest.approx(0.165, abs=1e-4)
        assert figures.get(named(f"droop_{name}", cell)) == pytest.approx(2, abs=1e-4)
        assert figures.get(named(f"step_{name}", cell)) == pytest.approx(2, abs=1e-4)
    assert figures.get(named("droop", cell)) == pytest.approx(2, abs=1e-4)
    assert figures.get(named("droop_step", cell)) == pytest.approx(2, abs=1e-4)


# largest at each position, ascending and descending among them
ORDERS = [
    [8, 6, 4, 2],
    [4, 8, 2, 6],
    [6, 2, 8, 4],
    [2, 4, 6, 8],
]


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("droops", ORDERS)
def test_retention_droop_pct_is_largest(ngspice, tmp_path, droops, cell):
    moves = {name: (0, droop) for name, droop in zip(EDGE_NAMES, droops)}
    _, figures = run_retention(ngspice, tmp_path, retention_cell(moves, cell=cell))
    for name, droop in zip(EDGE_NAMES, droops):
        assert figures.get(named(f"droop_{name}", cell)) == pytest.approx(droop, abs=1e-4)
    assert figures.get(named("droop", cell)) == pytest.approx(max(droops), abs=1e-4)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("steps", ORDERS)
def test_retention_droop_step_pct_is_largest(ngspice, tmp_path, steps, cell):
    # Each node is beyond its rail as Q leaves, and stays beyond it by 2 %
    # in the window, so every droop reads 0 while the steps differ.
    moves = {name: (-step - 2, -2) for name, step in zip(EDGE_NAMES, steps)}
    _, figures = run_retention(ngspice, tmp_path, retention_cell(moves, cell=cell))
    for name, step in zip(EDGE_NAMES, steps):
        assert figures.get(named(f"step_{name}", cell)) == pytest.approx(step, abs=1e-4)
    assert figures.get(named("droop", cell)) == pytest.approx(0, abs=1e-4)
    assert figures.get(named("droop_step", cell)) == pytest.approx(max(steps), abs=1e-4)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("edge", EDGE_NAMES)
def test_retention_droop_just_past_ten_percent(ngspice, tmp_path, edge, cell):
    _, figures = run_retention(ngspice, tmp_path, retention_cell({edge: (0, 10.5)}, cell=cell))
    assert figures.get(named(f"droop_{edge}", cell)) == pytest.approx(10.5, abs=1e-4)
    assert figures.get(named("droop", cell)) == pytest.approx(10.5, abs=1e-4)
    assert figures[named("droop", cell)] > 10


@pytest.mark.parametrize("cell", CELLS)
def test_retention_droop_just_inside_ten_percent(ngspice, tmp_path, cell):
    _, figures = run_retention(ngspice, tmp_path, retention_cell({"fall_down": (0, 9.5)}, cell=cell))
    assert figures.get(named("droop", cell)) == pytest.approx(9.5, abs=1e-4)
    assert figures[named("droop", cell)] < 10


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("offset, counted", [(0.9, False), (1.1, True), (2.9, True), (3.1, False)])
@pytest.mark.parametrize("edge", EDGE_NAMES)
def test_retention_window_from_one_to_three_ns(ngspice, tmp_path, edge, offset, counted, cell):
    _, figures = run_retention(ngspice, tmp_path, retention_cell(spikes={edge: (offset, 20)}, cell=cell))
    assert figures.get(named(f"droop_{edge}", cell)) == pytest.approx(20 if counted else 2, abs=1e-4)


@pytest.mark.parametrize("cell", CELLS)
def test_retention_move_beyond_rail_counts_as_zero(ngspice, tmp_path, cell):
    moves = {name: (0, -beyond) for name, beyond in zip(EDGE_NAMES, [1, 3, 5, 7])}
    _, figures = run_retention(ngspice, tmp_path, retention_cell(moves, cell=cell))
    for name in EDGE_NAMES:
        assert figures.get(named(f"droop_{name}", cell)) == pytest.approx(0, abs=1e-4)
    assert figures.get(named("droop", cell)) == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("edge", EDGE_NAMES)
def test_retention_one_move_beyond_rail_leaves_the_others(ngspice, tmp_path, edge, cell):
    moves = {name: (0, 4) for name in EDGE_NAMES} | {edge: (0, -6)}
    _, figures = run_retention(ngspice, tmp_path, retention_cell(moves, cell=cell))
    assert figures.get(named(f"droop_{edge}", cell)) == pytest.approx(0, abs=1e-4)
    assert figures.get(named("droop", cell)) == pytest.approx(4, abs=1e-4)


@pytest.mark.parametrize("cell", CELLS)
def test_retention_without_q_toggle_fails(ngspice, tmp_path, cell):
    result, figures = run_retention(ngspice, tmp_path, retention_cell(q=Q_STILL, cell=cell))
    assert named("delay_rise_up", cell, "ns") not in figures
    assert result.returncode != 0 or named("droop", cell) not in figures


# The other cell's clean figures stay, so a failed measure of one cell
# never borrows a value of the other.
@pytest.mark.parametrize("cell, other", [CELLS, CELLS[::-1]])
def test_retention_without_n2_fails(ngspice, tmp_path, cell, other):
    result, figures = run_retention(ngspice, tmp_path, retention_cell(drop=["n2"], cell=cell))
    assert result.returncode != 0 or named("droop", cell) not in figures
    assert figures.get(named("droop", other)) == pytest.approx(2, abs=1e-4)


@pytest.mark.parametrize("first, second", [(8, 3), (3, 8)])
def test_retention_cells_keep_their_own_droop(ngspice, tmp_path, first, second):
    cells = [retention_cell({"fall_up": (0, move)}, cell=cell) for move, cell in zip((first, second), CELLS)]
    _, figures = run_retention(ngspice, tmp_path, *cells)
    assert figures.get("droop_pct") == pytest.approx(first, abs=1e-4)
    assert figures.get("droop_detffr_pct") == pytest.approx(second, abs=1e-4)


# ---------------------------------------------------------------
# garbled decks
# ---------------------------------------------------------------

# Cut halfway, both decks lose their print lines in the middle of the
# measures. ngspice still runs what is left and exits 0, so the failure
# shows as missing figures.
@pytest.mark.parametrize("bench, cell, reported", [
    ("table1.sp",    table1_cell,    ROWS + ["q_rows"]),
    ("retention.sp", both_cells(retention_cell), ["droop_pct", "droop_step_pct",
                                                  "droop_detffr_pct", "droop_step_detffr_pct"]),
    ("keep.sp",      lambda: keep_cell("lt_detffk_1") + keep_cell("lt_detffkr_1"),
                     ["held_detffk", "held_detffkr"]),
    ("chain.sp",     lambda: chain_cell("lt_detffk_1") + chain_cell("lt_detffkr_1"),
                     ["captured_detffk", "captured_detffkr"]),
])
def test_truncated_bench_fails(ngspice, tmp_path, bench, cell, reported):
    text = (BENCHES / bench).read_text()
    result, figures = run_bench(ngspice, tmp_path, text[: len(text) // 2], cell())
    assert result.returncode != 0 or not any(name in figures for name in reported)


# ---------------------------------------------------------------
# retention: frozen-node steps when D changes between edges
# ---------------------------------------------------------------

# case, frozen node, transparent node, time of the D change (ns),
# rail of the frozen node
D_CHANGES = [
    ("low_0",  "n1", "n2",  8.5, 1),
    ("high_1", "n2", "n1", 13.5, 0),
    ("high_0", "n2", "n1", 23.5, 1),
    ("low_1",  "n1", "n2", 28.5, 0),
]
D_CASES = [case[0] for case in D_CHANGES]

# Levels of an ideal cell through the bench, as (time in ns, level).
# N1 follows !D while CLK is high and N2 while CLK is low, Q takes D
# at every edge.
N1_IDEAL = [(0, 1), (10.1, 1), (10.2, 0), (13.6, 0), (13.7, 1), (23.6, 1), (23.7, 0), (30.1, 0), (30.2, 1)]
N2_IDEAL = [(0, 1), (8.6, 1), (8.7, 0), (15.1, 0), (15.2, 1), (25.1, 1), (25.2, 0), (28.6, 0), (28.7, 1)]


def d_change_cell(steps=None, still=(), drop=(), spikes=None, cell="lt_detff_1"):
    """Ideal cell with a step of the frozen node at each D change.

    A step is in % of VDD toward the other rail and lasts until the next
    edge. A case in still leaves its transparent node where it was. A spike
    (time after the D change in ns, move) is a 100 ps triangle on top of
    the step.
    """
    steps = dict.fromkeys(D_CASES, 2) | (steps or {})
    spikes = spikes or {}
    levels = {"n1": list(N1_IDEAL), "n2": list(N2_IDEAL)}

    for name, frozen, transparent, time, rail in D_CHANGES:
        if name in still:
            levels[transparent] = [(at, level) for at, level in levels[transparent]
                                   if not time < at < time + 1.5]
            levels[transparent].append((time + 1.45, rail))
        sign = 1 if rail == 0 else -1
        moved = rail + sign * steps[name] / 100
        points = [(time + 0.05, rail), (time + 0.15, moved)]
        if name in spikes:
            offset, move = spikes[name]
            peak = rail + sign * move / 100
            points += [(time + offset - 0.05, moved), (time + offset, peak), (time + offset + 0.05, moved)]
        points += [(time + 1.45, moved), (time + 1.5, rail)]
        levels[frozen] = [(at, level) for at, level in levels[frozen] if not time < at < time + 1.5] + points

    waveforms = {node: sorted(points) for node, points in levels.items()}
    waveforms["q"] = Q_TOGGLING
    return stand_in({node: points for node, points in waveforms.items() if node not in drop}, cell)


@pytest.mark.parametrize("cell", CELLS)
def test_droop_d_clean_run(ngspice, tmp_path, cell):
    _, figures = run_retention(ngspice, tmp_path, d_change_cell(cell=cell))
    for name in D_CASES:
        assert figures.get(named(f"step_d_{name}", cell)) == pytest.approx(2, abs=1e-4)
    assert figures.get(named("droop_d", cell)) == pytest.approx(2, abs=1e-4)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("steps", ORDERS)
def test_droop_d_is_largest(ngspice, tmp_path, steps, cell):
    _, figures = run_retention(ngspice, tmp_path, d_change_cell(dict(zip(D_CASES, steps)), cell=cell))
    for name, step in zip(D_CASES, steps):
        assert figures.get(named(f"step_d_{name}", cell)) == pytest.approx(step, abs=1e-4)
    assert figures.get(named("droop_d", cell)) == pytest.approx(max(steps), abs=1e-4)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("case", D_CASES)
def test_droop_d_just_past_ten_percent(ngspice, tmp_path, case, cell):
    _, figures = run_retention(ngspice, tmp_path, d_change_cell({case: 10.5}, cell=cell))
    assert figures.get(named("droop_d", cell)) == pytest.approx(10.5, abs=1e-4)
    assert figures[named("droop_d", cell)] > 10


@pytest.mark.parametrize("cell", CELLS)
def test_droop_d_just_inside_ten_percent(ngspice, tmp_path, cell):
    _, figures = run_retention(ngspice, tmp_path, d_change_cell({"high_0": 9.5}, cell=cell))
    assert figures.get(named("droop_d", cell)) == pytest.approx(9.5, abs=1e-4)
    assert figures[named("droop_d", cell)] < 10


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("offset, counted", [(0.3, True), (1.3, True), (1.45, False)])
@pytest.mark.parametrize("case", D_CASES)
def test_droop_d_spike_inside_the_window(ngspice, tmp_path, case, offset, counted, cell):
    # The window ends 100 ps before the next edge; a spike centred at
    # 1.45 ns rises from 1.4 ns on and reaches only 2 % by 1.4 ns.
    _, figures = run_retention(ngspice, tmp_path, d_change_cell(spikes={case: (offset, 20)}, cell=cell))
    assert figures.get(named(f"step_d_{case}", cell)) == pytest.approx(20 if counted else 2, abs=1e-4)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("case", D_CASES)
def test_droop_d_move_beyond_own_rail_counts_as_zero(ngspice, tmp_path, case, cell):
    steps = {case: -5} | {other: 3 for other in D_CASES if other != case}
    _, figures = run_retention(ngspice, tmp_path, d_change_cell(steps, cell=cell))
    assert figures.get(named(f"step_d_{case}", cell)) == pytest.approx(0, abs=1e-4)
    assert figures.get(named("droop_d", cell)) == pytest.approx(3, abs=1e-4)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("case", D_CASES)
def test_droop_d_without_the_d_change_gives_no_figure(ngspice, tmp_path, case, cell):
    result, figures = run_retention(ngspice, tmp_path, d_change_cell(still=[case], cell=cell))
    assert result.returncode != 0 or named("droop_d", cell) not in figures


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("node", ["n1", "n2"])
def test_droop_d_without_a_probe_fails(ngspice, tmp_path, node, cell):
    result, figures = run_retention(ngspice, tmp_path, d_change_cell(drop=[node], cell=cell))
    assert result.returncode != 0 or named("droop_d", cell) not in figures


@pytest.mark.parametrize("first, second", [(7, 4), (4, 7)])
def test_droop_d_cells_keep_their_own_steps(ngspice, tmp_path, first, second):
    cells = [d_change_cell({"low_1": step}, cell=cell) for step, cell in zip((first, second), CELLS)]
    _, figures = run_retention(ngspice, tmp_path, *cells)
    assert figures.get("droop_d_pct") == pytest.approx(first, abs=1e-4)
    assert figures.get("droop_d_detffr_pct") == pytest.approx(second, abs=1e-4)


def test_droop_d_of_a_truncated_bench_fails(ngspice, tmp_path):
    text = (BENCHES / "retention.sp").read_text()
    cut = text.index("let droop_d{$tag}_pct")
    result, figures = run_bench(ngspice, tmp_path, text[:cut], both_cells(d_change_cell)())
    assert result.returncode != 0 or not {"droop_d_pct", "droop_d_detffr_pct"} & set(figures)


# ---------------------------------------------------------------
# clkdrv: delays and duty-cycle distortion
# ---------------------------------------------------------------

CLKDRV = BENCHES / "clkdrv.sp"
PERIODS = 4


def clkdrv_timing():
    """Period, input ramp and first rising 50 % point of A, in ns."""
    text = CLKDRV.read_text()
    values = {}
    for name in ("period", "slew"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.]+)([pn])\s*$", text, re.MULTILINE)
        values[name] = float(match.group(1)) * (1e-3 if match.group(2) == "p" else 1)
    ramp = values["slew"] / 0.6
    return values["period"], ramp, 1 + ramp / 2


def clkdrv_cell(rise_ps=140, fall_ps=150, others_ps=None, skip=()):
    """lt_clkdrv_4 whose X is an ideal source, 50 ps edges at the given delays.

    others_ps gives the delay of every period but the third, which the bench
    reads. An edge in skip ("rise" or "fall") is left out of every period.
    """
    period, _, first = clkdrv_timing()
    others = others_ps or (rise_ps, fall_ps)
    points = [(0, 0)]
    for index in range(PERIODS):
        rise, fall = (rise_ps, fall_ps) if index == 2 else others
        start = first + index * period
        level = points[-1][1]
        for edge, at, target in (("rise", start + rise / 1000, 1), ("fall", start + period / 2 + fall / 1000, 0)):
            if edge in skip:
                continue
            points += [(at - 0.025, level), (at + 0.025, target)]
            level = target
    lines = [".subckt lt_clkdrv_4 A X VDD VSS", f"vx  x  0  {pwl(points)}", ".ends lt_clkdrv_4"]
    return "\n".join(lines) + "\n"


def run_clkdrv(ngspice, folder, cell_text):
    return run_bench(ngspice, folder, CLKDRV.read_text(), cell_text)


@pytest.mark.parametrize("rise, fall", [(140, 150), (150, 140), (120, 120)])
def test_clkdrv_delays_and_dcd(ngspice, tmp_path, rise, fall):
    period, _, _ = clkdrv_timing()
    _, figures = run_clkdrv(ngspice, tmp_path, clkdrv_cell(rise, fall))
    assert figures.get("delay_rise_ps") == pytest.approx(rise, abs=0.01)
    assert figures.get("delay_fall_ps") == pytest.approx(fall, abs=0.01)
    assert figures.get("dcd_ps") == pytest.approx(fall - rise, abs=0.01)
    assert figures.get("dcd_pct") == pytest.approx(100 * (fall - rise) / (period * 1000), abs=1e-4)


def test_clkdrv_reads_the_third_period(ngspice, tmp_path):
    _, figures = run_clkdrv(ngspice, tmp_path, clkdrv_cell(140, 150, others_ps=(300, 100)))
    assert figures.get("delay_rise_ps") == pytest.approx(140, abs=0.01)
    assert figures.get("dcd_ps") == pytest.approx(10, abs=0.01)


@pytest.mark.parametrize("rise, fall", [(990, 150), (150, 990)])
def test_clkdrv_edge_within_half_a_period_counts(ngspice, tmp_path, rise, fall):
    _, figures = run_clkdrv(ngspice, tmp_path, clkdrv_cell(rise, fall, others_ps=(rise, fall)))
    assert figures.get("dcd_ps") == pytest.approx(fall - rise, abs=0.01)


@pytest.mark.parametrize("rise, fall", [(1010, 150), (150, 1010)])
def test_clkdrv_edge_later_than_half_a_period_fails(ngspice, tmp_path, rise, fall):
    result, figures = run_clkdrv(ngspice, tmp_path, clkdrv_cell(rise, fall, others_ps=(rise, fall)))
    assert result.returncode != 0 or "dcd_ps" not in figures


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_clkdrv_missing_output_edge_fails(ngspice, tmp_path, edge):
    result, figures = run_clkdrv(ngspice, tmp_path, clkdrv_cell(skip=[edge]))
    assert result.returncode != 0 or "dcd_ps" not in figures


def test_clkdrv_of_a_truncated_bench_fails(ngspice, tmp_path):
    text = CLKDRV.read_text()
    result, figures = run_bench(ngspice, tmp_path, text[: text.index("let dcd_ps")], clkdrv_cell())
    assert result.returncode != 0 or "dcd_ps" not in figures


# ---------------------------------------------------------------
# static flip-flops: a sampling stand-in
# ---------------------------------------------------------------

STATIC = ["lt_detffk_1", "lt_detffkr_1"]


def ns(time):
    return f"{time:.6f}".rstrip("0").rstrip(".") + "n"


def control(windows):
    """PWL text of a sampling control from (start, end, level) windows in ns.

    The control starts at 1, so the operating point sets every held node,
    and drops after 10 ps. Each window ramps in 10 ps.
    """
    points = ["0 1", "0.01n 0"]
    for start, end, level in sorted(windows):
        points += [f"{ns(start)} 0", f"{ns(start + 0.01)} {{{level}}}",
                   f"{ns(end)} {{{level}}}", f"{ns(end + 0.01)} 0"]
    return "pwl(" + "  ".join(points) + ")"


def sampling_cell(cell, edges, sampled=None, delays=None, transparent=(), moves=(), drop=()):
    """An ideal DET whose Q takes D at the given clock edges (ns).

    D is sampled from 20 to 120 ps after an edge and passed on from the
    edge's delay (200 ps unless given) for 100 ps. Q crosses half VDD
    about 12 ps after the pass opens. sampled gives an edge's control level
    as a parameter expression, so "0" skips the edge and "stop_level" takes
    it in one keep run only. A transparent edge passes D straight to Q for
    1 ns. A move is (node, stored value, points, scale): while Q holds that
    value, the node leaves its rail toward the other one by the points' %
    of VDD (time in ns), times the scale expression.
    """
    sampled = sampled or {}
    delays = delays or {}
    take, passing = [], []
    for edge in edges:
        level = sampled.get(edge, "1")
        if edge in transparent:
            take.append((edge, edge + 1, level))
            passing.append((edge, edge + 1, level))
            continue
        delay = delays.get(edge, 0.2)
        take.append((edge + 0.02, edge + 0.12, level))
        passing.append((edge + delay, edge + delay + 0.1, level))

    # Each stage is a 1 pF node charged through 10 ohm while its control
    # is high. A switch element in its place rang at the long steps of
    # the benches and left the node halfway.
    lines = [f".subckt {cell} {PORTS[cell]}",
             f"vtake  take  0  {control(take)}",
             f"vpass  pass  0  {control(passing)}",
             "btake  0  held  i = 0.1*v(take)*(v(d) - v(held))",
             "cheld  held  0  1p",
             "bpass  0  s  i = 0.1*v(pass)*(v(held) - v(s))",
             "cs     s     0  1p"]

    # moves in volts, summed per node and stored value
    sums = {}
    for index, (node, stored, points, scale) in enumerate(moves):
        text = "  ".join(f"{ns(time)} {{{move / 100:g}*vdd*{scale}}}" for time, move in points)
        lines.append(f"vmove{index}  move{index}  0  pwl({text})")
        sums.setdefault((node, stored), []).append(f"v(move{index})")
    total = {key: " + ".join(sums.get(key, ["0"])) for key in
             [(node, stored) for node in ("q", "q_n") for stored in (0, 1)]}

    high = "u(v(s) - 0.5*v(vdd))"
    if "q" not in drop:
        lines.append(f"bq   q    0  v = v(vdd)*{high} - {high}*({total['q', 1]})"
                     f" + (1 - {high})*({total['q', 0]})")
    if "q_n" not in drop:
        lines.append(f"bqn  q_n  0  v = v(vdd)*(1 - {high}) + {high}*({total['q_n', 1]})"
                     f" - (1 - {high})*({total['q_n', 0]})")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


# Q of the stand-in crosses half VDD this long after its pass opens
CROSSING_PS = 12


def spike(at, move, width=0.1):
    """A triangle of move % of VDD, width in ns, centred at at ns."""
    return [(at - width / 2, 0), (at, move), (at + width / 2, 0)]


# ---------------------------------------------------------------
# keep: Q and Q_N through a 1 ms clock stop
# ---------------------------------------------------------------

KEEP_EDGES = [2, 6]
KEEP_TAGS = {"lt_detffk_1": "_detffk", "lt_detffkr_1": "_detffkr"}
RUN_SCALE = {"high": "stop_level", "low": "(1-stop_level)"}
KEEP_CASES = [(run, stored) for run in RUN_SCALE for stored in (1, 0)]

# in the stop window, just inside its ends, and just outside them (ns)
STOP_START, STOP_MIDDLE, STOP_END = 8.1, 504000, 1007999.9
BEFORE_STOP, AFTER_STOP = 7.9, 1008000.5


def keep_cell(cell="lt_detffk_1", moves=None, sampled=None, drop=()):
    """Sampling stand-in with moves keyed by (run, stored value, node)."""
    listed = [(node, stored, points, RUN_SCALE[run]) for (run, stored, node), points in (moves or {}).items()]
    return sampling_cell(cell, KEEP_EDGES, sampled=sampled, moves=listed, drop=drop)


def run_keep(ngspice, folder, *cells, text=None):
    """Run the keep bench; a cell left out gets a clean stand-in."""
    cell_text = "".join(cells)
    for cell in STATIC:
        if f".subckt {cell} " not in cell_text:
            cell_text += keep_cell(cell)
    return run_bench(ngspice, folder, text or (BENCHES / "keep.sp").read_text(), cell_text)


def case_name(base, run, stored, cell, unit=None):
    return f"{base}_{run}_{stored}{KEEP_TAGS[cell]}" + (f"_{unit}" if unit else "")


@pytest.mark.parametrize("cell", STATIC)
def test_keep_clean_run(ngspice, tmp_path, cell):
    _, figures = run_keep(ngspice, tmp_path, keep_cell(cell))
    assert figures.get("held_detffk") == 4
    assert figures.get("held_detffkr") == 4
    for run, stored in KEEP_CASES:
        assert figures.get(case_name("held", run, stored, cell)) == 1
        assert figures.get(case_name("excursion", run, stored, cell, "pct")) == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("cell", STATIC)
@pytest.mark.parametrize("run, stored", KEEP_CASES)
@pytest.mark.parametrize("node", ["q", "q_n"])
@pytest.mark.parametrize("at", [STOP_START, STOP_MIDDLE, STOP_END])
def test_keep_just_past_ten_percent_drops_the_case(ngspice, tmp_path, cell, run, stored, node, at):
    _, figures = run_keep(ngspice, tmp_path, keep_cell(cell, {(run, stored, node): spike(at, 10.5)}))
    assert figures.get(case_name("excursion", run, stored, cell, "pct")) == pytest.approx(10.5, abs=1e-3)
    assert figures.get(case_name("held", run, stored, cell)) == 0
    others = [case for case in KEEP_CASES if case != (run, stored)]
    assert all(figures.get(case_name("held", *case, cell)) == 1 for case in others)
    assert figures.get(f"held{KEEP_TAGS[cell]}") == 3
    other = STATIC[1 - STATIC.index(cell)]
    assert figures.get(f"held{KEEP_TAGS[other]}") == 4


@pytest.mark.parametrize("cell", STATIC)
@pytest.mark.parametrize("run, stored", KEEP_CASES)
@pytest.mark.parametrize("node", ["q", "q_n"])
def test_keep_just_inside_ten_percent_holds(ngspice, tmp_path, cell, run, stored, node):
    _, figures = run_keep(ngspice, tmp_path, keep_cell(cell, {(run, stored, node): spike(STOP_MIDDLE, 9.5)}))
    assert figures.get(case_name("excursion", run, stored, cell, "pct")) == pytest.approx(9.5, abs=1e-3)
    assert figures.get(f"held{KEEP_TAGS[cell]}") == 4


@pytest.mark.parametrize("cell", STATIC)
@pytest.mark.parametrize("at", [BEFORE_STOP, AFTER_STOP])
def test_keep_move_outside_the_stop_window_is_not_counted(ngspice, tmp_path, cell, at):
    moves = {case + (node,): spike(at, 20) for case in KEEP_CASES for node in ("q", "q_n")}
    _, figures = run_keep(ngspice, tmp_path, keep_cell(cell, moves))
    for run, stored in KEEP_CASES:
        assert figures.get(case_name("excursion", run, stored, cell, "pct")) == pytest.approx(0, abs=1e-3)
    assert figures.get(f"held{KEEP_TAGS[cell]}") == 4


@pytest.mark.parametrize("cell", STATIC)
@pytest.mark.parametrize("run, stored", KEEP_CASES)
@pytest.mark.parametrize("q_move, q_n_move", [(3, 7), (7, 3), (12, 4), (4, 12)])
def test_keep_excursion_is_the_larger_of_q_and_q_n(ngspice, tmp_path, cell, run, stored, q_move, q_n_move):
    moves = {(run, stored, "q"): spike(STOP_MIDDLE, q_move),
             (run, stored, "q_n"): spike(STOP_MIDDLE + 1000, q_n_move)}
    _, figures = run_keep(ngspice, tmp_path, keep_cell(cell, moves))
    worst = max(q_move, q_n_move)
    assert figures.get(case_name("excursion", run, stored, cell, "pct")) == pytest.approx(worst, abs=1e-3)
    assert figures.get(f"held{KEEP_TAGS[cell]}") == (4 if worst <= 10 else 3)


@pytest.mark.parametrize("cell", STATIC)
@pytest.mark.parametrize("first, second", [(4, 8), (8, 4)])
def test_keep_excursion_is_the_largest_over_the_stop(ngspice, tmp_path, cell, first, second):
    moves = {("high", 1, "q"): spike(STOP_START, first) + spike(STOP_END, second)}
    _, figures = run_keep(ngspice, tmp_path, keep_cell(cell, moves))
    assert figures.get(case_name("excursion", "high", 1, cell, "pct")) == pytest.approx(max(first, second), abs=1e-3)


# Every node but one stays beyond its own rail through the whole stop.
@pytest.mark.parametrize("cell", STATIC)
def test_keep_move_beyond_the_rail_counts_as_zero(ngspice, tmp_path, cell):
    beyond = [(7.5, 0), (7.6, -6), (1009000, -6)]
    moves = {case + (node,): beyond for case in KEEP_CASES for node in ("q", "q_n")}
    moves[("low", 0, "q")] = spike(STOP_MIDDLE, 3)
    _, figures = run_keep(ngspice, tmp_path, keep_cell(cell, moves))
    for run, stored in KEEP_CASES:
        expected = 3 if (run, stored) == ("low", 0) else 0
        assert figures.get(case_name("excursion", run, stored, cell, "pct")) == pytest.approx(expected, abs=1e-3)
    assert figures.get(f"held{KEEP_TAGS[cell]}") == 4


# A cell that never takes the stored value at the last edge gives no held
# figure, in either run, and the other cell keeps its own.
@pytest.mark.parametrize("cell", STATIC)
@pytest.mark.parametrize("sampled", ["0", "stop_level", "(1-stop_level)"])
def test_keep_without_capture_gives_no_figure(ngspice, tmp_path, cell, sampled):
    result, figures = run_keep(ngspice, tmp_path, keep_cell(cell, sampled={KEEP_EDGES[-1]: sampled}))
    assert result.returncode != 0 or f"held{KEEP_TAGS[cell]}" not in figures
    other = STATIC[1 - STATIC.index(cell)]
    assert figures.get(f"held{KEEP_TAGS[other]}") == 4


# In one case Q is lifted to the stored value from 2.3 ns on, so it
# already shows that value at the last edge and holds it through the
# stop, and only the missing crossing tells. The lift ends at 7 ns, so
# the other instance, which holds the opposite value then, still
# crosses before the stop.
@pytest.mark.parametrize("cell", STATIC)
@pytest.mark.parametrize("run, stored", KEEP_CASES)
def test_keep_q_at_the_stored_value_before_the_last_edge_gives_no_figure(ngspice, tmp_path, cell, run, stored):
    early = [(2.3, 0), (2.31, 100), (7, 100), (7.01, 0)]
    result, figures = run_keep(ngspice, tmp_path, keep_cell(cell, {(run, 1 - stored, "q"): early}))
    assert result.returncode != 0 or f"held{KEEP_TAGS[cell]}" not in figures
    assert case_name("held", run, 1 - stored, cell) in figures
    other = STATIC[1 - STATIC.index(cell)]
    assert figures.get(f"held{KEEP_TAGS[other]}") == 4


@pytest.mark.parametrize("cell", STATIC)
def test_keep_with_q_that_never_moves_gives_no_figure(ngspice, tmp_path, cell):
    still = stand_in({"q": [(0, 1), (1010000, 1)]}, cell)
    result, figures = run_keep(ngspice, tmp_path, still)
    assert result.returncode != 0 or f"held{KEEP_TAGS[cell]}" not in figures


@pytest.mark.parametrize("cell", STATIC)
@pytest.mark.parametrize("node", ["q", "q_n"])
def test_keep_without_a_driven_output_fails(ngspice, tmp_path, cell, node):
    result, figures = run_keep(ngspice, tmp_path, keep_cell(cell, drop=[node]))
    assert result.returncode != 0 or figures.get(f"held{KEEP_TAGS[cell]}", 0) < 4


def test_keep_of_a_truncated_bench_fails(ngspice, tmp_path):
    text = (BENCHES / "keep.sp").read_text()
    result, figures = run_keep(ngspice, tmp_path, text=text[: text.index("* cases held of each cell")])
    assert result.returncode != 0 or not {"held_detffk", "held_detffkr"} & set(figures)


# ---------------------------------------------------------------
# chain: the second stage takes the old value
# ---------------------------------------------------------------

CHAIN_EDGES = [4 * index for index in range(1, 11)]
JUDGED = list(range(3, 11))
RISING = [edge for edge in JUDGED if edge % 2]
FALLING = [edge for edge in JUDGED if not edge % 2]


def chain_cell(cell="lt_detffk_1", moves=None, **options):
    """Sampling stand-in with moves keyed by (stored value, node)."""
    listed = [(node, stored, points, "1") for (stored, node), points in (moves or {}).items()]
    return sampling_cell(cell, CHAIN_EDGES, moves=listed, **options)


def run_chain(ngspice, folder, *cells, text=None):
    """Run the chain bench; a cell left out gets a clean stand-in."""
    cell_text = "".join(cells)
    for cell in STATIC:
        if f".subckt {cell} " not in cell_text:
            cell_text += chain_cell(cell)
    return run_bench(ngspice, folder, text or (BENCHES / "chain.sp").read_text(), cell_text)


def edge_at(index):
    return 4 * index


@pytest.mark.parametrize("cell", STATIC)
def test_chain_clean_run(ngspice, tmp_path, cell):
    _, figures = run_chain(ngspice, tmp_path, chain_cell(cell))
    tag = KEEP_TAGS[cell]
    assert figures.get(f"captured{tag}") == 8
    assert all(figures.get(f"old_{index}{tag}") == 1 for index in JUDGED)
    # 200 ps delay, less the clock ramp's 100 ps to half VDD
    assert figures.get(f"hold_rise{tag}_ps") == pytest.approx(100 + CROSSING_PS, abs=2)
    assert figures.get(f"hold_fall{tag}_ps") == pytest.approx(100 + CROSSING_PS, abs=2)


# The stand-in passes D straight to Q for 1 ns after that edge, in both
# stages, so the first stage still takes its new value and the second
# one takes it too.
@pytest.mark.parametrize("cell", STATIC)
@pytest.mark.parametrize("index", JUDGED)
def test_chain_new_value_at_one_edge_drops_it(ngspice, tmp_path, cell, index):
    _, figures = run_chain(ngspice, tmp_path, chain_cell(cell, transparent=[edge_at(index)]))
    tag = KEEP_TAGS[cell]
    assert figures.get(f"old_{index}{tag}") == 0
    assert all(figures.get(f"old_{other}{tag}") == 1 for other in JUDGED if other != index)
    assert figures.get(f"captured{tag}") == 7
    other = STATIC[1 - STATIC.index(cell)]
    assert figures.get(f"captured{KEEP_TAGS[other]}") == 8


# The second Q holds the value of the edge before, so a move keyed by that
# value leaves the first Q alone.
@pytest.mark.parametrize("cell", STATIC)
@pytest.mark.parametrize("index", [5, 8])
@pytest.mark.parametrize("offset, move, counted", [
    (2.05, 10.5, False),
    (2.05, 9.5, True),
    (3.85, 10.5, False),
    (3.85, 9.5, True),
    (1.9, 40, True),
    (3.95, 40, True),
])
def test_chain_second_q_band_of_ten_percent(ngspice, tmp_path, cell, index, offset, move, counted):
    moves = {((index - 1) % 2, "q"): spike(edge_at(index) + offset, move)}
    _, figures = run_chain(ngspice, tmp_path, chain_cell(cell, moves))
    tag = KEEP_TAGS[cell]
    assert figures.get(f"old_{index}{tag}") == int(counted)
    assert figures.get(f"captured{tag}") == (8 if counted else 7)


# smallest at each position, ascending and descending among them
HOLD_ORDERS = [
    [0.3, 0.5, 0.7, 0.9],
    [0.7, 0.3, 0.9, 0.5],
    [0.5, 0.9, 0.3, 0.7],
    [0.9, 0.7, 0.5, 0.3],
]


@pytest.mark.parametrize("cell", STATIC)
@pytest.mark.parametrize("order", HOLD_ORDERS)
def test_chain_hold_is_the_least_at_each_clock_edge(ngspice, tmp_path, cell, order):
    delays = {edge_at(index): delay for index, delay in zip(RISING, order)}
    delays |= {edge_at(index): delay + 0.2 for index, delay in zip(FALLING, order[::-1])}
    _, figures = run_chain(ngspice, tmp_path, chain_cell(cell, delays=delays))
    tag = KEEP_TAGS[cell]
    assert figures.get(f"hold_rise{tag}_ps") == pytest.approx(300 - 100 + CROSSING_PS, abs=2)
    assert figures.get(f"hold_fall{tag}_ps") == pytest.approx(500 - 100 + CROSSING_PS, abs=2)
    assert figures.get(f"captured{tag}") == 8


@pytest.mark.parametrize("cell", STATIC)
@pytest.mark.parametrize("index", [3, 4, 10])
def test_chain_first_stage_that_does_not_toggle_gives_no_figure(ngspice, tmp_path, cell, index):
    result, figures = run_chain(ngspice, tmp_path, chain_cell(cell, sampled={edge_at(index): "0"}))
    tag = KEEP_TAGS[cell]
    assert result.returncode != 0 or f"captured{tag}" not in figures
    other = STATIC[1 - STATIC.index(cell)]
    assert figures.get(f"captured{KEEP_TAGS[other]}") == 8


@pytest.mark.parametrize("cell", STATIC)
def test_chain_without_a_driven_q_fails(ngspice, tmp_path, cell):
    result, figures = run_chain(ngspice, tmp_path, chain_cell(cell, drop=["q"]))
    assert result.returncode != 0 or f"captured{KEEP_TAGS[cell]}" not in figures


@pytest.mark.parametrize("first, second", [(5, 8), (8, 5)])
def test_chain_cells_keep_their_own_edges(ngspice, tmp_path, first, second):
    cells = [chain_cell(cell, transparent=[edge_at(index)]) for index, cell in zip((first, second), STATIC)]
    _, figures = run_chain(ngspice, tmp_path, *cells)
    assert figures.get(f"old_{first}_detffk") == 0
    assert figures.get(f"old_{second}_detffk") == 1
    assert figures.get(f"old_{second}_detffkr") == 0
    assert figures.get(f"old_{first}_detffkr") == 1


def test_chain_of_a_truncated_bench_fails(ngspice, tmp_path):
    text = (BENCHES / "chain.sp").read_text()
    result, figures = run_chain(ngspice, tmp_path, text=text[: text.index("  * edges that took the old value")])
    assert result.returncode != 0 or not {"captured_detffk", "captured_detffkr"} & set(figures)
