# Trimmed offset yield

import argparse
import csv
import math
import os
import random
import re
import sys
import tomllib

import numpy as np

from sram16x16.model import ModelError, raw_sigma
from sram16x16.trim import COLUMNS, CODES, TrimError, find_codes

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "sram16x16.limits.toml")

DIES = 10000
SEED = 1
LIMIT_MV = 4.0
RAW_FIGURE = "trim.offset_raw_mv"
TRIMMED_FIGURE = "trim.offset_trimmed_mv"

# Largest input-referred noise of benches/sa_noise.sp over ss and ff at 0.9 and 1.32 V (ff, doc/runs.rst)
READ_NOISE_MV = 0.17


class YieldError(ModelError):
    pass


def limits():
    with open(LIMITS, "rb") as handle:
        return tomllib.load(handle)


def corner_supplies():
    return {corner["name"]: float(corner["vdd"]) for corner in limits()["corner"]}


def row_names(figure):
    return {row["name"] for row in limits().get("spec", []) if row.get("figure") == figure}


# Inputs

def sample_values(path, figure):
    """Per-sample values of a figure by corner, in mV, from a signoff run's spec/values.csv."""
    names = row_names(figure)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise YieldError(f"{path}: {error.strerror}") from None
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise YieldError(f"{path}: no row, where and value columns")

    values = {}
    for number, row in enumerate(rows, start=2):
        if row["row"] not in names:
            continue
        match = re.fullmatch(r"(\w+) sample (\d+)", row["where"].strip())
        if not match:
            raise YieldError(f"{path}: line {number} names no corner and sample: {row['where']!r}")
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise YieldError(f"{path}: line {number} has no number: {row['value']!r}") from None
        if not math.isfinite(value) or value < 0:
            raise YieldError(f"{path}: line {number} is no offset magnitude: {value}")
        values.setdefault(match.group(1), []).append(value)
    if not values:
        raise YieldError(f"{path}: no samples of {figure}")
    return values


def step_table(path):
    """Offset in mV at each of the 16 codes, from build/sense/steps_CORNER.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise YieldError(f"{path}: {error.strerror}") from None
    try:
        codes = [int(row["code"]) for row in rows]
        offsets = [float(row["offset_mv"]) for row in rows]
    except (KeyError, TypeError, ValueError):
        raise YieldError(f"{path}: not a table of code and offset_mv") from None
    if codes != list(range(CODES)):
        raise YieldError(f"{path} does not hold codes 0 to {CODES - 1} in order")
    if not all(math.isfinite(value) for value in offsets):
        raise YieldError(f"{path}: NaN or infinite offset")
    if offsets[0] <= offsets[-1]:
        raise YieldError(f"{path}: the offset does not fall from code 0 to code {CODES - 1}")
    return offsets


# Synthetic tester of one die

class TableTester:
    """Q bit c is 1 when the split plus read noise exceeds column c's offset: the step table at its code
    plus the column's own mismatch offset. Offsets in volts."""

    def __init__(self, table, mismatch, noise, generator):
        self.table = [value * 1e-3 for value in table]
        self.mismatch = list(mismatch)
        self.noise = noise
        self.generator = generator
        self.split = 0.0
        self.trim = 0
        self.reads = 0

    def offset(self, column, code):
        return self.table[code] + self.mismatch[column]

    def set_rails(self, vpre_t, vpre_c):
        self.split = vpre_t - vpre_c

    def set_trim(self, trim):
        self.trim = trim

    def read(self):
        self.reads += 1
        q = 0
        for column in range(len(self.mismatch)):
            code = (self.trim >> (4 * column)) & 15
            if self.split + self.generator.gauss(0.0, self.noise) > self.offset(column, code):
                q |= 1 << column
        return q


# Dies

def trim_dies(table, sigma_mv, vdd, dies=DIES, noise_mv=READ_NOISE_MV, seed=SEED):
    """Raw and trimmed offsets in mV of every column of every die, and the count of dies stopped."""
    generator = random.Random(seed)
    raw = np.empty((dies, COLUMNS))
    trimmed = np.full((dies, COLUMNS), np.nan)
    stopped = 0
    middle = (table[CODES // 2 - 1] + table[CODES // 2]) / 2
    for die in range(dies):
        mismatch = [generator.gauss(0.0, sigma_mv * 1e-3) for _ in range(COLUMNS)]
        tester = TableTester(table, mismatch, noise_mv * 1e-3, generator)
        raw[die] = [1e3 * value + middle for value in mismatch]
        try:
            codes = find_codes(tester, vdd)
        except TrimError:
            stopped += 1
            continue
        trimmed[die] = [1e3 * tester.offset(column, codes[column]) for column in range(COLUMNS)]
        if (die + 1) % 2000 == 0:
            print(f"offset model: {die + 1} dies trimmed", flush=True)
    return raw, trimmed, stopped


def summary(trimmed, stopped, limit_mv=LIMIT_MV):
    dies = trimmed.shape[0]
    trimmed_dies = trimmed[~np.isnan(trimmed).any(axis=1)]
    if trimmed_dies.size == 0:
        raise YieldError("no die was trimmed")
    worst = np.max(np.abs(trimmed_dies), axis=1)
    return {
        "dies": dies,
        "stopped": stopped,
        "dies_above": int(np.count_nonzero(worst > limit_mv)),
        "share_above": (np.count_nonzero(worst > limit_mv) + stopped) / dies,
        "columns_above": int(np.count_nonzero(np.abs(trimmed_dies) > limit_mv)),
        "largest_mv": float(np.max(worst)),
    }


def corner_yield(corner, steps_path, magnitudes, vdd, dies=DIES, noise_mv=READ_NOISE_MV, seed=SEED, sigma=None):
    table = step_table(steps_path)
    sigma = sigma or raw_sigma(magnitudes)
    print(f"offset model {corner}: raw sigma {sigma:.2f} mV from {len(magnitudes) or 'no'} samples, "
          f"middle of the step table {(table[7] + table[8]) / 2:+.2f} mV, {dies} dies", flush=True)
    raw, trimmed, stopped = trim_dies(table, sigma, vdd, dies, noise_mv, seed)
    figures = summary(trimmed, stopped)
    figures.update(corner=corner, sigma_mv=sigma, samples=len(magnitudes))
    print(f"offset model {corner}: {figures['share_above']:.2%} of dies above {LIMIT_MV} mV or stopped "
          f"({figures['stopped']} stopped), largest residual {figures['largest_mv']:.2f} mV", flush=True)
    return figures, raw, trimmed


def run(values_path, steps_folder, output_folder, dies=DIES, noise_mv=READ_NOISE_MV, seed=SEED,
        sigma=None, corners=None):
    """Yield at each corner of the values file, or with a raw sigma given in mV at the corners given."""
    supplies = corner_supplies()
    if sigma is None:
        raw_samples = sample_values(values_path, RAW_FIGURE)
    else:
        raw_samples = {corner: [] for corner in corners}
    unknown = sorted(set(raw_samples) - set(supplies))
    if unknown:
        raise YieldError(f"unknown corners {', '.join(unknown)}")
    os.makedirs(output_folder, exist_ok=True)
    results = []

    # Clear dies of an earlier run, which may hold other corners
    for name in os.listdir(output_folder):
        if name.startswith("dies_") and name.endswith(".npz"):
            os.remove(os.path.join(output_folder, name))

    for corner in sorted(raw_samples, key=list(supplies).index):
        steps_path = os.path.join(steps_folder, f"steps_{corner}.csv")
        figures, raw, trimmed = corner_yield(corner, steps_path, raw_samples[corner], supplies[corner],
                                             dies, noise_mv, seed, sigma)
        np.savez_compressed(os.path.join(output_folder, f"dies_{corner}.npz"), raw=raw, trimmed=trimmed)
        results.append(figures)

    # Table
    lines = [
        "# Trimmed offset yield from the offset model",
        "",
        "Generated by `python3 -m sram16x16.offsetmodel` (`make model-yield`).",
        f"Raw offsets from {values_path or f'a sigma of {sigma} mV'}, step tables from {steps_folder}, "
        f"read noise {noise_mv} mV rms,",
        f"{dies} dies of {COLUMNS} columns at each corner, seed {seed}. A die fails with any column above",
        f"{LIMIT_MV} mV after the production trim, or when the trim stops.",
        "",
        "| corner | samples | raw sigma (mV) | dies stopped | dies above 4 mV | share failing | columns above 4 mV "
        "| largest residual (mV) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for figures in results:
        lines.append(
            f"| {figures['corner']} | {figures['samples'] or '-'} | {figures['sigma_mv']:.2f} | {figures['stopped']} "
            f"| {figures['dies_above']} | {figures['share_above']:.3%} | {figures['columns_above']} "
            f"| {figures['largest_mv']:.2f} |")
    lines.append("")
    with open(os.path.join(output_folder, "yield.md"), "w") as handle:
        handle.write("\n".join(lines))
    print("\n".join(lines))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="trimmed offset yield of the sense amplifiers")
    parser.add_argument("values", nargs="?", help="spec/values.csv of a signoff run of the trim bench")
    parser.add_argument("--sigma", type=float, help="raw offset sigma in mV, in place of a values file")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff", "sf", "fs"],
                        help="corners of a run with --sigma")
    parser.add_argument("--steps", default="build/sense", help="folder of steps_CORNER.csv (make sense-steps)")
    parser.add_argument("--out", default="build/model/yield")
    parser.add_argument("--dies", type=int, default=DIES)
    parser.add_argument("--noise", type=float, default=READ_NOISE_MV, help="read noise in mV rms")
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args(argv)
    if arguments.dies < 1:
        parser.error("--dies must be at least 1")
    if (arguments.values is None) == (arguments.sigma is None):
        parser.error("give either a values file or --sigma")
    if arguments.sigma is not None and not 0 < arguments.sigma < 100:
        parser.error("--sigma must lie between 0 and 100 mV")
    try:
        run(arguments.values, arguments.steps, arguments.out, arguments.dies, arguments.noise, arguments.seed,
            arguments.sigma, arguments.corners)
    except YieldError as error:
        print(f"offset model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
