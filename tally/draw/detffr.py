# ---------------------------------------------------------------
# detffr.py  lt_detffr_1 dynamic DET flip-flop with reset
# ---------------------------------------------------------------

from tally.draw import detff
from tally.draw.detff import (CLK_TRACK, CLKB_TRACK, CONT_HALF, GATE_PASS_L, N_BOTTOM, N_END, P_END, P_TOP,
                              PAD_HALF, Y_NCONT, Y_PCONT, centre, supply, wall)
from tally.draw.slice import DrawError, GATE_LENGTH, Shifted, check_range, framed, width_table

NAME = "lt_detffr_1"
PORTS = ["D", "RESET_B", "CLK", "Q", "Q_N", "VDD", "VSS"]
SITES_MIN = 17

# Floorplan, left to right (PMOS / NMOS):
#   clock inverter and NAND   CLKB | CLK | VDD/VSS | RESET_B | P/NR | D | VDD/N
#   clock pads                CLK below, CLKB above
#   lt_detff_1 from N1 to Q, one site to the right
#   Q_N inverter              VDD/VSS | Q | Q_N
# The NAND's PMOS pair shares P, so its right end is VDD. That contact sits
# low and reaches VDD through a strap under the P row, which keeps the top
# row free for P on its way to the clocked branches. The NAND gates run
# through both rows, so CLK and CLKB cross them in Metal1 and drop to
# GatPoly on two pads between the NAND and N1. From N1 to Q the cell is
# drawn by the lt_detff_1 code, so N1, N2 and Q keep their spacing and
# shields. The Q_N inverter takes Q from a pad under the Q pin.

SHIFT         = 0.48

# ---------------------------------------------------------------
# columns (x)
# ---------------------------------------------------------------

CHAIN1        = (0.235, 2.065)
NAND_X        = 0.775
X_CLKB        = 0.385
GATE_CLK      = 0.575
X_CLK_PAD     = 0.74
X_RAIL1       = 0.895
GATE_RESET    = 1.085
X_P           = 1.405
GATE_D        = 1.595
X_D_PAD       = 1.645
X_END         = 1.915
X_GAP         = 2.055
RESET_PAD     = (0.995, 1.305)
D_PAD         = (1.485, 1.795)

X_VDD_STUB    = 6.28

INVERTER      = (7.175, 7.985)
X_RAIL_QN     = 7.325
GATE_QN       = 7.515
X_QN          = 7.835

PIN_COLUMNS   = {"RESET_B": 2, "D": 3, "CLK": 6, "Q": 14, "Q_N": 16}

# ---------------------------------------------------------------
# levels (y)
# ---------------------------------------------------------------

Y_CLK         = 1.39
Y_GATES       = 1.845
Y_CLKB        = 2.30
Y_VDD_END     = 2.79
Y_QN_PAD      = 1.90
SHIELD_LOW    = 0.85
STUB_LOW      = 1.45
PAD_M1        = 0.155

# Limits of the NAND widths, from the clock pads beside its right end
# and from its end contacts.
N_NAND_MAX    = 0.69
P_NAND_RANGE  = (0.66, 0.78)

# NWell enclosure of P+ and space to N+ diffusion (NW.c, NW.d), and
# GatPoly space to Activ (Gat.d)
WELL_GAP      = 0.31
POLY_GAP      = 0.07

NAND_SHARED   = [("MP1", "MP13"), ("MN2", "MN14")]
SHARED        = NAND_SHARED + detff.CORE_SHARED


# ---------------------------------------------------------------
# widths
# ---------------------------------------------------------------

# clock inverter and NAND, also drawn in lt_detffkr_1
def check_front(name, table):
    for device in ("MP7", "MN8", "MN2"):
        if table[device] < 0.30:
            raise DrawError(f"{name}: {device} is narrower than its end contacts need (0.30)")
    if table["MN2"] > N_NAND_MAX:
        raise DrawError(f"{name}: MN2/MN14 wider than the clock pads beside them allow ({N_NAND_MAX})")
    if not P_NAND_RANGE[0] <= table["MP1"] <= P_NAND_RANGE[1]:
        raise DrawError(f"{name}: MP1/MP13 must lie in {P_NAND_RANGE[0]} to {P_NAND_RANGE[1]}, "
                        f"for the low VDD contact and the CLKB pad")
    if table["MN8"] > table["MN2"] or table["MP7"] > table["MP1"]:
        raise DrawError(f"{name}: the clock inverter shares its diffusion with the NAND and "
                        f"cannot be wider than it")


def check_widths(table, frame):
    for device in ("MP7", "MN8", "MP15", "MN16"):
        if device not in table:
            raise DrawError(f"{NAME}: no width for {device} in frame.toml")
    check_range(NAME, table, frame)
    detff.check_core(NAME, table)
    check_front(NAME, table)
    for device in ("MP15", "MN16"):
        if table[device] < 0.30:
            raise DrawError(f"{NAME}: {device} is narrower than its end contacts need (0.30)")
    edge = frame["frame"]["nwell_y"][0]
    low = min(edge - WELL_GAP, Y_QN_PAD - PAD_HALF - POLY_GAP)
    high = max(edge + WELL_GAP, Y_QN_PAD + PAD_HALF + POLY_GAP)
    if round(N_BOTTOM + table["MN16"], 6) > low or round(P_TOP - table["MP15"], 6) < high:
        raise DrawError(f"{NAME}: MP15/MN16 reach the NWell edge or the Q pad")


# ---------------------------------------------------------------
# diffusion
# ---------------------------------------------------------------

def front_diffusion(cell, table):
    left, right = CHAIN1
    for n_width, p_width, start in ((table["MN8"], table["MP7"], left), (table["MN2"], table["MP1"], NAND_X)):
        cell.rect("Activ", start, N_BOTTOM, right, round(N_BOTTOM + n_width, 6))
        cell.rect("Activ", start, round(P_TOP - p_width, 6), right, P_TOP)


def diffusion(cell, table):
    front_diffusion(cell, table)

    left, right = INVERTER
    cell.rect("Activ", left, N_BOTTOM, right, round(N_BOTTOM + table["MN16"], 6))
    cell.rect("Activ", left, round(P_TOP - table["MP15"], 6), right, P_TOP)


# ---------------------------------------------------------------
# clock inverter and clock tracks
# ---------------------------------------------------------------

def clock(cell):
    # inverter output CLKB, a wall at the left edge
    wall(cell, X_CLKB)
    cell.gate(GATE_CLK, N_END, P_END)

    # CLK leaves the inverter gate on a pad right of the CLKB wall
    cell.rect("GatPoly", GATE_CLK, Y_CLK - PAD_HALF, X_CLK_PAD, Y_CLK + PAD_HALF)
    cell.poly_contact(X_CLK_PAD, Y_CLK, "y")

    # both clocks in Metal1 over the NAND, then GatPoly under N1
    for y, start, track in ((Y_CLK, X_CLK_PAD, CLK_TRACK), (Y_CLKB, X_CLKB, CLKB_TRACK)):
        cell.rect("Metal1", start - CONT_HALF, y - CONT_HALF, X_GAP + CONT_HALF, y + CONT_HALF)
        cell.poly_contact(X_GAP, y, "y")
        cell.rect("GatPoly", X_GAP, track[0], GATE_PASS_L + SHIFT, track[1])


# ---------------------------------------------------------------
# NAND of D and RESET_B
# ---------------------------------------------------------------

def nand(cell, places):
    pads = ((GATE_RESET, centre(GATE_RESET), "RESET_B", RESET_PAD), (GATE_D, X_D_PAD, "D", D_PAD))
    for gate, x, net, (left, right) in pads:
        cell.gate(gate, N_END, P_END)
        cell.poly_contact(x, Y_GATES, "y")
        cell.via1(places[net], Y_GATES)
        cell.rect("Metal1", left, Y_GATES - PAD_M1, right, Y_GATES + PAD_M1)

    # supplies, the right-hand VDD through its strap
    supply(cell, X_RAIL1, Y_NCONT, 0)
    supply(cell, X_RAIL1, Y_PCONT, cell.height)
    cell.contact(X_END, Y_VDD_END)
    strap = (Y_VDD_END - CONT_HALF, Y_VDD_END + CONT_HALF)
    cell.rect("Metal1", X_RAIL1 - CONT_HALF, strap[0], X_END, strap[1])
    cell.rect("Metal1", X_RAIL1 - CONT_HALF, strap[0], X_RAIL1 + CONT_HALF, Y_PCONT)

    # P and N, on to the clocked branches in the top and bottom rows
    cell.contact(X_P, Y_PCONT)
    cell.contact(X_END, Y_NCONT)


# ---------------------------------------------------------------
# Q_N inverter
# ---------------------------------------------------------------

def inverter(cell, q_x, qn_x):
    cell.gate(GATE_QN, N_END, P_END)
    cell.rect("GatPoly", q_x, Y_QN_PAD - GATE_LENGTH / 2, GATE_QN, Y_QN_PAD + GATE_LENGTH / 2)
    cell.poly_contact(q_x, Y_QN_PAD, "y")
    cell.via1(q_x, Y_QN_PAD)
    cell.rect("Metal1", q_x - PAD_HALF, Y_QN_PAD - PAD_M1, q_x + PAD_HALF, Y_QN_PAD + PAD_M1)

    # supply contacts keep clear of the ends of the Q rows
    supply(cell, X_RAIL_QN, Y_NCONT, 0, "y")
    supply(cell, X_RAIL_QN, Y_PCONT, cell.height, "y")

    wall(cell, X_QN)
    cell.via1(qn_x, Y_QN_PAD)


# The inverter's Q pad and gate face N1's column across an empty gap,
# which added 16 aF between Q and N1. The VDD shield right of N1 is
# therefore carried down to the NMOS stack, and a VDD stub hangs from
# the VDD track between N1's pad and the Q pad.
def shields(cell):
    cell.gate(detff.X_SHIELD_R + SHIFT - GATE_LENGTH / 2, SHIELD_LOW, detff.Y_SHIELD)
    cell.rect("Metal1", X_VDD_STUB - CONT_HALF, STUB_LOW, X_VDD_STUB + CONT_HALF, detff.VDD_TRACK[1])


# ---------------------------------------------------------------
# cell
# ---------------------------------------------------------------

def draw(frame, entry):
    cell = framed(frame, NAME, entry, PORTS, PIN_COLUMNS, SITES_MIN)
    table = width_table(NAME, entry, SHARED)
    check_widths(table, frame)

    places = {net: cell.pin(net, index) for net, index in PIN_COLUMNS.items()}
    diffusion(cell, table)
    clock(cell)
    nand(cell, places)

    core = Shifted(cell, SHIFT)
    detff.shared_nodes(core, ((Y_NCONT, X_END - SHIFT), (Y_PCONT, X_P - SHIFT)))
    detff.core(core, table, places["CLK"] - SHIFT, places["Q"] - SHIFT)

    inverter(cell, places["Q"], places["Q_N"])
    shields(cell)
    return cell
