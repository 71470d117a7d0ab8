# ---------------------------------------------------------------
# test_tech.py  lclayout technology file generator
# ---------------------------------------------------------------

import copy
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from tally import frame as slice_frame
from tally import tech

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def kit_file(name):
    return slice_frame.kit_root() / name


def kit_rules():
    with open(kit_file(tech.RULES_FILE), "rb") as handle:
        return json.load(handle)["drc_rules"]


def run_tech(*arguments, pdk_root=None, output=None):
    environment = dict(os.environ)
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    command = [sys.executable, "-m", "tally.tech", "--output", str(output)] + list(arguments)
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


@pytest.fixture
def copied_kit(tmp_path):
    root = tmp_path / "pdk"
    for name in (tech.RULES_FILE, tech.LAYERS_FILE):
        target = root / slice_frame.KIT / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(kit_file(name), target)
    return root


def fails_with(result, pattern, output):
    assert result.returncode != 0
    assert re.search(pattern, result.stderr), result.stderr
    assert not output.exists()


# ---------------------------------------------------------------
# kit values in the written file
# ---------------------------------------------------------------

def test_rule_values_match_kit(tmp_path):
    output = tmp_path / "tech.py"
    result = run_tech(output=output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()

    rules = kit_rules()
    assert rules["Cnt_a"] == 0.16
    assert rules["M1_b"] == 0.18
    for name in ("Cnt_a", "M1_b", "Mn_a", "V1_a"):
        written = re.search(rf"^{name}\s+=\s+(\d+)\s+#", text, re.MULTILINE)
        assert written, name
        assert int(written.group(1)) == round(rules[name] * 1000)


def test_area_rule_in_square_nm():
    values = tech.rule_values(kit_rules())
    assert values["M1_d"] == round(kit_rules()["M1_d"] * 1e6) == 90000


def test_layer_numbers_from_kit():
    layers = tech.layer_numbers(tech.read_layers(slice_frame.kit_root()))
    assert layers["activ"] == (1, 0)
    assert layers["metal2_pin"] == (10, 2)
    assert layers["prboundary"] == (189, 4)


def test_output_is_deterministic():
    assert tech.build() == tech.build()


# ---------------------------------------------------------------
# broken inputs
# ---------------------------------------------------------------

def test_missing_rule_key(copied_kit, tmp_path):
    path = copied_kit / slice_frame.KIT / tech.RULES_FILE
    document = json.loads(path.read_text())
    del document["drc_rules"]["M1_b"]
    path.write_text(json.dumps(document))
    output = tmp_path / "tech.py"
    fails_with(run_tech(pdk_root=copied_kit, output=output), r"rule M1_b missing", output)


def test_rule_not_a_number(copied_kit, tmp_path):
    path = copied_kit / slice_frame.KIT / tech.RULES_FILE
    document = json.loads(path.read_text())
    document["drc_rules"]["Cnt_a"] = "0.16"
    path.write_text(json.dumps(document))
    output = tmp_path / "tech.py"
    fails_with(run_tech(pdk_root=copied_kit, output=output), r"rule Cnt_a is not a number", output)


def test_garbled_rules(copied_kit, tmp_path):
    shutil.copyfile(CASES / "tech_garbled_rules.json", copied_kit / slice_frame.KIT / tech.RULES_FILE)
    output = tmp_path / "tech.py"
    fails_with(run_tech(pdk_root=copied_kit, output=output), r"garbled rule file", output)


def test_rules_without_table(copied_kit, tmp_path):
    (copied_kit / slice_frame.KIT / tech.RULES_FILE).write_text('{"rules": {}}')
    output = tmp_path / "tech.py"
    fails_with(run_tech(pdk_root=copied_kit, output=output), r"no drc_rules table", output)


def test_missing_rules_file(copied_kit, tmp_path):
    (copied_kit / slice_frame.KIT / tech.RULES_FILE).unlink()
    output = tmp_path / "tech.py"
    fails_with(run_tech(pdk_root=copied_kit, output=output), r"no rule file", output)


def test_garbled_layers(copied_kit, tmp_path):
    shutil.copyfile(CASES / "tech_garbled_layers.lyp", copied_kit / slice_frame.KIT / tech.LAYERS_FILE)
    output = tmp_path / "tech.py"
    fails_with(run_tech(pdk_root=copied_kit, output=output), r"garbled layer table", output)


def test_missing_layers_file(copied_kit, tmp_path):
    (copied_kit / slice_frame.KIT / tech.LAYERS_FILE).unlink()
    output = tmp_path / "tech.py"
    fails_with(run_tech(pdk_root=copied_kit, output=output), r"no layer table", output)


def test_missing_layer():
    layers = tech.read_layers(slice_frame.kit_root())
    del layers["Via1.drawing"]
    with pytest.raises(tech.TechError, match=r"layer Via1.drawing missing"):
        tech.layer_numbers(layers)


def test_unreadable_layer_source():
    layers = tech.read_layers(slice_frame.kit_root())
    layers["Via1.drawing"] = "19-0"
    with pytest.raises(tech.TechError, match=r"Via1.drawing has an unreadable source"):
        tech.layer_numbers(layers)


def test_unserved_kit(tmp_path):
    output = tmp_path / "tech.py"
    fails_with(run_tech("--kit", "nokit", output=output), r"kit nokit is not served", output)


def test_garbled_frame(tmp_path):
    frame_path = tmp_path / "frame.toml"
    frame_path.write_text("[frame]\nsite_width = = 0.48\n")
    output = tmp_path / "tech.py"
    fails_with(run_tech("--frame", str(frame_path), output=output), r"frame.toml", output)


# ---------------------------------------------------------------
# frame checks
# ---------------------------------------------------------------

@pytest.fixture
def inputs():
    root = slice_frame.kit_root()
    rules = tech.rule_values(tech.read_rules(root))
    layers = tech.layer_numbers(tech.read_layers(root))
    return slice_frame.load(), rules, layers


def test_missing_frame_key(inputs):
    frame, rules, layers = inputs
    del frame["devices"]["w_max_p"]
    with pytest.raises(tech.TechError, match=r"no devices.w_max_p"):
        tech.frame_values(frame, rules, layers)


def test_frame_pair_not_a_pair(inputs):
    frame, rules, layers = inputs
    frame["frame"]["nwell_y"] = [1.75]
    with pytest.raises(tech.TechError, match=r"frame.nwell_y is not a pair"):
        tech.frame_values(frame, rules, layers)


def test_frame_value_not_a_number(inputs):
    frame, rules, layers = inputs
    frame["frame"]["height"] = "3.78"
    with pytest.raises(tech.TechError, match=r"frame.height is not a number"):
        tech.frame_values(frame, rules, layers)


@pytest.mark.parametrize("width, fits", [(1.08, True), (1.085, False)])
def test_widest_nmos_limit(inputs, width, fits):
    frame, rules, layers = inputs
    frame["devices"]["w_max_n"] = width
    if fits:
        assert tech.frame_values(frame, rules, layers)["transistor_offset_y"] == 360
    else:
        with pytest.raises(tech.TechError, match=r"widest NMOS"):
            tech.frame_values(frame, rules, layers)


@pytest.mark.parametrize("width, fits", [(1.36, True), (1.365, False)])
def test_widest_pmos_limit(inputs, width, fits):
    frame, rules, layers = inputs
    frame["devices"]["w_max_p"] = width
    if fits:
        tech.frame_values(frame, rules, layers)
    else:
        with pytest.raises(tech.TechError, match=r"widest PMOS"):
            tech.frame_values(frame, rules, layers)


def test_row_offset_takes_larger_side(inputs):
    frame, rules, layers = inputs
    frame["devices"]["w_max_n"] = 1.0
    frame["devices"]["w_max_p"] = 1.3

    vss_larger = copy.deepcopy(frame)
    vss_larger["frame"]["tie_vss_y"] = [-0.2, 0.2]
    assert tech.frame_values(vss_larger, rules, layers)["transistor_offset_y"] == 410

    vdd_larger = copy.deepcopy(frame)
    vdd_larger["frame"]["tie_vdd_y"] = [3.58, 3.98]
    assert tech.frame_values(vdd_larger, rules, layers)["transistor_offset_y"] == 410


@pytest.mark.parametrize("space, sites", [(0.095, 1), (0.1, 2)])
def test_unit_cell_holds_contacted_gate(inputs, space, sites):
    frame, rules, layers = inputs
    rules = dict(rules, Cnt_f=round(space * 1000))
    values = tech.frame_values(frame, rules, layers)
    assert values["unit_sites"] == sites
    assert values["unit_cell_width"] == sites * 480


@pytest.mark.parametrize("x0, good", [(0.24, True), (0.245, False)])
def test_pin_column_on_half_site(inputs, x0, good):
    frame, rules, layers = inputs
    frame["frame"]["pin_x0"] = x0
    if good:
        tech.frame_values(frame, rules, layers)
    else:
        with pytest.raises(tech.TechError, match=r"pin_x0"):
            tech.frame_values(frame, rules, layers)


def test_pin_pitch_is_site(inputs):
    frame, rules, layers = inputs
    frame["frame"]["pin_pitch"] = 0.485
    with pytest.raises(tech.TechError, match=r"pin_pitch"):
        tech.frame_values(frame, rules, layers)


def test_pin_layer_served(inputs):
    frame, rules, layers = inputs
    frame["frame"]["pin_layer"] = "Metal3"
    with pytest.raises(tech.TechError, match=r"pin_layer Metal3"):
        tech.frame_values(frame, rules, layers)


def test_boundary_layer_is_kit(inputs):
    frame, rules, layers = inputs
    frame["frame"]["boundary_layer"] = [189, 0]
    with pytest.raises(tech.TechError, match=r"boundary_layer"):
        tech.frame_values(frame, rules, layers)
