# ---------------------------------------------------------------
# test_clkdrv.py  clock driver load and hand-calculated delays
# ---------------------------------------------------------------

import math
import pathlib
import re
import shutil

import pytest

from tally import cdl, libread
from tally import frame as frames
from tally.spice import Corner, SpiceError, batch, header, measures

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "clkdrv.sp"
SCHEMATIC = ROOT / "cells" / "lt_clkdrv_4.spice"
TYPICAL_LIB = ROOT / "lib" / "lt_tt_1p20V_25C.lib"
CELL = "lt_clkdrv_4"
TT = Corner("tt_1p20V_25C", "tt", 1.2, 25)

FLIP_FLOPS = 8
SLEW_SPAN = 0.6

# Gate drives of the alpha-power fit, as fractions of VDD
DRIVES = (1.0, 0.8, 0.6)

# The bench may be slower than the hand calculation by up to 40 % and
# faster by up to 15 %. The alpha-power delay leaves out the Miller step
# and the fall of drain current once VDS drops, both of which slow the real
# stage, and its AB slew is that of a constant current. A band 1.65 wide
# misses a factor of 2 either way.
BAND = (0.85, 1.40)


def kit_file(*parts):
    return frames.kit_root() / pathlib.Path(*parts)


@pytest.fixture(scope="module")
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


# ---------------------------------------------------------------
# load: eight CLK pins and their Metal3 track
# ---------------------------------------------------------------

def bench_param(text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.]+)([a-z]?)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise ValueError(f"the bench sets no plain .param {name}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9}[match.group(2).lower()]
    return float(match.group(1)) * scale


def metal3_ff_per_um(lef_text):
    """Area and both edges of a Metal3 wire of the layer's width."""
    block = re.search(r"^LAYER\s+Metal3\s*$(.*?)^END\s+Metal3", lef_text, re.MULTILINE | re.DOTALL)
    if block is None:
        raise ValueError("technology LEF has no Metal3 layer")
    values = {}
    for key, pattern in (("width", r"^\s*WIDTH\s+([0-9.eE+-]+)\s*;"),
                         ("area", r"CPERSQDIST\s+([0-9.eE+-]+)\s*;"),
                         ("edge", r"EDGECAPACITANCE\s+([0-9.eE+-]+)\s*;")):
        match = re.search(pattern, block.group(1), re.MULTILINE)
        if match is None:
            raise ValueError(f"Metal3 of the technology LEF has no {key}")
        values[key] = float(match.group(1))
    # pF per um2 and pF per um
    return (values["width"] * values["area"] + 2 * values["edge"]) * 1e3


def clock_pin_ff(path):
    library = libread.read(path)
    cell = library.get_group("cell", "lt_detff_1")
    pin = cell.get_group("pin", "CLK") if cell is not None else None
    if pin is None:
        raise libread.LibertyError(f"{path}: no pin CLK of lt_detff_1")
    return float(libread.one(pin, "capacitance", "lt_detff_1/CLK")) * 1e3


def track_um(frame):
    site = frame["frame"]["site_width"]
    return FLIP_FLOPS * frames.cell(frame, "lt_detff_1")["sites"] * site \
        + frames.cell(frame, "lt_tap_1")["sites"] * site


def test_metal3_capacitance_of_the_kit():
    text = kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef").read_text()
    assert metal3_ff_per_um(text) == pytest.approx(0.2 * 0.012 + 2 * 0.0448)


def test_lef_without_metal3_fails():
    text = kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef").read_text()
    with pytest.raises(ValueError, match="no Metal3"):
        metal3_ff_per_um(text.replace("LAYER Metal3", "LAYER MetalX"))


def test_lef_without_edge_capacitance_fails():
    text = kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef").read_text()
    block = re.search(r"LAYER Metal3.*?END Metal3", text, re.DOTALL).group(0)
    with pytest.raises(ValueError, match="no edge"):
        metal3_ff_per_um(text.replace(block, block.replace("EDGECAPACITANCE", "EDGE")))


def test_bench_load_is_eight_clock_pins_and_their_track():
    frame = frames.load()
    lef = kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef").read_text()
    load = FLIP_FLOPS * clock_pin_ff(TYPICAL_LIB) + track_um(frame) * metal3_ff_per_um(lef)
    assert track_um(frame) == pytest.approx(54.72)
    assert bench_param(BENCH.read_text(), "cload") * 1e15 == pytest.approx(load, rel=0.02)
    assert frames.cell(frame, CELL)["sizing"]["load_ff"] == pytest.approx(load, rel=0.02)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(libread.LibertyError, match="no Liberty file"):
        clock_pin_ff(tmp_path / "absent.lib")


def test_bench_without_load_param_fails():
    with pytest.raises(ValueError, match="cload"):
        bench_param(BENCH.read_text().replace(".param cload", "* cload"), "cload")


# ---------------------------------------------------------------
# alpha-power fit and stage delay
# ---------------------------------------------------------------

def alpha_power(currents, vdd, drives=DRIVES):
    """Threshold and alpha of I = K (VGS - VT)^alpha through three points."""
    if len(currents) != len(drives) != 3 or not all(c > 0 for c in currents):
        raise ValueError(f"three positive currents are needed, not {currents}")
    if not currents[0] > currents[1] > currents[2]:
        raise ValueError(f"currents do not fall with the gate drive: {currents}")
    volts = [drive * vdd for drive in drives]

    def gap(threshold):
        first = math.log(currents[0] / currents[1]) / math.log((volts[0] - threshold) / (volts[1] - threshold))
        second = math.log(currents[1] / currents[2]) / math.log((volts[1] - threshold) / (volts[2] - threshold))
        return first - second

    low, high = 0.0, volts[2] - 1e-6
    if gap(low) * gap(high) > 0:
        raise ValueError(f"no threshold below {volts[2]:.3f} V fits {currents}")
    for _ in range(60):
        middle = (low + high) / 2
        if gap(low) * gap(middle) <= 0:
            high = middle
        else:
            low = middle
    threshold = (low + high) / 2
    alpha = math.log(currents[0] / currents[1]) / math.log((volts[0] - threshold) / (volts[1] - threshold))
    return threshold, alpha


def stage(load, current, threshold, alpha, input_ramp, vdd):
    """Delay to 50 % and full output ramp of one inverter stage.

    The step term is C VDD / (2 I_on). The ramp term is the input slope
    term of the alpha-power delay formula (Sakurai and Newton, "Alpha-power
    law MOSFET model and its applications to CMOS inverter delay and other
    formulas", section on the CMOS inverter delay).
    """
    slope = 0.5 - (1 - threshold / vdd) / (1 + alpha)
    return load * vdd / (2 * current) + slope * input_ramp, load * vdd / current


def test_fit_recovers_threshold_and_alpha():
    currents = [2e-4 * (drive * 1.2 - 0.45) ** 1.6 for drive in DRIVES]
    threshold, alpha = alpha_power(currents, 1.2)
    assert threshold == pytest.approx(0.45, abs=1e-6)
    assert alpha == pytest.approx(1.6, abs=1e-6)


@pytest.mark.parametrize("currents", [[1e-4, 2e-4, 3e-5], [3e-4, 1e-4, 1e-4], [3e-4, 1e-4, 0.0]])
def test_fit_of_garbled_currents_fails(currents):
    with pytest.raises(ValueError):
        alpha_power(currents, 1.2)


def test_fit_without_threshold_fails():
    # currents that fit only a negative threshold
    with pytest.raises(ValueError, match="no threshold"):
        alpha_power([1e-4 * (drive * 1.2 + 0.5) ** 1.5 for drive in DRIVES], 1.2)


def test_stage_delay_of_a_step():
    delay, ramp = stage(40e-15, 500e-6, 0.45, 1.6, 0.0, 1.2)
    assert delay == pytest.approx(48e-12)
    assert ramp == pytest.approx(96e-12)


def agree(bench, hand):
    """Ratio of bench to hand delay, and whether it lies in BAND."""
    ratio = bench / hand
    return ratio, BAND[0] <= ratio <= BAND[1]


def agree_both(bench, hand):
    """Both edges must agree; the worse ratio is reported."""
    results = [agree(bench[edge], hand[edge]) for edge in ("rise", "fall")]
    worst = max(results, key=lambda result: abs(math.log(result[0])))
    return worst[0], all(ok for _, ok in results)


@pytest.mark.parametrize("ratio, ok", [(0.849, False), (0.851, True), (1.399, True), (1.401, False)])
def test_band_just_past_each_limit(ratio, ok):
    assert agree(ratio * 100e-12, 100e-12)[1] is ok


@pytest.mark.parametrize("rise, fall", [(1.0, 1.5), (1.5, 1.0), (1.0, 0.8), (0.8, 1.0)])
def test_one_edge_out_of_band_fails_in_either_order(rise, fall):
    ratio, ok = agree_both({"rise": rise, "fall": fall}, {"rise": 1.0, "fall": 1.0})
    assert not ok
    assert ratio == pytest.approx(fall if rise == 1.0 else rise)


# ---------------------------------------------------------------
# ngspice runs at tt
# ---------------------------------------------------------------

def devices(schematic):
    """(kind, total width in um, fingers, nodes) by frame name (XM1, pmos: MP1)."""
    found = {}
    _, items = cdl.read_schematic(schematic, CELL)
    for name, nodes, model, params in items:
        kind = "n" if model.endswith("nmos") else "p"
        width = float(params["w"].rstrip("u"))
        found[f"M{kind.upper()}{name[2:]}"] = (kind, width, int(params.get("ng", "1")), nodes)
    return found


def on_currents(folder, corner, parts):
    """Drain current at VDS = VDD and each gate drive of DRIVES, in A."""
    lines, names = [], []
    for name, (kind, width, fingers, _) in parts.items():
        for index, drive in enumerate(DRIVES):
            tag = f"{name.lower()}_{index}"
            gate = drive if kind == "n" else 1 - drive
            source = "0" if kind == "n" else "vdd"
            lines += [f"v{tag} vdd d{tag} 0" if kind == "n" else f"v{tag} d{tag} 0 0",
                      f"e{tag} g{tag} 0 vdd 0 {gate}",
                      f"x{tag} d{tag} g{tag} {source} {source} sg13_lv_{kind}mos "
                      f"w={width}u l=0.13u ng={fingers} m=1"]
            names.append(tag)
    deck = "\n".join([
        "on currents of the clock driver's devices", header(corner), "vdd vdd 0 {vdd}", *lines,
        ".control", "op", *[f"let {tag} = abs(i(v{tag}))" for tag in names],
        f"print {' '.join(names)}", ".endc", ".end", ""])
    output, _ = batch(folder, deck)
    values = measures(output, names)
    return {name: [values[f"{name.lower()}_{index}"] for index in range(len(DRIVES))] for name in parts}


def node_charges(folder, corner, parts, load):
    """Switched capacitance of AB and X, from the charge a ramp source delivers.

    AB carries the output inverter switching into its load and the first
    inverter's drains with both gates off. X carries the load and the output
    drains with both gates off.
    """
    lines = []
    for node, inverter in (("ab", ("MP1", "MN2")), ("x", ("MP3", "MN4"))):
        for name in inverter:
            kind, width, fingers, _ = parts[name]
            gate, rail = ("0", "0") if kind == "n" else ("vdd", "vdd")
            lines.append(f"x{node}{name.lower()} {node} {gate} {rail} {rail} sg13_lv_{kind}mos "
                         f"w={width}u l=0.13u ng={fingers} m=1")
    for name in ("MP3", "MN4"):
        kind, width, fingers, _ = parts[name]
        rail = "0" if kind == "n" else "vdd"
        lines.append(f"xout{name.lower()} out ab {rail} {rail} sg13_lv_{kind}mos w={width}u l=0.13u ng={fingers} m=1")
    ramp = "pwl(0 0 0.1n 0 0.2n {vdd} 1.1n {vdd} 1.2n 0)"
    deck = "\n".join([
        "switched capacitance of AB and X", header(corner), "vdd vdd 0 {vdd}",
        f"vab ab 0 {ramp}", f"vx x 0 {ramp}", f"cout out 0 {load}", f"cx x 0 {load}", *lines,
        ".control", "tran 1p 2n",
        *[f"meas tran q_{node}_{edge} integ i(v{node}) from={start} to={end}"
          for node in ("ab", "x") for edge, start, end in (("up", "0.05n", "1.05n"), ("down", "1.05n", "2n"))],
        ".endc", ".end", ""])
    output, _ = batch(folder, deck)
    values = measures(output, ["q_ab_up", "q_ab_down", "q_x_up", "q_x_down"])
    return {node: (abs(values[f"q_{node}_up"]) + abs(values[f"q_{node}_down"])) / 2 / corner.vdd
            for node in ("ab", "x")}


def hand_delays(folder, corner, schematic, bench_text):
    parts = devices(schematic)
    load = bench_param(bench_text, "cload")
    ramp = bench_param(bench_text, "slew") / SLEW_SPAN
    currents = on_currents(folder / "dc", corner, parts)
    capacitance = node_charges(folder / "charge", corner, parts, load)
    fits = {name: (values[0], *alpha_power(values, corner.vdd)) for name, values in currents.items()}

    delays = {}
    # A rises: MN2 pulls AB down, MP3 pulls X up; A falls: MP1, then MN4
    for edge, first, second in (("rise", "MN2", "MP3"), ("fall", "MP1", "MN4")):
        first_delay, ab_ramp = stage(capacitance["ab"], *fits[first], ramp, corner.vdd)
        second_delay, _ = stage(capacitance["x"], *fits[second], ab_ramp, corner.vdd)
        delays[edge] = first_delay + second_delay
    return delays


def bench_delays(folder, corner, schematic, bench_text):
    schematic_text = pathlib.Path(schematic).read_text()
    title, _, body = bench_text.partition("\n")
    body, count = re.subn(r"^\.param\s+vdd\s*=.*$", "", body, flags=re.MULTILINE)
    if count != 1:
        raise SpiceError("the bench sets .param vdd other than once")
    output, _ = batch(folder, f"{title}\n{header(corner)}{schematic_text}\n{body}")
    values = measures(output, ["delay_rise_ps", "delay_fall_ps"])
    return {"rise": values["delay_rise_ps"] * 1e-12, "fall": values["delay_fall_ps"] * 1e-12}


# ---------------------------------------------------------------
# hand calculation against the bench
# ---------------------------------------------------------------

def test_hand_calculation_agrees_with_bench_at_tt(ngspice, tmp_path):
    schematic, bench = SCHEMATIC, BENCH.read_text()
    hand = hand_delays(tmp_path, TT, schematic, bench)
    measured = bench_delays(tmp_path / "bench", TT, schematic, bench)
    ratio, ok = agree_both(measured, hand)
    assert ok, f"bench {measured}, hand {hand}, worst ratio {ratio:.3f}"


def skewed(path):
    """The driver with its output PMOS cut to a quarter, so rise and fall differ."""
    text, count = re.subn(r"(XM3 X AB VDD VDD sg13_lv_pmos w=)([0-9.]+)u",
                          lambda match: f"{match[1]}{float(match[2]) / 4:.2f}u", SCHEMATIC.read_text())
    if count != 1:
        raise ValueError("no output PMOS XM3 in the schematic")
    path.write_text(text)
    return path


def test_swapped_rise_and_fall_would_fail(ngspice, tmp_path):
    schematic, bench = skewed(tmp_path / "skewed.spice"), BENCH.read_text()
    hand = hand_delays(tmp_path, TT, schematic, bench)
    measured = bench_delays(tmp_path / "bench", TT, schematic, bench)

    # The two edges must differ by more than the band is wide.
    assert hand["rise"] / hand["fall"] > BAND[1] / BAND[0]
    assert agree_both(measured, hand)[1]
    assert not agree_both({"rise": measured["fall"], "fall": measured["rise"]}, hand)[1]


def test_bench_on_a_cell_without_output_fails(ngspice, tmp_path):
    schematic = tmp_path / "open.spice"
    schematic.write_text(SCHEMATIC.read_text().replace("XM4 X AB", "XM4 Y AB").replace("XM3 X AB", "XM3 Y AB"))
    with pytest.raises(SpiceError):
        bench_delays(tmp_path / "bench", TT, schematic, BENCH.read_text())


def test_schematic_widths_match_the_frame():
    entry = frames.cell(frames.load(), CELL)
    parts = devices(SCHEMATIC)
    widths = {name: width for name, (_, width, _, _) in parts.items()}
    fingers = {name: count for name, (_, _, count, _) in parts.items() if count > 1}
    assert widths == entry["width"]
    assert fingers == entry["fingers"]

