import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import clock_phases  # noqa: E402
import gen_benches  # noqa: E402

CASES = ROOT / "tests" / "cases" / "clock_phases"


def threshold_probe(threshold, calls):
    def probe(phase):
        calls.append(phase)
        return phase >= threshold
    return probe


def write_run(folder, name, case, time="612.4 598.1 4.6\n"):
    run = folder / name / "spec" / "readwrite" / "ss_vdd_0.9"
    run.mkdir(parents=True)
    shutil.copy(CASES / case, run / "run.log")
    if time is not None:
        (folder / f"{name}.time").write_text(time)


# bisection against a known limit

def test_bisection_finds_a_known_limit():
    calls = []
    assert clock_phases.bisect(threshold_probe(3.6, calls), 2.0, 10.0, 0.25) == (3.75, 3.5)
    assert calls == [6.0, 4.0, 3.0, 3.5, 3.75]


def test_bisection_keeps_resolution_between_grid_points():
    calls = []
    shortest, failing = clock_phases.bisect(threshold_probe(7.13, calls), 2.0, 10.0, 0.25)
    assert failing < 7.13 <= shortest
    assert shortest - failing <= 0.25


def test_bisection_probes_an_untested_lower_bound():
    calls = []
    assert clock_phases.bisect(threshold_probe(1.0, calls), 2.0, 10.0, 0.25) == (2.0, None)
    assert calls[-1] == 2.0


def test_bisection_never_passes_below_a_failing_nominal():
    calls = []
    assert clock_phases.bisect(threshold_probe(12.0, calls), 2.0, 10.0, 0.25) == (10.0, 9.75)


# verdict of one run

def test_passing_run_reads_its_figures(tmp_path):
    write_run(tmp_path, "h4.00_l10.00", "passing.log")
    figures = clock_phases.read_run(tmp_path, "h4.00_l10.00")
    assert clock_phases.passed(figures)
    assert figures["write_time_ns"] == pytest.approx(3.912)
    assert figures["write_margin_ns"] == pytest.approx(0.873)
    assert figures["wall_s"] == pytest.approx(612.4)
    assert figures["cpu_s"] == pytest.approx(602.7)


def test_run_with_errors_fails(tmp_path):
    write_run(tmp_path, "h3.00_l10.00", "failing.log")
    figures = clock_phases.read_run(tmp_path, "h3.00_l10.00")
    assert not clock_phases.passed(figures)
    assert "q_margin_ns" not in figures


def test_undecided_start_fails():
    assert not clock_phases.passed({"errors": 0, "checked": 256, "start_split": 0.5})


def test_partly_checked_run_is_an_error():
    with pytest.raises(ValueError):
        clock_phases.passed({"errors": 0, "checked": 128, "start_split": 1.0})


@pytest.mark.parametrize("case", ["unfinished.log", "garbled.log"])
def test_run_without_errors_figure_is_an_error(tmp_path, case):
    write_run(tmp_path, "h3.00_l10.00", case)
    with pytest.raises(ValueError):
        clock_phases.read_run(tmp_path, "h3.00_l10.00")


def test_run_without_its_time_is_an_error(tmp_path):
    write_run(tmp_path, "h3.00_l10.00", "passing.log", time=None)
    with pytest.raises(ValueError):
        clock_phases.read_run(tmp_path, "h3.00_l10.00")


def test_time_of_a_command_that_failed(tmp_path):
    path = tmp_path / "run.time"
    path.write_text("Command exited with non-zero status 1\n600.0 590.0 3.0\n")
    assert clock_phases.read_time(path) == (600.0, 593.0)
    path.write_text("")
    with pytest.raises(ValueError):
        clock_phases.read_time(path)


def test_missing_run_folder_is_an_error(tmp_path):
    with pytest.raises(ValueError):
        clock_phases.read_run(tmp_path, "h5.00_l10.00")


def fake_signoff(case):
    """Stands in for the signoff run: leaves the given log and a run time in the run folder."""
    def run(command, cwd, stdout, stderr):
        out = Path(cwd) / command[command.index("--out") + 1]
        write_run(out.parent, out.name, case)
    return run


def test_phase_search_stops_on_a_run_that_did_not_finish(tmp_path, monkeypatch):
    monkeypatch.setattr(clock_phases, "ROOT", tmp_path)
    monkeypatch.setattr(clock_phases.subprocess, "run", fake_signoff("unfinished.log"))
    arguments = clock_phases.argparse.Namespace(folder="phases", phase=["high", "low"], lowest=2.0,
                                                resolution=0.25)
    with pytest.raises(SystemExit) as stop:
        clock_phases.phases(arguments)
    assert "FAIL" in str(stop.value.code)


def test_phase_search_stops_when_the_nominal_cycle_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(clock_phases, "ROOT", tmp_path)
    monkeypatch.setattr(clock_phases.subprocess, "run", fake_signoff("failing.log"))
    arguments = clock_phases.argparse.Namespace(folder="phases", phase=["high", "low"], lowest=2.0,
                                                resolution=0.25)
    with pytest.raises(SystemExit) as stop:
        clock_phases.phases(arguments)
    assert "nominal" in str(stop.value.code)
    assert not (tmp_path / "phases" / "h6.00_l10.00").exists()


def test_phase_search_runs_and_reuses(tmp_path, monkeypatch):
    monkeypatch.setattr(clock_phases, "ROOT", tmp_path)
    monkeypatch.setattr(clock_phases.subprocess, "run", fake_signoff("passing.log"))
    runs = clock_phases.PhaseRuns(tmp_path / "phases")
    (tmp_path / "phases").mkdir()
    assert runs.run(6.0, 10.0)
    assert (tmp_path / "phases" / "readwrite_h6.00_l10.00.sp").is_file()

    # a second call must not run again
    monkeypatch.setattr(clock_phases.subprocess, "run", None)
    assert runs.run(6.0, 10.0)


# phase variants of readwrite

def test_variant_clock_has_its_own_phases():
    high_short = gen_benches.phase_variant(4e-9, 10e-9)
    low_short = gen_benches.phase_variant(10e-9, 4e-9)
    assert "pulse(0 {vdd} 4.9250n 0.1500n 0.1500n 3.8500n 14.0000n)" in high_short
    assert "pulse(0 {vdd} 4.9250n 0.1500n 0.1500n 9.8500n 14.0000n)" in low_short


def test_variant_inputs_change_at_the_fall():
    sequence = gen_benches.Sequence(14e-9, high=4e-9)
    assert sequence.fall(2) == pytest.approx(5e-9 + 28e-9 + 4e-9)

    # reset ends at the first fall, 9 ns with a 4 ns high phase
    assert "pwl(0 0 9.0000n 0 9.1500n {vdd})" in gen_benches.phase_variant(4e-9, 10e-9)
    assert "pwl(0 0 15.0000n 0 15.1500n {vdd})" in gen_benches.phase_variant(10e-9, 4e-9)


def test_variant_checks_before_the_next_rise():
    deck = gen_benches.phase_variant(4e-9, 10e-9)
    # cycle 16 ends at the rise of cycle 17: 5 + 17 * 14 = 243 ns
    assert "meas tran q16b0 find v(Q0) at=242.5000n" in deck
    assert 'echo "checked = 256"' in deck
    assert "sae_margin_ns" in deck and "precharge_deficit_mv" in deck


def test_committed_benches_are_unchanged():
    for name, text in (("readwrite", gen_benches.readwrite()), ("march", gen_benches.march()),
                       ("power", gen_benches.power()), ("reset", gen_benches.reset()),
                       ("standby", gen_benches.standby()), ("power_split/pins", gen_benches.power_split_pins())):
        assert (ROOT / "benches" / f"{name}.sp").read_text() == text, name


def test_power_variant_runs_at_its_period():
    deck = gen_benches.power(20e-9)
    assert "pulse(0 {vdd} 4.9250n 0.1500n 0.1500n 9.8500n 20.0000n)" in deck
    # six measured pairs from the rise of cycle 3 to the rise of cycle 15
    assert "meas tran i_vdd avg i(vdd) from=65.0000n to=305.0000n" in deck


# slow clock

def test_slow_clock_table_reads_every_node():
    figures, table = clock_phases.slow_clock_table(CASES / "slow_clock.log")
    assert "| c0_xsa_tail | 212.50 | 480.25 |" in table
    assert "| bl0 | 0.31 | 0.42 |" in table


def test_slow_clock_table_needs_both_figures():
    with pytest.raises(ValueError):
        clock_phases.slow_clock_table(CASES / "slow_clock_no_rail.log")


def test_slow_clock_table_needs_figures():
    with pytest.raises(ValueError):
        clock_phases.slow_clock_table(CASES / "passing.log")


def run_ngspice(tmp_path, source, phases):
    lines = ["drift measure check", "vsupply SUPPLY 0 1.2", f"vnode node 0 {source}", "rnode node 0 1k",
             ".tran 1n 100n", ".control", "set num_threads=1", "run"]
    lines += gen_benches.drift_measures("v(node)", "node", phases, settle=5e-9)
    lines += [".endc", ".end"]
    (tmp_path / "drift.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "drift.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    log = tmp_path / "drift.log"
    log.write_text(result.stdout)
    assert result.returncode == 0, result.stderr
    return clock_phases.ngspice_log.read_figures(log, ("drift_node_mv", "rail_node_mv"))


@pytest.mark.parametrize("source", ["pwl(0 1.2 70n 1.2 95n 0.9 100n 0.9)",
                                    "pwl(0 1.2 10n 1.2 45n 0.9 50n 0.9 60n 1.2 100n 1.2)"])
def test_drift_takes_the_worst_phase_in_either_order(tmp_path, source):
    # the node sags by 300 mV in one phase and ends there; the other phase moves it by 150 mV at most
    figures = run_ngspice(tmp_path, source, [(0, 50e-9), (50e-9, 100e-9)])
    assert figures["drift_node_mv"] == pytest.approx(300, abs=15)
    assert figures["rail_node_mv"] == pytest.approx(300, abs=15)


def test_drift_of_a_held_node_is_zero(tmp_path):
    figures = run_ngspice(tmp_path, "dc 0", [(0, 50e-9), (50e-9, 100e-9)])
    assert figures["drift_node_mv"] == pytest.approx(0, abs=0.01)
    assert figures["rail_node_mv"] == pytest.approx(0, abs=0.01)


def test_phase_search_finds_both_known_limits(tmp_path, monkeypatch, capsys):
    # the high phase passes from 3.6 ns and the low phase from 7.3 ns
    def run(command, cwd, stdout, stderr):
        out = Path(cwd) / command[command.index("--out") + 1]
        high, low = (float(part[1:]) for part in out.name.split("_"))
        case = "passing.log" if high >= 3.6 and low >= 7.3 else "failing.log"
        write_run(out.parent, out.name, case)

    monkeypatch.setattr(clock_phases, "ROOT", tmp_path)
    monkeypatch.setattr(clock_phases.subprocess, "run", run)
    arguments = clock_phases.argparse.Namespace(folder="phases", phase=["high", "low"], lowest=2.0,
                                                resolution=0.25)
    clock_phases.phases(arguments)
    output = capsys.readouterr().out
    assert "high phase: shortest passing 3.75 ns, longest failing 3.50 ns" in output
    assert "low phase: shortest passing 7.50 ns, longest failing 7.25 ns" in output
    assert "| 10.00 | 7.25 | 17 |" in output
