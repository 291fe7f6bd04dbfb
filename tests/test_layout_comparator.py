from dataclasses import replace

import pytest

from aubsize.circuits import comparator as circuit
from aubsize.circuits.comparator import HAND, InputPair
from aubsize.layout import comparator
from aubsize.layout.check import check_guard_ring
from aubsize.layout.comparator import SizeError, check_sizes
from aubsize.layout.route import CONFLICT, RoutingError, clashes, place
from aubsize.layout.tiles import Pin

# The offset pair that the sizing will most likely choose, the hand pair, the kit's minimum
# (which the planted fault comparator_min_size draws) and the tool's noise pair.
PAIRS = {"offset": InputPair(4, 2, 1.91, 0.5), "hand": HAND, "minimum": InputPair(4, 2, 0.15, 0.13),
         "noise": InputPair(4, 2, 0.15, 0.2)}


def _check(pair):
    check_sizes(pair, circuit.devices(pair))


# EVERY PAIR BUILDS
@pytest.mark.parametrize("name", PAIRS)
def test_pair_builds_inside_its_guard_ring(tmp_path, name):
    path = tmp_path / "comparator.gds"
    comparator.build(path, PAIRS[name])
    assert check_guard_ring(path).startswith("pass, 24 gates of 2 input_quad instances")


def test_wider_quad_builds(tmp_path):
    path = tmp_path / "comparator.gds"
    comparator.build(path, InputPair(6, 1, 1.0, 0.2))
    assert check_guard_ring(path).startswith("pass, 16 gates of 2 input_quad instances")


# SIZES AGAINST THE KIT
@pytest.mark.parametrize("name", PAIRS)
def test_pairs_lie_in_the_kit(name):
    _check(PAIRS[name])


@pytest.mark.parametrize("change, says", [
    (dict(finger_um=0.145), "finger width 0.145 is below the kit's 0.15"),
    (dict(l_um=0.125), "length 0.125 is below the kit's 0.13"),
    (dict(l_um=10.005), "length 10.005 is above the kit's 10"),
    (dict(finger_um=5.005), "width 10.01 is above the kit's 10"),
    (dict(fingers_a_unit=101, finger_um=0.15), "finger count 101 is above the kit's 100"),
    (dict(fingers_a_unit=0), "finger count 0 is below the kit's 1"),
    (dict(finger_um=1.913), "finger width 1.913 um is off the 0.005 um grid"),
    (dict(l_um=0.2025), "length 0.2025 um is off the 0.005 um grid"),
    (dict(finger_um=0.155), "finger width 0.155 um, below 0.3 um, is no multiple of 0.01 um"),
    (dict(units_a_side=3), "3 units a side do not split evenly"),
    (dict(units_a_side=0), "0 units a side do not split evenly"),
])
def test_size_past_the_kit_fails(change, says):
    with pytest.raises(SizeError, match=says):
        _check(replace(HAND, **change))


def test_sizes_at_the_kit_bounds_pass():
    _check(InputPair(2, 2, 5.0, 10.0))
    _check(InputPair(2, 1, 0.305, 0.13))


def test_size_error_comes_before_drawing(tmp_path):
    path = tmp_path / "comparator.gds"
    with pytest.raises(SizeError):
        comparator.build(path, replace(HAND, finger_um=0.1))
    assert not path.exists()


# ROW PLACEMENT
def _pins(*pins):
    return [Pin(net, x, 0.0) for net, x in pins]


def test_crossed_stubs_clash():
    below, above = _pins(("a", 0.0), ("b", 2.0)), _pins(("b", 0.0), ("a", 2.0))
    assert clashes(below, above) == ["a", "b"]
    with pytest.raises(RoutingError, match="at 0.000 um the stubs of a, b block each other") as error:
        place(below, above, 0.0, 0.0)
    assert error.value.nets == ["a", "b"]


def test_row_moves_just_clear_of_a_clash():
    below, above = _pins(("a", 0.0), ("b", 2.0)), _pins(("b", 0.0), ("a", 2.0))
    assert place(below, above, 0.0, 3.0) == CONFLICT


def test_stubs_just_inside_a_wire_pitch_clash():
    below, above = _pins(("a", 0.0), ("b", 2.0)), _pins(("b", 0.0), ("a", 2.0))
    assert clashes(below, [p.moved(dx=CONFLICT - 0.005) for p in above]) == ["a", "b"]
    assert clashes(below, [p.moved(dx=CONFLICT) for p in above]) == []


@pytest.mark.parametrize("below, best", [((("a", 0.0), ("b", 5.0)), 5.0), ((("b", 0.0), ("a", 5.0)), 0.0)])
def test_row_takes_the_shortest_tracks(below, best):
    assert place(_pins(*below), _pins(("b", 0.0)), 0.0, 5.0) == best


def test_row_meets_a_point_without_a_stub():
    assert place([Pin("a", 3.0, 0.0, stub=False)], _pins(("a", 0.0)), 0.0, 5.0) == 3.0


def test_equal_tracks_take_the_least_offset():
    assert place(_pins(("a", 0.0), ("a", 4.0)), _pins(("a", 0.0)), 1.0, 3.0) == 1.0


def test_row_without_room_fails():
    with pytest.raises(RoutingError, match="has no room"):
        place(_pins(("a", 0.0)), _pins(("a", 0.0)), 1.0, 0.5)
