import math
import os
import re
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import design
from ..circuits import comparator as circuit
from .. import spice
from . import (MeasurementError, crossing, extracted, main_guard, read_table, run_folder, sampled_units, scurve, sources,
               supply, value_at)
from . import offset
from .decision import EDGE_NS, timing

# NOISE SOURCES
WHITE_HZ = 1e9
STEP_GRID = 1e-12
# The window ends at this many times the decision time at the design overdrive. Noise after
# that hardly moves a decision: against a window of 2.5 times, paired runs of 400 decisions with
# the same samples changed none at tt_27 and ss_m40 and one at ff_m40.
WINDOW_RATIO = 0.8
# The integration time holds this many noise steps, so that the straight lines between the
# samples keep the noise that the integrator sees. A longer step at the slower corners costs
# fewer ngspice steps, since ngspice cuts its step at every sample.
LEAST_STEPS = 8
FLICKER_SWEEP = (1e3, 1e10)

# The longest time step, which ngspice takes through the reset and the idle part of the period.
RESET_STEP_NS = 5
# After the noise window ngspice doubled its step while a slow decision regenerated, and with
# steps of 0.34 ns it stopped on a time step too small at the VALID gate (ss_m40, tt_27). The
# decks therefore hold corners of a flat source this far apart until this many decision times,
# past the slowest decision seen, 1.95 times. Corners 1 ns apart still let one deck stop.
GUARD_SPACING = 0.5e-9
GUARD_RATIO = 2.5

# COUNTS
# A ladder about the noiseless trip point at multiples of a first guess of sigma, a wide and
# three short S-curves at multiples of the sigma fitted so far, then the S-curve, 320 decisions
# in all. On 800 simulated Gaussian comparators of 0.05 to 0.2 LSB the S-curve failed to
# bracket once, and the spread of sigma exceeded 10 % three times.
SIGMA_GUESS_LSB = 0.1
LADDER_SIGMAS = (0.5, 1, 2, 4)
WIDE_SIGMAS = (1, 2)
SHORT_SIGMAS = (1.5,)
SHORT_CURVES = 3
SEARCH_DECISIONS = 24
SCURVE_SIGMAS = 1.3
SCURVE_DECISIONS = 200
# Spread of the prior on memory over sigma in the fit of the ladder, whose decisions often
# separate without scatter.
SEARCH_LEAN = 3.0
SIGMA_FLOOR_LSB = 0.02
RUN_DECISIONS = 50
KICKBACK_DECISIONS = 8

# TIMING
START = 10e-9
# The inputs move this long before a rising edge, while the comparator is held in reset.
INPUT_LEAD = 15e-9
INPUT_RAMP = 1e-9


@dataclass(frozen=True)
class Context:
    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    period: float
    high: float
    rng: np.random.Generator


@dataclass(frozen=True)
class Profile:
    """The noiseless decision at zero input whose operating points the noise sources follow,
    and the slower of two noiseless decisions at the design overdrive."""
    time: np.ndarray
    voltages: dict
    edge: float
    reference: float
    integration: float

    def at(self, node, offsets):
        return np.interp(self.edge + np.asarray(offsets), self.time, self.voltages[node.lower()])

    @property
    def step(self):
        """The longest noise step on the grid of which LEAST_STEPS fit in the integration."""
        return STEP_GRID * math.floor(round(self.integration / LEAST_STEPS / STEP_GRID, 6))

    @property
    def window(self):
        """Offsets from the start of the rising edge at which the noise is sampled."""
        points = math.ceil(round(WINDOW_RATIO * self.reference / self.step, 6)) + 1
        return self.step * np.arange(points)


def signoff_file(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    path = Path(value)
    if not path.is_file():
        raise MeasurementError(f"{name} names {path}, which is missing")
    return path.resolve()


def context():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasurementError("SIGNOFF_CORNER is not set")
    seed = zlib.crc32(f"{os.environ.get('SIGNOFF_SEED', '')}:{corner}".encode())
    period, high = timing()
    return Context(run_folder().resolve(), signoff_file("SIGNOFF_HEADER"), signoff_file("SIGNOFF_NETLIST"), corner,
                   supply(), period * 1e-9, high * 1e-9, np.random.default_rng(seed))


def simulate(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        return spice.run(deck, folder)
    except spice.SpiceError as error:
        raise MeasurementError(f"{folder.name}: {error}") from None


def head(title, setup, netlist):
    """The start of a deck of the comparator with its supply and clock.

    The decks hold the truncation error seven times tighter than ngspice's default (trtol).
    With the default and steps of up to 1 ns through the reset, the extracted comparator
    repeated its last decision at inputs of up to 1.4 mV at ss_m40, and the kickback deck
    stopped on a time step too small at ff_m40. Gear's method mended both, but it held the latch
    at its balance point through a whole CLK high phase at ff_m40.

    The decks solve with KLU, which halves the time of a decision deck. KLU found the matrix
    singular at the internal noise nodes of the device models and once stopped on a time step
    too small at ff_85, so a 1 Tohm shunt on every node keeps the matrix regular.
    """
    return f"""* {title}, written by aubsize.benches.noise
.include {setup.header}
.include {netlist}
.param period={setup.period * 1e9:.4f}n high={setup.high * 1e9:.4f}n edge={EDGE_NS}n start={START * 1e9:.4f}n
vdd vdd 0 {setup.vdd}
vss vss 0 0
vclk clk 0 pulse(0 {setup.vdd} {{start}} {{edge}} {{edge}} {{high-edge}} {{period}})
xdut inp inn clk outp outn valid vdd vss comparator
.option trtol=1 klu rshunt=1e12
"""


def control(table, columns):
    """The control block of a transient, on one thread, since ngspice takes every core it may
    run on and ignores OMP_NUM_THREADS. Times are written to 16 digits, since at 9 digits two
    steps 4 fs apart after a noise breakpoint printed as the same time."""
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata {table} {' '.join(columns)}
.endc
.end
"""


def inputs(levels, edges, common):
    """PWL sources of INP and INN holding each differential level from the reset before its edge."""
    points = {+1: [f"0 {common + levels[0] / 2:.7f}"], -1: [f"0 {common - levels[0] / 2:.7f}"]}
    for before, level, edge in zip(levels, levels[1:], edges[1:]):
        if level == before:
            continue
        move = edge - INPUT_LEAD
        for sign in (+1, -1):
            points[sign] += [f"{move * 1e9:.4f}n {common + sign * before / 2:.7f}",
                             f"{(move + INPUT_RAMP) * 1e9:.4f}n {common + sign * level / 2:.7f}"]
    return [f"vinp inp 0 pwl({' '.join(points[+1])})", f"vinn inn 0 pwl({' '.join(points[-1])})"]


# OPERATING POINTS OF THE EVALUATION PHASE
def probe(node):
    """The vector of a node of the comparator, whose ports are the nets of the same names above it."""
    return f"v({node.lower()})" if node.upper() in circuit.PORTS else f"v(xdut.{node.lower()})"


def profile(setup, devices):
    """Terminal voltages of the noisy devices through a noiseless decision at zero input, after
    decisions at plus and minus the design overdrive; the first decision of all starts from the
    operating point, not from a reset, and is not used."""
    nodes = sorted({node.lower() for device in devices for node in device.nodes})
    probes = {node: probe(node) for node in nodes}
    columns = ["v(clk)", "v(valid)"] + sorted(set(probes.values()) - {"v(clk)", "v(valid)"})
    common = design.choices()["converter"]["common_mode_v"]
    overdrive = design.choices()["comparator"]["overdrive_lsb"] * design.lsb()
    edges = START + setup.period * np.arange(4)
    deck = (head("noiseless decisions at the design overdrive and at zero input", setup, setup.netlist)
            + "\n".join(inputs([0.0, overdrive, -overdrive, 0.0], edges, common))
            + f"\n.tran 10p {(edges[-1] + setup.high) * 1e9:.4f}n 0 50p\n" + control("profile.txt", columns))
    folder = setup.folder / "profile"
    simulate(deck, folder)
    data = read_table(folder / "profile.txt", ["time"] + columns)
    time = data["time"]
    reference = max(crossing(time, data["v(valid)"], setup.vdd / 2, True, edge, edge + setup.high) - edge
                    for edge in edges[1:3])

    # The integration ends when the integrator nodes, the input devices' drains, reach a third
    # of the supply, about where the reset devices let the latch go.
    edge = edges[-1]
    drains = [probes[d.schematic_drain.lower()] for d in devices if d.role == "input"]
    falling = np.mean([data[d] for d in drains], axis=0)
    middle = edge + EDGE_NS * 1e-9 / 2
    integration = crossing(time, falling, setup.vdd / 3, False, middle, edge + setup.high) - middle
    voltages = {node: data[column] for node, column in probes.items()}
    return Profile(time, voltages, edge, reference, integration)


def noise_deck(title, setup, devices, biases):
    """A deck of copies of devices, each with its terminals on sources and its drain current
    through a 1 V/A transresistance to an output node."""
    lines = [f"* {title}, written by aubsize.benches.noise", f".include {setup.header}"]
    for k, device in enumerate(devices):
        lines.append(device.card(f"x{k}", [f"d{k}", f"g{k}", f"s{k}", f"b{k}"]))
        for terminal, value in zip("dgsb", biases[k]):
            lines.append(f"v{terminal}{k} {terminal}{k} 0 dc {value:.6f}" + (" ac 1" if terminal == "g" else ""))
        lines.append(f"h{k} o{k} 0 vd{k} 1")
    return lines


def densities(setup, devices, biases, folder):
    """One-sided drain noise density in A^2/Hz of each device at each of its biases, from .noise
    at WHITE_HZ. biases[k] holds the drain, gate, source and bulk voltages of device k, each an
    array with a value for each point."""
    points = len(biases[0][0])
    lines = noise_deck("drain noise at its operating points", setup, devices, [[b[0] for b in bias] for bias in biases])
    lines += [".control", "set num_threads=1"]
    for i in range(points):
        for k in range(len(devices)):
            lines += [f"alter v{terminal}{k} dc = {biases[k][n][i]:.6f}" for n, terminal in enumerate("dgsb")]
        for k in range(len(devices)):
            lines += [f"noise v(o{k}) vg{k} lin 1 {WHITE_HZ:g} {WHITE_HZ:g}", f"echo density {i} {k}",
                      "print onoise_spectrum", "destroy all"]
    lines += [".endc", ".end", ""]
    output = simulate("\n".join(lines), folder)
    found = {(int(i), int(k)): value for i, k, value in
             re.findall(r"^density (\d+) (\d+)\s*\n\s*onoise_spectrum\s*=\s*(\S+)", output, re.M)}
    table = np.zeros((len(devices), points))
    for i in range(points):
        for k in range(len(devices)):
            if (i, k) not in found:
                raise MeasurementError(f"{folder.name}: ngspice printed no density of {devices[k].name} at point {i}")
            try:
                table[k, i] = float(found[(i, k)]) ** 2
            except ValueError:
                raise MeasurementError(f"{folder.name}: ngspice printed {found[(i, k)]!r} as a density") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{folder.name}: a density is not finite")
    return table


def spectrum(setup, device, bias, folder, sweep):
    """Drain noise density in A^2/Hz of one device against frequency (a ngspice noise sweep)."""
    lines = noise_deck("drain noise spectrum", setup, [device], [bias])
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"noise v(o0) vg0 {sweep}", "setplot noise1", "wrdata spectrum.txt onoise_spectrum",
              ".endc", ".end", ""]
    simulate("\n".join(lines), folder)
    data = read_table(folder / "spectrum.txt", ["frequency", "onoise_spectrum"])
    return data["frequency"], data["onoise_spectrum"] ** 2


def flicker_corner(frequency, density, white):
    """Frequency below which the density exceeds twice the white density."""
    above = density > 2 * white
    if not above[0]:
        raise MeasurementError(f"the density at {frequency[0]:g} Hz is already below twice the white density")
    if above[-1]:
        raise MeasurementError("the density stays above twice the white density through the sweep")
    k = int(np.nonzero(~above)[0][0])
    slope = math.log(density[k] / density[k - 1]) / math.log(frequency[k] / frequency[k - 1])
    return frequency[k - 1] * (2 * white / density[k - 1]) ** (1 / slope)


def bias_at(profile, device, offset):
    return [float(profile.at(node, [offset])[0]) for node in device.nodes]


def evaluation_bias(profile, device):
    """Terminal voltages of a device halfway through the integration."""
    return bias_at(profile, device, EDGE_NS * 1e-9 / 2 + profile.integration / 2)


def check_step(profile):
    if not profile.step > 0:
        raise MeasurementError(f"the integration takes {profile.integration * 1e9:.4g} ns, fewer than "
                               f"{LEAST_STEPS} noise steps of {STEP_GRID * 1e12:g} ps")


# DECISIONS WITH NOISE
def decide(setup, devices, table, shape, levels, name):
    """Outputs, the output of the decision before each, and decision times at the given
    differential input levels. Each ngspice run makes RUN_DECISIONS of them after one decision at
    the design overdrive without noise, which takes the comparator out of its operating point."""
    common = design.choices()["converter"]["common_mode_v"]
    overdrive = design.choices()["comparator"]["overdrive_lsb"] * design.lsb()
    columns = ["v(clk)", "v(valid)", "v(outp)", "v(outn)"]
    ones, previous, delays = [], [], []
    for first in range(0, len(levels), RUN_DECISIONS):
        part = list(levels[first:first + RUN_DECISIONS])
        edges = START + setup.period * np.arange(len(part) + 1)
        lines = []
        for k, device in enumerate(devices):
            times, values = sources.windowed(edges[1:], shape.step, table[k], setup.rng)
            lines.append(f"inoise{k} {device.drain} {device.source} {sources.pwl(times, values)}")
        folder = setup.folder / f"{name}_{first // RUN_DECISIONS:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        noisy = folder / "comparator_noisy.spice"
        noisy.write_text(extracted.with_sources(setup.netlist, lines))
        stop = edges[-1] + setup.high + 2e-9
        deck = (head(f"{name} decisions {first + 1} to {first + len(part)}", setup, noisy)
                + "\n".join(inputs([overdrive] + part, edges, common) + guard(edges[1:], shape))
                + f"\n.tran 1n {stop * 1e9:.4f}n 0 {RESET_STEP_NS}n\n" + control("decisions.txt", columns))
        simulate(deck, folder)
        data = read_table(folder / "decisions.txt", ["time"] + columns)
        outputs, times = scurve.decisions(data, setup.vdd, edges, setup.high)
        noisy.unlink()
        ones += list(outputs[1:])
        previous += list(outputs[:-1])
        delays += list(times[1:])
    return np.array(ones), np.array(previous), np.array(delays)


def guard(starts, shape):
    """A source on a node of its own whose corners hold ngspice's time step short from the end of
    each noise window until GUARD_RATIO decision times, none when the window reaches that far."""
    offsets = np.arange(shape.window[-1] + GUARD_SPACING, GUARD_RATIO * shape.reference, GUARD_SPACING)
    if not len(offsets):
        return []
    times = (np.asarray(starts)[:, None] + offsets[None, :]).ravel()
    return [f"vguard guard 0 {sources.pwl(times, np.zeros(len(times)))}"]


def levels_about(trip, sigma, multiples, count):
    """count decisions at the given multiples of sigma either side of the trip point."""
    offsets = [sign * multiple * sigma for multiple in multiples for sign in (-1, 1)]
    if count % len(offsets):
        raise MeasurementError(f"{count} decisions do not share evenly among {len(offsets)} levels")
    return trip + np.repeat(offsets, count // len(offsets))


def noiseless_trip(setup):
    """Trip point in volts of the comparator without noise, by the bisection of the offset bench."""
    deck = spice.placed(offset.deck(), setup.netlist, f".include {setup.header}", setup.vdd)
    return offset.measure(simulate(deck, setup.folder / "trip"), setup.vdd)["offset_mv"] * 1e-3


def search(setup, devices, table, shape, lsb):
    """Trip point and sigma from a ladder about the noiseless trip point, a wide and three short
    S-curves, each fitted with all decisions before it."""
    floor = SIGMA_FLOOR_LSB * lsb
    record = [np.empty(0), np.empty(0, int), np.empty(0, int), np.empty(0)]

    def stage(levels, name, lean=None):
        levels = setup.rng.permutation(levels)
        for k, values in enumerate((levels, *decide(setup, devices, table, shape, levels, name))):
            record[k] = np.concatenate([record[k], values])
        return scurve.fit(record[0], record[1], record[2], floor, lean)

    start = noiseless_trip(setup)
    trip, _, sigma = stage(levels_about(start, SIGMA_GUESS_LSB * lsb, LADDER_SIGMAS, SEARCH_DECISIONS), "search_a",
                           SEARCH_LEAN)
    trip, _, sigma = stage(levels_about(trip, sigma, WIDE_SIGMAS, SEARCH_DECISIONS), "search_b")
    for k in range(SHORT_CURVES):
        trip, _, sigma = stage(levels_about(trip, sigma, SHORT_SIGMAS, SEARCH_DECISIONS), f"search_c{k}")
    scurve.write(setup.folder / "search.txt", *record)
    return start, trip, sigma


def sigma_of(setup, devices, table, shape, lsb):
    """The noiseless trip point, the estimate from the search and the S-curve pooled, and the
    records of both. The S-curve alone must bracket the trip point."""
    start, trip, sigma = search(setup, devices, table, shape, lsb)
    levels = setup.rng.permutation(levels_about(trip, sigma, (SCURVE_SIGMAS,), SCURVE_DECISIONS))
    scurve.write(setup.folder / "scurve.txt", levels, *decide(setup, devices, table, shape, levels, "scurve"))
    record = scurve.read(setup.folder / "scurve.txt")
    scurve.bracket(*record[:2])
    searched = scurve.read(setup.folder / "search.txt")
    found = scurve.estimate(*(np.concatenate([a, b]) for a, b in zip(searched[:3], record[:3])))
    return start, found, searched, record


# KICKBACK
def kickback_steps(time, difference, starts, moves):
    """Change of the differential input from the start of each decision to the start of the next,
    less the change across the bottom-plate step between them (moves holds the times just before
    and just after each step)."""
    if len(moves) != len(starts) - 1:
        raise MeasurementError("a bottom-plate step is needed between each two decision starts")
    steps = []
    for (begin, end), (before, after) in zip(zip(starts, starts[1:]), moves):
        if not begin < before < after < end:
            raise MeasurementError(f"the bottom-plate step at {before:g} s is not between decisions at {begin:g} and {end:g} s")
        known = value_at(time, difference, after) - value_at(time, difference, before)
        steps.append(value_at(time, difference, end) - value_at(time, difference, begin) - known)
    return np.array(steps)


def kickback(setup, lsb):
    """Largest differential kickback step in volts, with each input on the sampled capacitance of
    its side, floating, and decisions of both signs in turn."""
    units, side = sampled_units()
    common = design.choices()["converter"]["common_mode_v"]
    overdrive = design.choices()["comparator"]["overdrive_lsb"] * lsb
    edges = START + setup.period * np.arange(KICKBACK_DECISIONS + 2)
    signs = [1 if j % 2 == 0 else -1 for j in range(len(edges))]

    # BOTTOM PLATES
    # Each step during the reset moves the top plates from one sign of the overdrive to the other.
    plates = {+1: [f"0 {common:.6f}"], -1: [f"0 {common:.6f}"]}
    level = 0.0
    moves = []
    for j in range(1, len(edges)):
        move = edges[j] - INPUT_LEAD
        step = (signs[j] - signs[j - 1]) * overdrive / 2
        for sign in (+1, -1):
            plates[sign] += [f"{move * 1e9:.4f}n {common + sign * level:.6f}",
                             f"{(move + INPUT_RAMP) * 1e9:.4f}n {common + sign * (level + step):.6f}"]
        level += step
        moves.append((move - 1e-9, move + INPUT_RAMP + 1e-9))

    lines = [f"xsample_p{k} inp bottom_p cap_cmim w={side}u l={side}u" for k in range(units)]
    lines += [f"xsample_n{k} inn bottom_n cap_cmim w={side}u l={side}u" for k in range(units)]
    lines += [f"vbottom_p bottom_p 0 pwl({' '.join(plates[+1])})", f"vbottom_n bottom_n 0 pwl({' '.join(plates[-1])})",
              f".ic v(inp)={common + overdrive / 2:.6f} v(inn)={common - overdrive / 2:.6f}"]
    stop = edges[-1] + 1e-9
    deck = (head(f"kickback onto {units} units of cap_cmim a side", setup, setup.netlist)
            + "\n".join(lines)
            + f"\n.tran 1n {stop * 1e9:.4f}n 0 1n\n" + control("kickback.txt", ["v(clk)", "v(inp)", "v(inn)"]))
    folder = setup.folder / "kickback"
    simulate(deck, folder)
    data = read_table(folder / "kickback.txt", ["time", "v(clk)", "v(inp)", "v(inn)"])
    starts = list(edges[1:] - 0.1e-9)
    steps = kickback_steps(data["time"], data["v(inp)"] - data["v(inn)"], starts, moves[1:])
    return float(np.max(np.abs(steps))), units


# BENCH
def typical():
    return os.environ.get("SIGNOFF_PROCESS") == "tt" and os.environ.get("SIGNOFF_TEMP") == "27"


def print_curve(corner, search, scurve_record):
    """The points of an S-curve plot, and of one for each last decision, in the run log."""
    for name, (levels, ones, previous) in (("s-curve", scurve_record), ("search", search)):
        print(f"{name} at {corner}: differential input in uV, then ones and decisions in all, "
              "after a one and after a zero")
        for level in np.unique(levels):
            row = f"  {level * 1e6:9.1f}"
            for chosen in (levels == level, (levels == level) & (previous == 1), (levels == level) & (previous == 0)):
                row += f" {int(ones[chosen].sum()):4d} {int(chosen.sum()):4d}"
            print(row)


def measure():
    setup = context()
    lsb = design.lsb()
    devices = extracted.noisy(extracted.read(setup.netlist), extracted.schematic_roles())

    # SOURCES
    shape = profile(setup, devices)
    check_step(shape)
    offsets = shape.window
    biases = [[shape.at(node, offsets) for node in device.nodes] for device in devices]
    table = densities(setup, devices, biases, setup.folder / "densities")
    unit = next(d for d in devices if d.role == "input")
    frequency, density = spectrum(setup, unit, evaluation_bias(shape, unit), setup.folder / "spectrum",
                                  f"dec 10 {FLICKER_SWEEP[0]:g} {FLICKER_SWEEP[1]:g}")
    white = float(np.interp(math.log(WHITE_HZ), np.log(frequency), density))
    corner_hz = flicker_corner(frequency, density, white)
    if corner_hz > WHITE_HZ / 10:
        raise MeasurementError(f"the flicker corner {corner_hz:g} Hz is not a decade below {WHITE_HZ:g} Hz")

    # S-CURVE
    start, found, searched, (levels, ones, previous, delays) = sigma_of(setup, devices, table, shape, lsb)
    latest = max(searched[3].max(), delays.max())
    if typical():
        print_curve(setup.corner, searched[:3], (levels, ones, previous))

    # KICKBACK
    largest, _ = kickback(setup, lsb)

    return {
        "comparator_uv": found.sigma * 1e6,
        "comparator_uv_spread": found.sigma_spread * 1e6,
        "comparator_noise_lsb": found.sigma / lsb,
        "comparator_noise_lsb_spread": found.sigma_spread / lsb,
        "trip_uv": found.trip * 1e6,
        "trip_uv_spread": found.trip_spread * 1e6,
        "memory_uv": found.memory * 1e6,
        "memory_uv_spread": found.memory_spread * 1e6,
        "memory_lsb": found.memory / lsb,
        "memory_lsb_spread": found.memory_spread / lsb,
        "sigma_spread_ratio": found.sigma_spread / found.sigma,
        "decisions": float(len(searched[0]) + len(levels)),
        "noiseless_trip_uv": start * 1e6,
        "integration_ns": shape.integration * 1e9,
        "noise_step_ps": shape.step * 1e12,
        "reference_decision_ns": shape.reference * 1e9,
        "window_ns": offsets[-1] * 1e9,
        "latest_decision_ns": latest * 1e9,
        "flicker_corner_mhz": corner_hz * 1e-6,
        "kickback_lsb": largest / lsb,
    }


def main():
    main_guard(measure)


if __name__ == "__main__":
    main()
