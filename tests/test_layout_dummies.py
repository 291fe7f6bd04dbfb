import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

import aubsize
from aubsize.circuits import cdac as circuit
from aubsize.layout import Drawing, cdac, centroid, new_layout, pcell, write
from aubsize.layout.check import LayoutCheckError, check_dummies, main

SIDE = 6.0
PITCH = 9.0
POSITIONS = range(6)
CORE = range(1, 5)
VIA = 0.42


def _ring(column, row):
    return column not in CORE or row not in CORE


def _unit(layout, cells, side, tie):
    """The unit cell of a side and tie: tie is None, "tab" (no TopVia1) or "via"."""
    if (side, tie) not in cells:
        if side not in cells:
            cells[side] = pcell(layout, "cmim", w=f"{side:g}u", l=f"{side:g}u")
        unit = Drawing(layout, f"unit_{side:g}_{tie or 'open'}")
        unit.place(cells[side], -side / 2, -side / 2)
        if tie:
            unit.rect("Metal5", -0.5, -side / 2 - 1.2, 0.5, -side / 2)
            unit.rect("TopMetal1", -0.5, -side / 2 - 1.2, 0.5, 0.0)
        if tie == "via":
            unit.centred("TopVia1", 0.0, -side / 2 - 0.85, VIA, VIA)
        cells[side, tie] = unit.cell
    return cells[side, tie]


def _array(path, pitch=(PITCH, PITCH), missing=(), untied=(), tied=(), row_gap=0.0, column_gap=0.0,
           sizes=None, joined=False, plates=True):
    """A 4 x 4 core of open units in a ring of dummies tied through TopVia1 on a tab.

    Rows and columns from 3 on move up or right by row_gap and column_gap. untied ring
    positions have the tab without TopVia1, tied core positions have it with TopVia1,
    and sizes gives other unit sides by position.
    """
    sizes = sizes or {}
    layout = new_layout()
    cells = {}
    top = Drawing(layout, "array")
    for column in POSITIONS:
        for row in POSITIONS:
            where = (column, row)
            if where in missing:
                continue
            ring = _ring(*where)
            tie = ("tab" if where in untied else "via") if ring else ("via" if where in tied else None)
            x = column * pitch[0] + (column_gap if column >= 3 else 0.0)
            y = row * pitch[1] + (row_gap if row >= 3 else 0.0)
            if plates:
                top.place(_unit(layout, cells, sizes.get(where, SIDE), tie), x, y)
            else:
                top.rect("Metal5", x - 3.6, y - 3.6, x + 3.6, y + 3.6)
                top.rect("TopMetal1", x - 2.5, y - 2.5, x + 2.5, y + 2.5)

    # Straps of the open plates
    if joined:
        left, right = pitch[0] - 1.0, 4 * pitch[0] + column_gap + 1.0
        for row in CORE:
            y = row * pitch[1] + (row_gap if row >= 3 else 0.0)
            top.rect("TopMetal1", left, y - 1.0, right, y + 1.0)
            top.rect("Metal5", left, y - 1.0, right, y + 1.0)
        top.rect("TopMetal1", left, pitch[1], left + 2.0, 4 * pitch[1] + row_gap)
        top.rect("Metal5", left, pitch[1], left + 2.0, 4 * pitch[1] + row_gap)

    write(layout, path)
    return path


def _fails(path, *words):
    with pytest.raises(LayoutCheckError) as failure:
        check_dummies(path)
    for word in words:
        assert word in str(failure.value)
    return str(failure.value)


def test_full_ring_passes(tmp_path):
    text = check_dummies(_array(tmp_path / "array.gds"))
    assert text == "pass, 16 active units checked, 20 dummies found, grid pitch 9.000 x 9.000 um"


def test_corner_dummy_is_not_needed(tmp_path):
    assert check_dummies(_array(tmp_path / "array.gds", missing={(0, 0)})).startswith("pass, 16 active units")


@pytest.mark.parametrize("gone, unit, place", [
    ((0, 2), "(9.000, 18.000)", "to its left"),
    ((5, 2), "(36.000, 18.000)", "to its right"),
    ((2, 0), "(18.000, 9.000)", "below it"),
    ((2, 5), "(18.000, 36.000)", "above it"),
])
def test_missing_dummy_fails_naming_side(tmp_path, gone, unit, place):
    text = _fails(_array(tmp_path / "array.gds", missing={gone}), f"the active unit at {unit} um",
                  f"has no unit or dummy {place} within 2.5 pitches (22.500 um)")
    assert "\n" not in text


def test_hole_of_one_position_reads_as_corridor(tmp_path):
    assert check_dummies(_array(tmp_path / "array.gds", missing={(2, 2)})).startswith("pass, 15 active units")


def test_hole_of_two_positions_fails_at_first_unit_beside_it(tmp_path):
    _fails(_array(tmp_path / "array.gds", missing={(2, 2), (2, 3)}),
           "unit at (18.000, 9.000) um has no unit or dummy above it")


def test_untied_dummy_fails_as_active_unit(tmp_path):
    _fails(_array(tmp_path / "array.gds", untied={(0, 2)}), "unit at (0.000, 18.000) um has no unit or dummy to its left")


def test_shorted_unit_counts_as_dummy(tmp_path):
    text = check_dummies(_array(tmp_path / "array.gds", tied={(2, 2)}))
    assert text.startswith("pass, 15 active units checked, 21 dummies found")


def test_joined_plates_stay_active(tmp_path):
    text = check_dummies(_array(tmp_path / "array.gds", joined=True))
    assert text.startswith("pass, 16 active units checked, 20 dummies found")


def test_unit_of_other_size_counts(tmp_path):
    path = _array(tmp_path / "array.gds", sizes={(2, 2): 6.5})
    assert check_dummies(path).startswith("pass, 16 active units checked")


@pytest.mark.parametrize("gap", [1.0, 1.4])
def test_corridor_between_rows_passes(tmp_path, gap):
    assert check_dummies(_array(tmp_path / "array.gds", row_gap=gap * PITCH)).startswith("pass, 16 active units")


def test_corridor_past_reach_fails(tmp_path):
    _fails(_array(tmp_path / "array.gds", row_gap=1.6 * PITCH), "unit at (9.000, 18.000) um has no unit or dummy above it")


def test_channel_between_columns_passes(tmp_path):
    assert check_dummies(_array(tmp_path / "array.gds", column_gap=1.4 * PITCH)).startswith("pass")


def test_channel_past_reach_fails(tmp_path):
    _fails(_array(tmp_path / "array.gds", column_gap=1.6 * PITCH), "unit at (18.000, 9.000) um has no unit or dummy to its right")


@pytest.mark.parametrize("pitch", [(8.0, 10.0), (10.0, 8.0)])
def test_reach_follows_the_pitch_of_its_axis(tmp_path, pitch):
    x, y = pitch
    text = check_dummies(_array(tmp_path / "near.gds", pitch=pitch, row_gap=1.4 * y))
    assert text.endswith(f"grid pitch {x:.3f} x {y:.3f} um")
    _fails(_array(tmp_path / "far.gds", pitch=pitch, row_gap=1.6 * y), "above it", f"({2.5 * y:.3f} um)")


@pytest.mark.parametrize("line, name", [("column", "x"), ("row", "y")])
def test_one_line_of_units_has_no_pitch(tmp_path, line, name):
    kept = {(c, r) for c in POSITIONS for r in POSITIONS if (c if line == "column" else r) == 2}
    everything = {(c, r) for c in POSITIONS for r in POSITIONS}
    _fails(_array(tmp_path / "array.gds", missing=everything - kept), f"the 6 units have no pitch along {name}")


def test_no_dummy_fails(tmp_path):
    ring = {where for where in ((c, r) for c in POSITIONS for r in POSITIONS) if _ring(*where)}
    _fails(_array(tmp_path / "array.gds", untied=ring), "no dummy among the 36 units")


def test_no_active_unit_fails(tmp_path):
    _fails(_array(tmp_path / "array.gds", tied={(c, r) for c in CORE for r in CORE}), "no active unit among the 36 units")


def test_layout_without_mim_fails(tmp_path):
    _fails(_array(tmp_path / "array.gds", plates=False), "no units", "array has no MIM shapes")


def test_missing_gds_fails(tmp_path):
    _fails(tmp_path / "absent.gds", "no layout file", "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    _fails(path, "cannot read", "garbled.gds")


def test_command_line_reports_pass(tmp_path, capsys):
    assert main(["--dummies", os.fspath(_array(tmp_path / "array.gds"))]) == 0
    assert capsys.readouterr().out.startswith("dummy ring: pass, 16 active units")


def test_command_line_reports_failure(tmp_path, capsys):
    assert main(["--dummies", os.fspath(_array(tmp_path / "array.gds", missing={(0, 2)}))]) == 1
    error = capsys.readouterr().err
    assert error.startswith("dummy ring: the active unit at (9.000, 18.000) um has no unit or dummy to its left")
    assert error.count("\n") == 1


def test_module_run_fails_on_missing_file(tmp_path):
    source = Path(aubsize.__file__).resolve().parents[1]
    environment = dict(os.environ, PYTHONPATH=os.fspath(source))
    result = subprocess.run([sys.executable, "-m", "aubsize.layout.check", "--dummies", os.fspath(tmp_path / "absent.gds")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("dummy ring: no layout file")


@pytest.mark.parametrize("side", ["p", "n"])
def test_cdac_layout_passes(tmp_path, side):
    placement = centroid.place(circuit.drawn_cdac())
    dummies = sum(site.kind == "dummy" for site in placement.sites)
    path = tmp_path / f"cdac_{side}.gds"
    cdac.build(path, side)
    text = check_dummies(path)
    assert text.startswith(f"pass, {len(placement.sites) - dummies} active units checked, {dummies} dummies found")
