# ---------------------------------------------------------------
# tap.py  lt_tap_1 full-height well and substrate tie
# ---------------------------------------------------------------

from tally.draw.slice import CONT, DrawError, Slice

NAME = "lt_tap_1"
PORTS = ["VDD", "VSS"]
SITES = 2

# One tie column on the cell's centre line. The p+ part rises from the
# VSS tie row, the n+ part falls from the VDD tie row to NW.e inside the
# NWell. The upper half carries no pSD, so the PMOS band of the frame is
# left out of this cell.
# The kit's cells carry their PMOS pSD 0.07 to 0.16 um past their sides,
# from as low as y = 1.60 (read from sg13g2_stdcell.gds), so the pSD of
# the p+ part stops 0.31 um below that (pSD.b) for any neighbour. Ending
# it at NW.f instead put it 0.22 to 0.29 um from the pSD of
# sg13g2_buf_2, sg13g2_nor2b_1 and others in the routed block.

# ---------------------------------------------------------------
# kit rules (um)
# ---------------------------------------------------------------

NWELL_TO_PTIE  = 0.24    # NW.f
PSD_SPACE      = 0.31    # pSD.b
KIT_PSD_LOW    = 1.60
NWELL_TO_NTIE  = 0.24    # NW.e
PSD_ENCLOSURE  = 0.03    # pSD.c1
CONT_ENCLOSURE = 0.07    # Cnt.c
M1_ENDCAP      = 0.05    # M1.c1

# ---------------------------------------------------------------
# column
# ---------------------------------------------------------------

COLUMN_WIDTH   = 0.30
STRAP_WIDTH    = 0.16

# first contact off each tie row, clear of the row contacts on the 0.48 grid
ROW_CLEARANCE  = 0.36
CONTACT_PITCH  = 0.50


def contacts(first, limit, step):
    """Contact centres from first in steps of step, each wholly short of limit."""
    reach = (limit - first) * (1 if step > 0 else -1) - CONT / 2
    if reach < -1e-9:
        raise DrawError(f"{NAME}: no room for a tie contact between {first} and {limit}")
    count = int(reach / abs(step) + 1e-9) + 1
    return [round(first + index * step, 6) for index in range(count)]


def wells(cell, x_left, x_right, p_top):
    low, high = cell.frame["nwell_y"]
    overhang = cell.frame["nwell_overhang"]
    cell.rect("NWell", -overhang, low, cell.width + overhang, high)

    low, high = cell.frame["psd_tie_y"]
    overhang = cell.frame["psd_overhang"]
    cell.rect("pSD", -overhang, low, cell.width + overhang, high)
    cell.rect("pSD", x_left - PSD_ENCLOSURE, low, x_right + PSD_ENCLOSURE, p_top + PSD_ENCLOSURE)


def column(cell):
    nwell_low = cell.frame["nwell_y"][0]
    p_top = round(min(nwell_low - NWELL_TO_PTIE, KIT_PSD_LOW - PSD_SPACE - PSD_ENCLOSURE), 6)
    n_bottom = round(nwell_low + NWELL_TO_NTIE, 6)
    centre = cell.width / 2
    x_left, x_right = round(centre - COLUMN_WIDTH / 2, 6), round(centre + COLUMN_WIDTH / 2, 6)
    half = STRAP_WIDTH / 2

    wells(cell, x_left, x_right, p_top)
    cell.rect("Activ", x_left, cell.frame["tie_vss_y"][0], x_right, p_top)
    cell.rect("Activ", x_left, n_bottom, x_right, cell.frame["tie_vdd_y"][1])

    # p+ part to VSS
    rows = contacts(ROW_CLEARANCE, p_top - CONT_ENCLOSURE, CONTACT_PITCH)
    for y in rows:
        cell.square("Cont", centre, y, CONT)
    cell.rect("Metal1", centre - half, 0, centre + half, rows[-1] + CONT / 2 + M1_ENDCAP)

    # n+ part to VDD
    rows = contacts(cell.height - ROW_CLEARANCE, n_bottom + CONT_ENCLOSURE, -CONTACT_PITCH)
    for y in rows:
        cell.square("Cont", centre, y, CONT)
    cell.rect("Metal1", centre - half, rows[-1] - CONT / 2 - M1_ENDCAP, centre + half, cell.height)


# ---------------------------------------------------------------
# cell
# ---------------------------------------------------------------

def draw(frame, entry):
    sites = entry.get("sites")
    if sites != SITES:
        raise DrawError(f"{NAME} is drawn {SITES} sites wide, frame.toml gives {sites}")
    if entry.get("pins") != {}:
        raise DrawError(f"{NAME} has no signal pin, frame.toml gives {entry.get('pins')}")
    if list(entry.get("ports", [])) != PORTS:
        raise DrawError(f"{NAME}: ports must be {PORTS}, frame.toml gives {entry.get('ports')}")

    cell = Slice(frame, NAME, sites)
    cell.boundary()
    cell.ties()
    cell.rails()
    column(cell)
    return cell
