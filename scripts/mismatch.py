#!/usr/bin/env python3
"""Mismatch record of the fpn bench."""

import argparse
import os
import re
import statistics
import time
from pathlib import Path

from corners import (CONFIG, ROOT, RecordError, netlist_view, failure_reason, finish_record, limit_text,
                     load_rows, read_values, verdict, watch)

BENCH = "fpn"
CORNER = "tt"
OUT = "build/mismatch"
SAMPLE = re.compile(rf"^{CORNER} sample (\d+)$")
SEED = re.compile(r"^\.option\b.*\bseed=(\d+)", re.I | re.M)


def sample_rows(rows):
    """The mismatch rows of the fpn bench, in file order."""
    found = [row for row in rows if row["figure"].startswith(BENCH + ".") and row.get("samples")]
    if not found:
        raise RecordError(f"no [[spec]] row with samples reads a figure of bench {BENCH}")
    return found


def sample_values(values, rows, count):
    """Figure by sample number, and the (sample, figure) pairs that have no value."""
    names = {row["name"]: row["figure"] for row in rows}
    table = {sample: {} for sample in range(1, count + 1)}
    for value in values:
        match = SAMPLE.match(value.where)
        if value.row not in names:
            continue
        if not match or int(match.group(1)) not in table:
            raise RecordError(f"values.csv holds {value.row} at {value.where!r}, "
                              f"expected {CORNER} sample 1 to {count}")
        table[int(match.group(1))][names[value.row]] = value.value
    missing = [(sample, row) for sample in table for row in rows if row["figure"] not in table[sample]]
    return table, missing


def read_seed(path):
    """The seed signoff gave one sample, from its run.sp."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    match = SEED.search(path.read_text(errors="replace"))
    if not match:
        raise RecordError(f"{path} sets no seed")
    return int(match.group(1))


def simulate(seeds):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", str(seeds),
               "-j", "2", "--out", OUT]
    return watch(command, ROOT / f"{OUT}.log", f"{OUT}/spec/{BENCH}/{CORNER}_sample_*/post.log", seeds)


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", default="20", help="number of mismatch samples (default 20)")
    args = parser.parse_args()
    if not args.seeds.isdigit() or int(args.seeds) < 1:
        parser.error(f"SEEDS={args.seeds} is not a positive number of samples")
    args.seeds = int(args.seeds)
    return args


def main():
    args = arguments()
    command = f"python3 scripts/mismatch.py --seeds {args.seeds}"
    if os.environ.get("MAKELEVEL"):
        command = f"make mismatch SEEDS={args.seeds} ({command})"
    stamp = time.strftime("%Y-%m-%d at %H:%M", time.gmtime())
    rows = sample_rows(load_rows())

    returncode, output, seconds = simulate(args.seeds)

    # read every sample
    problems, values = [], []
    try:
        values = read_values(ROOT / OUT / "spec" / "values.csv")
        table, missing = sample_values(values, rows, args.seeds)
    except RecordError as error:
        problems.append(str(error))
        table, missing = {sample: {} for sample in range(1, args.seeds + 1)}, []
    views = {netlist_view(ROOT / OUT)}
    seeds = {}
    for sample in table:
        try:
            seeds[sample] = read_seed(ROOT / OUT / "spec" / BENCH / f"{CORNER}_sample_{sample}" / "run.sp")
        except RecordError as error:
            problems.append(str(error))
    for sample, row in missing:
        problems.append(f"sample {sample} gave no {row['figure']}: {failure_reason(output, row['name'])}")
    if returncode != 0 and not problems:
        problems.append(f"signoff exited {returncode} with every figure present")

    # table of samples, then mean and worst
    names = [row["figure"].split(".", 1)[1] for row in rows]
    width = max(len(name) for name in names) + 2
    lines = ["sample  seed  " + "".join(f"{name:>{width}}" for name in names)]
    for sample, figures in table.items():
        cells = [f"{figures[row['figure']]:.4f}" if row["figure"] in figures else "NO VALUE" for row in rows]
        lines.append(f"{sample:6d}  {seeds.get(sample, '?'):>4}  " + "".join(f"{cell:>{width}}" for cell in cells))
    summary = []
    for row in rows:
        found = [figures[row["figure"]] for figures in table.values() if row["figure"] in figures]
        name = row["figure"].split(".", 1)[1]
        if not found:
            summary.append(f"{name}: no value in any sample")
            continue
        worst = max(found) if "max" in row else min(found)
        summary.append(f"{name}: mean {statistics.fmean(found):.4f}, worst {worst:.4f} {row.get('unit', '')} "
                       f"over {len(found)} samples, limit {limit_text(row)}, {verdict(row, worst)}")
    for line in lines + summary:
        print(line)

    seed_list = sorted(seeds.values())
    seed_text = (f"{seed_list[0]} to {seed_list[-1]}" if seed_list == list(range(seed_list[0], seed_list[-1] + 1))
                 else ", ".join(map(str, seed_list))) if seed_list else "unknown"
    header = [
        "JiaSurroundRow output fixed pattern, mismatch samples",
        f"Made on {stamp} UTC by `{command}`, view {', '.join(sorted(views)) or 'unknown (no values)'}, "
        f"in {seconds / 60:.1f} min.",
        f"Bench {BENCH} at {CORNER} (1.2 V, 27 C), uniform 10 nA input, {args.seeds} samples with the fixed "
        f"seeds {seed_text} (signoff's default draw, read from each run.sp).",
        "Rows " + ", ".join(f"{row['name']} ({row['figure']}, limit {limit_text(row)} {row.get('unit', '')}, "
                             + (f"judged by its {row['statistic']})" if row.get("statistic") else "every sample)")
                             for row in rows) + ".",
    ]
    text = header + [""] + lines + [""] + summary
    if problems:
        text += ["", "Failures:"] + [f"- {problem}" for problem in problems]
    finish_record("mismatch.txt", text, problems, "mismatch")


if __name__ == "__main__":
    main()
