import math

import numpy as np

from ..circuits import MODELS
from ..circuits import comparator as circuit
from . import MeasurementError, extracted, main_guard, noise, read_table, sources
from .noise import WHITE_HZ

# Near the shortest step that the noise bench takes, at ff_m40.
NOISE_STEP = 45e-12

# The band lies a decade or more above the flicker corner and far enough below 1/NOISE_STEP
# that the straight lines between samples lose under 2 % of the density at its top.
BAND = (100e6, 1e9)
BAND_POINTS = 181
FLICKER_DECADES = 1
SPREAD = 0.025

# RECORDS
SETTLE = 10e-9
TRNOISE_RECORD = 2.5e-6
# ngspice looks a pwl() up from its start at every time step, so the windowed record is cut
# into runs with short sources. The runs hold about as many drawn points as the 12 runs of the
# window of 2.5 decision times did, so the spread of window_ratio stays near 0.015.
WINDOW_RUNS = 36
WINDOW_PERIODS = 100
CURRENT = "i(vd0)"


def unit(pair=None):
    """One unit of the drawn input pair, with the terminals of a noise deck."""
    pair = pair or circuit.drawn_pair()
    size = pair.unit
    return extracted.Device("unit", "d", "g", "s", "b", MODELS["n"],
                            f"w={size['w']:g}u l={size['l']:g}u ng={size['ng']}", role="input")


def static_deck(title, setup, device, bias, source, stop):
    lines = noise.noise_deck(title, setup, [device], [bias])
    lines += [f"inoise d0 s0 {source}", f".tran {NOISE_STEP * 1e12:g}p {stop * 1e9:.4f}n 0 1n",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15", "run",
              f"wrdata record.txt {CURRENT}", ".endc", ".end", ""]
    return "\n".join(lines)


# MEASUREMENT
def band_power(time, current, start, length, band):
    """One-sided power of a current within band, from a record resampled every half noise step."""
    count = int(round(length / (NOISE_STEP / 2)))
    grid = start + (NOISE_STEP / 2) * np.arange(count)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasurementError(f"the record from {start:g} s for {length:g} s lies outside the simulated time")
    values = np.interp(grid, time, current)
    transform = np.fft.rfft(values - values.mean()) * (NOISE_STEP / 2)
    frequency = np.fft.rfftfreq(count, NOISE_STEP / 2)
    bins = np.nonzero((frequency >= band[0]) & (frequency <= band[1]))[0]
    if len(bins) < 2:
        raise MeasurementError("the record is too short to resolve the band")
    return float(np.sum(2 * np.abs(transform[bins]) ** 2) / length ** 2), bins


def relative_variance(gate, bins):
    """Relative variance of the band power of independent Gaussian samples, one each noise step
    with the variance gate[n], over the contiguous FFT bins of the record."""
    weights = np.fft.fft(np.asarray(gate, float))
    power = np.abs(weights) ** 2
    size = len(bins)
    lags = np.arange(size)
    differences = np.sum((size - lags) * np.where(lags > 0, 2, 1) * power[lags % len(gate)])
    sums = np.arange(2 * bins[0], 2 * bins[-1] + 1)
    pairs = size - np.abs(sums - (bins[0] + bins[-1]))
    return float((differences + np.sum(pairs * power[sums % len(gate)])) / (size * weights[0].real) ** 2)


def band_integral(frequency, density, band):
    if frequency[0] > band[0] or frequency[-1] < band[1]:
        raise MeasurementError(f"the .noise sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return float(np.sum((density[inside][1:] + density[inside][:-1]) * np.diff(frequency[inside])) / 2)


def ratios(folder, trnoise_span, window_span, gate, runs):
    """Power ratios of the trnoise record and of the windowed records to .noise over the band,
    each with its spread. gate marks the drawn points of one windowed run, a noise step apart."""
    data = read_table(folder / "band" / "spectrum.txt", ["frequency", "onoise_spectrum"])
    expected = band_integral(data["frequency"], data["onoise_spectrum"] ** 2, BAND)

    record = read_table(folder / "trnoise" / "record.txt", ["time", CURRENT])
    power, bins = band_power(record["time"], record[CURRENT], *trnoise_span, BAND)
    trnoise_ratio = power / expected
    trnoise_spread = trnoise_ratio * math.sqrt(relative_variance(np.ones(round(trnoise_span[1] / NOISE_STEP)), bins))

    duty = np.sum(gate) * NOISE_STEP / window_span[1]
    total = 0.0
    for k in range(runs):
        record = read_table(folder / f"window_{k:02d}" / "record.txt", ["time", CURRENT])
        power, bins = band_power(record["time"], record[CURRENT], *window_span, BAND)
        total += power
    window_ratio = total / (runs * duty * expected)
    window_spread = window_ratio * math.sqrt(relative_variance(gate, bins) / runs)
    return {"trnoise_ratio": trnoise_ratio, "trnoise_ratio_spread": trnoise_spread,
            "window_ratio": window_ratio, "window_ratio_spread": window_spread}


# BENCH
def measure():
    setup = noise.context()
    devices = extracted.noisy(extracted.read(setup.netlist), extracted.schematic_roles())
    shape = noise.profile(setup, devices)
    noise.check_step(shape)
    finger = next(d for d in devices if d.role == "input")
    drain, gate, source, bulk = noise.evaluation_bias(shape, finger)
    if finger.swapped:
        drain, source = source, drain
    device, bias = unit(), [drain, gate, source, bulk]

    # DENSITY
    frequency, density = noise.spectrum(setup, device, bias, setup.folder / "flicker",
                                        f"dec 10 {noise.FLICKER_SWEEP[0]:g} {noise.FLICKER_SWEEP[1]:g}")
    white = noise.densities(setup, [device], [[[v] for v in bias]], setup.folder / "white")[0, 0]
    corner = noise.flicker_corner(frequency, density, white)
    if BAND[0] < corner * 10 ** FLICKER_DECADES:
        raise MeasurementError(f"the band starts at {BAND[0]:g} Hz, less than a decade above the flicker corner "
                               f"{corner:g} Hz")
    noise.spectrum(setup, device, bias, setup.folder / "band", f"lin {BAND_POINTS} {BAND[0]:g} {BAND[1]:g}")

    # TRNOISE
    rms = float(sources.sample_rms(white, NOISE_STEP))
    stop = SETTLE + TRNOISE_RECORD + NOISE_STEP
    noise.simulate(static_deck("trnoise on a unit of the input pair", setup, device, bias,
                               f"dc 0 trnoise({rms:.6e} {NOISE_STEP * 1e12:g}p 0 0)", stop), setup.folder / "trnoise")

    # WINDOWS AS THE S-CURVE DRAWS THEM
    points = len(shape.window)
    starts = SETTLE + setup.period * np.arange(WINDOW_PERIODS)
    span = WINDOW_PERIODS * setup.period
    for k in range(WINDOW_RUNS):
        times, values = sources.windowed(starts, NOISE_STEP, np.full(points, white), setup.rng)
        noise.simulate(static_deck("windowed noise on a unit of the input pair", setup, device, bias,
                                   sources.pwl(times, values), SETTLE + span + NOISE_STEP),
                       setup.folder / f"window_{k:02d}")
    gate = np.zeros(round(span / NOISE_STEP))
    for start in starts:
        first = round((start - SETTLE) / NOISE_STEP)
        gate[first + 1:first + points - 1] = 1.0
    if round(np.sum(gate)) != sources.drawn(starts, points):
        raise MeasurementError("the gate of the windowed record does not count the drawn points")

    figures = ratios(setup.folder, (SETTLE, TRNOISE_RECORD), (SETTLE, span), gate, WINDOW_RUNS)
    for name in ("trnoise_ratio", "window_ratio"):
        if figures[f"{name}_spread"] > SPREAD * figures[name]:
            raise MeasurementError(f"the spread of {name} exceeds {SPREAD:g}, so its row would be narrower "
                                   "than four spreads")
    figures["flicker_corner_mhz"] = corner * 1e-6
    figures["white_pa_rthz"] = math.sqrt(white) * 1e12
    return figures


def main():
    main_guard(measure)


if __name__ == "__main__":
    main()
