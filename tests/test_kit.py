import pytest

from aubsize import kit


def test_installed_kit_is_found():
    assert (kit.kit_path() / "libs.tech").is_dir()


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_path("nokit")


def test_missing_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_path()


def test_kit_root_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not installed"):
        kit.kit_path()


def test_rules_come_from_the_kit():
    assert kit.rules()["Act_b"] > 0


def test_rule_values_are_read_in_si_units():
    assert kit.value("cmim_minLW") == pytest.approx(1.14e-6)
    assert kit.microns("nmos_minW") == pytest.approx(0.15)
    assert kit.grid_um() == pytest.approx(0.005)


def test_garbled_rule_value_fails(monkeypatch):
    monkeypatch.setattr(kit, "rules", lambda kit=kit.KIT: {"cmim_minLW": "1.14 um"})
    with pytest.raises(kit.KitError, match="not a number"):
        kit.value("cmim_minLW")


# A length past a multiple of the grid by less than a millionth of a step is that multiple.
@pytest.mark.parametrize("length, snapped", [(0.15, 0.15), (0.149, 0.15), (0.15001, 0.155), (0.15 + 1e-10, 0.15)])
def test_snap_up_to_the_grid(length, snapped):
    assert kit.snap_up(length, 0.005) == snapped
