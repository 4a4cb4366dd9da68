"""Static linearity from ramp records."""

from pathlib import Path

import numpy as np
import pytest

from tacmir import linearity
from tacmir.linearity import NoTransitionError
from tacmir.records import read_wrdata

CASES = Path(__file__).parent / "cases"
LSB = 1e-6


def load(name):
    table = read_wrdata(CASES / name, ["time", "input_a", "code"])
    return table["input_a"], table["code"]


def levels_lsb(name):
    inputs, codes = load(name)
    levels, counts = linearity.thresholds(inputs, codes)
    return levels / LSB, counts


def test_staircase_thresholds_sit_between_steps():
    # Four samples at each k + 0.5 LSB, so the last-below or first-above rule reads k -/+ 0.5
    levels, counts = levels_lsb("staircase.txt")
    np.testing.assert_allclose(levels, [1, 2, 3, 4, 5, 6, 7], rtol=0, atol=1e-12)
    np.testing.assert_array_equal(counts, [4, 8, 12, 16, 20, 24, 28])
    assert linearity.dnl(levels)[1] == pytest.approx(0, abs=1e-12)
    assert linearity.inl(levels)[1] == pytest.approx(0, abs=1e-12)
    worst, _ = linearity.threshold_error(levels * LSB, LSB)
    assert worst == pytest.approx(0, abs=1e-9)


def test_ramp_with_worst_first():
    # Place T_1..T_7 on odd sixteenths of an LSB between samples 1/8 LSB apart
    levels, counts = levels_lsb("ramp_worst_first.txt")
    np.testing.assert_allclose(levels, [0.5625, 2.0625, 3.0625, 3.9375, 4.9375, 5.9375, 6.9375], rtol=0, atol=1e-12)
    np.testing.assert_array_equal(counts, [9, 21, 29, 36, 44, 52, 60])

    # Widths 1.5, 1, 0.875, 1, 1, 1 over Q = 6.375 / 6 = 1.0625
    q = 1.0625
    values, worst = linearity.dnl(levels)
    widths = np.array([1.5, 1, 0.875, 1, 1, 1])
    np.testing.assert_allclose(values, widths / q - 1, atol=1e-12)
    assert worst == pytest.approx(1.5 / q - 1, abs=1e-12)

    # Check end-point INL, worst at k = 2
    values, worst = linearity.inl(levels)
    expected = [0, 1.5 / q - 1, 2.5 / q - 2, 3.375 / q - 3, 4.375 / q - 4, 5.375 / q - 5, 0]
    np.testing.assert_allclose(values, expected, atol=1e-12)
    assert worst == pytest.approx(1.5 / q - 1, abs=1e-12)

    # Check the threshold error, worst at k = 1 with T_1 = 0.5625
    worst, k = linearity.threshold_error(levels * LSB, LSB)
    assert (worst, k) == (pytest.approx(0.4375, abs=1e-9), 1)


def test_ramp_with_worst_last():
    levels, counts = levels_lsb("ramp_worst_last.txt")
    np.testing.assert_allclose(levels, [1.0625, 2.0625, 3.0625, 4.0625, 4.9375, 5.9375, 7.4375], rtol=0, atol=1e-12)

    # Widths 1, 1, 1, 0.875, 1, 1.5 over Q = 1.0625
    q = 1.0625
    values, worst = linearity.dnl(levels)
    widths = np.array([1, 1, 1, 0.875, 1, 1.5])
    np.testing.assert_allclose(values, widths / q - 1, atol=1e-12)
    assert worst == pytest.approx(1.5 / q - 1, abs=1e-12)

    # Check end-point INL, worst at k = 6 and negative
    values, worst = linearity.inl(levels)
    expected = [0, 1 / q - 1, 2 / q - 2, 3 / q - 3, 3.875 / q - 4, 4.875 / q - 5, 0]
    np.testing.assert_allclose(values, expected, atol=1e-12)
    assert values[5] < 0
    assert worst == pytest.approx(5 - 4.875 / q, abs=1e-12)

    # Check the threshold error, worst at k = 7 with T_7 = 7.4375
    worst, k = linearity.threshold_error(levels * LSB, LSB)
    assert (worst, k) == (pytest.approx(0.4375, abs=1e-9), 7)


def test_threshold_error_takes_the_sign_away():
    levels = np.array([1.0, 2.0, 2.7, 4.0, 5.0, 6.0, 7.2]) * LSB
    worst, k = linearity.threshold_error(levels, LSB)
    assert (worst, k) == (pytest.approx(0.3), 3)

    # Scale by the LSB given, not by the measured code width
    worst, k = linearity.threshold_error(levels, 2 * LSB)
    assert (worst, k) == (pytest.approx((14 - 7.2) / 2), 7)


def test_missing_code_has_zero_width():
    inputs, codes = load("ramp_missing_code.txt")
    levels, counts = linearity.thresholds(inputs, codes)
    np.testing.assert_allclose(levels / LSB, [1.0625, 2.0625, 3.5625, 3.5625, 5.0625, 6.0625, 7.0625], atol=1e-12)
    np.testing.assert_array_equal(counts, [13, 21, 33, 33, 45, 53, 61])
    assert linearity.missing_codes(codes, levels) == 1

    # Widths 1, 1.5, 0, 1.5, 1, 1 over Q = 1
    values, worst = linearity.dnl(levels)
    np.testing.assert_allclose(values, [0, 0.5, -1, 0.5, 0, 0], atol=1e-12)
    assert worst == pytest.approx(1.0, abs=1e-12)
    values, worst = linearity.inl(levels)
    np.testing.assert_allclose(values, [0, 0, 0.5, -0.5, 0, 0, 0], atol=1e-12)
    assert linearity.code_errors(inputs, codes, LSB) == 0


def test_no_missing_code_on_a_full_ramp():
    inputs, codes = load("ramp_worst_first.txt")
    levels, _ = linearity.thresholds(inputs, codes)
    assert linearity.missing_codes(codes, levels) == 0


def test_glitches_are_code_errors():
    # Code 2 at 3.25 LSB after code 3 falls; code 7 at 5.5 LSB is two codes high and code 5 after it falls
    inputs, codes = load("ramp_glitches.txt")
    assert linearity.code_errors(inputs, codes, LSB) == 3

    # Count the glitches into n_3, n_6 and n_7 of the k + 1/16 LSB ramp
    levels, counts = linearity.thresholds(inputs, codes)
    np.testing.assert_array_equal(counts, [13, 21, 30, 37, 45, 52, 60])
    np.testing.assert_allclose(levels / LSB, [1.0625, 2.0625, 3.1875, 4.0625, 5.0625, 5.9375, 6.9375], atol=1e-12)


def test_clean_ramps_have_no_code_errors():
    for name in ["staircase.txt", "ramp_worst_first.txt", "ramp_worst_last.txt", "ramp_truncated.txt"]:
        inputs, codes = load(name)
        assert linearity.code_errors(inputs, codes, LSB) == 0, name


def test_every_falling_code_counts():
    # Step from 8.5 to 4.5 LSB with code 7 to 4, then code 3 on a held 4.5 LSB less 1e-7 LSB
    inputs, codes = load("ramp_step_down.txt")
    assert linearity.code_errors(inputs, codes, LSB) == 2


def test_ideal_code_is_floor_clamped():
    inputs = np.array([-0.5, 0.0, 0.999, 1.0, 6.5, 7.0, 8.5]) * LSB
    np.testing.assert_array_equal(linearity.ideal_codes(inputs, LSB), [0, 0, 0, 1, 6, 7, 7])


def test_truncated_ramp_misses_thresholds():
    inputs, codes = load("ramp_truncated.txt")
    with pytest.raises(NoTransitionError, match=r"\[5, 6, 7\]"):
        linearity.thresholds(inputs, codes)

    # Return NaN for the uncrossed thresholds and count their codes as missing
    levels, counts = linearity.thresholds(inputs, codes, partial=True)
    np.testing.assert_allclose(levels[:4] / LSB, [1.0625, 2.0625, 3.0625, 4.0625], atol=1e-12)
    assert np.all(np.isnan(levels[4:]))
    np.testing.assert_array_equal(counts, [13, 21, 29, 37, 45, 45, 45])
    assert linearity.missing_codes(codes, levels) == 3
    for measure in (linearity.dnl, linearity.inl):
        with pytest.raises(NoTransitionError, match=r"\[5, 6, 7\]"):
            measure(levels)
    with pytest.raises(NoTransitionError):
        linearity.threshold_error(levels, LSB)


def test_record_without_the_lowest_code():
    inputs, codes = load("staircase.txt")
    levels, counts = linearity.thresholds(inputs[4:], codes[4:], partial=True)
    assert np.isnan(levels[0])
    assert counts[0] == 0
    np.testing.assert_allclose(levels[1:] / LSB, [2, 3, 4, 5, 6, 7], atol=1e-12)
    assert linearity.missing_codes(codes[4:], levels) == 1


@pytest.mark.parametrize(
    "name, message",
    [("ramp_fractional_code.txt", "not a whole number"), ("ramp_code_too_high.txt", r"outside 0\.\.7")],
)
def test_bad_codes_are_refused(name, message):
    inputs, codes = load(name)
    with pytest.raises(ValueError, match=message):
        linearity.thresholds(inputs, codes)
    with pytest.raises(ValueError, match=message):
        linearity.code_errors(inputs, codes, LSB)


def test_bad_samples_are_refused():
    with pytest.raises(ValueError, match="one length"):
        linearity.thresholds([0.0, 1e-6, 2e-6], [0, 1])
    with pytest.raises(ValueError, match="at least 2"):
        linearity.thresholds([1e-6], [1])
    with pytest.raises(ValueError, match="not finite"):
        linearity.thresholds([0.0, np.nan], [0, 1])
    with pytest.raises(ValueError, match="LSB must be positive"):
        linearity.code_errors([0.0, 1e-6], [0, 1], 0.0)
    with pytest.raises(ValueError, match="7 thresholds"):
        linearity.dnl([1.0, 2.0, 3.0])
    with pytest.raises(ValueError, match="T_7 is not above T_1"):
        linearity.inl([1.0] * 7)
