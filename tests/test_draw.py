# ---------------------------------------------------------------
# test_draw.py  klayout.db slice drawers
# ---------------------------------------------------------------

import copy
import subprocess
import sys

import klayout.db as db
import pytest

from tally import draw
from tally import frame as frames
from tally import lef
from tally.draw import clkdrv, detff, detffk, detffkr, detffr, tap
from tally.draw.slice import DrawError

CELL = "lt_detff_1"
CELLS = ["lt_detff_1", "lt_detffr_1", "lt_clkdrv_4", "lt_detffk_1", "lt_detffkr_1"]
DBU = 0.001


def um(value):
    return int(round(value / DBU))


def region(cell, layer):
    return db.Region(cell.shapes(cell.layout().layer(*layer)))


def texts(cell, layer):
    return {shape.text.string: shape.text for shape in cell.shapes(cell.layout().layer(*layer)).each() if shape.is_text()}


@pytest.fixture(scope="module")
def frame():
    return frames.load()


def read_built(folder, name):
    path = draw.build(name, folder / f"{name}.gds")
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture(scope="module", params=CELLS)
def built(request, tmp_path_factory, frame):
    layout = read_built(tmp_path_factory.mktemp("gds"), request.param)
    return layout, frame["frame"], frames.cell(frame, request.param), request.param


# ---------------------------------------------------------------
# frame facts of the built cell
# ---------------------------------------------------------------

def test_top_cell_and_units(built):
    layout, _, _, name = built
    assert [cell.name for cell in layout.top_cells()] == [name]
    assert layout.dbu == pytest.approx(DBU)


def test_boundary_is_the_cell_box(built):
    layout, rules, entry, _ = built
    cell = layout.top_cell()
    width = entry["sites"] * rules["site_width"]
    boundary = region(cell, (189, 4))
    assert boundary.count() == 1
    assert boundary.bbox() == db.Box(0, 0, um(width), um(rules["height"]))
    assert boundary.bbox().width() % um(rules["site_width"]) == 0


def test_rails_and_supply_labels(built):
    layout, rules, entry, _ = built
    cell = layout.top_cell()
    width, half = entry["sites"] * rules["site_width"], rules["rail_width"] / 2
    metal1, labels = region(cell, (8, 0)), texts(cell, (8, 25))
    for net, y in (("VSS", 0.0), ("VDD", rules["height"])):
        rail = db.Region(db.Box(0, um(y - half), um(width), um(y + half)))
        assert (rail - metal1).is_empty()
        assert (rail - region(cell, (8, 2))).is_empty()
        assert rail.bbox().contains(labels[net].position())


def test_pins_on_the_grid(built):
    layout, rules, entry, _ = built
    cell = layout.top_cell()
    pins, labels = region(cell, (10, 2)), texts(cell, (10, 25))
    assert pins.count() == len(entry["pins"])
    low, high = rules["pin_y"]
    for net, index in entry["pins"].items():
        x = rules["pin_x0"] + index * rules["pin_pitch"]
        box = db.Box(um(x - rules["pin_width"] / 2), um(low), um(x + rules["pin_width"] / 2), um(high))
        assert box in [polygon.bbox() for polygon in pins.each()]
        assert box.contains(labels[net].position())
    assert (pins - region(cell, (10, 0))).is_empty()


def test_wells_and_ties(built):
    layout, rules, entry, _ = built
    cell = layout.top_cell()
    width = entry["sites"] * rules["site_width"]
    overhang = rules["nwell_overhang"]
    assert region(cell, (31, 0)).bbox() == db.Box(um(-overhang), um(rules["nwell_y"][0]),
                                                   um(width + overhang), um(rules["nwell_y"][1]))
    psd = region(cell, (14, 0))
    for key in ("psd_pmos_y", "psd_tie_y"):
        low, high = rules[key]
        band = db.Region(db.Box(um(-rules["psd_overhang"]), um(low), um(width + rules["psd_overhang"]), um(high)))
        assert (band - psd).is_empty()
    activ = region(cell, (1, 0))
    for key in ("tie_vss_y", "tie_vdd_y"):
        low, high = rules[key]
        assert (db.Region(db.Box(0, um(low), um(width), um(high))) - activ).is_empty()


def test_devices_match_the_frame_widths(built):
    layout, _, entry, _ = built
    cell = layout.top_cell()
    channels = region(cell, (5, 0)) & region(cell, (1, 0))
    sizes = sorted((box.height(), box.width()) for box in (polygon.bbox() for polygon in channels.each()))
    fingers = entry.get("fingers", {})
    expected = [(um(width / fingers.get(device, 1)), um(0.13))
                for device, width in entry["width"].items() for _ in range(fingers.get(device, 1))]
    assert all(channel.is_box() for channel in channels.each())
    assert sizes == sorted(expected)


# ---------------------------------------------------------------
# command line and frame errors
# ---------------------------------------------------------------

def test_command_without_cell_name_fails():
    run = subprocess.run([sys.executable, "-m", "tally.draw"], capture_output=True, text=True)
    assert run.returncode == 2
    assert "cell" in run.stderr


def test_cell_without_frame_entry_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "tally.draw", "lt_nothere_1", str(tmp_path / "x.gds")],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "frame.toml has no entry for cell lt_nothere_1" in run.stderr
    assert not (tmp_path / "x.gds").exists()


def test_garbled_frame_fails(tmp_path):
    garbled = tmp_path / "frame.toml"
    garbled.write_text("[frame\nheight = ")
    with pytest.raises(frames.FrameError):
        draw.build(CELL, tmp_path / "x.gds", garbled)


def test_cell_drawn_by_another_generator_fails(frame):
    entry = dict(frames.cell(frame, CELL), generator="lclayout")
    with pytest.raises(DrawError, match="not drawn with klayout.db"):
        draw.drawer(CELL, entry)


# ---------------------------------------------------------------
# limits of the lt_detff_1 drawer
# ---------------------------------------------------------------

def changed(frame, **keys):
    entry = copy.deepcopy(frames.cell(frame, CELL))
    for key, value in keys.items():
        entry[key] = value
    return entry


def test_one_site_too_few_fails(frame):
    entry = changed(frame, sites=detff.SITES_MIN - 1)
    with pytest.raises(DrawError, match="at least"):
        detff.draw(frame, entry)


def test_one_site_more_widens_the_boundary(frame):
    cell = detff.draw(frame, changed(frame, sites=detff.SITES_MIN + 1))
    assert cell.width == pytest.approx((detff.SITES_MIN + 1) * frame["frame"]["site_width"])


def test_moved_pin_fails(frame):
    pins = dict(frames.cell(frame, CELL)["pins"], Q=detff.PIN_COLUMNS["Q"] - 1)
    with pytest.raises(DrawError, match="pins must be"):
        detff.draw(frame, changed(frame, pins=pins))


def test_width_below_minimum_fails(frame):
    width = dict(frames.cell(frame, CELL)["width"], MP9=0.145, MP10=0.145)
    with pytest.raises(DrawError, match="MP9"):
        detff.draw(frame, changed(frame, width=width))


@pytest.mark.parametrize("first, second", [(0.50, 0.45), (0.45, 0.50)])
def test_unequal_shared_diffusion_fails(frame, first, second):
    width = dict(frames.cell(frame, CELL)["width"], MP7=first, MP1=second)
    with pytest.raises(DrawError, match="equally wide"):
        detff.draw(frame, changed(frame, width=width))


def test_missing_width_fails(frame):
    width = dict(frames.cell(frame, CELL)["width"])
    del width["MN12"]
    with pytest.raises(DrawError, match="MN12"):
        detff.draw(frame, changed(frame, width=width))


def test_off_grid_coordinate_fails(frame):
    cell = detff.draw(frame, frames.cell(frame, CELL))
    with pytest.raises(DrawError, match="grid"):
        cell.rect("Metal1", 0.0, 0.0, 0.162, 0.2)


# ---------------------------------------------------------------
# lt_tap_1
# ---------------------------------------------------------------

TAP = "lt_tap_1"


@pytest.fixture(scope="module")
def tap_built(tmp_path_factory, frame):
    layout = read_built(tmp_path_factory.mktemp("gds"), TAP)
    return layout, frame["frame"], frames.cell(frame, TAP)


def test_tap_is_two_sites_without_transistor(tap_built):
    layout, rules, _ = tap_built
    cell = layout.top_cell()
    assert cell.name == TAP
    assert region(cell, (189, 4)).bbox() == db.Box(0, 0, um(0.96), um(rules["height"]))
    assert region(cell, (5, 0)).is_empty()
    assert region(cell, (10, 0)).is_empty()


def test_tap_column_spans_both_wells(tap_built):
    layout, rules, _ = tap_built
    cell = layout.top_cell()
    activ, psd = region(cell, (1, 0)), region(cell, (14, 0))
    nwell_low = rules["nwell_y"][0]
    column = db.Box(um(0.33), um(rules["tie_vss_y"][0]), um(0.63), um(rules["tie_vdd_y"][1]))
    pieces = list((activ & db.Region(column)).each())
    assert len(pieces) == 2

    p_part, n_part = sorted(pieces, key=lambda piece: piece.bbox().bottom)
    assert p_part.bbox().top == um(1.26)
    assert n_part.bbox().bottom == um(nwell_low + 0.24)
    assert (db.Region(p_part) - psd).is_empty()
    assert (db.Region(n_part) & psd).is_empty()
    # pSD.c1 around the p+ part
    assert (db.Region(p_part).sized(um(0.03)) - psd).is_empty()


def test_tap_psd_keeps_clear_of_kit_pmos_bands(tap_built):
    layout, rules, _ = tap_built
    cell = layout.top_cell()
    psd = region(cell, (14, 0))
    # a neighbour's PMOS pSD from y = 1.60, 0.16 um into the tap on either side
    width = um(0.96)
    for left in (-um(0.30), width - um(0.16)):
        band = db.Region(db.Box(left, um(1.60), left + um(0.46), um(3.60)))
        assert (psd.separation_check(band, um(0.31), False, db.Metrics.Euclidian)).is_empty()


def test_tap_contacts_reach_the_rails(tap_built):
    layout, rules, _ = tap_built
    cell = layout.top_cell()
    contacts = [polygon.bbox() for polygon in region(cell, (6, 0)).each()]
    column = [box for box in contacts if box.center().x == um(0.48)]
    nwell_low = um(rules["nwell_y"][0])
    assert len([box for box in column if box.top < nwell_low]) >= 2
    assert len([box for box in column if box.bottom > nwell_low]) >= 2

    metal = region(cell, (8, 0))
    assert metal.count() == 2
    for polygon in metal.each():
        assert all(polygon.bbox().contains(box.center()) for box in column
                   if (box.top < nwell_low) == (polygon.bbox().bottom < 0))


def tap_entry(frame, **keys):
    entry = copy.deepcopy(frames.cell(frame, TAP))
    entry.update(keys)
    return entry


@pytest.mark.parametrize("sites", [1, 3, None])
def test_tap_of_other_width_fails(frame, sites):
    with pytest.raises(DrawError, match="2 sites"):
        tap.draw(frame, tap_entry(frame, sites=sites))


def test_tap_with_a_signal_pin_fails(frame):
    with pytest.raises(DrawError, match="no signal pin"):
        tap.draw(frame, tap_entry(frame, pins={"A": 0}))


def test_tap_with_other_ports_fails(frame):
    with pytest.raises(DrawError, match="ports must be"):
        tap.draw(frame, tap_entry(frame, ports=["VSS", "VDD"]))


@pytest.mark.parametrize("nwell_low, fits", [(0.745, False), (0.75, True)])
def test_tap_needs_room_for_a_p_contact(frame, nwell_low, fits):
    # the first p+ contact sits at 0.36 um, 0.07 inside Activ that ends 0.24 below the NWell
    moved = copy.deepcopy(frame)
    moved["frame"]["nwell_y"] = [nwell_low, frame["frame"]["nwell_y"][1]]
    if fits:
        assert tap.draw(moved, frames.cell(moved, TAP)).width == pytest.approx(0.96)
    else:
        with pytest.raises(DrawError, match="no room"):
            tap.draw(moved, frames.cell(moved, TAP))


# ---------------------------------------------------------------
# lt_clkdrv_4
# ---------------------------------------------------------------

DRIVER = "lt_clkdrv_4"


def driver_entry(frame, width=None, fingers=None, **keys):
    entry = copy.deepcopy(frames.cell(frame, DRIVER))
    entry["width"].update(width or {})
    entry["fingers"].update(fingers or {})
    entry.update(keys)
    return entry


def test_driver_finger_limits_follow_the_rules(frame):
    # NMOS below the AB pad (Gat.d), PMOS inside pSD by pSD.i and NWell by NW.c
    assert clkdrv.rows(frame)[2:] == (pytest.approx(0.91), pytest.approx(1.24))


@pytest.mark.parametrize("width, device, fits", [
    ({"MN4": 1.82}, "MN4", True), ({"MN4": 1.83}, "MN4", False),
    ({"MP3": 2.48}, "MP3", True), ({"MP3": 2.49}, "MP3", False),
    ({"MN2": 0.91, "MN4": 1.82}, "MN2", True), ({"MN2": 0.915, "MN4": 1.82}, "MN2", False),
    ({"MP1": 1.24}, "MP1", True), ({"MP1": 1.245}, "MP1", False),
    ({"MN2": 0.30}, "MN2", True), ({"MN2": 0.295}, "MN2", False),
    ({"MN2": 0.30, "MN4": 0.60}, "MN4", True), ({"MN2": 0.30, "MN4": 0.59}, "MN4", False),
])
def test_driver_finger_just_past_each_limit(frame, width, device, fits):
    entry = driver_entry(frame, width=width)
    if fits:
        clkdrv.draw(frame, entry)
    else:
        with pytest.raises(DrawError, match=device):
            clkdrv.draw(frame, entry)


@pytest.mark.parametrize("width, fits", [
    ({"MN2": 0.66}, True), ({"MN2": 0.665}, False),
    ({"MP3": 2.00}, True), ({"MP3": 1.99}, False),
])
def test_driver_first_inverter_no_wider_than_a_finger(frame, width, fits):
    entry = driver_entry(frame, width=width)
    if fits:
        clkdrv.draw(frame, entry)
    else:
        with pytest.raises(DrawError, match="wider than a finger"):
            clkdrv.draw(frame, entry)


def test_driver_off_step_width_fails(frame):
    with pytest.raises(DrawError, match="MP1"):
        clkdrv.draw(frame, driver_entry(frame, width={"MP1": 1.002}))


def test_driver_with_other_finger_count_fails(frame):
    with pytest.raises(DrawError, match="finger"):
        clkdrv.draw(frame, driver_entry(frame, fingers={"MP3": 1}))


def test_driver_without_fingers_table_fails(frame):
    entry = driver_entry(frame)
    del entry["fingers"]
    with pytest.raises(DrawError, match="fingers"):
        clkdrv.draw(frame, entry)


def test_driver_missing_width_fails(frame):
    entry = driver_entry(frame)
    del entry["width"]["MN4"]
    with pytest.raises(DrawError, match="MN4"):
        clkdrv.draw(frame, entry)


def test_driver_garbled_width_fails(frame):
    with pytest.raises(DrawError, match="not a number"):
        clkdrv.draw(frame, driver_entry(frame, width={"MP3": "2.48"}))


def test_driver_unknown_device_fails(frame):
    with pytest.raises(DrawError, match="MN5"):
        clkdrv.draw(frame, driver_entry(frame, width={"MN5": 0.5}))


def test_driver_one_site_too_few_fails(frame):
    with pytest.raises(DrawError, match="at least"):
        clkdrv.draw(frame, driver_entry(frame, sites=clkdrv.SITES_MIN - 1))


def test_driver_moved_pin_fails(frame):
    with pytest.raises(DrawError, match="pins must be"):
        clkdrv.draw(frame, driver_entry(frame, pins={"A": 0, "X": 2}))


def test_driver_fits_its_sites(frame):
    cell = clkdrv.draw(frame, frames.cell(frame, DRIVER))
    activ = db.Region(cell.cell.shapes(cell.layers["Activ"]))
    inner = (activ & db.Region(db.Box(0, um(0.3), um(cell.width), um(3.5)))).bbox()
    # Act.b to a neighbour of the same kind, pSD.c at the right edge
    assert inner.left >= um(0.105) and cell.width * 1000 - inner.right >= um(0.11)


# ---------------------------------------------------------------
# limits of the lt_detffr_1 drawer
# ---------------------------------------------------------------

RESET_CELL = "lt_detffr_1"


def reset_entry(frame, **keys):
    entry = copy.deepcopy(frames.cell(frame, RESET_CELL))
    entry.update(keys)
    return entry


def reset_widths(frame, **widths):
    return reset_entry(frame, width=dict(frames.cell(frame, RESET_CELL)["width"], **widths))


def test_detffr_one_site_too_few_fails(frame):
    with pytest.raises(DrawError, match="at least"):
        detffr.draw(frame, reset_entry(frame, sites=detffr.SITES_MIN - 1))


def test_detffr_one_site_more_widens_the_boundary(frame):
    cell = detffr.draw(frame, reset_entry(frame, sites=detffr.SITES_MIN + 1))
    assert cell.width == pytest.approx((detffr.SITES_MIN + 1) * frame["frame"]["site_width"])


@pytest.mark.parametrize("net, moved", [("Q_N", 15), ("RESET_B", 3)])
def test_detffr_moved_pin_fails(frame, net, moved):
    pins = dict(frames.cell(frame, RESET_CELL)["pins"], **{net: moved})
    with pytest.raises(DrawError, match="pins must be"):
        detffr.draw(frame, reset_entry(frame, pins=pins))


def test_detffr_ports_out_of_order_fail(frame):
    ports = ["RESET_B", "D", "CLK", "Q", "Q_N", "VDD", "VSS"]
    with pytest.raises(DrawError, match="ports must be"):
        detffr.draw(frame, reset_entry(frame, ports=ports))


@pytest.mark.parametrize("widths, message", [
    ({"MN2": 0.695, "MN14": 0.695}, "MN2/MN14 wider"),
    ({"MP1": 0.655, "MP13": 0.655}, "MP1/MP13 must lie"),
    ({"MP1": 0.785, "MP13": 0.785}, "MP1/MP13 must lie"),
    ({"MN8": 0.605}, "cannot be wider"),
    ({"MP7": 0.705}, "cannot be wider"),
    ({"MN16": 0.295}, "MN16 is narrower"),
    ({"MN16": 0.965}, "NWell edge or the Q pad"),
    ({"MP15": 1.185}, "NWell edge or the Q pad"),
    ({"MN5": 0.65, "MN6": 0.65}, "MN5/MN6 wider"),
])
def test_detffr_width_just_past_a_limit_fails(frame, widths, message):
    with pytest.raises(DrawError, match=message):
        detffr.draw(frame, reset_widths(frame, **widths))


@pytest.mark.parametrize("widths", [
    {"MN2": 0.69, "MN14": 0.69},
    {"MP1": 0.66, "MP13": 0.66},
    {"MP1": 0.78, "MP13": 0.78},
    {"MN16": 0.96, "MP15": 1.18},
])
def test_detffr_width_at_a_limit_draws(frame, widths):
    detffr.draw(frame, reset_widths(frame, **widths))


@pytest.mark.parametrize("first, second", [(0.60, 0.55), (0.55, 0.60)])
def test_detffr_unequal_nand_pair_fails(frame, first, second):
    with pytest.raises(DrawError, match="equally wide"):
        detffr.draw(frame, reset_widths(frame, MN2=first, MN14=second))


@pytest.mark.parametrize("device", ["MP15", "MN8"])
def test_detffr_missing_width_fails(frame, device):
    entry = reset_entry(frame)
    del entry["width"][device]
    with pytest.raises(DrawError, match=device):
        detffr.draw(frame, entry)


def test_detffr_without_width_table_fails(frame):
    entry = reset_entry(frame)
    del entry["width"]
    with pytest.raises(DrawError, match="no \\[cell.lt_detffr_1.width\\] table"):
        detffr.draw(frame, entry)


# ---------------------------------------------------------------
# lt_detffr_1 keeps the lt_detff_1 drawing from N1 to Q
# ---------------------------------------------------------------

CORE_LAYERS = [(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)]


def window(layout, layer, left, right):
    cell = layout.top_cell()
    box = db.Region(db.Box(um(left), um(-0.5), um(right), um(4.5)))
    return region(cell, layer) & box


def test_detffr_core_holds_every_shape_of_lt_detff_1(tmp_path, frame):
    plain, reset = (read_built(tmp_path, name) for name in (CELL, RESET_CELL))
    shift = um(detffr.SHIFT)
    q_edge = frame["frame"]["pin_x0"] + detff.PIN_COLUMNS["Q"] * frame["frame"]["pin_pitch"] + 0.105
    left = detff.CHAIN2[0] - 0.1
    for layer in CORE_LAYERS:
        core = window(plain, layer, left, q_edge).moved(shift, 0)
        placed = window(reset, layer, left + detffr.SHIFT, q_edge + detffr.SHIFT)
        assert (core - placed).is_empty(), f"layer {layer}"


def test_detffr_shift_is_whole_sites(frame):
    steps = detffr.SHIFT / frame["frame"]["site_width"]
    assert abs(steps - round(steps)) < 1e-9


# ---------------------------------------------------------------
# limits of the lt_detffk_1 drawer
# ---------------------------------------------------------------

STATIC = "lt_detffk_1"


def static_entry(frame, **keys):
    entry = copy.deepcopy(frames.cell(frame, STATIC))
    entry.update(keys)
    return entry


def static_widths(frame, **widths):
    return static_entry(frame, width=dict(frames.cell(frame, STATIC)["width"], **widths))


def test_detffk_one_site_too_few_fails(frame):
    with pytest.raises(DrawError, match="at least"):
        detffk.draw(frame, static_entry(frame, sites=detffk.SITES_MIN - 1))


def test_detffk_one_site_more_widens_the_boundary(frame):
    cell = detffk.draw(frame, static_entry(frame, sites=detffk.SITES_MIN + 1))
    assert cell.width == pytest.approx((detffk.SITES_MIN + 1) * frame["frame"]["site_width"])


@pytest.mark.parametrize("net, moved", [("Q", 24), ("Q_N", 22), ("CLK", 6)])
def test_detffk_moved_pin_fails(frame, net, moved):
    pins = dict(frames.cell(frame, STATIC)["pins"], **{net: moved})
    with pytest.raises(DrawError, match="pins must be"):
        detffk.draw(frame, static_entry(frame, pins=pins))


def test_detffk_ports_out_of_order_fail(frame):
    with pytest.raises(DrawError, match="ports must be"):
        detffk.draw(frame, static_entry(frame, ports=["D", "CLK", "Q_N", "Q", "VDD", "VSS"]))


# The limits were drawn and run through the kit's DRC deck: outputs at 0.30
# and at 1.08 (PMOS) and 0.96 (NMOS), the forward inverter's PMOS at 0.30
# and 0.40, the branch NMOS and the data pair at 0.30.
@pytest.mark.parametrize("widths, message", [
    ({"MP25": 0.155}, "MP25 is drawn 0.15"),
    ({"MN36": 0.20}, "MN36 is drawn 0.15"),
    ({"MP9": 0.305, "MP10": 0.305}, "MP9 is drawn 0.3"),
    ({"MN11": 0.295, "MN12": 0.295}, "MN11 is drawn 0.3"),
    ({"MN5": 0.605, "MN6": 0.605}, "MN5/MN6 wider"),
    ({"MN5": 0.295, "MN6": 0.295}, "MN5/MN6 are narrower"),
    ({"MP3": 0.705, "MP4": 0.705}, "MP3/MP4 wider"),
    ({"MP3": 0.695, "MP4": 0.695}, "MP3/MP4 are narrower"),
    ({"MP29": 0.405}, "MP29 reaches"),
    ({"MP29": 0.295}, "MP29/MN30 are narrower"),
    ({"MN30": 0.305}, "MN30 reaches"),
    ({"MN30": 0.295}, "MP29/MN30 are narrower"),
    ({"MP37": 1.085, "MP39": 1.085}, "MP37/MP39 reach"),
    ({"MP37": 0.295, "MP39": 0.295}, "MP37 is narrower"),
    ({"MN38": 0.965, "MN40": 0.965}, "MN38/MN40 reach"),
    ({"MN38": 0.295, "MN40": 0.295}, "MN38 is narrower"),
    ({"MP7": 0.505, "MP1": 0.505}, "MP7/MP1 wider"),
    ({"MP7": 0.295, "MP1": 0.295}, "MP7 is narrower"),
    ({"MN8": 0.305, "MN2": 0.305}, "data pair row"),
    ({"MN8": 0.295, "MN2": 0.295}, "MN8 is narrower"),
])
def test_detffk_width_just_past_a_limit_fails(frame, widths, message):
    with pytest.raises(DrawError, match=message):
        detffk.draw(frame, static_widths(frame, **widths))


@pytest.mark.parametrize("widths", [
    {"MP37": 1.08, "MP39": 1.08, "MN38": 0.96, "MN40": 0.96},
    {"MP37": 0.30, "MP39": 0.30, "MN38": 0.30, "MN40": 0.30},
    {"MP29": 0.30},
    {"MN5": 0.30, "MN6": 0.30},
    {"MP7": 0.30, "MP1": 0.30},
])
def test_detffk_width_at_a_limit_draws(frame, widths):
    detffk.draw(frame, static_widths(frame, **widths))


@pytest.mark.parametrize("first, second, pair", [
    (0.74, 0.79, ("MP37", "MP39")), (0.79, 0.74, ("MP37", "MP39")),
    (0.50, 0.45, ("MP7", "MP1")), (0.45, 0.50, ("MP7", "MP1")),
    (0.30, 0.35, ("MN11", "MN12")), (0.35, 0.30, ("MN11", "MN12")),
])
def test_detffk_unequal_shared_diffusion_fails(frame, first, second, pair):
    with pytest.raises(DrawError, match="equally wide"):
        detffk.draw(frame, static_widths(frame, **{pair[0]: first, pair[1]: second}))


@pytest.mark.parametrize("device", ["MP33", "MN40", "MN2", "MP29"])
def test_detffk_missing_width_fails(frame, device):
    entry = static_entry(frame)
    del entry["width"][device]
    with pytest.raises(DrawError, match=device):
        detffk.draw(frame, entry)


def test_detffk_without_width_table_fails(frame):
    entry = static_entry(frame)
    del entry["width"]
    with pytest.raises(DrawError, match="no \\[cell.lt_detffk_1.width\\] table"):
        detffk.draw(frame, entry)


FRONT_LAYERS = [(1, 0), (5, 0), (6, 0), (19, 0)]


def test_detffk_front_holds_every_shape_of_lt_detff_1(tmp_path):
    plain, static = (read_built(tmp_path, name) for name in (CELL, STATIC))
    right = detff.GATE_PASS_R + detff.GATE_LENGTH
    for layer in FRONT_LAYERS:
        front = window(plain, layer, -0.5, right)
        assert (front - window(static, layer, -0.5, right)).is_empty(), f"layer {layer}"


# ---------------------------------------------------------------
# Metal2 of the static slices
# ---------------------------------------------------------------

STATIC_CELLS = [STATIC, "lt_detffkr_1"]


def inner_metal2(layout, rules, entry):
    cell = layout.top_cell()
    metal2 = region(cell, (10, 0))
    pins = db.Region()
    for index in entry["pins"].values():
        x = rules["pin_x0"] + index * rules["pin_pitch"]
        pins.insert(db.Box(um(x - rules["pin_width"] / 2), um(-1), um(x + rules["pin_width"] / 2), um(5)))
    return metal2.interacting(region(cell, (10, 2)), 1, 1) ^ metal2, pins


@pytest.mark.parametrize("name", STATIC_CELLS)
def test_jumpers_keep_clear_of_pin_columns(tmp_path, frame, name):
    layout = read_built(tmp_path, name)
    jumpers, pins = inner_metal2(layout, frame["frame"], frames.cell(frame, name))
    assert jumpers.count() == 5
    # M2.b, and no jumper crosses a pin column's x range
    assert jumpers.separation_check(pins, um(0.21)).is_empty()
    assert (jumpers & pins).is_empty()


@pytest.mark.parametrize("name", STATIC_CELLS)
def test_lef_blocks_the_jumpers(tmp_path, frame, name):
    layout = read_built(tmp_path, name)
    jumpers, _ = inner_metal2(layout, frame["frame"], frames.cell(frame, name))
    text = lef.render(name, tmp_path / f"{name}.gds", frame)
    block = text[text.index("  OBS"):text.index("  END\nEND")]
    metal2 = block[block.index("LAYER Metal2"):]
    covered = db.Region()
    for line in metal2.splitlines()[1:]:
        if "RECT" not in line:
            break
        left, bottom, right, top = (um(float(value)) for value in line.split()[1:5])
        covered.insert(db.Box(left, bottom, right, top))
    assert (jumpers - covered).is_empty()


# ---------------------------------------------------------------
# limits of the lt_detffkr_1 drawer
# ---------------------------------------------------------------

STATIC_RESET = "lt_detffkr_1"


def static_reset_entry(frame, **keys):
    entry = copy.deepcopy(frames.cell(frame, STATIC_RESET))
    entry.update(keys)
    return entry


def static_reset_widths(frame, **widths):
    return static_reset_entry(frame, width=dict(frames.cell(frame, STATIC_RESET)["width"], **widths))


def test_detffkr_one_site_too_few_fails(frame):
    with pytest.raises(DrawError, match="at least"):
        detffkr.draw(frame, static_reset_entry(frame, sites=detffkr.SITES_MIN - 1))


def test_detffkr_one_site_more_widens_the_boundary(frame):
    cell = detffkr.draw(frame, static_reset_entry(frame, sites=detffkr.SITES_MIN + 1))
    assert cell.width == pytest.approx((detffkr.SITES_MIN + 1) * frame["frame"]["site_width"])


@pytest.mark.parametrize("net, moved", [("RESET_B", 3), ("Q_N", 23), ("Q", 25)])
def test_detffkr_moved_pin_fails(frame, net, moved):
    pins = dict(frames.cell(frame, STATIC_RESET)["pins"], **{net: moved})
    with pytest.raises(DrawError, match="pins must be"):
        detffkr.draw(frame, static_reset_entry(frame, pins=pins))


def test_detffkr_ports_out_of_order_fail(frame):
    ports = ["RESET_B", "D", "CLK", "Q", "Q_N", "VDD", "VSS"]
    with pytest.raises(DrawError, match="ports must be"):
        detffkr.draw(frame, static_reset_entry(frame, ports=ports))


@pytest.mark.parametrize("widths, message", [
    ({"MN2": 0.695, "MN14": 0.695}, "MN2/MN14 wider"),
    ({"MN2": 0.295, "MN14": 0.295, "MN8": 0.295}, "MN8 is narrower"),
    ({"MP1": 0.655, "MP13": 0.655}, "MP1/MP13 must lie"),
    ({"MP1": 0.785, "MP13": 0.785}, "MP1/MP13 must lie"),
    ({"MN8": 0.605}, "cannot be wider"),
    ({"MP7": 0.705}, "cannot be wider"),
    ({"MP7": 0.295}, "MP7 is narrower"),
    ({"MP26": 0.155}, "MP26 is drawn 0.15"),
    ({"MP37": 1.085, "MP39": 1.085}, "MP37/MP39 reach"),
    ({"MN38": 0.965, "MN40": 0.965}, "MN38/MN40 reach"),
])
def test_detffkr_width_just_past_a_limit_fails(frame, widths, message):
    with pytest.raises(DrawError, match=message):
        detffkr.draw(frame, static_reset_widths(frame, **widths))


@pytest.mark.parametrize("widths", [
    {"MN2": 0.69, "MN14": 0.69},
    {"MP1": 0.66, "MP13": 0.66},
    {"MP1": 0.78, "MP13": 0.78},
    {"MP37": 1.08, "MP39": 1.08, "MN38": 0.96, "MN40": 0.96},
])
def test_detffkr_width_at_a_limit_draws(frame, widths):
    detffkr.draw(frame, static_reset_widths(frame, **widths))


@pytest.mark.parametrize("first, second, pair", [
    (0.60, 0.55, ("MN2", "MN14")), (0.55, 0.60, ("MN2", "MN14")),
    (0.70, 0.75, ("MP1", "MP13")), (0.75, 0.70, ("MP1", "MP13")),
    (0.50, 0.55, ("MN38", "MN40")), (0.55, 0.50, ("MN38", "MN40")),
])
def test_detffkr_unequal_shared_diffusion_fails(frame, first, second, pair):
    with pytest.raises(DrawError, match="equally wide"):
        detffkr.draw(frame, static_reset_widths(frame, **{pair[0]: first, pair[1]: second}))


@pytest.mark.parametrize("device", ["MP13", "MN14", "MN36", "MP7"])
def test_detffkr_missing_width_fails(frame, device):
    entry = static_reset_entry(frame)
    del entry["width"][device]
    with pytest.raises(DrawError, match=device):
        detffkr.draw(frame, entry)


def test_detffkr_without_width_table_fails(frame):
    entry = static_reset_entry(frame)
    del entry["width"]
    with pytest.raises(DrawError, match="no \\[cell.lt_detffkr_1.width\\] table"):
        detffkr.draw(frame, entry)


# ---------------------------------------------------------------
# lt_detffkr_1 keeps the lt_detffk_1 drawing from N1 to the outputs
# ---------------------------------------------------------------

def test_detffkr_core_holds_every_shape_of_lt_detffk_1(tmp_path, frame):
    static, reset = (read_built(tmp_path, name) for name in (STATIC, STATIC_RESET))
    shift = um(detffkr.SHIFT)
    left = detff.CHAIN2[0] - 0.1
    right = frames.cell(frame, STATIC)["sites"] * frame["frame"]["site_width"]
    for layer in CORE_LAYERS + [(10, 2)]:
        core = window(static, layer, left, right).moved(shift, 0)
        placed = window(reset, layer, left + detffkr.SHIFT, right + detffkr.SHIFT)
        assert (core - placed).is_empty(), f"layer {layer}"


def test_detffkr_draws_lt_detffk_1_widths_only(frame):
    static, reset = frames.cell(frame, STATIC)["width"], frames.cell(frame, STATIC_RESET)["width"]
    for device in detffk.CORE_DEVICES:
        assert static[device] == reset[device], device
