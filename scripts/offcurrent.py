#!/usr/bin/env python3
"""Off-current sweep of single sg13_lv devices against W and L."""
import os
import subprocess
import sys
from pathlib import Path

WIDTHS = ["0.15u", "0.3u", "0.6u", "1.2u"]
LENGTHS = ["0.13u", "0.18u", "0.25u", "0.5u", "1u"]


def deck(corner, temp, vdd):
    models = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    lines = [
        "off-current sweep",
        f".lib {models} mos_{corner}",
        f".temp {temp}",
        ".param w=0.15u l=0.13u",
        f"vd d 0 {vdd}",
        "xn d 0 0 0 sg13_lv_nmos w={w} l={l}",
        f"vs s 0 {vdd}",
        "xp 0 s s s sg13_lv_pmos w={w} l={l}",
        ".control",
        "set num_threads=1",
    ]
    for length in LENGTHS:
        for width in WIDTHS:
            lines += [
                f"alterparam w={width}",
                f"alterparam l={length}",
                "reset",
                "op",
                "let in_na = -1e9*i(vd)",
                "let ip_na = -1e9*i(vs)",
                f'echo "ioff {length} {width}" $&in_na $&ip_na',
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    corner, temp, vdd = "ff", 85, 1.32
    folder = Path("build/offcurrent")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "offcurrent.sp").write_text(deck(corner, temp, vdd))
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(init.read_text())
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "offcurrent.sp"], cwd=folder, env=env,
                         capture_output=True, text=True, timeout=300)
    rows = [line.split() for line in run.stdout.splitlines() if line.startswith("ioff ")]
    if run.returncode or len(rows) != len(WIDTHS) * len(LENGTHS):
        sys.exit(f"off-current sweep failed: {len(rows)} rows, exit {run.returncode}\n{run.stderr[-2000:]}")

    # print the table
    print(f"Off current at {corner}, {temp} C, |VDS| = {vdd} V, VGS = 0 (schematic devices, ngspice op)")
    print(f"{'L':>6} {'W':>6} {'NMOS nA':>9} {'PMOS nA':>9}")
    for _, length, width, i_n, i_p in rows:
        print(f"{length:>6} {width:>6} {float(i_n):9.3f} {float(i_p):9.3f}")


if __name__ == "__main__":
    main()
