import json

import pytest

from aubsize import compare

INPUTS = {"x_ff": 15.0, "tx_ff": 1.0, "top_ff": 30.0, "comparator_ff": {"tt": 40, "ss": 40, "ff": 40},
          "switch_top_ff": 4.0, "route_ff": 12.0}
NGSPICE = {"dac_settle_ns": 20.0, "cdac_ua": 10.0, "x_p_ff": 15.0, "x_n_ff": 15.0, "tx_p_ff": 1.0, "tx_n_ff": 1.0,
           "top_p_ff": 30.0, "top_n_ff": 30.0, "msb_settle_ns": 20.0, "msb_rc_ns": 20.0}


def sizes(corners, settle_ns=None, charge=None, inputs=None):
    settle_ns, charge = settle_ns or {}, charge or {}
    return {"cdac": {"inputs": dict(INPUTS, **(inputs or {})),
                     "settling": {name: {"worst_ns": settle_ns.get(name, 20.0)} for name in corners},
                     "charge_ua": {name: charge.get(name, {"1": 8.0, "511": 10.0, "1022": 12.0}) for name in corners}}}


def write_run(folder, corners, pending="", ngspice=None, tool=None):
    """A run folder with the settle bench's log at every corner, and the sizes."""
    ngspice = ngspice or {}
    (folder / "sizes.json").write_text(json.dumps(tool or sizes(corners)))
    for name in corners:
        log = folder / "run" / "spec" / "settle" / name / "command.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text("".join(f"{key} = {value}\n" for key, value in dict(NGSPICE, **ngspice.get(name, {})).items()))
    (folder / "pending").write_text(pending)
    return ["--run", str(folder / "run"), "--sizes", str(folder / "sizes.json"), "--pending", str(folder / "pending"),
            "settle"]


def test_settle_predictions_that_meet_ngspice_pass(tmp_path, capsys):
    assert compare.main(write_run(tmp_path, ["tt_27", "ss_m40"])) == 0
    out = capsys.readouterr().out
    assert "| dac_settle_ns | ss_m40 | 20 | 20 | +0.0 % |  |" in out
    assert "| cdac_ua | tt_27 | 10 | 10 | +0.0 % |  |" in out
    assert "| tx_n_ff | tt_27 | 1 | 1 | +0.0 % |  |" in out
    assert "| msb_rc_ns | ss_m40 | 20 | 20 | 1.000 times, band 0.667 to 1.500 |  |" in out


@pytest.mark.parametrize("figure, value", [("x_p_ff", 18.8), ("top_n_ff", 24.9), ("cdac_ua", 8.3)])
def test_capacitance_or_charge_past_twenty_percent_fails_unless_listed(tmp_path, capsys, figure, value):
    arguments = write_run(tmp_path, ["tt_27"], ngspice={"tt_27": {figure: value}})
    assert compare.main(arguments) == 1
    assert f"{figure} misses" in capsys.readouterr().err
    arguments = write_run(tmp_path, ["tt_27"], ngspice={"tt_27": {figure: value}},
                          pending=f"aubsize:miss:prediction_{figure}  both figures\n")
    assert compare.main(arguments) == 0


@pytest.mark.parametrize("ratio, missed", [(1.49, False), (1.51, True), (0.67, False), (0.66, True)])
def test_hand_calculation_just_inside_and_past_its_band(tmp_path, capsys, ratio, missed):
    arguments = write_run(tmp_path, ["tt_27"], ngspice={"tt_27": {"msb_settle_ns": 20.0 * ratio}})
    assert compare.main(arguments) == (1 if missed else 0)
    assert ("msb_rc_ns misses" in capsys.readouterr().err) is missed


def test_hand_calculation_a_factor_of_two_off_fails(tmp_path):
    for ratio in (0.5, 2.0):
        assert compare.main(write_run(tmp_path, ["tt_27"], ngspice={"tt_27": {"msb_rc_ns": 20.0 * ratio}})) == 1


@pytest.mark.parametrize("corners", [("tt_27", "ss_m40"), ("ss_m40", "tt_27")])
def test_worst_settle_miss_is_named_in_either_order(tmp_path, capsys, corners):
    ngspice = {corners[0]: {"dac_settle_ns": 30.0}, corners[1]: {"dac_settle_ns": 40.0}}
    assert compare.main(write_run(tmp_path, list(corners), ngspice=ngspice)) == 1
    assert f"miss: dac_settle_ns, worst at {corners[1]}, tool 20 against ngspice 40 ns" in capsys.readouterr().out


def test_log_without_the_hand_figure_fails(tmp_path, capsys):
    arguments = write_run(tmp_path, ["tt_27"])
    log = tmp_path / "run" / "spec" / "settle" / "tt_27" / "command.log"
    log.write_text(log.read_text().replace("msb_rc_ns = 20.0\n", ""))
    assert compare.main(arguments) == 2
    assert "printed no msb_rc_ns" in capsys.readouterr().err


def test_garbled_figure_fails(tmp_path, capsys):
    arguments = write_run(tmp_path, ["tt_27"], ngspice={"tt_27": {"tx_p_ff": "1.0x"}})
    assert compare.main(arguments) == 2
    assert "tx_p_ff is not a number" in capsys.readouterr().err


@pytest.mark.parametrize("spoil, message", [(lambda s: s["cdac"].pop("inputs"), "no CDAC predictions"),
                                            (lambda s: s["cdac"]["inputs"].update(tx_ff="one"), "tx_ff is not a finite number"),
                                            (lambda s: s["cdac"]["charge_ua"]["tt_27"].clear(), "no charge count"),
                                            (lambda s: s["cdac"]["settling"].clear(), "lists no corner")])
def test_missing_or_garbled_predictions_fail(tmp_path, capsys, spoil, message):
    tool = sizes(["tt_27"])
    spoil(tool)
    assert compare.main(write_run(tmp_path, ["tt_27"], tool=tool)) == 2
    assert message in capsys.readouterr().err


def test_charge_count_is_the_mean_of_its_codes(tmp_path, capsys):
    tool = sizes(["tt_27"], charge={"tt_27": {"1": 6.0, "511": 9.0, "1022": 12.0}})
    assert compare.main(write_run(tmp_path, ["tt_27"], tool=tool, ngspice={"tt_27": {"cdac_ua": 9.0}})) == 0
    assert "| cdac_ua | tt_27 | 9 | 9 | +0.0 % |  |" in capsys.readouterr().out


def test_missing_sizes_fail(tmp_path, capsys):
    arguments = write_run(tmp_path, ["tt_27"])
    (tmp_path / "sizes.json").unlink()
    assert compare.main(arguments) == 2
    assert "is missing" in capsys.readouterr().err


def test_committed_sizes_hold_the_cdac_predictions_at_every_corner():
    predicted = compare.cdac_predictions(compare.design.ROOT / "design" / "sizes.json")
    assert sorted(predicted) == sorted(corner["name"] for corner in compare.design.limits()["corner"])
