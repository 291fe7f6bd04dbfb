import pytest

from aubsize import plots
from aubsize.benches import MeasurementError


def test_offsets_are_read(tmp_path):
    table = tmp_path / "offset_mc.csv"
    table.write_text("# generated\nseed,offset_mv\n1,1.5\n2,-2.0\n3,0.25\n")
    assert list(plots.offsets(table)) == [1.5, -2.0, 0.25]


@pytest.mark.parametrize("text, message", [
    ("seed,offset\n1,1.5\n2,2\n3,3\n", "columns"),
    ("seed,offset_mv\n1,1.5\n2,two\n3,3\n", "not a number"),
    ("seed,offset_mv\n1,1.5\n2,2\n", "too few"),
])
def test_garbled_offsets_fail(tmp_path, text, message):
    table = tmp_path / "offset_mc.csv"
    table.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        plots.offsets(table)


def test_missing_offsets_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        plots.offsets(tmp_path / "offset_mc.csv")
