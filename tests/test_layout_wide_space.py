import pytest

from aubsize.layout import db, layers
from aubsize.layout.check import LayoutCheckError, check_wide_space, main

LENGTH = 2.0


def _bar(cell, metal, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layers()[f"{metal}.drawing"])).insert(db().DBox(x0, y0, x1, y1))


def _write(path, pairs, metal="Metal1", child=False):
    """Pairs of bars one above the other, each pair (width of both, gap, run), left to right."""
    layout = db().Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    cell = layout.create_cell("bars") if child else top
    x = 0.0
    for width, gap, run in pairs:
        _bar(cell, metal, x, 0.0, x + run, width)
        _bar(cell, metal, x, width + gap, x + run, 2 * width + gap)
        x += run + 1.0
    if metal != "Metal1":
        _bar(cell, "Metal1", 0.0, -1.0, 0.16, -0.5)
    if child:
        top.insert(db().DCellInstArray(cell.cell_index(), db().DTrans(5.0, 5.0)))
    layout.write(str(path))
    return path


# LIMITS
@pytest.mark.parametrize("metal, width, gap, run, fails", [
    ("Metal1", 0.5, 0.219, LENGTH, True),
    ("Metal1", 0.5, 0.22, LENGTH, False),
    ("Metal1", 0.31, 0.19, LENGTH, True),
    ("Metal1", 0.30, 0.19, LENGTH, False),
    ("Metal1", 0.5, 0.19, 1.01, True),
    ("Metal1", 0.5, 0.19, 1.0, False),
    ("Metal1", 10.5, 0.59, 11.0, True),
    ("Metal1", 10.5, 0.6, 11.0, False),
    ("Metal2", 0.4, 0.239, LENGTH, True),
    ("Metal2", 0.4, 0.24, LENGTH, False),
    ("Metal5", 0.4, 0.239, LENGTH, True),
])
def test_space_just_past_each_limit(tmp_path, metal, width, gap, run, fails):
    path = _write(tmp_path / "bars.gds", [(width, gap, run)], metal)
    if fails:
        with pytest.raises(LayoutCheckError, match=f"two {metal} lines .* {gap:.3f} um apart"):
            check_wide_space(path)
    else:
        assert check_wide_space(path).startswith("pass")


def test_bars_in_a_subcell_are_checked(tmp_path):
    with pytest.raises(LayoutCheckError, match=r"0.200 um apart against 0.22 um at \(6.000, 5.600\) um"):
        check_wide_space(_write(tmp_path / "bars.gds", [(0.5, 0.2, LENGTH)], child=True))


# WORST OF SEVERAL
@pytest.mark.parametrize("pairs", [[(0.5, 0.20, LENGTH), (0.5, 0.21, LENGTH)],
                                   [(0.5, 0.21, LENGTH), (0.5, 0.20, LENGTH)]])
def test_the_worst_place_is_named(tmp_path, pairs):
    with pytest.raises(LayoutCheckError, match="2 places .* 0.200 um apart"):
        check_wide_space(_write(tmp_path / "bars.gds", pairs))


@pytest.mark.parametrize("pairs", [[(0.5, 0.21, LENGTH), (10.5, 0.55, 11.0)],
                                   [(10.5, 0.55, 11.0), (0.5, 0.21, LENGTH)]])
def test_the_worst_is_the_largest_shortfall(tmp_path, pairs):
    with pytest.raises(LayoutCheckError, match="wider than 10 um .* 0.550 um apart against 0.6 um"):
        check_wide_space(_write(tmp_path / "bars.gds", pairs))


# INPUTS THAT CAN'T BE CHECKED
def test_missing_layout_fails(tmp_path):
    with pytest.raises(LayoutCheckError, match="no layout file"):
        check_wide_space(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n")
    with pytest.raises(LayoutCheckError, match="cannot read"):
        check_wide_space(path)


def test_layout_without_metal1_fails(tmp_path):
    layout = db().Layout()
    top = layout.create_cell("top")
    _bar(top, "Metal2", 0.0, 0.0, 1.0, 1.0)
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(LayoutCheckError, match="no Metal1 shapes"):
        check_wide_space(path)


# COMMAND
def test_command_exit_codes(tmp_path, capsys):
    assert main(["--wide-space", str(_write(tmp_path / "clean.gds", [(0.5, 0.22, LENGTH)]))]) == 0
    assert main(["--wide-space", str(_write(tmp_path / "close.gds", [(0.5, 0.2, LENGTH)]))]) == 1
    assert "wide-line space: 1 place closer" in capsys.readouterr().err
