"""Comparator hysteresis bench"""

import sys

from tacmir.delay import MeasureError, crossing, level_at
from tacmir.fixture import COMPARATORS, environment, open_core
from tacmir.spice import progress, report
from tacmir.trim import NOMINAL_LSB, calibrate, thresholds

SPAN = 0.25
SETTLE = 100e-9
LEG = 2e-6
STEP = 2e-9
WINDOW = 0.5


def triangle(span, settle, leg):
    """Offsets on top of the column's dc value: hold at -span, rise to +span, fall back."""
    return [(0.0, -span), (settle, -span), (settle + leg, span), (settle + 2 * leg, -span), (1.0, -span)]


def switching_currents(time, current, output, vdd, settle, leg):
    """Pin current where the output crosses half the supply on the rising leg and on the
    falling leg. A switch outside its own leg means the comparator lags or holds more
    than the triangle's span, so it fails instead of giving a threshold."""
    peak, end = settle + leg, settle + 2 * leg
    if level_at(time, output, settle) > vdd / 2:
        raise MeasureError(f"output already high at {settle * 1e9:.1f} ns, below the threshold")
    up = crossing(time, output, vdd / 2, settle, True, end)
    if up > peak:
        raise MeasureError(f"output rose at {up * 1e9:.1f} ns, after the top of the triangle")
    down = crossing(time, output, vdd / 2, up, False, end)
    if down < peak:
        raise MeasureError(f"output fell at {down * 1e9:.1f} ns, before the top of the triangle")
    return level_at(time, current, up), level_at(time, current, down)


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


def sweep(core, k, source, vdd):
    core.set_iin(source)
    core.step_input([(time, offset * NOMINAL_LSB) for time, offset in triangle(SPAN, SETTLE, LEG)])
    record = core.transient(STEP, SETTLE + 2 * LEG + STEP, ["i(viin)", f"v(c{k})"])
    core.step_input([(0.0, 0.0), (1.0, 0.0)])
    core.set_iin(0.0)
    return switching_currents(record["time"], record["i(viin)"], record[f"v(c{k})"], vdd, SETTLE, LEG)


def main():
    env = environment()
    vdd = env["vdd"]
    core = open_core(env, "hysteresis.log")
    figures = {}

    progress("searching the trim codes with the tap")
    codes = calibrate(core)

    progress("bisecting the trimmed thresholds")
    found, lsb, sources = thresholds(core, codes, WINDOW)

    # Sweep each comparator about its own threshold
    core.set_tap(0)
    core.set_input(True)
    widths = []
    for k in COMPARATORS:
        progress(f"sweeping the column up and down about threshold {k}")
        up, down = sweep(core, k, sources[k - 1], vdd)
        width = hysteresis_lsb(up, down, lsb)
        widths.append(width)
        figures[f"threshold_up_{k}_ua"] = up * 1e6
        figures[f"threshold_down_{k}_ua"] = down * 1e6
        figures[f"threshold_static_{k}_ua"] = found[k - 1] * 1e6
        figures[f"hysteresis_{k}_lsb"] = width
        progress(f"comparator {k}: up {up * 1e6:.4f} uA, down {down * 1e6:.4f} uA, {width:+.4f} LSB")

    figures["hysteresis_lsb"] = worst(widths)
    figures["lsb_ua"] = lsb * 1e6
    figures["ramp_lsb_per_us"] = 2 * SPAN / (LEG * 1e6)
    report(figures)
    core.session.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
