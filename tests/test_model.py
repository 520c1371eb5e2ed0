"""Row model"""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches.model import STEP, segment_ratios
from surround import ladder
from surround.bench import bench_body, impulse_inputs
from surround.fit import fit_space_constant
from surround.ladder import NODES
from surround.model import (Mismatch, ModelError, Parameters, Row, fixed_pattern_pct, load_mismatch,
                            load_parameters, noise_rms, save_mismatch, save_parameters, space_constant)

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
    assert "1.5269" in result.stdout
    assert list(tmp_path.glob("model-tt-narrow-edge-noise.png"))
