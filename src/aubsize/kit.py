import json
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
