# Held trim code helpers

import pytest

from sram16x16.offset import find_offset
from sram16x16.trimfixed import around, figure_name


def comparator(offset):
    return lambda split: int(split > offset)


def test_figure_names():
    assert figure_name(0.9, 0) == "offset_0v90_0c_mv"
    assert figure_name(1.32, 85) == "offset_1v32_85c_mv"


@pytest.mark.parametrize("previous, offset, expected", [
    (0.001, 0.0035, (-0.007, 0.009)),
    (0.001, -0.0055, (-0.007, 0.009)),
    (0.001, 0.0095, (-0.060, 0.060)),
    (-0.002, -0.0110, (-0.060, 0.060)),
])
def test_window_about_the_found_offset(previous, offset, expected):
    low, high = around(comparator(offset), previous, 0.008, 0.060)
    print(f"offset {offset * 1e3:+.1f} mV, window {low * 1e3:+.1f} to {high * 1e3:+.1f} mV")
    assert (low, high) == pytest.approx(expected)
    found = find_offset(comparator(offset), low, high, 10)
    assert abs(found - offset) < 0.00015
