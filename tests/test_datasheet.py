"""Data behind the datasheet's curves."""

import os

import numpy as np
import pytest

from tacmir.datasheet import (DatasheetError, bench_runs, curves, dnl_per_code, ramp_thresholds, read_csv, run_label,
                              transfer_steps, trim_errors, worst_by_x)

CASES = os.path.join(os.path.dirname(__file__), "cases")
SPEC = os.path.join(CASES, "datasheet_run", "spec")


def test_run_labels():
    assert run_label("tt") == "tt"
    assert run_label("ss_cold_sample_1") == "ss_cold sample 1"
    assert run_label("ff_hot_sample_12") == "ff_hot sample 12"
    with pytest.raises(DatasheetError):
        run_label("tt-sample-1")


def test_ramp_thresholds_of_each_run():
    ramps = ramp_thresholds(bench_runs(SPEC, "adc", "post.log"))
    assert set(ramps) == {"tt", "ss_cold sample 1", "ff_hot sample 12"}
    levels, lsb = ramps["ss_cold sample 1"]
    assert list(levels) == [1.0, 2.3, 3.0, 4.0, 4.8, 6.0, 7.0]
    assert lsb == 1.0


def test_dnl_per_code_known_answer():
    # Code 1 is 0.3 LSB wide too far, code 2 0.3 short; codes 4 and 5 move the other way
    values = dnl_per_code([1.0, 2.3, 3.0, 4.0, 4.8, 6.0, 7.0])
    assert values == pytest.approx([0.3, -0.3, 0.0, -0.2, 0.2, 0.0])
    assert dnl_per_code(np.arange(1.0, 8.0)) == pytest.approx(np.zeros(6))


def test_transfer_steps():
    inputs, codes = transfer_steps(np.arange(1.0, 8.0))
    assert list(inputs) == [-0.5, 1, 2, 3, 4, 5, 6, 7, 8.5]
    assert list(codes) == [0, 1, 2, 3, 4, 5, 6, 7, 7]
    with pytest.raises(DatasheetError):
        transfer_steps([1, 2, 3, 5, 4, 6, 7])
    with pytest.raises(DatasheetError):
        transfer_steps([1, 2, 3])


def test_trim_errors_before_and_after():
    errors = trim_errors(bench_runs(SPEC, "trim", "command.log"))
    before, after = errors["tt sample 1"]
    assert after == pytest.approx([0.1, 0, 0, -0.1, 0, 0, 0.05])
    assert before == pytest.approx([0.8, 0, -0.5, 0, 0.6, 0, 0])
    before, after = errors["tt sample 2"]
    assert before[0] == pytest.approx(-0.8)


def test_a_missing_figure_fails(tmp_path):
    run = tmp_path / "spec" / "adc" / "tt"
    run.mkdir(parents=True)
    (run / "post.log").write_text("".join(f"ramp_threshold_{k}_ua = {k}\n" for k in range(1, 7)))
    with pytest.raises(DatasheetError, match="ramp_threshold_7_ua"):
        ramp_thresholds(bench_runs(str(tmp_path / "spec"), "adc", "post.log"))


def test_a_missing_log_or_bench_fails(tmp_path):
    (tmp_path / "spec" / "adc" / "tt").mkdir(parents=True)
    with pytest.raises(DatasheetError, match="no post.log"):
        bench_runs(str(tmp_path / "spec"), "adc", "post.log")
    with pytest.raises(DatasheetError, match="no run of trim"):
        bench_runs(str(tmp_path / "spec"), "trim", "command.log")


def test_curves_leave_failed_rows_out():
    rows = read_csv(os.path.join(CASES, "overdrive_table.csv"), ["corner", "overdrive_lsb", "worst_ns", "status"])
    found, failed = curves(rows, "overdrive_lsb", "worst_ns")
    assert failed == 1
    assert worst_by_x(found["tt"]) == [(0.1, 9.0), (0.5, 4.5)]
    assert worst_by_x(found["ss_cold"]) == [(0.5, 7.0)]


def test_worst_by_x_in_both_orders():
    assert worst_by_x([(1, 2.0), (1, 5.0), (2, 1.0)]) == [(1, 5.0), (2, 1.0)]
    assert worst_by_x([(2, 1.0), (1, 5.0), (1, 2.0)]) == [(1, 5.0), (2, 1.0)]


def test_a_csv_without_its_columns_fails():
    with pytest.raises(DatasheetError, match="no column delay_ns"):
        read_csv(os.path.join(CASES, "overdrive_table.csv"), ["corner", "delay_ns"])


def test_garbled_numbers_fail(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("corner,overdrive_lsb,worst_ns,status\ntt,0.5,abc,ok\n")
    with pytest.raises(DatasheetError, match="no number"):
        curves(read_csv(str(path), ["worst_ns"]), "overdrive_lsb", "worst_ns")
