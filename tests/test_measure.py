import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from paitra import measure

CASES = Path(__file__).parent / "cases"


# reading ngspice tables

def test_reads_real_and_complex_columns():
    frequency, output, current = measure.read_table(CASES / "ac_table.dat", ["frequency", "v(b)", "i(v1)"])
    assert frequency[0] == 1e3
    assert output[0] == pytest.approx(0.99996052314 - 6.2829372668e-03j)
    assert current[-1] == pytest.approx(-3.9323175928e-06 - 6.2584778271e-05j)


def test_reads_transient_columns_by_name():
    time, a, b = measure.read_table(CASES / "tran_table.dat", ["time", "v(a)", "v(b)"])
    assert list(a) == [1.0, 2.0, 3.0] and list(b) == [0.5, 0.25, 0.125] and time[-1] == 2e-9


@pytest.mark.parametrize("name", ["missing.dat", "garbled_table.dat", "ragged_table.dat", "empty_table.dat"])
def test_bad_tables_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / name, ["time", "v(a)"])


def test_missing_column_fails():
    with pytest.raises(measure.MeasureError, match="lacks"):
        measure.read_table(CASES / "tran_table.dat", ["time", "v(c)"])


# edges and sampling instants

def square_gate(period=1e-6, high=3.3, points_per_period=200, periods=10, duty=0.5):
    time = np.linspace(0, period * periods, points_per_period * periods + 1)
    phase = (time % period) / period
    return time, np.where(phase < duty, high, 0.0)


def test_crossings_tell_rise_from_fall():
    time = np.linspace(0, 1, 100001)
    signal = np.sin(2 * np.pi * time)
    assert measure.crossings(time, signal, 0.5, "rise") == pytest.approx([1 / 12], abs=1e-4)
    assert measure.crossings(time, signal, 0.5, "fall") == pytest.approx([5 / 12], abs=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, signal, 0.5, "both")


def ramp_gates(lead_b):
    """An NMOS gate high from 100 ns to 600 ns with 2 ns edges, and its PMOS gate moving lead_b earlier."""
    time = np.linspace(0, 1e-6, 100001)

    def pulse(shift):
        rise = np.clip((time - 100e-9 + shift) / 2e-9, 0, 1)
        fall = np.clip((602e-9 - shift - time) / 2e-9, 0, 1)
        return 3.3 * np.minimum(rise, fall)

    return time, pulse(0.0), 3.3 - pulse(lead_b)


@pytest.mark.parametrize("lead_b", [0.5e-9, -0.5e-9])
def test_switch_events_take_the_earlier_gate(lead_b):
    time, gate, gate_b = ramp_gates(lead_b)
    earlier = min(0.0, -lead_b)
    # the earlier gate leaves its rail at the start of its edge, to the record's 10 ps step
    assert measure.switch_events(time, gate, gate_b, 3.3, "close") == pytest.approx([100e-9 + earlier], abs=1.1e-11)
    assert measure.switch_events(time, gate, gate_b, 3.3, "open") == pytest.approx([600e-9 + earlier], abs=1.1e-11)


@pytest.mark.parametrize("lead_b", [0.5e-9, -0.5e-9])
def test_held_value_leaves_out_the_gate_coupling(lead_b):
    # the output takes 1.3% of both gates' edges through the switch overlap, as REFP did at ff, 2.97 V
    time, gate, gate_b = ramp_gates(lead_b)
    output = 1.0 + 0.013 * (gate_b - gate) / 2
    coupled_at_rest = 1.0 + 0.013 * (0.0 - 3.3) / 2
    opening = measure.switch_events(time, gate, gate_b, 3.3, "open")
    assert measure.held_at(time, output, opening)[0] == pytest.approx(coupled_at_rest, abs=1e-5)
    # at the 2% crossing the held value would have been 0.43 mV off
    assert abs(output[np.searchsorted(time, 600.04e-9 - max(lead_b, 0))] - coupled_at_rest) > 4e-4


def test_switch_events_fail_on_gates_that_do_not_pair():
    time, gate, _ = ramp_gates(0.0)
    with pytest.raises(measure.MeasureError):
        measure.switch_events(time, gate, np.full_like(time, 3.3), 3.3, "open")
    _, _, late_b = ramp_gates(-200e-9)
    with pytest.raises(measure.MeasureError):
        measure.switch_events(time, gate, late_b, 3.3, "open")
    with pytest.raises(measure.MeasureError):
        measure.switch_events(time, gate, gate, 3.3, "both")


def test_sampled_mean_reads_at_the_openings():
    time, gate = square_gate()
    ramp = time * 1e6  # one volt per microsecond
    openings = measure.switch_events(time, gate, 3.3 - gate, 3.3, "open")
    # openings at 0.5, 1.5, ... us; the last three before 9 us are 6.5, 7.5, 8.5
    assert measure.sampled_mean(time, ramp, openings, 0, 9e-6, 3) == pytest.approx(7.5, abs=5e-3)
    with pytest.raises(measure.MeasureError):
        measure.sampled_mean(time, ramp, openings, 0, 2e-6, 3)


def test_held_value_is_the_last_point_before_the_instant():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([10.0, 20.0, 30.0, 40.0])
    assert list(measure.held_at(time, signal, [1.0, 1.9, 2.5])) == [20.0, 20.0, 30.0]
    with pytest.raises(measure.MeasureError):
        measure.held_at(time, signal, [3.5])


def test_worst_error_either_order():
    nominal = {"a": 1.0, "b": 2.0}
    assert measure.worst_error_pct({"a": 1.01, "b": 2.06}, nominal) == pytest.approx((3.0, "b"))
    assert measure.worst_error_pct({"a": 1.06, "b": 2.02}, nominal) == pytest.approx((6.0, "a"))
    assert measure.worst_error_pct({"a": 0.94, "b": 2.0}, nominal)[0] == pytest.approx(6.0)
    with pytest.raises(measure.MeasureError):
        measure.worst_error_pct({"a": 1.0}, nominal)


# settling

@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_an_exponential(sign):
    tau, step, band = 50e-9, 0.1, 100e-6
    time = np.linspace(0, 1e-6, 20001)
    kick = 100e-9
    signal = 1.2 - sign * step * np.exp(-(time - kick) / tau) * (time >= kick)
    expected = tau * math.log(step / band)
    assert measure.settle_time(time, signal, kick, 580e-9, 990e-9, band) == pytest.approx(expected, rel=2e-3)


def test_settle_time_takes_the_last_exit_of_a_ringing_output():
    time = np.linspace(0, 2e-6, 40001)
    ringing = 0.01 * np.exp(-time / 200e-9) * np.cos(2 * np.pi * 10e6 * time)
    exits = time[np.abs(ringing) > 1e-4]
    assert measure.settle_time(time, 0.9 + ringing, 0.0, 1.5e-6, 1.99e-6, 1e-4) == pytest.approx(exits[-1], abs=2e-10)


def test_settle_time_ignores_the_opening_glitch_but_not_a_late_output():
    time = np.linspace(0, 1e-6, 10001)
    signal = 1.3 - 0.2 * np.exp(-time / 20e-9)
    glitch = 1e-3 * ((time > 480e-9) & (time < 485e-9))
    assert measure.settle_time(time, signal + glitch, 0.0, 479e-9, 990e-9, 195e-6) == pytest.approx(
        20e-9 * math.log(0.2 / 195e-6), rel=2e-3)
    slow = 1.3 - 0.2 * np.exp(-time / 200e-9)
    assert measure.settle_time(time, slow, 0.0, 479e-9, 990e-9, 195e-6) == pytest.approx(990e-9)


def test_settle_time_of_a_quiet_output_is_zero_and_bad_windows_fail():
    time = np.linspace(0, 1e-6, 101)
    quiet = np.full_like(time, 1.3)
    assert measure.settle_time(time, quiet, 0.0, 0.5e-6, 0.9e-6, 1e-4) == 0
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, quiet, 0.5e-6, 0.4e-6, 0.9e-6, 1e-4)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, quiet, 0.0, 0.95e-6, 0.9e-6, 1e-4)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, quiet, 0.0, 0.5e-6, 0.9e-6, 0)


# loop gain by Tian's method

def bilateral_loop(frequency):
    """A transconductance g(s) driving Ro || Co, fed back into Rin: true T = g (Ro || Co || Rin)."""
    s = 2j * np.pi * frequency
    g = 1e-3 / (1 + s / (2 * np.pi * 1e3))
    output_admittance = 1 / 1e6 + s * 1e-12
    input_admittance = 1 / 50e3 + s * 0.2e-12
    true = g / (output_admittance + input_admittance)
    voltage_ratio = (g + input_admittance) / output_admittance
    current_ratio = (g + output_admittance) / input_admittance
    return true, voltage_ratio, current_ratio


def test_tian_recovers_a_bilateral_loop():
    frequency = np.logspace(0, 9, 91)
    true, voltage_ratio, current_ratio = bilateral_loop(frequency)
    v_drive = np.ones_like(true)
    v_return = -voltage_ratio * v_drive
    i_probe = 1 / (1 + current_ratio)
    assert measure.tian_loop_gain(v_return, v_drive, i_probe) == pytest.approx(true, rel=1e-9)
    # the voltage return ratio alone is not the loop gain here
    assert not np.allclose(voltage_ratio, true, rtol=0.05)
    # swapped sides give another answer
    assert not np.allclose(measure.tian_loop_gain(v_drive, v_return, i_probe), true, rtol=0.05)


def two_pole(frequency, gain=1e4, first=1e3, second=3e6):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


@pytest.mark.parametrize("second", [3e6, 1.5e6, 30e6])
def test_phase_margin_of_a_two_pole_loop(second):
    frequency = np.logspace(0, 9, 451)
    crossover = brentq(lambda f: abs(two_pole(f, second=second)) - 1, 1e3, 1e9)
    expected = 180 - math.degrees(math.atan(crossover / 1e3) + math.atan(crossover / second))
    margin, found = measure.phase_margin(frequency, two_pole(frequency, second=second))
    assert margin == pytest.approx(expected, abs=0.5)
    assert found == pytest.approx(crossover, rel=0.02)


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(0, 9, 451)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, gain=0.5))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency[:100], two_pole(frequency[:100]))


# temperature coefficient, noise, rejection

def test_box_tc_of_a_line_and_a_bow():
    temperature = np.linspace(-40, 125, 34)
    line = 1.2 * (1 + 50e-6 * (temperature - 27))
    assert measure.box_tc_ppm(temperature, line) == pytest.approx(50, rel=0.01)
    bow = 1.2 - 1e-7 * (temperature - 42.5) ** 2
    expected = 1e-7 * 82.5 ** 2 / (1.2 - 1e-7 * 82.5 ** 2 / 2) / 165 * 1e6
    assert measure.box_tc_ppm(temperature, bow) == pytest.approx(expected, rel=0.02)
    with pytest.raises(measure.MeasureError):
        measure.box_tc_ppm([27], [1.2])


def test_rms_of_white_and_pink_noise():
    frequency = np.logspace(0, 6, 121)
    assert measure.rms_noise(frequency, np.full_like(frequency, 100e-9), 1, 1e6) == pytest.approx(100e-6, rel=1e-3)
    pink = 1e-6 / np.sqrt(frequency)  # 1e-12 V^2 per decade of ln f
    assert measure.rms_noise(frequency, pink, 1, 1e6) == pytest.approx(1e-6 * math.sqrt(math.log(1e6)), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.rms_noise(frequency[10:], pink[10:], 1, 1e6)


def test_rejection_from_a_transfer():
    frequency = np.logspace(3, 7, 41)
    transfer = 0.01 * (1 + 1j * frequency / 1e5)
    assert measure.rejection_db(frequency, transfer, 1e4) == pytest.approx(40, abs=0.05)
    assert measure.rejection_db(frequency, transfer, 1e6) == pytest.approx(40 - 20 * math.log10(math.hypot(1, 10)), abs=0.05)
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(frequency, transfer, 1e8)


def test_final_values_takes_the_last_row_of_the_kept_nodes(tmp_path):
    listing = tmp_path / "listing.dat"
    listing.write_text(" time vbg xcore.base n.xq#c vsupply#branch\n 1e-6 1.10 1.00 7 1\n 2e-6 1.20 1.04 8 2\n")
    assert measure.final_values(listing) == {"vbg": 1.20, "xcore.base": 1.04}
    assert measure.final_values(listing, lambda name: name.startswith("xcore.")) == {"xcore.base": 1.04}


def test_final_values_refuses_a_missing_ragged_or_unfinished_listing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.final_values(tmp_path / "missing.dat")
    (tmp_path / "ragged.dat").write_text(" time vbg\n 1e-6 1.1\n 2e-6\n")
    with pytest.raises(measure.MeasureError):
        measure.final_values(tmp_path / "ragged.dat")
    (tmp_path / "nan.dat").write_text(" time vbg xcore.base\n 1e-6 1.1 1.0\n 2e-6 nan 1.0\n")
    with pytest.raises(measure.MeasureError):
        measure.final_values(tmp_path / "nan.dat")
    # a value that is not finite on a node left out is no concern of the caller
    assert measure.final_values(tmp_path / "nan.dat", lambda name: name != "vbg") == {"xcore.base": 1.0}
