import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import readwrite_result  # noqa: E402

LOG = """timepoints = 5210
start_split = 1
errors = 0
checked = 256
write_time_ns = 1.87
"""


def write_log(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return log


def test_clean_run_passes(tmp_path):
    line, passed = readwrite_result.verdict(readwrite_result.read_figures(write_log(tmp_path, LOG)))
    assert passed
    assert "every word read back right (256 read bits checked" in line


def test_wrong_bits_fail(tmp_path):
    line, passed = readwrite_result.verdict(
        readwrite_result.read_figures(write_log(tmp_path, LOG.replace("errors = 0", "errors = 3"))))
    assert not passed
    assert "3 of 256 read bits were wrong" in line


def test_undecided_start_fails(tmp_path):
    line, passed = readwrite_result.verdict(
        readwrite_result.read_figures(write_log(tmp_path, LOG.replace("start_split = 1", "start_split = 0.4"))))
    assert not passed
    assert "undecided" in line


def test_unfinished_run_fails(tmp_path):
    with pytest.raises(ValueError, match="lacks errors, checked"):
        readwrite_result.read_figures(write_log(tmp_path, "timepoints = 12\nstart_split = 1\nwrite_time_ns = 1\n"))


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(ValueError, match="unreadable"):
        readwrite_result.read_figures(write_log(tmp_path, LOG.replace("checked = 256", "checked = lots")))


def test_missing_run_fails_on_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPTS / "readwrite_result.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "readwrite: FAIL, expected one run log" in result.stderr
