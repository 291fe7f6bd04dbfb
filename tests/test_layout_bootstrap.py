from dataclasses import replace
from pathlib import Path

import pytest

from aubsize.circuits import Mos
from aubsize.circuits import bootstrap as circuit
from aubsize.circuits.bootstrap import Switch
from aubsize.layout import LayoutError, bootstrap, db, layers, record
from aubsize.layout.check import check_wide_space
from aubsize.layout.tiles import RULES, SizeError

COMMITTED = Path(__file__).resolve().parent / "cases" / "bootstrap_layout.json"

# The first sizing, a middle width, and the widest switch the helper rules were made for.
SWITCHES = {"first": Switch(0.66, 0.13, 1, 2.975), "middle": Switch(2.6, 0.13, 2, 6.0),
            "widest": Switch(8.0, 0.13, 4, 10.0)}
KIT_LEAST = Switch(0.15, 0.13, 1, 1.145)


@pytest.fixture(scope="module", params=list(SWITCHES))
def drawn(request, tmp_path_factory):
    path = tmp_path_factory.mktemp(request.param) / "bootstrap.gds"
    bootstrap.build(path, SWITCHES[request.param])
    return path, record.measure(path)


def _labels(measured):
    return {label["text"]: label for label in measured["labels"] if label["layer"].endswith(".pin")}


# PINS ON THE EDGE
def test_every_port_is_labelled_on_pin_and_text(drawn):
    _, measured = drawn
    for purpose in ("pin", "text"):
        texts = sorted(label["text"] for label in measured["labels"] if label["layer"].endswith(purpose))
        assert texts == sorted(circuit.PORTS)


def test_in_and_top_stand_on_opposite_edges(drawn):
    _, measured = drawn
    left, _, right, _ = measured["bbox_um"]
    pins = _labels(measured)
    assert pins["IN"]["x_um"] - 0.1 == pytest.approx(left)
    assert pins["TOP"]["x_um"] + 0.1 == pytest.approx(right)


@pytest.mark.parametrize("net", ["TRACK", "VDD", "VSS"])
def test_other_ports_stand_on_an_edge(drawn, net):
    _, measured = drawn
    left, bottom, right, top = measured["bbox_um"]
    pin = _labels(measured)[net]
    gaps = [pin["x_um"] - 0.1 - left, right - pin["x_um"] - 0.1, pin["y_um"] - 0.1 - bottom, top - pin["y_um"] - 0.1]
    assert min(abs(g) for g in gaps) == pytest.approx(0.0, abs=1e-6)


# WELLS
def test_boost_well_stands_apart_from_the_vdd_well(drawn):
    path, _ = drawn
    layout = db().Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    wells = db().Region(top.begin_shapes_rec(layout.layer(*layers()["NWell.drawing"]))).merged()
    assert wells.count() == 2
    assert wells.space_check(round(RULES["NW_b1"] / layout.dbu)).is_empty()


# COMB BESIDE THE RAIL
def test_no_two_wide_lines_are_closer_than_their_space(drawn):
    path, _ = drawn
    assert check_wide_space(path).startswith("pass")


# SIZES THE KIT CAN'T DRAW
def test_kit_least_switch_builds(tmp_path):
    bootstrap.build(tmp_path / "bootstrap.gds", KIT_LEAST)


@pytest.mark.parametrize("change, says", [
    (dict(w_um=0.145), "switch: finger width 0.145 is below the kit's 0.15"),
    (dict(l_um=0.125), "switch: length 0.125 is below the kit's 0.13"),
    (dict(w_um=1.2, fingers=101), "switch: finger count 101 is above the kit's 100"),
    (dict(w_um=0.1525), "switch: finger width 0.1525 um is off the 0.005 um grid"),
    (dict(boost_side_um=1.135), "boost: side 1.135 is below the kit's 1.14"),
    (dict(boost_side_um=1.14), "boost: area 1.2996 um2 is below the kit's 1.3 um2"),
    (dict(boost_side_um=2.9775), "boost: side 2.9775 um is off the 0.005 um grid"),
])
def test_size_past_the_kit_fails(tmp_path, change, says):
    path = tmp_path / "bootstrap.gds"
    with pytest.raises(SizeError, match=says):
        bootstrap.build(path, replace(KIT_LEAST, **change))
    assert not path.exists()


# ROWS AGAINST THE CIRCUIT
def _parts():
    return circuit.devices(SWITCHES["first"])


def test_device_left_out_of_the_rows_fails():
    extra = Mos("spare", "n", "gate", "hold", "VSS", 0.5, 0.13)
    with pytest.raises(LayoutError, match="not placed: spare"):
        bootstrap.split(_parts() + [extra])


def test_device_gone_from_the_circuit_fails():
    with pytest.raises(LayoutError, match="not in the circuit: switch"):
        bootstrap.split([p for p in _parts() if getattr(p, "name", "") != "switch"])


def test_pmos_in_the_wrong_well_fails():
    parts = [replace(p, bulk="VDD") if getattr(p, "name", "") == "pass" else p for p in _parts()]
    with pytest.raises(LayoutError, match="PMOS pass sit in a well of another net"):
        bootstrap.split(parts)


def test_missing_capacitor_fails():
    with pytest.raises(LayoutError, match="has 0 capacitors"):
        bootstrap.split([p for p in _parts() if isinstance(p, Mos)])


# THE DRAWING AGAINST ITS RECORD
def test_drawing_equals_its_record():
    changes = record.differences(record.read(COMMITTED), record.record("bootstrap"))
    assert not changes, "the bootstrap drawing changed:\n" + "\n".join(changes)
