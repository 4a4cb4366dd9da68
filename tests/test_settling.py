"""Full-scale settling times."""

import os

import numpy as np
import pytest

from tacmir.crossings import read_figures
from tacmir.delay import MeasureError
from tacmir.settling import (CAPACITANCES_FF, csv_rows, extra_crossings, final_crossing, ringing, step_times, table_cells,
                              write_table)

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


def test_extra_crossings():
    time, values = wave(comparator(45.5, 300.5))
    assert extra_crossings(time, values, VDD / 2, 20.5 * NS, 270.5 * NS) == 0
    points = [(0, 0), (29.5, 0), (30.5, VDD), (39.5, VDD), (40.5, 0), (61.5, 0), (62.5, VDD), (600, VDD)]
    time, values = wave(points)
    assert extra_crossings(time, values, VDD / 2, 20.5 * NS, 270.5 * NS) == 2
    with pytest.raises(MeasureError, match="no crossing"):
        extra_crossings(time, values, VDD / 2, 100 * NS, 270.5 * NS)


@pytest.mark.parametrize("ringer", [1, 7])
def test_ringing_sums_over_comparators_and_keeps_the_edges_apart(ringer):
    record = {}
    for k in range(1, 8):
        if k == ringer:
            points = [(0, 0), (29.5, 0), (30.5, VDD), (39.5, VDD), (40.5, 0), (61.5, 0), (62.5, VDD),
                      (299.5, VDD), (300.5, 0), (600, 0)]
        else:
            points = comparator(30.5 + k, 280.5 + k)
        record["time"], record[f"v(c{k})"] = wave(points)
    assert ringing(record, VDD, 20.5 * NS, 270.5 * NS, 520.5 * NS) == (2, 0)


def with_extra(figures, rise_extra=0, fall_extra=0):
    for ff in CAPACITANCES_FF:
        figures.setdefault(f"rise_{ff}ff_extra", rise_extra)
        figures.setdefault(f"fall_{ff}ff_extra", fall_extra)
    return figures


def test_table_cells():
    figures = with_extra({f"{edge}_{ff}ff_ns": value for ff in CAPACITANCES_FF
                          for edge, value in (("rise", ff / 10), ("fall", ff / 5))})
    cells = table_cells(figures)
    assert cells[100] == "10.0 / 20.0"
    assert cells[1000] == "100.0 / 200.0"
    figures["rise_700ff_extra"] = 2
    assert table_cells(figures)[700] == "70.0* / 140.0"
    figures["fall_700ff_extra"] = 1
    assert table_cells(figures)[700] == "70.0* / 140.0*"
    del figures["fall_300ff_ns"]
    assert table_cells(figures)[300] == "failed"
    del figures["rise_200ff_extra"]
    assert table_cells(figures)[200] == "failed"
    assert set(table_cells("signoff sim exited with 2").values()) == {"failed"}
    figures["rise_500ff_ns"] = float("nan")
    assert table_cells(figures)[500] == "failed"


CORNERS = {"tt": {"process": "tt", "vdd": 1.8, "temp": 27},
           "ss_cold": {"process": "ss", "vdd": 1.62, "temp": 0, "res": "high", "cap": "high"}}


def test_csv_rows_mark_failures_and_never_zero():
    good = with_extra({f"{edge}_{ff}ff_ns": value for ff in CAPACITANCES_FF
                       for edge, value in (("rise", 20 + ff / 100), ("fall", 30.0))})
    good["fall_1000ff_ns"] = 41.25
    good["rise_1000ff_extra"] = 3
    missing = dict(good)
    del missing["rise_200ff_ns"]
    rows = csv_rows({"tt": good, "ss_cold": missing}, CORNERS)
    assert len(rows) == 2 * len(CAPACITANCES_FF)
    assert rows[0] == ["tt", "tt", "1.8", "27", "typical", 100, "21.000", "30.000", "30.000", "0", "0", "ok"]
    assert rows[len(CAPACITANCES_FF) - 1][6:] == ["30.000", "41.250", "41.250", "3", "0", "ok"]
    broken = rows[len(CAPACITANCES_FF) + 1]
    assert broken[:6] == ["ss_cold", "ss", "1.62", "0", "high", 200]
    assert broken[6:] == ["", "", "", "", "", "failed: no figure printed"]
    crashed = csv_rows({"tt": "signoff sim exited with 2"}, CORNERS)
    assert {tuple(row[6:]) for row in crashed} == {("", "", "", "", "", "failed: signoff sim exited with 2")}


def test_table_and_csv_are_written_together(tmp_path):
    good = with_extra({f"{edge}_{ff}ff_ns": 25.0 for ff in CAPACITANCES_FF for edge in ("rise", "fall")})
    path = tmp_path / "settling.rst"
    write_table({"tt": good, "ss_cold": "not run, or its record is unreadable"}, CORNERS, "commit abc1234, on today",
                "make settling", str(path))
    text = path.read_text()
    assert "from commit abc1234, on today" in text
    assert "- ss_cold: not run, or its record is unreadable" in text
    lines = (tmp_path / "settling.csv").read_text().splitlines()
    assert lines[0] == ("corner,process,vdd_v,temp_c,passives,column_ff,step_up_ns,step_down_ns,worst_ns,"
                        "extra_crossings_up,extra_crossings_down,status")
    assert len(lines) == 1 + 2 * len(CAPACITANCES_FF)


def test_read_figures():
    figures = read_figures(os.path.join(CASES, "crossings", "ss_hot.trim", "spec", "trim", "ss_hot", "command.log"))
    assert figures["threshold_error_lsb"] == pytest.approx(0.31)
    assert figures["lsb_ua"] == pytest.approx(0.9931)
    assert "trim" not in figures
