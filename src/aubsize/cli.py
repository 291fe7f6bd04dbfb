import argparse
import math
import sys
from pathlib import Path

from . import design
from .kit import KitError
from .layout import LayoutError
from .model import ModelError
from .sizing.capacitor import CapacitorError
from .sizing.devices import DeviceTableError
from .sizing.pair import PairError
from .spice import SpiceError
from .sizing.switch import SwitchError

CELLS = ["comparator", "bootstrap", "cdac_p", "cdac_n"]
BENCHES = ["decision", "offset"]


def _netlist(cell, pair=None):
    from .circuits import bootstrap, cdac, comparator
    if cell == "bootstrap":
        return bootstrap.netlist()
    if cell.startswith("cdac_"):
        return cdac.netlist(cell.removeprefix("cdac_"))
    return {"comparator": comparator.netlist}[cell](pair)


def _layout(cell, path, pair=None):
    from .layout import bootstrap, cdac, comparator
    if cell == "bootstrap":
        return bootstrap.build(path)
    if cell.startswith("cdac_"):
        return cdac.build(path, cell.removeprefix("cdac_"))
    return {"comparator": comparator.build}[cell](path, pair)


def _pair(text):
    from .circuits.comparator import InputPair

    try:
        units, fingers, finger_um, l_um = text.split(",")
        return InputPair(int(units), int(fingers), float(finger_um), float(l_um))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not UNITS,FINGERS,FINGER_UM,L_UM") from None


def _deck(name):
    from .benches import decision, offset
    return {"decision": decision.deck, "offset": offset.deck}[name]()


def _write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")


def _predict(arguments):
    from .model import converter

    inl = converter.read_inl(arguments.inl)
    bits = converter.bits_of(inl)
    amplitude = converter.amplitude_codes(arguments.amplitude_dbfs, bits)
    input_hz = arguments.sample_rate_hz * arguments.periods / arguments.samples
    jitter = 2 * math.pi * input_hz * arguments.jitter_s
    figures = converter.predict(inl, amplitude, arguments.samples, arguments.periods,
                                noise_lsb=arguments.noise_lsb, jitter_rad=jitter)
    print("\n".join(figures.lines()))


def _views(arguments):
    known = BENCHES if arguments.command == "bench" else CELLS
    names = arguments.names or known
    unknown = [n for n in names if n not in known]
    if unknown:
        raise design.DesignError(f"unknown {arguments.command} {', '.join(unknown)}; known: {', '.join(known)}")
    for name in names:
        if arguments.command == "netlist":
            _write(Path(arguments.out) / f"{name}.spice", _netlist(name, arguments.pair))
        elif arguments.command == "layout":
            path = Path(arguments.out) / f"{name}.gds"
            _layout(name, path, arguments.pair)
            print(f"wrote {path}")
        else:
            _write(Path(arguments.out) / f"{name}.sp", _deck(name))


def _devices(arguments):
    from .sizing import devices

    _write(arguments.out, devices.generate())


def _size(arguments):
    from .sizing import size

    _write(arguments.out, size.text())


def _parser():
    parser = argparse.ArgumentParser(prog="aubsize")
    commands = parser.add_subparsers(dest="command", required=True)

    # VIEWS
    for name, what, out in (("netlist", "schematic netlists", "netlist"), ("layout", "GDS layouts", "build/gds"),
                            ("bench", "ngspice decks", "build/benches")):
        command = commands.add_parser(name, help=f"write {what}")
        command.add_argument("names", nargs="*", metavar="BENCH" if name == "bench" else "CELL")
        command.add_argument("--out", default=out)
        if name != "bench":
            command.add_argument("--pair", type=_pair, metavar="UNITS,FINGERS,FINGER_UM,L_UM",
                                 help="the comparator input pair, instead of the drawn pair of design/sizes.json")
        command.set_defaults(run=_views)

    # SIZING
    devices = commands.add_parser("devices", help="measure the device table of the kit's lv MOSFETs")
    devices.add_argument("--out", default="design/device_table.csv")
    devices.set_defaults(run=_devices)
    size = commands.add_parser("size", help="size the converter from the design choices and the limits")
    size.add_argument("--out", default="design/sizes.json")
    size.set_defaults(run=_size)

    # MODEL
    choices = design.choices()
    signal, clock = choices["test_signal"], choices["clock"]
    predict = commands.add_parser("predict", help="predict the dynamic figures of an INL curve")
    predict.add_argument("inl", metavar="INL_FILE", help="2**bits numbers in LSB, one a code")
    predict.add_argument("--amplitude-dbfs", type=float, default=signal["amplitude_dbfs"])
    predict.add_argument("--samples", type=int, default=signal["samples"], help="N")
    predict.add_argument("--periods", type=int, default=signal["periods"], help="M, coprime to N")
    predict.add_argument("--sample-rate-hz", type=float,
                         default=clock["frequency_mhz"] * 1e6 / clock["cycles_per_conversion"])
    predict.add_argument("--jitter-s", type=float, default=0.0, help="rms sampling jitter")
    predict.add_argument("--noise-lsb", type=float, default=0.0, help="rms thermal noise")
    predict.set_defaults(run=_predict)

    # PREDICTIONS AGAINST NGSPICE
    # Listed here for the help text; main() hands its arguments to aubsize.compare.
    commands.add_parser("compare", help="print the tool's predictions beside the figures of a signoff run")
    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["compare"]:
        from . import compare
        sys.exit(compare.main(argv[1:]))
    try:
        arguments = _parser().parse_args(argv)
        arguments.run(arguments)
    except (KitError, design.DesignError, ModelError, SpiceError, DeviceTableError, CapacitorError,
            SwitchError, PairError, LayoutError) as error:
        print(f"aubsize: {error}", file=sys.stderr)
        sys.exit(2)
