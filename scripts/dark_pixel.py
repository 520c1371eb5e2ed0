#!/usr/bin/env python3
"""Dark pixel record."""

import os
import time

from corners import (CONFIG, ROOT, RecordError, netlist_view, finish_record, read_printed, run_folder, tally,
                     watch)

BENCH = "dark_pixel"
CORNERS = ("tt", "ss_cold", "ff_hot")
MAIN = "ss_cold"
FIGURES = ("time_1n_us", "time_10n_us")
OUT = "build/dark_pixel"

# marker echoed by dark_pixel.sp before each analysis, and its label
MARKER = "dark_pixel: "
SECTIONS = (("all-zero operating point", "op"), ("step to 1 nA", "1 nA"), ("step to 10 nA", "10 nA"))
CONDITIONS = {"tt": "1.2 V, 27 C", "ss_cold": "1.08 V, 0 C", "ff_hot": "1.32 V, 70 C"}


def split_sections(lines):
    """The lines of run.log after each analysis marker, by section label."""
    sections, current = {}, None
    for line in lines:
        if line.startswith(MARKER):
            title = line[len(MARKER):].strip()
            labels = [label for text, label in SECTIONS if text == title]
            if not labels:
                raise RecordError(f"unknown analysis marker {line.strip()!r}")
            current = labels[0]
            if current in sections:
                raise RecordError(f"analysis marker {line.strip()!r} appears twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
    absent = [text for text, label in SECTIONS if label not in sections]
    if absent:
        raise RecordError("run.log lacks the marker of " + ", ".join(absent))
    return sections


def operating_points(path):
    """Stepping notes of each analysis in a dark_pixel run.log."""
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    sections = split_sections(path.read_text(errors="replace").splitlines())
    return {label: tally(lines) for label, lines in sections.items()}


def simulate():
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(CORNERS), "-j", "2", "--out", OUT]
    return watch(command, ROOT / f"{OUT}.log", f"{OUT}/spec/{BENCH}/*/post.log", len(CORNERS))


def reason_for(output, corner):
    """signoff's own line about a corner that gave no figures."""
    for line in output.splitlines():
        if line.startswith(f"{BENCH} {corner}:"):
            return line.split(":", 1)[1].strip()
    return "no figure printed"


def main():
    command = "python3 scripts/dark_pixel.py"
    if os.environ.get("MAKELEVEL"):
        command = f"make dark ({command})"
    stamp = time.strftime("%Y-%m-%d at %H:%M", time.gmtime())

    returncode, output, seconds = simulate()

    # read figures and logs of each corner
    problems, figures, notes, missing = [], {}, {}, {}
    for corner in CORNERS:
        try:
            folder = run_folder(ROOT / OUT, BENCH, corner, None)
            notes[corner] = operating_points(folder / "run.log")
            figures[corner] = read_printed(folder / "post.log") if (folder / "post.log").exists() else {}
        except RecordError as error:
            problems.append(f"{corner}: {error}")
            continue
        absent = [name for name in FIGURES if name not in figures[corner]]
        if absent:
            missing[corner] = f"no {', '.join(absent)}: {reason_for(output, corner)}"
            if corner == MAIN:
                problems.append(f"{corner}: {missing[corner]}")
    if returncode != 0 and not missing and not problems:
        problems.append(f"signoff exited {returncode} with every figure present")

    # settling table
    lines = [f"{'corner':<10}" + "".join(f"{name:>14}" for name in FIGURES)]
    for corner in CORNERS:
        found = figures.get(corner, {})
        cells = [f"{found[name]:.2f}" if name in found else "NO VALUE" for name in FIGURES]
        lines.append(f"{corner:<10}" + "".join(f"{cell:>14}" for cell in cells))

    # operating point table
    points = [f"{'corner':<10}{'all-zero op':>24}{'fallbacks op, 1 nA, 10 nA':>28}"
              f"{'gmin steppings':>16}{'source steppings':>18}"]
    for corner in CORNERS:
        if corner not in notes:
            points.append(f"{corner:<10}{'NO run.log':>24}")
            continue
        sections = notes[corner]
        if sections["op"].errors:
            converged = "ngspice error"
        elif sections["op"].fallbacks:
            converged = "transient fallback"
        else:
            converged = "converged"
        counts = ", ".join(str(sections[label].fallbacks) for _, label in SECTIONS)
        gmin = sum(section.gmin for section in sections.values())
        source = sum(section.source for section in sections.values())
        points.append(f"{corner:<10}{converged:>24}{counts:>28}{gmin:>16}{source:>18}")

    post = run_folder(ROOT / OUT, BENCH, MAIN, None) / "post.log" if MAIN in figures else None
    text = [
        "JiaSurroundRow dark pixel",
        f"Made on {stamp} UTC by `{command}`, view {netlist_view(ROOT / OUT)}, in {seconds / 60:.1f} min.",
        "Bench dark_pixel (benches/dark_pixel.sp): every photodiode at zero with no dark current, wide range, "
        "node 8 steps at 500 us from zero to 1 nA in one run and to 10 nA in another. Each time runs from the "
        "step until OUT8 stays within 1% of its final value.",
        f"The record is made at {MAIN} ({CONDITIONS[MAIN]}). The other corners are run for the operating point "
        "check, and their times are given as well.",
        "",
        "Settling of OUT8 (us):",
        *lines,
    ]
    for corner, reason in missing.items():
        text.append(f"  {corner}: {reason}")
    text += [
        "",
        "Operating point with every input at zero. A fallback is a line \"Transient op started\" in run.log, "
        "printed when ngspice finds no DC operating point and takes one from a transient.",
        *points,
    ]
    if post is not None and post.is_file():
        text += ["", f"Bench output at {MAIN}:", *("  " + line for line in post.read_text().splitlines())]
    if problems:
        text += ["", "Failures:", *(f"- {problem}" for problem in problems)]
    for line in text[5:]:
        print(line)
    finish_record("dark_pixel.txt", text, problems, "dark")


if __name__ == "__main__":
    main()
