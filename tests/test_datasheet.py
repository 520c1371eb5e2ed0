"""Inputs of the datasheet script."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from datasheet import (EXTRACTED_MARK, Datasheet, RecordError, SignOff, overload_section,  # noqa: E402
                       read_supply_figures, read_mismatch, read_models, read_table, results, spice_number,
                       step_time, worst)

from surround.model import Parameters, save_parameters  # noqa: E402

TABLE_HEAD = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
              "|---|---|---|---|---|---|---|---|\n")
VALUES_HEAD = "row,where,value,unit,netlist\n"
CONFIG = {
    "corner": [{"name": "tt"}, {"name": "ss_cold"}],
    "spec": [
        {"name": "lambda_narrow", "figure": "impulse.lambda_narrow", "min": 1.275, "max": 1.725,
         "about": "space constant, narrow"},
        {"name": "fpn_narrow", "figure": "fpn.sigma_narrow_pct", "max": 6, "samples": 3, "corners": ["tt"],
         "about": "fixed pattern, narrow"},
        {"name": "model_narrow", "figure": "model.lambda_error_narrow_pct", "max": 5,
         "about": "model against transistors, narrow"},
    ],
}
TABLE_ROWS = [
    "| space constant, narrow | at least 1.275, at most 1.725 | 1.46 | nodes | ss_cold | 1.46 | 1.49 | "
    "met on the schematic |",
    "| fixed pattern, narrow | at most 6 | 5.4 | % of input | tt sample 2 | 2.1 | 5.4 | met on the schematic |",
    "| model against transistors, narrow | at most 5 |  | % |  |  |  | not measured |",
]
VALUES = [
    "lambda_narrow,tt,1.49,nodes,schematic",
    "lambda_narrow,ss_cold,1.46,nodes,schematic",
    "fpn_narrow,tt sample 1,2.1,% of input,schematic",
    "fpn_narrow,tt sample 2,5.4,% of input,schematic",
    "fpn_narrow,tt sample 3,3.3,% of input,schematic",
]
FOLDERS = ["impulse/tt", "impulse/ss_cold", "fpn/tt_sample_1", "fpn/tt_sample_2", "fpn/tt_sample_3"]


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def make_run(folder, table_rows=TABLE_ROWS, values=VALUES, folders=FOLDERS):
    write(folder / "spec" / "table.md", TABLE_HEAD + "\n".join(table_rows) + "\n")
    write(folder / "spec" / "values.csv", VALUES_HEAD + "\n".join(values) + "\n")
    for name in folders:
        write(folder / "spec" / name / "cells.spice", f"* The cells\n{EXTRACTED_MARK}\n.subckt diffusor_array N1\n")
    return SignOff("surround_row", "signoff/surround_row.toml", folder, "2026-12-25 05:44", "OPEN", {})


# results table

def test_results_known_answer(tmp_path):
    print("results table from a hand-made run")
    found = {result.name: result for result in results(CONFIG, make_run(tmp_path))}
    assert found["lambda_narrow"].cells == {"tt": "1.49", "ss_cold": "1.46"}
    assert found["lambda_narrow"].view == "schematic, extracted array"
    assert found["lambda_narrow"].run == "surround_row sign-off, bench impulse"
    assert found["lambda_narrow"].limit == "1.275 to 1.725"
    assert found["fpn_narrow"].cells == {"tt": "5.4 (worst of 3)"}
    assert found["fpn_narrow"].values == {"tt": 5.4}


def test_not_measured_row_is_printed(tmp_path):
    print("a row without a figure stays in the table")
    found = {result.name: result for result in results(CONFIG, make_run(tmp_path))}
    model = found["model_narrow"]
    assert model.cells == {"tt": "not measured", "ss_cold": "not measured"}
    assert model.status == "not measured"
    assert model.run == "no run yet"


def test_missing_run_folder_refused(tmp_path):
    print("a run folder that is missing stops the datasheet")
    run = make_run(tmp_path, folders=[name for name in FOLDERS if name != "impulse/ss_cold"])
    with pytest.raises(RecordError, match=r"impulse/ss_cold is missing"):
        results(CONFIG, run)


def test_missing_table_row_refused(tmp_path):
    print("a row that table.md lacks stops the datasheet")
    run = make_run(tmp_path, table_rows=TABLE_ROWS[1:])
    with pytest.raises(RecordError, match="has no row lambda_narrow"):
        results(CONFIG, run)


def test_missing_corner_value_refused(tmp_path):
    print("a corner that values.csv lacks stops the datasheet")
    run = make_run(tmp_path, values=[line for line in VALUES if not line.startswith("lambda_narrow,ss_cold")])
    with pytest.raises(RecordError, match="0 values of lambda_narrow at ss_cold"):
        results(CONFIG, run)


def test_missing_sample_refused(tmp_path):
    print("a sampled row with a sample missing stops the datasheet")
    run = make_run(tmp_path, values=VALUES[:-1])
    with pytest.raises(RecordError, match="2 samples of fpn_narrow"):
        results(CONFIG, run)


def test_measured_row_without_values_refused(tmp_path):
    print("a row that table.md calls met but values.csv lacks stops the datasheet")
    run = make_run(tmp_path, values=VALUES[2:])
    with pytest.raises(RecordError, match="no value of lambda_narrow"):
        results(CONFIG, run)


def test_missing_values_file_refused(tmp_path):
    print("a run without values.csv stops the datasheet")
    run = make_run(tmp_path)
    (tmp_path / "spec" / "values.csv").unlink()
    with pytest.raises(RecordError, match="values.csv is missing"):
        results(CONFIG, run)


def test_garbled_values_refused(tmp_path):
    print("a value that is not a number stops the datasheet")
    run = make_run(tmp_path, values=VALUES[:1] + ["lambda_narrow,ss_cold,fast,nodes,schematic"] + VALUES[2:])
    with pytest.raises(RecordError, match="is not a number"):
        results(CONFIG, run)


def test_table_header_checked(tmp_path):
    print("a table.md with other columns is refused")
    path = write(tmp_path / "table.md", "| Row | Limit | Status |\n|---|---|---|\n| a | b | c |\n")
    with pytest.raises(RecordError, match="header"):
        read_table(path)


@pytest.mark.parametrize("values, expected", [([2.0, 5.0, 3.0], 5.0), ([5.0, 2.0, 3.0], 5.0)])
def test_worst_of_at_most_row(values, expected):
    print(f"worst of {values} under a maximum")
    assert worst({"max": 6}, values) == expected


@pytest.mark.parametrize("values, expected", [([49.0, 46.0, 52.0], 46.0), ([52.0, 46.0, 49.0], 46.0)])
def test_worst_of_at_least_row(values, expected):
    print(f"worst of {values} under a minimum")
    assert worst({"min": 45}, values) == expected


@pytest.mark.parametrize("values, expected", [([1.3, 1.71, 1.5], 1.71), ([1.71, 1.3, 1.5], 1.71),
                                              ([1.29, 1.5, 1.6], 1.29)])
def test_worst_of_window_row(values, expected):
    print(f"worst of {values} in a window")
    assert worst({"min": 1.275, "max": 1.725}, values) == expected


# powered-down supply current

def test_supply_figures_parsed(tmp_path):
    print("ip_on_ua and ip_off_ua read from the supply log")
    log = write(tmp_path / "run.log", "idd_ua = 1.6580090000e+01\nip_on_ua = 1.398e+01\nip_off_ua = 2.1083e-02\n")
    assert read_supply_figures(log) == {"ip_on_ua": pytest.approx(13.98), "ip_off_ua": pytest.approx(0.021083)}


def test_supply_figures_absent_refused(tmp_path):
    print("a supply log without the row's figures is refused")
    log = write(tmp_path / "run.log", "idd_ua = 1.6580090000e+01\n")
    with pytest.raises(RecordError, match="no number for ip_on_ua, ip_off_ua"):
        read_supply_figures(log)


def test_supply_figure_garbled_refused(tmp_path):
    print("a garbled ip_off_ua is refused")
    log = write(tmp_path / "run.log", "ip_on_ua = 1.398e+01\nip_off_ua = failed\n")
    with pytest.raises(RecordError, match="no number for ip_off_ua"):
        read_supply_figures(log)


def test_supply_figures_without_log_refused(tmp_path):
    print("a missing supply log is refused")
    with pytest.raises(RecordError, match="run.log is missing"):
        read_supply_figures(tmp_path / "run.log")


# deck values

@pytest.mark.parametrize("text, value", [("0.5u", 5e-7), ("200f", 2e-13), ("1k", 1e3), ("10meg", 1e7),
                                         ("0.6", 0.6), ("10.01u", 1.001e-5), ("1e-9", 1e-9)])
def test_spice_number(text, value):
    print(f"SPICE number {text}")
    assert spice_number(text) == pytest.approx(value)


def test_spice_number_refused():
    print("a word is not a SPICE number")
    with pytest.raises(RecordError):
        spice_number("{vdd}")


def test_step_time():
    print("step time of a PWL source")
    lines = [line.split() for line in ["IPD8 VDD IPH8 PWL(0 1n 10u 1n 10.01u 10n)", "CPD8 IPH8 0 200f"]]
    assert step_time(lines, "IPD8", "run.sp") == pytest.approx(10e-6)
    with pytest.raises(RecordError, match="no single PWL"):
        step_time(lines, "CPD8", "run.sp")


# fixed-pattern record

MISMATCH = """\
JiaSurroundRow output fixed pattern, mismatch samples
Made on 2026-12-25 at 06:02 UTC by `make mismatch SEEDS=3`, view extracted diffusor array (Magic), other blocks schematic, in 1.0 min.

sample  seed    sigma_narrow_pct    sigma_wide_pct
     1     1              4.8300            5.1518
     2     2              5.4765            5.8289
     3     3              2.8514            2.7959

sigma_narrow_pct: mean 4.3860, worst 5.4765 % of input over 3 samples, limit at most 6, MET
"""


def test_mismatch_record_parsed(tmp_path):
    print("fixed-pattern record with three samples")
    samples, run, view = read_mismatch(write(tmp_path / "mismatch.txt", MISMATCH))
    assert samples.shape == (3, 2)
    assert samples[1, 1] == pytest.approx(5.8289)
    assert run == "make mismatch SEEDS=3 of 2026-12-25 06:02 UTC"
    assert view == "schematic, extracted array"


def test_mismatch_record_cut_short_refused(tmp_path):
    print("a record with a sample line lost is refused")
    text = MISMATCH.replace("     3     3              2.8514            2.7959\n", "")
    with pytest.raises(RecordError, match="2 sample lines"):
        read_mismatch(write(tmp_path / "mismatch.txt", text))


# model parameters

def nominal(corner):
    return Parameters(corner=corner, width_ratio={"narrow": np.full(15, 2.25), "wide": np.full(15, 16.0)},
                      bias_ratio=1.0, gain_b=1.0, gain_c=1.0, gain_p=1.0, dark_current=0.0, source="test")


def test_model_folder_absent_refused(tmp_path):
    print("a sign-off without model parameters is refused")
    with pytest.raises(RecordError, match="the model bench wrote no parameters"):
        read_models(tmp_path / "model", ["tt"])


def test_model_corner_missing_refused(tmp_path):
    print("a model folder without every corner is refused")
    write(tmp_path / "model" / "tt" / "model_parameters.json", "")
    save_parameters(nominal("tt"), tmp_path / "model" / "tt" / "model_parameters.json")
    with pytest.raises(RecordError, match="no parameters at ss_cold"):
        read_models(tmp_path / "model", ["tt", "ss_cold"])


def test_model_corner_mismatch_refused(tmp_path):
    print("parameters filed under the wrong corner are refused")
    path = write(tmp_path / "model" / "tt" / "model_parameters.json", "")
    save_parameters(nominal("ff_hot"), path)
    with pytest.raises(RecordError, match="corner 'ff_hot', not tt"):
        read_models(tmp_path / "model", ["tt"])


def test_model_parameters_read(tmp_path):
    print("model parameters read for each corner")
    for corner in ("tt", "ss_cold"):
        save_parameters(nominal(corner), write(tmp_path / corner / "model_parameters.json", ""))
    models = read_models(tmp_path, ["tt", "ss_cold"])
    assert sorted(models) == ["ss_cold", "tt"]
    assert models["tt"].alpha("wide")[0] == pytest.approx(16.0)


# overload figures

def test_overload_figure_missing_refused(tmp_path):
    print("an overload post.log without the recovery time is refused")
    run = make_run(tmp_path, folders=["overload/tt"])
    write(tmp_path / "spec" / "overload" / "tt" / "post.log",
          "clip_na = 1075\npin_10u_v = 0.93\nvsn_shift_mv = 5.4\nidd_row_ua = 5.8\nidd_one_ua = 12.4\n"
          "idd_all_ua = 86.6\npin_all_v = 1.18\n")
    sheet = Datasheet(corners=["tt"], row=run, array=run)
    with pytest.raises(RecordError, match="no number for recovery_us"):
        overload_section(sheet, plots=None)


def test_overload_run_missing_refused(tmp_path):
    print("a sign-off run without the overload bench is refused")
    sheet = Datasheet(corners=["tt"], row=make_run(tmp_path, folders=[]), array=None)
    with pytest.raises(RecordError, match="bench overload has no run at tt"):
        overload_section(sheet, plots=None)
