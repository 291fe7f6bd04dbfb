import json
from dataclasses import dataclass
from pathlib import Path

from .. import design
from . import Mos, inverter, nand2, subcircuit

PORTS = ["INP", "INN", "CLK", "OUTP", "OUTN", "VALID", "VDD", "VSS"]


# INPUT PAIR
# Each side is a number of units of equal fingers, drawn as a common-centroid quad.
@dataclass(frozen=True)
class InputPair:
    units_a_side: int
    fingers_a_unit: int
    finger_um: float
    l_um: float

    @property
    def unit(self):
        return dict(w=round(self.finger_um * self.fingers_a_unit, 6), l=self.l_um, ng=self.fingers_a_unit)

    @property
    def w_um(self):
        return round(self.finger_um * self.fingers_a_unit * self.units_a_side, 6)

    @property
    def area_um2(self):
        return self.w_um * self.l_um


# The pair sized by hand before the tool sized it, kept for comparison.
HAND = InputPair(units_a_side=4, fingers_a_unit=2, finger_um=2.0, l_um=0.2)


def drawn_pair(root=design.ROOT):
    path = Path(root) / "design" / "sizes.json"
    try:
        drawn = json.loads(path.read_text())["comparator_pair"]["drawn"]
        return InputPair(int(drawn["units_a_side"]), int(drawn["fingers_a_unit"]),
                         float(drawn["finger_um"]), float(drawn["l_um"]))
    except FileNotFoundError:
        raise design.DesignError(f"{path} is missing; run aubsize size") from None
    except (KeyError, TypeError, ValueError, json.JSONDecodeError) as error:
        raise design.DesignError(f"{path} names no drawn comparator pair: {error}") from None


PRECHARGE = dict(w=1.0, l=0.13)

# Each tail is drawn as two halves, one on each side of the mirror line.
TAIL1 = dict(w=0.5, l=0.5)
TAIL2 = dict(w=1.0, l=0.13)
ENABLE = dict(w=1.0, l=0.13)
LATCH_P = dict(w=1.0, l=0.13)
LATCH_N = dict(w=1.0, l=0.13)
LATCH_RESET = dict(w=1.0, l=0.13)


def input_units(side, pair):
    gate, drain = {"p": ("INP", "stage1_p"), "n": ("INN", "stage1_n")}[side]
    return [Mos(f"in{side}{k}", "n", drain, gate, "tail1", **pair.unit) for k in range(pair.units_a_side)]


def devices(pair=None):
    pair = pair or drawn_pair()

    # CLOCK
    # One inverter on each side of the mirror line, in parallel.
    parts = inverter("clock_p", "CLK", "clk_bar") + inverter("clock_n", "CLK", "clk_bar")

    # INTEGRATING STAGE
    parts.append(Mos("tail1_p", "n", "tail1", "CLK", "VSS", **TAIL1))
    parts.append(Mos("tail1_n", "n", "tail1", "CLK", "VSS", **TAIL1))
    parts += input_units("p", pair) + input_units("n", pair)
    parts.append(Mos("precharge_p", "p", "stage1_p", "CLK", "VDD", **PRECHARGE))
    parts.append(Mos("precharge_n", "p", "stage1_n", "CLK", "VDD", **PRECHARGE))

    # LATCH STAGE
    # Each latch node is a NOR of its integrator node and the opposite latch node, fed from
    # the clocked tail. The integrator node gates both the pull-up and the reset pull-down, so
    # the latch draws no current from its tail until the integrator nodes fall, and the side
    # whose integrator node falls first, the INP side when INP > INN, wins.
    parts.append(Mos("tail2_p", "p", "tail2", "clk_bar", "VDD", **TAIL2))
    parts.append(Mos("tail2_n", "p", "tail2", "clk_bar", "VDD", **TAIL2))
    parts.append(Mos("enable_p", "p", "stack_p", "stage1_p", "tail2", **ENABLE))
    parts.append(Mos("enable_n", "p", "stack_n", "stage1_n", "tail2", **ENABLE))
    parts.append(Mos("latch_pp", "p", "latch_p", "latch_n", "stack_p", **LATCH_P))
    parts.append(Mos("latch_np", "p", "latch_n", "latch_p", "stack_n", **LATCH_P))
    parts.append(Mos("latch_pn", "n", "latch_p", "latch_n", "VSS", **LATCH_N))
    parts.append(Mos("latch_nn", "n", "latch_n", "latch_p", "VSS", **LATCH_N))
    parts.append(Mos("reset_p", "n", "latch_p", "stage1_p", "VSS", **LATCH_RESET))
    parts.append(Mos("reset_n", "n", "latch_n", "stage1_n", "VSS", **LATCH_RESET))

    # OUTPUT LATCH AND VALID
    # Each latch node drives one inverter only, so that both see the same load. The latch
    # never lets both nodes rise past an inverter threshold, so VALID, which is high once one
    # of them has, is high once the two differ.
    parts += inverter("bar_p", "latch_p", "latch_p_bar")
    parts += inverter("bar_n", "latch_n", "latch_n_bar")
    parts += nand2("set_p", "latch_p_bar", "OUTN", "OUTP")
    parts += nand2("set_n", "latch_n_bar", "OUTP", "OUTN")
    parts += nand2("differ", "latch_p_bar", "latch_n_bar", "differ")

    # VALID delay
    parts += inverter("valid_bar", "differ", "valid_bar")
    parts += inverter("valid", "valid_bar", "VALID", wn=1.0, wp=2.0)
    return parts


def netlist(pair=None):
    return subcircuit("comparator", PORTS, devices(pair), "aubsize netlist comparator")
