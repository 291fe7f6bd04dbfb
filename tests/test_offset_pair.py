import copy
from pathlib import Path

import pytest

from aubsize import design
from aubsize.circuits import comparator as circuit
from aubsize.sizing import decision, devices, mismatch, pair
from aubsize.sizing.pair import PairError

ROWS = {"decision_ns": 20.0, "energy_fj": 436.0}


@pytest.fixture(scope="module")
def sized():
    return pair.size(table=devices.load())


def stand_in(noise_area=0.24, offset_area=7.64, **costs):
    pairs = {}
    for name, area, energy in (("noise", noise_area, 314.0), ("offset", offset_area, 423.6)):
        pairs[name] = {"units_a_side": 4, "fingers_a_unit": 2, "finger_um": area / 4, "l_um": 0.5,
                       "w_um": area * 2, "area_um2": area, "noise_lsb": 0.2, "offset_sigma_mv": 2.0,
                       "decision_ns": 2.5, "energy_fj": energy}
    for key, value in costs.items():
        name, row = key.split("__")
        pairs[name][row] = value
    return pairs


# CHOICE OF THE DRAWN PAIR
def test_offset_pair_drawn_when_both_rows_hold():
    drawn = pair.choose(stand_in(), ROWS)
    assert drawn["pair"] == "offset"
    assert drawn["area_um2"] == 7.64
    assert "larger pair" in drawn["reason"]


def test_offset_pair_drawn_at_the_rows_themselves():
    assert pair.choose(stand_in(offset__energy_fj=436.0, offset__decision_ns=20.0), ROWS)["pair"] == "offset"


@pytest.mark.parametrize("row, value", [("energy_fj", 436.1), ("decision_ns", 20.01)])
def test_noise_pair_drawn_when_the_offset_pair_is_just_past_a_row(row, value):
    drawn = pair.choose(stand_in(**{f"offset__{row}": value}), ROWS)
    assert drawn["pair"] == "noise"
    assert drawn["energy_fj"] == 314.0
    assert row in drawn["reason"] and "offset" in drawn["reason"]


def test_larger_noise_pair_drawn_when_it_holds():
    assert pair.choose(stand_in(noise_area=9.0), ROWS)["pair"] == "noise"


def test_smaller_offset_pair_drawn_when_the_larger_noise_pair_is_past_a_row():
    drawn = pair.choose(stand_in(noise_area=9.0, noise__energy_fj=436.1), ROWS)
    assert drawn["pair"] == "offset"
    assert "noise pair" in drawn["reason"]


def test_neither_pair_holding_fails():
    with pytest.raises(PairError, match="neither pair"):
        pair.choose(stand_in(offset__energy_fj=436.1, noise__decision_ns=20.01), ROWS)


def test_an_estimate_that_is_not_a_number_is_never_inside():
    assert pair.choose(stand_in(offset__energy_fj=float("nan")), ROWS)["pair"] == "noise"


# OWN ROWS
def configuration_without(tmp_path, name):
    text = (design.ROOT / "signoff" / "sar_adc.toml").read_text()
    blocks = text.split("[[spec]]")
    kept = [block for block in blocks if f'name = "{name}"' not in block]
    assert len(kept) == len(blocks) - 1
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "sar_adc.toml").write_text("[[spec]]".join(kept))
    return design.configuration(tmp_path)


def test_own_rows_come_from_the_signoff_configuration():
    rows = pair.own_rows(design.configuration())
    for name in pair.COST_ROWS:
        assert rows[name] == next(row["max"] for row in design.configuration()["spec"] if row["name"] == name)


@pytest.mark.parametrize("name", pair.COST_ROWS)
def test_missing_own_row_fails(tmp_path, name):
    configuration = configuration_without(tmp_path, name)
    with pytest.raises(design.DesignError, match=f"no row {name}"):
        pair.own_rows(configuration)


def test_own_row_without_max_fails():
    configuration = copy.deepcopy(design.configuration())
    row = next(row for row in configuration["spec"] if row["name"] == "energy_fj")
    row["min"] = row.pop("max")
    with pytest.raises(design.DesignError, match="no row energy_fj"):
        pair.own_rows(configuration)


def test_missing_signoff_configuration_fails(tmp_path):
    with pytest.raises(design.DesignError, match="missing"):
        design.configuration(tmp_path)


# OFFSET PAIR
def test_offset_area_from_the_locked_aim(sized):
    aim = design.spec_row("offset_sigma_mv")["max"]
    offset = sized["offset"]
    assert offset["aim_mv"] == aim
    assert offset["area_needed_um2"] == pytest.approx(
        mismatch.pair_area_um2(mismatch.threshold_coefficient("sg13_lv_nmos"), aim * 1e-3))
    assert offset["l_um"] == design.choices()["comparator"]["offset_length_um"]


def test_offset_area_just_meets_the_aim(sized):
    coefficient = mismatch.threshold_coefficient("sg13_lv_nmos")
    aim = sized["offset"]["aim_mv"] * 1e-3
    fingers = sized["units_a_side"] * sized["fingers_a_unit"]
    lengths = sized["offset"]["lengths"]
    assert [row["l_um"] for row in lengths] == [0.2, 0.5, 0.8]
    for row in lengths:
        assert round(row["finger_um"] / pair.FINGER_STEP_UM, 6).is_integer()
        assert mismatch.pair_sigma_v(coefficient, row["finger_um"] * fingers * row["l_um"]) <= aim
        smaller = (row["finger_um"] - pair.FINGER_STEP_UM) * fingers * row["l_um"]
        assert mismatch.pair_sigma_v(coefficient, smaller) > aim


# Four units of 2 fingers at L = 0.2 um reach the kit's 10 um a unit at 8 um2.
@pytest.mark.parametrize("area, fails", [(8.0, False), (8.01, True)])
def test_offset_pair_just_past_the_kit_width_fails(area, fails):
    settings = dict(design.choices()["comparator"], units_a_side=4, fingers_a_unit=2)
    if fails:
        with pytest.raises(PairError, match="wider than the kit"):
            pair.offset_pair(settings, area, 0.2)
    else:
        assert pair.offset_pair(settings, area, 0.2).unit["w"] == pytest.approx(10.0)


def test_offset_pair_shorter_than_the_kit_allows_fails():
    with pytest.raises(PairError, match="shorter than the kit"):
        pair.offset_pair(design.choices()["comparator"], 7.6, 0.1)


# COST CORNERS
def corner(name, process, temp, vdd=1.2):
    return {"name": name, "process": process, "temp": temp, "vdd": vdd}


def test_cost_corners_of_the_specification():
    slow, fast = pair.cost_corners(design.limits())
    assert (slow["name"], fast["name"]) == ("ss_m40", "ff_85")


@pytest.mark.parametrize("reverse", [False, True])
def test_cost_corners_in_both_orders(reverse):
    corners = [corner("a", "ss", -40), corner("b", "ss", 85), corner("c", "ff", -40), corner("d", "ff", 85),
               corner("e", "tt", -40)]
    slow, fast = pair.cost_corners({"corner": corners[::-1] if reverse else corners})
    assert (slow["name"], fast["name"]) == ("a", "d")


@pytest.mark.parametrize("limits, message", [({}, "no corner"), ({"corner": [corner("x", "sf", 27)]}, "sf")])
def test_cost_corners_unknown_or_missing_fail(limits, message):
    with pytest.raises(PairError, match=message):
        pair.cost_corners(limits)


# ESTIMATE FROM THE SCHEMATIC
def schematic(figures):
    def run(input_pair, at):
        return dict(figures[at["name"]])
    return run


FIGURES = {"ss_m40": {"decision_ns": 1.0, "energy_fj": 150.0, "sense_ok": 1.0},
           "ff_85": {"decision_ns": 0.6, "energy_fj": 230.0, "sense_ok": 1.0}}


def test_estimate_takes_time_slow_and_energy_fast():
    figures = pair.estimate(circuit.HAND, design.limits(), {"energy_fj": 196, "time_ratio": 2.48},
                            run=schematic(FIGURES))
    assert figures["decision_ns"] == pytest.approx(2.48)
    assert figures["energy_fj"] == pytest.approx(426.0)
    assert figures["schematic"]["time_corner"] == "ss_m40"
    assert figures["schematic"]["energy_corner"] == "ff_85"


@pytest.mark.parametrize("name", ["ss_m40", "ff_85"])
def test_estimate_of_a_wrong_decision_fails(name):
    figures = copy.deepcopy(FIGURES)
    figures[name]["sense_ok"] = 0.0
    with pytest.raises(PairError, match=f"wrong way at {name}"):
        pair.estimate(circuit.HAND, design.limits(), {"energy_fj": 196, "time_ratio": 2.48}, run=schematic(figures))


def test_garbled_bench_output_fails(monkeypatch):
    def bench(deck, netlist, folder, *corner):
        (Path(folder) / decision.TABLE).write_text("time v(clk)\n0 x\n")
    monkeypatch.setattr(pair, "bench", bench)
    with pytest.raises(PairError, match="decision bench"):
        pair.schematic_run(circuit.HAND, corner("ss_m40", "ss", -40))


def test_wiring_of_the_design():
    added = pair.wiring(design.choices()["comparator"])
    assert added["time_ratio"] >= 1 and added["energy_fj"] >= 0


@pytest.mark.parametrize("changes, message", [
    ({"wiring_energy_fj": None}, "not a number"),
    ({"wiring_time_ratio": "2.48"}, "not a number"),
    ({"integrator_wiring_ff": None}, "integrator_wiring_ff as None"),
    ({"integrator_wiring_ff": float("nan")}, "not a number"),
    ({"wiring_energy_fj": -1.0}, "must not be negative"),
    ({"integrator_wiring_ff": -0.01}, "must not be negative"),
    ({"wiring_time_ratio": 0.99}, "not below 1"),
])
def test_garbled_wiring_fails(changes, message):
    settings = dict(design.choices()["comparator"], **changes)
    settings = {key: value for key, value in settings.items() if value is not None}
    with pytest.raises(PairError, match=message):
        pair.wiring(settings)


# DRAWN COMPARATOR AT EVERY CORNER
def spec_corner(name):
    return next(corner for corner in design.limits()["corner"] if corner["name"] == name)


def test_devices_on_the_integrator_node():
    found = {(mos.name, terminal, share) for mos, terminal, share in pair.node_devices(circuit.drawn_pair())}
    assert found == {("precharge_p", "drain", 0.0), ("enable_p", "gate", 0.0), ("reset_p", "gate", 1.0)}


# tt_27 by hand from the rows of design/device_table.csv. The reset NMOS at L = 0.13 um has
# vth = 0.4176 V, so the node falls by 0.7824 V. The precharge drain (0.728 fF), the enable gate
# (1.037 fF), the reset gate at 1.2 V (1.883 fF), the pair's drains (15.28 um of 0.911 fF/um
# between vgs 0.25 and 0.3 V at L = 0.5 um) and 14.2 fF of wiring make 31.77 fF. In 1 ns that
# takes 24.86 uA, 1.627 uA/um, 0.624 of the way from the row at vgs 0.25 V to the one at 0.3 V,
# where gm = 29.89 uS/um and sid = 3.717e-25 A2/Hz/um, so gm/Id = 18.37 /V and gamma = 0.750.
def test_drawn_noise_at_tt_27_by_hand():
    boltzmann_kelvin = 1.380649e-23 * 300.15
    hand_v = (4 * boltzmann_kelvin * 0.750 / (31.77e-15 * 0.7824 * 18.37)) ** 0.5
    found = pair.drawn_noise(devices.load(), spec_corner("tt_27"), circuit.drawn_pair(), 1.0, 14.2e-15, design.lsb())
    assert found["node_ff"] == pytest.approx(31.77, rel=0.01)
    assert found["current_ua"] == pytest.approx(24.86, rel=0.01)
    assert found["noise_uv"] == pytest.approx(hand_v * 1e6, rel=0.02)
    assert found["noise_lsb"] == pytest.approx(hand_v / design.lsb(), rel=0.02)


def test_drawn_noise_falls_with_the_wiring():
    table, corner, drawn = devices.load(), spec_corner("tt_85"), circuit.drawn_pair()
    less, more = (pair.drawn_noise(table, corner, drawn, 1.0, wiring * 1e-15, design.lsb())["noise_uv"]
                  for wiring in (10.0, 20.0))
    assert more < less


def test_drawn_node_that_does_not_settle_fails(monkeypatch):
    monkeypatch.setattr(pair, "NODE_STEPS", 1)
    with pytest.raises(PairError, match="did not settle in 1 steps"):
        pair.drawn_noise(devices.load(), spec_corner("tt_27"), circuit.drawn_pair(), 1.0, 14.2e-15, design.lsb())


def every_corner(decision_ns=1.0, energy_fj=200.0, sense_ok=1.0):
    return {corner["name"]: {"decision_ns": decision_ns, "energy_fj": energy_fj, "sense_ok": sense_ok}
            for corner in design.limits()["corner"]}


ADDED = {"energy_fj": 196, "time_ratio": 2.48, "integrator_ff": 14.2}


def test_drawn_corners_add_the_wiring_at_every_corner():
    rows = pair.drawn_corners(circuit.drawn_pair(), design.choices(), design.limits(), ADDED,
                              run=schematic(every_corner()))
    assert [row["name"] for row in rows] == [corner["name"] for corner in design.limits()["corner"]]
    for row in rows:
        assert row["decision_ns"] == pytest.approx(2.48) and row["energy_fj"] == pytest.approx(396.0)
        assert row["wiring_ff"] == pytest.approx(14.2)


@pytest.mark.parametrize("name", ["tt_m40", "ff_m40"])
def test_drawn_corner_that_decides_the_wrong_way_fails(name):
    figures = every_corner()
    figures[name]["sense_ok"] = 0.0
    with pytest.raises(PairError, match=f"wrong way at {name}"):
        pair.drawn_corners(circuit.drawn_pair(), design.choices(), design.limits(), ADDED, run=schematic(figures))


def test_drawn_corners_without_corners_fail():
    with pytest.raises(PairError, match="no corner"):
        pair.drawn_corners(circuit.drawn_pair(), design.choices(), {}, ADDED, run=schematic({}))
