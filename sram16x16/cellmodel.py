# Bit-cell margin model

import argparse
import contextlib
import csv
import io
import math
import os
import re
import sys
import tomllib

import numpy as np

from sram16x16 import margins
from sram16x16.model import ModelError, crossing, mu_over_sigma, pelgrom
from sram16x16.post_margins import load_columns
from sram16x16.spicesession import SimulationError, failure, leaf_netlist, run_batch

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "sram16x16.limits.toml")
BENCH = os.path.join(ROOT, "benches", "ncurve.sp")
KIT_MODELS = os.path.join("ihp-sg13g2", "libs.tech", "ngspice", "models")

SUPPLIES = tuple(round(0.50 + 0.05 * index, 2) for index in range(18))
CONDITIONS = ("read", "write")

# Mismatch parameters of the kit, each with the kit's coefficient name and the shift of the block run:
# threshold (mV), current factor (%, factuo), width and length (nm)
PARAMETERS = {
    "vt_mv": ("delvto_mm", 5.0),
    "beta_pct": ("factuo_mm", 1.0),
    "w_nm": ("dw_mm", 4.0),
    "l_nm": ("dl_mm", 2.0),
}
SCALE = {"vt_mv": 1e3, "beta_pct": 1e2, "w_nm": 1e9, "l_nm": 1e9}
AREA_SCALED = ("vt_mv", "beta_pct")
MODELS = {"vt": ("vt_mv",), "all": tuple(PARAMETERS)}
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b(.*)$", re.IGNORECASE)


def corner_table(path=LIMITS):
    with open(path, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


# Pelgrom: sigma = A / sqrt(W L) for threshold and current factor, a fixed sigma for W and L

def matching(path):
    """Mismatch coefficients of sg13_lv NMOS and PMOS by parameter, from the kit's mismatch file,
    in mV um, % um and nm."""
    try:
        text = open(path).read()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    coefficients = {}
    for kind in ("nmos", "pmos"):
        coefficients[kind] = {}
        for parameter, (name, _) in PARAMETERS.items():
            match = re.search(rf"^\s*\.param\s+sg13g2_lv_{kind}_{name}\s*=\s*([0-9.eE+-]+)\s*$", text, re.MULTILINE)
            if not match:
                raise ModelError(f"{path}: no sg13g2_lv_{kind}_{name}")
            value = float(match.group(1))
            if not 0 < value < 0.1:
                raise ModelError(f"{path}: sg13g2_lv_{kind}_{name} = {value} is out of range")
            coefficients[kind][parameter] = value * SCALE[parameter]
    return coefficients


def kit_matching():
    return matching(os.path.join(os.environ["PDK_ROOT"], KIT_MODELS, "sg13g2_moslv_mismatch.lib"))


def parameter_sigma(coefficients, parameter, width_um, length_um):
    if parameter in AREA_SCALED:
        return pelgrom(coefficients[parameter], width_um, length_um)
    return coefficients[parameter]


def length_um(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text)
    if not match:
        raise ModelError(f"unreadable length {text!r}")
    return float(match.group(1)) * (1.0 if match.group(2) else 1e6)


def devices(netlist):
    """(name, kind, drain, gate, source, bulk, W, L) of every sg13_lv device of the bitcell subcircuit."""
    try:
        lines = open(netlist).read().splitlines()
    except OSError as error:
        raise ModelError(f"{netlist}: {error.strerror}") from None
    found = []
    for line in lines:
        match = DEVICE.match(line.strip())
        if not match:
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        sizes = dict(re.findall(r"\b([wl])=(\S+)", rest.lower()))
        if "w" not in sizes or "l" not in sizes:
            raise ModelError(f"{netlist}: {name} has no w or l")
        kind = model.lower()[-4:]
        found.append((name, kind, drain, gate, source, bulk, length_um(sizes["w"]), length_um(sizes["l"])))
    if not found:
        raise ModelError(f"{netlist}: no sg13_lv device")
    return found


def worst(first, second):
    """Pointwise smaller of two mu/sigma curves."""
    return np.minimum(np.asarray(first, dtype=float), np.asarray(second, dtype=float))


# Block run: the N-curve bench with each device's mismatch parameters shifted in turn

def shifted_cell(netlist, cell_devices):
    """The bitcell subcircuit with each device's mismatch open to the block run: its gate behind a source
    vdvt_<device> (positive weakens the device), and W, L and m from parameters dw_, dl_ and beta_<device>."""
    names = {device[0]: device for device in cell_devices}
    lines = []
    for line in open(netlist).read().splitlines():
        match = DEVICE.match(line.strip())
        if not (match and match.group(1) in names):
            lines.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        label = name.lower()
        inner = f"g_{label}"
        _, _, _, _, _, _, width, length = names[name]

        # The kit's m multiplies the device current, so it carries the current factor (factuo)
        rest = re.sub(r"\s[wl]=\S+", "", rest)
        lines.append(f"{name} {drain} {inner} {source} {bulk} {model}{rest} w={{{width}u+dw_{label}*1n}} "
                     f"l={{{length}u+dl_{label}*1n}} m={{1+beta_{label}/100}}")

        # NMOS gate sits below its net and PMOS gate above, so a positive value raises |Vt|
        if model.lower().endswith("nmos"):
            lines.append(f"vdvt_{label} {gate} {inner} dc 0")
        else:
            lines.append(f"vdvt_{label} {inner} {gate} dc 0")
    return "\n".join(lines) + "\n"


def bench_circuit(path=BENCH):
    """The circuit lines of the N-curve bench, between its title and its control block."""
    lines = open(path).read().splitlines()
    body = []
    for line in lines[1:]:
        if line.strip().lower().startswith(".control"):
            break
        body.append(line)
    else:
        raise ModelError(f"{path}: no .control block")
    return body


def sweep_lines(vdd, tag):
    top = f"{vdd:.4f}"
    return [
        f"alter vdd dc = {top}",
        f"alter vwl dc = {top}",
        f"alter vblb dc = {top}",
        f"alter vbl dc = {top}",
        f"dc vq 0 {top} 1m",
        "let iin = -i(vq)",
        f"wrdata read_{tag}.txt v(xcell.q) iin v(xcell.qb)",
        "alter vbl dc = 0",
        f"dc vq 0 {top} 1m",
        "let iin = -i(vq)",
        f"wrdata write_{tag}.txt v(xcell.q) iin v(xcell.qb)",
    ]


def shifts(cell_devices):
    """(tag, device, parameter, shift) of the nominal run and of each shift up and down."""
    yield "nom", None, None, 0.0
    for device in cell_devices:
        for parameter, (_, step) in PARAMETERS.items():
            for sign, label in ((1, "p"), (-1, "m")):
                yield f"{device[0].lower()}_{parameter}_{label}", device[0].lower(), parameter, sign * step


def shift_lines(device, parameter, value):
    if parameter == "vt_mv":
        return [f"alter v.xcell.vdvt_{device} dc = {value / 1e3:.6g}"]
    name = {"beta_pct": "beta", "w_nm": "dw", "l_nm": "dl"}[parameter]
    return [f"alterparam {name}_{device} = {value:.6g}", "reset"]


def model_deck(corner, cell_path, supplies, cell_devices):
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    parameters = " ".join(f"{name}_{device[0].lower()}=0" for device in cell_devices for name in ("dw", "dl", "beta"))
    lines = [
        "bit cell N-curves with mismatch shifts, for the margin model",
        f".lib {kit}/models/cornerMOSlv.lib mos_{corner['process']}",
        ".option reltol=1e-4",
        f".temp {corner['temp']}",
        f".param vdd={supplies[0]}",
        f".param {parameters}",
        f".include {cell_path}",
        *bench_circuit(),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
    ]
    for index, vdd in enumerate(supplies):
        for tag, device, parameter, shift in shifts(cell_devices):
            if device:
                lines += shift_lines(device, parameter, shift)
            lines += sweep_lines(vdd, f"{index:02d}_{tag}")
            if device:
                lines += shift_lines(device, parameter, 0.0)
        lines.append(f"echo supply {vdd} done")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def critical_currents(folder, tag, vdd):
    """Read and write critical currents in A from one pair of sweeps."""
    currents = {}
    for condition, measure in (("read", margins.read_critical_current),
                               ("write", margins.write_critical_current)):
        with contextlib.redirect_stdout(io.StringIO()):
            scale, forced, current, other = load_columns(folder, f"{condition}_{tag}.txt", 4)
        if np.max(np.abs(forced - scale)) > 1e-3 or abs(scale[-1] - vdd) > 1e-3 or abs(scale[0]) > 1e-3:
            raise ModelError(f"{folder}/{condition}_{tag}.txt: not a sweep of Q from 0 to {vdd} V")
        currents[condition] = measure(forced, current, other)
    return currents


def block_run(corner_name, folder, supplies=SUPPLIES, netlist=None):
    """Nominal critical currents and their threshold sensitivities at each supply, from ngspice."""
    corner = corner_table()[corner_name]
    netlist = netlist or leaf_netlist(os.path.join(ROOT, "build"), "bitcell")
    cell_devices = devices(netlist)
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)

    # Deck and start-up file
    cell_path = os.path.join(folder, "bitcell_shifted.spice")
    with open(cell_path, "w") as handle:
        handle.write(shifted_cell(netlist, cell_devices))

    # One ngspice run for every supply and shift
    print(f"cell model {corner_name}: {len(supplies)} supplies, {len(cell_devices)} devices, {len(PARAMETERS)} parameters, "
          f"{corner['process']} at {corner['temp']} C", flush=True)
    try:
        log = run_batch(folder, "ncurve_model", model_deck(corner, cell_path, supplies, cell_devices))
    except SimulationError as error:
        raise ModelError(f"ngspice failed at {corner_name}: {error}") from None
    lines = log.splitlines()
    reported = failure(lines)
    if reported:
        raise ModelError(f"ngspice failed at {corner_name}: {reported}")
    if sum(line.startswith("supply ") for line in lines) != len(supplies):
        raise ModelError(f"ngspice stopped before the last supply at {corner_name}")

    # Central differences of each critical current
    rows = []
    for index, vdd in enumerate(supplies):
        nominal = critical_currents(folder, f"{index:02d}_nom", vdd)
        for device in cell_devices:
            for parameter, (_, step) in PARAMETERS.items():
                tag = f"{index:02d}_{device[0].lower()}_{parameter}"
                plus = critical_currents(folder, f"{tag}_p", vdd)
                minus = critical_currents(folder, f"{tag}_m", vdd)
                for condition in CONDITIONS:
                    slope = (plus[condition] - minus[condition]) / (2 * step)
                    rows.append({"vdd": vdd, "condition": condition, "device": device[0], "kind": device[1],
                                 "w_um": device[6], "l_um": device[7], "parameter": parameter,
                                 "icrit_ua": nominal[condition] * 1e6, "slope_ua": slope * 1e6})
    return rows


def write_sensitivities(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in row.items()})


def read_sensitivities(path):
    try:
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    needed = {"vdd", "condition", "device", "kind", "w_um", "l_um", "parameter", "icrit_ua", "slope_ua"}
    if not rows or not needed <= set(rows[0]):
        raise ModelError(f"{path}: no rows with columns {', '.join(sorted(needed))}")
    parsed = []
    for number, row in enumerate(rows, start=2):
        try:
            parsed.append({**row, **{key: float(row[key]) for key in ("vdd", "w_um", "l_um", "icrit_ua", "slope_ua")}})
        except (TypeError, ValueError):
            raise ModelError(f"{path}: line {number} is not a row of numbers") from None
        if row["condition"] not in CONDITIONS or row["kind"] not in ("nmos", "pmos") \
                or row["parameter"] not in PARAMETERS:
            raise ModelError(f"{path}: line {number} names an unknown condition, device kind or parameter")
    return parsed


def curves(rows, coefficients, parameters=MODELS["vt"]):
    """Supplies, critical currents and mu/sigma of each condition from the mismatch parameters given."""
    supplies = sorted({row["vdd"] for row in rows})
    result = {"vdd": np.array(supplies)}
    for condition in CONDITIONS:
        currents, ratios = [], []
        for vdd in supplies:
            chosen = [row for row in rows if row["vdd"] == vdd and row["condition"] == condition
                      and row["parameter"] in parameters]
            if {row["parameter"] for row in chosen} != set(parameters):
                raise ModelError(f"{condition} at {vdd} V: no rows of {', '.join(parameters)}")
            if len({row["icrit_ua"] for row in chosen}) != 1:
                raise ModelError(f"{condition} at {vdd} V: two nominal currents")
            sigmas = [parameter_sigma(coefficients[row["kind"]], row["parameter"], row["w_um"], row["l_um"])
                      for row in chosen]
            currents.append(chosen[0]["icrit_ua"])
            ratios.append(mu_over_sigma(chosen[0]["icrit_ua"], [row["slope_ua"] for row in chosen], sigmas))
        result[f"icrit_{condition}_ua"] = np.array(currents)
        result[condition] = np.array(ratios)
    result["worst"] = worst(result["read"], result["write"])
    return result


def vmin(curve):
    """Vmin of read, of write and of the cell, from a curves() result."""
    return {name: crossing(curve["vdd"], curve[name]) for name in ("read", "write", "worst")}


def model_at(curve, condition, vdd):
    if not curve["vdd"][0] <= vdd <= curve["vdd"][-1]:
        raise ModelError(f"{vdd} V is outside the model's {curve['vdd'][0]} to {curve['vdd'][-1]} V")
    return float(np.interp(vdd, curve["vdd"], curve[condition]))


# Transistor runs: mu/sigma from a signoff run's values.csv

def ratio_rows(limits_path=LIMITS):
    """Row names of the limits whose figure is an N-curve critical current, with their condition."""
    with open(limits_path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    figures = {"ncurve.icrit_read_ua": "read", "ncurve.icrit_write_ua": "write"}
    return {row["name"]: figures[row["figure"]] for row in rows
            if row.get("figure") in figures and row.get("statistic") == "sigma/mean"}


def run_ratios(path, samples=50):
    """mu/sigma of the read and write critical currents by (corner, vdd, condition), from spec/values.csv."""
    names = ratio_rows()
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise ModelError(f"{path}: no row, where and value columns")

    result = {}
    for number, row in enumerate(rows, start=2):
        if row["row"] not in names:
            continue
        match = re.fullmatch(r"(\w+) vdd=([0-9.]+), sigma/mean of (\d+) samples", row["where"].strip())
        if not match:
            raise ModelError(f"{path}: line {number} names no corner, supply and sample count: {row['where']!r}")
        if int(match.group(3)) != samples:
            raise ModelError(f"{path}: line {number} holds {match.group(3)} samples, {samples} expected")
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise ModelError(f"{path}: line {number} has no number: {row['value']!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"{path}: line {number} has sigma/mean {value}")
        key = (match.group(1), round(float(match.group(2)), 3), names[row["row"]])
        if key in result and abs(result[key] - 1 / value) > 1e-9 * result[key]:
            raise ModelError(f"{path}: two values of {key[2]} at {key[0]}, {key[1]} V")
        result[key] = 1 / value
    if not result:
        raise ModelError(f"{path}: no sigma/mean of the N-curve currents")
    return result


# Reports

def corner_of(path):
    return os.path.basename(path).rsplit(".", 1)[0].split("_", 1)[1]


def load_curves(paths, model, coefficients=None):
    coefficients = coefficients or kit_matching()
    return {corner_of(path): curves(read_sensitivities(path), coefficients, MODELS[model]) for path in paths}


def write_curves(curves_by_model, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["model", "vdd", "icrit_read_ua", "mu_sigma_read", "icrit_write_ua", "mu_sigma_write"])
        for model, curve in curves_by_model.items():
            for index, vdd in enumerate(curve["vdd"]):
                writer.writerow([model, f"{vdd:.3f}", f"{curve['icrit_read_ua'][index]:.4f}",
                                 f"{curve['read'][index]:.3f}", f"{curve['icrit_write_ua'][index]:.4f}",
                                 f"{curve['write'][index]:.3f}"])


def vmin_table(paths, output):
    lines = [
        "# Bit-cell Vmin from the margin model",
        "",
        "Generated by `python3 -m sram16x16.cellmodel table` (`make model-cell`).",
        "mu/sigma = I_crit / sqrt(sum (dI/dp_i sigma_p_i)^2), with I_crit and dI/dp from the N-curve bench",
        "on the extracted bit cell without mismatch and sigma_p from the kit's mismatch coefficients.",
        "Model vt takes the threshold of each device alone, model all adds its current factor, W and L.",
        "",
        "| corner | T (C) | model | read mu/sigma, 0.9 V | write mu/sigma, 0.9 V | Vmin read (V) "
        "| Vmin write (V) | Vmin (V) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    corners = corner_table()
    for model in MODELS:
        for corner, curve in load_curves(paths, model).items():
            limits = vmin(curve)
            lines.append(
                f"| {corner} | {corners[corner]['temp']} | {model} | {model_at(curve, 'read', 0.9):.2f} "
                f"| {model_at(curve, 'write', 0.9):.2f} | {limits['read']:.3f} | {limits['write']:.3f} "
                f"| {limits['worst']:.3f} |")
    lines.append("")
    with open(output, "w") as handle:
        handle.write("\n".join(lines))
    print("\n".join(lines))


def transistor_points(measured, corner):
    """(vdd, worse of read and write mu/sigma) of one corner's transistor runs, by rising supply."""
    supplies = sorted({vdd for name, vdd, _ in measured if name == corner})
    return [(vdd, min(measured[(corner, vdd, condition)] for condition in CONDITIONS)) for vdd in supplies
            if all((corner, vdd, condition) in measured for condition in CONDITIONS)]


def check_table(paths, runs, output, samples=50):
    """Both models beside every transistor run of the N-curve bench in the given values.csv files."""
    models = {model: load_curves(paths, model) for model in MODELS}
    measured = {}
    for path in runs:
        measured.update(run_ratios(path, samples))
    lines = [
        "# Margin model against transistor runs",
        "",
        "Generated by `python3 -m sram16x16.cellmodel check` (`make model-vmin`). Transistor figures are",
        f"mu/sigma of the N-curve bench on the extracted bit cell, {samples} samples with the kit's mismatch.",
        "",
        "| corner | VDD (V) | condition | transistors | model vt | vt / transistors | model all "
        "| all / transistors |",
        "|---|---|---|---|---|---|---|---|",
    ]
    order = list(corner_table())
    for (corner, vdd, condition), value in sorted(measured.items(), key=lambda item: (
            order.index(item[0][0]) if item[0][0] in order else len(order), item[0][1:])):
        if corner not in models["vt"]:
            raise ModelError(f"no model curve for corner {corner!r} of a transistor run")
        modelled = {model: model_at(curves_by_corner[corner], condition, vdd)
                    for model, curves_by_corner in models.items()}
        lines.append(f"| {corner} | {vdd:.3f} | {condition} | {value:.2f} | {modelled['vt']:.2f} "
                     f"| {modelled['vt'] / value:.3f} | {modelled['all']:.2f} | {modelled['all'] / value:.3f} |")

    # Vmin of the transistor runs, between the supplies run
    lines += [
        "",
        "Vmin of the transistor runs is interpolated between the supplies run, on the worse of read and write.",
        "",
        "| corner | Vmin vt (V) | Vmin all (V) | Vmin transistors (V) |",
        "|---|---|---|---|",
    ]
    for corner in sorted(models["vt"], key=list(corner_table()).index):
        points = transistor_points(measured, corner)
        try:
            found = f"{crossing(*zip(*points)):.3f}" if len(points) > 1 else "not run"
        except ModelError:
            found = "not bracketed"
        lines.append(f"| {corner} | {vmin(models['vt'][corner])['worst']:.3f} "
                     f"| {vmin(models['all'][corner])['worst']:.3f} | {found} |")
    lines.append("")
    with open(output, "w") as handle:
        handle.write("\n".join(lines))
    print("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="bit-cell margin model and Vmin")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="block run at one corner: sensitivities and the mu/sigma curves")
    run.add_argument("corner")
    run.add_argument("output", help="sensitivity table, sens_CORNER.csv")
    run.add_argument("--netlist", help="bitcell netlist (default: the build's, drawn cells as extracted)")
    table = commands.add_parser("table", help="Vmin at every corner")
    table.add_argument("output")
    table.add_argument("sensitivities", nargs="+")
    one = commands.add_parser("vmin", help="print the Vmin of one corner in volts")
    one.add_argument("sensitivities")
    one.add_argument("--model", choices=sorted(MODELS), default="vt")
    check = commands.add_parser("check", help="models against transistor runs")
    check.add_argument("output")
    check.add_argument("--model", nargs="+", required=True, help="sens_CORNER.csv files")
    check.add_argument("--runs", nargs="+", required=True, help="spec/values.csv of N-curve runs")
    check.add_argument("--samples", type=int, default=50, help="mismatch samples each run must hold")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "run":
            folder = os.path.join(os.path.dirname(os.path.abspath(arguments.output)), arguments.corner)
            rows = block_run(arguments.corner, folder, netlist=arguments.netlist)
            write_sensitivities(rows, arguments.output)
            coefficients = kit_matching()
            curves_by_model = {model: curves(rows, coefficients, MODELS[model]) for model in MODELS}
            write_curves(curves_by_model, arguments.output.replace("sens_", "curve_"))
            for model, curve in curves_by_model.items():
                limits = vmin(curve)
                print(f"cell model {arguments.corner}, {model}: Vmin read {limits['read']:.3f} V, "
                      f"write {limits['write']:.3f} V, cell {limits['worst']:.3f} V")
        elif arguments.command == "table":
            vmin_table(arguments.sensitivities, arguments.output)
        elif arguments.command == "vmin":
            rows = read_sensitivities(arguments.sensitivities)
            print(f"{vmin(curves(rows, kit_matching(), MODELS[arguments.model]))['worst']:.3f}")
        else:
            check_table(arguments.model, arguments.runs, arguments.output, arguments.samples)
    except (ModelError, margins.MarginError) as error:
        print(f"cell model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
