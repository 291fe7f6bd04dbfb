import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import design, kit
from ..sizing import devices
from ..sizing import offset as hand
from ..benches import settle
from ..spice import SpiceError
from . import offset

DB_BAND = 1.5
RELATIVE_BAND = 0.2
MISS_PREFIX = "aubsize:miss:prediction_"


class ComparisonError(RuntimeError):
    pass


@dataclass(frozen=True)
class Prediction:
    figure: str
    sized: str
    unit: str

    def deviation(self, predicted, measured):
        """How far the prediction lies from ngspice, in dB or as a fraction of the ngspice figure."""
        if self.unit == "dB":
            return predicted - measured
        if measured == 0:
            return 0.0 if predicted == 0 else math.inf
        return (predicted - measured) / abs(measured)

    def misses(self, deviation):
        band = DB_BAND if self.unit == "dB" else RELATIVE_BAND
        return abs(deviation) > band


# The track bench's figure beside the switch sizing's figure of the same corner.
SWITCH = [
    Prediction("ron_0v_ohm", "ron_at_0v_ohm", "ohm"),
    Prediction("ron_mid_ohm", "ron_at_common_mode_ohm", "ohm"),
    Prediction("ron_vdd_ohm", "ron_at_vdd_ohm", "ohm"),
    Prediction("switch_sfdr_db", "sfdr_db", "dB"),
    Prediction("track_error_lsb", "step_error_lsb", "LSB"),
]
DECISION = [Prediction("decision_ns", "decision_ns", "ns"), Prediction("energy_fj", "energy_fj", "fJ")]
NOISE = [Prediction("comparator_uv", "noise_uv", "uV")]
# The settle bench's worst step beside the worst step of the sizing's RC network, its current
# beside the charge count at the same codes, and the capacitances that it reads from each
# extracted side beside the design inputs, which are the same at every corner.
SETTLE = [Prediction("dac_settle_ns", "worst_ns", "ns"), Prediction("cdac_ua", "charge_ua", "uA")]
INPUTS = [Prediction(f"{name}_{side}_ff", f"{name}_ff", "fF") for name in ("x", "tx", "top") for side in settle.SIDES]

# The RC model of the whole network on the extracted capacitances and the measured drivers beside
# the bench's slower MSB step, within a band that a model a factor of two off leaves.
HAND = Prediction("msb_rc_ns", None, "ns")
HAND_BAND = (1 / 1.5, 1.5)

# The hand estimate against the long run of make mc, and the run's short sigma against the
# band in which a sigma of its first samples lies.
OFFSET = Prediction("offset_sigma_mv", None, "mV")
OFFSET_RUN = Prediction("offset_sigma_run_mv", None, "mV")


@dataclass(frozen=True)
class Block:
    bench: str
    log: str
    section: tuple
    wanted: list


DRAWN = ("comparator_pair", "drawn")
BLOCKS = {
    "track": Block("track", "command.log", ("switch",), SWITCH),
    "decision": Block("decision", "post.log", DRAWN, DECISION),
    "noise": Block("noise", "command.log", DRAWN, NOISE),
}
NAMES = [*BLOCKS, "settle", "offset"]


@dataclass(frozen=True)
class Row:
    prediction: Prediction
    corner: str
    predicted: float
    measured: float
    band: tuple = None

    @property
    def deviation(self):
        return self.prediction.deviation(self.predicted, self.measured)

    @property
    def missed(self):
        if self.band is not None:
            return not self.band[0] <= self.measured / self.predicted <= self.band[1]
        return self.prediction.misses(self.deviation)


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ComparisonError(f"{where} is not a finite number: {value!r}")
    return float(value)


def predictions(sizes_path, section, wanted):
    """Figures of each corner of a section of the sizes file, by corner name."""
    path = Path(sizes_path)
    section = (section,) if isinstance(section, str) else tuple(section)
    name = ".".join(section)
    try:
        found = json.loads(path.read_text())
        for key in section:
            found = found[key]
        corners = found["corners"]
    except FileNotFoundError:
        raise ComparisonError(f"{path} is missing") from None
    except (KeyError, TypeError, json.JSONDecodeError) as error:
        raise ComparisonError(f"{path} has no corners of [{name}]: {error}") from None
    if not isinstance(corners, list):
        raise ComparisonError(f"{path} gives the corners of [{name}] as {type(corners).__name__}, not a list")
    found = {}
    for row in corners:
        if not isinstance(row, dict) or "name" not in row:
            raise ComparisonError(f"{path}: a corner of [{name}] has no name")
        missing = [p.sized for p in wanted if p.sized not in row]
        if missing:
            raise ComparisonError(f"{path}: corner {row['name']} of [{name}] has no {', '.join(missing)}")
        found[row["name"]] = {p.figure: _number(row[p.sized], f"{path}: {row['name']} {p.sized}") for p in wanted}
    if not found:
        raise ComparisonError(f"{path} lists no corner of [{name}]")
    return found


def chosen(predicted, corners, what):
    """The predictions of the named corners, all of them if none is named."""
    if not corners:
        return predicted
    unknown = [corner for corner in corners if corner not in predicted]
    if unknown:
        raise ComparisonError(f"{what} has no prediction at {', '.join(unknown)}")
    return {corner: predicted[corner] for corner in corners}


LINE = re.compile(r"^(\w+) = (\S+)$")


def printed(path):
    """The figures that a bench printed as name = number."""
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"{path} is missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ComparisonError(f"{path}:{number}: {match.group(1)} is not a number: {match.group(2)!r}") from None
        figures[match.group(1)] = _number(value, f"{path}:{number}: {match.group(1)}")
    return figures


def measured(run_folder, bench, corners, wanted, log="command.log"):
    """Figures of the bench at every corner, from the logs of a signoff run."""
    found = {}
    for corner in corners:
        path = Path(run_folder) / "spec" / bench / corner / log
        figures = printed(path)
        missing = [p.figure for p in wanted if p.figure not in figures]
        if missing:
            raise ComparisonError(f"{path} printed no {', '.join(missing)}")
        found[corner] = {p.figure: figures[p.figure] for p in wanted}
    return found


def rows(predicted, simulated, wanted):
    return [Row(p, corner, predicted[corner][p.figure], simulated[corner][p.figure])
            for p in wanted for corner in predicted]


def offset_rows(run_folder, long_path, corners):
    """The hand estimate against the sigma of make mc, and the run's sigma against the band of
    a sigma of the first of those samples, with a line naming where each figure came from."""
    if corners and hand.CORNER not in corners:
        raise ComparisonError(f"the offset is compared at {hand.CORNER} only, which the named corners leave out")
    try:
        long = offset.long_run(long_path)
        corner, count, short = offset.run_sigma(Path(run_folder) / "spec" / "values.csv")
        if corner != hand.CORNER:
            raise ComparisonError(f"the run gives {offset.ROW} at {corner}, not at {hand.CORNER}")
        band = offset.subset_band(count, long["count"])
        estimate = hand.estimate().total_mv
    except (OSError, SpiceError, kit.KitError, devices.DeviceTableError, design.DesignError) as error:
        raise ComparisonError(f"the offset can't be compared: {error}") from None
    sources = [f"{OFFSET.figure}: tool python -m aubsize.sizing.offset, ngspice the sigma of {long['count']} "
               f"samples from {long['command']} at commit {long['commit']}",
               f"{OFFSET_RUN.figure}: tool that sigma of {long['count']}, ngspice the run's sigma of its first "
               f"{count}, {100 * offset.CONFIDENCE:g} % band {band[0]:.3f} to {band[1]:.3f} times the tool"]
    return [Row(OFFSET, corner, estimate, long["sigma_mv"]),
            Row(OFFSET_RUN, corner, long["sigma_mv"], short, band)], sources


def cdac_predictions(sizes_path):
    """The sizing's worst settling, mean charge count over its codes and design inputs of the
    CDAC, by corner, under the figure names of the settle bench."""
    path = Path(sizes_path)
    try:
        cdac = json.loads(path.read_text())["cdac"]
        settling, charges, inputs = cdac["settling"], cdac["charge_ua"], cdac["inputs"]
        found = {}
        for corner, row in settling.items():
            codes = [_number(value, f"{path}: {corner} charge_ua") for value in charges[corner].values()]
            if not codes:
                raise ComparisonError(f"{path} gives no charge count at {corner}")
            found[corner] = {"dac_settle_ns": _number(row["worst_ns"], f"{path}: {corner} worst_ns"),
                             "cdac_ua": sum(codes) / len(codes)}
            found[corner].update({p.figure: _number(inputs[p.sized], f"{path}: {p.sized}") for p in INPUTS})
    except FileNotFoundError:
        raise ComparisonError(f"{path} is missing") from None
    except (KeyError, TypeError, AttributeError, json.JSONDecodeError) as error:
        raise ComparisonError(f"{path} has no CDAC predictions: {error!r}") from None
    if not found:
        raise ComparisonError(f"{path} lists no corner of the CDAC's settling")
    return found


def settle_rows(run_folder, sizes_path, corners):
    """The sizing's CDAC predictions and the RC model beside the settle bench at each corner, with
    a line naming where each figure came from."""
    predicted = chosen(cdac_predictions(sizes_path), corners, "bench settle")
    extra = [HAND, Prediction("msb_settle_ns", None, "ns")]
    simulated = measured(run_folder, "settle", predicted, SETTLE + INPUTS + extra)
    found = rows(predicted, simulated, SETTLE + INPUTS)
    found += [Row(HAND, corner, simulated[corner][HAND.figure], simulated[corner]["msb_settle_ns"], HAND_BAND)
              for corner in predicted]
    sources = ["dac_settle_ns and cdac_ua: tool the worst step of the sizing's RC network and the mean of its charge "
               "count at codes 1, 511 and 1022; x, tx and top: tool the design inputs, ngspice the settle bench's "
               "reading of each extracted side",
               f"{HAND.figure}: tool the RC network of each side on its extracted capacitances and its driver paths "
               f"at {settle.DROP * 1e3:g} mV from the rail, ngspice the slower MSB step of the settle bench, "
               f"band {HAND_BAND[0]:.3f} to {HAND_BAND[1]:.3f} times the tool"]
    return found, sources


def _distance(row):
    """How far a row lies from ngspice: dB apart, or the factor between the two figures, so
    that a prediction ten times too small counts as far as one ten times too large."""
    if row.prediction.unit == "dB":
        return abs(row.deviation)
    if row.predicted > 0 and row.measured > 0:
        return abs(math.log(row.predicted / row.measured))
    return math.inf


def worst(rows_of_figure):
    """The row of a figure that lies farthest from ngspice."""
    return max(rows_of_figure, key=_distance)


def pending_keys(path):
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"{path} is missing")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}


def unlisted_misses(table, listed):
    """Figures with a miss at some corner and no row of their own in the pending list."""
    figures = []
    for prediction in dict.fromkeys(row.prediction for row in table):
        if any(row.missed for row in table if row.prediction == prediction):
            if MISS_PREFIX + prediction.figure not in listed:
                figures.append(prediction.figure)
    return figures


def _format(value):
    return f"{value:.4g}"


def _deviation(row):
    if row.band is not None:
        return f"{row.measured / row.predicted:.3f} times, band {row.band[0]:.3f} to {row.band[1]:.3f}"
    if row.prediction.unit == "dB":
        return f"{row.deviation:+.2f} dB"
    return f"{100 * row.deviation:+.1f} %"


def lines(table):
    out = ["| figure | corner | tool | ngspice | deviation | |", "|---|---|---|---|---|---|"]
    for row in table:
        out.append(f"| {row.prediction.figure} | {row.corner} | {_format(row.predicted)} | "
                   f"{_format(row.measured)} | {_deviation(row)} | {'miss' if row.missed else ''} |")
    for prediction in dict.fromkeys(row.prediction for row in table):
        missed = [row for row in table if row.prediction == prediction and row.missed]
        if missed:
            far = worst(missed)
            out.append(f"miss: {prediction.figure}, worst at {far.corner}, tool {_format(far.predicted)} "
                       f"against ngspice {_format(far.measured)} {prediction.unit}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aubsize compare")
    parser.add_argument("--run", default="build/signoff/sar_adc", help="the folder of a signoff run")
    parser.add_argument("--sizes", default=str(design.ROOT / "design" / "sizes.json"))
    parser.add_argument("--pending", default=str(design.ROOT / "signoff" / "pending"))
    parser.add_argument("--long-run", default=str(offset.LONG_RUN), help="the offsets that make mc wrote")
    parser.add_argument("--corner", action="append", dest="corners", metavar="NAME",
                        help="a corner to compare, once for each; every corner of the predictions if none")
    parser.add_argument("benches", nargs="*", default=NAMES)
    arguments = parser.parse_args(argv)
    try:
        unknown = [name for name in arguments.benches if name not in NAMES]
        if unknown:
            raise ComparisonError(f"no predictions for bench {', '.join(unknown)}")
        table, sources = [], []
        for name in arguments.benches:
            if name in ("offset", "settle"):
                found, named = (offset_rows(arguments.run, arguments.long_run, arguments.corners) if name == "offset"
                                else settle_rows(arguments.run, arguments.sizes, arguments.corners))
                table += found
                sources += named
                continue
            block = BLOCKS[name]
            predicted = chosen(predictions(arguments.sizes, block.section, block.wanted), arguments.corners,
                               f"bench {name}")
            table += rows(predicted, measured(arguments.run, block.bench, predicted, block.wanted, block.log),
                          block.wanted)
        listed = pending_keys(arguments.pending)
    except ComparisonError as error:
        print(f"aubsize compare: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines(table) + sources))
    unlisted = unlisted_misses(table, listed)
    for figure in unlisted:
        print(f"aubsize compare: {figure} misses by more than {DB_BAND} dB or {100 * RELATIVE_BAND:g} %, or "
              f"outside its band, and has no row {MISS_PREFIX}{figure} in the pending list", file=sys.stderr)
    return 1 if unlisted else 0


if __name__ == "__main__":
    sys.exit(main())
