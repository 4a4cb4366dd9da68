"""Effective bits from coherent sines."""

import math

import numpy as np
import pytest

from tacmir.enob import IncoherentRecordError, enob, sine_fit

N = 4096
CYCLES = 67


def tone(amplitude, cycles, phase, offset=0.0, n=N):
    return offset + amplitude * np.cos(2 * math.pi * cycles * np.arange(n) / n + phase)


def quantise(signal, levels=(1, 2, 3, 4, 5, 6, 7)):
    return np.sum(signal[:, None] >= np.array(levels, dtype=float)[None, :], axis=1).astype(float)


def enob_by_projection(codes, cycles):
    # Project on cos, sin and 1, which are orthogonal over a coherent record
    n = len(codes)
    angle = 2 * math.pi * cycles * np.arange(n) / n
    cosine = 2 / n * np.dot(codes, np.cos(angle))
    sine = 2 / n * np.dot(codes, np.sin(angle))
    residual = codes - cosine * np.cos(angle) - sine * np.sin(angle) - np.mean(codes)
    noise = math.sqrt(np.mean(residual**2))
    return math.log2(8 / (noise * math.sqrt(12)))


def test_sine_fit_recovers_a_known_sine():
    fit = sine_fit(tone(1.5, CYCLES, -0.7, offset=0.3), CYCLES, N)
    assert fit.amplitude == pytest.approx(1.5, abs=1e-12)
    assert fit.phase == pytest.approx(-0.7, abs=1e-12)
    assert fit.offset == pytest.approx(0.3, abs=1e-12)
    assert fit.residual_rms == pytest.approx(0, abs=1e-12)
    assert fit.cycles == CYCLES


def test_residual_of_an_orthogonal_tone():
    # Add 0.1 at bin 201, which the fit cannot absorb: NAD = 0.1 / sqrt(2)
    samples = tone(3.0, CYCLES, 0.2, offset=4.0) + tone(0.1, 201, 0.4)
    fit = sine_fit(samples, CYCLES, N)
    assert fit.residual_rms == pytest.approx(0.1 / math.sqrt(2), rel=1e-10)
    assert fit.amplitude == pytest.approx(3.0, abs=1e-12)
    assert enob(samples, CYCLES) == pytest.approx(math.log2(80 / math.sqrt(6)), rel=1e-10)


def test_ideal_quantiser_gives_3_02_bits():
    # Fit a 3.99-code sine about mid-scale: the fitted gain absorbs part of the error, so 3.0237 bits
    codes = quantise(tone(3.99, CYCLES, 0.1, offset=4.0))
    assert codes.min() == 0 and codes.max() == 7
    expected = enob_by_projection(codes, CYCLES)
    assert expected == pytest.approx(3.023711, abs=1e-6)
    assert enob(codes, CYCLES) == pytest.approx(expected, abs=1e-9)
    assert enob(codes, CYCLES, full_scale_codes=16) == pytest.approx(expected + 1, abs=1e-9)


def test_moved_threshold_loses_0_142_bits():
    # Move T_4 from 4 to 4.5 codes
    signal = tone(3.99, CYCLES, 0.1, offset=4.0)
    ideal = quantise(signal)
    moved = quantise(signal, levels=(1, 2, 3, 4.5, 5, 6, 7))
    expected = enob_by_projection(ideal, CYCLES) - enob_by_projection(moved, CYCLES)
    assert expected == pytest.approx(0.142045, abs=1e-6)
    assert enob(ideal, CYCLES) - enob(moved, CYCLES) == pytest.approx(expected, abs=1e-9)


def test_four_parameter_fit_finds_the_frequency():
    samples = tone(1.5, 67.02, -0.7, offset=0.3)
    held = sine_fit(samples, CYCLES, N)
    assert held.residual_rms > 0.01
    fit = sine_fit(samples, CYCLES, N, four_parameter=True)
    assert fit.cycles == pytest.approx(67.02, abs=1e-9)
    assert fit.amplitude == pytest.approx(1.5, abs=1e-9)
    assert fit.phase == pytest.approx(-0.7, abs=1e-9)
    assert fit.residual_rms == pytest.approx(0, abs=1e-9)


def test_four_parameter_enob_on_the_ideal_quantiser():
    codes = quantise(tone(3.99, CYCLES, 0.1, offset=4.0))
    assert enob(codes, CYCLES, four_parameter=True) == pytest.approx(enob(codes, CYCLES), abs=1e-5)


@pytest.mark.parametrize(
    "cycles, message",
    [
        (67.5, "not a whole number"),
        (64, "share the factor 64"),
        (66, "share the factor 2"),
        (0, "not between 0 and n/2"),
        (2048, "not between 0 and n/2"),
        ("67", "whole number"),
    ],
)
def test_incoherent_records_are_refused(cycles, message):
    codes = quantise(tone(3.99, CYCLES, 0.1, offset=4.0))
    with pytest.raises(IncoherentRecordError, match=message):
        enob(codes, cycles)


def test_bad_records_are_refused():
    samples = tone(1.0, CYCLES, 0.0)
    with pytest.raises(ValueError, match="record length is 4000"):
        sine_fit(samples, CYCLES, 4000)
    with pytest.raises(ValueError, match="too short"):
        sine_fit(samples[:4], 1, 4)
    with pytest.raises(ValueError, match="between 0 and n/2"):
        sine_fit(samples, 2048, N)
    with pytest.raises(ValueError, match="1-D"):
        enob(samples.reshape(64, 64), 3)
    with pytest.raises(ValueError, match="full scale must be positive"):
        enob(samples, CYCLES, full_scale_codes=0)
    broken = samples.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        enob(broken, CYCLES)
