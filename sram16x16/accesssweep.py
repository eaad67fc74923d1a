# Access time over supply and temperature

import argparse
import re
import sys
from pathlib import Path

from sram16x16.spicesession import SimulationError, figures

CONDITIONS = re.compile(r"^model: corner (\w+) at ([0-9.]+) V, (-?[0-9.]+) C$", re.MULTILINE)
MODEL = ("decode_ns", "wordline_ns", "split_model_ns", "access_model_ns", "clock_to_q_model_ns")
COMPARED = ("access_transistor_ns", "access_error_pct")


def read_run(log):
    """Corner, supply, temperature and figures of one model bench log; transistor figures where it has them."""
    text = log.read_text(errors="replace")
    match = CONDITIONS.search(text)
    if not match:
        raise SimulationError(f"{log} does not say its corner, supply and temperature")
    names = MODEL + COMPARED if "access_transistor_ns" in text else MODEL
    return (match.group(1), float(match.group(2)), float(match.group(3))), figures(text, names)


def read_sweep(folder):
    logs = sorted(Path(folder).glob("spec/*/*/command.log"))
    if not logs:
        raise SimulationError(f"no model bench logs under {folder}")
    return dict(read_run(log) for log in logs)


def table(runs):
    lines = [f"{'corner':6s} {'VDD (V)':>7s} {'T (C)':>5s} {'decode':>7s} {'WL':>6s} {'split':>6s} "
             f"{'access':>7s} {'CLK-Q':>6s} {'transistors':>11s} {'error %':>7s}"]
    for (corner, vdd, temp), found in sorted(runs.items()):
        measured = f"{found['access_transistor_ns']:11.3f}" if "access_transistor_ns" in found else f"{'':11s}"
        error = f"{found['access_error_pct']:7.2f}" if "access_error_pct" in found else f"{'':7s}"
        lines.append(f"{corner:6s} {vdd:7.2f} {temp:5.0f} {found['decode_ns']:7.3f} {found['wordline_ns']:6.3f} "
                     f"{found['split_model_ns']:6.3f} {found['access_model_ns']:7.3f} "
                     f"{found['clock_to_q_model_ns']:6.2f} {measured} {error}")
    slowest = max(runs.items(), key=lambda item: item[1]["access_model_ns"])
    (corner, vdd, temp), found = slowest
    lines.append(f"slowest: {found['access_model_ns']:.3f} ns at {corner}, {vdd} V, {temp:.0f} C (model)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="table of the model's access time from model bench runs")
    parser.add_argument("folders", nargs="+", help="output folders of signoff sim")
    arguments = parser.parse_args(argv)
    runs = {}
    try:
        for folder in arguments.folders:
            runs.update(read_sweep(folder))
    except SimulationError as error:
        print(f"access sweep: {error}", file=sys.stderr)
        return 1
    print(table(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
