"""Effective bits from a coherent sine."""

import math
from typing import NamedTuple

import numpy as np

_MAX_ITERATIONS = 50
_PHASE_STEP_LIMIT = 1e-10


class IncoherentRecordError(ValueError):
    """A sine record whose cycles and length do not sample the codes evenly."""


class SineFit(NamedTuple):
    amplitude: float
    phase: float
    offset: float
    residual_rms: float
    cycles: float


def _record(samples, n):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise ValueError(f"samples must be 1-D, got shape {samples.shape}")
    if len(samples) != n:
        raise ValueError(f"{len(samples)} samples, but the record length is {n}")
    if n < 8:
        raise ValueError(f"record of {n} samples is too short for a sine fit")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples contain a value that is not finite")
    return samples


def _three_parameter(samples, omega):
    index = np.arange(len(samples))
    design = np.column_stack((np.cos(omega * index), np.sin(omega * index), np.ones(len(samples))))
    solution, _, _, _ = np.linalg.lstsq(design, samples, rcond=None)
    return solution, samples - design @ solution


def sine_fit(samples, cycles, n, four_parameter=False):
    """Least-squares fit of amplitude * cos(2 pi cycles i / n + phase) + offset, i = 0..n-1.

    The three-parameter fit holds the frequency; the four-parameter fit
    starts there and refines it by Gauss-Newton steps, after IEEE Std 1241.
    """
    samples = _record(samples, n)
    if not 0 < cycles < n / 2:
        raise ValueError(f"cycles must lie between 0 and n/2 = {n / 2}, got {cycles!r}")
    omega = 2 * math.pi * cycles / n
    (cosine, sine, offset), residual = _three_parameter(samples, omega)

    # Refine the frequency
    if four_parameter:
        index = np.arange(n)
        for _ in range(_MAX_ITERATIONS):
            design = np.column_stack(
                (
                    np.cos(omega * index),
                    np.sin(omega * index),
                    np.ones(n),
                    index * (sine * np.cos(omega * index) - cosine * np.sin(omega * index)),
                )
            )
            (cosine, sine, offset, step), _, _, _ = np.linalg.lstsq(design, samples, rcond=None)
            omega += step
            if abs(step) * n < _PHASE_STEP_LIMIT:
                break
        else:
            raise ValueError(f"four-parameter fit did not converge in {_MAX_ITERATIONS} steps")
        if not 0 < omega < math.pi:
            raise ValueError(f"four-parameter fit left the band: {omega * n / (2 * math.pi)} cycles")
        (cosine, sine, offset), residual = _three_parameter(samples, omega)

    return SineFit(
        amplitude=float(math.hypot(cosine, sine)),
        phase=float(math.atan2(-sine, cosine)),
        offset=float(offset),
        residual_rms=float(np.sqrt(np.mean(residual**2))),
        cycles=float(omega * n / (2 * math.pi)),
    )


def check_coherent(cycles, n):
    """Refuse a record unless cycles is a whole number prime to n and below n/2."""
    if isinstance(cycles, float):
        if not cycles.is_integer():
            raise IncoherentRecordError(f"{cycles!r} cycles is not a whole number")
        cycles = int(cycles)
    if not isinstance(cycles, (int, np.integer)):
        raise IncoherentRecordError(f"cycles must be a whole number, got {cycles!r}")
    if not 0 < cycles < n / 2:
        raise IncoherentRecordError(f"{cycles} cycles is not between 0 and n/2 = {n / 2}")
    common = math.gcd(int(cycles), n)
    if common != 1:
        raise IncoherentRecordError(
            f"{cycles} cycles and {n} samples share the factor {common}, so only {n // common} phases are sampled"
        )
    return int(cycles)


def enob(codes, cycles, full_scale_codes=8, four_parameter=False):
    """ENOB = log2(full_scale / (NAD * sqrt(12))), NAD the rms residual of the sine fit, after IEEE Std 1241."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1:
        raise ValueError(f"codes must be 1-D, got shape {codes.shape}")
    if not full_scale_codes > 0:
        raise ValueError(f"full scale must be positive, got {full_scale_codes!r}")
    cycles = check_coherent(cycles, len(codes))
    noise = sine_fit(codes, cycles, len(codes), four_parameter).residual_rms
    if noise == 0:
        return math.inf
    return math.log2(full_scale_codes / (noise * math.sqrt(12)))
