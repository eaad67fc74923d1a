import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ci_cpu  # noqa: E402


def run(folder, start, end, log="run.log"):
    """A run folder whose first file was written at start and its log at end."""
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    deck.write_text("deck\n")
    os.utime(deck, (start, start))
    if log:
        path = folder / log
        path.write_text("done\n")
        os.utime(path, (end, end))


def test_minutes_by_bench_in_both_orders(tmp_path):
    spec = tmp_path / "spec"
    run(spec / "march" / "tt_vdd_0.9", 1000, 2800)
    run(spec / "march" / "ss_vdd_0.9", 1000, 2200)
    run(spec / "model" / "tt", 5000, 5150, log="command.log")
    table = ci_cpu.bench_times(spec)
    assert table["march"] == (2, 3000, 1800)
    assert table["model"] == (1, 150, 150)
    lines = ci_cpu.format_table(table).splitlines()
    assert lines[1].split() == ["march", "2", "50.0", "30.0"]
    assert lines[-1].split() == ["all", "3", "52.5"]


def test_the_longer_bench_comes_first_either_way(tmp_path):
    spec = tmp_path / "spec"
    run(spec / "alpha" / "tt", 0, 60)
    run(spec / "beta" / "tt", 0, 120)
    assert ci_cpu.format_table(ci_cpu.bench_times(spec)).splitlines()[1].startswith("beta")
    spec = tmp_path / "other"
    run(spec / "alpha" / "tt", 0, 120)
    run(spec / "beta" / "tt", 0, 60)
    assert ci_cpu.format_table(ci_cpu.bench_times(spec)).splitlines()[1].startswith("alpha")


def test_a_run_without_its_log_fails(tmp_path):
    run(tmp_path / "spec" / "march" / "tt", 0, 60, log=None)
    with pytest.raises(ci_cpu.RunError, match="no run.log"):
        ci_cpu.bench_times(tmp_path / "spec")


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(ci_cpu.RunError):
        ci_cpu.bench_times(tmp_path / "absent")
    assert ci_cpu.main([str(tmp_path / "absent")]) == 1
