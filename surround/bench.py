"""Shared steps of the bench post scripts."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .ladder import NODES
from .netlist import NetlistError, counted_channel
from .rawfile import RawFileError, read_raw, vector


FALLBACK = "Transient op started"   # ngspice's note when no DC operating point was found


class SimulationLogError(RuntimeError):
    """A simulator log that shows a result the bench cannot use."""


def check_log(path):
    """Refuse a run whose operating point came from ngspice's transient fallback."""
    count = len(fallback_points(path))
    if count:
        raise SimulationLogError(f"{path}: {count} operating point(s) found no DC solution and fell back "
                                 "to a short transient, so the figures of this run are not DC results")


def fallback_points(path):
    """Zero-based operating points of a log that fell back to ngspice's transient.

    Each finished operating point ends with a "No. of Data Rows" line, so a
    fallback belongs to the point whose line comes next.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationLogError(f"{path} is missing, so the operating points cannot be checked")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SimulationLogError(f"{path} is empty, so the operating points cannot be checked")
    # A second fallback before the next data line means the first point wrote nothing.
    points, finished, waiting = set(), 0, False
    for line in text.splitlines():
        if FALLBACK in line:
            finished += waiting
            points.add(finished)
            waiting = True
        elif line.startswith("No. of Data Rows"):
            finished += 1
            waiting = False
    return points


def run_dir(check=True):
    """The folder of the current bench run, after checking its simulator log.

    With check=False the caller judges the log point by point.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set: run this script through signoff")
    folder = Path(folder)
    if check:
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


# command benches

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|cannot open|not found", re.I)
SIGNOFF_NAMES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                 "SIGNOFF_TEMP")


class BenchError(RuntimeError):
    """A command bench run that cannot give its figures."""


def command_environment():
    """The run settings that signoff gives a command bench."""
    missing = [name for name in SIGNOFF_NAMES if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run this bench through signoff")
    settings = {name: os.environ[name] for name in SIGNOFF_NAMES}
    settings["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "")
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            float(settings[name])
        except ValueError:
            raise BenchError(f"{name} is {settings[name]!r}, not a number") from None
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise BenchError(f"{name} names {settings[name]}, which does not exist")
    return settings


def run_deck(folder, name, text):
    """Write and run one deck in batch mode; refuse any error or transient fallback in its log."""
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    print(f"running {deck.name}", flush=True)
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:5]) or f"exit status {result.returncode}"
        raise BenchError(f"ngspice failed on {deck}: {detail} (see {log})")
    check_log(log)
    return folder / f"{name}.raw"


def bench_body(path):
    """A row bench's circuit lines, without its title, include and control block."""
    lines = Path(path).read_text().splitlines()[1:]
    body, inside = [], False
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".control"):
            inside = True
        if not inside and not low.startswith(".include") and low != ".end":
            body.append(line)
        if low.startswith(".endc"):
            inside = False
    return "\n".join(body) + "\n"


def counted_channel_ff(folder, cell, gate):
    """The capacitance in fF that the run's extraction of a cell counts twice on one net; stops the post when unknown."""
    cells = Path(folder) / "cells.spice"
    schematic = Path(__file__).resolve().parent.parent / "circuits" / f"{cell}.spice"
    if not cells.is_file():
        sys.exit(f"{cells} is missing, so the simulated view of {cell} is unknown")
    try:
        view, area, channel = counted_channel(cells.read_text(errors="replace"), schematic.read_text(), cell, gate)
    except (OSError, NetlistError) as error:
        sys.exit(f"cannot read the gates on {gate}: {error}")
    print(f"{cell} {view}: {area * 1e12:.2f} um2 of channel on {gate}, {channel:.3f} fF taken off")
    return channel
