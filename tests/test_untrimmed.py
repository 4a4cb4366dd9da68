"""Untrimmed threshold spread: the parts that need no simulation."""

import math
from pathlib import Path

import pytest

from tacmir import untrimmed
from tacmir.crossings import crossing_config, load_sources
from tacmir.spice import progress
from tacmir.untrimmed import UntrimmedError, read_corner, read_sample, spread

CASES = Path(__file__).parent / "cases" / "untrimmed"
SAMPLES = CASES / "tt" / "spec" / "untrimmed"


# Measure one sample

def test_signed_errors_from_thresholds():
    lsb = 1.01e-6
    offsets = [0.25, -0.5, 0.0, 0.75, -0.125, 0.5, -0.25]
    found = [(k + offset) * lsb for k, offset in zip(range(1, 8), offsets)]
    errors, worst = untrimmed.errors_lsb(found, lsb)
    assert [errors[k] for k in range(1, 8)] == pytest.approx(offsets)
    assert worst == pytest.approx(0.75)


def test_bench_runs_outside_ci_with_the_trim_cells():
    config = crossing_config(load_sources())
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert benches["untrimmed"]["command"] == "python3 -m tacmir.untrimmed"
    assert benches["untrimmed"]["cell"] == benches["trim"]["cell"]
    assert "untrimmed" not in {bench["name"] for bench in load_sources()["bench"]}


def test_bisection_resolves_a_fiftieth_of_an_lsb():
    assert 2 * untrimmed.UNTRIMMED_WINDOW / 2 ** untrimmed.STEPS <= 0.02


# Statistics

def test_spread_of_a_known_set():
    progress("untrimmed: statistics of a known set")
    found = spread([0.1, 0.3, -0.2, 0.6])
    assert found.samples == 4
    assert found.mean == pytest.approx(0.2)
    assert found.sigma == pytest.approx(math.sqrt(0.34 / 3))
    assert found.bound == pytest.approx(0.2 + 3.7 * math.sqrt(0.34 / 3))


def test_spread_bound_takes_the_magnitude_of_a_negative_mean():
    found = spread([-0.5, -0.3])
    assert found.mean == pytest.approx(-0.4)
    assert found.sigma == pytest.approx(math.sqrt(0.02))
    assert found.bound == pytest.approx(0.4 + 3.7 * math.sqrt(0.02))


@pytest.mark.parametrize("values, worst", [
    ([0.3, -0.5], -0.5),
    ([-0.5, 0.3], -0.5),
    ([0.5, -0.3], 0.5),
    ([-0.3, 0.5], 0.5),
    ([0.1, -0.2, 0.7, 0.4], 0.7),
])
def test_worst_is_the_sample_of_largest_magnitude(values, worst):
    assert spread(values).worst == worst


def test_spread_needs_two_samples():
    with pytest.raises(UntrimmedError, match="at least 2"):
        spread([0.3])


# Read the run folders

def test_sample_read_from_its_run_folder():
    figures, form = read_sample(SAMPLES / "tt_sample_1")
    assert figures["untrimmed_4_lsb"] == -0.6
    assert figures["operating_points"] == 63
    assert form == "extracted"


@pytest.mark.parametrize("folder, message", [
    (SAMPLES / "tt_sample_3", "untrimmed_3_lsb = '0.2\\?' is not a finite number"),
    (CASES / "missing_figure", "no untrimmed_5_lsb"),
    (SAMPLES / "tt_sample_4", "the log ends with 'untrimmed: comparator still low"),
    (CASES / "absent", "No such file"),
])
def test_bad_sample_fails(folder, message):
    with pytest.raises(UntrimmedError, match=message):
        read_sample(folder)


def test_corner_counts_failed_and_missing_samples():
    progress("untrimmed: reading the hand-made run folders")
    corner = read_corner(CASES / "tt", "tt", 6)
    assert sorted(corner.figures) == [1, 2, 6]
    assert corner.short
    reasons = {Path(path).name: reason for path, reason in corner.failures.items()}
    assert sorted(reasons) == ["tt_sample_3", "tt_sample_4", "tt_sample_5"]
    assert reasons["tt_sample_5"] == "signoff sim left no run folder"
    assert "not a finite number" in reasons["tt_sample_3"]


def test_sample_beyond_the_expected_count_fails():
    corner = read_corner(CASES / "tt", "tt", 2)
    assert sorted(corner.figures) == [1, 2]
    assert {Path(path).name for path in corner.failures} == {"tt_sample_3", "tt_sample_4", "tt_sample_6"}


# Write the document

def test_table_lists_failures_and_exits_non_zero(tmp_path):
    progress("untrimmed: writing the table from the hand-made run folders")
    out = tmp_path / "untrimmed.rst"
    code = untrimmed.main(["table", "--folder", str(CASES), "--corners", "tt,ss_cold", "--expected", "6",
                           "--out", str(out), "--command", "make untrimmed"])
    assert code == 1
    text = out.read_text()
    assert "``make untrimmed`` ran the untrimmed bench on 6 mismatch samples" in " ".join(text.split())
    assert "with the extracted slice" in " ".join(text.split())
    assert "3 of the 6 samples expected ran to the end, fewer than expected." in text
    assert "0 of the 6 samples expected ran to the end, fewer than expected." in text
    assert "3 samples failed:" in text
    assert "6 samples failed:" in text
    assert "tt_sample_5: signoff sim left no run folder" in text
    tt = text.split("\ntt: ")[1].split("\nss_cold: ")[0]
    rows = {line.split()[0]: line.split(maxsplit=6) for line in tt.splitlines() if line[:1].isdigit()}
    assert rows["1"][1:6] == ["3", "+0.200", "0.100", "0.570", "+0.300"]
    assert rows["2"][1:6] == ["3", "-0.400", "0.100", "0.770", "-0.500"]
    assert rows["4"][1:] == ["3", "-0.400", "0.200", "1.140", "-0.600", "over the 0.9 LSB target"]
    assert rows["1"][6] == "-"


def test_table_of_complete_corners_passes(tmp_path):
    out = tmp_path / "untrimmed.rst"
    corner = read_corner(CASES / "tt", "tt", 2)
    corner.failures.clear()
    assert not corner.short
    text = untrimmed.document([corner], {}, "commit abc1234, on 2026-12-24 12:00 UTC", "make untrimmed", 2)
    assert "failed" not in text
    assert "2 of the 2 samples expected ran to the end." in text
