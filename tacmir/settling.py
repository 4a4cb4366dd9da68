"""Full-scale settling against column capacitance"""

import argparse
import csv
import math
import os
import sys

from tacmir.delay import MeasureError, crossing, level_at
from tacmir.fixture import COMPARATORS, environment, open_core
from tacmir.spice import progress, report
from tacmir.trim import NOMINAL_LSB, calibrate

CAPACITANCES_FF = (100, 200, 300, 500, 700, 1000)
LOW = -0.5
HIGH = 8.5
RISE_AT = 20e-9
HOLD = 250e-9
EDGE = 1e-9
STEP = 0.1e-9
STEP_FIGURE = "delay.step_ns"


def final_crossing(time, values, level, start, end, rising):
    """Time after start at which values last cross level in the direction of their final
    state, which they must hold at end."""
    final = level_at(time, values, end)
    if (final > level) != rising:
        raise MeasureError(f"not {'high' if rising else 'low'} at {end * 1e9:.1f} ns")
    last = crossing(time, values, level, start, rising, end)
    while True:
        try:
            last = crossing(time, values, level, last + 1e-15, rising, end)
        except MeasureError:
            return last - start


def extra_crossings(time, values, level, start, end):
    """Crossings of level within [start, end] beyond the first, in either direction."""
    sides = [value > level for moment, value in zip(time, values) if start <= moment <= end]
    count = sum(1 for before, after in zip(sides, sides[1:]) if before != after)
    if count < 1:
        raise MeasureError(f"no crossing of {level:.4g} between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return count - 1


def ringing(record, vdd, rise_start, fall_start, end):
    """Extra crossings of half the supply, summed over the comparators, after each step."""
    rise = sum(extra_crossings(record["time"], record[f"v(c{k})"], vdd / 2, rise_start, fall_start)
               for k in COMPARATORS)
    fall = sum(extra_crossings(record["time"], record[f"v(c{k})"], vdd / 2, fall_start, end)
               for k in COMPARATORS)
    return rise, fall


def step_times(record, vdd, rise_start, fall_start, end):
    """Worst comparator time to its final state after the step up and after the step down."""
    rise = max(final_crossing(record["time"], record[f"v(c{k})"], vdd / 2, rise_start, fall_start, True)
               for k in COMPARATORS)
    fall = max(final_crossing(record["time"], record[f"v(c{k})"], vdd / 2, fall_start, end, False)
               for k in COMPARATORS)
    return rise, fall


def full_scale(core, vdd, capacitance):
    """Column from LOW to HIGH and back through the standard source with this column capacitance."""
    fall_at = RISE_AT + HOLD
    stop = fall_at + HOLD
    core.session.command(f"alter cin = {capacitance!r}")
    core.set_tap(0)
    core.set_input(True)
    core.set_iin(LOW * NOMINAL_LSB)
    swing = (HIGH - LOW) * NOMINAL_LSB
    core.step_input([(0.0, 0.0), (RISE_AT, 0.0), (RISE_AT + EDGE, swing),
                     (fall_at, swing), (fall_at + EDGE, 0.0), (1.0, 0.0)])
    record = core.transient(STEP, stop, [f"v(c{k})" for k in COMPARATORS])
    core.step_input([(0.0, 0.0), (1.0, 0.0)])
    core.set_iin(0.0)
    edges = (RISE_AT + EDGE / 2, fall_at + EDGE / 2, stop)
    return step_times(record, vdd, *edges) + ringing(record, vdd, *edges)


def bench():
    env = environment()
    vdd = env["vdd"]
    core = open_core(env, "settling.log")
    figures = {}

    progress("searching the trim codes with the tap")
    calibrate(core)

    for femtofarads in CAPACITANCES_FF:
        progress(f"stepping the column over the full scale with {femtofarads} fF")
        rise, fall, rise_extra, fall_extra = full_scale(core, vdd, femtofarads * 1e-15)
        figures[f"rise_{femtofarads}ff_ns"] = rise * 1e9
        figures[f"fall_{femtofarads}ff_ns"] = fall * 1e9
        figures[f"step_{femtofarads}ff_ns"] = max(rise, fall) * 1e9
        figures[f"rise_{femtofarads}ff_extra"] = rise_extra
        figures[f"fall_{femtofarads}ff_extra"] = fall_extra
        progress(f"{femtofarads} fF: up {rise * 1e9:.2f} ns, down {fall * 1e9:.2f} ns, "
                 f"{rise_extra} and {fall_extra} extra crossings")
    report(figures)
    core.session.close()
    return 0


def edge_times(figures, femtofarads):
    """Step up and step down at one capacitance with their extra crossings, or None where
    any of them is missing or not finite."""
    if isinstance(figures, str):
        return None
    names = [f"{edge}_{femtofarads}ff_{what}" for what in ("ns", "extra") for edge in ("rise", "fall")]
    values = [figures.get(name) for name in names]
    if any(value is None or not math.isfinite(value) for value in values):
        return None
    return values


def table_cells(figures):
    """Step up and step down at each capacitance, starred where an output rang, or failed
    where there are none."""
    cells = {}
    for femtofarads in CAPACITANCES_FF:
        values = edge_times(figures, femtofarads)
        if values is None:
            cells[femtofarads] = "failed"
            continue
        rise, fall, rise_extra, fall_extra = values
        cells[femtofarads] = f"{rise:.1f}{'*' * (rise_extra > 0)} / {fall:.1f}{'*' * (fall_extra > 0)}"
    return cells


def write_table(figures_by_corner, corners, made, command, path, step_row=None):
    from tacmir.crossings import corner_words, limit_text, rst_table

    lines = [
        "Full-scale settling",
        "===================",
        "",
        f"This file is generated by ``{command}`` (tacmir/settling.py) from {made}. Do not edit it.",
        "",
        "The column steps from -0.5 to 8.5 uA and back through the standard source (10 MOhm in",
        "parallel with the column capacitance, 1 ns edges). Each time runs from the middle of the",
        "input edge to the moment every comparator holds its final state, and is given as step up /",
        "step down in ns. Devices are nominal, the slice is the extracted layout, and the splitter,",
        "reference and bias are schematics. The trim codes come from the static calibration search",
        "at the same corner. The same figures, one line for each corner and column, are in",
        f"{os.path.basename(csv_path(path))} beside this file for plotting.",
        "",
        "An asterisk marks a step after which some comparator output crossed half the supply",
        "more than once before it held its final state. That time is set by ringing of the",
        "splitter's gate line, not by its first approach, and the CSV file gives the number of",
        "extra crossings.",
        "",
    ]
    if step_row:
        lines += [f"The row {step_row['name']} ({limit_text(step_row)}) holds the step with the standard 100 fF",
                  "column in the delay bench, which times the first crossing of half the supply. This",
                  "sweep waits for the last crossing instead, so its 100 fF figure can be longer where a",
                  "comparator output rings. Nothing here is judged.", ""]
    lines += rst_table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Passives"],
                       [[name, *corner_words(corners[name])] for name in figures_by_corner])
    lines.append("")
    cells = {name: table_cells(figures) for name, figures in figures_by_corner.items()}
    lines += rst_table(["Column (fF)"] + list(figures_by_corner),
                       [[str(femtofarads)] + [cells[name][femtofarads] for name in figures_by_corner]
                        for femtofarads in CAPACITANCES_FF])
    failed = {name: figures for name, figures in figures_by_corner.items() if isinstance(figures, str)}
    if failed:
        lines += ["", "These runs failed:", ""]
        lines += [f"- {name}: {reason}" for name, reason in failed.items()]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    write_csv(figures_by_corner, corners, csv_path(path))


def csv_path(path):
    return os.path.splitext(path)[0] + ".csv"


def csv_rows(figures_by_corner, corners):
    """One row for each corner and column; a failed run or a missing figure leaves the
    times empty and says so in the status."""
    rows = []
    for name, figures in figures_by_corner.items():
        corner = corners[name]
        for femtofarads in CAPACITANCES_FF:
            values = edge_times(figures, femtofarads)
            if values is None:
                status = f"failed: {figures}" if isinstance(figures, str) else "failed: no figure printed"
                numbers = [""] * 5
            else:
                rise, fall, rise_extra, fall_extra = values
                status = "ok"
                numbers = [f"{rise:.3f}", f"{fall:.3f}", f"{max(rise, fall):.3f}", f"{rise_extra:g}", f"{fall_extra:g}"]
            rows.append([name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                         corner.get("res", "typical"), femtofarads, *numbers, status])
    return rows


def write_csv(figures_by_corner, corners, path):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["corner", "process", "vdd_v", "temp_c", "passives", "column_ff",
                         "step_up_ns", "step_down_ns", "worst_ns", "extra_crossings_up", "extra_crossings_down",
                         "status"])
        writer.writerows(csv_rows(figures_by_corner, corners))


def table(arguments):
    from tacmir.crossings import corner_figures, corner_table, load_sources, sources_text

    corners = corner_table()
    step_row = next((row for row in load_sources().get("spec", []) if row.get("figure") == STEP_FIGURE), None)
    figures_by_corner, outcomes = corner_figures(arguments.folder, arguments.corners, "settling")
    made = sources_text(outcomes)
    write_table(figures_by_corner, corners, made, arguments.command, arguments.out, step_row)
    progress(f"settling: wrote {arguments.out} and {csv_path(arguments.out)}")
    return 1 if any("failed" in cell for figures in figures_by_corner.values()
                    for cell in table_cells(figures).values()) else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        return bench()
    parser = argparse.ArgumentParser(prog="tacmir.settling")
    commands = parser.add_subparsers(dest="command_name", required=True)
    writer = commands.add_parser("table", help="write the settling table from the runs in a folder")
    writer.add_argument("--folder", required=True)
    writer.add_argument("--corners", required=True)
    writer.add_argument("--out", required=True)
    writer.add_argument("--command", default="make settling")
    return table(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
