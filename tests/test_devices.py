import math
import re

import pytest

from aubsize.sizing import devices
from aubsize.sizing.devices import DeviceTableError
from aubsize.spice import header, operating_point, run

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def table():
    return devices.load()


def made_up(ratio, current=lambda vgs: math.exp(10 * vgs) * 1e-9, corners=("tt", "ss"), lengths=(0.13, 0.2)):
    """Table text with gm = ratio(vgs) * id and every other figure 1."""
    lines = [devices.TITLE, ",".join(devices.COLUMNS)]
    for corner in corners:
        for length in lengths:
            for vgs in devices.SWEEP_V:
                figures = [current(vgs), ratio(vgs) * current(vgs)] + [1.0] * 6
                lines.append(",".join([NMOS, corner, "85", f"{length:g}", f"{vgs:g}"] +
                                      [f"{figure:.6g}" for figure in figures]))
    return "\n".join(lines) + "\n"


def falling_twice(vgs):
    if vgs <= 0.2:
        return 30 - 100 * vgs
    if vgs <= 0.4:
        return 10 + 60 * (vgs - 0.2)
    return 22 - 22.5 * (vgs - 0.4)


# GENERATION
def test_committed_table_is_what_the_generator_writes():
    assert devices.generate() == devices.PATH.read_text()


def test_table_covers_every_corner_and_length(table):
    corners, temperatures = devices.sweep_points()
    assert len(table.sweeps) == len(devices.KINDS) * len(corners) * len(temperatures) * len(devices.LENGTHS_UM)
    assert len(devices.SWEEP_V) == 25


# The table adds the overlap and junction capacitances to PSP's intrinsic ones. The gate
# resistance adds gm rg cgd, about 1 %, to the drain capacitance an AC run sees. Without the
# junction the table's drain capacitance would be 35 % low and without the overlap 64 % low.
# The drain current noise from .noise at 1 GHz carries about 2 % from the gate resistance and
# 2 % of flicker tail on top of the thermal noise, so 10 % in power separates a one-sided from
# a two-sided density or a density off by a factor of 2.
def test_table_against_noise_and_ac_runs(table, tmp_path):
    width = devices.WIDTH_UM
    deck = "\n".join([
        "* device check", header("tt", 27),
        f"X1 d g 0 0 {NMOS} w={width:g}u l=0.2u ng=1", "vg g 0 0.55 ac 1", "vd d 0 0.6", "hprobe out 0 vd 1",
        f"X2 d2 g2 0 0 {NMOS} w={width:g}u l=0.2u ng=1", "vg2 g2 0 0.55", "vd2 d2 0 0.6 ac 1",
        ".control", "set num_threads=1",
        "ac lin 1 1e6 1e6",
        "let gate_f = -imag(i(vg)) / (2 * pi * 1e6)", "let drain_f = -imag(i(vd2)) / (2 * pi * 1e6)",
        "print gate_f drain_f",
        "noise v(out) vg lin 1 1e9 1e9", "setplot noise1", "print onoise_spectrum inoise_spectrum",
        ".endc", ".end", ""])
    output = run(deck, tmp_path)
    value = {name: float(number) for name, number in re.findall(r"^(\w+) = (\S+)$", output, re.M)}
    point = table.point(NMOS, "tt", 27, 0.2, 0.55)

    sid = value["onoise_spectrum"] ** 2
    gm = value["onoise_spectrum"] / value["inoise_spectrum"]
    gamma = point["sid_a2_hz_um"] / (4 * BOLTZMANN * 300.15 * point["gm_s_um"])
    print(f"gamma = {gamma:.3f}, .noise over table sid = {sid / (point['sid_a2_hz_um'] * width):.3f}")
    assert sid == pytest.approx(point["sid_a2_hz_um"] * width, rel=0.1)
    assert gm == pytest.approx(point["gm_s_um"] * width, rel=0.03)
    assert 0.5 < gamma < 1.5
    assert value["gate_f"] == pytest.approx(point["cgg_f_um"] * width, rel=0.02)
    assert value["drain_f"] == pytest.approx(point["cdd_f_um"] * width, rel=0.05)


# The PMOS rows are simulated with the voltages mirrored around ground, so a PMOS with its
# source and bulk at 1.2 V must carry the same current.
def test_pmos_rows_match_a_pmos_on_the_supply(table):
    probes = {"i": "i(vd)"}
    circuit = f"X1 d 0 s s {PMOS} w=10u l=0.3u ng=1\nvs s 0 1.2\nvd d 0 0.6"
    current = abs(operating_point(circuit, probes, "ss", 85)["i"])
    assert current == pytest.approx(table.point(PMOS, "ss", 85, 0.3, 1.2)["id_a_um"] * 10, rel=1e-3)


# LOOKUP
def test_point_interpolates_linearly_in_vgs():
    table = devices.parse(made_up(lambda vgs: 10, current=lambda vgs: vgs ** 2 + 1e-6))
    point = table.point(NMOS, "tt", 85, 0.2, 0.525)
    assert point["id_a_um"] == pytest.approx((0.25 + 0.3025) / 2 + 1e-6)


@pytest.mark.parametrize("vgs, fails", [(0.0, False), (-0.001, True), (1.2, False), (1.201, True)])
def test_point_at_the_ends_of_the_sweep(table, vgs, fails):
    if fails:
        with pytest.raises(DeviceTableError, match="outside the sweep"):
            table.point(NMOS, "tt", 27, 0.2, vgs)
    else:
        assert table.point(NMOS, "tt", 27, 0.2, vgs)["vgs_v"] == pytest.approx(vgs)


@pytest.mark.parametrize("kind, corner, temp, length, name", [
    ("sg13_hv_nmos", "tt", 27, 0.2, "kind sg13_hv_nmos"),
    (NMOS, "fs", 27, 0.2, "corner fs"),
    (NMOS, "tt", 50, 0.2, "temperature 50"),
    (NMOS, "tt", 27, 0.25, "L 0.25")])
def test_point_outside_the_table_fails(table, kind, corner, temp, length, name):
    with pytest.raises(DeviceTableError, match=name):
        table.point(kind, corner, temp, length, 0.5)


# gm/id of the made-up sweep passes 15 /V at 0.15 V and again at 0.711 V.
def test_gm_over_id_comes_from_strong_inversion():
    table = devices.parse(made_up(falling_twice))
    point = table.at_gm_over_id(NMOS, "tt", 85, 0.2, 15)
    assert point["gm_over_id_per_v"] == pytest.approx(15)
    assert point["vgs_v"] == pytest.approx(0.711, abs=0.005)


@pytest.mark.parametrize("target, fails", [(29.99, False), (30.01, True), (4.01, False), (3.99, True)])
def test_gm_over_id_at_the_ends_of_its_range(target, fails):
    table = devices.parse(made_up(falling_twice))
    if fails:
        with pytest.raises(DeviceTableError, match="never reaches"):
            table.at_gm_over_id(NMOS, "tt", 85, 0.2, target)
    else:
        assert table.at_gm_over_id(NMOS, "tt", 85, 0.2, target)["gm_over_id_per_v"] == pytest.approx(target)


def test_current_density_past_the_sweep_fails(table):
    with pytest.raises(DeviceTableError, match="never carries"):
        table.at_id(NMOS, "tt", 27, 0.2, 1.0)


# READING
def test_missing_table_fails(tmp_path):
    with pytest.raises(DeviceTableError, match="missing"):
        devices.load(tmp_path / "device_table.csv")


def test_table_without_comment_line_fails():
    with pytest.raises(DeviceTableError, match="comment line"):
        devices.parse(made_up(falling_twice).partition("\n")[2])


def test_missing_column_fails():
    lines = made_up(falling_twice).splitlines()
    lines = [lines[0]] + [",".join(line.split(",")[:10] + line.split(",")[11:]) for line in lines[1:]]
    with pytest.raises(DeviceTableError, match="missing cdd_f_um"):
        devices.parse("\n".join(lines))


def test_garbled_number_fails():
    text = made_up(falling_twice).replace("tt,85,0.2,0.5,", "tt,85,0.2,0.5x,", 1)
    with pytest.raises(DeviceTableError, match=r":\d+: unreadable number"):
        devices.parse(text)


def test_short_line_fails():
    lines = made_up(falling_twice).splitlines()
    lines[5] = lines[5].rpartition(",")[0]
    with pytest.raises(DeviceTableError, match=":6: 12 fields, expected 13"):
        devices.parse("\n".join(lines))


def test_table_without_rows_fails():
    with pytest.raises(DeviceTableError, match="no rows"):
        devices.parse("\n".join(made_up(falling_twice).splitlines()[:2]))


def test_missing_row_fails():
    lines = made_up(falling_twice).splitlines()
    del lines[10]
    with pytest.raises(DeviceTableError, match="24 rows, expected 25"):
        devices.parse("\n".join(lines))


def test_missing_sweep_fails():
    lines = made_up(falling_twice).splitlines()
    lines = [line for line in lines if not line.startswith(f"{NMOS},ss,85,0.2,")]
    with pytest.raises(DeviceTableError, match="3 sweeps, expected 4"):
        devices.parse("\n".join(lines))
