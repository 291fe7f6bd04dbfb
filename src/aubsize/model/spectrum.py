import math
from dataclasses import dataclass

import numpy as np

from . import ModelError, coherent

HARMONICS = 11


@dataclass(frozen=True)
class Figures:
    sndr_db: float
    sfdr_db: float
    thd_db: float
    snr_db: float
    enob_bits: float
    harmonics_dbc: tuple

    def lines(self):
        rows = [("sndr_db", self.sndr_db), ("sfdr_db", self.sfdr_db), ("thd_db", self.thd_db),
                ("snr_db", self.snr_db), ("enob_bits", self.enob_bits)]
        rows += [(f"h{k}_dbc", value) for k, value in enumerate(self.harmonics_dbc, start=2)]
        return [f"{name} = {value:.6g}" for name, value in rows]


def harmonic_bin(order, samples, periods):
    """Bin of the one-sided spectrum where harmonic `order` lands, and whether it folded."""
    rest = order * periods % samples
    if rest > samples // 2:
        return samples - rest, True
    return rest, False


def bin_powers(record, samples):
    """Power of each bin 0 to N/2 of a real record, a sine of amplitude A giving A**2 / 2."""
    spectrum = np.fft.rfft(record) / samples
    power = 2 * np.abs(spectrum) ** 2
    power[0] /= 2
    if samples % 2 == 0:
        power[-1] /= 2
    return power


def harmonic(record, order, periods):
    """Complex amplitude of harmonic `order`: the record holds |X| cos(order theta_n + arg X)."""
    samples = len(record)
    phases = coherent(samples, periods)
    return complex(2 * np.mean(record * np.exp(-1j * order * phases)))


def figures(power, samples, periods, harmonics=HARMONICS, floor=None):
    """Figures from the power of bins 0 to N/2. DC is left out of every sum.

    floor, where given, is the expected largest noise bin, which stands beside the bins
    for SFDR: a prediction holds the mean power of each noise bin, while a measured
    record shows its largest.
    """
    coherent(samples, periods)
    if len(power) != samples // 2 + 1:
        raise ModelError(f"{len(power)} bins do not belong to a record of {samples} samples")
    if not np.all(np.isfinite(power)):
        raise ModelError("a bin power is not finite")
    signal = power[periods]
    if not signal > 0:
        raise ModelError("the record holds no fundamental")
    harmonic_bins = [harmonic_bin(k, samples, periods)[0] for k in range(2, harmonics + 1)]
    if len(set(harmonic_bins) | {0, periods}) != len(harmonic_bins) + 2:
        raise ModelError(f"harmonics 2 to {harmonics} fold onto each other, DC or the fundamental at N = {samples}")
    distortion = float(sum(power[b] for b in harmonic_bins))
    others = np.ones(len(power), dtype=bool)
    others[[0, periods, *harmonic_bins]] = False
    noise = float(np.sum(power[others]))
    spurs = np.delete(power, [0, periods])
    largest = float(np.max(spurs))
    if floor is not None:
        largest = max(largest, floor)
    if not (noise + distortion > 0 and largest > 0):
        raise ModelError("the record holds nothing but its fundamental, so no ratio can be formed")
    sndr = 10 * math.log10(signal / (noise + distortion))
    snr = 10 * math.log10(signal / noise) if noise > 0 else math.inf
    thd = 10 * math.log10(distortion / signal) if distortion > 0 else -math.inf
    dbc = tuple(10 * math.log10(power[b] / signal) if power[b] > 0 else -math.inf for b in harmonic_bins)
    return Figures(sndr_db=sndr, sfdr_db=10 * math.log10(signal / largest), thd_db=thd, snr_db=snr,
                   enob_bits=(sndr - 1.76) / 6.02, harmonics_dbc=dbc)


def measure(record, periods, harmonics=HARMONICS, samples=None):
    """Figures of a coherent record of N samples over M periods, by FFT without a window."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1:
        raise ModelError("the record must be one row of samples")
    if samples is not None and len(record) != samples:
        raise ModelError(f"the record holds {len(record)} samples where {samples} were taken")
    if not np.all(np.isfinite(record)):
        raise ModelError("the record holds a value that is not finite")
    samples = len(record)
    coherent(samples, periods)
    return figures(bin_powers(record, samples), samples, periods, harmonics)
