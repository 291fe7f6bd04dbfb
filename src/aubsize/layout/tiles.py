from dataclasses import dataclass, field

from .. import kit
from . import Drawing, LayoutError, db, pcell, rules, snap

RULES = rules()
CONTACT = RULES["Cnt_a"]
CONTACT_SPACE = RULES["Cnt_b"]
ACTIVE_ENCLOSURE = RULES["Cnt_c"]
POLY_ENCLOSURE = RULES["Cnt_d"]
POLY_CONTACT_TO_ACTIVE = RULES["Cnt_e"]
POLY_TO_ACTIVE = RULES["Gat_d"]
VIA = RULES["V1_a"]
ENDCAP = RULES["V1_c1"]
PAD = VIA + 2 * ENDCAP
PAD_HEIGHT = 0.32
WIRE = RULES["Mn_a"]
PSD_ENCLOSURE = RULES["pSD_c1"]
NWELL_ENCLOSURE = RULES["NW_c"]

RAIL = 0.48
TAP = CONTACT + 2 * ACTIVE_ENCLOSURE
GAP = 0.40
MARGIN = 0.30
PITCH = 0.50
GATE_PAD = PAD_HEIGHT
GATE_BAR = CONTACT + 2 * POLY_ENCLOSURE

# A comb bar runs between the rail and the diffusion, clear of the gate ends below the
# diffusion. It keeps the wide-line space from the rail, not the plain Metal1 space, since both
# are wider than 0.3 um and run side by side along the whole row.
COMB_BOTTOM = RAIL + RULES["M1_e"]
COMB_TOP = COMB_BOTTOM + PAD_HEIGHT
COMB_GAP = COMB_TOP + RULES["Gat_c"] + 0.07 - RAIL


class SizeError(LayoutError):
    pass


def size_problems(devices):
    """Why the kit's PCells can't draw each of devices as given, one line each."""
    problems = []
    grid_um = kit.grid_um()
    contacted_um = CONTACT + 2 * ACTIVE_ENCLOSURE
    for mos in devices:
        if mos.ng < 1:
            problems.append(f"{mos.name}: finger count {mos.ng} is below the kit's 1")
            continue
        kind = {"n": "nmos", "p": "pmos"}[mos.kind]
        finger_um = round(mos.w / mos.ng, 6)
        least = [("finger width", finger_um, kit.microns(f"{kind}_minW")),
                 ("length", mos.l, kit.microns(f"{kind}_minL"))]
        most = [("width", mos.w, kit.microns(f"{kind}_maxW")), ("length", mos.l, kit.microns(f"{kind}_maxL")),
                ("finger count", mos.ng, int(kit.rules()[f"{kind}_maxNG"]))]
        problems += [f"{mos.name}: {what} {value:g} is below the kit's {bound:g}"
                     for what, value, bound in least if value < bound - 1e-9]
        problems += [f"{mos.name}: {what} {value:g} is above the kit's {bound:g}"
                     for what, value, bound in most if value > bound + 1e-9]
        for what, value_um in (("finger width", finger_um), ("length", mos.l)):
            if abs(value_um / grid_um - round(value_um / grid_um)) > 1e-6:
                problems.append(f"{mos.name}: {what} {value_um:g} um is off the {grid_um:g} um grid")

        # The kit's PCell draws a finger narrower than a contact and its enclosure with no
        # contacts unless its width is a whole number of 10 nm steps.
        if finger_um < contacted_um and abs(finger_um * 100 - round(finger_um * 100)) > 1e-6:
            problems.append(f"{mos.name}: finger width {finger_um:g} um, below {contacted_um:g} um, "
                            "is no multiple of 0.01 um")
    return problems


@dataclass
class Pin:
    net: str
    x: float
    y: float
    via: bool = True
    stub: bool = True

    def moved(self, dx=0.0, dy=0.0, net=None):
        return Pin(net or self.net, snap(self.x + dx), snap(self.y + dy), self.via, self.stub)


@dataclass
class Tile:
    drawing: Drawing
    width: float
    height: float
    pins: list = field(default_factory=list)


def boxes(cell, layout, name):
    from . import layers

    layer, datatype = layers()[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    region = db().Region(cell.begin_shapes_rec(index))
    region.merge()
    dbu = layout.dbu
    return sorted(((p.bbox().left * dbu, p.bbox().bottom * dbu, p.bbox().right * dbu, p.bbox().top * dbu)
                   for p in region.each()), key=lambda b: b[0])


def tap_bar(drawing, x0, y0, x1, y1, p_plus=True, spans=None, open_right=False):
    """A substrate or well tie under a Metal1 bar, contacted along its length within spans.

    With open_right the diffusion runs to the right end, where a mirrored copy continues it.
    """
    drawing.rect("Metal1", x0, y0, x1, y1)
    inset = (min(x1 - x0, y1 - y0) - TAP) / 2
    ax0, ay0, ax1, ay1 = x0 + inset, y0 + inset, x1 - (0 if open_right else inset), y1 - inset
    drawing.rect("Activ", ax0, ay0, ax1, ay1)
    if p_plus:
        drawing.rect("pSD", ax0 - PSD_ENCLOSURE, ay0 - PSD_ENCLOSURE, ax1 + PSD_ENCLOSURE, ay1 + PSD_ENCLOSURE)
    horizontal = (x1 - x0) >= (y1 - y0)
    low, high = (ax0, ax1) if horizontal else (ay0, ay1)
    middle = (ay0 + ay1) / 2 if horizontal else (ax0 + ax1) / 2
    step = CONTACT + CONTACT_SPACE + 0.06
    for start, end in spans if spans is not None else [(low, high)]:
        start, end = max(start, low) + ACTIVE_ENCLOSURE, min(end, high) - ACTIVE_ENCLOSURE
        count = int((end - start - CONTACT) // step) + 1 if end - start >= CONTACT else 0
        first = start + (end - start - (count - 1) * step) / 2
        for k in range(count):
            at = first + k * step
            if horizontal:
                drawing.centred("Cont", at, middle, CONTACT, CONTACT)
            else:
                drawing.centred("Cont", middle, at, CONTACT, CONTACT)


def via1(drawing, x, y, height=PAD):
    drawing.centred("Metal1", x, y, PAD, height)
    drawing.centred("Via1", x, y, VIA, VIA)


def transistor(layout, mos, rail, name=None, comb=None):
    """One transistor with its gate contacted above the diffusion and a Via1 on every terminal off the rail.

    The terminals on net comb reach down instead to a Metal1 bar across the tile, which joins
    the bars of the tiles beside it.
    """
    drawing = Drawing(layout, name or f"mos_{mos.name}")
    device = pcell(layout, "nmos" if mos.kind == "n" else "pmos",
                   w=f"{mos.w:g}u", l=f"{mos.l:g}u", ng=mos.ng)
    active = boxes(device, layout, "Activ.drawing")[0]
    strips = [b for b in boxes(device, layout, "Metal1.drawing")]
    gates = boxes(device, layout, "GatPoly.drawing")
    if len(strips) != mos.ng + 1 or len(gates) != mos.ng:
        raise RuntimeError(f"unexpected {mos.kind}mos PCell geometry for {mos.name}")

    x0 = MARGIN - active[0]
    y0 = RAIL + (GAP if comb is None else COMB_GAP) - active[1]
    drawing.place(device, x0, y0)
    bottom, top = active[1] + y0, active[3] + y0

    pins = []
    nets = [mos.source if k % 2 == 0 else mos.drain for k in range(len(strips))]
    centres = []
    for (left, low, right, high), net in zip(strips, nets):
        left, right = left + x0, right + x0
        centre = (left + right) / 2
        centres.append(centre)
        if net == rail:
            drawing.rect("Metal1", left, RAIL / 2, right, low + y0 + CONTACT)
        elif net == comb:
            drawing.rect("Metal1", left, COMB_BOTTOM, right, low + y0 + CONTACT)
        else:
            y = high + y0 - PAD_HEIGHT / 2
            via1(drawing, centre, y, PAD_HEIGHT)
            pins.append(Pin(net, centre, y))

    # GATE
    gate_x = centres[-1] + PITCH
    gate_y = top + POLY_CONTACT_TO_ACTIVE + CONTACT / 2 + 0.01
    bar_bottom = gate_y - GATE_BAR / 2
    drawing.rect("GatPoly", gates[0][0] + x0, bar_bottom, gate_x + GATE_BAR / 2, bar_bottom + GATE_BAR)
    drawing.centred("Cont", gate_x, gate_y, CONTACT, CONTACT)
    if mos.gate == rail:
        if nets[-1] != rail:
            raise RuntimeError(f"{mos.name}: a gate on the rail needs its last terminal on the rail too")
        drawing.centred("Metal1", gate_x, gate_y, PAD, GATE_PAD)
        # A finger narrower than a contact and its enclosure has a strip that ends below the
        # diffusion, so the tie starts on the strip.
        left, strip_top = strips[-1][0] + x0, strips[-1][3] + y0
        drawing.rect("Metal1", left, strip_top - 0.01, left + CONTACT, gate_y + CONTACT / 2)
        drawing.rect("Metal1", left, gate_y - CONTACT / 2, gate_x, gate_y + CONTACT / 2)
    else:
        via1(drawing, gate_x, gate_y, GATE_PAD)
        pins.append(Pin(mos.gate, gate_x, gate_y))

    width = gate_x + PAD / 2 + MARGIN
    height = gate_y + GATE_PAD / 2
    if comb is not None:
        drawing.rect("Metal1", 0, COMB_BOTTOM, width, COMB_TOP)
    return Tile(drawing, round(width, 3), round(height, 3), pins)


def lined_up(tiles):
    """The left end of each tile set side by side from x = 0, and the pins of all of them."""
    starts, pins = [], []
    x = 0.0
    for tile in tiles:
        starts.append(x)
        pins += [p.moved(dx=x) for p in tile.pins]
        x = snap(x + tile.width)
    return starts, pins


def row(layout, name, tiles, rail, kind, draw_rail=True, open_right=False):
    """Tiles side by side on a rail at y = 0, their pins facing +y."""
    drawing = Drawing(layout, name)
    starts, pins = lined_up(tiles)
    spans = []
    for tile, x in zip(tiles, starts):
        if tile.drawing is not None:
            drawing.place(tile.drawing.cell, x, 0.0)
        spans.append((x, x + tile.width))
    width = snap(starts[-1] + tiles[-1].width)
    height = max(t.height for t in tiles)
    if draw_rail:
        contacted = [(left + MARGIN, right - MARGIN) for left, right in spans]
        tap_bar(drawing, 0, 0, width, RAIL, p_plus=(kind == "n"), spans=contacted, open_right=open_right)
        if kind == "p":
            inset = (RAIL - TAP) / 2
            drawing.rect("NWell", -NWELL_ENCLOSURE, inset - NWELL_ENCLOSURE - 0.2,
                         width + NWELL_ENCLOSURE, height + NWELL_ENCLOSURE)
    return Tile(drawing, width, height, pins)
