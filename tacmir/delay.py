"""Comparator delay bench"""

import sys

from tacmir.fixture import COMPARATORS, environment, netlist_text, open_core, slice_probe
from tacmir.search import bisect
from tacmir.spice import progress, report
from tacmir.trim import NOMINAL_LSB, calibrate, thresholds

# Clock pin to the latest tap output of the routed logic at the slow Liberty with the 5%
# derate (2.43 ns, clock tree and port buffer included), plus the trim flop's setup (0.84 ns
# for sky130_fd_sc_hd__dfrtp_1 at ss, 100 C, 1.60 V), with no credit for its clock latency
LOGIC_NS = 3.3
# Print step and step ceiling of every transient. Crossings are interpolated between points,
# and at ss_cold 0.2 ns moved no row's figure by more than 0.04 ns against 0.1 ns (the gate
# line's 10 % settling time by 0.19 ns); the bench took 24.5 CPU minutes against 33.3 and 47.6 before
TOGGLE_STEP = 0.2e-9
SETTLE_SHARE = 0.1
WINDOW = 0.5
STEPS = 8
RANGE_ENDS = (-0.5, 8.5)
CLOCK = 40e-9
EDGE = 1e-9
FIRST_STEP = 5e-9
TAP_EDGE = 20e-9
TAP_STOP = 160e-9
WIDE_COLUMN = 300e-15
WIDE_HOLD = 2 * CLOCK
STANDARD_COLUMN = 100e-15
INJECTION = "Iinj 0 x1.tap_in 0"


class MeasureError(RuntimeError):
    pass


def crossing(time, values, level, after, rising, until=None):
    """First time in [after, until] at which values cross level in the given direction."""
    for index in range(1, len(time)):
        if time[index] < after:
            continue
        if until is not None and time[index - 1] > until:
            break
        before, now = values[index - 1], values[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            share = (level - before) / (now - before)
            when = time[index - 1] + share * (time[index] - time[index - 1])
            if when >= after and (until is None or when <= until):
                return when
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after * 1e9:.1f} ns")


def level_at(time, values, at):
    if time and at < time[0]:
        raise MeasureError(f"record starts after {at * 1e9:.1f} ns")
    for index in range(1, len(time)):
        if time[index] >= at:
            share = (at - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasureError(f"record ends before {at * 1e9:.1f} ns")


def settling(time, values, start, end, share):
    """Time after start until values stay within share of the step taken by end."""
    initial = level_at(time, values, start)
    final = level_at(time, values, end)
    band = abs(final - initial) * share
    if band == 0:
        raise MeasureError("no step to settle")
    last_outside = start
    for t, v in zip(time, values):
        if start <= t <= end and abs(v - final) > band:
            last_outside = t
    return last_outside - start


def edge_delay(record, k, edge, next_edge, vdd, rising):
    """Delay from the gate line's midpoint crossing to c_k at half the supply."""
    time, gate, out = record["time"], record["v(x1.n_gate)"], record[f"v(c{k})"]
    before = level_at(time, gate, edge)
    after = level_at(time, gate, next_edge - 1e-9)
    middle = (before + after) / 2
    gate_time = crossing(time, gate, middle, edge, after > before, next_edge)
    return crossing(time, out, vdd / 2, edge, rising, next_edge) - gate_time


def hold_time(time, values, start, end, threshold):
    """Time after start from which values stay on the side of threshold that they end on,
    and that side (True for above)."""
    final = level_at(time, values, end) > threshold
    settled = start
    for index in range(1, len(time)):
        if time[index] <= start or time[index - 1] >= end:
            continue
        before, now = values[index - 1], values[index]
        if (before > threshold) != (now > threshold):
            share = (threshold - before) / (now - before)
            when = time[index - 1] + share * (time[index] - time[index - 1])
            if start <= when <= end:
                settled = max(settled, when)
    return settled - start, final


def final_states(record, start, end, vdd, code):
    """Time after start until all seven outputs reach and hold their states at end, and
    whether those states are the thermometer code of the level."""
    time = record["time"]
    times, states = [], []
    for k in COMPARATORS:
        held, high = hold_time(time, record[f"v(c{k})"], start, end, vdd / 2)
        times.append(held)
        states.append(high)
    wanted = [k <= code for k in COMPARATORS]
    return max(times), states == wanted


def thermometer_text(states):
    return "".join("1" if high else "0" for high in reversed(states))


def chain(levels, first=FIRST_STEP, hold=CLOCK):
    """Source corners for a chain of levels (amperes), each held for hold after a 1 ns edge;
    the first level is the operating point."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:]):
        time = first + index * hold
        points += [(time, points[-1][1]), (time + EDGE, level)]
    points.append((1.0, levels[-1]))
    return points


def step_plan(source, k):
    """Levels for comparator k with its threshold at source: the range-end steps at 0.25
    and 0.1 LSB, then the toggles of 0.5 LSB and the 0.1 LSB resolution cases. Each entry
    is (level, kind, code due at the end of its clock)."""
    lsb = NOMINAL_LSB
    low, high = (end * lsb for end in RANGE_ENDS)
    plan = [(low, "start", 0)]
    for share, kind in ((0.25, "range"), (0.1, "range_01")):
        plan += [(source + share * lsb, kind, k), (high, "end", 7), (source - share * lsb, kind, k - 1)]
        if kind == "range":
            plan.append((low, "end", 0))
    plan += [
        (source - 0.5 * lsb, "hold", k - 1),
        (source + 0.5 * lsb, "delay", k),
        (source - 0.5 * lsb, "delay", k - 1),
        (source + 0.1 * lsb, "resolution", k),
        (source + 0.5 * lsb, "hold", k),
        (source - 0.1 * lsb, "resolution", k - 1),
    ]
    return plan


def wide_plan(source, k):
    """The 0.25 LSB range-end steps alone, for the wide column."""
    lsb = NOMINAL_LSB
    low, high = (end * lsb for end in RANGE_ENDS)
    return [(low, "start", 0), (source + 0.25 * lsb, "range", k), (high, "end", 7),
            (source - 0.25 * lsb, "range", k - 1)]


def measure_plan(record, k, plan, vdd, hold=CLOCK):
    """Figures of one chained transient by kind: range-end settling times, or None for a step
    whose outputs end in the wrong state, and the delays and resolutions."""
    found = {}
    for index, (_, kind, code) in enumerate(plan[1:]):
        start = FIRST_STEP + index * hold
        end = start + hold
        if kind.startswith("range"):
            held, right = final_states(record, start, end, vdd, code)
            if not right:
                states = [level_at(record["time"], record[f"v(c{j})"], end) > vdd / 2 for j in COMPARATORS]
                progress(f"  comparator {k}, {kind} step at {start * 1e9:.0f} ns ends at "
                         f"{thermometer_text(states)}, not code {code}")
            found.setdefault(kind, []).append(held if right else None)
        elif kind in ("delay", "resolution"):
            rising = plan[index + 1][0] > plan[index][0]
            found.setdefault(kind, []).append(edge_delay(record, k, start + EDGE / 2, end, vdd, rising))
    return found


def run_plan(core, plan, vectors, hold=CLOCK):
    """One transient through the plan's levels, from the operating point at its first."""
    core.set_iin(0.0)
    core.step_input(chain([level for level, _, _ in plan], hold=hold))
    stop = FIRST_STEP + (len(plan) - 1) * hold
    record = core.transient(TOGGLE_STEP, stop, vectors)
    core.step_input([(0.0, 0.0), (1.0, 0.0)])
    return record


def tap_step(core, k, vdd):
    """Tap from k - 1 to k as the calibration sees it: the column on the dummy diode, and a
    static current into the splitter input for 0.1 LSB of overdrive on comparator k."""
    core.set_input(False)
    core.set_tap(k)

    def is_high(amps):
        core.session.command(f"alter iinj = {amps!r}")
        core.op()
        return core.comparator_high(k)

    low, high = bisect(is_high, -WINDOW * NOMINAL_LSB, WINDOW * NOMINAL_LSB, STEPS)
    core.session.command(f"alter iinj = {(low + high) / 2 + 0.1 * NOMINAL_LSB!r}")
    core.set_tap(k - 1)
    for index in range(3):
        before, after = ((k - 1) >> index) & 1, (k >> index) & 1
        if before != after:
            core.schedule(f"tap{index}", [(TAP_EDGE, after)])
    record = core.transient(TOGGLE_STEP, TAP_STOP, ["v(x1.n_gate)", f"v(c{k})"])
    for index in range(3):
        core.restore(f"tap{index}")
    core.session.command("alter iinj = 0")
    core.set_tap(0)
    time = record["time"]
    decision = crossing(time, record[f"v(c{k})"], vdd / 2, TAP_EDGE, True) - (TAP_EDGE + 0.25e-9)
    settle = settling(time, record["v(x1.n_gate)"], TAP_EDGE, TAP_STOP - 1e-9, SETTLE_SHARE)
    return decision * 1e9 + LOGIC_NS, settle * 1e9


def full_scale(core, vdd, x_nodes):
    """Column steps from -0.5 to 8.5 LSB and back through the standard source; the time
    until every comparator has its final state."""
    lsb = NOMINAL_LSB
    core.set_tap(0)
    core.set_input(True)
    core.set_iin(-0.5 * lsb)
    core.step_input([(0.0, 0.0), (20e-9, 0.0), (21e-9, 9 * lsb), (100e-9, 9 * lsb), (101e-9, 0.0), (1.0, 0.0)])
    vectors = [f"v(c{k})" for k in COMPARATORS] + x_nodes
    record = core.transient(TOGGLE_STEP, 180e-9, vectors)
    core.step_input([(0.0, 0.0), (1.0, 0.0)])
    core.set_iin(0.0)
    time = record["time"]
    rise = max(crossing(time, record[f"v(c{k})"], vdd / 2, 20.5e-9, True) for k in COMPARATORS) - 20.5e-9
    fall = max(crossing(time, record[f"v(c{k})"], vdd / 2, 100.5e-9, False) for k in COMPARATORS) - 100.5e-9
    return max(rise, fall) * 1e9, record


def worst_step(times, name):
    """Worst settling time in ns, or None with a note where any step ends wrong."""
    wrong = sum(1 for time in times if time is None)
    if wrong:
        progress(f"{name}: {wrong} of {len(times)} steps end in the wrong state, so no time is printed")
        return None, wrong
    return max(times) * 1e9, 0


def main():
    env = environment()
    vdd = env["vdd"]
    netlist = netlist_text(env)
    x_nodes = [f"v({slice_probe(netlist, k, 'x')})" for k in COMPARATORS]
    # Plain Newton failed on 118 of this bench's 167 operating points at ss_cold, each time
    # after its 100 iterations, so they go straight to gmin stepping
    core = open_core(env, "delay.log", INJECTION, gmin_first=True)
    figures = {}

    progress("searching the trim codes with the tap")
    codes = calibrate(core)
    _, _, sources = thresholds(core, codes, WINDOW)

    found = {"range": [], "range_01": [], "range_300f": [], "delay": [], "resolution": []}
    decisions, settles, x_levels = [], [], []
    vectors = ["v(x1.n_gate)"] + [f"v(c{k})" for k in COMPARATORS] + x_nodes
    core.set_tap(0)
    core.set_input(True)
    for k in COMPARATORS:
        progress(f"stepping comparator {k} from the range ends and toggling it about its threshold")
        plan = step_plan(sources[k - 1], k)
        record = run_plan(core, plan, vectors)
        measured = measure_plan(record, k, plan, vdd)
        for kind in ("range", "range_01", "delay", "resolution"):
            found[kind] += measured[kind]
        x_levels += [value for node in x_nodes for value in record[node]]
        figures[f"delay_{k}_ns"] = max(measured["delay"]) * 1e9

    # Widen the column for the same range-end steps, each held two clocks so that a step
    # slower than one clock still gets a time
    core.session.command(f"alter cin = {WIDE_COLUMN!r}")
    for k in COMPARATORS:
        progress(f"stepping comparator {k} from the range ends with a {WIDE_COLUMN * 1e15:.0f} fF column")
        plan = wide_plan(sources[k - 1], k)
        record = run_plan(core, plan, vectors, WIDE_HOLD)
        found["range_300f"] += measure_plan(record, k, plan, vdd, WIDE_HOLD)["range"]
        x_levels += [value for node in x_nodes for value in record[node]]
    core.session.command(f"alter cin = {STANDARD_COLUMN!r}")

    for k in COMPARATORS:
        # The tap only steps for comparators 2 to 7; comparator 1 starts with the tap at 1
        if k > 1:
            progress(f"stepping the tap from {k - 1} to {k}")
            decision, settle = tap_step(core, k, vdd)
            decisions.append(decision)
            settles.append(settle)

    progress("stepping the column over the full scale")
    step, record = full_scale(core, vdd, x_nodes)
    x_levels += [value for node in x_nodes for value in record[node]]

    figures["delay_ns"] = max(found["delay"]) * 1e9
    figures["resolution_ns"] = max(found["resolution"]) * 1e9
    figures["tap_decision_ns"] = max(decisions)
    figures["gate_settle_ns"] = max(settles)
    figures["step_ns"] = step
    for kind, name in (("range", "range_step"), ("range_300f", "range_step_300f"), ("range_01", "range_step_01")):
        worst, wrong = worst_step(found[kind], name)
        if worst is not None:
            figures[f"{name}_ns"] = worst
        figures[f"{name}_wrong"] = wrong
    figures["x_low_v"] = min(x_levels)
    figures["x_high_v"] = max(x_levels)
    report(figures)
    core.session.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
