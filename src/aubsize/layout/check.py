import argparse
import os
import sys

from . import db, layers
from .comparator import QUAD

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
SUPPLY = "VSS"


class LayoutCheckError(Exception):
    pass


def _one_line(text):
    return " ".join(str(text).split())


def _read(path):
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise LayoutCheckError(f"no layout file at {path}")
    layout = db().Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutCheckError(f"cannot read {path} as a layout: {_one_line(error)}") from None
    return layout


def _top_cell(layout, path, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutCheckError(f"{path} has no cell named {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutCheckError(f"{path} has {len(tops)} top cells ({names}); name one with --top")
    return tops[0]


def _shapes(layout, cell, name, depth=None):
    shapes = cell.begin_shapes_rec(layout.layer(*layers()[name]))
    if depth is not None:
        shapes.max_depth = depth
    return shapes


def _region(layout, cell, name):
    return db().Region(_shapes(layout, cell, name))


def _quad_gates(layout, top):
    quad = layout.cell(QUAD)
    if quad is None:
        raise LayoutCheckError(f"no {QUAD} instance: the layout has no {QUAD} cell")
    local = _region(layout, quad, "Activ.drawing") & _region(layout, quad, "GatPoly.drawing")

    gates = db().Region()
    count = 0
    instances = db().RecursiveInstanceIterator(layout, top)
    instances.targets = [quad.cell_index()]
    for instance in instances.each():
        gates += local.transformed(instance.trans() * instance.inst_trans())
        count += 1
    if count == 0:
        raise LayoutCheckError(f"no {QUAD} instance under top cell {top.name}")
    if local.is_empty():
        raise LayoutCheckError(f"{QUAD} has no gates (Activ and GatPoly)")
    return gates.merged(), count


def _enclosing_ring(rings, gates, top):
    # Test the gates against all the outer edge encloses less the ring itself, since a tap bar
    # crossing the ring splits its inside into several holes.
    closed = [ring for ring in rings.each() if ring.holes() > 0]
    if not closed:
        raise LayoutCheckError(f"no closed p+ ring (Activ and pSD) in top cell {top.name}")

    best = 0
    for ring in closed:
        body = db().Region(ring)
        enclosed = db().Region(db().Polygon(list(ring.each_point_hull()))) - body
        if gates.not_inside(enclosed).is_empty():
            return body
        best = max(best, gates.inside(enclosed).count())
    if best == 0:
        raise LayoutCheckError(f"no closed p+ ring (Activ and pSD) encloses the {QUAD} gates")
    raise LayoutCheckError(f"no single closed p+ ring encloses all {gates.count()} {QUAD} gates; "
                           f"the best encloses {best}")


def _labels_on(layout, top, contacts):
    l2n = db().LayoutToNetlist(top.name, layout.dbu)
    conductors = {name: _region(layout, top, f"{name}.drawing") for name in METALS + VIAS}
    for name, region in conductors.items():
        l2n.register(region, name)

    # Read labels from the .text purpose of the top cell only, as the kit's LVS deck does.
    labels = []
    for name in METALS:
        texts = db().Texts(_shapes(layout, top, f"{name}.text", depth=0))
        labels.append(l2n.register(texts, f"{name}.text"))
        l2n.connect(conductors[name])
        l2n.connect(conductors[name], texts)
    for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
        l2n.connect(conductors[lower], conductors[via])
        l2n.connect(conductors[via], conductors[upper])
    l2n.extract_netlist()

    nets = {}
    for contact in contacts.each():
        net = l2n.probe_net(conductors["Metal1"], contact.bbox().center())
        if net is not None:
            nets[net.cluster_id] = net
    return {text.string for net in nets.values() for index in labels
            for text in l2n.texts_of_net(net, index, True).each()}


def check_guard_ring(path, top=None):
    path = os.fspath(path)
    layout = _read(path)
    top = _top_cell(layout, path, top)
    gates, instances = _quad_gates(layout, top)

    rings = _region(layout, top, "Activ.drawing") & _region(layout, top, "pSD.drawing")
    ring = _enclosing_ring(rings.merged(), gates, top)

    # RING CONTACTS
    contacts = _region(layout, top, "Cont.drawing").inside(ring)
    if contacts.is_empty():
        raise LayoutCheckError("the ring around the input quad has no contacts (Cont)")
    covered = contacts.inside(_region(layout, top, "Metal1.drawing"))
    if covered.is_empty():
        raise LayoutCheckError(f"none of the {contacts.count()} ring contacts is covered by Metal1")

    # SUPPLY LABEL
    labels = _labels_on(layout, top, covered)
    if SUPPLY not in labels:
        found = ", ".join(sorted(labels)) or "no label"
        raise LayoutCheckError(f"the ring's Metal1 is not joined to a {SUPPLY} label (it reaches {found})")

    return (f"pass, {gates.count()} gates of {instances} {QUAD} instances inside one closed p+ ring, "
            f"tied to {SUPPLY} through {covered.count()} contacts")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aubsize.layout.check",
                                     description="check the p+ guard ring around the comparator input quad")
    parser.add_argument("gds", metavar="GDS")
    parser.add_argument("--top", metavar="NAME", help="top cell, by default the single top cell")
    arguments = parser.parse_args(argv)
    try:
        text = check_guard_ring(arguments.gds, arguments.top)
    except LayoutCheckError as error:
        print(f"guard ring: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"guard ring: the check could not run: {type(error).__name__}: {_one_line(error)}", file=sys.stderr)
        return 2
    print(f"guard ring: {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
