#!/usr/bin/env python3
"""Corner and crossing record."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from surround.bench import FALLBACK  # noqa: E402
from surround.netlist import simulated_views, view_text  # noqa: E402

CONFIG = "signoff/surround_row.toml"
BENCHES = ("impulse", "range", "edge", "stability", "startup")

# corner, supply (None for the corner's own), label
CASES = (
    ("tt", None, "tt"),
    ("ss_cold", None, "ss_cold"),
    ("ff_hot", None, "ff_hot"),
    ("ff_hot", 1.08, "ff_hot at 1.08 V"),
    ("ss_cold", 1.32, "ss_cold at 1.32 V"),
)

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s+at\s*=.*)?\s*$")
GMIN_START = re.compile(r"Starting .*gmin stepping|Go directly to gmin stepping", re.I)
SOURCE_START = re.compile(r"Starting .*source stepping", re.I)
STEPPING_FAILED = re.compile(r"stepping failed", re.I)


class RecordError(Exception):
    """A file of a run is missing, garbled or lacks a figure."""


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass
class Notes:
    fallbacks: int = 0
    gmin: int = 0
    source: int = 0
    failed: int = 0
    errors: int = 0


@dataclass
class Run:
    bench: str
    corner: str
    vdd: float | None
    label: str
    folder: Path
    returncode: int | None = None
    seconds: float = 0.0
    output: str = ""
    values: dict = field(default_factory=dict)      # figure -> value
    missing: dict = field(default_factory=dict)     # figure -> reason
    notes: Notes | None = None
    problems: list = field(default_factory=list)
    views: set = field(default_factory=set)


def where_of(corner, vdd):
    """The run name signoff writes in values.csv, for example 'ff_hot vdd=1.08'."""
    return corner if vdd is None else f"{corner} vdd={vdd:g}"


def folder_name(corner, vdd):
    return corner if vdd is None else f"{corner}_vdd_{vdd:g}"


# limits

def load_rows(config=ROOT / CONFIG):
    """Every [[spec]] row of the configuration and the files it includes."""
    config = Path(config)
    if not config.is_file():
        raise RecordError(f"{config} is missing")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{config} is not TOML: {error}") from None
    rows = []
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += load_rows(ROOT / included)
    for row in data.get("spec", []):
        if "name" not in row or "figure" not in row or "." not in row["figure"]:
            raise RecordError(f"{config}: a [[spec]] row lacks a name or a BENCH.NAME figure: {row}")
        rows.append(row)
    return rows


def bench_rows(rows, bench, corner):
    """The rows that a plain run of one bench at one corner must give."""
    found = []
    for row in rows:
        if row["figure"].split(".", 1)[0] != bench or row.get("samples"):
            continue
        if "corners" in row and corner not in row["corners"]:
            continue
        found.append(row)
    return found


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none"


def verdict(row, value):
    low, high = row.get("min"), row.get("max")
    met = math.isfinite(value) and (low is None or value >= low) and (high is None or value <= high)
    text = "MET" if met else "MISSED"
    return f"{text} (stretch)" if row.get("stretch") else text


# files of a run

def read_values(path):
    """The rows of a values.csv written by signoff sim."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise RecordError(f"{path} is empty")
    table = list(csv.reader(lines))
    if table[0] != VALUES_HEADER:
        raise RecordError(f"{path}: header {','.join(table[0])!r} is not {','.join(VALUES_HEADER)!r}")
    values = []
    for number, cells in enumerate(table[1:], start=2):
        if len(cells) != len(VALUES_HEADER):
            raise RecordError(f"{path}, line {number}: {len(cells)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = cells
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}, line {number}: value {text!r} of {row} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}, line {number}: value of {row} is {text}")
        values.append(Value(row, where, value, unit, netlist))
    return values


def read_printed(path):
    """Figures printed as 'name = number' in a post.log or run.log, last value of each name."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def count_notes(path):
    """Transient fallbacks and gmin and source stepping notes in an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise RecordError(f"{path} is empty")
    return tally(text.splitlines())


def tally(lines):
    notes = Notes()
    for line in lines:
        notes.fallbacks += FALLBACK in line
        notes.gmin += bool(GMIN_START.search(line))
        notes.source += bool(SOURCE_START.search(line))
        notes.failed += bool(STEPPING_FAILED.search(line))
        notes.errors += line.lstrip().lower().startswith("error")
    return notes


def run_folder(out, bench, corner, vdd):
    """The one run folder that signoff sim left for a bench at one corner."""
    folder = Path(out) / "spec" / bench / folder_name(corner, vdd)
    if not folder.is_dir():
        raise RecordError(f"{folder} is missing")
    return folder


def failure_reason(output, row):
    """Why signoff gave a row no value, from its printed summary."""
    for line in output.splitlines():
        if line.startswith(f"row {row},"):
            reason = line.split(":", 1)[-1].strip()
            return reason.split("gave no value:", 1)[-1].strip()
    lines = [line for line in output.splitlines() if line.strip()]
    return lines[-1] if lines else "signoff printed nothing"


# collect one run

def collect(run, rows):
    """Fill in the figures, the missing ones and the log notes of a finished run."""
    where = where_of(run.corner, run.vdd)
    expected = bench_rows(rows, run.bench, run.corner)

    # values.csv rows
    try:
        values = read_values(run.folder / "spec" / "values.csv")
    except RecordError as error:
        values = []
        run.problems.append(str(error))
    found = {}
    for value in values:
        if value.where != where:
            run.problems.append(f"values.csv holds {value.row} at {value.where!r}, expected {where!r}")
            continue
        found[value.row] = value
        run.views.add(value.netlist)
    for row in expected:
        if row["name"] in found:
            run.values[row["figure"]] = found[row["name"]].value
        else:
            run.missing[row["figure"]] = failure_reason(run.output, row["name"])

    # printed figures with no row
    judged = {row["figure"].split(".", 1)[1] for row in rows if row["figure"].startswith(run.bench + ".")}
    try:
        folder = run_folder(run.folder, run.bench, run.corner, run.vdd)
        run.notes = count_notes(folder / "run.log")
        printed = read_printed(folder / "run.log")
        if (folder / "post.log").exists() or (folder / "post.log.cmd").exists():
            printed |= read_printed(folder / "post.log")
        for name, value in printed.items():
            if name not in judged:
                run.values[f"{run.bench}.{name}"] = value
    except RecordError as error:
        run.problems.append(str(error))

    # A missed row may explain a non-zero exit, nothing else does.
    missed = any(verdict(row, run.values[row["figure"]]).startswith("MISSED")
                 for row in expected if row["figure"] in run.values)
    if run.returncode not in (0, None) and not run.missing and not run.problems and not missed:
        run.problems.append(f"signoff exited {run.returncode} with every figure present")


def failed(run):
    return bool(run.missing or run.problems)


# simulate

def simulate(run, lock, started):
    command = ["signoff", "sim", CONFIG, run.bench, "--corner", run.corner, "-j", "1",
               "--out", str(run.folder.relative_to(ROOT))]
    if run.vdd is not None:
        command += ["--at", f"vdd={run.vdd:g}"]
    with lock:
        print(f"[{clock(started)}] start {run.bench} at {run.label}", flush=True)
    begin = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        run.returncode, run.output = result.returncode, result.stdout + result.stderr
    except OSError as error:
        run.returncode, run.output = 127, f"cannot run signoff: {error}\n"
    run.seconds = time.monotonic() - begin
    run.folder.parent.joinpath(run.folder.name + ".log").write_text(" ".join(command) + "\n" + run.output)
    with lock:
        print(f"[{clock(started)}] done {run.bench} at {run.label} in {run.seconds:.0f} s, "
              f"exit {run.returncode}", flush=True)
    return run


def watch(command, log, finished, total):
    """Run signoff with its output in log, and print how many runs have finished as it goes.

    finished is a glob under ROOT that matches one file for each finished run.
    """
    print("running " + " ".join(command), flush=True)
    log.parent.mkdir(parents=True, exist_ok=True)
    begin = time.monotonic()
    with log.open("w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            sys.exit(f"cannot run signoff: {error}")
        done = 0
        while process.poll() is None:
            time.sleep(5)
            count = len(list(ROOT.glob(finished)))
            if count != done:
                done = count
                print(f"  {done} of {total} runs finished after {time.monotonic() - begin:.0f} s", flush=True)
    seconds = time.monotonic() - begin
    output = log.read_text().split("\n", 1)[-1]
    print(output, end="")
    print(f"signoff exited {process.returncode} after {seconds:.0f} s", flush=True)
    return process.returncode, output, seconds


def clock(started):
    seconds = int(time.monotonic() - started)
    return f"{seconds // 60:3d}:{seconds % 60:02d}"


def run_all(runs, jobs):
    lock = threading.Lock()
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda run: simulate(run, lock, started), runs))


# record

def number(value):
    return f"{value:#.4g}"


def results_table(runs, rows, labels):
    """Markdown table of every figure by corner, and the footnotes of missing values."""
    by_case = {(run.bench, run.label): run for run in runs}
    benches = list(dict.fromkeys(run.bench for run in runs))
    row_of = {row["figure"]: row for row in rows}
    figures = []
    for bench in benches:
        bench_runs = [run for run in runs if run.bench == bench]
        names = [row["figure"] for row in rows if row["figure"].startswith(bench + ".")
                 and any(row["figure"] in run.values or row["figure"] in run.missing for run in bench_runs)]
        extras = sorted({figure for run in bench_runs for figure in run.values if figure not in row_of})
        figures += names + extras

    notes = []
    lines = ["| Row | Figure | Limit | " + " | ".join(labels) + " |",
             "|---|---|---|" + "---|" * len(labels)]
    for figure in figures:
        row = row_of.get(figure)
        bench = figure.split(".", 1)[0]
        name = row["name"] if row else figure.split(".", 1)[1]
        unit = row.get("unit") if row else None
        cells = []
        for label in labels:
            run = by_case.get((bench, label))
            if run is None:
                cells.append("not run")
            elif figure in run.values:
                value = run.values[figure]
                cells.append(f"{number(value)} {verdict(row, value)}" if row else number(value))
            elif figure in run.missing or (row and failed(run)):
                note = f"{bench} at {label}: " + (run.missing.get(figure) or "; ".join(run.problems))
                if note not in notes:
                    notes.append(note)
                cells.append(f"NO VALUE [{notes.index(note) + 1}]")
            else:
                cells.append("")
        title = f"{name} ({unit})" if unit else name
        limit = limit_text(row) if row else "none"
        lines.append(f"| {title} | {figure} | {limit} | " + " | ".join(cells) + " |")
    return lines, notes


def notes_table(runs, labels):
    by_case = {(run.bench, run.label): run for run in runs}
    benches = list(dict.fromkeys(run.bench for run in runs))
    lines = ["| Bench | " + " | ".join(labels) + " |", "|---|" + "---|" * len(labels)]
    for bench in benches:
        cells = []
        for label in labels:
            notes = by_case[(bench, label)].notes if (bench, label) in by_case else None
            if (bench, label) not in by_case:
                cells.append("not run")
            elif notes is None:
                cells.append("no run.log")
            else:
                cells.append(f"{notes.fallbacks} (gmin {notes.gmin}, source {notes.source}, "
                             f"failed {notes.failed})")
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    return lines


def netlist_view(folder):
    """Which netlist of each block the runs under folder simulated.

    Benches hold different blocks, so the views are joined block by block; a
    block simulated from two netlists makes the record mixed.
    """
    cells = [path.read_text(errors="replace") for path in Path(folder).glob("**/cells.spice")]
    if not cells:
        return "unknown (no run wrote its cells)"
    seen = {}
    for text in cells:
        for block, view in simulated_views(text).items():
            seen.setdefault(block, set()).add(view)
    mixed = sorted(block for block, views in seen.items() if len(views) > 1)
    if mixed:
        return f"mixed: {', '.join(mixed)} simulated from more than one netlist"
    return view_text({block: views.pop() for block, views in seen.items()})


def write_record(path, runs, rows, command, stamp, seconds):
    labels = list(dict.fromkeys(run.label for run in runs))
    views = [netlist_view(ROOT / "build" / "corners")]
    crashed = [run for run in runs if failed(run)]
    results, footnotes = results_table(runs, rows, labels)
    text = [
        "# Corners and crossings",
        "",
        f"Made on {stamp} UTC by `{command}`, view {', '.join(views)}, "
        f"{len(runs)} runs in {seconds / 60:.1f} min. Each run is one `signoff sim` of a bench at one corner "
        "(tt at 1.2 V and 27 C, ss_cold at 1.08 V and 0 C, ff_hot at 1.32 V and 70 C). "
        "The crossings are ff_hot at 1.08 V (fast and hot at low supply) and ss_cold at 1.32 V "
        "(slow and cold at high supply). The design has no kit passives, so the crossing of passives "
        "against transistors does not apply.",
        "",
        f"Runs that crashed or gave no value: {len(crashed)} of {len(runs)}"
        + (" (" + ", ".join(f"{run.bench} at {run.label}" for run in crashed) + ")." if crashed else "."),
        "",
        "## Figures",
        "",
        "Each figure is given with its limit from signoff/surround_row.limits.toml, where the row has one. "
        "A stretch row gates nothing.",
        "",
        *results,
    ]
    if footnotes:
        text += ["", *(f"{index}. {note}" for index, note in enumerate(footnotes, start=1))]
    text += [
        "",
        "## Transient fallbacks",
        "",
        "Each cell counts the lines \"Transient op started\" in the run's run.log, which ngspice prints "
        "when it finds no DC operating point and takes one from a transient instead. The gmin and source "
        "stepping attempts and the failed steppings are counted in parentheses.",
        "",
        *notes_table(runs, labels),
        "",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once (default 3)")
    parser.add_argument("--benches", default=",".join(BENCHES),
                        help="benches to run, with commas between them (default all five)")
    parser.add_argument("--record", default="runs/corners.md", help="record to write")
    args = parser.parse_args()
    args.benches = [bench for bench in args.benches.split(",") if bench]
    unknown = [bench for bench in args.benches if bench not in BENCHES]
    if unknown or not args.benches:
        parser.error(f"benches must be among {', '.join(BENCHES)}")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    return args


def finish_record(name, text, problems, tool):
    """Write runs/NAME, then stop with the failures, if any, after the record is kept."""
    record = ROOT / "runs" / name
    record.parent.mkdir(exist_ok=True)
    record.write_text("\n".join(text) + "\n")
    print(f"wrote {record.relative_to(ROOT)}")
    if problems:
        sys.exit(f"{tool}: " + "; ".join(problems))


def main():
    args = arguments()
    command = "python3 scripts/corners.py " + " ".join(sys.argv[1:])
    if os.environ.get("MAKELEVEL"):
        command = f"make corners ({command.strip()})"
    stamp = time.strftime("%Y-%m-%d at %H:%M", time.gmtime())
    rows = load_rows()

    # slowest benches and corners first
    order = {bench: index for index, bench in enumerate(("stability", "range", "startup", "edge", "impulse"))}
    runs = [Run(bench, corner, vdd, label, ROOT / "build" / "corners" / f"{bench}-{folder_name(corner, vdd)}")
            for bench in args.benches for corner, vdd, label in CASES]
    for run in runs:
        run.folder.parent.mkdir(parents=True, exist_ok=True)
    queue = sorted(runs, key=lambda run: (order[run.bench], not run.corner.startswith("ss")))

    print(f"running {len(runs)} benches, {args.jobs} at once", flush=True)
    begin = time.monotonic()
    run_all(queue, args.jobs)
    seconds = time.monotonic() - begin

    # read every run
    for run in runs:
        collect(run, rows)
        for figure, value in run.values.items():
            print(f"{run.bench} at {run.label}: {figure.split('.', 1)[1]} = {number(value)}")
        for figure, reason in run.missing.items():
            print(f"{run.bench} at {run.label}: {figure.split('.', 1)[1]} gave no value: {reason}")
        for problem in run.problems:
            print(f"{run.bench} at {run.label}: {problem}")

    record = ROOT / args.record
    write_record(record, runs, rows, command, stamp, seconds)
    print(f"wrote {args.record} after {seconds / 60:.1f} min")

    crashed = [run for run in runs if failed(run)]
    if crashed:
        sys.exit(f"corners: {len(crashed)} of {len(runs)} runs crashed or gave no value: "
                 + ", ".join(f"{run.bench} at {run.label}" for run in crashed))


if __name__ == "__main__":
    main()
