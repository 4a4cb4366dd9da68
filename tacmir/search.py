"""Trim search and threshold bisection"""


class SearchError(RuntimeError):
    pass


def binary_search(keep, bits=5):
    """The calibration's successive approximation: try each bit from the top and keep it
    where keep(trial code) says the threshold is still below the tap."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if keep(trial):
            code = trial
    return code


def bisect(is_high, low, high, steps):
    """Narrow [low, high] around the input where is_high turns true. An end that the
    bisection never moved is checked afterwards, so that a threshold outside the
    bracket fails instead of landing on the bracket's edge."""
    if steps < 1:
        raise SearchError("bisection needs at least one step")
    start_low, start_high = low, high
    for _ in range(steps):
        middle = (low + high) / 2
        if is_high(middle):
            high = middle
        else:
            low = middle
    if low == start_low and is_high(low):
        raise SearchError(f"comparator already high at the lower bound {low:.4g}")
    if high == start_high and not is_high(high):
        raise SearchError(f"comparator still low at the upper bound {high:.4g}")
    return low, high
