import argparse
import os
import sys
from dataclasses import dataclass

from . import db, layers, rules
from .comparator import QUAD

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
SUPPLY = "VSS"
SIDES = {"to its left": (0, -1), "to its right": (0, 1), "below it": (1, -1), "above it": (1, 1)}
REACH = 2.5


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


def _wiring(layout, top, steps=()):
    """A netlist extractor of the metal stack and of further (lower, via, upper) steps."""
    steps = list(zip(METALS, VIAS, METALS[1:])) + list(steps)
    l2n = db().LayoutToNetlist(top.name, layout.dbu)
    conductors = {}
    for name in dict.fromkeys(name for step in steps for name in step):
        conductors[name] = _region(layout, top, f"{name}.drawing")
        l2n.register(conductors[name], name)
        l2n.connect(conductors[name])
    for lower, via, upper in steps:
        l2n.connect(conductors[lower], conductors[via])
        l2n.connect(conductors[via], conductors[upper])
    return l2n, conductors


def _labels_on(layout, top, contacts):
    l2n, conductors = _wiring(layout, top)

    # Read labels from the .text purpose of the top cell only, as the kit's LVS deck does.
    labels = []
    for name in METALS:
        texts = db().Texts(_shapes(layout, top, f"{name}.text", depth=0))
        labels.append(l2n.register(texts, f"{name}.text"))
        l2n.connect(conductors[name], texts)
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


@dataclass
class Unit:
    box: object
    dummy: bool

    def centre(self, axis):
        return self.box.center().x if axis == 0 else self.box.center().y

    def span(self, axis):
        return (self.box.left, self.box.right) if axis == 0 else (self.box.bottom, self.box.top)

    def beside(self, other, axis):
        """Whether the extents of both units overlap across axis."""
        (low, high), (other_low, other_high) = self.span(1 - axis), other.span(1 - axis)
        return min(high, other_high) > max(low, other_low)

    def where(self):
        return f"({self.centre(0):.3f}, {self.centre(1):.3f}) um"


def _inside(polygon):
    piece = polygon.decompose_convex(db().Polygon.PO_any)[0]
    points = list(piece.each_point())
    return db().Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))


def _units(layout, top):
    l2n, conductors = _wiring(layout, top, [("MIM", "Vmim", "TopMetal1")])
    plates = conductors["MIM"].merged()
    if plates.is_empty():
        raise LayoutCheckError(f"no units: top cell {top.name} has no MIM shapes")
    l2n.extract_netlist()

    units = []
    for plate in plates.each():
        upper = l2n.probe_net(conductors["MIM"], _inside(plate))
        under = conductors["Metal5"] & db().Region(plate)
        lower = {l2n.probe_net(conductors["Metal5"], _inside(piece)) for piece in under.each()}
        dummy = upper is not None and {net.cluster_id for net in lower if net is not None} == {upper.cluster_id}
        units.append(Unit(plate.bbox().to_dtype(layout.dbu), dummy))
    return units


def _pitch(units, axis):
    """The least centre distance along axis between units side by side, None where none are."""
    distances = [abs(other.centre(axis) - unit.centre(axis))
                 for index, unit in enumerate(units) for other in units[index + 1:] if unit.beside(other, axis)]
    return min(distances, default=None)


def _has_neighbour(unit, units, side, pitches):
    # A corridor or guard channel may part two rows or columns by more than a pitch, so a
    # neighbour is any unit on that side whose extent overlaps, up to 2.5 pitches away.
    # A hole of one position inside the array reads as such a corridor.
    axis, sign = SIDES[side]
    reach = REACH * pitches[axis]
    return any(0 < sign * (other.centre(axis) - unit.centre(axis)) <= reach
               for other in units if other is not unit and unit.beside(other, axis))


def check_dummies(path, top=None):
    path = os.fspath(path)
    layout = _read(path)
    top = _top_cell(layout, path, top)
    units = _units(layout, top)

    active = sorted((unit for unit in units if not unit.dummy), key=lambda unit: (unit.centre(1), unit.centre(0)))
    dummies = len(units) - len(active)
    if dummies == 0:
        raise LayoutCheckError(f"no dummy among the {len(units)} units: no MIM has its top plate "
                               f"on the net of its Metal5 plate")
    if not active:
        raise LayoutCheckError(f"no active unit among the {len(units)} units: every MIM has its top plate "
                               f"on the net of its Metal5 plate")

    # GRID PITCH
    pitches = (_pitch(units, 0), _pitch(units, 1))
    for axis, name, place in ((0, "x", "side by side"), (1, "y", "one above the other")):
        if pitches[axis] is None:
            raise LayoutCheckError(f"the {len(units)} units have no pitch along {name}: no two lie {place}")

    # NEIGHBOURS
    for unit in active:
        for side, (axis, _) in SIDES.items():
            if not _has_neighbour(unit, units, side, pitches):
                raise LayoutCheckError(f"the active unit at {unit.where()} has no unit or dummy {side} "
                                       f"within {REACH:g} pitches ({REACH * pitches[axis]:.3f} um)")

    return (f"pass, {len(active)} active units checked, {dummies} dummies found, "
            f"grid pitch {pitches[0]:.3f} x {pitches[1]:.3f} um")


def _wide_rules(metal):
    prefix = "M1" if metal == "Metal1" else "Mn"
    table = rules()
    return [(table[f"{prefix}_{rule}"], table[f"{prefix}_{rule}_w"], table[f"{prefix}_{rule}_cr"])
            for rule in ("e", "f")]


def check_wide_space(path, top=None):
    """The space between two lines that are both wider than a rule's width, over a run longer than
    its run, on Metal1 to Metal5.

    The kit's deck tests every line against the wide parts of all of them with shielding on, so
    the edge of a wide line shields its own wide part, and two wide lines pass at any space.
    """
    path = os.fspath(path)
    layout = _read(path)
    top = _top_cell(layout, path, top)
    dbu = layout.dbu

    found, lines = [], 0
    for metal in METALS[:5]:
        merged = _region(layout, top, f"{metal}.drawing").merged()
        if metal == "Metal1" and merged.is_empty():
            raise LayoutCheckError(f"no Metal1 shapes in top cell {top.name}")
        for index, (space, width, run) in enumerate(_wide_rules(metal)):
            half = round(width / 2 / dbu)
            wide = merged.sized(-half).sized(half)
            if index == 0:
                lines += wide.count()
            pairs = wide.space_check(round(space / dbu), False, db().Metrics.Euclidian, None,
                                     round(run / dbu) + 1, None)
            found += [(space - pair.distance() * dbu, pair.distance() * dbu, metal, space, width, run,
                       pair.bbox().center()) for pair in pairs.each()]

    if found:
        _, distance, metal, space, width, run, at = max(found, key=lambda item: item[0])
        places = f"{len(found)} place" + ("s" if len(found) > 1 else "")
        raise LayoutCheckError(f"{places} closer than the wide-line space; the worst, two {metal} lines wider "
                               f"than {width:g} um over more than {run:g} um, {distance:.3f} um apart against "
                               f"{space:g} um at ({at.x * dbu:.3f}, {at.y * dbu:.3f}) um")
    return f"pass, {lines} wide lines of Metal1 to Metal5 checked, none closer than its wide-line space"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aubsize.layout.check",
                                     description="check the p+ guard ring around the comparator input quad, "
                                                 "with --dummies the dummy ring of a capacitor array, or with "
                                                 "--wide-space the space between wide metal lines")
    parser.add_argument("gds", metavar="GDS")
    parser.add_argument("--top", metavar="NAME", help="top cell, by default the single top cell")
    chosen = parser.add_mutually_exclusive_group()
    chosen.add_argument("--dummies", action="store_true",
                        help="check that every active MIM unit has a unit or a dummy on all four sides")
    chosen.add_argument("--wide-space", action="store_true",
                        help="check that no two wide lines of Metal1 to Metal5 run closer than their wide-line space")
    arguments = parser.parse_args(argv)
    if arguments.dummies:
        check, name = check_dummies, "dummy ring"
    elif arguments.wide_space:
        check, name = check_wide_space, "wide-line space"
    else:
        check, name = check_guard_ring, "guard ring"
    try:
        text = check(arguments.gds, arguments.top)
    except LayoutCheckError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"{name}: the check could not run: {type(error).__name__}: {_one_line(error)}", file=sys.stderr)
        return 2
    print(f"{name}: {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
