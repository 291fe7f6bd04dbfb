import math

import numpy as np
import pytest

from aubsize import cli
from aubsize.model import ModelError, coherent, converter, spectrum

BITS = 10
CODES = 2 ** BITS
MID = CODES / 2 - 0.5


def tone(samples, periods, amplitude=1.0, extra=()):
    phases = coherent(samples, periods)
    record = amplitude * np.cos(phases)
    for order, size in extra:
        record += size * np.cos(order * phases + 0.3)
    return record


# COHERENT SAMPLING
@pytest.mark.parametrize("samples, periods", [(32, 15), (128, 63), (2 ** 20, 1)])
def test_edges_of_the_range_are_coherent(samples, periods):
    assert len(coherent(samples, periods)) == samples


@pytest.mark.parametrize("samples, periods, words", [
    (31, 15, "outside"), (2 ** 20 + 1, 1, "outside"), (128, 64, "between"), (128, 0, "between"),
    (128, 62, "share the factor 2"), (4095, 1001, "share the factor 91"), (128.0, 61, "whole"),
    (128, True, "whole"),
])
def test_incoherent_or_out_of_range_records_are_refused(samples, periods, words):
    with pytest.raises(ModelError, match=words):
        coherent(samples, periods)


# MEASURED FIGURES
def test_pure_tone_has_no_harmonic():
    figures = spectrum.measure(tone(128, 61) + 1e-9 * tone(128, 3), 61)
    assert figures.sfdr_db == pytest.approx(180, abs=0.01)


@pytest.mark.parametrize("sizes", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_largest_of_two_harmonics_sets_sfdr(sizes):
    record = tone(128, 61, extra=[(2, sizes[0]), (3, sizes[1])])
    figures = spectrum.measure(record, 61)
    assert figures.sfdr_db == pytest.approx(-20 * math.log10(max(sizes)), abs=1e-6)
    assert figures.thd_db == pytest.approx(10 * math.log10(sizes[0] ** 2 + sizes[1] ** 2), abs=1e-6)
    assert figures.harmonics_dbc[:2] == pytest.approx([20 * math.log10(s) for s in sizes], abs=1e-6)


# Order 64 of M = 61 lands on the Nyquist bin as (-1)**n, whose power is its amplitude
# squared, twice that of a tone of the same amplitude in any other bin.
def test_harmonic_on_the_nyquist_bin_keeps_its_power():
    assert spectrum.harmonic_bin(64, 128, 61) == (64, False)
    record = tone(128, 61) + 1e-4 * np.cos(64 * coherent(128, 61))
    assert spectrum.measure(record, 61).sfdr_db == pytest.approx(10 * math.log10(0.5 / 1e-8), abs=1e-6)


def test_folded_harmonic_is_found_in_its_bin():
    record = tone(128, 61, extra=[(2, 1e-3)])
    assert spectrum.harmonic_bin(2, 128, 61) == (6, True)
    assert spectrum.harmonic(record, 2, 61) == pytest.approx(1e-3 * np.exp(0.3j), rel=1e-9)
    assert spectrum.bin_powers(record, 128)[6] == pytest.approx(1e-6 / 2, rel=1e-9)


@pytest.mark.parametrize("record, words", [
    (tone(127, 61), "127 samples where 128"), (np.full(128, np.nan), "not finite"),
    (np.zeros(128), "no fundamental"), (np.zeros((2, 128)), "one row"),
])
def test_unusable_records_fail(record, words):
    with pytest.raises(ModelError, match=words):
        spectrum.measure(record, 61, samples=128)


def test_wrong_count_of_bins_fails():
    with pytest.raises(ModelError, match="do not belong"):
        spectrum.figures(np.ones(64), 128, 61)


# SECOND CALCULATIONS
# 6.02 R + 1.76 dB holds for quantisation noise spread evenly over the codes. A 4096-sample
# coherent record of a full-scale tone comes within a few hundredths of a dB of it, and one
# bit more or less moves the figure by 6 dB.
def test_ideal_quantiser_reaches_the_textbook_sndr():
    zero = np.zeros(CODES)
    amplitude = CODES / 2 - 0.5
    measured = spectrum.measure(converter.record(zero, amplitude, 4096, 1001), 1001)
    ideal = 6.02 * BITS + 1.76
    assert measured.sndr_db == pytest.approx(ideal, abs=0.3)
    assert converter.predict(zero, amplitude, 4096, 1001).sndr_db == pytest.approx(ideal, abs=0.3)


# The first-order jitter term differs from the cosine at jittered instants by A J**2 / 2,
# under 0.01 LSB here, while the term itself reaches several LSB, so a swapped sign or a
# cosine in place of the sine fails by far.
def test_jitter_term_matches_jittered_instants():
    samples, periods, jitter_rad, seed = 16384, 4099, 1e-3, 5
    amplitude = converter.amplitude_codes(-0.5, BITS)
    model = converter.record(np.zeros(CODES), amplitude, samples, periods, jitter_rad=jitter_rad,
                             phase=0.4, seed=seed, quantised=False)
    timing = jitter_rad * np.random.default_rng(seed).standard_normal(samples)
    ideal = MID + amplitude * np.cos(coherent(samples, periods) + 0.4)
    exact = MID + amplitude * np.cos(coherent(samples, periods) + 0.4 + timing)
    assert np.max(np.abs(exact - ideal)) > 1.0
    assert np.max(np.abs(model - exact)) < 0.01

    # Power over 16384 samples is estimated within about 1 %, 0.05 dB, and a jitter of twice
    # the size costs 6 dB.
    predicted = converter.predict(np.zeros(CODES), amplitude, samples, periods, jitter_rad=jitter_rad,
                                  quantised=False)
    assert predicted.snr_db == pytest.approx(60.0, abs=0.01)
    assert spectrum.measure(exact, periods).snr_db == pytest.approx(predicted.snr_db, abs=0.3)


def test_thermal_noise_has_its_rms():
    samples, periods, noise = 16384, 4099, 0.5
    amplitude = converter.amplitude_codes(-6, BITS)
    noisy = converter.record(np.zeros(CODES), amplitude, samples, periods, noise_lsb=noise, quantised=False)
    clean = MID + amplitude * np.cos(coherent(samples, periods))
    assert np.std(noisy - clean) == pytest.approx(noise, rel=0.03)
    predicted = converter.predict(np.zeros(CODES), amplitude, samples, periods, noise_lsb=noise, quantised=False)
    assert spectrum.measure(noisy, periods).snr_db == pytest.approx(predicted.snr_db, abs=0.3)


def test_predicted_sfdr_of_noise_alone_stands_near_the_largest_noise_bin():
    samples, periods = 128, 61
    amplitude = converter.amplitude_codes(-0.5, BITS)
    found = [spectrum.measure(converter.record(np.zeros(CODES), amplitude, samples, periods, noise_lsb=0.3,
                                               seed=seed), periods).sfdr_db for seed in range(40)]
    predicted = converter.predict(np.zeros(CODES), amplitude, samples, periods, noise_lsb=0.3)
    assert np.mean(found) == pytest.approx(predicted.sfdr_db, abs=1.5)


# QUANTISER AND INL
def test_transition_above_its_place_reads_low():
    inl = np.zeros(CODES)
    inl[512] = 0.4
    assert converter.quantise([511.85, 511.95], inl).tolist() == [511, 512]


def test_missing_code_is_refused():
    inl = np.zeros(CODES)
    inl[300] = 1.0
    with pytest.raises(ModelError, match="codes 300 and 301 do not rise"):
        converter.quantise([10.0], inl)


@pytest.mark.parametrize("inl, words", [
    (np.zeros(1000), "2\\*\\*bits codes"), (np.zeros((2, 512)), "one row"),
    (np.full(CODES, np.inf), "not finite"),
])
def test_unusable_inl_curves_fail(inl, words):
    with pytest.raises(ModelError, match=words):
        converter.fourier(inl)


def test_fourier_series_returns_the_curve_at_every_code():
    inl = np.cumsum(np.random.default_rng(3).normal(0, 0.1, CODES))
    assert converter.fourier(inl)(np.arange(CODES)) == pytest.approx(inl, abs=1e-9)


@pytest.mark.parametrize("amplitude", [0.0, CODES / 2 + 1e-6, math.nan])
def test_amplitude_outside_full_scale_is_refused(amplitude):
    with pytest.raises(ModelError, match="amplitude"):
        converter.predict(np.zeros(CODES), amplitude, 128, 61)


def test_negative_noise_is_refused():
    with pytest.raises(ModelError, match="noise"):
        converter.predict(np.zeros(CODES), 100.0, 128, 61, noise_lsb=-0.1)


# COMMAND LINE
def write_curve(path, values):
    path.write_text("# INL in LSB\n" + "\n".join(f"{v:.6f}" for v in values) + "\n")
    return path


def test_predict_prints_the_figures(tmp_path, capsys):
    curve = 0.5 * np.sin(2 * np.pi * 3 * np.arange(CODES) / CODES)
    cli.main(["predict", str(write_curve(tmp_path / "inl.txt", curve)), "--samples", "4096", "--periods", "1001"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    figures = converter.predict(curve, converter.amplitude_codes(-0.5, BITS), 4096, 1001)
    assert float(printed["sfdr_db"]) == pytest.approx(figures.sfdr_db, abs=1e-3)
    assert set(printed) >= {"sndr_db", "sfdr_db", "thd_db", "snr_db", "enob_bits", "h11_dbc"}


@pytest.mark.parametrize("content, words", [
    (None, "can't be read"), ("0.1\n" * 1023, "not 1023"), ("0.1\n" * 1023 + "x1\n", "'x1' is not a number"),
    ("# nothing\n", "holds no number"),
])
def test_predict_refuses_bad_curves(tmp_path, capsys, content, words):
    path = tmp_path / "inl.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(SystemExit) as stop:
        cli.main(["predict", str(path)])
    assert stop.value.code == 2
    assert words in capsys.readouterr().err


def test_predict_refuses_an_incoherent_pair(tmp_path, capsys):
    path = write_curve(tmp_path / "inl.txt", np.zeros(CODES))
    with pytest.raises(SystemExit):
        cli.main(["predict", str(path), "--samples", "128", "--periods", "62"])
    assert "share the factor" in capsys.readouterr().err
