"""Bit cell pitch of the wire loads against the drawing"""

import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def values(path, pattern):
    with open(os.path.join(ROOT, path)) as handle:
        return {name: float(value) for name, value in re.findall(pattern, handle.read(), re.MULTILINE)}


def test_wire_loads_use_the_drawn_pitch():
    drawn = values("layout/bitcell.tcl", r"^set (width|height) ([0-9.]+)\s*$")
    loads = values("spice/wireload.sp", r"^\.param cell_pitch_(x|y) = ([0-9.]+)\s*$")
    print(f"drawn {drawn}, wire loads {loads}")
    assert set(drawn) == {"width", "height"}
    assert set(loads) == {"x", "y"}
    assert loads["x"] == pytest.approx(drawn["width"], abs=1e-9)
    assert loads["y"] == pytest.approx(drawn["height"], abs=1e-9)
