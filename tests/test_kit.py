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
