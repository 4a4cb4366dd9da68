"""Hysteresis by bisection from each side of the threshold."""

import numpy as np
import pytest

from tacmir.delay import MeasureError
from tacmir.hysteresis import APPROACH, approach_start, end_state, hysteresis_lsb, threshold_from, worst

NS = 1e-9
UA = 1e-6
VDD = 1.8
STOP = 500 * NS
RESOLUTION = 1 / 256 * UA
PIN_OFFSET = 0.02 * UA


def schmitt(up, down):
    """A probe of a comparator that rises at up and falls at down, in amps, whose pin
    current runs PIN_OFFSET below the source."""
    def probe(start, level):
        high = level >= up if start < level else level > down
        return high, level - PIN_OFFSET
    return probe


def output(start_high, switch_ns=None, stop_ns=500):
    """Output wave that starts high or low and toggles once at switch_ns."""
    time = np.arange(0.0, stop_ns * NS + 0.25 * NS, 0.5 * NS)
    first = VDD if start_high else 0.0
    if switch_ns is None:
        return list(time), [first] * len(time)
    points = [0, (switch_ns - 1) * NS, (switch_ns + 1) * NS, 1]
    return list(time), list(np.interp(time, points, [first, first, VDD - first, VDD - first]))


def test_approach_starts_on_its_own_side():
    assert approach_start(3 * UA, True, 1 * UA) == pytest.approx((3 - APPROACH) * UA)
    assert approach_start(3 * UA, False, 1 * UA) == pytest.approx((3 + APPROACH) * UA)


def test_end_state_known_answers():
    assert end_state(*output(False, 120), VDD, True, STOP) is True
    assert end_state(*output(False), VDD, True, STOP) is False
    assert end_state(*output(True, 80), VDD, False, STOP) is False
    assert end_state(*output(True), VDD, False, STOP) is True


def test_end_state_at_a_lower_supply():
    time, values = output(False, 200)
    values = [value * 1.62 / VDD for value in values]
    assert end_state(time, values, 1.62, True, STOP) is True


def test_end_state_on_the_wrong_side_fails():
    with pytest.raises(MeasureError, match="high before the approach from below"):
        end_state(*output(True), VDD, True, STOP)
    with pytest.raises(MeasureError, match="low before the approach from above"):
        end_state(*output(False, 100), VDD, False, STOP)


def test_end_state_past_the_record_fails():
    with pytest.raises(MeasureError, match="record ends"):
        end_state(*output(False, 100, stop_ns=300), VDD, True, STOP)


def test_end_state_of_an_empty_record_fails():
    with pytest.raises(MeasureError, match="record ends"):
        end_state([], [], VDD, True, STOP)


def test_end_state_reads_the_last_point():
    # The last point of a transient lands a hair before its stop time
    time, values = output(False, 480)
    time[-1] = STOP * (1 - 1e-12)
    assert end_state(time, values, VDD, True, STOP) is True


@pytest.mark.parametrize("up, down", [(3.03, 2.98), (2.98, 3.03), (3.1, 2.9), (3.0, 3.0)])
def test_thresholds_from_each_side(up, down):
    probe = schmitt(up * UA, down * UA)
    found_up = threshold_from(probe, 3 * UA, True, 1 * UA)
    found_down = threshold_from(probe, 3 * UA, False, 1 * UA)
    assert found_up == pytest.approx(up * UA - PIN_OFFSET, abs=0.51 * RESOLUTION)
    assert found_down == pytest.approx(down * UA - PIN_OFFSET, abs=0.51 * RESOLUTION)
    assert hysteresis_lsb(found_up, found_down, 1 * UA) == pytest.approx(up - down, abs=1.01 * RESOLUTION / UA)


def test_threshold_outside_the_bracket_fails():
    with pytest.raises(MeasureError, match="approach from below: comparator still low"):
        threshold_from(schmitt(3.7 * UA, 2.9 * UA), 3 * UA, True, 1 * UA)
    with pytest.raises(MeasureError, match="approach from above: comparator already high"):
        threshold_from(schmitt(3.1 * UA, 2.2 * UA), 3 * UA, False, 1 * UA)


def test_hysteresis_sign_and_lsb():
    assert hysteresis_lsb(3.1 * UA, 3.0 * UA, 1 * UA) == pytest.approx(0.1)
    assert hysteresis_lsb(3.0 * UA, 3.1 * UA, 1 * UA) == pytest.approx(-0.1)
    assert hysteresis_lsb(3.1 * UA, 3.0 * UA, 0.5 * UA) == pytest.approx(0.2)


def test_zero_lsb_fails():
    with pytest.raises(MeasureError, match="LSB"):
        hysteresis_lsb(3.1 * UA, 3.0 * UA, 0.0)


@pytest.mark.parametrize("values", [[0.01, -0.05, 0.03], [0.03, -0.05, 0.01], [-0.05, 0.03, 0.01]])
def test_worst_keeps_the_sign_of_the_largest(values):
    assert worst(values) == -0.05


@pytest.mark.parametrize("values", [[0.02, 0.04], [0.04, 0.02]])
def test_worst_of_positive_values(values):
    assert worst(values) == 0.04


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError, match="no hysteresis"):
        worst([])
