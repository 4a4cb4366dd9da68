"""Bench run times."""

import os

import pytest

from tacmir.runtimes import bench_minutes, spec_folders


def make_run(folder, start, end):
    os.makedirs(folder)
    for name, stamp in (("run.log.cmd", start), ("run.log", end), ("cells.spice", start + 1)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (stamp, stamp))


def test_minutes_add_up_per_bench(tmp_path):
    # Give adc two runs of 120 s and 300 s, trim one of 60 s
    make_run(tmp_path / "adc" / "tt", 1000, 1120)
    make_run(tmp_path / "adc" / "tt_sample_1", 5000, 5300)
    make_run(tmp_path / "trim" / "tt_sample_1", 2000, 2060)
    totals = bench_minutes(str(tmp_path))
    assert totals["adc"] == (2, pytest.approx(7.0))
    assert totals["trim"] == (1, pytest.approx(1.0))


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no folder"):
        bench_minutes(str(tmp_path / "absent"))


def test_run_without_command_file_fails(tmp_path):
    folder = tmp_path / "adc" / "tt"
    os.makedirs(folder)
    open(folder / "run.log", "w").close()
    with pytest.raises(SystemExit, match="no command file"):
        bench_minutes(str(tmp_path))


def test_faults_are_counted_with_their_configuration(tmp_path):
    # Give the slice one run of its own and one in a fault's rerun
    make_run(tmp_path / "slice" / "spec" / "slice_delay" / "tt", 100, 160)
    make_run(tmp_path / "slice" / "faults" / "slip" / "run" / "spec" / "slice_delay" / "tt", 200, 320)
    folders = spec_folders(str(tmp_path), ["slice"])
    assert [label for label, _ in folders] == ["slice", "slice fault slip"]
    assert bench_minutes(folders[1][1])["slice_delay"] == (1, pytest.approx(2.0))


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(SystemExit, match="no folder"):
        spec_folders(str(tmp_path), ["tacmir"])
