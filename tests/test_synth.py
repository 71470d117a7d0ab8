# ---------------------------------------------------------------
# test_synth.py  Yosys keeps plain registers off the DET cells
# ---------------------------------------------------------------

# Yosys 0.69 reads only clocked_on of an ff group and drops
# clocked_on_also without a warning, so lt_detff_1 looks like a plain
# rising-edge flip-flop ($_DFF_P_). The kit has no flip-flop without
# reset, so dfflibmap takes lt_detff_1 as the exact match for every
# rising-edge register, whatever its area. Only dont_use keeps it out.

import json
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT    = pathlib.Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
HAND    = CASES / "verilog_detff.lib"
TYPICAL = ROOT / "lib" / "lt_tt_1p20V_25C.lib"
KIT_LIB = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref"
           / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")

LIBRARIES = [
    pytest.param(HAND, id="hand"),
    pytest.param(TYPICAL, id="typical", marks=pytest.mark.skipif(
        not TYPICAL.is_file(), reason="lib/lt_tt_1p20V_25C.lib is not committed yet")),
]
DESIGNS = ["synth_register", "synth_register_reset", "synth_register_falling"]


def yosys(tmp_path, script):
    program = shutil.which("yosys")
    assert program, "yosys is not on PATH"
    assert KIT_LIB.is_file(), f"no kit Liberty at {KIT_LIB}"
    result = subprocess.run([program, "-p", "; ".join(script)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    return result.stdout


def synthesise(tmp_path, liberty, design, options=""):
    netlist = tmp_path / f"{design}.json"
    log = yosys(tmp_path, [
        f"read_liberty -lib {KIT_LIB}",
        f"read_liberty -lib {liberty}",
        f"read_verilog {CASES / design}.v",
        f"synth -top {design}",
        f"dfflibmap {options} -liberty {KIT_LIB} -liberty {liberty}",
        f"abc -liberty {KIT_LIB} -liberty {liberty}",
        "opt_clean",
        f"write_json {netlist}",
    ])
    cells = json.loads(netlist.read_text())["modules"][design]["cells"]
    return sorted(cell["type"] for cell in cells.values()), log


def without_dont_use(tmp_path, area=None):
    text = HAND.read_text()
    assert text.count("    dont_use : true;\n") == 1
    text = text.replace("    dont_use : true;\n", "")
    if area is not None:
        assert text.count("    area : 25.4016;\n") == 1
        text = text.replace("    area : 25.4016;\n", f"    area : {area};\n")
    copy = tmp_path / "verilog_detff_no_dont_use.lib"
    copy.write_text(text)
    return copy


def kit_flip_flop_areas():
    text = KIT_LIB.read_text()
    found = re.findall(r"cell \((sg13g2_s?df\w+)\)\s*\{\s*area : ([\d.]+);", text)
    assert found, "no flip-flop in the kit Liberty"
    return {name: float(area) for name, area in found}


# ---------------------------------------------------------------
# the library as shipped
# ---------------------------------------------------------------

@pytest.mark.parametrize("design", DESIGNS)
@pytest.mark.parametrize("liberty", LIBRARIES)
def test_register_maps_to_kit_flip_flop(tmp_path, liberty, design):
    types, _ = synthesise(tmp_path, liberty, design)
    assert any(kind.startswith("sg13g2_df") for kind in types), types
    assert not any(kind.startswith("lt_") for kind in types), types
    assert not any(kind.startswith("$") for kind in types), types


@pytest.mark.parametrize("liberty", LIBRARIES)
def test_dfflibmap_skips_dont_use_cell(tmp_path, liberty):
    # no -dont_use given, the Liberty attribute alone removes the cell from the list
    _, log = synthesise(tmp_path, liberty, "synth_register")
    listed = re.findall(r"cell (\S+) \(.*\) is a direct match", log)
    assert "sg13g2_dfrbpq_1" in listed
    assert not any(name.startswith("lt_") for name in listed), listed


# ---------------------------------------------------------------
# the same cell without dont_use
# ---------------------------------------------------------------

def test_without_dont_use_register_lands_on_detff(tmp_path):
    copy = without_dont_use(tmp_path)
    assert 25.4016 < min(kit_flip_flop_areas().values())
    types, log = synthesise(tmp_path, copy, "synth_register")
    assert "cell lt_detff_1 (noninv, pins=3, area=25.40) is a direct match " \
           "for cell type $_DFF_P_." in log
    assert types == ["lt_detff_1"]


def test_without_dont_use_falling_register_lands_on_detff(tmp_path):
    copy = without_dont_use(tmp_path)
    types, _ = synthesise(tmp_path, copy, "synth_register_falling")
    assert types == ["lt_detff_1", "sg13g2_inv_1"]


def test_without_dont_use_area_does_not_protect(tmp_path):
    copy = without_dont_use(tmp_path, area=100.0)
    assert 100.0 > max(kit_flip_flop_areas().values())
    types, _ = synthesise(tmp_path, copy, "synth_register")
    assert types == ["lt_detff_1"]


def test_without_dont_use_reset_register_stays_on_kit(tmp_path):
    copy = without_dont_use(tmp_path)
    types, _ = synthesise(tmp_path, copy, "synth_register_reset")
    assert types == ["sg13g2_dfrbpq_1"]


def test_dont_use_option_also_protects(tmp_path):
    copy = without_dont_use(tmp_path)
    types, _ = synthesise(tmp_path, copy, "synth_register", options="-dont_use lt_*")
    assert types == ["sg13g2_dfrbpq_1"]


def test_yosys_models_detff_as_rising_edge_only(tmp_path):
    netlist = tmp_path / "model.json"
    yosys(tmp_path, [f"read_liberty {HAND}", f"write_json {netlist}"])
    module = json.loads(netlist.read_text())["modules"]["lt_detff_1"]
    clock = module["ports"]["CLK"]["bits"]
    kinds = sorted(cell["type"] for cell in module["cells"].values())
    assert kinds == ["$_DFF_P_", "$_DFF_P_", "$_NOT_"]
    assert all(cell["connections"]["C"] == clock
               for cell in module["cells"].values() if cell["type"] == "$_DFF_P_")
