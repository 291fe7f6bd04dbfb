import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import design
from ..model import ModelError
from ..sizing.switch import record_sfdr_db
from . import (MeasurementError, command_main, extracted, integral, read_table, run_folder, sampled_units, supply,
               value_at)
from .noise import signoff_file, simulate

CELL = "bootstrap"
EDGE = 100e-12
START = 100e-9
WARM_UP_SAMPLES = 4
HELD_FILE = "held.txt"

# Numerical error of the held samples must stay far below the -75 dBc aim of the switch. On the
# extracted cell at tt_27, at af7fd1c, the held samples moved by at most 3.4 uV against
# TIGHT_TOLERANCES, at most -130 dBc in any bin but the fundamental, and SFDR by 0.09 dB, for
# 42 % of the CPU time.
TOLERANCES = "reltol=1e-5 vntol=1e-7 abstol=1e-13"
TIGHT_TOLERANCES = "reltol=1e-6 vntol=1e-8 abstol=1e-14 trtol=1"
# The largest time step in hold; ngspice takes at most the print step.
PRINT_STEP = 5e-9

# STEPS
# Sign of VIP - VIN at full swing in each sample. Samples 2 and 4 follow a step up and a step
# down, and samples 3 and 1 hold the same inputs after a sample at the same input, so their
# difference is the part of the error that the step leaves.
STEP_SIGNS = (-1, -1, 1, 1, -1)
STEPPED = (2, 4)
SETTLED = (3, 1)
# The inputs move at this fraction of the hold before the stepped sample.
INPUT_MOVE = 0.75
INPUT_RAMP = 1e-9

# RESISTANCE
RON_CURRENT = 10e-6
RON_SETTLE = 30e-9
RON_PLATEAU = 50e-9
RON_RAMP = 2e-9
# The drop read twice on each plateau, the second RON_CHECK later, must agree this well.
RON_AGREEMENT = 0.01
RON_CHECK = 10e-9

BASE = ["v(track)", "v(top_p)", "v(top_n)", "v(in_p)", "v(in_n)", "i(vdd)"]
PAIRS = (("gate-source", 1, 2), ("gate-drain", 1, 0), ("drain-source", 0, 2))
SIDES = ("p", "n")


@dataclass(frozen=True)
class Setup:
    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    period: float
    track: float
    common: float
    swing: float
    frequency: float
    samples: int
    periods: int
    lsb: float
    units: int
    unit_side_um: float

    def rise(self, sample):
        return START + sample * self.period

    def ended(self, sample):
        """End of the tracking of sample, where TRACK starts to fall."""
        return self.rise(sample) + self.track

    def held(self, sample):
        """Middle of the hold that follows the tracking of sample."""
        return self.rise(sample) + self.track + (self.period - self.track) / 2


@dataclass(frozen=True)
class Stress:
    volts: float
    device: str
    pair: str
    time: float
    nets: str = ""


def setup_from():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasurementError("SIGNOFF_CORNER is not set")
    return bench_setup(run_folder().resolve(), signoff_file("SIGNOFF_HEADER"), signoff_file("SIGNOFF_NETLIST"),
                       corner, supply())


def bench_setup(folder, header, netlist, corner, vdd):
    choices = design.choices()
    clock = choices["clock"]
    signal = choices["test_signal"]
    lsb = design.lsb()
    full_scale = lsb * 2 ** choices["converter"]["bits"]
    rate = clock["frequency_mhz"] * 1e6 / clock["cycles_per_conversion"]
    units, side = sampled_units()
    try:
        track = design.tracking_s(clock)
    except design.DesignError as error:
        raise MeasurementError(str(error)) from None
    return Setup(Path(folder), Path(header), Path(netlist), corner, vdd, 1 / rate, track,
                 choices["converter"]["common_mode_v"], full_scale / 4 * 10 ** (signal["amplitude_dbfs"] / 20),
                 rate * signal["periods"] / signal["samples"], signal["samples"], signal["periods"], lsb, units, side)


# NETLIST
def ports(path, cell=CELL):
    """Ports of a subcircuit of a netlist file, in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    text = path.read_text().replace("\n+", " ")
    found = re.findall(rf"^\s*\.subckt\s+{cell}\s+([^\n]*)$", text, re.M | re.I)
    if len(found) != 1:
        raise MeasurementError(f"{path} does not define subcircuit {cell} exactly once")
    names = [field for field in found[0].split() if "=" not in field]
    expected = ["IN", "TOP", "TRACK", "VDD", "VSS"]
    if [name.upper() for name in names] != expected:
        raise MeasurementError(f"{path}: {cell} has ports {' '.join(names)}, not {' '.join(expected)}")
    return names


def instances(sides):
    """Each instance name with the top-level net of each of its ports."""
    return {f"x{side}": {"IN": f"in_{side}", "TOP": f"top_{side}", "TRACK": "track", "VDD": "vdd", "VSS": "vss"}
            for side in sides}


def vector(instance, connections, node):
    """The ngspice vector of a node of a device inside an instance."""
    port = connections.get(node.upper())
    return f"v({port})" if port else f"v({instance}.{node.lower()})"


def probes(devices, cells):
    return sorted({vector(name, nets, node) for name, nets in cells.items() for d in devices for node in d.nodes[:3]})


# STRESS
def stress(devices, cells, data):
    """Largest |Vgs|, |Vgd| or |Vds| of any device in any instance, with the device, pair and time."""
    worst = None
    time = data["time"]
    for name, nets in cells.items():
        for device in devices:
            vectors = [vector(name, nets, node) for node in device.nodes[:3]]
            missing = [v for v in vectors if v not in data]
            if missing:
                raise MeasurementError(f"no waveform of {', '.join(missing)} for {name}.{device.name}")
            for pair, first, second in PAIRS:
                difference = np.abs(data[vectors[first]] - data[vectors[second]])
                k = int(np.argmax(difference))
                if worst is None or difference[k] > worst.volts:
                    worst = Stress(float(difference[k]), f"{name}.{device.name}", pair, float(time[k]),
                                   " ".join(f"{t}={extracted.net(n)}" for t, n in zip("dgs", device.nodes)))
    if worst is None:
        raise MeasurementError("no device to judge for stress")
    return worst


def larger(first, second):
    return second if second.volts > first.volts else first


# HELD SAMPLES
def held_samples(data, times, vdd):
    """TOP_P - TOP_N at each time, each in hold."""
    time = data["time"]
    for at in times:
        if value_at(time, data["v(track)"], at) > vdd / 10:
            raise MeasurementError(f"TRACK is not low at {at:g} s, where a held sample is read")
    difference = data["v(top_p)"] - data["v(top_n)"]
    return np.array([value_at(time, difference, at) for at in times])


def tracked_errors(data, times, vdd):
    """(TOP_P - TOP_N) - (IN_P - IN_N) at each time, each still in tracking."""
    time = data["time"]
    for at in times:
        if value_at(time, data["v(track)"], at) < vdd * 9 / 10:
            raise MeasurementError(f"TRACK is not high at {at:g} s, where the end of tracking is read")
    difference = data["v(top_p)"] - data["v(top_n)"] - (data["v(in_p)"] - data["v(in_n)"])
    return np.array([value_at(time, difference, at) for at in times])


def sfdr_db(held, samples, periods):
    try:
        return record_sfdr_db(held, samples, periods)
    except ModelError as error:
        raise MeasurementError(f"held samples: {error}") from None


def track_errors(held, inputs, lsb):
    """Each held sample less its reference, an input or another held sample, in LSB."""
    held = np.asarray(held, float)
    inputs = np.asarray(inputs, float)
    if held.shape != inputs.shape or held.size == 0:
        raise MeasurementError(f"{held.size} held samples for {inputs.size} stepped inputs")
    return (held - inputs) / lsb


# DECKS
def head(title, setup):
    return f"""* {title}, written by aubsize.benches.track
.include {setup.header}
.include {setup.netlist}
.param period={setup.period * 1e9:.4f}n    $ s, one conversion
.param track={setup.track * 1e9:.4f}n    $ s, TRACK high
.param edge={EDGE * 1e9:g}n    $ s
.param start={START * 1e9:g}n    $ s, first rising edge of TRACK
vdd vdd 0 {setup.vdd}
vss vss 0 0
vtrack track 0 pulse(0 {setup.vdd} {{start}} {{edge}} {{edge}} {{track-edge}} {{period}})
"""


def switches(setup):
    """Both cells, each loading its TOP with the sampled capacitance, bottom plates on VSS."""
    lines = [f"x{side} in_{side} top_{side} track vdd vss {CELL}" for side in SIDES]
    for side in SIDES:
        lines += [f"xsample_{side}{k} top_{side} vss cap_cmim w={setup.unit_side_um}u l={setup.unit_side_um}u"
                  for k in range(setup.units)]
    return "\n".join(lines) + "\n"


def control(stop, tolerances, table, columns):
    """A transient on one thread, since ngspice takes every core it may run on, and a table of
    the columns written to 16 digits."""
    return f""".options {tolerances}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save {' '.join(columns)}
tran {PRINT_STEP * 1e9:g}n {stop * 1e9:.4f}n
wrdata {table} {' '.join(columns)}
.endc
.end
"""


def record_deck(setup, columns, tolerances):
    stop = setup.rise(WARM_UP_SAMPLES + setup.samples)
    return (head(f"held sine record of two bootstrapped switches, {WARM_UP_SAMPLES} samples of warm-up", setup)
            + f""".param common={setup.common}    $ V, input common mode
.param swing={setup.swing:.7f}    $ V, each side
.param frequency={setup.frequency:.6f}    $ Hz, {setup.periods} periods in {setup.samples} samples
vin_p in_p 0 sin({{common}} {{swing}} {{frequency}})
vin_n in_n 0 sin({{common}} {{-swing}} {{frequency}})
""" + switches(setup) + control(stop, tolerances, "record.txt", columns))


def step_moves(setup):
    """Each stepped sample with the time at which the inputs step before it."""
    moves = {}
    for k, (before, after) in enumerate(zip(STEP_SIGNS, STEP_SIGNS[1:]), start=1):
        if after != before:
            moves[k] = setup.rise(k) - (1 - INPUT_MOVE) * (setup.period - setup.track)
    return moves


def step_deck(setup, columns, tolerances):
    moves = step_moves(setup)
    levels = {1: "{full}", -1: "0"}
    sides = {}
    for side, sense in (("p", 1), ("n", -1)):
        points = ["0", levels[sense * STEP_SIGNS[0]]]
        for k in moves:
            points += [f"{{step_{k}}}", levels[sense * STEP_SIGNS[k - 1]],
                       f"{{step_{k}+ramp}}", levels[sense * STEP_SIGNS[k]]]
        sides[side] = " ".join(points)
    stop = setup.held(len(STEP_SIGNS) - 1) + 10e-9
    return (head("full-scale steps through two bootstrapped switches", setup)
            + f".param full={setup.vdd:g}    $ V, each input at full scale\n"
            + f".param ramp={INPUT_RAMP * 1e9:g}n    $ s, each step of the inputs\n"
            + "".join(f".param step_{k}={time * 1e9:.4f}n    $ s, the inputs step before sample {k}\n"
                      for k, time in moves.items())
            + f"vin_p in_p 0 pwl({sides['p']})\nvin_n in_n 0 pwl({sides['n']})\n"
            + switches(setup) + control(stop, tolerances, "step.txt", columns))


def ron_levels(setup):
    return {"ron_0v_ohm": 0.0, "ron_mid_ohm": setup.common, "ron_vdd_ohm": setup.vdd}


def ron_times():
    """Times of the current steps from the rising edge of TRACK, and where each plateau is read."""
    up = RON_SETTLE
    down = up + RON_RAMP + RON_PLATEAU
    off = down + RON_RAMP + RON_PLATEAU
    return (up, down, off), (down - RON_CHECK, down), (off - RON_CHECK, off)


def ron_deck(setup, tolerances):
    (up, down, off), _, _ = ron_times()
    if off + RON_RAMP > setup.track:
        raise MeasurementError(f"the resistance steps end {(off + RON_RAMP) * 1e9:.1f} ns after TRACK rises, "
                               f"past the tracking of {setup.track * 1e9:.1f} ns")
    levels = ron_levels(setup)
    lines = [f".param current={RON_CURRENT * 1e6:g}u    $ A, into TOP each way",
             f".param up={up * 1e9:g}n    $ s from the rise of TRACK, the current starts",
             f".param down={down * 1e9:g}n    $ s from the rise of TRACK, the current reverses",
             f".param off={off * 1e9:g}n    $ s from the rise of TRACK, the current stops",
             f".param ramp={RON_RAMP * 1e9:g}n    $ s, each step of the current"]
    wave = ("0 0 {start+up} 0 {start+up+ramp} {current} {start+down} {current} "
            "{start+down+ramp} {-current} {start+off} {-current} {start+off+ramp} 0")
    for k, (name, level) in enumerate(levels.items()):
        lines += [f"* {name}", f".param input_{k}={level:g}    $ V, IN of this cell",
                  f"vin_r{k} in_r{k} 0 {{input_{k}}}", f"xr{k} in_r{k} top_r{k} track vdd vss {CELL}",
                  f"iron_r{k} 0 top_r{k} pwl({wave})"]
    columns = [f"v({net}_r{k})" for k in range(len(levels)) for net in ("top", "in")]
    stop = START + off + RON_RAMP + 10e-9
    return (head(f"on-resistance at {len(levels)} inputs, {RON_CURRENT * 1e6:g} uA each way into TOP", setup)
            + "\n".join(lines) + "\n" + control(stop, tolerances, "ron.txt", columns)), columns


def resistances(data, names):
    """Ron = dV/dI from the drop at plus and minus RON_CURRENT, each read twice to show it settled.

    A switch whose drop has not settled has no Ron to give; it is left out with its reason,
    so that the figures of the rows still print."""
    _, (plus_early, plus), (minus_early, minus) = ron_times()
    time = data["time"]
    found, reasons = {}, {}
    for k, name in enumerate(names):
        drop = data[f"v(top_r{k})"] - data[f"v(in_r{k})"]
        drops = [value_at(time, drop, START + t) for t in (plus_early, plus, minus_early, minus)]
        moved = [(early, late) for early, late in (drops[:2], drops[2:])
                 if abs(late - early) > RON_AGREEMENT * abs(late)]
        ohm = (drops[1] - drops[3]) / (2 * RON_CURRENT)
        if moved:
            early, late = moved[0]
            reasons[name] = (f"the drop moved from {early:g} to {late:g} V within {RON_CHECK * 1e9:g} ns, "
                             "so it has not settled")
        elif not ohm > 0:
            reasons[name] = f"the drop does not follow the current ({drops[1]:g} V and {drops[3]:g} V)"
        else:
            found[name] = ohm
    return found, reasons


# BENCH
def sine_figures(setup, data):
    """SFDR of the held record, the average VDD current of both cells over it in A, and how far
    the last warm-up sample lies from its twin, the last sample of the record, which has the
    same input. The start can only show in the record where a switch does not settle within one
    tracking phase, which track_error_lsb fails, so the twin is printed, not judged."""
    first = WARM_UP_SAMPLES
    held = held_samples(data, [setup.held(k) for k in range(first - 1, first + setup.samples)], setup.vdd)
    start, stop = setup.rise(first), setup.rise(first + setup.samples)
    current = -integral(data["time"], data["i(vdd)"], start, stop) / (stop - start)
    write_held(setup.folder / HELD_FILE, held[1:])
    return sfdr_db(held[1:], setup.samples, setup.periods), current, abs(held[0] - held[-1])


def write_held(path, held):
    Path(path).write_text("".join(f"{value:.9e}\n" for value in held))


def read_held(path, samples):
    """The held differential record that the bench wrote, in V."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        held = np.array([float(line) for line in path.read_text().split()])
    except ValueError:
        raise MeasurementError(f"{path} holds a sample that is not a number") from None
    if held.size != samples or not np.all(np.isfinite(held)):
        raise MeasurementError(f"{path} holds {held.size} finite samples, not {samples}")
    return held


def step_errors(setup, data):
    """In LSB, for the samples after the step up and the step down: the error at the end of
    tracking, the held sample less the input, which adds the charge the switch leaves as it
    opens, and the held sample less the held sample at the same input after no step."""
    ended = tracked_errors(data, [setup.ended(k) for k in STEPPED], setup.vdd)
    stepped = held_samples(data, [setup.held(k) for k in STEPPED], setup.vdd)
    settled = held_samples(data, [setup.held(k) for k in SETTLED], setup.vdd)
    return (track_errors(ended, np.zeros(len(STEPPED)), setup.lsb),
            track_errors(stepped, [STEP_SIGNS[k] * setup.vdd for k in STEPPED], setup.lsb),
            track_errors(stepped, settled, setup.lsb))


def bench_columns(devices):
    return BASE + [v for v in probes(devices, instances(SIDES)) if v not in BASE]


def measure(tolerances=TOLERANCES):
    setup = setup_from()
    ports(setup.netlist)
    devices = extracted.read(setup.netlist)
    cells = instances(SIDES)
    columns = bench_columns(devices)

    # Each table is removed once its figures are out, since the record's alone takes some 120 MB
    # a corner. A table whose reading fails stays for inspection, and run.sp writes it again.

    # SINE RECORD
    folder = setup.folder / "record"
    simulate(record_deck(setup, columns, tolerances), folder)
    data = read_table(folder / "record.txt", ["time"] + columns)
    sfdr, current, twin = sine_figures(setup, data)
    worst = stress(devices, cells, data)
    (folder / "record.txt").unlink()

    # STEPS
    folder = setup.folder / "step"
    simulate(step_deck(setup, columns, tolerances), folder)
    data = read_table(folder / "step.txt", ["time"] + columns)
    errors, held, settling = step_errors(setup, data)
    worst = larger(worst, stress(devices, cells, data))
    (folder / "step.txt").unlink()

    # RESISTANCE
    folder = setup.folder / "ron"
    deck, ron_columns = ron_deck(setup, tolerances)
    simulate(deck, folder)
    ohms, reasons = resistances(read_table(folder / "ron.txt", ["time"] + ron_columns), ron_levels(setup))
    (folder / "ron.txt").unlink()
    for name, reason in reasons.items():
        print(f"{name} at {setup.corner} not measured: {reason}")

    print(f"switch_stress_v at {setup.corner}: {worst.pair} of {worst.device} ({worst.nets}) "
          f"at {worst.time * 1e6:.4f} us")
    return {
        "switch_sfdr_db": sfdr,
        "track_error_lsb": float(np.max(np.abs(errors))),
        "step_up_error_lsb": float(errors[0]),
        "step_down_error_lsb": float(errors[1]),
        "held_error_lsb": float(np.max(np.abs(held))),
        "settle_error_lsb": float(np.max(np.abs(settling))),
        "switch_stress_v": worst.volts,
        "bootstrap_ua": current * 1e6,
        "warm_up_uv": twin * 1e6,
        **ohms,
    }


# TEST CASES
CASE_NETLIST = Path("tests") / "cases" / "extracted_bootstrap.spice"
GENERATED_BY = ("* generated by python -m aubsize.benches.track --cases, from design/sar_adc.toml, design/sizes.json, "
                "the first corner of the specification and {netlist}; rerun it after a deliberate change of a deck, "
                "never edit by hand\n")


def case_decks(netlist=CASE_NETLIST):
    """Each deck of the bench at the first corner of the specification, with the columns of the
    devices of netlist and the header and cells in the folder of the deck."""
    corner = design.limits()["corner"][0]
    setup = bench_setup(Path("."), Path("header.spice"), Path("cells.spice"), corner["name"], corner["vdd"])
    columns = bench_columns(extracted.read(design.ROOT / netlist))
    ron, _ = ron_deck(setup, TOLERANCES)
    return {"record": record_deck(setup, columns, TOLERANCES), "step": step_deck(setup, columns, TOLERANCES),
            "ron": ron}


def cases(netlist=CASE_NETLIST):
    """The text of the test case of each deck, by its file name."""
    generated = GENERATED_BY.format(netlist=Path(netlist).as_posix())
    return {f"track_{name}.sp": generated + deck for name, deck in case_decks(netlist).items()}


def main(arguments=None):
    command_main("python -m aubsize.benches.track", measure, cases, design.ROOT / CASE_NETLIST.parent,
                 f"ngspice options of the transients, to check the bench's own (default {TOLERANCES!r}) against "
                 f"tighter ones such as {TIGHT_TOLERANCES!r}", TOLERANCES, arguments)


if __name__ == "__main__":
    main()
