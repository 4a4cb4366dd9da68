"""Logic testbench and reset test in Icarus"""

import argparse
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

COMPARATORS = "tb/tacmir_comparators.sv"

# Top module, its file, and the counts that it must print
BENCHES = {
    "bench": ("tacmir_logic_tb", "tb/tacmir_logic_tb.sv", ("checks", "failures")),
    "reset": ("tacmir_reset_tb", "tb/tacmir_reset_tb.sv", ("sampled_bits", "unknown_outputs")),
}

TIMEOUT_S = 120
FIGURE_LINE = re.compile(r"^\s*\w+\s*=")


class LogicError(Exception):
    """A logic run that gives no trustworthy count."""


def progress(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def read_count(text, name):
    """The count on the one line 'name = N' of a simulation's output."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise LogicError(f"no '{name} = N' line in the simulation's output")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} lines give {name}, expected one")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise LogicError(f"garbled line: {lines[0]!r}")
    return int(match.group(1))


def find_tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} not found on PATH")
    return path


def compile_bench(top, sources, image, log_path):
    command = [find_tool("iverilog"), "-g2012", "-s", top, "-o", str(image)] + [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    log_path.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        tail = (result.stdout + result.stderr).strip().splitlines()[-10:]
        raise LogicError(f"iverilog failed on {top} (exit {result.returncode}): " + " | ".join(tail))


def simulate(image, log_path, timeout=TIMEOUT_S):
    """Run one image in vvp, relaying its progress, and return its whole output."""
    process = subprocess.Popen(
        [find_tool("vvp"), "-n", str(image)],
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )

    # Kill a run that hangs, since its counts would never come
    expired = threading.Event()

    def expire():
        expired.set()
        process.kill()

    timer = threading.Timer(timeout, expire)
    timer.start()
    lines = []
    try:
        with open(log_path, "w") as log:
            for line in process.stdout:
                log.write(line)
                lines.append(line)
                if not FIGURE_LINE.match(line):
                    print(line.rstrip(), file=sys.stderr, flush=True)
        process.wait()
    finally:
        timer.cancel()

    if expired.is_set():
        raise LogicError(f"{image.name} did not finish within {timeout} s")
    if process.returncode != 0:
        raise LogicError(f"vvp exited with {process.returncode} on {image.name}")
    return "".join(lines)


def run(folder, root=Path("."), rtl=None):
    """Compile and run both benches; returns every count that they print."""
    root = Path(root)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rtl = Path(rtl) if rtl is not None else root / "rtl"

    # Check the tools and sources before compiling
    for tool in ("iverilog", "vvp"):
        find_tool(tool)
    designs = sorted(rtl.glob("*.sv"))
    if not designs:
        raise LogicError(f"no SystemVerilog sources in {rtl}")

    counts = {}
    for name, (top, testbench, names) in BENCHES.items():
        sources = [root / COMPARATORS, root / testbench] + designs
        absent = [str(path) for path in sources if not path.is_file()]
        if absent:
            raise LogicError(f"missing source: {', '.join(absent)}")

        progress(f"compiling {top} with {len(designs)} design files")
        image = folder / f"{name}.vvp"
        image.unlink(missing_ok=True)
        compile_bench(top, sources, image, folder / f"{name}.compile.log")

        progress(f"running {top}")
        text = simulate(image, folder / f"{name}.log")
        for count in names:
            counts[count] = read_count(text, count)

    # Refuse a bench that checked nothing
    if counts["checks"] == 0:
        raise LogicError("the testbench made no checks")
    if counts["sampled_bits"] == 0:
        raise LogicError("the reset test sampled no output")
    progress(f"{counts['failures']} failed of {counts['checks']} checks")
    progress(f"{counts['unknown_outputs']} unknown of {counts['sampled_bits']} sampled output bits")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/logic", help="build folder")
    parser.add_argument("--rtl", default=None, help="folder of the design's sources (default rtl)")
    args = parser.parse_args(argv)

    try:
        counts = run(args.folder, Path("."), args.rtl)
    except LogicError as error:
        progress(f"error: {error}")
        return 1

    print(f"failures = {counts['failures']}")
    print(f"unknown_outputs = {counts['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
