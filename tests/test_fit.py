"""The space-constant fit on synthetic ladder profiles with known answers."""

import numpy as np
import pytest

from surround import (FitError, alpha_for_space_constant, fit_space_constant, outputs,
                      plot_profile, space_constant, tracking_error)


def impulse(node, amps=10e-9):
    inputs = np.zeros(16)
    inputs[node - 1] = amps
    return inputs


@pytest.mark.parametrize("node", [1, 8])
@pytest.mark.parametrize("alpha", [2.25, 16.0])
def test_known_alpha_recovered(alpha, node):
    inputs = impulse(node)
    fit = fit_space_constant(outputs(inputs, alpha), inputs, node)
    assert fit.alpha == pytest.approx(alpha, rel=0.01)
    assert fit.space_constant == pytest.approx(space_constant(alpha), rel=0.01)
    assert tracking_error(fit.space_constant, alpha) < 1.0
    assert fit.residual_rms < 1e-6
    assert node in fit.nodes_used and len(fit.nodes_used) >= 4


def test_nodes_used_are_those_above_two_percent():
    inputs = impulse(1)
    iv = inputs - outputs(inputs, 2.25)
    fit = fit_space_constant(outputs(inputs, 2.25), inputs, 1)
    assert fit.nodes_used == [n + 1 for n in np.flatnonzero(iv >= 0.02 * iv[0])]
    assert fit.nodes_used == [1, 2, 3, 4, 5, 6]


def test_fit_ignores_a_gain_error():
    # A mirror gain of 0.8 on every Iv scales the profile; lambda must not move.
    inputs = impulse(1)
    iv = 0.8 * (inputs - outputs(inputs, 16.0))
    fit = fit_space_constant(inputs - iv, inputs, 1)
    assert fit.alpha == pytest.approx(16.0, rel=0.01)
    assert fit.scale == pytest.approx(0.8, rel=0.01)


def test_doubled_space_constant_detected():
    inputs = impulse(1)
    doubled = alpha_for_space_constant(2 * space_constant(2.25))
    fit = fit_space_constant(outputs(inputs, doubled), inputs, 1)
    assert fit.space_constant == pytest.approx(2 * space_constant(2.25), rel=0.01)
    assert tracking_error(fit.space_constant, 2.25) > 15


def test_mirrored_profile_refused():
    # Iv measured in reversed node order: the peak lands on node 16.
    inputs = impulse(1)
    iv = inputs - outputs(inputs, 2.25)
    with pytest.raises(FitError, match="peak"):
        fit_space_constant(inputs - iv[::-1], inputs, 1)


@pytest.mark.parametrize("node", [1, 8])
def test_sign_inverted_profile_refused(node):
    inputs = impulse(node)
    with pytest.raises(FitError, match="sign"):
        fit_space_constant(-outputs(inputs, 2.25), inputs, node)


def test_too_few_usable_nodes_refused():
    inputs = impulse(1)
    with pytest.raises(FitError, match="only 2 nodes"):
        fit_space_constant(outputs(inputs, 0.05), inputs, 1)


@pytest.mark.parametrize("bump, accepted", [(0.999, True), (1.001, False), (1.0, False)])
@pytest.mark.parametrize("node, neighbour", [(8, 7), (8, 9)])
def test_peak_must_be_at_the_driven_node(node, neighbour, bump, accepted):
    # Set a neighbour's Iv just below, just above or equal to the driven node's.
    inputs = impulse(node)
    iv = inputs - outputs(inputs, 2.25)
    iv[neighbour - 1] = bump * iv[node - 1]
    if accepted:
        assert fit_space_constant(inputs - iv, inputs, node).alpha > 0
    else:
        with pytest.raises(FitError, match="peak"):
            fit_space_constant(inputs - iv, inputs, node)


@pytest.mark.parametrize("which", ["outputs", "inputs"])
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_refused(which, bad):
    inputs = impulse(1)
    arrays = {"inputs": inputs, "outputs": outputs(inputs, 2.25)}
    arrays[which][5] = bad
    with pytest.raises(FitError, match="nan"):
        fit_space_constant(arrays["outputs"], arrays["inputs"], 1)


def test_wrong_length_and_driven_refused():
    inputs = impulse(1)
    with pytest.raises(FitError, match="16 values"):
        fit_space_constant(outputs(inputs, 2.25)[:15], inputs[:15], 1)
    with pytest.raises(FitError, match="node number"):
        fit_space_constant(outputs(inputs, 2.25), inputs, 0)


def test_profile_plot_writes_png(tmp_path):
    inputs = impulse(1)
    out = outputs(inputs, 2.25)
    fit = fit_space_constant(out, inputs, 1)
    png = plot_profile(out, inputs, fit, tmp_path / "profile.png", "alpha 2.25")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 100_000


def test_fit_minimises_the_current_weighted_log_misfit():
    # A +50 % error on the smallest usable node: the fit must sit at the minimum
    # of sum w (ln Iv - ln s - ln model)^2 / sum w with w = Iv / peak.
    inputs = impulse(1)
    iv = inputs - outputs(inputs, 2.25)
    iv[5] *= 1.5
    fit = fit_space_constant(inputs - iv, inputs, 1)
    used = np.array(fit.nodes_used) - 1
    w = iv[used] / iv[0]

    def misfit(alpha):
        r = np.log(iv[used]) - np.log(inputs - outputs(inputs, alpha))[used]
        return np.average((r - np.average(r, weights=w)) ** 2, weights=w)

    assert fit.residual_rms == pytest.approx(np.sqrt(misfit(fit.alpha)), rel=1e-6)
    assert misfit(fit.alpha) < min(misfit(fit.alpha * 0.99), misfit(fit.alpha * 1.01))
    assert tracking_error(fit.space_constant, 2.25) < 5
