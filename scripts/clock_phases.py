#!/usr/bin/env python3
"""Clock limits of sram16x16"""
import argparse
import subprocess
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gen_benches  # noqa: E402
import ngspice_log  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REQUIRED = ("timepoints", "start_split", "errors", "checked")
EVENTS = ("write_time_ns", "write_margin_ns", "sae_margin_ns", "q_margin_ns", "precharge_deficit_mv",
          "bl_split_at_wlen_mv")
CHECKED_BITS = 256
NOMINAL_PHASE = 10.0


def run_name(high, low):
    return f"h{high:.2f}_l{low:.2f}"


def read_time(path):
    """Wall, user and system seconds from /usr/bin/time -f '%e %U %S'."""
    if not path.is_file():
        raise ValueError(f"missing run time {path}")
    # a failed command adds a line of its own ahead of the times
    fields = path.read_text().split()
    try:
        wall, user, system = (float(field) for field in fields[-3:])
    except ValueError:
        raise ValueError(f"unreadable run time in {path}") from None
    return wall, user + system


def find_log(folder, bench="readwrite"):
    logs = sorted((folder / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        raise ValueError(f"expected one run log under {folder}, found {len(logs)}")
    return logs[0]


def optional_figures(log, names):
    """Figures that a deck prints only when their event was found."""
    figures = {}
    for name in names:
        try:
            figures.update(ngspice_log.read_figures(log, (name,)))
        except ValueError as error:
            if "lacks" not in str(error):
                raise
    return figures


def read_run(folder, name):
    """The figures and run time of one phase run; a run that did not finish raises ValueError."""
    log = find_log(folder / name)
    figures = ngspice_log.read_figures(log, REQUIRED)
    figures.update(optional_figures(log, EVENTS))
    figures["wall_s"], figures["cpu_s"] = read_time(folder / f"{name}.time")
    return figures


def passed(figures):
    """readwrite passes with every bit checked and right, from cells that started decided."""
    if int(figures["checked"]) != CHECKED_BITS:
        raise ValueError(f"{figures['checked']:.0f} bits checked, not {CHECKED_BITS}")
    return int(figures["errors"]) == 0 and figures["start_split"] >= 0.8


def bisect(probe, low, high, resolution):
    """The shortest passing phase between low (taken to fail) and high (taken to pass).

    probe(phase) returns True for a pass. Returns the shortest phase seen to pass and the longest seen to
    fail, or None for the latter when even low passed."""
    tested_low = False
    while high - low > resolution * 1.001:
        middle = round((low + high) / 2 / resolution * 2) * resolution / 2
        if probe(middle):
            high = middle
        else:
            low = middle
            tested_low = True
    if not tested_low and probe(low):
        return low, None
    return high, low


class PhaseRuns:
    """Runs readwrite variants at ss, one signoff process each, and keeps every result."""

    def __init__(self, folder, corner="ss"):
        self.folder = folder
        self.corner = corner
        self.results = {}
        self.lock = threading.Lock()

    def run(self, high, low):
        name = run_name(high, low)
        deck = self.folder / f"readwrite_{name}.sp"

        # rewrite the deck only when it changes, so that finished runs stay valid
        text = gen_benches.phase_variant(high * 1e-9, low * 1e-9)
        if not deck.is_file() or deck.read_text() != text:
            deck.write_text(text)

        # reuse a finished run that is newer than its deck
        try:
            log = find_log(self.folder / name)
            fresh = log.stat().st_mtime > deck.stat().st_mtime
            figures = read_run(self.folder, name) if fresh else None
        except ValueError:
            figures = None
        if figures is None:
            print(f"clock_phases: running {name} at {self.corner}", flush=True)
            command = ["/usr/bin/time", "-f", "%e %U %S", "-o", str(self.folder / f"{name}.time"),
                       "signoff", "sim", "signoff/sram16x16.toml", "readwrite",
                       "-D", f"readwrite_deck={deck.relative_to(ROOT)}", "--corner", self.corner,
                       "--out", str((self.folder / name).relative_to(ROOT)), "-j", "1"]
            with open(self.folder / f"{name}.out", "w") as output:
                subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
            figures = read_run(self.folder, name)
        else:
            print(f"clock_phases: reusing {name}", flush=True)
        result = passed(figures)
        print(f"clock_phases: {name} {'passes' if result else 'fails'} with {figures['errors']:.0f} errors",
              flush=True)
        with self.lock:
            self.results[(high, low)] = figures
        return result


def cell(figures, name, digits):
    return f"{figures[name]:.{digits}f}" if name in figures else "none"


def phase_table(results):
    rows = ["| high (ns) | low (ns) | errors | write time (ns) | write margin (ns) | SAE margin (ns) | "
            "Q margin (ns) | precharge deficit (mV) | bitline history (mV) | timepoints | wall (min) | CPU (min) |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (high, low), figures in sorted(results.items(), key=lambda item: (item[0][1], item[0][0])):
        rows.append(f"| {high:.2f} | {low:.2f} | {figures['errors']:.0f} | {cell(figures, 'write_time_ns', 2)} | "
                    f"{cell(figures, 'write_margin_ns', 2)} | {cell(figures, 'sae_margin_ns', 2)} | "
                    f"{cell(figures, 'q_margin_ns', 2)} | {cell(figures, 'precharge_deficit_mv', 1)} | "
                    f"{cell(figures, 'bl_split_at_wlen_mv', 3)} | "
                    f"{figures['timepoints']:.0f} | {figures['wall_s'] / 60:.1f} | {figures['cpu_s'] / 60:.1f} |")
    return "\n".join(rows)


def limit_line(phase, shortest, longest_failing):
    if longest_failing is None:
        return f"{phase} phase: passes down to {shortest:.2f} ns, the lower bound, so no limit was found"
    return f"{phase} phase: shortest passing {shortest:.2f} ns, longest failing {longest_failing:.2f} ns"


def phases(arguments):
    folder = ROOT / arguments.folder
    folder.mkdir(parents=True, exist_ok=True)
    runs = PhaseRuns(folder)
    limits = {}
    failures = []

    # the nominal cycle must pass before either phase is shortened
    try:
        nominal = runs.run(NOMINAL_PHASE, NOMINAL_PHASE)
    except ValueError as error:
        sys.exit(f"clock_phases: FAIL, nominal run: {error}")
    if not nominal:
        print(phase_table(runs.results))
        sys.exit("clock_phases: FAIL, readwrite fails at the nominal phases")

    # bisect the high and the low phase side by side, the other phase held at its nominal 10 ns
    def search(phase):
        try:
            if phase == "high":
                probe = lambda value: runs.run(value, NOMINAL_PHASE)  # noqa: E731
            else:
                probe = lambda value: runs.run(NOMINAL_PHASE, value)  # noqa: E731
            limits[phase] = bisect(probe, arguments.lowest, NOMINAL_PHASE, arguments.resolution)
        except Exception as error:
            failures.append(f"{phase} phase: {error}")

    threads = [threading.Thread(target=search, args=(phase,)) for phase in arguments.phase]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    print(phase_table(runs.results))
    for phase in arguments.phase:
        if phase in limits:
            print(limit_line(phase, *limits[phase]))
    missing = [phase for phase in arguments.phase if phase not in limits and not failures]
    if failures or missing:
        sys.exit("clock_phases: FAIL, " + "; ".join(failures + [f"{phase} phase: no limit" for phase in missing]))


def slow_clock_table(log):
    """Largest drift within a phase and largest distance from a rail at a phase end, node by node."""
    text = log.read_text(errors="replace")
    nodes = sorted({line.split()[0][len("drift_"):-len("_mv")] for line in text.splitlines()
                    if line.startswith("drift_") and line.split()[0].endswith("_mv")})
    if not nodes:
        raise ValueError(f"{log} has no drift figures")
    names = [f"{kind}_{node}_mv" for node in nodes for kind in ("drift", "rail")]
    figures = ngspice_log.read_figures(log, names + list(REQUIRED))
    rows = ["| node | drift in a phase (mV) | distance from a rail at a phase end (mV) |", "|---|---|---|"]
    for node in nodes:
        rows.append(f"| {node} | {figures[f'drift_{node}_mv']:.2f} | {figures[f'rail_{node}_mv']:.2f} |")
    return figures, "\n".join(rows)


def slow_clock(arguments):
    folder = ROOT / arguments.folder
    figures, table = slow_clock_table(find_log(folder))
    wall, cpu = read_time(folder.parent / f"{folder.name}.time")
    print(table)
    print(f"errors {figures['errors']:.0f} of {figures['checked']:.0f} bits, {figures['timepoints']:.0f} timepoints, "
          f"wall {wall / 60:.1f} min, CPU {cpu / 60:.1f} min")
    if int(figures["errors"]) or figures["start_split"] < 0.8:
        sys.exit("clock_phases: FAIL, the slow clock read back wrong")


def power(arguments):
    rows = ["| clock | supply current (uA) | errors | timepoints | wall (min) | CPU (min) |", "|---|---|---|---|---|---|"]
    # the 50 MHz deck runs under the readwrite bench, whose deck is a variable
    for label, path, bench in (("20 MHz", arguments.power_20mhz, "power"),
                               ("50 MHz", arguments.power_50mhz, "readwrite")):
        folder = ROOT / path
        log = find_log(folder, bench)
        figures = ngspice_log.read_figures(log, ("i_avg_ua",) + REQUIRED)
        wall, cpu = read_time(folder.parent / f"{folder.name}.time")
        rows.append(f"| {label} | {figures['i_avg_ua']:.1f} | {figures['errors']:.0f} | {figures['timepoints']:.0f} | "
                    f"{wall / 60:.1f} | {cpu / 60:.1f} |")
    print("\n".join(rows))


def main():
    parser = argparse.ArgumentParser(description="clock limits of sram16x16 from whole-macro runs")
    commands = parser.add_subparsers(dest="command", required=True)
    search = commands.add_parser("phases", help="bisect the shortest high and low phase at ss")
    search.add_argument("folder")
    search.add_argument("--phase", nargs="+", choices=("high", "low"), default=["high", "low"])
    search.add_argument("--lowest", type=float, default=2.0, help="lower bound in ns, taken to fail")
    search.add_argument("--resolution", type=float, default=0.25, help="in ns")
    slow = commands.add_parser("slow-clock", help="table of the slow-clock run")
    slow.add_argument("folder")
    current = commands.add_parser("power", help="supply current at 20 and 50 MHz")
    current.add_argument("power_20mhz")
    current.add_argument("power_50mhz")
    arguments = parser.parse_args()

    try:
        if arguments.command == "phases":
            phases(arguments)
        elif arguments.command == "slow-clock":
            slow_clock(arguments)
        else:
            power(arguments)
    except ValueError as error:
        sys.exit(f"clock_phases: FAIL, {error}")


if __name__ == "__main__":
    main()
