import math
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    pass


def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path} is empty")
    names = lines[0].split()
    missing = [c for c in columns if c not in names]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where {len(names)} are named")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a field is not a number") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two time points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    data = {name: table[:, names.index(name)] for name in columns}
    if np.any(np.diff(data[columns[0]]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return data


def crossing(time, value, level, rising, after, before=math.inf):
    """First time in (after, before) at which value crosses level in the given sense."""
    above = value > level
    edges = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    for k in edges:
        t = time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])
        if after < t < before:
            return float(t)
    sense = "rise" if rising else "fall"
    raise MeasurementError(f"no {sense} through {level:g} between {after:g} and {before:g} s")


def value_at(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"{at:g} s lies outside the simulated time")
    return float(np.interp(at, time, value))


def integral(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the window {start:g} to {stop:g} s lies outside the simulated time")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)
