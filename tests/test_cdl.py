# ---------------------------------------------------------------
# test_cdl.py  CDL writer
# ---------------------------------------------------------------

import pathlib

import pytest

from tally import cdl

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_detff_devices_and_pins():
    ports, devices = cdl.read_schematic(ROOT / "cells" / "lt_detff_1.spice", "lt_detff_1")
    text = cdl.write("lt_detff_1", ports, devices)
    assert ".SUBCKT lt_detff_1 D CLK Q VDD VSS" in text
    assert "*.PININFO D:I CLK:I Q:O VDD:B VSS:B" in text
    assert "M9 PS N1 VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1" in text
    assert sum(line.startswith("M") for line in text.splitlines()) == 12


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="no schematic"):
        cdl.read_schematic(tmp_path / "none.spice", "lt_detff_1")


def test_garbled_device_line_fails():
    with pytest.raises(cdl.CdlError, match="not a kit MOS instance"):
        cdl.read_schematic(CASES / "cdl_garbled.spice", "lt_garbled")


def test_device_without_width_fails():
    with pytest.raises(cdl.CdlError, match="has no w"):
        cdl.read_schematic(CASES / "cdl_no_width.spice", "lt_no_width")


def test_unknown_port_direction_fails():
    ports, devices = cdl.read_schematic(CASES / "cdl_odd_port.spice", "lt_odd_port")
    with pytest.raises(cdl.CdlError, match="no pin direction for Z"):
        cdl.write("lt_odd_port", ports, devices)


def test_cell_absent_fails():
    with pytest.raises(cdl.CdlError, match="no .subckt lt_other"):
        cdl.read_schematic(ROOT / "cells" / "lt_detff_1.spice", "lt_other")


def test_tap_without_devices_is_written():
    ports, devices = cdl.read_schematic(ROOT / "cells" / "lt_tap_1.spice", "lt_tap_1")
    text = cdl.write("lt_tap_1", ports, devices)
    assert text.splitlines()[1:] == [".SUBCKT lt_tap_1 VDD VSS", "*.PININFO VDD:B VSS:B", ".ENDS"]


def test_signal_cell_without_devices_fails():
    with pytest.raises(cdl.CdlError, match="holds no device"):
        cdl.read_schematic(CASES / "cdl_no_device.spice", "lt_no_device")


def test_cell_without_ports_or_devices_fails():
    with pytest.raises(cdl.CdlError, match="holds no device"):
        cdl.read_schematic(CASES / "cdl_no_device.spice", "lt_no_ports")


def test_clkdrv_fingers_are_kept():
    ports, devices = cdl.read_schematic(ROOT / "cells" / "lt_clkdrv_4.spice", "lt_clkdrv_4")
    text = cdl.write("lt_clkdrv_4", ports, devices)
    assert "*.PININFO A:I X:O VDD:B VSS:B" in text
    assert "M3 X AB VDD VDD sg13_lv_pmos m=1 w=2.48u l=0.13u ng=2" in text
