# Supply current by block

import argparse
import os
import sys

from sram16x16.spicesession import SimulationError, leaf_netlist, run_batch
from sram16x16.spicesession import figures as read_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAVES = ("bitcell", "precharge", "wdrv", "sa", "trim", "doutlat", "predec", "rowdrv", "timing")
COLUMNS = 16
CORNER = {"process": "tt", "vdd": 1.2, "temp": 25}
DECKS = ("periphery", "column")

# block, deck, figure, copies in the macro, budget (uA)
BLOCKS = (
    ("bitline precharge rails", "column", "i_rails_ua", COLUMNS, 8.5),
    ("ctrl", "periphery", "i_ctrl_ua", 1, 4.5),
    ("row decoder and word lines", "periphery", "i_rowdec_ua", 1, 2.1),
    ("write drivers and D latches", "column", "i_wdrv_ua", COLUMNS, 2.0),
    ("sense amplifiers", "column", "i_sa_ua", COLUMNS, 8.0),
    ("trim", "column", "i_trim_ua", COLUMNS, 0.3),
    ("output latches", "column", "i_doutlat_ua", COLUMNS, 1.5),
    ("timing", "periphery", "i_timing_ua", 1, 2.5),
    ("array", "column", "i_array_ua", COLUMNS, 0.1),
)


class SplitError(RuntimeError):
    pass


def parse_figures(text, names):
    """The figures printed as 'name = value'; every one in names must be there and numeric."""
    try:
        return read_figures(text, names)
    except SimulationError as error:
        raise SplitError(str(error)) from None


def split(figures):
    """Rows of (block, current in the macro, budget); a supply that delivers no current is an error."""
    rows = []
    for block, deck, name, copies, budget in BLOCKS:
        current = figures[deck][name]
        if current <= 0:
            raise SplitError(f"{block}: {name} = {current}, a supply current must be positive")
        rows.append((block, current * copies, budget))
    return rows


def table(rows, total=None):
    lines = [f"{'block':30s} {'current (uA)':>12s} {'budget (uA)':>12s}"]
    for block, current, budget in rows:
        mark = "" if current <= budget else "  over"
        lines.append(f"{block:30s} {current:12.2f} {budget:12.2f}{mark}")
    blocks_sum = sum(current for _, current, _ in rows)
    budget_sum = sum(budget for _, _, budget in rows)
    lines.append(f"{'sum of the blocks':30s} {blocks_sum:12.2f} {budget_sum:12.2f}")
    if total is None:
        lines.append("power bench total: not given (run `make power-total` first)")
    else:
        lines.append(f"{'power bench total':30s} {total:12.2f} {30.0:12.2f}  (limit)")
    return "\n".join(lines)


def deck_text(deck, corner):
    """The deck with the kit's models at the corner and the leaf netlists in front of its body."""
    with open(deck) as handle:
        title, *body = handle.read().split("\n")
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    header = [
        title,
        f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner['process']}",
        f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ".option reltol=1e-4",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for cell in LEAVES:
        path = leaf_netlist(os.path.join(ROOT, "build"), cell)
        if not os.path.exists(path):
            raise SplitError(f"missing leaf netlist {path} (make macro)")
        header.append(f".include {path}")
    return "\n".join(header + [line.replace("$ROOT", ROOT) for line in body])


def run_deck(name, folder, corner=CORNER):
    deck = os.path.join(ROOT, "benches", "power_split", f"{name}.sp")
    folder = os.path.abspath(os.path.join(folder, name))
    print(f"power split: running {name} at {corner['process']}, {corner['vdd']} V, {corner['temp']} C", flush=True)
    try:
        log = run_batch(folder, "run", deck_text(deck, corner) + "\n")
    except SimulationError as error:
        raise SplitError(str(error)) from None
    names = [figure for _, deck_name, figure, _, _ in BLOCKS if deck_name == name]
    return parse_figures(log, names)


def power_total(path):
    if not os.path.exists(path):
        raise SplitError(f"no power bench log at {path}")
    with open(path) as handle:
        return parse_figures(handle.read(), ["i_avg_ua"])["i_avg_ua"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply current of each block at tt, 1.2 V, 20 MHz.")
    parser.add_argument("--out", default="build/power_split")
    parser.add_argument("--power-log", help="run.log of the power bench, printed beside the sum")
    arguments = parser.parse_args(argv)
    try:
        total = power_total(arguments.power_log) if arguments.power_log else None
        figures = {name: run_deck(name, arguments.out) for name in DECKS}
        print(table(split(figures), total))
    except SplitError as error:
        print(f"power split failed: {error}", file=sys.stderr)
        return 1
    print("Schematic, estimated wire loads; not a sign-off.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
