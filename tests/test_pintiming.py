# Pin timing measurements

import math
import os

import pytest

from sram16x16 import pintiming
from sram16x16.pintiming import (MeasurementError, Search, bisect, charge, crossing, ctrl_cases, holds,
                                 output_figures, read_waves, value_at)

CASES = os.path.join(os.path.dirname(__file__), "cases", "pintiming")
VDD = 0.9


def threshold_run(thresholds, calls=None):
    def run(offsets):
        if calls is not None:
            calls.append(dict(offsets))
        return {name: offset >= thresholds[name] for name, offset in offsets.items()}
    return run


def test_bisection_finds_each_threshold():
    thresholds = {"early": -0.734, "late": 1.218}
    searches = [Search(name, -1.5, 2.5) for name in thresholds]
    calls = []
    found = bisect(searches, threshold_run(thresholds, calls), 0.01, log=print)
    print(f"found {found} in {len(calls)} runs")
    for name, threshold in thresholds.items():
        assert threshold <= found[name] <= threshold + 0.01
    assert len(calls) <= 12


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_bisection_keeps_searches_apart(order):
    thresholds = dict(zip(order, (0.1, 0.9)))
    found = bisect([Search(name, 0.0, 2.0) for name in sorted(thresholds)], threshold_run(thresholds), 0.01,
                   log=print)
    assert found[order[0]] == pytest.approx(0.1, abs=0.01)
    assert found[order[1]] == pytest.approx(0.9, abs=0.01)


def test_bisection_rejects_a_pass_at_the_low_end():
    with pytest.raises(MeasurementError, match="passes at the low end"):
        bisect([Search("x", -1.5, 2.5)], threshold_run({"x": -2.0}), 0.01, log=print)


def test_bisection_rejects_a_fail_at_the_high_end():
    with pytest.raises(MeasurementError, match="fails at the high end"):
        bisect([Search("x", -1.5, 2.5)], threshold_run({"x": 3.0}), 0.01, log=print)


def test_bisection_rejects_a_missing_verdict():
    with pytest.raises(KeyError):
        bisect([Search("x", 0.0, 1.0)], lambda offsets: {}, 0.01, log=print)


def test_wave_file_is_read():
    waves = read_waves(os.path.join(CASES, "capture.txt"))
    assert sorted(waves) == ["time", "v(ra0_x)", "v(rd_x)"]
    assert value_at(waves, "v(ra0_x)", 1.5e-9) == pytest.approx(0.225)


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "unreadable number"),
    ("short_row.txt", "2 fields, 3 expected"),
    ("missing.txt", "no wave file"),
])
def test_broken_wave_files_fail(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_waves(os.path.join(CASES, name))


def test_capture_is_judged_at_both_times():
    waves = read_waves(os.path.join(CASES, "capture.txt"))
    times = (3e-9, 5e-9)
    assert holds(waves, [("v(ra0_x)", 1), ("v(rd_x)", 0)], times, VDD)
    assert not holds(waves, [("v(ra0_x)", 0), ("v(rd_x)", 0)], times, VDD)
    assert not holds(waves, [("v(ra0_x)", 1), ("v(rd_x)", 1)], times, VDD)

    # halfway at 2 ns is neither level
    assert not holds(waves, [("v(ra0_x)", 1)], (2e-9,), VDD)
    assert not holds(waves, [("v(ra0_x)", 0)], (2e-9,), VDD)


def test_capture_outside_the_run_or_of_an_unsaved_node_fails():
    waves = read_waves(os.path.join(CASES, "capture.txt"))
    with pytest.raises(MeasurementError, match="outside the run"):
        holds(waves, [("v(ra0_x)", 1)], (6e-9,), VDD)
    with pytest.raises(MeasurementError, match="no vector"):
        holds(waves, [("v(ra1_x)", 1)], (3e-9,), VDD)


def rc_step(farads, ohms=1000.0, start=1e-9, points=4000, stop=3e-9):
    times = [stop * index / points for index in range(points + 1)]
    source = [VDD if time >= start else 0.0 for time in times]
    pin = [VDD * (1 - math.exp(-(time - start) / (ohms * farads))) if time >= start else 0.0
           for time in times]
    return {"time": times, "s": source, "p": pin}


@pytest.mark.parametrize("farads", [2e-15, 30e-15])
def test_charge_over_swing_gives_the_capacitance(farads):
    waves = rc_step(farads)
    found = charge(waves, "s", "p", 1000.0, 0.9e-9, 2.9e-9) / VDD
    print(f"{farads * 1e15:.1f} fF read as {found * 1e15:.3f} fF")
    assert found == pytest.approx(farads, rel=0.03)


def test_charge_window_outside_the_run_fails():
    with pytest.raises(MeasurementError, match="outside the run"):
        charge(rc_step(2e-15), "s", "p", 1000.0, 2e-9, 4e-9)


def test_crossing_tells_rise_from_fall():
    waves = read_waves(os.path.join(CASES, "capture.txt"))
    assert crossing(waves, "v(ra0_x)", 0.45, "rise", 0.0) == pytest.approx(2e-9)
    assert crossing(waves, "v(rd_x)", 0.225, "fall", 0.0) == pytest.approx(2.5e-9)
    with pytest.raises(MeasurementError, match="does not fall"):
        crossing(waves, "v(ra0_x)", 0.45, "fall", 0.0)


def edge(times, start, duration, rising):
    values = []
    for time in times:
        part = min(max((time - start) / duration, 0.0), 1.0)
        values.append(VDD * (part if rising else 1 - part))
    return values


def test_output_figures_from_known_edges(monkeypatch):
    monkeypatch.setattr(pintiming, "Q_LOADS_FF", (10,))
    times = [index * 1e-11 for index in range(2001)]
    sae = [VDD if 1e-9 <= time < 3e-9 or 13e-9 <= time < 15e-9 else 0.0 for time in times]
    q = [rise if time < 10e-9 else fall for time, rise, fall in
         zip(times, edge(times, 2e-9, 0.5e-9, True), edge(times, 15e-9, 1e-9, False))]
    figures = output_figures({"time": times, "sae": sae, "q0": q}, VDD)
    print(figures)
    assert figures["sae_to_q_rise_10ff"] == pytest.approx(1.25, abs=0.02)
    assert figures["q_rise_time_10ff"] == pytest.approx(0.4, abs=0.02)
    assert figures["sae_to_q_fall_10ff"] == pytest.approx(2.5, abs=0.02)
    assert figures["q_fall_time_10ff"] == pytest.approx(0.8, abs=0.02)


def test_output_without_a_fall_fails(monkeypatch):
    monkeypatch.setattr(pintiming, "Q_LOADS_FF", (10,))
    times = [index * 1e-11 for index in range(2001)]
    sae = [VDD if 1e-9 <= time < 3e-9 or 13e-9 <= time < 15e-9 else 0.0 for time in times]
    with pytest.raises(MeasurementError, match="does not fall"):
        output_figures({"time": times, "sae": sae, "q0": edge(times, 2e-9, 0.5e-9, True)}, VDD)


def test_ctrl_cases_capture_the_right_levels():
    cases, searches = ctrl_cases()
    checks = {name: dict(case_checks) for case in cases for name, case_checks in case.checks.items()}
    assert len(searches) == len(checks) == 36
    assert checks["a2_setup_rise"] == {"ra2": 1}
    assert checks["a2_hold_rise"] == {"ra2": 0}
    assert checks["ce_read_setup_rise"] == {"rd": 1, "wr": 0, "ts": 0}
    assert checks["ce_write_setup_rise"] == {"rd": 0, "wr": 1, "ts": 0}
    assert checks["we_setup_rise"] == {"rd": 0, "wr": 1, "ts": 0}
    assert checks["we_hold_rise"] == {"rd": 1, "wr": 0, "ts": 0}
    assert checks["tsplit_setup_fall"] == {"rd": 1, "wr": 0, "ts": 0}
    assert checks["rst_n_recovery"]["wr"] == 1 and checks["rst_n_recovery"]["ra0"] == 1
    assert checks["rst_n_removal"]["wr"] == 0 and checks["rst_n_removal"]["ra0"] == 0


def test_moving_input_sources_take_their_offset():
    cases, _ = ctrl_cases()
    case = next(case for case in cases if "we_setup_fall" in case.checks)
    source = case.source("we")
    print(source)
    assert source.startswith("pwl(0 {vdd}")
    assert "{(3.5-we_setup_fall)*1e-9} {vdd}" in source
    assert source.endswith("{(3.5-we_setup_fall+0.15)*1e-9} 0)")


def test_bench_without_signoff_settings_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert pintiming.main(["ctrl"]) == 2


POINTS = {"default": ["ss_vdd_0.9", "ff_vdd_1.32"], "capacitance": ["capacitance_tt/tt_vdd_1.2", "ss_vdd_0.9"]}


def write_runs(out, skip=None, garble=None):
    for bench in ("ctrl", "data", "capacitance", "output"):
        for point in POINTS.get(bench, POINTS["default"]):
            folder, _, name = point.rpartition("/")
            path = out / (folder or bench) / "spec" / f"pin_{bench}" / name
            path.mkdir(parents=True)
            lines = ["pintiming: progress line"]
            for index, figure in enumerate(pintiming.expected_figures(bench)):
                if (bench, figure, name) == skip:
                    continue
                value = "0.1.2" if (bench, figure, name) == garble else f"{index * 0.125:.3f}"
                lines.append(f"{figure} = {value}")
            (path / "command.log").write_text("\n".join(lines) + "\n")


def test_table_of_complete_runs(tmp_path):
    write_runs(tmp_path)
    rows, missing = pintiming.table(str(tmp_path), ("ctrl", "data", "capacitance", "output"), POINTS)
    text = pintiming.print_table(rows, POINTS)
    print(text)
    assert missing == []
    assert "| data | d_setup_fall_ns | 0.125 | 0.125 |  |" in text
    assert "| capacitance | cin_rst_n_ff | 0.125 |  | 0.125 |" in text
    assert text.splitlines()[0] == "| Bench | Figure | ss_vdd_0.9 | ff_vdd_1.32 | tt_vdd_1.2 |"


def test_table_marks_a_missing_figure(tmp_path):
    write_runs(tmp_path, skip=("ctrl", "we_hold_fall_ns", "ff_vdd_1.32"))
    rows, missing = pintiming.table(str(tmp_path), ("ctrl", "data", "capacitance", "output"), POINTS)
    assert missing == ["ctrl: no we_hold_fall_ns at ff_vdd_1.32"]
    assert "FAILED" in pintiming.print_table(rows, POINTS)


def test_table_fails_on_a_missing_run(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "output" / "spec" / "pin_output" / "ss_vdd_0.9" / "command.log").unlink()
    rows, missing = pintiming.table(str(tmp_path), ("output",), POINTS)
    assert missing[0].startswith("no log")
    assert len(missing) == 1 + len(pintiming.expected_figures("output"))


def test_table_fails_on_a_garbled_figure(tmp_path):
    write_runs(tmp_path, garble=("data", "dck_after_clk_ns", "ss_vdd_0.9"))
    rows, missing = pintiming.table(str(tmp_path), ("data",), POINTS)
    assert "is no number" in missing[0]
    assert "FAILED" in pintiming.print_table(rows, POINTS)
