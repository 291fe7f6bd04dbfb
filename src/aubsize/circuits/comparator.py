from . import Mos, inverter, nand2, subcircuit

PORTS = ["INP", "INN", "CLK", "OUTP", "OUTN", "VALID", "VDD", "VSS"]

# INPUT PAIR
# Each side is four units of two fingers, drawn as a common-centroid quad.
INPUT_UNITS = 4
INPUT = dict(w=4.0, l=0.2, ng=2)
PRECHARGE = dict(w=1.0, l=0.13)

# Each tail is drawn as two halves, one on each side of the mirror line.
TAIL1 = dict(w=0.5, l=0.5)
TAIL2 = dict(w=1.0, l=0.13)
ENABLE = dict(w=1.0, l=0.13)
LATCH_P = dict(w=1.0, l=0.13)
LATCH_N = dict(w=1.0, l=0.13)
LATCH_RESET = dict(w=1.0, l=0.13)


def input_units(side):
    gate, drain = {"p": ("INP", "stage1_p"), "n": ("INN", "stage1_n")}[side]
    return [Mos(f"in{side}{k}", "n", drain, gate, "tail1", **INPUT) for k in range(INPUT_UNITS)]


def devices():
    # CLOCK
    # One inverter on each side of the mirror line, in parallel.
    parts = inverter("clock_p", "CLK", "clk_bar") + inverter("clock_n", "CLK", "clk_bar")

    # INTEGRATING STAGE
    parts.append(Mos("tail1_p", "n", "tail1", "CLK", "VSS", **TAIL1))
    parts.append(Mos("tail1_n", "n", "tail1", "CLK", "VSS", **TAIL1))
    parts += input_units("p") + input_units("n")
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

    # VALID is delayed by two stages so that OUTP and OUTN settle before it rises.
    parts += inverter("valid_bar", "differ", "valid_bar")
    parts += inverter("valid", "valid_bar", "VALID", wn=1.0, wp=2.0)
    return parts


def netlist():
    return subcircuit("comparator", PORTS, devices(), "aubsize netlist comparator")
