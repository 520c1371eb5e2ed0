"""Output mode measurements on synthetic rows."""

import numpy as np
import pytest

from surround.bench import impulse_inputs
from surround.ladder import NODES, solve, space_constant
from surround.modes import gain_error_pct, off_copy_pa, smooth_space_constant
from surround.static import MeasurementError, OperatingPoint

DARK = np.full(NODES, -0.6e-9)


@pytest.mark.parametrize("alpha", [2.25, 16.0])
def test_smooth_space_constant_of_a_ladder(alpha):
    inputs = impulse_inputs(1, 10e-9)
    pulse = DARK - solve(inputs, alpha)
    fit = smooth_space_constant(DARK, pulse, inputs)
    assert fit.space_constant == pytest.approx(space_constant(alpha), rel=1e-4)


def test_smooth_space_constant_refuses_the_wrong_sign():
    inputs = impulse_inputs(1, 10e-9)
    pulse = DARK + solve(inputs, 2.25)
    with pytest.raises(Exception):
        smooth_space_constant(DARK, pulse, inputs)


def test_gain_error_finds_the_worst_output():
    outputs = np.full(NODES, -10e-9)
    outputs[5] = -10.4e-9
    error, node = gain_error_pct(outputs, -10e-9)
    assert (error, node) == (pytest.approx(4.0), 6)


def test_gain_error_sees_a_swapped_sign():
    assert gain_error_pct(np.full(NODES, 10e-9), -10e-9)[0] == pytest.approx(200.0)


def test_gain_error_refuses_a_zero_or_garbled_input():
    with pytest.raises(MeasurementError):
        gain_error_pct(np.full(NODES, 1e-9), 0.0)
    with pytest.raises(MeasurementError):
        gain_error_pct(np.full(NODES - 1, 1e-9), 1e-9)


def point(readings):
    names = [f"leak{n}" for n in range(1, NODES + 1)]
    return OperatingPoint(outputs=np.zeros(NODES), photocurrent=0.0, wide=True,
                          meters=dict(zip(names, readings))), names


@pytest.mark.parametrize("order", [(3e-12, -7e-12), (-7e-12, 3e-12)])
def test_off_copy_takes_the_largest_magnitude(order):
    first, names = point([order[0]] + [0.0] * (NODES - 1))
    second, _ = point([0.0, order[1]] + [0.0] * (NODES - 2))
    leak, pixel = off_copy_pa([first, second], names)
    assert leak == pytest.approx(7.0)
    assert pixel == (1 if order[0] == -7e-12 else 2)


def test_off_copy_refuses_a_missing_reading():
    bad, names = point([float("nan")] * NODES)
    with pytest.raises(MeasurementError):
        off_copy_pa([bad], names)
