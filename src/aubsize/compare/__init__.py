import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import design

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
BLOCKS = {"track": ("switch", SWITCH)}


@dataclass(frozen=True)
class Row:
    prediction: Prediction
    corner: str
    predicted: float
    measured: float

    @property
    def deviation(self):
        return self.prediction.deviation(self.predicted, self.measured)

    @property
    def missed(self):
        return self.prediction.misses(self.deviation)


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ComparisonError(f"{where} is not a finite number: {value!r}")
    return float(value)


def predictions(sizes_path, section, wanted):
    """Figures of each corner of a section of the sizes file, by corner name."""
    path = Path(sizes_path)
    try:
        corners = json.loads(path.read_text())[section]["corners"]
    except FileNotFoundError:
        raise ComparisonError(f"{path} is missing") from None
    except (KeyError, TypeError, json.JSONDecodeError) as error:
        raise ComparisonError(f"{path} has no corners of [{section}]: {error}") from None
    found = {}
    for row in corners:
        if not isinstance(row, dict) or "name" not in row:
            raise ComparisonError(f"{path}: a corner of [{section}] has no name")
        missing = [p.sized for p in wanted if p.sized not in row]
        if missing:
            raise ComparisonError(f"{path}: corner {row['name']} of [{section}] has no {', '.join(missing)}")
        found[row["name"]] = {p.figure: _number(row[p.sized], f"{path}: {row['name']} {p.sized}") for p in wanted}
    if not found:
        raise ComparisonError(f"{path} lists no corner of [{section}]")
    return found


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


def measured(run_folder, bench, corners, wanted):
    """Figures of the bench at every corner, from the logs of a signoff run."""
    found = {}
    for corner in corners:
        log = Path(run_folder) / "spec" / bench / corner / "command.log"
        figures = printed(log)
        missing = [p.figure for p in wanted if p.figure not in figures]
        if missing:
            raise ComparisonError(f"{log} printed no {', '.join(missing)}")
        found[corner] = {p.figure: figures[p.figure] for p in wanted}
    return found


def rows(predicted, simulated, wanted):
    return [Row(p, corner, predicted[corner][p.figure], simulated[corner][p.figure])
            for p in wanted for corner in predicted]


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


def lines(table):
    out = ["| figure | corner | tool | ngspice | deviation | |", "|---|---|---|---|---|---|"]
    for row in table:
        unit = row.prediction.unit
        deviation = f"{row.deviation:+.2f} dB" if unit == "dB" else f"{100 * row.deviation:+.1f} %"
        out.append(f"| {row.prediction.figure} | {row.corner} | {_format(row.predicted)} | "
                   f"{_format(row.measured)} | {deviation} | {'miss' if row.missed else ''} |")
    for prediction in dict.fromkeys(row.prediction for row in table):
        far = worst([row for row in table if row.prediction == prediction])
        if far.missed:
            out.append(f"miss: {prediction.figure}, worst at {far.corner}, tool {_format(far.predicted)} "
                       f"against ngspice {_format(far.measured)} {prediction.unit}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aubsize compare")
    parser.add_argument("--run", default="build/signoff/sar_adc", help="the folder of a signoff run")
    parser.add_argument("--sizes", default=str(design.ROOT / "design" / "sizes.json"))
    parser.add_argument("--pending", default=str(design.ROOT / "signoff" / "pending"))
    parser.add_argument("benches", nargs="*", default=list(BLOCKS))
    arguments = parser.parse_args(argv)
    try:
        unknown = [name for name in arguments.benches if name not in BLOCKS]
        if unknown:
            raise ComparisonError(f"no predictions for bench {', '.join(unknown)}")
        table = []
        for bench in arguments.benches:
            section, wanted = BLOCKS[bench]
            predicted = predictions(arguments.sizes, section, wanted)
            table += rows(predicted, measured(arguments.run, bench, predicted, wanted), wanted)
        listed = pending_keys(arguments.pending)
    except ComparisonError as error:
        print(f"aubsize compare: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines(table)))
    unlisted = unlisted_misses(table, listed)
    for figure in unlisted:
        print(f"aubsize compare: {figure} misses by more than {DB_BAND} dB or {100 * RELATIVE_BAND:g} % "
              f"and has no row {MISS_PREFIX}{figure} in the pending list", file=sys.stderr)
    return 1 if unlisted else 0


if __name__ == "__main__":
    sys.exit(main())
