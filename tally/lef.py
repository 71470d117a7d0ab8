# ---------------------------------------------------------------
# lef.py  LEF abstract from a cell's GDS
# ---------------------------------------------------------------

import argparse
import collections
import pathlib
import sys

import klayout.db as db

from tally import frame as frames

# ---------------------------------------------------------------
# kit layers and pins
# ---------------------------------------------------------------

# GDS layer of each metal: drawing, pin and text datatypes
METALS = {
    "Metal1": (8, 0, 2, 25),
    "Metal2": (10, 0, 2, 25),
    "Metal3": (30, 0, 2, 25),
    "Metal4": (50, 0, 2, 25),
    "Metal5": (67, 0, 2, 25),
}

RAIL_LAYER  = "Metal1"
BLOCK_LAYER = "Metal3"
SITE        = "CoreSite"

# classes a row cell may take; a well tap carries the supplies only
ROW_CLASSES = ("CORE", "CORE WELLTAP")

PINS = frames.PINS


Pin = collections.namedtuple("Pin", "name direction use layer shape")


class LefError(Exception):
    pass


# ---------------------------------------------------------------
# reading the layout
# ---------------------------------------------------------------

def read_cell(gds, name):
    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise LefError(f"{gds}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{gds}: not a readable GDS ({error})")
    if not layout.has_cell(name):
        raise LefError(f"{gds}: no cell named {name}")
    return layout, layout.cell(name)


def find(layout, name, purpose):
    number, drawing, pin, text = METALS[name]
    datatype = {"drawing": drawing, "pin": pin, "text": text}[purpose]
    return layout.find_layer(number, datatype)


def drawn(layout, top, name, purpose="drawing"):
    index = find(layout, name, purpose)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def labels(layout, top, name):
    index = find(layout, name, "text")
    found = {}
    if index is None:
        return found
    for shape in top.shapes(index).each(db.Shapes.STexts):
        text = shape.text
        found.setdefault(text.string, []).append(text.trans.disp)
    return found


def boundary(layout, top, layer):
    index = layout.find_layer(*layer)
    box = db.Region(top.shapes(index)).bbox() if index is not None else db.Box()
    if box.empty():
        raise LefError(f"{top.name}: no boundary on {layer[0]}/{layer[1]}")
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{top.name}: boundary does not start at the origin")
    return box


# ---------------------------------------------------------------
# pins
# ---------------------------------------------------------------

class Cell:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.metal = {name: drawn(layout, top, name) for name in METALS}
        self.pieces = {name: list(region.each()) for name, region in self.metal.items()}
        self.texts = {name: labels(layout, top, name) for name in METALS}

    def where(self, point):
        return f"({self.um(point.x)}, {self.um(point.y)})"

    def um(self, value):
        nanometres = value * self.dbu * 1000
        whole = round(nanometres)
        if abs(nanometres - whole) > 1e-6:
            raise LefError(f"{self.top.name}: coordinate {value * self.dbu:.6g} um is off the 1 nm grid")
        sign = "-" if whole < 0 else ""
        return f"{sign}{abs(whole) // 1000}.{abs(whole) % 1000:03d}"

    def piece(self, port, layer):
        points = self.texts[layer].get(port)
        if not points:
            elsewhere = [name for name in METALS if name != layer and port in self.texts[name]]
            hint = f" (found on {', '.join(elsewhere)} instead)" if elsewhere else ""
            raise LefError(f"{self.top.name}: port {port} has no label on {layer}{hint}")

        chosen = {}
        for point in points:
            under = [index for index, polygon in enumerate(self.pieces[layer]) if polygon.inside(point)]
            if not under:
                raise LefError(f"{self.top.name}: label {port} at {self.where(point)} is on no {layer}")
            chosen.setdefault(under[0], point)
        if len(chosen) > 1:
            places = " and ".join(self.where(point) for point in chosen.values())
            raise LefError(f"{self.top.name}: port {port} labels {len(chosen)} separate "
                           f"{layer} pieces, at {places}")
        return next(iter(chosen))

    def check_pin_shapes(self, layer, labelled):
        shapes = drawn(self.layout, self.top, layer, "pin")
        loose = shapes - self.metal[layer]
        if not loose.is_empty():
            corner = loose.bbox().p1
            raise LefError(f"{self.top.name}: {layer} pin shape at {self.where(corner)} "
                           f"is not on {layer}")
        for polygon in shapes.each():
            corner = polygon.point_hull(0)
            home = [index for index, piece in enumerate(self.pieces[layer]) if piece.inside(corner)]
            if not any(index in labelled for index in home):
                corner = polygon.bbox().p1
                raise LefError(f"{self.top.name}: {layer} pin shape at {self.where(corner)} "
                               f"lies on metal without a port label")


def rectangles(cell, region, exact):
    boxes = []
    for polygon in region.merged().each():
        if polygon.is_rectilinear():
            parts = polygon.decompose_convex(db.Polygon.PO_any)
        elif exact:
            corner = polygon.bbox().p1
            raise LefError(f"{cell.top.name}: pin metal at {cell.where(corner)} is not rectilinear")
        else:
            # Angled metal is blocked by the bounding box of each trapezoid.
            parts = polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)
        boxes.extend(part.bbox() for part in parts)
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def rail(cell, port, box, width):
    centre = 0 if port == "VSS" else box.height()
    half = round(width / 2 / cell.dbu)
    return db.Region(db.Box(box.left, centre - half, box.right, centre + half))


def setting(table, key, where):
    try:
        return table[key]
    except KeyError:
        raise LefError(f"{where} has no {key}")


# ---------------------------------------------------------------
# abstract
# ---------------------------------------------------------------

def abstract(name, gds, frame, ports, row=True, macro_class="CORE"):
    if not row:
        macro_class = "BLOCK"
    elif macro_class not in ROW_CLASSES:
        raise LefError(f"{name}: lef_class {macro_class!r} is not one of {', '.join(ROW_CLASSES)}")
    boundary_layer = tuple(setting(frame, "boundary_layer", "[frame]"))
    rail_width = setting(frame, "rail_width", "[frame]")
    signal_layer = setting(frame, "pin_layer", "[frame]") if row else BLOCK_LAYER
    if signal_layer not in METALS:
        raise LefError(f"pin layer {signal_layer} is not a metal of the kit")

    layout, top = read_cell(gds, name)
    box = boundary(layout, top, boundary_layer)
    cell = Cell(layout, top)

    for port in ports:
        if port not in PINS:
            raise LefError(f"{name}: port {port} has no direction in the pin table")
    signals = [port for port in ports if PINS[port][1] not in ("POWER", "GROUND")]
    if macro_class == "CORE WELLTAP" and signals:
        raise LefError(f"{name}: a well tap has supply pins only, not {' '.join(signals)}")

    # label each port
    owner = {}
    pins = []
    for port in ports:
        direction, use = PINS[port]
        layer = RAIL_LAYER if use in ("POWER", "GROUND") else signal_layer
        index = cell.piece(port, layer)
        if (layer, index) in owner:
            raise LefError(f"{name}: ports {owner[layer, index]} and {port} label the same {layer} piece")
        owner[layer, index] = port
        shape = db.Region(cell.pieces[layer][index])
        if use in ("POWER", "GROUND"):
            shape &= rail(cell, port, box, rail_width)
            if shape.is_empty():
                raise LefError(f"{name}: {port} is labelled on {layer} that does not reach its rail")
        pins.append(Pin(port, direction, use, layer, shape))

    for layer in METALS:
        labelled = {index for (piece_layer, index) in owner if piece_layer == layer}
        cell.check_pin_shapes(layer, labelled)

    # obstructions: all metal outside the pins
    blocked = {}
    for layer in METALS:
        rest = cell.metal[layer].dup()
        for pin in pins:
            if pin.layer == layer:
                rest -= pin.shape
        if not rest.is_empty():
            blocked[layer] = rest

    # macro text
    lines = [
        f"MACRO {name}",
        f"  CLASS {macro_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {cell.um(box.width())} BY {cell.um(box.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    if row:
        lines.append(f"  SITE {SITE} ;")

    for pin in pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        if pin.use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", f"      LAYER {pin.layer} ;"]
        lines += [f"        RECT {rect_text(cell, rect)} ;" for rect in rectangles(cell, pin.shape, exact=True)]
        lines += ["    END", f"  END {pin.name}"]

    if blocked:
        lines.append("  OBS")
        for layer, region in blocked.items():
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      RECT {rect_text(cell, rect)} ;" for rect in rectangles(cell, region, exact=False)]
        lines.append("  END")
    lines.append(f"END {name}")
    return lines


def rect_text(cell, box):
    return " ".join(cell.um(value) for value in (box.left, box.bottom, box.right, box.top))


def source_name(gds):
    path = pathlib.Path(gds).resolve()
    try:
        return path.relative_to(frames.ROOT).as_posix()
    except ValueError:
        return path.name


def render(name, gds, frame_data, row=True):
    entry = frames.cell(frame_data, name)
    ports = setting(entry, "ports", f"[cell.{name}]")
    body = abstract(name, gds, setting(frame_data, "frame", "frame file"), ports, row=row,
                    macro_class=entry.get("lef_class", "CORE"))
    head = [
        f"# Generated by tally.lef from {source_name(gds)}. Rebuild it rather than edit it.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
    ]
    return "\n".join(head + body + ["", "END LIBRARY", ""])


# ---------------------------------------------------------------
# command line
# ---------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="tally.lef", description="LEF abstract of a cell")
    parser.add_argument("cell")
    parser.add_argument("gds")
    parser.add_argument("out")
    parser.add_argument("--frame", help="frame file (default: frame.toml of the library)")
    parser.add_argument("--block", action="store_true", help="macro form: CLASS BLOCK, no site")
    options = parser.parse_args(argv)

    try:
        text = render(options.cell, options.gds, frames.load(options.frame), row=not options.block)
    except (LefError, frames.FrameError) as error:
        print(f"tally.lef: {error}", file=sys.stderr)
        return 1

    out = pathlib.Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
