"""Long model records outside CI"""

import argparse
import concurrent.futures
import glob
import math
import os
import re
import sys
import textwrap

import numpy as np

from tacmir import enob, linearity, model
from tacmir.crossings import CrossingError, stamp
from tacmir.records import RecordError, interpolate, read_wrdata, time_average
from tacmir.spice import progress

# Fine ramp from -0.5 to 8.5 LSB at 1/64 LSB a clock, starting one edge before cal_done
RAMP_ENDS = (-0.5, 8.5)
RAMP_STEPS_PER_LSB = 64
RAMP_START = 3320e-9

# Long sine: 13 cycles in 4096 samples, as slow as the bench's sine
LONG_RECORD = 4096
LONG_CYCLES = 13

BENCH_FIGURES = ("enob_bits", "threshold_mismatch_lsb", "threshold_error_lsb", "operating_points", "cpu_seconds")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class LinearityError(RuntimeError):
    pass


def ramp_samples():
    return int(round((RAMP_ENDS[1] - RAMP_ENDS[0]) * RAMP_STEPS_PER_LSB)) + 1


def ramp_column():
    low, high = (end * model.NOMINAL_LSB for end in RAMP_ENDS)
    end = RAMP_START + (ramp_samples() - 1) * model.CLOCK
    start = model.SINE_START
    return f"Iin 0 iin_s pwl(0 0 {start!r} 0 {start + 1e-9!r} {low!r} {RAMP_START!r} {low!r} {end!r} {high!r})"


def bench_figures(log_path, names=BENCH_FIGURES):
    """Figures that a bench printed for a sample, the model bench's unless named; each must be there once."""
    try:
        with open(log_path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise LinearityError(f"{log_path}: {error.strerror}") from None
    found = {}
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise LinearityError(f"{log_path}: {match.group(1)} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise LinearityError(f"{log_path}: {match.group(1)} = {match.group(2)!r} is not a finite number")
            found[match.group(1)] = value
    absent = [name for name in names if name not in found]
    if absent:
        raise LinearityError(f"{log_path}: no {', '.join(absent)}")
    return found


def supply_of(header_path):
    """The corner's supply from the run's header, .param vdd=..."""
    try:
        with open(header_path) as stream:
            text = stream.read()
    except OSError as error:
        raise LinearityError(f"{header_path}: {error.strerror}") from None
    match = re.search(r"^\.param vdd=([0-9.eE+-]+)\s*$", text, re.M)
    if match is None:
        raise LinearityError(f"{header_path}: no .param vdd")
    return float(match.group(1))


def ramp_figures(folder):
    """Thresholds, DNL and INL from the fine ramp's conversions against the column pin's current."""
    signals = model.read_logic(os.path.join(folder, "fine_ramp.vcd"))
    conversions = model.sampled_codes(signals, ramp_samples())
    analog = read_wrdata(os.path.join(folder, "fine_ramp.txt"), ["time", "iin_a", "iref_a"])
    inputs = interpolate(analog["time"], analog["iin_a"], conversions.times)
    lsb = time_average(analog["time"], analog["iref_a"], conversions.times[0], conversions.times[-1]) / 8
    levels, _ = linearity.thresholds(inputs, conversions.codes)
    return {
        "dnl_lsb": linearity.dnl(levels)[1],
        "inl_lsb": linearity.inl(levels)[1],
        "missing_codes": linearity.missing_codes(conversions.codes, levels),
        "code_errors": linearity.code_errors(inputs, conversions.codes, lsb),
        "ramp_threshold_error_lsb": linearity.threshold_error(levels, lsb)[0],
    }


def long_records(sample_folder):
    """The fine ramp and the long sine on one sample's model; returns its figures, or its error."""
    name = os.path.basename(sample_folder)
    start = model.cpu_seconds()
    try:
        with open(os.path.join(sample_folder, model.CARD_FILE)) as stream:
            card = stream.read()
        vdd = supply_of(os.path.join(sample_folder, "header.spice"))
        figures = bench_figures(os.path.join(sample_folder, "command.log"))
        folder = os.path.join(sample_folder, "long")
        os.makedirs(folder, exist_ok=True)

        # Run the fine ramp
        stop = model.record_stop(ramp_samples())
        model.run_deck(folder, "fine_ramp", model.logic_deck(card, vdd, "calibration and fine ramp", ramp_column(),
                                                             stop, "fine_ramp", analog=True))
        figures.update(ramp_figures(folder))

        # Run the long sine
        deck = model.logic_deck(card, vdd, "calibration and long sine", model.sine_column(LONG_RECORD, LONG_CYCLES),
                                model.record_stop(LONG_RECORD), "long_sine")
        model.run_deck(folder, "long_sine", deck)
        conversions = model.sampled_codes(model.read_logic(os.path.join(folder, "long_sine.vcd")), LONG_RECORD)
        figures["long_enob_bits"] = enob.enob(conversions.codes, LONG_CYCLES, full_scale_codes=linearity.CODE_COUNT)
        figures["long_cpu_seconds"] = model.cpu_seconds() - start
        progress(f"model_linearity: {name} done")
        return name, figures, None
    except (OSError, LinearityError, model.ModelError, RecordError, ValueError) as error:
        progress(f"model_linearity: {name} failed: {error}")
        return name, None, str(error)


def sample_number(folder):
    match = re.search(r"_sample_(\d+)$", folder)
    if match is None:
        raise LinearityError(f"{folder} is not a sample's run folder")
    return int(match.group(1))


COLUMNS = (
    ("enob_bits", "ENOB, 512 samples", "{:.3f}"),
    ("long_enob_bits", "ENOB, 4096 samples", "{:.3f}"),
    ("dnl_lsb", "DNL (LSB)", "{:.3f}"),
    ("inl_lsb", "INL (LSB)", "{:.3f}"),
    ("missing_codes", "Missing codes", "{:.0f}"),
    ("code_errors", "Code errors", "{:.0f}"),
    ("ramp_threshold_error_lsb", "Threshold error (LSB)", "{:.3f}"),
    ("threshold_mismatch_lsb", "Model against transistors (LSB)", "{:.3f}"),
    ("cpu_seconds", "Bench CPU (s)", "{:.0f}"),
    ("long_cpu_seconds", "Long records CPU (s)", "{:.0f}"),
)
WORST = {"enob_bits": min, "long_enob_bits": min}

# The specification's limits held against the model's figures, as (at least, at most)
LIMITS = {
    "enob_bits": (2.5, None),
    "long_enob_bits": (2.5, None),
    "dnl_lsb": (None, 0.5),
    "missing_codes": (None, 0),
    "code_errors": (None, 0),
    "ramp_threshold_error_lsb": (None, 0.25),
    "threshold_mismatch_lsb": (None, 0.1),
}


def past_limit(key, values):
    """Samples beyond the specification's limit for the figure, and the limit's text."""
    if key not in LIMITS:
        return "", ""
    low, high = LIMITS[key]
    count = sum(1 for value in values if (low is not None and value < low) or (high is not None and value > high))
    return str(count), f"at least {low:g}" if low is not None else f"at most {high:g}"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=96, break_on_hyphens=False).splitlines() + [""]


def report(results, failures, source, command, corner="tt"):
    samples = sorted(results, key=sample_number)
    summary = []
    for key, label, form in COLUMNS:
        values = [results[name][key] for name in samples]
        worst = WORST.get(key, max)(values)
        count, limit = past_limit(key, values)
        summary.append([label, form.format(worst), form.format(float(np.mean(values))), limit, count])
    rows = [[str(sample_number(name))] + [form.format(results[name][key]) for key, _, form in COLUMNS]
            for name in samples]
    hours = sum(results[name]["cpu_seconds"] + results[name]["long_cpu_seconds"] for name in samples) / 3600
    lines = ["Model linearity", "===============", ""]
    lines += paragraph(f"This file is generated by ``{command}`` (tacmir/model_linearity.py) from {source}. "
                       "Do not edit it.")
    lines += paragraph(f"""Each mismatch sample at {corner} runs the model bench, whose block simulations of the
        transistors give the Verilog-A model its parameters and whose sine of {model.CYCLES} cycles in
        {model.RECORD} samples gives the sign-off's ENOB. The same model then calibrates through the logic
        and converts two long records: a ramp from {RAMP_ENDS[0]} to {RAMP_ENDS[1]} LSB at
        1/{RAMP_STEPS_PER_LSB} LSB a clock, for DNL and INL by IEEE 1241 with the average inner code width,
        and a coherent sine of {LONG_CYCLES} cycles in {LONG_RECORD} samples over 0 to 8 uA.""")
    lines += paragraph("""Every figure below is from the model, except the model against the transistors,
        which compares the model's trimmed thresholds with those that the bench bisected on the
        transistors (extracted slice, schematic splitter, reference and bias). The CPU columns give
        each sample's bench run and its long records, each on one thread.""")
    lines += paragraph(f"""You can make this file again with ``make build`` and ``{command} JOBS=3``.
        This run took {hours:.1f} CPU hours.""")
    lines += ["Summary", "-------", ""]
    lines += paragraph(f"""{len(samples)} samples ran to the end and {len(failures)} failed. Worst is the
        lowest ENOB and the largest of every other figure. The last column counts the samples that miss
        the specification's limit for the figure, a limit that the sign-off holds on transistors for
        DNL, codes and threshold error, and on the model over ten samples for ENOB and agreement.""")
    lines += table(["Figure", "Worst", "Mean", "Limit", "Samples past it"], summary)
    lines += ["", "Samples", "-------", ""]
    lines += table(["Sample"] + [label for _, label, _ in COLUMNS], rows)
    if failures:
        lines += ["", "Failures", "--------", ""]
        lines += [f"- Sample {sample_number(name)}: {error}"
                  for name, error in sorted(failures.items(), key=lambda item: sample_number(item[0]))]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", required=True, help="signoff sim's output folder of the model runs")
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--command", default="make model-linearity")
    parser.add_argument("--expected", type=int, required=True, help="samples that signoff sim was given")
    parser.add_argument("--corner", default="tt", help="the corner that signoff sim was given")
    options = parser.parse_args(arguments)

    try:
        source = stamp()
        bench = os.path.join(options.folder, "spec", "model")
        folders = sorted(glob.glob(os.path.join(bench, "*_sample_*")), key=sample_number)
        if not folders:
            raise LinearityError(f"no sample folders under {bench}")
    except (CrossingError, LinearityError) as error:
        progress(f"model_linearity: error: {error}")
        return 1

    # Run the long records, one ngspice each at a time
    progress(f"model_linearity: {len(folders)} samples, {options.jobs} at a time")
    results, failures = {}, {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=options.jobs) as pool:
        for name, figures, error in pool.map(long_records, folders):
            if error is None:
                results[name] = figures
            else:
                failures[name] = error
    for number in range(1, options.expected + 1):
        if not any(sample_number(folder) == number for folder in folders):
            failures[f"{options.corner}_sample_{number}"] = "signoff sim left no run folder"
    if not results:
        progress("model_linearity: error: no sample ran to the end")
        return 1

    with open(options.out, "w") as stream:
        stream.write(report(results, failures, source, options.command, options.corner))
    progress(f"model_linearity: wrote {options.out}, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
