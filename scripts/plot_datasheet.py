#!/usr/bin/env python3
"""Draw the datasheet's plots from the run folders of signoff sim."""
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


def main():
    root = Path(__file__).resolve().parent.parent
    butterfly(root / "build/margins/corners/spec/butterfly", root / "doc/img/butterfly.png")


if __name__ == "__main__":
    main()
