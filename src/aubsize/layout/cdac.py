from collections import defaultdict
from dataclasses import dataclass

from .. import kit
from ..circuits import Mos
from ..circuits import cdac as circuit
from ..kit import snap_up
from . import Drawing, LayoutError, new_layout, pcell, snap, write
from .bootstrap import Drawn, tie
from .centroid import place as place_units
from .route import REACH, TRACK_PITCH, Channel, place
from .tiles import PAD, RAIL, RULES, VIA, WIRE, Pin, SizeError, Tile, boxes, lined_up, row, size_problems, transistor

TOPMETAL = RULES["TM1_a"]
TOPMETAL_SPACE = RULES["TM1_b"]
TOPVIA = RULES["TV1_a"]
TOPVIA_METAL5 = RULES["TV1_c"]
TOPVIA_TOPMETAL = RULES["TV1_d"]
PLATE_MARGIN = RULES["Mim_c"]
METAL_SPACE = RULES["Mn_b"]
UNIT_SIDES_UM = (5.0, 10.0)

# CHANNELS
# Lanes are Metal4 wires down the vertical channels between columns, one a net. Two lanes never
# carry vias at one height, so they stand at the least Metal4 pitch.
LANE_PITCH = snap(WIRE + METAL_SPACE + 0.01)
TRACK_MARGIN = 0.3
TAB = PAD
# Tabs leave a unit this far from its edge nearer the corridor, those into the right channel
# lower than those into the left, so that two tabs facing each other across a channel miss.
TAB_FROM_EDGE = {"right": 0.7, "left": 1.3}

# TOP VIAS
# A TopVia1 stands on a Metal5 pad at least a Metal5 plate margin clear of the MIM.
TOPVIA_PAD = TOPVIA + 2 * TOPVIA_METAL5
TOPVIA_REACH = TOPVIA / 2 + TOPVIA_TOPMETAL
TIE_FROM_EDGE = snap(PLATE_MARGIN + METAL_SPACE + TOPVIA / 2)

DRIVER_GAP_UM = 2.0
RISER_GAP_UM = 1.0
LABEL = 0.2
SHIELD = "VSS over X"
METAL4_PAD = 0.4
LEAST_METAL4_UM = snap_up(RULES["Mn_d"] / WIRE, 0.01)


class Grid:
    """Centres of the grid's positions in um, with the corridor below the LSB block and the
    gap above it each one corridor pitch high, so that the grid is point-symmetric."""

    def __init__(self, placement, pitch_x_um, pitch_y_um, corridor_um, origin):
        self.placement = placement
        self.pitch_x_um = pitch_x_um
        self.pitch_y_um = pitch_y_um
        self.corridor_um = corridor_um
        self.origin = origin

    def x(self, column):
        return snap(self.origin[0] + column * self.pitch_x_um)

    def y(self, row):
        extra = self.corridor_um - self.pitch_y_um
        y = self.origin[1] + row * self.pitch_y_um
        y += extra * (row >= self.placement.corridor_row) + extra * (row >= self.placement.above_row)
        return snap(y)

    def channel(self, index):
        """Centre of the channel right of column index."""
        return snap((self.x(index) + self.x(index + 1)) / 2)


@dataclass(frozen=True)
class Plate:
    """A unit's shape: MIM side and the half-widths of its TopMetal1 and Metal5 plates about its centre."""
    side_um: float
    topmetal_um: float
    metal5_um: float


# SIZES
def check_sizes(cdac, transistors):
    problems = size_problems(transistors)
    least, most = (kit.microns(name) for name in ("cmim_minLW", "cmim_maxLW"))
    grid_um = kit.grid_um()
    low, high = UNIT_SIDES_UM
    if not low - 1e-9 <= cdac.unit_side_um <= high + 1e-9:
        problems.append(f"unit: side {cdac.unit_side_um:g} um lies outside the {low:g} to {high:g} um drawn here")
    for name, side in (("unit", cdac.unit_side_um), ("bridge", cdac.bridge_side_um)):
        if side < least - 1e-9 or side > most + 1e-9:
            problems.append(f"{name}: side {side:g} lies outside the kit's {least:g} to {most:g}")
        if abs(side / grid_um - round(side / grid_um)) > 1e-6:
            problems.append(f"{name}: side {side:g} um is off the {grid_um:g} um grid")
        # Half the side must lie on the grid too, since each MIM is centred on its position.
        if abs(side / 2 / grid_um - round(side / 2 / grid_um)) > 1e-6:
            problems.append(f"{name}: half the side, {side / 2:g} um, is off the {grid_um:g} um grid")
    if cdac.bridge_side_um > 1.25 * cdac.unit_side_um:
        problems.append(f"bridge: side {cdac.bridge_side_um:g} um is more than 1.25 units")
    if problems:
        raise SizeError(f"the CDAC can't be drawn with {cdac}: " + "; ".join(problems))


def mim(layout, side):
    cell = pcell(layout, "cmim", w=f"{side:g}u", l=f"{side:g}u")
    topmetal = boxes(cell, layout, "TopMetal1.drawing")[0]
    metal5 = boxes(cell, layout, "Metal5.drawing")[0]
    return cell, Plate(side, snap(topmetal[2] - side / 2), snap(metal5[2] - side / 2))


# TAPS
def tap_channel(placement, site, nets, plan):
    """The channel a unit's bottom plate drops into: the one whose lanes it adds least to."""
    left, bottom, width, height = placement.block
    column, row = site.column, site.row
    if left <= column < left + width and row >= bottom + height:
        choices = [column - 1] if column < left + width // 2 else [column]
    elif column == 0:
        choices = [0]
    else:
        choices = [column - 1, column]
    net = nets[site.name]
    return min(choices, key=lambda c: (net not in plan[c], len(plan[c]), c))


def inner(placement, channel):
    """Whether a channel runs between two columns of the LSB block."""
    left, _, width, _ = placement.block
    return left <= channel < left + width - 1


def side_channel(placement, channel):
    """The channel beside the block that units above the block reach through an inner channel."""
    left, _, width, _ = placement.block
    return left - 1 if channel < left + width // 2 - 1 else left + width - 1


def x_column(placement):
    """The block column under which X drops to its corridor track."""
    left, _, width, _ = placement.block
    return left + width // 2 - 1


@dataclass
class Taps:
    channel: dict
    lanes: dict
    sideways: dict


def taps(placement, nets):
    """The channel of every unit, the nets of each channel's lanes, and the nets that units above
    the block carry sideways in the gap above it, with the inner channels they leave."""
    plan = defaultdict(list)
    channel = {}
    sideways = defaultdict(set)
    units = [s for s in placement.sites if s.kind not in ("dummy", "bridge")]
    units.sort(key=lambda s: (s.kind not in ("lsb", "termination"), s.row, s.column))
    for site in units:
        index = tap_channel(placement, site, nets, plan)
        channel[site.name] = index
        net = nets[site.name]
        wanted = [index]
        if inner(placement, index) and site.row >= placement.above_row:
            wanted.append(side_channel(placement, index))
            sideways[net].add(index)
        for c in wanted:
            if net not in plan[c]:
                plan[c].append(net)
    lanes = {c: sorted(found) for c, found in plan.items()}
    return Taps(channel, lanes, {net: sorted(cs) for net, cs in sideways.items()})


def corridor_nets(cdac):
    """Nets of the corridor tracks from the bottom, one list for both sides so that both arrays
    are alike; the N side leaves its VDD track out. X runs between two VSS tracks at the top,
    since any coupling of X to a bottom plate adds to that bit's weight."""
    msb = [circuit.plate(b) for b in range(cdac.top_bit, cdac.lowest_msb_bit - 1, -1)
           if cdac.units(b) - (b in circuit.range_bits(cdac)) > 0]
    msb[1:1] = [circuit.range_plate(cdac.top_bit)]
    msb.append(circuit.range_plate(cdac.lowest_msb_bit))
    lsb = [circuit.plate(b) for b in range(cdac.lsb_bits - 1, -1, -1)]
    return msb + lsb + ["VDD", "VSS", "X", SHIELD]


# GRID
def grid(unit, bridge, lanes, tracks, sideways):
    """Pitches in um from the rules that the widest plate and the lanes and tracks set."""
    topmetal = max(unit.topmetal_um, bridge.topmetal_um)
    metal5 = max(unit.metal5_um, bridge.metal5_um)
    guard = 2 * topmetal + 3 * TOPMETAL_SPACE
    wires = 2 * metal5 + 2 * (METAL_SPACE + REACH) + (lanes - 1) * LANE_PITCH
    pitch_x = snap_up(max(guard, wires), 0.01)
    pitch_y = snap_up(max(2 * metal5 + METAL_SPACE, 2 * topmetal + TOPMETAL_SPACE), 0.01)

    # The corridor holds the tracks, the X via stack and the guard below it; the gap above the
    # block holds the guard with the sideways tracks under it. Both take the larger.
    stack = x_stack_depth(unit) + TOPVIA_REACH
    corridor = max(2 * metal5 + 2 * TRACK_MARGIN + (tracks - 1) * TRACK_PITCH,
                   topmetal + 3 * TOPMETAL_SPACE + stack)
    under = max(TOPMETAL, 2 * TRACK_MARGIN + max(sideways - 1, 0) * TRACK_PITCH + WIRE)
    above = 2 * topmetal + 2 * TOPMETAL_SPACE + under
    corridor_um = snap_up(max(guard, above, corridor, pitch_y), 0.01)
    return pitch_x, pitch_y, corridor_um


def x_stack_depth(unit):
    """Depth of the X via stack below the centre of the block's bottom row."""
    return snap(unit.side_um / 2 + PLATE_MARGIN + METAL_SPACE + TOPVIA_PAD / 2)


# UNITS AND DUMMIES
def tie_to_plate(drawing, x, y, plate, direction):
    """A TopVia1 on a Metal5 tab out of the plate centred at (x, y), under a TopMetal1 stub out
    of the top plate, which puts both plates on one net."""
    dx, dy = {"left": (-1, 0), "right": (1, 0), "down": (0, -1), "up": (0, 1)}[direction]
    reach = plate.side_um / 2 + TIE_FROM_EDGE
    via_x, via_y = x + dx * reach, y + dy * reach
    drawing.centred("TopVia1", via_x, via_y, TOPVIA, TOPVIA)
    for metal, inside, beyond, half in (("Metal5", plate.metal5_um, TOPVIA_PAD / 2, TOPVIA_PAD / 2),
                                        ("TopMetal1", plate.topmetal_um, TOPVIA_REACH, TOPMETAL / 2)):
        if dx:
            drawing.rect(metal, x + dx * (inside - 0.01), via_y - half, via_x + dx * beyond, via_y + half)
        else:
            drawing.rect(metal, via_x - half, y + dy * (inside - 0.01), via_x + half, via_y + dy * beyond)


def dummy_cells(layout, cell, plate):
    """A dummy unit for each side of the ring, tied on its outer side, centred on its origin."""
    cells = {}
    for direction in ("left", "right", "down", "up"):
        dummy = Drawing(layout, f"dummy_{direction}")
        dummy.place(cell, -plate.side_um / 2, -plate.side_um / 2)
        tie_to_plate(dummy, 0.0, 0.0, plate, direction)
        cells[direction] = dummy.cell
    return cells


def outwards(placement, site):
    if site.row < 0:
        return "down"
    if site.row >= placement.rows:
        return "up"
    return "left" if site.column < 0 else "right"


def draw_units(drawing, placement, geometry, cells, plates, dummies):
    for site in placement.sites:
        x, y = geometry.x(site.column), geometry.y(site.row)
        if site.kind == "dummy":
            drawing.place(dummies[outwards(placement, site)], x, y)
            continue
        kind = "bridge" if site.kind == "bridge" else "unit"
        half = plates[kind].side_um / 2
        drawing.place(cells[kind], x - half, y - half)


def ring(placement):
    """The dummy ring's positions in order around it."""
    rows, columns = placement.rows, placement.columns
    path = [(-1, c) for c in range(-1, columns + 1)] + [(r, columns) for r in range(0, rows + 1)]
    path += [(rows, c) for c in range(columns - 1, -2, -1)] + [(r, -1) for r in range(rows - 1, -1, -1)]
    return path


def join_ring(drawing, placement, geometry, unit):
    """Metal5 between the plates of neighbouring dummies, which makes the ring one VSS net."""
    path = ring(placement)
    half = unit.metal5_um
    for (r0, c0), (r1, c1) in zip(path, path[1:] + path[:1]):
        x0, y0, x1, y1 = geometry.x(c0), geometry.y(r0), geometry.x(c1), geometry.y(r1)
        if r0 == r1:
            drawing.rect("Metal5", min(x0, x1) + half - 0.01, y0 - half, max(x0, x1) - half + 0.01, y0 + half)
        else:
            drawing.rect("Metal5", x0 - half, min(y0, y1) + half - 0.01, x0 + half, max(y0, y1) - half + 0.01)


# TOP PLATES
def tops(placement, nets_top):
    return {(s.row, s.column): nets_top.get(s.name) for s in placement.sites}


def draw_teeth(drawing, placement, geometry, top_of, net):
    """Teeth of net between the top plates of neighbouring units of a column. Only column 0
    crosses the corridor, so that no tooth lies over the corridor tracks."""
    for column in range(placement.columns):
        for lower in range(placement.rows - 1):
            if top_of[(lower, column)] != net or top_of[(lower + 1, column)] != net:
                continue
            if lower + 1 == placement.corridor_row and column != 0:
                continue
            x = geometry.x(column)
            drawing.rect("TopMetal1", x - TOPMETAL / 2, geometry.y(lower), x + TOPMETAL / 2, geometry.y(lower + 1))


def draw_spines(drawing, placement, geometry, unit):
    """T's spines over the upper part of the top row and the lower part of the bottom row."""
    left = geometry.x(0) - unit.topmetal_um
    right = geometry.x(placement.columns - 1) + unit.topmetal_um
    high = geometry.y(placement.rows - 1) + unit.topmetal_um
    low = geometry.y(0) - unit.topmetal_um
    drawing.rect("TopMetal1", left, high - TOPMETAL, right, high)
    drawing.rect("TopMetal1", left, low, right, low + TOPMETAL)
    return (left + right) / 2, high - TOPMETAL / 2


def draw_x_plates(drawing, placement, geometry, unit, x_track):
    """X's strip over the upper part of the block's top row, and a via stack below the block's
    bottom row that drops to the X track."""
    left, bottom, width, height = placement.block
    y = geometry.y(bottom + height - 1)
    x0 = geometry.x(left) - unit.topmetal_um
    x1 = geometry.x(left + width - 1) + unit.topmetal_um
    high = y + unit.topmetal_um
    drawing.rect("TopMetal1", x0, high - TOPMETAL, x1, high)

    x = geometry.x(x_column(placement))
    y = geometry.y(bottom)
    stack_y = snap(y - x_stack_depth(unit))
    drawing.rect("TopMetal1", x - TOPMETAL / 2, stack_y - TOPVIA_REACH, x + TOPMETAL / 2, y - unit.topmetal_um + 0.01)
    drawing.centred("TopVia1", x, stack_y, TOPVIA, TOPVIA)
    drawing.centred("Metal5", x, stack_y, TOPVIA_PAD, TOPVIA_PAD)
    drop(drawing, x, stack_y, x_track)
    return snap(stack_y - TOPVIA_REACH)


def drop(drawing, x, y, track_y):
    """Via4 at (x, y) and a Metal4 wire to a Via3 on the track at track_y, long enough for the
    least Metal4 area however near the track lies."""
    drawing.centred("Via4", x, y, VIA, VIA)
    low, high = sorted((track_y, y))
    low = min(low - REACH, high + REACH - LEAST_METAL4_UM)
    drawing.rect("Metal4", x - WIRE / 2, low, x + WIRE / 2, high + REACH)
    drawing.centred("Via3", x, track_y, VIA, VIA)


def draw_bridge_tap(drawing, placement, geometry, bridge, stack_y, x_track):
    """The bridge's bottom plate reaches straight down into the corridor, under no top plate."""
    row, column = placement.block[1], placement.block[0] - 1
    x, y = geometry.x(column), geometry.y(row)
    tap_y = min(stack_y, snap(y - bridge.metal5_um - REACH))
    drawing.rect("Metal5", x - TAB / 2, tap_y - REACH, x + TAB / 2, y - bridge.metal5_um + 0.01)
    drop(drawing, x, tap_y, x_track)


def draw_guard(drawing, placement, geometry, unit, bridge, x_bottom):
    """A VSS TopMetal1 ring around the LSB block over its side channels, the corridor and the
    gap above. Its corridor side runs on over the X track to the right dummy column, where it
    meets the ring."""
    left, bottom, width, height = placement.block
    topmetal = max(unit.topmetal_um, bridge.topmetal_um)
    clear = topmetal + TOPMETAL_SPACE
    left_side = (geometry.x(left - 1) + clear, geometry.x(left) - clear)
    right_side = (geometry.x(left + width - 1) + clear, geometry.x(left + width) - clear)
    corridor = (geometry.y(bottom - 1) + clear, x_bottom - TOPMETAL_SPACE)
    above = (geometry.y(bottom + height - 1) + clear, geometry.y(bottom + height) - clear)
    if min(high - low for low, high in (left_side, right_side, corridor, above)) < TOPMETAL - 1e-6:
        raise LayoutError("the guard around the LSB block is narrower than TopMetal1 may be")
    end = geometry.x(placement.columns) + unit.topmetal_um
    drawing.rect("TopMetal1", left_side[0], corridor[0], end, corridor[1])
    drawing.rect("TopMetal1", left_side[0], above[0], right_side[1], above[1])
    for x0, x1 in (left_side, right_side):
        drawing.rect("TopMetal1", x0, corridor[0], x1, above[1])
    return (corridor[0] + corridor[1]) / 2, above[0]


# CHANNELS AND CORRIDOR
def lane_xs(geometry, plan):
    xs = {}
    for channel, nets in plan.lanes.items():
        centre = geometry.channel(channel)
        for k, net in enumerate(nets):
            xs[(channel, net)] = snap(centre + (k - (len(nets) - 1) / 2) * LANE_PITCH)
    return xs


def tab_y(placement, geometry, site, plate, direction):
    """Height of a unit's tab, near its edge that faces the corridor."""
    y = geometry.y(site.row)
    offset = plate.side_um / 2 - TAB_FROM_EDGE[direction]
    return snap(y + offset if site.row < placement.corridor_row else y - offset)


def draw_channels(drawing, placement, geometry, plates, nets, plan, xs, track_y, sideways_y):
    """Tabs with their Via4, lanes down or up to the corridor, and the sideways tracks that bring
    lanes from above the block to the block's side channels."""
    reach = defaultdict(list)
    for site in placement.sites:
        if site.kind in ("dummy", "bridge"):
            continue
        net = nets[site.name]
        channel = plan.channel[site.name]
        direction = "right" if channel == site.column else "left"
        plate = plates["unit"]
        x = geometry.x(site.column)
        y = tab_y(placement, geometry, site, plate, direction)
        lane = xs[(channel, net)]
        edge = x + (plate.metal5_um - 0.01 if direction == "right" else -plate.metal5_um + 0.01)
        far = lane + REACH if direction == "right" else lane - REACH
        drawing.rect("Metal5", edge, y - TAB / 2, far, y + TAB / 2)
        drawing.centred("Via4", lane, y, VIA, VIA)
        if site.row < placement.corridor_row:
            group = "below"
        elif inner(placement, channel) and site.row >= placement.above_row:
            group = "top"
        else:
            group = "above"
        reach[(channel, net, group)].append(y)

    for net, channels in plan.sideways.items():
        y = sideways_y[net]
        for channel in channels:
            reach[(side_channel(placement, channel), net, "above")].append(y)

    landings = defaultdict(list)
    for (channel, net, group), ys in reach.items():
        x = xs[(channel, net)]
        if group == "below":
            low, high = min(ys), track_y[net]
        elif group == "above":
            low, high = track_y[net], max(ys)
        else:
            low, high = sideways_y[net], max(ys)
        drawing.rect("Metal4", x - WIRE / 2, low - REACH, x + WIRE / 2, high + REACH)
        if group == "top":
            drawing.centred("Via3", x, low, VIA, VIA)
        else:
            drawing.centred("Via3", x, track_y[net], VIA, VIA)
            landings[net].append(x)

    # SIDEWAYS TRACKS
    for net, channels in plan.sideways.items():
        y = sideways_y[net]
        for side in sorted({side_channel(placement, c) for c in channels}):
            ends = [xs[(c, net)] for c in channels if side_channel(placement, c) == side]
            ends.append(xs[(side, net)])
            drawing.rect("Metal3", min(ends) - REACH, y - WIRE / 2, max(ends) + REACH, y + WIRE / 2)
            drawing.centred("Via3", xs[(side, net)], y, VIA, VIA)
    return landings


def draw_corridor(drawing, track_y, landings, risers):
    for net, y in track_y.items():
        if net not in risers:
            continue
        low = min(landings.get(net, [risers[net]]))
        drawing.rect("Metal3", low - REACH, y - WIRE / 2, risers[net] + REACH, y + WIRE / 2)
        drawing.centred("Via3", risers[net], y, VIA, VIA)


def tie_ring(drawing, geometry, placement, guard_y, vss_ys):
    """The guard meets the ring's Metal5 through a TopVia1, and the VSS tracks meet it through
    Via3 and Via4, all under the right dummy column."""
    x = geometry.x(placement.columns)
    drawing.centred("TopVia1", x, guard_y, TOPVIA, TOPVIA)
    for y in vss_ys:
        drawing.centred("Via4", x, y, VIA, VIA)
        drawing.centred("Metal4", x, y, METAL4_PAD, METAL4_PAD)
        drawing.centred("Via3", x, y, VIA, VIA)


# DRIVERS
def split(parts):
    transistors = [p for p in parts if isinstance(p, Mos)]
    capacitors = [p for p in parts if not isinstance(p, Mos)]
    return transistors, capacitors


def driver_rows(layout, transistors, side, tie_vdd):
    """NMOS and PMOS rows in the netlist's order, with the X reset last so that X leaves the rows
    at their right end, next to its riser. The PMOS row's offset is chosen on the rows' own pins,
    so that the rows' width is known before the risers are placed."""
    ordered = sorted(transistors, key=lambda m: m.name == "reset")
    nmos = [tie(layout, "VSS")] + [transistor(layout, m, "VSS") for m in ordered if m.kind == "n"]
    pmos = [transistor(layout, m, "VDD") for m in ordered if m.kind == "p"]
    if tie_vdd:
        pmos.insert(0, tie(layout, "VDD"))
    lower = row(layout, f"drivers_nmos_{side}", nmos, "VSS", "n")
    width = snap(sum(t.width for t in pmos))
    lead_um = place(lower.pins, lined_up(pmos)[1], 0.0, max(lower.width - width, 0.0) + 4.0)
    upper = row(layout, f"drivers_pmos_{side}", [Tile(None, lead_um, 0.0, [])] + pmos, "VDD", "p")
    return lower, upper


@dataclass
class Drivers:
    drawing: Drawing
    channel: Channel
    bottom_um: float
    ceiling_um: float


def driver_block(layout, cdac, lower, upper, side, risers, left_um):
    """The two rows with a channel between, whose tracks of the array's nets run right to the
    risers, given as (net, x) from the block's left end, and whose input tracks run left by
    left_um to the cell's edge."""
    edge = [net for net in circuit.ports(cdac) if net not in ("T", "VDD", "VSS")]
    below = lower.pins + [Pin(net, snap(REACH - left_um), 0.0, stub=False) for net in edge]
    below += [Pin(net, x, 0.0, stub=False) for net, x in risers]
    channel = Channel(below, upper.pins)

    drawing = Drawing(layout, f"drivers_{side}")
    drawing.place(lower.drawing.cell, 0, 0)
    bottom_um = lower.height
    ceiling_um = snap(bottom_um + channel.height + upper.height)
    drawing.place(upper.drawing.cell, 0, ceiling_um, flip="y")
    above = [p.moved(dy=ceiling_um - 2 * p.y) for p in upper.pins]
    channel.draw(drawing, bottom_um, below, above)
    return Drivers(drawing, channel, bottom_um, ceiling_um)


def riser_order(tracks, side):
    """Riser nets from the left: X between the two VSS tracks that flank it, then the rest."""
    first = ["VSS", "X", SHIELD]
    rest = [net for net in tracks if net not in first and (net != "VDD" or side == "p")]
    return first + rest


def driver_net(track):
    return "VSS" if track == SHIELD else track


# CELL
def build(path, side, cdac=None):
    """Draw cdac_p or cdac_n around cdac, by default the CDAC of design/sizes.json, into path."""
    cdac = cdac or circuit.drawn_cdac()
    parts = circuit.devices(side, cdac)
    transistors, capacitors = split(parts)
    check_sizes(cdac, transistors)
    placement = place_units(cdac)
    fillers = [s for s in placement.sites if s.kind == "dummy" and placement.in_core(s.row, s.column)]
    if fillers:
        raise LayoutError(f"the {cdac.msb_bits}+{cdac.lsb_bits} core holds {len(fillers)} filler dummies, "
                          "which this generator does not draw")
    bottoms = {c.name: c.bottom for c in capacitors}
    top_nets = {c.name: c.top for c in capacitors}
    placed = {s.name for s in placement.sites if s.kind != "dummy"}
    if placed != set(bottoms):
        raise LayoutError("the placement does not hold the circuit's capacitors: "
                          + ", ".join(sorted(placed ^ set(bottoms))))

    layout = new_layout()
    unit_cell, unit = mim(layout, cdac.unit_side_um)
    bridge_cell, bridge = mim(layout, cdac.bridge_side_um)
    cells, plates = {"unit": unit_cell, "bridge": bridge_cell}, {"unit": unit, "bridge": bridge}

    # GRID
    plan = taps(placement, bottoms)
    tracks = corridor_nets(cdac)
    lanes = max(len(nets) for nets in plan.lanes.values())
    pitch_x, pitch_y, corridor_um = grid(unit, bridge, lanes, len(tracks), len(plan.sideways))
    risen = riser_order(tracks, side)

    # DRIVERS
    # The drivers stand right-aligned below the array, so that X's track from the reset device to
    # its riser stays short.
    edge_um = max(unit.metal5_um, unit.side_um / 2 + TIE_FROM_EDGE + TOPVIA_REACH)
    origin_x = snap(edge_um + pitch_x)
    riser_left = snap(origin_x + placement.columns * pitch_x + edge_um + RISER_GAP_UM)
    risers = {net: snap(riser_left + k * LANE_PITCH) for k, net in enumerate(risen)}
    lower, upper = driver_rows(layout, transistors, side, "VDD" in risen)
    left_um = snap(max(riser_left - RISER_GAP_UM - max(lower.width, upper.width), 0.0))
    drivers = driver_block(layout, cdac, lower, upper, side,
                           [(driver_net(n), snap(risers[n] - left_um)) for n in risen], left_um)
    origin = (origin_x, snap(drivers.ceiling_um + DRIVER_GAP_UM + edge_um + pitch_y))
    geometry = Grid(placement, pitch_x, pitch_y, corridor_um, origin)
    top = Drawing(layout, circuit.cell(side))
    top.place(drivers.drawing.cell, left_um, 0)

    # UNITS AND DUMMIES
    draw_units(top, placement, geometry, cells, plates, dummy_cells(layout, unit_cell, unit))
    join_ring(top, placement, geometry, unit)

    # T AND X PLATES
    low = geometry.y(placement.corridor_row - 1) + unit.metal5_um + TRACK_MARGIN
    track_y = {net: snap(low + k * TRACK_PITCH) for k, net in enumerate(tracks)}
    top_of = tops(placement, top_nets)
    draw_teeth(top, placement, geometry, top_of, "T")
    draw_teeth(top, placement, geometry, top_of, "X")
    label_x, label_y = draw_spines(top, placement, geometry, unit)
    x_bottom = draw_x_plates(top, placement, geometry, unit, track_y["X"])
    stack_y = snap(x_bottom + TOPVIA_REACH)
    draw_bridge_tap(top, placement, geometry, bridge, stack_y, track_y["X"])
    guard_y, guard_low = draw_guard(top, placement, geometry, unit, bridge, x_bottom)

    # CHANNELS AND CORRIDOR
    xs = lane_xs(geometry, plan)
    start = snap(guard_low + TRACK_MARGIN)
    sideways_y = {net: snap(start + k * TRACK_PITCH) for k, net in enumerate(sorted(plan.sideways))}
    landings = draw_channels(top, placement, geometry, plates, bottoms, plan, xs, track_y, sideways_y)
    landings["X"].append(geometry.x(placement.block[0] - 1))
    for net in ("VSS", SHIELD):
        landings[net] += [geometry.x(placement.columns), min(landings["X"])]
    draw_corridor(top, track_y, landings, risers)
    tie_ring(top, geometry, placement, guard_y, [track_y["VSS"], track_y[SHIELD]])

    # RISERS
    for net, x in risers.items():
        low_y = drivers.channel.y(driver_net(net), drivers.bottom_um)
        top.rect("Metal4", x - WIRE / 2, low_y - REACH, x + WIRE / 2, track_y[net] + REACH)
        top.centred("Via3", x, low_y, VIA, VIA)

    # SUPPLIES
    ceiling_um = drivers.ceiling_um
    if left_um > 0:
        top.rect("Metal1", 0, 0, left_um + 0.01, RAIL)
        top.rect("Metal1", 0, ceiling_um - RAIL, left_um + 0.01, ceiling_um)

    # PORTS
    edge = [net for net in circuit.ports(cdac) if net not in ("T", "VDD", "VSS")]
    pins = {net: ("Metal3", LABEL / 2, drivers.channel.y(net, drivers.bottom_um)) for net in edge}
    pins["T"] = ("TopMetal1", label_x, label_y)
    pins["VSS"] = ("Metal1", LABEL / 2, RAIL / 2)
    pins["VDD"] = ("Metal1", LABEL / 2, ceiling_um - RAIL / 2)
    for net, (metal, x, y) in pins.items():
        top.label(metal, net, x, y, LABEL, LABEL)
    write(layout, path)
    box = top.cell.dbbox()
    return Drawn(top, tuple(round(v, 3) for v in (box.left, box.bottom, box.right, box.top)), pins)
