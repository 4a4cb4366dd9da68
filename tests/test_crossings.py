"""Crossings configuration, run records and report."""

import os
import tomllib

import pytest

from tacmir import crossings
from tacmir.crossings import (CrossingError, changed_paths, crossing_config, dump_toml, limit_text, load_sources,
                              merge, read_log, row_result, run_outcome, source_text, tasks_of, verdict_of)

CASES = os.path.join(os.path.dirname(__file__), "cases", "crossings")

MAX_ROW = {"name": "dnl", "figure": "adc.dnl_lsb", "max": 0.5, "unit": "LSB"}
MIN_ROW = {"name": "stability", "figure": "stability.phase_margin_deg", "min": 45, "unit": "deg"}
BAND_ROW = {"name": "band", "figure": "delay.x_low_v", "min": 0.45, "max": 1.35, "unit": "V"}


# Read the verdict of each row

@pytest.mark.parametrize("status, text, figure, verdict", [
    ("met on the schematic", "0.21 LSB (at most 0.5) at ss_hot", "0.21 LSB", "met"),
    ("met", "0 (at most 0) at fs", "0", "met"),
    ("missed on the schematic", "38.6 ns (at most 38) at ff_hot_low", "38.6 ns", "not met"),
    ("missed", "-3.5 deg (at least 45) at sf", "-3.5 deg", "not met"),
    ("measured on the schematic", "0.62 LSB (no limit) at ss_hot", "0.62 LSB", "measured"),
])
def test_verdict_known_answers(status, text, figure, verdict):
    assert verdict_of(status, text) == (figure, verdict)


@pytest.mark.parametrize("status, text", [
    ("not measured", "1 of 1 runs gave no value: at ss_hot, ngspice: Error"),
    ("met", "nan LSB (at most 0.5) at tt"),
    ("met", "inf (at most 0) at tt"),
    ("met", ""),
    ("passed", "0.1 LSB (at most 0.5) at tt"),
    ("", ""),
])
def test_verdict_fails_without_a_finite_figure_or_a_known_status(status, text):
    assert verdict_of(status, text) == (None, "failed")


def test_limit_text():
    assert limit_text(MAX_ROW) == "at most 0.5 LSB"
    assert limit_text(MIN_ROW) == "at least 45 deg"
    assert limit_text(BAND_ROW) == "at least 0.45 V, at most 1.35 V"
    assert limit_text({"name": "count", "max": 0}) == "at most 0"


# Read a run's files

def test_read_log_of_a_failed_run():
    verdicts, fault, schematics = read_log(os.path.join(CASES, "ss_hot.adc.log"), "adc")
    assert fault.startswith("ngspice: Error: could not find a valid modelname")
    assert verdicts["dnl"][0] == "not measured"
    assert verdicts["dnl"][1].startswith("1 of 1 runs gave no value")
    assert schematics == ["splitter", "reference", "bias"]


def test_read_log_of_a_run_with_figures():
    verdicts, fault, schematics = read_log(os.path.join(CASES, "ss_hot.trim.log"), "trim")
    assert fault == ""
    assert verdicts["threshold_error"] == ("missed on the schematic", "0.31 LSB (at most 0.25) at ss_hot")
    assert verdicts["dac_monotonic"][0] == "met on the schematic"


def test_outcome_with_an_unmet_row():
    outcome = run_outcome(CASES, "ss_hot", "trim")
    assert outcome.ok
    assert outcome.cpu_minutes == pytest.approx(3.25)
    assert outcome.wall_minutes == pytest.approx(3.3)
    assert outcome.source.startswith("commit 0000000")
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
    cycles = {"name": "cal_cycles", "figure": "adc.cal_cycles", "max": 48}
    assert row_result(cycles, outcome)[:3] == ("none", "at most 48", "failed")
    assert "could not find a valid modelname" in row_result(cycles, outcome)[3]


def test_row_without_a_value_fails_while_the_others_stand():
    outcome = run_outcome(CASES, "ff_hot_low", "delay")
    assert outcome.ok
    step = {"name": "full_scale_step", "figure": "delay.step_ns", "max": 35, "unit": "ns"}
    figure, _, verdict, note = row_result(step, outcome)
    assert (figure, verdict) == ("none", "failed")
    assert note.startswith("not measured: 1 of 1 runs gave no value")
    assert row_result({"name": "range_step", "figure": "delay.range_step_ns", "max": 38}, outcome)[2] == "not met"
    assert row_result({"name": "x_window", "figure": "delay.x_low_v", "min": 0.45}, outcome)[2] == "met"
    unprinted = {"name": "delay", "figure": "delay.delay_ns", "max": 15, "unit": "ns"}
    assert row_result(unprinted, outcome)[2:] == ("failed", "signoff sim printed no verdict for the row")


def test_outcome_of_a_run_that_never_ran():
    outcome = run_outcome(CASES, "fs", "delay")
    assert not outcome.ok
    assert outcome.reason.startswith("not run")
    assert row_result(MIN_ROW, outcome)[2] == "failed"


def test_outcome_without_a_source_fails(tmp_path):
    for suffix in (".json", ".log"):
        text = open(os.path.join(CASES, "ss_hot.trim" + suffix)).read()
        (tmp_path / ("ss_hot.trim" + suffix)).write_text(text.replace('"source"', '"origin"'))
    outcome = run_outcome(str(tmp_path), "ss_hot", "trim")
    assert not outcome.ok
    assert outcome.reason.startswith("not run, or its record is unreadable")


def test_outcome_without_figures_fails(tmp_path):
    for suffix in (".json", ".log"):
        (tmp_path / ("ss_hot.trim" + suffix)).write_text(open(os.path.join(CASES, "ss_hot.trim" + suffix)).read())
    outcome = run_outcome(str(tmp_path), "ss_hot", "trim")
    assert not outcome.ok
    assert outcome.reason == "no figure printed"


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
    assert ("generated by ``make crossings`` (tacmir/crossings.py) from commit 0000000 with uncommitted changes "
            "to tacmir/hysteresis.py, on 2026-01-01 00:00 UTC") in text
    section = text.split("ss_hot: ss, 1.62 V, 85 C")[1].split("ff_hot_low: ")[0]
    lines = {line.split()[0]: line for line in section.splitlines() if line and line[0].isalpha()}
    assert "0.31 LSB" in lines["threshold_error"] and "not met" in lines["threshold_error"]
    assert " met " in lines["dac_monotonic"]
    assert "failed" in lines["dnl"] and "could not find a valid modelname" in lines["dnl"]
    failed = " ".join(text.split("Failed runs\n-")[1].split("ss_hot: ")[0].split())
    assert "ss_hot adc ngspice: Error: could not find a valid modelname" in failed
    assert "fs delay not run" in failed
    assert "ss_hot trim" not in failed
    assert "ff_hot_low delay" not in failed
    missed = " ".join(text.split("Rows not met\n-")[1].split("Failed runs")[0].split())
    assert "ss_hot threshold_error 0.31 LSB at most 0.25 LSB not met" in missed
    assert "ff_hot_low full_scale_step none at most 35 ns failed" in missed
    assert "ss_hot dac_monotonic" not in missed
    runs = " ".join(text.split("Runs\n")[1].split())
    assert "ss_hot trim 1 3.3 3.2 extracted slice" in runs
    assert "fs delay - 0.0 0.0 not stated" in runs
    assert "no figure (not run, or its record is unreadable)" in text


def test_changed_paths():
    status = " M tacmir/hysteresis.py\n?? tests/cases/new.txt\nR  old.py -> tacmir/new.py\n M \"doc/a b.rst\"\n"
    assert changed_paths(status) == ["tacmir/hysteresis.py", "tests/cases/new.txt", "tacmir/new.py", "doc/a b.rst"]
    assert changed_paths("") == []


def test_source_names_only_files_that_the_runs_use():
    assert source_text("abc1234", [], "2026-01-01 00:00 UTC") == "commit abc1234, on 2026-01-01 00:00 UTC"
    text = source_text("abc1234", ["doc/crossings.rst", "tests/x.py", "tacmir/hysteresis.py", "ip/slice.spice"],
                       "2026-01-01 00:00 UTC")
    assert text == ("commit abc1234 with uncommitted changes to tacmir/hysteresis.py, ip/slice.spice, "
                    "on 2026-01-01 00:00 UTC")


def test_rst_table_fills_empty_cells():
    assert crossings.rst_table(["A", "Bb"], [["x", ""], ["yyy", "z"]]) == [
        "=== ==", "A   Bb", "=== ==", "x   -", "yyy z", "=== =="]


def swept(values, ok=True):
    outcome = crossings.Outcome("x", "hysteresis", code=0 if ok else 2,
                                figures={f"hysteresis_{k}_lsb": value for k, value in enumerate(values, start=1)})
    return outcome


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_hysteresis_summary_finds_the_largest_magnitude(order):
    outcomes = {"a": swept([0.0, 0.004, -0.02, 0, 0, 0, 0]), "b": swept([0.01, 0, 0, 0, 0, 0, 0.003])}
    text = crossings.hysteresis_summary(outcomes, list(order), 0.0039)
    assert text == "The largest figure is -0.0200 LSB, comparator 3 at a, or 5.1 bisection steps."


def test_hysteresis_summary_within_one_step_and_failed_runs():
    outcomes = {"a": swept([0.0039, 0, 0, 0, 0, 0, -0.0039]), "b": swept([0.5] * 7, ok=False)}
    assert "no hysteresis is resolved" in crossings.hysteresis_summary(outcomes, ["a", "b"], 0.0039)
    assert crossings.hysteresis_summary({"b": outcomes["b"]}, ["b"], 0.0039) == "No corner gave a hysteresis figure."
    assert crossings.hysteresis_table(outcomes, ["a", "b"])[3].split() == ["1", "+0.0039", "failed"]
