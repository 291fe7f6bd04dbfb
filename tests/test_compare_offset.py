import pytest

from aubsize import design
from aubsize.circuits import comparator as circuit
from aubsize.compare import offset as compared
from aubsize.sizing import offset as hand


# GATE SHIFTS
EXTRACTED = """.subckt comparator INP INN CLK OUTP OUTN VALID VDD VSS
X1 stack_p stage1_p__a_1t2 tail2__a_3t1 VDD__label1xt2 sg13_lv_pmos ad=0.1p w=0.6u l=0.13u pre_layout=0
X2 tail2 stage1_p stack_p__b VDD sg13_lv_pmos w=0.4u l=0.13u
X3 stack_n stage1_n tail2 VDD sg13_lv_pmos w=1u l=0.13u
X4 latch_p stage1_p VSS VSS sg13_lv_nmos w=1u l=0.13u
C1 stage1_p__a_1t2 VSS 1f
.ends comparator
"""


def enable():
    return [m for m in circuit.devices() if m.name == "enable_p"]


def test_fingers_of_a_device_are_found_by_their_nets():
    assert compared.matching(EXTRACTED.splitlines(), enable()) == [1, 2]


def test_missing_finger_fails():
    lines = [line for line in EXTRACTED.splitlines() if not line.startswith("X2 ")]
    with pytest.raises(design.DesignError, match="um2 of gate"):
        compared.matching(lines, enable())


def test_device_without_sizes_fails():
    lines = EXTRACTED.replace("w=0.4u l=0.13u", "w=0.4u").splitlines()
    with pytest.raises(design.DesignError, match="no w and l"):
        compared.matching(lines, enable())


def test_shifted_netlist_moves_only_the_chosen_gates():
    text = compared.shifted(EXTRACTED, enable(), 0.02)
    assert "X1 stack_p stage1_p__a_1t2_shifted_X1 tail2__a_3t1" in text
    assert "Vshift_X1 stage1_p__a_1t2_shifted_X1 stage1_p__a_1t2 0.02" in text
    assert "Vshift_X2 stage1_p_shifted_X2 stage1_p 0.02" in text
    assert "X3 stack_n stage1_n tail2 VDD" in text and "X4 latch_p stage1_p VSS" in text


@pytest.mark.parametrize("simulated", [0.701, 1.399])
def test_ratio_just_inside_band(simulated):
    assert compared.ratio(simulated, 1.0) == pytest.approx(simulated)


@pytest.mark.parametrize("simulated", [0.699, 1.401])
def test_ratio_just_outside_band_fails(simulated):
    with pytest.raises(design.DesignError, match="outside"):
        compared.ratio(simulated, 1.0)


def values_csv(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_simulated_sigma_is_read(tmp_path):
    path = values_csv(tmp_path / "values.csv", ['offset_nominal_mv,tt_27,-0.16,mV,layout',
                                                 'offset_sigma_mv,"tt_27, sigma of 40 samples",3.25,mV,layout'])
    assert compared.simulated_sigma_mv(path) == 3.25


@pytest.mark.parametrize("rows, message", [
    ([], "0 rows"),
    (['offset_sigma_mv,tt_27,3.2,mV,layout'], "not as a sigma"),
    (['offset_sigma_mv,"tt_27, sigma of 40 samples",three,mV,layout'], "not a number"),
    (['offset_sigma_mv,"tt_27, sigma of 40 samples",-1,mV,layout'], "not a positive"),
    (['offset_sigma_mv,"tt_27, sigma of 40 samples",3,mV,layout'] * 2, "2 rows"),
])
def test_garbled_values_fail(tmp_path, rows, message):
    with pytest.raises(design.DesignError, match=message):
        compared.simulated_sigma_mv(values_csv(tmp_path / "values.csv", rows))


def test_missing_values_fail(tmp_path):
    with pytest.raises(design.DesignError, match="missing"):
        compared.simulated_sigma_mv(tmp_path / "values.csv")


# COMMAND
def test_command_without_an_option_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        compared.main([])
    assert stop.value.code == 2
    assert "--values" in capsys.readouterr().err


@pytest.mark.parametrize("factor, inside", [(1.39, True), (1.41, False)])
def test_command_holds_the_estimate_against_the_run(tmp_path, capsys, factor, inside):
    simulated = factor * hand.estimate().total_mv
    path = values_csv(tmp_path / "values.csv", [f'offset_sigma_mv,"tt_27, sigma of 40 samples",{simulated:.6f},mV,layout'])
    if inside:
        compared.main(["--values", str(path)])
        assert f"ratio = {factor:.3f}" in capsys.readouterr().out
    else:
        with pytest.raises(SystemExit) as stop:
            compared.main(["--values", str(path)])
        assert stop.value.code == 1
        assert "outside 0.7 to 1.4" in capsys.readouterr().err
