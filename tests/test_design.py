import pytest

from aubsize import design

CLOCK = {"frequency_mhz": 16, "tracking_cycles": 3, "shortest_high": 0.4}


def test_tracking_of_the_design():
    assert design.tracking_s(design.choices()["clock"]) == pytest.approx(150e-9)


@pytest.mark.parametrize("changes, expected", [
    ({}, 150e-9), ({"tracking_cycles": 1}, 25e-9), ({"shortest_high": 0.6}, 162.5e-9), ({"frequency_mhz": 8}, 300e-9),
    ({"tracking_cycles": 4, "shortest_high": 0.5, "frequency_mhz": 20}, 175e-9)])
def test_tracking_follows_each_setting(changes, expected):
    assert design.tracking_s(dict(CLOCK, **changes)) == pytest.approx(expected)


@pytest.mark.parametrize("changes, message", [
    ({"tracking_cycles": 0}, "tracking_cycles"),
    ({"tracking_cycles": 2.5}, "tracking_cycles"),
    ({"tracking_cycles": True}, "tracking_cycles"),
    ({"shortest_high": 0}, "shortest_high"),
    ({"shortest_high": 1}, "shortest_high"),
    ({"shortest_high": "0.4"}, "shortest_high"),
    ({"frequency_mhz": 0}, "frequency_mhz"),
    ({"frequency_mhz": -16}, "frequency_mhz"),
])
def test_tracking_just_past_each_bound_fails(changes, message):
    with pytest.raises(design.DesignError, match=message):
        design.tracking_s(dict(CLOCK, **changes))


@pytest.mark.parametrize("name", sorted(CLOCK))
def test_tracking_without_a_setting_fails(name):
    clock = {key: value for key, value in CLOCK.items() if key != name}
    with pytest.raises(design.DesignError, match=f"no {name}"):
        design.tracking_s(clock)


def test_tracking_without_a_clock_fails():
    with pytest.raises(design.DesignError, match="not a table"):
        design.tracking_s(None)
