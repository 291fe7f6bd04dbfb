import difflib
from pathlib import Path

import numpy as np
import pytest

from aubsize import spice
from aubsize.benches import MeasurementError, settle
from aubsize.circuits.cdac import Cdac

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
LSB = 2.39e-3
GRID = 0.05e-9


def made_up(msb_bits=6, lsb_bits=4):
    drivers = {bit: (1.0, 2.0) for bit in range(msb_bits + lsb_bits)}
    return Cdac(msb_bits, lsb_bits, 6.93, 7.16, drivers, (0.15, 0.3), (0.3, 0.3), 1.0, 0.13)


def setup(folder=Path("."), **changes):
    values = dict(folder=Path(folder), header=Path("header.spice"), netlist=Path("cells.spice"), corner="tt_27",
                  vdd=VDD, cdac=made_up(), common=0.6, level=-1.1328, load=60e-15, lsb=LSB, top_units=0.8,
                  cycle=62.5e-9, cycles=16, tracking_cycles=3, high=0.4,
                  inputs=tuple((code + 0.5 - 512) * LSB for code in settle.CODES))
    values.update(changes)
    return settle.Setup(**values)


def exponential(time, start, before, after, tau):
    """A step from before to after at start with time constant tau."""
    return np.where(time < start, before, after + (before - after) * np.exp(-np.clip(time - start, 0, None) / tau))


def settle_run(bench, taus=None, scale=1.0):
    """T of both sides through the steps of the settle deck, each step a first-order response of
    its charge count times scale, with the time constant of taus[name, side] (2 ns by default)."""
    taus = taus or {}
    time = np.arange(0, bench.hold + len(bench.steps()) * settle.WINDOW + GRID / 2, GRID)
    data = {"time": time, "v(track)": np.where(time < bench.hold, VDD, 0.0)}
    for side, sign in (("p", 1), ("n", -1)):
        value = np.full_like(time, bench.common + sign * bench.level / 2)
        level = value[0]
        for k, step in enumerate(bench.steps()):
            after = level + scale * settle.expected_move(bench, step, side)
            value = np.where(time >= bench.step_time(k),
                             exponential(time, bench.step_time(k), level, after, taus.get((step.name, side), 2e-9)),
                             value)
            level = after
        data[f"v(t_{side})"] = value
    return data


def within(tau, bench):
    """Time for a first-order step of the bit-9 size to come within the band."""
    move = abs(settle.expected_move(bench, bench.steps()[1], "p"))
    return tau * np.log(move / settle.band(bench))


# SETTLING TIME
def test_first_order_step_settles_in_its_log_of_the_band():
    bench = setup()
    times = settle.step_settling(bench, settle_run(bench, {("bit9_from_preset", "p"): 3e-9}))
    assert times["bit9_from_preset", "p"] == pytest.approx(within(3e-9, bench), abs=0.02e-9)


@pytest.mark.parametrize("factor, over", [(0.99, False), (1.01, True)])
def test_settling_either_side_of_the_row(factor, over):
    bench = setup()
    tau = factor * 30e-9 / within(1.0, bench)
    times = settle.step_settling(bench, settle_run(bench, {("bit9_back", "n"): tau}))
    assert (settle.worst(times)[0] > 30e-9) == over


@pytest.mark.parametrize("first, second", [(("bit9_from_preset", "p"), ("bit9_back", "n")),
                                           (("bit9_back", "n"), ("bit9_from_preset", "p"))])
def test_worst_step_of_two(first, second):
    bench = setup()
    times = settle.step_settling(bench, settle_run(bench, {first: 2.5e-9, second: 3.5e-9}))
    assert settle.worst(times)[1:] == second
    assert settle.worst(times)[0] == pytest.approx(within(3.5e-9, bench), abs=0.02e-9)


@pytest.mark.parametrize("side", ["p", "n"])
def test_either_side_may_be_the_worst(side):
    bench = setup()
    times = settle.step_settling(bench, settle_run(bench, {("bit9_from_preset", side): 4e-9}))
    assert settle.worst(times)[1:] == ("bit9_from_preset", side)


def test_band_is_each_sides_share_of_a_quarter_lsb_on_t():
    bench = setup()
    assert settle.band(bench) == pytest.approx(0.25 * LSB * (64 - 2 + 0.8) / (64 + 0.8) / 2, rel=1e-12)


def test_window_that_still_moves_fails():
    bench = setup()
    with pytest.raises(MeasurementError, match="still moves"):
        settle.step_settling(bench, settle_run(bench, {("lsb_bits_back", "p"): 15e-9}))


def test_step_of_the_wrong_size_fails():
    bench = setup()
    with pytest.raises(MeasurementError, match="range moved T_P"):
        settle.step_settling(bench, settle_run(bench, scale=0.4))


def test_step_that_never_comes_fails():
    bench = setup()
    data = settle_run(bench)
    data["v(t_n)"] = np.full_like(data["time"], 0.6)
    with pytest.raises(MeasurementError, match="range moved T_N by 0.00 mV"):
        settle.step_settling(bench, data)


def test_run_that_stops_early_fails():
    bench = setup()
    data = settle_run(bench)
    short = data["time"] < bench.hold + 4.5 * settle.WINDOW
    with pytest.raises(MeasurementError, match="outside the simulated time"):
        settle.step_settling(bench, {name: values[short] for name, values in data.items()})


def test_step_smaller_than_the_band_settles_at_once():
    time = np.arange(0, 200e-9, GRID)
    value = exponential(time, 50e-9, 0.6, 0.6001, 1e-9)
    assert settle.settle_time(time, value, 50e-9, 150e-9, 2e-4) == 0.0


# EXPECTED MOVES
def test_msb_moves_half_the_array_on_t():
    bench = setup()
    moves = {side: settle.expected_move(bench, bench.steps()[1], side) for side in settle.SIDES}
    assert moves["p"] == pytest.approx(VDD * 32 / 64.8) and moves["n"] == pytest.approx(-VDD * 32 / 64.8)


def test_lsb_array_moves_fifteen_sixteenths_of_a_unit():
    bench = setup()
    assert settle.expected_move(bench, bench.steps()[2], "p") == pytest.approx(-VDD * 15 / 16 / 64.8)


def test_range_step_cancels_at_mid_scale():
    bench = setup(level=0.0)
    assert settle.expected_move(bench, bench.steps()[0], "p") == pytest.approx(0.0, abs=1e-15)
    bench = setup()
    assert settle.expected_move(bench, bench.steps()[0], "p") == pytest.approx((VDD - 2 * (0.6 - 0.5664)) / 64.8)


# IDEAL SAR
@pytest.mark.parametrize("code", [0, 1, 511, 512, 1022, 1023, 341])
def test_register_ends_at_the_complement_of_its_code(code):
    states = settle.registers(made_up(), code)
    assert states[0] == 511 and states[-1] == 1023 - code and len(states) == 11


def test_n_side_tries_each_bit_in_turn():
    cdac = made_up()
    for code, first in ((1, [512, 256, 128, 64]), (1022, [512, 768, 896, 960])):
        on_n = [sum(settle.bit_high(cdac, "n", bit, register) << bit for bit in range(10))
                for register in settle.registers(cdac, code)[:4]]
        assert on_n == first


def test_code_outside_the_range_fails():
    with pytest.raises(MeasurementError, match="outside 0 to 1023"):
        settle.registers(made_up(), 1024)


@pytest.mark.parametrize("bit", range(10))
def test_sides_are_mirrored(bit):
    assert settle.bit_high(made_up(), "p", bit, 0b1010110011) != settle.bit_high(made_up(), "n", bit, 0b1010110011)


def test_presets():
    cdac = made_up()
    assert [settle.preset(cdac, "p", bit) for bit in range(9, -1, -1)] == [False] + [True] * 9
    assert [settle.preset(cdac, "n", bit) for bit in range(9, -1, -1)] == [True] + [False] * 9


# CHARGE
def charge_run(bench, currents, residues=(0.5, 0.5, 0.5)):
    """A run whose supply draws currents[k] through conversion k, from its sampling edge to the
    next, and whose top plates stand residues[k] LSB apart at the end of its bit cycles."""
    count = len(bench.codes)
    time = np.arange(0, bench.sampled(count) + settle.GAP + 1e-9, 1e-9)
    phase = (time - settle.START) % bench.period
    tracking = (time >= settle.START) & (phase < bench.track)
    data = {"time": time, "v(track)": np.where(tracking, VDD, 0.0), "i(vdd)": np.zeros_like(time)}
    for k, current in enumerate(currents):
        data["i(vdd)"] = np.where((time >= bench.sampled(k)) & (time < bench.sampled(k + 1)), -current, data["i(vdd)"])
    difference = np.zeros_like(time)
    for k, residue in enumerate(residues):
        difference = np.where(time >= bench.sampled(k), residue * bench.lsb * settle.gain(bench), difference)
    data["v(t_p)"] = 0.6 + difference / 2
    data["v(t_n)"] = 0.6 - difference / 2
    return data


def test_charge_of_each_conversion():
    bench = setup()
    charges = settle.conversion_charges(bench, charge_run(bench, [8e-6, 12e-6, 5e-6]))
    assert np.allclose(np.array(charges) / bench.period, [8e-6, 12e-6, 5e-6], rtol=2e-3)


def test_charge_run_that_stops_early_fails():
    bench = setup()
    data = charge_run(bench, [8e-6, 12e-6, 5e-6])
    short = data["time"] < bench.sampled(3) - 10e-9
    with pytest.raises(MeasurementError, match="outside the simulated time"):
        settle.conversion_charges(bench, {name: values[short] for name, values in data.items()})


@pytest.mark.parametrize("residue, fails", [(1.99, False), (-1.99, False), (2.01, True), (-2.01, True)])
def test_residue_either_side_of_its_bound(residue, fails):
    bench = setup()
    data = charge_run(bench, [1e-6] * 3, residues=(0.5, residue, 0.5))
    if fails:
        with pytest.raises(MeasurementError, match="code 511 leaves"):
            settle.residues(bench, data)
    else:
        assert settle.residues(bench, data)[1] == pytest.approx(residue, abs=1e-9)


def test_residue_read_while_tracking_fails():
    bench = setup()
    data = charge_run(bench, [1e-6] * 3)
    data["v(track)"] = np.full_like(data["time"], VDD)
    with pytest.raises(MeasurementError, match="TRACK is not low"):
        settle.residues(bench, data)


# DECKS
def test_settle_deck_holds_both_sides_and_their_loads():
    deck = settle.settle_deck(setup())
    assert "xp t_p in_p track reset b9_p vdd vdd vdd vdd vdd b3_p b2_p b1_p b0_p vdd vss cdac_p" in deck
    assert "xn t_n in_n track reset b9_n vss vss vss vss vss b3_n b2_n b1_n b0_n vdd vss cdac_n" in deck
    assert "cload_p t_p vss {load}" in deck and ".param load=60.000f" in deck


def test_settle_deck_opens_reset_switch_and_track_in_turn():
    deck = settle.settle_deck(setup())
    assert "vreset reset 0 pwl(0 {high} {reset} {high} {reset+edge} 0)" in deck
    assert "{reset+gap} {common+level/2+boost} {reset+gap+edge} 0)" in deck
    assert "vtrack track 0 pwl(0 {high} {hold} {high} {hold+edge} 0)" in deck
    assert ".param hold=12.0000n" in deck and ".param reset=10.0000n" in deck


def test_settle_deck_steps_the_top_bit_away_and_back():
    deck = settle.settle_deck(setup())
    assert ("vb9_p b9_p 0 pwl(0 0 {hold+1*window} 0 {hold+1*window+edge} {high} {hold+4*window} {high} "
            "{hold+4*window+edge} 0)") in deck
    assert ("vb0_n b0_n 0 pwl(0 0 {hold+2*window} 0 {hold+2*window+edge} {high} {hold+3*window} {high} "
            "{hold+3*window+edge} 0)") in deck


def test_charge_deck_follows_the_ideal_loop():
    bench = setup()
    deck = settle.charge_deck(bench)
    line = next(line for line in deck.splitlines() if line.startswith("vb9_n "))
    # Code 1: bit 9 falls at the first decision and returns at the next tracking; code 511 the same; 1022 keeps it.
    assert line == ("vb9_n b9_n 0 pwl(0 1.2 222.5000n 1.2 222.6000n 0 1010.0000n 0 1010.1000n 1.2 1222.5000n 1.2 "
                    "1222.6000n 0 2010.0000n 0 2010.1000n 1.2)")
    assert ".param input_2=1.2200950    $ V, VIP - VIN of conversion 2, the centre of code 1022" in deck


def test_charge_deck_ends_after_the_last_sampling():
    bench = setup()
    assert f"tran 5n {bench.sampled(3) * 1e9 + 1:.4f}n 0 5n" in settle.charge_deck(bench)


def test_charge_deck_without_an_input_for_each_code_fails():
    with pytest.raises(MeasurementError, match="2 inputs for 3 codes"):
        settle.charge_deck(setup(inputs=(0.0, 0.1)))


def test_ports_of_both_sides(tmp_path):
    settle.ports_of(CASES / "extracted_cdac_sides.spice", made_up())


def test_netlist_without_the_n_side_fails(tmp_path):
    path = tmp_path / "cells.spice"
    text = (CASES / "extracted_cdac_sides.spice").read_text()
    path.write_text(text[:text.index(".subckt cdac_n")])
    with pytest.raises(MeasurementError, match="cdac_n exactly once"):
        settle.ports_of(path, made_up())


def test_side_with_other_ports_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((CASES / "extracted_cdac_sides.spice").read_text().replace("RESET B9", "B9 RESET", 1))
    with pytest.raises(MeasurementError, match="cdac_p has ports"):
        settle.ports_of(path, made_up())


# DRIVER PATHS
def case_paths(tmp_path, netlist=CASES / "extracted_cdac_sides.spice"):
    cdac = made_up()
    paths = []
    for side, cell in zip(settle.SIDES, settle.CELLS):
        plates = sorted(set(settle.sizing.register_plates(cdac, side, settle.sizing.preset(cdac))))
        copy = settle.side_netlist(netlist, cell, tmp_path)
        paths += settle.driver_paths(settle.extracted.read(copy), side, plates)
    return paths


def test_each_plate_has_a_path_to_each_rail(tmp_path):
    paths = case_paths(tmp_path)
    assert len(paths) == 2 * 11 * 2
    stacked = [p for p in paths if p.plate == "BR9" and p.side == "n" and p.rail == "VSS"][0]
    assert len(stacked.devices) == 2 and stacked.middle == ("RANGE9_NM",)
    straight = [p for p in paths if p.plate == "BP9" and p.side == "p" and p.rail == "VDD"][0]
    assert len(straight.devices) == 1 and straight.middle == ()


def test_range_switch_to_in_is_no_driver(tmp_path):
    for path in case_paths(tmp_path):
        assert all("IN" not in (settle.extracted.net(d.drain), settle.extracted.net(d.source)) for d in path.devices)


def test_plate_without_a_driver_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((CASES / "extracted_cdac_sides.spice").read_text().replace(
        "VDD__label0xt8 B8_N BP8 ", "VDD__label0xt8 B8_N BP7 ", 1))
    with pytest.raises(MeasurementError, match="no path from BP8 to VDD"):
        case_paths(tmp_path / "copy", path)


def printed_currents(values):
    return "\n".join(f"i(vron{k}) = {value}" for k, value in enumerate(values))


def test_resistance_from_the_printed_current(tmp_path):
    paths = case_paths(tmp_path)[:2]
    found = settle.resistances(printed_currents(["-1.000000e-05", "2.5e-06"]), paths)
    assert found[paths[0].side, paths[0].plate, paths[0].rail] == pytest.approx(1000.0)
    assert found[paths[1].side, paths[1].plate, paths[1].rail] == pytest.approx(4000.0)


@pytest.mark.parametrize("printed, message", [("i(vron0) = 1e-5", "no current of the path"),
                                              ("i(vron0) = 1e-5\ni(vron1) = nan(x)", "printed 'nan"),
                                              ("i(vron0) = 1e-5\ni(vron1) = 0.0", "carries no current")])
def test_missing_or_garbled_current_fails(tmp_path, printed, message):
    with pytest.raises(MeasurementError, match=message):
        settle.resistances(printed, case_paths(tmp_path)[:2])


# CAPACITANCES
TABLE = {"cdac": {"settle_aim_ns": 20, "settle_lsb": 0.25, "reset_error_lsb": 0.01, "reset_share": 0.25,
                  "x_ff": 15.0, "tx_ff": 1.0, "top_ff": 30.0, "comparator_ff": {"tt": 38.0, "ss": 45.0, "ff": 32.0},
                  "switch_top_ff": 10.0, "route_ff": 10.0}}


def test_load_takes_the_comparator_of_the_process():
    inputs = settle.design_inputs(TABLE)
    assert settle.load_ff(inputs, "ss") == pytest.approx(65.0)
    assert settle.load_ff(inputs, "ff") == pytest.approx(52.0)


def test_load_at_an_unknown_process_fails():
    with pytest.raises(MeasurementError, match="no comparator at process sf"):
        settle.load_ff(settle.design_inputs(TABLE), "sf")


@pytest.mark.parametrize("change, message", [(("x_ff", None), "no \\[cdac\\] x_ff"), (("tx_ff", -1.0), "tx_ff"),
                                             (("route_ff", "ten"), "route_ff"),
                                             (("comparator_ff", {"tt": 38.0}), "comparator_ff")])
def test_missing_or_garbled_design_input_fails(change, message):
    table = {"cdac": dict(TABLE["cdac"])}
    name, value = change
    if value is None:
        del table["cdac"][name]
    else:
        table["cdac"][name] = value
    with pytest.raises(MeasurementError, match=message):
        settle.design_inputs(table)


def test_case_parasitics_of_both_sides(tmp_path):
    found = settle.extracted_parasitics(CASES / "extracted_cdac_sides.spice", tmp_path)
    assert found["p"].x_ff == pytest.approx(9.75) and found["n"].x_ff == pytest.approx(9.0)
    assert found["p"].tx_ff == pytest.approx(0.6) and found["n"].tx_ff == pytest.approx(0.45)
    assert found["p"].top_ff == pytest.approx(24.0)


def drift_of(x_p, x_n, tx_p=1.0, tx_n=1.0):
    cdac = made_up()
    inputs = settle.design_inputs(TABLE)
    unit = 75.0
    drawn = settle.Corner(unit, settle.sizing.bridge_ff(unit, inputs.x_ff, inputs.tx_ff, 16))
    parasitics = {"p": settle.sizing.Parasitics(x_p, tx_p, 20.0), "n": settle.sizing.Parasitics(x_n, tx_n, 20.0)}
    return settle.bridge_drift(cdac, drawn, parasitics, inputs)


def test_no_drift_at_the_design_inputs():
    assert drift_of(15.0, 15.0) == {"p": pytest.approx(0.0, abs=1e-12), "n": pytest.approx(0.0, abs=1e-12)}


# One fF of C_TX moves the boundary DNL by about 15 times as much as one fF of C_X.
def test_coupling_drifts_more_than_x():
    by_x = drift_of(16.0, 15.0)["p"]
    by_coupling = drift_of(15.0, 15.0, tx_p=2.0)["p"]
    assert by_x > 0 > by_coupling and abs(by_coupling / by_x) == pytest.approx(16, rel=0.1)


@pytest.mark.parametrize("extra, over", [(0.95, False), (1.05, True)])
def test_drift_either_side_of_the_row(extra, over):
    # The coupling that moves the boundary by 0.05 LSB, scaled.
    per_ff = -drift_of(15.0, 15.0, tx_p=2.0)["p"]
    drift = drift_of(15.0, 15.0, tx_n=1.0 + extra * 0.05 / per_ff)
    assert (max(abs(value) for value in drift.values()) > 0.05) == over


def test_full_scale_of_two_sides_is_the_mean_of_their_spans():
    cdac = made_up()
    drawn = settle.Corner(75.0, 80.0)
    parasitics = {"p": settle.sizing.Parasitics(0, 0, 20.0), "n": settle.sizing.Parasitics(0, 0, 40.0)}
    span = settle.full_scale(cdac, drawn, parasitics, 58.0, VDD)
    expected = (2 * VDD * 64 * 75 / (62 * 75 + 78) + 2 * VDD * 64 * 75 / (62 * 75 + 98)) / 2
    assert span == pytest.approx(expected, rel=1e-12)


# COMMAND
def command_environment(monkeypatch, folder, netlist=CASES / "extracted_cdac_sides.spice"):
    header = Path(folder) / "header.spice"
    header.write_text("* header\n")
    for name, value in (("SIGNOFF_CORNER", "tt_27"), ("SIGNOFF_DIR", str(folder)), ("SIGNOFF_HEADER", str(header)),
                        ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_PROCESS", "tt")):
        monkeypatch.setenv(name, value)


def write_table(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.15e}" for v in row) for row in rows) + "\n")


def fake_ngspice(spoil=None, currents=(8e-6, 12e-6, 5e-6)):
    """A stand-in for ngspice that writes each table of the bench from the waveforms above."""
    def run(deck, folder):
        folder = Path(folder)
        bench = settle.setup_from()
        if folder.name == "ron":
            return printed_currents([-1e-5 * (1 + k % 3) for k in range(deck.count("vron") - deck.count("i(vron"))])
        data = settle_run(bench) if folder.name == "settle" else charge_run(bench, currents)
        if spoil:
            spoil(folder.name, data)
        write_table(folder / f"{folder.name}.txt", data)
        return ""
    return run


def test_command_prints_every_figure(monkeypatch, tmp_path, capsys):
    command_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(spice, "run", fake_ngspice())
    settle.main([])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["cdac_ua"]) == pytest.approx(25 / 3, rel=2e-3)
    assert float(printed["cdac_1_ua"]) == pytest.approx(8, rel=2e-3)
    assert float(printed["dac_settle_ns"]) == pytest.approx(float(printed["msb_settle_ns"]))
    for name in ("bridge_drift_lsb", "full_scale_nominal_vpp", "x_p_ff", "tx_n_ff", "top_p_ff", "msb_rc_ns",
                 "cdac_count_ua", "settle_range_ns", "lsb_uv"):
        assert name in printed
    assert not list(tmp_path.rglob("*.txt"))


def test_command_without_netlist_fails(monkeypatch, tmp_path, capsys):
    command_environment(monkeypatch, tmp_path, netlist=tmp_path / "none.spice")
    with pytest.raises(SystemExit) as stop:
        settle.main([])
    assert stop.value.code == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_command_fails_when_ngspice_fails(monkeypatch, tmp_path, capsys):
    command_environment(monkeypatch, tmp_path)

    def failing(deck, folder):
        raise spice.SpiceError("ngspice failed:\nError: unknown subckt")
    monkeypatch.setattr(spice, "run", failing)
    with pytest.raises(SystemExit) as stop:
        settle.main([])
    assert stop.value.code == 1
    assert "settle: ngspice failed" in capsys.readouterr().err


def test_command_fails_on_a_missing_column_and_keeps_the_table(monkeypatch, tmp_path, capsys):
    command_environment(monkeypatch, tmp_path)

    def spoil(name, data):
        if name == "charge":
            del data["i(vdd)"]
    monkeypatch.setattr(spice, "run", fake_ngspice(spoil))
    with pytest.raises(SystemExit) as stop:
        settle.main([])
    assert stop.value.code == 1
    assert "no column i(vdd)" in capsys.readouterr().err
    assert (tmp_path / "charge" / "charge.txt").is_file() and not (tmp_path / "settle" / "settle.txt").exists()


def test_command_fails_on_a_conversion_that_does_not_converge(monkeypatch, tmp_path, capsys):
    command_environment(monkeypatch, tmp_path)

    def spoil(name, data):
        if name == "charge":
            data["v(t_p)"] = data["v(t_p)"] + 0.3
    monkeypatch.setattr(spice, "run", fake_ngspice(spoil))
    with pytest.raises(SystemExit) as stop:
        settle.main([])
    assert stop.value.code == 1
    assert "so its bits do not convert its input" in capsys.readouterr().err


# DECK CASES
@pytest.fixture(scope="module")
def cases():
    return settle.cases()


@pytest.mark.parametrize("name", ["settle_step.sp", "settle_charge.sp", "settle_ron.sp"])
def test_deck_equals_its_case(cases, name):
    committed = (CASES / name).read_text()
    changes = [line for line in difflib.unified_diff(committed.splitlines(), cases[name].splitlines(),
                                                     lineterm="", n=0) if line[:1] in "+-" and line[:3] not in ("---", "+++")]
    assert not changes, f"{name} changed; rerun python -m aubsize.benches.settle --cases after a deliberate " \
                        "change:\n" + "\n".join(changes[:20])


def test_cases_name_their_generator(cases):
    assert sorted(cases) == ["settle_charge.sp", "settle_ron.sp", "settle_step.sp"]
    for text in cases.values():
        assert text.startswith("* generated by python -m aubsize.benches.settle --cases")


def test_cases_are_written_where_asked(tmp_path, capsys):
    settle.main(["--cases", str(tmp_path)])
    assert "wrote" in capsys.readouterr().out
    assert (tmp_path / "settle_ron.sp").read_text() == settle.cases()["settle_ron.sp"]


def test_cases_of_a_missing_netlist_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        settle.cases(tmp_path / "none.spice")


# WIRING AND THE RC NETWORK
def test_transfer_of_a_chain_and_a_branch():
    # A driver node D, a wire of 100 ohm to A, then 50 ohm on to B and 30 ohm to C.
    resistors = [("D", "A", 100.0), ("A", "B", 50.0), ("A", "C", 30.0)]
    found = settle.transfer(resistors, {"D"}, ["B", "C"])
    assert found == pytest.approx(np.array([[150.0, 100.0], [100.0, 130.0]]))


def test_transfer_of_parallel_wires():
    found = settle.transfer([("D", "A", 100.0), ("D", "A", 100.0)], {"D"}, ["A"])
    assert found[0, 0] == pytest.approx(50.0)


def test_target_on_the_root_has_no_wire():
    assert settle.transfer([], {"BP9"}, ["BP9"])[0, 0] == 0.0


def test_target_that_no_wire_reaches_fails():
    with pytest.raises(MeasurementError, match="no wire joins B to D"):
        settle.transfer([("D", "A", 100.0)], {"D"}, ["A", "B"])


def test_path_wiring_weighs_every_pair_of_units(tmp_path):
    copy = tmp_path / "side.spice"
    copy.write_text("X0 T BP9__A1 cap_cmim w=7u l=7u\nX1 T BP9__A2 cap_cmim w=7u l=7u\n"
                    "R0 BP9__D BP9__A1 100\nR1 BP9__A1 BP9__A2 100\nR2 VSS__S VSS 20\n")
    device = settle.extracted.Device("X2", "BP9__D", "B9_N", "VSS__S", "VSS", "sg13_lv_nmos", "w=1u l=0.13u")
    path = settle.DriverPath("p", "BP9", "VSS", (device,), ())
    resistors, units = settle.wiring(copy)
    # Transfer resistances 100, 100, 100 and 200 ohm on the plate, 20 ohm on the rail.
    assert settle.path_wiring(resistors, units, path) == pytest.approx(125.0 + 20.0)


def test_garbled_resistor_fails(tmp_path):
    copy = tmp_path / "side.spice"
    copy.write_text("R0 BP9__D BP9__A1 ohm\n")
    with pytest.raises(MeasurementError, match="side.spice:1: a resistor with no value"):
        settle.wiring(copy)


def case_network(tmp_path, side="p", load=56.0):
    cdac = made_up()
    copy = settle.side_netlist(CASES / "extracted_cdac_sides.spice", f"cdac_{side}", tmp_path)
    values, factor = settle.mim_corner({"name": "tt_27", "cap": "typ"})
    plates = settle.sizing.register_plates(cdac, side, settle.sizing.preset(cdac))
    return settle.extracted_network(copy, plates, factor, values, load), values


def test_network_holds_the_units_and_every_extracted_capacitor(tmp_path):
    net, values = case_network(tmp_path)
    unit = settle.capacitor.unit_capacitance_ff(6.93, values)
    matrix = net.matrix * 1e15
    t, x, bp9 = net.index("T"), net.index("X"), net.index("BP9")
    # T: five MSB units, two range units and the unit to X, C0, C1 to VDD, C2 to BP9, C5 to X and the load.
    assert matrix[t, t] == pytest.approx(8 * unit + 21.5 + 2.5 + 0.75 + 0.6 + 56.0, rel=1e-9)
    assert -matrix[t, x] == pytest.approx(unit + 0.6, rel=1e-9)
    assert -matrix[t, bp9] == pytest.approx(unit + 0.75, rel=1e-9)


def test_driven_nets_count_as_ground(tmp_path):
    net, _ = case_network(tmp_path)
    assert "RESET_N" not in net.nodes and "B9_N" not in net.nodes


def test_unit_that_is_not_square_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "extracted_cdac_sides.spice").read_text().replace("w=6.93u l=6.93u", "w=6.93u l=7u", 1))
    cdac = made_up()
    copy = settle.side_netlist(netlist, "cdac_p", tmp_path / "sides")
    values, factor = settle.mim_corner({"name": "tt_27", "cap": "typ"})
    with pytest.raises(MeasurementError, match="not square"):
        settle.extracted_network(copy, settle.sizing.register_plates(cdac, "p", 511), factor, values, 56.0)


def test_rc_model_of_the_case(tmp_path):
    bench = setup()
    networks = {side: case_network(tmp_path / side, side)[0] for side in settle.SIDES}
    ohms = {(side, plate, rail): 1000.0 for side in settle.SIDES for plate in networks[side].plates
            for rail in ("VDD", "VSS")}
    times = settle.rc_settling(bench, networks, ohms)
    assert set(times) == {(step.name, side) for step in bench.steps() for side in settle.SIDES}
    assert all(0 < time < 30e-9 for time in times.values())


def test_side_copy_joins_continuations_and_names_nodes_in_upper_case(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cdac_p T X\nX0 t__a_1 bp9__a_2\n+ cap_cmim w=7u l=7u\nC0 x vss 1f\n.ends cdac_p\n")
    text = settle.side_netlist(netlist, "cdac_p", tmp_path / "sides").read_text()
    assert "X0 T__A_1 BP9__A_2 cap_cmim w=7u l=7u" in text and "C0 X VSS 1f" in text
