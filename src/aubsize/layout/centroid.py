import math
from collections import Counter
from dataclasses import dataclass

from . import LayoutError

KINDS = ("msb", "range", "lsb", "termination", "bridge", "dummy")

# A unit's setting adds to its capacitance, which moves its bit's weight, while touching units
# of one bit only weaken the spread, so the setting counts four times as much.
SETTING_WEIGHT = 4


class PlacementError(LayoutError):
    pass


@dataclass(frozen=True)
class Site:
    """One position of the grid, in rows and columns of the core from 0 at its bottom left, so
    that the dummy ring lies on row -1, row rows, column -1 and column columns. name is the
    capacitor's name in circuits.cdac.capacitors(), empty for a dummy."""
    row: int
    column: int
    kind: str
    bit: int = None
    name: str = ""


@dataclass(frozen=True)
class Placement:
    columns: int
    rows: int
    # Block of the LSB array: first column, first row, columns, rows.
    block: tuple
    sites: tuple

    @property
    def corridor_row(self):
        """The corridor runs below this row, directly under the LSB block."""
        return self.block[1]

    @property
    def above_row(self):
        """The gap above the LSB block runs below this row."""
        return self.block[1] + self.block[3]

    @property
    def centre(self):
        return ((self.columns - 1) / 2, (self.rows - 1) / 2)

    def at(self, row, column):
        return next(s for s in self.sites if (s.row, s.column) == (row, column))

    def named(self, name):
        found = [s for s in self.sites if s.name == name]
        if len(found) != 1:
            raise PlacementError(f"{len(found)} sites hold {name!r}")
        return found[0]

    def in_block(self, row, column):
        left, bottom, width, height = self.block
        return left <= column < left + width and bottom <= row < bottom + height

    def in_core(self, row, column):
        return 0 <= row < self.rows and 0 <= column < self.columns


# SHAPES
def block_shape(lsb_bits):
    """Columns and rows of the LSB block, wider than high when the bits are odd."""
    return 2 ** math.ceil(lsb_bits / 2), 2 ** (lsb_bits // 2)


def core_shape(msb_bits, lsb_bits):
    """The least core with at least one MSB column each side of the block and one MSB row above
    and below it, no wider than twice its height, the squarest on a tie."""
    width, height = block_shape(lsb_bits)
    needed = 2 ** msb_bits + 2 ** lsb_bits
    found = []
    for columns in range(width + 2, 4 * needed, 2):
        for rows in range(height + 2, columns + 1, 2):
            if columns <= 2 * rows and columns * rows >= needed:
                found.append((columns * rows, columns - rows, columns, rows))
    if not found:
        raise PlacementError(f"no core holds {msb_bits}+{lsb_bits} bits")
    _, _, columns, rows = min(found)
    return columns, rows


# PAIRS
def mirror(position, columns, rows):
    row, column = position
    return rows - 1 - row, columns - 1 - column


def angle(position, centre):
    """Angle from the centre, in [0, 2 pi), rounded so that positions on one ray compare equal."""
    row, column = position
    return round(math.atan2(row - centre[1], column - centre[0]) % (2 * math.pi), 9)


def distance(position, centre):
    row, column = position
    return math.hypot(row - centre[1], column - centre[0])


def pairs(positions, columns, rows):
    """The point-symmetric pairs among positions, each as (representative, mirror) with the
    representative in the half turn from angle 0, sorted by that angle, then outwards."""
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    left = set(positions)
    found = []
    for position in sorted(positions):
        if position not in left:
            continue
        other = mirror(position, columns, rows)
        if other == position or other not in left:
            raise PlacementError(f"position {position} has no mirror image among the free positions")
        left -= {position, other}
        first, second = sorted((position, other), key=lambda p: angle(p, centre))
        found.append((first, second))
    return sorted(found, key=lambda pair: (angle(pair[0], centre), distance(pair[0], centre), pair[0]))


def checkered(position):
    row, column = position
    return (row + column) % 2 == 1


def ruler(count, top_bit):
    """The bit of each of count slots, the top bit on every second slot, the next on every
    fourth, and so on, so that each bit is spread evenly along the slots."""
    bits = []
    for slot in range(1, count + 1):
        zeros = (slot & -slot).bit_length() - 1
        bits.append(top_bit - zeros)
    return bits


def assign(found, top_bit, top_pairs, setting):
    """Bits of the pairs: the top bit on the checkered pairs, which never share an edge, and the
    lower bits by ruler among the rest, taken by setting and then by angle. The ruler then gives
    each lower bit its share of every setting, so that the wiring around a unit, which adds to
    its capacitance, adds to each bit in proportion to its units."""
    checked = [p for p in found if checkered(p[0])]
    plain = [p for p in found if not checkered(p[0])]
    if len(checked) > top_pairs:
        plain = sorted(plain + checked[top_pairs:], key=found.index)
        checked = checked[:top_pairs]
    elif len(checked) < top_pairs:
        short = top_pairs - len(checked)
        checked = sorted(checked + plain[:short], key=found.index)
        plain = plain[short:]
    plain.sort(key=lambda pair: (setting(pair), found.index(pair)))
    rest = spread(plain, ruler(len(plain), top_bit - 1), setting)
    return [(pair, top_bit) for pair in checked] + list(zip(plain, rest))


def spread(found, bits, setting):
    """The bits of the pairs after swaps between pairs, in a fixed order, as long as a swap
    lowers the cost: each bit's units away from its share of each setting and from an even
    split over the two diagonals, and each two units of a bit that touch, corners included."""
    bits = list(bits)
    kinds = Counter(setting(pair)[0] for pair in found)

    def cost():
        total = 0.0
        for bit in set(bits):
            mine = [pair for pair, b in zip(found, bits) if b == bit]
            share = len(mine) / len(found)
            counts = Counter(setting(pair)[0] for pair in mine)
            total += SETTING_WEIGHT * sum((counts[k] - share * n) ** 2 for k, n in kinds.items())
            total += (2 * sum(setting(pair)[1] for pair in mine) - len(mine)) ** 2
            units = {p for pair in mine for p in pair}
            total += sum((r + dr, c + dc) in units for r, c in units for dr, dc in ((0, 1), (1, 0), (1, 1), (1, -1)))
        return total

    best = cost()
    better = True
    while better:
        better = False
        for i in range(len(found)):
            for j in range(i + 1, len(found)):
                if bits[i] == bits[j]:
                    continue
                bits[i], bits[j] = bits[j], bits[i]
                now = cost()
                if now < best - 1e-9:
                    best, better = now, True
                else:
                    bits[i], bits[j] = bits[j], bits[i]
    return bits


def settings(plates, edge_rows, joined, centre):
    """A pair's setting: for each of its units, whether a spine or strip runs over its row, one of
    edge_rows, and how many teeth join it to the units above and below, where joined(row, column)
    says whether a tooth crosses from row to the row above; and last, whether the pair lies on
    the rising diagonal, so that each bit also takes both diagonals alike."""
    def one(position):
        row, column = position
        teeth = sum((r, column) in plates and joined(min(row, r), column) for r in (row - 1, row + 1))
        return (row in edge_rows, teeth)

    def setting(pair):
        row, column = pair[0]
        rising = (row - centre[1]) * (column - centre[0]) > 0
        return tuple(sorted(one(p) for p in pair)), rising
    return setting


# PLACEMENT
def place(cdac):
    """Every position of the grid and what it holds, for the partition of cdac."""
    msb, lsb = cdac.msb_bits, cdac.lsb_bits
    if msb < 2 or lsb < 2:
        raise PlacementError(f"a {msb}+{lsb} partition has too few bits in an array to pair its units")
    columns, rows = core_shape(msb, lsb)
    width, height = block_shape(lsb)
    left, bottom = (columns - width) // 2, (rows - height) // 2
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    sites = {}

    # DUMMY RING
    for row in range(-1, rows + 1):
        for column in range(-1, columns + 1):
            if not (0 <= row < rows and 0 <= column < columns):
                sites[(row, column)] = Site(row, column, "dummy")

    # LSB BLOCK
    # The top LSB bit takes the checkered half of the block, the lower bits the rest by ruler,
    # and the last slot is the pair of bit 0 and the termination.
    block = [(r, c) for r in range(bottom, bottom + height) for c in range(left, left + width)]
    found = pairs(block, columns, rows)
    top = lsb - 1
    strip = settings(set(block), {bottom + height - 1}, lambda row, column: True, centre)
    assigned = assign(found, top, len(found) // 2, strip)
    counters = {}
    for (first, second), bit in assigned:
        if bit == 0:
            lower = min((first, second))
            sites[lower] = Site(*lower, "lsb", 0, "0_0")
            upper = max((first, second))
            sites[upper] = Site(*upper, "termination", None, "termination")
            continue
        for position in (first, second):
            k = counters.get(bit, 0)
            counters[bit] = k + 1
            sites[position] = Site(*position, "lsb", bit, f"{bit}_{k}")

    # BRIDGE AND THE RANGE UNIT OF THE LOWEST MSB BIT
    lowest = cdac.lowest_msb_bit
    bridge = (bottom, left - 1)
    sites[bridge] = Site(*bridge, "bridge", None, "bridge")
    ranged = mirror(bridge, columns, rows)
    sites[ranged] = Site(*ranged, "range", lowest, f"range{lowest}")

    # FILLERS
    # Dummies fill what the core holds beyond the units, from the corners in, taken from each
    # colour of the checkerboard as far as it has more pairs than its bits need.
    free = [(r, c) for r in range(rows) for c in range(columns) if (r, c) not in sites]
    found = pairs(free, columns, rows)
    top_pairs = 2 ** (msb - 2)
    checked = sum(checkered(p[0]) for p in found)
    surplus = {True: checked - top_pairs, False: len(found) - checked - (top_pairs - 1)}
    fillers = len(free) // 2 - (2 ** (msb - 1) - 1)
    outwards = sorted(found, key=lambda p: (-distance(p[0], centre), found.index(p)))
    chosen = []
    for pair in outwards:
        if len(chosen) == fillers:
            break
        if surplus[True] >= 0 and surplus[False] >= 0:
            if surplus[checkered(pair[0])] <= 0:
                continue
            surplus[checkered(pair[0])] -= 1
        chosen.append(pair)
    if len(chosen) != fillers:
        raise PlacementError(f"the core of {columns} x {rows} leaves {len(chosen)} filler pairs, not {fillers}")
    for pair in chosen:
        for position in pair:
            sites[position] = Site(*position, "dummy")

    # MSB PAIRS
    # The top bit's range unit is the unit of its pair nearest the centre that lies lower.
    found = [p for p in found if p not in chosen]
    plates = {(r, c) for r in range(rows) for c in range(columns)} - set(block)
    spines = settings(plates, {0, rows - 1}, lambda row, column: row != bottom - 1 or column == 0, centre)
    assigned = assign(found, cdac.top_bit, top_pairs, spines)
    tops = [pair for pair, bit in assigned if bit == cdac.top_bit]
    nearest = min(tops, key=lambda p: (distance(p[0], centre), found.index(p)))
    ranged_top = min(nearest)
    counters = {}
    for (first, second), bit in assigned:
        for position in (first, second):
            if position == ranged_top:
                sites[position] = Site(*position, "range", bit, f"range{bit}")
                continue
            k = counters.get(bit, 0)
            counters[bit] = k + 1
            sites[position] = Site(*position, "msb", bit, f"{bit}_{k}")

    ordered = tuple(sites[key] for key in sorted(sites))
    return Placement(columns, rows, (left, bottom, width, height), ordered)


def picture(placement):
    """The grid as text, top row first: bits by number, R a range unit, T the termination, B the
    bridge and a dot a dummy."""
    lines = []
    for row in range(placement.rows, -2, -1):
        cells = []
        for column in range(-1, placement.columns + 1):
            site = placement.at(row, column)
            text = {"dummy": ".", "bridge": "B", "termination": "T"}.get(site.kind)
            if text is None:
                text = ("R" if site.kind == "range" else "") + str(site.bit)
            cells.append(f"{text:>3}")
        lines.append("".join(cells))
    return "\n".join(lines)
