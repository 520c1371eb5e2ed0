"""Output mirror Dn capacitance post on made-up raw files."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
FREQUENCY = 100e6
LEVELS = {"v(d)": 0.9667, "v(vcpo)": 0.5952, "v(pstrb)": 1.2}


def node_impedance(capacitance, conductance=30e-9):
    return 1 / (conductance + 2j * np.pi * FREQUENCY * capacitance)


def write_raw(path, impedance, plots=2):
    """An ascii raw file with the operating point and the 100 MHz probe."""
    lines = ["Title: output mirror test", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(LEVELS)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(LEVELS)]
    lines += ["Values:", " 0\t" + "\n\t".join(f"{value:.17e}" for value in LEVELS.values())]
    if plots > 1:
        lines += ["Title: output mirror test", "Plotname: AC Analysis", "Flags: complex",
                  "No. Variables: 2", "No. Points: 1", "Variables:",
                  "\t0\tfrequency\tfrequency", "\t1\tv(d)\tvoltage", "Values:",
                  f" 0\t{FREQUENCY:.17e},0.00000000000000000e+00",
                  f"\t{impedance.real:.17e},{impedance.imag:.17e}"]
    path.write_text("\n".join(lines) + "\n")


def run_post(folder):
    (folder / "run.log").write_text("No. of Data Rows : 1\n")
    result = subprocess.run([sys.executable, "-m", "benches.post_output_mirror_cap"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    print(result.stdout[-2000:], result.stderr[-2000:])
    return result, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


@pytest.mark.parametrize("capacitance", [182.45e-15, 95e-15])
def test_known_capacitance(tmp_path, capacitance):
    write_raw(tmp_path / "output_mirror_cap.raw", node_impedance(capacitance))
    result, figures = run_post(tmp_path)
    assert result.returncode == 0
    assert figures["c_d_ff"] == pytest.approx(capacitance * 1e15, rel=1e-6)
    assert "D 0.9667 VCPO 0.5952 PSTRB 1.2000" in result.stdout


def test_inductive_node_refused(tmp_path):
    write_raw(tmp_path / "output_mirror_cap.raw", np.conj(node_impedance(182.45e-15)))
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "c_d_ff" not in figures


@pytest.mark.parametrize("damage", ["missing", "empty", "no_probe"])
def test_missing_or_garbled_raw_refused(tmp_path, damage):
    raw = tmp_path / "output_mirror_cap.raw"
    if damage == "empty":
        raw.write_text("")
    elif damage == "no_probe":
        write_raw(raw, node_impedance(182.45e-15), plots=1)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "c_d_ff" not in figures
