"""Row model"""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches.model import STEP, dark_offsets, largest, segment_ratios
from surround.bench import BenchError
from surround import ladder
from surround.bench import bench_body, impulse_inputs
from surround.fit import fit_space_constant
from surround.ladder import NODES
from surround.model import (Mismatch, ModelError, Parameters, Row, fixed_pattern_pct, load_mismatch,
                            load_parameters, noise_rms, pin_mode, save_mismatch, save_parameters,
                            space_constant)

ROOT = Path(__file__).resolve().parent.parent


def nominal(narrow=2.25, wide=16.0, **changes):
    values = dict(corner="tt", width_ratio={"narrow": np.full(NODES - 1, narrow),
                                            "wide": np.full(NODES - 1, wide)},
                  bias_ratio=1.0, gain_b=1.0, gain_c=1.0, gain_p=1.0, dark_current=0.0,
                  noise_frequency=np.array([1.0, 1e3, 1e6]),
                  noise_density={"narrow": np.full((NODES, 3), 1e-13),
                                 "wide": np.full((NODES, 3), 1e-13)})
    values.update(changes)
    return Parameters(**values)


def mismatch(**changes):
    values = dict(sigma_b=1e-9, sigma_c=1e-9, rho_bc=0.0, sigma_p=1e-9, sigma_vertical=1e-9,
                  sigma_lateral={"narrow": 1e-9, "wide": 1e-9})
    values.update(changes)
    return Mismatch(**values)


# alpha and the ladder

@pytest.mark.parametrize("alpha", [1.0, 2.25, 16.0, 40.0])
def test_known_alpha_recovered_from_model_profile(alpha):
    print(f"fitting the model's impulse with alpha {alpha}")
    inputs = impulse_inputs(1, 10e-9)
    profile = Row(nominal(narrow=alpha), "narrow").response(inputs)
    assert fit_space_constant(profile, inputs, 1).alpha == pytest.approx(alpha, rel=1e-6)


def test_model_matches_ladder_and_fit_code():
    print("comparing the model with surround.ladder and the fit")
    inputs = impulse_inputs(5, 10e-9)
    for name, alpha in (("narrow", 2.25), ("wide", 16.0)):
        row = Row(nominal(), name)
        assert np.allclose(row.outputs(inputs), ladder.outputs(inputs, alpha), rtol=1e-12, atol=1e-20)
        assert space_constant(nominal(), name) == pytest.approx(ladder.space_constant(alpha), rel=1e-6)


def test_bias_ratio_scales_alpha():
    print("doubling IBR/IBG doubles every segment's alpha")
    assert np.allclose(Row(nominal(bias_ratio=2.0), "wide").alpha, 32.0)


def test_dark_current_cancels_in_response():
    print("the dark level leaves the impulse response unchanged")
    inputs = impulse_inputs(1, 10e-9)
    dark = Row(nominal(dark_current=0.6e-9, gain_c=1.02), "narrow").response(inputs)
    clean = Row(nominal(gain_c=1.02), "narrow").response(inputs)
    assert np.allclose(dark, clean, rtol=1e-9, atol=1e-20)


# output modes

DARK = 0.5e-9
GAINS = dict(gain_b=0.97, gain_c=1.03, gain_p=0.94, dark_current=DARK)


@pytest.mark.parametrize("mode, expected", [
    ("raw", 1.03 * 10.5e-9),
    ("smooth", -0.94 * 0.97 * 10.5e-9),
    ("surround", (1.03 - 0.94 * 0.97) * 10.5e-9),
])
def test_uniform_input_in_each_mode(mode, expected):
    print(f"{mode}: 10 nA on every node, Iv = b (I + Idark) everywhere")
    row = Row(nominal(**GAINS), "wide", mode=mode)
    inputs = np.full(NODES, 10e-9)
    assert np.allclose(row.vertical_currents(inputs), 0.97 * 10.5e-9, rtol=1e-12, atol=0)
    assert np.allclose(row.outputs(inputs), expected, rtol=1e-12, atol=0)


@pytest.mark.parametrize("name, alpha", [("narrow", 2.25), ("wide", 16.0)])
def test_smoothed_output_of_one_lit_pixel_follows_the_ladder_decay(name, alpha):
    # Each side of the lit node, Iv over the dark level is r^x + r^-x, with x
    # the distance from half a node beyond the row's end; the total is b I
    print(f"{name}: 10 nA on node 6, smoothed output against the closed form of the finite ladder")
    r = ladder.decay_ratio(alpha)
    nodes = np.arange(1, NODES + 1)
    left, right = nodes - 0.5, NODES + 0.5 - nodes
    shape = np.where(nodes <= 6, (r ** left + r ** -left) / (r ** 5.5 + r ** -5.5),
                     (r ** right + r ** -right) / (r ** 10.5 + r ** -10.5))
    expected = -0.94 * 0.97 * (DARK + 10e-9 * shape / shape.sum())

    outputs = Row(nominal(**GAINS), name, mode="smooth").outputs(impulse_inputs(6, 10e-9))
    assert np.allclose(outputs, expected, rtol=1e-9, atol=0)


def test_raw_output_of_one_lit_pixel_stays_on_its_pin():
    print("raw: 10 nA on node 8 reaches OUT8 alone, above the dark level")
    outputs = Row(nominal(**GAINS), "wide", mode="raw").outputs(impulse_inputs(8, 10e-9))
    expected = np.full(NODES, 1.03 * DARK)
    expected[7] += 1.03 * 10e-9
    assert np.allclose(outputs, expected, rtol=1e-12, atol=0)


def test_modes_add_up_to_the_centre_surround_output():
    print("raw plus smoothed equals centre-surround without a dark offset")
    inputs = np.linspace(1e-9, 30e-9, NODES)
    raw, smooth, surround = (Row(nominal(**GAINS), "narrow", mode=mode).outputs(inputs)
                             for mode in ("raw", "smooth", "surround"))
    assert np.allclose(raw + smooth, surround, rtol=1e-12, atol=1e-24)


def test_dark_offset_joins_the_centre_surround_output_alone():
    print("a per-pixel dark offset moves the centre-surround outputs and leaves the others")
    offset = -np.linspace(5e-12, 60e-12, NODES)
    parameters = nominal(**GAINS, dark_offset={"narrow": offset, "wide": 0.5 * offset})
    plain = nominal(**GAINS)
    inputs = np.linspace(1e-9, 30e-9, NODES)
    for name, expected in (("narrow", offset), ("wide", 0.5 * offset)):
        shift = Row(parameters, name).outputs(inputs) - Row(plain, name).outputs(inputs)
        assert np.allclose(shift, expected, rtol=1e-9, atol=1e-24)
        assert np.allclose(Row(parameters, name).response(inputs), Row(plain, name).response(inputs),
                           rtol=1e-9, atol=1e-24)
        for mode in ("smooth", "raw"):
            assert np.allclose(Row(parameters, name, mode=mode).outputs(inputs),
                               Row(plain, name, mode=mode).outputs(inputs), rtol=1e-12, atol=0)


@pytest.mark.parametrize("smooth, raw, mode", [(0, 0, "surround"), (1, 0, "smooth"), (0, 1, "raw")])
def test_pins_select_the_mode(smooth, raw, mode):
    assert pin_mode(smooth, raw) == mode


def test_both_mode_pins_high_refused():
    print("SMOOTH and RAW both high are refused")
    with pytest.raises(ModelError, match="both high"):
        pin_mode(1, 1)


def test_unknown_mode_refused():
    with pytest.raises(ModelError, match="mode must be one of"):
        Row(nominal(), "narrow", mode="bright")


# fixed pattern

def test_uniform_input_with_gain_mismatch_gives_expected_sigma():
    print("copy c alone at 2% gives about 2% of fixed pattern")
    spread = fixed_pattern_pct(nominal(), "wide", mismatch(sigma_c=0.02), draws=2000, seed=3)
    assert spread == pytest.approx(2.0, rel=0.05)


def test_model_without_mismatch_gives_no_pattern():
    print("a model with alpha mismatch alone gives almost no pattern at a uniform input")
    spread = fixed_pattern_pct(nominal(), "narrow", mismatch(sigma_lateral={"narrow": 0.05, "wide": 0.05}))
    assert spread < 0.01


def test_correlated_b_and_c_cancel_in_narrow_range():
    print("b and c drawn together give less pattern than drawn apart")
    apart = fixed_pattern_pct(nominal(), "narrow", mismatch(sigma_b=0.02, sigma_c=0.02, rho_bc=0.0))
    together = fixed_pattern_pct(nominal(), "narrow", mismatch(sigma_b=0.02, sigma_c=0.02, rho_bc=1.0))
    assert together < 0.8 * apart


# noise

def test_noise_rms_integrates_flat_density():
    print("a flat density of 0.1 pA/rtHz over 10 kHz gives about 10 pA")
    rms = noise_rms(nominal(), "wide", 1e4 + 1.0)
    assert np.allclose(rms, 1e-13 * np.sqrt(1e4), rtol=1e-3)


def test_noise_needs_densities():
    print("parameters without densities refuse a noise estimate")
    with pytest.raises(ModelError, match="no .noise"):
        noise_rms(nominal(noise_frequency=None, noise_density=None), "wide")


# parameter files

def test_parameters_round_trip(tmp_path):
    print("saving and loading parameters")
    path = tmp_path / "model_parameters.json"
    save_parameters(nominal(gain_b=0.99), path)
    loaded = load_parameters(path)
    assert loaded.gain_b == 0.99
    assert np.allclose(loaded.noise_density["wide"], 1e-13)


def test_missing_parameter_file_refused(tmp_path):
    print("a missing block run is refused")
    with pytest.raises(ModelError, match="does not exist"):
        load_parameters(tmp_path / "none.json")


@pytest.mark.parametrize("garble", ["not json", "[1, 2]", "{}"])
def test_garbled_parameter_file_refused(tmp_path, garble):
    print(f"refusing a parameter file holding {garble!r}")
    path = tmp_path / "model_parameters.json"
    path.write_text(garble)
    with pytest.raises(ModelError):
        load_parameters(path)


@pytest.mark.parametrize("key, bad", [
    (("width_ratio", "wide"), [16.0] * 14),
    (("width_ratio", "narrow"), [2.25] * 14 + [-1.0]),
    (("gains", "b"), "one"),
    (("gains", "p"), float("nan")),
    (("noise", "wide"), [[1e-13] * 3] * 15),
    (("noise", "frequency"), [1e6, 1e3, 1.0]),
])
def test_bad_parameter_values_refused(tmp_path, key, bad):
    print(f"refusing {key} = {str(bad)[:30]}")
    path = tmp_path / "model_parameters.json"
    save_parameters(nominal(), path)
    data = json.loads(path.read_text())
    data[key[0]][key[1]] = bad
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        load_parameters(path)


def test_dark_offset_round_trip(tmp_path):
    print("saving and loading a dark output offset")
    path = tmp_path / "model_parameters.json"
    offset = {"narrow": -np.linspace(1e-12, 16e-12, NODES), "wide": np.linspace(1e-12, 16e-12, NODES)}
    save_parameters(nominal(dark_offset=offset), path)
    loaded = load_parameters(path)
    for name in ("narrow", "wide"):
        assert np.allclose(loaded.offset(name), offset[name], rtol=1e-12, atol=0)
    save_parameters(nominal(), path)
    assert load_parameters(path).dark_offset is None


@pytest.mark.parametrize("bad", [[1e-12] * 15, "none", [float("nan")] * 16])
def test_bad_dark_offset_refused(tmp_path, bad):
    print(f"refusing a dark offset of {str(bad)[:30]}")
    path = tmp_path / "model_parameters.json"
    save_parameters(nominal(dark_offset={"narrow": np.zeros(NODES), "wide": np.zeros(NODES)}), path)
    data = json.loads(path.read_text())
    data["dark_offset"]["wide"] = bad
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match="dark offset"):
        load_parameters(path)


def test_mismatch_zero_sigma_refused(tmp_path):
    print("a zero sigma, as a bench without samples gives, is refused")
    path = tmp_path / "mismatch.json"
    save_mismatch(mismatch(), path)
    data = json.loads(path.read_text())
    data["sigma_p"] = 0.0
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match="sigma p"):
        load_mismatch(path)


# block-run reduction

def test_segment_ratios_recover_per_segment_alpha():
    print("per-segment alpha from stepped nodes on a known ladder")
    alpha = np.linspace(2.0, 2.5, NODES - 1)
    dark = np.full(NODES, 0.5e-9)
    base = ladder.solve(dark, alpha)
    runs = [ladder.solve(dark + STEP * np.eye(NODES)[n - 1], alpha) for n in range(1, NODES + 1)]
    assert np.allclose(segment_ratios(base, runs, range(1, NODES + 1)), alpha, rtol=1e-9)


def test_dark_offsets_bring_the_model_onto_the_dark_row():
    print("with the offsets stored, the model's dark row is the transistors'")
    parameters = nominal(**GAINS)
    dark_row = {"narrow": -np.linspace(10e-12, 57.5e-12, NODES), "wide": np.linspace(-20.9e-12, 3e-12, NODES)}
    own = (1.03 - 0.94 * 0.97) * DARK
    parameters.dark_offset = dark_offsets(parameters, dark_row)
    for name in ("narrow", "wide"):
        assert np.allclose(parameters.dark_offset[name], dark_row[name] - own, rtol=1e-9, atol=0)
        assert np.allclose(Row(parameters, name).outputs(np.zeros(NODES)), dark_row[name], rtol=1e-9, atol=1e-24)

    # a second pass over parameters that already hold offsets gives the same
    assert np.allclose(dark_offsets(parameters, dark_row)["wide"], dark_row["wide"] - own, rtol=1e-9, atol=0)


@pytest.mark.parametrize("bad", [np.zeros(NODES - 1), np.full(NODES, np.nan)])
def test_garbled_dark_row_refused(bad):
    with pytest.raises(BenchError, match="dark row"):
        dark_offsets(nominal(), {"narrow": np.zeros(NODES), "wide": bad})


def test_largest_keeps_the_sign_in_either_order():
    print("largest magnitude of unequal values, both orders")
    assert largest([-57.5, 20.9]) == -57.5
    assert largest([20.9, -57.5]) == -57.5
    assert largest([3.0, -1.0, 12.0]) == 12.0
    with pytest.raises(BenchError):
        largest([])
    with pytest.raises(BenchError):
        largest([1.0, np.nan])


def test_bench_body_drops_title_include_and_control():
    print("the impulse bench's circuit lines alone")
    body = bench_body(ROOT / "benches" / "impulse.sp")
    assert ".control" not in body and ".include" not in body and "XDUT" in body
    assert not body.startswith("JiaSurroundRow")


# make model

def run_model(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "model_run.py"), *args],
                          capture_output=True, text=True, cwd=ROOT, timeout=120)


def test_make_model_refuses_bad_choices():
    print("bad RANGE and INPUT stop before anything runs")
    result = run_model("--range", "middle", "--input", "ramp")
    assert result.returncode != 0
    assert "RANGE=middle" in result.stderr and "INPUT=ramp" in result.stderr


def test_make_model_refuses_garbled_parameters(tmp_path):
    print("a garbled parameter file stops make model with its reason")
    path = tmp_path / "model_parameters.json"
    path.write_text("{\"corner\": \"tt\"}")
    result = run_model("--parameters", str(path), "--out", str(tmp_path))
    assert result.returncode != 0 and "make model:" in result.stderr


def test_make_model_runs_from_parameters(tmp_path):
    print("make model with a parameter file writes its PNG")
    path = tmp_path / "model_parameters.json"
    save_parameters(nominal(), path)
    result = run_model("--parameters", str(path), "--input", "edge", "--noise", "1", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "1.5269" in result.stdout and "no dark output offset" in result.stdout
    assert list(tmp_path.glob("model-tt-narrow-edge-noise.png"))


def test_make_model_refuses_a_bad_mode():
    print("MODE=both stops before anything runs")
    result = run_model("--mode", "both")
    assert result.returncode != 0 and "MODE=both is not one of surround, smooth, raw" in result.stderr


def test_make_model_refuses_noise_outside_centre_surround(tmp_path):
    print("NOISE=1 with MODE=raw stops, because .noise ran on the centre-surround output")
    path = tmp_path / "model_parameters.json"
    save_parameters(nominal(), path)
    result = run_model("--parameters", str(path), "--mode", "raw", "--noise", "1", "--out", str(tmp_path))
    assert result.returncode != 0 and "NOISE=1 needs MODE=surround" in result.stderr


def test_make_model_runs_the_smoothed_output(tmp_path):
    print("make model MODE=smooth on a uniform input prints -p b (I + Idark)")
    path = tmp_path / "model_parameters.json"
    save_parameters(nominal(**GAINS), path)
    result = run_model("--parameters", str(path), "--mode", "smooth", "--input", "uniform", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    outputs = [float(line.split()[2]) for line in result.stdout.splitlines()
               if line.split() and line.split()[0].isdigit()]
    assert np.allclose(outputs, -0.94 * 0.97 * 10.5, rtol=0, atol=1e-4)
    assert list(tmp_path.glob("model-tt-narrow-uniform-smooth.png"))


def test_make_model_adds_the_dark_offset(tmp_path):
    print("make model on a uniform input prints (c - p b)(I + Idark) plus each pixel's dark offset")
    path = tmp_path / "model_parameters.json"
    offset = -np.linspace(1e-12, 16e-12, NODES)
    save_parameters(nominal(**GAINS, dark_offset={"narrow": offset, "wide": np.zeros(NODES)}), path)
    result = run_model("--parameters", str(path), "--input", "uniform", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "dark output offset from the block run, -16.00 to -1.00 pA" in result.stdout
    outputs = [float(line.split()[2]) for line in result.stdout.splitlines()
               if line.split() and line.split()[0].isdigit()]
    assert np.allclose(outputs, (1.03 - 0.94 * 0.97) * 10.5 + offset * 1e9, rtol=0, atol=1e-4)
