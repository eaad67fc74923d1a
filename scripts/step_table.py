#!/usr/bin/env python3
"""Step-setting comparison table from the readwrite runs of make step-compare."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_log  # noqa: E402

FIGURES = ("errors", "timepoints", "write_time_ns", "bl_split_at_wlen_mv")
CORNERS = {"tt": "tt, 0.9 V", "ff": "ff, 1.32 V"}


def read_log(path):
    return ngspice_log.read_figures(path, FIGURES)


def read_cpu(path):
    """User plus system seconds from /usr/bin/time -f '%U %S'."""
    if not path.is_file():
        raise ValueError(f"missing CPU time {path}")
    fields = path.read_text().split()
    try:
        user, system = float(fields[-2]), float(fields[-1])
    except (IndexError, ValueError):
        raise ValueError(f"unreadable CPU time in {path}") from None
    return user + system


def run_figures(folder, variant, corner):
    logs = sorted((folder / f"{variant}_{corner}" / "spec" / "readwrite").glob("*/run.log"))
    if len(logs) != 1:
        raise ValueError(f"expected one run log for {variant} at {corner}, found {len(logs)}")
    figures = read_log(logs[0])
    figures["cpu_s"] = read_cpu(folder / f"{variant}_{corner}.cpu")
    return figures


def table(folder, variants):
    rows = ["| variant | corner | errors | timepoints | CPU (s) | write time (ns) | bitline history (mV) |",
            "|---|---|---|---|---|---|---|"]
    for variant in variants:
        for corner, label in CORNERS.items():
            figures = run_figures(folder, variant, corner)
            rows.append(f"| {variant} | {label} | {figures['errors']:.0f} | {figures['timepoints']:.0f} | "
                        f"{figures['cpu_s']:.0f} | {figures['write_time_ns']:.3f} | "
                        f"{figures['bl_split_at_wlen_mv']:.3g} |")
    return "\n".join(rows)


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: step_table.py FOLDER VARIANT...")
    try:
        print(table(Path(sys.argv[1]), sys.argv[2:]))
    except ValueError as error:
        sys.exit(f"step_table: {error}")


if __name__ == "__main__":
    main()
