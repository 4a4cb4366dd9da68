"""Corner crossings outside CI"""

import argparse
import concurrent.futures
import csv
import dataclasses
import datetime
import glob
import json
import math
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib

from tacmir import hysteresis
from tacmir.spice import progress

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/tacmir.toml"
SIGNOFF = os.environ.get("SIGNOFF", "signoff")

# Range crossings: slow and hot at low supply, fast at both wrong ends, skewed process, and
# passives against transistors. Passives are typical unless given.
CROSSINGS = (
    {"name": "ss_hot", "process": "ss", "vdd": 1.62, "temp": 85},
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.62, "temp": 85},
    {"name": "ff_cold_high", "process": "ff", "vdd": 1.98, "temp": 0},
    {"name": "sf", "process": "sf", "vdd": 1.8, "temp": 27},
    {"name": "fs", "process": "fs", "vdd": 1.8, "temp": 27},
    {"name": "ss_cold_passives_low", "process": "ss", "vdd": 1.62, "temp": 0, "res": "low", "cap": "low"},
)
BLOCK_BENCHES = ("adc", "delay", "trim", "stability")
OWN_BENCHES = {
    "hysteresis": {"command": "python3 -m tacmir.hysteresis", "minutes": 20},
    "settling": {"command": "python3 -m tacmir.settling", "minutes": 40},
}
CELLS_OF = "trim"
KEPT_ROW_KEYS = ("name", "about", "figure", "min", "max", "unit", "stretch")


class CrossingError(RuntimeError):
    pass


# Build the configuration

def read_toml(path):
    try:
        with open(os.path.join(ROOT, path), "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from None


def merge(into, other):
    """Tables and arrays of tables add up; a value set twice is an error."""
    for key, value in other.items():
        if key not in into:
            into[key] = value
        elif isinstance(value, list) and isinstance(into[key], list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into[key], dict):
            merge(into[key], value)
        else:
            raise CrossingError(f"{key} is set twice")
    return into


def load_sources(path=CONFIG):
    """A configuration with the files that it includes merged in, included files first."""
    top = read_toml(path)
    included = top.pop("include", [])
    merged = {}
    for name in [included] if isinstance(included, str) else included:
        merge(merged, load_sources(name))
    return merge(merged, top)


def crossing_config(sources):
    """The sign-off configuration with the crossings as extra corners, every row free of its
    own corners and samples, and the project's own benches added."""
    config = {"name": "tacmir-crossings"}
    for key in ("kind", "kit"):
        if key not in sources:
            raise CrossingError(f"the configuration has no {key}")
        config[key] = sources[key]
    for table in ("models", "spice"):
        if table in sources:
            config[table] = sources[table]
    known = [corner["name"] for corner in sources.get("corner", [])]
    clashes = [corner["name"] for corner in CROSSINGS if corner["name"] in known]
    if clashes:
        raise CrossingError("crossing names already taken: " + ", ".join(clashes))
    config["corner"] = list(sources.get("corner", [])) + [dict(corner) for corner in CROSSINGS]
    config["cell"] = list(sources.get("cell", []))
    benches = {bench["name"]: bench for bench in sources.get("bench", [])}
    missing = [name for name in BLOCK_BENCHES + (CELLS_OF,) if name not in benches]
    if missing:
        raise CrossingError("the configuration has no bench " + ", ".join(missing))
    for name, settings in OWN_BENCHES.items():
        benches[name] = {"name": name, **settings, "cell": benches[CELLS_OF]["cell"]}
    config["bench"] = list(benches.values())
    config["spec"] = [{key: row[key] for key in KEPT_ROW_KEYS if key in row}
                      for row in sources.get("spec", []) if row.get("figure", "").split(".")[0] in benches]
    return config


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"no TOML form for {value!r}")


def dump_toml(config):
    plain = [f"{key} = {toml_value(value)}" for key, value in config.items() if not isinstance(value, (dict, list))]
    lines = plain + [""]
    for key, value in config.items():
        if isinstance(value, dict):
            lines += [f"[{key}]"] + [f"{name} = {toml_value(item)}" for name, item in value.items()] + [""]
    for key, value in config.items():
        if isinstance(value, list):
            for entry in value:
                lines += [f"[[{key}]]"] + [f"{name} = {toml_value(item)}" for name, item in entry.items()] + [""]
    return "\n".join(lines)


def write_config(path):
    text = dump_toml(crossing_config(load_sources()))
    header = f"# Generated by python3 -m tacmir.crossings config from {CONFIG}; do not edit\n"
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as stream:
        stream.write(header + text)
    progress(f"crossings: wrote {path}")


def corner_table(path=None):
    """Every corner by name: the sign-off corners and the crossings."""
    sources = load_sources() if path is None else read_toml(path)
    corners = list(sources.get("corner", []))
    names = [corner["name"] for corner in corners]
    corners += [corner for corner in CROSSINGS if corner["name"] not in names]
    return {corner["name"]: corner for corner in corners}


def corner_words(corner):
    """Process, supply, temperature and passives of a corner, as table cells."""
    passives = corner.get("res", "typical")
    if corner.get("cap", passives) != passives:
        passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
    return [corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives]


# Run the benches

def stamp():
    """The commit that the runs are made from, and the date."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise CrossingError(f"git {' '.join(words)}: {done.stderr.strip()}")
        return done.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    dirty = bool(git("status", "--porcelain"))
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"commit {commit}" + " plus uncommitted changes" * dirty + f" on {today}"


def run_one(config, folder, corner, bench):
    """One signoff sim at one corner with nominal devices; returns its record."""
    out = os.path.join(folder, f"{corner}.{bench}")
    command = [SIGNOFF, "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", out]
    progress(f"crossings: starting {bench} at {corner}")
    start = time.monotonic()
    with open(out + ".log", "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    record = {
        "corner": corner,
        "bench": bench,
        "code": process.returncode,
        "cpu_minutes": (usage.ru_utime + usage.ru_stime) / 60,
        "wall_minutes": (time.monotonic() - start) / 60,
        "command": shlex.join(command),
    }
    with open(out + ".json", "w") as stream:
        json.dump(record, stream, indent=1)
    progress(f"crossings: {bench} at {corner} exited with {record['code']} after "
             f"{record['cpu_minutes']:.1f} CPU minutes")
    return record


def tasks_of(corners, benches, extra=()):
    """(corner, bench) pairs, bench by bench in the order given, so that the longest start first."""
    tasks = [(corner, bench) for bench in benches for corner in corners]
    for pair in extra:
        corner, dot, bench = pair.partition(".")
        if not dot or not corner or not bench:
            raise CrossingError(f"{pair!r} is not CORNER.BENCH")
        tasks.append((corner, bench))
    return list(dict.fromkeys(tasks))


def run_all(config, folder, tasks, jobs):
    """Every task through signoff sim, at most jobs at a time."""
    if jobs < 1:
        raise CrossingError("jobs must be 1 or more")
    os.makedirs(folder, exist_ok=True)
    for corner, bench in tasks:
        for leftover in glob.glob(os.path.join(folder, f"{corner}.{bench}.*")):
            os.remove(leftover)
    with open(os.path.join(folder, "stamp.txt"), "w") as stream:
        stream.write(stamp() + "\n")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        records = list(pool.map(lambda task: run_one(config, folder, *task), tasks))
    total = sum(record["cpu_minutes"] for record in records)
    progress(f"crossings: {len(records)} runs, {total:.1f} CPU minutes")
    return records


# Judge the results

@dataclasses.dataclass
class Outcome:
    corner: str
    bench: str
    code: int = None
    cpu_minutes: float = 0.0
    values: dict = dataclasses.field(default_factory=dict)
    figures: dict = dataclasses.field(default_factory=dict)
    reasons: dict = dataclasses.field(default_factory=dict)
    reason: str = ""

    @property
    def ok(self):
        return self.code in (0, 1) and not self.reason and bool(self.values or self.figures)


def read_values(path):
    """Row values that signoff sim wrote to spec/values.csv: {row: [value, ...]}. A value
    that is not a number is kept as text, so that its row fails."""
    values = {}
    with open(path, newline="") as stream:
        table = csv.reader(stream)
        header = next(table, None)
        if not header or header[:3] != ["row", "where", "value"]:
            raise CrossingError(f"{path}: no header row, where, value")
        for line in table:
            if len(line) < 3:
                raise CrossingError(f"{path}: short line {line}")
            try:
                number = float(line[2])
            except ValueError:
                number = line[2]
            values.setdefault(line[0], []).append(number)
    return values


def read_figures(path):
    """Figures printed as "name = number" lines; other lines are progress."""
    figures = {}
    with open(path, errors="replace") as stream:
        for line in stream:
            name, equals, value = line.strip().partition(" = ")
            if equals and name.isidentifier():
                try:
                    figures[name] = float(value.split()[0])
                except (ValueError, IndexError):
                    continue
    return figures


def read_log(path, bench):
    """Row texts and the first run-level fault from the output of signoff sim."""
    reasons, fault = {}, ""
    with open(path, errors="replace") as stream:
        for line in stream:
            line = line.rstrip("\n")
            if line.startswith("row ") and ", " in line and ": " in line:
                name, _, rest = line[4:].partition(", ")
                reasons[name] = rest.partition(": ")[2]
            elif line.startswith("SIGNOFF ERROR:") and not fault:
                fault = line
            elif line.startswith(f"{bench} ") and ": " in line and not fault:
                summary = line.partition(": ")[2]
                if not re.fullmatch(r"\S+=\S+(, \S+=\S+)*( and \d+ more)?", summary):
                    fault = summary
    return reasons, fault


def run_outcome(folder, corner, bench):
    outcome = Outcome(corner, bench)
    base = os.path.join(folder, f"{corner}.{bench}")
    try:
        with open(base + ".json") as stream:
            record = json.load(stream)
        outcome.code = int(record["code"])
        outcome.cpu_minutes = float(record["cpu_minutes"])
    except (OSError, ValueError, KeyError, TypeError):
        outcome.reason = "not run, or its record is unreadable"
        return outcome
    try:
        outcome.reasons, outcome.reason = read_log(base + ".log", bench)
    except OSError:
        outcome.reason = "no output of signoff sim"
        return outcome
    values = os.path.join(base, "spec", "values.csv")
    if os.path.exists(values):
        try:
            outcome.values = read_values(values)
        except (OSError, CrossingError) as error:
            outcome.reason = outcome.reason or str(error)
    logs = sorted(glob.glob(os.path.join(base, "spec", bench, "*", "command.log")))
    logs += sorted(glob.glob(os.path.join(base, "spec", bench, "*", "post.log")))
    for log in logs:
        outcome.figures.update(read_figures(log))
    if outcome.code not in (0, 1) and not outcome.reason:
        outcome.reason = f"signoff sim exited with {outcome.code}"
    if not outcome.values and not outcome.figures and not outcome.reason:
        outcome.reason = "no figure printed"
    return outcome


def margin(row, value):
    """Distance inside the row's limits; negative outside."""
    bars = [value - row["min"]] if "min" in row else []
    bars += [row["max"] - value] if "max" in row else []
    return min(bars) if bars else 0.0


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = [f"at least {row['min']:g}{unit}"] if "min" in row else []
    parts += [f"at most {row['max']:g}{unit}"] if "max" in row else []
    return ", ".join(parts) or "printed only"


def judge(row, values):
    """(worst figure, verdict) of one row. A row with no figure, or with one that is not a
    finite number, fails."""
    if not values:
        return None, "failed"
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in values):
        return None, "failed"
    worst = min(values, key=lambda value: margin(row, value))
    if "min" not in row and "max" not in row:
        return worst, "measured"
    return worst, "met" if margin(row, worst) >= 0 else "not met"


def block_rows(sources, benches=BLOCK_BENCHES):
    """The rows whose figures come from these benches, in the configuration's order."""
    return [row for row in sources.get("spec", []) if row.get("figure", "").split(".")[0] in benches]


def row_result(row, outcome):
    """Figure, limit and verdict of a row at one crossing, with the reason of a failure."""
    values = outcome.values.get(row["name"], [])
    worst, verdict = judge(row, values)
    note = ""
    if verdict == "failed":
        note = outcome.reasons.get(row["name"]) or outcome.reason or "no figure printed"
        if values:
            note = f"figure {values[0]!r} is not a number"
    elif row.get("corners") == ["tt"]:
        note = "the row holds at typical only"
    if row.get("stretch"):
        note = "stretch row" + f", {note}" * bool(note)
    figure = "none" if worst is None else f"{worst:.4g}" + (f" {row['unit']}" if row.get("unit") else "")
    return figure, limit_text(row), verdict, note


def rst_table(header, rows):
    """A simple table in reStructuredText; empty cells become a dash so that no row reads
    as a continuation."""
    texts = [[str(cell) or "-" for cell in line] for line in [header] + rows]
    widths = [max(len(line[column]) for line in texts) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(f"{cell:<{width}}" for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(texts[0]), rule] + [line(cells) for cells in texts[1:]] + [rule]


def heading(text, mark):
    return [text, mark * len(text), ""]


def hysteresis_table(outcomes, corners):
    """Hysteresis of each comparator at each corner, in LSB."""
    header = ["Comparator"] + corners
    rows = []
    for k in range(1, 8):
        cells = [str(k)]
        for corner in corners:
            outcome = outcomes[corner]
            value = outcome.figures.get(f"hysteresis_{k}_lsb")
            cells.append("failed" if value is None or not outcome.ok else f"{value:+.3f}")
        rows.append(cells)
    worst = ["worst"]
    for corner in corners:
        value = outcomes[corner].figures.get("hysteresis_lsb")
        worst.append("failed" if value is None or not outcomes[corner].ok else f"{value:+.3f}")
    return rst_table(header, rows + [worst])


def write_report(folder, path, command):
    sources = load_sources()
    corners = corner_table()
    rows = block_rows(sources)
    with open(os.path.join(folder, "stamp.txt")) as stream:
        made = stream.read().strip()
    crossing_names = [corner["name"] for corner in CROSSINGS]
    outcomes = {(corner, bench): run_outcome(folder, corner, bench)
                for corner in crossing_names for bench in BLOCK_BENCHES + ("hysteresis",)}
    outcomes[("tt", "hysteresis")] = run_outcome(folder, "tt", "hysteresis")

    lines = heading("Corner crossings", "=")
    lines += [
        f"This file is generated by ``{command}`` from {made}. Do not edit it.",
        "",
        "The sign-off corners hold the process, supply, temperature and passives together. At the",
        "crossings below, each block's benches run once with nominal devices, outside CI, and",
        "every figure is held to the limit of its row in the sign-off configuration and the",
        "specification's limits. The benches are trim, delay and stability (splitter, reference,",
        "bias, comparator and trim DAC) and adc (the whole core with its logic). A row that is",
        "not met, and a bench that failed, stays in the tables below.",
        "",
        "You can make this file again with ``make build`` and then ``make crossings``. The make",
        "variable JOBS sets how many runs go at once, and each run takes one thread.",
        "",
    ]

    # Count the verdicts of each crossing
    summary = []
    failed_runs = []
    total_minutes = 0.0
    for name in crossing_names:
        verdicts = [row_result(row, outcomes[(name, row["figure"].split(".")[0])])[2] for row in rows
                    if not row.get("stretch")]
        minutes = sum(outcomes[(name, bench)].cpu_minutes for bench in BLOCK_BENCHES + ("hysteresis",))
        total_minutes += minutes
        summary.append([name, *corner_words(corners[name]), str(verdicts.count("met")),
                        str(verdicts.count("not met")), str(verdicts.count("failed")), f"{minutes:.1f}"])
        for bench in BLOCK_BENCHES + ("hysteresis",):
            if not outcomes[(name, bench)].ok:
                failed_runs.append([name, bench, outcomes[(name, bench)].reason or "no figure"])
    total_minutes += outcomes[("tt", "hysteresis")].cpu_minutes
    if not outcomes[("tt", "hysteresis")].ok:
        failed_runs.append(["tt", "hysteresis", outcomes[("tt", "hysteresis")].reason or "no figure"])
    lines += heading("Summary", "-")
    lines += rst_table(["Crossing", "Process", "VDD (V)", "Temperature (C)", "Passives",
                        "Rows met", "Rows not met", "Rows failed", "CPU minutes"], summary)
    lines += ["", f"The runs took {total_minutes:.1f} CPU minutes in all, on one thread each. Stretch rows "
              "are printed in the tables but not counted here.", ""]
    if failed_runs:
        lines += heading("Failed runs", "-")
        lines += ["These bench runs crashed or printed no figure, so their rows count as failed.", ""]
        lines += rst_table(["Crossing", "Bench", "Reason"], failed_runs) + [""]

    # List every row at each crossing
    for name in crossing_names:
        words = corner_words(corners[name])
        lines += heading(f"{name}: {words[0]}, {words[1]} V, {words[2]} C, passives {words[3]}", "-")
        table = []
        for row in rows:
            figure, limit, verdict, note = row_result(row, outcomes[(name, row["figure"].split(".")[0])])
            table.append([row["name"], row["figure"], figure, limit, verdict, note])
        lines += rst_table(["Row", "Figure of", "Figure", "Limit", "Result", "Note"], table) + [""]

    # Tabulate the hysteresis
    lines += heading("Hysteresis", "-")
    span, rate = hysteresis.SPAN, 2 * hysteresis.SPAN / (hysteresis.LEG * 1e6)
    lines += [
        "Each comparator's threshold is approached from below and from above by a transient. After",
        f"the static calibration search, the column source moves in a triangle from {span:g} LSB below",
        f"the comparator's bisected threshold to {span:g} LSB above it and back, at {rate:g} LSB/us through",
        "the standard source. The pin current is read where C_k crosses half the supply on each",
        "leg, and the table gives the rising threshold less the falling one in LSB. Comparator lag",
        "at this ramp rate adds to the difference, so the figures are an upper bound on the static",
        "hysteresis. No row limits hysteresis, so nothing is judged here.",
        "",
    ]
    hysteresis_corners = ["tt"] + crossing_names
    lines += hysteresis_table({corner: outcomes[(corner, "hysteresis")] for corner in hysteresis_corners},
                              hysteresis_corners)
    lines.append("")
    with open(path, "w") as stream:
        stream.write("\n".join(lines))
    progress(f"crossings: wrote {path}")
    return 1 if failed_runs else 0


def print_hysteresis(folder, corners):
    outcomes = {corner: run_outcome(folder, corner, "hysteresis") for corner in corners}
    print("\n".join(hysteresis_table(outcomes, corners)))
    failed = [corner for corner, outcome in outcomes.items() if not outcome.ok]
    for corner in failed:
        progress(f"hysteresis: {corner} failed: {outcomes[corner].reason or 'no figure'}")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tacmir.crossings")
    commands = parser.add_subparsers(dest="step", required=True)
    config = commands.add_parser("config", help="write the crossings configuration")
    config.add_argument("path")
    run = commands.add_parser("run", help="run benches at corners through signoff sim")
    run.add_argument("--config", required=True)
    run.add_argument("--folder", required=True)
    run.add_argument("--corners", default=",".join(corner["name"] for corner in CROSSINGS))
    run.add_argument("--benches", default="adc,delay,hysteresis,trim,stability")
    run.add_argument("--extra", default="", help="more CORNER.BENCH pairs, with commas between them")
    run.add_argument("--jobs", type=int, default=6)
    report = commands.add_parser("report", help="write the crossings report")
    report.add_argument("--folder", required=True)
    report.add_argument("--out", required=True)
    report.add_argument("--command", default="make crossings")
    printer = commands.add_parser("hysteresis", help="print the hysteresis table of the runs in a folder")
    printer.add_argument("--folder", required=True)
    printer.add_argument("--corners", default=",".join(["tt"] + [corner["name"] for corner in CROSSINGS]))
    arguments = parser.parse_args(argv)

    try:
        if arguments.step == "config":
            write_config(arguments.path)
            return 0
        if arguments.step == "run":
            extra = [pair for pair in arguments.extra.split(",") if pair]
            tasks = tasks_of(arguments.corners.split(","), arguments.benches.split(","), extra)
            run_all(arguments.config, arguments.folder, tasks, arguments.jobs)
            return 0
        if arguments.step == "hysteresis":
            return print_hysteresis(arguments.folder, arguments.corners.split(","))
        return write_report(arguments.folder, arguments.out, arguments.command)
    except CrossingError as error:
        progress(f"crossings: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
