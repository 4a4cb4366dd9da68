"""Untrimmed threshold spread"""

import argparse
import dataclasses
import glob
import math
import os
import re
import sys

import numpy as np

from tacmir import linearity
from tacmir.fixture import COMPARATORS, TRIM_MID, environment, open_core, slice_form
from tacmir.search import SearchError
from tacmir.spice import SpiceError, progress, report
from tacmir.trim import STEPS, UNTRIMMED_WINDOW, thresholds

FIGURES = tuple(f"untrimmed_{k}_lsb" for k in COMPARATORS) + ("untrimmed_worst_lsb", "lsb_ua", "operating_points")
SIGMAS = 3.7
TARGET_LSB = 0.9


class UntrimmedError(RuntimeError):
    pass


def errors_lsb(found, lsb):
    """Each threshold's signed error from k LSB, in LSB, and the worst magnitude."""
    worst, _ = linearity.threshold_error(found, lsb)
    return {k: found[k - 1] / lsb - k for k in COMPARATORS}, worst


def bench():
    env = environment()
    core = open_core(env, "untrimmed.log")
    try:
        progress("bisecting the thresholds at mid code")
        found, lsb, _ = thresholds(core, {k: TRIM_MID for k in COMPARATORS}, UNTRIMMED_WINDOW)
    except (SpiceError, SearchError) as error:
        progress(f"untrimmed: {error}")
        return 1
    finally:
        core.session.close()
    errors, worst = errors_lsb(found, lsb)
    figures = {f"untrimmed_{k}_lsb": errors[k] for k in COMPARATORS}
    figures["untrimmed_worst_lsb"] = worst
    figures["lsb_ua"] = lsb * 1e6
    figures["operating_points"] = core.operating_points
    report(figures)
    return 0


# Tables from the runs

@dataclasses.dataclass
class Spread:
    samples: int
    mean: float
    sigma: float
    bound: float
    worst: float


def spread(values):
    """Mean, sample standard deviation, |mean| + 3.7 sigma and the value of largest magnitude."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise UntrimmedError(f"{len(values)} samples, at least 2 needed for a sigma")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    worst = float(values[np.argmax(np.abs(values))])
    return Spread(len(values), mean, sigma, abs(mean) + SIGMAS * sigma, worst)


@dataclasses.dataclass
class Corner:
    name: str
    expected: int
    figures: dict = dataclasses.field(default_factory=dict)
    failures: dict = dataclasses.field(default_factory=dict)
    forms: set = dataclasses.field(default_factory=set)

    @property
    def short(self):
        return len(self.figures) < self.expected


def last_line(path):
    try:
        with open(path, errors="replace") as stream:
            lines = [line.strip() for line in stream if line.strip()]
    except OSError:
        return ""
    return lines[-1] if lines else ""


def read_sample(folder):
    """A sample's figures and the form of its slice, from its run folder."""
    from tacmir.model_linearity import FIGURE_LINE, LinearityError, bench_figures

    log = os.path.join(folder, "command.log")
    try:
        figures = bench_figures(log, FIGURES)
    except LinearityError as error:
        ending = last_line(log)
        reason = str(error).replace(f"{log}: ", "command.log: ")
        if ending and not FIGURE_LINE.match(ending):
            reason += f"; the log ends with '{ending}'"
        raise UntrimmedError(reason) from None
    try:
        with open(os.path.join(folder, "cells.spice")) as stream:
            form = slice_form(stream.read())
    except OSError as error:
        raise UntrimmedError(f"{folder}: no cells' netlist ({error.strerror})") from None
    return figures, form


def sample_order(path):
    """Sample number of a run folder for sorting, with other names last."""
    match = re.search(r"_sample_(\d+)$", path)
    return (int(match.group(1)), path) if match else (math.inf, path)


def read_corner(folder, name, expected):
    """Every sample's figures at one corner from signoff sim's run folders, each missing or
    failed sample with its reason."""
    from tacmir.model_linearity import LinearityError, sample_number

    corner = Corner(name, expected)
    bench = os.path.join(folder, "spec", "untrimmed")
    seen = set()
    for path in sorted(glob.glob(os.path.join(bench, f"{name}_sample_*"))):
        try:
            number = sample_number(path)
            seen.add(number)
            if number > expected:
                raise UntrimmedError(f"beyond the {expected} samples expected, left from another run")
            figures, form = read_sample(path)
        except (LinearityError, UntrimmedError) as error:
            corner.failures[path] = str(error)
            continue
        corner.figures[number] = figures
        corner.forms.add(form)
    for number in sorted(set(range(1, expected + 1)) - seen):
        corner.failures[os.path.join(bench, f"{name}_sample_{number}")] = "signoff sim left no run folder"
    corner.failures = dict(sorted(corner.failures.items(), key=lambda item: sample_order(item[0])))
    progress(f"untrimmed: {name}, {len(corner.figures)} of {expected} samples, {len(corner.failures)} failed")
    return corner


def spread_row(corner, k):
    values = [figures[f"untrimmed_{k}_lsb"] for figures in corner.figures.values()]
    try:
        found = spread(values)
    except UntrimmedError:
        return [str(k), str(len(values)), "", "", "", "", "too few samples"]
    note = f"over the {TARGET_LSB:g} LSB target" if found.bound > TARGET_LSB else ""
    return [str(k), str(found.samples), f"{found.mean:+.3f}", f"{found.sigma:.3f}", f"{found.bound:.3f}",
            f"{found.worst:+.3f}", note]


def form_words(corners):
    forms = set().union(*(corner.forms for corner in corners))
    if not forms:
        return "a slice that no run folder shows, as no sample ran"
    if len(forms) > 1:
        return "the slice extracted in some runs and schematic in others"
    return f"the {forms.pop()} slice"


def document(corners, corner_settings, source, command, expected):
    from tacmir.crossings import corner_words, heading, rst_table

    from tacmir.model_linearity import paragraph

    lines = heading("Untrimmed thresholds", "=")
    lines += paragraph(f"""``{command}`` ran the untrimmed bench on {expected} mismatch samples at each corner
        below, from {source}, on the transistor circuit with {form_words(corners)} as the sign-off simulates
        it, every trim code at mid code {TRIM_MID} and each threshold bisected from operating points to
        {2 * UNTRIMMED_WINDOW / 2 ** STEPS:.4f} LSB. This file is generated by tacmir/untrimmed.py; do not edit it.""")
    lines += paragraph(f"""Each error is the IIN pin current at the threshold over the LSB, less k, with the LSB
        the IREF pin current over 8. Sigma is the sample standard deviation, the bound is the magnitude of
        the mean plus {SIGMAS:g} sigma, and worst is the sample of largest magnitude.""")
    for corner in corners:
        words = corner_words(corner_settings[corner.name]) if corner.name in corner_settings else None
        title = corner.name + (f": {words[0]}, {words[1]} V, {words[2]} C, passives {words[3]}" if words else "")
        lines += heading(title, "-")
        count = f"{len(corner.figures)} of the {corner.expected} samples expected ran to the end"
        lines += [count + (", fewer than expected." if corner.short else "."), ""]
        lines += rst_table(["k", "Samples", "Mean (LSB)", "Sigma (LSB)", "Bound (LSB)", "Worst (LSB)", "Note"],
                           [spread_row(corner, k) for k in COMPARATORS]) + [""]
        if corner.failures:
            count = len(corner.failures)
            lines += ["One sample failed:" if count == 1 else f"{count} samples failed:", ""]
            lines += [f"- {path}: {reason}" for path, reason in corner.failures.items()] + [""]
    return "\n".join(lines).rstrip("\n") + "\n"


def table(arguments):
    from tacmir.crossings import CrossingError, corner_table, stamp

    try:
        source = stamp()
        settings = corner_table()
    except CrossingError as error:
        progress(f"untrimmed: error: {error}")
        return 1
    corners = [read_corner(os.path.join(arguments.folder, name), name, arguments.expected)
               for name in arguments.corners.split(",")]
    with open(arguments.out, "w") as stream:
        stream.write(document(corners, settings, source, arguments.command, arguments.expected))
    progress(f"untrimmed: wrote {arguments.out}")
    short = [corner.name for corner in corners if corner.short or corner.failures]
    if short:
        progress("untrimmed: failed or missing samples at " + ", ".join(short))
        return 1
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        return bench()
    parser = argparse.ArgumentParser(prog="tacmir.untrimmed")
    commands = parser.add_subparsers(dest="command_name", required=True)
    writer = commands.add_parser("table", help="write the untrimmed threshold tables from the runs in a folder")
    writer.add_argument("--folder", required=True, help="a folder with signoff sim's output of each corner by name")
    writer.add_argument("--corners", required=True)
    writer.add_argument("--expected", type=int, required=True, help="samples that signoff sim was given")
    writer.add_argument("--out", required=True)
    writer.add_argument("--command", default="make untrimmed")
    return table(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
