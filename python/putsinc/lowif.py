"""Tone fits of sampled records"""

import math

import numpy as np


def tone_components(samples, step_rad, poles):
    """Fit Z[m] = A e^(j step m) + B e^(-j step m) + C + sum of D_i p_i^m, the poles p_i known

    Returns A, B, C and the RMS residual. With the poles fixed the fit is linear, so the
    tone cannot trade with the transient.
    """
    samples = np.asarray(samples, dtype=complex)
    unknowns = 3 + len(poles)
    if samples.ndim != 1 or samples.size < 2 * unknowns:
        raise ValueError(f"need {2 * unknowns} samples or more, got {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("a sample is not finite")
    index = np.arange(samples.size)
    columns = [np.exp(1j * step_rad * index), np.exp(-1j * step_rad * index), np.ones(samples.size)]
    columns += [complex(pole) ** index for pole in poles]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ coefficients
    rms = float(np.sqrt(np.mean(np.abs(residual) ** 2)))
    return complex(coefficients[0]), complex(coefficients[1]), complex(coefficients[2]), rms


def tone_amplitude(times, values, frequency_hz):
    """Amplitude of one tone of known frequency, by least squares with an offset"""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 8 or times.size != values.size:
        raise ValueError("tone record is too short or its columns differ in length")
    omega = 2 * math.pi * frequency_hz
    matrix = np.column_stack([np.cos(omega * times), np.sin(omega * times), np.ones_like(times)])
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return float(math.hypot(coefficients[0], coefficients[1]))


def settle_time(times, values, target, tolerance):
    """First time after which values stay within tolerance of target"""
    times = np.asarray(times, dtype=float)
    outside = np.abs(np.asarray(values, dtype=float) - np.asarray(target, dtype=float)) > tolerance
    if outside[-1]:
        raise ValueError("record ends outside the tolerance")
    if not outside.any():
        return float(times[0])
    last = int(np.nonzero(outside)[0][-1])
    return float(times[last + 1])
