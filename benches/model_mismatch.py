#!/usr/bin/env python3
"""Model mismatch bench."""

import sys
from pathlib import Path

import numpy as np

from surround.bench import BenchError, SimulationLogError, bench_body, command_environment, report, run_deck
from surround.ladder import NODES
from surround.model import (RANGES, UNIFORM, Mismatch, ModelError, Parameters, fixed_pattern_pct,
                            save_mismatch)
from surround.rawfile import RawFileError, read_raw, vector
from surround.static import MeasurementError, check_currents, check_ranges, load_points, spread_pct

ROOT = Path(__file__).resolve().parents[1]
ROW = ROOT / "circuits" / "surround_row.spice"
FPN_DECK = ROOT / "benches" / "fpn.sp"
PIXEL_COPIES = 32
ARRAY_COPIES = 2
STEPS_PER_POINT = 40                  # at 20, the sweep of sample 8 hung ngspice
SWEEP_MARKS = (0, 1, 2, 3, 4)
LOAD_LEVEL = 0.6
BIAS_CURRENT = 0.5e-6
BOLTZMANN_OVER_CHARGE = 8.617333e-5


# copy statistics

def relative_sigma(values, what="copies"):
    """Sample standard deviation (ddof=1) over the mean."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError(f"{what}: need at least two values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{what}: values contain nan or inf")
    mean = values.mean()
    if mean <= 0:
        raise MeasurementError(f"{what}: mean {mean:g} is not positive")
    return float(np.std(values, ddof=1) / mean)


def correlation(first, second, what="copies"):
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size < 3:
        raise MeasurementError(f"{what}: need two equal sets of at least three values")
    if np.std(first) == 0 or np.std(second) == 0:
        raise MeasurementError(f"{what}: a set without spread has no correlation")
    return float(np.corrcoef(first, second)[0, 1])


# lateral segments

def lateral_currents(node_currents, vertical_currents):
    """Segment currents T_k from the node sinks s_n = Iv_n + T_n - T_n-1, by least squares.

    Returns the 15 segment currents and the largest residual over the nodes.
    """
    node_currents = np.asarray(node_currents, dtype=float)
    vertical_currents = np.asarray(vertical_currents, dtype=float)
    if node_currents.shape != (NODES,) or vertical_currents.shape != (NODES,):
        raise MeasurementError(f"need {NODES} node and {NODES} vertical currents")
    if not (np.all(np.isfinite(node_currents)) and np.all(np.isfinite(vertical_currents))):
        raise MeasurementError("node or vertical currents contain nan or inf")

    # Incidence of each segment on its two nodes
    incidence = np.zeros((NODES, NODES - 1))
    incidence[np.arange(NODES - 1), np.arange(NODES - 1)] = 1.0
    incidence[np.arange(1, NODES), np.arange(NODES - 1)] = -1.0

    excess = node_currents - vertical_currents
    segments, *_ = np.linalg.lstsq(incidence, excess, rcond=None)
    residual = float(np.max(np.abs(incidence @ segments - excess)))
    return segments, residual


def segment_strengths(segments, unit_currents):
    """Alpha of each segment: its current over the difference of the nominal vertical currents."""
    segments, unit_currents = np.asarray(segments, dtype=float), np.asarray(unit_currents, dtype=float)
    drive = unit_currents[:-1] - unit_currents[1:]
    if segments.shape != (NODES - 1,) or unit_currents.shape != (NODES,):
        raise MeasurementError(f"need {NODES - 1} segment currents and {NODES} unit currents")
    if np.any(np.abs(drive) <= 0):
        raise MeasurementError("two neighbouring nodes are at the same level, so a segment has no drive")
    alphas = segments / drive
    if not np.all(np.isfinite(alphas)) or np.any(alphas <= 0):
        raise MeasurementError(f"segment strengths must be positive, got {alphas.tolist()}")
    return alphas


def error_pct(model, row):
    """Model against row, in percent of the row."""
    if not (np.isfinite(model) and np.isfinite(row)) or row <= 0:
        raise MeasurementError(f"cannot compare a model spread of {model!r} with a row spread of {row!r}")
    return float(100.0 * (model - row) / row)


# raw files

def read_plots(path, count, names):
    """The named vectors of each plot in a raw file."""
    plots = read_raw(path)
    if len(plots) != count:
        raise RawFileError(f"{path} holds {len(plots)} plots, expected {count}")
    found = []
    for plot in plots:
        values = {name: vector(plot, name).real for name in names}
        bad = [name for name, value in values.items() if not np.all(np.isfinite(value))]
        if bad:
            raise RawFileError(f"{path}: {', '.join(bad)} not finite in plot {plot.plotname!r}")
        found.append(values)
    return found


def sweep_points(values, marks, scale="v(sw)"):
    """One point of a sweep at each mark of its scale, as floats."""
    points = []
    for mark in marks:
        index = np.flatnonzero(np.abs(values[scale] - mark) < 1e-6)
        if index.size != 1:
            raise MeasurementError(f"the sweep holds {index.size} points at {scale} = {mark}, expected one")
        points.append({name: float(value[index[0]]) for name, value in values.items()})
    return points


def currents(point, template, count, sign=1.0):
    return sign * np.array([point[template.format(index)] for index in range(1, count + 1)])


# simulation

def header_lines(settings):
    return [f".include {settings['SIGNOFF_HEADER']}", f".include {settings['SIGNOFF_NETLIST']}"]


def bias_lines():
    return ["* bias currents",
            f"IBG VDD IBG {BIAS_CURRENT:g}", "CBG IBG 0 200f",
            f"IBR VDD IBR {BIAS_CURRENT:g}", "CBR IBR 0 200f",
            "",
            "* range and enable through 1 kOhm",
            "RRANGE RANGE_DRV RANGE 1k",
            "VEN EN_DRV 0 {vdd}", "REN EN_DRV EN 1k",
            "VSMOOTH SMOOTH 0 0", "VRAW RAW 0 0"]


def row_deck(settings):
    """The fixed-pattern bench's row, with every node and drain level saved."""
    saved = " ".join([*(f"i(VLOAD{n})" for n in range(1, NODES + 1)), "i(VMPD)", "v(RANGE)", "v(VDD)",
                      *(f"v(xdut.n{n})" for n in range(1, NODES + 1)),
                      *(f"v(xdut.d{n})" for n in range(1, NODES + 1))])
    lines = ["JiaSurroundRow model mismatch, whole row at a uniform 10 nA",
             *header_lines(settings), f".include {ROW}", bench_body(FPN_DECK),
             ".control", "set num_threads=1",
             "* narrow range, then wide",
             f"save {saved}", "op", "write row.raw", "set appendwrite",
             "alterparam wide=1", "reset",
             f"save {saved}", "op", "write row.raw",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def copies_deck(settings, levels, drain_level):
    """Pixel copies and two arrays on one bias generator.

    The odd and even array nodes hang on their own rails through ammeters, and
    one sweep of VSW walks the rails and the RANGE pin through every point.
    """
    vdd = float(settings["SIGNOFF_VDD"])
    row, low, high = (f"{levels[name]:.6f}" for name in ("row", "low", "high"))
    lines = ["JiaSurroundRow model mismatch, block copies",
             *header_lines(settings), "",
             "VDD VDD 0 {vdd}",
             "XBIAS VDD 0 IBG IBR RANGE EN SMOOTH RAW VRW VCN VCP VFN VSN VPB ENB PREB VCNC CSTR VCPO PSTRB bias_gen", "",
             *bias_lines(), "",
             "* input mirrors, each N pin at the row's node level and OUT at the load level"]
    for k in range(1, PIXEL_COPIES + 1):
        lines += [f"XIN{k} IPH{k} IPH{k} NB{k} OC{k} VCN VFN VSN VPB VCP ENB PREB VCNC CSTR VDD 0 input_mirror",
                  f"IPD{k} VDD IPH{k} {UNIFORM:g}", f"CPD{k} IPH{k} 0 200f",
                  f"VNB{k} NB{k} 0 {row}", f"VOC{k} OC{k} 0 {LOAD_LEVEL}"]
    # Start each follower drain at VDD, where the current limit holds it below
    # the clamp's onset. A sample whose drains started elsewhere hung ngspice.
    lines += ["", "* follower drains start at VDD",
              *(f".nodeset v(xin{k}.fd)={vdd:.6f}" for k in range(1, PIXEL_COPIES + 1))]
    lines += ["", "* output mirrors, each D pin sunk by 10 nA"]
    for k in range(1, PIXEL_COPIES + 1):
        lines += [f"XOUT{k} DP{k} OP{k} VCPO PSTRB VDD 0 output_mirror",
                  f"IDP{k} DP{k} 0 {UNIFORM:g}", f"VOP{k} OP{k} 0 {LOAD_LEVEL}"]

    # Step through the points by continuation, one sweep from a single
    # operating point, because an operating point solved from scratch was
    # seen to hang ngspice in some samples.
    lines += ["", "* sweep: 0 row level, 1 low, 2 high, 3 alternating, 4 alternating and wide",
              "VSW SW 0 0",
              f"BODD NODD 0 V = pwl(V(SW), 0, {row}, 1, {low}, 2, {high}, 4, {high})",
              f"BEVEN NEVEN 0 V = pwl(V(SW), 0, {row}, 1, {low}, 2, {high}, 3, {low}, 4, {low})",
              f"BRANGE RANGE_DRV 0 V = pwl(V(SW), 0, 0, 3, 0, 4, {vdd:.6f})",
              f"VDRAIN NDRAIN 0 {drain_level:.6f}"]
    drains = " ".join(["NDRAIN"] * NODES)
    for a in range(1, ARRAY_COPIES + 1):
        nodes = " ".join(f"A{a}N{n}" for n in range(1, NODES + 1))
        lines += ["", f"* array {a}, every node metered",
                  f"XA{a} {nodes} {drains} IBG IBR VRW 0 diffusor_array"]
        lines += [f"VA{a}N{n} A{a}N{n} {'NODD' if n % 2 else 'NEVEN'} 0" for n in range(1, NODES + 1)]

    saved = " ".join([*(f"i(VNB{k}) i(VOC{k}) i(VOP{k})" for k in range(1, PIXEL_COPIES + 1)),
                      *(f"i(VA{a}N{n})" for a in range(1, ARRAY_COPIES + 1) for n in range(1, NODES + 1)),
                      "v(SW)", "v(NODD)", "v(NEVEN)", "v(RANGE)", "v(VDD)"])
    lines += ["", ".control", "set num_threads=1", f"save {saved}",
              f"dc VSW 0 {len(SWEEP_MARKS) - 1} {1 / STEPS_PER_POINT}", "write copies.raw",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# steps

def measure_row(folder):
    names = [*(f"v(xdut.n{n})" for n in range(1, NODES + 1)), *(f"v(xdut.d{n})" for n in range(1, NODES + 1))]
    points = load_points(folder / "row.raw", 2, meters=names)
    check_ranges(points, [False, True])
    check_currents([point.photocurrent for point in points], [NODES * UNIFORM] * 2)
    spreads = {name: spread_pct(point.outputs, UNIFORM) for name, point in zip(RANGES, points)}
    node_level = float(np.mean([points[0].meters[f"v(xdut.n{n})"] for n in range(1, NODES + 1)]))
    drain_level = float(np.mean([points[0].meters[f"v(xdut.d{n})"] for n in range(1, NODES + 1)]))
    for name, point in zip(RANGES, points):
        print(f"row, {name}: outputs from {point.outputs.min() * 1e9:.4g} nA to "
              f"{point.outputs.max() * 1e9:.4g} nA", flush=True)
    return spreads, node_level, drain_level


def measure_copies(folder, levels):
    names = [*(f"i(v{kind}{k})" for k in range(1, PIXEL_COPIES + 1) for kind in ("nb", "oc", "op")),
             *(f"i(va{a}n{n})" for a in range(1, ARRAY_COPIES + 1) for n in range(1, NODES + 1)),
             "v(nodd)", "v(neven)", "v(range)", "v(vdd)"]
    sweep, = read_plots(folder / "copies.raw", 1, ["v(sw)", *names])
    row_level, low, high, narrow, wide = sweep_points(sweep, SWEEP_MARKS)

    # Check the rails and the range of every point taken
    expected = [(row_level, "row", "row", False), (low, "low", "low", False), (high, "high", "high", False),
                (narrow, "high", "low", False), (wide, "high", "low", True)]
    for point, odd, even, is_wide in expected:
        rails = (point["v(nodd)"], point["v(neven)"])
        if not np.allclose(rails, (levels[odd], levels[even]), rtol=0, atol=1e-6):
            raise MeasurementError(f"node rails at {rails[0]:.6f} V and {rails[1]:.6f} V, expected the "
                                   f"{odd} level {levels[odd]:.6f} V and the {even} level {levels[even]:.6f} V")
        if (point["v(range)"] > 0.5 * point["v(vdd)"]) != is_wide:
            raise MeasurementError(f"RANGE at {point['v(range)']:.3f} V where the {'wide' if is_wide else 'narrow'} "
                                   "range was planned")

    # Gains of the pixel copies, sunk currents positive
    gains = {"b": currents(row_level, "i(vnb{})", PIXEL_COPIES, -1.0) / UNIFORM,
             "c": currents(row_level, "i(voc{})", PIXEL_COPIES, -1.0) / UNIFORM,
             "p": currents(row_level, "i(vop{})", PIXEL_COPIES) / UNIFORM}
    for name, values in gains.items():
        if np.any(values <= 0):
            raise MeasurementError(f"gain {name} of some copies is not positive: {values.tolist()}")

    def nodes(point):
        return [np.array([point[f"i(va{a}n{n})"] for n in range(1, NODES + 1)])
                for a in range(1, ARRAY_COPIES + 1)]

    # Vertical strengths at the row's level, and the nominal vertical at each level
    verticals = np.concatenate(nodes(row_level))
    if np.any(verticals <= 0):
        raise MeasurementError(f"vertical currents are not all positive: {verticals.tolist()}")
    unit = {"high": np.concatenate(nodes(high)).mean(), "low": np.concatenate(nodes(low)).mean()}
    if not unit["low"] > unit["high"] > 0:
        raise MeasurementError(f"verticals carry {unit['low']:g} A at the low level and "
                               f"{unit['high']:g} A at the high level")
    unit_currents = np.array([unit["high"] if n % 2 else unit["low"] for n in range(1, NODES + 1)])

    # Segment strengths of both arrays in each range
    alphas = {}
    for name, point in zip(RANGES, (narrow, wide)):
        found = []
        for sinks, high_copy, low_copy in zip(nodes(point), nodes(high), nodes(low)):
            own = np.where(np.arange(1, NODES + 1) % 2 == 1, high_copy, low_copy)
            segments, residual = lateral_currents(sinks, own)
            scale = np.mean(np.abs(segments))
            print(f"{name}: segment currents {scale * 1e9:.4g} nA on average, node residual "
                  f"{residual / scale:.2e} of that", flush=True)
            if residual > 1e-3 * scale:
                raise MeasurementError(f"{name}: the node currents do not close over the segments "
                                       f"(residual {residual:g} A against {scale:g} A)")
            found.append(segment_strengths(segments, unit_currents))
        alphas[name] = np.concatenate(found)
    return gains, verticals, alphas


def main():
    settings = command_environment()
    if not ROW.is_file():
        raise BenchError(f"{ROW} does not exist")

    # Refuse a run without samples, whose copies are all alike
    if not settings["SIGNOFF_SEED"]:
        raise BenchError("SIGNOFF_SEED is empty, so this run has no mismatch: run the bench with samples")
    folder = Path(settings["SIGNOFF_DIR"])
    thermal = BOLTZMANN_OVER_CHARGE * (float(settings["SIGNOFF_TEMP"]) + 273.15)

    # Run the row at a uniform 10 nA
    run_deck(folder, "row", row_deck(settings))
    row_spreads, node_level, drain_level = measure_row(folder)
    print(f"row level: node {node_level:.4f} V, drain {drain_level:.4f} V", flush=True)

    # Run the copies around the row's levels, one thermal voltage either side
    levels = {name: round(value, 6) for name, value in
              (("row", node_level), ("high", node_level + thermal), ("low", node_level - thermal))}
    run_deck(folder, "copies", copies_deck(settings, levels, drain_level))
    gains, verticals, alphas = measure_copies(folder, levels)

    # Collect the sigmas
    source = f"{folder}, seed {settings['SIGNOFF_SEED']}"
    mismatch = Mismatch(sigma_b=relative_sigma(gains["b"], "copy b"),
                        sigma_c=relative_sigma(gains["c"], "copy c"),
                        rho_bc=correlation(gains["b"], gains["c"], "copies b and c"),
                        sigma_p=relative_sigma(gains["p"], "output copies"),
                        sigma_vertical=relative_sigma(verticals, "verticals"),
                        sigma_lateral={name: relative_sigma(alphas[name], f"{name} segments")
                                       for name in RANGES},
                        source=source)
    save_mismatch(mismatch, folder / "mismatch.json")

    # Nominal parameters from the copies' means. Their gains are taken at the
    # total current, dark level included, so the dark current is 0, and IBR
    # equals IBG, so the bias ratio is 1.
    parameters = Parameters(corner=settings["SIGNOFF_CORNER"],
                            width_ratio={name: np.full(NODES - 1, alphas[name].mean()) for name in RANGES},
                            bias_ratio=1.0,
                            gain_b=float(gains["b"].mean()), gain_c=float(gains["c"].mean()),
                            gain_p=float(gains["p"].mean()), dark_current=0.0, source=source)
    print(f"copies: gains b {parameters.gain_b:.4f}, c {parameters.gain_c:.4f}, p {parameters.gain_p:.4f}, "
          f"alpha narrow {alphas['narrow'].mean():.4g}, wide {alphas['wide'].mean():.4g}", flush=True)

    # Compare the model's fixed pattern with the row's
    for name in RANGES:
        model, row = fixed_pattern_pct(parameters, name, mismatch), row_spreads[name]
        error = error_pct(model, row)
        report(f"model_{name}_pct", model)
        report(f"row_{name}_pct", row)
        report(f"error_{name}_pct", error)
    report("sigma_b_pct", 100.0 * mismatch.sigma_b)
    report("sigma_c_pct", 100.0 * mismatch.sigma_c)
    report("rho_bc", mismatch.rho_bc)
    report("sigma_p_pct", 100.0 * mismatch.sigma_p)
    report("sigma_vertical_pct", 100.0 * mismatch.sigma_vertical)
    for name in RANGES:
        report(f"sigma_lateral_{name}_pct", 100.0 * mismatch.sigma_lateral[name])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationLogError, RawFileError, MeasurementError, ModelError, OSError) as error:
        sys.exit(f"model_mismatch: {error}")
