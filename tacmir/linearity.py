"""Static linearity from a ramp."""

import numpy as np

CODE_COUNT = 8
THRESHOLD_COUNT = CODE_COUNT - 1



class NoTransitionError(ValueError):
    """A code threshold that the record never crosses."""


def _samples(inputs, codes):
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if inputs.ndim != 1 or codes.ndim != 1 or len(inputs) != len(codes):
        raise ValueError(f"inputs and codes must be 1-D and of one length, got {inputs.shape} and {codes.shape}")
    if len(inputs) < 2:
        raise ValueError(f"{len(inputs)} samples, at least 2 needed")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("inputs contain a value that is not finite")
    return inputs, _codes(codes)


def _codes(codes):
    codes = np.asarray(codes)
    if codes.dtype.kind not in "iuf":
        raise ValueError(f"codes must be numbers, got {codes.dtype}")
    if codes.dtype.kind == "f" and not np.all(np.isfinite(codes) & (codes == np.round(codes))):
        raise ValueError("codes contain a value that is not a whole number")
    codes = codes.astype(int)
    if np.any((codes < 0) | (codes >= CODE_COUNT)):
        raise ValueError(f"codes outside 0..{CODE_COUNT - 1}")
    return codes


def _levels(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (THRESHOLD_COUNT,):
        raise ValueError(f"{THRESHOLD_COUNT} thresholds expected, got shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        missing = [int(k) + 1 for k in np.flatnonzero(~np.isfinite(levels))]
        raise NoTransitionError(f"thresholds {missing} are missing")
    return levels


def thresholds(inputs, codes, partial=False):
    """Code thresholds T_1..T_7 and counts n_1..n_7 from a ramp record.

    n_k is the number of samples with a code below k and T_k the mean of the
    sorted inputs at positions n_k - 1 and n_k. A threshold that the record
    never crosses raises NoTransitionError, or is NaN when `partial` is set.
    """
    inputs, codes = _samples(inputs, codes)
    ordered = np.sort(inputs)

    # Count the samples below each code
    counts = np.array([np.count_nonzero(codes < k) for k in range(1, CODE_COUNT)])

    # Place each threshold between its neighbours
    levels = np.full(THRESHOLD_COUNT, np.nan)
    crossed = (counts > 0) & (counts < len(inputs))
    below = counts[crossed]
    levels[crossed] = (ordered[below - 1] + ordered[below]) / 2
    if not partial and not np.all(crossed):
        missing = [int(k) + 1 for k in np.flatnonzero(~crossed)]
        raise NoTransitionError(f"the record never crosses thresholds {missing}")
    return levels, counts


def code_width(levels):
    """Average inner code width Q = (T_7 - T_1) / 6."""
    levels = _levels(levels)
    width = (levels[-1] - levels[0]) / (THRESHOLD_COUNT - 1)
    if not width > 0:
        raise ValueError(f"T_7 is not above T_1: {levels[0]:.6e} and {levels[-1]:.6e}")
    return width


def dnl(levels):
    """DNL_k = (T_(k+1) - T_k) / Q - 1 for k = 1..6, and the worst |DNL_k|."""
    levels = _levels(levels)
    values = np.diff(levels) / code_width(levels) - 1
    return values, float(np.max(np.abs(values)))


def inl(levels):
    """End-point INL_k = (T_k - T_1) / Q - (k - 1) for k = 1..7, and the worst |INL_k|."""
    levels = _levels(levels)
    values = (levels - levels[0]) / code_width(levels) - np.arange(THRESHOLD_COUNT)
    return values, float(np.max(np.abs(values)))


def missing_codes(codes, levels):
    """Codes that no sample shows, or inner codes whose measured width is not positive.

    A NaN threshold comes with codes that no sample shows, which count already.
    """
    codes = _codes(codes)
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (THRESHOLD_COUNT,):
        raise ValueError(f"{THRESHOLD_COUNT} thresholds expected, got shape {levels.shape}")

    # Collect unseen codes
    missing = set(range(CODE_COUNT)) - set(codes.tolist())

    # Add inner codes without width
    widths = np.diff(levels)
    for k in range(1, CODE_COUNT - 1):
        if np.isfinite(widths[k - 1]) and widths[k - 1] <= 0:
            missing.add(k)
    return len(missing)


def ideal_codes(inputs, lsb):
    """Ideal code clamp(floor(input / lsb), 0, 7)."""
    if not lsb > 0:
        raise ValueError(f"LSB must be positive, got {lsb!r}")
    return np.clip(np.floor(np.asarray(inputs, dtype=float) / lsb), 0, CODE_COUNT - 1).astype(int)


def code_errors(inputs, codes, lsb):
    """Samples more than one code from the ideal, or below the previous sample's code."""
    inputs, codes = _samples(inputs, codes)
    far = np.abs(codes - ideal_codes(inputs, lsb)) > 1

    # Flag falling codes
    falling = np.zeros(len(codes), dtype=bool)
    falling[1:] = codes[1:] < codes[:-1]
    return int(np.count_nonzero(far | falling))


def threshold_error(levels, lsb):
    """Worst |T_k - k * lsb| / lsb over k = 1..7, and its k (the first of ties)."""
    levels = _levels(levels)
    if not lsb > 0:
        raise ValueError(f"LSB must be positive, got {lsb!r}")
    errors = np.abs(levels - lsb * np.arange(1, CODE_COUNT)) / lsb
    worst = int(np.argmax(errors))
    return float(errors[worst]), worst + 1
