"""Whole-circuit bench figures."""

import os
import sys
from pathlib import Path

import numpy as np

from tacmir import linearity, sequence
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
COMPARATOR_SIGNALS = [f"c{k}" for k in range(1, COMPARATORS + 1)]
DIGITAL_SIGNALS = ["clk", "rst_n", "cal_done"] + CODE_BITS + COMPARATOR_SIGNALS + TRIM_SIGNALS

# The level changes 1 ns after its clock edge; allow for the clock's own bridge delay
STEP_AFTER_EDGE = (0.0, 2e-9)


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


class Plan:
    """Levels in LSB of an independent-sample sequence, the first applied at first_step."""

    def __init__(self, first_step, levels, period=sequence.PERIOD):
        if not levels:
            raise BenchError("the sequence has no levels")
        self.first_step = first_step
        self.levels = list(levels)
        self.period = period

    def step_times(self):
        return [self.first_step + index * self.period for index in range(len(self.levels))]


PLANS = {name: Plan(start, sequence.levels()) for name, start in sequence.DECKS.items()}


def calibration(signals):
    """Reset release, the cal_done rise after it, the clock edges and the cycle count."""
    rises = rising_edges(signals["rst_n"])
    if not len(rises):
        raise BenchError("rst_n never rises")
    release = float(rises[0])
    calibrated = _first_after(rising_edges(signals["cal_done"]), release)
    if calibrated is None:
        raise BenchError(f"cal_done never rises after rst_n rises at {release:.6e} s")
    edges = rising_edges(signals["clk"])
    running = edges[edges > release]
    if len(running) < 2:
        raise BenchError("fewer than two clk edges after rst_n rises")
    period = float(np.median(np.diff(running)))
    cal_edge = int(np.searchsorted(edges, calibrated, side="right")) - 1
    if cal_edge < 1 or edges[cal_edge] <= release:
        raise BenchError(f"no clk edge between rst_n rising and cal_done rising at {calibrated:.6e} s")
    cycles = int(np.count_nonzero((edges > release) & (edges <= calibrated)))
    return release, calibrated, edges, period, cal_edge, cycles


def _comparators(signals, time):
    return _word(signals, COMPARATOR_SIGNALS, time)


def _change_times(signals, names, start, stop):
    """Times in (start, stop] at which any of the named signals takes a new value."""
    times = set()
    for name in names:
        last = object()
        for time, value in signals[name]:
            if value != last and start < time <= stop:
                times.add(time)
            last = value
    return sorted(times)


def sample_margin(signals, step, edge, level_code, period):
    """Time from the last change of C to the sampling edge where the logic sees the right
    thermometer code there; where it does not, minus the time after the edge until it
    does, and minus one period if it never does within that period."""
    wanted = (1 << level_code) - 1
    if _comparators(signals, edge) == wanted:
        return edge - max([step] + _change_times(signals, COMPARATOR_SIGNALS, step, edge))
    for time in _change_times(signals, COMPARATOR_SIGNALS, edge, edge + period):
        if _comparators(signals, time) == wanted:
            return edge - time
    return -period


def convert_sequence(signals, edges, period, plan, phase_end):
    """Code of every level read from B by the edge-numbered latency: C sampled on edge n
    shows on B from edge n + 1, so B is read half a period after that edge."""
    codes, expected, margins = [], [], []
    for step, level in zip(plan.step_times(), plan.levels):
        index = int(np.searchsorted(edges, step, side="right"))
        if index < 1 or index + 1 >= len(edges):
            raise BenchError(f"no clock edges around the level step at {step:.6e} s")
        late = step - edges[index - 1]
        if not STEP_AFTER_EDGE[0] < late < STEP_AFTER_EDGE[1]:
            raise BenchError(f"level step at {step:.6e} s lies {late * 1e9:.3f} ns after its clock edge, not about 1 ns")
        read_time = edges[index + 1] + period / 2
        if read_time >= phase_end:
            raise BenchError(f"the sequence runs past {phase_end:.6e} s: level {level} LSB is read at {read_time:.6e} s")
        codes.append(_word(signals, CODE_BITS, read_time))
        expected.append(sequence.code_of(level))
        margins.append(sample_margin(signals, step, edges[index], expected[-1], period))
    return codes, expected, margins


def sequence_figures(signals, edges, period, plan, phase_end):
    codes, expected, margins = convert_sequence(signals, edges, period, plan, phase_end)
    wrong = [index for index, (code, want) in enumerate(zip(codes, expected)) if code != want]
    for index in wrong:
        before = plan.levels[index - 1] if index else "start"
        progress(f"sample {index}: {before} to {plan.levels[index]} LSB gives code {codes[index]}, "
                 f"not {expected[index]}")
    worst = int(np.argmin(margins))
    progress(f"{len(codes)} sequence samples, {len(wrong)} wrong; smallest margin "
             f"{margins[worst] * 1e9:.3f} ns at sample {worst}")
    return {
        "sample_errors": len(wrong),
        "sample_margin_ns": margins[worst] * 1e9,
        "samples": len(codes),
    }


def analyse(analog, signals, plan, ramp=True):
    """Figures in print order and the problems that keep others from being taken. Without a
    ramp, the sequence follows the calibration directly."""
    figures = {}
    problems = []
    time = analog["time"]
    data_end = float(time[-1])

    # Find the reset release and the first calibration
    release, calibrated, edges, period, cal_edge, cal_cycles = calibration(signals)
    progress(f"reset released at {release:.6e} s, calibration done at {calibrated:.6e} s")
    if plan.first_step <= edges[cal_edge - 1]:
        raise BenchError(f"the sequence starts at {plan.first_step:.6e} s, before the first conversion")

    # Bound the conversion phase
    reset = _first_after(falling_edges(signals["rst_n"]), release)
    if reset is not None and reset <= calibrated:
        raise BenchError(f"rst_n falls at {reset:.6e} s, before cal_done rises")
    phase_end = data_end if reset is None else min(reset, data_end)
    if not ramp:
        figures["cal_cycles"] = cal_cycles
        figures.update(sequence_figures(signals, edges, period, plan, phase_end))
        return figures, problems
    ramp_end = plan.first_step

    # Collect the ramp's conversions
    sample_times = []
    codes = []
    for sample in range(cal_edge - 1, len(edges) - 1):
        # Read b half a period after the next edge, clear of its x
        read_time = edges[sample + 1] + period / 2
        if edges[sample] >= ramp_end or read_time >= phase_end:
            break
        sample_times.append(edges[sample])
        codes.append(_word(signals, CODE_BITS, read_time))
    if len(codes) < 2:
        raise BenchError(f"{len(codes)} conversions between {calibrated:.6e} and {ramp_end:.6e} s")
    inputs = interpolate(time, analog["iin_a"], sample_times)
    codes = np.array(codes)
    progress(f"{len(codes)} conversions sampled from {sample_times[0]:.6e} to {sample_times[-1]:.6e} s")

    # Measure the reference and the supply over the ramp
    lsb = time_average(time, analog["iref_a"], calibrated, ramp_end) / linearity.CODE_COUNT
    if not lsb > 0:
        raise BenchError(f"mean IREF current {lsb * linearity.CODE_COUNT:.6e} A is not positive")
    supply = -analog["vdd_current_a"] * analog["vdd_v"]
    power = time_average(time, supply, calibrated, ramp_end)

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

    # Convert the independent samples
    try:
        figures.update(sequence_figures(signals, edges, period, plan, phase_end))
    except BenchError as error:
        problems.append(str(error))

    # Read the trims, half a period late since the last trim bit may settle after cal_done
    idle = trim_codes(signals, calibrated + period / 2)
    for k, code in enumerate(idle, start=1):
        figures[f"trim_code_{k}"] = code
    recalibrated = None if reset is None else _first_after(rising_edges(signals["cal_done"]), reset)
    if recalibrated is None:
        problems.append("no second calibration: rst_n does not fall again, or cal_done does not rise after it")
    else:
        busy = trim_codes(signals, recalibrated + period / 2)
        figures["busy_trim_mismatches"] = sum(1 for a, b in zip(idle, busy) if a != b)
        progress(f"busy calibration done at {recalibrated:.6e} s, trims {busy}")

        # Read the first code of the busy column, which reaches B with cal_done
        raising = int(np.searchsorted(edges, recalibrated, side="right")) - 1
        read_time = edges[max(raising, 0)] + period / 2
        if raising < 0 or read_time >= data_end:
            problems.append(f"the record ends before B can be read after cal_done rises at {recalibrated:.6e} s")
        else:
            figures["busy_first_code"] = _word(signals, CODE_BITS, read_time)

    figures["conversions"] = len(codes)
    figures["first_code"] = int(codes[0])
    return figures, problems


def format_figure(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return format(float(value), ".10g")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if len(arguments) != 1 or arguments[0] not in PLANS:
            raise BenchError(f"name the deck, one of {', '.join(PLANS)}")
        deck = arguments[0]
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set")
        figures, problems = analyse(*load(folder), PLANS[deck], ramp=deck == "adc")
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
