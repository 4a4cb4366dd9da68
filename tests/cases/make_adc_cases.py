"""Whole-circuit bench records for the post-processing tests"""

# Story, times in ns: clk rises at 10 + 40 n and rst_n at 95; cal_done rises 0.3 ns after
# edge 8 (330). B shows 2 during calibration. The ramp's samples are edges 7 to 25, from
# -0.5 to 8.5 uA by 0.5 uA a clock, with codes whose thresholds lie at 0.75, 1.75, 2.75,
# 3.75, 5.25, 6.25 and 7.25 uA. From 1011 ns the sequence of SEQUENCE levels follows, one
# a clock, sampled on edges 26 to 33; the samples after 8.5 and after -0.5 uA read 2 and 5
# where 1 and 6 are due, because c2 falls 2.5 ns and c6 rises 1.0 ns after their edges.
# rst_n falls at 1420 and rises at 1535; cal_done rises again 0.3 ns after edge 44 (1770)
# with B at 4. IREF is 8.8 uA up to 300 ns, 8 uA from 310 to 1015 ns and 9 uA from 1025 ns.
# VDD is 1.8 V and draws 0.5 mA, with 0.7 mA from 610 to 700 ns and 0.8 mA from 1110 to
# 1200 ns, each with 10 ns ramps.

import sys
from pathlib import Path

HERE = Path(__file__).parent
PERIOD = 40
FIRST_EDGE = 10
END = 1850
SEQUENCE = [0.5, 7.5, 2.5, 8.5, 1.5, -0.5, 6.5, 3.5]
SEQUENCE_START = 1011
RAMP_CODES = [0, 0, 0, 1, 1, 2, 2, 3, 3, 4, 4, 4, 5, 5, 6, 6, 7, 7, 7]
IDLE_TRIMS = [17, 3, 30, 0, 31, 12, 21]
BUSY_TRIMS = [17, 3, 30, 1, 31, 12, 20]


def edge(n):
    return FIRST_EDGE + PERIOD * n


def thermometer(code):
    return [1 if k <= code else 0 for k in range(1, 8)]


def comparator_changes():
    """(time, k, value) changes of c1..c7."""
    changes = []
    for m, code in enumerate(RAMP_CODES):
        changes += [(edge(7 + m) - 15, k, value) for k, value in enumerate(thermometer(code), start=1)]
    times = [SEQUENCE_START + PERIOD * j for j in range(len(SEQUENCE))]
    stories = [
        [(20, k, 0) for k in range(2, 8)] + [(24, 1, 0)],
        [(5 + k, k, 1) for k in range(1, 8)],
        [(9, k, 0) for k in range(3, 8)] + [(20, 4, 1), (25, 4, 0)],
        [(6, k, 1) for k in range(3, 8)],
        [(12, k, 0) for k in range(3, 8)] + [(41.5, 2, 0)],
        [(7, 1, 0)],
        [(8, k, 1) for k in range(1, 6)] + [(40, 6, 1)],
        [(10, k, 0) for k in range(4, 7)],
    ]
    for start, story in zip(times, stories):
        changes += [(start + delay, k, value) for delay, k, value in story]
    changes += [(1400, k, value) for k, value in enumerate(thermometer(4), start=1)]
    return changes


def code_changes():
    """(time, code) changes of B."""
    changes = [(0, 2)]
    for m, code in enumerate(RAMP_CODES):
        changes.append((edge(8 + m) + 1, code))
    for j, code in enumerate([0, 7, 2, 7, 2, 0, 5, 3]):
        changes.append((edge(27 + j) + 1, code))
    changes += [(1421, 2), (edge(44) + 1, 4)]
    return changes


def trim_changes():
    changes = [(0, [16] * 7), (200, IDLE_TRIMS), (1421, [16] * 7), (1700, BUSY_TRIMS)]
    return changes


def digital(end=END, skip=(), cal_done=True):
    """Changes of every digital signal up to end, by name."""
    signals = {name: [] for name in ["clk", "rst_n", "cal_done", "b0", "b1", "b2"]}
    signals.update({f"c{k}": [] for k in range(1, 8)})
    signals.update({f"trim{bit}": [] for bit in range(35)})
    signals["clk"] = [(0, 0)]
    for n in range(end // PERIOD + 1):
        signals["clk"] += [(edge(n) - 0.2, None), (edge(n), 1), (edge(n) + 19.8, None), (edge(n) + 20, 0)]
    signals["rst_n"] = [(0, 0), (95, 1), (1420, 0), (1535, 1)]
    signals["cal_done"] = [(0, 0), (edge(8) + 0.3, 1), (1420.5, 0), (edge(44) + 0.3, 1)] if cal_done else [(0, 0)]
    for k in range(1, 8):
        signals[f"c{k}"].append((0, 0))
    for time, k, value in comparator_changes():
        signals[f"c{k}"].append((time, value))
    for time, code in code_changes():
        for bit in range(3):
            signals[f"b{bit}"].append((time, (code >> bit) & 1))
    for time, codes in trim_changes():
        for k, code in enumerate(codes, start=1):
            for index in range(5):
                signals[f"trim{5 * (k - 1) + index}"].append((time, (code >> index) & 1))
    return {name: sorted(((t, v) for t, v in changes if t <= end), key=lambda change: change[0])
            for name, changes in signals.items() if name not in skip}


def write_vcd(path, signals):
    identifiers = {name: chr(33 + index) for index, name in enumerate(signals)}
    lines = ["$version ngspice $end", "$timescale", "  1 ps", "$end"]
    for name, identifier in identifiers.items():
        if name in ("cal_done", "b0", "b1", "b2") or name.startswith("trim"):
            lines.append(f"$scope module xlogic $end\n$var wire 1 {identifier} {name} $end\n$upscope $end")
        else:
            lines.append(f"$var wire 1 {identifier} {name} $end")
    lines.append("$enddefinitions $end")
    events = {}
    for name, changes in signals.items():
        for time, value in changes:
            events.setdefault(round(time * 1000), {})[identifiers[name]] = "x" if value is None else str(value)
    first = True
    for time in sorted(events):
        if first:
            lines.append("$dumpvars")
            lines += [value + identifier for identifier, value in events[time].items()]
            lines.append("$end")
            first = False
            continue
        lines.append(f"#{time}")
        lines += [value + identifier for identifier, value in events[time].items()]
    path.write_text("\n".join(lines) + "\n")


def analog_rows(end=END):
    """Rows of time, clk, IIN, IREF, VDD current and VDD."""
    iin = [(0, 0.0), (251, 0.0), (252, -0.5e-6), (edge(7), -0.5e-6), (edge(25), 8.5e-6)]
    for j, level in enumerate(SEQUENCE):
        start = SEQUENCE_START + PERIOD * j
        iin += [(start, iin[-1][1]), (start + 1, level * 1e-6)]
    iin += [(END, iin[-1][1])]
    iref = [(0, 8.8e-6), (300, 8.8e-6), (310, 8e-6), (1015, 8e-6), (1025, 9e-6), (END, 9e-6)]
    supply = [(0, -0.5e-3), (600, -0.5e-3), (610, -0.7e-3), (700, -0.7e-3), (710, -0.5e-3),
              (1100, -0.5e-3), (1110, -0.8e-3), (1200, -0.8e-3), (1210, -0.5e-3), (END, -0.5e-3)]
    times = sorted({t for t, _ in iin + iref + supply} | set(range(0, END + 1, 40)))

    def at(points, time):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return points[-1][1]

    rows = []
    for time in times:
        if time > end:
            break
        clock = 1.8 if (time - FIRST_EDGE) % PERIOD < 20 and time >= FIRST_EDGE else 0.0
        rows.append((time * 1e-9, clock, at(iin, time), at(iref, time), at(supply, time), 1.8))
    return rows


def write_wrdata(path, rows):
    header = " time            v(clk)          i(viin)         i(viref)        i(vdd)          v(vdd)"
    lines = [header] + ["".join(f" {value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = HERE / "adc_run"
    folder.mkdir(exist_ok=True)
    write_vcd(folder / "adc.vcd", digital())
    write_wrdata(folder / "adc.txt", analog_rows())
    print(f"wrote {folder}", file=sys.stderr)

    # Cut both records at 1200 ns, inside the sequence
    write_vcd(HERE / "adc_short.vcd", digital(end=1200))
    write_wrdata(HERE / "adc_short.txt", analog_rows(end=1200))
    write_vcd(HERE / "adc_no_b1.vcd", digital(skip=("b1",)))
    write_vcd(HERE / "adc_no_c6.vcd", digital(skip=("c6",)))
    write_vcd(HERE / "adc_no_cal_done.vcd", digital(cal_done=False))
    print("wrote the cut and broken records", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
