"""Simulator record readers."""

from pathlib import Path

import numpy as np
import pytest

from tacmir.records import (
    RecordError,
    falling_edges,
    find_signal,
    interpolate,
    read_vcd,
    read_wrdata,
    rising_edges,
    time_average,
    value_at,
)

CASES = Path(__file__).parent / "cases"
COLUMNS = ["time", "a_v", "vdd_current_a"]


def test_wrdata_columns_by_position():
    table = read_wrdata(CASES / "wrdata_good.txt", COLUMNS)
    assert list(table) == COLUMNS
    np.testing.assert_array_equal(table["time"], [0.0, 1e-9, 3e-9])
    np.testing.assert_array_equal(table["a_v"], [0.0, 0.9, 1.8])
    np.testing.assert_array_equal(table["vdd_current_a"], [-1e-3, -1.5e-3, -2e-3])


@pytest.mark.parametrize("columns", [COLUMNS[:2], COLUMNS + ["extra"]])
def test_wrdata_column_count_must_match(columns):
    with pytest.raises(RecordError, match=r"wrdata_good.txt:1: 3 columns in the header"):
        read_wrdata(CASES / "wrdata_good.txt", columns)


@pytest.mark.parametrize(
    "name, where, message",
    [
        ("wrdata_text_field.txt", ":3:", "field 2 is not a number: 'abc'"),
        ("wrdata_short_row.txt", ":3:", "2 fields, expected 3"),
        ("wrdata_nan_field.txt", ":3:", "field 2 is not finite"),
        ("wrdata_time_backwards.txt", ":4:", "time goes backwards"),
        ("wrdata_no_header.txt", ":1:", "no header of vector names"),
        ("wrdata_header_only.txt", ":", "0 data rows, at least 2 needed"),
        ("wrdata_empty.txt", ":", "empty file"),
        ("wrdata_absent.txt", ":", "file not found"),
    ],
)
def test_wrdata_refuses_bad_files(name, where, message):
    with pytest.raises(RecordError) as caught:
        read_wrdata(CASES / name, COLUMNS)
    text = str(caught.value)
    assert f"{name}{where}" in text
    assert message in text


def test_vcd_scopes_vectors_and_aliases():
    signals = read_vcd(CASES / "vcd_scoped.vcd")
    clock = [(0.0, 0), (1e-9, 1), (2e-9, None), (2.5e-9, 1), (3e-9, 0), (4e-9, None), (4.1e-9, 0), (5e-9, 1)]
    assert signals == {
        "top.clk": clock,
        "top.xlogic.b0": [(0.0, None), (1.5e-9, 0)],
        "top.xlogic.bus": [(0.0, 0), (2e-9, None), (2.5e-9, 5)],
        "top.xlogic.q[3]": [(0.0, None), (2.5e-9, 1)],
        "x1.cal_done": [(0.0, 0), (3e-9, 1)],
        "clk_alias": clock,
    }


def test_vcd_reads_ngspice_ids_and_femtoseconds(tmp_path):
    # Ids such as $ and 0 are what ngspice hands out to its fourth and sixteenth nodes
    path = tmp_path / "nodes.vcd"
    path.write_text(
        "$version ngspice $end\n$timescale 1 fs $end\n"
        "$var wire 1 $ d $end\n$var wire 1 0 e $end\n$enddefinitions $end\n"
        "$dumpvars\n0$\n10\n$end\n#1328000\nx$\n#1628000\n1$\n00\n"
    )
    assert read_vcd(path) == {"d": [(0.0, 0), (1.328e-9, None), (1.628e-9, 1)], "e": [(0.0, 1), (1.628e-9, 0)]}


@pytest.mark.parametrize(
    "name, line, message",
    [
        ("vcd_unknown_section.vcd", 2, "unexpected '$foo'"),
        ("vcd_real_value.vcd", 8, "unparsed value change 'r1.5'"),
        ("vcd_undeclared_id.vcd", 8, "undeclared id '%'"),
        ("vcd_time_backwards.vcd", 9, "time 100 goes back from 200"),
        ("vcd_no_enddefinitions.vcd", 3, "unexpected '#0' in the definitions"),
        ("vcd_no_timescale.vcd", 2, "no $timescale"),
        ("vcd_bad_timescale.vcd", 1, "unreadable $timescale '3 ns'"),
        ("vcd_open_dumpvars.vcd", 7, "$dumpvars never closed"),
        ("vcd_bad_vector.vcd", 5, "bad vector value 'b102'"),
    ],
)
def test_vcd_refuses_bad_files(name, line, message):
    with pytest.raises(RecordError) as caught:
        read_vcd(CASES / name)
    assert f"{name}:{line}: " in str(caught.value)
    assert message in str(caught.value)


@pytest.mark.parametrize("name, message", [("vcd_empty.vcd", "empty file"), ("vcd_absent.vcd", "file not found")])
def test_vcd_refuses_empty_or_absent_files(name, message):
    with pytest.raises(RecordError, match=message):
        read_vcd(CASES / name)


def test_edges_pass_over_unknown_values():
    clock = read_vcd(CASES / "vcd_scoped.vcd")["top.clk"]

    # Keep 0, x, 1 as one edge and drop 1, x, 1 and 0, x, 0
    np.testing.assert_array_equal(rising_edges(clock), [1e-9, 5e-9])
    np.testing.assert_array_equal(falling_edges(clock), [3e-9])


def test_edges_refuse_vectors():
    with pytest.raises(ValueError, match="vector"):
        rising_edges([(0.0, 0), (1e-9, 5)])


def test_value_at_takes_the_change_at_or_before():
    clock = read_vcd(CASES / "vcd_scoped.vcd")["top.clk"]
    assert value_at(clock, -1e-9) is None
    assert value_at(clock, 0.0) == 0
    assert value_at(clock, 0.999e-9) == 0
    assert value_at(clock, 1e-9) == 1
    assert value_at(clock, 2.2e-9) is None
    assert value_at(clock, 2.5e-9) == 1
    assert value_at(clock, 9e-9) == 1


def test_find_signal_by_last_name():
    signals = read_vcd(CASES / "vcd_scoped.vcd")
    assert find_signal(signals, "cal_done") == [(0.0, 0), (3e-9, 1)]
    assert find_signal(signals, "b0") == [(0.0, None), (1.5e-9, 0)]
    assert find_signal(signals, "q[3]") == [(0.0, None), (2.5e-9, 1)]

    # Prefer an exact name, refuse a shared last name and an absent one
    both = {"clk": [(0.0, 1)], "x1.clk": [(0.0, 0)], "x2.clk": [(0.0, 0)], "x1.b0": [], "x2.b0": []}
    assert find_signal(both, "clk") == [(0.0, 1)]
    with pytest.raises(KeyError, match="ambiguous"):
        find_signal(both, "b0")
    with pytest.raises(KeyError, match="not in the record"):
        find_signal(both, "rst_n")


def test_interpolate_inside_the_record():
    time = [0.0, 1e-9, 3e-9]
    values = [0.0, 1.0, 0.0]
    np.testing.assert_allclose(interpolate(time, values, [0.0, 0.25e-9, 2e-9, 3e-9]), [0.0, 0.25, 0.5, 0.0])
    with pytest.raises(ValueError, match="outside the record"):
        interpolate(time, values, [1e-9, 3.1e-9])
    with pytest.raises(ValueError, match="outside the record"):
        interpolate(time, values, -1e-12)


def test_time_average_weights_by_time():
    # Crowd rows where the level is low, so that a plain mean of rows reads low
    time = np.array([0, 1, 2, 3, 4, 5, 10]) * 1e-9
    values = np.array([2, 2, 2, 2, 2, 2, 12], dtype=float)
    assert np.mean(values) == pytest.approx(24 / 7)
    assert time_average(time, values, 0.0, 10e-9) == pytest.approx((2 * 5 + 35) / 10, rel=1e-12)

    # Clip the window inside rows: level 2 on [1, 5] ns, ramp to 7 at 7.5 ns
    assert time_average(time, values, 1e-9, 7.5e-9) == pytest.approx((2 * 4 + 2.5 * 4.5) / 6.5, rel=1e-12)
    with pytest.raises(ValueError, match="empty averaging window"):
        time_average(time, values, 5e-9, 5e-9)
    with pytest.raises(ValueError, match="outside the record"):
        time_average(time, values, 0.0, 11e-9)


def test_wrdata_dc_sweep_scale():
    table = read_wrdata(CASES / "wrdata_dc_sweep.txt", ["i-sweep", "pin_a", "c1_v"], scale="i-sweep")
    np.testing.assert_array_equal(table["i-sweep"], [-0.5e-6, 1e-6, 2e-6])
    np.testing.assert_array_equal(table["pin_a"], [-0.555e-6, 0.945e-6, 1.945e-6])


def test_wrdata_scale_must_be_the_one_named():
    with pytest.raises(RecordError, match=r"wrdata_dc_sweep.txt:1: first column is 'i-sweep', not time"):
        read_wrdata(CASES / "wrdata_dc_sweep.txt", ["time", "pin_a", "c1_v"])
    with pytest.raises(RecordError, match=r"wrdata_good.txt:1: first column is 'time', not i-sweep"):
        read_wrdata(CASES / "wrdata_good.txt", COLUMNS, scale="i-sweep")
