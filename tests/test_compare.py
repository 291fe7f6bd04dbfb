import json
import statistics
from pathlib import Path

import numpy as np
import pytest

from aubsize import compare
from aubsize.compare import DECISION, NOISE, OFFSET_RUN, SWITCH, ComparisonError
from aubsize.compare import offset as compared

CASES = Path(__file__).resolve().parent / "cases"
TOOL = {"ron_at_0v_ohm": 400.0, "ron_at_common_mode_ohm": 500.0, "ron_at_vdd_ohm": 650.0, "sfdr_db": 77.0,
        "step_error_lsb": 0.01}
NGSPICE = {"ron_0v_ohm": 400.0, "ron_mid_ohm": 500.0, "ron_vdd_ohm": 650.0, "switch_sfdr_db": 77.0,
           "track_error_lsb": 0.01}
DRAWN = {"decision_ns": 2.0, "energy_fj": 400.0, "noise_uv": 298.751}
DECIDED = {"decision_ns": 2.0, "reset_ns": 0.6, "sense_ok": 1, "energy_fj": 400.0}


def write_sizes(folder, corners, switch=None, drawn=None):
    switch, drawn = switch or {}, drawn or {}
    sizes = {"switch": {"corners": [dict(TOOL, name=name, **switch.get(name, {})) for name in corners]},
             "comparator_pair": {"drawn": {"corners": [dict(DRAWN, name=name, **drawn.get(name, {}))
                                                       for name in corners]}}}
    (folder / "sizes.json").write_text(json.dumps(sizes))


def write_log(folder, bench, corner, name, text):
    log = folder / "run" / "spec" / bench / corner / name
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    return log


def figures(values):
    return "".join(f"{key} = {value}\n" for key, value in values.items())


def noise_log(folder, corner, comparator_uv=None):
    text = (CASES / "noise_command.log").read_text()
    if comparator_uv is not None:
        text = text.replace("comparator_uv = 298.751", f"comparator_uv = {comparator_uv}")
    return write_log(folder, "noise", corner, "command.log", text)


def write_run(folder, corners, pending="", switch=None, drawn=None, track=None, decision=None, noise=None):
    """A run folder with the logs of the track, decision and noise benches at every corner."""
    write_sizes(folder, corners, switch, drawn)
    for name in corners:
        write_log(folder, "track", name, "command.log", figures(dict(NGSPICE, **(track or {}).get(name, {}))))
        write_log(folder, "decision", name, "post.log", figures(dict(DECIDED, **(decision or {}).get(name, {}))))
        noise_log(folder, name, (noise or {}).get(name))
    (folder / "pending").write_text(pending)
    return ["--run", str(folder / "run"), "--sizes", str(folder / "sizes.json"), "--pending", str(folder / "pending")]


def test_predictions_that_meet_ngspice_pass(tmp_path, capsys):
    arguments = write_run(tmp_path, ["tt_27", "ss_m40"])
    assert compare.main(arguments + ["track", "decision", "noise"]) == 0
    out = capsys.readouterr().out
    assert "| switch_sfdr_db | ss_m40 | 77 | 77 | +0.00 dB |  |" in out
    assert "| comparator_uv | tt_27 | 298.8 | 298.8 | +0.0 % |  |" in out
    assert "| energy_fj | ss_m40 | 400 | 400 | +0.0 % |  |" in out


# BANDS
@pytest.mark.parametrize("prediction", [SWITCH[1], DECISION[0], DECISION[1], NOISE[0]])
@pytest.mark.parametrize("measured, missed", [(500 / 1.2 - 0.01, True), (500 / 1.2 + 0.01, False),
                                              (500 / 0.8 + 0.01, True), (500 / 0.8 - 0.01, False)])
def test_relative_band_just_past_and_just_inside(prediction, measured, missed):
    row = compare.Row(prediction, "tt_27", 500.0, measured)
    assert row.missed is missed


@pytest.mark.parametrize("measured, missed", [(75.49, True), (75.51, False), (78.51, True), (78.49, False)])
def test_db_band_just_past_and_just_inside(measured, missed):
    assert compare.Row(SWITCH[3], "tt_27", 77.0, measured).missed is missed


# The run's sigma over the long sigma must lie in the band.
@pytest.mark.parametrize("ratio, missed", [(0.79, True), (0.81, False), (1.19, False), (1.21, True)])
def test_sample_band_just_past_and_just_inside(ratio, missed):
    assert compare.Row(OFFSET_RUN, "tt_27", 3.0, 3.0 * ratio, (0.8, 1.2)).missed is missed


# WORST CORNER
def test_a_miss_without_a_pending_row_fails_and_names_the_worst_corner(tmp_path, capsys):
    arguments = write_run(tmp_path, ["tt_27", "ss_m40"], track={"tt_27": {"switch_sfdr_db": 74.0},
                                                                "ss_m40": {"switch_sfdr_db": 72.0}})
    assert compare.main(arguments + ["track"]) == 1
    captured = capsys.readouterr()
    assert "miss: switch_sfdr_db, worst at ss_m40, tool 77 against ngspice 72 dB" in captured.out
    assert "aubsize:miss:prediction_switch_sfdr_db" in captured.err


@pytest.mark.parametrize("order", [("tt_27", "ss_m40"), ("ss_m40", "tt_27")])
def test_worst_is_picked_in_either_order(order):
    rows = [compare.Row(SWITCH[0], order[0], 400.0, 250.0), compare.Row(SWITCH[0], order[1], 400.0, 600.0)]
    assert compare.worst(rows).measured == 250.0
    assert compare.worst(rows[::-1]).measured == 250.0


# A tenth of the ngspice figure is -90 %, ten times it +900 %; both are a factor of 10.
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_counts_a_factor_either_way(order):
    rows = [compare.Row(SWITCH[4], "tt_27", 1e-3, 1e-2), compare.Row(SWITCH[4], "ss_m40", 5e-2, 1e-2)]
    picked = compare.worst([rows[k] for k in order])
    assert picked.corner == "tt_27"


@pytest.mark.parametrize("corners", [["tt_85", "ff_85"], ["ff_85", "tt_85"]])
def test_worst_noise_miss_is_named_in_either_order(tmp_path, capsys, corners):
    arguments = write_run(tmp_path, corners, noise={"tt_85": 420.0, "ff_85": 560.0})
    assert compare.main(arguments + ["noise"]) == 1
    out = capsys.readouterr().out
    assert "miss: comparator_uv, worst at ff_85, tool 298.8 against ngspice 560 uV" in out


@pytest.mark.parametrize("corners", [["ss_m40", "ff_85"], ["ff_85", "ss_m40"]])
def test_worst_decision_miss_is_named_in_either_order(tmp_path, capsys, corners):
    arguments = write_run(tmp_path, corners, decision={"ss_m40": {"decision_ns": 2.6}, "ff_85": {"decision_ns": 1.5}})
    assert compare.main(arguments + ["decision"]) == 1
    assert "miss: decision_ns, worst at ff_85, tool 2 against ngspice 1.5 ns" in capsys.readouterr().out


def test_a_listed_miss_passes(tmp_path):
    arguments = write_run(tmp_path, ["tt_27"], track={"tt_27": {"ron_vdd_ohm": 1300.0}},
                          pending="aubsize:miss:prediction_ron_vdd_ohm  1300 against 650 ohm\n")
    assert compare.main(arguments + ["track"]) == 0


# CORNERS OF A PART RUN
def test_named_corner_of_a_part_run_is_compared(tmp_path, capsys):
    arguments = write_run(tmp_path, ["tt_27", "ss_m40"])
    write_sizes(tmp_path, ["tt_27", "ss_m40", "ff_85"])
    assert compare.main(arguments + ["--corner", "ss_m40", "noise"]) == 0
    out = capsys.readouterr().out
    assert "| comparator_uv | ss_m40 |" in out and "tt_27" not in out


def test_a_part_run_fails_without_named_corners(tmp_path, capsys):
    arguments = write_run(tmp_path, ["tt_27"])
    write_sizes(tmp_path, ["tt_27", "ss_m40"])
    assert compare.main(arguments + ["noise"]) == 2
    assert "ss_m40/command.log is missing" in capsys.readouterr().err


def test_a_named_corner_without_its_log_fails(tmp_path, capsys):
    arguments = write_run(tmp_path, ["tt_27", "ss_m40"])
    (tmp_path / "run" / "spec" / "noise" / "ss_m40" / "command.log").unlink()
    assert compare.main(arguments + ["--corner", "tt_27", "--corner", "ss_m40", "noise"]) == 2
    assert "ss_m40/command.log is missing" in capsys.readouterr().err


def test_a_named_corner_without_a_prediction_fails(tmp_path, capsys):
    arguments = write_run(tmp_path, ["tt_27"])
    assert compare.main(arguments + ["--corner", "tt_28", "noise"]) == 2
    assert "no prediction at tt_28" in capsys.readouterr().err


# MISSING AND GARBLED INPUT
def test_a_missing_log_fails(tmp_path, capsys):
    arguments = write_run(tmp_path, ["tt_27"])
    (tmp_path / "run" / "spec" / "track" / "tt_27" / "command.log").unlink()
    assert compare.main(arguments + ["track"]) == 2
    assert "command.log is missing" in capsys.readouterr().err


def test_a_garbled_figure_fails(tmp_path, capsys):
    arguments = write_run(tmp_path, ["tt_27"], track={"tt_27": {"ron_mid_ohm": "5x0"}})
    assert compare.main(arguments + ["track"]) == 2
    assert "ron_mid_ohm is not a number" in capsys.readouterr().err


@pytest.mark.parametrize("value, message", [("2.99e2x", "is not a number"), ("nan", "not a finite number")])
def test_a_garbled_noise_figure_fails(tmp_path, capsys, value, message):
    arguments = write_run(tmp_path, ["tt_27"], noise={"tt_27": value})
    assert compare.main(arguments + ["noise"]) == 2
    assert message in capsys.readouterr().err


def test_a_decision_log_without_energy_fails(tmp_path, capsys):
    arguments = write_run(tmp_path, ["tt_27"])
    write_log(tmp_path, "decision", "tt_27", "post.log", "decision_ns = 2.0\n")
    assert compare.main(arguments + ["decision"]) == 2
    assert "printed no energy_fj" in capsys.readouterr().err


def test_a_figure_the_bench_did_not_print_fails(tmp_path):
    write_run(tmp_path, ["tt_27"])
    log = tmp_path / "run" / "spec" / "track" / "tt_27" / "command.log"
    log.write_text(log.read_text().replace("track_error_lsb", "other"))
    with pytest.raises(ComparisonError, match="printed no track_error_lsb"):
        compare.measured(tmp_path / "run", "track", ["tt_27"], SWITCH)


def test_a_corner_without_a_prediction_fails(tmp_path):
    (tmp_path / "sizes.json").write_text(json.dumps({"switch": {"corners": [{"name": "tt_27", "sfdr_db": 77}]}}))
    with pytest.raises(ComparisonError, match="has no ron_at_0v_ohm"):
        compare.predictions(tmp_path / "sizes.json", "switch", SWITCH)


def test_sizes_without_the_drawn_corners_fail(tmp_path):
    (tmp_path / "sizes.json").write_text(json.dumps({"comparator_pair": {"drawn": {"noise_lsb": 0.18}}}))
    with pytest.raises(ComparisonError, match=r"no corners of \[comparator_pair.drawn\]"):
        compare.predictions(tmp_path / "sizes.json", compare.DRAWN, NOISE)


def test_an_unknown_bench_fails(tmp_path, capsys):
    arguments = write_run(tmp_path, ["tt_27"])
    assert compare.main(arguments + ["fft"]) == 2
    assert "no predictions for bench fft" in capsys.readouterr().err


@pytest.mark.parametrize("section, wanted", [(("switch",), SWITCH), (compare.DRAWN, DECISION + NOISE)])
def test_committed_sizes_hold_every_prediction(section, wanted):
    predicted = compare.predictions(compare.design.ROOT / "design" / "sizes.json", section, wanted)
    assert sorted(predicted) == sorted(corner["name"] for corner in compare.design.limits()["corner"])


# BAND OF A SIGMA OF THE FIRST SAMPLES
def test_band_of_forty_in_two_hundred():
    low, high = compared.subset_band(40, 200)
    assert (low, high) == (pytest.approx(0.7970, abs=1e-4), pytest.approx(1.1932, abs=1e-4))


# 20000 sets of 200 Gaussian samples: the sigma of the first 40 over that of all 200 falls in
# the band 95 % of the time, within 0.5 %, three spreads of the count. The chi-square band of
# a sigma of 40 about a known sigma, 0.779 to 1.221, holds 97 % of them.
def test_band_holds_its_confidence_in_a_second_simulation():
    samples = np.random.default_rng(1).normal(size=(20000, 200))
    ratio = samples[:, :40].std(axis=1, ddof=1) / samples.std(axis=1, ddof=1)
    low, high = compared.subset_band(40, 200)
    assert np.mean((ratio >= low) & (ratio <= high)) == pytest.approx(0.95, abs=0.005)
    assert np.mean(ratio < low) == pytest.approx(0.025, abs=0.004)
    assert np.mean((ratio >= 0.779) & (ratio <= 1.221)) > 0.965


@pytest.mark.parametrize("count, total", [(1, 200), (200, 200), (201, 200), (40.0, 200), (True, 200)])
def test_band_of_impossible_counts_fails(count, total):
    with pytest.raises(compared.design.DesignError):
        compared.subset_band(count, total)


# THE OFFSET AGAINST THE LONG RUN
HEADER = ("# Generated by aubsize.benches.offset_mc in make mc, from signoff sim signoff/sar_adc.toml offset "
          "--corner tt_27 --samples 200 --out build/mc at commit 1234abc; edit the generator, not this file\n")


def write_long_run(path, sigma_mv, count=200):
    values = np.random.default_rng(2).normal(size=count)
    values = (values - values.mean()) / values.std(ddof=1) * sigma_mv
    path.write_text(HEADER + "seed,offset_mv\n" + "".join(f"{k + 1},{v:.9f}\n" for k, v in enumerate(values)))
    return path


def write_values(folder, sigma_mv, where="tt_27, sigma of 40 samples"):
    path = folder / "run" / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f'row,where,value,unit,netlist\noffset_sigma_mv,"{where}",{sigma_mv},mV,layout\n')
    return path


@pytest.fixture
def estimate(monkeypatch):
    found = {"mv": 2.5}

    class Estimate:
        @property
        def total_mv(self):
            return found["mv"]

    monkeypatch.setattr(compare.hand, "estimate", lambda *arguments: Estimate())
    return found


def offset_run(folder, long_mv, short_mv, pending=""):
    write_long_run(folder / "offset_mc.csv", long_mv)
    write_values(folder, short_mv)
    (folder / "pending").write_text(pending)
    return ["--run", str(folder / "run"), "--long-run", str(folder / "offset_mc.csv"), "--pending",
            str(folder / "pending"), "offset"]


def test_offset_within_both_bands_passes(tmp_path, capsys, estimate):
    assert compare.main(offset_run(tmp_path, 3.0, 3.0)) == 0
    out = capsys.readouterr().out
    assert "| offset_sigma_mv | tt_27 | 2.5 | 3 | -16.7 % |  |" in out
    assert "| offset_sigma_run_mv | tt_27 | 3 | 3 | 1.000 times, band 0.797 to 1.193 |  |" in out
    assert "at commit 1234abc" in out


@pytest.mark.parametrize("tool_mv, missed", [(2.39, True), (2.41, False), (3.59, False), (3.61, True)])
def test_offset_estimate_just_inside_and_past_twenty_percent(tmp_path, capsys, estimate, tool_mv, missed):
    estimate["mv"] = tool_mv
    assert compare.main(offset_run(tmp_path, 3.0, 3.0)) == (1 if missed else 0)
    assert ("miss: offset_sigma_mv, worst at tt_27" in capsys.readouterr().out) is missed


@pytest.mark.parametrize("ratio, missed", [(0.795, True), (0.799, False), (1.192, False), (1.195, True)])
def test_run_sigma_just_inside_and_past_its_band(tmp_path, capsys, estimate, ratio, missed):
    estimate["mv"] = 3.0
    assert compare.main(offset_run(tmp_path, 3.0, 3.0 * ratio)) == (1 if missed else 0)
    captured = capsys.readouterr()
    assert ("miss: offset_sigma_run_mv, worst at tt_27, tool 3 against ngspice" in captured.out) is missed
    assert ("aubsize:miss:prediction_offset_sigma_run_mv" in captured.err) is missed


def test_listed_offset_miss_passes(tmp_path, estimate):
    estimate["mv"] = 2.0
    assert compare.main(offset_run(tmp_path, 3.0, 3.0, "aubsize:miss:prediction_offset_sigma_mv  2.0 against 3.0\n")) == 0


def test_offset_outside_the_named_corners_fails(tmp_path, capsys, estimate):
    assert compare.main(offset_run(tmp_path, 3.0, 3.0) + ["--corner", "ss_m40"]) == 2
    assert "tt_27 only" in capsys.readouterr().err


@pytest.mark.parametrize("where", ["ss_m40, sigma of 40 samples", "tt_27, sigma of 250 samples", "tt_27"])
def test_run_sigma_at_another_corner_or_count_fails(tmp_path, capsys, estimate, where):
    arguments = offset_run(tmp_path, 3.0, 3.0)
    write_values(tmp_path, 3.0, where)
    assert compare.main(arguments) == 2
    assert "offset" in capsys.readouterr().err


def test_missing_values_of_the_run_fail(tmp_path, capsys, estimate):
    arguments = offset_run(tmp_path, 3.0, 3.0)
    (tmp_path / "run" / "spec" / "values.csv").unlink()
    assert compare.main(arguments) == 2
    assert "values.csv is missing" in capsys.readouterr().err


def test_long_run_is_read(tmp_path):
    found = compared.long_run(write_long_run(tmp_path / "mc.csv", 3.0))
    assert found["sigma_mv"] == pytest.approx(3.0) and found["count"] == 200 and found["commit"] == "1234abc"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.split("\n", 1)[1], "names its command"),
    (lambda text: text.replace("seed,offset_mv", "seed,offset"), "header"),
    (lambda text: text.replace("\n5,", "\n6,", 1), "not seed 5"),
    (lambda text: text.replace("\n7,", "\n7,x", 1), "not a seed and an offset"),
    (lambda text: text.replace("\n9,", "\n9,nan,", 1), "not seed 9"),
    (lambda text: "\n".join(text.splitlines()[:4]) + "\n", "too few"),
])
def test_garbled_long_run_fails(tmp_path, change, message):
    path = write_long_run(tmp_path / "mc.csv", 3.0)
    path.write_text(change(path.read_text()))
    with pytest.raises(compared.design.DesignError, match=message):
        compared.long_run(path)


def test_missing_long_run_fails(tmp_path):
    with pytest.raises(compared.design.DesignError, match="missing"):
        compared.long_run(tmp_path / "mc.csv")


def test_committed_long_run_is_the_drawn_pair_at_tt_27():
    found = compared.long_run(compared.LONG_RUN)
    assert found["count"] == 200 and "--corner tt_27" in found["command"]
    assert found["sigma_mv"] == pytest.approx(statistics.stdev(
        float(line.split(",")[1]) for line in compared.LONG_RUN.read_text().splitlines()[2:]))
