from pathlib import Path

import pytest

from sram16x16 import accesssweep
from sram16x16.spicesession import SimulationError

CASES = Path(__file__).parent / "cases" / "model_access"


def test_sweep_reads_each_condition():
    runs = accesssweep.read_sweep(CASES / "sweep")
    assert set(runs) == {("ss", 0.9, 85.0), ("ff", 1.32, 0.0)}
    assert runs[("ss", 0.9, 85.0)]["access_model_ns"] == 8.6
    assert "access_transistor_ns" not in runs[("ff", 1.32, 0.0)]


def test_slowest_in_both_orders():
    runs = accesssweep.read_sweep(CASES / "sweep")
    assert accesssweep.table(runs).endswith("slowest: 8.600 ns at ss, 0.9 V, 85 C (model)")
    swapped = {key: dict(found) for key, found in runs.items()}
    swapped[("ss", 0.9, 85.0)]["access_model_ns"], swapped[("ff", 1.32, 0.0)]["access_model_ns"] = 2.4, 8.6
    assert accesssweep.table(swapped).endswith("slowest: 8.600 ns at ff, 1.32 V, 0 C (model)")


def test_compared_run_keeps_the_transistors():
    runs = accesssweep.read_sweep(CASES / "compared")
    found = runs[("ss", 0.9, 0.0)]
    assert found["access_transistor_ns"] == 8.007 and found["access_error_pct"] == 2.401
    assert "8.007" in accesssweep.table(runs)


@pytest.mark.parametrize("case", ["garbled", "unlabelled", "absent"])
def test_bad_logs_fail(case):
    with pytest.raises(SimulationError):
        accesssweep.read_sweep(CASES / case)


def test_command_line_fails_without_logs(capsys):
    assert accesssweep.main([str(CASES / "absent")]) == 1
    assert accesssweep.main([str(CASES / "sweep")]) == 0
    assert "slowest" in capsys.readouterr().out
