# ---------------------------------------------------------------
# frame.py  slice frame and kit location
# ---------------------------------------------------------------

import os
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"

# direction and use by pin name
PINS = {
    "D":       ("INPUT",  "SIGNAL"),
    "CLK":     ("INPUT",  "SIGNAL"),
    "RESET_B": ("INPUT",  "SIGNAL"),
    "CLR_N":   ("INPUT",  "SIGNAL"),
    "A":       ("INPUT",  "SIGNAL"),
    "Q":       ("OUTPUT", "SIGNAL"),
    "Q_N":     ("OUTPUT", "SIGNAL"),
    "X":       ("OUTPUT", "SIGNAL"),
    "VDD":     ("INOUT",  "POWER"),
    "VSS":     ("INOUT",  "GROUND"),
}
PINS.update({f"Q{name}": ("OUTPUT", "SIGNAL") for name in "ABCD01234567"})


class FrameError(Exception):
    pass


def load(path=None):
    path = pathlib.Path(path) if path else ROOT / "frame.toml"
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise FrameError(f"{path}: no frame file")
    except tomllib.TOMLDecodeError as error:
        raise FrameError(f"{path}: {error}")


def cell(frame, name):
    try:
        return frame["cell"][name]
    except KeyError:
        raise FrameError(f"frame.toml has no entry for cell {name}")


def kit_root(kit=KIT):
    if kit != KIT:
        raise FrameError(f"kit {kit} is not served: the library is drawn for {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FrameError("PDK_ROOT is not set")
    root = pathlib.Path(pdk_root) / kit
    if not root.is_dir():
        raise FrameError(f"kit {kit} not found under PDK_ROOT ({pdk_root})")
    return root
