"""Parsing of the corner, mismatch and dark-pixel records."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from corners import (RecordError, Run, Value, bench_rows, collect, count_notes, failed,  # noqa: E402
                     read_printed, read_values, verdict)
from dark_pixel import operating_points  # noqa: E402
from corners import netlist_view  # noqa: E402
from mismatch import read_seed, sample_values  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
ROWS = [
    {"name": "edge_balance_narrow", "figure": "edge.sum_error_narrow_pct", "max": 3},
    {"name": "edge_balance_wide", "figure": "edge.sum_error_wide_pct", "max": 3},
    {"name": "superposition_narrow", "figure": "superposition.error_narrow_pct", "max": 3},
]
FALLBACK_LOG = """\
Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""
CLEAN_LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 1
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# values.csv

def test_values_known_answer(tmp_path):
    path = write(tmp_path / "values.csv", HEADER
                 + "lambda_narrow,tt,1.48006,nodes,schematic\n"
                 + "edge_balance_wide,ff_hot vdd=1.08,0.256249,% of total input,schematic\n")
    values = read_values(path)
    assert [(v.row, v.where, v.value, v.unit) for v in values] == [
        ("lambda_narrow", "tt", 1.48006, "nodes"),
        ("edge_balance_wide", "ff_hot vdd=1.08", 0.256249, "% of total input")]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("row,where,value\nlambda_narrow,tt,1.48\n", "header"),
    (HEADER + "lambda_narrow,tt,1.48,nodes\n", "fields"),
    (HEADER + "lambda_narrow,tt,,nodes,schematic\n", "not a number"),
    (HEADER + "lambda_narrow,tt,fail,nodes,schematic\n", "not a number"),
    (HEADER + "lambda_narrow,tt,nan,nodes,schematic\n", "nan"),
])
def test_garbled_values_refused(tmp_path, text, message):
    with pytest.raises(RecordError, match=message):
        read_values(write(tmp_path / "values.csv", text))


def test_missing_values_refused(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        read_values(tmp_path / "values.csv")


# run.log notes

def test_fallback_counted(tmp_path):
    notes = count_notes(write(tmp_path / "run.log", FALLBACK_LOG))
    assert (notes.fallbacks, notes.gmin, notes.source, notes.failed, notes.errors) == (1, 2, 1, 3, 0)


def test_clean_log_has_no_fallback(tmp_path):
    notes = count_notes(write(tmp_path / "run.log", CLEAN_LOG))
    assert (notes.fallbacks, notes.gmin, notes.source, notes.failed) == (0, 1, 0, 0)


def test_failed_transient_op_counted_as_error(tmp_path):
    notes = count_notes(write(tmp_path / "run.log", FALLBACK_LOG.replace(
        "Note: Transient op finished successfully", "Error: Transient op failed, timestep too small")))
    assert (notes.fallbacks, notes.errors) == (1, 1)


def test_missing_or_empty_log_refused(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        count_notes(tmp_path / "run.log")
    with pytest.raises(RecordError, match="empty"):
        count_notes(write(tmp_path / "run.log", "\n"))


# printed figures

def test_printed_figures(tmp_path):
    path = write(tmp_path / "post.log", "narrow: outputs sum to 0.3 nA\n"
                 "sum_error_narrow_pct = 0.391151\n"
                 "pin_max_v           =  9.712000e-01 at=  0.000000e+00\n"
                 "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    assert read_printed(path) == {"sum_error_narrow_pct": 0.391151, "pin_max_v": 0.9712}


# one run

def edge_run(tmp_path, values, post, returncode=0, output=""):
    write(tmp_path / "spec" / "values.csv", HEADER + values)
    folder = tmp_path / "spec" / "edge" / "ff_hot_vdd_1.08"
    write(folder / "run.log", CLEAN_LOG)
    write(folder / "post.log", post)
    run = Run("edge", "ff_hot", 1.08, "ff_hot at 1.08 V", tmp_path, returncode=returncode, output=output)
    collect(run, ROWS)
    return run


def test_run_collected(tmp_path):
    run = edge_run(tmp_path,
                   "edge_balance_narrow,ff_hot vdd=1.08,0.391151,% of total input,schematic\n"
                   "edge_balance_wide,ff_hot vdd=1.08,0.256249,% of total input,schematic\n",
                   "sum_error_narrow_pct = 0.391151\nsum_error_wide_pct = 0.256249\npin_max_v = 0.97\n")
    assert run.values == {"edge.sum_error_narrow_pct": 0.391151, "edge.sum_error_wide_pct": 0.256249,
                          "edge.pin_max_v": 0.97}
    assert not failed(run)
    assert run.views == {"schematic"}


def test_missing_figure_recorded_with_reason(tmp_path):
    output = ("row edge_balance_wide, not measured: 1 of 1 runs gave no value: at ff_hot vdd=1.08, "
              "the post of bench edge exited with 1: MeasureError\n")
    run = edge_run(tmp_path, "edge_balance_narrow,ff_hot vdd=1.08,0.39,% of total input,schematic\n",
                   "sum_error_narrow_pct = 0.39\n", returncode=1, output=output)
    assert failed(run)
    assert "edge.sum_error_wide_pct" not in run.values
    assert "MeasureError" in run.missing["edge.sum_error_wide_pct"]


def test_wrong_corner_refused(tmp_path):
    run = edge_run(tmp_path,
                   "edge_balance_narrow,ff_hot,0.39,% of total input,schematic\n"
                   "edge_balance_wide,ff_hot,0.25,% of total input,schematic\n", "")
    assert failed(run)
    assert any("ff_hot vdd=1.08" in problem for problem in run.problems)


def test_crash_without_values_fails(tmp_path):
    run = Run("edge", "tt", None, "tt", tmp_path, returncode=2, output="SIGNOFF ERROR: no deck\n")
    collect(run, ROWS)
    assert failed(run)
    assert set(run.missing) == {"edge.sum_error_narrow_pct", "edge.sum_error_wide_pct"}


def test_rows_of_a_bench():
    rows = ROWS + [{"name": "settling", "figure": "settling.time_us", "max": 20, "corners": ["ss_cold"]},
                   {"name": "fpn_narrow", "figure": "fpn.sigma_narrow_pct", "max": 6, "samples": 10}]
    assert [row["name"] for row in bench_rows(rows, "edge", "tt")] == ["edge_balance_narrow",
                                                                       "edge_balance_wide"]
    assert bench_rows(rows, "settling", "tt") == []
    assert [row["name"] for row in bench_rows(rows, "settling", "ss_cold")] == ["settling"]
    assert bench_rows(rows, "fpn", "tt") == []


def test_verdicts():
    assert verdict({"min": 1.275, "max": 1.725}, 1.48) == "MET"
    assert verdict({"min": 45}, 44.9) == "MISSED"
    assert verdict({"max": 15, "stretch": True}, 16) == "MISSED (stretch)"
    assert verdict({"max": 3}, float("nan")) == "MISSED"


# mismatch samples

def read_row(line):
    row, where, value, unit, netlist = line.split(",")
    return Value(row, where, float(value), unit, netlist)


def test_samples_known_answer():
    values = [read_row(line) for line in ("fpn_narrow,tt sample 1,3.7,% of input,schematic",
                                          "fpn_narrow,tt sample 2,4.0,% of input,schematic",
                                          "fpn_wide,tt sample 1,3.9,% of input,schematic")]
    rows = [{"name": "fpn_narrow", "figure": "fpn.sigma_narrow_pct"},
            {"name": "fpn_wide", "figure": "fpn.sigma_wide_pct"}]
    table, missing = sample_values(values, rows, 2)
    assert table == {1: {"fpn.sigma_narrow_pct": 3.7, "fpn.sigma_wide_pct": 3.9},
                     2: {"fpn.sigma_narrow_pct": 4.0}}
    assert missing == [(2, rows[1])]
    with pytest.raises(RecordError, match="sample 1 to 1"):
        sample_values(values, rows, 1)


def test_seed_read(tmp_path):
    assert read_seed(write(tmp_path / "run.sp", "* run\n.option seed=7 method=gear\n")) == 7
    with pytest.raises(RecordError, match="no seed"):
        read_seed(write(tmp_path / "plain.sp", "* run\n.option method=gear\n"))


# dark pixel sections

def test_dark_sections(tmp_path):
    log = ("dark_pixel: all-zero operating point\n" + FALLBACK_LOG
           + "dark_pixel: step to 1 nA\n" + CLEAN_LOG
           + "dark_pixel: step to 10 nA\n" + FALLBACK_LOG)
    sections = operating_points(write(tmp_path / "run.log", log))
    assert [sections[label].fallbacks for label in ("op", "1 nA", "10 nA")] == [1, 0, 1]


def test_dark_sections_refuse_an_unknown_marker(tmp_path):
    log = "dark_pixel: all-zero operating point\n" + CLEAN_LOG + "dark_pixel: step to 5 nA\n"
    with pytest.raises(RecordError, match="unknown"):
        operating_points(write(tmp_path / "run.log", log))


def test_netlist_view(tmp_path):
    print("view from the cells each run simulated")
    merged = "* diffusor_array, extracted by the project\n.subckt diffusor_array N1\n* bias_gen\n.subckt bias_gen VDD\n"
    pixel = "* input_mirror, extracted by the project\n.subckt input_mirror IN\n* bias_gen\n.subckt bias_gen VDD\n"
    schematic = "* Diffusor array\n.subckt diffusor_array N1\n"
    assert netlist_view(tmp_path).startswith("unknown")
    write(tmp_path / "a" / "cells.spice", merged)
    assert netlist_view(tmp_path) == "extracted diffusor_array; schematic bias_gen"
    write(tmp_path / "p" / "cells.spice", pixel)
    assert netlist_view(tmp_path) == "extracted diffusor_array, input_mirror; schematic bias_gen"
    write(tmp_path / "b" / "cells.spice", schematic)
    assert netlist_view(tmp_path) == "mixed: diffusor_array simulated from more than one netlist"
    assert netlist_view(tmp_path / "b") == "schematic diffusor_array"


def test_dark_sections_need_every_marker(tmp_path):
    log = "dark_pixel: all-zero operating point\n" + CLEAN_LOG + "dark_pixel: step to 1 nA\n"
    with pytest.raises(RecordError, match="step to 10 nA"):
        operating_points(write(tmp_path / "run.log", log))
