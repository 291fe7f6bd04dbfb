import json
import math

import pytest

from aubsize import design
from aubsize.circuits import comparator as circuit
from aubsize.sizing import size

COMMITTED = design.ROOT / "design" / "sizes.json"


@pytest.fixture(scope="module")
def rebuilt():
    return size.sizes()


def test_committed_sizes_equal_the_generator(rebuilt):
    assert json.loads(COMMITTED.read_text()) == rebuilt


def test_generated_file_names_its_generator():
    assert json.loads(COMMITTED.read_text())["generated_by"].startswith("aubsize size")


def test_noise_budget_adds_in_power_and_reads_the_locked_limit(rebuilt):
    noise = rebuilt["noise"]
    assert noise["total_lsb"] == pytest.approx(math.hypot(noise["ktc_lsb"], noise["comparator_lsb"]), rel=1e-5)
    assert noise["limit_lsb"] == design.spec_row("noise_lsb")["max"]
    assert noise["total_lsb"] < noise["limit_lsb"]


# The switch sees the sampled capacitance of the wcs corners, 1.1 times the area term.
def test_switch_is_sized_on_the_largest_capacitance(rebuilt):
    typical = rebuilt["capacitor"]["sampled_pf"]
    assert 1.05 * typical < rebuilt["switch"]["sampled_pf"] < 1.11 * typical


def test_tone_is_coherent_near_nyquist(rebuilt):
    converter = rebuilt["converter"]
    assert converter["test_tone_khz"] == pytest.approx(1e3 * 61 / 128, rel=1e-5)
    assert converter["lsb_uv"] == pytest.approx(2.4e6 / 1024)


def test_missing_noise_row_fails():
    with pytest.raises(design.DesignError, match="no row noise_lsb"):
        design.spec_max({"spec": [{"name": "noise_lsb", "min": 0.1}]}, "noise_lsb")


@pytest.mark.parametrize("value, expected", [(1.23456789, 1.23457), ([0.1234567, {"a": 2.0000001}], [0.123457, {"a": 2.0}]),
                                             ("text", "text"), (7, 7)])
def test_figures_are_rounded_to_six_digits(value, expected):
    assert size._rounded(value) == expected


# DRAWN PAIR
def test_noise_budget_uses_the_drawn_pair(rebuilt):
    pairs = rebuilt["comparator_pair"]
    drawn = pairs["drawn"]
    assert rebuilt["noise"]["comparator_lsb"] == drawn["noise_lsb"] == pairs[drawn["pair"]]["noise_lsb"]


def test_drawn_pair_is_the_one_the_generators_read(rebuilt):
    drawn = rebuilt["comparator_pair"]["drawn"]
    pair = circuit.drawn_pair()
    assert (pair.units_a_side, pair.fingers_a_unit, pair.finger_um, pair.l_um) == \
        (drawn["units_a_side"], drawn["fingers_a_unit"], drawn["finger_um"], drawn["l_um"])


def test_drawn_pair_estimates_hold_the_own_rows(rebuilt):
    drawn = rebuilt["comparator_pair"]["drawn"]
    configuration = design.configuration()
    assert drawn["decision_ns"] <= design.spec_max(configuration, "decision_ns")
    assert drawn["energy_fj"] <= design.spec_max(configuration, "energy_fj")


def test_drawn_corners_keep_the_estimates_that_chose_the_pair(rebuilt):
    pairs = rebuilt["comparator_pair"]
    drawn = pairs["drawn"]
    corners = {row["name"]: row for row in drawn["corners"]}
    schematic = pairs[drawn["pair"]]["schematic"]
    assert corners[schematic["time_corner"]]["decision_ns"] == drawn["decision_ns"]
    assert corners[schematic["energy_corner"]]["energy_fj"] == drawn["energy_fj"]
    assert sorted(corners) == sorted(corner["name"] for corner in design.limits()["corner"])


def test_both_pairs_carry_their_costs(rebuilt):
    pairs = rebuilt["comparator_pair"]
    for name in ("noise", "offset"):
        schematic = pairs[name]["schematic"]
        assert (schematic["time_corner"], schematic["energy_corner"]) == ("ss_m40", "ff_85")
        assert pairs[name]["energy_fj"] == pytest.approx(schematic["energy_fj"] + pairs["wiring"]["energy_fj"], rel=1e-5)
        assert pairs[name]["decision_ns"] == pytest.approx(schematic["decision_ns"] * pairs["wiring"]["time_ratio"], rel=1e-5)
