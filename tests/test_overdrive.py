"""Comparator delay against overdrive."""

import numpy as np
import pytest

from tacmir.overdrive import (FIRST_STEP, HOLD, OVERDRIVES_LSB, TIMED, csv_rows, figure_name, toggle_delays,
                              toggle_levels, worst_cell)
from tacmir.trim import NOMINAL_LSB

NS = 1e-9
VDD = 1.8
CORNERS = {"tt": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}}


def record_of(delays_ns, k=4, step=0.05 * NS):
    """Gate line stepping 10 mV at each level change (up on odd levels of each triple), and
    c_k following the gate line's midpoint crossing by the given (rise, fall) delays."""
    stop = FIRST_STEP + 3 * len(delays_ns) * HOLD
    time = np.arange(0.0, stop + step / 2, step)
    gate_points, out_points = [(0.0, 0.60)], [(0.0, 0.0)]
    for index, (rise_ns, fall_ns) in enumerate(delays_ns):
        up = FIRST_STEP + (3 * index) * HOLD
        down = up + HOLD
        # The gate line moves 1 ns after each level change and ramps over 2 ns, so its
        # midpoint crossing is 2 ns after the change
        for start, level in ((up, 0.61), (down, 0.60)):
            gate_points += [(start + 1 * NS, gate_points[-1][1]), (start + 3 * NS, level)]
        for start, delay, level in ((up, rise_ns, VDD), (down, fall_ns, 0.0)):
            middle = start + 2 * NS + delay * NS
            out_points += [(middle - 0.1 * NS, out_points[-1][1]), (middle + 0.1 * NS, level)]
    gate_points.append((stop, gate_points[-1][1]))
    out_points.append((stop, out_points[-1][1]))
    return {"time": list(time),
            "v(x1.n_gate)": list(np.interp(time, *zip(*gate_points))),
            f"v(c{k})": list(np.interp(time, *zip(*out_points)))}


def test_levels_toggle_about_the_threshold():
    levels = toggle_levels(4e-6, (0.1, 0.5))
    lsb = NOMINAL_LSB
    assert levels == pytest.approx([4e-6 - 0.1 * lsb, 4e-6 + 0.1 * lsb, 4e-6 - 0.1 * lsb,
                                    4e-6 - 0.5 * lsb, 4e-6 + 0.5 * lsb, 4e-6 - 0.5 * lsb])


def test_delays_of_a_known_record():
    # Unequal rise and fall delays, shrinking with overdrive, so a swapped edge shows
    delays = [(40.0, 30.0), (20.0, 15.0), (10.0, 8.0), (5.0, 4.0), (3.0, 2.5)]
    found = toggle_delays(record_of(delays), 4, VDD)
    assert list(found) == list(OVERDRIVES_LSB)
    for overdrive, (rise_ns, fall_ns) in zip(OVERDRIVES_LSB, delays):
        rise, fall = found[overdrive]
        assert rise == pytest.approx(rise_ns * NS, abs=0.02 * NS)
        assert fall == pytest.approx(fall_ns * NS, abs=0.02 * NS)


def test_an_output_that_never_switches_gives_no_delay():
    record = record_of([(10.0, 8.0)] * len(OVERDRIVES_LSB))
    record["v(c4)"] = [0.0] * len(record["time"])
    found = toggle_delays(record, 4, VDD)
    assert all(delays == (None, None) for delays in found.values())


def test_a_missing_output_fails():
    record = record_of([(10.0, 8.0)] * len(OVERDRIVES_LSB))
    with pytest.raises(KeyError):
        toggle_delays(record, 7, VDD)


def figures_with(worst_k, worst_ns):
    figures = {}
    for k in TIMED:
        for overdrive in OVERDRIVES_LSB:
            figures[figure_name(k, overdrive, "rise")] = 3.0 + k * 0.1
            figures[figure_name(k, overdrive, "fall")] = 2.0
    figures[figure_name(worst_k, 0.5, "fall")] = worst_ns
    return figures


@pytest.mark.parametrize("worst_k", TIMED)
def test_worst_cell_takes_the_slowest_comparator_and_edge(worst_k):
    assert worst_cell(figures_with(worst_k, 9.25), 0.5) == "9.25"
    assert worst_cell(figures_with(worst_k, 9.25), 0.1) == "3.70"


def test_worst_cell_of_a_missing_or_failed_run():
    figures = figures_with(4, 9.25)
    del figures[figure_name(1, 0.2, "rise")]
    assert worst_cell(figures, 0.2) == "failed"
    figures[figure_name(1, 0.2, "rise")] = float("nan")
    assert worst_cell(figures, 0.2) == "failed"
    assert worst_cell("signoff sim exited with 2", 0.5) == "failed"


def test_csv_rows_say_which_failed():
    figures = figures_with(4, 9.25)
    del figures[figure_name(7, 1.0, "fall")]
    rows = csv_rows({"tt": figures}, CORNERS)
    assert len(rows) == len(TIMED) * len(OVERDRIVES_LSB)
    row = next(row for row in rows if row[5] == 4 and row[6] == "0.5")
    assert row[7:] == ["3.400", "9.250", "9.250", "ok"]
    row = next(row for row in rows if row[5] == 7 and row[6] == "1")
    assert row[7:] == ["", "", "", "failed: no figure printed"]
    rows = csv_rows({"tt": "not run, or its record is unreadable"}, CORNERS)
    assert all(row[-1] == "failed: not run, or its record is unreadable" for row in rows)
