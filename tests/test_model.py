import pytest

from sram16x16 import modelbench
from sram16x16.model import ReadPath, ReadSide, error_pct
from sram16x16.spicesession import SimulationError, figures


def path(zero_sense=1.0, one_sense=1.0, zero_current=10.0, one_current=10.0):
    return ReadPath(vdd=1.0, decode_ns=1.5, wordline_ns=0.25, sae_delay_ns=0.5,
                    zero=ReadSide(zero_current, 20.0, zero_sense), one=ReadSide(one_current, 20.0, one_sense))


def test_split_of_a_known_bitline():
    # 20 fF pulled 0.1 V by 10 uA takes 0.2 ns
    assert ReadSide(10.0, 20.0, 1.0).split_ns(1.0) == pytest.approx(0.2)
    assert ReadSide(10.0, 20.0, 1.0).split_ns(1.2) == pytest.approx(0.24)


def test_access_adds_its_four_steps():
    assert path().access_ns(path().zero) == pytest.approx(1.5 + 0.25 + 0.2 + 1.0)


def test_worst_side_in_both_orders():
    assert path(zero_sense=1.4, one_sense=1.0).worst_access_ns() == pytest.approx(3.35)
    assert path(zero_sense=1.0, one_sense=1.4).worst_access_ns() == pytest.approx(3.35)
    assert path(zero_current=5.0).worst_access_ns() == pytest.approx(3.15)
    assert path(one_current=5.0).worst_access_ns() == pytest.approx(3.15)
    assert path(zero_current=5.0).worst_split_ns() == pytest.approx(2.15)
    assert path(one_current=5.0).worst_split_ns() == pytest.approx(2.15)


def test_clock_to_q_takes_the_slower_side():
    assert path(zero_sense=1.4).clock_to_q_ns(10.0) == pytest.approx(11.9)
    assert path(one_sense=1.4).clock_to_q_ns(10.0) == pytest.approx(11.9)


def test_error_sign():
    assert error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert error_pct(9.0, 10.0) == pytest.approx(-10.0)


@pytest.mark.parametrize("current, bitline", [(0.0, 20.0), (-5.0, 20.0), (10.0, 0.0)])
def test_bad_parameters_fail(current, bitline):
    with pytest.raises(ValueError):
        ReadSide(current, bitline, 1.0).split_ns(1.0)


def test_no_transistor_time_fails():
    with pytest.raises(ValueError):
        error_pct(3.0, 0.0)


def found(times):
    values = {f"{figure}{bit}_ns": 3.0 for bit in range(16) for figure in ("access", "split", "clock_to_q")}
    values.update(times)
    return values


def test_worst_bit_in_both_orders():
    assert modelbench.worst_bit(found({"access3_ns": 3.5, "access12_ns": 3.2})) == (3, 3.5)
    assert modelbench.worst_bit(found({"access3_ns": 3.2, "access12_ns": 3.5})) == (12, 3.5)
    assert modelbench.worst_bit(found({"split5_ns": 3.5, "access12_ns": 3.6}), "split") == (5, 3.5)


def test_compared_figures_take_the_worst_bit():
    transistors = found({"access7_ns": 3.6, "split2_ns": 3.3, "clock_to_q9_ns": 12.5})
    transistors.update(timepoints=400, bl_split_at_wlen_mv=0.2)
    compared = modelbench.compared_figures(path(), transistors)
    assert compared["access_transistor_ns"] == 3.6 and compared["access_worst_bit"] == 7
    assert compared["split_transistor_ns"] == 3.3 and compared["clock_to_q_transistor_ns"] == 12.5
    # the model gives 2.95 ns against 3.6
    assert compared["access_error_pct"] == pytest.approx(100 * 0.65 / 3.6)


def test_figures_read_and_refuse():
    assert figures("decode_ns = 1.25\nother = 2\n", ["decode_ns"]) == {"decode_ns": 1.25}
    with pytest.raises(SimulationError):
        figures("decode_ns = 1.25\n", ["decode_ns", "wordline_ns"])
    with pytest.raises(SimulationError):
        figures("decode_ns = \n", ["decode_ns"])
    with pytest.raises(SimulationError):
        figures("Error: measure t_q_fall : out of interval\ndecode_ns = 1.25\n", ["decode_ns"])


def test_flat_names_under_the_macro():
    text = ".ic v(xdut.xarray.xr0c0.q)=0\nlet split = v(xdut.BL0) - v(xcell.q)"
    assert modelbench.flat_names(text) == ".ic v(xdut.xarray_xr0c0_q)=0\nlet split = v(xdut.BL0) - v(xcell.q)"


def test_macro_read_times_the_second_read_on_every_bit():
    deck = modelbench.macro_read_deck(".include header", ".include cells")
    assert deck.splitlines()[1:3] == [".include header", ".include cells"]
    assert deck.count("meas tran t_split") == 16
    # the second read starts at the third rising edge, 45 ns, and SAE follows its fall at 55 ns
    assert "meas tran t_split0 when split0=$&split_level rise=1 from=45.0000n" in deck
    assert "meas tran t_sae when v(xdut.SAE)=$&vhalf rise=1 from=55.0000n" in deck
    assert "xdut.xarray_xr1c0_q" in deck and "xdut.xarray.xr1c0.q" not in deck
