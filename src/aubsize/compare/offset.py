import argparse
import csv
import math
import re
import sys
import tempfile
from pathlib import Path

from .. import design, kit
from ..benches import MeasurementError, offset
from ..circuits import comparator as circuit
from ..sizing import devices
from ..sizing import offset as hand
from ..spice import SpiceError, bench

ROW = "offset_sigma_mv"
BAND = (0.7, 1.4)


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
        return offset.measure(output, hand.spec_corner(hand.CORNER)["vdd"])["offset_mv"]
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
            found[group] = (moved, abs(moved * 1e-3 / SHIFT_V) * hand.pelgrom_mv(schematic))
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
    parser = argparse.ArgumentParser(prog="python -m aubsize.compare.offset")
    parser.add_argument("--values", help="signoff's spec/values.csv, to hold the estimate against offset_sigma_mv")
    parser.add_argument("--extracted", help="the extracted comparator, to shift the gates of the latch pairs")
    arguments = parser.parse_args(argv)
    if not (arguments.values or arguments.extracted):
        parser.error("give --values, --extracted or both")
    try:
        found = hand.estimate()
        print("\n".join(hand.lines(found)))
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
