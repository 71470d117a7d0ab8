# ---------------------------------------------------------------
# kitcells.py  compare a slice with the kit's standard cells
# ---------------------------------------------------------------

import pathlib

import klayout.db as db

from tally import frame as frames
from tally.draw.slice import DrawError, LAYERS

COMPARED = ("Activ", "GatPoly", "Metal1")
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# the eight ways a cell can be turned or mirrored
ORIENTATIONS = [db.Trans(rotation, mirror, 0, 0) for mirror in (False, True) for rotation in range(4)]


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DrawError(f"{path}: no GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DrawError(f"{path}: not a readable GDS ({error})")
    return layout


def shapes(layout, cell):
    found = {}
    for name in COMPARED:
        index = layout.find_layer(*LAYERS[name])
        found[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    return found


def placed(regions, trans):
    """The regions turned by trans, moved so their joint box starts at the origin."""
    turned = {name: region.transformed(trans) for name, region in regions.items()}
    box = db.Box()
    for region in turned.values():
        box += region.bbox()
    if box.empty():
        return turned
    shift = db.Trans(-box.left, -box.bottom)
    return {name: region.transformed(shift) for name, region in turned.items()}


def equal(first, second):
    return all((first[name] ^ second[name]).is_empty() for name in COMPARED)


def same_as_kit(gds, name, kit_gds=None):
    """Names of the kit cells whose Activ, GatPoly and Metal1 equal the cell's in some orientation."""
    layout = read(gds)
    if not layout.has_cell(name):
        raise DrawError(f"{gds}: no cell named {name}")
    own = shapes(layout, layout.cell(name))
    if all(region.is_empty() for region in own.values()):
        raise DrawError(f"{name} has no Activ, GatPoly or Metal1 to compare")
    if abs(layout.dbu - 0.001) > 1e-9:
        raise DrawError(f"{gds}: database unit {layout.dbu} um, the kit's is 0.001")
    turned = [placed(own, trans) for trans in ORIENTATIONS]

    kit = read(kit_gds or frames.kit_root() / KIT_GDS)
    matches = []
    for cell in kit.each_cell():
        if not cell.name.startswith("sg13g2_"):
            continue
        theirs = placed(shapes(kit, cell), db.Trans())
        if any(equal(candidate, theirs) for candidate in turned):
            matches.append(cell.name)
    return matches
