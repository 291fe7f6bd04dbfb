import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize, special

from . import MeasurementError, crossing, value_at

COLUMNS = ["level_v", "one", "previous", "decision_s"]

# OUTP and OUTN are read this long before the falling CLK edge.
READ_BEFORE_FALL = 1e-9


@dataclass(frozen=True)
class Estimate:
    sigma: float
    sigma_spread: float
    trip: float
    trip_spread: float
    memory: float
    memory_spread: float


# RECORDS
def write(path, levels, ones, previous, delays):
    lines = [" ".join(COLUMNS)]
    lines += [f"{level:.9e} {int(one)} {int(before)} {delay:.6e}"
              for level, one, before, delay in zip(levels, ones, previous, delays)]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Input levels, outputs (1 for OUTP high), the output of the decision before each, and the
    decision times of a record."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise MeasurementError(f"{path} does not begin with the columns {' '.join(COLUMNS)}")
    levels, ones, previous, delays = [], [], [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS) or fields[1] not in ("0", "1") or fields[2] not in ("0", "1"):
            raise MeasurementError(f"{path}:{number}: not a level, two outputs of 0 or 1 and a time: {line.strip()!r}")
        try:
            level, delay = float(fields[0]), float(fields[3])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a field is not a number") from None
        if not (math.isfinite(level) and math.isfinite(delay) and delay > 0):
            raise MeasurementError(f"{path}:{number}: a level or time is not finite or not positive")
        levels.append(level)
        ones.append(int(fields[1]))
        previous.append(int(fields[2]))
        delays.append(delay)
    if not levels:
        raise MeasurementError(f"{path} holds no decision")
    return np.array(levels), np.array(ones), np.array(previous), np.array(delays)


# DECISIONS FROM WAVEFORMS
def decisions(data, vdd, edges, high):
    """Output of each decision (1 when OUTP is high and OUTN low before the falling edge) and the
    time from the start of its rising CLK edge to VALID."""
    time = data["time"]
    half = vdd / 2
    ones, delays = [], []
    for number, edge in enumerate(edges, start=1):
        try:
            valid = crossing(time, data["v(valid)"], half, True, edge, edge + high)
        except MeasurementError as error:
            raise MeasurementError(f"decision {number} was not made: {error}") from None
        at = edge + high - READ_BEFORE_FALL
        outp, outn = value_at(time, data["v(outp)"], at), value_at(time, data["v(outn)"], at)
        if outp > half > outn:
            ones.append(1)
        elif outn > half > outp:
            ones.append(0)
        else:
            raise MeasurementError(f"decision {number}: OUTP {outp:.3f} V and OUTN {outn:.3f} V do not differ")
        delays.append(valid - edge)
    return np.array(ones), np.array(delays)


# ESTIMATORS
# The trip point lies half the memory below its mean after a one and half the memory above it
# after a zero, so a positive memory leans the comparator towards repeating its last decision.
def _sense(levels, ones):
    return 1.0 if levels[ones == 1].mean() > levels[ones == 0].mean() else -1.0


def _z(levels, history, sense, trip, memory, sigma):
    return sense * (levels - trip + memory * history) / sigma


def fit(levels, ones, previous, floor, lean=None):
    """Trip point, memory and sigma of the cumulative Gaussian most likely to give the decisions,
    sigma held between floor and the span of the levels.

    A search whose decisions are few, or separate without scatter, leaves the memory undecided;
    lean, when given, is then the spread of a Gaussian prior on memory over sigma that holds it
    near zero.
    """
    levels, ones = np.asarray(levels, float), np.asarray(ones, int)
    history = np.asarray(previous, int) - 0.5
    if len(levels) == 0 or not len(levels) == len(ones) == len(history):
        raise MeasurementError("a record needs one output and one output before it for each level")
    if ones.min() == ones.max():
        raise MeasurementError(f"all {len(ones)} decisions from {levels.min() * 1e6:.0f} to "
                               f"{levels.max() * 1e6:.0f} uV are {'ones' if ones[0] else 'zeros'}")
    sense = _sense(levels, ones)
    span = max(float(np.ptp(levels)), 2 * floor)
    signs = np.where(ones == 1, 1.0, -1.0)
    prior = 0.0 if lean is None else 1 / lean ** 2

    # The fit runs in units of the span on z = sense (gain x - offset + lean history), whose
    # likelihood is log-concave, so that it has one maximum.
    scaled = (levels - levels.min()) / span
    slopes = np.stack([np.full_like(scaled, -sense), sense * history, sense * scaled])

    def unlikelihood(parameters):
        z = signs * (parameters @ slopes)
        log_p = special.log_ndtr(z)
        ratio = np.exp(-z ** 2 / 2 - log_p) / math.sqrt(2 * math.pi)
        value = -float(np.sum(log_p)) + prior * parameters[1] ** 2 / 2
        gradient = -(slopes @ (signs * ratio)) + np.array([0.0, prior * parameters[1], 0.0])
        return value, gradient

    middle = (levels[ones == 1].mean() + levels[ones == 0].mean() - 2 * levels.min()) / (2 * span)
    gain = min(8.0, span / floor)
    bounds = [(None, None), (None, None), (1.0, span / floor)]
    result = optimize.minimize(unlikelihood, np.array([middle * gain, 0.0, gain]), jac=True, method="L-BFGS-B",
                               bounds=bounds, options={"maxiter": 1000})
    if not result.success:
        raise MeasurementError(f"the fit of the decisions did not converge: {result.message}")
    offset, lean_found, gain = result.x
    sigma = span / gain
    return levels.min() + offset * sigma, lean_found * sigma, sigma


def bracket(levels, ones):
    """Fail unless every level of an S-curve holds ones and zeros, and the fractions of ones at
    the lowest and the highest level lie on either side of one half. Either sense of the input
    is allowed."""
    levels, ones = np.asarray(levels, float), np.asarray(ones, int)
    points = np.unique(levels)
    if len(points) < 2:
        raise MeasurementError("an S-curve needs decisions at two levels or more")
    fractions = []
    for point in points:
        hits, count = int(ones[levels == point].sum()), int((levels == point).sum())
        if hits in (0, count):
            raise MeasurementError(f"all {count} decisions at {point * 1e6:.1f} uV are {'ones' if hits else 'zeros'}, "
                                   "so the record does not bracket the trip point")
        fractions.append(hits / count)
    if (fractions[0] - 0.5) * (fractions[-1] - 0.5) > 0:
        raise MeasurementError(f"the fractions of ones {fractions[0]:.3f} and {fractions[-1]:.3f} at the lowest and "
                               "highest level lie on one side of one half, so the record does not bracket the trip point")


def estimate(levels, ones, previous):
    """Sigma, trip point and memory of the decisions, each with the spread of its estimator from
    the Fisher information. The record may pool decisions at any levels, a search with its
    S-curve, as long as it holds ones and zeros at two levels or more."""
    levels, ones = np.asarray(levels, float), np.asarray(ones, int)
    points = np.unique(levels)
    if len(points) < 2:
        raise MeasurementError("an S-curve needs decisions at two levels or more")
    if ones.min() == ones.max():
        raise MeasurementError(f"all {len(ones)} decisions are {'ones' if ones[0] else 'zeros'}")
    high, low = (1, 0) if _sense(levels, ones) > 0 else (0, 1)
    if levels[ones == low].max() < levels[ones == high].min():
        raise MeasurementError("the decisions follow the level without scatter, so sigma is not resolved")
    floor = 1e-3 * (points[-1] - points[0])
    trip, memory, sigma = fit(levels, ones, previous, floor)
    if sigma < 1.01 * floor:
        raise MeasurementError("the decisions follow the level and the last decision without scatter, "
                               "so sigma is not resolved")

    # SPREADS FROM THE FISHER INFORMATION
    sense = _sense(levels, ones)
    history = np.asarray(previous, int) - 0.5
    z = _z(levels, history, sense, trip, memory, sigma)
    p = np.clip(special.ndtr(z), 1e-15, 1 - 1e-15)
    weight = np.exp(-z ** 2) / (2 * math.pi) / (p * (1 - p))
    gradient = np.stack([np.full_like(z, -sense / sigma), sense * history / sigma, -z / sigma])
    covariance = np.linalg.inv((gradient * weight) @ gradient.T)
    spreads = np.sqrt(np.diag(covariance))
    return Estimate(sigma, float(spreads[2]), trip, float(spreads[0]), memory, float(spreads[1]))
