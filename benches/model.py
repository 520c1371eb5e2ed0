#!/usr/bin/env python3
"""Model bench: block runs, then the model against the transistors."""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from surround.bench import (BenchError, SimulationLogError, bench_body, command_environment, impulse_inputs,
                            pin_outputs, report, run_deck)
from surround.fit import FitError, fit_space_constant
from surround.ladder import NODES
from surround.model import IMPULSE, RANGES, ModelError, Parameters, Row, save_parameters, space_constant
from surround.rawfile import RawFileError, read_raw, vector

ROOT = Path(__file__).resolve().parent.parent
ROW = ROOT / "circuits" / "surround_row.spice"
IMPULSE_DECK = ROOT / "benches" / "impulse.sp"
FPN_DECK = ROOT / "benches" / "fpn.sp"

STEP = 10e-9                # block-run step, as the impulse
STEP_NODES = range(1, NODES + 1)   # each segment seen from both ends, as lateral DIBL makes it one-sided
DARK_VERTICAL = 0.5e-9      # output mirror's lower point, about one dark pixel's vertical
FIRST_NODE_LEVEL = 0.5      # diffusor node level for the first pixel run, V
NOISE_SWEEP = "dec 4 1 1e6"

# Reach each step by a DC sweep from the dark row, because separate operating
# points of the merged array lost 7 of 34 at ss_cold to the transient fallback.
SWEEP_STEPS = 10


def preamble(title, env, row=False):
    lines = [f"JiaSurroundRow model bench, {title}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    if row:
        lines.append(f".include {ROW}")
    return "\n".join(lines) + "\n"


def plots(raw, count):
    found = read_raw(raw)
    if len(found) != count:
        raise BenchError(f"{raw.name} holds {len(found)} plots, expected {count}")
    return found


def value(plot, name):
    x = float(vector(plot, name)[-1].real)
    if not np.isfinite(x):
        raise BenchError(f"{name} is not finite in {plot.title}")
    return x


def bias_lines(env, ibr="IBR", wide="0"):
    return f"""
VDD VDD 0 {{vdd}}
XBIAS VDD 0 IBG {ibr} RANGE EN SMOOTH RAW VRW VCN VCP VFN VSN VPB ENB PREB VCNC CSTR VCPO PSTRB bias_gen
IBG VDD IBG 0.5u
CBG IBG 0 200f
IBR VDD {ibr} 0.5u
CBR {ibr} 0 200f
VRANGE RANGE_DRV 0 {{wide*vdd}}
RRANGE RANGE_DRV RANGE 1k
VEN EN_DRV 0 {{vdd}}
REN EN_DRV EN 1k
VSMOOTH SMOOTH 0 0
VRAW RAW 0 0
.param wide={wide}
"""


# pixel blocks

def pixel_deck(env, node_level, name):
    return preamble("pixel blocks", env) + bias_lines(env) + f"""
* input mirror, node held at the diffusor level
IPD VDD IPH 0
CPD IPH 0 200f
XIN IPH IPH N OUT VCN VFN VSN VPB VCP ENB PREB VCNC CSTR VDD 0 input_mirror
VN N 0 {node_level:.6f}
VOUT OUT 0 0.6

* output mirror, vertical current drawn from D
ID D 0 {DARK_VERTICAL:g}
XOUT D OUTP VCPO PSTRB VDD 0 output_mirror
VOUTP OUTP 0 0.6

.control
set num_threads=1
save i(vn) i(vout) i(voutp) v(d)
op
write {name}.raw
set appendwrite
alter ipd dc={STEP:g}
alter id dc={DARK_VERTICAL + STEP:g}
op
write {name}.raw
.endc
.end
"""


def pixel_run(folder, env, node_level, name):
    dark, lit = plots(run_deck(folder, name, pixel_deck(env, node_level, name)), 2)

    # copies b and c sink, the PMOS copy sources
    node = [-value(p, "i(vn)") for p in (dark, lit)]
    out = [-value(p, "i(vout)") for p in (dark, lit)]
    copy = [value(p, "i(voutp)") for p in (dark, lit)]
    gains = {"b": (node[1] - node[0]) / STEP, "c": (out[1] - out[0]) / STEP,
             "p": (copy[1] - copy[0]) / STEP}
    if not all(0.5 < g < 1.5 for g in gains.values()):
        raise BenchError(f"pixel gains {gains} are not near one")
    return gains, node[0] / gains["b"], value(lit, "v(d)")


# array alone, VR = VG

def array_deck(env, dark, drain_level):
    sinks = "\n".join(f"IN{n} N{n} 0 {dark:g}" for n in range(1, NODES + 1))
    drains = "\n".join(f"VD{n} D{n} 0 {drain_level:.6f}" for n in range(1, NODES + 1))
    ports = " ".join(f"N{n}" for n in range(1, NODES + 1)) + " " + \
        " ".join(f"D{n}" for n in range(1, NODES + 1))
    meters = " ".join(f"i(vd{n})" for n in range(1, NODES + 1))
    steps = []
    for wide in (0, 1):
        if wide:
            steps.append("alterparam wide=1\nreset")
        steps.append(f"save {meters} v(n1)\nop\nwrite array.raw\nset appendwrite")
        for n in STEP_NODES:
            steps.append(f"dc in{n} {dark:g} {dark + STEP:g} {STEP / SWEEP_STEPS:g}\nwrite array.raw\n"
                         f"alter in{n} dc={dark:g}")
    control = "\n".join(steps)
    return preamble("array alone", env) + bias_lines(env, ibr="IBG") + f"""
* IBR joins IBG, so VR = VG and each segment shows its width ratio alone
XARRAY {ports} IBG IBG VRW 0 diffusor_array

* node sinks at the dark level, drains held at the output mirror's level
{sinks}
{drains}

.control
set num_threads=1
{control}
.endc
.end
"""


def segment_ratios(dark_run, step_runs, nodes):
    """Each segment's alpha from impulses on the given nodes, least squares over the runs."""
    base = np.asarray(dark_run)
    lateral, difference = [], []
    for node, run in zip(np.asarray(nodes) - 1, step_runs):
        delta_iv = np.asarray(run) - base
        delta_in = STEP * np.eye(NODES)[node]
        lateral.append(np.cumsum(delta_in - delta_iv)[:-1])
        difference.append(delta_iv[:-1] - delta_iv[1:])
    lateral, difference = np.array(lateral), np.array(difference)
    ratio = np.sum(lateral * difference, axis=0) / np.sum(difference ** 2, axis=0)
    if not np.all(np.isfinite(ratio)) or np.any(ratio <= 0):
        raise BenchError(f"segment ratios {ratio} are not positive")
    return ratio


def array_run(folder, env, dark, drain_level):
    runs = len(STEP_NODES) + 1
    found = plots(run_deck(folder, "array", array_deck(env, dark, drain_level)), 2 * runs)
    ratios, levels = {}, {}
    for index, name in enumerate(RANGES):
        group = found[index * runs:(index + 1) * runs]
        verticals = [[-value(p, f"i(vd{n})") for n in range(1, NODES + 1)] for p in group]
        ratios[name] = segment_ratios(verticals[0], verticals[1:], STEP_NODES)
        levels[name] = value(group[1], "v(n1)")
    return ratios, levels


# transistors, 10 nA on node 1

def row_impulse(folder, env):
    text = IMPULSE_DECK.read_text()
    control = text[text.lower().index(".control"):]
    control = control.replace(".control", ".control\nset num_threads=1", 1)
    raw = run_deck(folder, "impulse", preamble("transistor impulse", env, row=True)
                   + bench_body(IMPULSE_DECK) + control)
    runs = [pin_outputs(p) for p in plots(raw, 4)]
    inputs = impulse_inputs(1, IMPULSE)
    lambdas, dark = {}, {}
    for name, (zero, pulse) in zip(RANGES, (runs[0:2], runs[2:4])):
        fit = fit_space_constant(pulse - zero, inputs, 1)
        print(f"transistors, {name}: alpha {fit.alpha:.4f}, nodes {fit.nodes_used}", flush=True)
        lambdas[name] = fit.space_constant
        dark[name] = zero
    return lambdas, dark


# dark output offset

def dark_offsets(parameters, dark_row):
    """Each range's dark row of the transistors less the model's own, per pixel."""
    offsets = {}
    for name in RANGES:
        row = np.asarray(dark_row[name], dtype=float)
        if row.shape != (NODES,) or not np.all(np.isfinite(row)):
            raise BenchError(f"the {name} dark row must be {NODES} finite outputs")
        offsets[name] = row - Row(replace(parameters, dark_offset=None), name).outputs(np.zeros(NODES))
    return offsets


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("need a non-empty list of finite values")
    return float(values[np.argmax(np.abs(values))])


# output noise, every input at 10 nA

def row_body(wide):
    """The fixed-pattern bench's row at a uniform 10 nA, in one range."""
    body = bench_body(FPN_DECK)
    if ".param wide=0" not in body:
        raise BenchError(f"{FPN_DECK.name} no longer sets .param wide=0")
    return body.replace(".param wide=0", f".param wide={wide}")


def nodesets(folder, env):
    """Each range's operating point as .nodeset lines.

    Every .noise analysis solves its own operating point, which takes about
    ten seconds on the extracted row, so each starts from the solved one.
    """
    runs = []
    for wide in (0, 1):
        runs.append(f"alterparam wide={wide}\nreset\nop\nwrite operating.raw all\nset appendwrite")
    text = (preamble("operating points", env, row=True) + row_body(0)
            + ".control\nset num_threads=1\n" + "\n".join(runs) + "\n.endc\n.end\n")
    lines = {}
    for name, plot in zip(RANGES, plots(run_deck(folder, "operating", text), 2)):
        lines[name] = "\n".join(f".nodeset v({node[2:-1]})={float(x[-1].real):.10g}"
                                 for node, x in plot.vectors.items()
                                 if node.startswith("v(") and "#" not in node)
    return lines


def noise_deck(env, wide, nodeset):
    sensors = "\n".join(f"HS{n} S{n} 0 VLOAD{n} 1" for n in range(1, NODES + 1))
    steps = "\n".join(f"noise v(s{n}) inz {NOISE_SWEEP}\nsetplot previous\n"
                      f"write noise_{RANGES[wide]}.raw onoise_spectrum\nset appendwrite"
                      for n in range(1, NODES + 1))
    return (preamble(f"output noise, {RANGES[wide]} range", env, row=True) + row_body(wide) + f"""
* each output current as a voltage, 1 V per A
{sensors}

* noise input reference, no DC current
INZ IPH1 0 dc 0 ac 1

* KLU gives wrong .noise results, so the sparse solver is used
.option sparse

{nodeset}

.control
set num_threads=1
{steps}
.endc
.end
""")


def noise_run(folder, env):
    start = nodesets(folder, env)
    frequency, density = None, {}
    for wide, name in enumerate(RANGES):
        rows = []
        for plot in plots(run_deck(folder, f"noise_{name}", noise_deck(env, wide, start[name])), NODES):
            grid = np.real(vector(plot, "frequency"))
            frequency = grid if frequency is None else frequency
            if grid.shape != frequency.shape or not np.allclose(grid, frequency):
                raise BenchError("the noise runs do not share one frequency grid")
            rows.append(np.abs(vector(plot, "onoise_spectrum")))
        density[name] = np.array(rows)
        if not np.all(np.isfinite(density[name])) or np.any(density[name] <= 0):
            raise BenchError(f"{name} noise densities are not finite and positive")
    return frequency, density


def main():
    env = command_environment()
    folder = Path(env["SIGNOFF_DIR"])

    # pixel blocks at a first node level, then the array, then the pixels again
    gains, dark, drain_level = pixel_run(folder, env, FIRST_NODE_LEVEL, "pixel_first")
    ratios, node_levels = array_run(folder, env, dark, drain_level)
    gains, dark, drain_level = pixel_run(folder, env, node_levels["narrow"], "pixel")
    print(f"gains b {gains['b']:.5f}, c {gains['c']:.5f}, p {gains['p']:.5f}, "
          f"dark {dark * 1e9:.4f} nA, node 1 at {node_levels['narrow']:.4f} V, "
          f"D at {drain_level:.4f} V", flush=True)
    for name in RANGES:
        print(f"{name} width ratios: " + " ".join(f"{r:.4f}" for r in ratios[name]), flush=True)

    frequency, density = noise_run(folder, env)
    parameters = Parameters(corner=env["SIGNOFF_CORNER"], width_ratio=ratios, bias_ratio=1.0,
                            gain_b=gains["b"], gain_c=gains["c"], gain_p=gains["p"],
                            dark_current=dark, noise_frequency=frequency, noise_density=density,
                            source=str(folder))

    # transistors' impulse, whose first point in each range is the dark row
    row, dark_row = row_impulse(folder, env)
    parameters.dark_offset = dark_offsets(parameters, dark_row)
    save_parameters(parameters, folder / "model_parameters.json")
    for name in RANGES:
        offset = parameters.dark_offset[name]
        print(f"{name} dark offsets (pA): " + " ".join(f"{x * 1e12:.2f}" for x in offset), flush=True)
        report(f"dark_row_{name}_pa", 1e12 * largest(dark_row[name]))
        report(f"dark_offset_{name}_pa", 1e12 * largest(offset))

    # model against the transistors
    for name in RANGES:
        model = space_constant(parameters, name)
        print(f"{name}: model lambda {model:.4f}, transistors {row[name]:.4f}", flush=True)
        report(f"lambda_model_{name}", model)
        report(f"lambda_row_{name}", row[name])
        report(f"lambda_error_{name}_pct", 100.0 * abs(model - row[name]) / row[name])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationLogError, RawFileError, FitError, ModelError, OSError) as error:
        sys.exit(f"model bench: {error}")
