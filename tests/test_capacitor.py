import copy
import math
import re
import shutil

import numpy as np
import pytest

from aubsize import design, kit
from aubsize.sizing import capacitor
from aubsize.sizing.capacitor import CapacitorError
from aubsize.spice import header

MODEL_FILES = ["cornerCAP.lib", "capacitors_mod.lib", "capacitors_mod_mismatch.lib"]


@pytest.fixture(scope="module")
def sized():
    return capacitor.size()


@pytest.fixture(scope="module")
def values():
    return capacitor.kit_values()


def made_up(**capacitor_choices):
    choices = copy.deepcopy(design.choices())
    choices["capacitor"].update(capacitor_choices)
    return choices


# HAND FIGURES AT THE DESIGN CHOICES
# The mid-code spread of one side of 6 + 4 is sqrt(63 * 256 + 15) = 127.0551, checked to 1e-5,
# which catches a dropped LSB-array term (4e-4), and the converter's is 127.0551 / sqrt(2) =
# 89.8415. The ktc target asks 2 k 358.15 K / (0.02 * 2.34375 mV)^2 = 4.501 pF, checked to
# 0.1 %, which at ff_85 (0.9 of the area term) takes a unit of 7.16 um side against the 6.91 um
# (47.8 um2) that the differential DNL target takes.
def test_design_sizing_against_hand_figures(sized):
    assert sized["lsb_uv"] == pytest.approx(design.lsb() * 1e6)
    assert sized["dnl_sigma_one_side_lsb"] / sized["unit_sigma"] == pytest.approx(127.0551, rel=1e-5)
    assert sized["dnl_sigma_differential_lsb"] / sized["unit_sigma"] == pytest.approx(89.8415, rel=1e-5)
    assert sized["unit_area_needed_um2"] == pytest.approx(47.76, rel=1e-3)
    assert sized["ktc_needed_pf"] == pytest.approx(4.501, rel=1e-3)
    assert (sized["msb_units"], sized["lsb_units"]) == (63, 16)
    assert sized["sampled_pf"] == pytest.approx(64 * sized["unit_ff"] * 1e-3)
    assert sized["binding"] == "ktc"
    assert sized["ktc_corner"] == "ff_85"
    assert sized["unit_side_um"] == pytest.approx(7.16)


def test_both_targets_met_by_drawn_side_and_ktc_missed_one_step_smaller(sized, values):
    grid = capacitor.side_rules()["grid_um"]
    side = sized["unit_side_um"]
    assert sized["dnl_sigma_differential_lsb"] <= 0.13 < sized["dnl_sigma_one_side_lsb"]
    assert sized["ktc_lsb"] <= 0.02
    corner = next(row for row in design.limits()["corner"] if row["name"] == "ff_85")
    smaller = capacitor.unit_capacitance_ff(side - grid, values, capacitor.area_factor(corner, values))
    assert capacitor.ktc_uv(64 * smaller * 1e-3, corner["temp"]) * 1e-6 / design.lsb() > 0.02
    assert side == pytest.approx(round(side / grid) * grid, abs=1e-9)


# The converter's weight of each bit is the mean of the two sides' weights, each normalised to
# its own total, so 4000 fixed samples of both sides drawn apart give the mid-code sigma of one
# side and of the converter. A sigma from n samples has a standard error of 1 / sqrt(2 n), 1.1 %,
# and four of them, 4.5 %, leave out sqrt(2) (41 %). The bridge is taken as exact.
MONTE_CARLO_SAMPLES = 4000


def mid_code_steps(unit_sigma, msb_bits, lsb_bits, generator):
    """Mid-code step in LSB of each sample, for weights normalised to their side's total."""
    msb = 1 + unit_sigma * generator.standard_normal((MONTE_CARLO_SAMPLES, 2 ** msb_bits - 1))
    lsb = 1 + unit_sigma * generator.standard_normal((MONTE_CARLO_SAMPLES, 2 ** lsb_bits))
    top = msb[:, : 2 ** (msb_bits - 1)].sum(axis=1)
    lower = msb[:, 2 ** (msb_bits - 1):].sum(axis=1) + lsb[:, 1:].sum(axis=1) / 2 ** lsb_bits
    total = msb.sum(axis=1) + lsb.sum(axis=1) / 2 ** lsb_bits
    return 2 ** (msb_bits + lsb_bits) * (top - lower) / total


@pytest.mark.parametrize("msb_bits", [6, 7])
def test_differential_dnl_sigma_by_monte_carlo(msb_bits):
    unit_sigma = 0.00145
    generator = np.random.default_rng(7)
    positive = mid_code_steps(unit_sigma, msb_bits, 10 - msb_bits, generator)
    negative = mid_code_steps(unit_sigma, msb_bits, 10 - msb_bits, generator)
    one_side = np.std(positive - 1, ddof=1)
    differential = np.std((positive + negative) / 2 - 1, ddof=1)
    tolerance = 4 / math.sqrt(2 * MONTE_CARLO_SAMPLES)
    assert one_side / differential == pytest.approx(math.sqrt(2), rel=tolerance)
    assert one_side == pytest.approx(capacitor.mid_code_spread(msb_bits, 10) * unit_sigma, rel=tolerance)
    assert differential == pytest.approx(capacitor.differential_spread(msb_bits, 10) * unit_sigma, rel=tolerance)


# OTHER PARTITIONS
# sqrt(127 * 64 + 7) = 90.1942 for 7 + 3 and sqrt(31 * 1024 + 31) = 178.2554 for 5 + 5, one side.
def test_partition_other_than_chosen(sized):
    rows = {row["msb_bits"]: row for row in sized["partitions"]}
    assert sorted(rows) == [5, 6, 7]
    assert rows[7]["dnl_sigma_one_side_lsb"] / rows[7]["unit_sigma"] == pytest.approx(90.1942, rel=1e-5)
    assert rows[5]["dnl_sigma_one_side_lsb"] / rows[5]["unit_sigma"] == pytest.approx(178.2554, rel=1e-5)
    assert rows[5]["dnl_sigma_differential_lsb"] / rows[5]["unit_sigma"] == pytest.approx(126.0456, rel=1e-5)
    assert (rows[7]["msb_units"], rows[7]["lsb_units"]) == (127, 8)
    assert all(row["dnl_sigma_differential_lsb"] <= 0.13 for row in rows.values())

    choices = copy.deepcopy(design.choices())
    choices["converter"]["msb_bits"] = 7
    other = capacitor.size(choices)
    assert other["unit_side_um"] == rows[7]["unit_side_um"]
    assert other["msb_units"] == 127


# KT/C BINDING
def test_ktc_target_binds_when_tighter(values):
    sized = capacitor.size(made_up(ktc_lsb=0.005))
    assert sized["binding"] == "ktc"
    assert sized["ktc_lsb"] <= 0.005
    assert sized["dnl_sigma_differential_lsb"] < 0.13

    grid = capacitor.side_rules()["grid_um"]
    corner = next(row for row in design.limits()["corner"] if row["name"] == sized["ktc_corner"])
    smaller = capacitor.unit_capacitance_ff(sized["unit_side_um"] - grid, values,
                                            capacitor.area_factor(corner, values))
    noise = capacitor.ktc_uv(64 * smaller * 1e-3, corner["temp"])
    assert noise * 1e-6 / design.lsb() > 0.005


@pytest.mark.parametrize("order", [1, -1])
def test_worst_ktc_corner_in_both_orders(values, order):
    def sampled_at(corner):
        return 10 * capacitor.area_factor(corner, values)

    hot = {"name": "hot", "temp": 85}
    # 333 K over 0.9 of the capacitance beats 358 K, 300 K over 0.9 does not.
    warm_small = {"name": "warm_small", "temp": 60, "cap": "bcs"}
    cool_small = {"name": "cool_small", "temp": 27, "cap": "bcs"}
    assert capacitor.worst_ktc_corner([hot, warm_small][::order], sampled_at)["name"] == "warm_small"
    assert capacitor.worst_ktc_corner([hot, cool_small][::order], sampled_at)["name"] == "hot"


def test_unit_side_held_to_kit_limits():
    loose = capacitor.size(made_up(dnl_sigma_lsb=100.0, ktc_lsb=100.0))
    assert loose["binding"] == "minimum_side"
    assert loose["unit_side_um"] == capacitor.side_rules()["min_side_um"]
    with pytest.raises(CapacitorError, match="exceeds"):
        capacitor.size(made_up(dnl_sigma_lsb=1e-5))


# GARBLED INPUTS
@pytest.mark.parametrize("change, message", [
    (lambda c: c.pop("capacitor"), "lack"),
    (lambda c: c["capacitor"].pop("ktc_lsb"), "lack"),
    (lambda c: c["converter"].update(msb_bits=10), "does not split"),
    (lambda c: c["capacitor"].update(msb_bits_studied=[0]), "does not split"),
    (lambda c: c["capacitor"].update(dnl_sigma_lsb=0), "positive"),
    (lambda c: c["capacitor"].update(ktc_lsb="0.02"), "positive"),
])
def test_garbled_choices_fail(change, message):
    choices = copy.deepcopy(design.choices())
    change(choices)
    with pytest.raises(CapacitorError, match=message):
        capacitor.size(choices)


@pytest.mark.parametrize("change, message", [
    (lambda l: l.pop("corner"), "no corner"),
    (lambda l: l["corner"][0].pop("temp"), "temperature"),
    (lambda l: l["corner"][0].update(cap="xcs"), "unknown capacitor corner"),
    (lambda l: l.update(spec=[row for row in l["spec"] if row["name"] != "full_scale_vpp"]),
     "full_scale_vpp"),
])
def test_garbled_limits_fail(change, message):
    limits = copy.deepcopy(design.limits())
    change(limits)
    with pytest.raises(CapacitorError, match=message):
        capacitor.size(limits=limits)


def damage(pattern, replacement, count=1):
    def apply(text):
        damaged, found = re.subn(pattern, replacement, text, count=count, flags=re.I | re.S)
        assert found, f"the kit file no longer holds {pattern}"
        return damaged
    return apply


@pytest.mark.parametrize("name, change, message", [
    ("cornerCAP.lib", damage(r"(\.LIB cap_bcs\s*)\.param cap_carea[^\n]*", r"\1"),
     "cap_carea in section cap_bcs"),
    ("cornerCAP.lib", damage(r"(\.LIB cap_wcs\s*\.param cap_carea\s*=\s*)\S+", r"\g<1>1.1*x"), "product"),
    ("capacitors_mod.lib", damage(r"CJSW=\S+", ""), "CJSW"),
    ("capacitors_mod.lib", damage(r"(\.subckt cap_cmim.*?)\.param sf=\S+", r"\1"), "parameter sf"),
    ("capacitors_mod.lib", damage(r"l=l/sf w=w/sf", "l=l w=w"), "l=l/sf"),
    ("capacitors_mod.lib", damage(r"(cmim_core l=l/sf w=w/sf scale=)1", r"\g<1>1.5"), "scale=1"),
    ("capacitors_mod_mismatch.lib", damage(r"'agauss\(", "'gauss("), "agauss"),
    ("capacitors_mod_mismatch.lib", damage(r"(\.subckt cap_cmim.*?\.param mm_ok=)1", r"\g<1>0"), "off"),
    ("capacitors_mod_mismatch.lib", damage(r"sqrt\(l\*w\*", "sqrt(l*"), "mismatch scale"),
])
def test_damaged_model_file_fails(tmp_path, name, change, message):
    for file in MODEL_FILES:
        shutil.copy(kit.ngspice_models() / file, tmp_path / file)
    path = tmp_path / name
    path.write_text(change(path.read_text()))
    with pytest.raises(CapacitorError, match=message):
        capacitor.kit_values(tmp_path)


def test_missing_model_file_fails(tmp_path):
    for file in MODEL_FILES[:2]:
        shutil.copy(kit.ngspice_models() / file, tmp_path / file)
    with pytest.raises(CapacitorError, match="capacitors_mod_mismatch.lib is missing"):
        capacitor.kit_values(tmp_path)


def test_header_loads_capacitor_library_only_when_named():
    assert "cornerCAP.lib" not in header("tt", 27)
    assert header("tt", 27, "cap_wcs").splitlines()[-1].endswith("cornerCAP.lib cap_wcs")


# SECOND SIMULATION, KT/C
# The PSP channel noise of the switch at zero drain bias comes out 3.5 % above 4kT gds, so
# the simulated noise power lands about 3 % above kT/C. A band of 0.95 to 1.1 in power leaves
# out a factor of 2 in power and in rms. The capacitance ngspice reports holds the temperature
# coefficient (2e-4 at 85 C), and 0.1 % is tighter than the perimeter term of 0.4 %.
def test_ktc_simulation(sized, values):
    simulated = capacitor.simulate_ktc()
    assert simulated["capacitance_pf"] == pytest.approx(
        capacitor.unit_capacitance_ff(simulated["side_um"], values) * 1e-3, rel=1e-3)
    assert 0.95 < (simulated["noise_uv"] / simulated["ktc_uv"]) ** 2 < 1.1

    assert sized["ktc_temp_c"] == simulated["temp_c"]
    sampled_ratio = simulated["capacitance_pf"] / sized["sampled_corner_pf"]
    predicted = simulated["noise_uv"] * math.sqrt(2 * sampled_ratio)
    assert 0.95 < (predicted / sized["ktc_uv"]) ** 2 < 1.1


# SECOND SIMULATION, MISMATCH
# 200 pairs give the pair sigma to 5 % (one standard error), so 0.85 to 1.15 holds three
# standard errors and leaves out sqrt(2) and 2. The mean of 400 units carries 0.005 % of
# mismatch, and 0.2 % is tighter than the perimeter term of 1.1 % at this side.
def test_mismatch_simulation(sized):
    simulated = capacitor.simulate_mismatch(sized["unit_side_um"])
    assert simulated["pairs"] == 200
    assert 0.85 < simulated["unit_sigma"] / sized["unit_sigma"] < 1.15
    assert simulated["mean_ff"] == pytest.approx(sized["unit_ff"], rel=2e-3)


def test_mismatch_draws_per_instance_and_fixed_by_seed(sized):
    side = sized["unit_side_um"]
    first = capacitor.simulate_mismatch(side, pairs=5, seed=1)["differences"]
    again = capacitor.simulate_mismatch(side, pairs=5, seed=1)["differences"]
    other = capacitor.simulate_mismatch(side, pairs=5, seed=2)["differences"]
    assert first == again
    assert first != other
    assert all(abs(difference) > 1e-6 for difference in first)


def test_mismatch_needs_two_pairs():
    with pytest.raises(CapacitorError, match="two pairs"):
        capacitor.simulate_mismatch(10.0, pairs=1)
