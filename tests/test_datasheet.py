"""Data behind the datasheet's curves."""

import os

import numpy as np
import pytest

from tacmir.datasheet import (TABLE_END, TABLE_START, DatasheetError, bench_runs, curves, dnl_per_code, goal_line,
                              ramp_thresholds, read_csv, read_values, replace_block, run_label, status_of, table_lines,
                              transfer_steps, trim_errors, worst_by_x, worst_of)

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


# Results table

ROWS = [
    {"name": "dnl", "about": "Worst DNL", "figure": "adc.dnl_lsb", "max": 0.5, "unit": "LSB"},
    {"name": "stability", "about": "Phase margin", "figure": "stability.phase_margin_deg", "min": 45, "unit": "deg"},
    {"name": "enob", "about": "ENOB", "figure": "model.enob_bits", "min": 2.5, "unit": "bits"},
    {"name": "noise", "about": "Noise", "figure": "noise.input_noise_na", "max": 30, "unit": "nA rms", "stretch": True},
    {"name": "slack_slow", "about": "Slack", "figure": "flow.slack_slow_ns", "min": 0, "unit": "ns"},
]


def test_worst_of_takes_the_deciding_figure_in_either_order():
    figures = [("a", 0.1, ""), ("b", 0.4, ""), ("c", 0.2, "")]
    assert worst_of({"max": 0.5}, figures)[0] == "b"
    assert worst_of({"max": 0.5}, figures[::-1])[0] == "b"
    assert worst_of({"min": 0}, figures)[0] == "a"
    assert worst_of({"min": 0}, figures[::-1])[0] == "a"
    assert worst_of({"min": 4, "max": 4}, figures)[0] == "b"


def test_status_against_the_limits():
    assert status_of({"max": 0.5}, 0.4) == "met"
    assert status_of({"max": 0.5}, 0.6) == "not met"
    assert status_of({"min": 45}, 44.9) == "not met"
    assert status_of({"min": 4, "max": 4}, 4) == "met"
    assert status_of({"max": 30, "stretch": True}, 31) == "stretch"


def test_table_of_known_values():
    values = read_values(os.path.join(CASES, "datasheet_values.csv"))
    lines = table_lines(ROWS, values)
    assert lines[2] == "| Worst DNL (dnl) | at most 0.5 LSB | 0.388 LSB | met | extracted | ff_hot sample 1, 3 runs |"
    assert lines[3] == "| Phase margin (stability) | at least 45 deg | 49.4 deg | met | extracted | tt, 3 runs |"
    assert lines[4] == "| ENOB (enob) | at least 2.5 bits | 2.81 bits | met | model | tt sample 1 |"
    assert lines[5].startswith("| Noise (noise) | at most 30 nA rms | 16.8 nA rms | stretch |")
    assert lines[6] == "| Slack (slack_slow) | at least 0 ns | none | not measured | routed logic | |"
    assert "| 1.01 mW | met |" in goal_line(values)
    assert "| none | not measured |" in goal_line({"power": values["power"]})


def test_garbled_values_fail():
    with pytest.raises(DatasheetError, match="no number"):
        read_values(os.path.join(CASES, "datasheet_values_garbled.csv"))


def test_the_block_is_replaced_between_its_markers():
    text = f"before\n{TABLE_START}\nold\n{TABLE_END}\nafter\n"
    assert replace_block(text, ["new"]) == f"before\n{TABLE_START}\nnew\n{TABLE_END}\nafter\n"
    with pytest.raises(DatasheetError, match="no block"):
        replace_block("before\nafter\n", ["new"])
