"""Hysteresis from a triangle about the threshold."""

import numpy as np
import pytest

from tacmir.delay import MeasureError
from tacmir.hysteresis import hysteresis_lsb, switching_currents, triangle, worst

NS = 1e-9
UA = 1e-6
VDD = 1.8
SETTLE = 100 * NS
LEG = 2000 * NS


def record(up_ua, down_ua, source_ua=3.0, span_ua=0.25, edge=2 * NS):
    """Pin current on the triangle, and an output that rises where the current passes
    up_ua on the way up and falls where it passes down_ua on the way down."""
    time = np.arange(0.0, SETTLE + 2 * LEG + 10 * NS, 0.5 * NS)
    offsets = np.interp(time, [t for t, _ in triangle(span_ua, SETTLE, LEG)], [o for _, o in triangle(span_ua, SETTLE, LEG)])
    current = (source_ua + offsets) * UA
    peak = SETTLE + LEG
    rise = SETTLE + (up_ua - (source_ua - span_ua)) / (2 * span_ua) * LEG
    fall = peak + ((source_ua + span_ua) - down_ua) / (2 * span_ua) * LEG
    output = np.interp(time, [0, rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2, 1],
                       [0, 0, VDD, VDD, 0, 0])
    return list(time), list(current), list(output)


def test_triangle_points():
    assert triangle(0.25, SETTLE, LEG) == [(0.0, -0.25), (SETTLE, -0.25), (SETTLE + LEG, 0.25),
                                           (SETTLE + 2 * LEG, -0.25), (1.0, -0.25)]


def test_switching_currents_known_answer():
    time, current, output = record(3.03, 2.98)
    up, down = switching_currents(time, current, output, VDD, SETTLE, LEG)
    assert up == pytest.approx(3.03 * UA, abs=1e-4 * UA)
    assert down == pytest.approx(2.98 * UA, abs=1e-4 * UA)
    assert hysteresis_lsb(up, down, 1 * UA) == pytest.approx(0.05, abs=2e-4)


def test_hysteresis_sign_and_lsb():
    time, current, output = record(2.99, 3.01)
    up, down = switching_currents(time, current, output, VDD, SETTLE, LEG)
    assert hysteresis_lsb(up, down, 1 * UA) == pytest.approx(-0.02, abs=2e-4)
    assert hysteresis_lsb(up, down, 0.5 * UA) == pytest.approx(-0.04, abs=4e-4)
    assert hysteresis_lsb(3.1 * UA, 3.0 * UA, 1 * UA) == pytest.approx(0.1)
    assert hysteresis_lsb(3.0 * UA, 3.1 * UA, 1 * UA) == pytest.approx(-0.1)


def test_switching_at_a_lower_supply():
    time, current, output = record(3.05, 2.95)
    output = [value * 1.62 / VDD for value in output]
    up, down = switching_currents(time, current, output, 1.62, SETTLE, LEG)
    assert (up - down) / UA == pytest.approx(0.1, abs=2e-4)


def test_output_that_never_rises():
    time, current, _ = record(3.0, 3.0)
    with pytest.raises(MeasureError, match="no rising crossing"):
        switching_currents(time, current, [0.0] * len(time), VDD, SETTLE, LEG)


def test_output_high_from_the_start():
    time, current, _ = record(3.0, 3.0)
    with pytest.raises(MeasureError, match="already high"):
        switching_currents(time, current, [VDD] * len(time), VDD, SETTLE, LEG)


def test_rise_after_the_top_fails():
    # Rise on the falling leg, at 3.2 uA after the peak
    time, current, _ = record(3.0, 3.0)
    rise = SETTLE + LEG + 0.1 * LEG
    output = list(np.interp(time, [0, rise, rise + 2 * NS, 1], [0, 0, VDD, VDD]))
    with pytest.raises(MeasureError, match="after the top"):
        switching_currents(time, current, output, VDD, SETTLE, LEG)


def test_fall_before_the_top_fails():
    time, current, _ = record(3.0, 3.0)
    rise, fall = SETTLE + 0.3 * LEG, SETTLE + 0.6 * LEG
    output = list(np.interp(time, [0, rise, rise + 2 * NS, fall, fall + 2 * NS, 1], [0, 0, VDD, VDD, 0, 0]))
    with pytest.raises(MeasureError, match="before the top"):
        switching_currents(time, current, output, VDD, SETTLE, LEG)


def test_output_that_never_falls():
    time, current, _ = record(3.0, 3.0)
    rise = SETTLE + 0.5 * LEG
    output = list(np.interp(time, [0, rise, rise + 2 * NS, 1], [0, 0, VDD, VDD]))
    with pytest.raises(MeasureError, match="no falling crossing"):
        switching_currents(time, current, output, VDD, SETTLE, LEG)


def test_missing_record():
    with pytest.raises(MeasureError):
        switching_currents([], [], [], VDD, SETTLE, LEG)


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
