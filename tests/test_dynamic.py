"""Dynamic measurements on synthetic waveforms and responses."""

import numpy as np
import pytest

from surround.dynamic import (MeasureError, capacitance, check_steady, crossing_time, drift,
                              change_settling, level, loop_gain, phase_margin, settling_time,
                              startup_settling)

TIME = np.linspace(0, 100e-6, 20001)


def step_response(tau, start=10e-6, height=1.0):
    return np.where(TIME < start, 0.0, height * (1 - np.exp(-(TIME - start) / tau)))


# settling

def test_first_order_settles_in_4_6_time_constants():
    wave = step_response(5e-6)
    measured = settling_time(TIME, wave, 10e-6, 0.01, [1.0])
    assert measured == pytest.approx(5e-6 * np.log(100), rel=1e-3)


def test_falling_step_settles_the_same():
    wave = -step_response(5e-6)
    assert settling_time(TIME, wave, 10e-6, 0.01, [-1.0]) == pytest.approx(
        5e-6 * np.log(100), rel=1e-3)


@pytest.mark.parametrize("order", [(2e-6, 6e-6), (6e-6, 2e-6)])
def test_slowest_signal_sets_the_time(order):
    waves = np.array([step_response(tau) for tau in order])
    assert settling_time(TIME, waves, 10e-6, 0.01, [1.0, 1.0]) == pytest.approx(
        6e-6 * np.log(100), rel=1e-3)


def test_late_excursion_counts():
    time = np.arange(7.0)
    wave = np.array([1.0, 0.05, 0.05, 0.3, 0.05, 0.0, 0.0])
    assert settling_time(time, wave, 0.0, 0.1, [0.0]) == pytest.approx(3.8)


def test_time_counts_from_start():
    time = np.arange(7.0)
    wave = np.array([1.0, 0.05, 0.05, 0.3, 0.05, 0.0, 0.0])
    assert settling_time(time, wave, 2.0, 0.1, [0.0]) == pytest.approx(1.8)


def test_signal_inside_from_the_start_settles_at_once():
    assert settling_time(TIME, np.zeros_like(TIME), 10e-6, 0.01, [0.0]) == 0.0


def test_unsettled_end_refused():
    with pytest.raises(MeasureError, match="ends outside"):
        settling_time(TIME, step_response(50e-6), 10e-6, 0.01, [1.0])


@pytest.mark.parametrize("tolerance", [0.0, -0.01, np.nan])
def test_bad_tolerance_refused(tolerance):
    with pytest.raises(MeasureError, match="tolerance"):
        settling_time(TIME, step_response(5e-6), 10e-6, tolerance, [1.0])


def test_wrong_final_count_refused():
    with pytest.raises(MeasureError, match="final"):
        settling_time(TIME, step_response(5e-6), 10e-6, 0.01, [1.0, 1.0])


def test_start_outside_waveform_refused():
    with pytest.raises(MeasureError, match="outside"):
        settling_time(TIME, step_response(5e-6), 200e-6, 0.01, [1.0])


def test_garbled_waveforms_refused():
    wave = step_response(5e-6)
    broken = wave.copy()
    broken[500] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        settling_time(TIME, broken, 10e-6, 0.01, [1.0])
    with pytest.raises(MeasureError, match="increasing"):
        settling_time(TIME[::-1], wave, 10e-6, 0.01, [1.0])
    with pytest.raises(MeasureError, match="sample"):
        settling_time(TIME, wave[:-1], 10e-6, 0.01, [1.0])


# levels and drift

def test_level_and_drift_of_a_ramp():
    ramp = 2.0 * TIME / TIME[-1]
    assert level(TIME, ramp, 0.0, 50e-6) == pytest.approx(0.5, rel=1e-6)
    assert drift(TIME, ramp, 50e-6, 100e-6) == pytest.approx(1.0, rel=1e-6)
    assert list(level(TIME, np.array([ramp, -ramp]), 0.0, 100e-6)) == pytest.approx([1.0, -1.0])


def test_steady_check():
    wave = step_response(5e-6)
    check_steady(TIME, wave, 80e-6, 100e-6, 1e-6)
    with pytest.raises(MeasureError, match="moves"):
        check_steady(TIME, wave, 10e-6, 30e-6, 1e-6)


def test_window_outside_refused():
    with pytest.raises(MeasureError, match="window"):
        level(TIME, TIME, 90e-6, 110e-6)
    with pytest.raises(MeasureError, match="two samples"):
        level(TIME, TIME, 1.0e-6, 1.001e-6)


# crossings

def test_rising_crossing():
    edge = np.clip((TIME - 1e-6) / 10e-9, 0, 1) * 1.2
    assert crossing_time(TIME, edge, 0.6) == pytest.approx(1.005e-6, abs=1e-9)


def test_crossing_refuses_falling_or_missing_edges():
    with pytest.raises(MeasureError, match="already above"):
        crossing_time(TIME, 1.0 - TIME / TIME[-1], 0.5)
    with pytest.raises(MeasureError, match="never rises"):
        crossing_time(TIME, np.zeros_like(TIME), 0.5)


# start-up

ENABLE = np.clip((TIME - 10e-6) / 10e-9, 0, 1) * 1.2     # EN at half swing at 10.005 us


def after_enable(tau, height):
    return np.where(TIME < 10.005e-6, 0.0, height * (1 - np.exp(-(TIME - 10.005e-6) / tau)))


@pytest.mark.parametrize("order", [(2e-6, 5e-6), (5e-6, 2e-6)])
def test_startup_known_answer(order):
    print(f"outputs of 8 nA and -3 nA settling with time constants {order} after EN")
    outputs = np.array([after_enable(order[0], 8e-9), after_enable(order[1], -3e-9)])
    startup = startup_settling(TIME, ENABLE, outputs, 0.08e-9, 40e-6)
    assert startup.enable == pytest.approx(10.005e-6, abs=1e-9)
    assert startup.final == pytest.approx([8e-9, -3e-9], rel=1e-3)
    band_of_each = [np.log(8e-9 / 0.08e-9), np.log(3e-9 / 0.08e-9)]
    assert startup.each == pytest.approx([tau * band for tau, band in zip(order, band_of_each)], rel=1e-3)
    assert startup.settled == pytest.approx(max(startup.each), rel=1e-9)


def test_startup_of_one_output():
    startup = startup_settling(TIME, ENABLE, after_enable(4e-6, 1.0), 0.01, 40e-6)
    assert startup.settled == pytest.approx(4e-6 * np.log(100), rel=1e-3)
    assert startup.final == pytest.approx([1.0], rel=1e-4)


def test_startup_refuses_a_row_still_moving():
    with pytest.raises(MeasureError, match="moves by"):
        startup_settling(TIME, ENABLE, after_enable(30e-6, 1.0), 0.01, 40e-6)


def test_startup_refuses_a_missing_or_garbled_enable():
    outputs = after_enable(2e-6, 1.0)
    with pytest.raises(MeasureError, match="already above"):
        startup_settling(TIME, np.zeros_like(TIME), outputs, 0.01, 40e-6)
    with pytest.raises(MeasureError, match="already above"):
        startup_settling(TIME, ENABLE[::-1], outputs, 0.01, 40e-6)
    with pytest.raises(MeasureError, match="nan or inf"):
        startup_settling(TIME, np.where(TIME > 50e-6, np.nan, ENABLE), outputs, 0.01, 40e-6)
    with pytest.raises(MeasureError, match="nan or inf"):
        startup_settling(TIME, ENABLE, np.where(TIME > 20e-6, np.nan, outputs), 0.01, 40e-6)
    with pytest.raises(MeasureError, match="need a waveform"):
        startup_settling([], [], [], 0.01, 40e-6)


# loop gain

GM_FOLLOWER, GM_MIRROR = 3e-8, 4e-8


def probe_network(s, run, open_mirror=False):
    """Node voltages and probe current of a small loop: follower and mirror.

    Nodes: return side x, forward side y, gate line g, mirror gate h, then the
    current through the series probe source from y to x.  The mirror sinks
    GM_MIRROR * v(h) from x, or GM_MIRROR * 1 V when open_mirror is set.
    """
    matrix = np.zeros((5, 5), complex)
    rhs = np.zeros(5, complex)

    def admittance(i, j, y):
        matrix[i, i] += y
        if j is not None:
            matrix[j, j] += y
            matrix[i, j] -= y
            matrix[j, i] -= y

    admittance(0, None, 1e-9 + s * 220e-15)
    admittance(1, None, s * 30e-15)
    admittance(1, 2, s * 20e-15)
    admittance(2, None, 2e-8 + s * 1.5e-12)
    admittance(2, 3, 3e-8 + s * 1e-13)
    admittance(3, None, 1e-8 + s * 3e-13)
    matrix[2, 1] -= GM_FOLLOWER
    if open_mirror:
        rhs[0] -= GM_MIRROR
    else:
        matrix[0, 3] += GM_MIRROR

    # series source from y to x and shunt source into x
    series, shunt = run
    matrix[1, 4] += 1
    matrix[0, 4] -= 1
    matrix[4, 1], matrix[4, 0], rhs[4] = 1, -1, series
    rhs[0] += shunt
    return np.linalg.solve(matrix, rhs)


def network_loop_gain(frequency):
    s = 2j * np.pi * np.asarray(frequency)
    voltage_run = np.array([probe_network(x, (1, 0)) for x in s])
    current_run = np.array([probe_network(x, (0, 1)) for x in s])
    probe = current_run[:, 4]
    return loop_gain(voltage_run[:, 0], voltage_run[:, 1], 1 + probe, -probe)


def test_loop_gain_matches_the_return_ratio():
    frequency = np.logspace(1, 7, 13)
    return_ratio = np.array([-probe_network(2j * np.pi * f, (0, 0), open_mirror=True)[3]
                             for f in frequency])
    measured = network_loop_gain(frequency)
    assert np.allclose(measured, return_ratio, rtol=1e-9)
    assert measured[0].real > 10


def test_loop_gain_without_current_split_is_the_voltage_gain():
    v_return, v_forward = np.array([-50.0 + 1j]), np.array([1.0 + 0j])
    gain = loop_gain(v_return, v_forward, np.array([1.0]), np.array([1e-15]))
    assert gain[0] == pytest.approx(50.0 - 1j, rel=1e-9)


def test_loop_gain_refuses_garbled_responses():
    one = np.ones(3, complex)
    with pytest.raises(MeasureError, match="length"):
        loop_gain(one, one, one, one[:2])
    with pytest.raises(MeasureError, match="nan"):
        loop_gain(one * np.nan, one, one, one)
    with pytest.raises(MeasureError, match="forward"):
        loop_gain(one, one * 0, one, one)


# phase margin

def test_two_pole_margin():
    # unity crossing at 1 MHz, right on the second pole: 45 deg
    frequency = np.logspace(0, 9, 181)
    gain = 1e4 * np.sqrt(2) / ((1 + 1j * frequency / 100) * (1 + 1j * frequency / 1e6))
    margin = phase_margin(frequency, gain)
    assert margin.degrees == pytest.approx(45.0, abs=0.3)
    assert margin.frequency == pytest.approx(1e6, rel=0.02)


def test_one_pole_margin_is_90():
    frequency = np.logspace(0, 6, 61)
    margin = phase_margin(frequency, 1e3 / (1 + 1j * frequency / 10))
    assert margin.degrees == pytest.approx(90.0, abs=0.2)
    assert margin.frequency == pytest.approx(1e4, rel=0.01)


@pytest.mark.parametrize("phases, worst, where", [((-120.0, -150.0), 30.0, 1e5),
                                                  ((-150.0, -120.0), 30.0, 1e3)])
def test_worst_of_several_crossings(phases, worst, where):
    # |T| falls through 1 at 1 kHz, rises again at 10 kHz and falls at 100 kHz
    frequency = np.logspace(0, 7, 701)
    log_f = np.log10(frequency)
    magnitude = np.interp(log_f, [0, 3, 3.5, 4, 4.5, 5, 7], [2, 0, -0.5, 0, 0.5, 0, -2])
    phase = np.interp(log_f, [0, 2.5, 3.5, 3.8, 4.2, 4.5, 7],
                      [-10, phases[0], phases[0], -100, -100, phases[1], phases[1]])
    margin = phase_margin(frequency, 10 ** magnitude * np.exp(1j * np.radians(phase)))
    assert margin.degrees == pytest.approx(worst, abs=0.1)
    assert margin.frequency == pytest.approx(where, rel=0.01)


def test_margin_refuses_a_positive_feedback_sign():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match="swapped sign"):
        phase_margin(frequency, -1e3 / (1 + 1j * frequency / 10))


def test_margin_refuses_a_sweep_that_misses_the_crossover():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match="end of the sweep"):
        phase_margin(frequency, 1e9 / (1 + 1j * frequency / 10))
    with pytest.raises(MeasureError, match="below unity"):
        phase_margin(frequency, 0.5 / (1 + 1j * frequency / 10))


def test_margin_refuses_garbled_sweeps():
    frequency = np.logspace(0, 6, 61)
    gain = 1e3 / (1 + 1j * frequency / 10)
    broken = gain.copy()
    broken[3] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        phase_margin(frequency, broken)
    with pytest.raises(MeasureError, match="increasing"):
        phase_margin(frequency[::-1], gain)
    with pytest.raises(MeasureError, match="matching"):
        phase_margin(frequency, gain[:-1])


# capacitance

def test_capacitance_of_an_rc_node():
    frequency = np.array([1e7, 1e8])
    impedance = 1 / (1e-7 + 2j * np.pi * frequency * 135e-15)
    assert capacitance(frequency, impedance) == pytest.approx([135e-15, 135e-15], rel=1e-9)


def test_capacitance_refuses_resistive_or_inductive_nodes():
    with pytest.raises(MeasureError, match="conductance"):
        capacitance(1e5, 1 / (1e-6 + 2j * np.pi * 1e5 * 100e-15))
    with pytest.raises(MeasureError, match="capacitive"):
        capacitance(1e5, 2j * np.pi * 1e5 * 1e-3)
    with pytest.raises(MeasureError, match="nan"):
        capacitance(1e5, np.nan + 0j)


# settling after a pin change

def test_change_settling_judges_each_window_on_its_own():
    first = step_response(4e-6, start=10e-6)
    second = np.where(TIME < 50e-6, 0.0, -0.5 * (1 - np.exp(-(TIME - 50e-6) / 2e-6)))
    wave = first + second
    assert change_settling(TIME, wave, 10e-6, 50e-6, 0.01, 8e-6) == pytest.approx(
        4e-6 * np.log(100), rel=1e-2)
    assert change_settling(TIME, wave, 50e-6, 100e-6, 0.01, 8e-6) == pytest.approx(
        2e-6 * np.log(50), rel=1e-2)


def test_change_settling_refuses_a_window_still_moving():
    wave = step_response(20e-6)
    with pytest.raises(MeasureError, match="moves"):
        change_settling(TIME, wave, 10e-6, 50e-6, 0.01, 8e-6)


def test_change_settling_refuses_a_window_outside_the_waveform():
    with pytest.raises(MeasureError, match="does not fit"):
        change_settling(TIME, step_response(2e-6), 90e-6, 120e-6, 0.01, 8e-6)
