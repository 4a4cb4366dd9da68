"""Whole-circuit bench figures."""

import os
import sys
from pathlib import Path

import numpy as np

from tacmir import linearity
from tacmir.records import (
    falling_edges,
    find_signal,
    interpolate,
    read_vcd,
    read_wrdata,
    rising_edges,
    time_average,
    value_at,
)

ANALOG_COLUMNS = ["time", "clk_v", "iin_a", "iref_a", "vdd_current_a", "vdd_v"]
COMPARATORS = 7
TRIM_BITS = 5
CODE_BITS = ["b0", "b1", "b2"]
TRIM_SIGNALS = [f"trim{index}" for index in range(COMPARATORS * TRIM_BITS)]
DIGITAL_SIGNALS = ["clk", "rst_n", "cal_done"] + CODE_BITS + TRIM_SIGNALS


class BenchError(Exception):
    """A bench record from which the figures cannot be taken."""


def progress(message):
    print(f"adc_post: {message}", file=sys.stderr, flush=True)


def load(folder):
    """Analog columns of adc.txt and the digital signals of adc.vcd, by short name."""
    folder = Path(folder)
    paths = [folder / "adc.txt", folder / "adc.vcd"]
    absent = [str(path) for path in paths if not path.is_file()]
    if absent:
        raise BenchError(f"missing bench output: {', '.join(absent)}")

    # Read the analog table
    analog = read_wrdata(paths[0], ANALOG_COLUMNS)
    progress(f"read {len(analog['time'])} rows from {paths[0]}")

    # Read the digital signals
    record = read_vcd(paths[1])
    signals = {}
    absent = []
    for name in DIGITAL_SIGNALS:
        try:
            signals[name] = find_signal(record, name)
        except KeyError as error:
            absent.append(error.args[0])
    if absent:
        raise BenchError(f"{paths[1]}: " + "; ".join(absent))
    progress(f"read {len(record)} signals from {paths[1]}")
    return analog, signals


def _first_after(times, start):
    later = times[times > start]
    return float(later[0]) if len(later) else None


def _word(signals, names, time):
    word = 0
    for position, name in enumerate(names):
        bit = value_at(signals[name], time)
        if bit not in (0, 1):
            raise BenchError(f"{name} is {'unknown' if bit is None else bit} at {time:.6e} s")
        word |= bit << position
    return word


def trim_codes(signals, time):
    """Trim code of each comparator k = 1..7, bits 5k-5 .. 5k-1 being d0..d4."""
    return [
        _word(signals, TRIM_SIGNALS[TRIM_BITS * (k - 1) : TRIM_BITS * k], time) for k in range(1, COMPARATORS + 1)
    ]


def analyse(analog, signals):
    """Figures in print order and the problems that keep others from being taken."""
    figures = {}
    problems = []
    time = analog["time"]
    data_end = float(time[-1])

    # Find the reset release and the first calibration
    rises = rising_edges(signals["rst_n"])
    if not len(rises):
        raise BenchError("rst_n never rises")
    release = float(rises[0])
    calibrated = _first_after(rising_edges(signals["cal_done"]), release)
    if calibrated is None:
        raise BenchError(f"cal_done never rises after rst_n rises at {release:.6e} s")

    # Count the calibration clocks
    edges = rising_edges(signals["clk"])
    running = edges[edges > release]
    if len(running) < 2:
        raise BenchError("fewer than two clk edges after rst_n rises")
    period = float(np.median(np.diff(running)))
    cal_edge = int(np.searchsorted(edges, calibrated, side="right")) - 1
    if cal_edge < 1 or edges[cal_edge] <= release:
        raise BenchError(f"no clk edge between rst_n rising and cal_done rising at {calibrated:.6e} s")
    cal_cycles = int(np.count_nonzero((edges > release) & (edges <= calibrated)))
    progress(f"reset released at {release:.6e} s, calibration done at {calibrated:.6e} s")

    # Bound the conversion phase
    reset = _first_after(falling_edges(signals["rst_n"]), release)
    if reset is not None and reset <= calibrated:
        raise BenchError(f"rst_n falls at {reset:.6e} s, before cal_done rises")
    phase_end = data_end if reset is None else min(reset, data_end)
    recalibrated = None if reset is None else _first_after(rising_edges(signals["cal_done"]), reset)

    # Collect the conversions
    sample_times = []
    codes = []
    for sample in range(cal_edge - 1, len(edges) - 1):
        # Read b half a period after the next edge, clear of its x and of the reset
        read_time = edges[sample + 1] + period / 2
        if read_time >= phase_end:
            break
        sample_times.append(edges[sample])
        codes.append(_word(signals, CODE_BITS, read_time))
    if len(codes) < 2:
        raise BenchError(f"{len(codes)} conversions between {calibrated:.6e} and {phase_end:.6e} s")
    inputs = interpolate(time, analog["iin_a"], sample_times)
    codes = np.array(codes)
    progress(f"{len(codes)} conversions sampled from {sample_times[0]:.6e} to {sample_times[-1]:.6e} s")

    # Measure the reference and the supply
    lsb = time_average(time, analog["iref_a"], calibrated, phase_end) / linearity.CODE_COUNT
    if not lsb > 0:
        raise BenchError(f"mean IREF current {lsb * linearity.CODE_COUNT:.6e} A is not positive")
    supply = -analog["vdd_current_a"] * analog["vdd_v"]
    power = time_average(time, supply, calibrated, phase_end)

    # Measure the ramp
    levels, counts = linearity.thresholds(inputs, codes, partial=True)
    complete = bool(np.all(np.isfinite(levels)))
    figures["code_errors"] = linearity.code_errors(inputs, codes, lsb)
    if complete:
        figures["dnl_lsb"] = linearity.dnl(levels)[1]
        figures["inl_lsb"] = linearity.inl(levels)[1]
    figures["missing_codes"] = linearity.missing_codes(codes, levels)
    figures["cal_cycles"] = cal_cycles
    figures["power_mw"] = power * 1e3
    figures["lsb_ua"] = lsb * 1e6
    if complete:
        figures["ramp_threshold_error_lsb"] = linearity.threshold_error(levels, lsb)[0]
    else:
        never = [int(k) + 1 for k in np.flatnonzero(~np.isfinite(levels))]
        problems.append(f"{len(codes)} conversions never cross thresholds {never}")
    for k in range(1, COMPARATORS + 1):
        if np.isfinite(levels[k - 1]):
            figures[f"ramp_threshold_{k}_ua"] = levels[k - 1] * 1e6
        figures[f"ramp_count_{k}"] = int(counts[k - 1])

    # Read the trims, half a period late since the last trim bit may settle after cal_done
    idle = trim_codes(signals, calibrated + period / 2)
    for k, code in enumerate(idle, start=1):
        figures[f"trim_code_{k}"] = code
    if recalibrated is None:
        problems.append("no second calibration: rst_n does not fall again, or cal_done does not rise after it")
    else:
        busy = trim_codes(signals, recalibrated + period / 2)
        figures["busy_trim_mismatches"] = sum(1 for a, b in zip(idle, busy) if a != b)
        progress(f"busy calibration done at {recalibrated:.6e} s, trims {busy}")

    figures["conversions"] = len(codes)
    figures["first_code"] = int(codes[0])
    return figures, problems


def format_figure(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return format(float(value), ".10g")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set")
        figures, problems = analyse(*load(folder))
    except (BenchError, ValueError) as error:
        progress(f"error: {error}")
        return 1

    # Print the figures, then the problems
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}", flush=True)
    for problem in problems:
        progress(f"error: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
