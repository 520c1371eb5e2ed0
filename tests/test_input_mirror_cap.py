"""Input mirror gate line post on made-up raw files with known figures."""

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
NORMAL = {"v(in)": 0.52, "v(xdut.g)": 0.38, "v(xdut.fd)": 1.18, "v(vsn)": 0.13, "v(vdd)": 1.2}
SCHEMATIC_CELLS = "* The cells of bench input_mirror_cap\n* input_mirror\n.subckt input_mirror IN VSS\n.ends\n"
# 53 segments of 24 um by 0.13 um on G (three stacks of 16 and the sink of 5), at 87.433 aF/um2
CHANNEL_FF = 53 * 24 * 0.13 * 87.433e-3


def plot_lines(plotname, vectors):
    """One ascii plot of a single point; complex values are written as re,im."""
    is_complex = any(np.iscomplexobj(value) for value in vectors.values())
    lines = ["Title: input mirror test", f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(vectors)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(vectors)]
    lines.append("Values:")
    values = []
    for value in vectors.values():
        value = complex(value)
        values.append(f"{value.real:.17e},{value.imag:.17e}" if is_complex else f"{value.real:.17e}")
    lines.append(" 0\t" + "\n\t".join(values))
    return lines


def write_case(folder, capacitance=None, conductance=2e-6, levels=NORMAL):
    """An operating point and, when a capacitance is given, the probe's AC point."""
    lines = plot_lines("Operating Point", levels)
    if capacitance is not None:
        impedance = 1 / (conductance + 2j * np.pi * FREQUENCY * capacitance)
        lines += plot_lines("AC Analysis", {"frequency": complex(FREQUENCY, 0),
                                            "v(xdut.g)": impedance})
    (folder / "input_mirror_cap.raw").write_text("\n".join(lines) + "\n")


def run_post(folder, cells=SCHEMATIC_CELLS):
    (folder / "run.log").write_text("run ended\n")
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    result = subprocess.run([sys.executable, "-m", "benches.post_input_mirror_cap"], cwd=ROOT,
                            capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)}, timeout=60)
    print(result.stdout[-2000:], result.stderr[-2000:])
    return result, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


@pytest.mark.parametrize("capacitance", [410e-15, 95e-15])
def test_known_capacitance(tmp_path, capacitance):
    write_case(tmp_path, capacitance)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0
    assert figures["c_gate_ff"] == pytest.approx(capacitance * 1e15, rel=1e-5)
    assert figures["c_gate_net_ff"] == figures["c_gate_ff"]


@pytest.mark.parametrize("capacitance", [570e-15, 95e-15])
def test_extraction_loses_the_channel_area(tmp_path, capacitance):
    write_case(tmp_path, capacitance)
    cells = SCHEMATIC_CELLS.replace("* input_mirror\n", "* input_mirror, extracted by the project\n")
    result, figures = run_post(tmp_path, cells)
    assert result.returncode == 0
    assert figures["c_gate_net_ff"] == pytest.approx(capacitance * 1e15 - CHANNEL_FF, abs=1e-3)


def test_unknown_view_refused(tmp_path):
    write_case(tmp_path, 570e-15)
    result, figures = run_post(tmp_path, cells=None)
    assert result.returncode != 0
    assert "c_gate_ff" not in figures


def test_missing_raw_fails(tmp_path):
    result, figures = run_post(tmp_path)
    assert result.returncode != 0 and not figures


def test_garbled_raw_fails(tmp_path):
    write_case(tmp_path, 410e-15)
    raw = tmp_path / "input_mirror_cap.raw"
    raw.write_text(raw.read_text()[:-40])
    result, figures = run_post(tmp_path)
    assert result.returncode != 0 and not figures


def test_missing_probe_plot_fails(tmp_path):
    write_case(tmp_path)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0 and not figures


def test_pin_at_vdd_fails(tmp_path):
    write_case(tmp_path, 410e-15, levels={**NORMAL, "v(in)": 1.25})
    result, figures = run_post(tmp_path)
    assert result.returncode != 0 and not figures


def test_inductive_probe_fails(tmp_path):
    write_case(tmp_path, -410e-15)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0 and not figures
