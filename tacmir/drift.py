"""Calibration drift bench"""

import sys

from tacmir import linearity
from tacmir.fixture import environment, open_core
from tacmir.spice import progress, report
from tacmir.trim import calibrate, thresholds

SUPPLY_ENDS = ((1.62, 0.0), (1.98, 85.0))
WINDOW = 0.8


def main():
    env = environment()
    core = open_core(env, "drift.log")
    figures = {}
    errors = []
    widths = []

    # Calibrate at one end of the supply and temperature range, convert at the other
    for start, end in (SUPPLY_ENDS, tuple(reversed(SUPPLY_ENDS))):
        progress(f"calibrating at {start[0]} V, {start[1]} C")
        core.set_supply(*start)
        codes = calibrate(core)
        progress(f"converting at {end[0]} V, {end[1]} C")
        core.set_supply(*end)
        found, lsb, _ = thresholds(core, codes, WINDOW)
        errors.append(linearity.threshold_error(found, lsb)[0])
        widths.append(linearity.dnl(found)[1])
        direction = "up" if start[0] < end[0] else "down"
        figures[f"threshold_error_{direction}_lsb"] = errors[-1]
        figures[f"dnl_{direction}_lsb"] = widths[-1]

    figures["threshold_error_lsb"] = max(errors)
    figures["dnl_lsb"] = max(widths)
    figures["operating_points"] = core.operating_points
    report(figures)
    core.session.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
