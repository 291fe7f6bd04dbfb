from collections import defaultdict

from . import LayoutError, snap
from .tiles import ENDCAP, VIA, WIRE, rules

RULES = rules()
REACH = VIA / 2 + ENDCAP
CONFLICT = round(WIRE + RULES["Mn_b"] + 0.04, 6)
TRACK_PITCH = 0.50
SPACE = RULES["Mn_b"] + 0.09
SHORTEST = 0.8
TWIST = 0.7


class RoutingError(LayoutError):
    def __init__(self, message, nets=()):
        super().__init__(message)
        self.nets = list(nets)


def near(a, b):
    """Whether two stubs at x = a and b stand closer than a wire pitch, read on the layout grid."""
    return round(abs(a - b), 6) < CONFLICT


def blocking(below, above):
    """For each net above, the nets below whose stubs stand closer than a wire pitch to one of its stubs."""
    under = defaultdict(set)
    for a in below:
        for b in above:
            if a.stub and b.stub and a.net != b.net and near(a.x, b.x):
                under[b.net].add(a.net)
    return under


def groups(nets, under, pairs):
    """The nets in groups that take neighbouring tracks, each pair with its lower net first."""
    paired = {}
    for p, n in pairs:
        if n in under[p] and p in under[n]:
            raise RoutingError(f"the pair {p} and {n} must each lie below the other", [p, n])
        paired[p] = paired[n] = (n, p) if n in under[p] else (p, n)
    found, seen = [], set()
    for net in nets:
        if net in seen:
            continue
        group = paired.get(net, (net,))
        seen.update(group)
        found.append(group)
    return found


def stacking(found, under):
    """The groups that each group must lie above, or a RoutingError naming the nets of a cycle."""
    owner = {net: g for g in found for net in g}
    needs = {g: {owner[u] for net in g for u in under[net]} - {g} for g in found}
    done, ready = set(), True
    while ready:
        ready = {g for g in found if g not in done and needs[g] <= done}
        done |= ready
    if len(done) == len(found):
        return needs

    # Walk from a blocked group along its needs until a group repeats; the walk from there is a cycle.
    walk = [min(g for g in found if g not in done)]
    while walk.count(walk[-1]) < 2:
        walk.append(min(needs[walk[-1]] - done))
    cycle = walk[walk.index(walk[-1]):-1]
    nets = sorted(net for g in cycle for net in g)
    raise RoutingError("the stubs of " + ", ".join(nets) + " block each other across the channel", nets)


def clashes(below, above, pairs=()):
    """The nets whose stubs block each other across a channel, or an empty list when it routes."""
    nets = list(dict.fromkeys(p.net for p in list(below) + list(above)))
    under = blocking(below, above)
    try:
        stacking(groups(nets, under, [p for p in pairs if p[0] in nets and p[1] in nets]), under)
    except RoutingError as error:
        return error.nets
    return []


def place(below, above, low_um, high_um, pairs=()):
    """The offset in [low_um, high_um] at which a row of pins above routes against the pins below.

    Two stubs of different nets block each other only while the offset brings them closer than
    CONFLICT, so the blocking changes only at the offsets that set them just CONFLICT apart, and
    the track length changes slope only where a pin above stands over a pin of its own net. Of
    these offsets and the ends of the range, the one that routes with the least track length wins,
    the least offset on a tie.
    """
    low, high = snap(low_um), snap(high_um)
    if high < low:
        raise RoutingError(f"the row has no room: its offset must lie from {low:.3f} to {high:.3f} um")
    candidates = {low, high}
    for a in below:
        for b in above:
            if a.net == b.net:
                candidates.add(snap(a.x - b.x))
            elif a.stub and b.stub:
                candidates.update((snap(a.x - b.x - CONFLICT), snap(a.x - b.x + CONFLICT)))

    best, first_clash = None, None
    for offset in sorted(c for c in candidates if low <= c <= high):
        moved = [p.moved(dx=offset) for p in above]
        nets = clashes(below, moved, pairs)
        if nets:
            first_clash = first_clash or (offset, nets)
        elif best is None or track_length(list(below) + moved) < best[0] - 1e-6:
            best = (track_length(list(below) + moved), offset)
    if best is None:
        offset, nets = first_clash
        raise RoutingError(f"no offset from {low:.3f} to {high:.3f} um routes the row; at {offset:.3f} um the "
                           "stubs of " + ", ".join(nets) + " block each other", nets)
    return best[1]


def track_length(pins):
    """Length in um of the tracks that join the pins of each net, stubs left out."""
    xs = defaultdict(list)
    for pin in pins:
        xs[pin.net].append(pin.x)
    return sum(max(v) - min(v) for v in xs.values())


class Channel:
    """Horizontal Metal3 tracks between a row of pins below and a row of pins above.

    Each pin with a stub is joined to its track by a Metal2 wire and a Via2; a pin without
    one only stretches the track. Where a pin below and a pin above of different nets stand
    closer than a wire pitch, the net of the lower pin must take the lower track. Nets are
    given the lowest free track in the order of these constraints, and the two nets of a pair
    take two neighbouring tracks over their common span, with an empty track on either side
    so that the crossing of a pair at a mirror line sees no neighbour.
    """

    def __init__(self, below, above, pairs=()):
        self.below = list(below)
        self.above = list(above)
        self.nets = defaultdict(list)
        for pin in self.below + self.above:
            self.nets[pin.net].append(pin)
        self.pairs = [tuple(p) for p in pairs if p[0] in self.nets and p[1] in self.nets]
        self._check_rows()
        self.under = blocking(self.below, self.above)
        self.level = self._assign()
        self.validate()

    def _check_rows(self):
        for side in (self.below, self.above):
            ordered = sorted((p for p in side if p.stub), key=lambda p: p.x)
            for a, b in zip(ordered, ordered[1:]):
                if (a.x != b.x and near(a.x, b.x)) or (a.x == b.x and a.net != b.net):
                    raise RoutingError(f"pins of {a.net} and {b.net} at x = {a.x:.3f} and {b.x:.3f} are too close",
                                       [a.net, b.net])

    def span(self, net):
        xs = [p.x for p in self.nets[net]]
        low, high = min(xs), max(xs)
        if high - low + 2 * REACH < SHORTEST:
            middle = (low + high) / 2
            return middle - SHORTEST / 2, middle + SHORTEST / 2
        return low - REACH, high + REACH

    def _assign(self):
        found = groups(self.nets, self.under, self.pairs)
        needs = stacking(found, self.under)
        order, done = [], set()
        while len(order) < len(found):
            ready = [g for g in found if g not in done and needs[g] <= done]
            first = min(ready, key=lambda g: (min(self.span(n)[0] for n in g), g))
            order.append(first)
            done.add(first)

        busy = defaultdict(list)
        level = {}
        for group in order:
            low = min(self.span(n)[0] for n in group)
            high = max(self.span(n)[1] for n in group)
            guard = 1 if len(group) > 1 else 0
            floor = max([level[u] + 1 for n in group for u in self.under[n] if u in level] + [0])
            start = max(floor - guard, 0)
            while True:
                rows = range(start, start + len(group) + 2 * guard)
                if all(all(high + SPACE <= a or b + SPACE <= low for a, b in busy[r]) for r in rows):
                    break
                start += 1
            for k, net in enumerate(group):
                level[net] = start + guard + k
            for r in rows:
                busy[r].append((low, high))
        return level

    def validate(self):
        for net, lower in self.under.items():
            for u in lower:
                if self.level[u] >= self.level[net]:
                    raise RoutingError(f"{u} must lie below {net}")
        by_level = defaultdict(list)
        for net, k in self.level.items():
            by_level[k].append(self.span(net))
        for spans in by_level.values():
            spans.sort()
            for (a0, a1), (b0, b1) in zip(spans, spans[1:]):
                if b0 - a1 < SPACE:
                    raise RoutingError("two nets overlap on one track")

    @property
    def tracks(self):
        return max(self.level.values()) + 1

    @property
    def height(self):
        return (self.tracks + 1) * TRACK_PITCH

    def y(self, net, bottom):
        return bottom + (self.level[net] + 1) * TRACK_PITCH

    def draw(self, drawing, bottom, below, above):
        for net in self.nets:
            y = self.y(net, bottom)
            low, high = self.span(net)
            drawing.rect("Metal3", low, y - WIRE / 2, high, y + WIRE / 2)
        landings = defaultdict(set)
        for pin in below:
            if pin.stub:
                y = self.y(pin.net, bottom)
                drawing.rect("Metal2", pin.x - WIRE / 2, pin.y - (REACH if pin.via else 0), pin.x + WIRE / 2, y + REACH)
                landings[pin.net].add(pin.x)
        for pin in above:
            if pin.stub:
                y = self.y(pin.net, bottom)
                drawing.rect("Metal2", pin.x - WIRE / 2, y - REACH, pin.x + WIRE / 2, pin.y + (REACH if pin.via else 0))
                landings[pin.net].add(pin.x)

        # Stubs of one net closer than a wire pitch share one Via2 and a Metal2 bridge.
        for net, xs in landings.items():
            y = self.y(net, bottom)
            xs = sorted(xs)
            group = [xs[0]]
            for x in xs[1:] + [None]:
                if x is not None and near(x, group[-1]):
                    group.append(x)
                    continue
                drawing.centred("Via2", group[0], y, VIA, VIA)
                if len(group) > 1:
                    drawing.rect("Metal2", group[0] - WIRE / 2, y - REACH, group[-1] + WIRE / 2, y + REACH)
                group = [x]


def twist(drawing, centre, lower_y, upper_y):
    """Cross two nets whose tracks end TWIST short of a mirror line.

    The net on the lower track left of the line climbs to the upper track by a Metal2 jog on
    the line; the other net bridges over it in Metal4 from the upper track on the left to the
    lower track on the right.
    """
    left, right = centre - TWIST, centre + TWIST
    drawing.rect("Metal3", left, lower_y - WIRE / 2, centre + REACH, lower_y + WIRE / 2)
    drawing.rect("Metal3", centre - REACH, upper_y - WIRE / 2, right, upper_y + WIRE / 2)
    drawing.rect("Metal2", centre - WIRE / 2, lower_y - REACH, centre + WIRE / 2, upper_y + REACH)
    drawing.centred("Via2", centre, lower_y, VIA, VIA)
    drawing.centred("Via2", centre, upper_y, VIA, VIA)
    drawing.rect("Metal4", left - WIRE / 2, lower_y - WIRE / 2, left + WIRE / 2, upper_y + REACH)
    drawing.rect("Metal4", left - WIRE / 2, lower_y - WIRE / 2, right + REACH, lower_y + WIRE / 2)
    drawing.centred("Via3", left, upper_y, VIA, VIA)
    drawing.centred("Via3", right, lower_y, VIA, VIA)


def strap(drawing, x, low_y, high_y):
    """A Metal4 wire between two Metal3 tracks of one net."""
    drawing.rect("Metal4", x - WIRE / 2, low_y - REACH, x + WIRE / 2, high_y + REACH)
    drawing.centred("Via3", x, low_y, VIA, VIA)
    drawing.centred("Via3", x, high_y, VIA, VIA)
