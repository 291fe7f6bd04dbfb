import math
import tempfile
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from ..circuits import fingered
from ..spice import header, run
from ..tables import MeasurementError, read_table

SWEEP_STEP_V = 0.002
BEYOND_V = 0.1
TRANSMISSION_DROP_V = 0.001
TRANSMISSION_STEP_V = 0.01


class DriverError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stage:
    """Devices in series from an output to its rail, all gates full on: a driver's output
    stage (one device) or a three-state stage (the drive device and the enable device)."""
    kind: str
    widths_um: tuple
    length_um: float = 0.13

    def cards(self, name, output):
        rail = "VSS" if self.kind == "n" else "VDD"
        gate = "VDD" if self.kind == "n" else "VSS"
        nodes = [output] + [f"{name}_{k}" for k in range(1, len(self.widths_um))] + [rail]
        return [fingered(f"{name}_{k}", self.kind, nodes[k], gate, nodes[k + 1], width, self.length_um).card()
                for k, width in enumerate(self.widths_um)]


@dataclass(frozen=True)
class Curve:
    """Current in A that a stage sinks or sources against the voltage in V across it."""
    volts: np.ndarray
    amps: np.ndarray

    @property
    def on_ohm(self):
        """Resistance at a vanishing drop, as a driver holding its plate sees it."""
        return float((self.volts[1] - self.volts[0]) / (self.amps[1] - self.amps[0]))

    def seconds_per_farad(self, start_v, end_v):
        """Time over capacitance to bring a lone capacitor from start_v to end_v across the
        stage, the integral of dv / I. It is taken as that of v / I over ln v, which stays
        smooth down to a vanishing drop, and below the first step of the sweep the stage is
        taken as its on-resistance."""
        if not 0 < end_v < start_v <= self.volts[-1]:
            raise DriverError(f"a swing from {start_v:g} V to {end_v:g} V lies outside the sweep to "
                              f"{self.volts[-1]:g} V")
        first = self.volts[1]
        if end_v < first:
            tail = self.on_ohm * math.log(first / end_v)
            low = first
        else:
            tail, low = 0.0, end_v
        inside = (self.volts > low) & (self.volts < start_v)
        volts = np.concatenate(([low], self.volts[inside], [start_v]))
        ohms = volts / np.interp(volts, self.volts, self.amps)
        return tail + float(np.sum((ohms[1:] + ohms[:-1]) * np.diff(np.log(volts))) / 2)

    def step_ohm(self, swing_v, ratio):
        """The resistance that settles a lone capacitor from a swing to swing / ratio in the
        same time as the stage does, for a plate that the stage moves."""
        return self.seconds_per_farad(swing_v, swing_v / ratio) / math.log(ratio)

    def scaled(self, factor):
        return Curve(self.volts, self.amps * factor)


def _check_stage(stage):
    if stage.kind not in ("n", "p") or not stage.widths_um:
        raise DriverError(f"{stage} is not an NMOS or PMOS stage")
    for width in stage.widths_um + (stage.length_um,):
        if not (isinstance(width, (int, float)) and math.isfinite(width) and width > 0):
            raise DriverError(f"{stage} has a size that is not a positive number")


@lru_cache(maxsize=None)
def _curves(stages, process, temp_c, vdd):
    top = vdd + BEYOND_V
    lines = ["* driver stages, written by aubsize", header(process, temp_c),
             f"vdd VDD 0 {vdd}", "vss VSS 0 0", "vsweep sweep 0 0"]
    names = []
    for index, stage in enumerate(stages):
        _check_stage(stage)
        name = f"s{index}"
        if stage.kind == "n":
            lines.append(f"v{name} sweep {name}_out 0")
        else:
            lines += [f"b{name} {name}_source 0 v={vdd}-v(sweep)", f"v{name} {name}_source {name}_out 0"]
        lines += stage.cards(name, f"{name}_out")
        names.append(f"i(v{name})")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"dc vsweep 0 {top:.6g} {SWEEP_STEP_V}", "wrdata stages.txt " + " ".join(names), ".endc", ".end", ""]
    with tempfile.TemporaryDirectory() as folder:
        run("\n".join(lines), folder)
        try:
            table = read_table(Path(folder) / "stages.txt", ["v-sweep"] + names)
        except MeasurementError as error:
            raise DriverError(f"the stage sweep at {process}, {temp_c:g} C: {error}") from None
    volts = table["v-sweep"]
    if len(volts) != round(top / SWEEP_STEP_V) + 1:
        raise DriverError(f"the stage sweep at {process}, {temp_c:g} C stopped at {volts[-1]:g} V")
    found = {}
    for stage, name in zip(stages, names):
        # The NMOS sinks from the swept node and the PMOS sources into it, so both read positive.
        amps = table[name] if stage.kind == "n" else -table[name]
        amps = amps - amps[0]
        if not np.all(amps[1:] > 0):
            raise DriverError(f"{stage} at {process}, {temp_c:g} C carries no current at some drop")
        found[stage] = Curve(volts, amps)
    return found


def curves(stages, process, temp_c, vdd):
    """Current against drop of each stage at a corner, from one ngspice sweep."""
    return _curves(tuple(dict.fromkeys(stages)), process, float(temp_c), float(vdd))


@lru_cache(maxsize=None)
def _transmission(wn_um, wp_um, length_um, process, temp_c, vdd):
    lines = ["* transmission gate, written by aubsize", header(process, temp_c),
             f"vdd VDD 0 {vdd}", "vss VSS 0 0", "vin a 0 0", f"vdrop a b {TRANSMISSION_DROP_V}",
             fingered("n", "n", "a", "VDD", "b", wn_um, length_um).card(),
             fingered("p", "p", "a", "VSS", "b", wp_um, length_um).card(),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             f"dc vin 0 {vdd:.6g} {TRANSMISSION_STEP_V}", "wrdata gate.txt i(vdrop)", ".endc", ".end", ""]
    with tempfile.TemporaryDirectory() as folder:
        run("\n".join(lines), folder)
        try:
            table = read_table(Path(folder) / "gate.txt", ["v-sweep", "i(vdrop)"])
        except MeasurementError as error:
            raise DriverError(f"the transmission gate sweep at {process}, {temp_c:g} C: {error}") from None
    current = -table["i(vdrop)"]
    if not np.all(current > 0):
        raise DriverError(f"the transmission gate at {process}, {temp_c:g} C conducts no current somewhere")
    return float(np.max(TRANSMISSION_DROP_V / current))


def transmission_ohm(wn_um, wp_um, process, temp_c, vdd, length_um=0.13):
    """Largest resistance of a transmission gate, NMOS gate at vdd and PMOS gate at 0, over an
    input from 0 to vdd."""
    for width in (wn_um, wp_um, length_um):
        if not (isinstance(width, (int, float)) and math.isfinite(width) and width > 0):
            raise DriverError(f"the transmission gate has a size {width!r} that is not a positive number")
    return _transmission(float(wn_um), float(wp_um), float(length_um), process, float(temp_c), float(vdd))
