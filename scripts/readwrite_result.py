#!/usr/bin/env python3
"""Verdict and waveform plot of make readwrite."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_log  # noqa: E402

FIGURES = ("errors", "checked", "start_split", "write_time_ns")


def read_figures(log):
    return ngspice_log.read_figures(log, FIGURES)


def verdict(figures):
    """One plain line, and whether every checked bit read back right."""
    errors = int(figures["errors"])
    checked = int(figures["checked"])
    if checked <= 0:
        return "readwrite: FAIL, no read was checked", False
    if figures["start_split"] < 0.8:
        return f"readwrite: FAIL, a cell started undecided (split {figures['start_split']:.2f} VDD)", False
    if errors:
        return f"readwrite: FAIL, {errors} of {checked} read bits were wrong", False
    return (f"readwrite: PASS, every word read back right ({checked} read bits checked, "
            f"write time {figures['write_time_ns']:.2f} ns)", True)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: readwrite_result.py RUN_FOLDER")
    folder = Path(sys.argv[1])
    runs = sorted((folder / "spec" / "readwrite").glob("*/run.log"))
    if len(runs) != 1:
        sys.exit(f"readwrite: FAIL, expected one run log under {folder}, found {len(runs)}")
    try:
        line, passed = verdict(read_figures(runs[0]))
    except ValueError as error:
        sys.exit(f"readwrite: FAIL, {error}")

    # draw the waveform beside the run
    from plot_datasheet import readwrite_wave
    readwrite_wave(runs[0].parent / "readwrite_wave.txt", folder / "readwrite.png")

    print(line)
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
