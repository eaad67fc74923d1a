"""Bit-cell margin figures from a bench run"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from sram16x16 import margins

FORCE_TOLERANCE = 1e-3


def load_columns(folder, name, columns):
    path = Path(folder) / name
    if not path.is_file():
        raise margins.MarginError(f"{path}: no such file, so the deck wrote no sweep")

    # header line of vector names, then numbers
    with path.open() as handle:
        header = handle.readline().split()
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise margins.MarginError(f"{path}: unreadable line ({error})") from None
    if len(header) != columns or table.shape[1] != columns:
        raise margins.MarginError(
            f"{path}: {table.shape[1]} columns under header {header}, {columns} expected")

    print(f"read {path.name}: {table.shape[0]} points of {' '.join(header[1:])}")
    return table.T


def check_forced(name, scale, node):
    # A misspelt inner node is created silently as a new net, and a failed sweep
    # leaves the previous plot current, so the forced node must follow its source.
    scale = np.asarray(scale)
    if np.max(np.abs(node - scale)) > FORCE_TOLERANCE:
        raise margins.MarginError(f"{name}: the forced node does not follow its source")

    # whole supply range swept
    supply = os.environ.get("SIGNOFF_VDD")
    if supply is not None:
        low, high = sorted((scale[0], scale[-1]))
        if low > FORCE_TOLERANCE or high < float(supply) - FORCE_TOLERANCE:
            raise margins.MarginError(
                f"{name}: sweep from {low:.4f} V to {high:.4f} V, not 0 to {supply} V")


def butterfly(folder):
    scale, q_forced, qb_out = load_columns(folder, "butterfly_q.txt", 3)
    check_forced("butterfly with Q forced", scale, q_forced)
    scale, qb_forced, q_out = load_columns(folder, "butterfly_qb.txt", 3)
    check_forced("butterfly with QB forced", scale, qb_forced)

    upper_left, lower_right = margins.lobe_squares(q_forced, qb_out, qb_forced, q_out)
    print(f"lobe squares: {1e3 * upper_left:.1f} mV with Q low, "
          f"{1e3 * lower_right:.1f} mV with Q high")
    print(f"rsnm_mv = {1e3 * min(upper_left, lower_right):.2f}")


def write_trip(folder):
    scale, v_bl, v_q, v_qb = load_columns(folder, "write_trip.txt", 4)
    check_forced("write trip", scale, v_bl)
    print(f"wtv_mv = {1e3 * margins.write_trip_voltage(v_bl, v_q, v_qb):.2f}")


def ncurve(folder):
    scale, v_read, i_read, qb_read = load_columns(folder, "ncurve_read.txt", 4)
    check_forced("read N-curve", scale, v_read)
    scale, v_write, i_write, qb_write = load_columns(folder, "ncurve_write.txt", 4)
    check_forced("write N-curve", scale, v_write)

    icrit_read = margins.read_critical_current(v_read, i_read, qb_read)
    icrit_write = margins.write_critical_current(v_write, i_write, qb_write)
    print(f"icrit_read_ua = {1e6 * icrit_read:.4f}")
    print(f"icrit_write_ua = {1e6 * icrit_write:.4f}")


BENCHES = {"butterfly": butterfly, "write_trip": write_trip, "ncurve": ncurve}


def main(argv=None):
    parser = argparse.ArgumentParser(description="bit-cell margin figures of one run")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")

    try:
        BENCHES[arguments.bench](arguments.folder)
    except margins.MarginError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
