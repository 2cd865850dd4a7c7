"""Synthetic records of the running benches"""

import math

import numpy as np

from putsinc import iirmap, samplerbench
from putsinc.reference import Sampler

PARAMS = {"start": 100e-9, "window": 160e-9, "tone_from": 0, "free_from": 32, "cycles": 11, "held_windows": 8,
          "amplitude": 0.1, "tone_hz": 50.0875e6}
STEP_S = 0.25e-9
VCMO = 0.6
VGND = 0.4
BALANCED = np.array([0.03, 0.03j])


def state_sequence(params, matrix, charges, lag, offset, running_charges=None):
    """Boundary states across CF and the summing nodes' lag, window by window

    running_charges, where given, replaces the charges while rotation runs. offset is one
    [c_I, c_Q] for every window, or one row per rotation state, which window k takes as
    state k mod 4 while rotation runs and state 0 while it is held.
    """
    running_charges = charges if running_charges is None else running_charges
    offsets = np.atleast_2d(offset)
    hold = samplerbench.hold_boundary(params)
    count = hold + int(params["held_windows"])
    states = [np.zeros(2)]
    lags = [np.zeros(2)]
    for k in range(count):
        start = params["start"] + k * params["window"]
        phase = 2 * math.pi * params["tone_hz"] * start
        if k >= hold:
            phase += math.radians(samplerbench.HELD_PHASES_DEG[(k - hold) // samplerbench.WINDOWS_PER_PHASE])
        tone = params["tone_from"] <= k < params["free_from"] or k >= hold
        used = charges if k >= hold else running_charges
        charge = np.real(used * np.exp(1j * phase)) if tone else np.zeros(2)
        lag_now = np.real(np.asarray(lag) * np.exp(1j * phase)) if tone else np.zeros(2)
        rotation = matrix if k <= hold else np.eye(2)
        state = k % len(offsets) if k < hold else 0
        states.append(rotation @ states[-1] + charge + offsets[state])
        lags.append(lag_now)
    return np.array(states), np.array(lags)


def synthetic_record(matrix=None, charges=BALANCED, lag=(0j, 0j), offset=(0.0, 0.0), settle=1.0e-6, params=None,
                     running_charges=None):
    """A sampler record whose boundary values follow the map, charges and lag given"""
    params = dict(PARAMS if params is None else params)
    matrix = iirmap.matrix_from_parts(Sampler().pole) if matrix is None else matrix
    if running_charges is not None:
        running_charges = np.asarray(running_charges, dtype=complex)
    states, lags = state_sequence(params, matrix, np.asarray(charges, dtype=complex), lag, np.asarray(offset),
                                  running_charges)
    stop = params["start"] + (len(states) - 1) * params["window"] + 3e-9
    time = np.arange(0, stop, STEP_S)
    index = np.clip(np.floor((time - params["start"]) / params["window"] + 1e-6).astype(int), 0, len(states) - 1)
    across, sums = states[index], lags[index]
    common = VCMO + (0.05 + 0.3 * np.exp(-time / 0.1e-6)) * (time < settle)
    columns = {"time": time, "vcmo": np.full(time.size, VCMO)}
    for name, column, sign in (("ip", 0, 1), ("in", 0, -1), ("qp", 1, 1), ("qn", 1, -1)):
        columns["s" + name] = VGND + sign * sums[:, column] / 2
        columns["o" + name] = columns["s" + name] + (common - VGND) + sign * across[:, column] / 2
    tone = params["amplitude"] / 2 * np.cos(2 * math.pi * params["tone_hz"] * time)
    columns["ifp"] = 0.8 + tone
    columns["ifn"] = 0.8 - tone
    return columns, params
