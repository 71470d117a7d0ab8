# ---------------------------------------------------------------
# detffkr.py  lt_detffkr_1 static DET flip-flop with reset
# ---------------------------------------------------------------

from tally.draw import detff, detffk, detffr
from tally.draw.detff import N_BOTTOM, P_TOP, Y_NCONT, Y_PCONT
from tally.draw.detffr import CHAIN1, N_NAND_MAX, NAND_X, P_NAND_RANGE, X_END, X_P
from tally.draw.slice import DrawError, Shifted, check_range, framed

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
    for device in ("MP7", "MN8", "MN2"):
        if table[device] < 0.30:
            raise DrawError(f"{NAME}: {device} is narrower than its end contacts need (0.30)")
    if table["MN2"] > N_NAND_MAX:
        raise DrawError(f"{NAME}: MN2/MN14 wider than the clock pads beside them allow ({N_NAND_MAX})")
    if not P_NAND_RANGE[0] <= table["MP1"] <= P_NAND_RANGE[1]:
        raise DrawError(f"{NAME}: MP1/MP13 must lie in {P_NAND_RANGE[0]} to {P_NAND_RANGE[1]}, "
                        f"for the low VDD contact and the CLKB pad")
    if table["MN8"] > table["MN2"] or table["MP7"] > table["MP1"]:
        raise DrawError(f"{NAME}: the clock inverter shares its diffusion with the NAND and "
                        f"cannot be wider than it")


# ---------------------------------------------------------------
# cell
# ---------------------------------------------------------------

def diffusion(cell, table):
    left, right = CHAIN1
    for n_width, p_width, start in ((table["MN8"], table["MP7"], left), (table["MN2"], table["MP1"], NAND_X)):
        cell.rect("Activ", start, N_BOTTOM, right, round(N_BOTTOM + n_width, 6))
        cell.rect("Activ", start, round(P_TOP - p_width, 6), right, P_TOP)


def draw(frame, entry):
    cell = framed(frame, NAME, entry, PORTS, PIN_COLUMNS, SITES_MIN)
    table = widths(entry)
    check_widths(table, frame)

    places = {net: cell.pin(net, index) for net, index in PIN_COLUMNS.items()}
    diffusion(cell, table)
    detffr.clock(cell)
    detffr.nand(cell, places)

    core = Shifted(cell, SHIFT)
    detff.shared_nodes(core, ((Y_NCONT, X_END - SHIFT), (Y_PCONT, X_P - SHIFT)))
    detffk.core(core, table, *(places[net] - SHIFT for net in ("CLK", "Q", "Q_N")))
    return cell
