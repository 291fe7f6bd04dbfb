import copy
import math
import re

import numpy as np
import pytest

from aubsize import design, kit
from aubsize.sizing import switch
from aubsize.model import ModelError
from aubsize.sizing.switch import SwitchError
from aubsize.spice import header, operating_point, run

SAMPLED_F = 9.3e-12
N, M = 128, 61
PHASE = 2 * np.pi * M * np.arange(N) / N


@pytest.fixture(scope="module")
def goal():
    return switch.target(sampled_capacitance_f=SAMPLED_F)


@pytest.fixture(scope="module")
def sized():
    return switch.size(sampled_capacitance_f=SAMPLED_F)


def model_arguments(goal):
    return goal.capacitance_f, goal.f_in_hz, goal.amplitude_v, goal.common_mode_v, goal.samples, goal.periods


def tone(amplitude=1.0, order=1):
    return amplitude * np.cos(order * PHASE)


# SFDR OF A RECORD
# The figure is the converter model's measurement, whose own tests cover the spectrum.
def test_record_sfdr_is_the_model_measurement():
    assert switch.record_sfdr_db(tone() + tone(1e-4, 3), N, M) == pytest.approx(80, abs=1e-6)
    with pytest.raises(ModelError, match="127 samples where 128"):
        switch.record_sfdr_db(tone()[:-1], N, M)


# FIRST-ORDER MODEL AGAINST HAND CALCULATIONS
def table(function):
    vin = np.linspace(0, 1.2, 121)
    return vin, function(vin)


# A constant R leaves held - input = R C A w sin(wt) on the differential sample. Doubling
# the error or swapping its sign would miss by far more than the round-off allowed here.
def test_constant_resistance_gives_the_hand_error(goal):
    vin, ohm = table(lambda v: np.full_like(v, 1000.0))
    error = switch.held_error(vin, ohm, *model_arguments(goal))
    omega = 2 * math.pi * goal.f_in_hz
    expected = 1000.0 * goal.capacitance_f * goal.amplitude_v * omega * np.sin(PHASE)
    np.testing.assert_allclose(error, expected, rtol=1e-9, atol=1e-15)


# The two sides swing in opposite senses, so a slope of R cancels in the difference. With
# both sides in the same sense it would leave a second harmonic near -60 dBc.
def test_slope_of_resistance_cancels_differentially(goal):
    vin, ohm = table(lambda v: 1000.0 * (1 + 0.5 * (v - goal.common_mode_v)))
    assert switch.sfdr_db(vin, ohm, *model_arguments(goal)) > 200


# R = R0 (1 + q x^2) about the common mode gives a third harmonic of R0 C w q a^3 / 2 on a
# fundamental of 2a sqrt(1 + (R0 C w (1 + q a^2 / 4))^2), a the swing of one side. The cubic
# spline holds a quadratic exactly, so only round-off separates the two.
def test_curvature_of_resistance_gives_the_hand_third_harmonic(goal):
    ohm0, curvature = 1000.0, 0.5
    vin, ohm = table(lambda v: ohm0 * (1 + curvature * (v - goal.common_mode_v) ** 2))
    swing = goal.amplitude_v / 2
    delay = ohm0 * goal.capacitance_f * 2 * math.pi * goal.f_in_hz
    third = delay * curvature * swing ** 3 / 2
    fundamental = 2 * swing * math.hypot(1, delay * (1 + curvature * swing ** 2 / 4))
    expected = 20 * math.log10(fundamental / third)
    assert switch.sfdr_db(vin, ohm, *model_arguments(goal)) == pytest.approx(expected, abs=1e-6)


def test_garbled_resistance_table_fails(goal):
    vin, ohm = table(lambda v: np.full_like(v, 1000.0))
    with pytest.raises(SwitchError, match="do not rise"):
        switch.sfdr_db(vin[::-1], ohm, *model_arguments(goal))
    ohm[3] = np.inf
    with pytest.raises(SwitchError, match="not finite"):
        switch.sfdr_db(vin, ohm, *model_arguments(goal))


def test_input_beyond_the_table_fails(goal):
    vin, ohm = table(lambda v: np.full_like(v, 1000.0))
    arguments = list(model_arguments(goal))
    arguments[2] = 2.6
    with pytest.raises(SwitchError, match="outside 0 V to 1.2 V"):
        switch.sfdr_db(vin, ohm, *arguments)


# TRACKING MODEL
# At 10 um, 2 pi f Ron C is 2e-3, so the tracking solution differs from the first-order
# error by about that fraction. 1 % holds that and leaves out a factor of 2 or a sign.
def test_tracking_model_meets_first_order_on_a_wide_switch(goal):
    wide = switch.channel(10.0, length_um=goal.length_um)
    vin, ohm = switch.resistance(10.0, length_um=goal.length_um)
    tracked = switch.tracking_error(wide, *model_arguments(goal))
    first = switch.held_error(vin, ohm, *model_arguments(goal))
    assert np.std(tracked - first) < 0.01 * np.std(first)


def test_tracking_beyond_the_channel_table_fails(goal, sized):
    narrow = switch.channel(switch.drawn(sized["w_um"] / 4), length_um=goal.length_um)
    arguments = list(model_arguments(goal))
    arguments[0] = 1e-9
    with pytest.raises(SwitchError, match="beyond the 0.2 V"):
        switch.tracking_error(narrow, *arguments)


# TRANSIENT OF THE SWITCH
# A factor of 2 in a harmonic moves the SFDR by 6 dB, so 1 dB leaves it out. The error
# records also agree within 0.1 %, which checks the delay at the fundamental that the SFDR
# does not see. The quarter width lands near the kit's narrowest device.
@pytest.mark.parametrize("share", [1, 4])
def test_tracking_model_meets_transient(goal, sized, share):
    width = switch.drawn(sized["w_um"] / share)
    simulated = switch.simulated_error(width, *model_arguments(goal), length_um=goal.length_um)
    modelled = switch.tracking_error(switch.channel(width, length_um=goal.length_um), *model_arguments(goal))
    ideal = goal.amplitude_v * np.cos(PHASE)
    assert switch.record_sfdr_db(ideal + simulated, N, M) == pytest.approx(
        switch.record_sfdr_db(ideal + modelled, N, M), abs=1.0)
    assert np.std(simulated - modelled) < 1e-3 * np.std(simulated)


# RESISTANCE AND GATE CAPACITANCE AGAINST SECOND SIMULATIONS
# Two operating points 1 mV apart in drop give the slope to well under 0.1 %.
def test_resistance_meets_operating_points(goal, sized):
    card = f"sg13_lv_nmos w={sized['w_um']:g}u l={sized['l_um']:g}u ng={sized['fingers']}"
    circuit = "\n".join([f"X1 in gate low 0 {card}", f"X2 in gate high 0 {card}",
                         f"vin in 0 {goal.common_mode_v}", f"bgate gate 0 v={sized['boost_share']!r}*(v(in)+1.2)",
                         "vlow in low 0.5m", "vhigh high in 0.5m"])
    currents = operating_point(circuit, {"low": "i(vlow)", "high": "i(vhigh)"})
    ohm = 1e-3 / -(currents["low"] + currents["high"])
    assert sized["ron_at_common_mode_ohm"] == pytest.approx(ohm, rel=1e-3)


# The small-signal gate current at 1 MHz is j w times the whole gate capacitance, overlaps
# included. 1 % leaves out a factor of 2 and the overlaps alone.
def test_gate_capacitance_meets_ac_current(sized, tmp_path):
    deck = "\n".join(["* gate current", header("tt", 27),
                      f"X1 0 gate 0 0 {switch.MODEL} w={sized['w_um']:g}u l={sized['l_um']:g}u ng={sized['fingers']}",
                      "vgate gate 0 dc 1.2 ac 1", ".control", "set num_threads=1", "ac lin 1 1meg 1meg",
                      "let gate_f = abs(imag(i(vgate))) / (2 * pi * 1e6)", "print gate_f", ".endc", ".end", ""])
    output = run(deck, tmp_path)
    gate_f = float(re.search(r"gate_f\s*=\s*(\S+)", output).group(1))
    assert sized["gate_ff"] == pytest.approx(gate_f * 1e15, rel=0.01)


# The kit's rule deck gives the area density, and the perimeter adds about 1 %.
def test_boost_capacitor_is_the_least_square_side_on_the_grid(sized, goal):
    density = kit.rules()["cmim_caspec"]
    assert density.endswith("m")
    density_ff_um2 = float(density[:-1])
    grid = kit.rules()["grid"]
    share = goal.boost_share
    least_ff = max(sized["boost_ratio"] * sized["gate_ff"], share / (1 - share) * sized["boost_parasitic_ff"])
    assert (sized["boost_side_um"] - grid) ** 2 * density_ff_um2 < least_ff <= sized["boost_area_um2"] * density_ff_um2
    assert sized["boost_ff"] == pytest.approx(sized["boost_area_um2"] * density_ff_um2, rel=0.02)
    assert sized["boost_share"] == pytest.approx(
        sized["boost_ff"] / (sized["boost_ff"] + sized["boost_parasitic_ff"]), rel=1e-9)
    assert sized["boost_ff"] >= 10 * sized["gate_ff"]


@pytest.mark.parametrize("share", [0.5, 1.01, math.nan])
def test_a_boost_share_out_of_range_fails(share):
    with pytest.raises(SwitchError, match="boost share"):
        switch.channel(1.0, share=share)


# STEP
# A larger gate lead lets the top plate follow faster, so the error after the step shrinks.
def test_step_error_falls_with_the_gate_lead(goal):
    errors = [abs(switch.step_error(0.5, goal.capacitance_f, goal.tracking_s, lead, "ss", 85, goal.length_um))
              for lead in (1.0, 1.3)]
    assert errors[0] > errors[1] > 0


def test_step_error_sense(goal):
    error = switch.step_error(0.5, goal.capacitance_f, goal.tracking_s, 1.0, "ss", 85, goal.length_um)
    assert error < 0


@pytest.mark.parametrize("lead", [0.0, math.nan])
def test_step_with_a_garbled_gate_lead_fails(goal, lead):
    with pytest.raises(SwitchError, match="gate lead"):
        switch.step_error(1.0, goal.capacitance_f, goal.tracking_s, lead)


# SETTLING
def test_settling_target_just_met_and_just_missed(goal):
    ohm = goal.tracking_s / (goal.capacitance_f * math.log(goal.step_v / goal.lsb_v / goal.settle_lsb))
    for scale, meets in ((1 - 1e-6, True), (1 + 1e-6, False)):
        error = switch.settle_error_lsb(ohm * scale, goal.capacitance_f, goal.tracking_s, goal.step_v, goal.lsb_v)
        assert (error <= goal.settle_lsb) is meets


def test_settling_of_a_garbled_resistance_fails(goal):
    with pytest.raises(SwitchError, match="resistance must be finite"):
        switch.settle_error_lsb(math.nan, goal.capacitance_f, goal.tracking_s, goal.step_v, goal.lsb_v)


# SIZING AT THE DESIGN CHOICES
def test_target_comes_from_the_design(goal):
    choices = design.choices()
    clock_hz = choices["clock"]["frequency_mhz"] * 1e6
    signal = choices["test_signal"]
    full_scale_v = design.lsb() * 2 ** choices["converter"]["bits"]
    assert goal.f_in_hz == pytest.approx(clock_hz / choices["clock"]["cycles_per_conversion"]
                                         * signal["periods"] / signal["samples"])
    assert goal.tracking_s == pytest.approx(150e-9)
    assert goal.step_v == pytest.approx(full_scale_v)
    assert goal.amplitude_v == pytest.approx(full_scale_v / 2 * 10 ** (signal["amplitude_dbfs"] / 20))


def test_sized_width_just_meets_sfdr(goal, sized):
    grid = kit.rules()["grid"]
    assert sized["binding"] == "sfdr"
    assert switch.margins_db(switch.judge(sized["w_um"], goal), goal).min() >= 0
    narrower = switch.margins_db(switch.judge(round(sized["w_um"] - grid, 6), goal), goal)
    assert narrower[:, 0].min() < 0 <= narrower[:, 1].min()


def test_worst_corners_are_picked(sized):
    corners = sized["corners"]
    assert sized["ron_worst_ohm"] == max(c["ron_max_ohm"] for c in corners)
    assert sized["sfdr_worst_db"] == min(c["sfdr_db"] for c in corners)
    assert len({c["ron_max_ohm"] for c in corners}) == len({c["sfdr_db"] for c in corners}) == len(corners)


def test_settling_binds_when_its_target_is_tightened():
    choices = copy.deepcopy(design.choices())
    choices["switch"]["settle_lsb"] = 1e-9
    goal = switch.target(choices, sampled_capacitance_f=SAMPLED_F)
    sized = switch.size(choices, sampled_capacitance_f=SAMPLED_F)
    assert sized["binding"] == "settling"
    assert sized["settle_error_lsb"] <= 1e-9
    narrower = switch.margins_db(switch.judge(round(sized["w_um"] - kit.rules()["grid"], 6), goal), goal)
    assert narrower[:, 1].min() < 0 <= narrower[:, 0].min()


def test_unreachable_sfdr_fails():
    choices = copy.deepcopy(design.choices())
    choices["switch"]["sfdr_db"] = 200
    with pytest.raises(SwitchError, match="no width up to 200 um"):
        switch.size(choices, sampled_capacitance_f=SAMPLED_F)


# MISSING INPUT
def test_missing_choice_fails():
    choices = copy.deepcopy(design.choices())
    del choices["switch"]["sfdr_db"]
    with pytest.raises(SwitchError, match=r"no \[switch\] sfdr_db"):
        switch.target(choices, sampled_capacitance_f=SAMPLED_F)


def test_limits_without_corners_fail():
    with pytest.raises(SwitchError, match="no corner"):
        switch.target(limits={"spec": []}, sampled_capacitance_f=SAMPLED_F)


def test_length_below_the_kit_fails():
    with pytest.raises(SwitchError, match="shorter than the kit"):
        switch.resistance(1.0, length_um=0.1)


# FINGERS
@pytest.mark.parametrize("width, count, finger", [(0.615, 1, 0.615), (10.0, 1, 10.0), (25.0, 3, 8.335)])
def test_fingers_split_only_beyond_the_widest_finger(width, count, finger):
    assert switch.fingers(width) == (count, pytest.approx(finger))
