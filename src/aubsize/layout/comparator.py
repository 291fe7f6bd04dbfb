from dataclasses import replace

from ..circuits import Mos
from ..circuits import comparator as circuit
from . import Drawing, new_layout, snap, write
from .route import REACH, TWIST, Channel, RoutingError, strap, twist
from .tiles import MARGIN, PITCH, RAIL, Pin, Tile, row, tap_bar, transistor

QUAD = "input_quad"
GAP = 0.6

# MIRROR
# The integrating stage and the latch are drawn as a left half and its mirror image, with
# the INP side on the left. Nets and devices swap their _p and _n names across the line.
PAIRS = [("INP", "INN"), ("stage1_p", "stage1_n"), ("latch_p", "latch_n")]
SWAP = dict(PAIRS + [("latch_p_bar", "latch_n_bar")])
SWAP.update({value: key for key, value in list(SWAP.items())})
CROSSING = ["CLK", "tail2", "clk_bar"]

# Left half of the quad: units A A over B B, so that the whole quad is A A B B over B B A A.
LOWER = ["inp0", "inp1"]
UPPER = ["inn2", "inn3"]
EXITS = ["INP", "stage1_p", "tail1"]

CORE_N = ["clock_p_n", "tail1_p", "bar_p_n", "reset_p", "latch_pn"]
CORE_P = ["clock_p_p", "bar_p_p", "precharge_p", "enable_p", "latch_pp", "tail2_p"]
STRAPS = {"latch_p_bar": 2.5}

LOGIC_P = ["set_p_pb", "set_p_pa", "differ_pa", "valid_bar_p", "valid_p", "differ_pb",
           "set_n_pa", "set_n_pb"]
LOGIC_N = ["set_p_nb", "set_p_na", "differ_na", "differ_nb", "valid_bar_n", "valid_n",
           "set_n_na", "set_n_nb"]


def spacer(width):
    return Tile(None, snap(width), 0.0, [])


def quad_half(layout, devices):
    """Left half of the input quad inside its guard ring, whose lower bar is the row rail."""
    dummy = replace(devices["inp0"], name="dummy", drain="VSS", gate="VSS", source="VSS")
    dummy_tile = transistor(layout, dummy, "VSS", "input_dummy")

    def unit_row(name, names):
        tiles = [dummy_tile] + [transistor(layout, devices[n], "VSS") for n in names] + [spacer(GAP)]
        return row(layout, name, tiles, "VSS", "n", draw_rail=False)

    lower = unit_row("input_lower", LOWER)
    upper = unit_row("input_upper", UPPER)
    width = RAIL + lower.width

    exits = [Pin(net, RAIL + MARGIN + 0.3 + k * PITCH, 0.0, via=False) for k, net in enumerate(EXITS)]
    below = [p.moved(dx=RAIL) for p in lower.pins]
    centre = Pin("tail1", width, 0.0, stub=False)
    channel = Channel(below + [centre], exits)
    middle = lower.height + channel.height
    top = middle + upper.height + MARGIN
    height = top + RAIL

    drawing = Drawing(layout, "input_half")
    quad = Drawing(layout, QUAD)
    quad.place(lower.drawing.cell, 0, 0)
    quad.place(upper.drawing.cell, 0, middle)
    drawing.place(quad.cell, RAIL, 0)
    exits = [Pin(p.net, p.x, height, via=False) for p in exits]
    channel.draw(drawing, lower.height, below + [centre], exits)

    # GUARD RING
    # The row rail closes the ring at the bottom, and the middle bar ties the upper dummies.
    inner = (RAIL + MARGIN, width - MARGIN)
    tap_bar(drawing, 0, middle, width, middle + RAIL, spans=[inner], open_right=True)
    tap_bar(drawing, 0, top, width, height, spans=[inner], open_right=True)
    gaps = [(RAIL + MARGIN, middle - MARGIN), (middle + RAIL + MARGIN, top - MARGIN)]
    tap_bar(drawing, 0, 0, RAIL, height, spans=gaps)

    pins = [p.moved(dx=RAIL, dy=middle) for p in upper.pins] + exits
    return Tile(drawing, width, height, pins)


def core(layout, devices):
    """The left half of the integrating stage and latch, with its channel and PMOS row."""
    quad = quad_half(layout, devices)
    side = [transistor(layout, devices[n], "VSS") for n in CORE_N]
    nmos = row(layout, "core_nmos", side + [quad], "VSS", "n", open_right=True)
    half = nmos.width
    pmos_tiles = [transistor(layout, devices[n], "VDD") for n in CORE_P]
    pmos_width = sum(t.width for t in pmos_tiles)

    points = [Pin(net, half, 0.0, stub=False) for net in CROSSING]
    points += [Pin(net, half - TWIST, 0.0, stub=False) for pair in PAIRS for net in pair]
    points += [Pin(net, half - offset, 0.0, stub=False) for net, offset in STRAPS.items()]

    # PMOS ROW PLACEMENT
    # Slide the row until no two stubs of the channel block each other.
    channel = None
    lead = 0.5
    while channel is None:
        if lead + pmos_width > half - 1.0:
            raise RoutingError("no placement of the core PMOS row routes the core channel")
        tiles = [spacer(lead)] + pmos_tiles + [spacer(half - lead - pmos_width)]
        pmos = row(layout, "core_pmos", tiles, "VDD", "p", open_right=True)
        try:
            channel = Channel(nmos.pins + points, pmos.pins, PAIRS)
        except RoutingError:
            layout.delete_cell(pmos.drawing.cell.cell_index())
            lead = snap(lead + 0.25)

    drawing = Drawing(layout, "core_half")
    drawing.place(nmos.drawing.cell, 0, 0)
    bottom = nmos.height
    ceiling = bottom + channel.height + pmos.height
    drawing.place(pmos.drawing.cell, 0, ceiling, flip="y")
    above = [p.moved(dy=ceiling - 2 * p.y) for p in pmos.pins]
    channel.draw(drawing, bottom, nmos.pins + points, above)
    return drawing, half, ceiling, channel, bottom


def logic(layout, devices, straps):
    """Output latch and VALID gates, the PMOS row below and the NMOS row flipped above."""
    pmos_tiles = [transistor(layout, devices[n], "VDD") for n in LOGIC_P]
    nmos_tiles = [transistor(layout, devices[n], "VSS") for n in LOGIC_N]
    pmos = row(layout, "logic_pmos", pmos_tiles, "VDD", "p")
    points = [Pin(net, x, 0.0, stub=False) for net, x in straps]
    for attempt in range(60):
        lead = snap(0.25 * attempt)
        nmos = row(layout, "logic_nmos", [spacer(lead)] + nmos_tiles, "VSS", "n")
        try:
            channel = Channel(pmos.pins + points, nmos.pins)
            break
        except RoutingError:
            layout.delete_cell(nmos.drawing.cell.cell_index())
    else:
        raise RoutingError("no placement of the logic NMOS row routes the logic channel")

    drawing = Drawing(layout, "logic")
    drawing.place(pmos.drawing.cell, 0, 0)
    bottom = pmos.height
    ceiling = bottom + channel.height + nmos.height
    drawing.place(nmos.drawing.cell, 0, ceiling, flip="y")
    above = [p.moved(dy=ceiling - 2 * p.y) for p in nmos.pins]
    channel.draw(drawing, bottom, pmos.pins + points, above)
    width = max(pmos.width, nmos.width)
    return drawing, channel, bottom, ceiling, width


def logic_span(devices):
    scratch = new_layout()
    return max(sum(transistor(scratch, devices[n], rail).width for n in names)
               for names, rail in ((LOGIC_P, "VDD"), (LOGIC_N, "VSS")))


def build(path):
    layout = new_layout()
    devices = {m.name: m for m in circuit.devices()}
    half, centre, ceiling, channel, bottom = core(layout, devices)
    top = Drawing(layout, "comparator")
    top.place(half.cell, 0, 0)
    top.place(half.cell, 2 * centre, 0, flip="x")

    # CROSSINGS
    for lower, upper in ((a, b) if channel.level[a] < channel.level[b] else (b, a) for a, b in PAIRS):
        twist(top, centre, channel.y(lower, bottom), channel.y(upper, bottom))

    # VALID LOGIC ABOVE THE CENTRE
    straps = []
    for net, offset in STRAPS.items():
        core_y = channel.y(net, bottom)
        straps += [(net, centre - offset, core_y), (SWAP[net], centre + offset, core_y)]
    left = snap(centre - logic_span(devices) / 2)
    block, logic_channel, logic_bottom, logic_ceiling, logic_width = logic(
        layout, devices, [(net, x - left) for net, x, _ in straps])
    base = ceiling + 0.1
    top.place(block.cell, left, base)
    top.rect("Metal1", left, ceiling - RAIL / 2, left + logic_width, base + RAIL / 2)
    for net, x, core_y in straps:
        strap(top, x, core_y, base + logic_channel.y(net, logic_bottom))

    # SUPPLIES
    summit = base + logic_ceiling
    top.rect("Metal1", -1.0, 0, 0, RAIL)
    top.rect("Metal1", -1.0, summit - RAIL, left, summit)
    top.rect("Metal2", -0.6, RAIL / 2 - REACH, -0.4, summit - RAIL / 2 + REACH)
    for y in (RAIL / 2, summit - RAIL / 2):
        top.centred("Metal1", -0.5, y, 0.29, 0.32)
        top.centred("Via1", -0.5, y, 0.19, 0.19)

    # PORTS
    for net in ("INP", "INN", "CLK"):
        low, high = channel.span(net)
        top.label("Metal3", net, (low + min(high, centre)) / 2, channel.y(net, bottom))
    for net in ("OUTP", "OUTN", "VALID"):
        low, high = logic_channel.span(net)
        top.label("Metal3", net, left + (low + high) / 2, base + logic_channel.y(net, logic_bottom))
    top.label("Metal1", "VSS", 1.0, RAIL / 2)
    top.label("Metal1", "VDD", 1.0, ceiling - RAIL / 2)
    write(layout, path)
    return top
