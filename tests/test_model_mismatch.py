"""Model mismatch bench helpers."""

import numpy as np
import pytest

from benches.model_mismatch import (ARRAY_COPIES, PIXEL_COPIES, copies_deck, correlation, error_pct,
                                    lateral_currents, read_plots, relative_sigma, row_deck,
                                    segment_strengths, sweep_points)
from surround.ladder import NODES
from surround.model import RANGES, Mismatch, Parameters, fixed_pattern_pct
from surround.rawfile import RawFileError
from surround.static import MeasurementError

SETTINGS = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice", "SIGNOFF_VDD": "1.2"}


def test_relative_sigma_of_known_copies():
    print("sample sigma over mean of three copies")
    assert relative_sigma([0.9, 1.0, 1.1]) == pytest.approx(0.1, rel=1e-12)
    assert relative_sigma([2e-9, 2e-9, 2e-9]) == 0.0


@pytest.mark.parametrize("values", [[1.0], [1.0, np.nan], [-1.0, -2.0], [[1.0, 2.0], [3.0, 4.0]]])
def test_relative_sigma_refuses_bad_sets(values):
    with pytest.raises(MeasurementError):
        relative_sigma(values)


def test_correlation_of_shared_part():
    # Build b and c from one shared draw and two own draws of equal size
    print("correlation of two gains that share half their variance")
    rng = np.random.default_rng(3)
    shared, own_b, own_c = rng.standard_normal((3, 20000))
    assert correlation(1 + 0.01 * (shared + own_b), 1 + 0.01 * (shared + own_c)) == pytest.approx(0.5, abs=0.02)
    with pytest.raises(MeasurementError):
        correlation([1.0, 1.0, 1.0], [1.0, 2.0, 3.0])


def test_lateral_currents_recovered():
    # Set node sinks from known verticals and segment currents
    print("segment currents solved back from node currents")
    rng = np.random.default_rng(7)
    verticals = 10e-9 * (1 + 0.02 * rng.standard_normal(NODES))
    segments = 50e-9 * rng.uniform(-1.0, 1.0, NODES - 1)
    sinks = verticals + np.r_[segments, 0.0] - np.r_[0.0, segments]

    found, residual = lateral_currents(sinks, verticals)
    assert np.allclose(found, segments, rtol=0, atol=1e-20)
    assert residual < 1e-20


def test_segment_strengths_from_alternating_nodes():
    print("alpha of every segment from alternating node levels")
    alphas = 2.25 * (1 + 0.01 * np.arange(NODES - 1))
    unit = np.array([4e-9 if n % 2 else 28e-9 for n in range(1, NODES + 1)])
    segments = alphas * (unit[:-1] - unit[1:])
    assert np.allclose(segment_strengths(segments, unit), alphas, rtol=1e-12)
    with pytest.raises(MeasurementError, match="no drive"):
        segment_strengths(segments, np.full(NODES, 10e-9))
    with pytest.raises(MeasurementError, match="positive"):
        segment_strengths(-segments, unit)


def test_lateral_currents_refuse_nan():
    with pytest.raises(MeasurementError):
        lateral_currents(np.full(NODES, np.nan), np.ones(NODES))


def test_raw_file_with_missing_vector_refused(raw_cases):
    print("raw file without the vectors the bench reads")
    with pytest.raises(RawFileError, match="no vector"):
        read_plots(raw_cases / "rc_binary.raw", 3, ["v(in)", "i(vnb1)"])
    with pytest.raises(RawFileError, match="expected 5"):
        read_plots(raw_cases / "rc_binary.raw", 5, ["v(in)"])


def test_raw_file_with_nan_refused(raw_cases):
    print("raw file with a nan value")
    with pytest.raises(RawFileError, match="nan"):
        read_plots(raw_cases / "rc_binary_garbled_nan.raw", 3, ["v(in)"])


def test_sweep_points_at_marks():
    print("points of a sweep picked at whole values of its scale")
    values = {"v(sw)": np.linspace(0.0, 4.0, 81), "i(va1n1)": np.arange(81.0)}
    points = sweep_points(values, (0, 1, 4))
    assert [point["i(va1n1)"] for point in points] == [0.0, 20.0, 80.0]
    with pytest.raises(MeasurementError, match="0 points"):
        sweep_points(values, (5,))


def test_zero_sigma_model_is_far_below_row():
    # Build a nominal row with no mismatch against a row spread of 4.8 %
    print("model without mismatch against a row with a 4.8 % fixed pattern")
    parameters = Parameters(corner="tt", width_ratio={"narrow": np.full(NODES - 1, 2.25),
                                                      "wide": np.full(NODES - 1, 16.0)},
                            bias_ratio=1.0, gain_b=1.05, gain_c=1.05, gain_p=1.0, dark_current=0.0)
    none = Mismatch(sigma_b=0.0, sigma_c=0.0, rho_bc=0.0, sigma_p=0.0, sigma_vertical=0.0,
                    sigma_lateral={name: 0.0 for name in RANGES})
    for name in RANGES:
        model = fixed_pattern_pct(parameters, name, none)
        assert model < 1e-6
        assert error_pct(model, 4.8) == pytest.approx(-100.0, abs=1e-4)
    with pytest.raises(MeasurementError):
        error_pct(1.0, 0.0)


def test_decks_hold_every_copy():
    print("both decks run one thread and hold every copy")
    row = row_deck(SETTINGS)
    copies = copies_deck(SETTINGS, {"row": 0.51, "high": 0.536, "low": 0.484}, 0.92)
    for deck in (row, copies):
        assert "set num_threads=1" in deck
        assert ".include /run/header.spice" in deck and ".include /run/cells.spice" in deck
    assert row.count("surround_row") == 2
    assert sum(line.startswith("XIN") for line in copies.splitlines()) == PIXEL_COPIES
    assert sum(line.startswith("XOUT") for line in copies.splitlines()) == PIXEL_COPIES
    assert sum(line.startswith("XA") for line in copies.splitlines()) == ARRAY_COPIES
    assert "BEVEN NEVEN 0 V = pwl(V(SW), 0, 0.510000, 1, 0.484000, 2, 0.536000, 3, 0.484000, 4, 0.484000)" in copies
    assert "\ndc VSW 0 4 0.025\n" in copies
    assert copies.count(".nodeset v(xin") == PIXEL_COPIES
