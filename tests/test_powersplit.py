# Supply-current split tests

import os

import pytest

from sram16x16 import powersplit

CASES = os.path.join(os.path.dirname(__file__), "cases", "power_split")
PERIPHERY = ("i_ctrl_ua", "i_timing_ua", "i_rowdec_ua")
COLUMN = ("i_rails_ua", "i_wdrv_ua", "i_sa_ua", "i_trim_ua", "i_doutlat_ua", "i_array_ua")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def figures(periphery="periphery.log", column="column.log"):
    return {"periphery": powersplit.parse_figures(read(periphery), PERIPHERY),
            "column": powersplit.parse_figures(read(column), COLUMN)}


def test_parse_known_values():
    values = powersplit.parse_figures(read("periphery.log"), PERIPHERY)
    assert values == {"i_ctrl_ua": 4.0, "i_timing_ua": 3.0, "i_rowdec_ua": 2.0}


def test_column_blocks_scale_by_sixteen_and_macro_blocks_do_not():
    rows = {block: current for block, current, _ in powersplit.split(figures())}
    assert rows["bitline precharge rails"] == pytest.approx(8.0)
    assert rows["write drivers and D latches"] == pytest.approx(1.6)
    assert rows["timing"] == pytest.approx(3.0)
    assert rows["ctrl"] == pytest.approx(4.0)
    assert sum(rows.values()) == pytest.approx(9.0 + 16 * 0.912)


def test_table_marks_only_blocks_over_budget():
    text = powersplit.table(powersplit.split(figures()), total=29.08)
    lines = {line.split("  ")[0].strip(): line for line in text.splitlines()}
    assert lines["timing"].endswith("over")
    assert not lines["ctrl"].endswith("over")
    assert "29.08" in text


def test_table_says_when_no_total_was_given():
    text = powersplit.table(powersplit.split(figures()))
    assert "not given" in text


def test_swapped_supply_sign_fails():
    with pytest.raises(powersplit.SplitError, match="positive"):
        powersplit.split(figures(column="swapped_sign.log"))


def test_garbled_value_fails():
    with pytest.raises(powersplit.SplitError, match="not a number"):
        powersplit.parse_figures(read("garbled.log"), PERIPHERY)


def test_missing_figure_fails():
    with pytest.raises(powersplit.SplitError, match="i_rowdec_ua"):
        powersplit.parse_figures(read("missing.log"), PERIPHERY)


def test_simulator_error_fails():
    with pytest.raises(powersplit.SplitError, match="simulator reported"):
        powersplit.parse_figures(read("simulator_error.log"), PERIPHERY)


def test_power_total_from_log_and_missing_log():
    assert powersplit.power_total(os.path.join(CASES, "power_run.log")) == pytest.approx(29.0777)
    with pytest.raises(powersplit.SplitError, match="no power bench log"):
        powersplit.power_total(os.path.join(CASES, "absent.log"))


def test_recovered_singular_matrix_passes():
    text = "Warning: singular matrix:  check node xcol.x1.n3\n" + read("periphery.log")
    values = powersplit.parse_figures(text, PERIPHERY)
    assert set(values) == set(PERIPHERY)
