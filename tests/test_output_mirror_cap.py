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
CHANNEL_FF = 6.99464       # 87.433 aF/um2 over XP and XPC, 2 x 3.2 um x 12.5 um
SCHEMATIC_CELLS = """* The cells of bench output_mirror_cap
* output_mirror
.subckt output_mirror D OUT VCPO PSTRB VDD VSS
XP D D VDD VDD sg13_lv_pmos w=3.2u l=12.5u
.ends output_mirror
"""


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


def extracted_cells(header):
    return SCHEMATIC_CELLS.replace("* output_mirror\n", header + "\n")


def run_post(folder, cells=SCHEMATIC_CELLS):
    (folder / "run.log").write_text("No. of Data Rows : 1\n")
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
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
    assert figures["c_d_net_ff"] == figures["c_d_ff"]
    assert "D 0.9667 VCPO 0.5952 PSTRB 1.2000" in result.stdout


@pytest.mark.parametrize("header", ["* output_mirror, extracted by Magic",
                                    "* output_mirror, extracted by the project"])
@pytest.mark.parametrize("capacitance", [194.52e-15, 95e-15])
def test_extraction_loses_the_channel_area(tmp_path, header, capacitance):
    write_raw(tmp_path / "output_mirror_cap.raw", node_impedance(capacitance))
    result, figures = run_post(tmp_path, extracted_cells(header))
    assert result.returncode == 0
    assert figures["c_d_ff"] == pytest.approx(capacitance * 1e15, rel=1e-6)
    assert figures["c_d_net_ff"] == pytest.approx(capacitance * 1e15 - CHANNEL_FF, abs=1e-3)


@pytest.mark.parametrize("cells", [None, "", "* The cells of bench output_mirror_cap\n.subckt bias_gen VDD VSS\n.ends\n"],
                         ids=["missing", "empty", "no_mirror"])
def test_unknown_view_refused(tmp_path, cells):
    write_raw(tmp_path / "output_mirror_cap.raw", node_impedance(194.52e-15))
    result, figures = run_post(tmp_path, cells)
    assert result.returncode != 0
    assert "c_d_ff" not in figures and "c_d_net_ff" not in figures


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
