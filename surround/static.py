"""Static bench measurements."""

from dataclasses import dataclass, field

import numpy as np

from .bench import impulse_inputs, pin_outputs, pin_waveforms
from .fit import checked_nodes, fit_space_constant, tracking_error
from .ladder import NODES
from .rawfile import RawFileError, read_raw, vector

NOMINAL_ALPHA = {"narrow": 2.25, "wide": 16.0}
REFERENCE_AMPLITUDE = 10e-9

# probes of the overload and regions benches
BACKGROUND = 10e-9                                   # every input that is not overdriven
VSN = "v(xdut.vsn)"
DIODE_A = "i(@n.xdut.xin8.xac.nsg13_lv_nmos[ids])"   # cascode a of pixel 8, which carries diode a
CLAMP = "i(@n.xdut.xin8.xcl.nsg13_lv_pmos[ids])"     # clamp branch of pixel 8, schematic pixel


class MeasurementError(ValueError):
    """A bench result that cannot give its figure."""


@dataclass
class OperatingPoint:
    outputs: np.ndarray     # OUTn, positive when the pin sinks current from the load
    photocurrent: float     # sum of the 16 inputs, from the meter VMPD
    wide: bool              # RANGE pin above half of VDD
    meters: dict = field(default_factory=dict)  # other saved vectors, by raw-file name


def load_points(raw_path, count, meters=()):
    """Every operating point written to raw_path, in order, with the named vectors."""
    plots = read_raw(raw_path)
    if len(plots) != count:
        raise RawFileError(f"{raw_path} holds {len(plots)} plots, expected {count}")
    points = []
    for plot in plots:
        readings = {name: float(vector(plot, name)[-1].real) for name in meters}
        wide = vector(plot, "v(range)")[-1].real > 0.5 * vector(plot, "v(vdd)")[-1].real
        points.append(OperatingPoint(outputs=pin_outputs(plot),
                                     photocurrent=float(vector(plot, "i(vmpd)")[-1].real),
                                     wide=bool(wide), meters=readings))
    return points


def check_ranges(points, wide):
    """Refuse a run whose RANGE pin does not follow the expected sequence."""
    found = [point.wide for point in points]
    if found != list(wide):
        raise MeasurementError(f"ranges run were [{_range_names(found)}], "
                               f"expected [{_range_names(wide)}]")


def check_currents(measured, expected, rel=1e-3):
    """Refuse metered source currents that differ from the planned ones."""
    measured, expected = _values(measured, "measured"), _values(expected, "expected")
    if measured.shape != expected.shape or not np.allclose(measured, expected, rtol=rel, atol=1e-15):
        raise MeasurementError(f"metered currents {measured.tolist()} differ from "
                               f"the planned {expected.tolist()}")


def row_inputs(pixels, level, background=BACKGROUND):
    """The 16 planned inputs: the given pixels at level, every other at the background."""
    inputs = np.full(NODES, float(background))
    inputs[np.asarray(list(pixels), dtype=int) - 1] = level
    return inputs


def sweep_points(plot, sources, planned, meters=(), rel=1e-3):
    """Operating points of a DC sweep by name, each found by its metered input currents.

    sources names the 16 metered inputs in node order, and planned gives the 16
    planned inputs of each point. Each plan must be carried by one run of
    consecutive points, of which the last is taken, so that a deck can solve a
    point a second time from its first solution.
    """
    if len(sources) != NODES:
        raise MeasurementError(f"need {NODES} metered inputs, got {len(sources)}")
    currents = np.array([vector(plot, name).real for name in sources])
    outputs = pin_waveforms(plot).real
    readings = {name: vector(plot, name).real for name in ("v(vdd)", "v(range)", *meters)}
    points = {}
    for name, inputs in planned.items():
        inputs = _values(inputs, f"planned inputs of {name}")
        if inputs.size != NODES:
            raise MeasurementError(f"{name} plans {inputs.size} inputs, expected {NODES}")
        found = np.flatnonzero(np.all(np.isclose(currents, inputs[:, np.newaxis], rtol=rel, atol=1e-15), axis=0))
        if not found.size:
            raise MeasurementError(f"no point of the sweep in {plot.plotname!r} carries the inputs of {name}")
        if np.any(np.diff(found) != 1):
            raise MeasurementError(f"the inputs of {name} recur apart, at points {found.tolist()} of the sweep "
                                   f"in {plot.plotname!r}")
        k = found[-1]
        meters_at = {meter: float(values[k]) for meter, values in readings.items()}
        points[name] = OperatingPoint(outputs=outputs[:, k].copy(), photocurrent=float(inputs.sum()),
                                      wide=bool(meters_at["v(range)"] > 0.5 * meters_at["v(vdd)"]), meters=meters_at)
    return points


def impulse_space_constant(zero, pulse, amplitude, node=1):
    """Space constant of one impulse run, the zero-input run subtracted."""
    zero, pulse = _profile(zero, "zero run"), _profile(pulse, "impulse run")
    if not np.isfinite(amplitude) or amplitude <= 0:
        raise MeasurementError(f"impulse amplitude must be positive, got {amplitude!r}")
    return fit_space_constant(pulse - zero, impulse_inputs(node, amplitude), node).space_constant


def flatness_pct(amplitudes, lambdas, reference=REFERENCE_AMPLITUDE):
    """Largest |lambda / lambda(reference) - 1| over the amplitudes, in percent."""
    amplitudes, lambdas = _values(amplitudes, "amplitudes"), _values(lambdas, "lambdas")
    if amplitudes.shape != lambdas.shape:
        raise MeasurementError(f"{amplitudes.size} amplitudes against {lambdas.size} lambdas")
    if np.any(lambdas <= 0):
        raise MeasurementError("space constants must be positive")
    at_reference = np.flatnonzero(np.isclose(amplitudes, reference, rtol=1e-3, atol=0))
    if at_reference.size != 1:
        raise MeasurementError(f"need exactly one run at {reference:g} A, found {at_reference.size}")
    return float(100.0 * np.max(np.abs(lambdas / lambdas[at_reference[0]] - 1.0)))


def superposition_error_pct(both, first, second):
    """Largest |both - (first + second)| as a percentage of the peak |both|."""
    both = _profile(both, "combined response")
    first, second = _profile(first, "first response"), _profile(second, "second response")
    peak = np.max(np.abs(both))
    if peak <= 0:
        raise MeasurementError("combined response is zero everywhere")
    return float(100.0 * np.max(np.abs(both - (first + second))) / peak)


def sum_error_pct(outputs, total_input):
    """|sum of the outputs| as a percentage of the total input current."""
    outputs = _profile(outputs, "outputs")
    if not np.isfinite(total_input) or total_input <= 0:
        raise MeasurementError(f"total input must be positive, got {total_input!r}")
    return float(100.0 * abs(np.sum(outputs)) / total_input)


def uniform_error_pct(outputs, level):
    """Largest |OUTn| under a uniform input, as a percentage of that input, and its node."""
    outputs = _profile(outputs, "outputs")
    if not np.isfinite(level) or level <= 0:
        raise MeasurementError(f"input level must be positive, got {level!r}")
    worst = int(np.argmax(np.abs(outputs)))
    return float(100.0 * abs(outputs[worst]) / level), worst + 1


def containment_pct(reference, overdriven, floor):
    """Largest change of an output from its reference, in % of |reference| or of floor if larger."""
    reference, overdriven = _values(reference, "reference outputs"), _values(overdriven, "overdriven outputs")
    if reference.shape != overdriven.shape:
        raise MeasurementError(f"{reference.size} reference outputs against {overdriven.size} overdriven")
    if not np.isfinite(floor) or floor <= 0:
        raise MeasurementError(f"floor must be positive, got {floor!r}")
    return float(100.0 * np.max(np.abs(overdriven - reference) / np.maximum(np.abs(reference), floor)))


def worst_point(figures):
    """Largest of the figures, given by point name, and the name of its point."""
    if not isinstance(figures, dict) or not figures:
        raise MeasurementError(f"need figures by point name, got {figures!r}")
    values = {}
    for name, value in figures.items():
        try:
            values[name] = float(value)
        except (TypeError, ValueError):
            raise MeasurementError(f"figure of point {name} is {value!r}, not a number") from None
        if not np.isfinite(values[name]):
            raise MeasurementError(f"figure of point {name} is {value!r}")
    name = max(values, key=values.get)
    return values[name], name


def expected_alpha(ratio, wide):
    """Lateral gain for a bias ratio IBR/IBG in one range."""
    if not np.isfinite(ratio) or ratio <= 0:
        raise MeasurementError(f"bias ratio must be positive, got {ratio!r}")
    return NOMINAL_ALPHA["wide" if wide else "narrow"] * ratio


def worst_tracking_pct(lambdas, alphas):
    """Largest |lambda / space_constant(alpha) - 1| over the points, in percent."""
    lambdas, alphas = _values(lambdas, "lambdas"), _values(alphas, "alphas")
    if lambdas.shape != alphas.shape:
        raise MeasurementError(f"{lambdas.size} lambdas against {alphas.size} alphas")
    if np.any(lambdas <= 0) or np.any(alphas <= 0):
        raise MeasurementError("lambdas and alphas must be positive")
    return max(tracking_error(lam, alpha) for lam, alpha in zip(lambdas, alphas))


def spread_pct(outputs, level):
    """Sample standard deviation (ddof=1) of the outputs as a percentage of level."""
    outputs = _profile(outputs, "outputs")
    if not np.isfinite(level) or level <= 0:
        raise MeasurementError(f"input level must be positive, got {level!r}")
    return float(100.0 * np.std(outputs, ddof=1) / level)


def _range_names(flags):
    return " ".join("wide" if flag else "narrow" for flag in flags)


def _profile(values, what):
    return checked_nodes(values, what, MeasurementError)


def _values(values, what):
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError(f"{what} must be a non-empty list")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{what} contains nan or inf")
    return values


RANGE_AMPLITUDES = (1e-9, 2e-9, 5e-9, 10e-9, 20e-9, 50e-9, 100e-9, 300e-9)
RANGE_SOURCES = tuple(f"i(@ipd{n}[current])" for n in range(1, NODES + 1))


def range_sweeps(raw_path, meters=()):
    """The range bench's points, zero input then each node 1 impulse, narrow range then wide.

    Each range is one DC sweep of node 1's source, from which the planned
    amplitudes are picked.
    """
    plots = read_raw(raw_path)
    if len(plots) != 2 or any("dc transfer" not in plot.plotname.lower() for plot in plots):
        raise RawFileError(f"{raw_path} holds the plots {[plot.plotname for plot in plots]}, "
                           "expected one DC sweep per range")
    planned = {amplitude: row_inputs([1], amplitude, background=0.0) for amplitude in (0.0,) + RANGE_AMPLITUDES}
    points = []
    for wide, plot in enumerate(plots):
        found = sweep_points(plot, RANGE_SOURCES, planned, meters)
        sweep = [found[amplitude] for amplitude in planned]
        check_ranges(sweep, [bool(wide)] * len(sweep))
        points += sweep
    return points
