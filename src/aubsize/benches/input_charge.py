import re
import tempfile
from pathlib import Path

from ..spice import header, run
from ..tables import MeasurementError, integral, read_table

HOLD_S = 50e-9
RAMP_S = 200e-9
STEP_S = 0.5e-9
OPTIONS = ".options reltol=1e-5 abstol=1e-14"


def ports(path, cell):
    """Port order of a subcircuit of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*(?:\n\+[^\n]*)*)", path.read_text(), re.M | re.I)
    if not match:
        raise MeasurementError(f"{path} holds no subcircuit {cell}")
    return match.group(1).replace("\n+", " ").split()


def deck(path, cell, corner, held, moving, settle_v):
    """A transient that holds each of held (port: V) and takes each of moving (port: (high, low))
    from one end of its range to settle_v and back to the other end and on to settle_v again,
    with the extracted cell between. Ports named in neither are left open."""
    names = ports(path, cell)
    unknown = [port for port in list(held) + list(moving) if port not in names]
    if unknown:
        raise MeasurementError(f"{cell} has no port {', '.join(unknown)}")
    times = _times()
    lines = [f"* {cell} input charge, written by aubsize", header(corner["process"], corner["temp"], f"cap_{corner.get('cap', 'typ')}"),
             f".include {Path(path).resolve()}", OPTIONS]
    for port, level in held.items():
        lines.append(f"v{port.lower()} {port} 0 {level:.6g}")
    for port, (first, second) in moving.items():
        levels = [first, first, settle_v, settle_v, second, second, settle_v, settle_v]
        points = " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(times, levels))
        lines.append(f"v{port.lower()} {port} 0 pwl({points})")
    lines.append(f"xcell {' '.join(names)} {cell}")
    vectors = [f"i(v{port.lower()})" for port in moving]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"tran {STEP_S:.6g} {times[-1]:.6g} 0 {STEP_S:.6g}", "wrdata charge.txt " + " ".join(vectors),
              ".endc", ".end", ""]
    return "\n".join(lines)


def _times():
    """Ends of the holds and ramps of the deck's piecewise-linear sources."""
    times, now = [0.0], 0.0
    for length in (HOLD_S, RAMP_S, HOLD_S, RAMP_S, HOLD_S, RAMP_S, HOLD_S):
        now += length
        times.append(now)
    return times


def capacitance_ff(table, moving, settle_v):
    """Large-signal capacitance in fF of each moving port: the charge from its high end to
    settle_v and from its low end to settle_v, over the span between the ends.

    The source current flows into its positive node, so the charge into the port is the
    negative of its integral over each ramp and the hold after it."""
    times = _times()
    first = (times[1], times[3])
    second = (times[5], times[7])
    found = {}
    for port, (start, end) in moving.items():
        current = table[f"i(v{port.lower()})"]
        charges = [-integral(table["time"], current, *window) for window in (first, second)]
        high, low = charges if start > end else charges[::-1]
        found[port] = (low - high) / abs(start - end) * 1e15
    return found


def measure(path, cell, corner, held, moving, settle_v):
    """Large-signal capacitance of the moving ports of an extracted cell at a corner."""
    for port, (first, second) in moving.items():
        if not (min(first, second) < settle_v < max(first, second)):
            raise MeasurementError(f"port {port} moves from {first} V and {second} V, not about {settle_v} V")
    text = deck(path, cell, corner, held, moving, settle_v)
    with tempfile.TemporaryDirectory() as folder:
        run(text, folder)
        table = read_table(Path(folder) / "charge.txt", ["time"] + [f"i(v{port.lower()})" for port in moving])
    return capacitance_ff(table, moving, settle_v)
