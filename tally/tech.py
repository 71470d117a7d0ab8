# ---------------------------------------------------------------
# tech.py  lclayout technology file from kit rules
# ---------------------------------------------------------------

import argparse
import json
import math
import pathlib
import sys
import xml.etree.ElementTree as ElementTree

from tally import frame as slice_frame

RULES_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYERS_FILE = "libs.tech/klayout/tech/sg13g2.lyp"
OUTPUT = slice_frame.ROOT / "tech" / "sg13g2_lclayout.py"

BANNER = "# " + "-" * 63


class TechError(Exception):
    pass


# ---------------------------------------------------------------
# kit inputs
# ---------------------------------------------------------------

# rule name, kind, description
RULES = [
    ("Act_a",  "length", "Activ width"),
    ("Act_b",  "length", "Activ space or notch"),
    ("Gat_a",  "length", "GatPoly width"),
    ("Gat_b",  "length", "GatPoly space or notch"),
    ("Gat_c",  "length", "GatPoly end cap over Activ"),
    ("Gat_d",  "length", "GatPoly space to Activ"),
    ("Gat_e",  "area",   "GatPoly area"),
    ("Cnt_a",  "length", "Cont width"),
    ("Cnt_b",  "length", "Cont space"),
    ("Cnt_c",  "length", "Activ enclosure of Cont"),
    ("Cnt_d",  "length", "GatPoly enclosure of Cont"),
    ("Cnt_e",  "length", "Cont on GatPoly space to Activ"),
    ("Cnt_f",  "length", "Cont on Activ space to GatPoly"),
    ("Cnt_g2", "length", "pSD overlap of Cont on pSD-Activ"),
    ("M1_a",   "length", "Metal1 width"),
    ("M1_b",   "length", "Metal1 space or notch"),
    ("M1_c1",  "length", "Metal1 end cap enclosure of Cont"),
    ("M1_d",   "area",   "Metal1 area"),
    ("V1_a",   "length", "Via1 width"),
    ("V1_b",   "length", "Via1 space"),
    ("V1_c1",  "length", "Metal1 end cap enclosure of Via1"),
    ("Mn_a",   "length", "Metal2 width"),
    ("Mn_b",   "length", "Metal2 space or notch"),
    ("Mn_c",   "length", "Metal2 enclosure of Via1"),
    ("Vn_c1",  "length", "Metal(n) end cap enclosure of Via(n)"),
    ("Mn_d",   "area",   "Metal2 area"),
    ("NW_a",   "length", "NWell width"),
    ("NW_b",   "length", "NWell space or notch"),
    ("NW_c",   "length", "NWell enclosure of P+Activ"),
    ("NW_d",   "length", "NWell space to N+Activ"),
    ("NW_e",   "length", "NWell enclosure of NWell tie"),
    ("NW_f",   "length", "NWell space to substrate tie"),
    ("pSD_i",  "length", "pSD enclosure of PFET gate"),
]

# output name, kit layer
LAYERS = [
    ("activ",          "Activ.drawing"),
    ("gatpoly",        "GatPoly.drawing"),
    ("psd",            "pSD.drawing"),
    ("nwell",          "NWell.drawing"),
    ("cont",           "Cont.drawing"),
    ("metal1",         "Metal1.drawing"),
    ("metal1_pin",     "Metal1.pin"),
    ("metal1_text",    "Metal1.text"),
    ("via1",           "Via1.drawing"),
    ("metal2",         "Metal2.drawing"),
    ("metal2_pin",     "Metal2.pin"),
    ("metal2_text",    "Metal2.text"),
    ("prboundary",     "prBoundary.boundary"),
]

PIN_LAYERS = {"Metal1": "l_metal1", "Metal2": "l_metal2"}


def read_rules(kit_root):
    path = pathlib.Path(kit_root) / RULES_FILE
    try:
        with open(path, "rb") as handle:
            document = json.load(handle)
    except FileNotFoundError:
        raise TechError(f"{path}: no rule file")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TechError(f"{path}: garbled rule file ({error})")
    if not isinstance(document, dict) or not isinstance(document.get("drc_rules"), dict):
        raise TechError(f"{path}: no drc_rules table")
    return document["drc_rules"]


def read_layers(kit_root):
    path = pathlib.Path(kit_root) / LAYERS_FILE
    try:
        tree = ElementTree.parse(path)
    except FileNotFoundError:
        raise TechError(f"{path}: no layer table")
    except ElementTree.ParseError as error:
        raise TechError(f"{path}: garbled layer table ({error})")
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name and source:
            layers[name.strip()] = source.strip()
    return layers


# ---------------------------------------------------------------
# values
# ---------------------------------------------------------------

def rule_values(rules):
    values = {}
    for name, kind, _ in RULES:
        if name not in rules:
            raise TechError(f"rule {name} missing from {RULES_FILE}")
        value = rules[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TechError(f"rule {name} is not a number: {value!r}")
        scale = 1e6 if kind == "area" else 1e3
        values[name] = round(value * scale)
    return values


def layer_numbers(layers):
    numbers = {}
    for output, kit_name in LAYERS:
        if kit_name not in layers:
            raise TechError(f"layer {kit_name} missing from {LAYERS_FILE}")
        source = layers[kit_name]
        try:
            layer, datatype = (int(part) for part in source.split("@")[0].split("/"))
        except ValueError:
            raise TechError(f"layer {kit_name} has an unreadable source {source!r}")
        numbers[output] = (layer, datatype)
    return numbers


def frame_entry(frame, table, key):
    try:
        return frame[table][key]
    except (KeyError, TypeError):
        raise TechError(f"frame.toml has no {table}.{key}")


def frame_length(frame, table, key, index=None):
    value = frame_entry(frame, table, key)
    name = f"{table}.{key}"
    if index is not None:
        if not isinstance(value, list) or len(value) != 2:
            raise TechError(f"frame.toml {name} is not a pair of numbers")
        value = value[index]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TechError(f"frame.toml {name} is not a number: {value!r}")
    return round(value * 1000)


def frame_values(frame, rules, layers):
    frame_nm = lambda key, index=None: frame_length(frame, "frame", key, index)
    device_nm = lambda key: frame_length(frame, "devices", key)

    values = {
        "site_width":     frame_nm("site_width"),
        "height":         frame_nm("height"),
        "rail_width":     frame_nm("rail_width"),
        "pin_width":      frame_nm("pin_width"),
        "pin_x0":         frame_nm("pin_x0"),
        "pin_pitch":      frame_nm("pin_pitch"),
        "nwell_bottom":   frame_nm("nwell_y", 0),
        "psd_bottom":     frame_nm("psd_pmos_y", 0),
        "tie_vss_top":    frame_nm("tie_vss_y", 1),
        "tie_vdd_bottom": frame_nm("tie_vdd_y", 0),
        "length":         device_nm("length"),
        "w_min":          device_nm("w_min"),
        "w_max_n":        device_nm("w_max_n"),
        "w_max_p":        device_nm("w_max_p"),
    }
    if values["site_width"] <= 0:
        raise TechError("frame.toml frame.site_width must be positive")

    pin_layer = frame_entry(frame, "frame", "pin_layer")
    if pin_layer not in PIN_LAYERS:
        raise TechError(f"frame.toml pin_layer {pin_layer} is neither Metal1 nor Metal2")
    values["pin_layer"] = PIN_LAYERS[pin_layer]

    boundary = frame_entry(frame, "frame", "boundary_layer")
    if not isinstance(boundary, list) or tuple(boundary) != layers["prboundary"]:
        raise TechError(f"frame.toml boundary_layer {boundary} is not the kit's "
                        f"prBoundary.boundary {list(layers['prboundary'])}")

    if values["pin_pitch"] != values["site_width"]:
        raise TechError("frame.toml pin_pitch differs from site_width")
    if (values["pin_x0"] * 2) % values["site_width"]:
        raise TechError("frame.toml pin_x0 is not on the half-site grid")

    # unit cell
    contacted_pitch = rules["Gat_a"] + rules["Cnt_a"] + 2 * rules["Cnt_f"]
    values["unit_sites"] = -(-contacted_pitch // values["site_width"])
    values["unit_cell_width"] = values["unit_sites"] * values["site_width"]

    # device rows
    offset_vss = values["tie_vss_top"] + rules["Act_b"]
    offset_vdd = values["height"] - values["tie_vdd_bottom"] + rules["Act_b"]
    offset = max(offset_vss, offset_vdd)
    values["transistor_offset_y"] = offset

    nmos_top = offset + values["w_max_n"]
    nmos_limit = values["nwell_bottom"] - rules["NW_d"]
    if nmos_top > nmos_limit:
        raise TechError(f"widest NMOS reaches y = {nmos_top} nm, above NWell bottom "
                        f"less NW_d ({nmos_limit} nm)")
    pmos_bottom = values["height"] - offset - values["w_max_p"]
    pmos_limit = values["psd_bottom"] + rules["pSD_i"]
    if pmos_bottom < pmos_limit:
        raise TechError(f"widest PMOS reaches y = {pmos_bottom} nm, below pSD bottom "
                        f"plus pSD_i ({pmos_limit} nm)")
    return values


# ---------------------------------------------------------------
# text
# ---------------------------------------------------------------

def ruled(title):
    return ["", BANNER, f"# {title}", BANNER, ""]


def aligned(rows, width=24):
    lines = []
    for name, value, note in rows:
        left = f"{name:<{width}} = {value}"
        lines.append(f"{left:<40}  # {note}" if note else left)
    return lines


def render(rules, layers, values):
    pin = values["pin_layer"]

    lines = [
        BANNER,
        "# sg13g2_lclayout.py  lclayout technology for the slice frame",
        BANNER,
        "# Generated by `python3 -m tally.tech` from the kit's rule values",
        f"# ($PDK_ROOT/ihp-sg13g2/{RULES_FILE}),",
        f"# its layer table ($PDK_ROOT/ihp-sg13g2/{LAYERS_FILE}) and frame.toml.",
        "# Do not edit. Lengths are in nm, areas in nm2.",
        "",
        "# lclayout reads layermap and via_layers from this module, so the layer",
        "# names are imported whole.",
        "from lclayout.layout.layers import *",
        "from lclayout.writer.gds_writer import GdsWriter",
        "",
        "db_unit = 1e-9",
        "transistor_channel_width_sizing = 1",
    ]

    lines += ruled("kit rules, sg13g2_tech_default.json")
    lines += aligned([(name, rules[name], description) for name, _, description in RULES], 8)

    lines += ruled("kit layers, sg13g2.lyp")
    kit_names = dict(LAYERS)
    lines += aligned([(f"gds_{name}", layers[name], kit_names[name]) for name, _ in LAYERS], 18)

    lines += ruled("frame, frame.toml")
    lines += [
        "# lclayout puts one gate on every unit cell. A contact between two",
        "# gates needs Gat_a + Cnt_a + 2 * Cnt_f, more than one site, so the unit",
        "# cell is the smallest whole number of sites that holds it.",
    ]
    lines += aligned([
        ("site_width",              values["site_width"],  "frame site_width"),
        ("unit_cell_width",         values["unit_cell_width"],
                                    f"{values['unit_sites']} sites"),
        ("unit_cell_height",        values["height"],      "frame height"),
        ("power_rail_width",        values["rail_width"],  "frame rail_width"),
        ("gate_length",             values["length"],      "devices length"),
        ("gate_extension",          "Gat_c",               None),
        ("minimum_gate_width_nfet", values["w_min"],       "devices w_min"),
        ("minimum_gate_width_pfet", values["w_min"],       "devices w_min"),
        ("minimum_pin_width",       values["pin_width"],   "frame pin_width"),
    ])
    lines += [
        "",
        "# Both device rows keep Act_b from the rail ties. The widest devices of",
        "# the row (devices w_max_n, w_max_p) then end NW_d below NWell and pSD_i",
        "# inside pSD, which tally.tech checks.",
    ]
    lines += aligned([
        ("transistor_offset_y",     values["transistor_offset_y"],
                                    "rail tie edge + Act_b"),
        ("widest_nmos",             values["w_max_n"],     "devices w_max_n"),
        ("widest_pmos",             values["w_max_p"],     "devices w_max_p"),
    ])
    lines += [
        "",
        f"pin_layer   = {pin}",
        "power_layer = [l_metal1]",
        "connectable_layers = {l_nwell}",
    ]

    lines += ruled("routing grid")
    lines += [
        "# Columns are half a site apart, so the gates and the pin columns",
        "# (x = pin_x0 + k * site_width) are both on the grid. Rows are one",
        "# Metal1 pitch apart from the VSS rail centre. lclayout treats the rail",
        "# as a row of nodes, and a row half a pitch up would put the rail one",
        "# pitch from the lowest contact of a narrow NMOS and block it.",
    ]
    lines += aligned([
        ("routing_grid_pitch_x", "site_width // 2", None),
        ("routing_grid_pitch_y", "M1_a + M1_b",     None),
        ("grid_offset_x",        values["pin_x0"],  "frame pin_x0"),
        ("grid_offset_y",        0,                 None),
    ])
    lines.append("grid_ys = list(range(grid_offset_y, unit_cell_height, routing_grid_pitch_y))")

    lines += ruled("output layers")
    lines += [
        "# p+ Activ is drawn on both Activ and pSD. lclayout has no separate",
        "# implant layer around its PMOS rows, so pSD equals the diffusion.",
        "output_map = {",
        "    l_ndiffusion:   gds_activ,",
        "    l_pdiffusion:   [gds_activ, gds_psd],",
        "    l_nplus:        gds_activ,",
        "    l_pplus:        [gds_activ, gds_psd],",
        "    l_nwell:        gds_nwell,",
        "    l_poly:         gds_gatpoly,",
        "    l_ndiff_contact: gds_cont,",
        "    l_pdiff_contact: gds_cont,",
        "    l_poly_contact: gds_cont,",
        "    l_metal1:       gds_metal1,",
        "    l_metal1_label: gds_metal1_text,",
        "    l_metal1_pin:   gds_metal1_pin,",
        "    l_via1:         gds_via1,",
        "    l_metal2:       gds_metal2,",
        "    l_metal2_label: gds_metal2_text,",
        "    l_metal2_pin:   gds_metal2_pin,",
        "    l_abutment_box: gds_prboundary,",
        "}",
        "",
        "output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]",
    ]

    lines += ruled("rules by layer")
    lines += [
        "routing_layers = {",
        "    l_ndiffusion: '',",
        "    l_pdiffusion: '',",
        "    l_nplus:      '',",
        "    l_pplus:      '',",
        "    l_poly:       'v',",
        "    l_metal1:     'hv',",
        "    l_metal2:     'v',",
        "}",
        "",
        "min_spacing = {",
        "    (l_ndiffusion, l_ndiffusion):       Act_b,",
        "    (l_pdiffusion, l_pdiffusion):       Act_b,",
        "    (l_ndiffusion, l_pdiffusion):       Act_b,",
        "    (l_nplus, l_ndiffusion):            Act_b,",
        "    (l_nplus, l_pdiffusion):            Act_b,",
        "    (l_pplus, l_ndiffusion):            Act_b,",
        "    (l_pplus, l_pdiffusion):            Act_b,",
        "    (l_nplus, l_pplus):                 Act_b,",
        "    (l_poly, l_poly):                   Gat_b,",
        "    (l_poly, l_ndiffusion):             Gat_d,",
        "    (l_poly, l_pdiffusion):             Gat_d,",
        "    (l_poly, l_nplus):                  Gat_d,",
        "    (l_poly, l_pplus):                  Gat_d,",
        "    (l_poly, l_ndiff_contact):          Cnt_f,",
        "    (l_poly, l_pdiff_contact):          Cnt_f,",
        "    (l_ndiffusion, l_poly_contact):     Cnt_e,",
        "    (l_pdiffusion, l_poly_contact):     Cnt_e,",
        "    (l_ndiff_contact, l_ndiff_contact): Cnt_b,",
        "    (l_pdiff_contact, l_pdiff_contact): Cnt_b,",
        "    (l_poly_contact, l_poly_contact):   Cnt_b,",
        "    (l_ndiff_contact, l_pdiff_contact): Cnt_b,",
        "    (l_ndiff_contact, l_poly_contact):  Cnt_b,",
        "    (l_pdiff_contact, l_poly_contact):  Cnt_b,",
        "    (l_metal1, l_metal1):               M1_b,",
        "    (l_via1, l_via1):                   V1_b,",
        "    (l_metal2, l_metal2):               Mn_b,",
        "    (l_nwell, l_nwell):                 NW_b,",
        "    # There is no PWell layer in the output. The two wells abut.",
        "    (l_nwell, l_pwell):                 0,",
        "}",
        "",
        "minimum_width = {",
        "    l_ndiffusion: Act_a,",
        "    l_pdiffusion: Act_a,",
        "    l_poly:       Gat_a,",
        "    l_metal1:     M1_a,",
        "    l_metal2:     Mn_a,",
        "    l_nwell:      NW_a,",
        "}",
        "",
        "wire_width = {",
        "    l_poly:   Gat_a,",
        "    l_metal1: M1_a,",
        "    l_metal2: Mn_a,",
        "}",
        "wire_width_horizontal = dict(wire_width)",
        "",
        "via_size = {",
        "    l_ndiff_contact: Cnt_a,",
        "    l_pdiff_contact: Cnt_a,",
        "    l_poly_contact:  Cnt_a,",
        "    l_via1:          V1_a,",
        "}",
        "",
        "# Metal enclosures use the end cap value on every side because lclayout",
        "# does not tell end caps from sides.",
        "minimum_enclosure = {",
        "    (l_ndiffusion, l_ndiff_contact): Cnt_c,",
        "    (l_pdiffusion, l_pdiff_contact): Cnt_c,",
        "    (l_nplus, l_ndiff_contact):      Cnt_c,",
        "    (l_pplus, l_pdiff_contact):      max(Cnt_c, Cnt_g2),",
        "    (l_poly, l_poly_contact):        Cnt_d,",
        "    (l_metal1, l_ndiff_contact):     M1_c1,",
        "    (l_metal1, l_pdiff_contact):     M1_c1,",
        "    (l_metal1, l_poly_contact):      M1_c1,",
        "    (l_metal1, l_via1):              V1_c1,",
        "    # The rule file has no Metal2 end cap rule over Via1 (M2.c1 of the",
        "    # full deck, 0.05 um). Vn_c1, the same end cap one via up, stands in.",
        "    (l_metal2, l_via1):              max(Mn_c, Vn_c1),",
        "    (l_nwell, l_pdiffusion):         NW_c,",
        "    (l_pwell, l_ndiffusion):         NW_d,",
        "    (l_nwell, l_nplus):              NW_e,",
        "    (l_pwell, l_pplus):              NW_f,",
        "}",
        "",
        "minimum_notch = {",
        "    l_ndiffusion: Act_b,",
        "    l_pdiffusion: Act_b,",
        "    l_poly:       Gat_b,",
        "    l_metal1:     M1_b,",
        "    l_metal2:     Mn_b,",
        "    l_nwell:      NW_b,",
        "}",
        "",
        "min_area = {",
        "    l_poly:   Gat_e,",
        "    l_metal1: M1_d,",
        "    l_metal2: Mn_d,",
        "}",
    ]

    lines += ruled("router costs")
    lines += [
        "# Router costs are lclayout weights, not kit rules.",
        "orientation_change_penalty = 100",
        "",
        "weights_horizontal = {",
        "    l_poly:   2,",
        "    l_metal1: 1,",
        "    l_metal2: 4,",
        "}",
        "weights_vertical = {",
        "    l_poly:   2,",
        "    l_metal1: 2,",
        "    l_metal2: 1,",
        "}",
        "",
        "via_weights = {",
        "    (l_metal1, l_ndiffusion): 500,",
        "    (l_metal1, l_pdiffusion): 500,",
        "    (l_metal1, l_nplus):      500,",
        "    (l_metal1, l_pplus):      500,",
        "    (l_metal1, l_poly):       500,",
        "    (l_metal1, l_metal2):     400,",
        "}",
        "",
        "multi_via = {",
        "    (l_metal1, l_poly):   1,",
        "    (l_metal1, l_metal2): 1,",
        "}",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------
# entry
# ---------------------------------------------------------------

def build(kit=slice_frame.KIT, frame_path=None):
    root = slice_frame.kit_root(kit)
    rules = rule_values(read_rules(root))
    layers = layer_numbers(read_layers(root))
    values = frame_values(slice_frame.load(frame_path), rules, layers)
    return render(rules, layers, values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tally.tech")
    parser.add_argument("--kit", default=slice_frame.KIT)
    parser.add_argument("--frame", default=None)
    parser.add_argument("--output", default=str(OUTPUT))
    options = parser.parse_args(argv)

    try:
        text = build(options.kit, options.frame)
    except (TechError, slice_frame.FrameError) as error:
        print(f"tally.tech: {error}", file=sys.stderr)
        return 1

    output = pathlib.Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_bytes(text.encode("utf-8"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
