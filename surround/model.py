"""Row model: the diffusor ladder with the pixel mirrors around it.

Pixel n sinks b_n (I_n + I_dark) from its diffusor node and c_n (I_n + I_dark)
from its output pin.  With u_n the current a nominal vertical would carry at
the node's voltage, vertical n carries Iv_n = v_n u_n and segment k carries
alpha_k (u_k - u_k+1), so at every node

    b_n (I_n + I_dark) = v_n u_n + alpha_n-1 (u_n - u_n-1) + alpha_n (u_n - u_n+1)

which is the tridiagonal system (diag(v) + alpha L) u = b (I + I_dark).  The
output mirror copies the vertical current, and the output pin sinks

    OUT_n = c_n (I_n + I_dark) - p_n Iv_n + D_n      centre-surround
    OUT_n = c_n (I_n + I_dark)                       RAW high
    OUT_n = -p_n Iv_n                                SMOOTH high

where D_n is the dark output offset, the transistors' output with no input
less the model's own.

Each segment's alpha is its width ratio, measured on the array alone with
VR = VG, times the bias ratio IBR/IBG.  Nominal gains b, c and p, the dark
current, the dark output offset and the output noise densities come from the
block runs of the same corner; the mismatch sigmas come from the sampled
copies at tt.
"""

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import solve_banded

from .bench import impulse_inputs
from .fit import FitError, fit_space_constant
from .ladder import NODES
from .static import spread_pct

RANGES = ("narrow", "wide")
MODES = ("surround", "smooth", "raw")
IMPULSE = 10e-9             # the transistors' impulse, on node 1
UNIFORM = 10e-9             # the fixed-pattern rows' uniform input
BANDWIDTH = 10e3            # readout bandwidth for the output noise, Hz


class ModelError(ValueError):
    """Parameters or inputs the model cannot use."""


@dataclass
class Parameters:
    corner: str
    width_ratio: dict        # range -> 15 segment ratios, array alone, VR = VG
    bias_ratio: float        # IBR / IBG of the row's bias sources
    gain_b: float            # copy b: node sink per input current
    gain_c: float            # copy c: output sink per input current
    gain_p: float            # PMOS copy: output source per vertical current
    dark_current: float      # input-referred dark level of one pixel, A
    noise_frequency: np.ndarray = None   # Hz
    noise_density: dict = None   # range -> 16 x frequencies, A/sqrt(Hz), from .noise
    dark_offset: dict = None     # range -> 16 dark outputs, transistors less model, A
    source: str = ""         # the block run that made them

    def alpha(self, range_name):
        return self.width_ratio[_range(range_name)] * self.bias_ratio

    def offset(self, range_name):
        if self.dark_offset is None:
            return np.zeros(NODES)
        return np.asarray(self.dark_offset[_range(range_name)], dtype=float)


@dataclass
class Mismatch:
    sigma_b: float           # relative, per pixel
    sigma_c: float
    rho_bc: float            # correlation of b and c in one pixel
    sigma_p: float
    sigma_vertical: float
    sigma_lateral: dict      # range -> relative sigma of one segment's alpha
    source: str = ""


# parameter files

def save_parameters(parameters, path):
    data = {
        "corner": parameters.corner,
        "source": parameters.source,
        "width_ratio": {name: list(map(float, parameters.width_ratio[name])) for name in RANGES},
        "bias_ratio": parameters.bias_ratio,
        "gains": {"b": parameters.gain_b, "c": parameters.gain_c, "p": parameters.gain_p},
        "dark_current": parameters.dark_current,
    }
    if parameters.dark_offset is not None:
        data["dark_offset"] = {name: list(map(float, parameters.dark_offset[name])) for name in RANGES}
    if parameters.noise_frequency is not None:
        data["noise"] = {"frequency": list(map(float, parameters.noise_frequency)),
                         **{name: np.asarray(parameters.noise_density[name]).tolist() for name in RANGES}}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def load_parameters(path):
    data = _read_json(path, "model parameters")
    try:
        parameters = Parameters(
            corner=str(data["corner"]),
            width_ratio={name: _array(data["width_ratio"][name], f"{name} width ratio",
                                      shape=(NODES - 1,), positive=True) for name in RANGES},
            bias_ratio=_number(data["bias_ratio"], "bias ratio", positive=True),
            gain_b=_number(data["gains"]["b"], "gain b", positive=True),
            gain_c=_number(data["gains"]["c"], "gain c", positive=True),
            gain_p=_number(data["gains"]["p"], "gain p", positive=True),
            dark_current=_number(data["dark_current"], "dark current"),
            source=str(data.get("source", "")))

        # dark output offset, where the run measured it
        if "dark_offset" in data:
            parameters.dark_offset = {
                name: _array(data["dark_offset"][name], f"{name} dark offset", shape=(NODES,))
                for name in RANGES}

        # noise densities, where the run made them
        if "noise" in data:
            frequency = _array(data["noise"]["frequency"], "noise frequency", positive=True)
            if frequency.ndim != 1 or np.any(np.diff(frequency) <= 0):
                raise ModelError(f"{path}: noise frequencies must be one rising list")
            parameters.noise_frequency = frequency
            parameters.noise_density = {
                name: _array(data["noise"][name], f"{name} noise density",
                             shape=(NODES, frequency.size), positive=True) for name in RANGES}
    except (KeyError, TypeError) as error:
        raise ModelError(f"{path}: missing or malformed entry {error}") from None
    return parameters


def save_mismatch(mismatch, path):
    data = {key: getattr(mismatch, key) for key in
            ("sigma_b", "sigma_c", "rho_bc", "sigma_p", "sigma_vertical", "source")}
    data["sigma_lateral"] = {name: float(mismatch.sigma_lateral[name]) for name in RANGES}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def load_mismatch(path):
    data = _read_json(path, "mismatch sigmas")
    try:
        mismatch = Mismatch(
            sigma_b=_number(data["sigma_b"], "sigma b", positive=True),
            sigma_c=_number(data["sigma_c"], "sigma c", positive=True),
            rho_bc=_number(data["rho_bc"], "correlation of b and c"),
            sigma_p=_number(data["sigma_p"], "sigma p", positive=True),
            sigma_vertical=_number(data["sigma_vertical"], "sigma of the vertical", positive=True),
            sigma_lateral={name: _number(data["sigma_lateral"][name], f"{name} sigma of alpha",
                                         positive=True) for name in RANGES},
            source=str(data.get("source", "")))
    except (KeyError, TypeError) as error:
        raise ModelError(f"{path}: missing or malformed entry {error}") from None
    if not -1 <= mismatch.rho_bc <= 1:
        raise ModelError(f"{path}: correlation of b and c is {mismatch.rho_bc}, not within -1..1")
    return mismatch


# the row

class Row:
    """One row in one range and output mode, with per-pixel gains and per-segment alpha."""

    def __init__(self, parameters, range_name, b=None, c=None, p=None, vertical=None, alpha=None,
                 mode="surround"):
        self.parameters = parameters
        self.range = _range(range_name)
        self.mode = _mode(mode)
        self.alpha = parameters.alpha(self.range) if alpha is None else _array(
            alpha, "alpha", shape=(NODES - 1,), positive=True)
        self.b = _pixels(parameters.gain_b if b is None else b, "b")
        self.c = _pixels(parameters.gain_c if c is None else c, "c")
        self.p = _pixels(parameters.gain_p if p is None else p, "p")
        self.vertical = _pixels(1.0 if vertical is None else vertical, "vertical")

    @classmethod
    def sampled(cls, parameters, range_name, mismatch, rng, mode="surround"):
        """A row whose gains and alphas are drawn with the measured sigmas."""
        name = _range(range_name)
        z_b, z_other = rng.standard_normal(NODES), rng.standard_normal(NODES)
        z_c = mismatch.rho_bc * z_b + np.sqrt(1.0 - mismatch.rho_bc ** 2) * z_other
        return cls(parameters, name,
                   b=parameters.gain_b * (1.0 + mismatch.sigma_b * z_b),
                   c=parameters.gain_c * (1.0 + mismatch.sigma_c * z_c),
                   p=parameters.gain_p * (1.0 + mismatch.sigma_p * rng.standard_normal(NODES)),
                   vertical=1.0 + mismatch.sigma_vertical * rng.standard_normal(NODES),
                   alpha=parameters.alpha(name)
                   * (1.0 + mismatch.sigma_lateral[name] * rng.standard_normal(NODES - 1)),
                   mode=mode)

    def vertical_currents(self, inputs):
        # banded form of diag(v) + alpha L
        sink = self.b * (_inputs(inputs) + self.parameters.dark_current)
        a = self.alpha
        bands = np.zeros((3, NODES))
        bands[0, 1:] = -a
        bands[1] = self.vertical + np.r_[a, 0.0] + np.r_[0.0, a]
        bands[2, :-1] = -a
        return self.vertical * solve_banded((1, 1), bands, sink)

    def outputs(self, inputs):
        """Output pin currents, positive when the pin sinks current from its load."""
        inputs = _inputs(inputs)
        raw = self.c * (inputs + self.parameters.dark_current)
        if self.mode == "raw":
            return raw
        smooth = -self.p * self.vertical_currents(inputs)
        if self.mode == "smooth":
            return smooth
        return raw + smooth + self.parameters.offset(self.range)

    def response(self, inputs):
        """Outputs with the dark row subtracted, as the impulse bench takes them."""
        return self.outputs(inputs) - self.outputs(np.zeros(NODES))


def pin_mode(smooth, raw):
    """The output mode that the SMOOTH and RAW pins select."""
    if smooth and raw:
        raise ModelError("SMOOTH and RAW are both high, which selects no mode")
    return "smooth" if smooth else "raw" if raw else "surround"


def space_constant(parameters, range_name):
    """Space constant of the model's 10 nA node-1 impulse, fitted as the transistors' is."""
    inputs = impulse_inputs(1, IMPULSE)
    try:
        return fit_space_constant(Row(parameters, range_name).response(inputs), inputs, 1).space_constant
    except FitError as error:
        raise ModelError(f"the model's {range_name} impulse cannot be fitted: {error}") from None


def fixed_pattern_pct(parameters, range_name, mismatch, level=UNIFORM, draws=400, seed=1):
    """Mean spread of the 16 outputs at a uniform input over seeded draws, % of the input."""
    rng = np.random.default_rng(seed)
    inputs = np.full(NODES, float(level))
    spreads = [spread_pct(Row.sampled(parameters, range_name, mismatch, rng).outputs(inputs), level)
               for _ in range(draws)]
    return float(np.mean(spreads))


def noise_rms(parameters, range_name, bandwidth=BANDWIDTH):
    """Each output's rms noise current from the lowest .noise frequency to `bandwidth`."""
    f = parameters.noise_frequency
    if f is None:
        raise ModelError("these parameters hold no .noise densities")
    if not f[0] < bandwidth <= f[-1]:
        raise ModelError(f"bandwidth {bandwidth:g} Hz is outside the .noise run, "
                         f"{f[0]:g} to {f[-1]:g} Hz")
    density = parameters.noise_density[_range(range_name)]
    grid = np.r_[f[f < bandwidth], bandwidth]
    power = np.array([np.interp(grid, f, row ** 2) for row in density])
    return np.sqrt(np.trapezoid(power, grid, axis=1))


def with_noise(outputs, rms, rng):
    """Outputs plus one seeded draw of Gaussian readout noise."""
    return np.asarray(outputs, dtype=float) + np.asarray(rms) * rng.standard_normal(NODES)


# checks

def _range(name):
    if name not in RANGES:
        raise ModelError(f"range must be one of {', '.join(RANGES)}, got {name!r}")
    return name


def _mode(name):
    if name not in MODES:
        raise ModelError(f"mode must be one of {', '.join(MODES)}, got {name!r}")
    return name


def _inputs(inputs):
    inputs = np.asarray(inputs, dtype=float)
    if inputs.shape != (NODES,) or not np.all(np.isfinite(inputs)):
        raise ModelError(f"inputs must be {NODES} finite currents")
    return inputs


def _pixels(value, what):
    value = np.asarray(value, dtype=float)
    value = np.full(NODES, float(value)) if value.ndim == 0 else value
    if value.shape != (NODES,) or not np.all(np.isfinite(value)) or np.any(value <= 0):
        raise ModelError(f"{what} must be a positive scalar or {NODES} positive values")
    return value


def _number(value, what, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{what} must be a number, got {value!r}")
    value = float(value)
    if not np.isfinite(value) or (positive and value <= 0):
        raise ModelError(f"{what} must be finite{' and positive' if positive else ''}, got {value!r}")
    return value


def _array(values, what, shape=None, positive=False):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{what} must be a list of numbers") from None
    if shape is not None and values.shape != shape:
        raise ModelError(f"{what} must have shape {shape}, got {values.shape}")
    if values.ndim == 0 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError(f"{what} must be finite numbers")
    if positive and np.any(values <= 0):
        raise ModelError(f"{what} must be positive")
    return values


def _read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{what}: {path} does not exist; run the block run first")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{what}: {path} cannot be read: {error}") from None
    if not isinstance(data, dict):
        raise ModelError(f"{what}: {path} does not hold a table")
    return data
