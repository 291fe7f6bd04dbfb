import copy
import json
import math

import numpy as np
import pytest
from scipy.linalg import expm

from aubsize import design, kit
from aubsize.circuits.cdac import Cdac, drawn_cdac
from aubsize.sizing import capacitor, cdac, drivers
from aubsize.sizing.cdac import CdacError

CASES = design.ROOT / "tests" / "cases"
UNIT_FF = 76.9


def made_up(msb_bits=6, lsb_bits=4):
    drivers = {bit: (1.0, 2.0) for bit in range(msb_bits + lsb_bits)}
    return Cdac(msb_bits, lsb_bits, 7.16, 7.5, drivers, (0.3, 0.6), (0.3, 0.3), 1.0, 0.13)


# BRIDGE
# (16 * 76.9 + 15) / 15 - 1 = 82.0267 fF.
def test_bridge_against_hand_figure():
    assert cdac.bridge_ff(UNIT_FF, 15.0, 1.0, 16) == pytest.approx(82.02667, rel=1e-6)
    bridge = cdac.bridge_ff(UNIT_FF, 15.0, 1.0, 16)
    assert cdac.lsb_weight(UNIT_FF, bridge, 15.0, 1.0, 16) == pytest.approx(1 / 16, rel=1e-12)
    assert cdac.boundary_dnl_lsb(UNIT_FF, bridge, 15.0, 1.0, 16) == pytest.approx(0, abs=1e-12)


def test_bridge_of_other_partitions_spans_one_unit():
    for lsb_units in (8, 32):
        bridge = cdac.bridge_ff(UNIT_FF, 12.0, 0.5, lsb_units)
        assert cdac.lsb_weight(UNIT_FF, bridge, 12.0, 0.5, lsb_units) * lsb_units == pytest.approx(1, rel=1e-12)


@pytest.mark.parametrize("arguments", [(0.0, 15.0, 1.0, 16), (UNIT_FF, -1.0, 1.0, 16), (UNIT_FF, 15.0, math.nan, 16),
                                       (UNIT_FF, 15.0, 1.0, 1), (UNIT_FF, 15.0, 1.0, 16.0), (UNIT_FF, 15.0, 90.0, 16)])
def test_garbled_bridge_inputs_fail(arguments):
    with pytest.raises(CdacError):
        cdac.bridge_ff(*arguments)


# BOUNDARY DNL
def transitions(weights, steps_a_lsb=64):
    """Width of every code in LSB from an ideal SAR loop on the weights, counted over inputs
    spaced 1 / steps_a_lsb LSB apart."""
    weights = np.asarray(weights)
    inputs = (np.arange(round(weights.sum() * steps_a_lsb)) + 0.5) / steps_a_lsb
    codes = np.zeros(len(inputs), dtype=int)
    level = np.zeros(len(inputs))
    for index, weight in enumerate(weights):
        keep = inputs >= level + weight
        level += np.where(keep, weight, 0)
        codes += np.where(keep, 1 << (len(weights) - 1 - index), 0)
    return np.bincount(codes, minlength=2 ** len(weights)) / steps_a_lsb


# A drawn bridge with 2 fF more of X-to-T coupling than it was sized for, and one with 10 fF
# more of X to ground, move the code below each carry into the MSB array by the formula,
# -0.33 and +0.11 LSB, and every other code by the LSB-array unit's own error.
@pytest.mark.parametrize("x_ff, tx_ff", [(15.0, 3.0), (25.0, 1.0)])
def test_boundary_dnl_against_a_transition_count(x_ff, tx_ff):
    bridge = cdac.bridge_ff(UNIT_FF, 15.0, 1.0, 16)
    expected = cdac.boundary_dnl_lsb(UNIT_FF, bridge, x_ff, tx_ff, 16)
    assert abs(expected) > 0.1
    widths = transitions(cdac.bit_weights(6, 4, UNIT_FF, bridge, x_ff, tx_ff))
    dnl = widths[:-1] - 1
    boundaries = np.arange(15, 1023, 16)
    assert dnl[boundaries] == pytest.approx(expected, abs=2 / 64)
    inside = np.setdiff1d(np.arange(1023), boundaries)
    weight = 16 * cdac.lsb_weight(UNIT_FF, bridge, x_ff, tx_ff, 16)
    assert dnl[inside] == pytest.approx(weight - 1, abs=2 / 64)


def test_more_coupling_lowers_the_boundary_code_and_more_x_raises_it():
    bridge = cdac.bridge_ff(UNIT_FF, 15.0, 1.0, 16)
    assert cdac.boundary_dnl_lsb(UNIT_FF, bridge, 15.0, 2.0, 16) < 0
    assert cdac.boundary_dnl_lsb(UNIT_FF, bridge, 16.0, 1.0, 16) > 0


# FULL SCALE
# 64 units of 72 fF, two range units and C_T of 0.64 unit give 2.4 * 64 / 62.64 = 2.4521 Vpp.
def test_full_scale_against_the_architecture_example():
    assert cdac.full_scale_vpp(1.2, 64 * 72.0, 2 * 72.0, 0.64 * 72.0) == pytest.approx(2.45211, rel=1e-5)
    assert cdac.full_scale_vpp(1.2, 64 * 72.0, 0.0, 0.0) == pytest.approx(2.4)


@pytest.mark.parametrize("arguments", [(0.0, 4608.0, 144.0, 46.0), (1.2, 4608.0, -1.0, 46.0),
                                       (1.2, 4608.0, 144.0, math.inf), (1.2, 100.0, 200.0, 0.0)])
def test_garbled_full_scale_inputs_fail(arguments):
    with pytest.raises(CdacError):
        cdac.full_scale_vpp(*arguments)


# SETTLING
def single_rc():
    return cdac.network_of([("T", "P", 100.0), ("T", "VSS", 50.0)])


# The plate sees 100 fF in series with 50 fF, so tau = 1 kohm * 33.33 fF, and T steps by
# two thirds of the plate's 1.2 V.
def test_settling_of_a_single_rc_against_the_closed_form():
    tau = 1e3 * 100e-15 * 50e-15 / 150e-15
    tolerance = 1e-4
    expected = tau * math.log(0.8 / tolerance) * 1e9
    assert cdac.settle_ns(single_rc(), {"P": 1e3}, {"P": 1.2}, tolerance) == pytest.approx(expected, rel=1e-6)
    assert cdac.settle_ns(single_rc(), {"P": 1e3}, {"P": -1.2}, tolerance) == pytest.approx(expected, rel=1e-6)
    assert cdac.settle_ns(single_rc(), {"P": 1e3}, {"P": 0.0}, tolerance) == 0.0
    assert cdac.settle_ns(single_rc(), {"P": 1e3}, {"P": 1.2}, 0.81) == 0.0


def test_settling_of_two_drivers_against_a_direct_integration():
    net = cdac.network_of([("T", "A", 300.0), ("T", "B", 900.0), ("T", "VSS", 40.0), ("A", "VSS", 5.0)])
    ohms = {"A": 2e3, "B": 300.0}
    tolerance = 2e-4
    found = cdac.settle_ns(net, ohms, {"A": 1.2}, tolerance) * 1e-9

    # Nodal equations of T, A and B with the new rail of A at 1.2 V, by the matrix exponential.
    nodes = ["T", "A", "B"]
    index = [net.index(node) for node in nodes]
    capacitance = net.matrix[np.ix_(index, index)]
    conductance = np.diag([0, 1 / ohms["A"], 1 / ohms["B"]])
    drive = np.array([0, 1.2 / ohms["A"], 0])
    final = np.array([1.2 * 300 / 1240, 1.2, 0])
    system = -np.linalg.solve(capacitance, conductance)
    times = np.linspace(0, 3 * found, 3001)
    top = np.array([(expm(system * t) @ (np.zeros(3) - final) + final)[0] for t in times])
    outside = np.nonzero(np.abs(top - final[0]) > tolerance)[0]
    assert drive @ final == pytest.approx(1.2 ** 2 / ohms["A"])
    assert times[outside[-1]] <= found <= times[outside[-1] + 1]


def test_holding_drivers_change_the_settling_several_fold():
    net = cdac.network_of([("T", "A", 1000.0), ("T", "B", 1000.0), ("T", "VSS", 40.0)])
    fast = cdac.settle_ns(net, {"A": 500.0, "B": 10.0}, {"A": 1.2}, 1e-4)
    slow = cdac.settle_ns(net, {"A": 500.0, "B": 5e3}, {"A": 1.2}, 1e-4)
    assert slow > 3 * fast


@pytest.mark.parametrize("ohms, step, tolerance", [
    ({}, {"P": 1.2}, 1e-4), ({"P": -1.0}, {"P": 1.2}, 1e-4), ({"P": 1e3}, {"Q": 1.2}, 1e-4),
    ({"P": 1e3}, {"P": math.nan}, 1e-4), ({"P": 1e3}, {"P": 1.2}, 0.0), ({"P": 1e3, "T": 1.0}, {"P": 1.2}, 1e-4)])
def test_garbled_settling_inputs_fail(ohms, step, tolerance):
    with pytest.raises(CdacError):
        cdac.settle_ns(single_rc(), ohms, step, tolerance)


# Without parasitics a bit-9 step moves T by VDD / 2, 512 LSB of VDD / 1024, and 40 fF more on
# T lowers it by 64 u / (64 u + 40 fF).
def test_lsb_at_the_top_plate():
    cell = made_up()
    bridge = cdac.bridge_ff(UNIT_FF, 0.0, 0.0, 16)
    assert cdac.top_lsb_v(ideal("p"), cell, 1.2) == pytest.approx(1.2 / 1024, rel=1e-9)
    loaded = cdac.network(cell, "n", UNIT_FF, bridge, 0.0, 0.0, 40.0)
    assert cdac.top_lsb_v(loaded, cell, 1.2) == pytest.approx(1.2 / 1024 * 64 * UNIT_FF / (64 * UNIT_FF + 40), rel=1e-9)


def test_worst_step_is_picked_in_both_orders():
    assert cdac.worst({"bit9_from_preset": 12.0, "lsb_bits_back": 14.5}) == ("lsb_bits_back", 14.5)
    assert cdac.worst({"lsb_bits_back": 14.5, "bit9_from_preset": 12.0}) == ("lsb_bits_back", 14.5)
    with pytest.raises(CdacError):
        cdac.worst({})


def test_steps_of_both_sides_move_the_plates_they_name():
    for side, top_rail in (("p", "VSS"), ("n", "VDD")):
        found = {step.name: step for step in cdac.steps(made_up(), side, 1.2)}
        assert sorted(found) == sorted(["bit9_from_preset", "bit9_back", "lsb_bits_from_preset", "lsb_bits_back",
                                        "range_from_0v", "range_from_vdd"])
        up = found["bit9_from_preset"]
        assert set(up.step_v) == {"BP9", "BR9"}
        assert all(abs(step) == 1.2 for step in up.step_v.values())
        assert found["bit9_back"].rails["BP9"] == top_rail
        assert set(found["lsb_bits_back"].step_v) == {"BP3", "BP2", "BP1", "BP0"}
        assert sorted(found["range_from_0v"].step_v.values()) == [0.0, 1.2]
        assert sorted(found["range_from_vdd"].step_v.values()) == [-1.2, 0.0]


# CHARGE COUNT
def test_conversion_states_end_at_the_code_and_switch_at_most_two_bits():
    cell = made_up()
    for code in range(1024):
        states = cdac.conversion_states(cell, code)
        assert states[0] == 0b0111111111 and states[-1] == code and len(states) == 11
        assert all(bin(a ^ b).count("1") <= 2 for a, b in zip(states, states[1:]))
    for code in (-1, 1024, 3.0):
        with pytest.raises(CdacError):
            cdac.conversion_states(cell, code)


def ideal(side):
    bridge = cdac.bridge_ff(UNIT_FF, 0.0, 0.0, 16)
    return cdac.network(made_up(), side, UNIT_FF, bridge, 0.0, 0.0, 0.0)


# Without parasitics T carries 64 units. The first decision of a code above mid scale drops the
# 16 units of bit 8 on the P side, so T falls by VDD / 4 and X by a sixteenth of that. The 15
# units of bits 7 to 4 on T and the 16 of the LSB array on X stay at VDD, and VDD gives them
# 15 u VDD / 4 and 16 u VDD / 64, 4 u VDD.
def test_first_decision_draws_the_hand_charge():
    conversion = cdac.conversion_charge(ideal("p"), made_up(), "p", 700, 1.2, 0.9)
    assert conversion.steps_c[1] == pytest.approx(4 * UNIT_FF * 1e-15 * 1.2, rel=1e-9)
    assert len(conversion.steps_c) == 12 and len(conversion.x_v) == 11


def test_x_stays_inside_the_architecture_range_over_all_codes():
    cell = made_up()
    lowest, highest = math.inf, -math.inf
    for code in range(1024):
        inputs = cdac.code_input_v(code, 10, 2.4, 0.6)
        for side, vin in zip("pn", inputs):
            x = cdac.conversion_charge(ideal(side), cell, side, code, 1.2, vin).x_v
            lowest, highest = min(lowest, *x), max(highest, *x)
    assert -0.045 < lowest < -0.03 and 1.23 < highest < 1.245


def test_charge_scales_with_the_capacitors():
    cell = made_up()
    small = cdac.network(cell, "p", UNIT_FF, 80.0, 10.0, 1.0, 40.0)
    large = cdac.network(cell, "p", 2 * UNIT_FF, 160.0, 20.0, 2.0, 80.0)
    for code in (1, 511, 1022):
        first = cdac.conversion_charge(small, cell, "p", code, 1.2, 0.7).drawn_c
        second = cdac.conversion_charge(large, cell, "p", code, 1.2, 0.7).drawn_c
        assert second == pytest.approx(2 * first, rel=1e-9)
        assert first > 0


def test_garbled_charge_inputs_fail():
    with pytest.raises(CdacError):
        cdac.conversion_charge(ideal("p"), made_up(), "p", 511, 1.2, math.nan)
    with pytest.raises(CdacError):
        cdac.conversion_charge(ideal("p"), made_up(), "p", 511, 0.0, 0.6)


# EXTRACTED PARASITICS
# X: 3.25 fF to VSS and 0.5 fF to BP3; X to T: 0.4 fF and 0.2 fF; T: 12.5 fF to VSS and 1.5 fF
# to VDD, its 0.75 fF and 0.25 fF to bottom plates left to the bits. Pieces of X are one net.
def test_parasitics_of_an_extracted_case():
    found = cdac.parasitics(CASES / "extracted_cdac.spice", "cdac_p")
    assert found.x_ff == pytest.approx(3.75)
    assert found.tx_ff == pytest.approx(0.6)
    assert found.top_ff == pytest.approx(14.0)


def test_missing_or_garbled_extraction_fails(tmp_path):
    with pytest.raises(CdacError, match="missing"):
        cdac.parasitics(tmp_path / "cdac_p.spice", "cdac_p")
    with pytest.raises(CdacError, match="not a capacitance"):
        cdac.parasitics(CASES / "extracted_cdac_garbled.spice", "cdac_p")
    with pytest.raises(CdacError, match="no subcircuit cdac_n"):
        cdac.parasitics(CASES / "extracted_cdac.spice", "cdac_n")

    renamed = tmp_path / "renamed.spice"
    renamed.write_text((CASES / "extracted_cdac.spice").read_text().replace("X__", "Y__").replace(" X ", " Y "))
    with pytest.raises(CdacError, match="no net X"):
        cdac.parasitics(renamed, "cdac_p")


# SIZING OF THE DRAWN CDAC
@pytest.fixture(scope="module")
def drawn():
    sizes = json.loads((design.ROOT / "design" / "sizes.json").read_text())["cdac"]
    return sizes, drawn_cdac()


@pytest.fixture(scope="module")
def setting():
    choices = design.choices()
    return cdac.goal(choices), capacitor.kit_values(), capacitor.corner_rows(design.limits())


def slowest(cell, aim, values, corners):
    return max(max(cdac.corner_settling(cell, corner, aim, values, cdac.stage_curves(cell, corner)).values())
               for corner in corners)


# The drawn drivers settle within the aim at every corner and the same rule at 0.9 of the scale
# does not, which snapping to the grid and the reference's width can't hide.
def test_drawn_drivers_settle_within_the_aim_and_a_tenth_narrower_do_not(drawn, setting):
    sizes, cell = drawn
    aim, values, corners = setting
    assert sizes["settle_worst_ns"] <= aim.settle_aim_ns
    assert slowest(cell, aim, values, corners) == pytest.approx(sizes["settle_worst_ns"], rel=1e-4)
    narrower = cdac.scaled_drivers(cell, 0.9 * sizes["driver_um_a_unit"], sizes["pmos_ratio"], kit.microns("nmos_minW"))
    assert slowest(narrower, aim, values, corners) > aim.settle_aim_ns


def test_drawn_reset_is_the_least_width_that_settles_x(drawn, setting):
    sizes, cell = drawn
    aim, values, corners = setting
    grid = kit.grid_um()
    times = [max(cdac.reset_ns(cell, width, corner, aim, values, sizes["x_swing_v"][corner["name"]]).values())
             for width in (cell.reset_w_um, cell.reset_w_um - grid) for corner in corners]
    assert max(times[:len(corners)]) <= sizes["reset_allowed_ns"] < max(times[len(corners):])


def test_drawn_range_switch_is_the_least_that_follows_the_input(drawn, setting):
    sizes, cell = drawn
    _, values, corners = setting
    wn, wp = cell.range_switch
    narrower = wn - kit.grid_um()
    assert max(sizes["range_switch_ns"].values()) <= sizes["sampling_time_constant_ns"]
    assert max(cdac.range_switch_ns(narrower, cdac._width(sizes["pmos_ratio"] * narrower, kit.microns("nmos_minW")), corner, values, cell)
               for corner in corners) > sizes["sampling_time_constant_ns"]


def test_drawn_full_scale_and_charge_follow_the_inputs(drawn, setting):
    sizes, cell = drawn
    aim, values, corners = setting
    for corner in corners:
        figures = sizes["corners"][corner["name"]]
        unit, bridge = cdac.corner_capacitors(cell, corner, values)
        assert figures["full_scale_vpp"] == pytest.approx(
            cdac.full_scale_vpp(corner["vdd"], 64 * unit, 2 * unit, aim.top_node_ff(corner["process"])), rel=1e-5)
        assert figures["full_scale_vpp"] >= 2.4

        # The bridge is right at typical capacitors only. C_X is mostly wiring, which does not
        # follow the MIM corner, so the boundary DNL moves by several hundredths of an LSB at
        # the wcs and bcs corners.
        if corner.get("cap", "typ") == "typ":
            assert abs(figures["boundary_dnl_lsb"]) < 0.05
        else:
            assert abs(figures["boundary_dnl_lsb"]) < 0.1
    assert sizes["charge_worst_ua"] < 20


def test_least_width_finds_the_threshold_on_the_grid():
    assert cdac.least_width(lambda width: width >= 1.2345, 0.15) == pytest.approx(1.235)
    assert cdac.least_width(lambda width: True, 0.15) == 0.15
    with pytest.raises(CdacError, match="no width"):
        cdac.least_width(lambda width: False, 0.15)


@pytest.mark.parametrize("change, message", [
    (lambda table: table.pop("x_ff"), "no \\[cdac\\] x_ff"),
    (lambda table: table.update(tx_ff=-0.5), "tx_ff"),
    (lambda table: table.update(comparator_ff={"tt": 40, "ss": 40}), "comparator_ff"),
    (lambda table: table.update(settle_aim_ns=0), "settle_aim_ns"),
    (lambda table: table.update(reset_share=1.5), "reset_share"),
])
def test_garbled_design_inputs_fail(change, message):
    choices = copy.deepcopy(design.choices())
    change(choices["cdac"])
    with pytest.raises(CdacError, match=message):
        cdac.goal(choices)
    with pytest.raises(CdacError, match="no \\[cdac\\] table"):
        cdac.goal({})


# DRIVER STAGES
def test_step_resistance_of_a_linear_stage_is_its_resistance():
    volts = np.linspace(0, 1.3, 651)
    curve = drivers.Curve(volts, volts / 2e3)
    assert curve.on_ohm == pytest.approx(2e3)
    assert curve.seconds_per_farad(1.2, 1.2 / 2048) == pytest.approx(2e3 * math.log(2048), rel=1e-6)
    assert curve.step_ohm(1.2, 2048) == pytest.approx(2e3, rel=1e-6)
    with pytest.raises(drivers.DriverError):
        curve.seconds_per_farad(1.4, 0.001)


# A stage that saturates takes longer than its on-resistance says, and a stack of two devices
# has about twice the resistance of one.
def test_kit_stages_at_the_slow_corner():
    stages = [drivers.Stage("n", (1.0,)), drivers.Stage("n", (1.0, 1.0)), drivers.Stage("p", (1.0,))]
    curves = drivers.curves(stages, "ss", -40, 1.2)
    single, stack, pmos = (curves[stage] for stage in stages)
    assert single.step_ohm(1.2, 2048) > single.on_ohm
    assert 1.6 < stack.on_ohm / single.on_ohm < 2.4
    assert pmos.on_ohm > 2 * single.on_ohm
    with pytest.raises(drivers.DriverError):
        drivers.curves([drivers.Stage("n", (0.0,))], "ss", -40, 1.2)
