"""Bit-cell margin measurements"""

import numpy as np
import pytest

from sram16x16 import margins, post_margins

VDD = 1.0
STEP = 1e-3


def sweep():
    return np.arange(0.0, VDD + STEP / 2, STEP)


def step_inverter(threshold, low=0.0, high=VDD):
    # 1 mV wide edge, so the ideal square is known to about a millivolt
    forced = sweep()
    output = np.interp(forced, [0.0, threshold, threshold + STEP, VDD], [high, high, low, low])
    return forced, output


# butterfly

@pytest.mark.parametrize("threshold_q, threshold_qb, upper_left, lower_right", [
    (0.5, 0.5, 0.5, 0.5),
    (0.4, 0.5, 0.4, 0.5),
    (0.6, 0.5, 0.5, 0.4),
    (0.5, 0.3, 0.5, 0.3),
    (0.5, 0.7, 0.3, 0.5),
])
def test_butterfly_ideal_inverters(threshold_q, threshold_qb, upper_left, lower_right):
    q_forced, qb_out = step_inverter(threshold_q)
    qb_forced, q_out = step_inverter(threshold_qb)

    lobes = margins.lobe_squares(q_forced, qb_out, qb_forced, q_out)
    snm = margins.read_snm(q_forced, qb_out, qb_forced, q_out)
    print(f"thresholds {threshold_q} {threshold_qb}: lobes {lobes[0]:.4f} {lobes[1]:.4f}")

    assert lobes == pytest.approx((upper_left, lower_right), abs=2e-3)
    assert snm == pytest.approx(min(upper_left, lower_right), abs=2e-3)


def test_butterfly_read_disturbed_low_level():
    # Q can't fall below 0.2 V, so the lobe with Q low shrinks to 0.4 - 0.2
    q_forced, qb_out = step_inverter(0.4)
    qb_forced, q_out = step_inverter(0.5, low=0.2)

    snm = margins.read_snm(q_forced, qb_out, qb_forced, q_out)
    print(f"disturbed cell: {snm:.4f}")
    assert snm == pytest.approx(0.2, abs=2e-3)


def test_butterfly_single_lobe_is_not_positive():
    # Q never falls below 0.45 V, past the 0.4 V trip of the other side, so one state is gone
    q_forced, qb_out = step_inverter(0.4)
    qb_forced, q_out = step_inverter(0.5, low=0.45)

    upper_left, lower_right = margins.lobe_squares(q_forced, qb_out, qb_forced, q_out)
    print(f"monostable cell: lobes {upper_left:.4f} {lower_right:.4f}")
    assert upper_left <= 0
    assert lower_right == pytest.approx(0.5, abs=2e-3)
    assert margins.read_snm(q_forced, qb_out, qb_forced, q_out) <= 0


def test_butterfly_sweep_order_does_not_matter():
    q_forced, qb_out = step_inverter(0.4)
    qb_forced, q_out = step_inverter(0.5)

    forward = margins.read_snm(q_forced, qb_out, qb_forced, q_out)
    backward = margins.read_snm(q_forced[::-1], qb_out[::-1], qb_forced[::-1], q_out[::-1])
    assert backward == pytest.approx(forward, abs=1e-9)


def garbled_butterflies():
    q_forced, qb_out = step_inverter(0.5)
    qb_forced, q_out = step_inverter(0.5)
    with_nan = qb_out.copy()
    with_nan[300] = np.nan
    shuffled = q_forced.copy()
    shuffled[[10, 11]] = shuffled[[11, 10]]
    return {
        "nan": (q_forced, with_nan, qb_forced, q_out),
        "short": (q_forced[:5], qb_out[:5], qb_forced, q_out),
        "lengths": (q_forced, qb_out[:-1], qb_forced, q_out),
        "non_monotonic": (shuffled, qb_out, qb_forced, q_out),
        "empty": ([], [], qb_forced, q_out),
        "flat_output": (q_forced, np.full_like(qb_out, 0.45), qb_forced, q_out),
        "rising_output": (q_forced, q_forced.copy(), qb_forced, q_out),
    }


@pytest.mark.parametrize("case", sorted(garbled_butterflies()))
def test_butterfly_garbled_input_raises(case):
    with pytest.raises(margins.MarginError):
        margins.read_snm(*garbled_butterflies()[case])


# N-curves

def read_ncurve(a=0.1, b=0.5, c=0.9, scale=1e-3):
    forced = sweep()
    current = scale * (forced - a) * (forced - b) * (forced - c)
    return forced, current, VDD - forced


def test_read_ncurve_known_peak():
    # peak of (v - 0.1)(v - 0.5)(v - 0.9) between its first two roots
    offset = 0.4 / np.sqrt(3)
    peak = 1e-3 * (0.16 * offset - offset ** 3)

    icrit = margins.read_critical_current(*read_ncurve())
    print(f"read peak {icrit * 1e6:.3f} uA, expected {peak * 1e6:.3f} uA")
    assert icrit == pytest.approx(peak, rel=1e-3)


def test_read_ncurve_flipped_cell_is_negative():
    forced = sweep()
    current = -1e-3 * (0.9 - forced) * (0.2 + forced)

    icrit = margins.read_critical_current(forced, current, VDD - forced)
    print(f"flipped cell {icrit * 1e6:.3f} uA")
    assert icrit == pytest.approx(-1e-3 * 0.9 * 0.2, rel=1e-3)


@pytest.mark.parametrize("heights", [(10e-6, 20e-6), (20e-6, 10e-6)])
def test_read_ncurve_picks_larger_hump(heights):
    forced = sweep()
    current = (heights[0] * np.exp(-((forced - 0.15) / 0.03) ** 2)
               + heights[1] * np.exp(-((forced - 0.35) / 0.03) ** 2) - 1e-6)

    icrit = margins.read_critical_current(forced, current, VDD - forced)
    assert icrit == pytest.approx(max(heights) - 1e-6, rel=1e-3)


def test_read_ncurve_ignores_current_past_the_diagonal():
    forced, current, other = read_ncurve()
    current = current + 1e-3 * (forced > 0.6)

    icrit = margins.read_critical_current(forced, current, other)
    assert icrit < 30e-6


def write_ncurve(floor):
    forced = sweep()
    current = 1e-3 * (4 * forced * (forced - 0.8) ** 2 + floor)
    return forced, current, VDD - forced


def test_write_ncurve_known_dip():
    icrit = margins.write_critical_current(*write_ncurve(0.005))
    print(f"write dip {icrit * 1e6:.3f} uA")
    assert icrit == pytest.approx(5e-6, rel=1e-3)


def test_write_ncurve_unwritable_cell_is_negative():
    icrit = margins.write_critical_current(*write_ncurve(-0.003))
    assert icrit == pytest.approx(-3e-6, rel=1e-3)


@pytest.mark.parametrize("depths", [(4e-6, 8e-6), (8e-6, 4e-6)])
def test_write_ncurve_picks_deeper_dip(depths):
    forced = sweep()
    current = (20e-6 - depths[0] * np.exp(-((forced - 0.65) / 0.03) ** 2)
               - depths[1] * np.exp(-((forced - 0.85) / 0.03) ** 2))

    icrit = margins.write_critical_current(forced, current, VDD - forced)
    assert icrit == pytest.approx(20e-6 - max(depths), rel=1e-3)


@pytest.mark.parametrize("measure", [margins.read_critical_current,
                                     margins.write_critical_current])
def test_ncurve_garbled_input_raises(measure):
    forced, current, other = read_ncurve()
    with_nan = current.copy()
    with_nan[123] = np.nan
    reversed_pair = forced.copy()
    reversed_pair[[50, 51]] = reversed_pair[[51, 50]]

    for arguments in [(forced, with_nan, other),
                      (forced[:4], current[:4], other[:4]),
                      (forced, current[:-3], other),
                      (reversed_pair, current, other),
                      (forced, current, np.full_like(other, np.inf))]:
        with pytest.raises(margins.MarginError):
            measure(*arguments)


def test_ncurve_without_region_raises():
    forced, current, _ = read_ncurve()
    with pytest.raises(margins.MarginError):
        margins.read_critical_current(forced, current, np.zeros_like(forced))
    with pytest.raises(margins.MarginError):
        margins.write_critical_current(forced, current, np.full_like(forced, 2 * VDD))


# write trip

def write_trip_sweep(trip):
    bitline = sweep()[::-1]
    split = 4 * (bitline - trip)
    return bitline, 0.45 + split / 2, 0.45 - split / 2


@pytest.mark.parametrize("trip", [0.15, 0.3, 0.6])
def test_write_trip_known_voltage(trip):
    voltage = margins.write_trip_voltage(*write_trip_sweep(trip))
    print(f"trip {trip}: measured {voltage:.4f}")
    assert voltage == pytest.approx(trip, abs=1e-4)


def test_write_trip_abrupt_flip():
    bitline = sweep()[::-1]
    q = np.where(bitline > 0.3, 0.9, 0.05)
    voltage = margins.write_trip_voltage(bitline, q, 0.95 - q)
    assert voltage == pytest.approx(0.3, abs=STEP)


def test_write_trip_garbled_input_raises():
    bitline, q, qb = write_trip_sweep(0.3)
    with_nan = q.copy()
    with_nan[10] = np.nan

    cases = {
        "rising": (bitline[::-1], q[::-1], qb[::-1]),
        "never_flips": write_trip_sweep(-0.2),
        "starts_at_0": (bitline, qb, q),
        "nan": (bitline, with_nan, qb),
        "short": (bitline[:3], q[:3], qb[:3]),
        "lengths": (bitline, q[:-1], qb),
    }
    for name, arguments in cases.items():
        with pytest.raises(margins.MarginError):
            margins.write_trip_voltage(*arguments)
        print(f"{name}: raised")


# post script on run folders

def write_table(path, header, columns):
    table = np.column_stack(columns)
    lines = ["  ".join(header)] + ["  ".join(f"{value:.7e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def test_post_butterfly_prints_figure(tmp_path, capsys):
    q_forced, qb_out = step_inverter(0.4)
    qb_forced, q_out = step_inverter(0.5)
    write_table(tmp_path / "butterfly_q.txt", ["v-sweep", "v(xcell.q)", "v(xcell.qb)"],
                [q_forced, q_forced, qb_out])
    write_table(tmp_path / "butterfly_qb.txt", ["v-sweep", "v(xcell.qb)", "v(xcell.q)"],
                [qb_forced, qb_forced, q_out])

    assert post_margins.main(["butterfly", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    value = float(printed.split("rsnm_mv =")[1].split()[0])
    assert value == pytest.approx(400, abs=2)


def test_post_ncurve_prints_figures(tmp_path, capsys):
    forced, current, other = read_ncurve()
    write_table(tmp_path / "ncurve_read.txt", ["v-sweep", "v(xcell.q)", "iin", "v(xcell.qb)"],
                [forced, forced, current, other])
    forced, current, other = write_ncurve(0.005)
    write_table(tmp_path / "ncurve_write.txt", ["v-sweep", "v(xcell.q)", "iin", "v(xcell.qb)"],
                [forced, forced, current, other])

    assert post_margins.main(["ncurve", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert float(printed.split("icrit_write_ua =")[1].split()[0]) == pytest.approx(5.0, rel=1e-3)
    assert float(printed.split("icrit_read_ua =")[1].split()[0]) == pytest.approx(24.63, rel=1e-3)


def test_post_missing_file_fails(tmp_path, capsys):
    assert post_margins.main(["write_trip", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_post_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "write_trip.txt").write_text(
        "v-sweep v(bl) v(xcell.q) v(xcell.qb)\n0.9 0.9 0.9\n0.8 0.8 oops 0.1\n")
    assert post_margins.main(["write_trip", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


def test_post_nan_from_simulator_fails(tmp_path):
    bitline, q, qb = write_trip_sweep(0.3)
    q[40] = np.nan
    write_table(tmp_path / "write_trip.txt", ["v-sweep", "v(bl)", "v(xcell.q)", "v(xcell.qb)"],
                [bitline, bitline, q, qb])
    assert post_margins.main(["write_trip", str(tmp_path)]) == 1


def test_post_stale_plot_fails(tmp_path, capsys):
    # a failed second sweep leaves the first one's vectors, QB falling against the Q sweep
    q_forced, qb_out = step_inverter(0.4)
    write_table(tmp_path / "butterfly_q.txt", ["v-sweep", "v(xcell.q)", "v(xcell.qb)"],
                [q_forced, q_forced, qb_out])
    write_table(tmp_path / "butterfly_qb.txt", ["v-sweep", "v(xcell.qb)", "v(xcell.q)"],
                [q_forced, qb_out, q_forced])

    assert post_margins.main(["butterfly", str(tmp_path)]) == 1
    assert "does not follow its source" in capsys.readouterr().err


def test_post_misspelt_node_fails(tmp_path, capsys):
    # a source on a net that the cell lacks leaves the cell at its metastable point
    forced, current, _ = read_ncurve()
    stuck = np.full_like(forced, 0.614)
    for name in ("ncurve_read.txt", "ncurve_write.txt"):
        write_table(tmp_path / name, ["v-sweep", "v(xcell.q)", "iin", "v(xcell.qb)"],
                    [forced, stuck, current, stuck])

    assert post_margins.main(["ncurve", str(tmp_path)]) == 1
    assert "does not follow its source" in capsys.readouterr().err


def test_post_short_sweep_fails(tmp_path, monkeypatch, capsys):
    bitline, q, qb = write_trip_sweep(0.3)
    keep = bitline > 0.2
    write_table(tmp_path / "write_trip.txt", ["v-sweep", "v(bl)", "v(xcell.q)", "v(xcell.qb)"],
                [bitline[keep], bitline[keep], q[keep], qb[keep]])
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")

    assert post_margins.main(["write_trip", str(tmp_path)]) == 1
    assert "not 0 to 1.0 V" in capsys.readouterr().err
