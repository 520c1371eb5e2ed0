#!/usr/bin/env python3
"""Run one bench of the row at one corner into its own folder under runs/."""
import argparse
import subprocess
import sys
import time
from pathlib import Path

from choices import INPUTS, RANGES, problems as choice_problems

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/surround_row.toml"
VIEWS = ("schematic", "extracted")
MERGED = [ROOT / "build" / "merged" / f"{cell}.spice" for cell in ("diffusor_array", "input_mirror", "output_mirror")]


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--range", default="narrow")
    parser.add_argument("--input", default="impulse")
    parser.add_argument("--node", default="1")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--view", default="schematic")
    args = parser.parse_args()

    # check every choice before anything runs
    problems = choice_problems(args)
    if args.view not in VIEWS:
        problems.append(f"VIEW={args.view} is not one of {', '.join(VIEWS)}")
    elif args.view == "extracted" and not all(path.is_file() for path in MERGED):
        missing = ", ".join(str(path.relative_to(ROOT)) for path in MERGED if not path.is_file())
        problems.append(f"VIEW=extracted needs the merged extractions {missing}: run make layout extract first")
    if problems:
        sys.exit("make bench: " + "; ".join(problems))
    return args


def main():
    args = arguments()
    stamp = time.strftime("%Y%m%d-%H%M%S")
    folder = ROOT / "runs" / f"{stamp}-{args.range}-{args.input}-n{args.node}-{args.corner}-{args.view}"
    suffix = 1
    while folder.exists():
        folder = folder.with_name(f"{folder.name.split('.')[0]}.{suffix}")
        suffix += 1
    folder.mkdir(parents=True)

    # the step input is a transient of its own
    bench = "explore_step" if args.input == "step" else "explore"
    command = ["signoff", "sim", CONFIG, bench, "--corner", args.corner, "--out", str(folder / "signoff"),
               "--at", f"wide={RANGES[args.range]}", "--at", f"node={args.node}"]
    if bench == "explore":
        command += ["--at", f"input={INPUTS[args.input]}"]

    # the array and the pixel are drawn, so signoff simulates their extraction unless told otherwise
    if args.view == "schematic":
        command.append("--schematic")
    print("running " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    (folder / "command.txt").write_text(" ".join(command) + "\n")
    print(f"run folder {folder.relative_to(ROOT)}")
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()
