import numpy as np

from . import MeasurementError


def sample_rms(density, step):
    """Rms of independent samples, step apart and joined by straight lines, whose spectrum well
    below 1/step has the one-sided density given (A^2/Hz), since that density is 2 rms^2 step.
    ngspice's trnoise(rms step) draws the same samples."""
    return np.sqrt(np.asarray(density, float) / (2 * step))


def windowed(starts, step, densities, rng):
    """Times and values of a white noise current that is zero outside its windows.

    Window j begins at starts[j] and spans len(densities) points step apart. The first and last
    points are zero, and the one at offset k between them is drawn with the one-sided density
    densities[k], so that the density may follow the device through the window.
    """
    densities = np.asarray(densities, float)
    starts = np.asarray(starts, float)
    if densities.ndim != 1 or len(densities) < 3:
        raise MeasurementError("a noise window needs at least three points")
    if not np.all(np.isfinite(densities)) or np.any(densities < 0):
        raise MeasurementError("a noise density is negative or not finite")
    if len(starts) == 0 or np.any(np.diff(starts) <= (len(densities) - 1) * step):
        raise MeasurementError("noise windows are missing or overlap")
    rms = sample_rms(densities, step)
    rms[0] = rms[-1] = 0.0
    values = rng.standard_normal((len(starts), len(densities))) * rms
    times = starts[:, None] + step * np.arange(len(densities))[None, :]
    return times.ravel(), values.ravel()


def drawn(starts, length):
    """Number of random points in windows of the given length, the zero ends left out."""
    return len(starts) * (length - 2)


def pwl(times, values, per_line=6):
    """An ngspice pwl() of the points, times written in ns to 0.1 ps."""
    pairs = [f"{t * 1e9:.4f}n {v:.5e}" for t, v in zip(times, values)]
    lines = ["+ " + " ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line)]
    return "pwl(\n" + "\n".join(lines) + "\n+ )"
