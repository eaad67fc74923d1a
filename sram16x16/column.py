# Sense column on the tester's path

import os
import re

from sram16x16.spicesession import Session, SimulationError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Cells of the column and the timing block, taken from the build when the bench does not list them
CELLS = ("precharge", "wdrv", "sa", "trim", "doutlat", "timing")

COLUMN_DECK = """\
* sense column on the tester's path, split read
{header}
{netlists}
.include {root}/spice/wireload.sp
.include {root}/spice/gate_loads.sp
.include {root}/spice/column.sp
vdd vdd 0 {{vdd}}

* precharge rails forced by the tester
vt rail_t 0 {{vdd}}
vc rail_c 0 {{vdd}}

* register outputs of a split read
vrd rd_s 0 0
rrd rd_s rd 1k
vwr wr_s 0 0
rwr wr_s wr 1k
vts ts_s 0 {{vdd}}
rts ts_s ts 1k

* clock high at the operating point, then the falling edge that starts SAE
vclk clk_s 0 pwl(0 {{vdd}} {clock_fall}n {{vdd}} {clock_end}n 0)
rclk clk_s clk 500

* output latch cleared before the clock falls
vrst rst_n 0 pwl(0 {{vdd}} 0.02n {{vdd}} 0.07n 0 0.17n 0 0.22n {{vdd}})

* trim bits
vb3 t3 0 0
vb2 t2 0 0
vb1 t1 0 0
vb0 t0 0 0

xtiming clk rd wr ts pre_n eq_n wlen wde sae dck vdd 0 timing
xcolumn bl blb 0 q pre_n eq_n wde sae dck rst_n t3 t2 t1 t0 rail_t rail_c vdd 0 column

* bitlines: 16 unselected cells with their stretch of bitline, and the wire to the column
cbl bl 0 {{16 * c_bl_cell + c_bitline}}
cblb blb 0 {{16 * c_bl_cell + c_bitline}}

* other 15 columns and 16 rows as their measured loads, with the column wire
xothers pre_n eq_n wde sae dck column_loads columns=15
cwlen wlen 0 {{16 * c_wlen_row + c_row_net}}
xqload q vdd q_load
.save v(q) v(sae) v(bl) v(blb) v(rail_t) v(rail_c) v({tail})
* Off devices with no current leave the first Newton solve singular now and then. Start the
* operating point with gmin stepping, which converges at every read.
.option noopiter
.end
"""

CLOCK_FALL = 0.4
CLOCK_EDGE = 0.15
CALIBRATION_NS = 14.0
SETTLE_NS = 1.5
RATIO_SPLIT = 0.004

# Gate of the amplifier's tail device inside the column, where the split is taken
TAIL_GATE = "xcolumn.xsa.saed"


def netlist_lines(netlists, build=None):
    """The given include lines, and an include from the build for each cell that they lack."""
    build = build or os.path.join(ROOT, "build", "xschem")
    text = netlists.lower()
    for path in re.findall(r"^\s*\.include\s+(\S+)", netlists, re.MULTILINE | re.IGNORECASE):
        if not os.path.exists(path):
            raise SimulationError(f"missing netlist {path}")
        with open(path) as handle:
            text += handle.read().lower()
    lines = [netlists]
    for cell in CELLS:
        if f".subckt {cell} " in text:
            continue
        path = os.path.join(build, f"{cell}.spice")
        if not os.path.exists(path):
            raise SimulationError(f"missing {path}: run make leaves")
        lines.append(f".include {path}")
    return "\n".join(lines)


class ColumnTester:
    """One macro column and the timing block in a split read, behind the tester calls."""

    def __init__(self, folder, header, netlists, vdd, column=0, stop_ns=None, environment=None):
        self.vdd = vdd
        self.column = column
        self.fixed_stop = stop_ns
        self.stop_ns = stop_ns or CALIBRATION_NS
        self.rails = (vdd, vdd)
        self.code = None
        self.reads = 0
        self.undecided = 0
        self.sae_rise_ns = None
        self.sae_fall_ns = None
        self.tail_on_ns = None
        self.temperature = None
        self.split_ratio = None
        deck = os.path.join(folder, "column.sp")
        with open(deck, "w") as handle:
            handle.write(COLUMN_DECK.format(
                header=header, netlists=netlist_lines(netlists), root=ROOT, clock_fall=CLOCK_FALL,
                clock_end=CLOCK_FALL + CLOCK_EDGE, tail=TAIL_GATE))
        self.session = Session("column.sp", folder, environment)
        self.calibrate()

    # Time SAE and measure the split that reaches the amplifier when its tail turns on
    def calibrate(self):
        saved = self.rails
        self.set_rails(self.vdd + RATIO_SPLIT / 2, self.vdd - RATIO_SPLIT / 2)
        self.session.command(f"tran 50p {CALIBRATION_NS}n")
        half = self.vdd / 2
        rise = self.measure(f"when v(sae)={half} rise=1")
        fall = self.measure(f"when v(sae)={half} fall=1")
        tail = self.measure(f"when v({TAIL_GATE})={half} rise=1")
        inputs = self.measure(f"find v(bl) at={tail}") - self.measure(f"find v(blb) at={tail}")
        forced = self.measure(f"find v(rail_t) at={tail}") - self.measure(f"find v(rail_c) at={tail}")
        self.sae_rise_ns = rise * 1e9
        self.tail_on_ns = tail * 1e9
        self.sae_fall_ns = fall * 1e9
        self.split_ratio = inputs / forced
        if not self.fixed_stop:
            self.stop_ns = round(self.sae_fall_ns + SETTLE_NS, 2)
        if saved:
            self.set_rails(*saved)

    def measure(self, expression):
        try:
            text = self.session.command(f"meas tran probe_result {expression}")
        except SimulationError as error:
            raise SimulationError(f"no value for {expression} in the calibration read ({error})") from None
        if "probe_result" not in text or "failed" in text.lower():
            raise SimulationError(f"no value for {expression} in the calibration read")
        return self.session.value("probe_result")

    def set_rails(self, vpre_t, vpre_c):
        self.session.command(f"alter vt dc={vpre_t:.6f}", f"alter vc dc={vpre_c:.6f}")
        self.rails = (vpre_t, vpre_c)

    def set_trim(self, trim):
        code = (trim >> (4 * self.column)) & 15
        if code != self.code:
            lines = [f"alter vb{bit} dc={self.vdd if code >> bit & 1 else 0.0}" for bit in range(4)]
            self.session.command(*lines)
            self.code = code

    # One split read, Q sampled once SAE has ended
    def read(self):
        self.reads += 1
        self.session.command(f"tran 50p {self.stop_ns}n")
        q = self.session.value("v(q)[length(v(q))-1]")
        sae = self.session.value("v(sae)[length(v(sae))-1]")
        if sae > 0.1 * self.vdd:
            raise SimulationError(f"SAE at {sae:.3f} V has not ended at {self.stop_ns} ns")
        if not -0.2 * self.vdd < q < 1.2 * self.vdd:
            raise SimulationError(f"Q at {q:.3f} V is outside the rails")
        if 0.2 * self.vdd < q < 0.8 * self.vdd:
            self.undecided += 1
        return int(q > 0.5 * self.vdd) << self.column

    # New supply or temperature in the same session, so the sample keeps its mismatch
    def set_conditions(self, vdd=None, temperature=None):
        commands = []
        if vdd is not None:
            commands += [f"alterparam vdd={vdd}", "reset"]
            self.vdd = vdd

        # Set the temperature after any reset, which would restore the deck's own
        if temperature is not None:
            self.temperature = temperature
        if self.temperature is not None:
            commands.append(f"option temp={self.temperature}")
        self.session.command(*commands)
        self.code = None
        self.rails = (self.vdd, self.vdd)
        self.calibrate()

    def close(self):
        self.session.close()
