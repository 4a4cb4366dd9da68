"""Comparator hysteresis bench"""

import sys

from tacmir.delay import MeasureError
from tacmir.fixture import COMPARATORS, environment, open_core
from tacmir.search import SearchError, bisect
from tacmir.spice import progress, report
from tacmir.trim import NOMINAL_LSB, calibrate, thresholds

WINDOW = 0.5
SPAN = 0.5
APPROACH = 1.0
STEPS = 8
RAMP = 20e-9
HOLD = 230e-9
STEP = 5e-9


def approach_start(source, rising, lsb=NOMINAL_LSB):
    """Column level that a probe starts from, APPROACH below or above the static threshold."""
    return source - APPROACH * lsb if rising else source + APPROACH * lsb


def end_state(time, output, vdd, rising, stop):
    """Comparator state at the end of a probe. The output must start on the approach side,
    or else the probe did not come from where it claims."""
    if not time or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"record ends before {stop * 1e9:.1f} ns")
    start = bool(output[0] > vdd / 2)
    if start == rising:
        side = "below" if rising else "above"
        raise MeasureError(f"output {'high' if start else 'low'} before the approach from {side}")
    return bool(output[-1] > vdd / 2)


def threshold_from(probe, source, rising, lsb=NOMINAL_LSB, steps=STEPS):
    """Column level at which probe(start, level) turns high, every probe starting from the
    same side of the static threshold. probe returns the state and the pin current at the
    end; the pin current at the threshold is the mean of the two levels that bracket it."""
    start = approach_start(source, rising, lsb)
    pins = {}

    def is_high(level):
        high, pins[level] = probe(start, level)
        return high

    try:
        low, high = bisect(is_high, source - SPAN * lsb, source + SPAN * lsb, steps)
    except SearchError as error:
        raise MeasureError(f"approach from {'below' if rising else 'above'}: {error}") from None
    return (pins[low] + pins[high]) / 2


def hysteresis_lsb(up, down, lsb):
    """Threshold approached from below less threshold approached from above, in LSB."""
    if lsb <= 0:
        raise MeasureError(f"LSB of {lsb:.4g} A")
    return (up - down) / lsb


def worst(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise MeasureError("no hysteresis measured")
    return max(values, key=abs)


def held_record(core, k, start, level):
    """Column from start to level over RAMP, then held for HOLD."""
    core.set_iin(start)
    core.step_input([(0.0, 0.0), (RAMP, level - start), (1.0, level - start)])
    record = core.transient(STEP, RAMP + HOLD, ["i(viin)", f"v(c{k})"])
    core.step_input([(0.0, 0.0), (1.0, 0.0)])
    core.set_iin(0.0)
    return record


def side_threshold(core, k, source, vdd, rising):
    """Pin current at comparator k's threshold approached from one side."""
    stop = RAMP + HOLD

    def probe(start, level):
        record = held_record(core, k, start, level)
        return end_state(record["time"], record[f"v(c{k})"], vdd, rising, stop), record["i(viin)"][-1]

    return threshold_from(probe, source, rising)


def main():
    env = environment()
    vdd = env["vdd"]
    core = open_core(env, "hysteresis.log")
    figures = {}

    progress("searching the trim codes with the tap")
    codes = calibrate(core)

    progress("bisecting the trimmed thresholds at the operating point")
    found, lsb, sources = thresholds(core, codes, WINDOW)

    # Bisect each threshold from below and from above
    core.set_tap(0)
    core.set_input(True)
    widths = []
    for k in COMPARATORS:
        progress(f"bisecting threshold {k} from below and from above")
        up = side_threshold(core, k, sources[k - 1], vdd, True)
        down = side_threshold(core, k, sources[k - 1], vdd, False)
        width = hysteresis_lsb(up, down, lsb)
        widths.append(width)
        figures[f"threshold_up_{k}_ua"] = up * 1e6
        figures[f"threshold_down_{k}_ua"] = down * 1e6
        figures[f"threshold_static_{k}_ua"] = found[k - 1] * 1e6
        figures[f"hysteresis_{k}_lsb"] = width
        progress(f"comparator {k}: from below {up * 1e6:.4f} uA, from above {down * 1e6:.4f} uA, {width:+.4f} LSB")

    figures["hysteresis_lsb"] = worst(widths)
    figures["lsb_ua"] = lsb * 1e6
    figures["hold_ns"] = (RAMP + HOLD) * 1e9
    report(figures)
    core.session.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
