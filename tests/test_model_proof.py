import numpy as np
import pytest

from aubsize.model import coherent, converter
from aubsize.model.spectrum import harmonic_bin

BITS = 10
CODES = 2 ** BITS
SAMPLES = 4096
PERIODS = 1001
ORDERS = range(2, 12)
TERM_LSB = 0.75


def term(kind, order):
    angle = 2 * np.pi * order * np.arange(CODES) / CODES
    return TERM_LSB * (np.cos(angle) if kind == "cos" else np.sin(angle))


def judge(inl, amplitude, phase, series=None):
    series = series or converter.fourier(inl)
    record = converter.record(inl, amplitude, SAMPLES, PERIODS, phase=phase)
    predicted = converter.harmonics(series, amplitude, CODES / 2 - 0.5, phase)
    return converter.compare(record, PERIODS, predicted, ORDERS)


# MODEL AGAINST THE QUANTISER
# Quantisation leaves about 0.01 LSB rms on each harmonic of a 4096-sample record, and the
# output is x - INL(x) only to first order in INL, so a harmonic is judged within 10 % of its
# size plus 0.02 LSB. A harmonic of half or twice the size, or of the opposite sign, misses
# by its own size, which is at least 0.05 LSB for every harmonic judged.
@pytest.mark.parametrize("phase", [0.0, 0.7])
@pytest.mark.parametrize("dbfs", [-0.5, -6.0])
@pytest.mark.parametrize("order", [1, 2, 3, 5, 8, 16])
@pytest.mark.parametrize("kind", ["cos", "sin"])
def test_predicted_harmonics_match_the_quantiser(kind, order, dbfs, phase):
    amplitude = converter.amplitude_codes(dbfs, BITS)
    misses, judged = judge(term(kind, order), amplitude, phase)
    assert judged, "no harmonic of 0.02 LSB or more to judge"
    assert not misses, "\n".join(misses)


@pytest.mark.parametrize("kind", ["cos", "sin"])
def test_one_swapped_coefficient_is_reported(kind):
    inl = term(kind, 3)
    series = converter.fourier(inl)
    (series.cosine if kind == "cos" else series.sine)[3] *= -1
    misses, judged = judge(inl, converter.amplitude_codes(-0.5, BITS), 0.0, series)
    assert judged and len(misses) == len(judged)


def test_halved_coefficient_is_reported():
    inl = term("cos", 2)
    series = converter.fourier(inl)
    series.cosine[2] /= 2
    misses, _ = judge(inl, converter.amplitude_codes(-0.5, BITS), 0.0, series)
    assert misses


# A 16-CODE PATTERN
# A split CDAC leaves an INL that repeats every 16 codes, order 64 of the series. A model that
# centred each term a quarter code off would turn its weights there by 2 pi 64 / 1024 / 4 =
# 0.1 rad, which one record can't show, since the quantiser's own steps and the INL's second-
# order term leave as much on each harmonic. The record here is the half difference of the
# quantiser with +INL and with -INL, in which the steps and the even-order terms cancel, and
# the mean over 16 offsets a sixteenth of a code apart, which leaves a sixteenth of the
# quantisation error. Each harmonic that the record or the model puts at 0.02 LSB or more is
# judged within 10 % of its size plus 0.005 LSB, and within 0.1 rad. At -20 dBFS the model
# stays within 0.62 of that and 0.015 rad; a centre a quarter code off misses 8 of the 20
# harmonics, by up to 0.04 LSB.
PATTERN_ORDER = 64
PATTERN_DBFS = -20.0
OFFSETS = 16


def fft_harmonic(spectrum, order):
    where, folded = harmonic_bin(order, SAMPLES, PERIODS)
    return np.conj(spectrum[where]) if folded else spectrum[where]


def pattern_misses(inl, phase, series=None):
    series = series or converter.fourier(inl)
    amplitude = converter.amplitude_codes(PATTERN_DBFS, BITS)
    angle = coherent(SAMPLES, PERIODS) + phase
    spectrum, predicted = 0, 0
    for k in range(OFFSETS):
        offset = CODES / 2 - 0.5 + k / OFFSETS
        x = offset + amplitude * np.cos(angle)
        record = (converter.quantise(x, inl) - converter.quantise(x, -inl)) / 2
        spectrum = spectrum + np.fft.rfft(record) * 2 / SAMPLES / OFFSETS
        predicted = predicted + converter.harmonics(series, amplitude, offset, phase) / OFFSETS

    misses, judged = [], []
    for order in range(2, len(predicted)):
        expected, found = predicted[order], fft_harmonic(spectrum, order)
        if max(abs(expected), abs(found)) < 0.02:
            continue
        judged.append(order)
        if abs(abs(found) - abs(expected)) > 0.1 * abs(expected) + 0.005:
            misses.append(f"harmonic {order}: magnitude {abs(found):.4f}, predicted {abs(expected):.4f}")
        elif abs(np.angle(found / expected)) > 0.1:
            misses.append(f"harmonic {order}: phase {np.angle(found):.3f}, predicted {np.angle(expected):.3f}")
    return misses, judged


@pytest.mark.parametrize("phase", [0.0, 0.7])
@pytest.mark.parametrize("kind", ["cos", "sin"])
def test_sixteen_code_pattern_in_magnitude_and_phase(kind, phase):
    misses, judged = pattern_misses(term(kind, PATTERN_ORDER), phase)
    assert judged, "no harmonic of 0.02 LSB or more to judge"
    assert not misses, "\n".join(misses)


@pytest.mark.parametrize("kind", ["cos", "sin"])
def test_swapped_pattern_is_reported_in_phase(kind):
    inl = term(kind, PATTERN_ORDER)
    series = converter.fourier(inl)
    (series.cosine if kind == "cos" else series.sine)[PATTERN_ORDER] *= -1
    misses, judged = pattern_misses(inl, 0.7, series)
    assert judged and len(misses) == len(judged)
    assert all("phase" in miss for miss in misses)
