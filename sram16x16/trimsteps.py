# Trim step and range at every code

import argparse
import csv
import os
import sys
import tomllib

from sram16x16.column import ColumnTester
from sram16x16.offset import find_offset
from sram16x16.spicesession import leaf_netlist, write_spiceinit
from sram16x16.trim import rails

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "sram16x16.limits.toml")
CELLS = ("sa", "trim", "doutlat")
WINDOW = 0.080
ITERATIONS = 10


def corner_table():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner for corner in limits["corner"]}


def sweep(name, output, netlists=None):
    corner = corner_table()[name]
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    folder = os.path.abspath(os.path.join(os.path.dirname(output), name))
    os.makedirs(folder, exist_ok=True)

    # Own ngspice start-up file with the kit's compiled models
    write_spiceinit(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)

    # Typical device models at the corner, no mismatch
    header = "\n".join([
        f".lib {kit}/models/cornerMOSlv.lib mos_{corner['process']}",
        ".option reltol=1e-4",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ])
    if not netlists:
        netlists = [leaf_netlist(os.path.join(ROOT, "build"), cell) for cell in CELLS]
    includes = "\n".join(f".include {os.path.abspath(path)}" for path in netlists)
    tester = ColumnTester(folder, header, includes, corner["vdd"], environment=environment)

    rows = []
    try:
        for code in range(16):
            def read(split):
                tester.set_rails(*rails(tester.vdd, split))
                tester.set_trim(code)
                return tester.read() & 1
            offset = find_offset(read, -WINDOW, WINDOW, ITERATIONS)
            rows.append((code, offset * 1e3))
            print(f"steps {name}: code {code:2d} offset {offset * 1e3:+7.2f} mV", flush=True)
    finally:
        tester.close()

    with open(output, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "offset_mv"])
        for code, offset in rows:
            writer.writerow([code, f"{offset:.3f}"])


def read_sweep(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if [int(row["code"]) for row in rows] != list(range(16)):
        raise ValueError(f"{path} does not hold codes 0 to 15")
    return [float(row["offset_mv"]) for row in rows]


def summary(offsets):
    steps = [offsets[code] - offsets[code + 1] for code in range(15)]
    lsb = (offsets[0] - offsets[15]) / 15
    return {
        "lsb": lsb,
        "smallest": min(steps),
        "largest": max(steps),
        "carry_lsb": steps[7] / lsb - 1,
        "gap": max(abs(step) for step in steps),
        "low": offsets[15],
        "high": offsets[0],
        "middle": (offsets[7] + offsets[8]) / 2,
    }


def table(paths, output):
    corners = corner_table()
    lines = [
        "# Trim step and range",
        "",
        "The sa and trim as extracted from their layouts and the doutlat schematic, corner models without mismatch,",
        "from `make sense-steps`.",
        "The offset is the BL minus BLB split at which Q turns to 1, found to 0.16 mV at each code.",
        "",
        "| corner | VDD (V) | T (C) | LSB (mV) | smallest step (mV) | largest step (mV) "
        "| carry error 7 to 8 (LSB) | largest gap (mV) | code 15 (mV) | code 0 (mV) | middle (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    sizes = []
    for path in paths:
        name = os.path.basename(path).split("_", 1)[1].rsplit(".", 1)[0]
        figures = summary(read_sweep(path))
        sizes.append(figures["lsb"])
        corner = corners[name]
        lines.append(
            f"| {name} | {corner['vdd']} | {corner['temp']} | {figures['lsb']:.2f} | {figures['smallest']:.2f} "
            f"| {figures['largest']:.2f} | {figures['carry_lsb']:+.2f} | {figures['gap']:.2f} "
            f"| {figures['low']:+.1f} | {figures['high']:+.1f} | {figures['middle']:+.2f} |")
    lines += ["", f"Spread of the LSB over the corners: {max(sizes) / min(sizes):.2f} times.", ""]
    with open(output, "w") as handle:
        handle.write("\n".join(lines))
    print("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim step and range")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("sweep")
    one.add_argument("corner")
    one.add_argument("output")
    one.add_argument("netlists", nargs="*",
                     help="cell netlists, by default sa, trim and doutlat from the build, drawn cells as extracted")
    many = commands.add_parser("table")
    many.add_argument("output")
    many.add_argument("sweeps", nargs="+")
    arguments = parser.parse_args(argv)
    if arguments.command == "sweep":
        sweep(arguments.corner, arguments.output, arguments.netlists)
    else:
        table(arguments.sweeps, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
