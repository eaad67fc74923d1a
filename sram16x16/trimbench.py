# Trim bench for one sense column

import argparse
import os
import sys
import time

from sram16x16.column import ColumnTester
from sram16x16.offset import OffsetError, find_offset
from sram16x16.spicesession import SimulationError
from sram16x16.trim import TrimError, find_codes, rails

TRIM_SPLIT = 0.004
RAW_WINDOW = 0.060


def progress(text):
    print(f"trim: {text}", flush=True)


ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


class SetupError(RuntimeError):
    pass


def signoff_environment(environment):
    """The bench's settings from signoff, with a clear error when it runs outside signoff."""
    missing = [name for name in ENVIRONMENT if not environment.get(name)]
    if missing:
        raise SetupError(
            "missing environment " + ", ".join(missing) + ": the bench runs under signoff, "
            "for example signoff sim signoff/sram16x16.toml trim --corner tt")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise SetupError(f"SIGNOFF_VDD = {environment['SIGNOFF_VDD']!r} is not a number") from None
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(environment[name]):
            raise SetupError(f"{name} names {environment[name]}, which does not exist")
    return {
        "folder": environment["SIGNOFF_DIR"],
        "vdd": vdd,
        "header": f".include {environment['SIGNOFF_HEADER']}",
        "netlists": f".include {environment['SIGNOFF_NETLIST']}",
        "corner": environment.get("SIGNOFF_CORNER", "?"),
        "seed": environment.get("SIGNOFF_SEED", "?"),
    }


def bench_setup(name):
    """signoff's settings, or None after a clear message when the bench runs outside signoff."""
    try:
        return signoff_environment(os.environ)
    except SetupError as error:
        print(f"{name} bench: {error}", file=sys.stderr, flush=True)
        return None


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


def measure(tester):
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

    return code, results


def run_bench(name, description, measure, argv=None):
    """Shared body of the trim benches: signoff's settings, one column tester, the figures."""
    parser = argparse.ArgumentParser(description=description)
    parser.parse_args(argv)

    setup = bench_setup(name)
    if setup is None:
        return 2
    start = time.time()
    print(f"{name}: corner {setup['corner']} sample {setup['seed']} at {setup['vdd']} V", flush=True)

    tester = None
    try:
        tester = ColumnTester(setup["folder"], setup["header"], setup["netlists"], setup["vdd"])
        print(f"{name}: SAE at {tester.sae_rise_ns:.3f} ns, tail on at {tester.tail_on_ns:.3f} ns, "
              f"SAE off at {tester.sae_fall_ns:.3f} ns", flush=True)
        code, results = measure(tester)
    except (TrimError, OffsetError, SimulationError, OSError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    finally:
        if tester:
            tester.close()

    print(f"{name}: code {code}, {tester.reads} reads, {tester.undecided} undecided, "
          f"{time.time() - start:.1f} s", flush=True)
    for figure, value in results.items():
        print(f"{figure} = {value:.3f}")
    return 0


def measure_with_ratio(tester):
    code, results = measure(tester)
    return code, {"split_ratio": tester.split_ratio, **results}


def main(argv=None):
    return run_bench("trim", "sense amplifier trim bench on the tester's path, run by signoff",
                     measure_with_ratio, argv)


if __name__ == "__main__":
    sys.exit(main())
