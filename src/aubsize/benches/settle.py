import os
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import design
from ..circuits import MODELS
from ..circuits import cdac as circuit
from ..sizing import capacitor
from ..sizing import cdac as sizing
from . import MeasurementError, command_main, extracted, integral, read_table, run_folder, supply, value_at
from .noise import signoff_file, simulate

CELLS = ("cdac_p", "cdac_n")
SIDES = ("p", "n")
EDGE = 100e-12

# Numerical error must stay far below the settling band of about 0.3 mV on steps of 0.6 V. On the
# extracted sides at tt_27 the settling times moved by at most 0.04 ns against TIGHT_TOLERANCES,
# and the charge of each conversion by 0.03 % against them, for 59 % and 35 % of the CPU time.
TOLERANCES = "reltol=1e-4 vntol=1e-6 abstol=1e-12"
CHARGE_TOLERANCES = "reltol=1e-3 vntol=1e-6 abstol=1e-12"
TIGHT_TOLERANCES = "reltol=1e-5 vntol=1e-7 abstol=1e-13"

# HOLD
# At the sampling edge the X reset opens first, then the sampling switch, then the range-unit
# switches with the fall of TRACK.
START = 10e-9
GAP = 1e-9
# A stand-in for the bootstrapped switch, its gate held VDD above IN while tracking.
SWITCH_W_UM = 1.0
SWITCH_L_UM = 0.13

# STEPS
# Each step has a window of its own, longer than a bit cycle, so that a slow tail still shows as
# a settling time rather than a wrong final value.
WINDOW = 100e-9
# The longest time step. Against 0.1 ns the settling times moved by at most 0.03 ns on the
# schematic at tt_27, for 40 % of the CPU time.
STEP_PRINT = 0.5e-9
SETTLE_LSB = 0.25
# The last part of each window, over which T must move less than a fraction of the band for its
# last value to stand as the final one.
TAIL = 20e-9
TAIL_FRACTION = 0.2
# A step that moves T by less than half or more than one and a half times its charge count is
# not the step meant.
MOVE_BAND = (0.5, 1.5)

# CONVERSIONS
# Bits change this long after each rising edge, the comparator's 20 ns and the logic's 5 ns of the
# timing budget.
DECIDE = 25e-9
CODES = (1, 511, 1022)
# Against 1 ns the charge of each conversion moved by 0.01 % on the schematic at tt_27.
CHARGE_PRINT = 5e-9
RESIDUE_LSB = 2
# The residue is read this long before TRACK rises again.
RESIDUE_LEAD = 10e-9

# Each side's subcircuit is copied into this folder of the run.
SIDES_FOLDER = "sides"

# DRIVER RESISTANCE
# Each driver's path is read at this drop from its rail, where the tail of a step settles.
DROP = 10e-3


@dataclass(frozen=True)
class Step:
    name: str
    bits: tuple
    away: bool


@dataclass(frozen=True)
class Setup:
    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    cdac: circuit.Cdac
    common: float
    # VIP - VIN of the held sample, in V
    level: float
    # Comparator, switch and route on each T, in F
    load: float
    # Nominal LSB at this corner, in V
    lsb: float
    # Everything on T besides the units, in units
    top_units: float
    cycle: float
    cycles: int
    tracking_cycles: int
    high: float
    codes: tuple = CODES
    # VIP - VIN of each conversion, in V
    inputs: tuple = ()

    @property
    def top_bit(self):
        return self.cdac.top_bit

    @property
    def lsb_array(self):
        return tuple(range(self.cdac.lsb_bits - 1, -1, -1))

    @property
    def hold(self):
        """The fall of TRACK, which ends the sampling of the settle deck."""
        return START + 2 * GAP

    def steps(self):
        top = (self.top_bit,)
        return (Step("range", (), True), Step(f"bit{self.top_bit}_from_preset", top, True),
                Step("lsb_bits_from_preset", self.lsb_array, True), Step("lsb_bits_back", self.lsb_array, False),
                Step(f"bit{self.top_bit}_back", top, False))

    def step_time(self, k):
        """Middle of the edge that starts step k."""
        return self.hold + k * WINDOW + EDGE / 2

    @property
    def period(self):
        return self.cycle * self.cycles

    @property
    def track(self):
        return self.cycle * (self.tracking_cycles - 1 + self.high)

    def sampled(self, k):
        """The fall of TRACK that samples conversion k, the first at 0."""
        return START + k * self.period + self.track

    def decided(self, k, j):
        """Where the bits of decision j of conversion k change."""
        return START + k * self.period + (self.tracking_cycles + j) * self.cycle + DECIDE


# BITS
def bit_high(cdac, side, bit, register):
    """Whether the bottom plates of a bit sit at VDD for a register value."""
    plate = circuit.plate(bit) if cdac.units(bit) - (bit in circuit.range_bits(cdac)) > 0 else circuit.range_plate(bit)
    return sizing.register_plates(cdac, side, register)[plate] == "VDD"


def preset(cdac, side, bit):
    return bit_high(cdac, side, bit, sizing.preset(cdac))


def registers(cdac, code):
    """Register values of an ideal SAR loop that converts code. The P plates follow the register,
    and a high input must lower T_P, so the register ends at the complement of the code."""
    if not 0 <= code < 2 ** cdac.bits:
        raise MeasurementError(f"code {code} lies outside 0 to {2 ** cdac.bits - 1}")
    try:
        return sizing.conversion_states(cdac, 2 ** cdac.bits - 1 - code)
    except sizing.CdacError as error:
        raise MeasurementError(str(error)) from None


# NETLIST
def ports_of(netlist, cdac):
    """Check that a netlist defines both sides with the ports of the generator, in order."""
    path = Path(netlist)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    text = path.read_text().replace("\n+", " ")
    expected = [port.upper() for port in circuit.ports(cdac)]
    for cell in CELLS:
        found = re.findall(rf"^\s*\.subckt\s+{cell}\s+([^\n]*)$", text, re.M | re.I)
        if len(found) != 1:
            raise MeasurementError(f"{path} does not define subcircuit {cell} exactly once")
        names = [field.upper() for field in found[0].split() if "=" not in field]
        if names != expected:
            raise MeasurementError(f"{path}: {cell} has ports {' '.join(names)}, not {' '.join(expected)}")


def side_netlist(netlist, cell, folder):
    """A copy of one side's subcircuit with its continuation lines joined and its node names in
    upper case. Magic writes the nets that are not ports in lower case, the schematic names them
    in upper case, and ngspice reads both alike."""
    if not Path(netlist).is_file():
        raise MeasurementError(f"{netlist} is missing")
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields[:1] and fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        if not inside or not fields:
            continue
        if fields[0].startswith("+") and lines:
            lines[-1] += [field for field in [fields[0][1:]] + fields[1:] if field]
        else:
            lines.append(fields)
        if fields[0].lower() == ".ends":
            inside = False
    if not lines:
        raise MeasurementError(f"{netlist} holds no subcircuit {cell}")
    for fields in lines:
        kind = fields[0][0].lower()
        if kind == "x":
            nodes = [k for k, field in enumerate(fields[1:], start=1) if "=" not in field][:-1]
        elif kind in "cr":
            nodes = [1, 2]
        else:
            nodes = []
        for k in nodes:
            fields[k] = fields[k].upper()
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = Path(folder) / f"{cell}.spice"
    path.write_text("".join(" ".join(fields) + "\n" for fields in lines))
    return path


# DECKS
def ns(seconds):
    return f"{seconds * 1e9:.4f}n"


def pwl(points):
    """A pwl source's points from (time, level) pairs, each change taking one edge."""
    text = [f"0 {points[0][1]:g}"]
    level = points[0][1]
    for time, new in points[1:]:
        if new != level:
            text += [f"{ns(time)} {level:g}", f"{ns(time + EDGE)} {new:g}"]
            level = new
    return " ".join(text)


def head(title, setup):
    return f"""* {title}, written by aubsize.benches.settle
.include {setup.header}
.include {setup.netlist}
.param common={setup.common:g}    $ V, input common mode
.param high={setup.vdd:g}    $ V, a control or bit high
.param boost={setup.vdd:g}    $ V, gate of each sampling switch above its input while tracking
.param load={setup.load * 1e15:.3f}f    $ F, comparator, switch and route on each T
.param gap={GAP * 1e9:g}n    $ s, X reset, sampling switch and TRACK open in turn
.param edge={EDGE * 1e9:g}n    $ s
vdd vdd 0 {setup.vdd:g}
vss vss 0 0
"""


def sides(setup, bit_net):
    """The sampling switches, the loads and both sides, with the net of each bit of a side."""
    lines = []
    for side in SIDES:
        lines += [f"xswitch_{side} t_{side} gate_{side} in_{side} vss sg13_lv_nmos w={SWITCH_W_UM:g}u "
                  f"l={SWITCH_L_UM:g}u",
                  f"cload_{side} t_{side} vss {{load}}"]
    for side in SIDES:
        nets = " ".join(bit_net(side, bit) for bit in range(setup.top_bit, -1, -1))
        lines.append(f"x{side} t_{side} in_{side} track reset {nets} vdd vss cdac_{side}")
    return "\n".join(lines) + "\n"


def control(stop, step, tolerances, table, columns):
    """A transient on one thread, since ngspice takes every core it may run on, and a table of
    the columns written to 16 digits. KLU solves the extracted sides in a quarter to a half of
    the time of the default solver, with the same figures at ss_m40."""
    return f""".options {tolerances}
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save {' '.join(columns)}
tran {step * 1e9:g}n {ns(stop)} 0 {step * 1e9:g}n
wrdata {table} {' '.join(columns)}
.endc
.end
"""


SETTLE_COLUMNS = ["v(track)", "v(t_p)", "v(t_n)"]
CHARGE_COLUMNS = ["v(track)", "v(t_p)", "v(t_n)", "i(vdd)"]


def settle_deck(setup, tolerances=TOLERANCES):
    """A sample held at the fall of TRACK, then each step in a window of its own."""
    steps = setup.steps()
    moves = {}
    for k, step in enumerate(steps):
        for bit in step.bits:
            moves.setdefault(bit, []).append((f"{{hold+{k}*window}}", step.away))

    def level(side, bit, away):
        return "{high}" if preset(setup.cdac, side, bit) != away else "0"

    def bit_net(side, bit):
        if bit in moves:
            return f"b{bit}_{side}"
        return "vdd" if preset(setup.cdac, side, bit) else "vss"

    lines = [f".param level={setup.level:.6f}    $ V, VIP - VIN of the held sample",
             f".param reset={ns(START)}    $ s, RESET falls",
             f".param hold={ns(setup.hold)}    $ s, TRACK falls",
             f".param window={WINDOW * 1e9:g}n    $ s, each step",
             "vin_p in_p 0 {common+level/2}",
             "vin_n in_n 0 {common-level/2}",
             "vreset reset 0 pwl(0 {high} {reset} {high} {reset+edge} 0)",
             "vgate_p gate_p 0 pwl(0 {common+level/2+boost} {reset+gap} {common+level/2+boost} {reset+gap+edge} 0)",
             "vgate_n gate_n 0 pwl(0 {common-level/2+boost} {reset+gap} {common-level/2+boost} {reset+gap+edge} 0)",
             "vtrack track 0 pwl(0 {high} {hold} {high} {hold+edge} 0)"]
    for bit, changes in sorted(moves.items(), reverse=True):
        for side in SIDES:
            before = level(side, bit, False)
            points = ["0", before]
            for time, away in changes:
                after = level(side, bit, away)
                points += [time, before, time.replace("}", "+edge}"), after]
                before = after
            lines.append(f"vb{bit}_{side} b{bit}_{side} 0 pwl({' '.join(points)})")
    stop = setup.hold + len(steps) * WINDOW
    return (head("settling of both CDAC sides after a held sample", setup) + "\n".join(lines) + "\n"
            + sides(setup, bit_net) + control(stop, STEP_PRINT, tolerances, "settle.txt", SETTLE_COLUMNS))


def charge_deck(setup, tolerances=CHARGE_TOLERANCES):
    """Whole conversions at each input of setup.inputs, the bits of each from an ideal SAR loop,
    then the tracking of one more, so that each conversion ends with the return to the presets."""
    count = len(setup.inputs)
    if count != len(setup.codes) or count == 0:
        raise MeasurementError(f"{count} inputs for {len(setup.codes)} codes")
    states = [registers(setup.cdac, code) for code in setup.codes]
    lines = [f".param period={ns(setup.period)}    $ s, one conversion",
             f".param track={ns(setup.track)}    $ s, TRACK high",
             f".param start={ns(START)}    $ s, first rise of TRACK"]
    lines += [f".param input_{k}={level:.7f}    $ V, VIP - VIN of conversion {k}, the centre of code {code}"
              for k, (level, code) in enumerate(zip(setup.inputs, setup.codes))]

    # CONTROLS
    # Each input moves halfway through the bit cycles of the conversion before it.
    for side, sign in (("p", "+"), ("n", "-")):
        def held(k, extra=""):
            return f"{{common{sign}input_{k}/2{extra}}}"

        points = ["0", held(0)]
        gate = ["0", held(0, "+boost")]
        for k in range(count):
            sampled = f"start+{k}*period+track-gap"
            gate += [f"{{{sampled}}}", held(k, "+boost"), f"{{{sampled}+edge}}", "0"]
            rise = f"start+{k + 1}*period"
            after = min(k + 1, count - 1)
            gate += [f"{{{rise}}}", "0", f"{{{rise}+edge}}", held(after, "+boost")]
            if k + 1 < count:
                move = f"start+{k}*period+(period+track)/2"
                points += [f"{{{move}}}", held(k), f"{{{move}+edge}}", held(k + 1)]
        last = f"start+{count}*period+track-gap"
        gate += [f"{{{last}}}", held(count - 1, "+boost"), f"{{{last}+edge}}", "0"]
        lines += [f"vin_{side} in_{side} 0 pwl({' '.join(points)})",
                  f"vgate_{side} gate_{side} 0 pwl({' '.join(gate)})"]
    lines += ["vtrack track 0 pulse(0 {high} {start} {edge} {edge} {track-edge} {period})",
              "vreset reset 0 pulse(0 {high} {start} {edge} {edge} {track-2*gap-edge} {period})"]

    # BITS
    # Each bit returns to its preset as TRACK rises, and moves after each decision.
    for bit in range(setup.top_bit, -1, -1):
        for side in SIDES:
            rest = preset(setup.cdac, side, bit)
            points = [(0.0, rest)]
            for k, values in enumerate(states):
                points += [(setup.decided(k, j), bit_high(setup.cdac, side, bit, value))
                           for j, value in enumerate(values[1:])]
                points.append((START + (k + 1) * setup.period, rest))
            lines.append(f"vb{bit}_{side} b{bit}_{side} 0 "
                         f"pwl({pwl([(time, setup.vdd if high else 0) for time, high in points])})")
    stop = setup.sampled(count) + GAP
    return (head(f"{count} conversions of both CDAC sides, bits from an ideal SAR loop", setup)
            + "\n".join(lines) + "\n" + sides(setup, lambda side, bit: f"b{bit}_{side}")
            + control(stop, CHARGE_PRINT, tolerances, "charge.txt", CHARGE_COLUMNS))


# SETTLING
def settle_time(time, value, start, stop, band):
    """Time from start until value stays within band of its value at stop. The value must move
    less than TAIL_FRACTION of the band over the last TAIL of the window, else it is no final
    value."""
    if not time[0] <= start < stop - TAIL or stop > time[-1]:
        raise MeasurementError(f"the window {start:g} to {stop:g} s lies outside the simulated time")
    final = value_at(time, value, stop)
    drift = abs(final - value_at(time, value, stop - TAIL))
    if drift > TAIL_FRACTION * band:
        raise MeasurementError(f"T still moves {drift * 1e6:.1f} uV over the last {TAIL * 1e9:g} ns before "
                               f"{stop * 1e9:.1f} ns, more than {TAIL_FRACTION:g} of the {band * 1e6:.1f} uV band")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value) - final
    out = np.nonzero(np.abs(v) > band)[0]
    if out.size == 0:
        return 0.0
    k = out[-1]
    level = band if v[k] > 0 else -band
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]) - start)


def weight(cdac, bit):
    """Units that a bit moves on T, those behind the bridge at their share of one unit."""
    if bit >= cdac.lsb_bits:
        return cdac.units(bit)
    return cdac.units(bit) / 2 ** cdac.lsb_bits


def gain(setup):
    """T's move over the input's, (C_DAC - C_range + C_T) / (C_DAC + C_T)."""
    units = 2 ** setup.cdac.msb_bits
    return (units - len(circuit.range_bits(setup.cdac)) + setup.top_units) / (units + setup.top_units)


def expected_move(setup, step, side):
    """T's move in a step by a charge count on the nominal units."""
    total = 2 ** setup.cdac.msb_bits + setup.top_units
    rail = {True: setup.vdd, False: 0.0}
    if step.name == "range":
        held = setup.common + (setup.level if side == "p" else -setup.level) / 2
        return sum(rail[preset(setup.cdac, side, bit)] - held for bit in circuit.range_bits(setup.cdac)) / total
    move = 0.0
    for bit in step.bits:
        before = preset(setup.cdac, side, bit) == step.away
        move += (rail[not before] - rail[before]) * weight(setup.cdac, bit)
    return move / total


def band(setup):
    """Each side's half of SETTLE_LSB at the input, referred to T."""
    return SETTLE_LSB * setup.lsb * gain(setup) / 2


def step_settling(setup, data):
    """Settling time of each step on each side, by step name and side."""
    times = {}
    for k, step in enumerate(setup.steps()):
        start, stop = setup.step_time(k), setup.hold + (k + 1) * WINDOW
        for side in SIDES:
            value = data[f"v(t_{side})"]
            moved = value_at(data["time"], value, stop) - value_at(data["time"], value, start - EDGE)
            expected = expected_move(setup, step, side)
            if not MOVE_BAND[0] <= moved / expected <= MOVE_BAND[1]:
                raise MeasurementError(f"{step.name} moved T_{side.upper()} by {moved * 1e3:.2f} mV, where a charge "
                                       f"count gives {expected * 1e3:.2f} mV")
            times[step.name, side] = settle_time(data["time"], value, start, stop, band(setup))
    return times


def worst(times):
    """The longest settling time with its step and side."""
    (name, side), time = max(times.items(), key=lambda item: item[1])
    return time, name, side


# CHARGE
def conversion_charges(setup, data):
    """Charge drawn from VDD by both sides over each conversion, from its sampling edge to the
    next, which holds the return to the presets."""
    time = data["time"]
    return [-integral(time, data["i(vdd)"], setup.sampled(k), setup.sampled(k + 1)) for k in range(len(setup.codes))]


def residues(setup, data):
    """T_P - T_N at the end of the bit cycles of each conversion, in LSB at the input. An ideal
    SAR loop on an input at the centre of its code leaves about half an LSB."""
    found = []
    for k, code in enumerate(setup.codes):
        at = START + (k + 1) * setup.period - RESIDUE_LEAD
        if value_at(data["time"], data["v(track)"], at) > setup.vdd / 10:
            raise MeasurementError(f"TRACK is not low at {at:g} s, where the residue of code {code} is read")
        difference = value_at(data["time"], data["v(t_p)"] - data["v(t_n)"], at)
        found.append(difference / (setup.lsb * gain(setup)))
    far = [(code, residue) for code, residue in zip(setup.codes, found) if abs(residue) > RESIDUE_LSB]
    if far:
        code, residue = far[0]
        raise MeasurementError(f"the conversion of code {code} leaves {residue:+.2f} LSB on T, so its bits do not "
                               "convert its input")
    return found


# CAPACITANCES
def design_inputs(choices):
    """The [cdac] inputs of the design choices: C_X, C_TX, the CDAC's own parasitic on T, and the
    comparator by process, the switch and the route on T, in fF."""
    try:
        return sizing.goal(choices)
    except sizing.CdacError as error:
        raise MeasurementError(str(error)) from None


def load_ff(inputs, process):
    """The comparator, switch and route on each T at a process corner."""
    try:
        return inputs.top_node_ff(process) - inputs.top_ff
    except KeyError:
        raise MeasurementError(f"the design inputs give no comparator at process {process}") from None


@dataclass(frozen=True)
class Corner:
    """The drawn capacitors at a corner's MIM corner, in fF."""
    unit_ff: float
    bridge_ff: float


def mim_corner(corner, values=None):
    """The kit's MIM values and the area factor of a corner's MIM corner."""
    try:
        values = values or capacitor.kit_values()
        return values, capacitor.area_factor(corner, values)
    except capacitor.CapacitorError as error:
        raise MeasurementError(str(error)) from None


def drawn_at(cdac, corner, values=None):
    values, factor = mim_corner(corner, values)
    return Corner(capacitor.unit_capacitance_ff(cdac.unit_side_um, values, factor),
                  capacitor.unit_capacitance_ff(cdac.bridge_side_um, values, factor))


def extracted_parasitics(netlist, folder):
    """C_X, C_TX and the CDAC's own parasitic on T of each side, by side, each side read from its
    copy in folder."""
    try:
        return {side: sizing.parasitics(side_netlist(netlist, cell, folder), cell) for side, cell in zip(SIDES, CELLS)}
    except sizing.CdacError as error:
        raise MeasurementError(str(error)) from None


def full_scale(cdac, drawn, parasitics, load, vdd):
    """The nominal differential full scale, the mean of the spans of the two sides."""
    units = 2 ** cdac.msb_bits
    ranged = len(circuit.range_bits(cdac))
    try:
        return sum(sizing.full_scale_vpp(vdd, units * drawn.unit_ff, ranged * drawn.unit_ff,
                                         parasitics[side].top_ff + load) for side in SIDES) / len(SIDES)
    except sizing.CdacError as error:
        raise MeasurementError(str(error)) from None


def bridge_drift(cdac, drawn, parasitics, inputs):
    """DNL at the carries into the MSB array that each side's extracted C_X and C_TX give with
    the drawn bridge, less that of the design inputs, by side."""
    lsb_units = 2 ** cdac.lsb_bits
    try:
        sized = sizing.boundary_dnl_lsb(drawn.unit_ff, drawn.bridge_ff, inputs.x_ff, inputs.tx_ff, lsb_units)
        return {side: sizing.boundary_dnl_lsb(drawn.unit_ff, drawn.bridge_ff, found.x_ff, found.tx_ff, lsb_units) - sized
                for side, found in parasitics.items()}
    except sizing.CdacError as error:
        raise MeasurementError(str(error)) from None


# DRIVER RESISTANCE
@dataclass(frozen=True)
class DriverPath:
    side: str
    plate: str
    rail: str
    devices: tuple
    middle: tuple


def driver_paths(devices, side, plates):
    """Each plate's path to each rail: the devices of the rail's kind from the plate to the rail,
    straight or through one middle net, as the output and three-state stages are drawn."""
    models = {"VSS": MODELS["n"], "VDD": MODELS["p"]}
    paths = []
    for plate in plates:
        for rail, model in models.items():
            own = [d for d in devices if d.model == model]

            def channel(device):
                return {extracted.net(device.drain), extracted.net(device.source)}

            straight = [d for d in own if channel(d) == {plate, rail}]
            middles = sorted({next(iter(channel(d) - {plate})) for d in own
                              if plate in channel(d) and len(channel(d)) == 2 and rail not in channel(d)})
            middles = [m for m in middles if any(channel(d) == {m, rail} for d in own)]
            stacked = [d for d in own if channel(d) in [{plate, m} for m in middles] + [{m, rail} for m in middles]]
            if not straight and not stacked:
                raise MeasurementError(f"cdac_{side} has no path from {plate} to {rail}")
            paths.append(DriverPath(side, plate, rail, tuple(straight + stacked), tuple(middles)))
    return paths


# WIRING RESISTANCE
def wiring(path):
    """Resistors and capacitor units of one side's copy: every R element as (node, node, ohm),
    and the bottom-plate node of every cap_cmim by its net."""
    resistors, units = [], {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in "rR":
            try:
                ohm = float(fields[3])
            except (IndexError, ValueError):
                raise MeasurementError(f"{path}:{number}: a resistor with no value in ohm") from None
            if not ohm >= 0:
                raise MeasurementError(f"{path}:{number}: a resistance of {ohm} ohm")
            resistors.append((fields[1], fields[2], ohm))
        elif fields[0][0] in "xX" and "cap_cmim" in fields:
            units.setdefault(extracted.net(fields[2]), []).append(fields[2])
    return resistors, units


def transfer(resistors, roots, targets):
    """Transfer resistances between targets, with every root node tied to ground. A target that
    no resistor joins to the roots fails."""
    ground = "\0ground"
    tied = {node: ground for node in roots}
    edges = [(tied.get(a, a), tied.get(b, b), ohm) for a, b, ohm in resistors]
    reached, frontier = {ground}, [ground]
    while frontier:
        node = frontier.pop()
        for a, b, _ in edges:
            for here, there in ((a, b), (b, a)):
                if here == node and there not in reached:
                    reached.add(there)
                    frontier.append(there)
    lost = [target for target in targets if tied.get(target, target) not in reached]
    if lost:
        raise MeasurementError(f"no wire joins {lost[0]} to {sorted(roots)[0]}")
    nodes = sorted(reached - {ground})
    index = {node: k for k, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in edges:
        if a not in reached or a == b:
            continue
        conductance = 1 / max(ohm, 1e-6)
        for here, there in ((a, b), (b, a)):
            if here != ground:
                matrix[index[here], index[here]] += conductance
                if there != ground:
                    matrix[index[here], index[there]] -= conductance
    picked = [index.get(tied.get(target, target)) for target in targets]
    inverse = np.linalg.inv(matrix) if nodes else np.zeros((0, 0))
    return np.array([[0.0 if i is None or j is None else inverse[i, j] for j in picked] for i in picked])


def path_wiring(resistors, units, path):
    """Wiring of a driver path: on the plate, the transfer resistance from the path's devices
    averaged over every pair of the plate's units, which weighs each unit's wire by the charge it
    carries; on the rail, the resistance from the devices to the port."""
    def pieces(net):
        return {node for device in path.devices for node in (device.drain, device.source)
                if extracted.net(node) == net}

    plate = pieces(path.plate)
    if path.plate not in units:
        raise MeasurementError(f"cdac_{path.side} has no unit on {path.plate}")
    on_plate = float(np.mean(transfer(resistors, plate, units[path.plate])))
    on_rail = float(transfer(resistors, pieces(path.rail), [path.rail])[0, 0])
    return on_plate + on_rail


RAIL_NODES = {"VDD": "vdd", "VSS": "vss"}


def ron_deck(setup, paths):
    """Each path alone, its gates at full drive, its plate DROP from its rail."""
    lines = [f".param drop={DROP * 1e3:g}m    $ V, each plate from its rail"]
    for k, path in enumerate(paths):
        lines.append(f"* cdac_{path.side} {path.plate} to {path.rail}")
        level = "{drop}" if path.rail == "VSS" else f"{{{setup.vdd:g}-drop}}"
        lines.append(f"vron{k} plate{k} 0 {level}")
        for j, device in enumerate(path.devices):
            nodes = []
            for terminal, node in zip("dgsb", device.nodes):
                name = extracted.net(node)
                if terminal == "g":
                    nodes.append("vdd" if device.model == MODELS["n"] else "vss")
                elif terminal != "b" and name == path.plate:
                    nodes.append(f"plate{k}")
                elif terminal != "b" and name in path.middle:
                    nodes.append(f"middle{k}_{path.middle.index(name)}")
                elif name in RAIL_NODES:
                    nodes.append(RAIL_NODES[name])
                else:
                    raise MeasurementError(f"{device.name} of cdac_{path.side} has {name} on its {terminal}, "
                                           f"off its path from {path.plate} to {path.rail}")
            lines.append(device.card(f"x{k}_{j}", nodes))
    currents = " ".join(f"i(vron{k})" for k in range(len(paths)))
    return f"""* on-resistance of every driver path of both CDAC sides, written by aubsize.benches.settle
.include {setup.header}
vdd vdd 0 {setup.vdd:g}
vss vss 0 0
""" + "\n".join(lines) + f"""
.control
set num_threads=1
op
print {currents}
.endc
.end
"""


def resistances(output, paths):
    """Resistance of each path in ohm from the currents ngspice printed, by (side, plate, rail)."""
    found = {}
    for k, path in enumerate(paths):
        match = re.search(rf"^\s*i\(vron{k}\)\s*=\s*(\S+)", output, re.M | re.I)
        if not match:
            raise MeasurementError(f"ngspice printed no current of the path from {path.plate} to {path.rail}")
        try:
            current = abs(float(match.group(1)))
        except ValueError:
            raise MeasurementError(f"ngspice printed {match.group(1)!r} for the path from {path.plate}") from None
        if not current > 0:
            raise MeasurementError(f"the path of cdac_{path.side} from {path.plate} to {path.rail} carries no current")
        found[path.side, path.plate, path.rail] = DROP / current
    return found


# HAND CALCULATION
def range_step(setup, side):
    """The range units from the held input to their presets, as the settle deck steps them."""
    rails = sizing.register_plates(setup.cdac, side, sizing.preset(setup.cdac))
    held = setup.common + (setup.level if side == "p" else -setup.level) / 2
    moved = {circuit.range_plate(bit): (setup.vdd if rails[circuit.range_plate(bit)] == "VDD" else 0.0) - held
             for bit in circuit.range_bits(setup.cdac)}
    return sizing.Step("range", moved, rails)


CAPACITANCE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)F?", re.I)
SCALES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MICRONS = re.compile(r"^([wl])=([-+.\deE]+)u$", re.I)


def extracted_network(path, plates, factor, values, load):
    """Network of one side's copy at a corner: every cap_cmim at the corner's area factor and
    every extracted capacitor, each between nets, with the load on T. Nets other than T, X, the
    bottom plates and the rails are driven, so they count as VSS."""
    kept = set(plates) | {"T", "X", "VDD", "VSS"}
    parts = [("T", "VSS", load)]
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0][0] not in "xXcC":
            continue
        if fields[0][0] in "xX" and "cap_cmim" not in fields:
            continue
        first, second = (extracted.net(node) if extracted.net(node) in kept else "VSS" for node in fields[1:3])
        if fields[0][0] in "cC":
            match = CAPACITANCE.fullmatch(fields[3]) if len(fields) > 3 else None
            if not match:
                raise MeasurementError(f"{path}:{number}: a capacitor with no value")
            value = float(match.group(1)) * SCALES[match.group(2).lower()] * 1e15
        else:
            sizes = dict(m.groups() for m in (MICRONS.match(field) for field in fields) if m)
            if set(sizes) != {"w", "l"} or sizes["w"] != sizes["l"]:
                raise MeasurementError(f"{path}:{number}: a cap_cmim that is not square")
            value = capacitor.unit_capacitance_ff(float(sizes["w"]), values, factor)
        if value < 0:
            raise MeasurementError(f"{path}:{number}: a negative capacitance")
        if first != second:
            parts.append((first, second, value))
    try:
        return sizing.network_of(parts)
    except sizing.CdacError as error:
        raise MeasurementError(f"{path}: {error}") from None


def rc_settling(setup, networks, ohms):
    """Settling time in s of each step of each side on its network, with the driver paths that
    the bench measured, by (step, side). The range step starts from the held sample and the
    others are those of sizing.steps."""
    times = {}
    for side in SIDES:
        net = networks[side]
        try:
            tolerance = SETTLE_LSB * sizing.top_lsb_v(net, setup.cdac, setup.vdd)
            for step in [range_step(setup, side)] + [s for s in sizing.steps(setup.cdac, side, setup.vdd)
                                                     if not s.name.startswith("range")]:
                resistance = {plate: ohms[side, plate, rail] for plate, rail in step.rails.items()}
                times[step.name, side] = sizing.settle_ns(net, resistance, step.step_v, tolerance) * 1e-9
        except sizing.CdacError as error:
            raise MeasurementError(f"the RC network of cdac_{side}: {error}") from None
    return times


# BENCH
def corner_row(name):
    for row in design.limits()["corner"]:
        if row["name"] == name:
            return row
    raise MeasurementError(f"the specification has no corner {name}")


def bench_setup(folder, header, netlist, corner, vdd, parasitics, cdac=None):
    """The bench at a corner of the specification, with the extracted parasitics of both sides."""
    cdac = cdac or circuit.drawn_cdac()
    choices = design.choices()
    clock = choices["clock"]
    common = choices["converter"]["common_mode_v"]
    load = load_ff(design_inputs(choices), corner["process"])
    drawn = drawn_at(cdac, corner)
    span = full_scale(cdac, drawn, parasitics, load, vdd)
    top = sum(parasitics[side].top_ff for side in SIDES) / len(SIDES) + load
    levels = []
    for code in CODES:
        positive, negative = sizing.code_input_v(code, cdac.bits, span, common)
        levels.append(positive - negative)
    # The sample sits at the negative peak of the test tone, where the range-unit step is largest
    # and T stays between the rails through the step of the top bit.
    level = -span / 2 * 10 ** (choices["test_signal"]["amplitude_dbfs"] / 20)
    return Setup(Path(folder), Path(header), Path(netlist), corner["name"], vdd, cdac, common, level,
                 load * 1e-15, span / 2 ** cdac.bits, top / drawn.unit_ff, 1e-6 / clock["frequency_mhz"],
                 clock["cycles_per_conversion"], clock["tracking_cycles"], clock["shortest_high"], CODES, tuple(levels))


def setup_from():
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise MeasurementError("SIGNOFF_CORNER is not set")
    netlist = signoff_file("SIGNOFF_NETLIST")
    folder = run_folder().resolve()
    return bench_setup(folder, signoff_file("SIGNOFF_HEADER"), netlist, corner_row(name), supply(),
                       extracted_parasitics(netlist, folder / SIDES_FOLDER))


def charge_count(setup, networks):
    """Charge in C that both sides draw over each conversion of the deck, by a count on the
    network of each side with the register of registers()."""
    counted = []
    for code, level in zip(setup.codes, setup.inputs):
        total = 0.0
        for side, sign in zip(SIDES, (1, -1)):
            try:
                total += sizing.conversion_charge(networks[side], setup.cdac, side, registers(setup.cdac, code)[-1],
                                                  setup.vdd, setup.common + sign * level / 2).drawn_c
            except sizing.CdacError as error:
                raise MeasurementError(f"the charge count of cdac_{side}: {error}") from None
        counted.append(total)
    return counted


def measure(tolerances=None):
    setup = setup_from()
    ports_of(setup.netlist, setup.cdac)
    parasitics = extracted_parasitics(setup.netlist, setup.folder / SIDES_FOLDER)
    corner = corner_row(setup.corner)
    inputs = design_inputs(design.choices())
    drawn = drawn_at(setup.cdac, corner)

    # Each table is removed once its figures are out. A table whose reading fails stays for
    # inspection, and run.sp writes it again.

    # STEPS
    folder = setup.folder / "settle"
    simulate(settle_deck(setup, tolerances or TOLERANCES), folder)
    times = step_settling(setup, read_table(folder / "settle.txt", ["time"] + SETTLE_COLUMNS))
    (folder / "settle.txt").unlink()

    # CONVERSIONS
    folder = setup.folder / "charge"
    simulate(charge_deck(setup, tolerances or CHARGE_TOLERANCES), folder)
    data = read_table(folder / "charge.txt", ["time"] + CHARGE_COLUMNS)
    charges = conversion_charges(setup, data)
    left = residues(setup, data)
    (folder / "charge.txt").unlink()

    # DRIVERS
    folder = setup.folder / "ron"
    paths, wires = [], {}
    for side, cell in zip(SIDES, CELLS):
        copy = setup.folder / SIDES_FOLDER / f"{cell}.spice"
        plates = sorted(set(sizing.register_plates(setup.cdac, side, sizing.preset(setup.cdac))))
        found = driver_paths(extracted.read(copy), side, plates)
        resistors, units = wiring(copy)
        wires.update({(side, path.plate, path.rail): path_wiring(resistors, units, path) for path in found})
        paths += found
    devices = resistances(simulate(ron_deck(setup, paths), folder), paths)
    ohms = {key: value + wires[key] for key, value in devices.items()}

    # RC MODEL
    values, factor = mim_corner(corner)
    networks = {side: extracted_network(setup.folder / SIDES_FOLDER / f"{cell}.spice",
                                        sizing.register_plates(setup.cdac, side, sizing.preset(setup.cdac)),
                                        factor, values, setup.load * 1e15)
                for side, cell in zip(SIDES, CELLS)}
    hand = rc_settling(setup, networks, ohms)

    slowest, name, side = worst(times)
    top = f"bit{setup.top_bit}"
    drift = bridge_drift(setup.cdac, drawn, parasitics, inputs)
    print(f"dac_settle_ns at {setup.corner}: {name} on cdac_{side}, band {band(setup) * 1e6:.1f} uV on each T")
    for (step, where), time in sorted(times.items()):
        print(f"settled {step} cdac_{where} at {setup.corner}: ngspice {time * 1e9:.2f} ns, RC model "
              f"{hand[step, where] * 1e9:.2f} ns")
    print(f"residues at {setup.corner}: " + ", ".join(f"code {code} {value:+.3f} LSB"
                                                      for code, value in zip(setup.codes, left)))
    print(f"driver paths at {setup.corner}, devices and wiring: "
          + ", ".join(f"cdac_{s} {plate} to {rail} {value:.0f} and {wires[s, plate, rail]:.0f} ohm"
                      for (s, plate, rail), value in sorted(devices.items())))
    figures = {"dac_settle_ns": slowest * 1e9}
    for step in setup.steps():
        figures[f"settle_{step.name}_ns"] = max(times[step.name, s] for s in SIDES) * 1e9
    figures["msb_settle_ns"] = max(time for (step, _), time in times.items() if step.startswith(top)) * 1e9
    figures["msb_rc_ns"] = max(time for (step, _), time in hand.items() if step.startswith(top)) * 1e9
    for side in SIDES:
        figures[f"x_{side}_ff"] = parasitics[side].x_ff
        figures[f"tx_{side}_ff"] = parasitics[side].tx_ff
        figures[f"top_{side}_ff"] = parasitics[side].top_ff
    figures["full_scale_nominal_vpp"] = setup.lsb * 2 ** setup.cdac.bits
    figures["lsb_uv"] = setup.lsb * 1e6
    figures["bridge_drift_lsb"] = max(abs(value) for value in drift.values())
    for side in SIDES:
        figures[f"bridge_drift_{side}_lsb"] = drift[side]
    figures["cdac_ua"] = sum(charges) / len(charges) / setup.period * 1e6
    for code, charge in zip(setup.codes, charges):
        figures[f"cdac_{code}_ua"] = charge / setup.period * 1e6
    counted = charge_count(setup, networks)
    print(f"switching charge at {setup.corner}, ngspice and count: "
          + ", ".join(f"code {code} {charge * 1e12:.3f} and {count * 1e12:.3f} pC"
                      for code, charge, count in zip(setup.codes, charges, counted)))
    figures["cdac_count_ua"] = sum(counted) / len(counted) / setup.period * 1e6
    return figures


# TEST CASES
CASE_NETLIST = Path("tests") / "cases" / "extracted_cdac_sides.spice"
GENERATED_BY = ("* generated by python -m aubsize.benches.settle --cases, from design/sar_adc.toml, design/sizes.json, "
                "the first corner of the specification and {netlist}; rerun it after a deliberate change of a deck, "
                "never edit by hand\n")


def case_decks(netlist=CASE_NETLIST):
    """Each deck of the bench at the first corner of the specification, with the parasitics and
    driver paths of netlist and the header and cells in the folder of the deck."""
    path = design.ROOT / netlist
    corner = design.limits()["corner"][0]
    paths = []
    with tempfile.TemporaryDirectory() as folder:
        setup = bench_setup(Path("."), Path("header.spice"), Path("cells.spice"), corner, corner["vdd"],
                            extracted_parasitics(path, folder))
        for side, cell in zip(SIDES, CELLS):
            plates = sorted(set(sizing.register_plates(setup.cdac, side, sizing.preset(setup.cdac))))
            paths += driver_paths(extracted.read(Path(folder) / f"{cell}.spice"), side, plates)
    return {"step": settle_deck(setup), "charge": charge_deck(setup), "ron": ron_deck(setup, paths)}


def cases(netlist=CASE_NETLIST):
    """The text of the test case of each deck, by its file name."""
    generated = GENERATED_BY.format(netlist=Path(netlist).as_posix())
    return {f"settle_{name}.sp": generated + deck for name, deck in case_decks(netlist).items()}


def main(arguments=None):
    command_main("python -m aubsize.benches.settle", measure, cases, design.ROOT / CASE_NETLIST.parent,
                 f"ngspice options of both transients, to check the bench's own ({TOLERANCES!r} for the steps and "
                 f"{CHARGE_TOLERANCES!r} for the conversions) against tighter ones such as {TIGHT_TOLERANCES!r}",
                 arguments=arguments)


if __name__ == "__main__":
    main()
