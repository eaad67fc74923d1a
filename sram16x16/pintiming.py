# Pin timing of the macro

import argparse
import os
import re
import sys
import time

from sram16x16.spicesession import ROOT, Session, SimulationError, write_spiceinit
from sram16x16.trimbench import SetupError, bench_setup

KIT_CELLS = "{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
EDGE_NS = 0.15
RESOLUTION_NS = 0.01

# A register output counts as settled beyond 10% of VDD from its rail
SETTLED = 0.1


def progress(text):
    print(f"pintiming: {text}", flush=True)


class MeasurementError(RuntimeError):
    pass


# Waveforms

def read_waves(path):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no wave file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise MeasurementError(f"{path}: no vector names in the first line")
        columns = [[] for _ in header]
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
            try:
                for column, field in zip(columns, fields):
                    column.append(float(field))
            except ValueError:
                raise MeasurementError(f"{path}:{number}: unreadable number in {line.strip()!r}") from None
    if len(columns[0]) < 2:
        raise MeasurementError(f"{path}: fewer than two timepoints")
    return {name.lower(): column for name, column in zip(header, columns)}


def value_at(waves, name, when):
    """Linear interpolation of one vector at a time inside the run."""
    times = waves["time"]
    key = name.lower()
    if key not in waves:
        raise MeasurementError(f"no vector {name} in the run")
    if not times[0] <= when <= times[-1]:
        raise MeasurementError(f"{when:.4g} s is outside the run ({times[0]:.4g} to {times[-1]:.4g} s)")
    values = waves[key]
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (when - times[low]) / span


def settled(value, level, vdd):
    if level:
        return value > (1 - SETTLED) * vdd
    return value < SETTLED * vdd


def holds(waves, checks, times, vdd):
    """True when every (vector, level) in checks is settled at its level at each time."""
    return all(settled(value_at(waves, name, when), level, vdd)
               for name, level in checks for when in times)


def crossing(waves, name, level, direction, after):
    """First time after a given time at which a vector crosses a level in one direction."""
    times = waves["time"]
    values = waves[name.lower()] if name.lower() in waves else None
    if values is None:
        raise MeasurementError(f"no vector {name} in the run")
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        rising = before < level <= now
        falling = before > level >= now
        if (direction == "rise" and rising) or (direction == "fall" and falling):
            return times[index - 1] + (level - before) / (now - before) * (times[index] - times[index - 1])
    raise MeasurementError(f"{name} does not {direction} through {level:.3f} V after {after:.4g} s")


# Bisection

class Search:
    """One constraint: the smallest offset (ns) at which a capture still passes."""

    def __init__(self, name, low, high):
        self.name = name
        self.low = low
        self.high = high

    @property
    def middle(self):
        return round((self.low + self.high) / 2, 6)

    def done(self, resolution):
        return self.high - self.low <= resolution


def bisect(searches, run, resolution=RESOLUTION_NS, log=progress):
    """Bisect every search at once. run(offsets) simulates one set of offsets and returns
    each search's pass or fail. Every search must fail at its low end and pass at its high end."""
    ends = {}
    for end, wanted in (("low", False), ("high", True)):
        verdicts = run({search.name: getattr(search, end) for search in searches})
        wrong = [search.name for search in searches if verdicts[search.name] != wanted]
        if wrong:
            word = "passes" if not wanted else "fails"
            raise MeasurementError(f"{', '.join(wrong)} {word} at the {end} end of the window")
        ends[end] = verdicts
    step = 0
    while not all(search.done(resolution) for search in searches):
        step += 1
        open_searches = [search for search in searches if not search.done(resolution)]
        offsets = {search.name: search.middle for search in searches}
        verdicts = run(offsets)
        for search in open_searches:
            if verdicts[search.name]:
                search.high = offsets[search.name]
            else:
                search.low = offsets[search.name]
        log(f"step {step}: {len(open_searches)} open")
    return {search.name: search.high for search in searches}


# Decks

def deck_head(title, setup, cells):
    lines = [f"* {title}", setup["header"], setup["netlists"]]
    lines += [f".include {path}" for path in cells]
    lines += [f".include {ROOT}/spice/{name}.sp" for name in ("wireload", "gate_loads", "column")]
    lines += ["vdd SUPPLY 0 {vdd}", "vload LOADS 0 {vdd}"]
    return lines


def kit_cells():
    path = KIT_CELLS.format(pdk=os.environ.get("PDK_ROOT", ""))
    if not os.path.isfile(path):
        raise SetupError(f"no kit standard cells at {path}")
    return path


def ctrl_spice():
    path = os.path.join(ROOT, "build", "spice", "ctrl.sp")
    if not os.path.isfile(path):
        raise SetupError(f"no {path}: run make ctrl")
    return path


def level(value):
    return "{vdd}" if value else "0"


def pwl(events, start):
    """A PWL source from a start level and (time expression in ns, new level) events."""
    points = [f"0 {level(start)}"]
    current = start
    for when, new in events:
        points.append(f"{{({when})*1e-9}} {level(current)}")
        points.append(f"{{({when}+{EDGE_NS})*1e-9}} {level(new)}")
        current = new
    return "pwl(" + " ".join(points) + ")"


def clock(edges, high_ns):
    """Clock rising at each edge (ns) for high_ns."""
    events = []
    for edge in edges:
        events += [(f"{edge}", 1), (f"{edge + high_ns}", 0)]
    return pwl(events, 0)


# Registers of ctrl

OPERATION = ("rd", "wr", "ts")
PINS = ("rst_n", "ce", "we", "tsplit", "a3", "a2", "a1", "a0")


def operation(ce, we, tsplit):
    return {"rd": ce and not we and not tsplit, "wr": ce and we, "ts": ce and not we and tsplit}


# Preset edge, tested edge and end of the ctrl runs (ns, at the start of the clock's ramp)
PRESET_NS = 0.5
TESTED_NS = 3.5
STOP_NS = 5.5
CLOCK_HIGH_NS = 1.5
# Window of every ctrl search (ns); a setup search moves the input edge to TESTED_NS - offset,
# a hold search to TESTED_NS + offset
CTRL_WINDOW = (-1.2, 1.8)
CTRL_STEP_NS = 0.02
# The register outputs must settle within the decode delay's lower limit of 1 ns after the edge,
# so that no word line sees a late address
DEADLINE_NS = 1.0


class CtrlCase:
    """One ctrl instance: static pins, moving pins with their searches, and what to check."""

    def __init__(self, tag, static):
        self.tag = tag
        self.static = dict(static)
        self.moves = {}
        self.checks = {}
        self.loads = {}

    def move(self, pin, search, kind, captured, checks):
        """A setup move reaches the captured level at TESTED - offset; a hold move leaves it at
        TESTED + offset, having reached it one nanosecond after the preset edge."""
        self.moves[pin] = (search.name, kind, captured)
        self.checks[search.name] = checks

    def source(self, pin):
        if pin in self.moves:
            name, kind, captured = self.moves[pin]
            if kind == "setup":
                return pwl([(f"{TESTED_NS}-{name}", captured)], not captured)
            return pwl([(f"{PRESET_NS + 1.0}", captured), (f"{TESTED_NS}+{name}", not captured)],
                       not captured)
        value = self.static[pin]
        if isinstance(value, list):
            return pwl(value[1:], value[0])
        return level(value)

    def node(self, name):
        return f"{name}_{self.tag}"

    def lines(self):
        tag = self.tag
        out = [f"* case {tag}"]
        out.append(f"vclk_{tag} clk_s_{tag} 0 {clock([PRESET_NS, TESTED_NS], CLOCK_HIGH_NS)}")
        out.append(f"rclk_{tag} clk_s_{tag} clk_{tag} 500")
        for pin in PINS:
            out.append(f"v{pin}_{tag} {pin}_s_{tag} 0 {self.source(pin)}")
            out.append(f"r{pin}_{tag} {pin}_s_{tag} {pin}_{tag} 1k")
        pins = " ".join(f"{pin}_{tag}" for pin in ("clk",) + PINS)
        outs = " ".join(f"{name}_{tag}" for name in ("ra3", "ra2", "ra1", "ra0", "rd", "wr", "ts"))
        out.append(f"xctrl_{tag} {pins} {outs} SUPPLY 0 ctrl")

        # Next stages as their measured input loads
        for net, farads in self.loads.items():
            out.append(f"c{net}_{tag} {net}_{tag} 0 {farads:.4e}")
        return out

    def saved(self):
        return [f"{name}_{self.tag}" for name in ("ra3", "ra2", "ra1", "ra0", "rd", "wr", "ts")]


def ctrl_cases():
    """The ctrl instances and their searches, four for each kind of move."""
    cases, searches = [], []
    low, high = CTRL_WINDOW
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            # The moving edge is the input's last edge: rising in a setup move means 1 is captured
            captured = (edge == "rise") == (kind == "setup")

            def search(pin):
                item = Search(f"{pin}_{kind}_{edge}", low, high)
                searches.append(item)
                return item

            # Address bits, and CE in a write
            case = CtrlCase(f"a{kind[0]}{edge[0]}", {"rst_n": 1, "ce": None, "we": 1, "tsplit": 0})
            for bit in range(4):
                case.move(f"a{bit}", search(f"a{bit}"), kind, captured, [(f"ra{bit}", captured)])
            checks = operation(captured, 1, 0)
            case.move("ce", search("ce_write"), kind, captured,
                      [(name, checks[name]) for name in OPERATION])
            cases.append(case)

            # CE in a read, WE, TSPLIT
            for pin, static in (("ce", {"we": 0, "tsplit": 0}), ("we", {"ce": 1, "tsplit": 0}),
                                ("tsplit", {"ce": 1, "we": 0})):
                state = dict(static, **{pin: captured})
                checks = operation(state["ce"], state["we"], state["tsplit"])
                label = "ce_read" if pin == "ce" else pin
                case = CtrlCase(f"{label}{kind[0]}{edge[0]}",
                                dict(static, rst_n=1, a3=0, a2=0, a1=0, a0=0))
                case.move(pin, search(label), kind, captured, [(name, checks[name]) for name in OPERATION])
                cases.append(case)

    # Reset release: the cycle is taken after recovery and not taken before removal
    address = {"a3": 1, "a2": 1, "a1": 1, "a0": 1, "ce": 1, "we": 1, "tsplit": 0}
    taken = [(f"ra{bit}", 1) for bit in range(4)] + [("rd", 0), ("wr", 1), ("ts", 0)]
    idle = [(f"ra{bit}", 0) for bit in range(4)] + [(name, 0) for name in OPERATION]
    case = CtrlCase("rec", address)
    item = Search("rst_n_recovery", low, high)
    case.move("rst_n", item, "setup", 1, taken)
    searches.append(item)
    cases.append(case)
    # RST_N stays low from the start, so the preset edge clears the address too
    item = Search("rst_n_removal", low, high)
    case = CtrlCase("rem", dict(address, rst_n=[0, (f"{TESTED_NS}+{item.name}", 1)]))
    case.checks[item.name] = idle
    searches.append(item)
    cases.append(case)

    # Reset assertion: the address clears only at an edge taken with RST_N low
    case = CtrlCase("clr", address)
    item = Search("rst_n_clear_setup", low, high)
    case.move("rst_n", item, "setup", 0, [(f"ra{bit}", 0) for bit in range(4)])
    searches.append(item)
    cases.append(case)
    case = CtrlCase("hld", address)
    item = Search("rst_n_clear_hold", low, high)
    case.move("rst_n", item, "hold", 1, [(f"ra{bit}", 1) for bit in range(4)])
    searches.append(item)
    cases.append(case)
    return cases, searches


class Bench:
    """One ngspice session over a deck whose search offsets are parameters."""

    def __init__(self, folder, name, lines, params, saved):
        self.folder = folder
        self.name = name
        self.runs = 0
        deck = os.path.join(folder, f"{name}.sp")
        body = lines[:1] + [f".param {key}={value}" for key, value in params.items()] + lines[1:]
        body.append(".option noopiter")
        body.append(".save " + " ".join(f"v({node})" for node in saved))
        body.append(".end")
        with open(deck, "w") as handle:
            handle.write("\n".join(body) + "\n")
        write_spiceinit(folder)
        self.saved = saved
        self.session = Session(f"{name}.sp", folder)
        self.session.command("set wr_singlescale", "set wr_vecnames", "option numdgt=8")

    def run(self, params, stop_ns, step_ns=0.01):
        self.runs += 1
        start = time.time()
        commands = [f"alterparam {key}={value}" for key, value in params.items()]
        if commands:
            commands.append("reset")
        self.session.command(*commands)
        self.session.command(f"tran {step_ns}n {stop_ns}n")
        path = os.path.join(self.folder, f"{self.name}.txt")
        if os.path.exists(path):
            os.remove(path)
        self.session.command(f"wrdata {path} " + " ".join(f"v({node})" for node in self.saved))
        waves = read_waves(path)
        progress(f"{self.name} run {self.runs}: {len(waves['time'])} timepoints, {time.time() - start:.0f} s")
        return {key.replace("v(", "").rstrip(")"): values for key, values in waves.items()}

    def close(self):
        self.session.close()


def parameter(name):
    return name.replace("-", "_")


LOAD_NETS = ("clk", "rd", "wr", "ts", "ra3", "ra2", "ra1", "ra0")


def next_stage_loads(setup):
    """Input capacitance of the timing block and the predecoders on ctrl's nets, by the
    charge method of the pin capacitance. Twenty copies of these stages would triple the run."""
    lines = deck_head("next stages of ctrl", setup, [])
    steps = {}
    for index, net in enumerate(LOAD_NETS):
        rise = CAP_FIRST_NS + 2 * index * CAP_SPACING_NS
        steps[net] = (rise, rise + CAP_SPACING_NS)
        lines.append(f"v{net} {net}_s 0 {pwl([(f'{rise}', 1), (f'{rise + CAP_SPACING_NS}', 0)], 0)}")
        lines.append(f"r{net} {net}_s {net} 1k")
    lines += [
        "xtiming clk rd wr ts pre_n eq_n wlen wde sae dck SUPPLY 0 timing",
        "xothers pre_n eq_n wde sae dck column_loads columns=16",
        "cwlen wlen 0 {16 * c_wlen_row + c_row_net}",
        "xhigh ra3 ra2 ph3 ph2 ph1 ph0 SUPPLY 0 predec",
        "xlow ra1 ra0 pl3 pl2 pl1 pl0 SUPPLY 0 predec",
    ]
    stop = CAP_FIRST_NS + 2 * len(LOAD_NETS) * CAP_SPACING_NS + 0.5
    saved = list(LOAD_NETS) + [f"{net}_s" for net in LOAD_NETS]
    bench = Bench(setup["folder"], "loads", lines, {}, saved)
    try:
        waves = bench.run({}, stop, 0.01)
    finally:
        bench.close()
    return {net: input_capacitance(waves, net, 1000.0, steps[net], setup["vdd"]) for net in LOAD_NETS}


def input_capacitance(waves, pin, ohms, steps, vdd):
    """The larger charge of a pin's rising and falling step, over the swing."""
    charges = [abs(charge(waves, f"{pin}_s", pin, ohms, start * 1e-9, (start + CAP_SPACING_NS) * 1e-9))
               for start in steps]
    return max(charges) / vdd


def run_ctrl(setup):
    cases, searches = ctrl_cases()
    loads = next_stage_loads(setup)
    progress("next-stage loads " + ", ".join(f"{net} {farads * 1e15:.2f} fF"
                                             for net, farads in loads.items()))
    lines = deck_head("ctrl setup and hold", setup, [ctrl_spice(), kit_cells()])
    for case in cases:
        case.loads = loads
        lines += case.lines()
    params = {search.name: search.middle for search in searches}
    saved = [node for case in cases for node in case.saved()]
    bench = Bench(setup["folder"], "ctrl", lines, params, saved)
    vdd = setup["vdd"]
    edge = (TESTED_NS + EDGE_NS / 2) * 1e-9
    times = (edge + DEADLINE_NS * 1e-9, (STOP_NS - 0.05) * 1e-9)
    owner = {}
    for case in cases:
        for name, checks in case.checks.items():
            owner[name] = [(case.node(node), value) for node, value in checks]

    def simulate(offsets):
        waves = bench.run(offsets, STOP_NS, CTRL_STEP_NS)
        return {name: holds(waves, owner[name], times, vdd) for name in offsets}

    try:
        found = bisect(searches, simulate)
    finally:
        bench.close()
    return found, bench.runs


# Column data latch

# Write edge and end of the D runs (ns)
WRITE_NS = 2.0
D_STOP_NS = 6.5
D_WINDOW = {"setup": (-2.5, 1.5), "hold": (-1.0, 3.0)}
# The latch is read this long after the last move of D
D_JUDGE_NS = 6.3


def run_data(setup):
    vdd = setup["vdd"]
    searches, lines, checks = [], [], {}
    lines += deck_head("column data latch setup and hold", setup, [ctrl_spice(), kit_cells()])
    lines += [
        "* reset, then a write at the tested edge",
        f"vclk clk_s 0 {clock([WRITE_NS], 10.0)}",
        "rclk clk_s CLK 500",
        f"vrst rst_s 0 {pwl([('0.3', 1)], 0)}",
        "rrst rst_s RST_N 1k",
        "vce ce_s 0 {vdd}", "rce ce_s CE 1k",
        "vwe we_s 0 {vdd}", "rwe we_s WE 1k",
        "vtsplit tsplit_s 0 0", "rtsplit tsplit_s TSPLIT 1k",
        "xctrl CLK RST_N CE WE TSPLIT 0 0 0 0 RA3 RA2 RA1 RA0 RD WR TS SUPPLY 0 ctrl",
        "xtiming CLK RD WR TS PRE_N EQ_N WLEN WDE SAE DCK SUPPLY 0 timing",
        "xrow SUPPLY SUPPLY WLEN WL WLB SUPPLY 0 rowdrv",
        "cwlen WLEN 0 {15 * c_wlen_row + c_row_net}",
        "cwl WL 0 {11 * c_wl_cell + c_wordline}",
        "cwlb WLB 0 {11 * c_wlb_cell + c_wordline}",
    ]
    columns = []
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            captured = (edge == "rise") == (kind == "setup")
            search = Search(f"d_{kind}_{edge}", *D_WINDOW[kind])
            searches.append(search)
            column = len(columns)
            columns.append(search.name)
            if kind == "setup":
                events = [(f"{WRITE_NS}-{search.name}", captured)]
            else:
                events = [("0.5", captured), (f"{WRITE_NS}+{search.name}", not captured)]
            cell_q, cell_qb = (0, "{vdd}") if captured else ("{vdd}", 0)
            lines += [
                f"* column {column}: {search.name}",
                f"vd{column} d_s{column} 0 {pwl(events, not captured)}",
                f"rd{column} d_s{column} D{column} 1k",
                f"xcol{column} BL{column} BLB{column} D{column} Q{column} PRE_N EQ_N WDE SAE DCK RST_N "
                f"SUPPLY 0 0 0 SUPPLY SUPPLY SUPPLY 0 column",
                f"xcell{column} BL{column} BLB{column} WL WLB SUPPLY 0 bitcell",
                f"cbl{column} BL{column} 0 {{15 * c_bl_cell + c_bitline}}",
                f"cblb{column} BLB{column} 0 {{15 * c_bl_cell + c_bitline}}",
                f"xqload{column} qload{column} Q{column} LOADS 0 sg13g2_inv_1",
                f"cq{column} Q{column} 0 10f",
                f".ic v(xcell{column}.q)={cell_q} v(xcell{column}.qb)={cell_qb}",
            ]
            # The latch's storage node follows D, its output DL is the complement
            checks[search.name] = [(f"xcol{column}.xwdrv.m", captured),
                                   (f"xcol{column}.xwdrv.dl", not captured)]
    lines += [
        "* the other 12 columns on the column nets",
        "xothers PRE_N EQ_N WDE SAE DCK column_loads columns=12",
    ]
    params = {search.name: search.middle for search in searches}
    saved = ["DCK", "WR"] + [node for name in columns for node, _ in checks[name]]
    bench = Bench(setup["folder"], "data", lines, params, saved)
    times = (D_JUDGE_NS * 1e-9,)

    def simulate(offsets):
        waves = bench.run(offsets, D_STOP_NS)
        lowered = {name: [(node.lower(), value) for node, value in checks[name]] for name in offsets}
        return {name: holds(waves, lowered[name], times, vdd) for name in offsets}

    try:
        found = bisect(searches, simulate)
        waves = bench.run(params, D_STOP_NS)
        clock_edge = (WRITE_NS + EDGE_NS / 2) * 1e-9
        latch_close = crossing(waves, "dck", vdd / 2, "rise", clock_edge) - clock_edge
    finally:
        bench.close()
    found["dck_after_clk"] = latch_close * 1e9
    return found, bench.runs


# Input capacitance

CAP_PINS = ("clk", "rst_n", "ce", "we", "tsplit", "a3", "a2", "a1", "a0", "d",
            "trim3", "trim2", "trim1", "trim0")
CAP_SPACING_NS = 2.0
CAP_FIRST_NS = 1.0


def run_capacitance(setup):
    vdd = setup["vdd"]
    lines = deck_head("pin input capacitance", setup, [ctrl_spice(), kit_cells()])
    steps = {}
    for index, pin in enumerate(CAP_PINS):
        rise = CAP_FIRST_NS + 2 * index * CAP_SPACING_NS
        fall = rise + CAP_SPACING_NS
        steps[pin] = (rise, fall)
        resistance = "500" if pin == "clk" else "1k"
        # RST_N rests high, so the other pins step with the registers out of reset
        rest = pin == "rst_n"
        lines.append(f"v{pin} {pin}_s 0 {pwl([(f'{rise}', not rest), (f'{fall}', rest)], rest)}")
        lines.append(f"r{pin} {pin}_s {pin} {resistance}")
    stop = CAP_FIRST_NS + 2 * len(CAP_PINS) * CAP_SPACING_NS + 0.5
    lines += [
        "* every block that a pin reaches, the others held by their own source",
        "xctrl clk rst_n ce we tsplit a3 a2 a1 a0 ra3 ra2 ra1 ra0 rd wr ts SUPPLY 0 ctrl",
        "xtiming clk rd wr ts pre_n eq_n wlen wde sae dck SUPPLY 0 timing",
        "xothers pre_n eq_n wde sae dck column_loads columns=16",
        "cwlen wlen 0 {16 * c_wlen_row + c_row_net}",
        "xhigh ra3 ra2 ph3 ph2 ph1 ph0 SUPPLY 0 predec",
        "xlow ra1 ra0 pl3 pl2 pl1 pl0 SUPPLY 0 predec",
        "* D reaches the latch of its column's write driver, open while DCK is low",
        "xwdrv bl blb d dck wde SUPPLY 0 wdrv",
        "cbl bl 0 {16 * c_bl_cell + c_bitline}",
        "cblb blb 0 {16 * c_bl_cell + c_bitline}",
        "* TRIM reaches the four bits of its column's trim",
        "xtrim ta tb sae trim3 trim2 trim1 trim0 SUPPLY 0 trim",
        "ctrima ta 0 5f",
        "ctrimb tb 0 5f",
    ]
    # RST_N also clears the 16 output latches
    for column in range(16):
        lines.append(f"xdoutlat{column} out{column} outb{column} sae rst_n q{column} SUPPLY 0 doutlat")
        lines.append(f"vout{column} out{column} 0 0")
        lines.append(f"voutb{column} outb{column} 0 0")
    saved = [f"{pin}" for pin in CAP_PINS] + [f"{pin}_s" for pin in CAP_PINS]
    bench = Bench(setup["folder"], "capacitance", lines, {}, saved)
    try:
        waves = bench.run({}, stop, 0.01)
    finally:
        bench.close()
    ohms = {pin: 500.0 if pin == "clk" else 1000.0 for pin in CAP_PINS}
    figures = {pin: input_capacitance(waves, pin, ohms[pin], steps[pin], vdd) for pin in CAP_PINS}
    return figures, bench.runs


def charge(waves, source, pin, ohms, start, stop):
    """Charge through the source resistor between two times, by the trapezoid rule."""
    times = waves["time"]
    if source not in waves or pin not in waves:
        raise MeasurementError(f"no vectors {source} and {pin} in the run")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        currents = [(waves[source][i] - waves[pin][i]) / ohms for i in (index - 1, index)]
        total += (currents[0] + currents[1]) / 2 * (right - left)
    return total


# Q drive

Q_LOADS_FF = (10, 30, 100)
Q_SPLIT = 0.1
# Two split reads: CLK falls at these times (ns), the first decides 1 and the second 0
Q_FALLS_NS = (0.4, 12.4)
Q_STOP_NS = 22.0


def run_output(setup):
    vdd = setup["vdd"]
    first, second = Q_FALLS_NS
    high = f"{{vdd+{Q_SPLIT / 2}}}"
    low = f"{{vdd-{Q_SPLIT / 2}}}"
    swap = second - 2.0
    lines = deck_head("Q drive against load", setup, [kit_cells()])
    lines += [
        "* split reads on the precharge rails: 1, then 0",
        f"vt rail_t 0 pwl(0 {high} {swap}n {high} {swap + EDGE_NS}n {low})",
        f"vc rail_c 0 pwl(0 {low} {swap}n {low} {swap + EDGE_NS}n {high})",
        "vrd rd_s 0 0", "rrd rd_s rd 1k",
        "vwr wr_s 0 0", "rwr wr_s wr 1k",
        "vts ts_s 0 {vdd}", "rts ts_s ts 1k",
        f"vclk clk_s 0 pwl(0 {{vdd}} {first}n {{vdd}} {first + EDGE_NS}n 0 {second - 6}n 0 "
        f"{second - 6 + EDGE_NS}n {{vdd}} {second}n {{vdd}} {second + EDGE_NS}n 0)",
        "rclk clk_s clk 500",
        "vrst rst_s 0 pwl(0 {vdd} 0.02n {vdd} 0.07n 0 0.17n 0 0.22n {vdd})",
        "rrst rst_s rst_n 1k",
        "xtiming clk rd wr ts pre_n eq_n wlen wde sae dck SUPPLY 0 timing",
        "cwlen wlen 0 {16 * c_wlen_row + c_row_net}",
    ]
    for index, load in enumerate(Q_LOADS_FF):
        lines += [
            f"* column {index}: Q into the kit inverter and {load} fF",
            f"xcol{index} bl{index} blb{index} 0 q{index} pre_n eq_n wde sae dck rst_n SUPPLY 0 0 0 "
            f"rail_t rail_c SUPPLY 0 column",
            f"cbl{index} bl{index} 0 {{16 * c_bl_cell + c_bitline}}",
            f"cblb{index} blb{index} 0 {{16 * c_bl_cell + c_bitline}}",
            f"xqload{index} qload{index} q{index} LOADS 0 sg13g2_inv_1",
            f"cq{index} q{index} 0 {load}f",
        ]
    others = 16 - len(Q_LOADS_FF)
    lines += [
        f"xothers pre_n eq_n wde sae dck column_loads columns={others}",
    ]
    saved = ["sae"] + [f"q{index}" for index in range(len(Q_LOADS_FF))]
    bench = Bench(setup["folder"], "output", lines, {}, saved)
    try:
        waves = bench.run({}, Q_STOP_NS, 0.01)
    finally:
        bench.close()
    return output_figures(waves, vdd), bench.runs


def output_figures(waves, vdd):
    """SAE-to-Q delay and 10-90% times of each Q for the two reads."""
    figures = {}
    for read, edge, start in (("rise", "rise", Q_FALLS_NS[0]), ("fall", "fall", Q_FALLS_NS[1])):
        sae = crossing(waves, "sae", vdd / 2, "rise", start * 1e-9)
        for index, load in enumerate(Q_LOADS_FF):
            name = f"q{index}"
            middle = crossing(waves, name, vdd / 2, edge, sae)
            first, last = (0.1, 0.9) if edge == "rise" else (0.9, 0.1)
            begin = crossing(waves, name, first * vdd, edge, sae)
            end = crossing(waves, name, last * vdd, edge, begin)
            figures[f"sae_to_q_{read}_{load}ff"] = (middle - sae) * 1e9
            figures[f"q_{read}_time_{load}ff"] = (end - begin) * 1e9
    return figures


# Benches

MEASURES = {"ctrl": run_ctrl, "data": run_data, "capacitance": run_capacitance, "output": run_output}
UNITS = {"ctrl": "ns", "data": "ns", "capacitance": "ff", "output": "ns"}


def figure_lines(bench, figures):
    lines = []
    for name, value in figures.items():
        if bench == "capacitance":
            lines.append(f"cin_{name}_ff = {value * 1e15:.3f}")
        elif bench == "output":
            lines.append(f"{name} = {value:.4f}")
        else:
            lines.append(f"{name}_ns = {value:.3f}")
    return lines


def expected_figures(bench):
    if bench == "ctrl":
        return [f"{search.name}_ns" for search in ctrl_cases()[1]]
    if bench == "data":
        return [f"d_{kind}_{edge}_ns" for kind in ("setup", "hold") for edge in ("rise", "fall")] + \
            ["dck_after_clk_ns"]
    if bench == "capacitance":
        return [f"cin_{pin}_ff" for pin in CAP_PINS]
    return [name for read in ("rise", "fall") for load in Q_LOADS_FF
            for name in (f"sae_to_q_{read}_{load}ff", f"q_{read}_time_{load}ff")]


def read_figures(path):
    """Figures printed as name = number in a bench's log."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no log {path}")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if not match:
                continue
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}: {line.strip()!r} is no number") from None
    return figures


def table(out, benches, points):
    """Rows of figures against points, from out/FOLDER/spec/pin_BENCH/POINT/command.log, where a point
    may name its folder as FOLDER/POINT and the bench's name is the default. A figure missing at any
    point fails the table."""
    rows, missing = [], []
    for bench in benches:
        columns = {}
        for point in points.get(bench, points["default"]):
            folder, _, name = point.rpartition("/")
            path = os.path.join(out, folder or bench, "spec", f"pin_{bench}", name, "command.log")
            try:
                columns[point] = read_figures(path)
            except MeasurementError as error:
                missing.append(str(error))
                columns[point] = {}
        for name in expected_figures(bench):
            cells = []
            for point in points.get(bench, points["default"]):
                value = columns[point].get(name)
                if value is None:
                    missing.append(f"{bench}: no {name} at {point}")
                    cells.append("FAILED")
                else:
                    cells.append(f"{value:.3f}")
            rows.append((bench, name, dict(zip(points.get(bench, points["default"]), cells))))
    return rows, missing


def print_table(rows, points):
    every = []
    for group in points.values():
        every += [point for point in group if point not in every]
    heads = [point.rpartition("/")[2] for point in every]
    lines = ["| Bench | Figure | " + " | ".join(heads) + " |", "|---|---|" + "---|" * len(every)]
    for bench, name, cells in rows:
        lines.append(f"| {bench} | {name} | " + " | ".join(cells.get(point, "") for point in every) + " |")
    return "\n".join(lines)


def table_main(argv):
    parser = argparse.ArgumentParser(description="table of the pin timing runs")
    parser.add_argument("out", help="folder of the runs, one sub-folder a bench")
    parser.add_argument("--points", default="ss_vdd_0.9,ss_vdd_1.32,ff_vdd_0.9,ff_vdd_1.32")
    parser.add_argument("--capacitance-points",
                        default="capacitance_tt/tt_vdd_1.2,ss_vdd_0.9,ss_vdd_1.32,ff_vdd_0.9,ff_vdd_1.32")
    arguments = parser.parse_args(argv)
    points = {"default": arguments.points.split(","), "capacitance": arguments.capacitance_points.split(",")}
    rows, missing = table(arguments.out, ("ctrl", "data", "capacitance", "output"), points)
    text = print_table(rows, points)
    print(text)
    with open(os.path.join(arguments.out, "table.md"), "w") as handle:
        handle.write(text + "\n")
    for problem in missing:
        print(f"pintiming: {problem}", file=sys.stderr)
    return 1 if missing else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["table"]:
        return table_main(argv[1:])
    parser = argparse.ArgumentParser(description="pin timing benches of sram16x16, run by signoff")
    parser.add_argument("bench", choices=sorted(MEASURES))
    arguments = parser.parse_args(argv)

    setup = bench_setup("pin timing")
    if setup is None:
        return 2
    progress(f"{arguments.bench} at corner {setup['corner']}, {setup['vdd']} V")
    start = time.time()
    try:
        figures, runs = MEASURES[arguments.bench](setup)
    except (SetupError, MeasurementError, SimulationError, OSError) as error:
        print(f"pintiming: {arguments.bench} failed: {error}", file=sys.stderr, flush=True)
        return 1
    progress(f"{runs} runs, {time.time() - start:.0f} s")
    for line in figure_lines(arguments.bench, figures):
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
