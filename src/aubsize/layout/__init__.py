import os
import re
import sys
import tempfile
from functools import lru_cache

from .. import kit

GRID = 0.005


class LayoutError(RuntimeError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 6)


@lru_cache(maxsize=None)
def db():
    python = kit.klayout_python()
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    import klayout.db

    # The kit's library logs a warning for each PCell module when psutil is missing,
    # and the warning goes to file descriptor 1, so it is silenced there.
    # It also writes and deletes fixed file names in the temporary folder while it loads, so two
    # layout runs at once break each other; each load gets a temporary folder of its own.
    saved = os.dup(1)
    null = os.open(os.devnull, os.O_WRONLY)
    shared = tempfile.tempdir
    try:
        with tempfile.TemporaryDirectory(prefix="aubsize-pycells-") as own:
            tempfile.tempdir = own
            sys.stdout.flush()
            os.dup2(null, 1)
            import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = shared
        os.dup2(saved, 1)
        os.close(null)
        os.close(saved)
    return klayout.db


@lru_cache(maxsize=None)
def layers():
    text = (kit.kit_path() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp").read_text()
    table = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", text):
        layer, datatype = source.split("/")
        table[name] = (int(layer), int(datatype))
    return table


@lru_cache(maxsize=None)
def rules():
    return kit.rules()


class Drawing:
    """A cell being drawn, with coordinates in micrometres."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        layer, datatype = layers()[name if "." in name else name + ".drawing"]
        return self.layout.layer(layer, datatype)

    def box(self, x0, y0, x1, y1):
        dbu = self.layout.dbu
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        return db().Box(round(snap(x0) / dbu), round(snap(y0) / dbu), round(snap(x1) / dbu), round(snap(y1) / dbu))

    def rect(self, name, x0, y0, x1, y1):
        self.cell.shapes(self.layer(name)).insert(self.box(x0, y0, x1, y1))

    def centred(self, name, x, y, width, height):
        x, y = snap(x), snap(y)
        self.rect(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, metal, text, x, y, width=0.2, height=0.2):
        dbu = self.layout.dbu
        self.centred(f"{metal}.pin", x, y, width, height)
        where = db().Trans(round(snap(x) / dbu), round(snap(y) / dbu))
        self.cell.shapes(self.layer(f"{metal}.pin")).insert(db().Text(text, where))
        self.cell.shapes(self.layer(f"{metal}.text")).insert(db().Text(text, where))

    def place(self, child, x=0.0, y=0.0, flip=None):
        """Place child at (x, y), flipped upside down ("y") or left to right ("x")."""
        dbu = self.layout.dbu
        rotation = {None: 0, "y": 0, "x": 2}[flip]
        trans = db().Trans(rotation, flip is not None, round(snap(x) / dbu), round(snap(y) / dbu))
        self.cell.insert(db().CellInstArray(child.cell_index(), trans))


def new_layout():
    layout = db().Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def pcell(layout, name, **params):
    library = db().Library.library_by_name("SG13_dev")
    declaration = library.layout().pcell_declaration(name)
    if declaration is None:
        raise kit.KitError(f"the kit's library has no PCell {name}")
    index = layout.add_pcell_variant(library, declaration.id(), params)
    return layout.cell(index)


def write(layout, path):
    path = os.fspath(path)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    options = db().SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)
