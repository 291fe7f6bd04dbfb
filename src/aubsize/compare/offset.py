import argparse
import csv
import math
import re
import statistics
import sys
import tempfile
from pathlib import Path

from scipy import stats

from .. import design, kit
from ..benches import MeasurementError, offset
from ..circuits import comparator as circuit
from ..sizing import devices
from ..sizing import offset as hand
from ..spice import SpiceError, bench

ROW = "offset_sigma_mv"
BAND = (0.7, 1.4)
CONFIDENCE = 0.95
LONG_RUN = design.ROOT / "doc" / "runs" / "offset_mc.csv"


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
WHERE = re.compile(r"^(\w+), sigma of (\d+) samples$")


def run_sigma(path):
    """Corner, sample count and value in mV of the row offset_sigma_mv of a values.csv that signoff wrote."""
    path = Path(path)
    if not path.is_file():
        raise design.DesignError(f"{path} is missing")
    with path.open(newline="") as stream:
        rows = [row for row in csv.DictReader(stream) if row.get("row") == ROW]
    if len(rows) != 1:
        raise design.DesignError(f"{path} holds {len(rows)} rows {ROW}, not one")
    where = WHERE.match((rows[0].get("where") or "").strip())
    if not where:
        raise design.DesignError(f"{path} gives {ROW} at {rows[0].get('where')!r}, not as a sigma of samples")
    try:
        value = float(rows[0]["value"])
    except (TypeError, ValueError):
        raise design.DesignError(f"{path} gives {ROW} as {rows[0]['value']!r}, which is not a number") from None
    if not value > 0 or not math.isfinite(value):
        raise design.DesignError(f"{path} gives {ROW} as {value:g}, which is not a positive sigma")
    return where.group(1), int(where.group(2)), value


def simulated_sigma_mv(path):
    """The row offset_sigma_mv of a values.csv that signoff wrote."""
    return run_sigma(path)[2]


# THE LONG RUN OF MAKE MC
MADE_AT = re.compile(r"^#.* from (.+) at commit (\w+);")


def long_run(path):
    """Sigma, sample count, command and commit of the offsets that make mc wrote, seeds 1 to N."""
    path = Path(path)
    if not path.is_file():
        raise design.DesignError(f"{path} is missing")
    lines = path.read_text().splitlines()
    made = MADE_AT.match(lines[0]) if lines else None
    if not made:
        raise design.DesignError(f"{path} does not begin with the line that names its command and commit")
    if len(lines) < 2 or lines[1].strip() != "seed,offset_mv":
        raise design.DesignError(f"{path}:2 is not the header seed,offset_mv")
    offsets = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        try:
            seed, value = int(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise design.DesignError(f"{path}:{number}: {line!r} is not a seed and an offset") from None
        if len(fields) != 2 or seed != len(offsets) + 1 or not math.isfinite(value):
            raise design.DesignError(f"{path}:{number}: {line!r} is not seed {len(offsets) + 1} and a finite offset")
        offsets.append(value)
    if len(offsets) < 3:
        raise design.DesignError(f"{path} holds {len(offsets)} samples, too few for a sigma")
    if not statistics.stdev(offsets) > 0:
        raise design.DesignError(f"{path} holds {len(offsets)} equal offsets, no sigma")
    return {"sigma_mv": statistics.stdev(offsets), "count": len(offsets), "command": made.group(1),
            "commit": made.group(2)}


def subset_band(count, total, confidence=CONFIDENCE):
    """Bounds, as factors of the sigma of total Gaussian samples, within which the sigma of the
    first count of them lies with the given confidence.

    About their own means, the squares of the first count samples, of the other total - count
    and the one term between the two means add up to the squares of all total samples. The
    three are independent chi-square parts of count - 1, total - count - 1 and 1 degrees, so the
    first part's share of the whole is Beta((count - 1) / 2, (total - count) / 2) whatever the
    sigma, and the ratio of the two sample variances is that share times (total - 1) / (count - 1).
    """
    for name, value in (("count", count), ("total", total)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise design.DesignError(f"the sample {name} {value!r} is not a whole number")
    if not 2 <= count < total:
        raise design.DesignError(f"a sigma of {count} samples can't be held against one of {total} that holds them")
    if not 0 < confidence < 1:
        raise design.DesignError(f"confidence {confidence!r} must lie between 0 and 1")
    tail = (1 - confidence) / 2
    shape = ((count - 1) / 2, (total - count) / 2)
    scale = (total - 1) / (count - 1)
    return tuple(math.sqrt(scale * stats.beta.ppf(quantile, *shape)) for quantile in (tail, 1 - tail))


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
