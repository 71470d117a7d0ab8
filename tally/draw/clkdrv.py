# ---------------------------------------------------------------
# clkdrv.py  lt_clkdrv_4 two-inverter clock driver slice
# ---------------------------------------------------------------

from tally.draw.slice import CONT, DrawError, GATE_LENGTH, M1_ENDCAP, POLY_PAD, framed

NAME = "lt_clkdrv_4"
PORTS = ["A", "X", "VDD", "VSS"]
SITES_MIN = 5
PIN_COLUMNS = {"A": 0, "X": 3}

# Floorplan, left to right, the same in both rows:
#   AB | A | rail | AB | X | AB | rail
# The first inverter shares its rail contact with the left finger of the
# output inverter. AB leaves the first inverter on a strap at its drain,
# crosses the band between the rows in Metal1 and goes under the X strap
# in GatPoly to both output gates. A reaches its gate in GatPoly under the
# AB strap from a pad on the left pin column.

# ---------------------------------------------------------------
# kit rules (um)
# ---------------------------------------------------------------

CONT_TO_GATE   = 0.11    # Cnt.f
CONT_ENCLOSURE = 0.07    # Cnt.c
CONT_SPACE     = 0.18    # Cnt.b
POLY_TO_ACTIV  = 0.07    # Gat.d
ENDCAP         = 0.18    # Gat.c
PSD_TO_NGATE   = 0.30    # pSD.j
PSD_AROUND_P   = 0.30    # pSD.i
NWELL_AROUND_P = 0.31    # NW.c
NWELL_TO_N     = 0.31    # NW.d

# ---------------------------------------------------------------
# columns (x)
# ---------------------------------------------------------------

PITCH    = CONT + 2 * CONT_TO_GATE + GATE_LENGTH
X_AB     = 0.61
X_RAIL_L = round(X_AB + PITCH, 6)
X_X      = round(X_AB + 2 * PITCH, 6)
X_RAIL_R = round(X_AB + 3 * PITCH, 6)
GATES    = [round(X_AB + CONT / 2 + CONT_TO_GATE + index * PITCH, 6) for index in range(3)]
ACTIV_X  = (round(X_AB - CONT / 2 - CONT_ENCLOSURE, 6), round(X_RAIL_R + CONT / 2 + CONT_ENCLOSURE, 6))

# Activ steps from the first inverter's width to the output finger's
# at the left edge of the shared rail contact, 0.11 from the A gate
# (Gat.d) and 0.27 from the next one (Act.c, 0.23).
STEP_X   = round(X_RAIL_L - CONT / 2, 6)

# AB contact on the left output gate's pad, between the A gate and the X strap
X_AB_PAD = 1.275

# ---------------------------------------------------------------
# levels (y)
# ---------------------------------------------------------------

Y_A      = 1.64
Y_AB     = 1.61
Y_X_VIA  = 1.61

STRAP_HALF = CONT / 2

# Metal1 under the A via, tall enough for M1.d (0.09 um2) and narrow
# enough to keep M1.b from the AB strap
A_PAD      = (0.21, 0.45)


# ---------------------------------------------------------------
# widths
# ---------------------------------------------------------------

DEVICES = {"MP1": (1, "p"), "MN2": (1, "n"), "MP3": (2, "p"), "MN4": (2, "n")}

# Every finger has a contact on both sides, the shared one included.
CONTACTED = round(CONT + 2 * CONT_ENCLOSURE, 6)


def rows(frame):
    """Lowest NMOS and highest PMOS gate edge, and the widest finger of each.

    The AB pad between the rows also bounds both, by Gat.d.
    """
    rules = frame["frame"]
    pad_low, pad_high = Y_AB - POLY_PAD / 2 - POLY_TO_ACTIV, Y_AB + POLY_PAD / 2 + POLY_TO_ACTIV
    n_low = round(rules["psd_tie_y"][1] + PSD_TO_NGATE, 6)
    n_high = round(min(rules["nwell_y"][0] - NWELL_TO_N, rules["psd_pmos_y"][0] - PSD_TO_NGATE, pad_low), 6)
    p_low = round(max(rules["nwell_y"][0] + NWELL_AROUND_P, rules["psd_pmos_y"][0] + PSD_AROUND_P, pad_high), 6)
    p_high = round(rules["psd_pmos_y"][1] - PSD_AROUND_P, 6)
    return n_low, p_high, round(n_high - n_low, 6), round(p_high - p_low, 6)


def widths(entry, frame):
    table, fingers = entry.get("width"), entry.get("fingers")
    if not isinstance(table, dict):
        raise DrawError(f"{NAME}: frame.toml has no [cell.{NAME}.width] table")
    if not isinstance(fingers, dict):
        raise DrawError(f"{NAME}: frame.toml has no [cell.{NAME}.fingers] table")

    devices = frame["devices"]
    _, _, n_room, p_room = rows(frame)
    sizes = {}
    for device, (count, kind) in DEVICES.items():
        if device not in table:
            raise DrawError(f"{NAME}: no width for {device} in frame.toml")
        if fingers.get(device, 1) != count:
            raise DrawError(f"{NAME}: {device} is drawn with {count} finger(s), frame.toml gives {fingers.get(device, 1)}")
        width = table[device]
        if not isinstance(width, (int, float)) or isinstance(width, bool):
            raise DrawError(f"{NAME}: width of {device} is not a number ({width!r})")
        finger = round(width / count, 6)
        room = n_room if kind == "n" else p_room
        limit = min(room, devices["w_max_n"] if kind == "n" else devices["w_max_p"])
        steps = finger / devices["w_step"]
        least = max(devices["w_min"], CONTACTED)
        if not least - 1e-9 <= finger <= limit + 1e-9 or abs(steps - round(steps)) > 1e-6:
            raise DrawError(f"{NAME}: {device} finger w={finger} is outside {least} to {limit} "
                            f"in steps of {devices['w_step']}")
        sizes[device] = finger
    extra = sorted(set(table) - set(DEVICES)) + sorted(set(fingers) - set(DEVICES))
    if extra:
        raise DrawError(f"{NAME}: frame.toml names devices the cell does not have: {' '.join(extra)}")

    # Past the step, Activ must run on 0.23 um from the A gate (Act.c),
    # which the 0.38 um between the first two gates cannot give.
    for first, output in (("MN2", "MN4"), ("MP1", "MP3")):
        if sizes[first] > sizes[output] + 1e-9:
            raise DrawError(f"{NAME}: {first} ({sizes[first]}) is wider than a finger of {output} ({sizes[output]})")
    return sizes


# ---------------------------------------------------------------
# diffusion and gates
# ---------------------------------------------------------------

def diffusion(cell, sizes, n_low, p_high):
    left, right = ACTIV_X
    n_first, n_output = round(n_low + sizes["MN2"], 6), round(n_low + sizes["MN4"], 6)
    p_first, p_output = round(p_high - sizes["MP1"], 6), round(p_high - sizes["MP3"], 6)
    cell.rect("Activ", left, n_low, STEP_X, n_first)
    cell.rect("Activ", STEP_X, n_low, right, n_output)
    cell.rect("Activ", left, p_first, STEP_X, p_high)
    cell.rect("Activ", STEP_X, p_output, right, p_high)
    return (n_first, n_output), (p_first, p_output)


def gates(cell, n_low, p_high):
    for x in GATES:
        cell.gate(x, n_low - ENDCAP, p_high + ENDCAP)


# ---------------------------------------------------------------
# contacts
# ---------------------------------------------------------------

def column(cell, x, low, high, net_end=None):
    """Contacts stacked in Activ from low to high, Metal1 over them and on to net_end."""
    first, last = low + CONT_ENCLOSURE + CONT / 2, high - CONT_ENCLOSURE - CONT / 2
    if last < first - 1e-9:
        raise DrawError(f"{NAME}: no room for a contact at x = {x} between {low} and {high}")
    count = int((last - first) / (CONT + CONT_SPACE) + 1e-9) + 1
    places = [round(first + index * (CONT + CONT_SPACE), 6) for index in range(count)]
    for y in places:
        cell.square("Cont", x, y, CONT)
    bottom, top = places[0] - CONT / 2 - M1_ENDCAP, places[-1] + CONT / 2 + M1_ENDCAP
    if net_end is not None:
        bottom, top = min(bottom, net_end), max(top, net_end)
    cell.rect("Metal1", x - STRAP_HALF, bottom, x + STRAP_HALF, top)
    return bottom, top


def sources(cell, n_low, p_high, n_rows, p_rows):
    n_first, n_output = n_rows
    p_first, p_output = p_rows

    # The shared contacts sit where both Activ widths reach.
    column(cell, X_RAIL_L, n_low, min(n_first, n_output), 0)
    column(cell, X_RAIL_L, max(p_first, p_output), p_high, cell.height)
    column(cell, X_RAIL_R, n_low, n_output, 0)
    column(cell, X_RAIL_R, p_output, p_high, cell.height)


def drains(cell, n_low, p_high, n_rows, p_rows):
    n_first, n_output = n_rows
    p_first, p_output = p_rows
    for x, n_high, p_low in ((X_AB, n_first, p_first), (X_X, n_output, p_output)):
        low, _ = column(cell, x, n_low, n_high)
        _, high = column(cell, x, p_low, p_high)
        cell.rect("Metal1", x - STRAP_HALF, low, x + STRAP_HALF, high)


# ---------------------------------------------------------------
# input, inner node and output
# ---------------------------------------------------------------

def input_pad(cell, pin_x):
    gate = GATES[0]
    cell.poly_contact(pin_x, Y_A, "y")
    cell.via1(pin_x, Y_A)
    cell.rect("Metal1", pin_x - A_PAD[0] / 2, Y_A - A_PAD[1] / 2, pin_x + A_PAD[0] / 2, Y_A + A_PAD[1] / 2)
    cell.rect("GatPoly", pin_x, Y_A - GATE_LENGTH / 2, gate, Y_A + GATE_LENGTH / 2)


def inner_node(cell):
    right = GATES[2]
    cell.poly_contact(X_AB_PAD, Y_AB, "y")
    cell.rect("GatPoly", X_AB_PAD, Y_AB - GATE_LENGTH / 2, right + GATE_LENGTH, Y_AB + GATE_LENGTH / 2)
    cell.rect("Metal1", X_AB, Y_AB - CONT / 2, X_AB_PAD, Y_AB + CONT / 2)


def output(cell, pin_x):
    cell.via1(pin_x, Y_X_VIA)


# ---------------------------------------------------------------
# cell
# ---------------------------------------------------------------

def draw(frame, entry):
    cell = framed(frame, NAME, entry, PORTS, PIN_COLUMNS, SITES_MIN)
    sizes = widths(entry, frame)
    n_low, p_high, _, _ = rows(frame)

    n_rows, p_rows = diffusion(cell, sizes, n_low, p_high)
    gates(cell, n_low, p_high)
    sources(cell, n_low, p_high, n_rows, p_rows)
    drains(cell, n_low, p_high, n_rows, p_rows)
    places = {net: cell.pin(net, index) for net, index in PIN_COLUMNS.items()}
    input_pad(cell, places["A"])
    inner_node(cell)
    output(cell, places["X"])
    return cell
