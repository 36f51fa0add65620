import pytest

from layout.placement import centroid, split


def test_split_known_answers():
    assert split(120, 2) == [60, 60]
    assert split(60, 3) == [20, 20, 20]
    assert split(61, 3) == [21, 20, 20]


def test_centroid_known_answers():
    assert centroid(32, 2) == [8, 16, 8]
    assert centroid(48, 3) == [8, 16, 16, 8]
    assert centroid(2, 1) == [1, 1]


@pytest.mark.parametrize("count, parts", [(2, 3), (4, 0)])
def test_split_of_too_few_fingers_raises(count, parts):
    with pytest.raises(ValueError):
        split(count, parts)


@pytest.mark.parametrize("total, count", [(2, 2), (8, 0)])
def test_centroid_of_too_few_fingers_raises(total, count):
    with pytest.raises(ValueError):
        centroid(total, count)
