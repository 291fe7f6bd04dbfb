import json
import math
import re
import os
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_path(kit=KIT):
    path = pdk_root() / kit
    if kit != KIT or not path.is_dir():
        raise KitError(f"process kit {kit!r} is not installed under {pdk_root()}")
    return path


def klayout_python(kit=KIT):
    return kit_path(kit) / "libs.tech" / "klayout" / "python"


def rules(kit=KIT):
    table = klayout_python(kit) / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    return json.loads(table.read_text())["techParams"]


def ngspice_models(kit=KIT):
    return kit_path(kit) / "libs.tech" / "ngspice" / "models"


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6}


def value(name, kit=KIT):
    """A rule of the kit's technology table in SI units, '0.15u' read as 1.5e-7."""
    text = str(rules(kit)[name]).strip()
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk]?)", text, re.I)
    if not match:
        raise KitError(f"the kit gives {name} as {text!r}, which is not a number")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def microns(name, kit=KIT):
    return value(name, kit) * 1e6


def grid_um(kit=KIT):
    return value("grid", kit)


def snap_up(length_um, grid_um):
    """Least multiple of the grid at or above a length, both in um."""
    return round(math.ceil(round(length_um / grid_um, 6)) * grid_um, 6)
