"""Overload and regions posts on made-up sweeps with known figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from surround.static import CLAMP, DIODE_A, VSN, row_inputs

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
REGION_AREAS = {"region4_3u": (range(7, 11), 3e-6), "region4_10u": (range(7, 11), 10e-6),
                "region8_3u": (range(5, 13), 3e-6), "region8_10u": (range(5, 13), 10e-6),
                "flood_1u5": (range(1, 17), 1.5e-6), "flood_3u": (range(1, 17), 3e-6),
                "flood_10u": (range(1, 17), 10e-6)}


def write_raw(path, plots):
    """An ascii raw file of (plotname, {name: values}) plots, one value per point."""
    lines = []
    for plotname, vectors in plots:
        count = len(next(iter(vectors.values())))
        lines += ["Title: overload test", f"Plotname: {plotname}", "Flags: real",
                  f"No. Variables: {len(vectors)}", f"No. Points: {count}", "Variables:"]
        lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(vectors)]
        lines.append("Values:")
        for point in range(count):
            values = [f"{float(values[point]):.17e}" for values in vectors.values()]
            lines.append(f" {point}\t" + "\n\t".join(values))
    path.write_text("\n".join(lines) + "\n")


def sweep(points, sources, meters):
    """DC sweep vectors from a list of (inputs, outputs, meters) points."""
    vectors = {"v(path)": np.arange(len(points), dtype=float)}
    for n, name in enumerate(sources):
        vectors[name] = [inputs[n] for inputs, _, _ in points]
    for n in range(16):
        vectors[f"i(vload{n + 1})"] = [-outputs[n] for _, outputs, _ in points]
    for name in meters:
        vectors[name] = [values[name] for _, _, values in points]
    return vectors


def run_post(module, folder, log="run ended\n"):
    (folder / "run.log").write_text(log)
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)}, timeout=60)
    print(result.stdout[-2000:], result.stderr[-2000:])
    return result, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


# regions

REGION_SOURCES = tuple(f"i(@bpd{n}[i])" for n in range(1, 17))
REGION_METERS = tuple(f"v(iph{n})" for n in range(1, 17)) + ("v(vdd)", "v(range)", VSN, "i(vmdd)", DIODE_A)


def region_point(inputs, outputs, vsn=0.135, pins=0.9, idd=20e-6, diode_a=500e-9):
    meters = {f"v(iph{n})": (pins[n - 1] if np.ndim(pins) else pins) for n in range(1, 17)}
    meters.update({"v(vdd)": 1.2, "v(range)": 1.2, VSN: vsn, "i(vmdd)": idd, DIODE_A: diode_a})
    return inputs, np.asarray(outputs, dtype=float), meters


def regions_sweep():
    """The row, the regions and floods, and a step between them that the post must pass over."""
    inside4 = np.isin(np.arange(1, 17), range(7, 11))
    inside8 = np.isin(np.arange(1, 17), range(5, 13))
    high_pin = np.full(16, 0.9)
    high_pin[10] = 1.02
    flood_10u = np.zeros(16)
    flood_10u[15] = -30e-9
    flood_1u5 = np.zeros(16)
    flood_1u5[2] = 12e-9
    return [
        region_point(row_inputs([], 10e-9), np.zeros(16), vsn=0.130, pins=0.5, idd=5.8e-6),
        region_point(row_inputs(range(7, 11), 1e-6), np.zeros(16)),
        region_point(row_inputs(range(7, 11), 3e-6), np.where(inside4, 300e-9, 100e-9), vsn=0.132),
        region_point(row_inputs(range(7, 11), 10e-6), np.where(inside4, 300e-9, 102e-9)),
        region_point(row_inputs(range(5, 13), 10e-6), np.where(inside8, 200e-9, 50.5e-9), vsn=0.1375,
                     pins=high_pin),
        region_point(row_inputs(range(5, 13), 3e-6), np.where(inside8, 200e-9, 50e-9), vsn=0.133),
        region_point(row_inputs(range(1, 17), 1.5e-6), flood_1u5, vsn=0.139, diode_a=600e-9),
        region_point(row_inputs(range(1, 17), 3e-6), np.full(16, 1e-9), vsn=0.139, diode_a=600e-9),
        region_point(row_inputs(range(1, 17), 10e-6), flood_10u, vsn=0.140, idd=50e-6, diode_a=600e-9),
    ]


def write_regions(folder, points=None, meters=REGION_METERS):
    write_raw(folder / "regions.raw", [("DC transfer characteristic",
                                        sweep(points or regions_sweep(), REGION_SOURCES, meters))])


def test_regions_known_figures(tmp_path):
    print("regions post on a made-up sweep with known figures")
    write_regions(tmp_path)
    result, figures = run_post("benches.post_regions", tmp_path)
    assert result.returncode == 0
    assert figures["region_vsn_mv"] == pytest.approx(10.0)        # flood_10u against the row
    assert figures["region_pin_pct"] == pytest.approx(85.0)       # IPH11 at 1.02 V of 1.2 V
    assert figures["region_containment_pct"] == pytest.approx(2.0)
    assert figures["flood_uniform_pct"] == pytest.approx(5.0)     # -30 nA against a 600 nA clip
    assert figures["flood_10u_idd_ua"] == pytest.approx(50.0)
    assert figures["flood_10u_vsn_v"] == pytest.approx(0.140)
    assert figures["region8_10u_pin_v"] == pytest.approx(1.02)
    assert figures["flood_10u_out_na"] == pytest.approx(-30.0)
    assert figures["region4_3u_vsn_v"] == pytest.approx(0.132)
    for point in REGION_AREAS:
        assert {f"{point}_{name}" for name in ("vsn_v", "pin_v", "idd_ua", "out_na")} <= set(figures)
    assert "pin_all_v" not in figures


def test_regions_swapped_points_change_the_figures(tmp_path):
    print("the 3 and 10 uA outputs of pixels 7 to 10 swapped: containment is read from the other side")
    points = regions_sweep()
    points[2], points[3] = ((points[2][0], points[3][1], points[2][2]), (points[3][0], points[2][1], points[3][2]))
    write_regions(tmp_path, points)
    result, figures = run_post("benches.post_regions", tmp_path)
    assert result.returncode == 0
    assert figures["region_containment_pct"] == pytest.approx(200 / 102, rel=1e-5)


@pytest.mark.parametrize("damage", ["no flood_10u", "no VSN", "nan output", "narrow range", "fallback"])
def test_regions_missing_or_garbled_refused(tmp_path, damage):
    print(f"regions post refuses a run with {damage}")
    points, meters, log = regions_sweep(), REGION_METERS, "run ended\n"
    if damage == "no flood_10u":
        points = points[:-1]
    elif damage == "no VSN":
        meters = tuple(name for name in meters if name != VSN)
    elif damage == "nan output":
        points[4][1][3] = np.nan
    elif damage == "narrow range":
        points[0][2]["v(range)"] = 0.0
    else:
        log = "Note: Transient op started\n"
    write_regions(tmp_path, points, meters)
    result, figures = run_post("benches.post_regions", tmp_path, log)
    assert result.returncode != 0
    assert "region_vsn_mv" not in figures and "flood_uniform_pct" not in figures


# overload

OVERLOAD_SOURCES = tuple("i(vmp8)" if n == 8 else f"i(@ipd{n}[current])" for n in range(1, 17))
OVERLOAD_METERS = ("v(vdd)", "v(range)", "v(iph8)", VSN, "i(vmdd)", DIODE_A, CLAMP)
TAU = 2e-6          # recovery time constant of OUT8 in the made-up transient
STEP_END = 1.01e-6


def overload_point(level, out8, pin, vsn, clamp, others=20e-9, idd=8.59e-6, diode_a=500e-9):
    outputs = np.full(16, others)
    outputs[7] = out8
    meters = {"v(vdd)": 1.2, "v(range)": 1.2, "v(iph8)": pin, VSN: vsn, "i(vmdd)": idd, DIODE_A: diode_a,
              CLAMP: clamp}
    return row_inputs([8], level), outputs, meters


def overload_sweep():
    return [
        overload_point(1e-9, -1e-9, 0.43, 0.1344, -4e-20, others=18e-9),
        overload_point(10e-9, 0.0, 0.51, 0.1345, -7e-19, others=18e-9, idd=5.85e-6, diode_a=10e-9),
        overload_point(100e-9, -80e-9, 0.60, 0.1350, -1e-16),
        overload_point(300e-9, -250e-9, 0.70, 0.1357, -4.2e-15),
        overload_point(1e-6, -420e-9, 0.81, 0.1362, -500e-9),
        overload_point(3e-6, -420e-9, 0.85, 0.1363, -2.5e-6),
        overload_point(10e-6, -420e-9, 0.90, 0.1363, -9.5e-6, others=20.2e-9),
    ]


def recovery(settled):
    """OUT8 decays from 100 nA above its 10 nA operating point after the step; the rest stay put."""
    time = np.concatenate([np.linspace(0, STEP_END, 11), np.linspace(STEP_END + 1e-9, 121e-6, 2400)])
    outputs = np.tile(settled[:, np.newaxis], (1, time.size))
    outputs[7] += np.where(time < STEP_END, -420e-9, 100e-9 * np.exp(-(time - STEP_END) / TAU))
    vectors = {"time": time}
    vectors.update({f"i(vload{n + 1})": -outputs[n] for n in range(16)})
    return vectors


def write_overload(folder, points=None, meters=OVERLOAD_METERS, transient=True):
    points = points or overload_sweep()
    plots = [("DC transfer characteristic", sweep(points, OVERLOAD_SOURCES, meters))]
    if transient:
        plots.append(("Transient Analysis", recovery(points[1][1])))
    write_raw(folder / "overload.raw", plots)


def test_overload_known_figures(tmp_path):
    print("overload post on a made-up sweep and recovery with known figures")
    write_overload(tmp_path)
    result, figures = run_post("benches.post_overload", tmp_path)
    assert result.returncode == 0
    assert figures["pin_vdd_pct"] == pytest.approx(75.0)          # 0.90 V of 1.2 V at 10 uA
    assert figures["vsn_shift_mv"] == pytest.approx(1.8)
    assert figures["containment_pct"] == pytest.approx(1.0)       # 20.2 against 20 nA
    assert figures["clamp_300n_pa"] == pytest.approx(0.0042)
    assert figures["clamp_1n_pa"] == pytest.approx(4e-8)
    assert figures["clip_na"] == pytest.approx(500.0)
    assert figures["pin_10u_v"] == pytest.approx(0.90)
    assert figures["idd_row_ua"] == pytest.approx(5.85)
    assert figures["idd_one_ua"] == pytest.approx(8.59)
    assert figures["recovery_us"] == pytest.approx(1e6 * TAU * np.log(100e-9 / 0.1e-9), rel=1e-3)
    assert "pin_all_v" not in figures and "region_vsn_mv" not in figures


@pytest.mark.parametrize("damage", ["no 3 uA point", "no clamp", "no transient", "fallback"])
def test_overload_missing_or_garbled_refused(tmp_path, damage):
    print(f"overload post refuses a run with {damage}")
    points, meters, transient, log = overload_sweep(), OVERLOAD_METERS, True, "run ended\n"
    if damage == "no 3 uA point":
        del points[5]
    elif damage == "no clamp":
        meters = tuple(name for name in meters if name != CLAMP)
    elif damage == "no transient":
        transient = False
    else:
        log = "Note: Transient op started\n"
    write_overload(tmp_path, points, meters, transient)
    result, figures = run_post("benches.post_overload", tmp_path, log)
    assert result.returncode != 0
    assert "vsn_shift_mv" not in figures and "recovery_us" not in figures
