import argparse
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

from .. import design
from ..circuits.cdac import SIDES
from ..sizing import cdac
from ..sizing.capacitor import corner_rows
from ..spice import SpiceError
from ..tables import MeasurementError
from .input_charge import measure

PARTS = ("cdac", "comparator", "switch")
SETTLE_V = 0.6
DESCRIPTIONS = {
    "x_ff": "X to everything but T, fF of one side,",
    "tx_ff": "X to T, in parallel with the bridge, fF of one side,",
    "top_ff": "The CDAC's own parasitic on T but for X and the bottom plates, fF of one side,",
    "comparator_ff": ("Large-signal charge of the comparator's input from the sampled voltage to 0.6 V over the "
                      "voltage, fF by process, both inputs and the process's corners averaged"),
    "switch_top_ff": "The sampling switch's parasitic on TOP while it holds, fF, the corners averaged",
}


class CalibrationError(RuntimeError):
    pass


# MEASURED INPUTS
def cdac_inputs(folder):
    """X, X-to-T and T parasitics, each the mean of both sides, and the figures of each side."""
    sides = {side: cdac.parasitics(Path(folder) / f"cdac_{side}.spice", f"cdac_{side}") for side in SIDES}
    values, notes = {}, {}
    for name in ("x_ff", "tx_ff", "top_ff"):
        figures = {side: getattr(found, name) for side, found in sides.items()}
        values[name] = statistics.fmean(figures.values())
        notes[name] = " and ".join(f"cdac_{side} ({value:.2f})" for side, value in figures.items())
    return values, notes


def comparator_inputs(folder, corners):
    """Large-signal capacitance of both comparator inputs, averaged over inputs and over the
    corners of each process, with INP and INN moving apart from the rails to SETTLE_V."""
    path = Path(folder) / "comparator.spice"
    found = {}
    for process in cdac.PROCESSES:
        runs = [corner for corner in corners if corner["process"] == process]
        if not runs:
            raise CalibrationError(f"the specification has no corner at process {process}")
        figures = []
        for corner in runs:
            vdd = corner["vdd"]
            held = {"VDD": vdd, "VSS": 0.0, "CLK": 0.0}
            moving = {"INP": (vdd, 0.0), "INN": (0.0, vdd)}
            figures += measure(path, "comparator", corner, held, moving, SETTLE_V).values()
        found[process] = statistics.fmean(figures)
    return {"comparator_ff": found}, {"comparator_ff": "the extracted comparator"}


def switch_inputs(folder, corners):
    """Large-signal capacitance of TOP of the held switch over the corners, IN at SETTLE_V."""
    path = Path(folder) / "bootstrap.spice"
    figures = []
    for corner in corners:
        vdd = corner["vdd"]
        held = {"VDD": vdd, "VSS": 0.0, "TRACK": 0.0, "IN": SETTLE_V}
        figures.append(measure(path, "bootstrap", corner, held, {"TOP": (vdd, 0.0)}, SETTLE_V)["TOP"])
    return {"switch_top_ff": statistics.fmean(figures)}, {"switch_top_ff": "the extracted bootstrap"}


def measured(folder, parts=PARTS, limits=None):
    corners = corner_rows(design.limits() if limits is None else limits)
    values, notes = {}, {}
    for part in parts:
        if part == "cdac":
            found = cdac_inputs(folder)
        elif part == "comparator":
            found = comparator_inputs(folder, corners)
        elif part == "switch":
            found = switch_inputs(folder, corners)
        else:
            raise CalibrationError(f"no part {part!r} to calibrate; the parts are {', '.join(PARTS)}")
        values.update(found[0])
        notes.update(found[1])
    return values, notes


# DESIGN FILE
def _text(value):
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {item:.2f}" for key, item in value.items()) + "}"
    return f"{value:.2f}"


def comment(name, note, commit):
    source = f"the mean of {note}" if name in ("x_ff", "tx_ff", "top_ff") else f"on {note}"
    return f"# {DESCRIPTIONS[name]} {source}, from make calibrate at {commit}."


def rewrite(text, values, notes, commit):
    """The design choices with each of values written in the [cdac] table, and the comment
    lines above it replaced by one that names the run."""
    lines = text.splitlines()
    try:
        start = lines.index("[cdac]")
    except ValueError:
        raise CalibrationError("the design choices have no [cdac] table") from None
    end = next((k for k in range(start + 1, len(lines)) if lines[k].startswith("[")), len(lines))
    for name, value in values.items():
        place = next((k for k in range(start + 1, end) if re.match(rf"{name}\s*=", lines[k])), None)
        if place is None:
            raise CalibrationError(f"the [cdac] table has no {name}")
        first = place
        while first > start + 1 and lines[first - 1].startswith("#"):
            first -= 1
        lines[first:place + 1] = [comment(name, notes[name], commit), f"{name} = {_text(value)}"]
        end += 2 - (place + 1 - first)
    rewritten = "\n".join(lines) + "\n"

    table = tomllib.loads(rewritten)["cdac"]
    for name, value in values.items():
        if table[name] != tomllib.loads(f"x = {_text(value)}")["x"]:
            raise CalibrationError(f"{name} did not read back as written")
    return rewritten


def commit_name():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=design.ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()

    try:
        commit = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError) as error:
        raise CalibrationError(f"git can't name the commit: {error}") from None
    return f"{commit} with local changes" if changed else commit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aubsize.benches.calibrate")
    parser.add_argument("extracted", help="folder of the extracted netlists, CELL.spice")
    parser.add_argument("--parts", nargs="+", default=list(PARTS), choices=PARTS)
    parser.add_argument("--design", default=str(design.ROOT / "design" / "sar_adc.toml"))
    arguments = parser.parse_args(argv)
    path = Path(arguments.design)
    try:
        commit = commit_name()
        values, notes = measured(arguments.extracted, arguments.parts)
        text = rewrite(path.read_text(), values, notes, commit)
    except (CalibrationError, cdac.CdacError, MeasurementError, SpiceError, design.DesignError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    path.write_text(text)
    for name, value in values.items():
        print(f"{name} = {_text(value)}")
    print(f"wrote {path}; make update resizes on them")


if __name__ == "__main__":
    main()
