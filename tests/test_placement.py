import pytest

from modcellkit.sizing.placement import MOST_UNITS, deviation, interleave, moments


def test_two_devices_of_four_units_match_exactly():
    order = interleave([("A", 4), ("B", 4)])
    assert "".join(order) == "ABBABAAB"
    figures = moments(order)
    assert figures["A"] == figures["B"] == (0.0, 5.25)


@pytest.mark.parametrize("devices, limit", [
    ([("IREF", 4), ("IOUT1", 8)], 0.017),
    ([("IREF", 4)] + [(f"IOUT{index}", 4) for index in range(1, 5)], 0.034),
])
def test_every_device_centred_and_close_in_second_moment(devices, limit):
    order = interleave(devices)
    assert sorted(order) == sorted(name for name, units in devices for _ in range(units))
    figures = moments(order)
    assert all(offset == 0 for offset, _ in figures.values())
    half = ((len(order) - 1) / 2) ** 2
    moments_of = [moment for _, moment in figures.values()]
    assert (max(moments_of) - min(moments_of)) / half <= limit


def test_two_units_each_can_only_nest():
    order = interleave([("A", 2), ("B", 2)])
    assert "".join(order) == "ABBA"
    assert deviation([[0, 3], [1, 2]], 4) == pytest.approx(2 / 2.25)


# Mean squares about 2.5 are 6.25, 2.25 and 0.25, so the largest difference, 6, counts in either order.
@pytest.mark.parametrize("groups", [[[1, 4], [0, 5], [2, 3]], [[1, 4], [2, 3], [0, 5]], [[0, 5], [1, 4], [2, 3]]])
def test_deviation_takes_the_largest_difference(groups):
    assert deviation(groups, 6) == pytest.approx(6 / 6.25)


@pytest.mark.parametrize("devices, message", [
    ([("A", 3), ("B", 3)], "row's centre"),
    ([("A", 0), ("B", 4)], "has 0 units"),
    ([], "no devices"),
    ([("A", MOST_UNITS // 2 + 1), ("B", MOST_UNITS // 2 + 1)], "placement search"),
])
def test_refused_rows(devices, message):
    with pytest.raises(ValueError, match=message):
        interleave(devices)


def test_longest_row_is_taken():
    order = interleave([("A", MOST_UNITS // 2), ("B", MOST_UNITS // 2)])
    assert len(order) == MOST_UNITS
