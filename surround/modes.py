"""Output mode measurements."""

import numpy as np

from .fit import checked_nodes, fit_space_constant
from .static import MeasurementError


def _profile(values, what):
    return checked_nodes(values, what, MeasurementError)


def smooth_space_constant(dark, pulse, inputs):
    """Fit lambda to a SMOOTH impulse, where OUTn = -p Iv,n."""
    vertical = -(_profile(pulse, "impulse run") - _profile(dark, "dark run"))
    return fit_space_constant(np.asarray(inputs, dtype=float) - vertical, inputs, driven=1)


def gain_error_pct(outputs, expected):
    """Largest |OUTn / expected - 1| in percent, and its 1-based node."""
    outputs = _profile(outputs, "outputs")
    if not np.isfinite(expected) or expected == 0:
        raise MeasurementError(f"expected output must be a non-zero number, got {expected!r}")
    errors = np.abs(outputs / expected - 1.0)
    worst = int(np.argmax(errors))
    return float(100.0 * errors[worst]), worst + 1


def off_copy_pa(points, names):
    """Largest |current| of the switched-off cascodes over the points, in pA, and its 1-based pixel."""
    readings = np.array([[point.meters[name] for name in names] for point in points], dtype=float)
    if readings.size == 0 or not np.all(np.isfinite(readings)):
        raise MeasurementError("the off cascode currents are missing or not finite")
    worst = np.unravel_index(int(np.argmax(np.abs(readings))), readings.shape)
    return float(abs(readings[worst]) * 1e12), int(worst[1]) + 1
