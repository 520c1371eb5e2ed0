#!/usr/bin/env python3
"""Datasheet of the surround row."""

import argparse
import hashlib
import json
import math
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db
import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import NullFormatter

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from corners import PRINTED, RecordError, limit_text, read_values  # noqa: E402
from surround import model  # noqa: E402
from surround.bench import load_runs, pin_waveforms  # noqa: E402
from surround.fit import FitError, fit_space_constant  # noqa: E402
from surround.ladder import NODES, space_constant  # noqa: E402
from surround.netlist import NetlistError, simulated_views, view_text  # noqa: E402
from surround.netlist import number as number_of  # noqa: E402
from surround.rawfile import RawFileError, last_plot, read_raw, vector  # noqa: E402
from surround.static import (NOMINAL_ALPHA, MeasurementError, check_ranges,  # noqa: E402
                             impulse_space_constant, load_points, range_sweeps)

ROW_CONFIG = "signoff/surround_row.toml"
ARRAY_CONFIG = "signoff/diffusor_array.toml"
ROW_NETLIST = "circuits/surround_row.spice"
BUILD = "build/signoff"
MODEL_FOLDER = "surround_row/spec/model"
MODEL_FILE = "model_parameters.json"
MODEL_BENCHES = ("model", "model_fpn")
MISMATCH = "runs/mismatch.txt"
LAYOUT = "doc/diffusor_array_layout.png"
GDS = "build/gds/diffusor_array.gds"
PIXEL_CONFIGS = {"input_mirror": "signoff/input_mirror.toml", "output_mirror": "signoff/output_mirror.toml"}
PIXEL_LAYOUT = "doc/pixel_layout.png"
OUT = "doc/datasheet.md"

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NOT_MEASURED = "not measured"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ASSIGNED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
SUPPLY_FIGURES = ("ip_on_ua", "ip_off_ua")
PORTS = (["VDD", "VSS"] + [f"IPH{n}" for n in range(1, NODES + 1)]
         + [f"OUT{n}" for n in range(1, NODES + 1)] + ["IBG", "IBR", "RANGE", "EN", "SMOOTH", "RAW"])
RANGES = ("narrow", "wide")
PLOT_LIMIT = 100_000
COLOURS = ("tab:blue", "tab:green", "tab:red", "tab:purple", "tab:orange")

# The supply bench prints its figures in the deck's own log
PRINTED_LOGS = {"supply": "run.log"}


@dataclass
class Source:
    run: str
    view: str

    def __str__(self):
        return f"{self.run}, view {self.view}"


@dataclass
class SignOff:
    name: str
    config: str
    folder: Path
    started: str
    verdict: str
    inputs: dict
    table: dict = field(default_factory=dict)       # row description -> cells of table.md
    values: list = field(default_factory=list)      # rows of values.csv
    runs: dict = field(default_factory=dict)        # bench -> run name -> folder
    views: dict = field(default_factory=dict)       # folder -> schematic or extracted
    printed: dict = field(default_factory=dict)     # (bench, run name) -> log and its figures

    @property
    def label(self):
        return f"{self.name} sign-off of {self.started} UTC"

    @property
    def short(self):
        return f"{self.name} sign-off"

    def has(self, bench):
        return bool(self.runs.get(bench))

    def folders(self, bench, corner, samples=None):
        """The run folders of one bench at one corner, one per sample when sampled."""
        names = [corner] if not samples else [f"{corner}_sample_{n}" for n in range(1, samples + 1)]
        found = self.runs.get(bench, {})
        for name in names:
            if name not in found:
                raise RecordError(f"{self.folder / 'spec' / bench / name} is missing: bench {bench} has no run "
                                  f"at {corner} in the {self.label}")
        return [found[name] for name in names]

    def view(self, folders):
        """Which view the runs in `folders` simulated."""
        views = {self.views[folder] for folder in folders}
        if len(views) != 1:
            raise RecordError(f"the runs {', '.join(str(f) for f in folders)} mix views: {', '.join(sorted(views))}")
        return views.pop()

    def source(self, bench, corners):
        folders = [self.folders(bench, corner)[0] for corner in corners]
        return Source(f"{self.label}, bench {bench}", self.view(folders))

    def figures(self, bench, corner, names):
        """Printed figures of one run, refused when one is missing."""
        folder = self.folders(bench, corner)[0]
        if (bench, corner) not in self.printed:
            raise RecordError(f"{folder} has no printed figures: the configuration gives bench {bench} no post")
        path, found = self.printed[bench, corner]
        missing = [name for name in names if name not in found]
        if missing:
            raise RecordError(f"{path} holds no number for {', '.join(missing)}")
        return {name: found[name] for name in names}


@dataclass
class Result:
    name: str
    unit: str
    limit: str
    cells: dict             # corner -> text
    values: dict            # corner -> value, the worst sample of a sampled row
    status: str
    view: str
    run: str
    stretch: bool = False
    low: float = None
    high: float = None


@dataclass
class Datasheet:
    corners: list
    row: SignOff
    array: SignOff
    pixel: list = field(default_factory=list)      # the pixel cells' own sign-offs
    results: list = field(default_factory=list)
    output_extent: tuple = None     # lowest and highest OUTn of the range bench, and its run


# small readers

def number(value, signed=False):
    """A figure to three significant digits, for example 16.5, 0.0451, 17.0 or 2090."""
    if not math.isfinite(value):
        raise RecordError(f"a figure is {value}")
    sign = "+" if signed else ""
    if value == 0:
        return f"{sign}0"
    rounded = float(f"{value:.2e}")
    exponent = math.floor(math.log10(abs(rounded)))
    if exponent < -4 or exponent > 5:
        return f"{rounded:{sign}.2e}"
    if exponent >= 4:
        return f"{rounded:{sign},.0f}"
    return f"{rounded:{sign}.{max(0, 2 - exponent)}f}"


def spice_number(text):
    """A SPICE number with an optional scale suffix, for example 0.5u or 200f."""
    try:
        return number_of(text)
    except NetlistError:
        raise RecordError(f"{text!r} is not a SPICE number") from None


def required(path, what):
    path = Path(path)
    if not path.exists():
        raise RecordError(f"{path} is missing: {what}")
    return path


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def joined(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def read_config(path):
    """A signoff configuration with the files it includes, as one table of lists."""
    path = required(path, "the sign-off configuration cannot be read")
    data = tomllib.loads(path.read_text())
    merged = {"corner": [], "spec": [], "bench": []}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, items in read_config(ROOT / name).items():
            merged[key] += items
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def read_table(path):
    """Status of every row of a signoff table.md, by its description."""
    path = required(path, "the sign-off run wrote no table")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{path} is empty")
    rows = {}
    for index, line in enumerate(lines, start=1):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if index == 1:
            if cells != TABLE_HEADER:
                raise RecordError(f"{path}: header {' | '.join(cells)!r} is not {' | '.join(TABLE_HEADER)!r}")
            continue
        if index == 2 and set(line) <= set("|-: "):
            continue
        if len(cells) != len(TABLE_HEADER):
            raise RecordError(f"{path}, line {index}: {len(cells)} cells, expected {len(TABLE_HEADER)}")
        if cells[0] in rows:
            raise RecordError(f"{path}, line {index}: two rows share the description {cells[0]!r}, so their "
                              "statuses cannot be told apart")
        rows[cells[0]] = dict(zip(TABLE_HEADER, cells))
    return rows


def read_figures(path, names=()):
    """Figures printed as 'name = number' in a post.log or run.log, refused when a line is garbled."""
    path = required(path, "the bench printed no figures")
    figures = {}
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        printed = PRINTED.match(line)
        if printed and math.isfinite(float(printed.group(2))):
            figures[printed.group(1)] = float(printed.group(2))
            continue
        assigned = ASSIGNED.match(line)
        if printed or (assigned and not re.fullmatch(NUMBER, assigned.group(2))):
            name = (printed or assigned).group(1)
            raise RecordError(f"{path}, line {index}: no number for {name} in {line.strip()!r}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise RecordError(f"{path} holds no number for {', '.join(missing)}")
    return figures


def folder_view(folder):
    """Which netlist of each block the run simulated, as the records name it."""
    cells = required(folder / "cells.spice", "the run does not say which netlists it simulated")
    views = simulated_views(cells.read_text(errors="replace"))
    if not views:
        raise RecordError(f"{cells} holds none of the row's blocks")
    return view_text(views)


def sign_off(build, name, config_path, config):
    """The last sign-off run of one configuration, with everything the datasheet takes from it."""
    folder = required(Path(build) / name, f"run `signoff run {config_path}` first")
    marker = required(folder / ".signoff", "the folder was not written by signoff run")
    report = required(folder / "report.json", "the sign-off run did not finish")
    try:
        data = json.loads(report.read_text())
        verdict, inputs = str(data["verdict"]), dict(data["inputs"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError):
        raise RecordError(f"{report} holds no verdict or input list") from None
    started = time.strftime("%Y-%m-%d %H:%M", time.gmtime(marker.stat().st_mtime))
    return read_records(SignOff(name, config_path, folder, started, verdict, inputs), config)


def read_records(run, config):
    """Table, values, run folders, views and printed figures of one sign-off, each read once."""
    spec = run.folder / "spec"
    run.table = read_table(spec / "table.md")
    run.values = read_values(required(spec / "values.csv", "the sign-off run wrote no values"))
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        run.runs[bench.name] = {folder.name: folder for folder in sorted(bench.iterdir()) if folder.is_dir()}
    for folders in run.runs.values():
        for folder in folders.values():
            run.views[folder] = folder_view(folder)

    # Read the figures of every bench with a post
    posted = [bench["name"] for bench in config.get("bench", []) if "post" in bench]
    for bench in posted:
        log = PRINTED_LOGS.get(bench, "post.log")
        for name, folder in run.runs.get(bench, {}).items():
            run.printed[bench, name] = (folder / log, read_figures(folder / log))
    return run


def deck_lines(path):
    return [line.split() for line in required(path, "the bench deck is missing").read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def deck_value(lines, name, path):
    """Value of the element `name` in a deck, the last field of its line."""
    found = [words for words in lines if words[0].upper() == name.upper()]
    if len(found) != 1:
        raise RecordError(f"{path} has {len(found)} lines for {name}, expected one")
    return spice_number(found[0][-1])


def photocurrents(lines, path):
    """The photodiode currents IPD1 to IPD16 of a deck."""
    return tuple(deck_value(lines, f"IPD{n}", path) for n in range(1, NODES + 1))


def check_input(deck, expected, named):
    """Stop unless the deck as run feeds the photocurrents that the datasheet's words name."""
    found = photocurrents(deck_lines(deck), deck)
    if not np.allclose(found, expected, rtol=1e-6, atol=1e-15):
        raise RecordError(f"{deck}: the photocurrents are not {named}, the input that the datasheet names")


def held_low(lines, name, deck):
    """Whether the deck's source `name` is a plain 0 V; a PWL, a parameter or a missing line is not."""
    try:
        return deck_value(lines, name, deck) == 0
    except RecordError:
        return False


def check_supply_deck(deck):
    """Stop unless the supply deck as run holds the conditions that the Supply current section names."""
    lines = deck_lines(deck)
    check_input(deck, SUPPLY_INPUT, "100 nA on every pixel")
    if not (held_low(lines, "VSMOOTH", deck) and held_low(lines, "VRAW", deck)):
        raise RecordError(f"{deck}: SMOOTH or RAW is not held low, but the datasheet names the centre-surround mode")
    tie = [words for words in lines if words[0].upper() == "RRANGE"]
    if len(tie) != 1 or "VDD" not in (node.upper() for node in tie[0][1:3]):
        raise RecordError(f"{deck}: RANGE is not tied to VDD, but the datasheet names the wide range")


def step_time(lines, name, path):
    """Time of the last PWL point of `name` that still holds its first value."""
    found = [" ".join(words) for words in lines if words[0].upper() == name.upper()]
    match = re.search(r"PWL\s*\(([^)]*)\)", found[0], re.I) if len(found) == 1 else None
    if not match:
        raise RecordError(f"{path} has no single PWL source {name}")
    values = [spice_number(token) for token in match.group(1).split()]
    times, levels = values[0::2], values[1::2]
    if len(times) != len(levels) or len(times) < 3 or levels[-1] == levels[0]:
        raise RecordError(f"{path}: the PWL of {name} is not a step")
    return max(t for t, level in zip(times, levels) if level == levels[0])


def surround_ports(path):
    text = required(path, "the row netlist is missing").read_text()
    match = re.search(r"^\.subckt\s+surround_row\s+(.*)$", text, re.M | re.I)
    if not match:
        raise RecordError(f"{path} has no surround_row subcircuit")
    return match.group(1).split()


# results table

def worst(row, values):
    """The value of a sampled row with the least margin to its limit."""
    low, high = row.get("min"), row.get("max")

    def shortfall(value):
        return max(value - high if high is not None else -np.inf, low - value if low is not None else -np.inf)

    return max(values, key=shortfall)


def missed_corners(result):
    return [corner for corner, value in result.values.items()
            if (result.low is not None and value < result.low) or (result.high is not None and value > result.high)]


def row_result(row, corners, sign_off_run):
    """One line of the results table from the signoff table, values.csv and the run folders."""
    name, about = row["name"], row.get("about", row["name"])
    table = sign_off_run.table
    if about not in table:
        raise RecordError(f"{sign_off_run.folder / 'spec' / 'table.md'} has no row {name} ({about!r}); "
                          "the sign-off run predates the row or stopped early")
    status = table[about]["Status"]
    found = [value for value in sign_off_run.values if value.row == name]
    bench = row["figure"].split(".", 1)[0]
    run = f"{sign_off_run.short}, bench {bench}"
    result = Result(name=name, unit=table[about]["Unit"], limit=limit_text(row), cells={}, values={},
                    status=status, view="", run=run, stretch=bool(row.get("stretch")),
                    low=row.get("min"), high=row.get("max"))

    # Keep rows without a figure yet
    if status == NOT_MEASURED:
        if found:
            raise RecordError(f"values.csv holds {name} but table.md says it is not measured")
        result.cells = {corner: NOT_MEASURED for corner in corners}
        result.view, result.run = ("model against transistors" if bench in MODEL_BENCHES else "none"), "no run yet"
        return result
    if not found:
        raise RecordError(f"values.csv has no value of {name}, but table.md says {status!r}")

    # Take one value per corner, or the worst sample
    folders = []
    for corner in row.get("corners", corners):
        samples = row.get("samples")
        if samples and row.get("statistic") == "mean":
            where = f"{corner}, mean of {samples} samples"
            at_corner = [value.value for value in found if value.where == where]
            if len(at_corner) != 1:
                raise RecordError(f"values.csv holds {len(at_corner)} values of {name} at {where!r}, expected one")
            result.values[corner] = at_corner[0]
            result.cells[corner] = f"{number(at_corner[0])} (mean of {samples})"
        elif samples:
            pattern = re.compile(rf"^{re.escape(corner)} sample (\d+)$")
            sampled = [value.value for value in found if pattern.match(value.where)]
            if len(sampled) != samples:
                raise RecordError(f"values.csv holds {len(sampled)} samples of {name} at {corner}, "
                                  f"expected {samples}")
            result.values[corner] = worst(row, sampled)
            result.cells[corner] = f"{number(result.values[corner])} (worst of {samples})"
        else:
            at_corner = [value.value for value in found if value.where == corner]
            if len(at_corner) != 1:
                raise RecordError(f"values.csv holds {len(at_corner)} values of {name} at {corner}, expected one")
            result.values[corner] = at_corner[0]
            result.cells[corner] = number(at_corner[0])
        folders += sign_off_run.folders(bench, corner, samples)

    if bench in MODEL_BENCHES:
        result.view = f"model against transistors ({sign_off_run.view(folders)})"
    else:
        result.view = sign_off_run.view(folders)
    return result


def results(config, sign_off_run):
    corners = [corner["name"] for corner in config["corner"]]
    return [row_result(row, corners, sign_off_run) for row in config["spec"]]


def sample_values(sign_off_run, name):
    """Every sample of one sampled row in values.csv, by sample number."""
    found = {}
    for value in sign_off_run.values:
        match = re.match(r"^\S+ sample (\d+)$", value.where)
        if value.row == name and match:
            found[int(match.group(1))] = value.value
    if not found or sorted(found) != list(range(1, len(found) + 1)):
        raise RecordError(f"values.csv holds samples {sorted(found)} of {name}, expected 1 to N")
    return np.array([found[n] for n in sorted(found)])


def bench_figures(run, bench, corners, names):
    """Printed figures of one bench by corner, at every corner it ran."""
    ran = [corner for corner in corners if corner in run.runs.get(bench, {})]
    if run.has(bench) and not ran:
        raise RecordError(f"bench {bench} of the {run.label} has no run at {joined(corners)}")
    return {corner: run.figures(bench, corner, names) for corner in ran}


def figure_table(rows, printed):
    """Figures by corner, one line per figure."""
    corners = list(printed)
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for key, label in rows:
        lines.append(f"| {label} | " + " | ".join(number(printed[corner][key]) for corner in corners) + " |")
    return lines


def absent(run, bench, what):
    return f"{what} not in the {run.label}, which has no run of bench {bench}."


# plots

class Plots:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.sizes = {}

    def figure(self, columns=1):
        figure = Figure(figsize=(5, 3.2), dpi=100)
        FigureCanvasAgg(figure)
        return figure, figure.subplots(1, columns)

    def label(self, axes, xlabel, ylabel=None, grid="major", legend=True, **legend_options):
        axes.set_xlabel(xlabel)
        if ylabel:
            axes.set_ylabel(ylabel)
        axes.grid(True, which=grid, alpha=0.3)
        if legend:
            axes.legend(fontsize=6, **legend_options)

    def save(self, figure, name, what, source):
        figure.suptitle(f"{what}\n{source.run}\nview: {source.view}", fontsize=7)
        for axes in figure.axes:
            axes.xaxis.label.set_size(8)
            axes.yaxis.label.set_size(8)
            axes.tick_params(which="both", labelsize=7)
        figure.tight_layout()
        path = self.folder / name
        figure.savefig(path, metadata={"Software": None})
        size = path.stat().st_size
        if size >= PLOT_LIMIT:
            raise RecordError(f"{path} is {size} bytes, over the {PLOT_LIMIT} byte bound of a datasheet plot")
        self.sizes[name] = size
        print(f"datasheet: wrote {relative(path)} ({size / 1000:.0f} kB)", flush=True)
        return f"{self.folder.name}/{name}"


def plot_pixel_8(axes, transient):
    """OUT8 in colour over the other 15 outputs in grey, against time."""
    seconds = vector(transient, "time").real * 1e6
    outputs = pin_waveforms(transient).real * 1e9
    for n in range(NODES):
        if n != 7:
            axes.plot(seconds, outputs[n], color="grey", linewidth=0.6, label="other outputs" if n == 0 else None)
    axes.plot(seconds, outputs[7], color="tab:red", linewidth=1.2, label="OUT8")


# figures

def read_models(folder, corners):
    """Model parameters by corner, from the model bench of the sign-off."""
    folder = required(folder, "the model bench wrote no parameters; run the sign-off again")
    parameters = {}
    for corner in corners:
        path = folder / corner / MODEL_FILE
        if not path.is_file():
            raise RecordError(f"{path} is missing: the model folder {folder} has no parameters at {corner}")
        parameters[corner] = model.load_parameters(path)
        if parameters[corner].corner != corner:
            raise RecordError(f"{path} holds parameters of corner {parameters[corner].corner!r}, not {corner}")
    return parameters


def impulse_section(sheet, plots, models, model_folder):
    """Profiles of the node 1 impulse, and the dark offset of the zero-input runs."""
    offsets, profiles = {}, {}
    for corner in sheet.corners:
        folder = sheet.row.folders("impulse", corner)[0]
        zero_narrow, pulse_narrow, zero_wide, pulse_wide = load_runs(
            required(folder / "impulse.raw", "the impulse bench wrote no raw file"), 4)
        offsets[corner] = {"narrow": zero_narrow, "wide": zero_wide}
        try:
            stored = json.loads(required(folder / "profiles.json", "the impulse post wrote no profiles").read_text())
            for label, zero, pulse in (("narrow", zero_narrow, pulse_narrow), ("wide", zero_wide, pulse_wide)):
                inputs, outputs = np.array(stored[label]["inputs"]), np.array(stored[label]["outputs"])
                if not np.allclose(outputs, pulse - zero, rtol=1e-6, atol=1e-15):
                    raise RecordError(f"{folder / 'profiles.json'} does not match impulse.raw of the same run")
                profiles[corner, label] = (inputs, outputs)
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise RecordError(f"{folder / 'profiles.json'} cannot be read: {error}") from None
    source = sheet.row.source("impulse", sheet.corners)

    # Plot each range
    figures = []
    for label in RANGES:
        figure, axes = plots.figure()
        nodes = np.arange(1, NODES + 1)
        for colour, corner in zip(COLOURS, sheet.corners):
            inputs, outputs = profiles[corner, label]
            fit = fit_space_constant(outputs, inputs, driven=1)
            vertical = inputs - outputs
            shown = vertical > 0
            axes.semilogy(nodes[shown], vertical[shown] * 1e9, "o-", color=colour, markersize=3,
                          label=f"{corner}, lambda {number(fit.space_constant)}")
            predicted = inputs - model.Row(models[corner], label).response(inputs)
            lam = model.space_constant(models[corner], label)
            axes.semilogy(nodes, predicted * 1e9, "--", color=colour, linewidth=1,
                          label=f"{corner} model, lambda {number(lam)}")
        plots.label(axes, "node", "vertical current Iv (nA)", grid="both")
        axes.set_xticks(nodes)
        figures.append(plots.save(figure, f"impulse_{label}.png", f"10 nA impulse on node 1, {label} range",
                                  Source(source.run, source.view + ", dashed lines model")))

    # Describe the model beside them
    model_text = (f"The dashed lines are the Python model (surround.model) at each corner, with the parameters "
                  f"that the model bench of the same sign-off wrote in {relative(model_folder)}/CORNER, and its "
                  "fitted space constant is given beside it.")
    text = [
        "### Impulse response",
        "",
        "A 10 nA photocurrent on IPH1 spreads over the row as the vertical currents Iv,n = In - OUTn, with the "
        "zero-input run subtracted. Its slope on the log scale is -1/lambda, and the legend gives the "
        f"space constant fitted with the finite 16-node ladder. The figures come from the {source.run}, "
        f"at every corner (view {source.view}). {model_text}",
        "",
        f"![impulse, narrow range]({figures[0]}) ![impulse, wide range]({figures[1]})",
        "",
    ]
    return offsets, source, text


def dark_offset_section(sheet, offsets, source):
    lines = [
        "## Dark output offset",
        "",
        "With every photocurrent at zero each output should carry no current. The table gives the largest "
        "|OUTn| of the zero-input operating points of the impulse bench, with the output that carries it and "
        f"its sign ({source}).",
        "",
        "| Corner | Narrow range (pA) | Wide range (pA) |",
        "|---|---|---|",
    ]
    for corner in sheet.corners:
        cells = []
        for label in RANGES:
            outputs = offsets[corner][label]
            node = int(np.argmax(np.abs(outputs)))
            cells.append(f"{number(outputs[node] * 1e12, signed=True)} (OUT{node + 1})")
        lines.append(f"| {corner} | {cells[0]} | {cells[1]} |")
    return lines + [""]


def range_section(sheet, plots):
    figure, (narrow_axes, wide_axes) = plots.figure(columns=2)
    extent = []
    for colour, corner in zip(COLOURS, sheet.corners):
        folder = sheet.row.folders("range", corner)[0]
        points = range_sweeps(required(folder / "range.raw", "the range bench wrote no raw file"))
        extent += [point.outputs for point in points]
        for axes, sweep in ((narrow_axes, points[:9]), (wide_axes, points[9:])):
            zero, pulses = sweep[0], sweep[1:]
            amplitudes = [pulse.photocurrent for pulse in pulses]
            lambdas = [impulse_space_constant(zero.outputs, pulse.outputs, pulse.photocurrent) for pulse in pulses]
            axes.semilogx(np.array(amplitudes) * 1e9, lambdas, "o-", color=colour, markersize=3, label=corner)
    for axes, label in ((narrow_axes, "narrow"), (wide_axes, "wide")):
        axes.set_title(f"{label} range", fontsize=8)
        plots.label(axes, "impulse on node 1 (nA)", "space constant (nodes)" if label == "narrow" else None,
                    grid="both", legend=label == "narrow")
    source = sheet.row.source("range", sheet.corners)
    name = plots.save(figure, "lambda_input.png", "Space constant against input current", source)
    sheet.output_extent = (float(np.min(extent)), float(np.max(extent)), str(source))
    return [
        "### Space constant against input current",
        "",
        "The space constant is fitted to node 1 impulses from 1 nA to 300 nA, each with the zero-input run "
        f"subtracted. The rows flat_narrow and flat_wide take 1 to 100 nA, and the stretch rows add 300 nA "
        f"({source}).",
        "",
        f"![space constant against input current]({name})",
        "",
    ]


def ratio_section(sheet, plots):
    folder = sheet.row.folders("ratio_sweep", "tt")[0]
    meters = ("i(@ibg[current])", "i(@ibr[current])")
    points = load_points(required(folder / "ratio_sweep.raw", "the ratio sweep wrote no raw file"), 20, meters)
    check_ranges(points, [False] * 10 + [True] * 10)
    figure, axes = plots.figure()
    curve = np.geomspace(0.4, 2.5, 60)
    for colour, label, half in ((COLOURS[0], "narrow", points[:10]), (COLOURS[2], "wide", points[10:])):
        ratios, lambdas = [], []
        for zero, pulse in zip(half[0::2], half[1::2]):
            ratios.append(pulse.meters[meters[1]] / pulse.meters[meters[0]])
            lambdas.append(impulse_space_constant(zero.outputs, pulse.outputs, pulse.photocurrent))
        order = np.argsort(ratios)
        axes.loglog(np.array(ratios)[order], np.array(lambdas)[order], "o", color=colour, label=f"{label}, fitted")
        axes.loglog(curve, space_constant(NOMINAL_ALPHA[label] * curve), "-", color=colour, linewidth=1,
                    label=f"{label}, ladder, alpha {NOMINAL_ALPHA[label]:g} IBR/IBG")
    axes.set_xticks([0.5, 1, 2], labels=["0.5", "1", "2"])
    axes.set_yticks([1, 2, 3, 4, 5], labels=["1", "2", "3", "4", "5"])
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    plots.label(axes, "IBR / IBG", "space constant (nodes)", grid="both")
    source = sheet.row.source("ratio_sweep", ["tt"])
    name = plots.save(figure, "lambda_ratio.png", "Space constant against bias ratio, tt", source)
    return [
        "### Space constant against bias ratio",
        "",
        "IBR is swept from half to twice IBG (0.5 uA) in both ranges at tt, and a 10 nA node 1 impulse is fitted "
        "at each ratio. The lines are the ladder relation lambda = -1/ln r with r + 1/r = 2 + 1/alpha, where "
        f"alpha is {NOMINAL_ALPHA['narrow']:g} (narrow) or {NOMINAL_ALPHA['wide']:g} (wide) times IBR/IBG. "
        f"The row ratio_tracking is the largest departure from the line ({source}).",
        "",
        f"![space constant against bias ratio]({name})",
        "",
    ]


def edge_section(sheet, plots):
    figure, axes = plots.figure()
    nodes = np.arange(1, NODES + 1)
    for colour, corner in zip(COLOURS, sheet.corners):
        folder = sheet.row.folders("edge", corner)[0]
        points = load_points(required(folder / "edge.raw", "the edge bench wrote no raw file"), 2)
        check_ranges(points, [False, True])
        for point, style, label in ((points[0], "o-", "narrow"), (points[1], "s--", "wide")):
            axes.plot(nodes, point.outputs * 1e9, style, color=colour, markersize=3, linewidth=1,
                      label=f"{corner}, {label}")
    axes.axvline(8.5, color="grey", linewidth=0.8)
    plots.label(axes, "node", "OUTn (nA)", ncol=2, loc="lower right")
    axes.set_xticks(nodes)
    source = sheet.row.source("edge", sheet.corners)
    name = plots.save(figure, "edge.png", "Edge from 2 nA (nodes 1 to 8) to 10 nA (nodes 9 to 16)", source)
    return [
        "### Edge response",
        "",
        "Nodes 1 to 8 receive 2 nA and nodes 9 to 16 receive 10 nA. The outputs are negative on the dark side "
        "and positive on the bright side, largest next to the edge, and fall off over about one space constant. "
        f"The rows edge_balance_narrow and edge_balance_wide judge the sum of the 16 outputs ({source}).",
        "",
        f"![edge response]({name})",
        "",
    ]


def uniform_section(sheet, plots, limit, lowest):
    figure, axes = plots.figure()
    for colour, corner in zip(COLOURS, sheet.corners):
        folder = sheet.row.folders("uniform", corner)[0]
        points = load_points(required(folder / "uniform.raw", "the uniform bench wrote no raw file"), 4)
        check_ranges(points, [True] * 4)
        levels = np.array([point.photocurrent / NODES for point in points])
        largest = np.array([np.max(np.abs(point.outputs)) for point in points])
        axes.loglog(levels * 1e9, 100 * largest / levels, "o-", color=colour, markersize=3, label=corner)
    axes.axhline(limit, color="black", linestyle=":", linewidth=1, label=f"limit {limit:g}%")
    plots.label(axes, "input on every node (nA)", "largest |OUTn| (% of input)", grid="both")
    source = sheet.row.source("uniform", sheet.corners)
    name = plots.save(figure, "uniform.png", "Uniform field, wide range", source)
    return [
        "### Uniform field",
        "",
        "Every input carries the same current, so every output should be zero. The plot gives the largest |OUTn| "
        f"as a share of the input at 1, 10, 100 and 300 nA in the wide range ({source})."
        + (" The design notes give the cause of the miss at 1 nA and ff_hot in their section "
           "Uniform field at 1 nA at ff_hot." if "ff_hot" in missed_corners(lowest) else ""),
        "",
        f"![uniform field]({name})",
        "",
    ]


def settling_section(sheet, plots, settled_us):
    folder = sheet.row.folders("settling", "ss_cold")[0]
    deck = folder / "run.sp"
    step = step_time(deck_lines(deck), "IPD8", deck)
    plots_in_raw = read_raw(required(folder / "settling.raw", "the settling bench wrote no raw file"))
    transient = [plot for plot in plots_in_raw if "transient" in plot.plotname.lower()]
    if len(transient) != 1:
        raise RecordError(f"{folder / 'settling.raw'} holds {len(transient)} transient plots, expected one")
    figure, axes = plots.figure()
    plot_pixel_8(axes, transient[0])
    axes.axvline(step * 1e6, color="black", linestyle=":", linewidth=0.8, label="step")
    axes.axvline((step + settled_us * 1e-6) * 1e6, color="tab:blue", linestyle="--", linewidth=0.8,
                 label=f"settled, {number(settled_us)} us")
    plots.label(axes, "time (us)", "OUTn (nA)")
    source = sheet.row.source("settling", ["ss_cold"])
    name = plots.save(figure, "settling.png", "Node 8 stepped from 1 nA to 10 nA, wide range, ss_cold", source)
    return [
        "### Settling",
        "",
        f"Node 8 steps from 1 nA to 10 nA at {step * 1e6:g} us over a uniform 1 nA background, in the wide range "
        "at ss_cold. Every output is within 1% of the stepped pixel's final change after "
        f"{number(settled_us)} us, the figure of the settling row ({source}).",
        "",
        f"![settling]({name})",
        "",
    ]


# key, label, and whether the figure belongs to the flooded row
OVERLOAD_FIGURES = (
    ("clip_na", "clip level, diode a with pixel 8 at 10 uA (nA)", False),
    ("pin_10u_v", "pin of pixel 8 at 10 uA (V)", False),
    ("vsn_shift_mv", "move of VSN, pixel 8 at 10 uA against 10 nA (mV)", False),
    ("recovery_us", "recovery to within 0.1 nA after the step back to 10 nA (us)", False),
    ("idd_row_ua", "VDD pin of the row, every input at 10 nA (uA)", False),
    ("idd_one_ua", "VDD pin of the row, pixel 8 at 10 uA (uA)", False),
)

BRIGHT_POINTS = (
    ("region4_3u", "pixels 7 to 10 at 3 uA"),
    ("region4_10u", "pixels 7 to 10 at 10 uA"),
    ("region8_3u", "pixels 5 to 12 at 3 uA"),
    ("region8_10u", "pixels 5 to 12 at 10 uA"),
    ("flood_1u5", "every pixel at 1.5 uA"),
    ("flood_3u", "every pixel at 3 uA"),
    ("flood_10u", "every pixel at 10 uA"),
)
BRIGHT_FIGURES = ("vsn_v", "pin_v", "idd_ua", "out_na")


def overload_figures(sheet):
    """Overload figures by corner, with the region and flood ones from bench regions when the sign-off has it."""
    regions = "regions" if sheet.row.has("regions") else "overload"
    pixel = [key for key, _, flooded in OVERLOAD_FIGURES if not flooded]
    bright = [key for key, _, flooded in OVERLOAD_FIGURES if flooded]
    bright += [f"{point}_{figure}" for point, _ in BRIGHT_POINTS for figure in BRIGHT_FIGURES]
    printed = {}
    for corner in sheet.corners:
        printed[corner] = sheet.row.figures("overload", corner, pixel)
        printed[corner].update(sheet.row.figures(regions, corner, bright))
    return printed, regions


def overload_section(sheet, plots):
    printed, regions = overload_figures(sheet)
    source = sheet.row.source("overload", sheet.corners)

    # Plot the step back at the slow corner
    folder = sheet.row.folders("overload", "ss_cold")[0]
    transient = last_plot(required(folder / "overload.raw", "the overload bench wrote no raw file"), "transient")
    figure, axes = plots.figure()
    plot_pixel_8(axes, transient)
    axes.set_yscale("symlog", linthresh=1)
    plots.label(axes, "time (us)", "OUTn (nA)")
    name = plots.save(figure, "overload.png", "Pixel 8 from 10 uA back to 10 nA at 10 us, wide range, ss_cold",
                      source)

    # Name the bench of the regions when it is not the overload bench
    if regions == "overload":
        benches = ("The bench drives pixel 8 at 10 nA, 1, 3 and 10 uA over a 10 nA row in the wide range, then "
                   "bright regions and a flooded row, and then steps pixel 8 from 10 uA back to 10 nA "
                   f"({source}).")
        same_run = "from the same run"
    else:
        benches = ("Bench overload drives pixel 8 at 10 nA, 1, 3 and 10 uA over a 10 nA row in the wide range and "
                   f"then steps pixel 8 from 10 uA back to 10 nA ({source}). Bench regions drives bright regions "
                   f"and a flooded row ({sheet.row.source(regions, sheet.corners)}).")
        same_run = "from bench regions"
    lines = [
        "### Overload",
        "",
        "Each pixel limits the current of its input follower, so its input clips a little above the top of the "
        "input range (the clip level below), and a clamp from the pin to VSS takes the rest of the photocurrent "
        f"once the limit is reached. {benches} The overload, region and flood rows of the results "
        "table judge the pin, VSN, the other outputs, the clamp's own current and the recovery.",
        "",
    ]
    lines += figure_table([(key, label) for key, label, _ in OVERLOAD_FIGURES], printed)
    lines += [
        "",
        "A bright region or a flooded row clips every pixel in it. Each clipped pixel sends its limited follower "
        "current and its three mirror copies into VSN, whose sink holds it for all 16 pixels, and a flooded row "
        f"reads as a uniform field. The table gives each point over a 10 nA row, wide range, {same_run}: "
        "VSN, the highest of the 16 pins, the current of the row's own VDD pin, and the largest output.",
        "",
        "| Point | Corner | VSN (V) | Highest pin (V) | VDD pin (uA) | Largest output (nA) |",
        "|---|---|---|---|---|---|",
    ]
    for point, label in BRIGHT_POINTS:
        for corner in sheet.corners:
            cells = [number(printed[corner][f"{point}_{figure}"]) for figure in BRIGHT_FIGURES]
            lines.append(f"| {label} | {corner} | " + " | ".join(cells) + " |")
    lines += [
        "",
        f"![overload recovery]({name})",
        "",
    ]
    return lines


def read_mismatch(path):
    """Samples, run and view of the fixed-pattern record."""
    text = required(path, "write it with make mismatch SEEDS=20").read_text()
    made = re.search(r"^Made on (\S+) at (\S+) UTC by `([^`]+)`, view (.+?), in ", text, re.M)
    if not made:
        raise RecordError(f"{path} does not say when, by what and on which view it was made")
    samples = [(float(narrow), float(wide)) for narrow, wide in
               re.findall(rf"^\s*\d+\s+\d+\s+({NUMBER})\s+({NUMBER})\s*$", text, re.M)]
    count = re.search(r"over (\d+) samples", text)
    if not samples or not count or len(samples) != int(count.group(1)):
        raise RecordError(f"{path} holds {len(samples)} sample lines, which does not match its summary")
    view = made.group(4)
    return np.array(samples), f"{made.group(3)} of {made.group(1)} {made.group(2)} UTC", view


def fpn_section(plots, path, limit, signed_off):
    samples, run, view = read_mismatch(path)
    count = len(signed_off)
    same = count <= len(samples) and np.allclose(samples[:count, 0], signed_off, rtol=0, atol=1e-3)
    shared = (f" Its first {count} samples repeat those of the fpn_narrow row of the results table." if same else
              " Its samples are not those of the fpn rows of the results table.")
    figure, axes = plots.figure()
    bins = np.arange(0, max(limit, samples.max()) + 0.75, 0.5)
    axes.hist([samples[:, 0], samples[:, 1]], bins=bins, color=[COLOURS[0], COLOURS[2]],
              label=["narrow", "wide"])
    axes.axvline(limit, color="black", linestyle=":", linewidth=1, label=f"limit {limit:g}%")
    plots.label(axes, "one-sigma spread of the 16 outputs (% of input)", "samples")
    name = plots.save(figure, "fixed_pattern.png", f"Fixed pattern at a uniform 10 nA, {len(samples)} samples, tt",
                      Source(run, view))
    return [
        "### Fixed pattern",
        "",
        f"Each of {len(samples)} fixed-seed mismatch samples at tt gives the one-sigma spread of the 16 outputs at "
        f"a uniform 10 nA input, untrimmed. The worst sample is {number(samples[:, 0].max())}% (narrow) and "
        f"{number(samples[:, 1].max())}% (wide), and the mean is {number(samples[:, 0].mean())}% and "
        f"{number(samples[:, 1].mean())}%. The record is {relative(path)}, made by {run} (view {view})." + shared,
        "",
        f"![fixed pattern]({name})",
        "",
    ]


def layout_size(path, run):
    """Width and height in um of a drawn cell, refused when it is not the GDS the sign-off judged."""
    path = required(path, "draw it with make layout")
    digest = hashlib.sha256(path.read_bytes()).hexdigest()
    if run.inputs.get(str(relative(path))) != digest:
        raise RecordError(f"{path} is not the GDS that the {run.label} judged; run the sign-off again")
    layout = klayout.db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def layout_section(sheet, markdown_path):
    picture = required(ROOT / LAYOUT, "draw it with make layout")
    link = Path(os.path.relpath(picture, Path(markdown_path).resolve().parent))
    width, height = layout_size(ROOT / GDS, sheet.array)
    return [
        "### Layout",
        "",
        f"The drawn core is the diffusor array, {number(width)} um by {number(height)} um "
        f"({number(width * height)} um2), with a dummy tile at each end. The picture shows its left end, as drawn "
        f"by `make layout`. The {sheet.array.label}, which runs the kit's DRC and LVS on this GDS, ended "
        f"{sheet.array.verdict}.",
        "",
        f"![diffusor array layout, left end]({link.as_posix()})",
        "",
    ] + pixel_layout_section(sheet, markdown_path)


def pixel_layout_section(sheet, markdown_path):
    picture = required(ROOT / PIXEL_LAYOUT, "draw it with make gds")
    link = Path(os.path.relpath(picture, Path(markdown_path).resolve().parent))
    cells = []
    for run in sheet.pixel:
        width, height = layout_size(ROOT / "build" / "gds" / f"{run.name}.gds", run)
        cells.append(f"{run.name} {number(width)} um by {number(height)} um ({number(width * height)} um2, "
                     f"{run.label}, {run.verdict})")
    return [
        f"The pixel pair sits beside each tile: {joined(cells)}. Each pixel sign-off runs the kit's DRC and LVS on "
        "its cell and holds its own node capacitance rows. The picture shows the output mirror above the input "
        "mirror.",
        "",
        f"![pixel pair layout]({link.as_posix()})",
        "",
    ]


# output modes

# mode, SMOOTH, RAW, what OUTn carries, its sign
MODES = (
    ("centre-surround", "low", "low", "c IPHn - p Iv,n", "positive for a pixel above its local average"),
    ("smoothed", "high", "low", "p Iv,n, sourced by the pin", "negative"),
    ("raw", "low", "high", "c IPHn, sunk by the pin", "positive"),
    ("off", "high", "high", "neither copy, leakage only", "none"),
)

MODE_FIGURES = (
    ("smooth_dark_na", "smoothed, largest dark output (nA)"),
    ("smooth_gain_1n_pct", "smoothed, largest gain error at 1 nA (%)"),
    ("smooth_gain_10n_pct", "smoothed, largest gain error at 10 nA (%)"),
    ("smooth_gain_100n_pct", "smoothed, largest gain error at 100 nA (%)"),
    ("raw_dark_na", "raw, largest dark output (nA)"),
    ("raw_gain_1n_pct", "raw, largest gain error at 1 nA (%)"),
    ("raw_gain_10n_pct", "raw, largest gain error at 10 nA (%)"),
    ("raw_gain_100n_pct", "raw, largest gain error at 100 nA (%)"),
    ("off_copy_pa", "current of the copy that is switched off (pA)"),
    ("both_high_pa", "largest output with SMOOTH and RAW both high, every input at 10 nA (pA)"),
)

# Pixels 1 to 16 as the Pin changes and Supply current paragraphs name them
PIN_CHANGE_INPUT = (0.0,) * 4 + (2e-9,) * 4 + (10e-9,) * 3 + (300e-9,) + (10e-9,) * 4
SUPPLY_INPUT = (100e-9,) * NODES

PIN_CHANGES = (
    ("smooth_on_us", "SMOOTH rises (us)"),
    ("smooth_off_us", "SMOOTH falls (us)"),
    ("raw_on_us", "RAW rises (us)"),
    ("raw_off_us", "RAW falls (us)"),
    ("wide_us", "RANGE rises, narrow to wide (us)"),
    ("narrow_us", "RANGE falls, wide to narrow (us)"),
    ("clamp_peak_na", "peak clamp current over the changes (nA)"),
)

SMOOTH_LAMBDAS = {"narrow": "smooth_lambda_narrow", "wide": "smooth_lambda_wide"}


def mode_section(sheet):
    lines = [
        "## Output modes",
        "",
        "SMOOTH and RAW select what each output pin carries. With both low the row gives the centre-surround "
        "output above, and its dark offset is given under Dark output offset. With both high neither copy is on "
        "OUTn, so the pins carry only leakage and several rows can share one readout line.",
        "",
        "| Mode | SMOOTH | RAW | OUTn | Sign of OUTn |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {' | '.join(mode)} |" for mode in MODES]
    lines.append("")
    return lines + bench_table(sheet, "modes", MODE_FIGURES,
                               "The dark outputs and gain errors of the smoothed and raw modes are",
                               "The table gives, for the smoothed and raw modes, the largest dark output and the "
                               "largest gain error over the 16 outputs at 1, 10 and 100 nA, and the current of the "
                               "copy that is switched off")


def pin_change_section(sheet):
    for folder in sheet.row.runs.get("pin_change", {}).values():
        check_input(folder / "run.sp", PIN_CHANGE_INPUT, "the edge with pixels 1 to 4 dark and pixel 12 at 300 nA")
    return ["### Pin changes", ""] + bench_table(
        sheet, "pin_change", PIN_CHANGES, "The settling times after a change of SMOOTH, RAW or RANGE are",
        "With the pin-change input (the edge, pixels 1 to 4 dark, pixel 12 at 300 nA), the table gives the time "
        "the outputs take to settle after each change of SMOOTH, RAW and RANGE, and the peak clamp current over "
        "the changes", after="A plain edge settles more slowly after a change to wide.")


def bench_table(sheet, bench, rows, missing, intro, after=""):
    """One bench's figures by corner under an introduction that names the run, or why they are absent."""
    printed = bench_figures(sheet.row, bench, sheet.corners, [key for key, _ in rows])
    if not printed:
        return [absent(sheet.row, bench, missing), ""]
    source = sheet.row.source(bench, list(printed))
    return [f"{intro} ({source}).{' ' + after if after else ''}", ""] + figure_table(rows, printed) + [""]


def smoothed_impulse_section(sheet):
    lines = ["### Smoothed impulse", ""]
    printed = bench_figures(sheet.row, "modes", sheet.corners, list(SMOOTH_LAMBDAS.values()))
    if not printed:
        return lines + [absent(sheet.row, "modes", "The space constants of the smoothed output are"), ""]

    # Set the impulse rows beside them
    by_name = {result.name: result for result in sheet.results}
    for label in RANGES:
        result = by_name.get(f"lambda_{label}")
        lacking = [corner for corner in printed if result is None or corner not in result.values]
        if lacking:
            raise RecordError(f"the results hold no lambda_{label} at {joined(lacking)}")
        for corner in printed:
            printed[corner][f"lambda_{label}"] = result.values[corner]
    rows = []
    for label in RANGES:
        rows += [(f"lambda_{label}", f"{label}, centre-surround (nodes)"),
                 (SMOOTH_LAMBDAS[label], f"{label}, smoothed (nodes)")]
    corners = list(printed)
    lines += [
        "The table sets the space constant of the smoothed output beside the rows lambda_narrow and lambda_wide "
        f"of the centre-surround output ({sheet.row.source('impulse', corners)}, and "
        f"{sheet.row.source('modes', corners)}).",
        "",
    ]
    return lines + figure_table(rows, printed) + [""]


# document

def pin_section(ports, corners, load, bias, extent):
    if ports != PORTS:
        raise RecordError(f"the surround_row ports are {' '.join(ports)}, and the pin table lists "
                          f"{' '.join(PORTS)}; update the table in scripts/datasheet.py")
    return [
        "## Pins",
        "",
        "| Pin | Direction | Range | Function |",
        "|---|---|---|---|",
        f"| VDD | supply | {min(c['vdd'] for c in corners):g} to {max(c['vdd'] for c in corners):g} V | "
        "positive supply |",
        "| VSS | supply | 0 V | ground and substrate |",
        "| IPH1 to IPH16 | input | 0 to 300 nA | photocurrent sourced into the pin, one per pixel |",
        f"| OUT1 to OUT16 | output | {number(extent[0] * 1e9)} to {number(extent[1] * 1e9, signed=True)} nA | "
        f"centre-surround current of each pixel into a load held at {load:g} V |",
        f"| IBG | input | {bias * 1e6:g} uA | vertical bias current sourced into the pin |",
        f"| IBR | input | {bias * 1e6:g} uA | lateral bias current sourced into the pin, whose ratio to IBG sets "
        "the space constant |",
        "| RANGE | input | VSS or VDD | low selects the narrow range, high the wide range |",
        "| EN | input | VSS or VDD | high runs the row, low powers it down and sinks each photocurrent to VSS |",
        "| SMOOTH | input | VSS or VDD | high makes OUTn source the smoothed current p Iv,n |",
        "| RAW | input | VSS or VDD | high makes OUTn sink the raw copy c IPHn; with SMOOTH also high, neither copy "
        "is on OUTn |",
        "",
        f"The output range is the lowest and highest OUTn over the range bench's node 1 impulses from 0 to 300 nA "
        f"at every corner ({extent[2]}).",
        "",
        "## Output current",
        "",
        "OUTn is positive when the pin sinks current from its load, and it equals In - Iv,n, where In is the "
        "photocurrent of pixel n and Iv,n the current of its vertical device. A bright pixel in a dark "
        "neighbourhood therefore sinks current, and its dark neighbours source current. Under a uniform input "
        "every output is ideally zero, and for any input the 16 outputs ideally sum to zero.",
        "",
    ]


def conditions_section(corners, load, bias, diode, drive):
    lines = [
        "## Operating conditions",
        "",
        "Every figure of this datasheet is taken at one of the corners below, with the sg13_lv models of the "
        "corner's process.",
        "",
        "| Corner | Process | VDD (V) | Temperature (C) |",
        "|---|---|---|---|",
    ]
    lines += [f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} |"
              for corner in corners]
    lines += [
        "",
        f"IBG and IBR are {bias * 1e6:g} uA each, and every output drives a load held at {load:g} V. Each "
        f"photodiode is a current source with {diode * 1e15:g} fF of junction capacitance on its pin. RANGE and EN "
        f"are driven through {drive / 1e3:g} kOhm.",
        "",
    ]
    return lines


def results_section(sheet, corner_names):
    row_runs = [sheet.row, sheet.array] + sheet.pixel
    benches = sorted({result.run.rsplit(" ", 1)[-1] for result in sheet.results
                      if result.view.startswith("schematic")})
    plural = len(benches) > 1
    schematic_only = (f" The {joined(benches)} {'benches simulate' if plural else 'bench simulates'} "
                      "schematics only." if benches else "")
    lines = [
        "## Results",
        "",
        "The figures come from the sign-off runs below, and each names its view: the blocks simulated from their "
        "extraction and those simulated from their schematic. In the row's runs an extracted block is its merged "
        "extraction, one device per schematic device with the junctions and capacitors Magic measured. The "
        "drawn cells' own runs simulate Magic's netlist with one device per finger. bias_gen is a schematic with "
        "estimated wire loads on its lines, so signoff labels the row's results met or missed on the "
        "schematic." + schematic_only,
        "",
        "| Run | Command | Verdict |",
        "|---|---|---|",
    ]
    lines += [f"| {run.short} | `signoff run {run.config}`, started {run.started} UTC | {run.verdict} |"
              for run in row_runs]
    lines += [
        "",
        "A blank cell is a corner at which the row is not run, because the specification sets its corner. "
        "Sampled rows give the worst of their fixed-seed mismatch samples.",
        "",
        "| Row | Limit | " + " | ".join(corner_names) + " | Status | View | Run |",
        "|---|---|" + "---|" * len(corner_names) + "---|---|---|",
    ]
    for result in sheet.results:
        name = f"{result.name}{', stretch' if result.stretch else ''} ({result.unit})"
        cells = [result.cells.get(corner, "") for corner in corner_names]
        lines.append(f"| {name} | {result.limit} | {' | '.join(cells)} | {result.status} | {result.view} | "
                     f"{result.run} |")
    unmeasured = [result.name for result in sheet.results if result.status == NOT_MEASURED]
    if unmeasured:
        lines += ["", f"{'The rows' if len(unmeasured) > 1 else 'The row'} {joined(unmeasured)} "
                      f"{'are' if len(unmeasured) > 1 else 'is'} not measured yet."]
    for result in sheet.results:
        missed = [f"{corner} ({number(result.values[corner])})" for corner in missed_corners(result)]
        if missed:
            kind = "The stretch row" if result.stretch else "The row"
            lines += ["", f"{kind} {result.name} is missed at {joined(missed)}, against {result.limit} {result.unit}."]
    for run in row_runs:
        if run.verdict != "PASS":
            lines += ["", f"The {run.label} ended {run.verdict}, which is not a sign-off."]
    return lines + [""]


def supply_section(sheet, limit):
    enabled = [result for result in sheet.results if result.name == "supply_current"]
    if not enabled or "tt" not in enabled[0].cells:
        raise RecordError("the results hold no supply_current row at tt")
    view, run = enabled[0].view, enabled[0].run
    check_supply_deck(sheet.row.folders("supply", "tt")[0] / "run.sp")
    figures = sheet.row.figures("supply", "tt", SUPPLY_FIGURES)
    smoothed = enabled[0].values["tt"] + sum(SUPPLY_INPUT) * 1e6
    against = "above" if smoothed > limit else "within"

    lines = [
        "## Supply current",
        "",
        "Every input carries 100 nA, in the wide range and the centre-surround mode (SMOOTH and RAW low), at tt. "
        "The supply_current row counts the whole VDD source of the testbench, which also feeds the 16 photodiodes "
        "(1.6 uA) and the bias currents IBG and IBR (1.0 uA). The other two figures are the row's own VDD pin. "
        "With SMOOTH high, copy c is drawn from VDD instead of from the loads, which adds about the summed "
        f"photocurrent ({sum(SUPPLY_INPUT) * 1e6:g} uA here) to both figures with EN high. The testbench source "
        f"then comes to about {number(smoothed)} uA (an estimate: the first figure below plus the summed "
        f"photocurrent), {against} the {limit:g} uA of the supply_current row, which is judged in the "
        "centre-surround mode. With EN low the photocurrents flow to VSS "
        "through the power-down sinks, and the bias currents through the bias generator's power-down switches, so "
        "neither reaches the VDD pin.",
        "",
        "| Condition | Current | Corner | View | Run |",
        "|---|---|---|---|---|",
        f"| EN high, testbench VDD source | {enabled[0].cells['tt']} uA | tt | {view} | {run} |",
        f"| EN high, VDD pin of the row | {number(figures['ip_on_ua'])} uA | tt | {view} | {run} |",
        f"| EN low, VDD pin of the row | {number(figures['ip_off_ua'])} uA | tt | {view} | {run} |",
        "",
        "The powered-down figure is the mean of the last 50 us of 150 us with EN low, and it still "
        "moved by a few percent between the two halves of that window.",
        "",
    ]
    return lines


def design_section():
    return [
        "JiaSurroundRow is current-mode smoothing and centre-surround IP for IHP SG13G2, built from sg13_lv "
        "transistors only. It takes one row of 16 photocurrents into a diffusor network and returns, for each "
        "pixel, the input minus its local average as a bidirectional current.",
        "",
        "## Design",
        "",
        "Each pixel has a cascoded NMOS input mirror that sinks a copy of its photocurrent from diffusor node n "
        "and a second copy from its output pin. At every node one vertical device carries Iv,n, and the lateral "
        "device to node n+1 carries alpha (Iv,n - Iv,n+1). A PMOS mirror on each vertical drain copies Iv,n and "
        "sources it into the output pin. An impulse then decays by r per node, where r + 1/r = 2 + 1/alpha, and "
        "the space constant is -1/ln r.",
        "",
        "Alpha is the lateral-to-vertical width ratio times IBR/IBG. A translinear bias pair sets the lateral "
        "gate against the vertical gate from the two bias currents, so the space constant follows their ratio "
        "and not temperature or threshold voltage. RANGE selects a lateral of 9 unit fingers against a vertical "
        "of 4 (alpha 2.25, space constant 1.5 nodes) or one of 64 (alpha 16, 4 nodes).",
        "",
    ]


def build(args):
    build_folder = Path(args.build)
    row_config, array_config = read_config(ROOT / ROW_CONFIG), read_config(ROOT / ARRAY_CONFIG)
    corners = [corner["name"] for corner in row_config["corner"]]

    # Read both sign-offs once
    print(f"datasheet: reading the sign-off runs in {relative(build_folder)}", flush=True)
    sheet = Datasheet(corners=corners,
                      row=sign_off(build_folder, "surround_row", ROW_CONFIG, row_config),
                      array=sign_off(build_folder, "diffusor_array", ARRAY_CONFIG, array_config))
    for run in [sheet.row, sheet.array] + sheet.pixel:
        folders = sum(len(names) for names in run.runs.values())
        print(f"datasheet: {run.label}, {len(run.values)} values, {folders} run folders, "
              f"{len(run.printed)} printed logs", flush=True)
    for name, path in PIXEL_CONFIGS.items():
        sheet.pixel.append(sign_off(build_folder, name, path, read_config(ROOT / path)))
    sheet.results = results(row_config, sheet.row) + results(array_config, sheet.array)
    for run in sheet.pixel:
        sheet.results += results(read_config(ROOT / run.config), run)
    print(f"datasheet: {len(sheet.results)} rows", flush=True)
    by_name = {result.name: result for result in sheet.results}
    limits = {row["name"]: row for row in row_config["spec"]}

    # Take the bench conditions from the impulse deck
    deck = sheet.row.folders("impulse", "tt")[0] / "run.sp"
    lines = deck_lines(deck)
    loads = {deck_value(lines, f"VLOAD{n}", deck) for n in range(1, NODES + 1)}
    if len(loads) != 1:
        raise RecordError(f"{deck}: the output loads differ ({sorted(loads)})")
    load = loads.pop()
    bias = deck_value(lines, "IBG", deck)
    if deck_value(lines, "IBR", deck) != bias:
        raise RecordError(f"{deck}: IBG and IBR differ")
    diode = deck_value(lines, "CPD1", deck)
    drive = deck_value(lines, "RRANGE", deck)
    if deck_value(lines, "REN", deck) != drive:
        raise RecordError(f"{deck}: RANGE and EN are driven through different resistors")
    ports = surround_ports(ROOT / ROW_NETLIST)

    # Load the model parameters
    model_folder = Path(args.model_parameters or build_folder / MODEL_FOLDER)
    models = read_models(model_folder, corners)
    print(f"datasheet: model parameters at {', '.join(models)}", flush=True)

    # Draw the plots
    out = Path(args.out)
    plots = Plots(out.parent / out.stem)
    offsets, impulse_source, impulse_text = impulse_section(sheet, plots, models, model_folder)
    settled = by_name["settling"].values["ss_cold"]
    figures = (impulse_text + smoothed_impulse_section(sheet) + range_section(sheet, plots)
               + ratio_section(sheet, plots) + edge_section(sheet, plots)
               + uniform_section(sheet, plots, limits["uniform_1n"]["max"], by_name["uniform_1n"])
               + settling_section(sheet, plots, settled)
               + overload_section(sheet, plots)
               + fpn_section(plots, Path(args.mismatch), limits["fpn_narrow"]["max"],
                             sample_values(sheet.row, "fpn_narrow"))
               + layout_section(sheet, out))

    # Write the document
    text = [
        "# JiaSurroundRow datasheet",
        "",
        f"This file is generated by scripts/datasheet.py from the {sheet.row.label}, the "
        f"{sheet.array.label} and the pixel cells' sign-offs ({joined([run.label for run in sheet.pixel])}), "
        "and must not be edited by hand.",
        "",
    ]
    text += design_section()
    text += pin_section(ports, row_config["corner"], load, bias, sheet.output_extent)
    text += mode_section(sheet) + pin_change_section(sheet)
    text += conditions_section(row_config["corner"], load, bias, diode, drive)
    text += results_section(sheet, corners)
    text += supply_section(sheet, limits["supply_current"]["max"])
    text += dark_offset_section(sheet, offsets, impulse_source)
    text += ["## Figures", ""] + figures
    out.write_text("\n".join(text).rstrip() + "\n")
    print(f"datasheet: wrote {relative(out)}", flush=True)
    return plots.sizes


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / BUILD),
                        help="folder holding the sign-off runs (default build/signoff)")
    parser.add_argument("--model-parameters", metavar="DIR",
                        help="folder with CORNER/model_parameters.json for each corner "
                             "(default build/signoff/surround_row/spec/model)")
    parser.add_argument("--mismatch", default=str(ROOT / MISMATCH),
                        help="fixed-pattern record (default runs/mismatch.txt)")
    parser.add_argument("--out", default=str(ROOT / OUT),
                        help="markdown to write; the plots go in the folder of its name (default doc/datasheet.md)")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    try:
        build(args)
    except (RecordError, RawFileError, MeasurementError, FitError, model.ModelError,
            tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
