"""Comparator delay measurements."""

import math

import numpy as np
import pytest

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
