"""The ladder model against its equations."""

import numpy as np
import pytest

from surround import alpha_for_space_constant, decay_ratio, outputs, solve, space_constant

RNG = np.random.default_rng(12345)
ALPHAS = {"scalar": 2.25, "per_segment": RNG.uniform(0.5, 20.0, 15)}


def kcl_residual(inputs, iv, alpha):
    """I_n - Iv_n - lateral currents, node by node, written out as in the spec."""
    a = np.broadcast_to(alpha, (15,))
    res = np.array(inputs, dtype=float) - iv
    for k in range(15):  # segment k joins nodes k and k+1 (0-based)
        lateral = a[k] * (iv[k] - iv[k + 1])
        res[k] -= lateral
        res[k + 1] += lateral
    return res


@pytest.mark.parametrize("alpha, lam", [(2.25, 1.53), (16.0, 4.01)])
def test_space_constant(alpha, lam):
    assert space_constant(alpha) == pytest.approx(lam, abs=0.01)
    r = decay_ratio(alpha)
    assert r + 1 / r == pytest.approx(2 + 1 / alpha, rel=1e-12)
    assert alpha_for_space_constant(space_constant(alpha)) == pytest.approx(alpha, rel=1e-9)


@pytest.mark.parametrize("kind", ALPHAS)
def test_kcl_and_no_loss(kind):
    alpha = ALPHAS[kind]
    inputs = RNG.uniform(1e-9, 100e-9, 16)
    iv = solve(inputs, alpha)
    assert np.max(np.abs(kcl_residual(inputs, iv, alpha))) < 1e-12 * np.max(inputs)
    assert iv.sum() == pytest.approx(inputs.sum(), rel=1e-12)
    assert outputs(inputs, alpha).sum() == pytest.approx(0.0, abs=1e-12 * inputs.sum())


def test_end_node_has_one_neighbour():
    # Impulse on node 1, alpha 1: node 1 balances with node 2 only.
    inputs = np.zeros(16)
    inputs[0] = 1.0
    iv = solve(inputs, 1.0)
    assert inputs[0] == pytest.approx(iv[0] + (iv[0] - iv[1]), rel=1e-12)
    assert outputs(inputs, 1.0)[0] == pytest.approx(iv[0] - iv[1], rel=1e-12)
    assert outputs(inputs, 1.0)[0] > 0


def test_per_segment_alpha_is_placed_on_its_segment():
    # Only segment 8 (nodes 8 and 9) conducts: the impulse on node 8 splits
    # between those two nodes as 1 = Iv8 + a (Iv8 - Iv9), 0 = Iv9 - a (Iv8 - Iv9).
    alpha = np.zeros(15)
    alpha[7] = 3.0
    inputs = np.zeros(16)
    inputs[7] = 1.0
    iv = solve(inputs, alpha)
    assert iv[7] == pytest.approx(4 / 7, rel=1e-12)
    assert iv[8] == pytest.approx(3 / 7, rel=1e-12)
    assert np.count_nonzero(iv) == 2


@pytest.mark.parametrize("kind", ALPHAS)
def test_uniform_input_gives_uniform_iv(kind):
    iv = solve(np.full(16, 10e-9), ALPHAS[kind])
    assert np.allclose(iv, 10e-9, rtol=1e-12, atol=0)
    assert np.allclose(outputs(np.full(16, 10e-9), ALPHAS[kind]), 0, atol=1e-20)


def test_bad_alpha_refused():
    with pytest.raises(ValueError):
        solve(np.ones(16), np.ones(14))
    with pytest.raises(ValueError):
        solve(np.ones(16), -1.0)
    with pytest.raises(ValueError):
        space_constant(0.0)
