#!/usr/bin/env python3
"""Logic bench of sram16x16: the macro model around ctrl, in Icarus."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = "rtl/sram16x16_model.sv"
BENCHES = {
    "failures": "tests/logic/tb_sram16x16.sv",
    "unknown_after_reset": "tests/logic/tb_reset.sv",
}
VIEWS = {
    "rtl": "rtl/ctrl.sv",
    "gates": "build/ctrl/ctrl_gl.v",
}
TIME_LIMIT = 600


class BenchError(Exception):
    pass


def progress(message):
    print(f"logic_bench: {message}", file=sys.stderr, flush=True)


def run(command, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=TIME_LIMIT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]} did not run: {error}")
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}")
    return result.stdout


def read_figure(output, name):
    """Return N from the one 'tb NAME = N' line of a simulation log."""
    values = re.findall(rf"^tb {name} = (\d+)\s*$", output, re.M)
    if len(values) != 1:
        raise BenchError(f"expected one '{name}' line from the simulation, found {len(values)}")
    return int(values[0])


def simulate(view, figure, workdir):
    image = os.path.join(workdir, f"{view}_{figure}.vvp")
    sources = [os.path.join(ROOT, path) for path in (VIEWS[view], MODEL, BENCHES[figure])]
    run(["iverilog", "-g2012", "-o", image] + sources, workdir)
    log = run(["vvp", "-n", image], workdir)
    with open(os.path.join(workdir, f"{view}_{figure}.log"), "w") as handle:
        handle.write(log)
    for line in log.splitlines():
        if line.startswith("FAIL"):
            progress(f"{view}: {line}")
    value = read_figure(log, figure)
    progress(f"{view}: {figure} {value}")
    return value


def main():
    workdir = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/logic"))
    os.makedirs(workdir, exist_ok=True)
    totals = dict.fromkeys(BENCHES, 0)
    try:
        # Build the gate netlist if rtl/ctrl.sv is newer
        progress("make ctrl")
        run(["make", "-s", "ctrl"], ROOT)

        for view in VIEWS:
            for figure in BENCHES:
                progress(f"{view}: {os.path.basename(BENCHES[figure])}")
                totals[figure] += simulate(view, figure, workdir)
    except BenchError as error:
        sys.exit(f"logic_bench: {error}")

    for figure, value in totals.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
