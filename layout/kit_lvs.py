#!/usr/bin/env python3
# Kit LVS of one drawn cell against its CDL copy

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

RUN_ROOT = Path("build/kit_lvs")
DECK = "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
PASS_LINE = "Comparison mode: PASS (netlists match)"
SHOWN = ("Starting SG13G2", "Outcome", "ERROR", "Error", "Traceback")


def fail(message):
    print(f"kit_lvs: FAIL: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    if len(sys.argv) != 4:
        fail("usage: python3 layout/kit_lvs.py GDS CDL TOPCELL")
    gds, netlist, top_cell = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    run_dir = RUN_ROOT / top_cell

    # check the inputs and the kit
    if not gds.is_file():
        fail(f"{gds} does not exist; run make gds first")
    if not netlist.is_file():
        fail(f"{netlist} does not exist; run make netlists first")
    python = os.environ.get("PYTHON_EXE")
    pdk_root = os.environ.get("PDK_ROOT")
    if not python or not shutil.which(python):
        fail("PYTHON_EXE is not set to the kit's Python with the klayout module")
    if not pdk_root or not (Path(pdk_root) / DECK).is_file():
        fail(f"the kit's LVS deck $PDK_ROOT/{DECK} is missing")

    # clear the last run, so that no old report can be read as this one's
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    log_path = run_dir / "kit_lvs.log"
    command = [python, str(Path(pdk_root) / DECK), f"--layout={gds}", f"--netlist={netlist}",
               f"--topcell={top_cell}", f"--run_dir={run_dir}"]
    print("kit_lvs: " + " ".join(command), flush=True)

    # run the deck, keeping its whole output in the log
    start = time.monotonic()
    passed = False
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       text=True)
        except OSError as error:
            fail(f"cannot start the deck: {error}")
        for line in process.stdout:
            log.write(line)
            if PASS_LINE in line:
                passed = True
            if any(key in line for key in SHOWN):
                print("kit_lvs: " + line.rstrip(), flush=True)
        status = process.wait()
    seconds = time.monotonic() - start

    # judge the outcome
    if status != 0:
        fail(f"the deck exited with status {status} after {seconds:.1f} s; see {log_path}")
    if not passed:
        fail(f"no '{PASS_LINE}' line after {seconds:.1f} s; see {log_path}")
    print(f"kit_lvs: PASS, {gds} matches {netlist} ({seconds:.1f} s)")


if __name__ == "__main__":
    main()
