"""Logic testbench and reset test."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tacmir import logic
from tacmir.logic import LogicError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def say(text):
    print(f"[logic] {text}", flush=True)


def case(name):
    return (CASES / name).read_text()


def patched_rtl(folder, patch):
    # Copy the design and apply a deliberate test bug to the copy
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    result = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(CASES / patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "rtl"


def test_counts_of_a_passing_run():
    text = case("logic_bench_pass.txt")
    assert logic.read_count(text, "checks") == 9957
    assert logic.read_count(text, "failures") == 0


def test_counts_of_a_failing_run():
    assert logic.read_count(case("logic_bench_fault.txt"), "failures") == 39


def test_unknown_count():
    text = case("logic_reset_unknowns.txt")
    assert logic.read_count(text, "unknown_outputs") == 2476
    assert logic.read_count(text, "sampled_bits") == 3080


@pytest.mark.parametrize(
    "name, message",
    [
        ("logic_bench_truncated.txt", "no 'failures = N' line"),
        ("logic_bench_fractional.txt", "garbled"),
        ("logic_bench_word.txt", "garbled"),
        ("logic_bench_repeated.txt", "2 lines give failures"),
    ],
)
def test_bad_output_fails(name, message):
    with pytest.raises(LogicError, match=message):
        logic.read_count(case(name), "failures")


def test_bench_on_the_design(tmp_path):
    say("running both benches on rtl/")
    result = subprocess.run([sys.executable, "-m", "tacmir.logic", "--folder", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def test_unreset_trim_gives_unknowns(tmp_path):
    say("running both benches with trim bits 3 to 0 left out of reset")
    rtl = patched_rtl(tmp_path / "copy", "logic_unreset_trim.patch")
    counts = logic.run(tmp_path / "build", root=ROOT, rtl=rtl)
    assert counts["unknown_outputs"] == 2476
    assert counts["failures"] > 0


def test_compile_failure_fails(tmp_path):
    rtl = patched_rtl(tmp_path / "copy", "logic_missing_endmodule.patch")
    with pytest.raises(LogicError, match="iverilog failed"):
        logic.run(tmp_path / "build", root=ROOT, rtl=rtl)


def test_missing_simulator_fails(tmp_path):
    # Leave only an empty folder on PATH
    environment = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "tacmir.logic", "--folder", str(tmp_path / "build")],
                            cwd=ROOT, capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "iverilog not found" in result.stderr


def test_hung_simulation_fails(tmp_path):
    image = tmp_path / "hang.vvp"
    logic.compile_bench("logic_hang", [CASES / "logic_hang.sv"], image, tmp_path / "hang.compile.log")
    with pytest.raises(LogicError, match="did not finish"):
        logic.simulate(image, tmp_path / "hang.log", timeout=1)
