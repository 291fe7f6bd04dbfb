import argparse
import sys
from pathlib import Path

from . import design
from .kit import KitError

CELLS = ["comparator"]
BENCHES = ["decision"]


def _netlist(cell):
    from .circuits import comparator
    return {"comparator": comparator.netlist}[cell]()


def _layout(cell, path):
    from .layout import comparator
    {"comparator": comparator.build}[cell](path)


def _deck(name):
    from .benches import decision
    return {"decision": decision.deck}[name]()


def _write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aubsize")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, what in (("netlist", "schematic netlists"), ("layout", "GDS layouts")):
        command = commands.add_parser(name, help=f"write {what}")
        command.add_argument("cells", nargs="*", metavar="CELL")
        command.add_argument("--out", default={"netlist": "netlist", "layout": "build/gds"}[name])
    bench = commands.add_parser("bench", help="write ngspice decks")
    bench.add_argument("benches", nargs="*", metavar="BENCH")
    bench.add_argument("--out", default="build/benches")
    arguments = parser.parse_args(argv)
    known = BENCHES if arguments.command == "bench" else CELLS
    names = getattr(arguments, "benches" if arguments.command == "bench" else "cells") or known
    unknown = [n for n in names if n not in known]
    if unknown:
        parser.error(f"unknown {arguments.command} {', '.join(unknown)}; known: {', '.join(known)}")

    try:
        if arguments.command == "netlist":
            for cell in names:
                _write(Path(arguments.out) / f"{cell}.spice", _netlist(cell))
        elif arguments.command == "layout":
            for cell in names:
                path = Path(arguments.out) / f"{cell}.gds"
                _layout(cell, path)
                print(f"wrote {path}")
        else:
            for name in names:
                _write(Path(arguments.out) / f"{name}.sp", _deck(name))
    except (KitError, design.DesignError) as error:
        print(f"aubsize: {error}", file=sys.stderr)
        sys.exit(2)
