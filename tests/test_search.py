"""Trim search and bisection."""

import math

import pytest

from tacmir.search import SearchError, binary_search, bisect

# Use unequal steps, so a wrong bit order shows
STEPS_NA = [3, 5, 2, 7, 4, 6, 1, 8, 5, 3, 9, 2, 4, 6, 3, 7, 5, 2, 8, 4, 6, 3, 5, 7, 2, 4, 9, 3, 6, 5, 4]
DAC_NA = [sum(STEPS_NA[:code]) for code in range(32)]


def largest_below(target):
    return max([0] + [code for code in range(1, 32) if DAC_NA[code] < target])


def searcher(target, trials):
    def keep(trial):
        trials.append(trial)
        return DAC_NA[trial] < target

    return keep


@pytest.mark.parametrize(
    "target, code, order",
    [
        (DAC_NA[1] - 0.5, 0, [16, 8, 4, 2, 1]),
        (DAC_NA[1], 0, [16, 8, 4, 2, 1]),
        (DAC_NA[1] + 0.5, 1, [16, 8, 4, 2, 1]),
        (DAC_NA[21] + 0.5, 21, [16, 24, 20, 22, 21]),
        (DAC_NA[21], 20, [16, 24, 20, 22, 21]),
        (DAC_NA[10] + 0.5, 10, [16, 8, 12, 10, 11]),
        (DAC_NA[31], 30, [16, 24, 28, 30, 31]),
        (DAC_NA[31] + 0.5, 31, [16, 24, 28, 30, 31]),
    ],
)
def test_binary_search_known_codes_and_trial_order(target, code, order):
    trials = []
    assert binary_search(searcher(target, trials)) == code
    assert trials == order


def test_binary_search_agrees_with_exhaustive_search():
    # Sweep targets across the DAC range
    for tenth in range(-10, 10 * DAC_NA[31] + 20):
        target = tenth / 10
        trials = []
        assert binary_search(searcher(target, trials)) == largest_below(target), f"target {target} nA"
        assert len(trials) == 5
        assert trials[0] == 16


def test_binary_search_bit_count():
    trials = []
    code = binary_search(lambda trial: trials.append(trial) or True, bits=3)
    assert code == 7
    assert trials == [4, 6, 7]


def brackets(threshold, low, high, steps):
    # Count whole widths below the threshold
    width = (high - low) / 2**steps
    index = math.floor((threshold - low) / width)
    return low + index * width, low + (index + 1) * width


@pytest.mark.parametrize("threshold", [0.3141, -0.777, -0.9990, 0.9990, 0.0001, -0.0001])
def test_bisect_converges_on_the_threshold(threshold):
    low, high = bisect(lambda x: x >= threshold, -1.0, 1.0, 10)
    assert high - low == pytest.approx(2 / 1024, rel=1e-12)
    assert low < threshold <= high
    expected_low, expected_high = brackets(threshold, -1.0, 1.0, 10)
    assert low == pytest.approx(expected_low, abs=1e-15)
    assert high == pytest.approx(expected_high, abs=1e-15)


def test_bisect_steps_set_the_width():
    for steps in (1, 4, 12):
        low, high = bisect(lambda x: x >= 2.3e-6, 1e-6, 5e-6, steps)
        assert high - low == pytest.approx(4e-6 / 2**steps, rel=1e-9)
        assert low < 2.3e-6 <= high


@pytest.mark.parametrize(
    "threshold, message",
    [
        (-1.5, "already high at the lower bound -1"),
        (-1.0, "already high at the lower bound -1"),
        (1.5, "still low at the upper bound 1"),
        (1.0000001, "still low at the upper bound 1"),
    ],
)
def test_bisect_threshold_outside_the_bracket(threshold, message):
    with pytest.raises(SearchError, match=message):
        bisect(lambda x: x >= threshold, -1.0, 1.0, 8)


@pytest.mark.parametrize("steps", [0, -1])
def test_bisect_needs_a_step(steps):
    calls = []
    with pytest.raises(SearchError, match="at least one step"):
        bisect(lambda x: calls.append(x) or True, -1.0, 1.0, steps)
    assert calls == []
