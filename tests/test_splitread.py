# Whole-macro split read helpers

import re
from pathlib import Path

import pytest

from sram16x16.splitread import check, pin_list
from sram16x16.trim import TrimError, find_codes

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
STEP = 0.0045


class Die:
    """Sixteen columns whose Q bit is 1 when the split exceeds the offset at the column's code."""

    def __init__(self, raw):
        self.raw = raw
        self.split = 0.0
        self.trim = 0

    def offset(self, column, code):
        return self.raw[column] - STEP * (code - 7.5)

    def set_rails(self, vpre_t, vpre_c):
        self.split = vpre_t - vpre_c

    def set_trim(self, trim):
        self.trim = trim

    def read(self):
        return sum(1 << column for column in range(16)
                   if self.split > self.offset(column, (self.trim >> (4 * column)) & 15))


def test_pins_follow_the_macro():
    text = (ROOT / "spice" / "sram16x16.sp").read_text()
    ports = re.search(r"^\.subckt sram16x16 (.*)$", text, re.MULTILINE).group(1).split()
    pins = pin_list()
    print(len(ports), "ports")
    assert len(pins) == len(ports)
    assert pins[:-2] == ports[:-2]
    assert ports[-2:] == ["VDD", "VSS"]


def test_check_windows():
    raw = [0.0025 - 0.0003 * column for column in range(16)]
    die = Die(raw)
    codes = find_codes(die, VDD)
    windows = check(die, codes, VDD)
    for column, (low, high) in windows.items():
        residual = die.offset(column, codes[column])
        print(f"column {column} code {codes[column]} residual {residual * 1e3:+.2f} mV, window {low} to {high}")
        assert low < residual < high
        assert high - low == pytest.approx(0.001)


def test_check_outside_sweep():
    die = Die([0.0] * 16)
    codes = {column: 7 for column in range(16)}
    codes[3] = 0
    windows = check(die, codes, VDD)
    assert windows[3] == (0.004, None)
    assert windows[0] == (0.002, 0.003)


def test_check_backwards_column():
    class Backwards(Die):
        def read(self):
            return super().read() ^ (1 << 9)

    with pytest.raises(TrimError, match="column 9"):
        check(Backwards([0.0] * 16), {column: 7 for column in range(16)}, VDD)
