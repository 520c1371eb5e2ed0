#!/usr/bin/env python3
"""Run the row model alone from the last block run of one corner."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from surround import ladder                                     # noqa: E402
from surround.bench import impulse_inputs                       # noqa: E402
from surround.ladder import NODES                               # noqa: E402
from choices import MODES, problems as choice_problems          # noqa: E402
from surround.model import (BANDWIDTH, IMPULSE, ModelError, Row,  # noqa: E402
                            load_mismatch, load_parameters, noise_rms, space_constant, with_noise)

CONFIG = "signoff/surround_row.toml"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "surround_row" / "spec" / "model"
MISMATCH_RUNS = ROOT / "build" / "signoff" / "surround_row" / "spec" / "model_fpn"
OWN_RUNS = ROOT / "build" / "model"


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--range", default="narrow")
    parser.add_argument("--input", default="impulse")
    parser.add_argument("--noise", default="0")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--node", default="1")
    parser.add_argument("--seed", default="1")
    parser.add_argument("--mismatch", default="0")
    parser.add_argument("--mode", default="surround")
    parser.add_argument("--parameters", help="a model_parameters.json to use instead of the last block run")
    parser.add_argument("--out", default=str(OWN_RUNS), help="folder for the PNG")
    args = parser.parse_args()

    # check every choice before anything runs
    problems = choice_problems(args)
    if args.noise not in ("0", "1"):
        problems.append(f"NOISE={args.noise} is not 0 or 1")
    if args.mismatch not in ("0", "1"):
        problems.append(f"MISMATCH={args.mismatch} is not 0 or 1")
    if not args.seed.isdigit():
        problems.append(f"SEED={args.seed} is not a whole number")
    if args.noise == "1" and args.mode in MODES and args.mode != "surround":
        problems.append("NOISE=1 needs MODE=surround, because the .noise densities are of that output")
    if problems:
        sys.exit("make model: " + "; ".join(problems))
    return args


def parameter_file(corner):
    """The newest parameter file of this corner, from sign-off or from make model."""
    found = [path for path in (SIGNOFF_RUN / corner / "model_parameters.json",
                               OWN_RUNS / corner / "spec" / "model" / corner / "model_parameters.json")
             if path.is_file()]
    if found:
        return max(found, key=lambda path: path.stat().st_mtime)

    # no block run yet, so make one
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(OWN_RUNS / corner)]
    print("no block run of the model at " + corner + ", running " + " ".join(command), flush=True)
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        sys.exit("make model: the block run failed")
    path = OWN_RUNS / corner / "spec" / "model" / corner / "model_parameters.json"
    if not path.is_file():
        sys.exit(f"make model: the block run wrote no {path.relative_to(ROOT)}")
    return path


def mismatch_file():
    """The sigmas of the first sample of the last sign-off run of the model_fpn bench."""
    path = MISMATCH_RUNS / "tt_sample_1" / "mismatch.json"
    if not path.is_file():
        raise ModelError(f"no mismatch sigmas in {path.relative_to(ROOT)}: run make signoff first")
    return path


def stimulus(kind, node):
    """Inputs before and after; only the step has a before that differs from dark."""
    if kind == "impulse":
        return None, impulse_inputs(node, IMPULSE)
    if kind == "edge":
        return None, np.r_[np.full(NODES // 2, 2e-9), np.full(NODES // 2, 10e-9)]
    if kind == "uniform":
        return None, np.full(NODES, 10e-9)
    before = np.full(NODES, 1e-9)
    after = before.copy()
    after[node - 1] = 10e-9
    return before, after


def plot(path, title, outputs, noisy):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    nodes = np.arange(1, NODES + 1)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.axhline(0, color="0.7", linewidth=0.8)
    axes.plot(nodes, outputs * 1e9, "o-", label="model")
    if noisy is not None:
        axes.plot(nodes, noisy * 1e9, "x", label="with readout noise")
        axes.legend(fontsize=8)
    axes.set_xlabel("node")
    axes.set_ylabel("OUTn (nA)")
    axes.set_title(title, fontsize=8)
    axes.set_xticks(nodes)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    args = arguments()
    try:
        path = Path(args.parameters) if args.parameters else parameter_file(args.corner)
        parameters = load_parameters(path)
        if parameters.corner != args.corner and not args.parameters:
            raise ModelError(f"{path} holds corner {parameters.corner}, not {args.corner}")
        print(f"parameters from {path} (corner {parameters.corner})", flush=True)

        # space constant of the 10 nA end-node impulse, and the ladder's for the mean alpha
        row = Row(parameters, args.range, mode=args.mode)
        rng = np.random.default_rng(int(args.seed))
        alpha = row.alpha
        print(f"{args.range}: alpha {alpha.min():.4f} to {alpha.max():.4f}, "
              f"lambda {space_constant(parameters, args.range):.4f} nodes fitted, "
              f"{ladder.space_constant(alpha.mean()):.4f} nodes on the infinite ladder", flush=True)

        # dark output offset, which the centre-surround output alone carries
        if args.mode == "surround" and parameters.dark_offset is None:
            print("these parameters hold no dark output offset, so none is added", flush=True)
        elif args.mode == "surround":
            offset = parameters.offset(args.range)
            print(f"dark output offset from the block run, {offset.min() * 1e12:.2f} to "
                  f"{offset.max() * 1e12:.2f} pA", flush=True)
        else:
            print(f"{args.mode} output, without the dark output offset", flush=True)

        # one seeded draw of the pixel gains and segment alphas
        if args.mismatch == "1":
            sigmas = mismatch_file()
            row = Row.sampled(parameters, args.range, load_mismatch(sigmas), rng, mode=args.mode)
            print(f"mismatch drawn with seed {args.seed} from the sigmas of {sigmas}", flush=True)

        # outputs, with the step shown as its change
        before, after = stimulus(args.input, int(args.node))
        outputs = row.outputs(after)
        if before is not None:
            outputs = outputs - row.outputs(before)
        noisy = None
        if args.noise == "1":
            rms = noise_rms(parameters, args.range)
            if before is not None:
                rms = np.sqrt(2.0) * rms
            noisy = with_noise(outputs, rms, rng)
            print(f"readout noise in {BANDWIDTH / 1e3:g} kHz, estimated from .noise: "
                  f"{rms.min() * 1e12:.2f} to {rms.max() * 1e12:.2f} pA rms, seed {args.seed}", flush=True)
    except ModelError as error:
        sys.exit(f"make model: {error}")

    label = "change of OUTn" if before is not None else "OUTn"
    print(f"{'node':>4} {'input nA':>9} {label + ' nA':>16}" + ("  with noise nA" if noisy is not None else ""))
    for n in range(NODES):
        line = f"{n + 1:>4} {after[n] * 1e9:>9.3f} {outputs[n] * 1e9:>16.4f}"
        if noisy is not None:
            line += f" {noisy[n] * 1e9:>15.4f}"
        print(line)

    # plot beside the other model runs
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    name = (f"model-{parameters.corner}-{args.range}-{args.input}"
            f"{'' if args.mode == 'surround' else '-' + args.mode}"
            f"{'-mismatch' if args.mismatch == '1' else ''}{'-noise' if noisy is not None else ''}.png")
    title = (f"model, {args.range} range, {args.mode} output, {args.input} input, corner {parameters.corner}\n"
             f"parameters: {path}")
    plot(folder / name, title, outputs, noisy)
    print(f"wrote {folder / name}")


if __name__ == "__main__":
    main()
