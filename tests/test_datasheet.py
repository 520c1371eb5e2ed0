"""Inputs of the datasheet script."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from datasheet import (PIN_CHANGES, PORTS, SUPPLY_FIGURES,  # noqa: E402
                       Datasheet, RecordError, Result, SignOff, check_supply_deck, mode_section, number,
                       overload_figures, overload_section, pin_change_section, pin_section, read_figures, read_mismatch,
                       read_models, read_records, read_table, results, smoothed_impulse_section, spice_number,
                       step_time, supply_section, worst)

from surround.model import Parameters, save_parameters  # noqa: E402

TABLE_HEAD = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
              "|---|---|---|---|---|---|---|---|\n")
VALUES_HEAD = "row,where,value,unit,netlist\n"
BENCHES = [{"name": name, "deck": f"benches/{name}.sp", "post": f"python3 -m benches.post_{name}"}
           for name in ("impulse", "overload", "regions", "supply", "modes", "pin_change")]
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
    "bench": BENCHES + [{"name": "model", "command": "python3 -m benches.model"}],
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
FOLDERS = ["fpn/tt_sample_1", "fpn/tt_sample_2", "fpn/tt_sample_3"]
LOGS = {"impulse/tt/post.log": "lambda_narrow = 1.49\n", "impulse/ss_cold/post.log": "lambda_narrow = 1.46\n"}


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def post_log(figures):
    return "".join(f"{name} = {value!r}\n" for name, value in figures.items())


EXTRACTED = "* diffusor_array, extracted by the project"


def write_run(folder, table_rows=TABLE_ROWS, values=VALUES, folders=FOLDERS, logs=LOGS):
    write(folder / "spec" / "table.md", TABLE_HEAD + "\n".join(table_rows) + "\n")
    write(folder / "spec" / "values.csv", VALUES_HEAD + "\n".join(values) + "\n")
    runs = set(folders) | {str(Path(name).parent) for name in logs}
    for name in runs:
        write(folder / "spec" / name / "cells.spice", f"* The cells\n{EXTRACTED}\n.subckt diffusor_array N1\n")
    for name, text in logs.items():
        write(folder / "spec" / name, text)


def read_run(folder, config=CONFIG):
    run = SignOff("surround_row", "signoff/surround_row.toml", folder, "2026-12-25 05:44", "OPEN", {})
    return read_records(run, config)


def make_run(folder, **files):
    write_run(folder, **files)
    return read_run(folder)


# figures to three digits

@pytest.mark.parametrize("value, text", [(16.498, "16.5"), (0.045138, "0.0451"), (62.5485, "62.5"),
                                         (62.551, "62.6"), (1.5312, "1.53"), (17.0, "17.0"), (51.9983, "52.0"),
                                         (2094.5, "2090"), (57179.85, "57,200"), (0.000254484, "0.000254"),
                                         (4.25814e-08, "4.26e-08"), (-74.61, "-74.6"), (0.0, "0")])
def test_number(value, text):
    print(f"{value!r} to three digits")
    assert number(value) == text


def test_number_signed():
    print("signed figures keep their sign")
    assert number(233.9, signed=True) == "+234"
    assert number(-7.168, signed=True) == "-7.17"


def test_number_not_finite_refused():
    print("a figure that is not finite is refused")
    with pytest.raises(RecordError, match="is nan"):
        number(float("nan"))


# shared reading

def test_records_read_once(tmp_path):
    print("figures stay with the sign-off after its logs are gone")
    run = make_run(tmp_path)
    (tmp_path / "spec" / "impulse" / "tt" / "post.log").unlink()
    (tmp_path / "spec" / "values.csv").unlink()
    assert run.figures("impulse", "tt", ["lambda_narrow"]) == {"lambda_narrow": 1.49}
    assert {result.name: result for result in results(CONFIG, run)}["lambda_narrow"].values["tt"] == 1.49


def test_missing_post_log_refused(tmp_path):
    print("a run of a bench with a post but no post.log is refused")
    write_run(tmp_path)
    write(tmp_path / "spec" / "overload" / "ss_cold" / "cells.spice", "* The cells\n.subckt bias_gen VDD VSS\n")
    with pytest.raises(RecordError, match=r"overload/ss_cold/post\.log is missing"):
        read_run(tmp_path)


@pytest.mark.parametrize("line", ["recovery_us = failed", "recovery_us = nan", "recovery_us =", "recovery_us = 1e999"])
def test_garbled_post_log_line_refused(tmp_path, line):
    print(f"a post.log line {line!r} is refused")
    write_run(tmp_path, logs={**LOGS, "overload/tt/post.log": f"clip_na = 501.8\n{line}\n"})
    with pytest.raises(RecordError, match=r"overload/tt/post\.log, line 2: no number for recovery_us"):
        read_run(tmp_path)


def test_bench_without_post_not_read(tmp_path):
    print("a command bench is not asked for a post.log")
    run = make_run(tmp_path, folders=FOLDERS + ["model/tt"])
    assert run.has("model")
    assert ("model", "tt") not in run.printed


def test_figure_missing_names_log(tmp_path):
    print("a figure that a post.log lacks is refused with the log's name")
    run = make_run(tmp_path)
    with pytest.raises(RecordError, match=r"impulse/ss_cold/post\.log holds no number for lambda_wide"):
        run.figures("impulse", "ss_cold", ["lambda_narrow", "lambda_wide"])


def test_supply_figures_from_run_log(tmp_path):
    print("the supply figures come from the deck's run.log")
    log = ("idd_ua = 1.6499550000e+01\n"
           "ip_on               =  1.389954e-05 from=  1.100000e-04 to=  1.500010e-04\n"
           "ip_on_ua = 1.3899540000e+01\nip_off_ua = 1.5934530000e-02\n")
    run = make_run(tmp_path, logs={**LOGS, "supply/tt/run.log": log,
                                   "supply/tt/post.log": "operating points of tt came from DC solutions\n"})
    assert run.figures("supply", "tt", SUPPLY_FIGURES) == {"ip_on_ua": pytest.approx(13.89954),
                                                           "ip_off_ua": pytest.approx(0.01593453)}


# results table

def test_results_known_answer(tmp_path):
    print("results table from a hand-made run")
    found = {result.name: result for result in results(CONFIG, make_run(tmp_path))}
    assert found["lambda_narrow"].cells == {"tt": "1.49", "ss_cold": "1.46"}
    assert found["lambda_narrow"].view == "extracted diffusor_array"
    assert found["lambda_narrow"].run == "surround_row sign-off, bench impulse"
    assert found["lambda_narrow"].limit == "1.275 to 1.725"
    assert found["fpn_narrow"].cells == {"tt": "5.40 (worst of 3)"}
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
    run = make_run(tmp_path, logs={"impulse/tt/post.log": "lambda_narrow = 1.49\n"})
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
    write_run(tmp_path)
    (tmp_path / "spec" / "values.csv").unlink()
    with pytest.raises(RecordError, match="values.csv is missing"):
        read_run(tmp_path)


def test_garbled_values_refused(tmp_path):
    print("a value that is not a number stops the datasheet")
    write_run(tmp_path, values=VALUES[:1] + ["lambda_narrow,ss_cold,fast,nodes,schematic"] + VALUES[2:])
    with pytest.raises(RecordError, match="is not a number"):
        read_run(tmp_path)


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


# printed figures

def test_supply_figures_parsed(tmp_path):
    print("ip_on_ua and ip_off_ua read from the supply log")
    log = write(tmp_path / "run.log", "idd_ua = 1.6580090000e+01\nip_on_ua = 1.398e+01\nip_off_ua = 2.1083e-02\n")
    figures = read_figures(log, SUPPLY_FIGURES)
    assert figures["ip_on_ua"] == pytest.approx(13.98)
    assert figures["ip_off_ua"] == pytest.approx(0.021083)


def test_supply_figures_absent_refused(tmp_path):
    print("a supply log without the row's figures is refused")
    log = write(tmp_path / "run.log", "idd_ua = 1.6580090000e+01\n")
    with pytest.raises(RecordError, match="no number for ip_on_ua, ip_off_ua"):
        read_figures(log, SUPPLY_FIGURES)


def test_supply_figure_garbled_refused(tmp_path):
    print("a garbled ip_off_ua is refused")
    log = write(tmp_path / "run.log", "ip_on_ua = 1.398e+01\nip_off_ua = failed\n")
    with pytest.raises(RecordError, match="no number for ip_off_ua"):
        read_figures(log, SUPPLY_FIGURES)


def test_supply_figures_without_log_refused(tmp_path):
    print("a missing supply log is refused")
    with pytest.raises(RecordError, match="run.log is missing"):
        read_figures(tmp_path / "run.log", SUPPLY_FIGURES)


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


# pins

CORNERS = [{"name": "tt", "vdd": 1.2}, {"name": "ss_cold", "vdd": 1.08}]


def test_pin_table_lists_smooth_and_raw():
    print("SMOOTH and RAW follow EN in the pin table")
    lines = pin_section(PORTS, CORNERS, 0.6, 0.5e-6, (-74.6e-9, 234e-9, "a run"))
    pins = [line.split("|")[1].strip() for line in lines if line.startswith("| ") and "|---" not in line]
    assert pins[-3:] == ["EN", "SMOOTH", "RAW"]
    assert "| -74.6 to +234 nA |" in next(line for line in lines if line.startswith("| OUT1"))


def test_ports_without_smooth_and_raw_refused():
    print("a row netlist without SMOOTH and RAW is refused")
    ports = [port for port in PORTS if port not in ("SMOOTH", "RAW")]
    with pytest.raises(RecordError, match="update the table"):
        pin_section(ports, CORNERS, 0.6, 0.5e-6, (-74.6e-9, 234e-9, "a run"))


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
    assert view == "extracted diffusor array (Magic), other blocks schematic"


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

PIXEL = {"clip_na": 501.8, "pin_10u_v": 0.8942, "vsn_shift_mv": 1.763, "recovery_us": 13.14, "idd_row_ua": 5.85,
         "idd_one_ua": 8.587}
POINTS = ("region4_3u", "region4_10u", "region8_3u", "region8_10u", "flood_1u5", "flood_3u", "flood_10u")


def bright(scale):
    figures = {}
    for point in POINTS:
        figures.update({f"{point}_vsn_v": 0.1383 * scale, f"{point}_pin_v": 0.8563 * scale,
                        f"{point}_idd_ua": 16.76 * scale, f"{point}_out_na": 305.2 * scale})
    return figures


def test_overload_figure_missing_refused(tmp_path):
    print("an overload post.log without the recovery time is refused")
    log = ("clip_na = 1075\npin_10u_v = 0.93\nvsn_shift_mv = 5.4\nidd_row_ua = 5.8\nidd_one_ua = 12.4\n")
    run = make_run(tmp_path, logs={**LOGS, "overload/tt/post.log": log})
    sheet = Datasheet(corners=["tt"], row=run, array=run)
    with pytest.raises(RecordError, match=r"overload/tt/post\.log holds no number for recovery_us"):
        overload_section(sheet, plots=None)


def test_overload_run_missing_refused(tmp_path):
    print("a sign-off run without the overload bench is refused")
    sheet = Datasheet(corners=["tt"], row=make_run(tmp_path), array=None)
    with pytest.raises(RecordError, match="bench overload has no run at tt"):
        overload_section(sheet, plots=None)


def test_region_figures_from_overload(tmp_path):
    print("without bench regions the region and flood figures come from bench overload")
    run = make_run(tmp_path, logs={**LOGS, "overload/tt/post.log": post_log({**PIXEL, **bright(1.0)})})
    printed, bench = overload_figures(Datasheet(corners=["tt"], row=run, array=None))
    assert bench == "overload"
    assert printed["tt"]["region8_10u_out_na"] == pytest.approx(305.2)
    assert printed["tt"]["recovery_us"] == pytest.approx(13.14)


def test_region_figures_from_regions(tmp_path):
    print("with bench regions the region and flood figures come from it")
    logs = {**LOGS, "overload/tt/post.log": post_log({**PIXEL, **bright(1.0)}),
            "regions/tt/post.log": post_log(bright(2.0))}
    run = make_run(tmp_path, logs=logs)
    printed, bench = overload_figures(Datasheet(corners=["tt"], row=run, array=None))
    assert bench == "regions"
    assert printed["tt"]["region8_10u_out_na"] == pytest.approx(610.4)
    assert printed["tt"]["flood_10u_vsn_v"] == pytest.approx(0.2766)
    assert printed["tt"]["clip_na"] == pytest.approx(501.8)


def test_region_figure_missing_refused(tmp_path):
    print("a regions post.log without a flood figure is refused")
    figures = bright(2.0)
    del figures["flood_3u_pin_v"]
    logs = {**LOGS, "overload/tt/post.log": post_log(PIXEL), "regions/tt/post.log": post_log(figures)}
    run = make_run(tmp_path, logs=logs)
    with pytest.raises(RecordError, match=r"regions/tt/post\.log holds no number for flood_3u_pin_v"):
        overload_figures(Datasheet(corners=["tt"], row=run, array=None))


# output modes

MODES = {"smooth_lambda_narrow": 1.612, "smooth_lambda_wide": 4.121, "smooth_gain_1n_pct": 2.345,
         "smooth_gain_10n_pct": 0.41234, "smooth_gain_100n_pct": 0.9876, "raw_gain_1n_pct": 1.111,
         "raw_gain_10n_pct": 0.2222, "raw_gain_100n_pct": 0.3333, "smooth_dark_na": 0.5555,
         "raw_dark_na": 0.6666, "off_copy_pa": 0.04512, "both_high_pa": 0.01443}
PIN_CHANGE = {"smooth_on_us": 12.34, "smooth_off_us": 23.45, "raw_on_us": 3.456, "raw_off_us": 4.567,
              "wide_us": 45.67, "narrow_us": 56.78, "clamp_peak_na": 0.1234}


def deck(currents, extra=""):
    """A run.sp whose photodiodes IPD1 to IPD16 carry the given currents."""
    return ("* a deck as run\n" + "".join(f"IPD{n} VDD IPH{n} {value}\n" for n, value in enumerate(currents, 1))
            + extra)


PIN_CHANGE_DECK = deck(["0"] * 4 + ["2n"] * 4 + ["10n"] * 3 + ["300n"] + ["10n"] * 4)
SUPPLY_MODE = "RRANGE VDD RANGE 1k\nVSMOOTH SMOOTH_DRV 0 0\nVRAW RAW_DRV 0 0\n"


def pin_change_runs(figures_by_corner):
    """post.log and run.sp of bench pin_change at each corner."""
    logs = {}
    for corner, figures in figures_by_corner.items():
        logs[f"pin_change/{corner}/post.log"] = post_log(figures)
        logs[f"pin_change/{corner}/run.sp"] = PIN_CHANGE_DECK
    return logs


def mode_sheet(tmp_path, logs):
    run = make_run(tmp_path, logs={**LOGS, **logs})
    lambdas = {"narrow": {"tt": 1.49, "ss_cold": 1.46}, "wide": {"tt": 3.91, "ss_cold": 3.98}}
    found = [Result(name=f"lambda_{label}", unit="nodes", limit="", cells={}, values=values, status="met",
                    view="", run="") for label, values in lambdas.items()]
    return Datasheet(corners=["tt", "ss_cold"], row=run, array=None, results=found)


def row_of(lines, label):
    found = [line for line in lines if line.startswith(f"| {label} |")]
    assert len(found) == 1, f"no single line for {label}"
    return [cell.strip() for cell in found[0].strip("|").split("|")][1:]


def scaled(figures, scale):
    return {name: value * scale for name, value in figures.items()}


def test_mode_table_known_answer(tmp_path):
    print("mode figures by corner from bench modes")
    sheet = mode_sheet(tmp_path, {"modes/tt/post.log": post_log(MODES),
                                  "modes/ss_cold/post.log": post_log(scaled(MODES, 3.0))})
    lines = mode_section(sheet)
    assert "| Figure | tt | ss_cold |" in lines
    assert row_of(lines, "smoothed, largest gain error at 10 nA (%)") == ["0.412", "1.24"]
    assert row_of(lines, "raw, largest dark output (nA)") == ["0.667", "2.00"]
    assert row_of(lines, "current of the copy that is switched off (pA)") == ["0.0451", "0.135"]
    assert row_of(lines, "smoothed")[:3] == ["high", "low", "p Iv,n, sourced by the pin"]
    assert row_of(lines, "off")[:3] == ["high", "high", "neither copy, leakage only"]
    assert row_of(lines, "largest output with SMOOTH and RAW both high, every input at 10 nA (pA)") == ["0.0144",
                                                                                                       "0.0433"]
    assert any("bench modes, view extracted diffusor_array" in line for line in lines)


def test_mode_table_without_bench(tmp_path):
    print("a sign-off without bench modes says so")
    lines = mode_section(mode_sheet(tmp_path, {}))
    assert lines[-2] == ("The dark outputs and gain errors of the smoothed and raw modes are not in the surround_row "
                         "sign-off of 2026-12-25 05:44 UTC, which has no run of bench modes.")
    assert not any(line.startswith("| Figure") for line in lines)


def test_mode_figure_missing_refused(tmp_path):
    print("a modes post.log without raw_dark_na is refused")
    figures = dict(MODES)
    del figures["raw_dark_na"]
    sheet = mode_sheet(tmp_path, {"modes/tt/post.log": post_log(figures), "modes/ss_cold/post.log": post_log(MODES)})
    with pytest.raises(RecordError, match=r"modes/tt/post\.log holds no number for raw_dark_na"):
        mode_section(sheet)


def test_mode_bench_missing_post_log_refused(tmp_path):
    print("a run of bench modes without its post.log is refused")
    write_run(tmp_path, logs={**LOGS, "modes/tt/post.log": post_log(MODES)})
    write(tmp_path / "spec" / "modes" / "ss_cold" / "cells.spice", "* The cells\n.subckt bias_gen VDD VSS\n")
    with pytest.raises(RecordError, match=r"modes/ss_cold/post\.log is missing"):
        read_run(tmp_path)


def test_pin_changes_known_answer(tmp_path):
    print("pin-change settling by corner from bench pin_change")
    sheet = mode_sheet(tmp_path, pin_change_runs({"tt": PIN_CHANGE, "ss_cold": scaled(PIN_CHANGE, 2.0)}))
    lines = pin_change_section(sheet)
    assert row_of(lines, "SMOOTH rises (us)") == ["12.3", "24.7"]
    assert row_of(lines, "RAW falls (us)") == ["4.57", "9.13"]
    assert row_of(lines, "RANGE falls, wide to narrow (us)") == ["56.8", "114"]
    assert row_of(lines, "peak clamp current over the changes (nA)") == ["0.123", "0.247"]
    assert len(lines) == 4 + 2 + len(PIN_CHANGES) + 1
    assert lines[2].startswith("With the pin-change input (the edge, pixels 1 to 4 dark, pixel 12 at 300 nA)")
    assert lines[2].endswith("). A plain edge settles more slowly after a change to wide.")


def test_pin_changes_at_one_corner(tmp_path):
    print("a bench run at one corner gives that corner alone")
    lines = pin_change_section(mode_sheet(tmp_path, pin_change_runs({"ss_cold": PIN_CHANGE})))
    assert "| Figure | ss_cold |" in lines


def test_pin_changes_without_bench(tmp_path):
    print("a sign-off without bench pin_change says so")
    lines = pin_change_section(mode_sheet(tmp_path, {}))
    assert "which has no run of bench pin_change" in lines[-2]
    assert not any(line.startswith("|") for line in lines)


def test_pin_change_figure_missing_refused(tmp_path):
    print("a pin_change post.log without clamp_peak_na is refused")
    figures = dict(PIN_CHANGE)
    del figures["clamp_peak_na"]
    sheet = mode_sheet(tmp_path, pin_change_runs({"tt": figures}))
    with pytest.raises(RecordError, match=r"pin_change/tt/post\.log holds no number for clamp_peak_na"):
        pin_change_section(sheet)


def test_pin_change_other_input_refused(tmp_path):
    print("a pin_change deck with the plain edge is refused, since the paragraph names another input")
    logs = pin_change_runs({"ss_cold": PIN_CHANGE})
    logs["pin_change/ss_cold/run.sp"] = deck(["2n"] * 8 + ["10n"] * 8)
    with pytest.raises(RecordError, match=r"pin_change/ss_cold/run\.sp: the photocurrents are not the edge"):
        pin_change_section(mode_sheet(tmp_path, logs))


def test_supply_deck_accepted(tmp_path):
    print("the supply deck of the sign-off: 100 nA on every pixel, wide range, SMOOTH and RAW low")
    write(tmp_path / "run.sp", deck(["100n"] * 16, SUPPLY_MODE))
    check_supply_deck(tmp_path / "run.sp")


@pytest.mark.parametrize("currents, mode, refusal", [
    (["100n"] * 16, SUPPLY_MODE.replace("VSMOOTH SMOOTH_DRV 0 0", "VSMOOTH SMOOTH_DRV 0 1.2"), "SMOOTH or RAW"),
    (["100n"] * 16, SUPPLY_MODE.replace("VSMOOTH SMOOTH_DRV 0 0", "VSMOOTH SMOOTH_DRV 0 {vdd}"), "SMOOTH or RAW"),
    (["100n"] * 16, SUPPLY_MODE.replace("VRAW RAW_DRV 0 0", "VRAW RAW_DRV 0 1.2"), "SMOOTH or RAW"),
    (["100n"] * 16, SUPPLY_MODE.replace("RRANGE VDD RANGE", "RRANGE 0 RANGE"), "wide range"),
    (["100n"] * 15 + ["10n"], SUPPLY_MODE, "100 nA on every pixel"),
])
def test_supply_deck_refused(tmp_path, currents, mode, refusal):
    print(f"a supply deck that the Supply current section does not describe is refused ({refusal})")
    write(tmp_path / "run.sp", deck(currents, mode))
    with pytest.raises(RecordError, match=refusal):
        check_supply_deck(tmp_path / "run.sp")


def test_smoothed_impulse_known_answer(tmp_path):
    print("smoothed space constant beside the centre-surround one")
    sheet = mode_sheet(tmp_path, {"modes/tt/post.log": post_log(MODES),
                                  "modes/ss_cold/post.log": post_log(scaled(MODES, 1.5))})
    lines = smoothed_impulse_section(sheet)
    assert row_of(lines, "narrow, centre-surround (nodes)") == ["1.49", "1.46"]
    assert row_of(lines, "narrow, smoothed (nodes)") == ["1.61", "2.42"]
    assert row_of(lines, "wide, centre-surround (nodes)") == ["3.91", "3.98"]
    assert row_of(lines, "wide, smoothed (nodes)") == ["4.12", "6.18"]


def test_smoothed_impulse_without_bench(tmp_path):
    print("a sign-off without bench modes gives no smoothed space constant")
    lines = smoothed_impulse_section(mode_sheet(tmp_path, {}))
    assert "which has no run of bench modes" in lines[-2]
    assert not any(line.startswith("|") for line in lines)


def test_smoothed_impulse_figure_missing_refused(tmp_path):
    print("a modes post.log without smooth_lambda_wide is refused")
    figures = dict(MODES)
    del figures["smooth_lambda_wide"]
    sheet = mode_sheet(tmp_path, {"modes/tt/post.log": post_log(figures)})
    with pytest.raises(RecordError, match=r"modes/tt/post\.log holds no number for smooth_lambda_wide"):
        smoothed_impulse_section(sheet)


def test_table_rows_sharing_a_description_refused(tmp_path):
    print("a table with two rows of one description is refused")
    text = TABLE_HEAD + "\n".join(["| gate line | at most 1 | 0.5 | fF | tt | 0.5 | 0.5 | met |",
                                   "| gate line | at most 1 | 1.5 | fF | ss_cold | 1.5 | 1.5 | missed |"]) + "\n"
    with pytest.raises(RecordError, match="share the description"):
        read_table(write(tmp_path / "table.md", text))


@pytest.mark.parametrize("limit, verdict", [(18, "above the 18 uA"), (20, "within the 20 uA")])
def test_supply_section_smoothed_estimate(tmp_path, limit, verdict):
    print(f"the smoothed-mode estimate is the sign-off figure plus the summed photocurrent ({verdict})")
    log = "idd_ua = 1.7360000000e+01\nip_on_ua = 1.4800000000e+01\nip_off_ua = 1.8400000000e-02\n"
    run = make_run(tmp_path, logs={**LOGS, "supply/tt/run.log": log,
                                   "supply/tt/run.sp": deck(["100n"] * 16, SUPPLY_MODE),
                                   "supply/tt/post.log": "operating points of tt came from DC solutions\n"})
    found = [Result(name="supply_current", unit="uA", limit="at most 18", cells={"tt": "17.4"}, values={"tt": 17.36},
                    status="met", view="extracted", run="a run")]
    lines = supply_section(Datasheet(corners=["tt"], row=run, array=None, results=found), limit)
    assert "about 19.0 uA (an estimate: the first figure below plus the summed photocurrent), " + verdict in lines[2]
    assert "| EN high, VDD pin of the row | 14.8 uA | tt | extracted | a run |" in lines
