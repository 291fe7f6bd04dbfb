import math
import re
from dataclasses import dataclass, replace
from functools import cached_property
from pathlib import Path

import numpy as np
from scipy.linalg import eigh
from scipy.optimize import brentq

from .. import design, kit
from ..circuits import cdac as circuit
from ..kit import snap_up
from . import capacitor, drivers
from .drivers import Stage

RAILS = ("VDD", "VSS")
FREE = ("T", "X")
SETTLE_POINTS = 4000
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class CdacError(RuntimeError):
    pass


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise CdacError(f"{name} must be a finite number above 0, not {value!r}")


def _not_negative(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise CdacError(f"{name} must be a finite number of at least 0, not {value!r}")


def _lsb_units(lsb_units):
    if not (isinstance(lsb_units, int) and not isinstance(lsb_units, bool) and lsb_units >= 2):
        raise CdacError(f"the LSB array must hold a whole number of at least 2 units, not {lsb_units!r}")


# BRIDGE
def bridge_ff(unit_ff, x_ff, tx_ff, lsb_units):
    """Bridge capacitor in fF that makes the LSB array span exactly one MSB unit.

    lsb_units is 2**lsb_bits, the LSB array's units with the termination. X carries those units,
    x_ff to everything but T, and the bridge with tx_ff in parallel to T, so an LSB unit weighs
    unit (bridge + tx) / (lsb_units unit + x + bridge + tx), which is unit / lsb_units when
    bridge + tx = (lsb_units unit + x) / (lsb_units - 1)."""
    _positive(unit_ff=unit_ff)
    _not_negative(x_ff=x_ff, tx_ff=tx_ff)
    _lsb_units(lsb_units)
    bridge = (lsb_units * unit_ff + x_ff) / (lsb_units - 1) - tx_ff
    if bridge <= 0:
        raise CdacError(f"an X-to-T coupling of {tx_ff:g} fF leaves no bridge for a {unit_ff:g} fF unit")
    return bridge


def lsb_weight(unit_ff, bridge_ff, x_ff, tx_ff, lsb_units):
    """Weight of one LSB-array unit in MSB units."""
    _positive(unit_ff=unit_ff, bridge_ff=bridge_ff)
    _not_negative(x_ff=x_ff, tx_ff=tx_ff)
    _lsb_units(lsb_units)
    coupling = bridge_ff + tx_ff
    return coupling / (lsb_units * unit_ff + x_ff + coupling)


def boundary_dnl_lsb(unit_ff, bridge_ff, x_ff, tx_ff, lsb_units):
    """DNL of the code below each carry into the MSB array, in LSB of a MSB unit over lsb_units.

    That code is one MSB unit less the lsb_units - 1 LSB-array units wide, so it is
    (lsb_units - 1) (1 - lsb_units w) LSB off, w the weight of an LSB-array unit in MSB units.
    A drawn bridge whose X or X-to-T parasitic has moved gives this at every such boundary."""
    weight = lsb_weight(unit_ff, bridge_ff, x_ff, tx_ff, lsb_units)
    return (lsb_units - 1) * (1 - lsb_units * weight)


def bit_weights(msb_bits, lsb_bits, unit_ff, bridge_ff, x_ff, tx_ff):
    """Weight of each bit from the top down, in LSB of a MSB unit over 2**lsb_bits."""
    lsb_units = 2 ** lsb_bits
    weight = lsb_weight(unit_ff, bridge_ff, x_ff, tx_ff, lsb_units) * lsb_units
    return [2 ** (bit - lsb_bits) * lsb_units if bit >= lsb_bits else 2 ** bit * weight
            for bit in range(msb_bits + lsb_bits - 1, -1, -1)]


# FULL SCALE
def full_scale_vpp(vdd, dac_ff, range_ff, top_ff):
    """Differential full scale 2 vdd C_DAC / (C_DAC - C_range + C_T) of top-plate sampling with
    range units, dac_ff the sampled capacitance of a side (2**msb_bits units), range_ff its
    range units and top_ff the rest of the T node."""
    _positive(vdd=vdd, dac_ff=dac_ff)
    _not_negative(range_ff=range_ff, top_ff=top_ff)
    held = dac_ff - range_ff + top_ff
    if held <= 0:
        raise CdacError(f"range units of {range_ff:g} fF leave no sampled charge on {dac_ff:g} fF")
    return 2 * vdd * dac_ff / held


# CAPACITOR NETWORK
@dataclass(frozen=True)
class Network:
    """Capacitance matrix of one side in F over its nodes: rails, T and X, and the bottom plates."""
    nodes: tuple
    matrix: np.ndarray

    def index(self, node):
        try:
            return self.nodes.index(node)
        except ValueError:
            raise CdacError(f"the network has no node {node}") from None

    @property
    def plates(self):
        return tuple(node for node in self.nodes if node not in RAILS + FREE)

    @cached_property
    def following(self):
        """Floating nodes, bottom plates, the settled change of each floating node for a unit
        change of each plate with the rails held, and the plates' capacitance less what the
        floating nodes take."""
        plates = list(self.plates)
        free, held, inner, coupling = _blocks(self, list(RAILS) + plates)
        driven = held[len(RAILS):]
        follow = -np.linalg.solve(inner, coupling[:, len(RAILS):])
        schur = self.matrix[np.ix_(driven, driven)] + coupling[:, len(RAILS):].T @ follow
        return [self.nodes[k] for k in free], plates, follow, schur

    @cached_property
    def floating_solution(self):
        """Floating and held nodes with the rails and plates held, the inverse of the floating
        block and its coupling to the held nodes."""
        free, held, inner, coupling = _blocks(self, list(RAILS) + list(self.plates))
        return free, held, np.linalg.inv(inner), coupling


def network_of(capacitors_ff):
    """Network of (node, node, fF) triples. Rails VDD and VSS are nodes like any other."""
    nodes = list(RAILS)
    for first, second, value in capacitors_ff:
        _not_negative(**{f"the capacitor from {first} to {second}": value})
        if first == second:
            raise CdacError(f"a capacitor has both plates on {first}")
        nodes += [node for node in (first, second) if node not in nodes]
    matrix = np.zeros((len(nodes), len(nodes)))
    for first, second, value in capacitors_ff:
        a, b = nodes.index(first), nodes.index(second)
        farads = value * 1e-15
        matrix[a, a] += farads
        matrix[b, b] += farads
        matrix[a, b] -= farads
        matrix[b, a] -= farads
    return Network(tuple(nodes), matrix)


def network(cdac, side, unit_ff, bridge_ff, x_ff, tx_ff, top_ff):
    """Network of one side of the drawn CDAC at one corner: its units and bridge as the
    netlist has them, X to ground, X to T and the rest of the T node to ground."""
    _positive(unit_ff=unit_ff, bridge_ff=bridge_ff)
    _not_negative(x_ff=x_ff, tx_ff=tx_ff, top_ff=top_ff)
    parts = [(part.top, part.bottom, bridge_ff if part.name == "bridge" else unit_ff)
             for part in circuit.capacitors(cdac, side)]
    parts += [("X", "VSS", x_ff), ("T", "X", tx_ff), ("T", "VSS", top_ff)]
    return network_of(parts)


def _blocks(net, fixed):
    free = [k for k, node in enumerate(net.nodes) if node not in fixed]
    held = [net.index(node) for node in fixed]
    matrix = net.matrix
    return free, held, matrix[np.ix_(free, free)], matrix[np.ix_(free, held)]


def top_lsb_v(net, cdac, vdd):
    """Change of T for one LSB: the settled step of the top bit's plates over half the codes."""
    floating, plates, follow, _ = net.following
    moved = np.array([vdd if plate in (circuit.plate(cdac.top_bit), circuit.range_plate(cdac.top_bit)) else 0.0
                      for plate in plates])
    return abs(float(follow[floating.index("T")] @ moved)) / 2 ** (cdac.bits - 1)


# SETTLING
def settle_ns(net, ohms, step_v, tolerance_v, node="T"):
    """Time in ns after which node stays within tolerance_v of its final value, when the
    bottom plates of step_v (plate: V) step at once and every plate returns to its driver's
    rail through ohms (plate: resistance). The rails and the nodes without a driver are held
    and floating, as the rails and T and X are in a bit cycle.

    The floating nodes follow the plates through the capacitance, so the plates obey
    S dv/dt = -G v with S the plates' block less what the floating nodes take, and the
    generalised eigenvectors of G and S give the response as a sum of decaying exponentials."""
    _positive(tolerance_v=tolerance_v)
    floating, plates, follow, schur = net.following
    missing = [plate for plate in plates if plate not in ohms]
    if missing:
        raise CdacError(f"no driver resistance for {', '.join(missing)}")
    unknown = [name for name in list(ohms) + list(step_v) if name not in plates]
    if unknown:
        raise CdacError(f"{', '.join(unknown)} is no bottom plate of the network")
    for plate in plates:
        _positive(**{f"the resistance of {plate}": ohms[plate]})
    for plate, step in step_v.items():
        if not (isinstance(step, (int, float)) and math.isfinite(step)):
            raise CdacError(f"the step of {plate} is {step!r}, not a finite number")
    if node not in net.nodes or node in plates or node in RAILS:
        raise CdacError(f"{node} is no floating node of the network")

    conductance = np.diag([1 / ohms[plate] for plate in plates])
    rates, modes = eigh(conductance, schur)
    if not np.all(rates > 0):
        raise CdacError("the network has a plate that does not settle")

    start = -np.array([step_v.get(plate, 0.0) for plate in plates])
    row = follow[floating.index(node)]
    amplitudes = (row @ modes) * (modes.T @ schur @ start)

    def error(t):
        return float(np.sum(amplitudes * np.exp(-rates * t)))

    bound = np.sum(np.abs(amplitudes))
    if bound <= tolerance_v:
        return 0.0
    # The sum of magnitudes bounds the error, and falls through the tolerance once.
    slowest = rates.min()
    latest = math.log(bound / tolerance_v) / slowest
    latest = brentq(lambda t: float(np.sum(np.abs(amplitudes) * np.exp(-rates * t))) - tolerance_v, 0, latest)
    times = np.linspace(0, latest, SETTLE_POINTS)
    values = np.abs(np.exp(-np.outer(times, rates)) @ amplitudes)
    outside = np.nonzero(values > tolerance_v)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        return latest * 1e9
    return brentq(lambda t: abs(error(t)) - tolerance_v, times[last], times[last + 1]) * 1e9


# STEPS OF A BIT CYCLE
@dataclass(frozen=True)
class Step:
    """Plates that move and by how much, and the rail of every plate's driver afterwards."""
    name: str
    step_v: dict
    rails: dict


def plate_bits(cdac):
    """Every bottom plate with its bit, each range unit belonging to its bit."""
    ranged = circuit.range_bits(cdac)
    pairs = []
    for bit in range(cdac.top_bit, -1, -1):
        if cdac.units(bit) - (bit in ranged) > 0:
            pairs.append((circuit.plate(bit), bit))
        if bit in ranged:
            pairs.append((circuit.range_plate(bit), bit))
    return pairs


def register_plates(cdac, side, register):
    """Rail of every bottom plate for a register value. The P plates follow the register and
    the N plates its complement."""
    return {plate: "VDD" if bool(register >> bit & 1) == (side == "p") else "VSS"
            for plate, bit in plate_bits(cdac)}


def preset(cdac):
    """Register value while tracking, the top bit clear and all others set."""
    return 2 ** cdac.top_bit - 1


def _volts(rail, vdd):
    return vdd if rail == "VDD" else 0.0


def steps(cdac, side, vdd):
    """The top bit from its preset to the other rail and back, the LSB-array bits together both
    ways, and the range units from IN to their presets at either end of the input range."""
    start = register_plates(cdac, side, preset(cdac))
    top = 2 ** cdac.top_bit
    lsb = 2 ** cdac.lsb_bits - 1
    found = []
    for name, flipped in ((f"bit{cdac.top_bit}", top), ("lsb_bits", lsb)):
        after = register_plates(cdac, side, preset(cdac) ^ flipped)
        for label, before, rails in ((f"{name}_from_preset", start, after), (f"{name}_back", after, start)):
            moved = {plate: _volts(rails[plate], vdd) - _volts(before[plate], vdd)
                     for plate in rails if rails[plate] != before[plate]}
            found.append(Step(label, moved, rails))
    ranged = [circuit.range_plate(bit) for bit in circuit.range_bits(cdac)]
    for label, level in (("range_from_0v", 0.0), ("range_from_vdd", vdd)):
        moved = {plate: _volts(start[plate], vdd) - level for plate in ranged}
        found.append(Step(label, moved, start))
    return found


def worst(settled):
    """Name and time of the slowest of settled (name: ns)."""
    if not settled:
        raise CdacError("no settling time to choose from")
    name = max(settled, key=settled.get)
    return name, settled[name]


# CHARGE COUNT
def conversion_states(cdac, code):
    """Register values of an ideal SAR conversion to code, from the preset through each decision.

    A trial holds the bit under test clear and every bit below it set. Each decision writes
    its bit and clears the next, so the last register value is the code."""
    if not (isinstance(code, int) and 0 <= code < 2 ** cdac.bits):
        raise CdacError(f"code {code!r} is not a code of {cdac.bits} bits")
    register = preset(cdac)
    states = [register]
    for bit in range(cdac.top_bit, -1, -1):
        register = register & ~(1 << bit) | (code & 1 << bit)
        if bit > 0:
            register &= ~(1 << bit - 1)
        states.append(register)
    if register != code:
        raise CdacError(f"the conversion to {code} ended at {register}")
    return states


@dataclass(frozen=True)
class Conversion:
    """Charge in C from VDD at each change of one side's conversion, from tracking to sampling,
    at each decision and at the reset, and the voltage of X after sampling and each decision."""
    steps_c: tuple
    x_v: tuple

    @property
    def drawn_c(self):
        return sum(self.steps_c)


def conversion_charge(net, cdac, side, code, vdd, vin):
    """Charge that one side draws from VDD over a whole conversion to code in periodic steady
    state, net its network, vin the side's input in V.

    While tracking T sits at vin, X at its reset rail, the range plates at vin and the others at
    the preset. At sampling T and X float and the range plates go to their presets, then the
    plates follow each decision, and the reset returns to tracking. A node held at VDD after a
    change takes its change of charge from VDD."""
    _positive(vdd=vdd)
    if not (isinstance(vin, (int, float)) and math.isfinite(vin)):
        raise CdacError(f"the input {vin!r} is not a finite voltage")
    rails = {"VDD": vdd, "VSS": 0.0}
    bits = dict(plate_bits(cdac))
    ranged = {circuit.range_plate(bit) for bit in circuit.range_bits(cdac)}
    free, held, solver, coupling = net.floating_solution

    def plates_at(register):
        return {plate: vdd if bool(register >> bit & 1) == (side == "p") else 0.0 for plate, bit in bits.items()}

    tracking = {**rails, **plates_at(preset(cdac)), "T": vin, "X": rails[circuit.reset_rail(side)]}
    tracking.update({plate: vin for plate in ranged})
    volts = np.array([tracking[node] for node in net.nodes])
    at_vdd = [net.index(node) for node, v in tracking.items() if v == vdd and node != "T" and node not in ranged]
    states = [(volts, at_vdd)]

    # A high input must lower T_P, so the P plates, which follow the register, end at the
    # complement of the code.
    charges = (net.matrix @ volts)[free]
    for register in conversion_states(cdac, 2 ** cdac.bits - 1 - code):
        levels = {**rails, **plates_at(register)}
        fixed = np.array([levels[net.nodes[k]] for k in held])
        volts = np.zeros(len(net.nodes))
        volts[held] = fixed
        volts[free] = solver @ (charges - coupling @ fixed)
        states.append((volts, [k for k, v in zip(held, fixed) if v == vdd]))

    drawn = []
    for (before, _), (after, at_vdd) in zip(states, states[1:] + states[:1]):
        drawn.append(float(np.sum((net.matrix @ (after - before))[at_vdd])))
    x = net.index("X")
    return Conversion(tuple(drawn), tuple(float(volts[x]) for volts, _ in states[1:]))


def code_input_v(code, bits, full_scale_vpp, common_mode_v):
    """Inputs of the P and N sides at the centre of a code."""
    difference = (code + 0.5 - 2 ** (bits - 1)) * full_scale_vpp / 2 ** bits
    return common_mode_v + difference / 2, common_mode_v - difference / 2


# EXTRACTED PARASITICS
@dataclass(frozen=True)
class Parasitics:
    x_ff: float
    tx_ff: float
    top_ff: float


def _farads(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnuma]?)F?", text, re.I)
    if not match:
        raise CdacError(f"{where}: {text!r} is not a capacitance")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def _subcircuit_lines(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CdacError(f"{path} is missing")
    lines = []
    inside = found = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if fields[0].startswith("+"):
            if not lines:
                raise CdacError(f"{path}:{number}: a continuation line opens the subcircuit")
            lines[-1] = (lines[-1][0], lines[-1][1] + [field for field in [fields[0][1:]] + fields[1:] if field])
        else:
            lines.append((number, fields))
    if not found:
        raise CdacError(f"{path} holds no subcircuit {cell}")
    return lines


# Magic writes the nets that are no ports in lower case.
def _net(node):
    return node.split("__")[0].upper()


def parasitics(path, cell):
    """X to everything but T, X to T, and T to everything but X and the bottom plates, in fF,
    from the capacitors of an extracted netlist of one CDAC side. A capacitor between T and a
    bottom plate moves with that plate's bit, so it belongs to the bit's weight, not to T."""
    x = tx = top = 0.0
    seen = set()
    for number, fields in _subcircuit_lines(path, cell):
        where = f"{path}:{number}"
        if fields[0][0] in "xX":
            seen.update(_net(node) for node in fields[1:] if "=" not in node)
            continue
        if fields[0][0] not in "cC":
            seen.update(_net(node) for node in fields[1:3])
            continue
        if len(fields) < 4:
            raise CdacError(f"{where}: a capacitor needs two nodes and a value")
        first, second = _net(fields[1]), _net(fields[2])
        value = _farads(fields[3], where) * 1e15
        if value < 0:
            raise CdacError(f"{where}: a negative capacitance {fields[3]}")
        seen.update((first, second))
        pair = {first, second}
        if pair == {"X", "T"}:
            tx += value
        elif "X" in pair and len(pair) == 2:
            x += value
        elif "T" in pair and len(pair) == 2 and not _bottom_plate(next(iter(pair - {"T"}))):
            top += value
    missing = [name for name in FREE if name not in seen]
    if missing:
        raise CdacError(f"{path} has no net {' or '.join(missing)} in {cell}")
    return Parasitics(x, tx, top)


def _bottom_plate(net):
    return re.fullmatch(r"B[PR]\d+", net) is not None


# SIZING
INPUTS = ("x_ff", "tx_ff", "top_ff", "switch_top_ff", "route_ff")
PROCESSES = ("tt", "ss", "ff")
CODES = (1, 511, 1022)
REFERENCE_WIDTH_UM = 2.0
TYPICAL = "tt_27"
SCALE_STEPS = 40
WIDEST_UM = 200.0
BUMP = 1.02


@dataclass(frozen=True)
class Goal:
    settle_aim_ns: float
    settle_lsb: float
    reset_error_lsb: float
    reset_share: float
    x_ff: float
    tx_ff: float
    top_ff: float
    switch_top_ff: float
    route_ff: float
    comparator_ff: dict

    def top_node_ff(self, process):
        """The whole T node but the units: the CDAC's own parasitic, the comparator's input at
        the process, the switch and the route."""
        return self.top_ff + self.comparator_ff[process] + self.switch_top_ff + self.route_ff


def goal(choices):
    table = choices.get("cdac")
    if not isinstance(table, dict):
        raise CdacError("the design choices have no [cdac] table")
    try:
        values = {name: table[name] for name in ("settle_aim_ns", "settle_lsb", "reset_error_lsb", "reset_share")
                  + INPUTS}
        comparator = table["comparator_ff"]
    except KeyError as error:
        raise CdacError(f"the design choices have no [cdac] {error.args[0]}") from None
    _positive(**{name: values[name] for name in ("settle_aim_ns", "settle_lsb", "reset_error_lsb", "reset_share")})
    _not_negative(**{name: values[name] for name in INPUTS})
    if not values["reset_share"] <= 1:
        raise CdacError(f"reset_share must be at most 1, not {values['reset_share']}")
    if not isinstance(comparator, dict) or sorted(comparator) != sorted(PROCESSES):
        raise CdacError(f"[cdac] comparator_ff must give {', '.join(PROCESSES)}, not {comparator!r}")
    _not_negative(**{f"comparator_ff.{process}": comparator[process] for process in PROCESSES})
    return Goal(**values, comparator_ff=dict(comparator))


# CAPACITORS AT A CORNER
def corner_capacitors(cdac, corner, values):
    """Unit and bridge in fF at the corner's MIM corner."""
    factor = capacitor.area_factor(corner, values)
    return (capacitor.unit_capacitance_ff(cdac.unit_side_um, values, factor),
            capacitor.unit_capacitance_ff(cdac.bridge_side_um, values, factor))


_NETWORKS = {}


def corner_network(cdac, side, corner, aim, values):
    """Network of a side at a corner, built once for the capacitors that set it."""
    unit, bridge = corner_capacitors(cdac, corner, values)
    key = (cdac.msb_bits, cdac.lsb_bits, side, unit, bridge, aim.x_ff, aim.tx_ff, aim.top_node_ff(corner["process"]))
    if key not in _NETWORKS:
        _NETWORKS[key] = network(cdac, side, *key[3:])
    return _NETWORKS[key]


# Sides and widths go in steps of two grid points, since the layout centres the bridge on the
# grid and the kit's PCell draws a finger under 0.3 um without contacts off a 10 nm step.
def bridge_side_um(unit_ff, aim, lsb_units, values):
    """Side of the square bridge in steps of two grid points nearest to the capacitance that bridge_ff asks."""
    needed = bridge_ff(unit_ff, aim.x_ff, aim.tx_ff, lsb_units)
    side = capacitor.side_for(needed * 1e-3, 1.0, values)
    step = 2 * kit.grid_um()
    return needed, max(round(round(side / step) * step, 6), kit.microns("cmim_minLW"))


# DRIVERS
def _width(width_um, minimum_um):
    return max(minimum_um, snap_up(width_um, 2 * kit.grid_um()))


def scaled_drivers(cdac, scale, ratio, minimum_um):
    """Output stages of scale um of NMOS a unit moved and ratio times that of PMOS, on the grid
    and at least minimum_um wide. A three-state stage has two devices in series, so each is
    twice as wide."""
    ranged = circuit.range_bits(cdac)
    stages = {bit: (_width(scale * units, minimum_um), _width(scale * ratio * units, minimum_um))
              for bit in range(cdac.top_bit, -1, -1)
              if (units := cdac.units(bit) - (bit in ranged)) > 0}
    both = (_width(2 * scale, minimum_um), _width(2 * scale * ratio, minimum_um))
    return replace(cdac, drivers=stages, range_driver=both)


def plate_stages(cdac):
    """The NMOS and PMOS stage that drives each bottom plate."""
    found = {}
    for plate, bit in plate_bits(cdac):
        if plate == circuit.range_plate(bit):
            wn, wp = cdac.range_driver
            found[plate] = {"n": Stage("n", (wn, wn)), "p": Stage("p", (wp, wp))}
        else:
            wn, wp = cdac.drivers[bit]
            found[plate] = {"n": Stage("n", (wn,)), "p": Stage("p", (wp,))}
    return found


def _references(corner):
    stages = [Stage(kind, (REFERENCE_WIDTH_UM,) * depth) for kind in ("n", "p") for depth in (1, 2)]
    return drivers.curves(stages, corner["process"], corner["temp"], corner["vdd"])


def stage_curves(cdac, corner, exact=True):
    """Curve of every plate's stages at a corner, from their own sweep, or scaled from a stage of
    REFERENCE_WIDTH_UM by width, which runs once a corner for a search."""
    stages = [stage for pair in plate_stages(cdac).values() for stage in pair.values()]
    if exact:
        return drivers.curves(stages, corner["process"], corner["temp"], corner["vdd"])
    references = _references(corner)
    return {stage: references[Stage(stage.kind, (REFERENCE_WIDTH_UM,) * len(stage.widths_um))]
            .scaled(stage.widths_um[0] / REFERENCE_WIDTH_UM) for stage in stages}


def corner_settling(cdac, corner, aim, values, curves):
    """Settling time in ns of every step of both sides at a corner. A driver that moves its plate
    is its step resistance over the swing to a 2**(bits + 1)th, one that holds its plate its
    on-resistance."""
    ratio = 2 ** (cdac.bits + 1)
    stages = plate_stages(cdac)
    times = {}
    for side in circuit.SIDES:
        net = corner_network(cdac, side, corner, aim, values)
        tolerance = aim.settle_lsb * top_lsb_v(net, cdac, corner["vdd"])
        for step in steps(cdac, side, corner["vdd"]):
            ohms = {}
            for plate in net.plates:
                curve = curves[stages[plate]["p" if step.rails[plate] == "VDD" else "n"]]
                swing = abs(step.step_v.get(plate, 0.0))
                ohms[plate] = curve.step_ohm(swing, ratio) if swing > 0 else curve.on_ohm
            times[f"{side}_{step.name}"] = settle_ns(net, ohms, step.step_v, tolerance)
    return times


def pmos_ratio(corners):
    """PMOS over NMOS width for equal step resistance at the typical corner."""
    typical = _typical(corners)
    references = _references(typical)
    swing, ratio = typical["vdd"], 2 ** 11
    return (references[Stage("p", (REFERENCE_WIDTH_UM,))].step_ohm(swing, ratio)
            / references[Stage("n", (REFERENCE_WIDTH_UM,))].step_ohm(swing, ratio))


def _typical(corners):
    for corner in corners:
        if corner["name"] == TYPICAL:
            return corner
    raise CdacError(f"the specification has no corner {TYPICAL}")


def size_drivers(base, corners, aim, values, ratio, minimum_um):
    """Least scale whose every step settles within the aim at every corner: a search on the
    stages scaled from a reference, then the drawn stages' own sweeps, widened by BUMP until they
    meet the aim too."""
    def slowest(scale, exact=False):
        cell = scaled_drivers(base, scale, ratio, minimum_um)
        return max(max(corner_settling(cell, corner, aim, values, stage_curves(cell, corner, exact)).values())
                   for corner in corners)

    if slowest(0.0) <= aim.settle_aim_ns:
        scale = 0.0
    else:
        low, high = 0.0, minimum_um / 2 ** base.msb_bits
        while slowest(high) > aim.settle_aim_ns:
            low, high = high, 2 * high
            if high * 2 ** (base.msb_bits - 1) > WIDEST_UM:
                raise CdacError(f"no driver up to {WIDEST_UM:g} um settles within {aim.settle_aim_ns:g} ns")
        for _ in range(SCALE_STEPS):
            middle = (low + high) / 2
            low, high = (low, middle) if slowest(middle) <= aim.settle_aim_ns else (middle, high)
        scale = high
    for _ in range(SCALE_STEPS):
        if slowest(scale, exact=True) <= aim.settle_aim_ns:
            return scale
        scale = max(scale, minimum_um / 2 ** base.msb_bits) * BUMP
    raise CdacError(f"the drawn drivers do not settle within {aim.settle_aim_ns:g} ns after {SCALE_STEPS} widenings")


def least_width(passes, minimum_um):
    """Least width on the grid at or above minimum_um for which passes(width) holds, for passes
    that holds from some width on."""
    grid = kit.grid_um()
    if passes(minimum_um):
        return minimum_um
    low = high = minimum_um
    while not passes(high):
        low, high = high, snap_up(2 * high, grid)
        if high > WIDEST_UM:
            raise CdacError(f"no width up to {WIDEST_UM:g} um will do")
    low, high = round(low / grid), round(high / grid)
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if passes(middle * grid) else (middle, high)
    return round(high * grid, 6)


# X RESET
# The P side resets X to VDD through a PMOS, the N side to VSS through an NMOS.
RESET_DEVICE = {"p": "p", "n": "n"}


def x_swings(cdac, corner, aim, values, full_scale, common_mode_v):
    """Farthest voltage of X from its reset rail over the conversions of every code, by side."""
    swings = {}
    for side in circuit.SIDES:
        net = corner_network(cdac, side, corner, aim, values)
        rail = corner["vdd"] if circuit.reset_rail(side) == "VDD" else 0.0
        farthest = 0.0
        for code in range(2 ** cdac.bits):
            vin = code_input_v(code, cdac.bits, full_scale, common_mode_v)[circuit.SIDES.index(side)]
            x = conversion_charge(net, cdac, side, code, corner["vdd"], vin).x_v
            farthest = max(farthest, max(abs(v - rail) for v in x))
        swings[side] = farthest
    return swings


def reset_ns(cdac, width_um, corner, aim, values, swings):
    """Time in ns for each side's reset device of width_um to bring X from its farthest swing to
    reset_error_lsb referred to T, with the plates and T held."""
    stages = {side: Stage(RESET_DEVICE[side], (width_um,), cdac.reset_l_um) for side in circuit.SIDES}
    curves = drivers.curves(list(stages.values()), corner["process"], corner["temp"], corner["vdd"])
    times = {}
    for side in circuit.SIDES:
        net = corner_network(cdac, side, corner, aim, values)
        x, top = net.index("X"), net.index("T")
        coupling = -net.matrix[top, x] / net.matrix[top, top]
        end = aim.reset_error_lsb * top_lsb_v(net, cdac, corner["vdd"]) / coupling
        times[side] = net.matrix[x, x] * curves[stages[side]].seconds_per_farad(swings[side], end) * 1e9
    return times


# RANGE SWITCH
def range_switch_ns(width_n_um, width_p_um, corner, values, cdac):
    """Largest time constant of a range unit on its transmission gate over the input range."""
    unit, _ = corner_capacitors(cdac, corner, values)
    ohm = drivers.transmission_ohm(width_n_um, width_p_um, corner["process"], corner["temp"], corner["vdd"],
                                   circuit.LENGTH_UM)
    return ohm * unit * 1e-6


# CHARGE COUNT
def corner_charge(cdac, corner, aim, values, full_scale, common_mode_v, rate_hz):
    """Current in uA from VDD of both sides converting at each of CODES at the conversion rate."""
    networks = {side: corner_network(cdac, side, corner, aim, values) for side in circuit.SIDES}
    found = {}
    for code in CODES:
        inputs = code_input_v(code, cdac.bits, full_scale, common_mode_v)
        charge = sum(conversion_charge(networks[side], cdac, side, code, corner["vdd"], vin).drawn_c
                     for side, vin in zip(circuit.SIDES, inputs))
        found[str(code)] = charge * rate_hz * 1e6
    return found


# THE CDAC SECTION OF THE SIZES
def size(choices, limits, capacitors, switch):
    """Bridge, full scale, drivers, range switch, X reset and charge count of the drawn unit,
    capacitors and switch the sections of the sizes that the unit and the switch fill."""
    aim = goal(choices)
    values = capacitor.kit_values()
    corners = capacitor.corner_rows(limits)
    minimum = max(kit.microns("nmos_minW"), kit.microns("pmos_minW"))
    common_mode_v = choices["converter"]["common_mode_v"]
    clock = choices["clock"]
    rate_hz = clock["frequency_mhz"] * 1e6 / clock["cycles_per_conversion"]
    lsb_units = 2 ** capacitors["lsb_bits"]

    # BRIDGE
    needed, bridge_side = bridge_side_um(capacitors["unit_ff"], aim, lsb_units, values)
    base = circuit.Cdac(capacitors["msb_bits"], capacitors["lsb_bits"], capacitors["unit_side_um"], bridge_side,
                {}, (minimum, minimum), (minimum, minimum), minimum, circuit.LENGTH_UM)

    # FULL SCALE
    full_scale = {}
    for corner in corners:
        unit, bridge = corner_capacitors(base, corner, values)
        top = aim.top_node_ff(corner["process"])
        volts = full_scale_vpp(corner["vdd"], 2 ** base.msb_bits * unit, 2 * unit, top)
        full_scale[corner["name"]] = {
            "unit_ff": unit, "bridge_ff": bridge, "top_node_ff": top, "full_scale_vpp": volts,
            "lsb_uv": volts / 2 ** base.bits * 1e6,
            "boundary_dnl_lsb": boundary_dnl_lsb(unit, bridge, aim.x_ff, aim.tx_ff, lsb_units)}

    # DRIVERS
    ratio = pmos_ratio(corners)
    scale = size_drivers(base, corners, aim, values, ratio, minimum)
    cell = scaled_drivers(base, scale, ratio, minimum)
    settling = {}
    for corner in corners:
        times = corner_settling(cell, corner, aim, values, stage_curves(cell, corner))
        step, slowest = worst(times)
        settling[corner["name"]] = {"steps_ns": times, "worst_step": step, "worst_ns": slowest}

    # RANGE SWITCHES
    # A range unit's bottom plate follows IN with no longer a time constant than T has on the
    # sampling switch, so both hold the same lag at the sampling edge.
    sampling_ns = switch["time_constant_ns"]

    def follows(width):
        return all(range_switch_ns(width, _width(ratio * width, minimum), corner, values, cell) <= sampling_ns
                   for corner in corners)

    follow_n = least_width(follows, minimum)
    follow = (follow_n, _width(ratio * follow_n, minimum))
    follow_ns = {corner["name"]: range_switch_ns(*follow, corner, values, cell) for corner in corners}

    # X RESET
    allowed_ns = aim.reset_share * design.tracking_s(clock) * 1e9
    swings = {}
    for corner in corners:
        key = (corner.get("cap"), corner["process"], corner["vdd"])
        found = next((swings[other["name"]] for other in corners if other["name"] in swings
                      and (other.get("cap"), other["process"], other["vdd"]) == key), None)
        swings[corner["name"]] = found or x_swings(cell, corner, aim, values,
                                                   full_scale[corner["name"]]["full_scale_vpp"], common_mode_v)

    def resets(width):
        return all(max(reset_ns(cell, width, corner, aim, values, swings[corner["name"]]).values()) <= allowed_ns
                   for corner in corners)

    reset_width = least_width(resets, minimum)
    cell = replace(cell, range_switch=follow, reset_w_um=reset_width)
    reset_times = {corner["name"]: reset_ns(cell, reset_width, corner, aim, values, swings[corner["name"]])
                   for corner in corners}

    # CHARGE COUNT
    charge = {corner["name"]: corner_charge(cell, corner, aim, values, full_scale[corner["name"]]["full_scale_vpp"],
                                            common_mode_v, rate_hz) for corner in corners}
    slowest_corner = max(settling, key=lambda name: settling[name]["worst_ns"])
    hungriest = max(charge, key=lambda name: max(charge[name].values()))
    return {
        "msb_bits": cell.msb_bits, "lsb_bits": cell.lsb_bits, "unit_side_um": cell.unit_side_um,
        "bridge_side_um": cell.bridge_side_um,
        "drivers": {str(bit): list(widths) for bit, widths in cell.drivers.items()},
        "range_driver": list(cell.range_driver), "range_switch": list(cell.range_switch),
        "reset_w_um": cell.reset_w_um, "reset_l_um": cell.reset_l_um,
        "inputs": {"x_ff": aim.x_ff, "tx_ff": aim.tx_ff, "top_ff": aim.top_ff, "comparator_ff": aim.comparator_ff,
                   "switch_top_ff": aim.switch_top_ff, "route_ff": aim.route_ff},
        "bridge_needed_ff": needed,
        "corners": full_scale,
        "driver_um_a_unit": scale, "pmos_ratio": ratio,
        "settle_aim_ns": aim.settle_aim_ns, "settle_lsb": aim.settle_lsb,
        "settling": settling, "settle_worst_ns": settling[slowest_corner]["worst_ns"],
        "settle_worst_corner": slowest_corner,
        "range_switch_ns": follow_ns, "sampling_time_constant_ns": sampling_ns,
        "reset_allowed_ns": allowed_ns, "reset_ns": reset_times,
        "x_swing_v": swings,
        "charge_ua": charge, "charge_worst_ua": max(charge[hungriest].values()), "charge_worst_corner": hungriest,
    }
