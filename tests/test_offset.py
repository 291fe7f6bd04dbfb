import math

import pytest
from scipy import stats

from aubsize import design
from aubsize.benches import MeasurementError, offset, offset_mc
from aubsize.circuits import comparator as circuit
from aubsize.sizing import mismatch
from aubsize.sizing import offset as hand
from aubsize.spice import bench

VDD = 1.2
SPAN = offset.span()
RESOLUTION = offset.resolution()


def search(trip, fraction=0.5, ends=(-SPAN, SPAN), steps=offset.STEPS, sense=1, valid=VDD):
    """The step log of the deck's search on a comparator that trips at trip volts."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    low, high = ends
    for number in range(steps + 2):
        applied = low if number == 0 else high if number == 1 else low + fraction * (high - low)
        wins = (applied > trip) == (sense > 0)
        outp, outn = (VDD, 2e-6) if wins else (-3e-6, VDD)
        lines.append(f"{offset.MARK} {number} {applied:.6G} {outp:.6G} {outn:.6G} {valid:.6G}")
        if number > 1:
            if applied > trip:
                high = applied
            else:
                low = applied
    return "\n".join(lines) + "\n"


def measured(text):
    return offset.measure(text, VDD)["offset_mv"] * 1e-3


# TRIP POINT
def test_trip_point_inside_range():
    assert measured(search(1.234e-3)) == pytest.approx(1.234e-3, abs=RESOLUTION / 2)


def test_negative_trip_point():
    assert measured(search(-4.321e-3)) == pytest.approx(-4.321e-3, abs=RESOLUTION / 2)


def test_trip_point_just_inside_top():
    trip = SPAN - RESOLUTION / 4
    assert measured(search(trip)) == pytest.approx(trip, abs=RESOLUTION / 2)


def test_trip_point_just_inside_bottom():
    trip = -SPAN + RESOLUTION / 4
    assert measured(search(trip)) == pytest.approx(trip, abs=RESOLUTION / 2)


def test_trip_point_just_above_range_fails():
    with pytest.raises(MeasurementError, match="above"):
        measured(search(SPAN + RESOLUTION / 4))


def test_trip_point_just_below_range_fails():
    with pytest.raises(MeasurementError, match="below"):
        measured(search(-SPAN - RESOLUTION / 4))


def test_reversed_sense_fails():
    with pytest.raises(MeasurementError, match="reversed"):
        measured(search(0.0, sense=-1))


def test_narrower_range_fails():
    with pytest.raises(MeasurementError, match="end step"):
        measured(search(0.0, ends=(-SPAN / 2, SPAN / 2)))


def test_bracket_left_wide_fails():
    with pytest.raises(MeasurementError, match="wide"):
        measured(search(0.0, fraction=0.9))


def test_step_outside_bracket_fails():
    text = search(1e-3).replace(f"{offset.MARK} 5 ", f"{offset.MARK} 5 0.0187 1.2 0 1.2\nspare ")
    with pytest.raises(MeasurementError, match="outside the bracket"):
        measured(text)


def test_undecided_step_fails():
    with pytest.raises(MeasurementError, match="undecided"):
        measured(search(1e-3, valid=0.3))


def test_outputs_between_levels_fail():
    text = search(1e-3).replace(f"{offset.MARK} 3 0.009375 1.2 2E-06", f"{offset.MARK} 3 0.009375 0.6 0.6")
    assert text != search(1e-3)
    with pytest.raises(MeasurementError, match="undecided"):
        measured(text)


# STEP LOG
def test_missing_step_fails():
    lines = search(1e-3).splitlines()
    with pytest.raises(MeasurementError, match="steps, not"):
        measured("\n".join(lines[:-1]))


def test_empty_log_fails():
    with pytest.raises(MeasurementError, match="0 steps"):
        measured("ngspice stopped\n")


def test_step_out_of_order_fails():
    lines = search(1e-3).splitlines()
    lines[4], lines[5] = lines[5], lines[4]
    with pytest.raises(MeasurementError, match="was due"):
        measured("\n".join(lines))


def test_text_in_a_step_fails():
    lines = search(1e-3).splitlines()
    fields = lines[6].split()
    lines[6] = " ".join(fields[:2] + ["one"] + fields[3:])
    with pytest.raises(MeasurementError, match="not a number"):
        measured("\n".join(lines))


def test_short_step_line_fails():
    lines = search(1e-3).splitlines()
    lines[6] = " ".join(lines[6].split()[:-1])
    with pytest.raises(MeasurementError, match="fields"):
        measured("\n".join(lines))


def test_post_script_without_log_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SystemExit) as stop:
        offset.main()
    assert stop.value.code == 1
    assert "missing" in capsys.readouterr().err


def test_post_script_prints_offset(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    (tmp_path / offset.LOG).write_text(search(2e-3))
    offset.main()
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "offset_mv"
    assert float(value) == pytest.approx(2.0, abs=RESOLUTION * 1e3 / 2)


# DECK
def test_deck_reads_before_the_falling_edge():
    _, high = offset.timing()
    assert offset.EDGE_NS + offset.READ_NS < high
    deck = offset.deck()
    assert deck.startswith("* offset bench")
    assert "{vdd}" in deck and "alterparam difference" in deck


# The schematic has no wiring, so its offset is zero to within the resolution of the search.
def test_schematic_has_no_offset(tmp_path):
    netlist = tmp_path / "comparator.spice"
    netlist.write_text(circuit.netlist())
    output = bench(offset.deck(), netlist, tmp_path)
    assert abs(offset.measure(output, VDD)["offset_mv"]) <= RESOLUTION * 1e3


# MONTE CARLO SUMMARY
def test_summary_of_known_values():
    figures = offset_mc.summary([(1, 1.0), (2, 2.0), (3, 3.0), (4, 4.0), (5, 5.0)])
    sigma = math.sqrt(2.5)
    assert figures["mean_mv"] == pytest.approx(3.0)
    assert figures["sigma_mv"] == pytest.approx(sigma)
    assert figures["sigma_low_mv"] == pytest.approx(sigma * math.sqrt(4 / 11.1433), rel=1e-4)
    assert figures["sigma_high_mv"] == pytest.approx(sigma * math.sqrt(4 / 0.484419), rel=1e-4)
    assert figures["mean_high_mv"] - 3.0 == pytest.approx(2.776445 * sigma / math.sqrt(5), rel=1e-5)


def test_interval_of_many_samples_is_near_normal_theory():
    values = [(seed, float(stats.norm.ppf((seed - 0.5) / 200))) for seed in range(1, 201)]
    figures = offset_mc.summary(values)
    half = figures["sigma_high_mv"] - figures["sigma_low_mv"]
    assert half / 2 == pytest.approx(1.96 * figures["sigma_mv"] / math.sqrt(2 * 199), rel=0.05)


def test_largest_negative_first():
    figures = offset_mc.summary([(1, -3.0), (2, 2.0), (3, 0.5)])
    assert (figures["largest_seed"], figures["largest_mv"]) == (1, -3.0)


def test_largest_negative_last():
    figures = offset_mc.summary([(1, 2.0), (2, 0.5), (3, -3.0)])
    assert (figures["largest_seed"], figures["largest_mv"]) == (3, -3.0)


def test_largest_positive_first():
    figures = offset_mc.summary([(1, 3.0), (2, -2.0), (3, 0.5)])
    assert (figures["largest_seed"], figures["largest_mv"]) == (1, 3.0)


def test_too_few_samples_fail():
    with pytest.raises(MeasurementError, match="too few"):
        offset_mc.summary([(1, 1.0), (2, 2.0)])


MISMATCH_HEADER = ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch\n.option seed={seed} \n.temp 27\n"
NOMINAL_HEADER = ".lib /kit/models/cornerMOSlv.lib mos_tt\n.option seed=1 \n.temp 27\n"


def run_folder(root, name, header, log):
    folder = root / name
    folder.mkdir()
    (folder / "run.sp").write_text(header)
    if log is not None:
        (folder / offset.LOG).write_text(log)


def test_samples_are_read_by_seed_and_nominal_run_left_out(tmp_path):
    run_folder(tmp_path, "tt_27", NOMINAL_HEADER, search(0.0))
    for seed, trip in ((2, -1e-3), (1, 3e-3), (3, 0.5e-3)):
        run_folder(tmp_path, f"tt_27_sample_{seed}", MISMATCH_HEADER.format(seed=seed), search(trip))
    found = offset_mc.samples(tmp_path, VDD)
    assert [seed for seed, _ in found] == [1, 2, 3]
    assert found[0][1] == pytest.approx(3.0, abs=RESOLUTION * 1e3 / 2)


def test_sample_without_log_fails(tmp_path):
    run_folder(tmp_path, "tt_27_sample_1", MISMATCH_HEADER.format(seed=1), None)
    with pytest.raises(MeasurementError, match="missing"):
        offset_mc.samples(tmp_path, VDD)


def test_sample_with_garbled_log_fails(tmp_path):
    run_folder(tmp_path, "tt_27_sample_1", MISMATCH_HEADER.format(seed=1), search(1e-3).replace("0.009375", "0.0093x5"))
    with pytest.raises(MeasurementError, match="sample_1"):
        offset_mc.samples(tmp_path, VDD)


def test_seed_run_twice_fails(tmp_path):
    for name in ("a", "b"):
        run_folder(tmp_path, name, MISMATCH_HEADER.format(seed=4), search(1e-3))
    with pytest.raises(MeasurementError, match="twice"):
        offset_mc.samples(tmp_path, VDD)


def test_missing_run_folders_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        offset_mc.samples(tmp_path / "none", VDD)


def test_report_needs_every_seed(tmp_path, capsys):
    for seed in (1, 2, 4):
        run_folder(tmp_path, f"s{seed}", MISMATCH_HEADER.format(seed=seed), search(seed * 1e-4))
    with pytest.raises(SystemExit) as stop:
        offset_mc.main([str(tmp_path), "--samples", "3", "--corner", "tt_27", "--command", "signoff sim",
                        "--csv", str(tmp_path / "t.csv"), "--rst", str(tmp_path / "t.rst")])
    assert stop.value.code == 1
    assert "seeds 1 to 3" in capsys.readouterr().err
    assert not (tmp_path / "t.csv").exists()


def test_table_names_its_generator():
    text = offset_mc.table([(1, 0.5), (2, -0.25)], "abc1234", "signoff sim")
    first, header, *rows = text.splitlines()
    assert first.startswith("# Generated by aubsize.benches.offset_mc") and "abc1234" in first
    assert header == "seed,offset_mv"
    assert rows == ["1,0.500000", "2,-0.250000"]


# HAND ESTIMATE
def test_estimate_adds_the_enable_pair_through_the_integrator_gain():
    found = hand.estimate()
    pair = circuit.drawn_pair()
    assert found.pair_mv == pytest.approx(mismatch.pair_sigma_v(mismatch.threshold_coefficient("sg13_lv_nmos"),
                                                                  pair.area_um2) * 1e3)
    enable = next(m for m in circuit.devices() if m.name == "enable_p")
    assert found.enable_mv == pytest.approx(mismatch.pair_sigma_v(mismatch.threshold_coefficient("sg13_lv_pmos"),
                                                                    enable.w * enable.l) * 1e3)
    assert found.total_mv == pytest.approx(math.hypot(found.pair_mv, found.enable_mv / found.gain))


def test_pair_of_two_models_fails():
    parts = {m.name: m for m in circuit.devices()}
    with pytest.raises(design.DesignError, match="mixes"):
        hand.pelgrom_mv([parts["enable_p"], parts["reset_p"]])


def test_unknown_corner_fails():
    with pytest.raises(design.DesignError, match="no corner"):
        hand.estimate("tt_99")


def test_placed_deck_holds_library_netlist_and_supply_after_its_title(tmp_path):
    from aubsize.spice import placed
    netlist = tmp_path / "comparator.spice"
    text = placed("* title\nvdd vdd 0 {vdd}\n.control\nrun\n.endc\n", netlist, ".include header.spice", 1.2)
    assert text.splitlines()[:5] == ["* title", ".include header.spice", f".include {netlist.resolve()}",
                                     "vdd vdd 0 1.2", ".control"]
    assert "set num_threads=1" in text.splitlines()[5]
