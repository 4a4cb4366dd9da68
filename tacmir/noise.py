"""Input-referred noise bench"""

import math
import sys

from tacmir.fixture import environment, netlist_text, open_core, slice_probe
from tacmir.search import bisect
from tacmir.spice import progress, report
from tacmir.trim import NOMINAL_LSB

COMPARATOR = 4
WINDOW = 1.6
STEPS = 10
START_HZ = 1e3
STOP_HZ = 1e10


def integrate(frequency, density):
    """Trapezoidal integral of a power density over frequency."""
    if len(frequency) != len(density) or len(frequency) < 2:
        raise ValueError(f"need two or more matching points, got {len(frequency)} and {len(density)}")
    return sum((frequency[i + 1] - frequency[i]) * (density[i] + density[i + 1]) / 2
               for i in range(len(frequency) - 1))


def main():
    env = environment()
    k = COMPARATOR
    output = f"v({slice_probe(netlist_text(env), k, 'xcmp.b')})"
    core = open_core(env, "noise.log")
    # ngspice 45 refuses .noise with the header's KLU solver
    core.session.command("option sparse")
    core.set_tap(0)
    core.set_input(True)

    def is_high(amps):
        core.set_iin(amps)
        core.op()
        return core.comparator_high(k)

    progress(f"bisecting comparator {k}'s threshold at mid code")
    low, high = bisect(is_high, (k - WINDOW) * NOMINAL_LSB, (k + WINDOW) * NOMINAL_LSB, STEPS)
    core.set_iin((low + high) / 2)
    core.op()

    # The first gain stage's output is linear at threshold; past it the chain only adds gain
    progress("running .noise at the first gain stage's output")
    core.session.command("alter @iin[acmag] = 1")
    core.session.command(f"noise {output} iin dec 20 {START_HZ} {STOP_HZ}")
    spectra = [name for name in core.session.plots() if name.startswith("noise")]
    if len(spectra) < 2:
        raise SystemExit("noise: no spectrum plot after .noise")
    # The newest noise plot holds the totals; the one before it holds the spectra
    core.session.command(f"setplot {sorted(spectra, key=lambda p: int(p[5:]))[-2]}")
    frequency = core.session.vector("frequency")
    out_density = core.session.vector("onoise_spectrum")
    in_density = core.session.vector("inoise_spectrum")
    if min(in_density) <= 0:
        raise SystemExit("noise: input-referred density not positive")
    gain = out_density[0] / in_density[0]
    out_rms = math.sqrt(integrate(frequency, [v * v for v in out_density]))
    figures = {
        "input_noise_na": out_rms / gain * 1e9,
        "input_density_low_pa": in_density[0] * 1e12,
        "transimpedance_mohm": gain / 1e6,
    }
    report(figures)
    core.session.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
