import argparse
import json
import math
import sys
import tempfile
from collections import Counter
from dataclasses import asdict
from pathlib import Path

from . import LayoutError, db, layers

GENERATED_BY = ("python -m aubsize.layout.record, from the {cell} drawn around the {what} of "
                "design/sizes.json; rerun it after a deliberate change of the drawing, never edit by hand")

# The sizes that each cell is drawn around, and what the record calls them.
SIZES = {"comparator": ("pair", "drawn pair"), "bootstrap": ("switch", "switch"),
         "cdac_p": ("cdac", "CDAC sizes"), "cdac_n": ("cdac", "CDAC sizes")}


class RecordError(LayoutError):
    pass


def measure(path):
    """Bounding box and labels of the single top cell of a GDS, in um."""
    layout = db().Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RecordError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    names = {source: name for name, source in layers().items()}

    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
        for shape in top.shapes(index).each(db().Shapes.STexts):
            text = shape.dtext
            labels.append({"text": text.string, "layer": layer, "x_um": round(text.x, 3), "y_um": round(text.y, 3)})
    box = top.dbbox()
    return {"cell": top.name, "bbox_um": [round(v, 3) for v in (box.left, box.bottom, box.right, box.top)],
            "labels": sorted(labels, key=lambda label: (label["text"], label["layer"], label["x_um"], label["y_um"]))}


def read(path):
    """A committed record, checked for every field that differences() compares."""
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RecordError(f"no layout record at {path}; write it with python -m aubsize.layout.record") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"the layout record {path} is not JSON: {error}") from None

    def number(value):
        return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)

    if not isinstance(record, dict):
        raise RecordError(f"the layout record {path} holds no object")
    if "cell" not in record:
        raise RecordError(f"the layout record {path} has no cell")
    if record["cell"] not in SIZES:
        raise RecordError(f"the layout record {path} is of {record['cell']!r}, not of {' or '.join(SIZES)}")
    for key in ("generated_by", SIZES[record["cell"]][0], "bbox_um", "labels"):
        if key not in record:
            raise RecordError(f"the layout record {path} has no {key}")
    box = record["bbox_um"]
    if not (isinstance(box, list) and len(box) == 4 and all(number(v) for v in box)):
        raise RecordError(f"the layout record {path} gives bbox_um as {box!r}, not four numbers")
    if not isinstance(record["labels"], list) or not record["labels"]:
        raise RecordError(f"the layout record {path} lists no labels")
    for label in record["labels"]:
        if not (isinstance(label, dict) and isinstance(label.get("text"), str) and isinstance(label.get("layer"), str)
                and number(label.get("x_um")) and number(label.get("y_um"))):
            raise RecordError(f"the layout record {path} has a garbled label {label!r}")
    return record


def differences(expected, actual):
    """What changed from one record to another, one line each; empty when nothing did."""
    found = []
    if expected["cell"] != actual["cell"]:
        found.append(f"top cell {expected['cell']} is now {actual['cell']}")
    if [round(v * 1000) for v in expected["bbox_um"]] != [round(v * 1000) for v in actual["bbox_um"]]:
        found.append(f"bounding box {expected['bbox_um']} um is now {actual['bbox_um']} um")

    def keys(record):
        return Counter((label["text"], label["layer"], round(label["x_um"] * 1000), round(label["y_um"] * 1000))
                       for label in record["labels"])

    was, now = keys(expected), keys(actual)
    for text, layer, x, y in sorted((was - now).elements()):
        found.append(f"label {text} on {layer} at ({x / 1000:.3f}, {y / 1000:.3f}) um is gone")
    for text, layer, x, y in sorted((now - was).elements()):
        found.append(f"label {text} on {layer} at ({x / 1000:.3f}, {y / 1000:.3f}) um is new")
    return found


def record(cell="comparator", sizes=None):
    """The record of cell drawn around sizes, by default those of design/sizes.json."""
    from ..circuits import bootstrap as switch_circuit
    from ..circuits import cdac as cdac_circuit
    from ..circuits import comparator as pair_circuit
    from . import bootstrap, cdac, comparator

    drawn = {"comparator": (pair_circuit.drawn_pair, comparator.build),
             "bootstrap": (switch_circuit.drawn_switch, bootstrap.build),
             "cdac_p": (cdac_circuit.drawn_cdac, lambda path, sizes: cdac.build(path, "p", sizes)),
             "cdac_n": (cdac_circuit.drawn_cdac, lambda path, sizes: cdac.build(path, "n", sizes))}
    if cell not in drawn:
        raise RecordError(f"no layout record is kept for {cell}; cells: {', '.join(drawn)}")
    default, build = drawn[cell]
    sizes = sizes or default()
    key, what = SIZES[cell]
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{cell}.gds"
        build(path, sizes)
        return {"generated_by": GENERATED_BY.format(cell=cell, what=what), key: asdict(sizes), **measure(path)}


def text(found):
    """The record as JSON with one label a line, so that a change reads as a line in review."""
    head = [f" {json.dumps(key)}: {json.dumps(value)}," for key, value in found.items() if key != "labels"]
    labels = ",\n".join(f"  {json.dumps(label)}" for label in found["labels"])
    return "{\n" + "\n".join(head) + '\n "labels": [\n' + labels + "\n ]\n}\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aubsize.layout.record",
                                     description="record a cell's bounding box and labels")
    parser.add_argument("out", nargs="?", help="by default tests/cases/CELL_layout.json")
    parser.add_argument("--cell", choices=sorted(SIZES), default="comparator")
    arguments = parser.parse_args(argv)
    out = arguments.out or f"tests/cases/{arguments.cell}_layout.json"
    Path(out).write_text(text(record(arguments.cell)))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
