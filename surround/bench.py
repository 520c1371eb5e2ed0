"""Shared steps of the bench post scripts."""

import os
import sys
from pathlib import Path

import numpy as np

from .ladder import NODES
from .rawfile import RawFileError, read_raw, vector


FALLBACK = "Transient op started"   # ngspice's note when no DC operating point was found


class SimulationLogError(RuntimeError):
    """A simulator log that shows a result the bench cannot use."""


def check_log(path):
    """Refuse a run whose operating point came from ngspice's transient fallback."""
    path = Path(path)
    if not path.is_file():
        raise SimulationLogError(f"{path} is missing, so the operating points cannot be checked")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SimulationLogError(f"{path} is empty, so the operating points cannot be checked")
    count = text.count(FALLBACK)
    if count:
        raise SimulationLogError(f"{path}: {count} operating point(s) found no DC solution and fell back "
                                 "to a short transient, so the figures of this run are not DC results")


def run_dir():
    """The folder of the current bench run, after checking its simulator log."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set: run this script through signoff")
    folder = Path(folder)
    try:
        check_log(folder / "run.log")
    except SimulationLogError as error:
        sys.exit(str(error))
    return folder


def pin_waveforms(plot):
    """OUTn at every point of one plot, positive when the pin sinks current from the 0.6 V load."""
    return np.array([-vector(plot, f"i(vload{n})") for n in range(1, NODES + 1)])


def pin_outputs(plot):
    """OUTn at the last point of one plot."""
    return pin_waveforms(plot)[:, -1].real


PIN_VOLTAGES = tuple(f"v(iph{n})" for n in range(1, NODES + 1))


def highest_pin(points):
    """Highest photodiode pin voltage over the operating points, in volts."""
    values = [point.meters[name] for point in points for name in PIN_VOLTAGES]
    if not values or not all(np.isfinite(values)):
        raise RawFileError("the pin voltages v(iph1) to v(iph16) are missing or not finite")
    return max(values)


def load_runs(raw_path, count):
    """Outputs of each operating point written to raw_path, in order."""
    plots = read_raw(raw_path)
    if len(plots) != count:
        raise RawFileError(f"{raw_path} holds {len(plots)} plots, expected {count}")
    return [pin_outputs(plot) for plot in plots]


def impulse_inputs(node, amplitude):
    inputs = np.zeros(NODES)
    inputs[node - 1] = amplitude
    return inputs


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)
