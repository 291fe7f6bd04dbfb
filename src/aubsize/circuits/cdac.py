import json
from dataclasses import dataclass
from pathlib import Path

from .. import design
from . import Mos, fingered, inverter, subcircuit
from .bootstrap import Capacitor

SIDES = ("p", "n")
LENGTH_UM = 0.13
PREDRIVER = dict(wn=0.3, wp=0.6)
TRACK_INVERTER = dict(wn=0.3, wp=0.6)
RESET_INVERTER = dict(wn=0.3, wp=0.6)


# SIZES
@dataclass(frozen=True)
class Cdac:
    msb_bits: int
    lsb_bits: int
    unit_side_um: float
    bridge_side_um: float
    # Output stage of each bit's driver, NMOS and PMOS width in um, by bit.
    drivers: dict
    range_driver: tuple
    range_switch: tuple
    reset_w_um: float
    reset_l_um: float

    @property
    def bits(self):
        return self.msb_bits + self.lsb_bits

    @property
    def top_bit(self):
        return self.bits - 1

    @property
    def lowest_msb_bit(self):
        return self.lsb_bits

    def units(self, bit):
        """Units of a bit in its own array, the range unit included."""
        return 2 ** (bit - self.lsb_bits if bit >= self.lsb_bits else bit)


def drawn_cdac(root=design.ROOT):
    path = Path(root) / "design" / "sizes.json"
    try:
        cdac = json.loads(path.read_text())["cdac"]
        return Cdac(int(cdac["msb_bits"]), int(cdac["lsb_bits"]), float(cdac["unit_side_um"]),
                    float(cdac["bridge_side_um"]),
                    {int(bit): (float(n), float(p)) for bit, (n, p) in cdac["drivers"].items()},
                    tuple(float(w) for w in cdac["range_driver"]), tuple(float(w) for w in cdac["range_switch"]),
                    float(cdac["reset_w_um"]), float(cdac["reset_l_um"]))
    except FileNotFoundError:
        raise design.DesignError(f"{path} is missing; run aubsize size") from None
    except (KeyError, TypeError, ValueError, json.JSONDecodeError) as error:
        raise design.DesignError(f"{path} names no CDAC: {error}") from None


# NETS
def ports(cdac):
    return ["T", "IN", "TRACK", "RESET"] + [f"B{bit}" for bit in range(cdac.top_bit, -1, -1)] + ["VDD", "VSS"]


def plate(bit):
    """Bottom-plate net of the units of a bit that its own driver moves."""
    return f"BP{bit}"


def range_plate(bit):
    """Bottom-plate net of the range unit of a bit."""
    return f"BR{bit}"


def reset_rail(side):
    """The rail that X is reset to, which is also the preset of its LSB bottom plates."""
    return {"p": "VDD", "n": "VSS"}[side]


def range_bits(cdac):
    """One unit of the top bit and the single unit of the lowest MSB-array bit."""
    return (cdac.top_bit, cdac.lowest_msb_bit)


# CAPACITORS
def capacitors(cdac, side):
    """Every unit and the bridge, top plate first. The dummy units have both plates on VSS and
    LVS drops them, so they are drawn in the layout only."""
    rail = reset_rail(side)
    ranged = range_bits(cdac)
    parts = []
    for bit in range(cdac.top_bit, -1, -1):
        top = "T" if bit >= cdac.lsb_bits else "X"
        count = cdac.units(bit) - (bit in ranged)
        parts += [Capacitor(f"{bit}_{k}", top, plate(bit), cdac.unit_side_um) for k in range(count)]
        if bit in ranged:
            parts.append(Capacitor(f"range{bit}", top, range_plate(bit), cdac.unit_side_um))
    parts.append(Capacitor("termination", "X", rail, cdac.unit_side_um))
    parts.append(Capacitor("bridge", "T", "X", cdac.bridge_side_um))
    return parts


# DRIVERS
def drivers(cdac):
    """Each bit's predriver, the output stage of every bit with units of its own, and the
    three-state stage and input switch of each range unit."""
    parts = inverter("track", "TRACK", "TRACK_N", l=LENGTH_UM, **TRACK_INVERTER)
    ranged = range_bits(cdac)
    for bit in range(cdac.top_bit, -1, -1):
        before = f"B{bit}_N"
        parts += inverter(f"pre{bit}", f"B{bit}", before, l=LENGTH_UM, **PREDRIVER)
        if cdac.units(bit) - (bit in ranged) > 0:
            wn, wp = cdac.drivers[bit]
            parts.append(fingered(f"drive{bit}_n", "n", plate(bit), before, "VSS", wn, LENGTH_UM))
            parts.append(fingered(f"drive{bit}_p", "p", plate(bit), before, "VDD", wp, LENGTH_UM))
        if bit in ranged:
            parts += range_stage(cdac, bit, before)
    return parts


def range_stage(cdac, bit, before):
    """A three-state stage that lets go while TRACK is high, and a transmission gate that
    holds the bottom plate at IN meanwhile."""
    out = range_plate(bit)
    wn, wp = cdac.range_driver
    sn, sp = cdac.range_switch
    return [
        fingered(f"range{bit}_pe", "p", f"range{bit}_pm", "TRACK", "VDD", wp, LENGTH_UM),
        fingered(f"range{bit}_p", "p", out, before, f"range{bit}_pm", wp, LENGTH_UM),
        fingered(f"range{bit}_n", "n", out, before, f"range{bit}_nm", wn, LENGTH_UM),
        fingered(f"range{bit}_ne", "n", f"range{bit}_nm", "TRACK_N", "VSS", wn, LENGTH_UM),
        fingered(f"follow{bit}_n", "n", out, "TRACK", "IN", sn, LENGTH_UM),
        fingered(f"follow{bit}_p", "p", out, "TRACK_N", "IN", sp, LENGTH_UM),
    ]


def reset(cdac, side):
    """X to VDD through a PMOS on the P side and to VSS through an NMOS on the N side, each
    with its gate swinging the full supply."""
    if side == "n":
        return [fingered("reset", "n", "X", "RESET", "VSS", cdac.reset_w_um, cdac.reset_l_um)]
    parts = inverter("reset_bar", "RESET", "RESET_N", l=LENGTH_UM, **RESET_INVERTER)
    parts.append(fingered("reset", "p", "X", "RESET_N", "VDD", cdac.reset_w_um, cdac.reset_l_um))
    return parts


def devices(side, cdac=None):
    if side not in SIDES:
        raise design.DesignError(f"a CDAC side is one of {', '.join(SIDES)}, not {side!r}")
    cdac = cdac or drawn_cdac()
    missing = [bit for bit in range(cdac.top_bit, -1, -1)
               if cdac.units(bit) - (bit in range_bits(cdac)) > 0 and bit not in cdac.drivers]
    if missing:
        raise design.DesignError(f"the CDAC sizes give no driver for bit {', '.join(map(str, missing))}")
    return capacitors(cdac, side) + drivers(cdac) + reset(cdac, side)


def cell(side):
    return f"cdac_{side}"


def netlist(side, cdac=None):
    cdac = cdac or drawn_cdac()
    return subcircuit(cell(side), ports(cdac), devices(side, cdac), f"aubsize netlist {cell(side)}")
