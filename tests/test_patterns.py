import pytest

from hadtick.layout.patterns import common_centroid


def centroid(row, kind):
    places = [index for index, key in enumerate(row) if key == kind]
    return sum(places) / len(places)


def test_four_units_a_side_give_abbaabba():
    assert "".join(common_centroid(4)) == "ABBAABBA"


@pytest.mark.parametrize("count", [2, 4, 6, 8, 12])
def test_centroids_coincide_and_counts_match(count):
    row = common_centroid(count)
    assert row.count("A") == row.count("B") == count
    assert set(row) == {"A", "B"}
    assert centroid(row, "A") == centroid(row, "B")


@pytest.mark.parametrize("count", [1, 3, 5, 0, -2, 2.0, True, "4", None])
def test_odd_or_bad_counts_fail(count):
    with pytest.raises(ValueError, match="even number of units"):
        common_centroid(count)
