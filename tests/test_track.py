import difflib
from pathlib import Path

import numpy as np
import pytest

from aubsize.benches import MeasurementError, extracted, read_table, track
from aubsize import design, spice

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
LSB = 2.34375e-3
SAMPLES = 128
PERIODS = 61
GRID = 5e-9


def setup(folder, **changes):
    values = dict(folder=Path(folder), header=Path(folder) / "header.spice", netlist=CASES / "extracted_bootstrap.spice",
                  corner="tt_27", vdd=VDD, period=1e-6, track=150e-9, common=0.6, swing=0.566437,
                  frequency=PERIODS / SAMPLES * 1e6, samples=SAMPLES, periods=PERIODS, lsb=LSB, units=64,
                  unit_side_um=9.775)
    values.update(changes)
    return track.Setup(**values)


def waves(bench, held, current=1.5e-6, tracked=None):
    """TRACK and both TOPs of a run whose held differential sample k is held[k]; while tracking
    sample k the TOPs stand tracked[k] apart (by default 0) about their inputs, which have no
    differential part."""
    count = len(held)
    tracked = np.zeros(count) if tracked is None else np.asarray(tracked)
    time = np.arange(0, bench.rise(count) + GRID / 2, GRID)
    phase = (time - track.START) % bench.period
    tracking = (time >= track.START) & (phase < bench.track + GRID)
    sample = np.floor((time - track.START - bench.track) / bench.period).astype(int)
    now = np.clip(np.floor((time - track.START) / bench.period).astype(int), 0, count - 1)
    difference = np.where(tracking, tracked[now],
                          np.where(sample < 0, 0.0, np.asarray(held)[np.clip(sample, 0, count - 1)]))
    return {"time": time, "v(track)": np.where(tracking, VDD, 0.0), "v(top_p)": 0.6 + difference / 2,
            "v(top_n)": 0.6 - difference / 2, "v(in_p)": np.full_like(time, 0.6), "v(in_n)": np.full_like(time, 0.6),
            "i(vdd)": np.full_like(time, -current)}


def tone(harmonics=(), amplitude=1.1328):
    """A coherent record with each harmonic (order, dBc) at its level."""
    phase = 2 * np.pi * PERIODS * np.arange(SAMPLES) / SAMPLES
    record = amplitude * np.cos(phase + 0.3)
    for order, dbc in harmonics:
        record += amplitude * 10 ** (dbc / 20) * np.cos(order * phase + 1.1)
    return record


def sine_run(bench, record):
    """Warm-up samples with the inputs of the last samples of the record, then the record."""
    return waves(bench, np.concatenate([record[-track.WARM_UP_SAMPLES:], record]))


def write_table(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.15e}" for v in row) for row in rows) + "\n")


# HELD-SAMPLE SFDR
def test_pure_tone_has_no_spur(tmp_path):
    bench = setup(tmp_path)
    sfdr, _, _ = track.sine_figures(bench, sine_run(bench, tone()))
    assert sfdr > 200


def test_one_harmonic_sets_sfdr(tmp_path):
    bench = setup(tmp_path)
    sfdr, _, _ = track.sine_figures(bench, sine_run(bench, tone([(3, -78.0)])))
    assert sfdr == pytest.approx(78.0, abs=0.01)


@pytest.mark.parametrize("levels", [(-72.0, -85.0), (-85.0, -72.0)])
def test_larger_of_two_harmonics_sets_sfdr(tmp_path, levels):
    bench = setup(tmp_path)
    sfdr, _, _ = track.sine_figures(bench, sine_run(bench, tone([(2, levels[0]), (3, levels[1])])))
    assert sfdr == pytest.approx(72.0, abs=0.01)


def test_sfdr_just_under_the_row(tmp_path):
    bench = setup(tmp_path)
    sfdr, _, _ = track.sine_figures(bench, sine_run(bench, tone([(3, -69.95)])))
    assert sfdr < 70


def test_record_of_wrong_length_fails():
    with pytest.raises(MeasurementError, match="127 samples"):
        track.sfdr_db(tone()[:-1], SAMPLES, PERIODS)


def test_run_short_of_the_last_sample_fails(tmp_path):
    bench = setup(tmp_path)
    data = sine_run(bench, tone())
    short = data["time"] < bench.held(track.WARM_UP_SAMPLES + SAMPLES - 1) - 100e-9
    with pytest.raises(MeasurementError, match="outside the simulated time"):
        track.sine_figures(bench, {name: values[short] for name, values in data.items()})


def test_garbled_line_in_the_record_fails(tmp_path):
    bench = setup(tmp_path)
    path = tmp_path / "record.txt"
    write_table(path, sine_run(bench, tone()))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="record.txt:501"):
        read_table(path, ["time"] + track.BASE)


def test_record_reads_back_from_its_file(tmp_path):
    bench = setup(tmp_path)
    path = tmp_path / "record.txt"
    write_table(path, sine_run(bench, tone([(3, -78.0)])))
    sfdr, current, _ = track.sine_figures(bench, read_table(path, ["time"] + track.BASE))
    assert sfdr == pytest.approx(78.0, abs=0.01)
    assert current == pytest.approx(1.5e-6, rel=1e-9)


@pytest.mark.parametrize("change", [0.0, 2e-6, -5e-6])
def test_last_warm_up_sample_against_its_twin(tmp_path, change):
    bench = setup(tmp_path)
    record = tone([(3, -78.0)])
    warm = record[-track.WARM_UP_SAMPLES:].copy()
    warm[-1] += change
    _, _, twin = track.sine_figures(bench, waves(bench, np.concatenate([warm, record])))
    assert twin == pytest.approx(abs(change), abs=1e-12)


def test_sample_read_while_tracking_fails(tmp_path):
    bench = setup(tmp_path)
    data = sine_run(bench, tone())
    data["v(track)"] = np.full_like(data["time"], VDD)
    with pytest.raises(MeasurementError, match="TRACK is not low"):
        track.sine_figures(bench, data)


def test_supply_current_over_the_record_only(tmp_path):
    bench = setup(tmp_path)
    data = sine_run(bench, tone())
    warm = data["time"] < bench.rise(track.WARM_UP_SAMPLES)
    data["i(vdd)"] = np.where(warm, -50e-6, -2e-6)
    _, current, _ = track.sine_figures(bench, data)
    assert current == pytest.approx(2e-6, rel=1e-3)


# STRESS
DEVICES = [extracted.Device("X0", "d0", "g0", "s0", "VSS", "sg13_lv_nmos", ""),
           extracted.Device("X1", "d1", "g1", "TOP", "VSS", "sg13_lv_nmos", "")]
CELLS = track.instances(track.SIDES)


def stress_data(levels):
    """Waveforms of both instances, every node at 0.5 V but for a pulse to levels[vector]."""
    time = np.linspace(0, 1e-6, 101)
    pulse = (time > 0.4e-6) & (time < 0.5e-6)
    data = {"time": time}
    for vector in track.probes(DEVICES, CELLS):
        data[vector] = np.where(pulse, levels.get(vector, 0.5), 0.5)
    return data


@pytest.mark.parametrize("pair, levels", [
    ("gate-source", {"d": 0.75, "g": 1.5, "s": 0.0}),
    ("gate-drain", {"d": 0.0, "g": 1.5, "s": 0.75}),
    ("drain-source", {"d": 1.5, "g": 0.75, "s": 0.0})])
def test_stress_found_in_each_pair(pair, levels):
    data = stress_data({f"v(xn.{node}0)": value for node, value in levels.items()})
    worst = track.stress(DEVICES, CELLS, data)
    assert (worst.device, worst.pair) == ("xn.X0", pair)
    assert worst.volts == pytest.approx(1.5)
    assert 0.4e-6 < worst.time < 0.5e-6


@pytest.mark.parametrize("volts, over", [(1.501, True), (1.499, False)])
def test_stress_either_side_of_the_row(volts, over):
    worst = track.stress(DEVICES, CELLS, stress_data({"v(xp.g1)": 0.5 + volts, "v(top_p)": 0.5}))
    assert worst.device == "xp.X1" and worst.pair == "gate-source"
    assert worst.nets == "d=d1 g=g1 s=TOP"
    assert (worst.volts > 1.5) == over


@pytest.mark.parametrize("first, second", [(1.2, 1.4), (1.4, 1.2)])
def test_larger_stress_of_two_devices(first, second):
    data = stress_data({"v(xp.d0)": 0.5 + first, "v(xn.d1)": 0.5 + second})
    worst = track.stress(DEVICES, CELLS, data)
    assert worst.volts == pytest.approx(max(first, second))
    assert worst.device == ("xp.X0" if first > second else "xn.X1")


@pytest.mark.parametrize("first, second", [(1.2, 1.4), (1.4, 1.2)])
def test_larger_stress_of_two_runs(first, second):
    a = track.Stress(first, "xp.X0", "gate-source", 1e-6)
    b = track.Stress(second, "xn.X1", "drain-source", 2e-6)
    assert track.larger(a, b).volts == max(first, second)


def test_ports_map_to_the_nets_of_each_instance():
    assert track.vector("xp", CELLS["xp"], "TOP") == "v(top_p)"
    assert track.vector("xn", CELLS["xn"], "IN__label0xt0") == "v(xn.in__label0xt0)"
    assert track.vector("xn", CELLS["xn"], "gate__a_1t1") == "v(xn.gate__a_1t1)"


def test_stress_without_a_waveform_fails():
    data = stress_data({})
    del data["v(xn.g0)"]
    with pytest.raises(MeasurementError, match="xn.g0"):
        track.stress(DEVICES, CELLS, data)


def test_devices_of_the_extracted_cell_are_probed():
    devices = extracted.read(CASES / "extracted_bootstrap.spice")
    assert [d.name for d in devices] == ["X0", "X1", "X2", "X3", "X4"]
    vectors = track.probes(devices, CELLS)
    assert "v(xp.gate__a_1t0)" in vectors and "v(xn.relief_high)" in vectors and "v(xp.top__label1xt0)" in vectors
    assert not any("vss__label4xt0" in v for v in vectors)


# TRACK ERROR
def step_run(bench, errors, pedestal=0.0, ended=None):
    """Every sample held pedestal LSB off its full-scale input in the sense of the input, the
    stepped samples errors[k] LSB off it, and the stepped samples ended[k] LSB off their inputs
    at the end of tracking."""
    held = [sign * (VDD + pedestal * LSB) for sign in track.STEP_SIGNS]
    tracked = np.zeros(len(held))
    for k, error, end in zip(track.STEPPED, errors, ended or errors):
        held[k] = track.STEP_SIGNS[k] * VDD + error * LSB
        tracked[k] = end * LSB
    return waves(bench, held, tracked=tracked)


@pytest.mark.parametrize("errors", [(0.2501, -0.1), (-0.1, -0.2501), (0.1, 0.2499)])
def test_track_error_is_the_worse_step(tmp_path, errors):
    found, held, settling = track.step_errors(setup(tmp_path), step_run(setup(tmp_path), errors))
    assert np.allclose(found, errors, atol=1e-6) and np.allclose(settling, errors, atol=1e-6)
    assert (np.max(np.abs(found)) > 0.25) == (max(abs(e) for e in errors) > 0.25)


# The pedestal of the switch opening shows in the held samples, not at the end of tracking.
@pytest.mark.parametrize("errors, left", [((0.3, -0.3), (0.0, 0.0)), ((0.1, -0.4), (-0.2, -0.1))])
def test_track_error_and_settling_leave_out_the_pedestal(tmp_path, errors, left):
    found, held, settling = track.step_errors(setup(tmp_path),
                                              step_run(setup(tmp_path), errors, pedestal=0.3, ended=left))
    assert np.allclose(found, left, atol=1e-6)
    assert np.allclose(held, errors, atol=1e-6)
    assert np.allclose(settling, left, atol=1e-6)


def test_end_of_tracking_read_in_hold_fails(tmp_path):
    bench = setup(tmp_path)
    data = step_run(bench, (0.1, 0.1))
    with pytest.raises(MeasurementError, match="TRACK is not high"):
        track.tracked_errors(data, [bench.held(2)], VDD)


def test_missing_stepped_sample_fails(tmp_path):
    bench = setup(tmp_path)
    data = step_run(bench, (0.1, 0.1))
    short = data["time"] < bench.held(max(track.STEPPED + track.SETTLED)) - 1e-9
    with pytest.raises(MeasurementError, match="outside the simulated time"):
        track.step_errors(bench, {name: values[short] for name, values in data.items()})


def test_stepped_inputs_move_in_hold(tmp_path):
    bench = setup(tmp_path)
    moves = track.step_moves(bench)
    assert list(moves) == list(track.STEPPED)
    for k, time in moves.items():
        assert bench.ended(k - 1) < time < time + track.INPUT_RAMP < bench.rise(k)


# The inputs move late in the hold, so that the held sample before the step is read first.
def test_stepped_inputs_move_late_in_the_hold(tmp_path):
    bench = setup(tmp_path)
    hold = bench.period - bench.track
    for k, time in track.step_moves(bench).items():
        assert time - bench.ended(k - 1) == pytest.approx(track.INPUT_MOVE * hold, rel=1e-9)
        assert bench.ended(k - 1) < bench.held(k - 1) < time


def test_step_deck_follows_the_signs(tmp_path):
    deck = track.step_deck(setup(tmp_path), track.BASE, track.TOLERANCES)
    assert "vin_p in_p 0 pwl(0 0 {step_2} 0 {step_2+ramp} {full} {step_4} {full} {step_4+ramp} 0)" in deck
    assert "vin_n in_n 0 pwl(0 {full} {step_2} {full} {step_2+ramp} 0 {step_4} 0 {step_4+ramp} {full})" in deck
    assert ".param step_2=1887.5000n" in deck and ".param step_4=3887.5000n" in deck


def test_error_count_must_match_inputs():
    with pytest.raises(MeasurementError, match="held samples"):
        track.track_errors([1.2], [1.2, -1.2], LSB)


# RESISTANCE
def ron_data(bench, ohms, drift=0.0):
    """Drops of each Ron cell following its current, plus a drift in V/s while a current flows."""
    (up, down, off), _, _ = track.ron_times()
    time = np.arange(0, track.START + off + 20e-9, 0.5e-9)
    current = np.interp(time - track.START, [0, up, up + track.RON_RAMP, down, down + track.RON_RAMP, off,
                                             off + track.RON_RAMP],
                        [0, 0, 1, 1, -1, -1, 0]) * track.RON_CURRENT
    data = {"time": time}
    for k, (name, level) in enumerate(track.ron_levels(bench).items()):
        data[f"v(in_r{k})"] = np.full_like(time, level)
        data[f"v(top_r{k})"] = level + current * ohms[k] + drift * np.maximum(time - track.START - up, 0)
    return data


def test_ron_from_the_current_steps(tmp_path):
    bench = setup(tmp_path)
    found, reasons = track.resistances(ron_data(bench, [900.0, 1100.0, 1300.0]), track.ron_levels(bench))
    assert found == pytest.approx({"ron_0v_ohm": 900.0, "ron_mid_ohm": 1100.0, "ron_vdd_ohm": 1300.0}, rel=1e-6)
    assert reasons == {}


def test_ron_that_has_not_settled_is_left_out(tmp_path):
    bench = setup(tmp_path)
    found, reasons = track.resistances(ron_data(bench, [900.0, 1100.0, 1300.0], drift=20e3), track.ron_levels(bench))
    assert found == {}
    assert all("not settled" in reason for reason in reasons.values()) and len(reasons) == 3


def test_ron_against_the_current_is_left_out(tmp_path):
    bench = setup(tmp_path)
    found, reasons = track.resistances(ron_data(bench, [900.0, -1100.0, 1300.0]), track.ron_levels(bench))
    assert set(found) == {"ron_0v_ohm", "ron_vdd_ohm"}
    assert "does not follow" in reasons["ron_mid_ohm"]


@pytest.mark.parametrize("margin, fits", [(-1e-12, False), (1e-12, True)])
def test_ron_steps_fit_in_tracking(tmp_path, margin, fits):
    (_, _, off), _, _ = track.ron_times()
    bench = setup(tmp_path, track=off + track.RON_RAMP + margin)
    if fits:
        track.ron_deck(bench, track.TOLERANCES)
    else:
        with pytest.raises(MeasurementError, match="past the tracking"):
            track.ron_deck(bench, track.TOLERANCES)


def test_ron_deck_holds_a_cell_at_each_input(tmp_path):
    bench = setup(tmp_path)
    deck, columns = track.ron_deck(bench, track.TOLERANCES)
    assert columns == ["v(top_r0)", "v(in_r0)", "v(top_r1)", "v(in_r1)", "v(top_r2)", "v(in_r2)"]
    for k, level in enumerate((0, 0.6, 1.2)):
        assert f".param input_{k}={level:g} " in deck and f"xr{k} in_r{k} top_r{k} track vdd vss bootstrap" in deck
    assert deck.index("iron_r2 ") < deck.index(".control") and deck.endswith(".endc\n.end\n")
    assert f"wrdata ron.txt {' '.join(columns)}" in deck


# NETLIST
def test_ports_of_the_cell():
    assert track.ports(CASES / "extracted_bootstrap.spice") == ["IN", "TOP", "TRACK", "VDD", "VSS"]


def test_cell_with_other_ports_fails(tmp_path):
    path = tmp_path / "x.spice"
    path.write_text(".subckt bootstrap IN TOP CLK VDD VSS\n.ends bootstrap\n")
    with pytest.raises(MeasurementError, match="not IN TOP TRACK VDD VSS"):
        track.ports(path)


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "x.spice"
    path.write_text(".subckt comparator A B\n.ends comparator\n")
    with pytest.raises(MeasurementError, match="exactly once"):
        track.ports(path)


def test_decks_hold_both_cells_and_their_capacitors(tmp_path):
    bench = setup(tmp_path)
    deck = track.record_deck(bench, track.BASE, track.TOLERANCES)
    assert "xp in_p top_p track vdd vss bootstrap" in deck and "xn in_n top_n track vdd vss bootstrap" in deck
    assert deck.count("cap_cmim w=9.775u l=9.775u") == 128
    assert f".options {track.TOLERANCES}" in deck and "set num_threads=1" in deck
    stop = float(deck.split("\ntran ")[1].split()[1].rstrip("n")) * 1e-9
    assert stop == pytest.approx(bench.rise(track.WARM_UP_SAMPLES + SAMPLES))


# ngspice takes no step longer than the print step, which sets the accuracy of the hold.
@pytest.mark.parametrize("deck", ["record", "step", "ron"])
def test_print_step_of_each_transient(tmp_path, deck):
    bench = setup(tmp_path)
    text = {"record": lambda: track.record_deck(bench, track.BASE, track.TOLERANCES),
            "step": lambda: track.step_deck(bench, track.BASE, track.TOLERANCES),
            "ron": lambda: track.ron_deck(bench, track.TOLERANCES)[0]}[deck]()
    step = text.split("\ntran ")[1].split()[0]
    assert step.endswith("n") and float(step[:-1]) * 1e-9 == pytest.approx(track.PRINT_STEP)


def test_sine_of_the_test_signal(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_27")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "extracted_bootstrap.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "extracted_bootstrap.spice"))
    bench = track.setup_from()
    assert bench.frequency == pytest.approx(476562.5)
    assert 2 * bench.swing == pytest.approx(2.4 / 2 * 10 ** (-0.5 / 20), rel=1e-9)
    assert bench.period == pytest.approx(1e-6) and bench.track == pytest.approx(150e-9)
    assert bench.units * 144.89 == pytest.approx(9272.96, rel=1e-3)


# TRACKING TIME
# design.tracking_s gives the time, and its own tests hold its bounds.
def test_garbled_clock_fails_the_bench(monkeypatch, tmp_path):
    choices = design.choices()
    choices["clock"]["shortest_high"] = 1.0
    monkeypatch.setattr(design, "choices", lambda *arguments: choices)
    with pytest.raises(MeasurementError, match="shortest_high"):
        track.bench_setup(tmp_path, tmp_path / "header.sp", tmp_path / "cells.spice", "tt_27", 1.2)


# DECKS AGAINST THEIR CASES
@pytest.fixture(scope="module")
def cases():
    return track.cases()


@pytest.mark.parametrize("name", ["track_record.sp", "track_step.sp", "track_ron.sp"])
def test_deck_equals_its_case(cases, name):
    committed = (CASES / name).read_text()
    changes = [line for line in difflib.unified_diff(committed.splitlines(), cases[name].splitlines(),
                                                       "committed", "written", lineterm="", n=0)]
    assert not changes, f"{name} changed; rerun python -m aubsize.benches.track --cases after a deliberate " \
                        "change:\n" + "\n".join(changes[:40])


def test_cases_name_their_generator(cases):
    assert sorted(cases) == ["track_record.sp", "track_ron.sp", "track_step.sp"]
    for text in cases.values():
        first, title = text.splitlines()[:2]
        assert first.startswith("* generated by python -m aubsize.benches.track --cases")
        assert title.endswith("written by aubsize.benches.track")


def test_cases_are_written_where_asked(tmp_path, capsys):
    track.main(["--cases", str(tmp_path)])
    assert sorted(path.name for path in tmp_path.iterdir()) == ["track_record.sp", "track_ron.sp", "track_step.sp"]
    assert (tmp_path / "track_ron.sp").read_text() == track.cases()["track_ron.sp"]


def test_cases_of_a_missing_netlist_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        track.cases(tmp_path / "none.spice")


# COMMAND
def command_environment(monkeypatch, tmp_path, netlist=CASES / "extracted_bootstrap.spice"):
    header = tmp_path / "header.spice"
    header.write_text("* tt_27\n")
    for name, value in (("SIGNOFF_CORNER", "tt_27"), ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.2"),
                        ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        monkeypatch.setenv(name, str(value))


def test_command_without_netlist_fails(monkeypatch, tmp_path, capsys):
    command_environment(monkeypatch, tmp_path, netlist=tmp_path / "none.spice")
    with pytest.raises(SystemExit) as stop:
        track.main([])
    assert stop.value.code == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_command_fails_when_ngspice_fails(monkeypatch, tmp_path, capsys):
    command_environment(monkeypatch, tmp_path)

    def failing(deck, folder):
        raise spice.SpiceError("ngspice failed:\nError: unknown subckt")
    monkeypatch.setattr(spice, "run", failing)
    with pytest.raises(SystemExit) as stop:
        track.main([])
    assert stop.value.code == 1
    assert "record: ngspice failed" in capsys.readouterr().err


def test_command_fails_on_a_missing_column(monkeypatch, tmp_path, capsys):
    command_environment(monkeypatch, tmp_path)

    def partial(deck, folder):
        bench = setup(tmp_path)
        data = sine_run(bench, tone())
        del data["v(top_n)"]
        write_table(Path(folder) / "record.txt", data)
        return ""
    monkeypatch.setattr(spice, "run", partial)
    with pytest.raises(SystemExit) as stop:
        track.main([])
    assert stop.value.code == 1
    assert "no column v(top_n)" in capsys.readouterr().err


def fake_ngspice(spoil=None):
    """A stand-in for ngspice that writes each table of the bench from the waveforms above."""
    def run(deck, folder):
        folder = Path(folder)
        bench = track.setup_from()
        if folder.name == "ron":
            data = ron_data(bench, [900.0, 1100.0, 1300.0])
        else:
            data = sine_run(bench, tone([(3, -78.0)])) if folder.name == "record" else step_run(bench, (0.1, -0.2))
            for vector in track.probes(extracted.read(CASES / "extracted_bootstrap.spice"), CELLS):
                data.setdefault(vector, np.full_like(data["time"], 0.6))
        if spoil:
            spoil(folder.name, data)
        write_table(folder / f"{folder.name}.txt", data)
        return ""
    return run


def test_command_keeps_only_what_is_read_later(monkeypatch, tmp_path, capsys):
    command_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(spice, "run", fake_ngspice())
    track.main([])
    printed = capsys.readouterr().out
    assert "switch_sfdr_db = 78" in printed and "track_error_lsb = 0.2" in printed and "ron_mid_ohm = 1100" in printed
    assert not [path for path in tmp_path.rglob("*.txt") if path.name != track.HELD_FILE]
    assert track.read_held(tmp_path / track.HELD_FILE, SAMPLES).shape == (SAMPLES,)


def test_table_whose_reading_fails_stays(monkeypatch, tmp_path, capsys):
    command_environment(monkeypatch, tmp_path)

    def spoil(name, data):
        if name == "step":
            data["v(track)"] = np.zeros_like(data["time"])
    monkeypatch.setattr(spice, "run", fake_ngspice(spoil))
    with pytest.raises(SystemExit) as stop:
        track.main([])
    assert stop.value.code == 1
    assert "TRACK is not high" in capsys.readouterr().err
    assert (tmp_path / "step" / "step.txt").is_file() and not (tmp_path / "record" / "record.txt").exists()


# HELD RECORD FOR THE SPECTRUM PLOT
def test_held_record_is_written_and_read(tmp_path):
    held = tone()
    track.write_held(tmp_path / "held.txt", held)
    assert np.allclose(track.read_held(tmp_path / "held.txt", SAMPLES), held, rtol=1e-9)


@pytest.mark.parametrize("text, message", [("1.0\n" * (SAMPLES - 1), "127 finite samples"),
                                           ("1.0\n" * (SAMPLES - 1) + "x\n", "not a number"),
                                           ("1.0\n" * (SAMPLES - 1) + "nan\n", "finite samples")])
def test_garbled_held_record_fails(tmp_path, text, message):
    (tmp_path / "held.txt").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        track.read_held(tmp_path / "held.txt", SAMPLES)


def test_missing_held_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        track.read_held(tmp_path / "held.txt", SAMPLES)
