# Command-line entries of the trim and its bench

import os
import subprocess
import sys
from pathlib import Path

import pytest

from sram16x16.trimbench import SetupError, signoff_environment

ROOT = Path(__file__).resolve().parent.parent
STEP = 0.0045


def run(module, arguments, stdin="", environment=None):
    environment = environment if environment is not None else dict(os.environ)
    environment["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "-m", module, *arguments], input=stdin, capture_output=True,
                          text=True, cwd=ROOT, env=environment, timeout=60)


def offset(column, code):
    return -0.020 + 0.0027 * column - STEP * (code - 7.5)


def serve(arguments, reply=None):
    """Run the trim entry against a synthetic die over its pipes; reply can replace the nth answer."""
    process = subprocess.Popen([sys.executable, "-m", "sram16x16.trim", *arguments], cwd=ROOT,
                               env=dict(os.environ, PYTHONPATH=str(ROOT)), stdin=subprocess.PIPE,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    count = 0
    lines = []
    for line in process.stdout:
        lines.append(line.strip())
        if not line.startswith("read "):
            continue
        count += 1
        fields = dict(item.split("=") for item in line.split()[1:])
        split = float(fields["vpre_t"]) - float(fields["vpre_c"])
        trim = int(fields["trim"], 16)
        q = 0
        for column in range(16):
            if split > offset(column, (trim >> (4 * column)) & 15):
                q |= 1 << column
        answer = reply(count, q) if reply else f"0x{q:04x}"
        try:
            process.stdin.write(answer + "\n")
            process.stdin.flush()
        except BrokenPipeError:
            break
    process.wait(timeout=60)
    return process.returncode, lines, process.stderr.read()


def test_help_names_the_protocol():
    result = run("sram16x16.trim", ["--help"])
    print(result.stdout)
    assert result.returncode == 0
    for word in ("read vpre_t=", "result trim=", "column C code N", "--vdd"):
        assert word in " ".join(result.stdout.split())


def test_trims_a_die_over_pipes():
    status, lines, errors = serve(["--vdd", "1.2"])
    print(errors)
    assert status == 0
    codes = {int(line.split()[1]): int(line.split()[3]) for line in lines if line.startswith("column ")}
    assert sorted(codes) == list(range(16))
    for column, code in codes.items():
        best = min(abs(offset(column, other)) for other in range(16))
        assert abs(offset(column, code)) <= best + 0.004 / 8 + 1e-12
    word = int(next(line for line in lines if line.startswith("result ")).split("=")[1], 16)
    assert all((word >> (4 * column)) & 15 == code for column, code in codes.items())


@pytest.mark.parametrize("arguments, message", [
    ([], "required"),
    (["--vdd"], "expected one argument"),
    (["--vdd", "1,2"], "not a number"),
    (["--vdd", "12"], "outside"),
    (["--vdd", "1.2", "--split", "four"], "not a number"),
    (["--vdd", "1.2", "--split", "0"], "outside"),
    (["--vdd", "1.2", "--colour", "red"], "unrecognized"),
])
def test_refuses_bad_arguments(arguments, message):
    result = run("sram16x16.trim", arguments)
    print(result.stderr)
    assert result.returncode != 0
    assert message in result.stderr
    assert "Traceback" not in result.stderr


@pytest.mark.parametrize("answer", ["zz", "0x1ffff", "-1", "1.5", ""])
def test_refuses_a_garbled_reply(answer):
    status, lines, errors = serve(["--vdd", "1.2"], reply=lambda count, q: answer if count == 3 else f"{q}")
    print(errors)
    assert status == 1
    assert "garbled read" in errors
    assert not any(line.startswith("result ") for line in lines)


def test_stops_when_the_tester_hangs_up():
    result = run("sram16x16.trim", ["--vdd", "0.9"], stdin="0x0000\n")
    print(result.stderr)
    assert result.returncode == 1
    assert "closed" in result.stderr


def test_bench_outside_signoff_names_the_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = run("sram16x16.trimbench", [], environment=environment)
    print(result.stderr)
    assert result.returncode != 0
    assert "missing environment SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_HEADER, SIGNOFF_NETLIST" in result.stderr
    assert "KeyError" not in result.stderr and "Traceback" not in result.stderr


def test_bench_environment_checks(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    good = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.9", "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist)}
    assert signoff_environment(good)["vdd"] == 0.9
    with pytest.raises(SetupError, match="not a number"):
        signoff_environment({**good, "SIGNOFF_VDD": "0.9V"})
    with pytest.raises(SetupError, match="does not exist"):
        signoff_environment({**good, "SIGNOFF_HEADER": str(tmp_path / "none.spice")})
    with pytest.raises(SetupError, match="SIGNOFF_NETLIST"):
        signoff_environment({**good, "SIGNOFF_NETLIST": ""})
