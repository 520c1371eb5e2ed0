"""Dynamic measurements."""

from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    """The waveform or response does not allow the measurement."""


@dataclass
class Margin:
    degrees: float
    frequency: float


@dataclass
class Startup:
    final: np.ndarray       # each output's level over the steady window at the end
    enable: float           # time of EN at half swing
    each: np.ndarray        # settling time of each output from the enable time
    settled: float          # settling time of the slowest output


def level(time, signals, start, stop):
    """Time average of each signal over start <= t <= stop."""
    time, waves = _waveforms(time, signals)
    inside = _window(time, start, stop)
    t, w = time[inside], waves[:, inside]
    area = np.sum(0.5 * (w[:, 1:] + w[:, :-1]) * np.diff(t), axis=1)
    return _shaped(area / (t[-1] - t[0]), signals)


def drift(time, signals, start, stop):
    """Peak-to-peak excursion of each signal over start <= t <= stop."""
    time, waves = _waveforms(time, signals)
    w = waves[:, _window(time, start, stop)]
    return _shaped(w.max(axis=1) - w.min(axis=1), signals)


def check_steady(time, signals, start, stop, limit):
    """Raise unless every signal moves by at most limit over the window."""
    moved = np.atleast_1d(drift(time, signals, start, stop))
    if np.any(moved > limit):
        worst = int(np.argmax(moved))
        raise MeasureError(f"signal {worst + 1} moves by {moved[worst]:.3g} between "
                           f"{start:.3g} s and {stop:.3g} s, more than {limit:.3g}")


def settling_time(time, signals, start, tolerance, final):
    """Time from start until every signal stays within tolerance of its final value."""
    time, waves = _waveforms(time, signals)
    final = np.atleast_1d(np.asarray(final, dtype=float))
    if final.shape != (waves.shape[0],) or not np.all(np.isfinite(final)):
        raise MeasureError(f"need one finite final value per signal, got {final!r}")
    if not (np.isfinite(tolerance) and tolerance > 0):
        raise MeasureError(f"tolerance must be positive, got {tolerance!r}")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:.3g} s is outside the waveform")

    # find the last exit from each band
    after = time >= start
    t = time[after]
    latest = start
    for n, wave in enumerate(waves[:, after]):
        excess = np.abs(wave - final[n]) - tolerance
        if excess[-1] > 0:
            raise MeasureError(f"signal {n + 1} ends outside its band: "
                               f"{wave[-1]:.4g} against {final[n]:.4g} +- {tolerance:.3g}")
        outside = np.flatnonzero(excess > 0)
        if outside.size:
            k = outside[-1]
            fraction = excess[k] / (excess[k] - excess[k + 1])
            latest = max(latest, t[k] + fraction * (t[k + 1] - t[k]))
    return latest - start


def startup_settling(time, enable, outputs, band, quiet):
    """Time from EN at half swing until every output stays within band of its final level.

    Each final level is the output's average over the last quiet seconds, over
    which the output must move by at most half the band.
    """
    time = np.asarray(time, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError(f"time has shape {time.shape}: need a waveform")

    # final levels over the steady window
    end = time[-1]
    final = np.atleast_1d(level(time, outputs, end - quiet, end))
    check_steady(time, outputs, end - quiet, end, band / 2)

    # settling from the enable edge
    enable = np.asarray(enable, dtype=float)
    start = crossing_time(time, enable, 0.5 * (enable[0] + enable[-1]))
    waves = np.atleast_2d(outputs)
    each = np.array([settling_time(time, wave, start, band, [value]) for wave, value in zip(waves, final)])
    return Startup(final=final, enable=start, each=each, settled=settling_time(time, waves, start, band, final))


def crossing_time(time, signal, threshold):
    """First time a signal rises through threshold."""
    time, waves = _waveforms(time, signal)
    wave = waves[0]
    if wave[0] >= threshold:
        raise MeasureError(f"signal starts at {wave[0]:.4g}, already above {threshold:.4g}")
    rising = np.flatnonzero((wave[:-1] < threshold) & (wave[1:] >= threshold))
    if not rising.size:
        raise MeasureError(f"signal never rises through {threshold:.4g}")
    k = rising[0]
    fraction = (threshold - wave[k]) / (wave[k + 1] - wave[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def loop_gain(v_return, v_forward, i_return, i_forward):
    """Loop gain from Middlebrook's two injections at one break point.

    The voltage run drives a series source between the two sides of the break
    and gives the node voltages v_forward (loop input side) and v_return
    (loop output side).  The current run drives a shunt source into the break
    and gives the currents i_forward and i_return flowing from the break into
    each side.  The result is positive at low frequency for negative feedback.
    """
    arrays = [np.asarray(x, dtype=complex) for x in (v_return, v_forward, i_return, i_forward)]
    if len({a.shape for a in arrays}) != 1:
        raise MeasureError("the four probe responses differ in length")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise MeasureError("a probe response contains nan or inf")
    v_return, v_forward, i_return, i_forward = arrays
    if np.any(v_forward == 0) or np.any(i_forward == 0):
        raise MeasureError("zero response on the forward side: is the probe connected?")
    voltage_gain = -v_return / v_forward
    current_gain = i_return / i_forward
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, gain):
    """Smallest phase margin over the unity-gain crossings of a loop gain."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or gain.shape != frequency.shape:
        raise MeasureError("frequency and loop gain must be matching 1-D sweeps")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasureError("the sweep contains nan or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    if np.any(gain == 0):
        raise MeasureError("the loop gain is zero at some frequency")

    # check the sweep brackets the crossover
    magnitude = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 0:
        raise MeasureError(f"loop gain is {abs(gain[0]):.3g} at {frequency[0]:.3g} Hz, "
                           "below unity at the start of the sweep")
    if magnitude[-1] >= 0:
        raise MeasureError(f"loop gain is still {abs(gain[-1]):.3g} at the end of the sweep")
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop gain phase is {phase[0]:.0f} deg at the start: "
                           "positive feedback or a swapped sign")

    # interpolate each crossing in log frequency
    margins = []
    for k in np.flatnonzero((magnitude[:-1] >= 0) != (magnitude[1:] >= 0)):
        fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        log_f = np.log10(frequency[k]) + fraction * np.log10(frequency[k + 1] / frequency[k])
        crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
        margins.append(Margin(180.0 + crossing_phase, 10.0 ** log_f))
    return min(margins, key=lambda m: m.degrees)


def capacitance(frequency, impedance, dominance=0.1):
    """Capacitance Im(1/Z) / (2 pi f) of a node driven by a current source.

    The node must look capacitive: its conductance may be at most
    dominance times its susceptance.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.shape != impedance.shape:
        raise MeasureError("frequency and impedance differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise MeasureError("frequency or impedance contains nan or inf")
    if np.any(frequency <= 0) or np.any(impedance == 0):
        raise MeasureError("frequency must be positive and impedance nonzero")
    admittance = 1.0 / impedance
    if np.any(admittance.imag <= 0):
        raise MeasureError("the node does not look capacitive (susceptance not positive)")
    if np.any(np.abs(admittance.real) > dominance * admittance.imag):
        raise MeasureError("conductance is too large against the susceptance "
                           "to read a capacitance")
    return admittance.imag / (2 * np.pi * frequency)


def _waveforms(time, signals):
    time = np.asarray(time, dtype=float)
    waves = np.asarray(signals, dtype=float)
    if waves.ndim == 1:
        waves = waves[np.newaxis, :]
    if time.ndim != 1 or time.size < 2 or waves.ndim != 2 or waves.shape[1] != time.size:
        raise MeasureError(f"time has shape {time.shape} and signals {np.shape(signals)}: "
                           "need one sample per time point")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(waves))):
        raise MeasureError("waveform contains nan or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    return time, waves


def _window(time, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.3g} s to {stop:.3g} s is not inside "
                           f"the waveform ({time[0]:.3g} s to {time[-1]:.3g} s)")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two samples between {start:.3g} s and {stop:.3g} s")
    return inside


def _shaped(values, signals):
    return values[0] if np.ndim(signals) == 1 else values


def change_settling(time, signals, start, stop, tolerance, quiet):
    """Settling time after a change at start, judged on the window up to stop.

    The final value of each signal is its level over the last `quiet` seconds
    before stop, where every signal must move by less than half the tolerance.
    """
    time, waves = _waveforms(time, signals)
    if not time[0] <= start < stop - quiet <= time[-1]:
        raise MeasureError(f"window {start:.3g} s to {stop:.3g} s with {quiet:.3g} s of steady level "
                           "does not fit the waveform")
    first = int(np.searchsorted(time, start, side="right")) - 1
    last = int(np.searchsorted(time, stop, side="right"))
    window_time, window = time[first:last], waves[:, first:last]
    end = window_time[-1]
    final = level(window_time, window, end - quiet, end)
    check_steady(window_time, window, end - quiet, end, tolerance / 2)
    return settling_time(window_time, window, start, tolerance, final)
