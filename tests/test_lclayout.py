# ---------------------------------------------------------------
# test_lclayout.py  lclayout attempt on lt_detff_1
# ---------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

import klayout.db as kdb
import pytest

from tally import frame as slice_frame
from tally import tech

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL = "lt_detff_1"

ROUTE_ITERATIONS = 30
LCLAYOUT_TIMEOUT = 240
DRC_TIMEOUT = 300

DEVICE_CARD = re.compile(r"^X(M\S*)(\s+\S+\s+\S+\s+\S+\s+\S+\s+)sg13_lv_([np])mos\b", re.IGNORECASE)


class AttemptError(Exception):
    pass


# ---------------------------------------------------------------
# lclayout run
# ---------------------------------------------------------------

def lclayout_executable():
    local = pathlib.Path(sys.executable).parent / "lclayout"
    if local.exists():
        return str(local)
    found = shutil.which("lclayout")
    if not found:
        raise AttemptError("lclayout is not installed")
    return found


def adapt_netlist(source, target):
    # lclayout reads only M cards and takes the channel type from the first
    # letter of the model name, so the kit's subcircuit devices are rewritten.
    lines = []
    devices = 0
    for line in pathlib.Path(source).read_text().splitlines():
        line, count = DEVICE_CARD.subn(lambda match: f"{match[1]}{match[2]}{match[3].lower()}mos", line)
        devices += count
        lines.append(line)
    if devices == 0:
        raise AttemptError(f"{source}: no sg13_lv device cards")
    pathlib.Path(target).write_text("\n".join(lines) + "\n")
    return devices


def run_lclayout(netlist, tech_file, output_dir, log):
    environment = dict(os.environ, PYTHONHASHSEED="1")
    command = [
        lclayout_executable(),
        "--cell", CELL,
        "--netlist", str(netlist),
        "--tech", str(tech_file),
        "--output-dir", str(output_dir),
        "--route-max-iter", str(ROUTE_ITERATIONS),
        "--place-max-candidates", "1",
        "--log", str(log),
    ]
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True,
                                timeout=LCLAYOUT_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise AttemptError(f"lclayout did not finish in {LCLAYOUT_TIMEOUT} s")

    gds = pathlib.Path(output_dir) / f"{CELL}.gds"
    if result.returncode != 0 or not gds.exists():
        text = pathlib.Path(log).read_text() if pathlib.Path(log).exists() else ""
        errors = [line for line in (text + result.stderr).splitlines()
                  if "ERROR" in line or "Error" in line or "Exception" in line]
        last = errors[-1].strip() if errors else f"exit {result.returncode}"
        raise AttemptError(f"lclayout wrote no GDS: {last}")
    return gds


# ---------------------------------------------------------------
# frame and DRC checks
# ---------------------------------------------------------------

def frame_errors(gds, frame, cell_name):
    gds = pathlib.Path(gds)
    if not gds.exists():
        raise AttemptError(f"{gds}: no GDS")
    layers = tech.layer_numbers(tech.read_layers(slice_frame.kit_root()))
    entry = slice_frame.cell(frame, cell_name)
    geometry = frame["frame"]

    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell_name)
    if top is None:
        return [f"no cell {cell_name}"]
    to_dbu = lambda value: round(value / layout.dbu)
    errors = []

    # boundary
    width = to_dbu(entry["sites"] * geometry["site_width"])
    height = to_dbu(geometry["height"])
    boundary = kdb.Region(top.begin_shapes_rec(layout.layer(*layers["prboundary"])))
    if boundary.bbox() != kdb.Box(0, 0, width, height):
        errors.append(f"boundary {boundary.bbox()} is not 0,0;{width},{height}")

    # signal pins
    pin_shapes = kdb.Region(top.begin_shapes_rec(layout.layer(*layers["metal2_pin"])))
    labels = {}
    for shape in top.shapes(layout.layer(*layers["metal2_text"])).each():
        if shape.is_text():
            labels.setdefault(shape.text.string, []).append(kdb.Point(shape.text.x, shape.text.y))
    half = to_dbu(geometry["pin_width"]) // 2
    low, high = (to_dbu(value) for value in geometry["pin_y"])
    for name, column in sorted(entry["pins"].items()):
        centre = to_dbu(geometry["pin_x0"] + column * geometry["pin_pitch"])
        wanted = kdb.Box(centre - half, low, centre + half, high)
        covering = [polygon for polygon in pin_shapes.each() if polygon.bbox().contains(wanted.p1)
                    and polygon.bbox().contains(wanted.p2)]
        if not covering:
            errors.append(f"pin {name}: no Metal2 pin over {wanted}")
            continue
        if not any(polygon.bbox().contains(point) for polygon in covering for point in labels.get(name, [])):
            errors.append(f"pin {name}: no label on its Metal2 pin")
    return errors


def drc_violations(report):
    report = pathlib.Path(report)
    try:
        root = ElementTree.parse(report).getroot()
    except FileNotFoundError:
        raise AttemptError(f"{report}: no DRC report")
    except ElementTree.ParseError as error:
        raise AttemptError(f"{report}: garbled DRC report ({error})")
    if root.tag != "report-database" or root.find("items") is None:
        raise AttemptError(f"{report}: not a marker database")
    return len(root.find("items").findall("item"))


def run_kit_drc(gds, run_dir):
    script = slice_frame.kit_root() / "libs.tech/klayout/tech/drc/run_drc.py"
    if not script.exists():
        raise AttemptError(f"{script}: no DRC script")
    if not shutil.which("klayout"):
        raise AttemptError("klayout is not on PATH")
    command = [sys.executable, str(script), f"--path={gds}", f"--run_dir={run_dir}",
               f"--topcell={CELL}", "--no_density"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=DRC_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise AttemptError(f"kit DRC did not finish in {DRC_TIMEOUT} s")
    reports = sorted(pathlib.Path(run_dir).glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise AttemptError(f"kit DRC wrote no report (exit {result.returncode}): {result.stdout[-400:]}")
    return reports[0]


# ---------------------------------------------------------------
# attempt
# ---------------------------------------------------------------

@pytest.mark.xfail(strict=False, reason=(
    "lclayout 0.0.18 finds no devices in the kit's X cards. On the rewritten netlist "
    "its router often does not converge within 30 iterations. With klayout 0.30 a "
    "routed cell then stops in the well-tap step (PolygonWithProperties to Region), "
    "and with klayout 0.29 the routed cells failed lclayout's own LVS. Written "
    "regardless, they were 20 sites wide, had Metal2 pin pads on x = 0.48 k and "
    "129 and 173 kit DRC markers."))
def test_lclayout_draws_frame_true_drc_clean_cell(tmp_path):
    start = time.monotonic()
    tech_file = tmp_path / "sg13g2_lclayout.py"
    tech_file.write_text(tech.build())
    netlist = tmp_path / f"{CELL}.spice"
    adapt_netlist(ROOT / "cells" / f"{CELL}.spice", netlist)
    output_dir = tmp_path / "gds"
    output_dir.mkdir()

    try:
        gds = run_lclayout(netlist, tech_file, output_dir, tmp_path / "lclayout.log")
        errors = frame_errors(gds, slice_frame.load(), CELL)
        violations = drc_violations(run_kit_drc(gds, tmp_path / "drc"))
    except AttemptError as error:
        pytest.fail(f"{error} after {time.monotonic() - start:.0f} s")

    assert errors == []
    assert violations == 0


# ---------------------------------------------------------------
# checks on made-up inputs
# ---------------------------------------------------------------

def test_missing_lclayout_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sys, "executable", str(tmp_path / "python"))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AttemptError, match="lclayout is not installed"):
        lclayout_executable()


def test_netlist_rewrite(tmp_path):
    target = tmp_path / "cell.spice"
    assert adapt_netlist(ROOT / "cells" / f"{CELL}.spice", target) == 12
    text = target.read_text()
    assert "\nM9  PS N1 VDD VDD pmos w=0.15u" in text
    assert "\nM12 NS N2 VSS VSS nmos w=0.15u" in text
    assert "sg13_lv" not in text.split(".subckt")[1]


def test_netlist_without_devices_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt empty A VDD VSS\nR1 A VSS 1k\n.ends empty\n")
    with pytest.raises(AttemptError, match="no sg13_lv device cards"):
        adapt_netlist(source, tmp_path / "out.spice")


def frame_cell(tmp_path, height=3.78, shift=0.0, label=True):
    frame = slice_frame.load()
    entry = slice_frame.cell(frame, CELL)
    geometry = frame["frame"]
    layers = tech.layer_numbers(tech.read_layers(slice_frame.kit_root()))

    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    top.shapes(layout.layer(*layers["prboundary"])).insert(
        kdb.DBox(0, 0, entry["sites"] * geometry["site_width"], height))
    for name, column in entry["pins"].items():
        centre = geometry["pin_x0"] + column * geometry["pin_pitch"] + shift
        box = kdb.DBox(centre - geometry["pin_width"] / 2, geometry["pin_y"][0],
                       centre + geometry["pin_width"] / 2, geometry["pin_y"][1])
        top.shapes(layout.layer(*layers["metal2_pin"])).insert(box)
        if label:
            top.shapes(layout.layer(*layers["metal2_text"])).insert(kdb.DText(name, centre, 1.89))
    path = tmp_path / "cell.gds"
    layout.write(str(path))
    return path, frame


def test_frame_true_cell_passes(tmp_path):
    path, frame = frame_cell(tmp_path)
    assert frame_errors(path, frame, CELL) == []


def test_pin_off_column_fails(tmp_path):
    path, frame = frame_cell(tmp_path, shift=0.005)
    errors = frame_errors(path, frame, CELL)
    assert len(errors) == 3 and all("no Metal2 pin" in error for error in errors)


def test_tall_boundary_fails(tmp_path):
    path, frame = frame_cell(tmp_path, height=3.785)
    assert any("boundary" in error for error in frame_errors(path, frame, CELL))


def test_unlabelled_pin_fails(tmp_path):
    path, frame = frame_cell(tmp_path, label=False)
    assert any("no label" in error for error in frame_errors(path, frame, CELL))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(AttemptError, match="no GDS"):
        frame_errors(tmp_path / "none.gds", slice_frame.load(), CELL)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(RuntimeError):
        frame_errors(path, slice_frame.load(), CELL)


@pytest.mark.parametrize("name, count", [("tech_drc_clean.lyrdb", 0), ("tech_drc_two.lyrdb", 2)])
def test_drc_report_count(name, count):
    assert drc_violations(CASES / name) == count


def test_garbled_drc_report_fails():
    with pytest.raises(AttemptError, match="garbled DRC report"):
        drc_violations(CASES / "tech_drc_garbled.lyrdb")


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(AttemptError, match="no DRC report"):
        drc_violations(tmp_path / "none.lyrdb")


def test_foreign_xml_report_fails(tmp_path):
    path = tmp_path / "foreign.lyrdb"
    path.write_text("<layer-properties/>")
    with pytest.raises(AttemptError, match="not a marker database"):
        drc_violations(path)
