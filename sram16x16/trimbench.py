# Trim bench for one sense column

import argparse
import os
import sys
import time

from sram16x16.column import ColumnTester
from sram16x16.offset import OffsetError, find_offset
from sram16x16.spicesession import SimulationError
from sram16x16.trim import TrimError, find_codes, rails

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TRIM_SPLIT = 0.004
RAW_WINDOW = 0.060
SAG_SUPPLIES = (0.9, 1.2, 1.32)


def progress(text):
    print(f"trim: {text}", flush=True)


def netlist_lines(netlist):
    """Include the listed cells, and the output latch from the build when it is not listed."""
    lines = [f".include {netlist}"]
    with open(netlist) as handle:
        listed = handle.read().lower()
    if ".subckt doutlat " not in listed:
        latch = os.path.join(ROOT, "build", "xschem", "doutlat.spice")
        if not os.path.exists(latch):
            raise SimulationError(f"missing {latch}: run make leaves")
        lines.append(f".include {latch}")
    return "\n".join(lines)


class CachedTester:
    """Tester that keeps each read, so the offset searches reuse the trim reads."""

    def __init__(self, tester):
        self.tester = tester
        self.vdd = tester.vdd
        self.column = tester.column
        self.known = {}
        self.split = 0.0
        self.trim = 0

    def set_rails(self, vpre_t, vpre_c):
        self.split = round(vpre_t - vpre_c, 7)
        self.tester.set_rails(vpre_t, vpre_c)

    def set_trim(self, trim):
        self.trim = trim
        self.tester.set_trim(trim)

    def read(self):
        key = (self.split, (self.trim >> (4 * self.column)) & 15)
        if key not in self.known:
            self.known[key] = self.tester.read()
        return self.known[key]

    def set_supply(self, vdd):
        self.tester.set_supply(vdd)
        self.vdd = vdd
        self.known.clear()


def reader(tester, code):
    def read(split):
        tester.set_rails(*rails(tester.vdd, split))
        tester.set_trim(code << (4 * tester.column))
        return (tester.read() >> tester.column) & 1
    return read


def window(read, edge, outer):
    """Search window from the reads at zero and at the trim split."""
    if read(0.0):
        return (-edge, 0.0) if not read(-edge) else (-outer, -edge)
    return (0.0, edge) if read(edge) else (edge, outer)


def measure(tester, sag=False):
    tester = CachedTester(tester)
    codes = find_codes(tester, tester.vdd, split=TRIM_SPLIT, columns=[tester.column], log=progress)
    code = codes[tester.column]

    # Fine search at the found code, then at the two middle codes
    read = reader(tester, code)
    trimmed = find_offset(read, *window(read, TRIM_SPLIT, RAW_WINDOW), 7)
    progress(f"code {code} leaves {trimmed * 1e3:+.3f} mV")
    middle = []
    for other in (7, 8):
        read = reader(tester, other)
        middle.append(find_offset(read, *window(read, TRIM_SPLIT, RAW_WINDOW), 6))
    raw = sum(middle) / 2
    progress(f"codes 7 and 8 at {middle[0] * 1e3:+.2f} and {middle[1] * 1e3:+.2f} mV")
    results = {"offset_raw_mv": abs(raw) * 1e3, "offset_trimmed_mv": abs(trimmed) * 1e3}

    # Same code across the supply range
    if sag:
        for supply in SAG_SUPPLIES:
            tester.set_supply(supply)
            offset = find_offset(reader(tester, code), -RAW_WINDOW, RAW_WINDOW, 10)
            name = f"offset_sag_{int(round(supply * 100))}_mv"
            results[name] = offset * 1e3
            progress(f"code {code} at {supply} V leaves {offset * 1e3:+.3f} mV")
    return code, results


def main(argv=None):
    parser = argparse.ArgumentParser(description="sense amplifier trim bench")
    parser.add_argument("--sag", action="store_true", help="also hold the code across 0.9 to 1.32 V")
    arguments = parser.parse_args(argv)

    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = f".include {os.environ['SIGNOFF_HEADER']}"
    start = time.time()
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')} sample {os.environ.get('SIGNOFF_SEED', '?')} at {vdd} V")

    tester = None
    try:
        tester = ColumnTester(folder, header, netlist_lines(os.environ["SIGNOFF_NETLIST"]), vdd)
        code, results = measure(tester, sag=arguments.sag)
    except (TrimError, OffsetError, SimulationError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    finally:
        if tester:
            tester.close()

    progress(f"code {code}, {tester.reads} reads, {tester.undecided} undecided, {time.time() - start:.1f} s")
    for name, value in results.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
