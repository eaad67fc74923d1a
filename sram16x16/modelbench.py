# Model bench: block runs, the model, one whole-macro read

import argparse
import os
import re
import sys
import time
from pathlib import Path

from sram16x16.model import ReadPath, ReadSide, error_pct
from sram16x16.spicesession import SimulationError, figures, run_batch
from sram16x16.trimbench import bench_setup

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_benches  # noqa: E402

BITS = gen_benches.BITS
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

COMMON = """\
{header}
{netlists}
.include {root}/spice/wireload.sp
.include {root}/spice/gate_loads.sp
.include {root}/spice/column.sp
.option reltol=1e-4
vdd SUPPLY 0 {{vdd}}
vload LOADS 0 {{vdd}}
"""

# Cells 2 to 15 of a column, word lines off, every other one storing 1
IDLE_CELLS = "\n".join(
    f"xcell{{side}}{row} BL{{side}} BLB{{side}} 0 SUPPLY SUPPLY 0 bitcell\n"
    f".ic v(xcell{{side}}{row}.q)={'{{vdd}}' if row % 2 == 0 else 0} "
    f"v(xcell{{side}}{row}.qb)={0 if row % 2 == 0 else '{{vdd}}'}"
    for row in range(2, 16))

READ_PATH_DECK = """\
read path blocks: timing, two rows, one column with its 16 cells
{common}
* clock at 50 MHz, reset in the first 2 ns
vclk clk_s 0 pulse(0 {{vdd}} 5n 150p 150p 9.85n 20n)
rclk clk_s CLK 500
vrst rst_s 0 pwl(0 0 2n 0 2.15n {{vdd}})
rrst rst_s RST_N 1k

* register outputs of two reads in a row
vrd rd_s 0 {{vdd}}
rrd rd_s RD 1k
vwr wr_s 0 0
rwr wr_s WR 1k
vts ts_s 0 0
rts ts_s TS 1k

* row 0 in the first read, row 1 in the second. The predecoded lines change 0.3 ns after CLK rises,
* as the address registers' outputs do, because a change at CLK fall would catch WLEN still high.
vpa0 pa0_s 0 pwl(0 {{vdd}} 25.3n {{vdd}} 25.45n 0)
rpa0 pa0_s PA0 1k
vpa1 pa1_s 0 pwl(0 0 25.3n 0 25.45n {{vdd}})
rpa1 pa1_s PA1 1k

xtiming CLK RD WR TS PRE_N EQ_N WLEN WDE SAE DCK SUPPLY 0 timing
xrow0 PA0 SUPPLY WLEN WL0 WLB0 SUPPLY 0 rowdrv
xrow1 PA1 SUPPLY WLEN WL1 WLB1 SUPPLY 0 rowdrv

* the 14 other rows, and the 15 other cells on each word line
cwlen WLEN 0 {{14 * c_wlen_row + c_row_net}}
cwl0 WL0 0 {{15 * c_wl_cell + c_wordline}}
cwlb0 WLB0 0 {{15 * c_wlb_cell + c_wordline}}
cwl1 WL1 0 {{15 * c_wl_cell + c_wordline}}
cwlb1 WLB1 0 {{15 * c_wlb_cell + c_wordline}}

* one column at the balanced trim code, row 0 storing 1 and row 1 storing 0
rd D 0 1k
xcol BLR BLBR D Q PRE_N EQ_N WDE SAE DCK RST_N SUPPLY 0 0 0 SUPPLY SUPPLY SUPPLY 0 column
xcellR0 BLR BLBR WL0 WLB0 SUPPLY 0 bitcell
.ic v(xcellR0.q)={{vdd}} v(xcellR0.qb)=0
xcellR1 BLR BLBR WL1 WLB1 SUPPLY 0 bitcell
.ic v(xcellR1.q)=0 v(xcellR1.qb)={{vdd}}
{idle_read}
cbl BLR 0 {{c_bitline}}
cblb BLBR 0 {{c_bitline}}

* the 15 other columns on the column nets, and Q's load
xothers PRE_N EQ_N WDE SAE DCK column_loads columns=15
xqload Q LOADS q_load

.save v(CLK) v(WLEN) v(WL1) v(SAE) v(Q) v(SUPPLY)
.tran 0.1n 44n 0 20p
.control
run
let vhalf = v(SUPPLY)[0] / 2

* second read, of row 1 (a 0 after a 1)
meas tran t_decode trig v(CLK) val=$&vhalf rise=1 td=24n targ v(WLEN) val=$&vhalf rise=1 td=24n
meas tran t_wordline trig v(WLEN) val=$&vhalf rise=1 td=24n targ v(WL1) val=$&vhalf rise=1 td=24n
meas tran t_sae trig v(CLK) val=$&vhalf fall=1 td=34n targ v(SAE) val=$&vhalf rise=1 td=34n
meas tran t_q_fall trig v(SAE) val=$&vhalf rise=1 td=34n targ v(Q) val=$&vhalf fall=1 td=34n

* first read, of row 0 (a 1 after reset)
meas tran t_q_rise trig v(SAE) val=$&vhalf rise=1 td=14n targ v(Q) val=$&vhalf rise=1 td=14n

let decode_ns = 1e9 * t_decode
let wordline_ns = 1e9 * t_wordline
let sae_delay_ns = 1e9 * t_sae
let sae_to_q_fall_ns = 1e9 * t_q_fall
let sae_to_q_rise_ns = 1e9 * t_q_rise
echo "decode_ns = $&decode_ns"
echo "wordline_ns = $&wordline_ns"
echo "sae_delay_ns = $&sae_delay_ns"
echo "sae_to_q_fall_ns = $&sae_to_q_fall_ns"
echo "sae_to_q_rise_ns = $&sae_to_q_rise_ns"
.endc
.end
"""

BITLINE_DECK = """\
bitline capacitance: one column with its 16 cells, each bitline pulled a tenth of VDD down in turn
{common}
* column controls idle: precharge, equalizer, drivers and SAE off
vpre PRE_N 0 {{vdd}}
veq EQ_N 0 {{vdd}}
vwde WDE 0 0
vsae SAE 0 0
vdck DCK 0 0
vrst RST_N 0 {{vdd}}
rd D 0 1k

* BL pulled down in copy Z, BLB in copy O, the other held at VDD
vblz BLZ 0 pwl(0 {{vdd}} 1n {{vdd}} 2n {{0.9 * vdd}})
vblbz BLBZ 0 {{vdd}}
vblo BLO 0 {{vdd}}
vblbo BLBO 0 pwl(0 {{vdd}} 1n {{vdd}} 2n {{0.9 * vdd}})

xcolZ BLZ BLBZ D QZ PRE_N EQ_N WDE SAE DCK RST_N SUPPLY 0 0 0 SUPPLY SUPPLY SUPPLY 0 column
xcolO BLO BLBO D QO PRE_N EQ_N WDE SAE DCK RST_N SUPPLY 0 0 0 SUPPLY SUPPLY SUPPLY 0 column
xcellZ0 BLZ BLBZ 0 SUPPLY SUPPLY 0 bitcell
.ic v(xcellZ0.q)={{vdd}} v(xcellZ0.qb)=0
xcellZ1 BLZ BLBZ 0 SUPPLY SUPPLY 0 bitcell
.ic v(xcellZ1.q)=0 v(xcellZ1.qb)={{vdd}}
{idle_zero}
xcellO0 BLO BLBO 0 SUPPLY SUPPLY 0 bitcell
.ic v(xcellO0.q)={{vdd}} v(xcellO0.qb)=0
xcellO1 BLO BLBO 0 SUPPLY SUPPLY 0 bitcell
.ic v(xcellO1.q)=0 v(xcellO1.qb)={{vdd}}
{idle_one}
cblz BLZ 0 {{c_bitline}}
cblbz BLBZ 0 {{c_bitline}}
cblo BLO 0 {{c_bitline}}
cblbo BLBO 0 {{c_bitline}}

.save i(vblz) i(vblbo) v(SUPPLY)
.tran 0.1n 3n 0 20p
.control
run

* charge drawn out of each bitline over its step
meas tran q_bl integ i(vblz) from=0.5n to=3n
meas tran q_blb integ i(vblbo) from=0.5n to=3n
let swing = 0.1 * v(SUPPLY)[0]
let bitline_zero_ff = 1e15 * q_bl / swing
let bitline_one_ff = 1e15 * q_blb / swing
echo "bitline_zero_ff = $&bitline_zero_ff"
echo "bitline_one_ff = $&bitline_one_ff"
.endc
.end
"""

CELL_DECK = """\
bit cell read current: both access devices on, the read bitline at 95% of VDD
{header}
{netlists}
.option reltol=1e-4
vdd SUPPLY 0 {{vdd}}
vwl WL 0 {{vdd}}
vwlb WLB 0 0

* cell Z stores 0 and pulls BL, cell O stores 1 and pulls BLB
xcellZ BLZ BLBZ WL WLB SUPPLY 0 bitcell
.ic v(xcellZ.q)=0 v(xcellZ.qb)={{vdd}}
vblz BLZ 0 {{0.95 * vdd}}
vblbz BLBZ 0 {{vdd}}
xcellO BLO BLBO WL WLB SUPPLY 0 bitcell
.ic v(xcellO.q)={{vdd}} v(xcellO.qb)=0
vblo BLO 0 {{vdd}}
vblbo BLBO 0 {{0.95 * vdd}}

.save i(vblz) i(vblbo) v(xcellZ.q) v(xcellO.qb) v(SUPPLY)
.tran 10p 1n
.control
run

* the cell must still hold its state while it is read
let held_zero = v(xcellZ.q)[length(time) - 1] / v(SUPPLY)[0]
let held_one = v(xcellO.qb)[length(time) - 1] / v(SUPPLY)[0]
let read_zero_ua = -1e6 * i(vblz)[length(time) - 1]
let read_one_ua = -1e6 * i(vblbo)[length(time) - 1]
echo "held_zero = $&held_zero"
echo "held_one = $&held_one"
echo "read_zero_ua = $&read_zero_ua"
echo "read_one_ua = $&read_one_ua"
.endc
.end
"""

# The whole-macro read: reset, the checkerboard's word, then its inverse
READ_ROWS = (0, 1)
PERIOD = 20e-9
HIGH_NS = 10.0


def flat_names(text):
    """Inner nets of the macro as the flat netlist names them: xdut.xarray.xr0c0.q is xdut.xarray_xr0c0_q."""
    return re.sub(r"\bxdut\.([\w.]+)", lambda match: "xdut." + match.group(1).replace(".", "_"), text)


def macro_read_deck(header, netlists):
    """Reset, read row 0, read row 1; the second read is timed on every bit."""
    sequence = gen_benches.Sequence(PERIOD, gen_benches.checkerboard)
    sequence.add("reset")
    for row in READ_ROWS:
        sequence.add("read", row)
    _, expected = gen_benches.stimulus(sequence)

    rise = sequence.rise(len(READ_ROWS))
    fall = sequence.fall(len(READ_ROWS))
    ns = gen_benches.ns
    measures = [
        f"meas tran t_clk when v(CLK)=$&vhalf rise=1 from={ns(rise - 1e-9)}",
        f"meas tran t_sae when v(xdut.SAE)=$&vhalf rise=1 from={ns(fall)}",
        "let split_level = 0.1 * v(SUPPLY)[0]",
        f"meas tran t_wlen when v(xdut.WLEN)=$&vhalf rise=1 from={ns(rise)}",
        "let history = abs(v(xdut.BL0) - v(xdut.BLB0))",
        "meas tran bl_split find history at=t_wlen",
        "let bl_split_at_wlen_mv = 1000 * bl_split",
        'echo "bl_split_at_wlen_mv = $&bl_split_at_wlen_mv"',
    ]
    for bit in range(BITS):
        measures += [
            f"let split{bit} = abs(v(xdut.BL{bit}) - v(xdut.BLB{bit}))",
            f"meas tran t_split{bit} when split{bit}=$&split_level rise=1 from={ns(rise)}",
            f"meas tran t_q{bit} when v(Q{bit})=$&vhalf cross=1 from={ns(fall)}",
            f"let split_time{bit} = 1e9 * (t_split{bit} - t_clk)",
            f"let clock_to_q{bit} = 1e9 * (t_q{bit} - t_clk)",
            f'echo "clock_to_q{bit}_ns = $&clock_to_q{bit}"',
            f"let access{bit} = split_time{bit} + 1e9 * (t_q{bit} - t_sae)",
            f'echo "split{bit}_ns = $&split_time{bit}"',
            f'echo "access{bit}_ns = $&access{bit}"',
        ]
    extra = [f"v(xdut.{net}{bit})" for bit in range(BITS) for net in ("BL", "BLB")] + ["v(xdut.SAE)", "v(xdut.WLEN)"]
    text = gen_benches.deck("model read of sram16x16", sequence, expected, gen_benches.checkerboard, extra,
                            measures, options="reltol=1e-4", max_step=2e-9)

    # Include the models, the macro and the kit's cells of the Q loads below the title line
    title, body = text.split("\n", 1)
    body = flat_names(body)
    return "\n".join([title, header, netlists, f".include {KIT_CELLS}", body])


def progress(text):
    print(f"model: {text}", flush=True)


def block_runs(folder, setup):
    """The read path's parameters from the block runs at this corner."""
    fields = {"header": setup["header"], "netlists": setup["netlists"], "root": ROOT}
    common = COMMON.format(**fields)
    idle = {f"idle_{name}": IDLE_CELLS.format(side=side) for name, side in
            (("read", "R"), ("zero", "Z"), ("one", "O"))}

    progress("read path blocks (timing, rows, column)")
    log = run_batch(folder, "read_path", READ_PATH_DECK.format(common=common, **idle))
    path = figures(log, ("decode_ns", "wordline_ns", "sae_delay_ns", "sae_to_q_fall_ns", "sae_to_q_rise_ns"))

    progress("bitline capacitance (column and 16 cells)")
    log = run_batch(folder, "bitline", BITLINE_DECK.format(common=common, **idle))
    bitline = figures(log, ("bitline_zero_ff", "bitline_one_ff"))

    progress("cell read current")
    log = run_batch(folder, "cell", CELL_DECK.format(**fields))
    cell = figures(log, ("held_zero", "held_one", "read_zero_ua", "read_one_ua"))
    if cell["held_zero"] > 0.3 or cell["held_one"] > 0.3:
        raise SimulationError(f"the cell flipped while it was read: {cell}")

    return ReadPath(
        vdd=setup["vdd"], decode_ns=path["decode_ns"], wordline_ns=path["wordline_ns"],
        sae_delay_ns=path["sae_delay_ns"],
        zero=ReadSide(cell["read_zero_ua"], bitline["bitline_zero_ff"], path["sae_to_q_fall_ns"]),
        one=ReadSide(cell["read_one_ua"], bitline["bitline_one_ff"], path["sae_to_q_rise_ns"]))


def macro_read(folder, setup):
    """Access time of every bit in the whole-macro read, and the worst."""
    progress("whole-macro read (reset, word 0, its inverse)")
    log = run_batch(folder, "macro_read", macro_read_deck(setup["header"], setup["netlists"]))
    names = ["errors", "checked", "start_split", "timepoints", "bl_split_at_wlen_mv"]
    names += [f"{figure}{bit}_ns" for bit in range(BITS) for figure in ("split", "access", "clock_to_q")]
    found = figures(log, names)
    if found["start_split"] < 0.8:
        raise SimulationError(f"a cell started undecided (split {found['start_split']:.2f} VDD)")
    if found["checked"] <= 0 or found["errors"] > 0:
        raise SimulationError(f"the macro read {found['errors']:.0f} of {found['checked']:.0f} bits wrong")
    return found


def worst_bit(found, figure="access"):
    """The bit with the longest time of a figure, and that time."""
    times = [found[f"{figure}{bit}_ns"] for bit in range(BITS)]
    worst = max(range(BITS), key=lambda bit: times[bit])
    return worst, times[worst]


def model_figures(path):
    return {
        "decode_ns": path.decode_ns,
        "wordline_ns": path.wordline_ns,
        "sae_delay_ns": path.sae_delay_ns,
        "read_current_zero_ua": path.zero.read_current_ua,
        "read_current_one_ua": path.one.read_current_ua,
        "bitline_zero_ff": path.zero.bitline_ff,
        "bitline_one_ff": path.one.bitline_ff,
        "sae_to_q_fall_ns": path.zero.sae_to_q_ns,
        "sae_to_q_rise_ns": path.one.sae_to_q_ns,
        "split_model_ns": path.worst_split_ns(),
        "access_model_ns": path.worst_access_ns(),
        "clock_to_q_model_ns": path.clock_to_q_ns(HIGH_NS),
    }


def compared_figures(path, transistors):
    bit, measured = worst_bit(transistors)
    _, split = worst_bit(transistors, "split")
    _, clock_to_q = worst_bit(transistors, "clock_to_q")
    return {
        "split_transistor_ns": split,
        "access_transistor_ns": measured,
        "access_worst_bit": bit,
        "access_error_pct": abs(error_pct(path.worst_access_ns(), measured)),
        "clock_to_q_transistor_ns": clock_to_q,
        "bl_split_at_wlen_mv": transistors["bl_split_at_wlen_mv"],
        "macro_timepoints": transistors["timepoints"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="read access time of the model against the whole macro, "
                                                 "run by signoff")
    parser.add_argument("--blocks-only", action="store_true",
                        help="the block runs and the model alone, for sweeps too long for the whole macro")
    arguments = parser.parse_args(argv)
    setup = bench_setup("model")
    if setup is None:
        return 2
    start = time.time()
    progress(f"corner {setup['corner']} at {setup['vdd']} V, {os.environ.get('SIGNOFF_TEMP', '?')} C")

    try:
        path = block_runs(setup["folder"], setup)
        results = model_figures(path)
        if not arguments.blocks_only:
            results.update(compared_figures(path, macro_read(setup["folder"], setup)))
    except (SimulationError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr, flush=True)
        return 1

    if arguments.blocks_only:
        progress(f"model {results['access_model_ns']:.3f} ns (no whole-macro read), {time.time() - start:.0f} s")
    else:
        progress(f"model {results['access_model_ns']:.3f} ns, transistors {results['access_transistor_ns']:.3f} ns "
                 f"(bit {results['access_worst_bit']}), {time.time() - start:.0f} s")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
