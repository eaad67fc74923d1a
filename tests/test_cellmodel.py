# Bit-cell margin model

import math
import os

import numpy as np
import pytest

from sram16x16 import cellmodel, model
from sram16x16.model import ModelError

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
COEFFICIENTS = {
    "nmos": {"vt_mv": 4.0, "beta_pct": 1.0, "w_nm": 4.0, "l_nm": 2.0},
    "pmos": {"vt_mv": 2.0, "beta_pct": 1.0, "w_nm": 4.0, "l_nm": 2.0},
}


def case(name):
    return os.path.join(CASES, name)


# Vmin crossing

def test_linear_curve_crosses_at_known_supply():
    supplies = np.arange(0.5, 1.31, 0.1)
    ratios = 10 * (supplies - 0.4)
    print(f"mu/sigma {ratios.round(2)}")
    assert model.crossing(supplies, ratios) == pytest.approx(0.9, abs=1e-9)


def test_crossing_takes_the_highest_fall_under_target():
    supplies = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
    ratios = [6.0, 5.5, 4.0, 4.5, 6.0, 7.0]
    assert model.crossing(supplies, ratios) == pytest.approx(0.8 + 0.1 * 0.5 / 1.5)


@pytest.mark.parametrize("ratios, message", [
    ([3.0, 4.0, 4.5], "under 5.0 at the top supply"),
    ([5.5, 6.0, 7.0], "stays at or above"),
    ([3.0, float("nan"), 7.0], "NaN"),
])
def test_crossing_refuses_curves_without_a_crossing(ratios, message):
    with pytest.raises(ModelError, match=message):
        model.crossing([0.6, 0.8, 1.0], ratios)


def test_crossing_refuses_unequal_lengths_and_falling_supplies():
    with pytest.raises(ModelError):
        model.crossing([0.6, 0.8, 1.0], [4.0, 6.0])
    with pytest.raises(ModelError):
        model.crossing([1.0, 0.8, 0.6], [8.0, 6.0, 4.0])


def test_worst_in_both_orders():
    read, write = [6.0, 4.0], [5.0, 7.0]
    assert list(cellmodel.worst(read, write)) == [5.0, 4.0]
    assert list(cellmodel.worst(write, read)) == [5.0, 4.0]


# First-order sigma

def test_sigma_adds_contributions_in_quadrature():
    assert model.current_sigma([3.0, -4.0], [1.0, 1.0]) == pytest.approx(5.0)
    assert model.current_sigma([1.5, 2.0], [2.0, 2.0]) == pytest.approx(5.0)
    assert model.mu_over_sigma(10.0, [3.0, 4.0], [1.0, 1.0]) == pytest.approx(2.0)


def test_sigma_refuses_missing_threshold_and_flat_current():
    with pytest.raises(ModelError):
        model.current_sigma([3.0, 4.0], [1.0])
    with pytest.raises(ModelError):
        model.mu_over_sigma(10.0, [0.0, 0.0], [1.0, 1.0])


def test_pelgrom_of_the_access_device():
    sigma = model.pelgrom(0.0039, 0.15, 0.13)
    print(f"sigma Vt of a 0.15/0.13 um NMOS: {sigma * 1e3:.2f} mV")
    assert sigma == pytest.approx(0.0039 / math.sqrt(0.0195))
    assert sigma * 1e3 == pytest.approx(27.93, abs=0.01)


# Kit and netlist input

def test_matching_from_a_kit_file():
    coefficients = cellmodel.matching(case("mismatch.lib"))
    assert coefficients["nmos"] == pytest.approx({"vt_mv": 3.9, "beta_pct": 0.5, "w_nm": 4.0, "l_nm": 2.0})
    assert coefficients["pmos"] == pytest.approx({"vt_mv": 2.2, "beta_pct": 0.33, "w_nm": 4.0, "l_nm": 2.0})


def test_parameter_sigma_scales_only_threshold_and_current_factor_with_area():
    nmos = cellmodel.matching(case("mismatch.lib"))["nmos"]
    assert cellmodel.parameter_sigma(nmos, "vt_mv", 0.5, 0.13) == pytest.approx(3.9 / math.sqrt(0.065))
    assert cellmodel.parameter_sigma(nmos, "beta_pct", 0.5, 0.13) == pytest.approx(0.5 / math.sqrt(0.065))
    assert cellmodel.parameter_sigma(nmos, "w_nm", 0.5, 0.13) == 4.0
    assert cellmodel.parameter_sigma(nmos, "l_nm", 0.5, 0.13) == 2.0


def test_matching_refuses_a_missing_coefficient_or_file():
    with pytest.raises(ModelError, match="pmos_delvto_mm"):
        cellmodel.matching(case("mismatch_no_pmos.lib"))
    with pytest.raises(ModelError):
        cellmodel.matching(case("no_such.lib"))


def test_devices_of_an_extracted_cell():
    found = cellmodel.devices(case("inverter.spice"))
    assert [(name, kind, gate, width, length) for name, kind, _, gate, _, _, width, length in found] == [
        ("X0", "nmos", "A", 0.5, 0.13), ("X1", "pmos", "A", 0.15, 0.18)]
    with pytest.raises(ModelError):
        cellmodel.devices(case("mismatch.lib"))


def test_shifted_cell_weakens_both_kinds_for_a_positive_shift():
    text = cellmodel.shifted_cell(case("inverter.spice"), cellmodel.devices(case("inverter.spice")))
    lines = text.splitlines()
    print(text)

    # NMOS gate below its net, PMOS gate above
    assert lines[2].startswith("X0 Y g_x0 VSS VSS sg13_lv_nmos ad=0.1p")
    assert lines[3] == "vdvt_x0 A g_x0 dc 0"
    assert lines[4].startswith("X1 Y g_x1 VDD VDD sg13_lv_pmos ad=0.1p")
    assert lines[5] == "vdvt_x1 g_x1 A dc 0"
    assert lines[-1] == ".ends inverter"

    # sizes and current factor from parameters, each once
    assert lines[2].endswith("pre_layout=0 w={0.5u+dw_x0*1n} l={0.13u+dl_x0*1n} m={1+beta_x0/100}")
    assert lines[4].endswith("pre_layout=0 w={0.15u+dw_x1*1n} l={0.18u+dl_x1*1n} m={1+beta_x1/100}")
    assert lines[2].count(" w=") == 1 and lines[2].count(" l=") == 1


def test_shift_lines_reach_each_parameter():
    assert cellmodel.shift_lines("x4", "vt_mv", 5.0) == ["alter v.xcell.vdvt_x4 dc = 0.005"]
    assert cellmodel.shift_lines("x4", "beta_pct", -1.0) == ["alterparam beta_x4 = -1", "reset"]
    assert cellmodel.shift_lines("x4", "w_nm", 4.0) == ["alterparam dw_x4 = 4", "reset"]
    assert cellmodel.shift_lines("x4", "l_nm", 2.0) == ["alterparam dl_x4 = 2", "reset"]


# Model curves from sensitivity tables

def test_curves_and_vmin_of_a_known_table():
    curve = cellmodel.curves(cellmodel.read_sensitivities(case("sens_tt.csv")), COEFFICIENTS, ("vt_mv",))

    # sigma = sqrt((0.9 * 4)^2 + (2.4 * 2)^2) = 6 uA
    assert list(curve["read"]) == pytest.approx([4.0, 6.0, 8.0])
    assert list(curve["write"]) == pytest.approx([2.0, 6.0, 10.0])
    limits = cellmodel.vmin(curve)
    print(f"Vmin {limits}")
    assert limits["read"] == pytest.approx(0.7)
    assert limits["write"] == pytest.approx(0.75)
    assert limits["worst"] == pytest.approx(0.75)


def test_all_parameters_add_the_current_factor():
    curve = cellmodel.curves(cellmodel.read_sensitivities(case("sens_tt.csv")), COEFFICIENTS,
                             cellmodel.MODELS["all"])

    # sigma = sqrt(6^2 + 4.5^2) = 7.5 uA
    assert list(curve["read"]) == pytest.approx([3.2, 4.8, 6.4])
    assert list(curve["write"]) == pytest.approx([1.6, 4.8, 8.0])
    limits = cellmodel.vmin(curve)
    assert limits["read"] == pytest.approx(0.825)
    assert limits["write"] == pytest.approx(0.8125)
    assert limits["worst"] == pytest.approx(0.825)


def test_curves_refuse_a_missing_parameter():
    rows = [row for row in cellmodel.read_sensitivities(case("sens_tt.csv")) if row["parameter"] != "w_nm"]
    with pytest.raises(ModelError, match="w_nm"):
        cellmodel.curves(rows, COEFFICIENTS, cellmodel.MODELS["all"])


def test_vmin_takes_the_worse_condition_in_both_orders():
    rows = cellmodel.read_sensitivities(case("sens_tt.csv"))
    swapped = [{**row, "condition": "write" if row["condition"] == "read" else "read"} for row in rows]
    limits = cellmodel.vmin(cellmodel.curves(swapped, COEFFICIENTS, ("vt_mv",)))
    assert limits["read"] == pytest.approx(0.75)
    assert limits["write"] == pytest.approx(0.7)
    assert limits["worst"] == pytest.approx(0.75)


def test_model_at_interpolates_and_refuses_outside():
    curve = cellmodel.curves(cellmodel.read_sensitivities(case("sens_tt.csv")), COEFFICIENTS, ("vt_mv",))
    assert cellmodel.model_at(curve, "read", 0.9) == pytest.approx(7.0)
    with pytest.raises(ModelError):
        cellmodel.model_at(curve, "read", 1.2)


def test_sensitivity_table_refuses_garbled_and_missing_files():
    with pytest.raises(ModelError, match="line 3"):
        cellmodel.read_sensitivities(case("sens_garbled.csv"))
    with pytest.raises(ModelError):
        cellmodel.read_sensitivities(case("no_such.csv"))
    with pytest.raises(ModelError):
        cellmodel.read_sensitivities(case("steps_tt.csv"))


# Transistor runs

def test_run_ratios_of_a_values_file():
    ratios = cellmodel.run_ratios(case("values_ncurve.csv"))
    print(ratios)
    assert ratios == pytest.approx({("tt", 0.9, "read"): 10.0, ("ss", 0.7, "read"): 4.0,
                                    ("tt", 0.9, "write"): 8.0, ("ss", 0.7, "write"): 2.5})


@pytest.mark.parametrize("name, message", [
    ("values_ncurve_short.csv", "49 samples"),
    ("values_ncurve_garbled.csv", "sigma/mean nan"),
    ("values_ncurve_twice.csv", "two values"),
    ("values_trim.csv", "no sigma/mean"),
    ("no_such.csv", "No such file"),
])
def test_run_ratios_refuse_bad_files(name, message):
    with pytest.raises(ModelError, match=message):
        cellmodel.run_ratios(case(name))


# Sweeps of the block run

def write_sweep(folder, name, top=0.9, follow=True):
    forced = np.linspace(0.0, top, 901)
    current = 1e-5 * np.sin(2 * np.pi * forced / top)
    node = forced if follow else forced + 0.01
    with open(folder / name, "w") as handle:
        handle.write("v-sweep v(xcell.q) iin v(xcell.qb)\n")
        for row in zip(forced, node, current, top - forced):
            handle.write(" ".join(f"{value:.7e}" for value in row) + "\n")


def test_critical_currents_of_known_sweeps(tmp_path):
    write_sweep(tmp_path, "read_00_nom.txt")
    write_sweep(tmp_path, "write_00_nom.txt")
    currents = cellmodel.critical_currents(str(tmp_path), "00_nom", 0.9)
    print(currents)

    # read: peak while QB stands above Q; write: least current while QB stands below Q
    assert currents["read"] == pytest.approx(1e-5, rel=1e-4)
    assert currents["write"] == pytest.approx(-1e-5, rel=1e-4)


def test_critical_currents_refuse_bad_sweeps(tmp_path):
    write_sweep(tmp_path, "read_00_nom.txt")
    with pytest.raises(cellmodel.margins.MarginError, match="no such file"):
        cellmodel.critical_currents(str(tmp_path), "00_nom", 0.9)
    write_sweep(tmp_path, "write_00_nom.txt")
    with pytest.raises(ModelError, match="not a sweep of Q from 0 to 1.0 V"):
        cellmodel.critical_currents(str(tmp_path), "00_nom", 1.0)
    write_sweep(tmp_path, "write_00_nom.txt", follow=False)
    with pytest.raises(ModelError, match="not a sweep"):
        cellmodel.critical_currents(str(tmp_path), "00_nom", 0.9)
    (tmp_path / "read_00_nom.txt").write_text("v-sweep v(xcell.q) iin v(xcell.qb)\n0 0 1e-6\n")
    with pytest.raises(cellmodel.margins.MarginError):
        cellmodel.critical_currents(str(tmp_path), "00_nom", 0.9)


def test_devices_refuse_a_missing_netlist():
    with pytest.raises(ModelError, match="No such file"):
        cellmodel.devices(case("no_such.spice"))


def test_transistor_points_take_the_worse_condition_in_both_orders():
    measured = {("tt", 0.8, "read"): 6.0, ("tt", 0.8, "write"): 4.0,
                ("tt", 0.9, "read"): 7.0, ("tt", 0.9, "write"): 9.0,
                ("tt", 1.0, "read"): 8.0, ("ss", 0.9, "read"): 1.0, ("ss", 0.9, "write"): 1.0}
    assert cellmodel.transistor_points(measured, "tt") == [(0.8, 4.0), (0.9, 7.0)]
    swapped = {(corner, vdd, "write" if condition == "read" else "read"): value
               for (corner, vdd, condition), value in measured.items()}
    assert cellmodel.transistor_points(swapped, "tt") == [(0.8, 4.0), (0.9, 7.0)]
    assert model.crossing(*zip(*cellmodel.transistor_points(measured, "tt"))) == pytest.approx(0.8 + 0.1 / 3)
