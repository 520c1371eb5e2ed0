#!/usr/bin/env python3
# Kit LVS of the diffusor array

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

NETLIST = Path("circuits/diffusor_array.cdl")
TOP_CELL = "diffusor_array"
RUN_DIR = Path("build/kit_lvs")
DECK = "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
PASS_LINE = "Comparison mode: PASS (netlists match)"
SHOWN = ("Starting SG13G2", "Outcome", "ERROR", "Error", "Traceback")


def fail(message):
    print(f"kit_lvs: FAIL: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    if len(sys.argv) != 2:
        fail("usage: python3 scripts/kit_lvs.py GDS")
    gds = Path(sys.argv[1])

    # check the inputs and the kit
    if not gds.is_file():
        fail(f"{gds} does not exist; run make gds first")
    if not NETLIST.is_file():
        fail(f"{NETLIST} does not exist; run make netlists first")
    python = os.environ.get("PYTHON_EXE")
    pdk_root = os.environ.get("PDK_ROOT")
    if not python or not shutil.which(python):
        fail("PYTHON_EXE is not set to the kit's Python with the klayout module")
    if not pdk_root or not (Path(pdk_root) / DECK).is_file():
        fail(f"the kit's LVS deck $PDK_ROOT/{DECK} is missing")

    # clear the last run, so that no old report can be read as this one's
    shutil.rmtree(RUN_DIR, ignore_errors=True)
    RUN_DIR.mkdir(parents=True)
    log_path = RUN_DIR / "kit_lvs.log"
    command = [python, str(Path(pdk_root) / DECK), f"--layout={gds}", f"--netlist={NETLIST}",
               f"--topcell={TOP_CELL}", f"--run_dir={RUN_DIR}"]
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
    print(f"kit_lvs: PASS, {gds} matches {NETLIST} ({seconds:.1f} s)")


if __name__ == "__main__":
    main()
