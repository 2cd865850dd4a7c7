"""Low-IF fit of the boundary samples on Z"""

import math
from dataclasses import dataclass

import numpy as np

from putsinc.reference import pole_centre_and_bandwidth

FIT_ROUNDS = 60


@dataclass
class LowIfFit:
    """Tone, mirror, offset and IIR transient fitted to Z[m]"""

    wanted: complex
    mirror: complex
    offset: complex
    transient: complex
    pole: complex
    rms_residual: float

    def gain_db(self, input_amplitude):
        return 20 * math.log10(abs(self.wanted) / input_amplitude)

    def sideband_db(self):
        if self.mirror == 0:
            return math.inf
        return 20 * math.log10(abs(self.wanted) / abs(self.mirror))

    def centre_and_bandwidth(self, window_seconds):
        return pole_centre_and_bandwidth(self.pole, window_seconds)


def basis(step_rad, pole, count):
    """Columns of the fit: exp(+j step m), exp(-j step m), 1, pole^m"""
    index = np.arange(count)
    return np.column_stack([
        np.exp(1j * step_rad * index),
        np.exp(-1j * step_rad * index),
        np.ones(count),
        pole ** index,
    ])


def linear_part(samples, step_rad, pole):
    """Coefficients and residual for a fixed pole"""
    matrix = basis(step_rad, pole, len(samples))
    coefficients, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
    residual = samples - matrix @ coefficients
    return coefficients, residual


def fit(samples, step_rad, pole_guess):
    """Fit Z[m] = A e^(j step m) + B e^(-j step m) + C + D p^m, p found by Gauss-Newton

    samples are boundary values of Z in window order, step_rad is the wanted tone's phase
    advance per window. The pole is searched from pole_guess.
    """
    samples = np.asarray(samples, dtype=complex)
    if samples.ndim != 1 or len(samples) < 8:
        raise ValueError(f"need at least 8 boundary samples, got {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("boundary samples hold a value that is not finite")

    def stacked(pole_parts):
        _, residual = linear_part(samples, step_rad, complex(*pole_parts))
        return np.concatenate([residual.real, residual.imag])

    # refine the pole by damped Gauss-Newton on the residual
    parts = np.array([pole_guess.real, pole_guess.imag])
    damping = 1e-3
    residual = stacked(parts)
    for _ in range(FIT_ROUNDS):
        jacobian = np.empty((residual.size, 2))
        for column in range(2):
            shifted = parts.copy()
            shifted[column] += 1e-7
            jacobian[:, column] = (stacked(shifted) - residual) / 1e-7
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        step = -np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), gradient)
        trial = parts + step
        trial_residual = stacked(trial)
        if trial_residual @ trial_residual < residual @ residual:
            parts, residual = trial, trial_residual
            damping = max(damping / 3, 1e-9)
            if np.max(np.abs(step)) < 1e-10:
                break
        else:
            damping *= 10
            if damping > 1e6:
                break

    pole = complex(*parts)
    if not abs(pole) < 1:
        raise ValueError(f"fitted pole {pole} is not inside the unit circle")
    coefficients, final = linear_part(samples, step_rad, pole)
    rms = float(np.sqrt(np.mean(np.abs(final) ** 2)))
    return LowIfFit(*[complex(value) for value in coefficients], pole=pole, rms_residual=rms)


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
