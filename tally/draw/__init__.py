# ---------------------------------------------------------------
# __init__.py  klayout.db drawers of the slices
# ---------------------------------------------------------------

import importlib
import pathlib

from tally import frame as frames
from tally.draw.slice import DrawError

__all__ = ["DrawError", "build"]


def drawer(name, entry):
    if entry.get("generator") != "klayout.db":
        raise DrawError(f"{name} is not drawn with klayout.db (generator = {entry.get('generator')!r})")
    module = entry.get("drawer")
    if not module:
        raise DrawError(f"frame.toml gives no drawer for {name}")
    try:
        return importlib.import_module(module)
    except ImportError as error:
        raise DrawError(f"drawer {module} of {name} cannot be loaded: {error}")


def build(name, path, frame_path=None):
    frame = frames.load(frame_path)
    entry = frames.cell(frame, name)
    cell = drawer(name, entry).draw(frame, entry)
    if cell.name != name:
        raise DrawError(f"drawer for {name} made a cell named {cell.name}")
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    cell.write(path)
    return path
