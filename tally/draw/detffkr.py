# ---------------------------------------------------------------
# detffkr.py  lt_detffkr_1 static DET flip-flop with reset
# ---------------------------------------------------------------

from tally.draw import detff, detffk, detffr
from tally.draw.detff import Y_NCONT, Y_PCONT
from tally.draw.detffr import X_END, X_P
from tally.draw.slice import Shifted, check_range, framed

NAME = "lt_detffkr_1"
PORTS = ["D", "RESET_B", "CLK", "Q", "Q_N", "VDD", "VSS"]
SITES_MIN = 27

# Floorplan, left to right: the clock inverter and NAND of lt_detffr_1,
# then lt_detffk_1 from its clocked branches to its outputs, one site to
# the right. The NAND drives P and N on the rows that the data pair of
# lt_detffk_1 uses.

SHIFT = detffr.SHIFT

PIN_COLUMNS = {"RESET_B": 2, "D": 3, "CLK": 6, "Q": 26, "Q_N": 24}

NAND_SHARED = [("MP1", "MP13"), ("MN2", "MN14")]
SHARED      = NAND_SHARED + detffk.CORE_SHARED
DEVICES     = ["MP7", "MN8", "MP1", "MP13", "MN2", "MN14"] + detffk.CORE_DEVICES


# ---------------------------------------------------------------
# widths
# ---------------------------------------------------------------

def widths(entry):
    return detffk.widths(NAME, entry, SHARED, DEVICES)


def check_widths(table, frame):
    check_range(NAME, table, frame)
    detffk.check_core(NAME, table, frame)
    detffr.check_front(NAME, table)


# ---------------------------------------------------------------
# cell
# ---------------------------------------------------------------

def draw(frame, entry):
    cell = framed(frame, NAME, entry, PORTS, PIN_COLUMNS, SITES_MIN)
    table = widths(entry)
    check_widths(table, frame)

    places = {net: cell.pin(net, index) for net, index in PIN_COLUMNS.items()}
    detffr.front_diffusion(cell, table)
    detffr.clock(cell)
    detffr.nand(cell, places)

    core = Shifted(cell, SHIFT)
    detff.shared_nodes(core, ((Y_NCONT, X_END - SHIFT), (Y_PCONT, X_P - SHIFT)))
    detffk.core(core, table, *(places[net] - SHIFT for net in ("CLK", "Q", "Q_N")))
    return cell
