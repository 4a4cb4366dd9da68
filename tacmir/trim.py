"""Static trim bench"""

import sys

from tacmir import linearity
from tacmir.fixture import COMPARATORS, TRIM_MID, IREF, environment, open_core
from tacmir.search import binary_search, bisect
from tacmir.spice import progress, report

NOMINAL_LSB = IREF / 8
TRIMMED_WINDOW = 0.5
UNTRIMMED_WINDOW = 1.6
STEPS = 8


def calibrate(core):
    """Static version of the calibration: the tap at k units, the column steered away."""
    core.set_input(False)
    codes = {}
    for k in COMPARATORS:
        core.set_tap(k)

        def keep(trial, k=k):
            core.set_trim(k, trial)
            core.op()
            return core.comparator_high(k)

        codes[k] = binary_search(keep)
        core.set_trim(k, codes[k])
    core.set_tap(0)
    return codes


def thresholds(core, codes, window):
    """Each comparator's threshold as the current entering IIN, by bisection of the source;
    returns the thresholds, the LSB and the source values at the thresholds."""
    core.set_tap(0)
    core.set_input(True)
    for k in COMPARATORS:
        core.set_trim(k, codes[k])
    found = {}
    sources = {}
    for k in COMPARATORS:

        def is_high(amps, k=k):
            core.set_iin(amps)
            core.op()
            return core.comparator_high(k)

        low, high = bisect(is_high, (k - window) * NOMINAL_LSB, (k + window) * NOMINAL_LSB, STEPS)
        sources[k] = (low + high) / 2
        core.set_iin(sources[k])
        core.op()
        found[k] = core.pin_current()
    lsb = core.lsb()
    core.set_iin(0.0)
    return [found[k] for k in COMPARATORS], lsb, [sources[k] for k in COMPARATORS]


def dac_steps(core, x_levels):
    """Every slice's DAC current against code, with its x held at its threshold voltage."""
    core.set_tap(0)
    core.set_input(False)
    for k in COMPARATORS:
        core.session.command(f"alter vfix{k} = {x_levels[k]!r}")
        core.session.command(f"alter rfix{k} = 1")
    currents = {k: [] for k in COMPARATORS}
    for code in range(32):
        for k in COMPARATORS:
            core.set_trim(k, code)
        core.op()
        for k in COMPARATORS:
            currents[k].append(core.session.value(f"i(vfix{k})"))
    for k in COMPARATORS:
        core.session.command(f"alter rfix{k} = 1e12")
    steps = [currents[k][code + 1] - currents[k][code] for k in COMPARATORS for code in range(31)]
    return steps


def x_levels_at_threshold(core, codes, sources):
    """Each slice's x with the column source at that comparator's threshold."""
    levels = {}
    core.set_tap(0)
    core.set_input(True)
    for k in COMPARATORS:
        core.set_trim(k, codes[k])
    for k in COMPARATORS:
        core.set_iin(sources[k - 1])
        core.op()
        levels[k] = core.session.value(f"v(x1.xs{k}.x)")
    core.set_iin(0.0)
    return levels


def worst_error(found, lsb):
    return linearity.threshold_error(found, lsb)[0]


def fixtures():
    """Holding sources for each slice's x, open until the DAC sweep."""
    return "\n".join(f"Rfix{k} x1.xs{k}.x xfix{k} 1e12\nVfix{k} xfix{k} 0 0.6" for k in COMPARATORS)


def main():
    env = environment()
    core = open_core(env, "trim.log", fixtures())
    figures = {}

    progress("searching the trim codes with the tap")
    codes = calibrate(core)
    progress("trim codes " + " ".join(f"{codes[k]:05b}" for k in COMPARATORS))

    progress("bisecting the trimmed thresholds")
    trimmed, lsb, sources = thresholds(core, codes, TRIMMED_WINDOW)
    figures["threshold_error_lsb"] = worst_error(trimmed, lsb)

    progress("bisecting the thresholds at mid code")
    untrimmed, _, _ = thresholds(core, {k: TRIM_MID for k in COMPARATORS}, UNTRIMMED_WINDOW)
    figures["threshold_error_untrimmed_lsb"] = worst_error(untrimmed, lsb)

    progress("sweeping every DAC with x held")
    steps = dac_steps(core, x_levels_at_threshold(core, codes, sources))
    figures["dac_step_min_lsb"] = min(steps) / lsb
    figures["dac_step_max_lsb"] = max(steps) / lsb

    for k in COMPARATORS:
        figures[f"trim_code_{k}"] = codes[k]
        figures[f"threshold_{k}_ua"] = trimmed[k - 1] * 1e6
        figures[f"threshold_untrimmed_{k}_ua"] = untrimmed[k - 1] * 1e6
    figures["lsb_ua"] = lsb * 1e6
    figures["operating_points"] = core.operating_points
    report(figures)
    core.session.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
