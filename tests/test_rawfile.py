"""Raw-file reading on small ngspice outputs of tests/cases/make_raw.sp."""

from pathlib import Path

import numpy as np
import pytest

from surround import RawFileError, last_plot, read_raw, vector

DECK = Path(__file__).resolve().parent / "cases" / "make_raw.sp"
TAU = 1e3 * 1e-6  # R3 * C1 in make_raw.sp


@pytest.fixture(params=["rc_binary.raw", "rc_ascii.raw"])
def raw(request, raw_cases):
    return raw_cases / request.param


def test_plots_and_flags(raw):
    plots = read_raw(raw)
    assert [p.plotname for p in plots] == ["Operating Point", "Transient Analysis",
                                           "AC Analysis"]
    assert [p.flags for p in plots] == ["real", "real", "complex"]
    assert list(plots[1].vectors) == ["time", "v(cap)", "v(in)"]


def test_divider_dc(raw):
    op = last_plot(raw, "operating")
    assert vector(op, "V(DIV)")[0] == pytest.approx(0.5, rel=1e-9)
    assert vector(op, "v(in)")[0] == pytest.approx(1.0, rel=1e-9)


def test_rc_step(raw):
    tran = last_plot(raw, "transient")
    t, v = vector(tran, "time"), vector(tran, "v(cap)")
    assert t.size == 90 and np.all(np.diff(t) > 0)
    assert np.interp(TAU, t, v) == pytest.approx(1 - np.exp(-1), rel=0.01)
    assert np.interp(2 * TAU, t, v) == pytest.approx(1 - np.exp(-2), rel=0.01)


def test_rc_lowpass_ac(raw):
    ac = last_plot(raw)
    f, h = vector(ac, "frequency").real, vector(ac, "v(cap)")
    assert ac.plotname == "AC Analysis" and np.iscomplexobj(h)
    assert np.allclose(h, 1 / (1 + 2j * np.pi * f * TAU), rtol=1e-6)


def test_binary_and_ascii_agree(raw_cases):
    for b, a in zip(read_raw(raw_cases / "rc_binary.raw"), read_raw(raw_cases / "rc_ascii.raw")):
        for name in b.vectors:
            assert np.allclose(b.vectors[name], a.vectors[name], rtol=1e-12, atol=0)


@pytest.mark.parametrize("name, message", [
    ("rc_binary_truncated.raw", "binary data truncated"),
    ("rc_ascii_truncated.raw", "ascii data truncated"),
    ("rc_binary_garbled_points.raw", "not a plot header"),
    ("rc_binary_garbled_nan.raw", "nan"),
    ("rc_binary_garbled_variables.raw", "No. Variables says 4"),
    ("rc_ascii_garbled_value.raw", "non-numeric"),
    ("rc_ascii_no_points.raw", "no No. Points"),
    ("empty.raw", "empty"),
    ("does_not_exist.raw", "cannot read"),
])
def test_broken_files_refused(raw_cases, name, message):
    with pytest.raises(RawFileError, match=message):
        read_raw(raw_cases / name)


def test_not_a_raw_file_refused():
    with pytest.raises(RawFileError, match="not a raw file"):
        read_raw(DECK)


def test_missing_vector_and_plot_refused(raw):
    with pytest.raises(RawFileError, match="no vector"):
        vector(last_plot(raw), "v(nowhere)")
    with pytest.raises(RawFileError, match="no plot"):
        last_plot(raw, "noise")
