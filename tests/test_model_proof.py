import numpy as np
import pytest

from aubsize.model import converter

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
    assert judged, "no harmonic above 0.05 LSB to judge"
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
