from collections import defaultdict

from .tiles import ENDCAP, VIA, WIRE, rules

RULES = rules()
REACH = VIA / 2 + ENDCAP
CONFLICT = WIRE + RULES["Mn_b"] + 0.04
TRACK_PITCH = 0.50
SPACE = RULES["Mn_b"] + 0.09
SHORTEST = 0.8
TWIST = 0.7


class RoutingError(RuntimeError):
    pass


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
        self.under = self._constraints()
        self.level = self._assign()
        self.validate()

    def _check_rows(self):
        for side in (self.below, self.above):
            ordered = sorted((p for p in side if p.stub), key=lambda p: p.x)
            for a, b in zip(ordered, ordered[1:]):
                if (a.x != b.x and b.x - a.x < CONFLICT) or (a.x == b.x and a.net != b.net):
                    raise RoutingError(f"pins of {a.net} and {b.net} at x = {a.x:.3f} and {b.x:.3f} are too close")

    def _constraints(self):
        under = defaultdict(set)
        for a in self.below:
            for b in self.above:
                if a.stub and b.stub and a.net != b.net and abs(a.x - b.x) < CONFLICT:
                    under[b.net].add(a.net)
        return under

    def span(self, net):
        xs = [p.x for p in self.nets[net]]
        low, high = min(xs), max(xs)
        if high - low + 2 * REACH < SHORTEST:
            middle = (low + high) / 2
            return middle - SHORTEST / 2, middle + SHORTEST / 2
        return low - REACH, high + REACH

    def _groups(self):
        paired = {}
        for p, n in self.pairs:
            if n in self.under[p] and p in self.under[n]:
                raise RoutingError(f"the pair {p} and {n} must each lie below the other")
            paired[p] = paired[n] = (n, p) if n in self.under[p] else (p, n)
        groups, seen = [], set()
        for net in self.nets:
            if net in seen:
                continue
            group = paired.get(net, (net,))
            seen.update(group)
            groups.append(group)
        return groups

    def _assign(self):
        groups = self._groups()
        owner = {net: g for g in groups for net in g}
        needs = {g: {owner[u] for net in g for u in self.under[net]} - {g} for g in groups}
        order, done = [], set()
        while len(order) < len(groups):
            ready = [g for g in groups if g not in done and needs[g] <= done]
            if not ready:
                left = sorted(n for g in groups if g not in done for n in g)
                raise RoutingError("the vertical constraints between the rows form a cycle: " + ", ".join(left))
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
                if x is not None and x - group[-1] < CONFLICT:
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
