# ---------------------------------------------------------------
# slice.py  slice frame and drawing primitives
# ---------------------------------------------------------------

import klayout.db as db

DBU = 0.001

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Metal2.text": (10, 25),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "NWell":       (31, 0),
    "boundary":    (189, 4),
}

# kit rule values (um) used by the drawers
CONT        = 0.16
CONT_POLY   = 0.07
M1_ENDCAP   = 0.05
VIA1        = 0.19
VIA1_M1     = 0.01
VIA1_ENDCAP = 0.05
GATE_LENGTH = 0.13
POLY_PAD    = CONT + 2 * CONT_POLY
TEXT_SIZE   = 0.2


class DrawError(Exception):
    pass


# ---------------------------------------------------------------
# entry checks shared by the drawers
# ---------------------------------------------------------------

def check_entry(name, entry, ports, pins, sites_min):
    sites = entry.get("sites")
    if not isinstance(sites, int) or sites < sites_min:
        raise DrawError(f"{name} needs at least {sites_min} sites, frame.toml gives {sites}")
    if entry.get("pins", {}) != pins:
        raise DrawError(f"{name}: pins must be {pins}, frame.toml gives {entry.get('pins', {})}")
    if list(entry.get("ports", [])) != ports:
        raise DrawError(f"{name}: ports must be {ports}, frame.toml gives {entry.get('ports')}")
    return sites


def framed(frame, name, entry, ports, pins, sites_min):
    cell = Slice(frame, name, check_entry(name, entry, ports, pins, sites_min))
    cell.frame_shapes()
    return cell


def width_table(name, entry, shared):
    try:
        table = entry["width"]
    except KeyError:
        raise DrawError(f"{name}: frame.toml has no [cell.{name}.width] table")
    for first, second in shared:
        for device in (first, second):
            if device not in table:
                raise DrawError(f"{name}: no width for {device} in frame.toml")
        if table[first] != table[second]:
            raise DrawError(f"{name}: {first} and {second} share a diffusion and must be equally wide")
    return table


def check_range(name, table, frame):
    devices = frame["devices"]
    for device, width in table.items():
        limit = devices["w_max_p"] if device.startswith("MP") else devices["w_max_n"]
        steps = width / devices["w_step"]
        if not devices["w_min"] <= width <= limit or abs(steps - round(steps)) > 1e-6:
            raise DrawError(f"{name}: {device} w={width} is outside {devices['w_min']} to {limit} "
                            f"in steps of {devices['w_step']}")


def to_dbu(value, grid):
    steps = value / grid
    if abs(steps - round(steps)) > 1e-6:
        raise DrawError(f"{value:.4f} um is off the {grid} um grid")
    return int(round(value / DBU))


# ---------------------------------------------------------------
# slice
# ---------------------------------------------------------------

class Slice:
    def __init__(self, frame, name, sites):
        self.frame = frame["frame"]
        self.name = name
        self.sites = sites
        self.grid = self.frame["grid"]
        self.width = round(sites * self.frame["site_width"], 6)
        self.height = self.frame["height"]
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    # ---------------------------------------------------------------
    # shapes
    # ---------------------------------------------------------------

    def box(self, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        if right - left < 1e-9 or top - bottom < 1e-9:
            raise DrawError(f"empty box ({x1}, {y1}, {x2}, {y2})")
        return db.Box(*(to_dbu(value, self.grid) for value in (left, bottom, right, top)))

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(self.box(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        place = db.Trans(to_dbu(x, self.grid), to_dbu(y, self.grid))
        shape = db.Text(text, place)
        shape.size = to_dbu(TEXT_SIZE, self.grid)
        shape.halign = db.HAlign.HAlignCenter
        shape.valign = db.VAlign.VAlignCenter
        self.cell.shapes(self.layers[layer]).insert(shape)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # ---------------------------------------------------------------
    # primitives
    # ---------------------------------------------------------------

    # gate of one gate length, x at its left edge
    def gate(self, x, y1, y2):
        self.rect("GatPoly", x, y1, x + GATE_LENGTH, y2)

    # Metal1 covers Cont with its endcap along x or y
    def contact(self, x, y, endcap="x"):
        half = CONT / 2
        self.square("Cont", x, y, CONT)
        if endcap == "x":
            self.rect("Metal1", x - half - M1_ENDCAP, y - half, x + half + M1_ENDCAP, y + half)
        elif endcap == "y":
            self.rect("Metal1", x - half, y - half - M1_ENDCAP, x + half, y + half + M1_ENDCAP)
        else:
            raise DrawError(f"endcap must be x or y, not {endcap}")

    def poly_contact(self, x, y, endcap="x"):
        self.square("GatPoly", x, y, POLY_PAD)
        self.contact(x, y, endcap)

    # Metal2 comes from the pin or wire above
    def via1(self, x, y, endcap="y"):
        half = VIA1 / 2
        self.square("Via1", x, y, VIA1)
        wide, narrow = half + VIA1_ENDCAP, half + VIA1_M1
        if endcap == "x":
            self.rect("Metal1", x - wide, y - narrow, x + wide, y + narrow)
        elif endcap == "y":
            self.rect("Metal1", x - narrow, y - wide, x + narrow, y + wide)
        else:
            raise DrawError(f"endcap must be x or y, not {endcap}")

    # ---------------------------------------------------------------
    # frame
    # ---------------------------------------------------------------

    def boundary(self):
        self.rect("boundary", 0, 0, self.width, self.height)

    def wells(self):
        low, high = self.frame["nwell_y"]
        overhang = self.frame["nwell_overhang"]
        self.rect("NWell", -overhang, low, self.width + overhang, high)
        overhang = self.frame["psd_overhang"]
        for key in ("psd_pmos_y", "psd_tie_y"):
            low, high = self.frame[key]
            self.rect("pSD", -overhang, low, self.width + overhang, high)

    def rails(self):
        half = self.frame["rail_width"] / 2
        for net, y in (("VSS", 0.0), ("VDD", self.height)):
            self.rect("Metal1", 0, y - half, self.width, y + half)
            self.rect("Metal1.pin", 0, y - half, self.width, y + half)
            self.label("Metal1.text", net, self.width / 2, y)

    def ties(self):
        pitch = self.frame["tie_contact_pitch"]
        for key in ("tie_vss_y", "tie_vdd_y"):
            low, high = self.frame[key]
            self.rect("Activ", 0, low, self.width, high)
            x = pitch / 2
            while x < self.width:
                self.square("Cont", x, (low + high) / 2, CONT)
                x = round(x + pitch, 6)

    def column(self, index):
        if not 0 <= index < self.sites:
            raise DrawError(f"{self.name}: pin column {index} is outside the {self.sites} sites")
        return round(self.frame["pin_x0"] + index * self.frame["pin_pitch"], 6)

    def pin(self, net, index):
        if self.frame["pin_layer"] != "Metal2":
            raise DrawError(f"pins are drawn on Metal2, the frame asks for {self.frame['pin_layer']}")
        x = self.column(index)
        half = self.frame["pin_width"] / 2
        low, high = self.frame["pin_y"]
        self.rect("Metal2", x - half, low, x + half, high)
        self.rect("Metal2.pin", x - half, low, x + half, high)
        self.label("Metal2.text", net, x, (low + high) / 2)
        return x

    def frame_shapes(self):
        self.boundary()
        self.wells()
        self.ties()
        self.rails()

    # ---------------------------------------------------------------
    # output
    # ---------------------------------------------------------------

    def merge(self):
        for layer in ("Activ", "GatPoly", "Metal1", "Metal2", "NWell", "pSD"):
            region = db.Region(self.cell.shapes(self.layers[layer])).merged()
            self.cell.shapes(self.layers[layer]).clear()
            self.cell.shapes(self.layers[layer]).insert(region)

    def write(self, path):
        self.merge()
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)


# ---------------------------------------------------------------
# shifted view of a slice
# ---------------------------------------------------------------

# Draws a group of shapes whose x positions are written for another
# cell, moved right by dx. Pin columns stay on their grid only when dx
# is a whole number of sites.
class Shifted:
    def __init__(self, cell, dx):
        self.cell = cell
        self.dx = dx
        self.height = cell.height

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.rect(layer, round(x1 + self.dx, 6), y1, round(x2 + self.dx, 6), y2)

    def gate(self, x, y1, y2):
        self.cell.gate(round(x + self.dx, 6), y1, y2)

    def contact(self, x, y, endcap="x"):
        self.cell.contact(round(x + self.dx, 6), y, endcap)

    def poly_contact(self, x, y, endcap="x"):
        self.cell.poly_contact(round(x + self.dx, 6), y, endcap)

    def via1(self, x, y, endcap="y"):
        self.cell.via1(round(x + self.dx, 6), y, endcap)
