import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import step_table  # noqa: E402

LOG = """Circuit: readwrite bench of sram16x16
timepoints = 5210
start_split = 1.0
errors = 0
bl_split_at_wlen_mv = 0.0123
write_time_ns = 1.875
"""


def write_run(folder, variant, corner, log=LOG, cpu="431.20 2.15\n"):
    run = folder / f"{variant}_{corner}" / "spec" / "readwrite" / f"{corner}_vdd"
    run.mkdir(parents=True)
    (run / "run.log").write_text(log)
    (folder / f"{variant}_{corner}.cpu").write_text(cpu)


def test_known_figures(tmp_path):
    write_run(tmp_path, "capped", "tt")
    figures = step_table.run_figures(tmp_path, "capped", "tt")
    assert figures["timepoints"] == 5210
    assert figures["write_time_ns"] == pytest.approx(1.875)
    assert figures["bl_split_at_wlen_mv"] == pytest.approx(0.0123)
    assert figures["cpu_s"] == pytest.approx(433.35)


def test_table_keeps_variant_order(tmp_path):
    for variant, cpu in (("slow", "900 1\n"), ("fast", "300 1\n")):
        for corner in ("tt", "ff"):
            write_run(tmp_path, variant, corner, cpu=cpu)
    lines = step_table.table(tmp_path, ["fast", "slow"]).splitlines()
    assert lines[2].startswith("| fast | tt") and "| 301 |" in lines[2]
    assert lines[5].startswith("| slow | ff") and "| 901 |" in lines[5]


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path, "capped", "tt", log=LOG.replace("errors = 0\n", ""))
    with pytest.raises(ValueError, match="lacks errors"):
        step_table.run_figures(tmp_path, "capped", "tt")


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "capped", "tt", log=LOG.replace("errors = 0", "errors = nan?"))
    with pytest.raises(ValueError, match="unreadable figure"):
        step_table.run_figures(tmp_path, "capped", "tt")


def test_garbled_cpu_fails(tmp_path):
    write_run(tmp_path, "capped", "tt", cpu="Command terminated by signal 9\n")
    with pytest.raises(ValueError, match="unreadable CPU"):
        step_table.run_figures(tmp_path, "capped", "tt")


def test_missing_run_fails_on_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, str(Path(step_table.__file__)), str(tmp_path), "capped"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "expected one run log" in result.stderr
