import copy

import numpy
import pytest

from aubsize import design, kit
from aubsize.circuits import comparator as circuit
from aubsize.sizing import devices, pair
from aubsize.sizing.devices import DeviceTableError, Table
from aubsize.sizing.pair import PairError
from aubsize.spice import header, run

BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def table():
    return devices.load()


@pytest.fixture(scope="module")
def sized(table):
    return pair.size(table=table)


class Scaled(Table):
    """The device table with the current density of the pair scaled at some corners."""

    def __init__(self, table, scale):
        super().__init__(table.sweeps)
        self.scale = scale

    def at_gm_over_id(self, kind, corner, temp_c, l_um, target):
        point = super().at_gm_over_id(kind, corner, temp_c, l_um, target)
        point["id_a_um"] *= self.scale.get(corner, 1.0)
        return point


# SIZED PAIR AGAINST A SECOND SIMULATION
# The table is drawn from a 10 um device in one finger, and the sized pair has fingers of
# 0.15 um. Such narrow fingers reach a higher gm/id at the same current density with a lower
# gamma, so the .noise run comes out about 10 % below the table in density. 0.8 to 1.1 still
# separates a density off by a factor of 2 in power (0.71 or 1.41).
def test_pair_noise_density_against_noise_run(sized):
    for corner in sized["corners"]:
        ratio = pair.simulated_density(sized, corner) / pair.density(sized, corner)
        print(f"{corner}: .noise over table density = {ratio:.3f}")
        assert 0.8 < ratio < 1.1


# The drawn comparator's pair at the current of the sized one sits in weak inversion, where
# the table's 50 mV steps are coarse. A 1 mV sweep of that pair gives its gm/id and gamma at
# that current. 10 % in rms noise separates a factor of 2 in power (41 %).
def test_hand_pair_noise_against_fine_sweep(sized, tmp_path):
    figures = sized["corners"][sized["worst"]]
    hand = sized["hand"]["corners"][sized["worst"]]
    unit, count = circuit.HAND.unit, circuit.HAND.units_a_side
    units = "\n".join(f"X{k} d g 0 0 sg13_lv_nmos w={unit['w']:g}u l={unit['l']:g}u ng={unit['ng']}"
                      for k in range(count))
    names = [f"@n.x{k}.nsg13_lv_nmos[{name}]" for k in range(count) for name in ("ids", "gm", "sid")]
    deck = "\n".join(["* hand pair", header(sized["worst"], sized["temp_c"]), units, "vg g 0 0", "vd d 0 0.6",
                      ".control", "set num_threads=1", "save " + " ".join(names), "dc vg 0 0.6 0.001",
                      "set wr_vecnames", "set wr_singlescale", "option numdgt=10",
                      "wrdata sweep.txt " + " ".join(names), ".endc", ".end", ""])
    run(deck, tmp_path)
    columns = (tmp_path / "sweep.txt").read_text().splitlines()[0].split()
    data = numpy.loadtxt(tmp_path / "sweep.txt", skiprows=1)
    total = {name: sum(data[:, columns.index(f"@n.x{k}.nsg13_lv_nmos[{name}]")] for k in range(count))
             for name in ("ids", "gm", "sid")}
    current = figures["current_ua"] * 1e-6
    gm = numpy.interp(current, total["ids"], total["gm"])
    sid = numpy.interp(current, total["ids"], total["sid"])
    gamma = sid / (4 * BOLTZMANN * (sized["temp_c"] + 273.15) * gm)
    simulated = pair.noise(figures["c_min_ff"] * 1e-15, figures["swing_v"], gamma, gm / current, sized["temp_c"])
    print(f"hand pair noise, table over 1 mV sweep = {hand['noise_uv'] / (simulated * 1e6):.3f}")
    assert hand["noise_uv"] == pytest.approx(simulated * 1e6, rel=0.1)


# NOISE TARGET
# 4 k T / (v^2 dV gm/I) with 4 k T = 1.978e-20 J at 85 C, v = 585.9 uV, dV = 0.8 V and
# gm/I = 15 /V gives 4.80 fF by hand.
def test_least_capacitance_by_hand():
    assert pair.least_capacitance(585.9e-6, 0.8, 1.0, 15, 85) == pytest.approx(4.80e-15, rel=0.005)


def test_noise_target_just_met_and_just_missed(sized):
    target = sized["target_uv"] * 1e-6
    for figures in sized["corners"].values():
        arguments = (figures["swing_v"], figures["gamma"], figures["gm_over_id_per_v"], sized["temp_c"])
        assert pair.noise(figures["c_min_ff"] * 1.01e-15, *arguments) < target
        assert pair.noise(figures["c_min_ff"] * 0.99e-15, *arguments) > target


def test_current_and_width_follow_from_the_node(sized):
    integration = design.choices()["comparator"]["integration_ns"] * 1e-9
    for figures in sized["corners"].values():
        assert figures["current_ua"] * 1e-6 * integration == pytest.approx(figures["c_min_ff"] * 1e-15 * figures["swing_v"])
        assert figures["w_needed_um"] * figures["id_a_um"] == pytest.approx(figures["current_ua"] * 1e-6)
    assert sized["target_uv"] == pytest.approx(0.25 * 2.4 / 1024 * 1e6)


def test_narrow_pair_is_drawn_at_the_kit_minimum(sized):
    minimum = float(kit.rules()["nmos_minW"].rstrip("u"))
    fingers = sized["units_a_side"] * sized["fingers_a_unit"]
    assert sized["corners"][sized["worst"]]["w_needed_um"] / fingers < minimum
    assert sized["noise"]["finger_um"] == pytest.approx(minimum)
    assert sized["noise"]["w_um"] == pytest.approx(fingers * minimum)


# WORST CORNER AND LIMITS
@pytest.mark.parametrize("scale, worst", [({"ss": 0.05, "ff": 0.06}, "ss"), ({"ss": 0.06, "ff": 0.05}, "ff")])
def test_widest_corner_decides(table, scale, worst):
    sized = pair.size(table=Scaled(table, scale))
    needed = sized["corners"][worst]["w_needed_um"]
    assert sized["worst"] == worst
    assert all(figures["w_needed_um"] <= needed for figures in sized["corners"].values())
    assert needed / 8 <= sized["noise"]["finger_um"] < needed / 8 + 0.005
    assert round(sized["noise"]["finger_um"] / 0.005, 6).is_integer()


def test_finger_wider_than_the_kit_allows_fails(table):
    with pytest.raises(PairError, match="wider than the kit"):
        pair.size(table=Scaled(table, {"tt": 0.001}))


def test_gm_over_id_never_reached_fails(table):
    choices = copy.deepcopy(design.choices())
    choices["comparator"]["pair_gm_over_id"] = 40
    with pytest.raises(DeviceTableError, match="never reaches 40"):
        pair.size(choices=choices, table=table)


@pytest.mark.parametrize("margin, fails", [(0.099, True), (0.101, False)])
def test_tail_voltage_floor(table, margin, fails):
    choices = copy.deepcopy(design.choices())
    length, target = choices["comparator"]["pair_length_um"], choices["comparator"]["pair_gm_over_id"]
    vgs = {corner: table.at_gm_over_id(pair.KIND, corner, 85, length, target)["vgs_v"] for corner in ("tt", "ss", "ff")}
    highest = max(vgs, key=vgs.get)
    choices["converter"]["common_mode_v"] = vgs[highest] + margin
    if fails:
        with pytest.raises(PairError, match="tail node"):
            pair.size(choices=choices, table=table)
    else:
        assert pair.size(choices=choices, table=table)["corners"][highest]["tail_v"] == pytest.approx(margin)


@pytest.mark.parametrize("order", [(27, 85), (85, 27)])
def test_hottest_corners_are_used(table, order):
    limits = {"corner": [{"name": f"x{temp}", "process": process, "vdd": 1.2, "temp": temp}
                         for temp in order for process in ("tt", "ss")], "spec": design.limits()["spec"]}
    sized = pair.size(limits=limits, table=table)
    assert sized["temp_c"] == 85
    assert set(sized["corners"]) == {"tt", "ss"}


def test_limits_without_corners_fail(table):
    with pytest.raises(PairError, match="no corner"):
        pair.size(limits={}, table=table)


# TABLE FILE
def test_missing_table_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(devices, "PATH", tmp_path / "device_table.csv")
    with pytest.raises(DeviceTableError, match="missing"):
        pair.size()


def test_garbled_table_fails(monkeypatch, tmp_path):
    path = tmp_path / "device_table.csv"
    path.write_text(devices.PATH.read_text().replace(",0.55,", ",0.55x,", 1))
    monkeypatch.setattr(devices, "PATH", path)
    with pytest.raises(DeviceTableError, match="unreadable number"):
        pair.size()
