# Tacmir d_cosim smoke test

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBRARY = ROOT / "build" / "cosim" / "tacmir_cosim.so"
RUN = ROOT / "build" / "cosim" / "run"

VDD = 1.8
NS = 1000
CAL_EDGE = 46
LAST_CAL_EDGE = 44
SETTLE = 5 * NS

OUTPUTS = (
    ["b0", "b1", "b2", "cal_done", "input_en", "tap_en", "tap0", "tap1", "tap2"]
    + [f"trim{i}" for i in range(35)]
)
NODES = ["clk", "rst_n"] + [f"c{k}" for k in range(1, 8)] + OUTPUTS

# Codes are d[4:0] per comparator 1..7, b is b[2:0]
EXPECTED = {
    "cosim_low": (["00000"] * 7, "000"),
    "cosim_high": (["11111"] * 7, "111"),
    "cosim_mixed": (["11111", "11111", "00000", "11111", "00000", "00000", "11111"], "100"),
    "cosim_search": (["10110", "11111", "11111", "00000", "00000", "00000", "01001"], "011"),
}


def say(case, text):
    print(f"[{case}] {text}", flush=True)


@dataclass
class Trace:
    changes: list

    def at(self, time):
        value = None
        for when, state in self.changes:
            if when > time:
                break
            value = state
        return value

    def rises(self):
        return [when for (when, state), (_, before) in zip(self.changes[1:], self.changes)
                if state == "1" and before != "1"]

    def change_times(self):
        return [when for (when, state), (_, before) in zip(self.changes[1:], self.changes)
                if state != before]


def parse_vcd(path):
    lines = path.read_text().splitlines()
    header = {}
    ids = {}
    traces = {}
    index = 0

    # Read the header
    while index < len(lines):
        line = lines[index].strip()
        index += 1
        if not line:
            continue
        if line == "$enddefinitions $end":
            break
        match = re.fullmatch(r"\$(date|version|timescale) (.+) \$end", line)
        if match:
            header[match.group(1)] = match.group(2)
            continue
        match = re.fullmatch(r"\$var wire 1 (\S) (\S+) \$end", line)
        if match:
            ids[match.group(1)] = match.group(2)
            traces[match.group(2)] = Trace([])
            continue
        raise AssertionError(f"{path.name}: unparsed header line {line!r}")
    else:
        raise AssertionError(f"{path.name}: no $enddefinitions")

    # Read the initial values and the changes
    time = 0
    in_dump = False
    for line in lines[index:]:
        line = line.strip()
        if not line:
            continue
        if line == "$dumpvars":
            in_dump = True
            continue
        if line == "$end" and in_dump:
            in_dump = False
            continue
        match = re.fullmatch(r"#(\d+)", line)
        if match:
            assert not in_dump, f"{path.name}: time inside $dumpvars"
            assert int(match.group(1)) >= time, f"{path.name}: time runs backwards at {line}"
            time = int(match.group(1))
            continue
        match = re.fullmatch(r"([01xz])(\S)", line)
        if match and match.group(2) in ids:
            traces[ids[match.group(2)]].changes.append((time, match.group(1)))
            continue
        raise AssertionError(f"{path.name}: unparsed line {line!r}")

    return header, list(ids.values()), traces


def parse_levels(log):
    levels = {}
    for match in re.finditer(r"^v\((\w+)_a\)\[last\] = (\S+)$", log, re.MULTILINE):
        levels[match.group(1)] = float(match.group(2))
    return levels


@dataclass
class Run:
    case: str
    header: dict
    names: list
    traces: dict
    levels: dict
    edges: list
    reset_release: int

    def bits(self, names, time):
        return "".join(self.traces[name].at(time) for name in names)

    def code(self, k, time):
        return self.bits([f"trim{5 * k - 1 - i}" for i in range(5)], time)

    def codes(self, time):
        return [self.code(k, time) for k in range(1, 8)]

    def b(self, time):
        return self.bits(["b2", "b1", "b0"], time)

    def tap(self, time):
        return int(self.bits(["tap2", "tap1", "tap0"], time), 2)

    def edge(self, number):
        return self.edges[number - 1]


@pytest.fixture(scope="session")
def library():
    for tool in ("make", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    sources = list((ROOT / "rtl").glob("*.sv")) + [ROOT / "mk" / "cosim.mk"]
    stale = LIBRARY.exists() and LIBRARY.stat().st_mtime < max(path.stat().st_mtime for path in sources)
    if not LIBRARY.exists() or stale:
        command = ["make", "cosim"] if (ROOT / "Makefile").exists() else ["make", "-f", "mk/cosim.mk", "cosim"]
        print(f"building {LIBRARY.relative_to(ROOT)} with {' '.join(command)}", flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
        if result.returncode != 0 or not LIBRARY.exists():
            pytest.fail(f"{' '.join(command)} failed:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return LIBRARY


@pytest.fixture(scope="session")
def runs(library):
    cache = {}

    def get(case):
        if case not in cache:
            cache[case] = simulate(case)
        return cache[case]

    return get


def simulate(case):
    deck = CASES / f"{case}.sp"
    vcd = RUN / f"{case}.vcd"
    log_path = RUN / f"{case}.log"
    RUN.mkdir(parents=True, exist_ok=True)
    vcd.unlink(missing_ok=True)

    # Run the deck from the tree root, where its library path points
    say(case, f"running ngspice on {deck.relative_to(ROOT)}")
    result = subprocess.run(["ngspice", "-b", str(deck.relative_to(ROOT))], cwd=ROOT,
                            capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    assert result.returncode == 0, f"ngspice exited {result.returncode}, see {log_path}"
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(error|cannot open)", line, re.IGNORECASE) or "d_cosim failed" in line]
    assert not errors, f"ngspice reported {errors[:5]}, see {log_path}"
    assert vcd.exists(), f"no VCD written, see {log_path}"

    # Parse the dump and the analog levels
    header, names, traces = parse_vcd(vcd)
    levels = parse_levels(log)
    say(case, f"parsed {vcd.relative_to(ROOT)}: {len(names)} nodes, {len(levels)} analog levels")

    assert "clk" in traces and "rst_n" in traces, "VCD lacks clk or rst_n"
    rst_rises = traces["rst_n"].rises()
    assert len(rst_rises) == 1, f"rst_n rises {len(rst_rises)} times"
    edges = [t for t in traces["clk"].rises() if t > rst_rises[0]]
    return Run(case, header, names, traces, levels, edges, rst_rises[0])


def test_yosys_reads_rtl():
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    script = "read_slang rtl/*.sv; hierarchy -top tacmir_logic; synth -top tacmir_logic"
    print(f"yosys -p '{script}'", flush=True)
    result = subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"yosys failed:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}"


def test_every_deck_has_expectations():
    decks = sorted(path.stem for path in CASES.glob("cosim_*.sp"))
    assert decks, "no cosim decks in tests/cases"
    assert decks == sorted(EXPECTED), f"decks {decks} against expectations {sorted(EXPECTED)}"


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_vcd_format(runs, case):
    run = runs(case)
    assert run.header.get("timescale") == "1 ps", f"timescale {run.header.get('timescale')}"
    assert run.header.get("version", "").startswith("ngspice"), f"version {run.header.get('version')}"
    assert "date" in run.header
    assert run.names == NODES, f"nodes {run.names}"
    for name in NODES:
        assert run.traces[name].changes, f"{name} has no initial value"
        assert run.traces[name].changes[0][0] == 0, f"{name} starts at {run.traces[name].changes[0][0]}"
    say(case, f"VCD header and {len(NODES)} nodes as expected")


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_start_state(runs, case):
    run = runs(case)
    for time in (SETTLE, run.reset_release):
        assert run.traces["cal_done"].at(time) == "0", f"cal_done high at {time} ps"
        assert run.traces["input_en"].at(time) == "0", f"input_en high at {time} ps"
        assert run.traces["tap_en"].at(time) == "1", f"tap_en low at {time} ps"
        assert run.tap(time) == 1, f"tap {run.tap(time)} at {time} ps"
        assert run.codes(time) == ["10000"] * 7, f"codes {run.codes(time)} at {time} ps"
        assert run.b(time) == "000", f"b {run.b(time)} at {time} ps"
    say(case, "start state held through reset")


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_cal_done_edge(runs, case):
    run = runs(case)
    assert len(run.edges) > CAL_EDGE + 2, f"only {len(run.edges)} clock edges after reset"
    rises = run.traces["cal_done"].rises()
    assert len(rises) == 1, f"cal_done rises {len(rises)} times"
    rise = rises[0]
    after = sum(1 for t in run.edges if t < rise)
    assert after == CAL_EDGE, f"cal_done rose after edge {after}"
    assert rise - run.edge(CAL_EDGE) < SETTLE, f"cal_done {rise - run.edge(CAL_EDGE)} ps after edge {CAL_EDGE}"
    assert run.traces["cal_done"].at(run.edges[-1]) == "1", "cal_done fell again"
    say(case, f"cal_done rose {rise - run.edge(CAL_EDGE)} ps after edge {CAL_EDGE}")


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_schedule(runs, case):
    run = runs(case)

    # Confine each comparator's trim to its six edges
    for k in range(1, 8):
        first = 3 + 6 * (k - 1)
        window = (run.edge(first), run.edge(first + 5) + SETTLE)
        for i in range(5 * (k - 1), 5 * k):
            for when in run.traces[f"trim{i}"].change_times():
                if when < run.reset_release:
                    continue
                assert window[0] < when < window[1], \
                    f"trim{i} of comparator {k} changed at {when} ps, outside edges {first}..{first + 5}"

    # Step the tap once per comparator
    for edge in range(3, LAST_CAL_EDGE + 1):
        expected = (edge - 3) // 6 + 1
        assert run.tap(run.edge(edge) - 1) == expected, f"tap {run.tap(run.edge(edge) - 1)} before edge {edge}"
        assert run.traces["tap_en"].at(run.edge(edge) - 1) == "1", f"tap_en low before edge {edge}"
        assert run.traces["input_en"].at(run.edge(edge) - 1) == "0", f"input_en high before edge {edge}"

    # Hand the input over on the last calibration edge
    handover = run.edge(LAST_CAL_EDGE + 1) - 1
    assert run.traces["tap_en"].at(handover) == "0", "tap_en still high after the last comparator"
    assert run.traces["input_en"].at(handover) == "1", "input_en still low after the last comparator"
    say(case, f"trim windows, tap steps and hand-over on edge {LAST_CAL_EDGE} as planned")


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_final_codes(runs, case):
    run = runs(case)
    codes, b = EXPECTED[case]
    settled = run.edge(CAL_EDGE) + SETTLE
    for time in (settled, run.edges[-1]):
        assert run.codes(time) == codes, f"codes {run.codes(time)} at {time} ps, expected {codes}"
        assert run.b(time) == b, f"b {run.b(time)} at {time} ps, expected {b}"

    # Hold trim and steering after calibration
    frozen = run.edge(LAST_CAL_EDGE) + SETTLE
    held = [f"trim{i}" for i in range(35)] + ["tap_en", "input_en", "tap0", "tap1", "tap2"]
    for name in held:
        late = [t for t in run.traces[name].change_times() if t > frozen]
        assert not late, f"{name} changed after calibration at {late[:3]} ps"
    say(case, f"codes {' '.join(codes)}, b = {b}")


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_latency(runs, case):
    run = runs(case)
    checked = 0
    for n in range(3, len(run.edges) - 1):
        c = {k: int(run.traces[f"c{k}"].at(run.edge(n) - 1)) for k in range(1, 8)}
        code = f"{c[4]}{c[2] ^ c[4] ^ c[6]}{c[1] ^ c[2] ^ c[3] ^ c[4] ^ c[5] ^ c[6] ^ c[7]}"
        seen = run.b(run.edge(n + 2) - 1)
        assert seen == code, f"c sampled on edge {n} gives b {seen} before edge {n + 2}, expected {code}"
        checked += 1
    say(case, f"b followed c one edge late on {checked} edges")


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_analog_levels(runs, case):
    run = runs(case)
    assert sorted(run.levels) == sorted(OUTPUTS), f"analog levels for {sorted(run.levels)}"
    for name in OUTPUTS:
        expected = VDD if run.traces[name].changes[-1][1] == "1" else 0.0
        assert abs(run.levels[name] - expected) < 1e-3, f"{name}_a at {run.levels[name]} V, expected {expected}"
    say(case, f"{len(OUTPUTS)} dac_bridge outputs at 0 or {VDD} V")
