"""Whole-circuit bench post-processing."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tacmir import adc_post

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")

# The adc_run case is typed by make_adc_cases.py, whose opening comment tells its story.
# The ramp's thresholds are 0.75 to 7.25 uA by 1 uA with a 1.5 uA step between T4 and T5,
# so Q = 6.5 / 6 uA; power is averaged over the ramp alone, from cal_done at 330.3 ns to the
# sequence's first step at 1011 ns, which holds one 0.2 mA bump of 100 ns.
PLAN = adc_post.Plan(1011e-9, [0.5, 7.5, 2.5, 8.5, 1.5, -0.5, 6.5, 3.5])
RUN_FIGURES = {
    "code_errors": 0,
    "dnl_lsb": 1.5 / (6.5 / 6) - 1,
    "inl_lsb": 3 - 3 / (6.5 / 6),
    "missing_codes": 0,
    "cal_cycles": 6,
    "power_mw": 1.8 * (0.5 + 20 / 680.7),
    "lsb_ua": 1.0,
    "ramp_threshold_error_lsb": 0.25,
    "ramp_threshold_1_ua": 0.75,
    "ramp_count_1": 3,
    "ramp_threshold_2_ua": 1.75,
    "ramp_count_2": 5,
    "ramp_threshold_3_ua": 2.75,
    "ramp_count_3": 7,
    "ramp_threshold_4_ua": 3.75,
    "ramp_count_4": 9,
    "ramp_threshold_5_ua": 5.25,
    "ramp_count_5": 12,
    "ramp_threshold_6_ua": 6.25,
    "ramp_count_6": 14,
    "ramp_threshold_7_ua": 7.25,
    "ramp_count_7": 16,
    "sample_errors": 2,
    "sample_margin_ns": -2.5,
    "samples": 8,
    "trim_code_1": 17,
    "trim_code_2": 3,
    "trim_code_3": 30,
    "trim_code_4": 0,
    "trim_code_5": 31,
    "trim_code_6": 12,
    "trim_code_7": 21,
    "busy_trim_mismatches": 2,
    "busy_first_code": 4,
    "conversions": 19,
    "first_code": 0,
}


@pytest.fixture(autouse=True)
def short_plan(monkeypatch):
    # Run the decks' names on the short plan of the recorded case
    monkeypatch.setitem(adc_post.PLANS, "adc", PLAN)
    monkeypatch.setitem(adc_post.PLANS, "adc300", PLAN)


def bench(tmp_path, analog="adc_run/adc.txt", digital="adc_run/adc.vcd"):
    folder = tmp_path / "signoff"
    folder.mkdir()
    if analog:
        shutil.copy(CASES / analog, folder / "adc.txt")
    if digital:
        shutil.copy(CASES / digital, folder / "adc.vcd")
    return folder


def run(folder, monkeypatch, capsys, deck="adc"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = adc_post.main([deck])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed output line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    assert "=" not in captured.err
    return status, figures, captured.err


def check_figures(figures, expected):
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-9, abs=1e-12), name


def test_whole_run_figures(tmp_path, monkeypatch, capsys):
    # Catch a one-edge misalignment: b read one edge late moves every threshold
    # by -0.5 uA, one edge early adds the calibration code 2 at -0.5 uA
    status, figures, _ = run(bench(tmp_path), monkeypatch, capsys)
    assert status == 0
    check_figures(figures, RUN_FIGURES)


def test_calibration_cycles_count_the_raising_edge(tmp_path, monkeypatch, capsys):
    # Count edges 3 to 8 of clk: edge 8 raises cal_done and edge 2 precedes the reset release
    _, figures, _ = run(bench(tmp_path), monkeypatch, capsys)
    assert figures["cal_cycles"] == 6


def test_sequence_alone(tmp_path, monkeypatch, capsys):
    # Take the same record as a deck without a ramp
    status, figures, errors = run(bench(tmp_path), monkeypatch, capsys, deck="adc300")
    assert status == 0
    check_figures(figures, {"cal_cycles": 6, "sample_errors": 2, "sample_margin_ns": -2.5, "samples": 8})
    assert "sample 4: 8.5 to 1.5 LSB gives code 2, not 1" in errors
    assert "sample 6: -0.5 to 6.5 LSB gives code 5, not 6" in errors


def test_sequence_read_one_edge_off_is_caught(tmp_path, monkeypatch, capsys):
    # Shift the plan by one clock: the levels then meet the codes of their neighbours
    monkeypatch.setitem(adc_post.PLANS, "adc300", adc_post.Plan(1051e-9, PLAN.levels[:7]))
    _, figures, _ = run(bench(tmp_path), monkeypatch, capsys, deck="adc300")
    assert figures["sample_errors"] == 7


def test_step_away_from_its_edge_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(adc_post.PLANS, "adc300", adc_post.Plan(1031e-9, PLAN.levels))
    status, figures, errors = run(bench(tmp_path), monkeypatch, capsys, deck="adc300")
    assert status == 1
    assert figures == {}
    assert "lies 21.000 ns after its clock edge" in errors


def test_sequence_before_the_first_conversion_fails(tmp_path, monkeypatch, capsys):
    # Edge 7 at 290 ns takes the first conversion, so a step at 251 ns is too early
    monkeypatch.setitem(adc_post.PLANS, "adc300", adc_post.Plan(251e-9, PLAN.levels))
    status, figures, errors = run(bench(tmp_path), monkeypatch, capsys, deck="adc300")
    assert status == 1
    assert figures == {}
    assert "before the first conversion" in errors


def test_entry_point_needs_a_deck_whose_plan_fits(tmp_path):
    # The decks' own sequences start long after this short record ends
    environment = dict(os.environ, SIGNOFF_DIR=str(bench(tmp_path)))
    for arguments, message in (([], "name the deck"), (["nokit"], "name the deck"),
                               (["adc300"], "no clock edges around the level step at 3.921000e-06 s")):
        result = subprocess.run([sys.executable, "-m", "tacmir.adc_post"] + arguments, cwd=ROOT,
                                env=environment, capture_output=True, text=True)
        assert result.returncode == 1
        assert result.stdout == ""
        assert message in result.stderr


def test_entry_point_prints_only_figures(tmp_path, monkeypatch, capsys):
    status, figures, errors = run(bench(tmp_path), monkeypatch, capsys)
    assert status == 0
    assert len(figures) == len(RUN_FIGURES)
    assert "conversions sampled" in errors


def test_short_run_prints_what_it_can(tmp_path, monkeypatch, capsys):
    # End both records at 1200 ns, inside the sequence: the ramp is whole, the sequence and
    # the second calibration are not
    folder = bench(tmp_path, "adc_short.txt", "adc_short.vcd")
    status, figures, errors = run(folder, monkeypatch, capsys)
    assert status == 1
    expected = {name: value for name, value in RUN_FIGURES.items()
                if not name.startswith(("sample", "busy"))}
    check_figures(figures, expected)
    assert "no clock edges around the level step at 1.131000e-06 s" in errors
    assert "no second calibration" in errors


@pytest.mark.parametrize("analog, digital", [("adc_run/adc.txt", None), (None, "adc_run/adc.vcd")])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, analog, digital):
    status, figures, errors = run(bench(tmp_path, analog, digital), monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "missing bench output" in errors
    assert ("adc.vcd" if analog else "adc.txt") in errors


@pytest.mark.parametrize("digital, name", [("adc_no_b1.vcd", "b1"), ("adc_no_c6.vcd", "c6")])
def test_missing_signal_fails(tmp_path, monkeypatch, capsys, digital, name):
    status, figures, errors = run(bench(tmp_path, digital=digital), monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert f"signal '{name}' not in the record" in errors


def test_cal_done_that_never_rises_fails(tmp_path, monkeypatch, capsys):
    status, figures, errors = run(bench(tmp_path, digital="adc_no_cal_done.vcd"), monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "cal_done never rises" in errors


def test_garbled_table_fails(tmp_path, monkeypatch, capsys):
    status, figures, errors = run(bench(tmp_path, analog="wrdata_good.txt"), monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "adc.txt:1: 3 columns in the header, expected 6" in errors


def test_unset_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert adc_post.main(["adc"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# Margins on hand-made comparator records: edge at 50 ns, level stepped at 11 ns
def comparators(changes):
    signals = {f"c{k}": [(0.0, 1 if k <= 2 else 0)] for k in range(1, 8)}
    for time, k, value in changes:
        signals[f"c{k}"].append((time * 1e-9, value))
    return {name: sorted(values) for name, values in signals.items()}


@pytest.mark.parametrize("first, second, margin", [(20, 30, 20), (30, 20, 20), (12, 49, 1)])
def test_margin_takes_the_last_change_before_the_edge(first, second, margin):
    signals = comparators([(first, 3, 1), (second, 4, 1)])
    assert adc_post.sample_margin(signals, 11e-9, 50e-9, 4, 40e-9) == pytest.approx(margin * 1e-9, abs=1e-15)


def test_margin_ignores_a_repeated_value_and_counts_a_glitch():
    repeated = comparators([(20, 3, 1), (35, 3, 1)])
    assert adc_post.sample_margin(repeated, 11e-9, 50e-9, 3, 40e-9) == pytest.approx(30e-9, abs=1e-15)
    glitch = comparators([(20, 3, 1), (35, 5, 1), (38, 5, 0)])
    assert adc_post.sample_margin(glitch, 11e-9, 50e-9, 3, 40e-9) == pytest.approx(12e-9, abs=1e-15)


def test_margin_without_a_change_is_the_whole_window():
    assert adc_post.sample_margin(comparators([]), 11e-9, 50e-9, 2, 40e-9) == pytest.approx(39e-9, abs=1e-15)


@pytest.mark.parametrize("late, code, margin", [(52, 3, -2), (53.5, 3, -3.5), (52, 1, -40)])
def test_margin_of_a_late_or_wrong_code_is_negative(late, code, margin):
    # Code 1 never appears, so the margin is minus one period
    signals = comparators([(late, 3, 1)])
    assert adc_post.sample_margin(signals, 11e-9, 50e-9, code, 40e-9) == pytest.approx(margin * 1e-9, abs=1e-15)


def test_margin_of_an_unknown_comparator_fails():
    signals = comparators([(20, 3, None)])
    with pytest.raises(adc_post.BenchError, match="c3 is unknown"):
        adc_post.sample_margin(signals, 11e-9, 50e-9, 3, 40e-9)
