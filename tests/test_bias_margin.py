import struct
from pathlib import Path

import numpy as np
import pytest

from betapipe import bias_margin, model, plots

CASES = Path(__file__).resolve().parent / "cases"

STEPS = (10, 8, 7, 6, 5)


def write_run(root, corner, current, yield_pct=100.0, received=None, blamed=None, fault=None, drop=None):
    folder = root / corner / f"ibias_{current:g}" / "spec" / "model_mc" / f"{corner}_ibias_ua_{float(current)}"
    folder.mkdir(parents=True)
    if fault:
        (folder / "command.log").write_text(f"model_mc: {fault}\n")
        return folder
    blamed = blamed or {}
    failing = round(200 * (100 - yield_pct) / 100)
    lines = [f"note: parameters at corner {corner}", f"yield_pct = {yield_pct:g}", "worst_dnl_lsb = 0.4",
             f"failing_dies = {failing}"]
    for name in ("stage1", "stage2", "stage3", "stage4", "stage5", "stage6", "flash"):
        lines.append(f"blamed_{name} = {blamed.get(name, 0)}")
    lines.append(f"blamed_none = {max(failing - sum(blamed.values()), 0)}")
    for name in bias_margin.RECEIVED:
        lines.append(f"{name} = {received if received is not None else current * 0.9995:.6g}")
    lines = [line for line in lines if not (drop and line.startswith(drop))]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def sweep(root, cold_fails_at=None, hot_fails_at=None):
    for corner, fails_at in (("ss_cold", cold_fails_at), ("ss_hot", hot_fails_at)):
        for current in STEPS:
            failing = fails_at is not None and current <= fails_at
            write_run(root, corner, current, 80.0 if failing else 100.0,
                      blamed={"stage2": 30, "stage1": 10} if failing else None)
    return [bias_margin.read_run(folder) for folder in bias_margin.run_folders(root)]


# one run

def test_run_figures_and_the_stage_blamed_first(tmp_path):
    run = bias_margin.read_run(write_run(tmp_path, "ss_cold", 6, 90.0, blamed={"stage3": 12, "stage6": 15}))
    assert (run["corner"], run["ibias_ua"], run["yield_pct"], run["failing_dies"]) == ("ss_cold", 6.0, 90.0, 20)
    assert run["blamed_first"] == "stage6" and run["blamed_none"] == 0


def test_pin_current_off_by_two_percent_is_refused(tmp_path):
    with pytest.raises(bias_margin.MarginError, match="within 1 %"):
        bias_margin.read_run(write_run(tmp_path, "ss_cold", 5, received=5.1))
    with pytest.raises(bias_margin.MarginError, match="within 1 %"):
        bias_margin.read_run(write_run(tmp_path, "ss_hot", 5, received=10))


def test_missing_figure_is_refused(tmp_path):
    with pytest.raises(bias_margin.MarginError, match="blamed_flash"):
        bias_margin.read_run(write_run(tmp_path, "ss_cold", 7, drop="blamed_flash"))


def test_failed_run_keeps_its_fault_and_fails(tmp_path):
    run = bias_margin.read_run(write_run(tmp_path, "ss_cold", 3, fault="stage_loops loop bench: operating point"))
    assert "fault" in run and not bias_margin.meets(run)


def test_no_runs_is_an_error(tmp_path):
    with pytest.raises(bias_margin.MarginError):
        bias_margin.run_folders(tmp_path)


# the margin

@pytest.mark.parametrize("cold, hot, least, failing", [(6, 5, 7, 6), (5, 6, 7, 6), (None, 5, 6, 5),
                                                       (None, None, 5, None)])
def test_margin_is_the_least_step_that_meets_at_both_corners(tmp_path, cold, hot, least, failing):
    assert bias_margin.margin(sweep(tmp_path, cold, hot)) == (least, failing, None)


def test_a_step_that_recovers_below_a_failing_one_does_not_count(tmp_path):
    runs = sweep(tmp_path)
    for run in runs:
        if run["corner"] == "ss_hot" and run["ibias_ua"] == 8:
            run["yield_pct"] = 98.5
    assert bias_margin.margin(runs) == (10, 8, None)


def test_a_step_without_a_figure_fails(tmp_path):
    for corner in ("ss_cold", "ss_hot"):
        for current in (10, 8):
            write_run(tmp_path, corner, current)
    write_run(tmp_path, "ss_hot", 7, fault="the step deck: the bias pin received 10 uA")
    write_run(tmp_path, "ss_cold", 7)
    runs = [bias_margin.read_run(folder) for folder in bias_margin.run_folders(tmp_path)]
    assert bias_margin.margin(runs) == (8, 7, None)


def test_a_step_missing_at_one_corner_stops_the_margin(tmp_path):
    runs = [run for run in sweep(tmp_path) if not (run["corner"] == "ss_hot" and run["ibias_ua"] <= 6)]
    assert bias_margin.margin(runs) == (7, None, 6)


def test_a_failure_above_the_missing_step_still_counts(tmp_path):
    runs = [run for run in sweep(tmp_path, 7) if not (run["corner"] == "ss_hot" and run["ibias_ua"] <= 6)]
    assert bias_margin.margin(runs) == (8, 7, None)


def test_missing_top_step_and_failure_at_the_top_are_errors(tmp_path):
    runs = sweep(tmp_path)
    with pytest.raises(bias_margin.MarginError, match="highest step, 10 uA, has no run"):
        bias_margin.margin([run for run in runs if not (run["corner"] == "ss_hot" and run["ibias_ua"] == 10)])
    next(run for run in runs if run["corner"] == "ss_cold" and run["ibias_ua"] == 10)["yield_pct"] = 50
    with pytest.raises(bias_margin.MarginError, match="highest step"):
        bias_margin.margin(runs)


def test_table_lists_each_run_once(tmp_path):
    lines = bias_margin.table(sweep(tmp_path, 6, None))
    assert len(lines) == 2 + 2 * len(STEPS)
    assert "stage2 (30 of 40 dies)" in "\n".join(lines)


# the plot

def test_bias_plot_is_a_small_png(tmp_path):
    sweep(tmp_path / "runs", 6, 5)
    png = tmp_path / "bias.png"
    assert plots.main(["bias", str(tmp_path / "runs"), str(png), "make bias-margin"]) == 0
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    assert (width, height) == (630, 324) and len(data) < 150_000


def test_bias_plot_without_runs_fails(tmp_path):
    assert plots.main(["bias", str(tmp_path), str(tmp_path / "bias.png"), "make bias-margin"]) == 1


# the chain and the nominal die at a step

def test_code_errors_of_an_ideal_quantizer_stay_within_half_an_lsb():
    units = np.linspace(20.3, 231.7, 64)
    errors = bias_margin.code_errors(np.floor(units), units)
    assert np.max(np.abs(errors)) < 0.6


def test_code_errors_show_two_missing_codes():
    units = np.linspace(20.3, 231.7, 64)
    codes = np.floor(units) + 2 * (np.floor(units) >= 128)
    errors = bias_margin.code_errors(codes, units)
    assert np.max(np.abs(errors)) >= 1.0
    assert np.argmax(np.abs(errors)) in (31, 32, 33)


def test_code_errors_refuse_a_short_or_uneven_record():
    with pytest.raises(ValueError):
        bias_margin.code_errors([1, 2, 3], [1, 2, 3])
    with pytest.raises(ValueError):
        bias_margin.code_errors(np.arange(10), np.arange(11))


def test_nominal_die_of_the_typical_case_and_with_a_short_stage1_ratio(tmp_path):
    good = bias_margin.nominal_die(CASES / "model_typical.params", tmp_path)
    assert good["missing"] == [] and good["dnl_max"] < 0.3
    parameters = model.read_parameters(CASES / "model_typical.params")
    for side in ("p", "n"):
        parameters[f"s1_c2{side}"] = parameters[f"s1_c1{side}"] * (1 - 1 / 32)
    model.write_parameters(tmp_path / "short.params", parameters)
    bad = bias_margin.nominal_die(tmp_path / "short.params", tmp_path)
    assert bad["missing"] == [95, 160]
