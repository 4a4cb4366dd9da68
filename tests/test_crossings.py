"""Crossings configuration and figure-against-limit judgement."""

import math
import os
import tomllib

import pytest

from tacmir import crossings
from tacmir.crossings import (CrossingError, crossing_config, dump_toml, judge, limit_text, load_sources, merge,
                              read_log, read_values, row_result, run_outcome, tasks_of)

CASES = os.path.join(os.path.dirname(__file__), "cases", "crossings")

MAX_ROW = {"name": "dnl", "figure": "adc.dnl_lsb", "max": 0.5, "unit": "LSB"}
MIN_ROW = {"name": "stability", "figure": "stability.phase_margin_deg", "min": 45, "unit": "deg"}
BAND_ROW = {"name": "band", "figure": "delay.x_low_v", "min": 0.45, "max": 1.35, "unit": "V"}


# Judge each row

@pytest.mark.parametrize("row, values, worst, verdict", [
    (MAX_ROW, [0.21], 0.21, "met"),
    (MAX_ROW, [0.5], 0.5, "met"),
    (MAX_ROW, [0.62], 0.62, "not met"),
    (MIN_ROW, [70.0], 70.0, "met"),
    (MIN_ROW, [38.5], 38.5, "not met"),
    (BAND_ROW, [0.3], 0.3, "not met"),
    (BAND_ROW, [1.5], 1.5, "not met"),
    (BAND_ROW, [0.9], 0.9, "met"),
])
def test_judge_against_max_and_min(row, values, worst, verdict):
    assert judge(row, values) == (pytest.approx(worst), verdict)


@pytest.mark.parametrize("values", [[0.2, 0.7, 0.4], [0.4, 0.7, 0.2], [0.7, 0.2, 0.4]])
def test_judge_takes_the_largest_against_a_max(values):
    assert judge(MAX_ROW, values) == (0.7, "not met")


@pytest.mark.parametrize("values", [[52.0, 47.0, 61.0], [61.0, 47.0, 52.0], [47.0, 61.0, 52.0]])
def test_judge_takes_the_smallest_against_a_min(values):
    assert judge(MIN_ROW, values) == (47.0, "met")


@pytest.mark.parametrize("values", [[], [math.nan], [0.2, math.inf], ["n/a"], [True]])
def test_judge_fails_without_a_finite_figure(values):
    assert judge(MAX_ROW, values) == (None, "failed")


def test_judge_of_a_row_without_limit():
    assert judge({"name": "untrimmed", "figure": "trim.x", "stretch": True}, [0.6, 0.3]) == (0.6, "measured")


def test_limit_text():
    assert limit_text(MAX_ROW) == "at most 0.5 LSB"
    assert limit_text(MIN_ROW) == "at least 45 deg"
    assert limit_text(BAND_ROW) == "at least 0.45 V, at most 1.35 V"
    assert limit_text({"name": "count", "max": 0}) == "at most 0"


# Read a run's files

def test_read_values():
    values = read_values(os.path.join(CASES, "ss_hot.trim", "spec", "values.csv"))
    assert values == {"threshold_error": [0.31], "threshold_error_untrimmed": [0.62], "dac_monotonic": [0.04]}


def test_read_values_without_header():
    with pytest.raises(CrossingError, match="no header"):
        read_values(os.path.join(CASES, "garbled_values.csv"))


def test_text_value_fails_its_row():
    values = read_values(os.path.join(CASES, "text_values.csv"))
    assert values == {"threshold_error": ["n/a"]}
    assert judge(MAX_ROW, values["threshold_error"]) == (None, "failed")


def test_read_log_of_a_failed_run():
    reasons, fault = read_log(os.path.join(CASES, "ss_hot.adc.log"), "adc")
    assert fault.startswith("ngspice: Error: could not find a valid modelname")
    assert reasons["dnl"].startswith("1 of 1 runs gave no value")


def test_read_log_of_a_run_with_figures():
    reasons, fault = read_log(os.path.join(CASES, "ss_hot.trim.log"), "trim")
    assert fault == ""
    assert reasons["threshold_error"] == "0.31 LSB (at most 0.25) at ss_hot"


def test_outcome_with_an_unmet_row():
    outcome = run_outcome(CASES, "ss_hot", "trim")
    assert outcome.ok
    assert outcome.cpu_minutes == pytest.approx(3.25)
    assert outcome.figures["trim_code_1"] == 18
    row = {"name": "threshold_error", "figure": "trim.threshold_error_lsb", "max": 0.25, "unit": "LSB"}
    assert row_result(row, outcome) == ("0.31 LSB", "at most 0.25 LSB", "not met", "")
    monotonic = {"name": "dac_monotonic", "figure": "trim.dac_step_min_lsb", "min": 0, "unit": "LSB"}
    assert row_result(monotonic, outcome)[2] == "met"


def test_outcome_of_a_crashed_run_fails_every_row():
    outcome = run_outcome(CASES, "ss_hot", "adc")
    assert not outcome.ok
    assert "could not find a valid modelname" in outcome.reason
    figure, limit, verdict, note = row_result(MAX_ROW, outcome)
    assert (figure, limit, verdict) == ("none", "at most 0.5 LSB", "failed")
    assert "could not find a valid modelname" in note


def test_outcome_of_a_run_that_never_ran():
    outcome = run_outcome(CASES, "fs", "delay")
    assert not outcome.ok
    assert outcome.reason.startswith("not run")
    assert row_result(MIN_ROW, outcome)[2] == "failed"


def test_typical_only_row_is_noted():
    outcome = run_outcome(CASES, "ss_hot", "trim")
    row = {"name": "threshold_error", "figure": "trim.threshold_error_lsb", "max": 0.25, "corners": ["tt"]}
    assert row_result(row, outcome)[3] == "the row holds at typical only"


# Build the configuration

def test_configuration_has_the_crossings_and_free_rows():
    config = crossing_config(load_sources())
    names = [corner["name"] for corner in config["corner"]]
    assert {"tt", "ss_cold", "ff_hot"} <= set(names)
    assert [corner["name"] for corner in crossings.CROSSINGS] == names[-len(crossings.CROSSINGS):]
    assert "include" not in config
    assert config["spec"], "no rows"
    for row in config["spec"]:
        assert not {"corners", "samples", "reason"} & set(row)
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert benches["hysteresis"]["cell"] == benches["trim"]["cell"]
    assert {"adc", "trim", "delay", "stability", "settling"} <= set(benches)


def test_configuration_keeps_every_limit():
    sources = load_sources()
    config = crossing_config(sources)
    kept = {row["name"]: row for row in config["spec"]}
    for row in crossings.block_rows(sources):
        assert kept[row["name"]].get("max") == row.get("max")
        assert kept[row["name"]].get("min") == row.get("min")


def test_configuration_survives_toml():
    config = crossing_config(load_sources())
    assert tomllib.loads(dump_toml(config)) == config


def test_crossing_passives():
    passives = {corner["name"]: (corner.get("res"), corner.get("cap")) for corner in crossings.CROSSINGS}
    assert passives["ss_cold_passives_low"] == ("low", "low")
    assert passives["ss_hot"] == (None, None)


def test_merge_refuses_a_value_set_twice():
    with pytest.raises(CrossingError, match="kind is set twice"):
        merge({"kind": "models"}, {"kind": "analog"})
    assert merge({"spec": [1], "spice": {"a": 1}}, {"spec": [2], "spice": {"b": 2}}) == {
        "spec": [1, 2], "spice": {"a": 1, "b": 2}}


def test_missing_configuration_fails():
    with pytest.raises(CrossingError, match="nokit.toml"):
        load_sources("signoff/nokit.toml")


def test_tasks_in_bench_order():
    assert tasks_of(["a", "b"], ["adc", "trim"], ["tt.hysteresis"]) == [
        ("a", "adc"), ("b", "adc"), ("a", "trim"), ("b", "trim"), ("tt", "hysteresis")]
    with pytest.raises(CrossingError, match="not CORNER.BENCH"):
        tasks_of(["a"], ["adc"], ["tthysteresis"])


# Write the report

def test_corner_words():
    assert crossings.corner_words({"process": "ss", "vdd": 1.62, "temp": 0, "res": "low", "cap": "low"}) == [
        "ss", "1.62", "0", "low"]
    assert crossings.corner_words({"process": "sf", "vdd": 1.8, "temp": 27})[3] == "typical"
    assert crossings.corner_words({"process": "ss", "vdd": 1.62, "temp": 0, "res": "low", "cap": "high"})[3] == (
        "res low, cap high")


def test_report_lists_unmet_rows_and_failed_runs(tmp_path):
    path = tmp_path / "crossings.rst"
    assert crossings.write_report(CASES, str(path), "make crossings") == 1
    text = path.read_text()
    assert "commit 0000000 on 2026-01-01 00:00 UTC" in text
    assert "generated by ``make crossings``" in text
    section = text.split("ss_hot: ss, 1.62 V, 85 C")[1].split("ff_hot_low: ")[0]
    lines = {line.split()[0]: line for line in section.splitlines() if line and line[0].isalpha()}
    assert "0.31 LSB" in lines["threshold_error"] and "not met" in lines["threshold_error"]
    assert " met " in lines["dac_monotonic"]
    assert "failed" in lines["dnl"] and "could not find a valid modelname" in lines["dnl"]
    failed = " ".join(text.split("Failed runs")[1].split("ss_hot: ")[0].split())
    assert "ss_hot adc ngspice: Error: could not find a valid modelname" in failed
    assert "fs delay not run" in failed
    assert "ss_hot trim" not in failed


def test_rst_table_fills_empty_cells():
    assert crossings.rst_table(["A", "Bb"], [["x", ""], ["yyy", "z"]]) == [
        "=== ==", "A   Bb", "=== ==", "x   -", "yyy z", "=== =="]
