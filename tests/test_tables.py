import pytest

from aubsize.tables import MeasurementError, read_table


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_table_reads_named_columns(tmp_path):
    table = write(tmp_path / "t.txt", ["time v(a) v(b)", "0 1 2", "1e-9 3 4"])
    data = read_table(table, ["time", "v(b)"])
    assert list(data["v(b)"]) == [2.0, 4.0]


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_table(tmp_path / "none.txt", ["time"])


def test_text_in_a_number_fails(tmp_path):
    table = write(tmp_path / "t.txt", ["time v(a)", "0 1", "1e-9 one"])
    with pytest.raises(MeasurementError, match="not a number"):
        read_table(table, ["time", "v(a)"])


def test_short_row_fails(tmp_path):
    table = write(tmp_path / "t.txt", ["time v(a)", "0 1", "1e-9"])
    with pytest.raises(MeasurementError, match="fields"):
        read_table(table, ["time", "v(a)"])


def test_missing_column_fails(tmp_path):
    table = write(tmp_path / "t.txt", ["time v(a)", "0 1", "1e-9 2"])
    with pytest.raises(MeasurementError, match="no column"):
        read_table(table, ["time", "v(valid)"])


def test_time_going_back_fails(tmp_path):
    table = write(tmp_path / "t.txt", ["time v(a)", "0 1", "0 2"])
    with pytest.raises(MeasurementError, match="increase"):
        read_table(table, ["time", "v(a)"])
