import argparse
import json
import math
import os
import sys
from pathlib import Path

from .. import design
from ..tables import MeasurementError, crossing, integral, read_table, value_at


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasurementError("SIGNOFF_VDD is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not value > 0:
        raise MeasurementError(f"SIGNOFF_VDD must be positive, not {value}")
    return value


def sampled_units():
    """Count and side in um of the cap_cmim units that make the sampled capacitance of a side."""
    sizes = json.loads((design.ROOT / "design" / "sizes.json").read_text())["capacitor"]
    units = round(sizes["sampled_pf"] * 1e3 / sizes["unit_ff"])
    if abs(units * sizes["unit_ff"] - sizes["sampled_pf"] * 1e3) > 0.01 * sizes["sampled_pf"] * 1e3:
        raise MeasurementError(f"{units} units of {sizes['unit_ff']} fF do not make {sizes['sampled_pf']} pF")
    return units, sizes["unit_side_um"]


def report(figures, stream=None):
    stream = stream or sys.stdout
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.6g}", file=stream)


def main_guard(measure):
    try:
        report(measure())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def command_main(prog, measure, cases, case_folder, tolerances_help, tolerances=None, arguments=None):
    """Run a command bench at signoff's corner, or with --cases write the decks of its test
    cases and simulate nothing."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--tolerances", default=tolerances, help=tolerances_help)
    parser.add_argument("--cases", metavar="FOLDER", nargs="?", const=str(case_folder),
                        help="write the decks of the test cases into FOLDER (by default tests/cases) and simulate "
                             "nothing")
    chosen = parser.parse_args(arguments)
    if chosen.cases is None:
        main_guard(lambda: measure(chosen.tolerances))
        return
    try:
        for name, text in cases().items():
            path = Path(chosen.cases) / name
            path.write_text(text)
            print(f"wrote {path}")
    except (MeasurementError, design.DesignError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
