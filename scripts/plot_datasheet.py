#!/usr/bin/env python3
"""Draw the datasheet's plots from the run folders of signoff sim and make sense-steps."""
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
    axes.set_title("Trim steps, extracted sa and trim", fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


WAVE_NODES = ("v(CLK)", "v(xdut.WL0)", "v(xdut.WL1)", "v(xdut.WL3)", "v(xdut.BL0)", "v(xdut.BLB0)", "v(xdut.SAE)",
              "v(Q0)")


def readwrite_wave(path, output):
    """A write and two reads of bit 0 from the wave file that the readwrite deck writes."""
    if not path.is_file():
        sys.exit(f"missing run data: {path} (run make readwrite first)")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(WAVE_NODES):
        sys.exit(f"expected {len(WAVE_NODES)} signals in {path}")
    time = data[:, 0] * 1e9
    columns = {name: data[:, 2 * k + 1] for k, name in enumerate(WAVE_NODES)}

    # cycles 4 (write row 3), 5 (read row 0) and 6 (read row 1), 20 ns a cycle
    window = (time > 78) & (time < 142)
    figure, axes = plt.subplots(4, 1, figsize=(6.4, 5.6), dpi=100, sharex=True)
    axes[0].plot(time[window], columns["v(CLK)"][window], lw=1, label="CLK")
    axes[0].plot(time[window], columns["v(xdut.SAE)"][window], lw=1, label="SAE")
    axes[1].plot(time[window], columns["v(xdut.WL0)"][window], lw=1, label="WL0")
    axes[1].plot(time[window], columns["v(xdut.WL1)"][window], lw=1, label="WL1")
    axes[1].plot(time[window], columns["v(xdut.WL3)"][window], lw=1, label="WL3")
    axes[2].plot(time[window], columns["v(xdut.BL0)"][window], lw=1, label="BL0")
    axes[2].plot(time[window], columns["v(xdut.BLB0)"][window], lw=1, label="BLB0")
    axes[3].plot(time[window], columns["v(Q0)"][window], lw=1, label="Q0")
    for axis in axes:
        axis.set_ylabel("V")
        axis.legend(fontsize=7, loc="upper right")
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title("Write of row 3, reads of rows 0 and 1, tt, 0.9 V, 50 MHz, drawn cells extracted", fontsize=9)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")


PLOTS = {
    "butterfly": lambda root: butterfly(root / "build/margins/corners/spec/butterfly", root / "doc/img/butterfly.png"),
    "trim": lambda root: trim_steps(root / "build/sense", root / "doc/img/trim_steps.png"),
    "readwrite": lambda root: readwrite_wave(root / "build/readwrite/spec/readwrite/tt_vdd_0.9/readwrite_wave.txt",
                                             root / "doc/img/readwrite.png"),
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
