import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import special

from aubsize.benches import MeasurementError, extracted, noise, scurve, sources
from aubsize.benches import trnoise_static as static
from aubsize.benches.trnoise_static import NOISE_STEP
from aubsize.circuits import comparator as circuit

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


# S-CURVE ESTIMATOR
def record(sigma, memory, sense, seed, trip=120e-6, count=800):
    """Decisions of an S-curve in a random order, drawn from a cumulative Gaussian whose trip
    point moves half the memory towards the last decision. The levels lie 1.5 sigma either side
    of the trip point after a one and after a zero, two levels without memory."""
    rng = np.random.default_rng(seed)
    centres = [trip - memory / 2, trip + memory / 2]
    levels = rng.permutation(np.repeat([c + sign * 1.5 * sigma for c in centres for sign in (-1, 1)], count // 4))
    ones, previous, last = [], [], 0
    for level in levels:
        previous.append(last)
        centre = trip - memory / 2 if last == 1 else trip + memory / 2
        last = int(rng.random() < special.ndtr(sense * (level - centre) / sigma))
        ones.append(last)
    return levels, np.array(ones), np.array(previous)


@pytest.mark.parametrize("sense", [1, -1])
def test_sigma_of_known_gaussian(sense):
    found = scurve.estimate(*record(500e-6, 0.0, sense, seed=3))
    assert abs(found.sigma - 500e-6) < 3 * found.sigma_spread
    assert abs(found.trip - 120e-6) < 3 * found.trip_spread
    assert abs(found.memory) < 3 * found.memory_spread
    assert 0.035 < found.sigma_spread / found.sigma < 0.06


# The architecture note expects about 5 % from 2 x 400 decisions at +-1.5 sigma.
@pytest.mark.parametrize("sense", [1, -1])
def test_spread_matches_scatter_of_estimates(sense):
    found = [scurve.estimate(*record(300e-6, 0.0, sense, seed)) for seed in range(150)]
    sigmas = np.array([f.sigma for f in found])
    spreads = np.array([f.sigma_spread for f in found])
    assert abs(sigmas.mean() / 300e-6 - 1) < 0.015
    assert 0.8 < sigmas.std() / spreads.mean() < 1.2


@pytest.mark.parametrize("memory", [100e-6, -100e-6, 1.5e-3, -1.5e-3])
@pytest.mark.parametrize("sense", [1, -1])
def test_memory_of_known_record(memory, sense):
    found = scurve.estimate(*record(200e-6, memory, sense, seed=8))
    assert abs(found.memory - memory) < 3 * found.memory_spread
    assert abs(found.sigma - 200e-6) < 3 * found.sigma_spread
    assert found.memory_spread < 80e-6


def test_memory_spread_matches_scatter():
    found = [scurve.estimate(*record(200e-6, 80e-6, 1, seed)) for seed in range(80)]
    memories = np.array([f.memory for f in found])
    spreads = np.array([f.memory_spread for f in found])
    assert abs(memories.mean() - 80e-6) < 3 * spreads.mean() / math.sqrt(80)
    assert 0.75 < memories.std() / spreads.mean() < 1.25


def test_all_ones_at_a_level_fails():
    levels, ones, previous = record(500e-6, 0.0, 1, seed=1)
    with pytest.raises(MeasurementError, match="all 400 decisions .* are ones"):
        scurve.bracket(levels, np.where(levels > 0, 1, ones))


def test_all_zeros_at_a_level_fails():
    levels, ones, previous = record(500e-6, 0.0, 1, seed=1)
    with pytest.raises(MeasurementError, match="are zeros"):
        scurve.bracket(levels, np.where(levels < 0, 0, ones))


@pytest.mark.parametrize("sense", [1, -1])
def test_record_about_its_trip_point_brackets(sense):
    levels, ones, _ = record(500e-6, 0.0, sense, seed=1)
    scurve.bracket(levels, ones)


def test_pooled_search_lowers_the_spread_and_keeps_sigma():
    levels, ones, previous = record(300e-6, 0.0, 1, seed=6, count=288)
    rng = np.random.default_rng(7)
    ladder = rng.permutation(noise.levels_about(120e-6, 300e-6, (0.5, 1, 2, 4), 96))
    hits = (rng.random(len(ladder)) < special.ndtr((ladder - 120e-6) / 300e-6)).astype(int)
    alone = scurve.estimate(levels, ones, previous)
    pooled = scurve.estimate(np.concatenate([ladder, levels]), np.concatenate([hits, ones]),
                             np.concatenate([np.roll(hits, 1), previous]))
    assert pooled.sigma_spread < alone.sigma_spread
    assert abs(pooled.sigma - 300e-6) < 3 * pooled.sigma_spread


def test_fractions_on_one_side_of_one_half_fail():
    levels = np.repeat([-1e-3, 0.0, 1e-3], 400)
    ones = np.concatenate([np.arange(400) < 40, np.arange(400) < 300, np.arange(400) < 120]).astype(int)
    with pytest.raises(MeasurementError, match="one side"):
        scurve.bracket(levels, ones)


def test_decisions_without_scatter_fail():
    rng = np.random.default_rng(4)
    levels = rng.permutation(np.repeat([-1e-3, 1e-3], 400))
    ones, previous, last = [], [], 0
    for level in levels:
        previous.append(last)
        last = int(level > (-1.5e-3 if last else 1.5e-3)) if rng.random() < 0.2 else int(level > 0)
        ones.append(last)
    levels = np.concatenate([levels, [-1e-3, 1e-3]])
    ones = np.concatenate([ones, [0, 1]])
    previous = np.concatenate([previous, [1, 0]])
    with pytest.raises(MeasurementError):
        scurve.estimate(levels, np.where(levels > 0, 1, 0), previous)


def test_one_level_fails():
    levels, ones, previous = record(500e-6, 0.0, 1, seed=2)
    levels[0] = 0.0
    with pytest.raises(MeasurementError, match="two levels"):
        scurve.estimate(np.full(len(levels), 1e-4), ones, previous)


# RECORDS
def test_record_reads_back(tmp_path):
    levels, ones, previous = record(500e-6, 0.0, 1, seed=4, count=10)
    scurve.write(tmp_path / "r.txt", levels, ones, previous, np.full(len(levels), 2e-9))
    read_levels, read_ones, read_previous, delays = scurve.read(tmp_path / "r.txt")
    assert np.allclose(read_levels, levels) and list(read_ones) == list(ones)
    assert list(read_previous) == list(previous) and np.allclose(delays, 2e-9)


@pytest.mark.parametrize("line", ["1e-4 2 0 2e-9", "1e-4 1 2 2e-9", "1e-4 1 0", "1e-4 1 0 two", "one 1 0 2e-9",
                                  "1e-4 1 0 -2e-9", "1e-4 1 0 nan"])
def test_garbled_record_line_fails(tmp_path, line):
    path = tmp_path / "r.txt"
    path.write_text(f"level_v one previous decision_s\n1e-4 1 0 2e-9\n{line}\n")
    with pytest.raises(MeasurementError, match="r.txt:3"):
        scurve.read(path)


def test_record_with_other_columns_fails(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("level_v one decision_s\n1e-4 1 2e-9\n")
    with pytest.raises(MeasurementError, match="columns"):
        scurve.read(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        scurve.read(tmp_path / "none.txt")


def test_record_without_decisions_fails(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("level_v one previous decision_s\n")
    with pytest.raises(MeasurementError, match="no decision"):
        scurve.read(path)


# SEARCH FIT
@pytest.mark.parametrize("sense", [1, -1])
def test_search_fit_finds_trip_and_sigma(sense):
    rng = np.random.default_rng(7)
    levels = rng.permutation(np.linspace(-2e-3, 2e-3, 400))
    ones = (rng.random(400) < special.ndtr(sense * (levels - 3e-4) / 4e-4)).astype(int)
    trip, memory, sigma = scurve.fit(levels, ones, np.roll(ones, 1), 5e-5)
    assert trip == pytest.approx(3e-4, abs=1e-4)
    assert sigma == pytest.approx(4e-4, rel=0.3)
    assert abs(memory) < 3e-4


def test_separated_search_holds_sigma_at_floor():
    levels = np.random.default_rng(5).permutation(np.linspace(-2e-3, 2e-3, 24))
    ones = (levels > 1e-4).astype(int)
    trip, memory, sigma = scurve.fit(levels, ones, np.roll(ones, 1), 5e-5, lean=3.0)
    assert sigma == pytest.approx(5e-5, rel=1e-3)
    assert 0 < trip < 2e-4
    assert abs(memory) < 5e-5


def test_search_of_one_output_fails():
    with pytest.raises(MeasurementError, match="are ones"):
        scurve.fit(np.linspace(-1e-3, 1e-3, 24), np.ones(24, int), np.ones(24, int), 5e-5)


# DECISIONS FROM WAVEFORMS
def decision_waves(outputs, delays, high=37.5e-9, period=62.5e-9, start=10e-9):
    time = np.arange(0, start + len(outputs) * period, 10e-12)
    valid = np.zeros_like(time)
    outp = np.zeros_like(time)
    edges = start + period * np.arange(len(outputs))
    for edge, one, delay in zip(edges, outputs, delays):
        decided = (time >= edge + delay) & (time < edge + high + 1e-9)
        valid[decided] = VDD
        outp = np.where(time >= edge + delay, VDD * one, outp)
    return {"time": time, "v(valid)": valid, "v(outp)": outp, "v(outn)": VDD - outp}, edges


def test_decisions_read_outputs_and_delays():
    data, edges = decision_waves([1, 0, 1], [2e-9, 3e-9, 2.5e-9])
    ones, delays = scurve.decisions(data, VDD, edges, 37.5e-9)
    assert list(ones) == [1, 0, 1]
    assert np.allclose(delays, [2e-9, 3e-9, 2.5e-9], atol=20e-12)


def test_decision_without_valid_fails():
    data, edges = decision_waves([1, 0], [2e-9, 40e-9])
    with pytest.raises(MeasurementError, match="decision 2 was not made"):
        scurve.decisions(data, VDD, edges, 37.5e-9)


def test_outputs_that_do_not_differ_fail():
    data, edges = decision_waves([1, 0], [2e-9, 2e-9])
    data["v(outn)"] = data["v(outp)"]
    with pytest.raises(MeasurementError, match="do not differ"):
        scurve.decisions(data, VDD, edges, 37.5e-9)


# KICKBACK
def kickback_wave(kicks, known=20e-3):
    """A differential input that a bottom-plate step of alternating sign moves between decisions
    and each decision kicks by kicks[k]."""
    time = np.arange(0, 10e-9 + (len(kicks) + 1) * 62.5e-9, 0.1e-9)
    starts = 10e-9 + 62.5e-9 * np.arange(len(kicks) + 1)
    difference = np.full_like(time, 5e-3)
    moves = []
    for k, kick in enumerate(kicks):
        difference += kick * np.clip((time - starts[k] - 2e-9) / 0.5e-9, 0, 1)
        step = starts[k + 1] - 15e-9
        difference += (-1) ** k * -known * np.clip((time - step) / 1e-9, 0, 1)
        moves.append((step - 1e-9, step + 2e-9))
    return time, difference, list(starts), moves


@pytest.mark.parametrize("kicks", [[0.1e-3, 0.9e-3, -0.4e-3], [0.1e-3, -0.9e-3, 0.4e-3],
                                   [0.9e-3, 0.1e-3, -0.4e-3], [-0.4e-3, 0.1e-3, -0.9e-3]])
def test_largest_kickback_step_of_either_sign(kicks):
    steps = noise.kickback_steps(*kickback_wave(kicks))
    assert np.allclose(steps, kicks, atol=1e-9)
    assert np.max(np.abs(steps)) == pytest.approx(0.9e-3, abs=1e-9)


def test_kickback_step_outside_its_interval_fails():
    time, difference, starts, moves = kickback_wave([0.1e-3, 0.2e-3])
    moves[1] = (starts[2] + 1e-9, starts[2] + 2e-9)
    with pytest.raises(MeasurementError, match="not between"):
        noise.kickback_steps(time, difference, starts, moves)


def test_kickback_needs_a_step_between_each_start():
    time, difference, starts, moves = kickback_wave([0.1e-3, 0.2e-3])
    with pytest.raises(MeasurementError, match="needed"):
        noise.kickback_steps(time, difference, starts, moves[:1])


# NOISE SOURCES
# The noise bench takes the step of its corner, 47 to 70 ps, and the static bench 45 ps.
@pytest.mark.parametrize("step", [NOISE_STEP, 70e-12])
def test_window_points_have_the_density(step):
    rng = np.random.default_rng(11)
    starts = 62.5e-9 * np.arange(200)
    density = 2e-24
    times, values = sources.windowed(starts, step, np.full(60, density), rng)
    drawn = values.reshape(200, 60)[:, 1:-1]
    assert np.std(drawn) ** 2 * 2 * step == pytest.approx(density, rel=0.05)
    assert times.reshape(200, 60)[0, 1] - starts[0] == pytest.approx(step)
    assert np.all(values.reshape(200, 60)[:, [0, -1]] == 0)
    assert np.allclose(times.reshape(200, 60)[:, 0], starts)
    assert sources.drawn(starts, 60) == 200 * 58


def test_window_density_follows_its_profile():
    rng = np.random.default_rng(12)
    profile = np.array([0.0, 1e-24, 4e-24, 0.0, 9e-24, 0.0])
    _, values = sources.windowed(62.5e-9 * np.arange(4000), NOISE_STEP, profile, rng)
    measured = np.var(values.reshape(4000, 6), axis=0) * 2 * NOISE_STEP
    assert np.allclose(measured, profile, rtol=0.08, atol=1e-30)


def test_overlapping_windows_fail():
    with pytest.raises(MeasurementError, match="overlap"):
        sources.windowed([0.0, 1e-9], NOISE_STEP, np.ones(40) * 1e-24, np.random.default_rng(1))


def test_negative_density_fails():
    with pytest.raises(MeasurementError, match="negative"):
        sources.windowed([0.0], NOISE_STEP, [0.0, -1e-24, 0.0], np.random.default_rng(1))


def test_pwl_writes_every_point():
    text = sources.pwl([1e-9, 1.05e-9, 1.1e-9], [0.0, 2.5e-7, 0.0], per_line=2)
    numbers = [field for line in text.splitlines()[1:-1] for field in line[2:].split()]
    assert numbers == ["1.0000n", "0.00000e+00", "1.0500n", "2.50000e-07", "1.1000n", "0.00000e+00"]


# FLICKER CORNER
def test_flicker_corner_of_known_spectrum():
    frequency = np.logspace(3, 10, 71)
    white = 1e-24
    assert noise.flicker_corner(frequency, white * (1 + 2e6 / frequency), white) == pytest.approx(2e6, rel=0.02)


def test_flicker_corner_below_the_sweep_fails():
    frequency = np.logspace(3, 10, 71)
    with pytest.raises(MeasurementError, match="already below"):
        noise.flicker_corner(frequency, 1e-24 * (1 + 10 / frequency), 1e-24)


# DEVICES OF THE EXTRACTED NETLIST
def test_noisy_devices_found_by_their_nets():
    devices = extracted.noisy(extracted.read(CASES / "extracted_comparator.spice"),
                              extracted.schematic_roles(circuit.HAND))
    roles = {d.name: d.role for d in devices}
    assert roles == {"X0": "input", "X1": "input", "X2": "input", "X3": "input", "X4": "enable", "X5": "enable",
                     "X6": "latch", "X7": "latch", "X8": "latch", "X9": "latch", "X10": "reset", "X11": "reset",
                     "X12": "tail2", "X13": "tail2"}
    swapped = {d.name for d in devices if d.swapped}
    assert swapped == {"X1", "X3", "X5", "X7", "X9", "X11", "X13"}
    assert next(d for d in devices if d.name == "X1").schematic_drain == "stage1_p__a_1t3"


def test_missing_noisy_device_fails(tmp_path):
    text = (CASES / "extracted_comparator.spice").read_text()
    netlist = tmp_path / "x.spice"
    netlist.write_text("\n".join(line for line in text.splitlines() if not line.startswith("X5 ")))
    with pytest.raises(MeasurementError, match="enable"):
        extracted.noisy(extracted.read(netlist), extracted.schematic_roles(circuit.HAND))


def test_instance_without_model_fails(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text("X0 a b c\n")
    with pytest.raises(MeasurementError, match="x.spice:1"):
        extracted.read(netlist)


def test_netlist_without_devices_fails(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text("* nothing\nR1 a b 1\n")
    with pytest.raises(MeasurementError, match="holds no"):
        extracted.read(netlist)


def test_sources_go_inside_the_subcircuit():
    text = extracted.with_sources(CASES / "extracted_comparator.spice", ["inoise0 a b pwl(0 0 1n 0)"])
    assert text.index("inoise0") < text.index(".ends comparator")


# STATIC CHECK OF THE SOURCES AGAINST .noise
DENSITY = 2.5e-24
PERIOD = 62.5e-9
POINTS = 70


def write_table(path, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    body = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    path.write_text(" ".join(columns) + "\n" + body + "\n")


def static_records(folder, power=1.0, window_power=1.0, seed=5):
    """Files as the static check's runs leave them, the sources drawn with power times the
    density of the .noise spectrum."""
    rng = np.random.default_rng(seed)
    frequency = np.linspace(static.BAND[0] / 2, static.BAND[1] * 1.5, 300)
    write_table(folder / "band" / "spectrum.txt", ["frequency", "onoise_spectrum"],
                zip(frequency, np.full(len(frequency), math.sqrt(DENSITY))))
    count = round((static.SETTLE + static.TRNOISE_RECORD) / NOISE_STEP) + 2
    time = NOISE_STEP * np.arange(count)
    current = rng.standard_normal(count) * sources.sample_rms(power * DENSITY, NOISE_STEP) - 1e-5
    write_table(folder / "trnoise" / "record.txt", ["time", static.CURRENT], zip(time, current))
    starts = static.SETTLE + PERIOD * np.arange(static.WINDOW_PERIODS)
    span = static.WINDOW_PERIODS * PERIOD
    for k in range(static.WINDOW_RUNS):
        times, values = sources.windowed(starts, NOISE_STEP, np.full(POINTS, window_power * DENSITY), rng)
        times = np.concatenate([[0.0], times, [static.SETTLE + span + 1e-9]])
        values = np.concatenate([[0.0], values, [0.0]]) - 1e-5
        write_table(folder / f"window_{k:02d}" / "record.txt", ["time", static.CURRENT], zip(times, values))
    gate = np.zeros(round(span / NOISE_STEP))
    for start in starts:
        first = round((start - static.SETTLE) / NOISE_STEP)
        gate[first + 1:first + POINTS - 1] = 1.0
    return (static.SETTLE, static.TRNOISE_RECORD), (static.SETTLE, span), gate


def within_row(figures, name):
    return 1 - 4 * static.SPREAD <= figures[name] <= 1 + 4 * static.SPREAD


def test_sources_at_the_density_pass(tmp_path):
    figures = static.ratios(tmp_path, *static_records(tmp_path), static.WINDOW_RUNS)
    assert within_row(figures, "trnoise_ratio") and within_row(figures, "window_ratio")
    assert figures["trnoise_ratio_spread"] < static.SPREAD
    assert figures["window_ratio_spread"] < static.SPREAD


# Twice the power, and a one-sided density taken as two-sided (samples with rms sqrt(S/step)),
# both double the power; the reverse halves it.
@pytest.mark.parametrize("power", [2.0, 0.5])
def test_trnoise_at_twice_or_half_the_power_is_caught(tmp_path, power):
    figures = static.ratios(tmp_path, *static_records(tmp_path, power=power), static.WINDOW_RUNS)
    assert not within_row(figures, "trnoise_ratio")
    assert figures["trnoise_ratio"] == pytest.approx(power, rel=0.1)


@pytest.mark.parametrize("power", [2.0, 0.5])
def test_windows_at_twice_or_half_the_power_are_caught(tmp_path, power):
    figures = static.ratios(tmp_path, *static_records(tmp_path, window_power=power), static.WINDOW_RUNS)
    assert not within_row(figures, "window_ratio")
    assert figures["window_ratio"] == pytest.approx(power, rel=0.1)


def test_density_as_two_sided_is_caught(tmp_path):
    trnoise_span, window_span, gate = static_records(tmp_path, power=2.0, window_power=2.0)
    figures = static.ratios(tmp_path, trnoise_span, window_span, gate, static.WINDOW_RUNS)
    assert not within_row(figures, "trnoise_ratio") and not within_row(figures, "window_ratio")


@pytest.mark.parametrize("missing", ["band/spectrum.txt", "trnoise/record.txt", "window_03/record.txt"])
def test_static_check_with_a_missing_section_fails(tmp_path, missing):
    spans = static_records(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasurementError, match="missing"):
        static.ratios(tmp_path, *spans, static.WINDOW_RUNS)


def test_spectrum_short_of_the_band_fails(tmp_path):
    spans = static_records(tmp_path)
    frequency = np.linspace(static.BAND[0], static.BAND[1] / 2, 50)
    write_table(tmp_path / "band" / "spectrum.txt", ["frequency", "onoise_spectrum"],
                zip(frequency, np.full(50, math.sqrt(DENSITY))))
    with pytest.raises(MeasurementError, match="does not cover"):
        static.ratios(tmp_path, *spans, static.WINDOW_RUNS)


def test_spread_of_continuous_record_is_one_over_root_of_bins():
    bins = np.arange(250, 2501)
    assert static.relative_variance(np.ones(50000), bins) == pytest.approx(1 / len(bins), rel=1e-9)


# COMMANDS
@pytest.mark.parametrize("bench", [noise, static])
def test_command_without_run_folder_fails(monkeypatch, capsys, bench):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_27")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("bench", [noise, static])
def test_command_without_header_fails(monkeypatch, tmp_path, capsys, bench):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_27")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# STIMULUS
def test_inputs_move_during_the_reset_before_each_edge():
    edges = [10e-9, 72.5e-9, 135e-9]
    inp, inn = noise.inputs([0.0, 2e-3, 2e-3], edges, 0.6)
    assert inp == "vinp inp 0 pwl(0 0.6000000 57.5000n 0.6000000 58.5000n 0.6010000)"
    assert inn == "vinn inn 0 pwl(0 0.6000000 57.5000n 0.6000000 58.5000n 0.5990000)"


def test_levels_of_the_s_curve_are_two():
    levels = noise.levels_about(1e-4, 2e-4, (1.5,), 800)
    assert sorted(set(np.round(levels, 12))) == [pytest.approx(-2e-4), pytest.approx(4e-4)]
    assert np.count_nonzero(levels > 1e-4) == 400 and len(levels) == 800


def test_ladder_levels_lie_both_sides_of_the_trip_point():
    levels = noise.levels_about(0.0, 1e-4, (0.5, 1, 2, 4), 32)
    assert sorted(set(np.round(levels * 1e6, 6))) == [-400, -200, -100, -50, 50, 100, 200, 400]
    assert all(np.count_nonzero(levels == level) == 4 for level in set(levels))


def test_decisions_that_do_not_share_among_the_levels_fail():
    with pytest.raises(MeasurementError, match="do not share evenly"):
        noise.levels_about(0.0, 1e-4, (1, 2), 30)


# NOISE STEP
def shape(integration, reference=2e-9):
    return noise.Profile(np.zeros(2), {}, 0.0, reference, integration)


@pytest.mark.parametrize("integration, step_ps", [(0.519171e-9, 64), (0.382e-9, 47), (0.4e-9, 50)])
def test_noise_step_fits_eight_in_the_integration(integration, step_ps):
    assert shape(integration).step == pytest.approx(step_ps * 1e-12)
    assert noise.LEAST_STEPS * shape(integration).step <= integration


def test_window_covers_its_reference_decisions_in_whole_steps():
    window = shape(0.4e-9, reference=2.01e-9).window
    assert window[1] == pytest.approx(50e-12)
    assert window[-2] < noise.WINDOW_RATIO * 2.01e-9 <= window[-1]


@pytest.mark.parametrize("integration", [7.9e-12, 0.0, -1e-9])
def test_an_integration_too_short_for_eight_steps_fails(integration):
    with pytest.raises(MeasurementError, match="fewer than 8 noise steps"):
        noise.check_step(shape(integration))
    noise.check_step(shape(8e-12))


# SEARCH ON SIMULATED COMPARATORS
LSB = 2.34375e-3


def simulated(folder, seed, monkeypatch):
    """The search and S-curve of the bench on a Gaussian comparator with a trip point, memory and
    sigma drawn at random, and the noiseless trip point off by half the memory and 20 uV."""
    rng = np.random.default_rng(seed)
    sigma = rng.uniform(0.05, 0.2) * LSB
    trip = rng.uniform(-0.1, 0.1) * LSB
    memory = rng.normal(0, 0.2) * sigma
    last = [1]

    def decide(setup, devices, table, shape, levels, name):
        ones, previous = [], []
        for level in levels:
            previous.append(last[0])
            last[0] = int(level + sigma * rng.standard_normal() > trip - memory * (last[0] - 0.5))
            ones.append(last[0])
        return np.array(ones), np.array(previous), np.full(len(levels), 2e-9)

    monkeypatch.setattr(noise, "decide", decide)
    monkeypatch.setattr(noise, "noiseless_trip", lambda setup: trip + memory / 2 + 20e-6 * rng.standard_normal())
    setup = noise.Context(folder, folder / "header.spice", folder / "comparator.spice", "tt_27", VDD, 62.5e-9, 37.5e-9,
                          np.random.default_rng(seed + 1))
    try:
        _, found, searched, record = noise.sigma_of(setup, [], None, None, LSB)
    except MeasurementError:
        return sigma, None, 0
    return sigma, found, len(searched[0]) + len(record[0])


def test_search_brackets_and_holds_the_spread_on_simulated_comparators(tmp_path, monkeypatch):
    cases = [simulated(tmp_path, seed, monkeypatch) for seed in range(40)]
    found = [(sigma, estimate) for sigma, estimate, _ in cases if estimate is not None]
    assert len(found) >= 39
    assert all(count == 320 for _, estimate, count in cases if estimate is not None)
    assert sum(estimate.sigma_spread <= 0.1 * estimate.sigma for _, estimate in found) >= 36
    assert sum(abs(estimate.sigma - sigma) < 3 * estimate.sigma_spread for sigma, estimate in found) >= 36


# GUARD CORNERS
def test_guard_corners_run_from_the_window_to_the_guard_ratio():
    profile = shape(0.4e-9, reference=2e-9)
    line, = noise.guard([10e-9, 72.5e-9], profile)
    times = [float(t) for t in re.findall(r"([\d.]+)n 0\.00000e\+00", line)]
    first = profile.window[-1] + noise.GUARD_SPACING
    count = len(np.arange(first, noise.GUARD_RATIO * 2e-9, noise.GUARD_SPACING))
    assert len(times) == 2 * count
    assert times[0] == pytest.approx((10e-9 + first) * 1e9, abs=1e-4)
    assert times[count - 1] < 10 + noise.GUARD_RATIO * 2 < times[count]


def test_no_guard_where_the_window_reaches_the_guard_ratio(monkeypatch):
    monkeypatch.setattr(noise, "WINDOW_RATIO", noise.GUARD_RATIO)
    assert noise.guard([10e-9], shape(0.4e-9, reference=2e-9)) == []
