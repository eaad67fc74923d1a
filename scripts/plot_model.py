#!/usr/bin/env python3
# Datasheet plots of the margin and offset models

import argparse
import glob
import io
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image, PngImagePlugin

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sram16x16 import cellmodel, offsetmodel

CORNERS = ("tt", "ss", "ff", "sf", "fs")
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}


def save(figure, output):
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=80)

    # Quantize to a small palette to keep the datasheet's images small
    image = Image.open(buffer).convert("RGB").quantize(colors=128)
    image.save(output, optimize=True, pnginfo=note())
    print(f"wrote {output} ({os.path.getsize(output) / 1e3:.1f} kB)")


def note():
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "scripts/plot_model.py")
    return info


def ncurve(sensitivities, runs, output):
    models = {model: cellmodel.load_curves(sensitivities, model) for model in ("all", "vt")}
    measured = {}
    for path in runs:
        measured.update(cellmodel.run_ratios(path))
    print(f"model curves of {', '.join(models['all'])}, {len(measured)} transistor points")

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, condition in zip(axes, cellmodel.CONDITIONS):
        for corner in CORNERS:
            if corner in models["all"]:
                curve = models["all"][corner]
                axis.plot(curve["vdd"], curve[condition], color=COLOURS[corner], linewidth=1, label=corner)
                curve = models["vt"][corner]
                axis.plot(curve["vdd"], curve[condition], color=COLOURS[corner], linewidth=0.6, linestyle=":")
            points = sorted((vdd, value) for (name, vdd, kind), value in measured.items()
                            if name == corner and kind == condition)
            if points:
                axis.plot(*zip(*points), "o", color=COLOURS[corner], markersize=4, markerfacecolor="none")
        axis.axhline(cellmodel.TARGET, color="grey", linestyle="--", linewidth=0.8)
        axis.set_title(f"{condition} N-curve")
        axis.set_xlabel("VDD (V)")
        axis.set_xlim(0.6, 1.35)
        axis.grid(alpha=0.3)
    axes[0].set_ylim(0, None)
    axes[0].set_ylabel("mu/sigma of I_crit")
    axes[0].legend(fontsize=7, title="model all (dotted: vt only),\no: 50 transistor samples", title_fontsize=7)
    figure.tight_layout()
    save(figure, output)


def offset(folder, values, output):
    paths = sorted(glob.glob(os.path.join(folder, "dies_*.npz")))
    if not paths:
        raise SystemExit(f"no dies_CORNER.npz in {folder} (make model-yield)")
    raw_samples = offsetmodel.sample_values(values, offsetmodel.RAW_FIGURE) if values else {}
    trimmed_samples = offsetmodel.sample_values(values, offsetmodel.TRIMMED_FIGURE) if values else {}

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4))
    for path in paths:
        corner = os.path.basename(path)[5:-4]
        dies = np.load(path)
        for axis, name in zip(axes, ("raw", "trimmed")):
            magnitudes = np.abs(dies[name][np.isfinite(dies[name])])
            axis.hist(magnitudes, bins=60, density=True, histtype="step", color=COLOURS.get(corner, "grey"),
                      label=f"{corner} model")
        print(f"{corner}: {dies['raw'].shape[0]} dies")

    # Transistor samples as ticks along the bottom
    for axis, samples in zip(axes, (raw_samples, trimmed_samples)):
        for corner, values_mv in samples.items():
            axis.plot(values_mv, np.zeros(len(values_mv)), "|", color=COLOURS.get(corner, "grey"),
                      markersize=14, label=f"{corner} samples")
    axes[0].set_title("untrimmed |offset|")
    axes[1].set_title("trimmed |offset|")
    axes[1].axvline(offsetmodel.LIMIT_MV, color="grey", linestyle="--", linewidth=0.8)
    axes[1].set_xlim(0, offsetmodel.LIMIT_MV + 1)
    for axis in axes:
        axis.set_xlabel("mV")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("density")
    axes[0].legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    save(figure, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots of the margin and offset models")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("ncurve", help="N-curve mu/sigma against supply")
    one.add_argument("output")
    one.add_argument("--model", nargs="+", required=True, help="sens_CORNER.csv of the cell model")
    one.add_argument("--runs", nargs="*", default=[], help="values.csv of transistor runs")
    two = commands.add_parser("offset", help="raw and trimmed offset histograms")
    two.add_argument("output")
    two.add_argument("--dies", default="build/model/yield", help="folder of dies_CORNER.npz")
    two.add_argument("--values", help="values.csv of a trim run, drawn over the model")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "ncurve":
            ncurve(arguments.model, arguments.runs, arguments.output)
        else:
            offset(arguments.dies, arguments.values, arguments.output)
    except (cellmodel.ModelError, offsetmodel.YieldError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
