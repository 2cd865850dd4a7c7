"""One-window map of the integrators"""

import cmath
import math
from dataclasses import dataclass

import numpy as np

from putsinc.reference import pole_centre_and_bandwidth

MIN_PAIRS = 10
MIN_PAIRS_PER_STATE = 2
MIN_TONE_WINDOWS = 3


@dataclass
class WindowMap:
    """M and c of x[k+1] = M x[k] + Re(G exp(j phi[k])) + c[s[k]], with the fit's RMS residual

    x = [I, Q] holds the voltages across the feedback capacitors at the boundaries, G the
    window charges of a tone whose phase is phi[k] at the start of window k, and c[s] the
    charge that follows no tone in rotation state s (one row of offset per state; a single
    row where the fit took one offset for all windows). On Z = I - jQ the map is
    z' = alpha z + beta conj(z).
    """

    matrix: np.ndarray
    offset: np.ndarray
    rms_residual: float

    @property
    def pole(self):
        """Rotation-symmetric part alpha of M on Z"""
        (m11, m12), (m21, m22) = self.matrix
        return complex(m11 + m22, m12 - m21) / 2

    @property
    def mirror(self):
        """Mirror part beta of M on Z"""
        (m11, m12), (m21, m22) = self.matrix
        return complex(m11 - m22, -(m21 + m12)) / 2

    def centre_and_bandwidth(self, window_seconds):
        return pole_centre_and_bandwidth(self.pole, window_seconds)

    def offsets(self):
        """c as one row [c_I, c_Q] per rotation state"""
        return np.atleast_2d(self.offset)

    def steady_offset(self):
        """DC states that c holds while rotation runs, one row per rotation state

        With states s = 0 .. n-1 in turn, the state at the start of a window in state s
        repeats every n windows: x_s = (I - M^n)^-1 sum over m of M^(n-1-m) c[s+m].
        """
        offsets = self.offsets()
        count = offsets.shape[0]
        power = np.linalg.matrix_power(self.matrix, count)
        states = []
        for first in range(count):
            total = np.zeros(2)
            for index in range(count):
                total = self.matrix @ total + offsets[(first + index) % count]
            states.append(np.linalg.solve(np.eye(2) - power, total))
        return np.array(states)


def matrix_from_parts(pole, mirror=0j):
    """Real 2 x 2 map with the given alpha and beta on Z"""
    return np.array([
        [pole.real + mirror.real, pole.imag - mirror.imag],
        [-pole.imag - mirror.imag, pole.real - mirror.real],
    ])


def fit_map(before, after, states=None):
    """Fit after = M before + c[s] by least squares, for before and after of shape (n, 2)

    states gives the rotation state s = 0 .. S-1 of each pair, so that each state gets an
    offset of its own; without it one offset serves every pair.
    """
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    if before.shape != after.shape or before.ndim != 2 or before.shape[1] != 2:
        raise ValueError(f"states must be two (n, 2) arrays, got {before.shape} and {after.shape}")
    if before.shape[0] < MIN_PAIRS:
        raise ValueError(f"need at least {MIN_PAIRS} pairs of states, got {before.shape[0]}")
    if not (np.all(np.isfinite(before)) and np.all(np.isfinite(after))):
        raise ValueError("a state is not finite")
    if states is None:
        states = np.zeros(before.shape[0], dtype=int)
    states = np.asarray(states)
    if states.shape != (before.shape[0],) or not np.issubdtype(states.dtype, np.integer) or np.any(states < 0):
        raise ValueError(f"need one rotation state, a whole number from 0, for each of the {before.shape[0]} pairs")
    count = int(states.max()) + 1
    if np.any(np.bincount(states, minlength=count) < MIN_PAIRS_PER_STATE):
        raise ValueError(f"every rotation state needs {MIN_PAIRS_PER_STATE} or more pairs, "
                         f"got {np.bincount(states, minlength=count).tolist()}")

    # solve both rows of [M | c_0 .. c_S-1] at once
    design = np.column_stack([before, np.eye(count)[states]])
    if np.linalg.matrix_rank(design) < 2 + count:
        raise ValueError("the free response does not excite both I and Q")
    solution, *_ = np.linalg.lstsq(design, after, rcond=None)
    residual = after - design @ solution
    rms = float(np.sqrt(np.mean(residual ** 2)))
    offset = solution[2:].copy()
    return WindowMap(matrix=solution[:2].T.copy(), offset=offset[0] if count == 1 else offset, rms_residual=rms)


def fit_tone(values, phases_rad):
    """Fit values[k] = Re(G exp(j phase[k])) + c for each column

    Returns the complex G of every column, c, and the RMS residual.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim == 1:
        values = values[:, None]
    phases_rad = np.asarray(phases_rad, dtype=float)
    if values.shape[0] != phases_rad.size or phases_rad.size < MIN_TONE_WINDOWS:
        raise ValueError(f"need {MIN_TONE_WINDOWS} or more windows with one phase each, "
                         f"got {values.shape[0]} values and {phases_rad.size} phases")
    if not np.all(np.isfinite(values)):
        raise ValueError("a window value is not finite")

    # Re(G e^(j phi)) = Re(G) cos(phi) - Im(G) sin(phi)
    design = np.column_stack([np.cos(phases_rad), -np.sin(phases_rad), np.ones(phases_rad.size)])
    if np.linalg.matrix_rank(design) < 3:
        raise ValueError("the tone's phases do not separate G from the offset")
    solution, *_ = np.linalg.lstsq(design, values, rcond=None)
    residual = values - design @ solution
    charges = solution[0] + 1j * solution[1]
    rms = float(np.sqrt(np.mean(residual ** 2)))
    return charges, solution[2], rms


def steady_state(matrix, charges, step_rad):
    """Complex state X of x[k] = Re(X exp(j phi[k])) for a tone that advances step_rad a window"""
    advance = cmath.exp(1j * step_rad)
    return np.linalg.solve(advance * np.eye(2) - np.asarray(matrix, dtype=float), np.asarray(charges, dtype=complex))


def z_parts(state):
    """Components of Z = I - jQ at +step and -step for a state X = [X_I, X_Q]"""
    in_phase, quadrature = state
    return (in_phase - 1j * quadrature) / 2, (np.conj(in_phase) - 1j * np.conj(quadrature)) / 2


@dataclass
class ToneResponse:
    """Running response to one tone, from M, the window charges and the lag at the sample"""

    wanted: complex
    mirror: complex
    state: np.ndarray

    def sideband_db(self):
        return 20 * math.log10(abs(self.wanted) / abs(self.mirror)) if self.mirror else math.inf


def tone_response(matrix, charges, step_rad, lag=(0j, 0j), sample=None):
    """Steady Z components of a tone, sampled where the outputs lag the state by lag

    lag is the complex part of the sampled outputs that the last tap of the window leaves
    on the summing nodes, referred to the tone's phase at the start of that window.
    sample, a 2 x 2 map, takes the state at the boundary to the outputs at a later
    sample instant; by default the outputs are sampled at the boundary.
    """
    state = steady_state(matrix, charges, step_rad)
    if sample is not None:
        state = np.asarray(sample, dtype=float) @ state
    sampled = state + np.asarray(lag, dtype=complex) * cmath.exp(-1j * step_rad)
    wanted, mirror = z_parts(sampled)
    return ToneResponse(complex(wanted), complex(mirror), sampled)


def image_rejection_db(matrix, charges, step_rad, lag=(0j, 0j), sample=None):
    """Wanted tone's gain over the image tone's leak onto the wanted channel, rotation running

    The image tone sits as far below fclk/4 as the wanted tone lies above it, so it advances
    by -step_rad a window. Its window charges are taken equal to the wanted tone's, because
    the two tones lie 175 kHz apart on the flat top of the FIR, which is the same for I and Q.
    """
    wanted = tone_response(matrix, charges, step_rad, lag, sample)
    image = tone_response(matrix, charges, -step_rad, lag, sample)
    # the image lands on -step, and its own mirror is the leak onto +step
    return 20 * math.log10(abs(wanted.wanted) / abs(image.mirror)) if image.mirror else math.inf
