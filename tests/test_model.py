"""Model bench computations."""

import math
from pathlib import Path

import numpy as np
import pytest

from tacmir import model
from tacmir.enob import check_coherent
from tacmir.model import ModelError

CASES = Path(__file__).parent / "cases"
LSB = 1e-6

# Unequal bit steps, so that a swapped bit or a wrong mid code shows
STEPS = [61e-9, 127e-9, 244e-9, 509e-9, 1013e-9]


def test_bit_steps_refer_each_bit_to_the_column():
    base = 2.0e-6
    currents = {0: base}
    currents.update({1 << bit: base + 0.98 * step for bit, step in enumerate(STEPS)})
    np.testing.assert_allclose(model.bit_steps(currents, 0.98), STEPS, rtol=1e-12)


@pytest.mark.parametrize("gain", [0.0, -0.98])
def test_bit_steps_refuse_a_gain_that_is_not_positive(gain):
    currents = {code: 1e-6 * code for code in model.DAC_CODES}
    with pytest.raises(ModelError, match="mirror gain"):
        model.bit_steps(currents, gain)


def test_bit_steps_need_every_single_bit_code():
    currents = {code: 1e-6 * code for code in model.DAC_CODES if code != 8}
    with pytest.raises(ModelError, match=r"codes \[8\]"):
        model.bit_steps(currents, 1.0)


def test_mirror_gain_known_answer_and_sign():
    # One microampere more into IIN draws 0.97 uA more from the held x
    assert model.mirror_gain(5.0e-6, 4.03e-6, 4.0e-6, 5.0e-6) == pytest.approx(0.97, rel=1e-12)
    with pytest.raises(ModelError, match="not positive"):
        model.mirror_gain(4.03e-6, 5.0e-6, 4.0e-6, 5.0e-6)
    with pytest.raises(ModelError, match="did not move"):
        model.mirror_gain(5.0e-6, 4.03e-6, 4.0e-6, 4.0e-6)


@pytest.mark.parametrize("code, added", [
    (16, 0.0),
    (0, -STEPS[4]),
    (31, sum(STEPS[:4])),
    (5, STEPS[0] + STEPS[2] - STEPS[4]),
    (24, STEPS[3]),
    (1, STEPS[0] - STEPS[4]),
])
def test_threshold_at_known_codes(code, added):
    assert model.threshold_at(3e-6, STEPS, code) == pytest.approx(3e-6 + added, abs=1e-18)


def test_untrimmed_from_inverts_threshold_at():
    for code in range(32):
        trimmed = model.threshold_at(4.2e-6, STEPS, code)
        assert model.untrimmed_from(trimmed, STEPS, code) == pytest.approx(4.2e-6, abs=1e-18)


@pytest.mark.parametrize("code", [-1, 32])
def test_codes_outside_the_dac_fail(code):
    with pytest.raises(ModelError, match="outside 0 to 31"):
        model.threshold_at(1e-6, STEPS, code)


def gate_of(current):
    """A gate line that rises with the log of the splitter's current, as in weak inversion."""
    return 0.5 + 0.036 * np.log((current + 3e-6) / 1e-6)


def test_tap_level_inverts_the_gate_line_between_points():
    # The straight line over 0.2 LSB either side misses the curve by under 2 nA
    currents = np.linspace(0.5e-6, 7.5e-6, 57)
    for level in (1.03e-6, 3.0e-6, 6.98e-6):
        found = model.tap_level(currents, gate_of(currents), float(gate_of(level)))
        assert found == pytest.approx(level, abs=2e-9)


def test_tap_level_does_not_depend_on_the_order_of_points():
    currents = np.array([4.2e-6, 3.8e-6, 4.05e-6, 3.9e-6, 4.1e-6])
    gate = float(gate_of(4.0e-6))
    forward = model.tap_level(currents, gate_of(currents), gate)
    backward = model.tap_level(currents[::-1], gate_of(currents[::-1]), gate)
    assert forward == pytest.approx(backward, abs=1e-15)
    assert forward == pytest.approx(4.0e-6, abs=2e-9)


def test_tap_level_extrapolates_a_little_beyond_the_points():
    currents = np.array([6.80e-6, 6.85e-6, 6.90e-6, 6.95e-6])
    found = model.tap_level(currents, gate_of(currents), float(gate_of(7.03e-6)))
    assert found == pytest.approx(7.03e-6, abs=2e-9)
    found = model.tap_level(currents, gate_of(currents), float(gate_of(6.70e-6)))
    assert found == pytest.approx(6.70e-6, abs=2e-9)


def test_tap_level_refuses_a_gate_far_beyond_the_points():
    currents = np.array([3.9e-6, 4.0e-6, 4.1e-6])
    with pytest.raises(ModelError, match="beyond the measured map"):
        model.tap_level(currents, gate_of(currents), float(gate_of(5.0e-6)))


def test_tap_level_takes_repeated_points():
    currents = np.array([3.9e-6, 4.0e-6, 4.0e-6, 4.1e-6, 4.1e-6])
    found = model.tap_level(currents, gate_of(currents), float(gate_of(4.05e-6)))
    assert found == pytest.approx(4.05e-6, abs=2e-9)


def test_tap_level_widens_to_the_next_distinct_current():
    # The chord from 2.0 to 2.5 uA misses the curve by 4 nA at 2.1 uA
    currents = np.array([2.0e-6, 2.0e-6, 2.5e-6])
    found = model.tap_level(currents, gate_of(currents), float(gate_of(2.1e-6)))
    assert found == pytest.approx(2.1e-6, abs=5e-9)


@pytest.mark.parametrize("currents, gates, message", [
    ([1e-6, 1.1e-6, 1.2e-6], [0.62, 0.61, 0.60], "does not rise"),
    ([1e-6, 1e-6, 1e-6], [0.60, 0.60, 0.60], "no two distinct"),
    ([1e-6, 2e-6, 3e-6], [0.60, math.nan, 0.62], "not finite"),
    ([1e-6, 2e-6], [0.60, 0.61, 0.62], "two or more"),
    ([1e-6], [0.60], "two or more"),
])
def test_tap_level_refuses_a_garbled_map(currents, gates, message):
    with pytest.raises(ModelError, match=message):
        model.tap_level(currents, gates, 0.605)


def test_pin_line_known_answer():
    currents = np.array([-0.5e-6, 1e-6, 4e-6, 8.5e-6])
    voltage, resistance = model.pin_line(currents, 0.553 + 1.05e3 * currents)
    assert voltage == pytest.approx(0.553, abs=1e-12)
    assert resistance == pytest.approx(1.05e3, rel=1e-9)


@pytest.mark.parametrize("currents, voltages, message", [
    ([1e-6, 1e-6, 1e-6], [0.55, 0.56, 0.57], "distinct currents"),
    ([1e-6, 2e-6, 3e-6], [0.57, 0.56, 0.55], "not positive"),
    ([1e-6], [0.55], "distinct currents"),
])
def test_pin_line_refuses_bad_points(currents, voltages, message):
    with pytest.raises(ModelError, match=message):
        model.pin_line(currents, voltages)


def test_pole_time_constant_known_answer():
    # A single pole crosses half its swing after tau ln 2
    tau = model.pole_time_constant(6e-9, 8e-9)
    assert tau == pytest.approx(7e-9 / math.log(2), rel=1e-12)
    assert tau * math.log(2) == pytest.approx(7e-9, rel=1e-12)


@pytest.mark.parametrize("rise, fall", [(0.0, 8e-9), (6e-9, -1e-9), (math.nan, 8e-9)])
def test_pole_time_constant_refuses_bad_delays(rise, fall):
    with pytest.raises(ModelError, match="not both positive"):
        model.pole_time_constant(rise, fall)


def ramp_output(currents, threshold, vdd=1.8, width=2e-9):
    return np.clip((currents - threshold) / width + 0.5, 0, 1) * vdd


def test_threshold_crossings_interpolate_each_output():
    currents = np.arange(-0.5e-6, 8.5e-6, 1e-9)
    levels = [1.0213e-6, 1.9871e-6, 3.1004e-6, 3.9512e-6, 5.0007e-6, 5.9733e-6, 6.9898e-6]
    outputs = [ramp_output(currents, level) for level in levels]
    found = model.threshold_crossings(currents, outputs, 0.9)
    np.testing.assert_allclose(found, levels, atol=1e-13)


@pytest.mark.parametrize("change, message", [
    (lambda currents, values: values * 0, "0 times"),
    (lambda currents, values: np.where(currents > 5e-6, 0.0, values), "2 times"),
    (lambda currents, values: np.full_like(values, 1.8), "starting high"),
    (lambda currents, values: values[:-1], "points against"),
])
def test_threshold_crossings_refuse_bad_outputs(change, message):
    currents = np.arange(0.0, 8e-6, 1e-8)
    values = ramp_output(currents, 3e-6)
    with pytest.raises(ModelError, match=message):
        model.threshold_crossings(currents, [ramp_output(currents, 1e-6), change(currents, values)], 0.9)


TRANSISTOR = [1.02e-6, 1.96e-6, 3.12e-6, 3.96e-6, 4.99e-6, 5.96e-6, 6.93e-6]


@pytest.mark.parametrize("index", [0, 6])
def test_worst_mismatch_in_either_order(index):
    found = list(TRANSISTOR)
    for k in range(7):
        found[k] += (0.01 if k % 2 else -0.02) * LSB
    found[index] += 0.07 * LSB
    worst, comparator = model.worst_mismatch(found, TRANSISTOR, LSB)
    assert comparator == index + 1
    assert worst == pytest.approx(abs(0.07 + (0.01 if index % 2 else -0.02)), rel=1e-9)

    # Swap the roles: the difference is absolute
    assert model.worst_mismatch(TRANSISTOR, found, LSB) == (pytest.approx(worst, rel=1e-12), comparator)


def test_worst_mismatch_scales_with_the_lsb():
    found = [level + 0.05e-6 for level in TRANSISTOR]
    assert model.worst_mismatch(found, TRANSISTOR, 1e-6)[0] == pytest.approx(0.05)
    assert model.worst_mismatch(found, TRANSISTOR, 0.5e-6)[0] == pytest.approx(0.1)


@pytest.mark.parametrize("found, lsb, message", [
    (TRANSISTOR[:6], LSB, "7 thresholds"),
    (TRANSISTOR[:6] + [math.nan], LSB, "not finite"),
    (TRANSISTOR, 0.0, "not positive"),
])
def test_worst_mismatch_refuses_bad_input(found, lsb, message):
    with pytest.raises(ModelError, match=message):
        model.worst_mismatch(found, TRANSISTOR, lsb)


def test_model_card_lists_every_parameter():
    card = model.model_card({"untrimmed1": 1.02e-6, "tau4": 12.3e-9}, name="card")
    assert card.splitlines() == [".model card tacmir_core_model", "+ untrimmed1=1.02e-06", "+ tau4=1.23e-08"]


@pytest.mark.parametrize("parameters, message", [
    ({"untrimmed1": math.nan}, "not a finite number"),
    ({"untrimmed1": "1u"}, "not a finite number"),
    ({"Untrimmed 1": 1e-6}, "parameter name"),
])
def test_model_card_refuses_bad_parameters(parameters, message):
    with pytest.raises(ModelError, match=message):
        model.model_card(parameters)


def test_sine_is_coherent_and_the_deck_long_enough():
    assert check_coherent(model.CYCLES, model.RECORD) == model.CYCLES
    release_edge = model.RELEASE - (model.RELEASE - model.FIRST_EDGE) % model.CLOCK
    last_read = release_edge + (model.CAL_EDGE + model.RECORD) * model.CLOCK + model.CLOCK / 2
    assert model.record_stop() > last_read + model.CLOCK


# Logic record: clk rises at 10 + 40 n ns, rst_n at 95 ns and cal_done 0.3 ns after edge 8.
# The conversion sampled on edge n shows on B from 1 ns after edge n + 1, as n mod 8.
PERIOD = 40e-9


def edge(n):
    return 10e-9 + PERIOD * n


def logic_signals(edges=40, unknown_at=None):
    clk = [(0.0, 0)]
    for n in range(edges):
        clk += [(edge(n), 1), (edge(n) + PERIOD / 2, 0)]
    code = [(0.0, 2)]
    for n in range(7, edges - 1):
        code.append((edge(n + 1) + 1e-9, n % 8))
    signals = {"clk": clk, "rst_n": [(0.0, 0), (95e-9, 1)], "cal_done": [(0.0, 0), (edge(8) + 0.3e-9, 1)]}
    for position, name in enumerate(model.CODE_BITS):
        signals[name] = [(time, None if time == unknown_at else (value >> position) & 1) for time, value in code]
    return signals


def test_sampled_codes_follow_the_edge_numbered_latency():
    conversions = model.sampled_codes(logic_signals(), 20)
    assert conversions.codes == [n % 8 for n in range(7, 27)]
    assert conversions.times == pytest.approx([edge(n) for n in range(7, 27)])
    assert conversions.calibrated == pytest.approx(edge(8) + 0.3e-9)
    assert conversions.period == pytest.approx(PERIOD)
    assert conversions.cycles == 6


def test_sampled_codes_need_the_whole_record():
    with pytest.raises(ModelError, match="record ends"):
        model.sampled_codes(logic_signals(edges=30), 30)


def test_sampled_codes_refuse_an_unknown_bit():
    with pytest.raises(ModelError, match="unknown"):
        model.sampled_codes(logic_signals(unknown_at=edge(12) + 1e-9), 20)


def test_read_logic_takes_the_bench_signals():
    signals = model.read_logic(CASES / "adc_short.vcd")
    assert set(signals) == {"clk", "rst_n", "cal_done", "b0", "b1", "b2"} | {f"trim{bit}" for bit in range(35)}


def test_read_logic_refuses_a_dump_without_b1():
    with pytest.raises(ModelError, match="b1"):
        model.read_logic(CASES / "adc_no_b1.vcd")
