import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import eigh
from scipy.optimize import brentq

from ..circuits import cdac as circuit

RAILS = ("VDD", "VSS")
FREE = ("T", "X")
SETTLE_POINTS = 20000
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


def _following(net):
    """Floating nodes, bottom plates, the settled change of each floating node for a unit change
    of each plate with the rails held, and the plates' capacitance less what the floating
    nodes take."""
    plates = list(net.plates)
    free, held, inner, coupling = _blocks(net, list(RAILS) + plates)
    driven = held[len(RAILS):]
    follow = -np.linalg.solve(inner, coupling[:, len(RAILS):])
    schur = net.matrix[np.ix_(driven, driven)] + coupling[:, len(RAILS):].T @ follow
    return [net.nodes[k] for k in free], plates, follow, schur


def top_lsb_v(net, cdac, vdd):
    """Change of T for one LSB: the settled step of the top bit's plates over half the codes."""
    floating, plates, follow, _ = _following(net)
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
    plates = list(net.plates)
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

    floating, plates, follow, schur = _following(net)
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


def register_plates(cdac, side, register):
    """Rail of every bottom plate for a register value. The P plates follow the register and
    the N plates its complement, and each range unit belongs to its bit."""
    rails = {}
    for bit in range(cdac.top_bit, -1, -1):
        high = bool(register >> bit & 1) == (side == "p")
        rail = "VDD" if high else "VSS"
        if cdac.units(bit) - (bit in circuit.range_bits(cdac)) > 0:
            rails[circuit.plate(bit)] = rail
        if bit in circuit.range_bits(cdac):
            rails[circuit.range_plate(bit)] = rail
    return rails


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


def _solve(net, fixed_v, charges):
    """Node voltages with fixed_v (node: V) held and the other nodes at charges (node: C)."""
    fixed = list(fixed_v)
    free, held, inner, coupling = _blocks(net, fixed)
    held_v = np.array([fixed_v[node] for node in fixed])
    target = np.array([charges[net.nodes[k]] for k in free])
    volts = np.zeros(len(net.nodes))
    volts[held] = held_v
    if free:
        volts[free] = np.linalg.solve(inner, target - coupling @ held_v)
    return volts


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
    rail = circuit.reset_rail(side)
    ranged = {circuit.range_plate(bit) for bit in circuit.range_bits(cdac)}
    rails = {"VDD": vdd, "VSS": 0.0}

    driven = {plate: _volts(r, vdd) for plate, r in register_plates(cdac, side, preset(cdac)).items()
              if plate not in ranged}
    tracking = {**rails, **driven, **{plate: vin for plate in ranged}, "T": vin, "X": rails[rail]}
    at_vdd = {node for node, v in {**rails, **driven, "X": rails[rail]}.items() if v == vdd}
    states = [(_solve(net, tracking, {}), at_vdd)]

    charges = net.matrix @ states[0][0]
    floating = {node: charges[net.index(node)] for node in FREE}
    for register in conversion_states(cdac, code):
        held = {**rails, **{plate: _volts(r, vdd) for plate, r in register_plates(cdac, side, register).items()}}
        volts = _solve(net, held, floating)
        states.append((volts, {node for node, v in held.items() if v == vdd}))

    drawn = []
    for (before, _), (after, at_vdd) in zip(states, states[1:] + states[:1]):
        change = net.matrix @ (after - before)
        drawn.append(float(sum(change[net.index(node)] for node in at_vdd)))
    return Conversion(tuple(drawn), tuple(float(volts[net.index("X")]) for volts, _ in states[1:]))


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


def _net(node):
    return node.split("__")[0]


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
