"""Noise density integral."""

import math

import numpy as np
import pytest

from tacmir.noise import integrate


def decades(start, stop, per_decade):
    count = round(math.log10(stop / start) * per_decade) + 1
    return list(np.logspace(math.log10(start), math.log10(stop), count))


@pytest.mark.parametrize("start, stop", [(1e3, 1e10), (1e3, 1e4), (2.5e6, 7.5e6)])
def test_constant_density(start, stop):
    frequency = decades(start, stop, 20)
    assert integrate(frequency, [4e-24] * len(frequency)) == pytest.approx(4e-24 * (stop - start), rel=1e-12)


def test_linear_density_is_exact():
    # Use a line, which trapezoids integrate exactly
    frequency = [0.0, 1.0, 3.0, 3.5, 10.0]
    density = [2.0 + 0.5 * f for f in frequency]
    assert integrate(frequency, density) == pytest.approx(2.0 * 10 + 0.25 * 100, rel=1e-15)


@pytest.mark.parametrize("pole", [1e5, 1e7, 3e8])
def test_single_pole_density(pole):
    # Integrate s0 / (1 + (f/fp)^2) exactly: s0 fp (atan(f2/fp) - atan(f1/fp))
    start, stop, s0 = 1e3, 1e10, 2.5e-23
    frequency = decades(start, stop, 200)
    density = [s0 / (1 + (f / pole) ** 2) for f in frequency]
    exact = s0 * pole * (math.atan(stop / pole) - math.atan(start / pole))
    assert integrate(frequency, density) == pytest.approx(exact, rel=1e-4)


def test_single_pole_noise_bandwidth():
    # Cover the pole by six decades each side, for the pi/2 noise bandwidth
    frequency = decades(1e0, 1e12, 400)
    density = [1.0 / (1 + (f / 1e6) ** 2) for f in frequency]
    assert integrate(frequency, density) == pytest.approx(math.pi / 2 * 1e6, rel=1e-4)


def test_ngspice_spacing_is_close_enough():
    # Use the bench's 20 points a decade
    frequency = decades(1e3, 1e10, 20)
    density = [1e-22 / (1 + (f / 1e6) ** 2) for f in frequency]
    exact = 1e-22 * 1e6 * (math.atan(1e4) - math.atan(1e-3))
    assert integrate(frequency, density) == pytest.approx(exact, rel=5e-3)


@pytest.mark.parametrize(
    "frequency, density",
    [
        ([], []),
        ([1e3], [1e-24]),
        ([1e3, 1e4, 1e5], [1e-24, 1e-24]),
        ([1e3, 1e4], [1e-24, 1e-24, 1e-24]),
    ],
)
def test_garbled_spectrum(frequency, density):
    with pytest.raises(ValueError):
        integrate(frequency, density)
