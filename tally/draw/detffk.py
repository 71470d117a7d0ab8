# ---------------------------------------------------------------
# detffk.py  lt_detffk_1 static DET flip-flop slice
# ---------------------------------------------------------------

from tally.draw import detff
from tally.draw.detff import (CONT_HALF, N_BOTTOM, N_END, P_END, P_TOP, PASS_JOG, Y_CLK_HIGH, Y_NCONT,
                              Y_PCONT, centre, supply)
from tally.draw.slice import DrawError, GATE_LENGTH, POLY_PAD, VIA1, check_range, framed, width_table

NAME = "lt_detffk_1"
PORTS = ["D", "CLK", "Q", "Q_N", "VDD", "VSS"]
SITES_MIN = 26

# Floorplan, left to right (PMOS / NMOS), after the clock inverter and
# data pair of lt_detff_1:
#   clocked branches and N2 keeper   N1 | CLKB/CLK | P/N | CLK/CLKB | N2 | CLKB/CLK | H2/L2 | K2
#   N1 keeper                        VDD/VSS | CLK/CLKB | H1/L1 | K1 | N1
#   keeper inverters                 K2 | N2 | VDD/VSS | N1 | K1
#   S keeper                         KU/KD | N2 | VDD/VSS | N1 | KU/KD | SB | S
#   C-element, forward inverter      S | N2/N1 | PS/NS | N1/N2 | VDD/VSS | S | SB
#   outputs                          Q_N | S | VDD/VSS | SB | Q
# The branches, the wall of N1 and the CLK pads are those of lt_detff_1.
# Nets cross the cell on six Metal1 tracks between the rows, used as
# follows from the N2 drains on (bottom to top):
#   0  N2 to the inverters and on to the S keeper, KD, N2 to the C-element
#   1  CLK from the low pin pad to the N2 keeper, N2 past the S keeper
#   2  N1, except past the S keeper
#   3  CLKB from the N2 keeper to the N1 keeper, K1, N1 past the S keeper, SB
#   4  K2, N2 lifted to the PMOS of the C-element
#   5  CLK from the high pin pad to the N1 keeper, KU, S
# N1 and N2 lie on adjacent tracks only for 0.5 um, beside the SB gate of
# the S keeper. A gate column takes its net across the tracks. Where a
# node's PMOS and NMOS drains share a column and tracks pass between them
# (N2, the N1 keeper output, K1, K2 and S), a Metal2 jumper joins the
# drains, clear of the pin columns. A width estimate with Metal1 and GatPoly
# alone, with a diffusion break and a GatPoly jumper for each of these
# nodes, came to about 30 sites, past the 28 of the area goal.

# ---------------------------------------------------------------
# tracks (y)
# ---------------------------------------------------------------

TRACK       = (1.00, 1.34, 1.68, 2.02, 2.36, 2.70)
TRACK_HALF  = 0.08
PAD_HALF    = POLY_PAD / 2

# Gate pads of the outputs and the forward inverter keep Gat.d from their
# wider diffusion, so they sit just off the track they serve. S reaches the
# Q_N gate on a GatPoly line.
Y_FORWARD_PAD = 2.68
Y_S_LINE      = 1.60
Y_SB_OUT      = 2.00

# The via of the N1 keeper output sits low on the N1 track, clear of K1 on
# the track above. Vias on NMOS drains sit below the contact row, clear of
# the bottom track.
Y_N1_VIA      = 1.655
Y_NVIA        = 0.60
Y_PIN_LOW     = 0.695
Y_PIN_HIGH    = 3.085
LANDING       = {"n": (0.44, 0.74), "p": (3.04, 3.34)}
LANDING_HALF  = 0.155
Q_LANDING     = (0.25, 0.15)

# ---------------------------------------------------------------
# columns (x)
# ---------------------------------------------------------------

# A keeper gate stands 0.22 from a contact, not 0.19, because the 0.30 of
# Activ that the contact needs must keep Gat.d from the gate.
X_N2            = detff.X_N2
X_N1_JOG        = 3.05
KEEPER          = (3.54, 5.47)
GATE_CLOCKED2   = 3.61
JOG_END         = 3.74
GATE_FEEDBACK2  = 4.005
X_RAIL4         = 4.355
GATE_CLOCKED1   = 4.575
GATE_FEEDBACK1  = 4.97
X_N1_OUT        = 5.32

# feedback pads step right, off the clock pads beside them
PAD_STEP        = 0.085

INVERTERS       = (5.68, 7.12)
X_K2            = 5.83
GATE_SENSE2     = 6.05
X_RAIL5         = 6.40
GATE_SENSE1     = 6.62
X_K1            = 6.97
X_N2_UP         = 7.14
X_N1_UP         = 7.35

STACK           = (7.33, 10.76)
X_KU_END        = 7.48
GATE_HOLD_N2    = 7.70
X_RAIL6         = 8.05
GATE_HOLD_N1    = 8.27
X_N1_DOWN       = 8.50
X_KU            = 8.62
GATE_HOLD_SB    = 8.84
X_N2_DOWN       = 9.00
STACK_STEP      = 9.04
X_S             = 9.19
GATE_STACK_OUT  = 9.38
GATE_STACK_RAIL = 9.78
FORWARD_STEP    = 10.02
X_RAIL7         = 10.10
GATE_FORWARD    = 10.29
X_SB            = 10.61

OUTPUTS         = (11.05, 12.37)
X_QN            = 11.20
GATE_QN         = 11.39
X_RAIL8         = 11.71
GATE_Q          = 11.90
X_Q             = 12.22

PIN_COLUMNS     = {"D": 2, "CLK": 5, "Q": 25, "Q_N": 23}

# ---------------------------------------------------------------
# widths
# ---------------------------------------------------------------

BRANCHES = ["MP3", "MP4", "MN5", "MN6"]
KEEPERS = ["MP17", "MN18", "MP19", "MP20", "MN21", "MN22", "MP23", "MN24", "MP25", "MP26", "MN27", "MN28",
           "MP31", "MP32", "MP33", "MN34", "MN35", "MN36"]
STACK_DEVICES = ["MP9", "MP10", "MN11", "MN12"]
OUTPUT_DEVICES = ["MP29", "MN30", "MP37", "MN38", "MP39", "MN40"]
CORE_DEVICES = BRANCHES + KEEPERS + STACK_DEVICES + OUTPUT_DEVICES
DEVICES = ["MP7", "MN8", "MP1", "MN2"] + CORE_DEVICES

KEEPER_WIDTH = 0.15
STACK_WIDTH  = 0.30
CORE_SHARED  = [("MP3", "MP4"), ("MN5", "MN6"), ("MP9", "MP10"), ("MN11", "MN12"), ("MP37", "MP39"),
                ("MN38", "MN40")]
SHARED       = [("MP7", "MP1"), ("MN8", "MN2")] + CORE_SHARED

# NWell enclosure of P+ and space to N+ diffusion (NW.c, NW.d), GatPoly
# space to Activ (Gat.d)
WELL_GAP = 0.31
POLY_GAP = 0.07


def widths(name, entry, shared=SHARED, devices=DEVICES):
    table = width_table(name, entry, shared)
    for device in devices:
        if device not in table:
            raise DrawError(f"{name}: no width for {device} in frame.toml")
    return table


# keepers, C-element and outputs, also drawn in lt_detffkr_1
def check_core(name, table, frame):
    if round(N_BOTTOM + table["MN5"], 6) > detff.N1_FLARE_TOP - 0.04:
        raise DrawError(f"{name}: MN5/MN6 wider than the clock pads below N1 allow")
    if round(P_TOP - table["MP3"], 6) < 2.60:
        raise DrawError(f"{name}: MP3/MP4 wider than the pads above the clocked branches allow")
    if table["MN5"] < STACK_WIDTH:
        raise DrawError(f"{name}: MN5/MN6 are narrower than the contacts of N and N2 need ({STACK_WIDTH})")
    if round(P_TOP - table["MP3"], 6) > detff.Y_INNER_P - 0.15:
        raise DrawError(f"{name}: MP3/MP4 are narrower than the inner contact of N1 needs")
    for device in KEEPERS:
        if table[device] != KEEPER_WIDTH:
            raise DrawError(f"{name}: {device} is drawn {KEEPER_WIDTH} wide, as in the schematic")
    for device in STACK_DEVICES:
        if table[device] != STACK_WIDTH:
            raise DrawError(f"{name}: {device} is drawn {STACK_WIDTH} wide, as in the schematic")

    # forward inverter: its S pad above the PMOS, its SB contact in the NMOS
    if round(P_TOP - table["MP29"], 6) < Y_FORWARD_PAD + PAD_HALF + POLY_GAP:
        raise DrawError(f"{name}: MP29 reaches the S pad of the forward inverter")
    if table["MP29"] < STACK_WIDTH or table["MN30"] < STACK_WIDTH:
        raise DrawError(f"{name}: MP29/MN30 are narrower than their contacts need ({STACK_WIDTH})")
    if round(N_BOTTOM + table["MN30"], 6) > TRACK[0] - PAD_HALF - POLY_GAP:
        raise DrawError(f"{name}: MN30 reaches the N2 pad of the C-element")

    # outputs: the SB pad of Q and the S line of Q_N between the rows
    edge = frame["frame"]["nwell_y"][0]
    if round(P_TOP - table["MP37"], 6) < Y_SB_OUT + PAD_HALF + POLY_GAP:
        raise DrawError(f"{name}: MP37/MP39 reach the SB pad of the Q inverter")
    line = round(Y_S_LINE - GATE_LENGTH / 2 - POLY_GAP, 6)
    if round(N_BOTTOM + table["MN38"], 6) > min(edge - WELL_GAP, line):
        raise DrawError(f"{name}: MN38/MN40 reach the S line of the Q_N inverter or the NWell edge")
    for device in ("MP37", "MN38"):
        if table[device] < STACK_WIDTH:
            raise DrawError(f"{name}: {device} is narrower than its contacts need ({STACK_WIDTH})")


def check_widths(table, frame):
    check_range(NAME, table, frame)
    check_core(NAME, table, frame)
    if round(P_TOP - table["MP7"], 6) < 2.80:
        raise DrawError(f"{NAME}: MP7/MP1 wider than the pads above the data pair allow")
    if table["MN8"] > 0.30:
        raise DrawError(f"{NAME}: the data pair row is drawn for the widths in the schematic")
    for device in ("MP7", "MN8"):
        if table[device] < STACK_WIDTH:
            raise DrawError(f"{NAME}: {device} is narrower than its end contacts need ({STACK_WIDTH})")


# ---------------------------------------------------------------
# shapes
# ---------------------------------------------------------------

def run(cell, left, right, n_width, p_width):
    cell.rect("Activ", left, N_BOTTOM, right, round(N_BOTTOM + n_width, 6))
    cell.rect("Activ", left, round(P_TOP - p_width, 6), right, P_TOP)


# contact landing on a keeper row, 0.30 of Activ around it
def flare(cell, x):
    run(cell, round(x - 0.15, 6), round(x + 0.15, 6), 0.30, 0.30)


def track(cell, y, left, right):
    cell.rect("Metal1", left, round(y - TRACK_HALF, 6), right, round(y + TRACK_HALF, 6))


def drop(cell, x, low, high):
    cell.rect("Metal1", round(x - CONT_HALF, 6), low, round(x + CONT_HALF, 6), high)


def pad(cell, x, y, endcap="x"):
    cell.poly_contact(x, y, endcap)


def drains(cell, x):
    cell.contact(x, Y_NCONT)
    cell.contact(x, Y_PCONT)


# Metal1 around a drain contact and the via above it, large enough for
# M1.d where nothing else joins it
def landing(cell, left, right, row, margins=(LANDING_HALF, LANDING_HALF)):
    low, high = LANDING[row]
    cell.rect("Metal1", round(left - margins[0], 6), low, round(right + margins[1], 6), high)


# Metal2 joins a node's PMOS and NMOS drains in one column
def jumper(cell, x):
    drains(cell, x)
    cell.via1(x, Y_PCONT, "x")
    cell.via1(x, Y_NVIA, "x")
    landing(cell, x, x, "n")
    landing(cell, x, x, "p")
    end = VIA1 / 2 + 0.05
    cell.rect("Metal2", round(x - 0.10, 6), round(Y_NVIA - end, 6), round(x + 0.10, 6), round(Y_PCONT + end, 6))


def rails(cell, *columns, endcap="x"):
    for x in columns:
        supply(cell, x, Y_NCONT, 0, endcap)
        supply(cell, x, Y_PCONT, cell.height, endcap)


# ---------------------------------------------------------------
# diffusion
# ---------------------------------------------------------------

def diffusion(cell, table):
    detff.branch_diffusion(cell, table)

    for left, right, flares in ((KEEPER[0], KEEPER[1], (X_RAIL4, X_N1_OUT)),
                                (INVERTERS[0], INVERTERS[1], (X_K2, X_RAIL5, X_K1))):
        run(cell, left, right, KEEPER_WIDTH, KEEPER_WIDTH)
        for x in flares:
            flare(cell, x)

    # C-element, then the forward inverter from the rail contact on
    run(cell, STACK_STEP, X_RAIL7, table["MN11"], table["MP9"])
    run(cell, FORWARD_STEP, STACK[1], table["MN30"], table["MP29"])
    run(cell, OUTPUTS[0], OUTPUTS[1], table["MN40"], table["MP39"])


# ---------------------------------------------------------------
# clocked halves of the keepers
# ---------------------------------------------------------------

def keepers(cell, clk_x):
    # N2 keeper: CLKB from the branch jog above, CLK from the low pin pad below
    x = centre(GATE_CLOCKED2)
    cell.gate(GATE_CLOCKED2, N_END, round(TRACK[1] + PAD_HALF, 6))
    cell.gate(GATE_CLOCKED2, PASS_JOG[0], P_END)
    cell.rect("GatPoly", detff.GATE_PASS_R + GATE_LENGTH, PASS_JOG[0], JOG_END, PASS_JOG[1])
    pad(cell, x, TRACK[1])
    pad(cell, x, TRACK[3])
    cell.rect("GatPoly", round(x - PAD_HALF, 6), PASS_JOG[0], GATE_CLOCKED2, round(TRACK[3] - PAD_HALF, 6))
    track(cell, TRACK[1], clk_x, x)

    # N1 keeper: CLK from the high pin pad, CLKB from the N2 keeper
    x, start = centre(GATE_CLOCKED1), centre(GATE_CLOCKED2)
    cell.gate(GATE_CLOCKED1, N_END, round(TRACK[3] + PAD_HALF, 6))
    cell.gate(GATE_CLOCKED1, round(TRACK[5] - PAD_HALF, 6), P_END)
    pad(cell, x, TRACK[3])
    pad(cell, x, TRACK[5])
    track(cell, TRACK[3], start, x)
    cell.rect("Metal1", clk_x - 0.15, Y_CLK_HIGH - 0.155, clk_x + 0.15, round(TRACK[5] + TRACK_HALF, 6))
    track(cell, TRACK[5], clk_x, x)

    # feedback gates, their pads stepped off the clock pads
    for gate, y, end in ((GATE_FEEDBACK2, TRACK[4], X_K2), (GATE_FEEDBACK1, TRACK[3], X_K1)):
        cell.gate(gate, N_END, P_END)
        pad(cell, round(centre(gate) + PAD_STEP, 6), y)
        track(cell, y, centre(gate), end)
        drop(cell, end, y - TRACK_HALF, Y_PCONT)

    rails(cell, X_RAIL4)


# ---------------------------------------------------------------
# storage nodes
# ---------------------------------------------------------------

def storage(cell):
    # N1: the wall of lt_detff_1, between the CLK pads, down to its track
    # once clear of them, on to every N1 gate
    detff.n1_wall(cell)
    low, high = detff.N1_TRACK
    cell.rect("Metal1", detff.X_N1 - CONT_HALF, low, X_N1_JOG + CONT_HALF, high)
    cell.rect("Metal1", X_N1_JOG - CONT_HALF, TRACK[2] - TRACK_HALF, X_N1_JOG + CONT_HALF, high)

    # one track up past the S keeper, away from N2
    track(cell, TRACK[2], X_N1_JOG - CONT_HALF, X_N1_UP + CONT_HALF)
    track(cell, TRACK[3], X_N1_UP - CONT_HALF, X_N1_DOWN + CONT_HALF)
    track(cell, TRACK[2], X_N1_DOWN - CONT_HALF, centre(GATE_STACK_RAIL))
    for x in (X_N1_UP, X_N1_DOWN):
        drop(cell, x, TRACK[2] - TRACK_HALF, TRACK[3] + TRACK_HALF)

    # N1 keeper output
    jumper(cell, X_N1_OUT)
    cell.via1(X_N1_OUT, Y_N1_VIA, "x")

    # N2: NMOS drain to the bottom track, PMOS drain by jumper; one track
    # up where KD takes the bottom one
    jumper(cell, X_N2)
    drop(cell, X_N2, Y_NCONT, TRACK[0] + TRACK_HALF)
    track(cell, TRACK[0], X_N2, X_N2_UP + CONT_HALF)
    track(cell, TRACK[1], X_N2_UP - CONT_HALF, X_N2_DOWN + CONT_HALF)
    track(cell, TRACK[0], X_N2_DOWN - CONT_HALF, centre(GATE_STACK_RAIL))
    for x in (X_N2_UP, X_N2_DOWN):
        drop(cell, x, TRACK[0] - TRACK_HALF, TRACK[1] + TRACK_HALF)


# ---------------------------------------------------------------
# keeper inverters
# ---------------------------------------------------------------

def inverters(cell):
    for gate, y in ((GATE_SENSE2, TRACK[0]), (GATE_SENSE1, TRACK[2])):
        cell.gate(gate, N_END, P_END)
        pad(cell, centre(gate), y)
    for x in (X_K2, X_K1):
        jumper(cell, x)
    rails(cell, X_RAIL5)


# ---------------------------------------------------------------
# S keeper, C-element and forward inverter
# ---------------------------------------------------------------

def s_keeper(cell):
    run(cell, STACK[0], X_S, KEEPER_WIDTH, KEEPER_WIDTH)
    for x in (X_KU_END, X_RAIL6, X_KU):
        flare(cell, x)

    # N2 gate, which also lifts N2 to the PMOS of the C-element
    x = centre(GATE_HOLD_N2)
    cell.gate(GATE_HOLD_N2, N_END, P_END)
    pad(cell, x, TRACK[1])
    pad(cell, x, TRACK[4])
    track(cell, TRACK[4], x, centre(GATE_STACK_OUT))

    cell.gate(GATE_HOLD_N1, N_END, P_END)
    pad(cell, centre(GATE_HOLD_N1), TRACK[3])

    # KU and KD each have two drains, joined over the N1 and N2 gates
    for x in (X_KU_END, X_KU):
        drains(cell, x)
        drop(cell, x, TRACK[5] - TRACK_HALF, Y_PCONT)
        drop(cell, x, Y_NCONT, TRACK[0] + TRACK_HALF)
    track(cell, TRACK[5], X_KU_END, X_KU)
    track(cell, TRACK[0], X_KU_END, X_KU)

    # SB gate, SB on to the Q inverter
    x = centre(GATE_HOLD_SB)
    cell.gate(GATE_HOLD_SB, N_END, P_END)
    pad(cell, x, TRACK[3])
    track(cell, TRACK[3], x, X_SB)

    rails(cell, X_RAIL6)


def c_element(cell):
    # column by S: PMOS on N2 (lifted track), NMOS on N1
    x = centre(GATE_STACK_OUT)
    cell.gate(GATE_STACK_OUT, N_END, round(TRACK[2] + PAD_HALF, 6))
    cell.gate(GATE_STACK_OUT, round(TRACK[4] - PAD_HALF, 6), P_END)
    pad(cell, x, TRACK[2])
    pad(cell, x, TRACK[4])

    # column by the rails: PMOS on N1, NMOS on N2; N1 bridges over from the
    # other column's pad
    rail_x = centre(GATE_STACK_RAIL)
    cell.gate(GATE_STACK_RAIL, N_END, round(TRACK[0] + PAD_HALF, 6))
    cell.gate(GATE_STACK_RAIL, round(TRACK[2] - PAD_HALF, 6), P_END)
    pad(cell, rail_x, TRACK[0])
    pad(cell, rail_x, TRACK[2])
    cell.rect("GatPoly", x, round(TRACK[2] - PAD_HALF, 6), rail_x, round(TRACK[2] + PAD_HALF, 6))

    # S: both drains by jumper, out on the top track
    jumper(cell, X_S)
    drop(cell, X_S, TRACK[5] - TRACK_HALF, Y_PCONT)
    track(cell, TRACK[5], X_S, round(centre(GATE_FORWARD) - PAD_STEP, 6))
    rails(cell, X_RAIL7)


# S reaches the Q_N gate in GatPoly under the SB wall, so SB needs no jumper
def forward(cell):
    cell.gate(GATE_FORWARD, N_END, P_END)
    pad(cell, round(centre(GATE_FORWARD) - PAD_STEP, 6), Y_FORWARD_PAD, "y")
    cell.rect("GatPoly", GATE_FORWARD, round(Y_S_LINE - GATE_LENGTH / 2, 6), GATE_QN,
              round(Y_S_LINE + GATE_LENGTH / 2, 6))
    drains(cell, X_SB)
    drop(cell, X_SB, Y_NCONT, Y_PCONT)
    track(cell, Y_SB_OUT, X_SB, centre(GATE_Q))


# ---------------------------------------------------------------
# outputs
# ---------------------------------------------------------------

def outputs(cell, q_x, qn_x):
    cell.gate(GATE_QN, N_END, P_END)
    cell.gate(GATE_Q, N_END, P_END)
    pad(cell, centre(GATE_Q), Y_SB_OUT)
    rails(cell, X_RAIL8, endcap="y")

    # The Q landings grow to the left, so that Metal1 stays 0.09 inside the
    # right edge (M1.b to a mirrored neighbour).
    for contact_x, pin_x, margins in ((X_QN, qn_x, (LANDING_HALF, LANDING_HALF)), (X_Q, q_x, Q_LANDING)):
        drains(cell, contact_x)
        for y_via, row in ((Y_PIN_LOW, "n"), (Y_PIN_HIGH, "p")):
            cell.via1(pin_x, y_via)
            landing(cell, min(contact_x, pin_x), max(contact_x, pin_x), row, margins)


# ---------------------------------------------------------------
# cell
# ---------------------------------------------------------------

# clocked branches to the outputs, in the cell's own x
def core(cell, table, clk_x, q_x, qn_x):
    diffusion(cell, table)
    detff.pass_gates(cell, clk_x)
    keepers(cell, clk_x)
    storage(cell)
    inverters(cell)
    s_keeper(cell)
    c_element(cell)
    forward(cell)
    outputs(cell, q_x, qn_x)


def draw(frame, entry):
    cell = framed(frame, NAME, entry, PORTS, PIN_COLUMNS, SITES_MIN)
    table = widths(NAME, entry)
    check_widths(table, frame)

    places = {net: cell.pin(net, index) for net, index in PIN_COLUMNS.items()}
    detff.diffusion(cell, table)
    supply(cell, detff.X_RAIL1, Y_NCONT, 0)
    supply(cell, detff.X_RAIL1, Y_PCONT, cell.height)
    detff.clock(cell)
    detff.data(cell, places["D"])
    core(cell, table, places["CLK"], places["Q"], places["Q_N"])
    return cell
