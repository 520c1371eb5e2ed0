"""Static bench measurements on profiles with known answers."""

import numpy as np
import pytest

from surround import FitError, Plot, RawFileError, alpha_for_space_constant, outputs, space_constant
from surround.static import (MeasurementError, check_currents, check_ranges, containment_pct, expected_alpha,
                             uniform_error_pct,
                             flatness_pct, impulse_space_constant, load_points, row_inputs, spread_pct,
                             sum_error_pct, superposition_error_pct, sweep_points, worst_point, worst_tracking_pct)


def impulse(node, amplitude=10e-9):
    inputs = np.zeros(16)
    inputs[node - 1] = amplitude
    return inputs


def op_plot(pins, photocurrent, wide, vdd=1.2, **extra):
    # The load source carries -OUTn, because OUTn is positive when the pin sinks current.
    plot = {f"i(vload{n})": -value for n, value in enumerate(pins, start=1)}
    plot.update({"i(vmpd)": photocurrent, "v(range)": vdd if wide else 0.0, "v(vdd)": vdd})
    plot.update(extra)
    return plot


def write_raw(path, plots):
    lines = []
    for plot in plots:
        lines += ["Title: static test", "Plotname: Operating Point", "Flags: real",
                  f"No. Variables: {len(plot)}", "No. Points: 1", "Variables:"]
        lines += [f"\t{index}\t{name}\tcurrent" for index, name in enumerate(plot)]
        lines += ["Values:", " 0\t" + "\n\t".join(f"{value:.17e}" for value in plot.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


# Load points from a raw file

def test_points_keep_sign_range_and_meters(tmp_path):
    pins = np.linspace(-3e-9, 5e-9, 16)
    raw = write_raw(tmp_path / "two.raw", [
        op_plot(pins, 0.0, wide=False, **{"i(@ibr[current])": 0.25e-6}),
        op_plot(2 * pins, 10e-9, wide=True, **{"i(@ibr[current])": 1e-6})])
    narrow, wide = load_points(raw, 2, ["i(@ibr[current])"])
    assert np.allclose(narrow.outputs, pins, rtol=1e-12, atol=0)
    assert np.allclose(wide.outputs, 2 * pins, rtol=1e-12, atol=0)
    assert (narrow.wide, wide.wide) == (False, True)
    assert (narrow.photocurrent, wide.photocurrent) == (0.0, 10e-9)
    assert narrow.meters == {"i(@ibr[current])": 0.25e-6}
    assert wide.meters == {"i(@ibr[current])": 1e-6}


def test_wrong_plot_count_refused(tmp_path):
    raw = write_raw(tmp_path / "one.raw", [op_plot(np.zeros(16), 0.0, wide=False)])
    with pytest.raises(RawFileError, match="holds 1 plots, expected 2"):
        load_points(raw, 2)


def test_missing_vectors_refused(tmp_path):
    plot = op_plot(np.zeros(16), 0.0, wide=False)
    del plot["i(vload9)"]
    raw = write_raw(tmp_path / "short.raw", [plot])
    with pytest.raises(RawFileError, match="vload9"):
        load_points(raw, 1)
    raw = write_raw(tmp_path / "meter.raw", [op_plot(np.zeros(16), 0.0, wide=False)])
    with pytest.raises(RawFileError, match="ibg"):
        load_points(raw, 1, ["i(@ibg[current])"])
    with pytest.raises(RawFileError, match="cannot read"):
        load_points(tmp_path / "absent.raw", 1)


def test_garbled_raw_refused(tmp_path):
    raw = write_raw(tmp_path / "garbled.raw", [op_plot(np.zeros(16), 0.0, wide=False)])
    raw.write_text(raw.read_text().replace("0.00000000000000000e+00", "junk", 1))
    with pytest.raises(RawFileError, match="non-numeric"):
        load_points(raw, 1)


# Points of a DC sweep

SOURCES = tuple(f"i(@bpd{n}[i])" for n in range(1, 17))


def sweep_plot(inputs, outputs, vsn, wide=True):
    # The load source carries -OUTn, because OUTn is positive when the pin sinks current.
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    vectors = {name: inputs[:, n] for n, name in enumerate(SOURCES)}
    vectors.update({f"i(vload{n + 1})": -outputs[:, n] for n in range(16)})
    vectors.update({"v(vdd)": np.full(len(inputs), 1.2), "v(range)": np.full(len(inputs), 1.2 if wide else 0.0),
                    "v(xdut.vsn)": np.asarray(vsn, dtype=float)})
    return Plot(title="static test", plotname="DC transfer characteristic", flags="real", vectors=vectors)


def test_row_inputs_known_answer():
    print("pixels 7 to 10 at 3 uA over a 10 nA row")
    inputs = row_inputs(range(7, 11), 3e-6)
    assert inputs[6:10].tolist() == [3e-6] * 4
    assert np.all(np.delete(inputs, range(6, 10)) == 10e-9)
    assert np.all(row_inputs([], 1e-6) == 10e-9)


def test_sweep_points_found_by_their_currents():
    print("three points of a sweep, read back by their inputs in another order")
    inputs = [row_inputs([8], level) for level in (1e-9, 1e-6, 10e-6)]
    outputs = [np.linspace(-2e-9, 3e-9, 16) * k for k in (1, 2, 3)]
    plot = sweep_plot(inputs, outputs, [0.130, 0.131, 0.133])
    points = sweep_points(plot, SOURCES, {"top": row_inputs([8], 10e-6), "low": row_inputs([8], 1e-9)},
                          ["v(xdut.vsn)"])
    assert list(points) == ["top", "low"]
    assert np.allclose(points["top"].outputs, outputs[2], rtol=1e-12, atol=0)
    assert np.allclose(points["low"].outputs, outputs[0], rtol=1e-12, atol=0)
    assert points["top"].meters["v(xdut.vsn)"] == 0.133 and points["low"].meters["v(xdut.vsn)"] == 0.130
    assert points["top"].photocurrent == pytest.approx(15 * 10e-9 + 10e-6)
    assert points["top"].wide and points["low"].wide


def test_sweep_points_keep_a_narrow_range():
    plot = sweep_plot([row_inputs([], 10e-9)], [np.zeros(16)], [0.13], wide=False)
    assert not sweep_points(plot, SOURCES, {"row": row_inputs([], 10e-9)})["row"].wide


def test_sweep_points_take_the_last_of_a_repeated_point():
    print("a point solved twice in a row is read from its second solution")
    inputs = [row_inputs([], 10e-9), row_inputs([8], 1e-6), row_inputs([8], 1e-6), row_inputs([8], 3e-6)]
    outputs = [np.full(16, value) for value in (0.0, 1e-9, 2e-9, 3e-9)]
    points = sweep_points(sweep_plot(inputs, outputs, [0.13] * 4), SOURCES, {"point": row_inputs([8], 1e-6)})
    assert np.all(points["point"].outputs == 2e-9)


@pytest.mark.parametrize("planned, message", [
    (row_inputs([8], 3e-6), "no point"),                 # not on the sweep
    (row_inputs([8], 0.5e-6), "no point"),               # halved by a slip
    (row_inputs([], 10e-9), "recur apart"),              # visited twice, apart
    (row_inputs([8], 1e-6)[:15], "plans 15 inputs"),      # one input short
    ([np.nan] * 16, "nan"),                               # garbled plan
])
def test_sweep_points_off_plan_refused(planned, message):
    print(f"a planned point the sweep cannot give: {message}")
    inputs = [row_inputs([], 10e-9), row_inputs([8], 1e-6), row_inputs([], 10e-9)]
    plot = sweep_plot(inputs, np.zeros((3, 16)), [0.13] * 3)
    with pytest.raises(MeasurementError, match=message):
        sweep_points(plot, SOURCES, {"point": planned})


def test_sweep_points_missing_vectors_refused():
    plot = sweep_plot([row_inputs([], 10e-9)], [np.zeros(16)], [0.13])
    with pytest.raises(RawFileError, match="v\\(iph8\\)"):
        sweep_points(plot, SOURCES, {"row": row_inputs([], 10e-9)}, ["v(iph8)"])
    del plot.vectors["i(vload3)"]
    with pytest.raises(RawFileError, match="vload3"):
        sweep_points(plot, SOURCES, {"row": row_inputs([], 10e-9)})
    with pytest.raises(MeasurementError, match="need 16 metered inputs"):
        sweep_points(plot, SOURCES[:15], {"row": row_inputs([], 10e-9)})


# Range and current checks

def test_ranges_in_order_accepted_and_swapped_refused():
    points = [type("Point", (), {"wide": flag})() for flag in (False, True)]
    check_ranges(points, [False, True])
    with pytest.raises(MeasurementError, match="narrow wide"):
        check_ranges(points, [True, False])


def test_currents_within_tolerance_accepted():
    check_currents([0.0, 1.0000001e-9, 9.9999e-9], [0.0, 1e-9, 10e-9])


@pytest.mark.parametrize("measured", [
    [0.0, 2e-9, 10e-9],       # doubled
    [0.0, 10e-9, 1e-9],       # swapped
    [0.0, 1e-9],              # one missing
    [0.0, np.nan, 10e-9],     # garbled
])
def test_currents_off_plan_refused(measured):
    with pytest.raises(MeasurementError):
        check_currents(measured, [0.0, 1e-9, 10e-9])


# Space constant of one impulse

@pytest.mark.parametrize("alpha", [2.25, 16.0])
def test_impulse_space_constant_removes_the_zero_run(alpha):
    offset = np.linspace(-0.4e-9, 0.3e-9, 16)
    pulse = outputs(impulse(1, 20e-9), alpha) + offset
    lam = impulse_space_constant(offset, pulse, 20e-9)
    assert lam == pytest.approx(space_constant(alpha), rel=0.005)


def test_impulse_space_constant_needs_the_true_amplitude():
    pulse = outputs(impulse(1), 2.25)
    right = impulse_space_constant(np.zeros(16), pulse, 10e-9)
    wrong = impulse_space_constant(np.zeros(16), pulse, 20e-9)
    assert right == pytest.approx(space_constant(2.25), rel=0.005)
    assert abs(wrong / right - 1) > 0.05


def test_impulse_space_constant_swapped_runs_refused():
    pulse = outputs(impulse(1), 2.25)
    with pytest.raises(FitError):
        impulse_space_constant(pulse, np.zeros(16), 10e-9)


@pytest.mark.parametrize("amplitude", [0.0, -10e-9, np.nan])
def test_impulse_space_constant_bad_amplitude_refused(amplitude):
    with pytest.raises(MeasurementError, match="amplitude"):
        impulse_space_constant(np.zeros(16), outputs(impulse(1), 2.25), amplitude)


def test_impulse_space_constant_short_profile_refused():
    with pytest.raises(MeasurementError, match="16 values"):
        impulse_space_constant(np.zeros(15), np.zeros(15), 10e-9)


# Flatness over the input range

def test_flatness_known_answer():
    assert flatness_pct([1e-9, 10e-9, 100e-9], [1.4, 1.5, 1.6]) == pytest.approx(100 / 15)


@pytest.mark.parametrize("lambdas", [[1.2, 1.5, 1.55], [1.55, 1.5, 1.2]])
def test_flatness_picks_the_worst_in_either_order(lambdas):
    assert flatness_pct([1e-9, 10e-9, 100e-9], lambdas) == pytest.approx(20.0)


def test_flatness_is_relative_to_the_reference():
    # Against 1 nA instead of 10 nA the answer would be 50 %.
    assert flatness_pct([1e-9, 10e-9], [2.0, 3.0]) == pytest.approx(100 / 3)
    assert flatness_pct([1e-9, 10e-9], [2.0, 3.0], reference=1e-9) == pytest.approx(50.0)


@pytest.mark.parametrize("amplitudes, lambdas, message", [
    ([1e-9, 2e-9], [1.5, 1.5], "exactly one run"),
    ([10e-9, 10e-9], [1.5, 1.5], "exactly one run"),
    ([1e-9, 10e-9], [1.5], "against"),
    ([1e-9, 10e-9], [1.5, np.nan], "nan"),
    ([1e-9, 10e-9], [-1.5, 1.5], "positive"),
    ([], [], "non-empty"),
])
def test_flatness_bad_input_refused(amplitudes, lambdas, message):
    with pytest.raises(MeasurementError, match=message):
        flatness_pct(amplitudes, lambdas)


# Superposition

def test_superposition_of_the_linear_ladder_is_exact():
    first, second = outputs(impulse(7), 2.25), outputs(impulse(10), 2.25)
    both = outputs(impulse(7) + impulse(10), 2.25)
    assert superposition_error_pct(both, first, second) < 1e-9


@pytest.mark.parametrize("errors", [(0.2e-9, -0.5e-9), (-0.5e-9, 0.2e-9)])
def test_superposition_picks_the_worst_in_either_order(errors):
    first, second = outputs(impulse(7), 2.25), outputs(impulse(10), 2.25)
    both = first + second
    both[2] += errors[0]
    both[13] += errors[1]
    peak = np.max(np.abs(both))
    assert superposition_error_pct(both, first, second) == pytest.approx(100 * 0.5e-9 / peak)


def test_superposition_uses_a_negative_peak():
    first = np.zeros(16)
    first[4] = -8e-9
    both = first.copy()
    both[0] = 0.4e-9
    assert superposition_error_pct(both, first, np.zeros(16)) == pytest.approx(5.0)


@pytest.mark.parametrize("broken", [np.zeros(15), np.full(16, np.nan)])
def test_superposition_bad_profile_refused(broken):
    with pytest.raises(MeasurementError):
        superposition_error_pct(np.ones(16), broken, np.zeros(16))


def test_superposition_zero_response_refused():
    with pytest.raises(MeasurementError, match="zero everywhere"):
        superposition_error_pct(np.zeros(16), np.zeros(16), np.zeros(16))


# Edge balance

def test_ladder_edge_sums_to_zero():
    edge = np.r_[np.full(8, 2e-9), np.full(8, 10e-9)]
    assert sum_error_pct(outputs(edge, 16.0), 96e-9) < 1e-9


@pytest.mark.parametrize("shift", [0.96e-9, -0.96e-9])
def test_edge_sum_known_error_of_either_sign(shift):
    edge = np.r_[np.full(8, 2e-9), np.full(8, 10e-9)]
    pins = outputs(edge, 2.25)
    pins[8] += shift
    assert sum_error_pct(pins, 96e-9) == pytest.approx(1.0)


@pytest.mark.parametrize("total", [0.0, -96e-9, np.nan])
def test_edge_bad_total_refused(total):
    with pytest.raises(MeasurementError, match="total input"):
        sum_error_pct(np.zeros(16), total)


def test_edge_garbled_outputs_refused():
    with pytest.raises(MeasurementError, match="16 values"):
        sum_error_pct(np.zeros(17), 96e-9)


# Ratio tracking

def test_expected_alpha_follows_ratio_and_range():
    assert expected_alpha(2.0, wide=False) == pytest.approx(4.5)
    assert expected_alpha(0.5, wide=True) == pytest.approx(8.0)


@pytest.mark.parametrize("ratio", [0.0, -1.0, np.nan])
def test_expected_alpha_bad_ratio_refused(ratio):
    with pytest.raises(MeasurementError, match="ratio"):
        expected_alpha(ratio, wide=False)


def test_tracking_exact_points_give_zero():
    alphas = [1.125, 2.25, 4.5, 8.0, 32.0]
    lambdas = [space_constant(alpha) for alpha in alphas]
    assert worst_tracking_pct(lambdas, alphas) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_tracking_picks_the_worst_in_either_order(order):
    alphas = [2.25, 16.0][::order]
    lambdas = [1.04 * space_constant(2.25), 0.9 * space_constant(16.0)][::order]
    assert worst_tracking_pct(lambdas, alphas) == pytest.approx(10.0)


def test_tracking_against_a_doubled_alpha_fails():
    lam = space_constant(alpha_for_space_constant(2 * space_constant(2.25)))
    assert worst_tracking_pct([lam], [2.25]) == pytest.approx(100.0, rel=1e-6)


@pytest.mark.parametrize("lambdas, alphas", [
    ([1.5, 1.6], [2.25]),
    ([np.nan], [2.25]),
    ([1.5], [0.0]),
    ([], []),
])
def test_tracking_bad_points_refused(lambdas, alphas):
    with pytest.raises(MeasurementError):
        worst_tracking_pct(lambdas, alphas)


# Fixed pattern

def test_spread_is_the_sample_deviation():
    # ddof=1 gives 10 * sqrt(16/15); the population deviation would give exactly 10.
    pins = np.tile([1e-9, -1e-9], 8)
    assert spread_pct(pins, 10e-9) == pytest.approx(10 * np.sqrt(16 / 15))


def test_spread_ignores_a_common_offset_and_scales_with_level():
    pins = np.tile([1e-9, -1e-9], 8)
    assert spread_pct(pins + 3e-9, 10e-9) == pytest.approx(spread_pct(pins, 10e-9))
    assert spread_pct(pins, 20e-9) == pytest.approx(spread_pct(pins, 10e-9) / 2)


@pytest.mark.parametrize("pins, level", [
    (np.zeros(16), 0.0),
    (np.zeros(16), np.nan),
    (np.zeros(8), 10e-9),
    (np.r_[np.zeros(15), np.inf], 10e-9),
])
def test_spread_bad_input_refused(pins, level):
    with pytest.raises(MeasurementError):
        spread_pct(pins, level)


def test_uniform_error_known_answer():
    print("uniform field: a 0.3 nA output on node 5 against a 10 nA input")
    outputs = np.zeros(16)
    outputs[4] = 0.3e-9
    assert uniform_error_pct(outputs, 10e-9) == pytest.approx((3.0, 5))


@pytest.mark.parametrize("first, second", [(-0.2e-9, 0.1e-9), (0.1e-9, -0.2e-9)])
def test_uniform_error_takes_the_largest_magnitude_in_either_order(first, second):
    outputs = np.zeros(16)
    outputs[0], outputs[15] = first, second
    error, node = uniform_error_pct(outputs, 1e-9)
    assert error == pytest.approx(20.0)
    assert node == (1 if abs(first) > abs(second) else 16)


def test_uniform_error_scales_with_the_input():
    outputs = np.full(16, 1e-12)
    assert uniform_error_pct(outputs, 1e-9)[0] == pytest.approx(2 * uniform_error_pct(outputs, 2e-9)[0])


@pytest.mark.parametrize("outputs, level", [(np.zeros(15), 1e-9), (np.zeros(16), 0.0),
                                            (np.full(16, np.nan), 1e-9), (np.zeros(16), -1e-9)])
def test_uniform_error_bad_input_refused(outputs, level):
    with pytest.raises(MeasurementError):
        uniform_error_pct(outputs, level)


# Containment of the other outputs under one overdriven pixel

def test_containment_judges_large_outputs_on_themselves():
    assert containment_pct([-50e-9, -20e-9], [-55e-9, -21e-9], 10e-9) == pytest.approx(10.0)


def test_containment_judges_small_outputs_on_the_floor():
    assert containment_pct([2e-9, -50e-9], [3.5e-9, -50e-9], 10e-9) == pytest.approx(15.0)


def test_containment_of_unchanged_outputs_is_zero():
    assert containment_pct([-40e-9, 0.0], [-40e-9, 0.0], 10e-9) == 0.0


def test_containment_refuses_mismatched_rows():
    with pytest.raises(MeasurementError, match="2 reference outputs against 3"):
        containment_pct([1e-9, 2e-9], [1e-9, 2e-9, 3e-9], 10e-9)


@pytest.mark.parametrize("floor", [0.0, -1e-9, float("nan")])
def test_containment_refuses_a_bad_floor(floor):
    with pytest.raises(MeasurementError, match="floor must be positive"):
        containment_pct([1e-9], [1e-9], floor)


# Worst figure over named operating points

def test_worst_point_known_answer():
    print("VSN moves of 5.4, 12.5 and 8.1 mV: the worst is 12.5 mV at region8_10u")
    assert worst_point({"region4_10u": 5.4, "region8_10u": 12.5, "flood_10u": 8.1}) == (12.5, "region8_10u")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_either_order(order):
    print("two unequal figures, in both orders")
    figures = dict(list({"region4": 0.02, "region8": 3.7}.items())[::order])
    assert worst_point(figures) == (3.7, "region8")


def test_worst_point_keeps_the_sign():
    print("a negative figure is not taken by its magnitude")
    assert worst_point({"low": -40.0, "high": 2.0}) == (2.0, "high")


@pytest.mark.parametrize("figures", [{}, None, [1.0, 2.0], {"a": float("nan")}, {"a": 1.0, "b": float("inf")},
                                     {"a": "fast"}, {"a": None}])
def test_worst_point_missing_or_garbled_refused(figures):
    print(f"figures {figures!r} are refused")
    with pytest.raises(MeasurementError):
        worst_point(figures)


# Flooded row against the clip current

def test_flood_error_known_answer():
    print("a -30 nA output on node 16 with a 600 nA clip current is 5 %")
    outputs = np.zeros(16)
    outputs[15] = -30e-9
    assert uniform_error_pct(outputs, 600e-9) == pytest.approx((5.0, 16))
