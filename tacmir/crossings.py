"""Corner crossings outside CI"""

import argparse
import concurrent.futures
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
    "overdrive": {"command": "python3 -m tacmir.overdrive", "minutes": 20},
    "untrimmed": {"command": "python3 -m tacmir.untrimmed", "minutes": 5},
}
CELLS_OF = "trim"
UNUSED_BY_RUNS = ("doc/", "tests/")
REPORT_EXTRAS = (("tt", "hysteresis"), ("ss_cold", "delay"))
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

def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CrossingError(f"git {' '.join(words)}: {done.stderr.strip()}")
    return done.stdout


def changed_paths(status):
    """Paths that git status --porcelain lists, the new name of a renamed file."""
    paths = []
    for line in status.splitlines():
        if len(line) > 3:
            path = line[3:].split(" -> ")[-1].strip('"')
            paths.append(path)
    return paths


def source_text(commit, changed, when):
    """Where a run's sources came from. Changes to the documents and tests do not bear on a
    figure, so only the others are named."""
    bearing = [path for path in changed if not path.startswith(UNUSED_BY_RUNS)]
    text = f"commit {commit}"
    if bearing:
        text += " with uncommitted changes to " + ", ".join(bearing)
    return text + f", on {when}"


def stamp():
    """The commit that the runs are made from, the uncommitted files that they use, and the date."""
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = changed_paths(git("status", "--porcelain", "--untracked-files=all"))
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return source_text(commit, changed, when)


def run_one(config, folder, corner, bench, source):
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
        "source": source,
    }
    with open(out + ".json", "w") as stream:
        json.dump(record, stream, indent=1)
    progress(f"crossings: {bench} at {corner} exited with {record['code']} after "
             f"{record['wall_minutes']:.1f} minutes, {record['cpu_minutes']:.1f} CPU minutes")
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
    source = stamp()
    progress(f"crossings: sources from {source}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        records = list(pool.map(lambda task: run_one(config, folder, *task, source), tasks))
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
    wall_minutes: float = 0.0
    source: str = ""
    schematics: list = None
    verdicts: dict = dataclasses.field(default_factory=dict)
    figures: dict = dataclasses.field(default_factory=dict)
    reason: str = ""

    @property
    def ok(self):
        return self.code in (0, 1) and not self.reason and bool(self.figures)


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
    """Each row's status and text as signoff sim printed them, the first run-level fault,
    and the cells simulated as schematics (None where the output does not name them)."""
    verdicts, fault, schematics = {}, "", None
    with open(path, errors="replace") as stream:
        for line in stream:
            line = line.rstrip("\n")
            netlists = re.match(r"Not a sign-off\. Schematic of (.+?); runs in ", line)
            row = re.match(r"row (\S+), ([^:]+): (.*)", line)
            if netlists:
                schematics = netlists.group(1).split(", ")
            elif row:
                verdicts[row.group(1)] = (row.group(2), row.group(3))
            elif line.startswith("SIGNOFF ERROR:") and not fault:
                fault = line
            elif line.startswith(f"{bench} ") and ": " in line and not fault:
                summary = line.partition(": ")[2]
                if not re.fullmatch(r"\S+=\S+(, \S+=\S+)*( and \d+ more)?", summary):
                    fault = summary
    return verdicts, fault, schematics


def run_outcome(folder, corner, bench):
    outcome = Outcome(corner, bench)
    base = os.path.join(folder, f"{corner}.{bench}")
    try:
        with open(base + ".json") as stream:
            record = json.load(stream)
        outcome.code = int(record["code"])
        outcome.cpu_minutes = float(record["cpu_minutes"])
        outcome.wall_minutes = float(record["wall_minutes"])
        outcome.source = str(record["source"])
    except (OSError, ValueError, KeyError, TypeError):
        outcome.reason = "not run, or its record is unreadable"
        return outcome
    try:
        outcome.verdicts, outcome.reason, outcome.schematics = read_log(base + ".log", bench)
    except OSError:
        outcome.reason = "no output of signoff sim"
        return outcome
    logs = sorted(glob.glob(os.path.join(base, "spec", bench, "*", "command.log")))
    logs += sorted(glob.glob(os.path.join(base, "spec", bench, "*", "post.log")))
    for log in logs:
        outcome.figures.update(read_figures(log))
    if outcome.code not in (0, 1) and not outcome.reason:
        outcome.reason = f"signoff sim exited with {outcome.code}"
    if not outcome.figures and not outcome.reason:
        outcome.reason = "no figure printed"
    return outcome


def corner_figures(folder, corners, bench):
    """Each corner's figures from its run of bench, or the reason it has none, with the
    outcomes in the order given; corners is a comma-separated list."""
    figures_by_corner, outcomes = {}, []
    for corner in corners.split(","):
        outcome = run_outcome(folder, corner, bench)
        outcomes.append(outcome)
        figures_by_corner[corner] = outcome.figures if outcome.ok else (outcome.reason or "no figure printed")
        progress(f"{bench}: {corner} took {outcome.wall_minutes:.1f} minutes, {outcome.cpu_minutes:.1f} CPU minutes")
    return figures_by_corner, outcomes


def netlist_words(outcome, cells):
    """Which cells ran extracted and which as schematics."""
    if outcome.schematics is None:
        return "not stated"
    drawn = [cell for cell in cells if cell not in outcome.schematics]
    return "extracted " + ", ".join(drawn) if drawn else "schematics only"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = [f"at least {row['min']:g}{unit}"] if "min" in row else []
    parts += [f"at most {row['max']:g}{unit}"] if "max" in row else []
    return ", ".join(parts) or "printed only"


def verdict_of(status, text):
    """(figure, verdict) from a row's status and text as signoff sim printed them. Only a
    status of met, missed or measured with a finite figure counts; anything else fails."""
    word = status.removesuffix(" on the schematic")
    verdict = {"met": "met", "missed": "not met", "measured": "measured"}.get(word)
    figure = text.partition(" (")[0].strip()
    try:
        number = float(figure.split()[0])
    except (ValueError, IndexError):
        number = math.nan
    if verdict is None or not math.isfinite(number):
        return None, "failed"
    return figure, verdict


def block_rows(sources, benches=BLOCK_BENCHES):
    """The rows whose figures come from these benches, in the configuration's order."""
    return [row for row in sources.get("spec", []) if row.get("figure", "").split(".")[0] in benches]


def row_result(row, outcome):
    """Figure, limit and verdict of a row at one corner, with the reason of a failure."""
    status, text = outcome.verdicts.get(row["name"], ("", ""))
    figure, verdict = verdict_of(status, text)
    note = ""
    if verdict == "failed":
        if status:
            note = f"{status}: {text}"
        else:
            note = outcome.reason or "signoff sim printed no verdict for the row"
    elif row.get("corners") == ["tt"]:
        note = "the row holds at typical only"
    if row.get("stretch"):
        note = "stretch row" + f", {note}" * bool(note)
    return figure or "none", limit_text(row), verdict, note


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


def hysteresis_cell(outcome, name):
    value = outcome.figures.get(name)
    if not outcome.ok or value is None or not math.isfinite(value):
        return "failed"
    return f"{round(value, 4) + 0.0:+.4f}"


def hysteresis_table(outcomes, corners):
    """Hysteresis of each comparator at each corner, in LSB."""
    header = ["Comparator"] + corners
    rows = [[str(k)] + [hysteresis_cell(outcomes[corner], f"hysteresis_{k}_lsb") for corner in corners]
            for k in range(1, 8)]
    worst = ["worst"] + [hysteresis_cell(outcomes[corner], "hysteresis_lsb") for corner in corners]
    return rst_table(header, rows + [worst])


def hysteresis_summary(outcomes, corners, resolution):
    """One sentence on the largest hysteresis of any comparator at any corner."""
    found = [(abs(value), value, k, corner) for corner in corners if outcomes[corner].ok
             for k in range(1, 8)
             if math.isfinite(value := outcomes[corner].figures.get(f"hysteresis_{k}_lsb", math.nan))]
    if not found:
        return "No corner gave a hysteresis figure."
    _, value, k, corner = max(found)
    steps = abs(value) / resolution
    text = f"The largest figure is {value:+.4f} LSB, comparator {k} at {corner}"
    if steps <= 1.01:
        return text + ", which is no more than one bisection step, so no hysteresis is resolved at any corner."
    return text + f", or {steps:.1f} bisection steps."


def figure_text(outcome, name, unit="ns"):
    value = outcome.figures.get(name)
    if not outcome.ok or value is None or not math.isfinite(value):
        return "no figure (" + (outcome.reason or f"{name} not printed") + ")"
    return f"{value:.1f} {unit}"


def sources_text(outcomes):
    """The sources of the runs in one phrase, or each run's where they differ."""
    made = sorted({outcome.source for outcome in outcomes if outcome.source})
    if len(made) == 1:
        return made[0]
    if not made:
        return "sources that no run record names"
    return "the sources given for each run under Runs"


def report_outcomes(folder):
    crossing_names = [corner["name"] for corner in CROSSINGS]
    outcomes = {(corner, bench): run_outcome(folder, corner, bench)
                for corner in crossing_names for bench in BLOCK_BENCHES + ("hysteresis",)}
    for corner, bench in REPORT_EXTRAS:
        outcomes[(corner, bench)] = run_outcome(folder, corner, bench)
    return outcomes


def write_report(folder, path, command):
    sources = load_sources()
    corners = corner_table()
    cells = [cell["name"] for cell in sources.get("cell", [])]
    rows = block_rows(sources)
    crossing_names = [corner["name"] for corner in CROSSINGS]
    outcomes = report_outcomes(folder)
    made = sources_text(outcomes.values())

    lines = heading("Corner crossings", "=")
    lines += [
        f"This file is generated by ``{command}`` (tacmir/crossings.py) from {made}. Do not edit it.",
        "",
        "The sign-off corners move process, supply, temperature and passives together. The",
        "crossings below pull them apart to the ends that the specification's ranges allow, and",
        "each block's shortest bench runs once at each of them, outside CI, with nominal devices",
        "(no mismatch sample). Every figure is held to the limit of its row in the sign-off",
        "configuration and in the specification's locked limits, including rows that CI holds at",
        "fewer corners. A row that is not met, and a bench that failed, stays in the tables.",
        "The verdicts are those that signoff sim printed for each run.",
        "",
        "Every bench loads the same cells, so the benches are chosen by what they exercise. The",
        "trim bench is the shortest run through the static path of splitter, reference, bias, trim",
        "DAC and comparator. The stability bench covers the splitter's and the comparator",
        "followers' feedback loops. The delay bench is the only one that times the comparator and",
        "the gate line, and the adc bench is the only one that runs the logic and the whole",
        "converter. The drift bench already crosses supply and temperature at its own ends, and",
        "the noise row is a stretch row, so neither runs here. The slice is the extracted layout",
        "with its wiring capacitance, and the splitter, reference and bias are schematics (see",
        "the Runs table).",
        "",
        "You can make this file again with ``make build`` and ``make crossings JOBS=3``. JOBS sets",
        "how many runs go at once, and each run takes one thread.",
        "",
    ]

    # Count the verdicts of each crossing
    summary, failed_runs, missed = [], [], []
    for name in crossing_names:
        verdicts = []
        for row in rows:
            result = row_result(row, outcomes[(name, row["figure"].split(".")[0])])
            if not row.get("stretch"):
                verdicts.append(result[2])
                if result[2] in ("not met", "failed"):
                    missed.append([name, row["name"], result[0], result[1], result[2], result[3]])
        summary.append([name, *corner_words(corners[name]), str(verdicts.count("met")),
                        str(verdicts.count("not met")), str(verdicts.count("failed"))])
    for (name, bench), outcome in outcomes.items():
        if not outcome.ok:
            failed_runs.append([name, bench, outcome.reason or "no figure"])
    lines += heading("Summary", "-")
    lines += rst_table(["Crossing", "Process", "VDD (V)", "Temperature (C)", "Passives",
                        "Rows met", "Rows not met", "Rows failed"], summary)
    lines += ["", "Stretch rows are printed in the tables below but not counted here.", ""]
    if missed:
        lines += heading("Rows not met", "-")
        lines += rst_table(["Crossing", "Row", "Figure", "Limit", "Result", "Note"], missed) + [""]
    if failed_runs:
        lines += heading("Failed runs", "-")
        lines += ["These bench runs crashed or printed no figure, so their rows count as failed.", ""]
        lines += rst_table(["Corner", "Bench", "Reason"], failed_runs) + [""]

    # List every row at each crossing
    for name in crossing_names:
        words = corner_words(corners[name])
        lines += heading(f"{name}: {words[0]}, {words[1]} V, {words[2]} C, passives {words[3]}", "-")
        table = []
        for row in rows:
            figure, limit, verdict, note = row_result(row, outcomes[(name, row["figure"].split(".")[0])])
            table.append([row["name"], row["figure"], figure, limit, verdict, note])
        lines += rst_table(["Row", "Figure of", "Figure", "Limit", "Result", "Note"], table) + [""]

    # Compare slow and hot with slow and cold
    hot, cold = outcomes[("ss_hot", "delay")], outcomes[("ss_cold", "delay")]
    lines += heading("Slow and hot against slow and cold", "-")
    lines += [
        "Before the slice was drawn, the schematic at ss, 1.62 V and 85 C was slower than ss_cold",
        "in two places: the full-scale step took 33.8 ns against 33.4 ns, and the gate line settled",
        "after a tap step in 14.7 ns against 12.5 ns. In these runs, with the extracted slice, the full-scale step",
        f"(delay.step_ns) takes {figure_text(hot, 'step_ns')} at ss_hot and "
        f"{figure_text(cold, 'step_ns')} at ss_cold, and the gate line",
        f"(delay.gate_settle_ns) settles in {figure_text(hot, 'gate_settle_ns')} at ss_hot and "
        f"{figure_text(cold, 'gate_settle_ns')} at ss_cold.",
        "The ss_cold delay run is made for this comparison only.",
        "",
    ]

    # Tabulate the hysteresis
    lines += heading("Hysteresis", "-")
    lines += [
        "After the static calibration search, each comparator's threshold is bisected twice by",
        "transients. Every probe starts with the column "
        f"{hysteresis.APPROACH:g} LSB below the threshold found at the operating",
        f"point, or {hysteresis.APPROACH:g} LSB above it, moves to the probe level in "
        f"{hysteresis.RAMP * 1e9:g} ns through the standard source and",
        f"holds there for {hysteresis.HOLD * 1e9:g} ns. The comparator's state at the end decides "
        f"the step, and {hysteresis.STEPS} steps",
        f"over {hysteresis.SPAN:g} LSB either side of the threshold give a resolution of "
        f"{2 * hysteresis.SPAN / 2 ** hysteresis.STEPS:.4f} LSB.",
        "The table gives the pin current at the threshold approached from below less the one",
        "approached from above, in LSB, so a positive figure is hysteresis in the usual sense.",
        "Comparator lag within the hold widens the difference, so the figures bound the static",
        "hysteresis from above. No row limits hysteresis, so nothing is judged here.",
        "",
    ]
    hysteresis_corners = ["tt"] + crossing_names
    swept = {corner: outcomes[(corner, "hysteresis")] for corner in hysteresis_corners}
    lines += hysteresis_table(swept, hysteresis_corners)
    lines += ["", hysteresis_summary(swept, hysteresis_corners, 2 * hysteresis.SPAN / 2 ** hysteresis.STEPS), ""]

    # List the runs
    lines += heading("Runs", "-")
    lines += ["Each run is one ``signoff sim`` of one bench at one corner with ``--samples 0 -j 1`` and",
              "its own output folder. Times are summed over the run's processes.", ""]
    runs = []
    for (name, bench), outcome in outcomes.items():
        runs.append([name, bench, "-" if outcome.code is None else str(outcome.code),
                     f"{outcome.wall_minutes:.1f}", f"{outcome.cpu_minutes:.1f}", netlist_words(outcome, cells)]
                    + ([outcome.source or "not recorded"] if made.startswith("the sources") else []))
    header = ["Corner", "Bench", "Exit code", "Wall minutes", "CPU minutes", "Netlists"]
    lines += rst_table(header + (["Sources"] if made.startswith("the sources") else []), runs)
    total_cpu = sum(outcome.cpu_minutes for outcome in outcomes.values())
    lines += ["", f"The runs took {total_cpu:.1f} CPU minutes in all.", ""]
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
    run.add_argument("--jobs", type=int, default=3)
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
