# ---------------------------------------------------------------
# detff.py  lt_detff_1 dynamic DET flip-flop slice
# ---------------------------------------------------------------

from tally.draw.slice import DrawError, GATE_LENGTH, Slice

NAME = "lt_detff_1"
PORTS = ["D", "CLK", "Q", "VDD", "VSS"]
SITES_MIN = 12

# Floorplan, left to right, as three diffusion chains (PMOS / NMOS):
#   clock inverter and data pair   CLKB | CLK | VDD/VSS | D | P/N
#   clocked branches               N1 | CLKB/CLK | P/N | CLK/CLKB | N2
#   C-element                      VDD/VSS | N1/N2 | PS/NS | N2/N1 | Q
# N1 and N2 are dynamic. N1 crosses the clocked branches on one Metal1
# track, N2 stays beside the C-element, and Q keeps to the right edge
# on its pin, so no storage wire runs beside Q.

# ---------------------------------------------------------------
# columns (x)
# ---------------------------------------------------------------

CHAIN1       = (0.265, 1.585)
X_CLKB       = 0.415
GATE_CLK     = 0.605
X_RAIL1      = 0.925
GATE_D       = 1.115
X_PN1        = 1.435

CHAIN2       = (1.795, 3.44)
X_N1         = 1.945
GATE_PASS_L  = 2.18
X_PN2        = 2.64
GATE_PASS_R  = 2.97
X_N2         = 3.29
N1_FLARE_X   = 2.11

CHAIN3       = (3.65, 5.62)
FLARE_W      = 0.30
X_RAIL3      = 3.80
GATE_C_L     = 4.02
GATE_C_R     = 4.45
X_Q          = 5.47
ARM_L        = 3.835
ARM_R        = 4.765
X_PAD_L      = 3.715
X_PAD_R      = 4.885
X_LINK       = 4.30

PIN_COLUMNS  = {"D": 2, "CLK": 5, "Q": 11}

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
N1_LOW       = (0.97, 1.13)
N2_LOW       = (0.96, 1.12)
N2_HIGH      = (2.60, 2.76)
Y_N1_PAD     = 1.84
Y_N1_BOTTOM  = 1.05
Y_N2_BOTTOM  = 1.04
Y_N2_TOP     = 2.68
C_JOG        = (1.38, 1.51)
BEND_N1      = (2.27, 2.40)
BEND_N2      = (2.80, 2.93)
BEND_LOW     = (0.85, 0.98)
Y_Q_LOW_VIA  = 0.695
Y_Q_HIGH_VIA = 3.085

PAD_HALF     = 0.15
CONT_HALF    = 0.08
SHARED       = [("MP7", "MP1"), ("MN8", "MN2"), ("MP3", "MP4"), ("MN5", "MN6"),
                ("MP9", "MP10"), ("MN11", "MN12")]


def centre(gate):
    return round(gate + GATE_LENGTH / 2, 6)


# ---------------------------------------------------------------
# widths
# ---------------------------------------------------------------

def widths(entry):
    try:
        table = entry["width"]
    except KeyError:
        raise DrawError(f"{NAME}: frame.toml has no [cell.{NAME}.width] table")
    for first, second in SHARED:
        for device in (first, second):
            if device not in table:
                raise DrawError(f"{NAME}: no width for {device} in frame.toml")
        if table[first] != table[second]:
            raise DrawError(f"{NAME}: {first} and {second} share a diffusion and must be equally wide")
    return table


def check_widths(table, frame):
    devices = frame["devices"]
    for device, width in table.items():
        limit = devices["w_max_p"] if device.startswith("MP") else devices["w_max_n"]
        steps = width / devices["w_step"]
        if not devices["w_min"] <= width <= limit or abs(steps - round(steps)) > 1e-6:
            raise DrawError(f"{NAME}: {device} w={width} is outside {devices['w_min']} to {limit} "
                            f"in steps of {devices['w_step']}")
    if round(N_BOTTOM + table["MN5"], 6) > N1_FLARE_TOP - 0.04:
        raise DrawError(f"{NAME}: MN5/MN6 wider than the clock pads below N1 allow")
    if round(P_TOP - table["MP3"], 6) < 2.60 or round(P_TOP - table["MP7"], 6) < 2.80:
        raise DrawError(f"{NAME}: PMOS wider than the pads above the clocked branches allow")
    if table["MN8"] > 0.30 or table["MP9"] > 0.15 or table["MN11"] > 0.15:
        raise DrawError(f"{NAME}: the data pair and C-element rows are drawn for the widths in the schematic")


# ---------------------------------------------------------------
# diffusion
# ---------------------------------------------------------------

def diffusion(cell, table):
    n_data, p_data = round(N_BOTTOM + table["MN8"], 6), round(P_TOP - table["MP7"], 6)
    n_pass, p_pass = round(N_BOTTOM + table["MN5"], 6), round(P_TOP - table["MP3"], 6)
    n_stack, p_stack = round(N_BOTTOM + table["MN11"], 6), round(P_TOP - table["MP9"], 6)

    cell.rect("Activ", CHAIN1[0], N_BOTTOM, CHAIN1[1], n_data)
    cell.rect("Activ", CHAIN1[0], p_data, CHAIN1[1], P_TOP)

    cell.rect("Activ", CHAIN2[0], N_BOTTOM, CHAIN2[1], n_pass)
    cell.rect("Activ", CHAIN2[0], N_BOTTOM, N1_FLARE_X, N1_FLARE_TOP)
    cell.rect("Activ", CHAIN2[0], p_pass, CHAIN2[1], P_TOP)

    left, right = CHAIN3
    cell.rect("Activ", left, N_BOTTOM, right, n_stack)
    cell.rect("Activ", left, p_stack, right, P_TOP)
    for x in (left, right - FLARE_W):
        cell.rect("Activ", x, N_BOTTOM, x + FLARE_W, N_FLARE_TOP)
        cell.rect("Activ", x, P_FLARE_BOT, x + FLARE_W, P_TOP)


# ---------------------------------------------------------------
# supplies
# ---------------------------------------------------------------

def supplies(cell):
    for x in (X_RAIL1, X_RAIL3):
        cell.contact(x, Y_NCONT)
        cell.rect("Metal1", x - CONT_HALF, 0, x + CONT_HALF, Y_NCONT)
        cell.contact(x, Y_PCONT)
        cell.rect("Metal1", x - CONT_HALF, Y_PCONT, x + CONT_HALF, cell.height)


# ---------------------------------------------------------------
# clock inverter and clocked gates
# ---------------------------------------------------------------

def clock(cell, pin_x):
    # inverter output CLKB, a wall at the left edge
    cell.contact(X_CLKB, Y_NCONT, "y")
    cell.contact(X_CLKB, Y_PCONT, "y")
    cell.rect("Metal1", X_CLKB - CONT_HALF, Y_NCONT, X_CLKB + CONT_HALF, Y_PCONT)
    cell.gate(GATE_CLK, N_END, P_END)

    # CLKB in Metal1 to a pad left of N1, then in GatPoly under N1
    cell.rect("Metal1", X_CLKB - CONT_HALF, Y_CLKB - CONT_HALF, X_PN1, Y_CLKB + CONT_HALF)
    cell.poly_contact(X_PN1, Y_CLKB)
    cell.rect("GatPoly", X_PN1 + PAD_HALF, CLKB_TRACK[0], GATE_PASS_L, CLKB_TRACK[1])

    # CLK in GatPoly from the inverter gate to the NMOS of N1
    cell.rect("GatPoly", GATE_CLK + GATE_LENGTH, CLK_TRACK[0], GATE_PASS_L, CLK_TRACK[1])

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
        cell.contact(X_PN2, y)
        cell.rect("Metal1", X_PN1, y - CONT_HALF, X_PN2, y + CONT_HALF)


# ---------------------------------------------------------------
# storage nodes
# ---------------------------------------------------------------

def storage(cell):
    # N1: a wall at the left end of the clocked branches, then one track
    cell.contact(X_N1, Y_N1_N)
    cell.contact(X_N1, Y_INNER_P, "y")
    cell.rect("Metal1", X_N1 - CONT_HALF, Y_N1_N, X_N1 + CONT_HALF, Y_INNER_P)
    cell.rect("Metal1", X_N1 - CONT_HALF, N1_TRACK[0], X_LINK + CONT_HALF, N1_TRACK[1])

    # N2: one branch over each row, to the outer arms of the C-element gates
    cell.contact(X_N2, Y_N2_N)
    cell.rect("Metal1", X_N2 - 0.03, N2_LOW[0], X_PAD_L + 0.13, N2_LOW[1])
    cell.contact(X_N2, Y_INNER_P)
    cell.rect("Metal1", X_N2 - 0.03, N2_HIGH[0], X_PAD_R, N2_HIGH[1])


def c_gates(cell):
    # The C-element gates run side by side over the diffusion only and
    # then turn outward, which keeps N1 and N2 apart. They meet in one
    # crossing, N2 in a GatPoly jog between the arms and N1 in Metal1.
    left, right = GATE_C_L, GATE_C_R
    arm_l, arm_r = ARM_L - GATE_LENGTH / 2, ARM_R - GATE_LENGTH / 2

    # left column: N1 above (PMOS at VDD), N2 below (NMOS at VSS)
    cell.gate(left, BEND_N1[0], P_END)
    cell.rect("GatPoly", arm_l, BEND_N1[0], left + GATE_LENGTH, BEND_N1[1])
    cell.gate(arm_l, Y_N1_PAD, BEND_N1[1])
    cell.poly_contact(X_PAD_L, Y_N1_PAD)
    cell.gate(left, N_END, BEND_LOW[1])
    cell.rect("GatPoly", arm_l, BEND_LOW[0], left + GATE_LENGTH, BEND_LOW[1])
    cell.gate(arm_l, BEND_LOW[0], C_JOG[1])
    cell.poly_contact(X_PAD_L, Y_N2_BOTTOM)

    # right column: N2 above (PMOS at Q), N1 below (NMOS at Q)
    cell.gate(right, BEND_N2[0], P_END)
    cell.rect("GatPoly", right, BEND_N2[0], arm_r + GATE_LENGTH, BEND_N2[1])
    cell.gate(arm_r, C_JOG[0], BEND_N2[1])
    cell.poly_contact(X_PAD_R, Y_N2_TOP)
    cell.gate(right, N_END, BEND_LOW[1])
    cell.rect("GatPoly", right, BEND_LOW[0], arm_r + GATE_LENGTH, BEND_LOW[1])
    cell.gate(arm_r, BEND_LOW[0], Y_N1_BOTTOM)
    cell.poly_contact(X_PAD_R, Y_N1_BOTTOM)

    cell.rect("GatPoly", arm_l, C_JOG[0], arm_r + GATE_LENGTH, C_JOG[1])

    # N1 link from the upper left pad to the lower right one
    cell.rect("Metal1", X_LINK - CONT_HALF, N1_LOW[0], X_LINK + CONT_HALF, N1_TRACK[1])
    cell.rect("Metal1", X_LINK - CONT_HALF, N1_LOW[0], X_PAD_R + 0.13, N1_LOW[1])


# ---------------------------------------------------------------
# output
# ---------------------------------------------------------------

def output(cell, pin_x):
    # pads grow towards the rails to reach the minimum Metal1 area
    rows = ((Y_NCONT, Y_Q_LOW_VIA, 0.40, Y_NCONT + CONT_HALF), (Y_PCONT, Y_Q_HIGH_VIA, Y_PCONT - CONT_HALF, 3.38))
    for y_cont, y_via, low, high in rows:
        cell.contact(X_Q, y_cont)
        cell.via1(pin_x, y_via)
        cell.rect("Metal1", X_Q - 0.13, low, pin_x + 0.105, high)


# ---------------------------------------------------------------
# cell
# ---------------------------------------------------------------

def draw(frame, entry):
    sites = entry.get("sites")
    if not isinstance(sites, int) or sites < SITES_MIN:
        raise DrawError(f"{NAME} needs at least {SITES_MIN} sites, frame.toml gives {sites}")
    pins = entry.get("pins", {})
    if pins != PIN_COLUMNS:
        raise DrawError(f"{NAME}: pins must be {PIN_COLUMNS}, frame.toml gives {pins}")
    if list(entry.get("ports", [])) != PORTS:
        raise DrawError(f"{NAME}: ports must be {PORTS}, frame.toml gives {entry.get('ports')}")
    table = widths(entry)
    check_widths(table, frame)

    cell = Slice(frame, NAME, sites)
    cell.frame_shapes()
    diffusion(cell, table)
    supplies(cell)
    places = {net: cell.pin(net, index) for net, index in PIN_COLUMNS.items()}
    clock(cell, places["CLK"])
    data(cell, places["D"])
    storage(cell)
    c_gates(cell)
    output(cell, places["Q"])
    return cell
