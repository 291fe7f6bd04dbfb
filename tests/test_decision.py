import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from aubsize.benches import decision as post
from aubsize.sizing import decision
from aubsize.tables import MeasurementError

VDD = 1.2
PERIOD = 62.5e-9
HIGH = 37.5e-9
STEP = 10e-12
CASES = Path(__file__).resolve().parent / "cases"


def edge(time, at, low, high, width=0.1e-9):
    return low + (high - low) * np.clip((time - at) / width + 0.5, 0, 1)


def waveforms(delays=(2e-9, 3e-9), resets=(0.5e-9, 0.7e-9), signs=(1, -1), current=10e-6, **changes):
    time = np.arange(0, 10e-9 + 2 * PERIOD + 2e-9, STEP)
    rises = [10e-9, 10e-9 + PERIOD]
    falls = [r + HIGH for r in rises]
    clock = sum(edge(time, r, 0, VDD) - edge(time, f, 0, VDD) for r, f in zip(rises, falls))
    valid = sum(edge(time, r + d, 0, VDD) - edge(time, f + z, 0, VDD)
                for r, f, d, z in zip(rises, falls, delays, resets))
    stage1 = VDD - sum(edge(time, r + 0.3e-9, 0, VDD) - edge(time, f + z / 2, 0, VDD)
                       for r, f, z in zip(rises, falls, resets))
    outp = np.zeros_like(time)
    for r, d, sign in zip(rises, delays, signs):
        outp = np.where(time >= r + d, VDD if sign > 0 else 0.0, outp)
    latch_p = sum(edge(time, r + d / 2, 0, VDD) - edge(time, f + z / 2, 0, VDD)
                  for r, f, d, z, s in zip(rises, falls, delays, resets, signs) if s > 0)
    latch_n = sum(edge(time, r + d / 2, 0, VDD) - edge(time, f + z / 2, 0, VDD)
                  for r, f, d, z, s in zip(rises, falls, delays, resets, signs) if s < 0)
    data = {"time": time, "v(clk)": clock, "v(valid)": valid, "v(outp)": outp, "v(outn)": VDD - outp,
            "v(xdut.stage1_p)": stage1, "v(xdut.stage1_n)": stage1,
            "v(xdut.latch_p)": latch_p + np.zeros_like(time), "v(xdut.latch_n)": latch_n + np.zeros_like(time),
            "i(vdd)": np.full_like(time, -current), "i(vclk)": np.zeros_like(time)}
    data.update(changes)
    return data


# DECISION
def test_worse_decision_first():
    assert decision.measure(waveforms(delays=(3e-9, 2e-9)), VDD, PERIOD)["decision_ns"] == pytest.approx(3.0, abs=0.01)


def test_worse_decision_second():
    assert decision.measure(waveforms(delays=(2e-9, 3e-9)), VDD, PERIOD)["decision_ns"] == pytest.approx(3.0, abs=0.01)


def test_decision_just_inside_high_phase():
    late = HIGH - 0.3e-9
    assert decision.measure(waveforms(delays=(2e-9, late)), VDD, PERIOD)["decision_ns"] == pytest.approx(late * 1e9, abs=0.01)


def test_decision_after_falling_edge_fails():
    with pytest.raises(MeasurementError, match="rise"):
        decision.measure(waveforms(delays=(2e-9, HIGH + 0.3e-9)), VDD, PERIOD)


# RESET
# VALID reaches a tenth of the supply 0.04 ns after the middle of its 0.1 ns edge.
def test_worse_reset_first():
    assert decision.measure(waveforms(resets=(0.9e-9, 0.4e-9)), VDD, PERIOD)["reset_ns"] == pytest.approx(0.94, abs=0.01)


def test_worse_reset_second():
    assert decision.measure(waveforms(resets=(0.4e-9, 0.9e-9)), VDD, PERIOD)["reset_ns"] == pytest.approx(0.94, abs=0.01)


def test_reset_not_finished_before_next_edge_fails():
    data = waveforms()
    data["v(xdut.stage1_n)"] = np.where(data["time"] > 50e-9, 0.5, data["v(xdut.stage1_n)"])
    with pytest.raises(MeasurementError, match="reset level"):
        decision.measure(data, VDD, PERIOD)


# SENSE
def test_right_sense():
    assert decision.measure(waveforms(), VDD, PERIOD)["sense_ok"] == 1.0


def test_swapped_outputs_fail_sense():
    data = waveforms()
    data["v(outp)"], data["v(outn)"] = data["v(outn)"], data["v(outp)"]
    assert decision.measure(data, VDD, PERIOD)["sense_ok"] == 0.0


def test_stuck_output_fails_sense():
    data = waveforms()
    data["v(outp)"] = np.full_like(data["time"], VDD)
    data["v(outn)"] = np.zeros_like(data["time"])
    assert decision.measure(data, VDD, PERIOD)["sense_ok"] == 0.0


# ENERGY
def test_energy_of_constant_current():
    # Two periods of 10 uA from 1.2 V, shared by two decisions.
    expected = 1.2 * 10e-6 * PERIOD * 1e15
    assert decision.measure(waveforms(current=10e-6), VDD, PERIOD)["energy_fj"] == pytest.approx(expected, rel=1e-3)


def test_clock_input_energy_counts():
    data = waveforms(current=0.0)
    data["i(vclk)"] = np.full_like(data["time"], -1e-6)
    energy = decision.measure(data, VDD, PERIOD)["energy_fj"]
    assert 0 < energy < 1.2 * 1e-6 * PERIOD * 1e15


# POST SCRIPT
def test_post_script_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        post.main()
    assert stop.value.code == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_script_with_garbled_supply_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "one volt")
    (tmp_path / decision.TABLE).write_text(" ".join(decision.COLUMNS) + "\n")
    with pytest.raises(SystemExit):
        post.main()
    assert "error" in capsys.readouterr().err


# POST SCRIPT ON A COMMITTED TABLE
# decision_table.py in tests/cases writes the table: two periods with straight edges,
# decisions 2 and 3 ns after the rising edges, VALID back at a tenth of the supply 0.54 and
# 0.74 ns after the falling ones, 10 uA from VDD and 1 uA into CLK throughout. A decision
# takes 1.2 V x 10 uA over the 62.5 ns period and 1.2 V x 1 uA over the 37.5 ns that CLK is
# high, 750 + 45 fJ.
def test_post_script_figures_of_a_committed_table(monkeypatch, tmp_path, capsys):
    assert decision.timing() == (62.5, 37.5)
    shutil.copy(CASES / "decision_table.txt", tmp_path / decision.TABLE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    post.main()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert figures == pytest.approx({"decision_ns": 3.0, "reset_ns": 0.74, "sense_ok": 1.0, "energy_fj": 795.0},
                                    rel=1e-5)


def test_committed_table_is_what_its_generator_writes():
    spec = importlib.util.spec_from_file_location("decision_table", CASES / "decision_table.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert generator.text() == (CASES / "decision_table.txt").read_text()
