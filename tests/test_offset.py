# Offset split search

import pytest

from sram16x16.offset import OffsetError, find_offset


def comparator(offset):
    return lambda split: int(split > offset)


@pytest.mark.parametrize("offset", [0.0033, -0.0071, 0.0])
def test_known_offset(offset):
    found = find_offset(comparator(offset), -0.010, 0.010, 12)
    print(f"offset {offset * 1e3:+.3f} mV found {found * 1e3:+.3f} mV")
    assert abs(found - offset) < 0.00001


def test_read_count():
    calls = []

    def read(split):
        calls.append(split)
        return int(split > 0.001)

    find_offset(read, -0.004, 0.004, 6)
    assert len(calls) == 8


def test_outside_window():
    with pytest.raises(OffsetError, match="stays 0"):
        find_offset(comparator(0.020), -0.010, 0.010, 8)
    with pytest.raises(OffsetError, match="already 1"):
        find_offset(comparator(-0.020), -0.010, 0.010, 8)


def test_inverted_output():
    with pytest.raises(OffsetError):
        find_offset(lambda split: int(split < 0.002), -0.010, 0.010, 8)


@pytest.mark.parametrize("value", [None, 0.5, 2, "1"])
def test_garbled_read(value):
    state = {"count": 0}

    def read(split):
        state["count"] += 1
        return value if state["count"] == 3 else int(split > 0.001)

    with pytest.raises(OffsetError, match="garbled"):
        find_offset(read, -0.010, 0.010, 8)


def test_empty_window():
    with pytest.raises(OffsetError):
        find_offset(comparator(0.0), 0.010, -0.010, 8)


@pytest.mark.parametrize("offset, expected", [
    (0.0021, (0.0, 0.004)),
    (-0.0013, (-0.004, 0.0)),
    (0.017, (0.004, 0.060)),
    (-0.033, (-0.060, -0.004)),
])
def test_search_window(offset, expected):
    from sram16x16.trimbench import window

    found = window(comparator(offset), 0.004, 0.060)
    assert found == pytest.approx(expected)
    assert found[0] < offset < found[1]
