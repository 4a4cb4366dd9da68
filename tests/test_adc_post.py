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

# The adc_run case: clk rises at 10 + 40 n ns and rst_n at 95 ns; cal_done
# rises 0.3 ns after edge n = 8, the sixth after reset. The sample taken on
# edge n shows on b from edge n + 1; b shows 2 during calibration up to edge 8.
# IIN is 0 through edge 8, ramps from -0.5 uA at edge 9 to 8.5 uA at edge 45
# by 0.25 uA a clock, holds, and steps to 4 uA before edge 50; rst_n falls at
# 2140 ns, so the last code read is that of edge 51. The step's falling code is
# one code error, because a code below the previous one always counts. The coded thresholds are
# 1.125, 2.375, 3.625, 4.375, 5.125, 6.125 and 7.125 uA; IREF is 8 uA through
# the conversions; VDD is 1.8 V and draws 0.5 mA, 0.7 mA from 1010 to 1410 ns
# with 10 ns ramps, over rows crowded 5 ns apart there.
RUN_FIGURES = {
    "code_errors": 1,
    "dnl_lsb": 0.25,
    "inl_lsb": 0.5,
    "missing_codes": 0,
    "cal_cycles": 6,
    "power_mw": 1.8 * (0.5 + 82 / 1809.7),
    "lsb_ua": 1.0,
    "ramp_threshold_error_lsb": 0.625,
    "ramp_threshold_1_ua": 1.125,
    "ramp_count_1": 9,
    "ramp_threshold_2_ua": 2.375,
    "ramp_count_2": 14,
    "ramp_threshold_3_ua": 3.625,
    "ramp_count_3": 19,
    "ramp_threshold_4_ua": 4.375,
    "ramp_count_4": 24,
    "ramp_threshold_5_ua": 5.125,
    "ramp_count_5": 27,
    "ramp_threshold_6_ua": 6.125,
    "ramp_count_6": 31,
    "ramp_threshold_7_ua": 7.125,
    "ramp_count_7": 35,
    "trim_code_1": 17,
    "trim_code_2": 3,
    "trim_code_3": 30,
    "trim_code_4": 0,
    "trim_code_5": 31,
    "trim_code_6": 12,
    "trim_code_7": 21,
    "busy_trim_mismatches": 2,
    "conversions": 45,
    "first_code": 0,
}


def bench(tmp_path, analog="adc_run/adc.txt", digital="adc_run/adc.vcd"):
    folder = tmp_path / "signoff"
    folder.mkdir()
    if analog:
        shutil.copy(CASES / analog, folder / "adc.txt")
    if digital:
        shutil.copy(CASES / digital, folder / "adc.vcd")
    return folder


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = adc_post.main()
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
    # by -0.25 uA, one edge early adds the calibration code 2 at 0 uA
    status, figures, _ = run(bench(tmp_path), monkeypatch, capsys)
    assert status == 0
    check_figures(figures, RUN_FIGURES)


def test_calibration_cycles_count_the_raising_edge(tmp_path, monkeypatch, capsys):
    # Count edges 3 to 8 of clk: edge 8 raises cal_done and edge 2 precedes the reset release
    _, figures, _ = run(bench(tmp_path), monkeypatch, capsys)
    assert figures["cal_cycles"] == 6


def test_entry_point_prints_only_figures(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(bench(tmp_path)))
    result = subprocess.run(
        [sys.executable, "-m", "tacmir.adc_post"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == len(RUN_FIGURES)
    assert all(FIGURE.match(line) for line in lines)
    assert "conversions sampled" in result.stderr
    assert "=" not in result.stderr


def test_short_run_prints_what_it_can(tmp_path, monkeypatch, capsys):
    # End both records at 1200 ns: 22 conversions up to 4.25 uA, codes 4 to 7 unseen, no second calibration
    folder = bench(tmp_path, "adc_short.txt", "adc_short.vcd")
    status, figures, errors = run(folder, monkeypatch, capsys)
    assert status == 1
    expected = {
        "code_errors": 0,
        "missing_codes": 4,
        "cal_cycles": 6,
        "power_mw": 1.8 * (0.5 + 39 / 869.7),
        "lsb_ua": 1.0,
        "ramp_threshold_1_ua": 1.125,
        "ramp_count_1": 9,
        "ramp_threshold_2_ua": 2.375,
        "ramp_count_2": 14,
        "ramp_threshold_3_ua": 3.625,
        "ramp_count_3": 19,
        "ramp_count_4": 22,
        "ramp_count_5": 22,
        "ramp_count_6": 22,
        "ramp_count_7": 22,
    }
    expected.update({f"trim_code_{k}": RUN_FIGURES[f"trim_code_{k}"] for k in range(1, 8)})
    expected.update({"conversions": 22, "first_code": 0})
    check_figures(figures, expected)
    assert "22 conversions never cross thresholds [4, 5, 6, 7]" in errors
    assert "no second calibration" in errors


@pytest.mark.parametrize("analog, digital", [("adc_run/adc.txt", None), (None, "adc_run/adc.vcd")])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, analog, digital):
    status, figures, errors = run(bench(tmp_path, analog, digital), monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "missing bench output" in errors
    assert ("adc.vcd" if analog else "adc.txt") in errors


def test_missing_signal_fails(tmp_path, monkeypatch, capsys):
    status, figures, errors = run(bench(tmp_path, digital="adc_no_b1.vcd"), monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "signal 'b1' not in the record" in errors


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
    assert adc_post.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
