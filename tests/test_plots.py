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


# CDAC LAYOUT
@pytest.fixture(scope="module")
def cdac_drawn(tmp_path_factory):
    from aubsize.circuits import cdac as circuit
    from aubsize.layout import cdac
    from aubsize.layout.centroid import place

    path = tmp_path_factory.mktemp("cdac") / "cdac_p.gds"
    cdac.build(path, "p")
    return path, place(circuit.drawn_cdac())


def test_cdac_top_plates_are_told_apart(cdac_drawn):
    path, placement = cdac_drawn
    shapes, texts = plots.cdac_shapes(path, placement)
    ring = 2 * (placement.columns + placement.rows) + 4
    assert [len(shapes[name]) for name in plots.PIECES] == [1, 1, 1, ring]
    assert len(texts) == len(placement.sites)
    assert sorted(t for _, _, t in texts if t in ("B", "t", "R4", "R9")) == ["B", "R4", "R9", "t"]


def test_cdac_shapes_of_a_missing_layout_fail(cdac_drawn, tmp_path):
    _, placement = cdac_drawn
    with pytest.raises(MeasurementError, match="missing"):
        plots.cdac_shapes(tmp_path / "cdac_p.gds", placement)


def test_cdac_shapes_of_a_garbled_layout_fail(cdac_drawn, tmp_path):
    _, placement = cdac_drawn
    path = tmp_path / "cdac_p.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(MeasurementError, match="no layout"):
        plots.cdac_shapes(path, placement)


def test_cdac_shapes_of_another_cell_fail(tmp_path):
    from aubsize.circuits import cdac as circuit
    from aubsize.layout import bootstrap
    from aubsize.layout.centroid import place

    path = tmp_path / "bootstrap.gds"
    bootstrap.build(path)
    with pytest.raises(MeasurementError, match="no CDAC"):
        plots.cdac_shapes(path, place(circuit.drawn_cdac()))
