#!/usr/bin/env python3
"""Draw the datasheet's plots from the run folders of signoff sim and make sense-steps.

Needs matplotlib, which CI does not install: the plots are drawn by hand and committed.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("tt", "ss", "ff", "sf", "fs")


def read_columns(path):
    if not path.is_file():
        sys.exit(f"missing run data: {path}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 10:
        sys.exit(f"too little run data in {path}")
    return data


def butterfly(runs, output):
    """Both transfer curves of the read butterfly at every corner, 0.9 V."""
    figure, axes = plt.subplots(figsize=(4.2, 4.2), dpi=100)
    for corner in CORNERS:
        folder = runs / f"{corner}_vdd_0.9"
        q = read_columns(folder / "butterfly_q.txt")
        qb = read_columns(folder / "butterfly_qb.txt")
        line, = axes.plot(q[:, 1], q[:, 2], lw=1, label=corner)
        axes.plot(qb[:, 2], qb[:, 1], lw=1, color=line.get_color())
    axes.set_xlabel("V(Q) (V)")
    axes.set_ylabel("V(QB) (V)")
    axes.set_title("Read butterfly, 0.9 V, schematic")
    axes.set_aspect("equal")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def trim_steps(folder, output):
    """Offset against trim code at every corner, from make sense-steps."""
    figure, axes = plt.subplots(figsize=(4.8, 3.4), dpi=100)
    for corner in CORNERS:
        path = folder / f"steps_{corner}.csv"
        if not path.is_file():
            sys.exit(f"missing run data: {path}")
        data = np.loadtxt(path, delimiter=",", skiprows=1)
        if data.ndim != 2 or data.shape != (16, 2):
            sys.exit(f"expected 16 codes in {path}")
        axes.plot(data[:, 0], data[:, 1], marker=".", lw=1, label=corner)
    axes.axhline(0, color="0.6", lw=0.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel("offset (mV)")
    axes.set_title("Trim step and range, schematic, no mismatch")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


PLOTS = {
    "butterfly": lambda root: butterfly(root / "build/margins/corners/spec/butterfly", root / "doc/img/butterfly.png"),
    "trim": lambda root: trim_steps(root / "build/sense", root / "doc/img/trim_steps.png"),
}


def main():
    root = Path(__file__).resolve().parent.parent
    names = sys.argv[1:] or list(PLOTS)
    for name in names:
        if name not in PLOTS:
            sys.exit(f"unknown plot {name}; known: {', '.join(PLOTS)}")
        PLOTS[name](root)


if __name__ == "__main__":
    main()
