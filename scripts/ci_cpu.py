#!/usr/bin/env python3
"""Run time by bench of a signoff run, from its run folders."""
import argparse
import sys
from pathlib import Path


class RunError(ValueError):
    pass


def run_seconds(folder):
    """Seconds from the first file that a run wrote to its last; a folder with no log is an error."""
    files = [path for path in folder.iterdir() if path.is_file()]
    if not any(path.name in ("run.log", "command.log") for path in files):
        raise RunError(f"{folder} has no run.log or command.log")
    times = [path.stat().st_mtime for path in files]
    return max(times) - min(times)


def bench_times(spec_folder):
    """Runs, total and longest seconds of each bench under a signoff output's spec folder."""
    spec_folder = Path(spec_folder)
    benches = sorted(path for path in spec_folder.iterdir() if path.is_dir()) if spec_folder.is_dir() else []
    if not benches:
        raise RunError(f"no bench folders under {spec_folder}")
    table = {}
    for bench in benches:
        runs = [run_seconds(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if not runs:
            raise RunError(f"{bench} holds no run")
        table[bench.name] = (len(runs), sum(runs), max(runs))
    return table


def format_table(table):
    lines = [f"{'bench':16s} {'runs':>5s} {'minutes':>8s} {'longest':>8s}"]
    for name, (runs, total, longest) in sorted(table.items(), key=lambda item: -item[1][1]):
        lines.append(f"{name:16s} {runs:5d} {total / 60:8.1f} {longest / 60:8.1f}")
    lines.append(f"{'all':16s} {sum(row[0] for row in table.values()):5d} "
                 f"{sum(row[1] for row in table.values()) / 60:8.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="minutes of the runs of each bench under a signoff output; "
                                                 "with one ngspice thread a run and no more runs than cores, "
                                                 "a run's minutes are its CPU-minutes")
    parser.add_argument("spec_folders", nargs="+", help="for example build/signoff/sram16x16/spec")
    arguments = parser.parse_args(argv)
    try:
        for folder in arguments.spec_folders:
            print(folder)
            print(format_table(bench_times(folder)))
    except (RunError, OSError) as error:
        print(f"ci_cpu: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
