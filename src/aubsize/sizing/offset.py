import argparse
import csv
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import design, kit
from ..benches import MeasurementError, offset
from ..circuits import comparator as circuit
from . import devices, mismatch
from .comparator import _integrator
from .spice import SpiceError, bench

CORNER = "tt_27"
ROW = "offset_sigma_mv"
BAND = (0.7, 1.4)


@dataclass
class Estimate:
    pair_mv: float
    enable_mv: float
    gm_over_id: float
    drop_v: float

    @property
    def gain(self):
        return self.gm_over_id * self.drop_v

    @property
    def total_mv(self):
        return math.hypot(self.pair_mv, self.enable_mv / self.gain)


def _corner(name):
    for corner in design.limits().get("corner", []):
        if corner["name"] == name:
            return corner
    raise design.DesignError(f"the specification has no corner {name}")


def _pelgrom_mv(devices):
    """Offset sigma in mV of a mirrored pair whose one side is these devices."""
    models = {mos.model for mos in devices}
    if len(models) != 1:
        raise design.DesignError(f"a side of a pair mixes the models {', '.join(sorted(models))}")
    area = sum(mos.w * mos.l for mos in devices)
    return mismatch.pair_sigma_v(mismatch.threshold_coefficient(models.pop()), area) * 1e3


def estimate(corner_name=CORNER, table=None):
    """Input offset sigma of the comparator from threshold mismatch.

    The input pair adds its own Pelgrom sigma. The enable PMOS of the latch have their gates
    on the integrator nodes, and the latch takes over once those nodes have fallen by one PMOS
    threshold, where the enable devices start to feed the latch nodes. The enable pair's
    mismatch is divided by the integrator gain up to then, the drawn pair's gm/Id at its
    evaluation bias times that drop.
    """
    corner = _corner(corner_name)
    process, temp = corner["process"], corner["temp"]
    table = devices.load() if table is None else table
    enable = next(mos for mos in circuit.devices() if mos.name == "enable_p")
    current, transconductance, _ = _integrator(process, temp)
    point = table.point(enable.model, process, temp, enable.l, 0.0)
    point = table.point(enable.model, process, temp, enable.l, point["vth_v"])
    return Estimate(pair_mv=_pelgrom_mv(circuit.input_units("p", circuit.drawn_pair())),
                    enable_mv=_pelgrom_mv([enable]), gm_over_id=transconductance / current,
                    drop_v=point["vth_v"])


# GATE SHIFTS IN THE EXTRACTED COMPARATOR
# Each shift moves the gate of the INP-side devices of one mirrored pair by SHIFT_V through a
# source, and the offset bench finds the trip point against the unshifted netlist.
SHIFT_V = 0.02
SHIFTED = {"enable": ["enable_p"], "reset": ["reset_p"], "cross_pmos": ["latch_pp"], "cross_nmos": ["latch_pn"]}
SIZE = re.compile(r"\b([wl])=([\d.eE+-]+)u\b")


def _base(net):
    return net.split("__")[0]


def matching(lines, schematic):
    """Indices of the extracted device lines that stand for the schematic devices, found by
    model, gate and channel nets, and checked to hold the same gate area."""
    wanted = {(mos.model, mos.gate, frozenset((mos.drain, mos.source))) for mos in schematic}
    found, area = [], 0.0
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6:
            continue
        drain, gate, source, _, model = fields[1:6]
        if (model, _base(gate), frozenset((_base(drain), _base(source)))) not in wanted:
            continue
        sizes = dict(SIZE.findall(line))
        if set(sizes) != {"w", "l"}:
            raise design.DesignError(f"the extracted device {fields[0]} gives no w and l in um")
        found.append(index)
        area += float(sizes["w"]) * float(sizes["l"])
    drawn = sum(mos.w * mos.l for mos in schematic)
    if not math.isclose(area, drawn, rel_tol=0.01):
        names = ", ".join(mos.name for mos in schematic)
        raise design.DesignError(f"the extracted devices of {names} hold {area:.4g} um2 of gate, not {drawn:.4g}")
    return found


def shifted(text, schematic, shift_v=SHIFT_V):
    """The extracted netlist with the gates of the schematic devices raised by shift_v."""
    lines = text.splitlines()
    chosen = set(matching(lines, schematic))
    out = []
    for index, line in enumerate(lines):
        if index not in chosen:
            out.append(line)
            continue
        fields = line.split()
        gate = fields[2]
        fields[2] = f"{gate}_shifted_{fields[0]}"
        out += [" ".join(fields), f"Vshift_{fields[0]} {fields[2]} {gate} {shift_v:g}"]
    return "\n".join(out) + "\n"


def _trip_mv(text, folder):
    netlist = Path(folder) / "comparator.spice"
    netlist.write_text(text)
    output = bench(offset.deck(), netlist, folder)
    try:
        return offset.measure(output, _corner(CORNER)["vdd"])["offset_mv"]
    except MeasurementError as error:
        raise SpiceError(f"the offset bench failed: {error}") from None


def shifts(path):
    """Trip-point shift in mV of each group of SHIFTED, and the share in mV that its Pelgrom
    sigma adds at the input, from nominal runs at the typical corner."""
    text = Path(path).read_text()
    parts = {mos.name: mos for mos in circuit.devices()}
    with tempfile.TemporaryDirectory() as folder:
        base = _trip_mv(text, folder)
        found = {}
        for group, names in SHIFTED.items():
            schematic = [parts[name] for name in names]
            moved = _trip_mv(shifted(text, schematic), folder) - base
            found[group] = (moved, abs(moved * 1e-3 / SHIFT_V) * _pelgrom_mv(schematic))
    return found


# AGAINST THE SIMULATED SIGMA
def simulated_sigma_mv(path):
    """The row offset_sigma_mv of a values.csv that signoff wrote."""
    path = Path(path)
    if not path.is_file():
        raise design.DesignError(f"{path} is missing")
    with path.open(newline="") as stream:
        rows = [row for row in csv.DictReader(stream) if row.get("row") == ROW]
    if len(rows) != 1:
        raise design.DesignError(f"{path} holds {len(rows)} rows {ROW}, not one")
    if not re.search(r"sigma of \d+ samples", rows[0].get("where") or ""):
        raise design.DesignError(f"{path} gives {ROW} at {rows[0].get('where')!r}, not as a sigma of samples")
    try:
        value = float(rows[0]["value"])
    except (TypeError, ValueError):
        raise design.DesignError(f"{path} gives {ROW} as {rows[0]['value']!r}, which is not a number") from None
    if not value > 0 or not math.isfinite(value):
        raise design.DesignError(f"{path} gives {ROW} as {value:g}, which is not a positive sigma")
    return value


def ratio(simulated_mv, estimate_mv):
    """Simulated sigma over the hand estimate, which must lie in BAND."""
    value = simulated_mv / estimate_mv
    if not BAND[0] <= value <= BAND[1]:
        raise design.DesignError(f"the simulated sigma {simulated_mv:.3g} mV is {value:.3f} times the hand "
                                 f"estimate {estimate_mv:.3g} mV, outside {BAND[0]:g} to {BAND[1]:g}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aubsize.sizing.offset")
    parser.add_argument("--values", help="signoff's spec/values.csv, to hold the estimate against offset_sigma_mv")
    parser.add_argument("--extracted", help="the extracted comparator, to shift the gates of the latch pairs")
    arguments = parser.parse_args(argv)
    try:
        found = estimate()
        print(f"pair_mv = {found.pair_mv:.3f}")
        print(f"gm_over_id = {found.gm_over_id:.2f}")
        print(f"drop_v = {found.drop_v:.3f}")
        print(f"gain = {found.gain:.2f}")
        print(f"enable_mv = {found.enable_mv:.3f}")
        print(f"enable_input_mv = {found.enable_mv / found.gain:.3f}")
        print(f"estimate_mv = {found.total_mv:.3f}")
        if arguments.extracted:
            moved = shifts(arguments.extracted)
            for group, (shift, share) in moved.items():
                print(f"shifted_{group}_trip_mv = {shift:.4f}")
                print(f"shifted_{group}_input_mv = {share:.3f}")
            print(f"simulated_gain = {SHIFT_V * 1e3 / abs(moved['enable'][0]):.2f}")
            latch = math.hypot(*(share for _, share in moved.values()))
            print(f"shifted_estimate_mv = {math.hypot(found.pair_mv, latch):.3f}")
        if arguments.values:
            simulated = simulated_sigma_mv(arguments.values)
            print(f"simulated_mv = {simulated:.3f}")
            print(f"ratio = {ratio(simulated, found.total_mv):.3f}")
    except (OSError, SpiceError, kit.KitError, devices.DeviceTableError, design.DesignError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
