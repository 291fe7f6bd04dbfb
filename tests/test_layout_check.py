import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

import aubsize
from aubsize.layout import GRID, comparator, db, layers, rules
from aubsize.layout.check import LayoutCheckError, check_guard_ring, main

RING = (0.2, 0.2, 7.8, 2.3)
BAR = 0.3
CONTACT = rules()["Cnt_a"]
VIA = rules()["V1_a"]


def _rect(cell, name, x0, y0, x1, y1):
    layout = cell.layout()
    cell.shapes(layout.layer(*layers()[name])).insert(db().DBox(x0, y0, x1, y1))


def _label(cell, metal, text, x, y):
    layout = cell.layout()
    cell.shapes(layout.layer(*layers()[f"{metal}.text"])).insert(db().DText(text, x, y))


def _tap(cell, x0, y0, x1, y1):
    enclosure = rules()["pSD_c1"]
    _rect(cell, "Activ.drawing", x0, y0, x1, y1)
    _rect(cell, "pSD.drawing", x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure)


def _quad(layout, name):
    quad = layout.create_cell(name)
    _rect(quad, "Activ.drawing", 0.0, 0.0, 1.0, 0.5)
    for x in (0.3, 0.6):
        _rect(quad, "GatPoly.drawing", x, -0.2, x + 0.13, 0.7)
    return quad


def _write(path, gap=0.0, contacts=True, label="VSS", tie="ring", quad=comparator.QUAD):
    """Two halves of a quad, one mirrored, in a ring whose right bar may have a gap.

    The label sits on the ring's Metal1 ("ring"), on a pad apart from it ("apart"),
    or on a pad joined to it through Via1 and Metal2 ("metal2").
    """
    layout = db().Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    half = layout.create_cell("input_half")
    half.insert(db().DCellInstArray(_quad(layout, quad).cell_index(), db().DTrans(1.0, 1.0)))
    top.insert(db().DCellInstArray(half.cell_index(), db().DTrans()))
    top.insert(db().DCellInstArray(half.cell_index(), db().DTrans(db().DTrans.M90, 8.0, 0.0)))

    # RING
    x0, y0, x1, y1 = RING
    middle = (y0 + y1) / 2
    _tap(top, x0, y0, x1, y0 + BAR)
    _tap(top, x0, y1 - BAR, x1, y1)
    _tap(top, x0, y0, x0 + BAR, y1)
    if gap:
        _tap(top, x1 - BAR, y0, x1, middle)
        _tap(top, x1 - BAR, middle + gap, x1, y1)
    else:
        _tap(top, x1 - BAR, y0, x1, y1)
    for box in ((x0, y0, x1, y0 + BAR), (x0, y1 - BAR, x1, y1), (x0, y0, x0 + BAR, y1), (x1 - BAR, y0, x1, y1)):
        _rect(top, "Metal1.drawing", *box)
    if contacts:
        for k in range(14):
            x = 0.6 + 0.5 * k
            _rect(top, "Cont.drawing", x, y0 + (BAR - CONTACT) / 2, x + CONTACT, y0 + (BAR + CONTACT) / 2)

    # LABEL
    if tie == "ring":
        _label(top, "Metal1", label, 4.0, y0 + BAR / 2)
    else:
        _rect(top, "Metal1.drawing", 9.0, 0.0, 9.5, 0.5)
        _label(top, "Metal1", label, 9.25, 0.25)
    if tie == "metal2":
        for x in (4.0, 9.25):
            _rect(top, "Via1.drawing", x - VIA / 2, y0 + (BAR - VIA) / 2, x + VIA / 2, y0 + (BAR + VIA) / 2)
        _rect(top, "Metal2.drawing", 3.8, y0, 9.5, y0 + BAR)

    options = db().SaveLayoutOptions()
    options.write_context_info = False
    layout.write(os.fspath(path), options)
    return path


def _fails(path, *words):
    with pytest.raises(LayoutCheckError) as failure:
        check_guard_ring(path)
    for word in words:
        assert word in str(failure.value)


def test_closed_ring_passes(tmp_path):
    text = check_guard_ring(_write(tmp_path / "ring.gds"))
    assert text.startswith("pass")
    assert "4 gates of 2 input_quad instances" in text


def test_label_reached_through_metal2_passes(tmp_path):
    assert check_guard_ring(_write(tmp_path / "ring.gds", tie="metal2")).startswith("pass")


def test_gap_of_one_grid_step_fails(tmp_path):
    _fails(_write(tmp_path / "ring.gds", gap=GRID), "no closed p+ ring")


def test_gap_of_active_spacing_fails(tmp_path):
    _fails(_write(tmp_path / "ring.gds", gap=rules()["Act_b"]), "no closed p+ ring")


def test_ring_apart_from_label_fails(tmp_path):
    _fails(_write(tmp_path / "ring.gds", tie="apart"), "not joined to a VSS label", "no label")


def test_ring_joined_to_other_label_fails(tmp_path):
    _fails(_write(tmp_path / "ring.gds", label="VDD"), "not joined to a VSS label", "VDD")


def test_ring_without_contacts_fails(tmp_path):
    _fails(_write(tmp_path / "ring.gds", contacts=False), "no contacts")


def test_missing_gds_fails(tmp_path):
    _fails(tmp_path / "absent.gds", "no layout file", "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    _fails(path, "cannot read", "garbled.gds")


def test_truncated_gds_fails(tmp_path):
    path = _write(tmp_path / "ring.gds")
    path.write_bytes(path.read_bytes()[:600])
    _fails(path, "cannot read")


def test_layout_without_quad_fails(tmp_path):
    _fails(_write(tmp_path / "ring.gds", quad="input_pair"), "no input_quad instance")


def test_missing_top_cell_fails(tmp_path):
    with pytest.raises(LayoutCheckError, match="no cell named core"):
        check_guard_ring(_write(tmp_path / "ring.gds"), top="core")


def test_command_line_reports_pass(tmp_path, capsys):
    assert main([os.fspath(_write(tmp_path / "ring.gds"))]) == 0
    assert capsys.readouterr().out.startswith("guard ring: pass")


def test_command_line_reports_failure(tmp_path, capsys):
    assert main([os.fspath(_write(tmp_path / "ring.gds", gap=GRID))]) == 1
    error = capsys.readouterr().err
    assert error.startswith("guard ring: no closed p+ ring")
    assert error.count("\n") == 1


def test_module_run_fails_on_missing_file(tmp_path):
    source = Path(aubsize.__file__).resolve().parents[1]
    environment = dict(os.environ, PYTHONPATH=os.fspath(source))
    result = subprocess.run([sys.executable, "-m", "aubsize.layout.check", os.fspath(tmp_path / "absent.gds")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("guard ring: no layout file")


def test_comparator_layout_passes(tmp_path):
    path = tmp_path / "comparator.gds"
    comparator.build(path)
    text = check_guard_ring(path)
    assert text.startswith("pass")
    assert "2 input_quad instances" in text
