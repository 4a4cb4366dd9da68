"""Full-scale settling times."""

import os

import numpy as np
import pytest

from tacmir.crossings import read_figures
from tacmir.delay import MeasureError
from tacmir.settling import CAPACITANCES_FF, final_crossing, step_times, table_cells

NS = 1e-9
VDD = 1.8
CASES = os.path.join(os.path.dirname(__file__), "cases")


def wave(points, step=0.05 * NS, stop=600 * NS):
    time = np.arange(0.0, stop + step / 2, step)
    return list(time), list(np.interp(time, [t * NS for t, _ in points], [v for _, v in points]))


def comparator(rise_ns, fall_ns):
    """High from rise_ns to fall_ns, with 1 ns edges centred on them."""
    return [(0, 0), (rise_ns - 0.5, 0), (rise_ns + 0.5, VDD), (fall_ns - 0.5, VDD), (fall_ns + 0.5, 0), (600, 0)]


def test_final_crossing_of_a_clean_step():
    time, values = wave(comparator(45.5, 300.5))
    assert final_crossing(time, values, VDD / 2, 20.5 * NS, 270.5 * NS, True) == pytest.approx(25 * NS, abs=1e-12)
    assert final_crossing(time, values, VDD / 2, 270.5 * NS, 520.5 * NS, False) == pytest.approx(30 * NS, abs=1e-12)


def test_final_crossing_after_ringing():
    # Rise at 30 ns, drop back at 40 ns, rise for good at 62 ns
    points = [(0, 0), (29.5, 0), (30.5, VDD), (39.5, VDD), (40.5, 0), (61.5, 0), (62.5, VDD), (600, VDD)]
    time, values = wave(points)
    assert final_crossing(time, values, VDD / 2, 20.5 * NS, 270.5 * NS, True) == pytest.approx(41.5 * NS, abs=1e-12)


def test_final_crossing_in_the_wrong_state_fails():
    time, values = wave(comparator(45.5, 200.5))
    with pytest.raises(MeasureError, match="not high"):
        final_crossing(time, values, VDD / 2, 20.5 * NS, 270.5 * NS, True)
    time, values = wave([(0, 0), (600, 0)])
    with pytest.raises(MeasureError, match="not high"):
        final_crossing(time, values, VDD / 2, 20.5 * NS, 270.5 * NS, True)


def test_final_crossing_without_a_switch_fails():
    time, values = wave([(0, VDD), (600, VDD)])
    with pytest.raises(MeasureError, match="no rising crossing"):
        final_crossing(time, values, VDD / 2, 20.5 * NS, 270.5 * NS, True)


def test_final_crossing_past_the_record_fails():
    time, values = wave(comparator(45.5, 300.5), stop=200 * NS)
    with pytest.raises(MeasureError, match="record ends"):
        final_crossing(time, values, VDD / 2, 20.5 * NS, 270.5 * NS, True)


@pytest.mark.parametrize("slow", [1, 4, 7])
def test_step_times_take_the_slowest_comparator(slow):
    record = {}
    for k in range(1, 8):
        rise, fall = (50.5, 310.5) if k == slow else (30.5 + k, 280.5 + k)
        record["time"], record[f"v(c{k})"] = wave(comparator(rise, fall))
    rise, fall = step_times(record, VDD, 20.5 * NS, 270.5 * NS, 520.5 * NS)
    assert rise == pytest.approx(30 * NS, abs=1e-12)
    assert fall == pytest.approx(40 * NS, abs=1e-12)


def test_step_times_need_every_comparator():
    record = {}
    for k in range(1, 7):
        record["time"], record[f"v(c{k})"] = wave(comparator(40.5, 290.5))
    with pytest.raises(KeyError, match="v\\(c7\\)"):
        step_times(record, VDD, 20.5 * NS, 270.5 * NS, 520.5 * NS)


def test_table_cells():
    figures = {f"{edge}_{ff}ff_ns": value for ff in CAPACITANCES_FF for edge, value in (("rise", ff / 10), ("fall", ff / 5))}
    cells = table_cells(figures)
    assert cells[100] == "10.0 / 20.0"
    assert cells[1000] == "100.0 / 200.0"
    del figures["fall_300ff_ns"]
    assert table_cells(figures)[300] == "failed"
    assert set(table_cells("signoff sim exited with 2").values()) == {"failed"}


def test_read_figures():
    figures = read_figures(os.path.join(CASES, "crossings", "ss_hot.trim", "spec", "trim", "ss_hot", "command.log"))
    assert figures["threshold_error_lsb"] == pytest.approx(0.31)
    assert figures["lsb_ua"] == pytest.approx(0.9931)
    assert "trim" not in figures
