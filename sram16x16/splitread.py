# Whole-macro split read and trim

import argparse
import os
import sys
import time
import tomllib

from sram16x16.spicesession import Session, SimulationError, leaf_netlist, write_spiceinit
from sram16x16.trim import COLUMNS, TrimError, find_codes, rails, trim_word

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "sram16x16.limits.toml")
LEAVES = ("bitcell", "precharge", "wdrv", "sa", "trim", "doutlat", "predec", "rowdrv", "timing")
TRIM_SPLIT = 0.004
CHECK_SPLITS = [step / 1000 for step in range(-4, 5)]
LIMIT = 0.004

RESET_END = 1.0
CLOCK_RISE = 2.0
CLOCK_HIGH = 10.0
PERIOD = 20.0
EDGE = 0.15
SAMPLE_BEFORE_RISE = 1.0


def progress(text):
    print(f"splitread: {text}", flush=True)


def pin_list():
    data = [f"D{bit}" for bit in range(15, -1, -1)]
    trim = [f"TRIM{bit}" for bit in range(63, -1, -1)]
    q = [f"Q{bit}" for bit in range(15, -1, -1)]
    return ["CLK", "RST_N", "CE", "WE", "TSPLIT", "A3", "A2", "A1", "A0", *data, *trim, *q,
            "VPRE_T", "VPRE_C", "SUPPLY", "0"]


def deck(corner, kit, build, clear):
    if clear:
        # Pulse RST_N after each sample, so that Q starts every read at 0
        low = CLOCK_RISE - SAMPLE_BEFORE_RISE + 0.1
        reset = (f"vrst rst_s 0 pulse({{vdd}} 0 {low}n {EDGE}n {EDGE}n 0.2n {PERIOD}n)")
    else:
        reset = f"vrst rst_s 0 pwl(0 0 {RESET_END}n 0 {RESET_END + EDGE}n {{vdd}})"
    lines = [
        "* whole-macro split read",
        f".lib {kit}/models/cornerMOSlv.lib mos_{corner['process']}",
        ".option reltol=1e-4 klu",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        *[f".include {leaf_netlist(build, leaf)}" for leaf in LEAVES],
        f".include {build}/spice/sram16x16.sp",
        "vdd SUPPLY 0 {vdd}",
        "xdut " + " ".join(pin_list()) + " sram16x16",
        "",
        "* precharge rails forced by the tester",
        "vpret VPRE_T 0 {vdd}",
        "vprec VPRE_C 0 {vdd}",
        "",
        "* split read: CE and TSPLIT high, WE low, reset released before the clock rises",
        f"vclk clk_s 0 pulse(0 {{vdd}} {CLOCK_RISE}n {EDGE}n {EDGE}n {CLOCK_HIGH - EDGE}n {PERIOD}n)",
        "rclk clk_s CLK 500",
        reset,
        "rrst rst_s RST_N 1k",
        "vce ce_s 0 {vdd}",
        "rce ce_s CE 1k",
        "vwe we_s 0 0",
        "rwe we_s WE 1k",
        "vtsplit tsplit_s 0 {vdd}",
        "rtsplit tsplit_s TSPLIT 1k",
    ]
    for pin in [f"A{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(16)]:
        lines += [f"v{pin.lower()} {pin.lower()}_s 0 0", f"r{pin.lower()} {pin.lower()}_s {pin} 1k"]

    # Trim pins, each altered between reads
    lines.append("* trim pins")
    for bit in range(64):
        lines += [f"vtrim{bit} trim{bit}_s 0 0", f"rtrim{bit} trim{bit}_s TRIM{bit} 1k"]

    # Q loads as sg13g2_inv_1 and 10 fF
    lines.append("* Q loads")
    for bit in range(16):
        lines += [f"xqload{bit} qload{bit} Q{bit} SUPPLY 0 sg13g2_inv_1", f"cq{bit} Q{bit} 0 10f"]

    # Cells set in a checkerboard so that none starts at VDD/2
    lines.append("* cell states")
    for row in range(16):
        for column in range(16):
            high = (row + column) % 2
            cell = f"xdut.xarray.xr{row}c{column}"
            lines.append(f".ic v({cell}.q)={'{vdd}' if high else 0} v({cell}.qb)={0 if high else '{vdd}'}")

    lines.append(".save v(xdut.SAE) " + " ".join(f"v(Q{bit})" for bit in range(16)))
    lines.append(".end")
    return "\n".join(lines) + "\n"


class MacroTester:
    """The macro's pins behind the tester calls, one clock cycle a read in one long transient."""

    def __init__(self, folder, corner, build, environment, clear=False):
        self.vdd = corner["vdd"]
        self.trim = None
        self.rails = None
        self.known = {}
        self.reads = 0
        kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
        with open(os.path.join(folder, "splitread.sp"), "w") as handle:
            handle.write(deck(corner, kit, build, clear))
        self.session = Session("splitread.sp", folder, environment)

    def set_rails(self, vpre_t, vpre_c):
        self.rails = (round(vpre_t, 7), round(vpre_c, 7))

    def set_trim(self, trim):
        self.trim = trim

    def apply(self):
        vpre_t, vpre_c = self.rails
        lines = [f"alter vpret dc={vpre_t:.6f}", f"alter vprec dc={vpre_c:.6f}"]
        for bit in range(64):
            lines.append(f"alter vtrim{bit} dc={self.vdd if self.trim >> bit & 1 else 0.0}")
        self.session.command(*lines)

    # One split read: run on to the end of the next cycle's low phase and sample Q there
    def read(self):
        key = (self.rails, self.trim)
        if key in self.known:
            return self.known[key]
        self.apply()
        start = time.time()
        fall = CLOCK_RISE + self.reads * PERIOD + CLOCK_HIGH
        sample = CLOCK_RISE + (self.reads + 1) * PERIOD - SAMPLE_BEFORE_RISE
        run = "resume" if self.reads else f"tran 0.2n {PERIOD * 1000}n"
        self.session.command("delete all", f"stop when time > {sample}e-9", run)
        self.reads += 1

        # Check that SAE fired in this cycle and has ended
        text = self.session.command(f"meas tran probe_result max v(xdut.sae) from={fall}e-9 to={sample}e-9")
        if "failed" in text.lower():
            raise SimulationError(f"no SAE measure in read {self.reads}")
        if self.session.value("probe_result") < 0.9 * self.vdd:
            raise SimulationError(f"SAE did not fire in read {self.reads}")
        sae = self.session.value("v(xdut.sae)[length(v(xdut.sae))-1]")
        if sae > 0.1 * self.vdd:
            raise SimulationError(f"SAE at {sae:.3f} V has not ended {SAMPLE_BEFORE_RISE} ns before CLK rises")

        word = 0
        for bit in range(16):
            q = self.session.value(f"v(q{bit})[length(v(q{bit}))-1]")
            if 0.2 * self.vdd < q < 0.8 * self.vdd:
                raise SimulationError(f"Q{bit} at {q:.3f} V is undecided")
            word |= int(q > 0.5 * self.vdd) << bit
        progress(f"read {self.reads}: split {(self.rails[0] - self.rails[1]) * 1e3:+.2f} mV, "
                 f"trim 0x{self.trim:016x}, Q 0x{word:04x}, {time.time() - start:.0f} s")
        self.known[key] = word
        return word

    def close(self):
        self.session.close()


def check(tester, codes, vdd):
    """Switching window of every column at its code, from a shared sweep of the split."""
    word = trim_word(codes)
    bits = {}
    for split in CHECK_SPLITS:
        tester.set_rails(*rails(vdd, split))
        tester.set_trim(word)
        q = tester.read()
        bits[split] = q
    windows = {}
    for column in range(COLUMNS):
        ones = [split for split in CHECK_SPLITS if bits[split] >> column & 1]
        zeros = [split for split in CHECK_SPLITS if not bits[split] >> column & 1]
        low = max(zeros, default=None)
        high = min(ones, default=None)
        if low is not None and high is not None and low > high:
            raise TrimError(f"column {column} reads backwards in the check sweep")
        windows[column] = (low, high)
    return windows


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim the whole macro from its pins in split reads")
    parser.add_argument("--corner", default="tt", help="corner of the locked table (default tt)")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "splitread"), help="run folder")
    parser.add_argument("--build", default=os.path.join(ROOT, "build"), help="folder of the built netlists")
    parser.add_argument("--clear", action="store_true", help="pulse RST_N between reads, so that Q starts each read at 0")
    arguments = parser.parse_args(argv)

    with open(LIMITS, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    if arguments.corner not in corners:
        print(f"splitread: no corner {arguments.corner!r} in {LIMITS}", file=sys.stderr)
        return 2
    corner = corners[arguments.corner]
    for path in [os.path.join(arguments.build, "spice", "sram16x16.sp")] + [
            leaf_netlist(arguments.build, leaf) for leaf in LEAVES]:
        if not os.path.exists(path):
            print(f"splitread: missing {path}: run make all", file=sys.stderr)
            return 2

    # Own ngspice start-up file with the kit's compiled models
    folder = os.path.abspath(arguments.out)
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)

    start = time.time()
    progress(f"corner {corner['name']} at {corner['vdd']} V, {corner['temp']} C, no mismatch")
    tester = None
    try:
        tester = MacroTester(folder, corner, os.path.abspath(arguments.build), environment, arguments.clear)
        codes = find_codes(tester, corner["vdd"], split=TRIM_SPLIT, log=progress)
        windows = check(tester, codes, corner["vdd"])
    except (TrimError, SimulationError, OSError) as error:
        print(f"splitread failed: {error}", file=sys.stderr, flush=True)
        return 1
    finally:
        if tester:
            tester.close()

    # Report each column's code and where its offset lies
    worst = 0.0
    print("column  code  offset window (mV)")
    for column in range(COLUMNS):
        low, high = windows[column]
        text = f"{'below' if low is None else f'{low * 1e3:+.0f}'} to {'above' if high is None else f'{high * 1e3:+.0f}'}"
        print(f"{column:6d}  {codes[column]:4d}  {text}")
        bound = max(abs(low) if low is not None else float("inf"), abs(high) if high is not None else float("inf"))
        worst = max(worst, bound)
    progress(f"{tester.reads} simulated reads, {time.time() - start:.0f} s")
    print(f"codes = {' '.join(str(codes[column]) for column in range(COLUMNS))}")
    print(f"offset_bound_mv = {worst * 1e3:.1f}")
    if worst > LIMIT:
        print(f"splitread: some column's offset lies beyond {LIMIT * 1e3:.0f} mV at its code", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
