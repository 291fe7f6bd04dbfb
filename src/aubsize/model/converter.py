import math
from dataclasses import dataclass

import numpy as np
from scipy.special import jv

from . import ModelError, coherent
from .spectrum import HARMONICS, figures, harmonic_bin

# Bessel terms above the order z + EXTRA_ORDERS of J_k(z) are below 1e-12 of the largest.
EXTRA_ORDERS = 40

# Terms below this share of the largest are rounding residue of the discrete series.
NEGLIGIBLE = 1e-12


@dataclass(frozen=True)
class Series:
    """One-sided Fourier series of an INL curve over one period of 2**bits codes.

    inl(t) = mean + sum over m of cosine[m] cos(2 pi m t / P) + sine[m] sin(2 pi m t / P),
    m = 1 to P/2, with P = 2**bits. Index 0 of cosine and sine is unused.
    """

    mean: float
    cosine: np.ndarray
    sine: np.ndarray

    @property
    def period(self):
        return 2 * (len(self.cosine) - 1)

    def __call__(self, t):
        t = np.asarray(t, dtype=float)
        orders = np.arange(1, len(self.cosine))
        angle = 2 * np.pi * np.multiply.outer(t, orders) / self.period
        return self.mean + np.cos(angle) @ self.cosine[1:] + np.sin(angle) @ self.sine[1:]


def bits_of(inl):
    inl = np.asarray(inl, dtype=float)
    if inl.ndim != 1 or len(inl) < 4:
        raise ModelError("an INL curve is one row of at least 4 codes")
    bits = int(round(math.log2(len(inl))))
    if 2 ** bits != len(inl):
        raise ModelError(f"an INL curve holds 2**bits codes, not {len(inl)}")
    if not np.all(np.isfinite(inl)):
        raise ModelError("the INL curve holds a value that is not finite")
    return bits


def fourier(inl):
    """Discrete Fourier series of an INL curve made periodic over its 2**bits codes."""
    bits_of(inl)
    inl = np.asarray(inl, dtype=float)
    period = len(inl)
    spectrum = np.fft.rfft(inl) / period
    cosine = 2 * spectrum.real
    sine = -2 * spectrum.imag
    cosine[-1] /= 2
    sine[-1] = 0.0
    cosine[0] = sine[0] = 0.0
    return Series(float(spectrum[0].real), cosine, sine)


def harmonics(series, amplitude, offset, phase=0.0, orders=None):
    """Complex amplitude of each harmonic k = 0, 1, 2 ... of the output code.

    The input is x(n) = offset + amplitude cos(theta_n + phase) in codes, with code c centred
    on x = c. The transition into code c sits at c - 1/2 + INL(c), so the output reads
    x - INL(x + 1/2). Each series term a cos(beta t) + b sin(beta t) with beta = 2 pi m / P
    and t = x + 1/2 expands through the Jacobi-Anger identity into

        2 J_k(beta A) [a cos(beta (D + 1/2) + k pi/2) + b sin(beta (D + 1/2) + k pi/2)] cos(k u)

    for k >= 1 and u = theta_n + phase, and J_0(beta A) [a cos + b sin](beta (D + 1/2)) at k = 0.
    The returned X_k is the complex amplitude against theta_n, so the record holds
    |X_k| cos(k theta_n + arg X_k). X_1 includes the input itself and X_0 its offset.
    """
    period = series.period
    size = np.hypot(series.cosine[1:], series.sine[1:])
    present = np.nonzero(size > NEGLIGIBLE * size.max(initial=0.0))[0] + 1
    beta = 2 * np.pi * present / period
    depth = beta * amplitude
    if orders is None:
        orders = int(np.ceil(depth.max(initial=0.0))) + EXTRA_ORDERS
    k = np.arange(orders + 1)

    # Each term only reaches the orders up to its own depth, so only those are evaluated.
    reach = np.minimum(np.ceil(depth).astype(int) + EXTRA_ORDERS, orders)
    term = np.repeat(np.arange(len(present)), reach + 1)
    order = np.concatenate([np.arange(r + 1) for r in reach]) if len(present) else np.zeros(0, int)
    centre = order * np.pi / 2 + beta[term] * (offset + 0.5)
    weight = (series.cosine[present][term] * np.cos(centre) + series.sine[present][term] * np.sin(centre))
    real = np.zeros(orders + 1)
    np.add.at(real, order, jv(order, depth[term]) * weight)
    real[1:] *= 2
    result = -real * np.exp(1j * k * phase)
    result[0] += offset - series.mean
    result[1] += amplitude * np.exp(1j * phase)
    return result


def spectrum(series, amplitude, offset, samples, periods, phase=0.0):
    """Complex amplitude of each bin 0 to N/2 of the record, every harmonic folded to its bin."""
    coherent(samples, periods)
    bins = np.zeros(samples // 2 + 1, dtype=complex)
    for order, value in enumerate(harmonics(series, amplitude, offset, phase)):
        where, folded = harmonic_bin(order, samples, periods)
        bins[where] += np.conj(value) if folded else value
    return bins


def noise_power(amplitude, noise_lsb=0.0, jitter_rad=0.0, quantised=True):
    """Noise power in LSB**2: quantisation, thermal noise, and first-order jitter.

    Jitter moves a sample by -A sin(u) J with J = 2 pi f_in delta, so its power is
    A**2 <sin**2> J**2 = A**2 J**2 / 2.
    """
    for name, value in (("noise", noise_lsb), ("jitter", jitter_rad)):
        if not (math.isfinite(value) and value >= 0):
            raise ModelError(f"{name} must be a finite number of at least 0, not {value}")
    return (1 / 12 if quantised else 0.0) + noise_lsb ** 2 + amplitude ** 2 * jitter_rad ** 2 / 2


def predict(inl, amplitude, samples, periods, noise_lsb=0.0, jitter_rad=0.0, phase=0.0,
            quantised=True, harmonics_counted=HARMONICS):
    """Predicted figures of a coherent record through a converter of this INL."""
    bits = bits_of(inl)
    _check_amplitude(amplitude, bits)
    offset = 2 ** (bits - 1) - 0.5
    bins = spectrum(fourier(inl), amplitude, offset, samples, periods, phase)
    power = np.abs(bins) ** 2 / 2
    power[0] = bins[0].real ** 2
    if samples % 2 == 0:
        power[-1] = bins[-1].real ** 2
    noise = noise_power(amplitude, noise_lsb, jitter_rad, quantised)

    # The noise spreads evenly over the N bins of the two-sided spectrum.
    share = noise / samples
    power[0] += share
    power[1:] += 2 * share
    if samples % 2 == 0:
        power[-1] -= share
    noise_bins = samples // 2 - harmonics_counted
    floor = 2 * share * sum(1 / i for i in range(1, noise_bins + 1))
    return figures(power, samples, periods, harmonics_counted, floor=floor)


def _check_amplitude(amplitude, bits):
    if not (math.isfinite(amplitude) and 0 < amplitude <= 2 ** (bits - 1)):
        raise ModelError(f"the amplitude must lie above 0 and at most {2 ** (bits - 1)} codes, not {amplitude}")


def amplitude_codes(dbfs, bits):
    if not (math.isfinite(dbfs) and dbfs <= 0):
        raise ModelError(f"the amplitude must be at most 0 dBFS, not {dbfs}")
    return 2 ** (bits - 1) * 10 ** (dbfs / 20)


# RECORDS
def transitions(inl):
    """Input levels of the transitions into codes 1 to 2**bits - 1."""
    bits_of(inl)
    codes = np.arange(1, len(inl))
    levels = codes - 0.5 + np.asarray(inl, dtype=float)[1:]
    if np.any(np.diff(levels) <= 0):
        first = int(np.argmax(np.diff(levels) <= 0)) + 1
        raise ModelError(f"the transitions into codes {first} and {first + 1} do not rise, so a code is missing")
    return levels


def quantise(x, inl):
    """Output codes of a converter with this INL for inputs x in codes."""
    return np.searchsorted(transitions(inl), np.asarray(x, dtype=float), side="right")


def record(inl, amplitude, samples, periods, noise_lsb=0.0, jitter_rad=0.0, phase=0.0, seed=1,
           quantised=True):
    """A coherent record through the converter, with first-order jitter and thermal noise.

    With quantised false it is the sampled input in codes, before the quantiser and its INL.
    """
    bits = bits_of(inl)
    _check_amplitude(amplitude, bits)
    noise_power(amplitude, noise_lsb, jitter_rad)
    angle = coherent(samples, periods) + phase
    generator = np.random.default_rng(seed)
    jitter = jitter_rad * generator.standard_normal(samples)
    thermal = noise_lsb * generator.standard_normal(samples)
    x = 2 ** (bits - 1) - 0.5 + amplitude * np.cos(angle) - amplitude * np.sin(angle) * jitter + thermal
    if not quantised:
        return x
    return quantise(x, inl).astype(float)


def read_inl(path):
    """An INL curve in LSB from a text file, numbers apart by white space, # starting a comment."""
    try:
        text = open(path).read()
    except OSError as error:
        raise ModelError(f"{path} can't be read: {error.strerror}") from None
    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        for field in line.split("#", 1)[0].split():
            try:
                values.append(float(field))
            except ValueError:
                raise ModelError(f"{path}:{number}: {field!r} is not a number") from None
    if not values:
        raise ModelError(f"{path} holds no number")
    try:
        bits_of(values)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None
    return np.array(values)


# MODEL AGAINST A RECORD
def compare(record, periods, predicted, orders, relative=0.1, absolute=0.02, least=0.05):
    """Harmonics of a record against their predicted complex amplitudes.

    Only harmonics predicted at least `least` LSB are judged, each within relative times its
    size plus absolute. Returns one line for each miss and the orders judged.
    """
    from .spectrum import harmonic

    misses, judged = [], []
    for order in orders:
        expected = complex(predicted[order])
        if abs(expected) < least:
            continue
        judged.append(order)
        found = harmonic(record, order, periods)
        if abs(found - expected) > relative * abs(expected) + absolute:
            misses.append(f"predicted harmonic {order} differs: measured {found:.4f}, predicted {expected:.4f}")
    return misses, judged
