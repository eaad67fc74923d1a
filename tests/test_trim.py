# Production trim on a synthetic tester

import pytest

from sram16x16.trim import TrimError, find_codes
from synthetic_tester import SyntheticTester
from synthetic_tester import linear as synthetic_linear

VDD = 1.2
STEP = 0.0045


def linear(raw, step=STEP, carry=0.0):
    return synthetic_linear(raw, step, carry)


RESOLUTION = 0.004 / 8


def assert_best(code, offset):
    """The residual is the smallest within the resolution of the narrowing steps."""
    smallest = min(abs(offset(other)) for other in range(16))
    assert abs(offset(code)) <= smallest + RESOLUTION + 1e-12


def test_monotonic_die():
    offsets = {column: linear(-0.030 + 0.004 * column) for column in range(16)}
    tester = SyntheticTester(offsets)
    codes = find_codes(tester, VDD, log=print)
    print("codes", codes, "after", tester.reads, "reads")
    for column, offset in offsets.items():
        assert_best(codes[column], offset)
        assert abs(offset(codes[column])) <= STEP / 2 + 1e-9


def test_carry_step_error():
    offsets = {column: linear(-0.004 + 0.0005 * column, carry=1.5) for column in range(16)}
    tester = SyntheticTester(offsets)
    codes = find_codes(tester, VDD, log=print)
    for column, offset in offsets.items():
        print("column", column, "code", codes[column], f"residual {offset(codes[column]) * 1e3:+.2f} mV")
        assert_best(codes[column], offset)


def test_offset_just_past_range():
    step = 0.006
    offsets = {0: linear(-0.047, step), 1: linear(0.047, step)}
    codes = find_codes(SyntheticTester(offsets), VDD, columns=[0, 1], log=print)
    assert codes == {0: 0, 1: 15}


def test_offset_far_past_range():
    offsets = {0: linear(0.0), 3: linear(-0.060, 0.006)}
    with pytest.raises(TrimError, match="column 3"):
        find_codes(SyntheticTester(offsets), VDD, columns=[0, 3], log=print)


@pytest.mark.parametrize("value", [None, -1, 1 << 16, 2.0, "0x1"])
def test_garbled_value(value):
    offsets = {column: linear(0.001) for column in range(16)}
    with pytest.raises(TrimError, match="garbled"):
        find_codes(SyntheticTester(offsets, garble=(5, value)), VDD)


class BackwardTester(SyntheticTester):
    """Column 2 reads 1 below its offset and 0 above it, at every read."""

    def read(self):
        q = super().read()
        return q ^ (1 << 2)


def test_garbled_split_order():
    offsets = {column: linear(0.001) for column in range(16)}
    with pytest.raises(TrimError, match="garbled read: column 2"):
        find_codes(BackwardTester(offsets), VDD, log=print)


def test_single_glitch_is_outvoted():
    # Read 20 returns every bit set once, which a vote of three reads overrules
    offsets = {column: linear(-0.030 + 0.004 * column) for column in range(16)}
    tester = SyntheticTester(offsets, garble=(20, 0xFFFF))
    codes = find_codes(tester, VDD, log=print)
    for column, offset in offsets.items():
        assert_best(codes[column], offset)


def test_read_count():
    offsets = {column: linear(-0.030 + 0.004 * column) for column in range(16)}
    tester = SyntheticTester(offsets)
    find_codes(tester, VDD, log=print)
    print("reads", tester.reads)
    assert tester.reads <= 60


def residual_table(first, second):
    """Codes 7 and 8 both bracket zero, with the given residuals."""
    values = {code: 0.030 if code < 7 else -0.030 for code in range(16)}
    values[7] = first
    values[8] = second
    return lambda code: values[code]


@pytest.mark.parametrize("first, second, expected", [
    (0.0010, -0.0030, 7),
    (0.0030, -0.0010, 8),
    (-0.0030, 0.0010, 8),
    (-0.0010, 0.0030, 7),
    (0.0010, 0.0030, 7),
    (0.0030, 0.0010, 8),
    (-0.0025, -0.0005, 8),
    (-0.0005, -0.0025, 7),
    (0.0031, -0.0024, 8),
    (0.0024, -0.0031, 7),
    (-0.0031, -0.0024, 8),
    (-0.0024, -0.0031, 7),
    (0.0024, 0.0031, 7),
    (0.0031, 0.0024, 8),
])
def test_unequal_residuals(first, second, expected):
    tester = SyntheticTester({5: residual_table(first, second)})
    codes = find_codes(tester, VDD, columns=[5], log=print)
    assert codes[5] == expected
