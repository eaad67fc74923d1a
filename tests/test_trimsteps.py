# Trim step summary

import pytest

from sram16x16.trimsteps import read_sweep, summary


def sweep(step=4.5, carry=0.0, middle=0.0):
    offsets = []
    for code in range(16):
        value = middle - step * (code - 7.5)
        if code >= 8:
            value += carry * step
        offsets.append(value)
    return offsets


def write(path, offsets, codes=range(16)):
    with open(path, "w") as handle:
        handle.write("code,offset_mv\n")
        for code, offset in zip(codes, offsets):
            handle.write(f"{code},{offset:.3f}\n")


def test_linear_sweep():
    figures = summary(sweep(4.5, middle=1.2))
    print(figures)
    assert figures["lsb"] == pytest.approx(4.5)
    assert figures["carry_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gap"] == pytest.approx(4.5)
    assert figures["middle"] == pytest.approx(1.2)
    assert figures["high"] == pytest.approx(1.2 + 7.5 * 4.5)


@pytest.mark.parametrize("carry", [0.3, -0.3])
def test_carry_error_sign(carry):
    figures = summary(sweep(4.0, carry=carry))
    print(carry, figures)
    assert figures["carry_lsb"] * carry < 0
    assert figures["gap"] == pytest.approx(4.0 * (1 + abs(carry)) if carry < 0 else 4.0, rel=0.1)


def test_reversed_codes_give_negative_lsb():
    figures = summary(list(reversed(sweep(4.0))))
    assert figures["lsb"] == pytest.approx(-4.0)


def test_read_back(tmp_path):
    path = tmp_path / "steps_tt.csv"
    write(path, sweep(5.0))
    assert read_sweep(path)[0] == pytest.approx(37.5)


def test_missing_code(tmp_path):
    path = tmp_path / "steps_tt.csv"
    write(path, sweep(5.0)[:15], codes=range(15))
    with pytest.raises(ValueError):
        read_sweep(path)


def test_garbled_value(tmp_path):
    path = tmp_path / "steps_tt.csv"
    write(path, sweep(5.0))
    text = path.read_text().replace("37.500", "n/a")
    path.write_text(text)
    with pytest.raises(ValueError):
        read_sweep(path)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_sweep(tmp_path / "steps_nokit.csv")
