# Trimmed offset yield model

import math
import os
import random

import numpy as np
import pytest

from sram16x16 import model, offsetmodel
from sram16x16.offsetmodel import TableTester, YieldError
from sram16x16.trim import find_codes

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")


def case(name):
    return os.path.join(CASES, name)


# Inputs

def test_step_table_of_known_codes():
    table = offsetmodel.step_table(case("steps_tt.csv"))
    assert len(table) == 16
    assert table[0] == 37.5 and table[7] == 2.5 and table[8] == -2.5 and table[15] == -37.5


@pytest.mark.parametrize("name", ["steps_short.csv", "steps_garbled.csv", "no_such.csv", "values_trim.csv"])
def test_step_table_refuses_bad_files(name):
    with pytest.raises(YieldError):
        offsetmodel.step_table(case(name))


def test_raw_samples_by_corner():
    values = offsetmodel.sample_values(case("values_trim.csv"), offsetmodel.RAW_FIGURE)
    assert values == {"tt": [3.0, 4.0], "ss": [6.0, 8.0]}
    trimmed = offsetmodel.sample_values(case("values_trim.csv"), offsetmodel.TRIMMED_FIGURE)
    assert trimmed == {"tt": [1.0, 2.0]}


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_no_raw.csv", "no_such.csv", "steps_tt.csv"])
def test_raw_samples_refuse_bad_files(name):
    with pytest.raises(YieldError):
        offsetmodel.sample_values(case(name), offsetmodel.RAW_FIGURE)


def test_raw_sigma_is_the_root_mean_square():
    assert model.raw_sigma([3.0, 4.0]) == pytest.approx(math.sqrt(12.5))
    assert model.raw_sigma([6.0, 8.0]) == pytest.approx(2 * math.sqrt(12.5))
    with pytest.raises(model.ModelError):
        model.raw_sigma([3.0])


# One die against the step table

def test_known_best_code_for_a_positive_mismatch():
    table = offsetmodel.step_table(case("steps_tt.csv"))

    # +6 mV: code 8 leaves +3.5 mV, code 9 leaves -1.5 mV
    tester = TableTester(table, [0.006] * 16, 0.0, random.Random(1))
    codes = find_codes(tester, 1.2)
    assert set(codes.values()) == {9}
    assert tester.offset(0, 9) == pytest.approx(-0.0015)


def test_known_best_code_for_a_negative_mismatch():
    table = offsetmodel.step_table(case("steps_tt.csv"))

    # -6 mV: code 7 leaves -3.5 mV, code 6 leaves +1.5 mV
    tester = TableTester(table, [-0.006] * 16, 0.0, random.Random(1))
    codes = find_codes(tester, 1.2)
    assert set(codes.values()) == {6}


# Dies and their summary

def test_summary_takes_the_largest_magnitude_in_both_orders():
    for trimmed in ([[1.0, -5.0], [3.0, 2.0]], [[3.0, 2.0], [1.0, -5.0]]):
        figures = offsetmodel.summary(np.array(trimmed), stopped=0)
        assert figures["largest_mv"] == 5.0
        assert figures["dies_above"] == 1
        assert figures["share_above"] == 0.5
        assert figures["columns_above"] == 1


def test_summary_counts_a_stopped_die_as_failing():
    trimmed = np.array([[1.0, 2.0], [np.nan, np.nan]])
    figures = offsetmodel.summary(trimmed, stopped=1)
    assert figures["share_above"] == 0.5
    assert figures["largest_mv"] == 2.0
    with pytest.raises(YieldError):
        offsetmodel.summary(np.full((2, 2), np.nan), stopped=2)


def test_dies_are_trimmed_within_half_a_step():
    table = offsetmodel.step_table(case("steps_tt.csv"))
    raw, trimmed, stopped = offsetmodel.trim_dies(table, 6.0, 1.2, dies=200, noise_mv=0.0, seed=3)
    print(f"raw sigma {np.std(raw):.2f} mV, largest residual {np.max(np.abs(trimmed)):.2f} mV")
    assert stopped == 0
    assert np.max(np.abs(trimmed)) <= 2.5 + 1e-9
    assert 5.0 < np.std(raw) < 7.0


def test_dies_repeat_with_their_seed():
    table = offsetmodel.step_table(case("steps_tt.csv"))
    first = offsetmodel.trim_dies(table, 6.0, 1.2, dies=30, seed=5)
    second = offsetmodel.trim_dies(table, 6.0, 1.2, dies=30, seed=5)
    assert np.array_equal(first[1], second[1])


def test_double_steps_fail_most_dies():
    table = [2 * value for value in offsetmodel.step_table(case("steps_tt.csv"))]
    raw, trimmed, stopped = offsetmodel.trim_dies(table, 6.0, 1.2, dies=100, noise_mv=0.0, seed=3)
    figures = offsetmodel.summary(trimmed, stopped)
    print(f"10 mV steps: {figures}")

    # the procedure stops a column that no code brackets within +/-4 mV
    assert figures["share_above"] > 0.5
    assert figures["largest_mv"] <= 4.0


def test_run_refuses_a_missing_step_table(tmp_path):
    with pytest.raises(YieldError, match="steps_tt.csv"):
        offsetmodel.run(case("values_trim.csv"), str(tmp_path), str(tmp_path / "out"), dies=2)


def test_run_with_a_given_sigma(tmp_path):
    for corner in ("tt", "ss"):
        (tmp_path / f"steps_{corner}.csv").write_text(open(case("steps_tt.csv")).read())
    results = offsetmodel.run(None, str(tmp_path), str(tmp_path / "out"), dies=20, sigma=6.0, corners=["ss", "tt"])
    assert [figures["corner"] for figures in results] == ["tt", "ss"]
    assert all(figures["sigma_mv"] == 6.0 for figures in results)
    assert sorted(os.listdir(tmp_path / "out")) == ["dies_ss.npz", "dies_tt.npz", "yield.md"]
    with pytest.raises(YieldError, match="unknown corners xx"):
        offsetmodel.run(None, str(tmp_path), str(tmp_path / "out"), dies=2, sigma=6.0, corners=["xx"])


def test_command_line_refuses_missing_and_double_inputs():
    with pytest.raises(SystemExit):
        offsetmodel.main([])
    with pytest.raises(SystemExit):
        offsetmodel.main([case("values_trim.csv"), "--sigma", "6"])
    assert offsetmodel.main([case("values_garbled.csv"), "--dies", "2"]) == 1


def test_run_refuses_an_unknown_corner(tmp_path):
    with pytest.raises(YieldError, match="unknown corners xx"):
        offsetmodel.run(case("values_unknown_corner.csv"), CASES, str(tmp_path), dies=2)
