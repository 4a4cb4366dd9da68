"""Comparator delay bench"""

import sys

from tacmir.fixture import COMPARATORS, environment, open_core
from tacmir.search import bisect
from tacmir.spice import progress, report
from tacmir.trim import NOMINAL_LSB, calibrate, thresholds

# Clock-to-output of the tap register plus setup of the trim flop: 0.7 ns and 0.8 ns,
# the largest entries for sky130_fd_sc_hd__dfrtp_1 in the kit's ss, 100 C, 1.60 V Liberty
LOGIC_NS = 1.5
TOGGLE_STEP = 0.1e-9
SETTLE_SHARE = 0.1
WINDOW = 0.5
STEPS = 8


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


def toggles(core, k, source, vdd):
    """Overdrives of -0.5, +0.5, -0.5 LSB, then +0.1 after -0.5, and -0.1 after +0.5."""
    lsb = NOMINAL_LSB
    core.set_iin(source - 0.5 * lsb)
    plan = [(20e-9, 1.0), (80e-9, 0.0), (140e-9, 0.6), (200e-9, 1.0), (260e-9, 0.4)]
    points = [(0.0, 0.0)]
    level = 0.0
    for time, share in plan:
        points += [(time, level * lsb), (time + 1e-9, share * lsb)]
        level = share
    points.append((1.0, level * lsb))
    core.step_input(points)
    record = core.transient(TOGGLE_STEP, 320e-9, ["v(x1.n_gate)", f"v(c{k})"])
    core.step_input([(0.0, 0.0), (1.0, 0.0)])
    core.set_iin(0.0)
    delays = [
        edge_delay(record, k, 20.5e-9, 80e-9, vdd, True),
        edge_delay(record, k, 80.5e-9, 140e-9, vdd, False),
    ]
    resolution = [
        edge_delay(record, k, 140.5e-9, 200e-9, vdd, True),
        edge_delay(record, k, 260.5e-9, 320e-9, vdd, False),
    ]
    return delays, resolution


def tap_step(core, k, vdd):
    """Tap from k - 1 to k with the column set for a 0.1 LSB overdrive on comparator k.
    The column stays connected here, which loads the splitter input more than the
    calibration does, so the times are on the slow side."""
    core.set_input(True)
    core.set_tap(k)

    def is_high(amps):
        core.set_iin(amps)
        core.op()
        return core.comparator_high(k)

    low, high = bisect(is_high, -WINDOW * NOMINAL_LSB, WINDOW * NOMINAL_LSB, STEPS)
    core.set_iin((low + high) / 2 + 0.1 * NOMINAL_LSB)
    core.set_tap(k - 1)
    edge = 20e-9
    for index in range(3):
        before, after = ((k - 1) >> index) & 1, (k >> index) & 1
        if before != after:
            core.schedule(f"tap{index}", [(edge, after)])
    record = core.transient(TOGGLE_STEP, 300e-9, ["v(x1.n_gate)", f"v(c{k})"])
    for index in range(3):
        core.restore(f"tap{index}")
    core.set_tap(0)
    core.set_iin(0.0)
    time = record["time"]
    decision = crossing(time, record[f"v(c{k})"], vdd / 2, edge, True) - (edge + 0.25e-9)
    settle = settling(time, record["v(x1.n_gate)"], edge, 299e-9, SETTLE_SHARE)
    return decision * 1e9 + LOGIC_NS, settle * 1e9


def full_scale(core, vdd):
    """Column steps from -0.5 to 8.5 LSB and back through the standard source; the time
    until every comparator has its final state."""
    lsb = NOMINAL_LSB
    core.set_tap(0)
    core.set_input(True)
    core.set_iin(-0.5 * lsb)
    core.step_input([(0.0, 0.0), (20e-9, 0.0), (21e-9, 9 * lsb), (100e-9, 9 * lsb), (101e-9, 0.0), (1.0, 0.0)])
    vectors = [f"v(c{k})" for k in COMPARATORS] + [f"v(x1.xs{k}.x)" for k in COMPARATORS]
    record = core.transient(TOGGLE_STEP, 180e-9, vectors)
    core.step_input([(0.0, 0.0), (1.0, 0.0)])
    core.set_iin(0.0)
    time = record["time"]
    rise = max(crossing(time, record[f"v(c{k})"], vdd / 2, 20.5e-9, True) for k in COMPARATORS) - 20.5e-9
    fall = max(crossing(time, record[f"v(c{k})"], vdd / 2, 100.5e-9, False) for k in COMPARATORS) - 100.5e-9
    x_levels = [level_at(time, record[f"v(x1.xs{k}.x)"], at) for k in COMPARATORS for at in (99e-9, 179e-9)]
    return max(rise, fall) * 1e9, min(x_levels), max(x_levels)


def main():
    env = environment()
    vdd = env["vdd"]
    core = open_core(env, "delay.log")
    figures = {}

    progress("searching the trim codes with the tap")
    codes = calibrate(core)
    _, _, sources = thresholds(core, codes, WINDOW)

    delays, resolutions, decisions, settles = [], [], [], []
    for k in COMPARATORS:
        progress(f"toggling comparator {k} about its trimmed threshold")
        delay, resolution = toggles(core, k, sources[k - 1], vdd)
        delays += delay
        resolutions += resolution
        # The tap only steps for comparators 2 to 7; comparator 1 starts with the tap at 1
        if k > 1:
            progress(f"stepping the tap from {k - 1} to {k}")
            decision, settle = tap_step(core, k, vdd)
            decisions.append(decision)
            settles.append(settle)
        figures[f"delay_{k}_ns"] = max(delay) * 1e9

    progress("stepping the column over the full scale")
    step, x_low, x_high = full_scale(core, vdd)

    figures["delay_ns"] = max(delays) * 1e9
    figures["resolution_ns"] = max(resolutions) * 1e9
    figures["tap_decision_ns"] = max(decisions)
    figures["gate_settle_ns"] = max(settles)
    figures["step_ns"] = step
    figures["x_low_v"] = x_low
    figures["x_high_v"] = x_high
    report(figures)
    core.session.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
