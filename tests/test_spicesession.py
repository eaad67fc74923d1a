from sram16x16.spicesession import failure


def test_recovered_singular_matrix_is_no_failure():
    output = ["Warning: singular matrix:  check node n.xtiming.xmpw4.nsg13_lv_pmos#NOI\n",
              "Note: Starting dynamic gmin stepping\n", "Note: Dynamic gmin stepping completed\n"]
    assert failure(output) is None


def test_failed_operating_point_is_a_failure():
    output = ["Warning: singular matrix:  check node x\n", "Error: no convergence in operating point\n",
              "run simulation(s) aborted\n"]
    assert failure(output) == "Error: no convergence in operating point"


def test_singular_matrix_error_is_a_failure():
    assert failure(["Error: singular matrix in transient analysis\n"]) is not None


def test_timestep_too_small_is_a_failure():
    assert failure(["doAnalyses: TRAN:  Timestep too small; time = 2.57e-07\n"]) is not None


def test_echoed_marker_is_ignored():
    assert failure(["echo errors = 0\n", "END_OF_STEP_3\n"]) is None


def test_error_count_figure_is_no_failure():
    assert failure(["errors = 0\n"]) is None
    assert failure(["  power_errors = 2\n"]) is None


def test_error_line_without_echo_is_a_failure():
    assert failure(["Error on line 12: unknown subckt\n"]) == "Error on line 12: unknown subckt"
