import math
import re
from collections import defaultdict
from dataclasses import dataclass
from functools import lru_cache

from .. import design
from ..circuits import comparator as circuit
from ..spice import SpiceError, operating_point

# NETS THAT SWING ONCE A DECISION
# The decision bench reverses the input every cycle, so one latch node, one inverted latch
# node and one output rise in each cycle, and both integrator nodes are precharged.
SWINGING = ["stage1_p", "stage1_n", "clk_bar", "latch_p", "latch_p_bar", "OUTP", "set_p_stack",
            "differ", "valid_bar", "VALID", "stack_p"]
CLOCKED = ["CLK"]
INTEGRATOR_NODES = ["stage1_p", "stage1_n"]
VALID_PATH = ["latch_p_bar", "differ", "valid_bar", "VALID"]


@dataclass
class Decision:
    integration_ns: float
    latch_ns: float
    logic_ns: float

    @property
    def total_ns(self):
        return self.integration_ns + self.latch_ns + self.logic_ns


def wiring(path):
    """Wiring capacitance in fF of each net of an extracted netlist, its pieces summed."""
    total = defaultdict(float)
    scale = {"": 1e15, "f": 1.0, "p": 1e3, "a": 1e-3}
    found = False
    for number, line in enumerate(open(path), start=1):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        match = re.fullmatch(r"([-+0-9.eE]+)([fpa]?)", fields[3] if len(fields) > 3 else "")
        if not match:
            raise SpiceError(f"{path}:{number}: unreadable capacitor {line.strip()!r}")
        value = float(match.group(1)) * scale[match.group(2)]
        for node in fields[1:3]:
            total[node.split("__")[0]] += value
        found = True
    if not found:
        raise SpiceError(f"{path} holds no capacitor")
    return dict(total)


@lru_cache(maxsize=None)
def device_capacitance(corner="tt", temp=27):
    """Gate and drain capacitance in fF of every comparator device, biased on and at mid supply."""
    vdd = 1.2
    lines = []
    for mos in circuit.devices():
        gate = vdd if mos.kind == "n" else 0.0
        bulk = 0.0 if mos.kind == "n" else vdd
        source = bulk
        lines.append(f"X{mos.name} d_{mos.name} g_{mos.name} s_{mos.name} b_{mos.name} {mos.model} "
                     f"w={mos.w:g}u l={mos.l:g}u ng={mos.ng}")
        lines += [f"vd_{mos.name} d_{mos.name} 0 {vdd / 2}", f"vg_{mos.name} g_{mos.name} 0 {gate}",
                  f"vs_{mos.name} s_{mos.name} 0 {source}", f"vb_{mos.name} b_{mos.name} 0 {bulk}"]
    probes = {}
    for mos in circuit.devices():
        inner = f"@n.x{mos.name.lower()}.n{mos.model}"
        probes[(mos.name, "gate")] = f"{inner}[cgg]"
        probes[(mos.name, "drain")] = f"{inner}[cjd]"
    values = operating_point("\n".join(lines), probes, corner, temp)
    return {key: value * 1e15 for key, value in values.items()}


def net_capacitance(net, wires, devices):
    total = wires.get(net, 0.0)
    for mos in circuit.devices():
        if mos.gate == net:
            total += devices[(mos.name, "gate")]
        for terminal in (mos.drain, mos.source):
            if terminal == net:
                total += devices[(mos.name, "drain")]
    return total


@lru_cache(maxsize=None)
def _integrator(corner, temp):
    """Current and transconductance of one side of the input stage, and its tail voltage,
    with the drains held at mid supply."""
    common = design.choices()["converter"]["common_mode_v"]
    stage = [m for m in circuit.devices() if m.source == "tail1" or m.name.startswith("tail1")]
    lines = [f"X{m.name} {'mid' if m.drain.startswith('stage1') else m.drain} "
             f"{'cm' if m.gate in ('INP', 'INN') else 'vdd'} {m.source} 0 {m.model} w={m.w:g}u l={m.l:g}u ng={m.ng}"
             for m in stage]
    lines += ["vdd vdd 0 1.2", f"vcm cm 0 {common}", "vmid mid 0 0.6"]
    lines = [line.replace(" VSS ", " 0 ") for line in lines]
    probes = {"i": "i(vmid)", "tail": "v(tail1)"}
    probes.update({m.name: f"@n.x{m.name.lower()}.n{m.model}[gm]" for m in stage if m.gate == "INP"})
    values = operating_point("\n".join(lines), probes, corner, temp)
    current = abs(values.pop("i")) / 2
    tail = values.pop("tail")
    return current, sum(values.values()), tail


def _latch_current(corner, temp, enable_gate, vdd=1.2):
    """Current that charges the winning latch node at a quarter of the supply through the
    latch tail, the enable device with its gate at enable_gate and the cross device."""
    wanted = {"tail2_p", "tail2_n", "enable_p", "latch_pp"}
    nodes = {"tail2": "tail2", "stack_p": "stack", "latch_p": "out", "VDD": "vdd",
             "clk_bar": "0", "stage1_p": "enable", "latch_n": "0"}
    lines = [f"X{m.name} {nodes[m.drain]} {nodes[m.gate]} {nodes[m.source]} vdd {m.model} "
             f"w={m.w:g}u l={m.l:g}u ng={m.ng}" for m in circuit.devices() if m.name in wanted]
    lines += [f"vdd vdd 0 {vdd}", f"vout out 0 {vdd / 4}", f"venable enable 0 {enable_gate}"]
    return abs(operating_point("\n".join(lines), {"i": "i(vout)"}, corner, temp)["i"])


def _bias(name, gate, corner, temp, vdd=1.2):
    """Drain current and transconductance of an NMOS of the circuit with its drain at mid supply."""
    mos = next(m for m in circuit.devices() if m.name == name)
    lines = [f"X1 d g 0 0 {mos.model} w={mos.w:g}u l={mos.l:g}u", f"vg g 0 {gate}", f"vd d 0 {vdd / 2}"]
    probes = {"i": "i(vd)", "gm": f"@n.x1.n{mos.model}[gm]"}
    values = operating_point("\n".join(lines), probes, corner, temp)
    return abs(values["i"]), values["gm"]


def decision_estimate(wires, corner="tt", temp=27, vdd=1.2, threshold=0.4):
    """Hand estimate of the time from the CLK edge to VALID.

    The tail node of the input stage first falls from the common mode, where the reset left
    it, to its operating voltage. The integrator node then falls at a constant current until
    the reset device lets go of the latch node at about one NMOS threshold. The latch node
    charges to mid supply through the latch tail while the enable device, its gate still near
    that threshold, limits the current. The first inverter switches halfway through that slow
    rise, and the three gates after it each take a step delay of half the supply over their
    on current.
    """
    devices = device_capacitance(corner, temp)
    stage1 = net_capacitance("stage1_p", wires, devices)
    latch = net_capacitance("latch_p", wires, devices)
    tail = net_capacitance("tail1", wires, devices)
    common = design.choices()["converter"]["common_mode_v"]
    current, _, operating = _integrator(corner, temp)
    start = tail * 1e-15 * (common - operating) / (2 * current)
    integration = start + stage1 * 1e-15 * (vdd - threshold) / current

    rise = latch * 1e-15 * (vdd / 2) / _latch_current(corner, temp, threshold, vdd)

    drive, _ = _bias("bar_p_n", vdd, corner, temp, vdd)
    steps = [net_capacitance(net, wires, devices) * 1e-15 * (vdd / 2) / drive for net in VALID_PATH]
    logic = rise / 2 + sum(steps)
    return Decision(integration * 1e9, rise * 1e9, logic * 1e9)


def energy_estimate(wires, corner="tt", temp=27, vdd=1.2):
    """Switched capacitance of one decision times the square of the supply, in fJ.

    The tail node of the input stage is charged to about the input common mode each reset,
    so it counts in that proportion.
    """
    devices = device_capacitance(corner, temp)
    switched = sum(net_capacitance(net, wires, devices) for net in SWINGING + CLOCKED)
    common = design.choices()["converter"]["common_mode_v"]
    switched += net_capacitance("tail1", wires, devices) * common / vdd
    return switched * vdd ** 2, switched


def noise_estimate(wires, corner="tt", temp=85, vdd=1.2, threshold=0.4, excess=1.0):
    """Input-referred rms noise of the integrating stage in volts, differential.

    Each side integrates its drain noise current 4kT excess gm onto its node for the time the
    node takes to fall by vdd - threshold, while the input difference builds up gm/C times
    that time. Referred to the input, the two sides give 4kT excess / (C (vdd - threshold) gm/I).
    """
    devices = device_capacitance(corner, temp)
    stage1 = net_capacitance("stage1_p", wires, devices) * 1e-15
    current, transconductance, _ = _integrator(corner, temp)
    boltzmann = 1.380649e-23
    variance = 4 * boltzmann * (temp + 273.15) * excess / (stage1 * (vdd - threshold) * transconductance / current)
    return math.sqrt(variance)


def main():
    import sys

    if len(sys.argv) != 2:
        print("usage: python -m aubsize.sizing.comparator EXTRACTED_NETLIST", file=sys.stderr)
        sys.exit(2)
    try:
        wires = wiring(sys.argv[1])
        decision = decision_estimate(wires)
        energy, switched = energy_estimate(wires)
        noise = noise_estimate(wires)
        missing = [net for net in INTEGRATOR_NODES if net not in wires]
        if missing:
            raise SpiceError(f"{sys.argv[1]} holds no wiring on {', '.join(missing)}")
    except (OSError, SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    lsb = design.lsb()
    print(f"integration_ns = {decision.integration_ns:.3f}")
    print(f"latch_ns = {decision.latch_ns:.3f}")
    print(f"logic_ns = {decision.logic_ns:.3f}")
    print(f"decision_ns = {decision.total_ns:.3f}")
    print(f"switched_ff = {switched:.1f}")
    print(f"energy_fj = {energy:.1f}")
    print(f"integrator_noise_uv = {noise * 1e6:.0f}")
    print(f"integrator_noise_lsb = {noise / lsb:.3f}")
    for net in INTEGRATOR_NODES:
        print(f"{net}_wiring_ff = {wires[net]:.2f}")


if __name__ == "__main__":
    main()
