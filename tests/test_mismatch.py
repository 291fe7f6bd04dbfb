import pytest

from aubsize import kit
from aubsize.sizing import mismatch


def test_coefficients_come_from_the_kit():
    assert mismatch.threshold_coefficient("sg13_lv_nmos") == pytest.approx(3.9e-3)
    assert mismatch.threshold_coefficient("sg13_lv_pmos") == pytest.approx(2.2e-3)


def test_pelgrom_pair():
    assert mismatch.pair_sigma_v(3.9e-3, 3.2) == pytest.approx(3.083e-3, rel=1e-3)
    assert mismatch.pair_area_um2(3.9e-3, 2e-3) == pytest.approx(7.605, rel=1e-3)
    area = mismatch.pair_area_um2(3.9e-3, 2e-3)
    assert mismatch.pair_sigma_v(3.9e-3, area * 0.999) > 2e-3 > mismatch.pair_sigma_v(3.9e-3, area * 1.001)


def test_pair_of_no_area_fails():
    with pytest.raises(ValueError):
        mismatch.pair_sigma_v(3.9e-3, 0.0)
    with pytest.raises(ValueError):
        mismatch.pair_area_um2(3.9e-3, -1e-3)


@pytest.mark.parametrize("text, message", [
    ("", "no parameter"),
    (".param sg13g2_lv_nmos_delvto_mm = 3.9m\n", "not a number"),
    (".param sg13g2_lv_nmos_delvto_mm = 0\n", "not positive"),
])
def test_garbled_model_file_fails(tmp_path, text, message):
    (tmp_path / mismatch.FILE).write_text(text)
    with pytest.raises(kit.KitError, match=message):
        mismatch.threshold_coefficient("sg13_lv_nmos", tmp_path)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(kit.KitError, match="missing"):
        mismatch.threshold_coefficient("sg13_lv_nmos", tmp_path)
