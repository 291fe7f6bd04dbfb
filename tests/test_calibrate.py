import shutil
import tomllib

import pytest

from aubsize import design
from aubsize.benches import input_charge
from aubsize.benches import calibrate
from aubsize.benches.calibrate import CalibrationError
from aubsize.sizing.cdac import CdacError
from aubsize.tables import MeasurementError

CASES = design.ROOT / "tests" / "cases"
CORNER = {"name": "tt_27", "process": "tt", "temp": 27, "vdd": 1.2}


@pytest.fixture(scope="module")
def found():
    return calibrate.measured(CASES / "calibrate")


# The cases hold X at 3.75 and 4.75 fF, X to T at 0.6 and 0.8 fF and T at 14 and 15 fF, and the
# comparator's inputs 30 and 28 fF to ground, 0.5 fF from INP to VDD and 1.5 fF between them,
# which the inputs moving apart see twice: 33.5 and 31 fF.
def test_measured_inputs_of_the_cases(found):
    values, notes = found
    assert values["x_ff"] == pytest.approx(4.25)
    assert values["tx_ff"] == pytest.approx(0.7)
    assert values["top_ff"] == pytest.approx(14.5)
    assert notes["x_ff"] == "cdac_p (3.75) and cdac_n (4.75)"
    for process in ("tt", "ss", "ff"):
        assert values["comparator_ff"][process] == pytest.approx(32.25, rel=1e-5)


# TOP has 0.72 fF of wiring and the held switch's junction and overlap, about a fF at 1 um.
def test_switch_top_holds_wiring_and_junction(found):
    assert 0.72 + 0.3 < found[0]["switch_top_ff"] < 0.72 + 3


def test_linear_case_reads_the_same_at_any_ramp_direction():
    moving = {"INP": (0.0, 1.2), "INN": (1.2, 0.0)}
    held = {"VDD": 1.2, "VSS": 0.0, "CLK": 0.0}
    found = input_charge.measure(CASES / "calibrate" / "comparator.spice", "comparator", CORNER, held, moving, 0.6)
    assert found == pytest.approx({"INP": 33.5, "INN": 31.0}, rel=1e-5)


def test_rewrite_changes_only_the_inputs(found):
    values, notes = found
    text = (design.ROOT / "design" / "sar_adc.toml").read_text()
    rewritten = calibrate.rewrite(text, values, notes, "abc1234")
    table = tomllib.loads(rewritten)
    assert table["cdac"]["x_ff"] == 4.25
    assert table["cdac"]["comparator_ff"] == {"tt": 32.25, "ss": 32.25, "ff": 32.25}
    assert {key: value for key, value in table.items() if key != "cdac"} == \
        {key: value for key, value in tomllib.loads(text).items() if key != "cdac"}
    lines = rewritten.splitlines()
    above = lines[lines.index("x_ff = 4.25") - 1]
    assert above == ("# X to everything but T, fF of one side, the mean of cdac_p (3.75) and cdac_n (4.75), "
                     "from make calibrate at abc1234.")
    assert lines[lines.index("x_ff = 4.25") - 2].startswith("reset_share")
    assert calibrate.rewrite(rewritten, values, notes, "abc1234") == rewritten


def test_rewrite_without_the_table_or_key_fails(found):
    values, notes = found
    with pytest.raises(CalibrationError, match="no \\[cdac\\] table"):
        calibrate.rewrite("[converter]\nbits = 10\n", values, notes, "abc1234")
    with pytest.raises(CalibrationError, match="no x_ff"):
        calibrate.rewrite("[cdac]\ntx_ff = 1\n", values, notes, "abc1234")


def test_missing_or_garbled_extraction_fails_and_leaves_the_design(tmp_path):
    folder = tmp_path / "extracted"
    shutil.copytree(CASES / "calibrate", folder)
    design_file = tmp_path / "sar_adc.toml"
    shutil.copy(design.ROOT / "design" / "sar_adc.toml", design_file)
    before = design_file.read_text()

    (folder / "cdac_n.spice").unlink()
    with pytest.raises(SystemExit) as stop:
        calibrate.main([str(folder), "--parts", "cdac", "--design", str(design_file)])
    assert stop.value.code == 1
    assert design_file.read_text() == before

    garbled = (CASES / "extracted_cdac_garbled.spice").read_text().replace("cdac_p", "cdac_n")
    (folder / "cdac_n.spice").write_text(garbled)
    with pytest.raises(CdacError, match="not a capacitance"):
        calibrate.measured(folder, ["cdac"])
    (folder / "comparator.spice").write_text("* nothing extracted\n")
    with pytest.raises(MeasurementError, match="no subcircuit comparator"):
        calibrate.measured(folder, ["comparator"])
    with pytest.raises(CalibrationError, match="no part"):
        calibrate.measured(folder, ["bridge"])


def test_calibration_writes_the_design(tmp_path, monkeypatch):
    design_file = tmp_path / "sar_adc.toml"
    shutil.copy(design.ROOT / "design" / "sar_adc.toml", design_file)
    monkeypatch.setattr(calibrate, "commit_name", lambda: "abc1234")
    calibrate.main([str(CASES / "calibrate"), "--parts", "cdac", "--design", str(design_file)])
    table = tomllib.loads(design_file.read_text())["cdac"]
    assert (table["x_ff"], table["tx_ff"], table["top_ff"]) == (4.25, 0.7, 14.5)
