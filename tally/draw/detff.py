# ---------------------------------------------------------------
# detff.py  lt_detff_1 dynamic DET flip-flop slice
# ---------------------------------------------------------------

from tally.draw.slice import DrawError, GATE_LENGTH, check_range, framed, width_table

NAME = "lt_detff_1"
PORTS = ["D", "CLK", "Q", "VDD", "VSS"]
SITES_MIN = 14

# Floorplan, left to right (PMOS / NMOS):
#   clock inverter and data pair   CLKB | CLK | VDD/VSS | D | P/N
#   clocked branches               N1 | CLKB/CLK | P/N | CLK/CLKB | N2
#   C-element, PMOS stack                VDD | N1 | PS | N2 | Q
#   C-element, NMOS stack          VSS | N2 | NS | N1 | Q
# The PMOS stack is shifted right by one gate, so the C-element has three gate
# columns: N2 of the NMOS stack, N1 through both stacks, N2 of the PMOS stack.
# A change of D between edges swings one storage node while the other holds
# its charge, so N1 and N2 are kept apart by quiet nets. N1 runs to its column
# on one Metal1 track between a VSS and a VDD track, which leave the rails
# through a fence left of the N2 drains. N2 has a track above the VDD track and
# a stub below the VSS track, joined by its NMOS column, so the two nodes meet
# only where one crosses the other. VDD GatPoly shields stand between the N1
# column and both N2 columns. Q keeps to the right edge on its pin.

# ---------------------------------------------------------------
# columns (x)
# ---------------------------------------------------------------

CHAIN1        = (0.265, 1.585)
X_CLKB        = 0.415
GATE_CLK      = 0.605
X_RAIL1       = 0.925
GATE_D        = 1.115
X_PN1         = 1.435

CHAIN2        = (1.795, 3.54)
X_N1          = 1.945
GATE_PASS_L   = 2.18
X_PN2         = 2.64
GATE_PASS_R   = 2.97
X_N2          = 3.39
N1_FLARE_X    = 2.11
X_FENCE       = 3.05

FLARE_W       = 0.30
N_STACK       = (3.75, 5.45)
P_STACK       = (4.58, 6.28)
X_VSS3        = 3.90
X_VDD3        = 4.73
GATE_N2_LOW   = 4.12
GATE_N1       = 4.95
GATE_N2_HIGH  = 5.78
X_Q_LOW       = 5.30
X_Q_HIGH      = 6.13
X_SHIELD_L    = 4.60
X_SHIELD_R    = 5.43
VDD_TRACK_END = 6.10
VSS_TRACK_END = 4.50

PIN_COLUMNS   = {"D": 2, "CLK": 5, "Q": 13}

# ---------------------------------------------------------------
# levels (y)
# ---------------------------------------------------------------

N_BOTTOM     = 0.48
P_TOP        = 3.30
N_END        = 0.30
P_END        = 3.48
N_FLARE_TOP  = 0.78
P_FLARE_BOT  = 3.00
N1_FLARE_TOP = 1.12

Y_NCONT      = 0.63
Y_PCONT      = 3.15
Y_N1_N       = 0.97
Y_N2_N       = 0.93
Y_INNER_P    = 2.75

Y_D_LOW      = 1.035
Y_D_HIGH     = 2.58
Y_CLKB       = 2.10
CLKB_TRACK   = (2.05, 2.18)
CLK_TRACK    = (1.365, 1.495)
Y_CLK_LOW    = 1.30
Y_CLK_HIGH   = 2.38
PASS_JOG     = (1.675, 1.805)

N1_TRACK     = (1.76, 1.92)
N2_TRACK     = (2.67, 2.83)
N2_STUB      = (0.89, 1.08)
VSS_TRACK    = (1.34, 1.50)
VDD_TRACK    = (2.215, 2.375)
Y_N1_PAD     = 1.84
Y_N2_LOW     = 1.00
Y_N2_HIGH    = 2.75
Y_SHIELD     = 2.295
SHIELD_LOW   = 0.70
SHIELD_HIGH  = (2.93, 3.08)
Y_Q_LOW_VIA  = 0.695
Y_Q_HIGH_VIA = 3.085

PAD_HALF     = 0.15
CONT_HALF    = 0.08
CORE_SHARED  = [("MP3", "MP4"), ("MN5", "MN6"), ("MP9", "MP10"), ("MN11", "MN12")]
SHARED       = [("MP7", "MP1"), ("MN8", "MN2")] + CORE_SHARED


def centre(gate):
    return round(gate + GATE_LENGTH / 2, 6)


# ---------------------------------------------------------------
# widths
# ---------------------------------------------------------------

def widths(entry):
    return width_table(NAME, entry, SHARED)


# clocked branches and C-element, also drawn in lt_detffr_1
def check_core(name, table):
    if round(N_BOTTOM + table["MN5"], 6) > N1_FLARE_TOP - 0.04:
        raise DrawError(f"{name}: MN5/MN6 wider than the clock pads below N1 allow")
    if round(P_TOP - table["MP3"], 6) < 2.60:
        raise DrawError(f"{name}: MP3/MP4 wider than the pads above the clocked branches allow")
    if table["MP9"] > 0.15 or table["MN11"] > 0.15:
        raise DrawError(f"{name}: the C-element rows are drawn for the widths in the schematic")


def check_widths(table, frame):
    check_range(NAME, table, frame)
    check_core(NAME, table)
    if round(P_TOP - table["MP7"], 6) < 2.80:
        raise DrawError(f"{NAME}: MP7/MP1 wider than the pads above the data pair allow")
    if table["MN8"] > 0.30:
        raise DrawError(f"{NAME}: the data pair row is drawn for the widths in the schematic")


# ---------------------------------------------------------------
# diffusion
# ---------------------------------------------------------------

def diffusion(cell, table):
    n_data, p_data = round(N_BOTTOM + table["MN8"], 6), round(P_TOP - table["MP7"], 6)
    cell.rect("Activ", CHAIN1[0], N_BOTTOM, CHAIN1[1], n_data)
    cell.rect("Activ", CHAIN1[0], p_data, CHAIN1[1], P_TOP)


# clocked branches, also drawn in the static slices
def branch_diffusion(cell, table):
    n_pass, p_pass = round(N_BOTTOM + table["MN5"], 6), round(P_TOP - table["MP3"], 6)
    cell.rect("Activ", CHAIN2[0], N_BOTTOM, CHAIN2[1], n_pass)
    cell.rect("Activ", CHAIN2[0], N_BOTTOM, N1_FLARE_X, N1_FLARE_TOP)
    cell.rect("Activ", CHAIN2[0], p_pass, CHAIN2[1], P_TOP)


def core_diffusion(cell, table):
    n_stack, p_stack = round(N_BOTTOM + table["MN11"], 6), round(P_TOP - table["MP9"], 6)
    branch_diffusion(cell, table)

    # C-element stacks, flared at their contacted ends
    left, right = N_STACK
    cell.rect("Activ", left, N_BOTTOM, right, n_stack)
    for x in (left, right - FLARE_W):
        cell.rect("Activ", x, N_BOTTOM, x + FLARE_W, N_FLARE_TOP)
    left, right = P_STACK
    cell.rect("Activ", left, p_stack, right, P_TOP)
    for x in (left, right - FLARE_W):
        cell.rect("Activ", x, P_FLARE_BOT, x + FLARE_W, P_TOP)


# ---------------------------------------------------------------
# supplies
# ---------------------------------------------------------------

def supply(cell, x, y, rail, endcap="x"):
    cell.contact(x, y, endcap)
    cell.rect("Metal1", x - CONT_HALF, y, x + CONT_HALF, rail)


def core_supplies(cell):
    supply(cell, X_VSS3, Y_NCONT, 0)
    supply(cell, X_VDD3, Y_PCONT, cell.height)


# ---------------------------------------------------------------
# clock inverter and clocked gates
# ---------------------------------------------------------------

# inverter output, from the NMOS row to the PMOS row
def wall(cell, x):
    cell.contact(x, Y_NCONT, "y")
    cell.contact(x, Y_PCONT, "y")
    cell.rect("Metal1", x - CONT_HALF, Y_NCONT, x + CONT_HALF, Y_PCONT)


def clock(cell):
    # inverter output CLKB, a wall at the left edge
    wall(cell, X_CLKB)
    cell.gate(GATE_CLK, N_END, P_END)

    # CLKB in Metal1 to a pad left of N1, then in GatPoly under N1
    cell.rect("Metal1", X_CLKB - CONT_HALF, Y_CLKB - CONT_HALF, X_PN1, Y_CLKB + CONT_HALF)
    cell.poly_contact(X_PN1, Y_CLKB)
    cell.rect("GatPoly", X_PN1 + PAD_HALF, CLKB_TRACK[0], GATE_PASS_L, CLKB_TRACK[1])

    # CLK in GatPoly from the inverter gate to the NMOS of N1
    cell.rect("GatPoly", GATE_CLK + GATE_LENGTH, CLK_TRACK[0], GATE_PASS_L, CLK_TRACK[1])


def pass_gates(cell, pin_x):
    # left gate column: CLKB over N1 (PMOS), CLK under it (NMOS)
    left, right = GATE_PASS_L, GATE_PASS_R
    cell.gate(left, N_END, CLK_TRACK[1])
    cell.gate(left, PASS_JOG[0], P_END)

    # CLKB jog to the right column, which is CLKB below (NMOS) and CLK above (PMOS)
    cell.rect("GatPoly", left, PASS_JOG[0], right + GATE_LENGTH, PASS_JOG[1])
    cell.gate(right, N_END, PASS_JOG[1])
    cell.gate(right, Y_CLK_HIGH, P_END)

    # Both CLK pads sit under the pin with their vias stacked, so the N1
    # track passes between two short pads and over the CLKB jog.
    for y, gate in ((Y_CLK_LOW, left), (Y_CLK_HIGH, right)):
        cell.rect("GatPoly", min(gate, pin_x), y - PAD_HALF, max(gate + GATE_LENGTH, pin_x), y + PAD_HALF)
        cell.poly_contact(pin_x, y, "y")
        cell.via1(pin_x, y)
        cell.rect("Metal1", pin_x - PAD_HALF, y - 0.155, pin_x + PAD_HALF, y + 0.155)


# ---------------------------------------------------------------
# data pair and the shared nodes P and N
# ---------------------------------------------------------------

def data(cell, pin_x):
    x = centre(GATE_D)
    cell.gate(GATE_D, N_END, Y_D_LOW)
    cell.gate(GATE_D, Y_D_HIGH, P_END)
    for y, low, high in ((Y_D_LOW, 0.89, 1.20), (Y_D_HIGH, 2.435, 2.80)):
        cell.poly_contact(x, y, "y")
        cell.via1(pin_x, y)
        cell.rect("Metal1", x - PAD_HALF, low, x + PAD_HALF, high)

    for y in (Y_NCONT, Y_PCONT):
        cell.contact(X_PN1, y)
    shared_nodes(cell, ((Y_NCONT, X_PN1), (Y_PCONT, X_PN1)))


# P and N rows from where the data stage leaves them
def shared_nodes(cell, starts):
    for y, start in starts:
        cell.contact(X_PN2, y)
        cell.rect("Metal1", start, y - CONT_HALF, X_PN2, y + CONT_HALF)


# ---------------------------------------------------------------
# quiet tracks
# ---------------------------------------------------------------

def quiet(cell):
    # fence: VSS up from the bottom rail, VDD down from the top one
    cell.rect("Metal1", X_FENCE - CONT_HALF, 0, X_FENCE + CONT_HALF, VSS_TRACK[1])
    cell.rect("Metal1", X_FENCE - CONT_HALF, VDD_TRACK[0], X_FENCE + CONT_HALF, cell.height)

    # tracks on either side of N1
    cell.rect("Metal1", X_FENCE - CONT_HALF, VSS_TRACK[0], VSS_TRACK_END, VSS_TRACK[1])
    cell.rect("Metal1", X_FENCE - CONT_HALF, VDD_TRACK[0], VDD_TRACK_END, VDD_TRACK[1])

    # GatPoly shields between the N1 column and the N2 columns
    left_x, right_x = (x - GATE_LENGTH / 2 for x in (X_SHIELD_L, X_SHIELD_R))
    cell.gate(left_x, SHIELD_LOW, SHIELD_HIGH[0])
    cell.gate(right_x, Y_SHIELD, SHIELD_HIGH[1])
    for x in (X_SHIELD_L, X_SHIELD_R):
        cell.poly_contact(x, Y_SHIELD)


# ---------------------------------------------------------------
# storage nodes
# ---------------------------------------------------------------

# N1 drains joined by a wall at the left end of the clocked branches
def n1_wall(cell):
    cell.contact(X_N1, Y_N1_N)
    cell.contact(X_N1, Y_INNER_P, "y")
    cell.rect("Metal1", X_N1 - CONT_HALF, Y_N1_N, X_N1 + CONT_HALF, Y_INNER_P)


def storage(cell):
    # N1: the wall, then one track to its pad on the N1 column
    n1_wall(cell)
    cell.rect("Metal1", X_N1 - CONT_HALF, N1_TRACK[0], centre(GATE_N1), N1_TRACK[1])

    # N2: from the upper drain over the VDD track to both N2 columns, from
    # the lower drain under the VSS track to the NMOS column
    low, high = centre(GATE_N2_LOW), centre(GATE_N2_HIGH)
    cell.contact(X_N2, Y_INNER_P, "y")
    cell.rect("Metal1", X_N2, N2_TRACK[0], high, N2_TRACK[1])
    cell.contact(X_N2, Y_N2_N, "y")
    cell.rect("Metal1", X_N2, N2_STUB[0], low, N2_STUB[1])


def c_element(cell):
    # N2 column of the NMOS stack, up to the upper N2 track
    x = centre(GATE_N2_LOW)
    cell.gate(GATE_N2_LOW, N_END, Y_N2_HIGH)
    cell.poly_contact(x, Y_N2_LOW)
    cell.poly_contact(x, Y_N2_HIGH)

    # N1 column through both stacks
    cell.gate(GATE_N1, N_END, P_END)
    cell.poly_contact(centre(GATE_N1), Y_N1_PAD)

    # N2 column of the PMOS stack
    x = centre(GATE_N2_HIGH)
    cell.gate(GATE_N2_HIGH, Y_N2_HIGH, P_END)
    cell.poly_contact(x, Y_N2_HIGH, "y")


# ---------------------------------------------------------------
# output
# ---------------------------------------------------------------

def output(cell, pin_x):
    rows = ((X_Q_LOW, Y_NCONT, Y_Q_LOW_VIA, Y_NCONT - CONT_HALF, Y_NCONT + CONT_HALF),
            (X_Q_HIGH, Y_PCONT, Y_Q_HIGH_VIA, Y_PCONT - CONT_HALF, 3.38))
    for x, y_cont, y_via, low, high in rows:
        cell.contact(x, y_cont)
        cell.via1(pin_x, y_via)
        cell.rect("Metal1", x - 0.13, low, pin_x + 0.105, high)


# ---------------------------------------------------------------
# cell
# ---------------------------------------------------------------

# clocked branches, quiet tracks and C-element, in the cell's own x
def core(cell, table, clk_x, q_x):
    core_diffusion(cell, table)
    core_supplies(cell)
    pass_gates(cell, clk_x)
    quiet(cell)
    storage(cell)
    c_element(cell)
    output(cell, q_x)


def draw(frame, entry):
    cell = framed(frame, NAME, entry, PORTS, PIN_COLUMNS, SITES_MIN)
    table = widths(entry)
    check_widths(table, frame)

    places = {net: cell.pin(net, index) for net, index in PIN_COLUMNS.items()}
    diffusion(cell, table)
    supply(cell, X_RAIL1, Y_NCONT, 0)
    supply(cell, X_RAIL1, Y_PCONT, cell.height)
    clock(cell)
    data(cell, places["D"])
    core(cell, table, places["CLK"], places["Q"])
    return cell
