"""Comparator delay measurements."""

import math

import numpy as np
import pytest

from tacmir import delay
from tacmir.delay import MeasureError, crossing, edge_delay, level_at, settling

NS = 1e-9
VDD = 1.8


def piecewise(*signals, step=0.01 * NS, stop=140 * NS):
    # Sample on one shared grid
    corners = [t * NS for signal in signals for t, _ in signal]
    grid = np.union1d(np.arange(0.0, stop + step / 2, step), corners)
    sampled = [np.interp(grid, [t * NS for t, _ in signal], [v for _, v in signal]) for signal in signals]
    return [list(grid)] + [list(values) for values in sampled]


def toggle_record(vdd=VDD):
    # Cross the gate midpoint at 22.5 and 81.5 ns
    gate = [(0, 0.60), (20.5, 0.60), (24.5, 0.70), (80.5, 0.70), (82.5, 0.60), (140, 0.60)]

    # Cross 0.9 V at 33 and 95 ns
    out = [(0, 0.0), (30, 0.0), (36, VDD), (90, VDD), (100, 0.0), (140, 0.0)]
    rise = 30 + 6 * (vdd / 2) / VDD
    fall = 100 - 10 * (vdd / 2) / VDD

    # Switch comparator 2 4 ns later
    other = [(0, 0.0), (34, 0.0), (40, VDD), (94, VDD), (104, 0.0), (140, 0.0)]

    time, gate, out, other = piecewise(gate, out, other)
    return {"time": time, "v(x1.n_gate)": gate, "v(c3)": out, "v(c2)": other}, rise, fall


def test_crossing_rising_and_falling():
    time, values = piecewise([(0, 0.0), (30, 0.0), (36, VDD), (90, VDD), (100, 0.0), (140, 0.0)])
    assert crossing(time, values, 0.9, 20.5 * NS, True) == pytest.approx(33 * NS, abs=1e-15)
    assert crossing(time, values, 0.9, 20.5 * NS, False) == pytest.approx(95 * NS, abs=1e-15)
    assert crossing(time, values, 0.45, 0.0, True) == pytest.approx(31.5 * NS, abs=1e-15)
    assert crossing(time, values, 0.45, 40 * NS, False) == pytest.approx(97.5 * NS, abs=1e-15)


def test_crossing_interpolates_between_samples():
    time = [0.0, 1 * NS, 2 * NS, 3 * NS]
    assert crossing(time, [0.0, 0.2, 1.0, 1.0], 0.6, 0.0, True) == pytest.approx(1.5 * NS, abs=1e-18)
    assert crossing(time, [1.0, 0.8, 0.0, 0.0], 0.6, 0.0, False) == pytest.approx(1.25 * NS, abs=1e-18)


def test_crossing_takes_the_first_after_the_start():
    time, values = piecewise([(0, 0.0), (10, 1.0), (20, 0.0), (50, 1.0), (60, 0.0), (140, 0.0)])
    assert crossing(time, values, 0.5, 0.0, True) == pytest.approx(5 * NS, abs=1e-15)
    assert crossing(time, values, 0.5, 12 * NS, True) == pytest.approx(35 * NS, abs=1e-15)
    assert crossing(time, values, 0.5, 0.0, False) == pytest.approx(15 * NS, abs=1e-15)
    assert crossing(time, values, 0.5, 16 * NS, False) == pytest.approx(55 * NS, abs=1e-15)


@pytest.mark.parametrize(
    "after, rising, message",
    [
        (40 * NS, True, "no rising crossing of 0.9 after 40.0 ns"),
        (100 * NS, False, "no falling crossing of 0.9 after 100.0 ns"),
        (150 * NS, True, "no rising crossing of 0.9 after 150.0 ns"),
    ],
)
def test_crossing_missing(after, rising, message):
    time, values = piecewise([(0, 0.0), (30, 0.0), (36, VDD), (90, VDD), (100, 0.0), (140, 0.0)])
    with pytest.raises(MeasureError, match=message):
        crossing(time, values, 0.9, after, rising)


@pytest.mark.parametrize("time, values", [([], []), ([0.0], [0.0]), ([0.0, 1 * NS], [0.5, 0.5])])
def test_crossing_in_a_record_without_one(time, values):
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(time, values, 0.5, 0.0, True)


def test_crossing_ignores_a_crossing_before_the_start():
    time = [0.0, 10 * NS, 20 * NS, 30 * NS, 40 * NS]
    values = [0.0, 1.0, 1.0, 0.0, 1.0]
    assert crossing(time, values, 0.5, 8 * NS, True) == pytest.approx(35 * NS, abs=1e-15)


def test_level_at_interpolates():
    time = [0.0, 10 * NS, 20 * NS]
    values = [0.2, 1.2, -0.8]
    assert level_at(time, values, 0.0) == pytest.approx(0.2, abs=1e-12)
    assert level_at(time, values, 2.5 * NS) == pytest.approx(0.45, abs=1e-12)
    assert level_at(time, values, 10 * NS) == pytest.approx(1.2, abs=1e-12)
    assert level_at(time, values, 15 * NS) == pytest.approx(0.2, abs=1e-12)
    assert level_at(time, values, 20 * NS) == pytest.approx(-0.8, abs=1e-12)


@pytest.mark.parametrize("time, values", [([0.0, 10 * NS, 20 * NS], [0.0, 1.0, 2.0]), ([], []), ([0.0], [1.0])])
def test_level_at_past_the_end(time, values):
    with pytest.raises(MeasureError, match="record ends before 30.0 ns"):
        level_at(time, values, 30 * NS)


def test_level_at_before_the_start():
    with pytest.raises(MeasureError):
        level_at([10 * NS, 20 * NS, 30 * NS], [0.0, 1.0, 2.0], 0.0)


@pytest.mark.parametrize("share, decades", [(0.1, 1), (0.01, 2), (0.001, 3)])
@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_settling_of_an_exponential(share, decades, direction):
    # Step 0.3 V either way at 10 ns
    tau, start, step = 2 * NS, 10 * NS, 1e-12
    time = np.arange(0.0, 100 * NS, step)
    rise = 1 - np.exp(-np.clip(time - start, 0.0, None) / tau)
    values = 0.5 + direction * 0.3 * rise

    settle = settling(list(time), list(values), start, 90 * NS, share)
    assert settle == pytest.approx(tau * math.log(10**decades), abs=2 * step)


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_settling_takes_the_last_exit_from_the_band(direction):
    # Overshoot, dip in, leave until 17.333 ns
    corners = [(0, 0.0), (10, 0.0), (12, 1.3), (14, 0.95), (16, 1.15), (20, 1.0), (140, 1.0)]
    time, values = piecewise([(t, direction * v) for t, v in corners], step=1e-12, stop=100 * NS)
    settle = settling(time, values, 10 * NS, 90 * NS, 0.1)
    assert settle == pytest.approx(22 / 3 * NS, abs=2e-12)


def test_settling_ignores_samples_outside_the_window():
    # Settle at 11.8 ns between glitches before the start and after the end
    corners = [(0, 0.0), (4, 0.0), (5, 3.0), (6, 0.0), (10, 0.0), (12, 1.0)]
    corners += [(95, 1.0), (96, -2.0), (97, 1.0), (140, 1.0)]
    time, values = piecewise(corners)
    assert settling(time, values, 10 * NS, 90 * NS, 0.1) == pytest.approx(1.8 * NS, abs=0.011 * NS)


def test_settling_without_a_step():
    time, values = piecewise([(0, 0.7), (140, 0.7)])
    with pytest.raises(MeasureError, match="no step to settle"):
        settling(time, values, 10 * NS, 90 * NS, 0.1)


@pytest.mark.parametrize("vdd", [1.8, 1.6])
def test_edge_delay_rising_and_falling(vdd):
    record, rise, fall = toggle_record(vdd)
    assert edge_delay(record, 3, 20.5 * NS, 80 * NS, vdd, True) == pytest.approx((rise - 22.5) * NS, abs=1e-15)
    assert edge_delay(record, 3, 80.5 * NS, 140 * NS, vdd, False) == pytest.approx((fall - 81.5) * NS, abs=1e-15)


def test_edge_delay_reads_comparator_k():
    record, _, _ = toggle_record()
    assert edge_delay(record, 3, 20.5 * NS, 80 * NS, VDD, True) == pytest.approx(10.5 * NS, abs=1e-15)
    assert edge_delay(record, 2, 20.5 * NS, 80 * NS, VDD, True) == pytest.approx(14.5 * NS, abs=1e-15)
    assert edge_delay(record, 3, 80.5 * NS, 140 * NS, VDD, False) == pytest.approx(13.5 * NS, abs=1e-15)
    assert edge_delay(record, 2, 80.5 * NS, 140 * NS, VDD, False) == pytest.approx(17.5 * NS, abs=1e-15)


def test_edge_delay_follows_a_falling_gate_line():
    # Mirror the gate line, so the rising output follows a falling gate
    record, _, _ = toggle_record()
    record["v(x1.n_gate)"] = [1.3 - v for v in record["v(x1.n_gate)"]]
    assert edge_delay(record, 3, 20.5 * NS, 80 * NS, VDD, True) == pytest.approx(10.5 * NS, abs=1e-15)
    assert edge_delay(record, 3, 80.5 * NS, 140 * NS, VDD, False) == pytest.approx(13.5 * NS, abs=1e-15)


def test_edge_delay_missing_output_crossing():
    record, _, _ = toggle_record()
    record["v(c3)"] = [0.0] * len(record["time"])
    with pytest.raises(MeasureError, match="no rising crossing of 0.9 after 20.5 ns"):
        edge_delay(record, 3, 20.5 * NS, 80 * NS, VDD, True)


def test_edge_delay_flat_gate_line():
    record, _, _ = toggle_record()
    record["v(x1.n_gate)"] = [0.6] * len(record["time"])
    with pytest.raises(MeasureError, match="crossing of 0.6 after 20.5 ns"):
        edge_delay(record, 3, 20.5 * NS, 80 * NS, VDD, True)


@pytest.mark.parametrize("name", ["v(c3)", "v(x1.n_gate)", "time"])
def test_edge_delay_missing_vector(name):
    record, _, _ = toggle_record()
    del record[name]
    with pytest.raises(KeyError, match=name.replace("(", r"\(").replace(")", r"\)")):
        edge_delay(record, 3, 20.5 * NS, 80 * NS, VDD, True)


def test_edge_delay_output_must_switch_before_the_next_edge():
    record, _, _ = toggle_record()
    with pytest.raises(MeasureError):
        edge_delay(record, 3, 20.5 * NS, 80 * NS, VDD, False)


# Range-end steps: seven outputs on one grid, a window from 5 to 45 ns
def outputs(changes, start_code, step=0.01 * NS, stop=90 * NS):
    """Outputs that start at start_code's thermometer and switch in 0.2 ns at the given
    (ns, k, high) changes."""
    levels = {k: [(0, VDD if k <= start_code else 0.0)] for k in range(1, 8)}
    for time, k, high in sorted(changes):
        last = levels[k][-1][1]
        levels[k] += [(time - 0.1, last), (time + 0.1, VDD if high else 0.0)]
    for k in levels:
        levels[k].append((stop / NS, levels[k][-1][1]))
    grid, *values = piecewise(*[levels[k] for k in range(1, 8)], step=step, stop=stop)
    record = {"time": grid}
    record.update({f"v(c{k})": values[k - 1] for k in range(1, 8)})
    return record


def test_final_states_take_the_last_output_to_settle():
    # Step from code 0 to 3: c1 at 12 ns, c3 at 30 ns, c2 at 21 ns with a glitch on c5
    record = outputs([(12, 1, True), (30, 3, True), (21, 2, True), (24, 5, True), (26, 5, False)], 0)
    held, right = delay.final_states(record, 5 * NS, 45 * NS, VDD, 3)
    assert right
    assert held == pytest.approx(25 * NS, abs=0.02 * NS)


@pytest.mark.parametrize("first, second", [(14, 33), (33, 14)])
def test_final_states_in_either_order(first, second):
    record = outputs([(first, 1, True), (second, 2, True)], 0)
    held, right = delay.final_states(record, 5 * NS, 45 * NS, VDD, 2)
    assert right
    assert held == pytest.approx(28 * NS, abs=0.02 * NS)


def test_final_states_falling_step():
    # From code 7 down to 2: the outputs fall, the last (c3) at 37.5 ns
    record = outputs([(10, k, False) for k in (4, 5, 6, 7)] + [(37.5, 3, False)], 7)
    held, right = delay.final_states(record, 5 * NS, 45 * NS, VDD, 2)
    assert right
    assert held == pytest.approx(32.5 * NS, abs=0.02 * NS)


@pytest.mark.parametrize("changes, code", [
    ([(12, 1, True), (14, 2, True)], 3),
    ([(12, 1, True), (14, 2, True), (20, 3, True)], 2),
    ([(12, 1, True), (44, 2, True), (44.5, 2, False)], 2),
])
def test_wrong_final_state_is_not_a_delay(changes, code):
    # A missing, an extra and a late-dropped output all end wrong
    record = outputs(changes, 0)
    _, right = delay.final_states(record, 5 * NS, 45 * NS, VDD, code)
    assert not right


def test_final_states_without_a_change():
    held, right = delay.final_states(outputs([], 4), 5 * NS, 45 * NS, VDD, 4)
    assert right and held == 0


def test_final_states_ignore_changes_outside_the_window():
    record = outputs([(3, 1, True), (50, 2, True)], 0)
    held, right = delay.final_states(record, 5 * NS, 45 * NS, VDD, 1)
    assert right and held == 0


def test_chain_holds_each_level_one_clock():
    flat = [value for point in delay.chain([-0.5e-6, 3.25e-6, 8.5e-6]) for value in point]
    wanted = [0.0, -0.5e-6, 5 * NS, -0.5e-6, 6 * NS, 3.25e-6, 45 * NS, 3.25e-6, 46 * NS, 8.5e-6, 1.0, 8.5e-6]
    assert flat == pytest.approx(wanted, abs=1e-18)


def test_step_plan_levels_and_codes():
    lsb = delay.NOMINAL_LSB
    plan = delay.step_plan(3.1e-6, 3)
    levels = [round(level / lsb, 3) for level, _, _ in plan]
    assert levels == [-0.5, 3.35, 8.5, 2.85, -0.5, 3.2, 8.5, 3.0, 2.6, 3.6, 2.6, 3.2, 3.6, 3.0]
    assert [kind for _, kind, _ in plan] == ["start", "range", "end", "range", "end", "range_01", "end",
                                             "range_01", "hold", "delay", "delay", "resolution", "hold",
                                             "resolution"]
    assert [code for _, _, code in plan] == [0, 3, 7, 2, 0, 3, 7, 2, 2, 3, 2, 3, 3, 2]


def test_measure_plan_times_each_window():
    # Two windows: -0.5 to code 1 (c1 up at 20 ns) and then up to 8.5 (unmeasured)
    lsb = delay.NOMINAL_LSB
    plan = [(-0.5 * lsb, "start", 0), (1.25 * lsb, "range", 1), (8.5 * lsb, "end", 7)]
    changes = [(20, 1, True)] + [(50, k, True) for k in range(2, 8)]
    found = delay.measure_plan(outputs(changes, 0), 1, plan, VDD)
    assert found["range"] == pytest.approx([15 * NS], abs=0.02 * NS)


def test_measure_plan_marks_a_wrong_end():
    lsb = delay.NOMINAL_LSB
    plan = [(-0.5 * lsb, "start", 0), (1.25 * lsb, "range", 1)]
    found = delay.measure_plan(outputs([(20, 1, True), (30, 2, True)], 0), 1, plan, VDD)
    assert found["range"] == [None]


@pytest.mark.parametrize("times, worst, wrong", [
    ([12e-9, 31e-9, 20e-9], 31.0, 0),
    ([31e-9, 12e-9], 31.0, 0),
    ([12e-9, None, 20e-9], None, 1),
    ([None, None], None, 2),
])
def test_worst_step(times, worst, wrong):
    found, count = delay.worst_step(times, "range_step")
    assert count == wrong
    assert found == (None if worst is None else pytest.approx(worst))
