# One trim code over supply and temperature

import sys

from sram16x16.offset import find_offset
from sram16x16.trim import find_codes
from sram16x16.trimbench import (
    RAW_WINDOW, TRIM_SPLIT, CachedTester, reader, run_bench, window)

FIND_SUPPLY = 1.2
FIND_TEMPERATURE = 25
HELD = ((0.9, 0), (0.9, 85), (1.32, 0), (1.32, 85))
SPAN = 0.008
ITERATIONS = 7


def progress(text):
    print(f"trim_fixed: {text}", flush=True)


def figure_name(supply, temperature):
    return f"offset_{supply:.2f}".replace(".", "v") + f"_{temperature}c_mv"


def around(read, centre, span, outer):
    """Window of the given span about an offset found before, widened when the offset has left it."""
    low, high = centre - span, centre + span
    if read(high) and not read(low):
        return low, high
    return -outer, outer


def hold(tester, code, supply, temperature, previous):
    tester.set_conditions(vdd=supply, temperature=temperature)
    read = reader(CachedTester(tester), code)
    offset = find_offset(read, *around(read, previous, SPAN, RAW_WINDOW), ITERATIONS)
    progress(f"code {code} at {supply} V, {temperature} C leaves {offset * 1e3:+.3f} mV "
             f"(split ratio {tester.split_ratio:.3f})")
    return offset


def measure(tester):
    # Find the code at the production test's supply and temperature
    tester.set_conditions(vdd=FIND_SUPPLY, temperature=FIND_TEMPERATURE)
    cached = CachedTester(tester)
    code = find_codes(cached, FIND_SUPPLY, split=TRIM_SPLIT, columns=[tester.column], log=progress)[tester.column]
    read = reader(cached, code)
    found = find_offset(read, *window(read, TRIM_SPLIT, RAW_WINDOW), ITERATIONS)
    progress(f"code {code} found at {FIND_SUPPLY} V, {FIND_TEMPERATURE} C leaves {found * 1e3:+.3f} mV")

    # Hold it at the corners of the supply and temperature ranges
    results = {"offset_found_mv": found * 1e3}
    for supply, temperature in HELD:
        results[figure_name(supply, temperature)] = hold(tester, code, supply, temperature, found) * 1e3
    results["offset_held_mv"] = max(abs(value) for value in results.values())
    return code, results


def main(argv=None):
    description = (f"trim code found at {FIND_SUPPLY} V and {FIND_TEMPERATURE} C, then held at "
                   "0.9 and 1.32 V and 0 and 85 C at the corner's process; run by signoff")
    return run_bench("trim_fixed", description, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
