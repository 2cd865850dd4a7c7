"""Figures of the long running record"""

import cmath
import math

import numpy as np

from putsinc import heldbench, iirmap, lowif, samplerbench

PARAMS = samplerbench.PARAMS + ("tone_from",)
MIN_TONE_WINDOWS = 100


def quadrature_error(charges):
    """Q over I of the window charges, as a gain ratio and a phase error from quadrature in degrees"""
    ratio = charges[1] / (1j * charges[0])
    return abs(ratio), math.degrees(cmath.phase(ratio))


def running_charges(columns, params, window_map):
    """Window charges of the running tone, x[k+1] - M x[k] fitted window by window"""
    first, last = int(params["tone_from"]), int(params["free_from"])
    times = samplerbench.boundary_times(params, first, last)
    states = heldbench.across_states(columns, times)
    steps = states[1:] - states[:-1] @ window_map.matrix.T
    phases = 2 * math.pi * params["tone_hz"] * times[:-1]
    charges, _, residual = iirmap.fit_tone(steps, phases)
    return charges, residual


def direct_components(columns, params, window_map):
    """Tone and mirror on Z of the outputs, with the transient's poles taken from M"""
    first, last = int(params["tone_from"]), int(params["free_from"])
    if last - first < MIN_TONE_WINDOWS:
        raise ValueError(f"the tone runs for {last - first} windows, the check needs {MIN_TONE_WINDOWS}")
    states = samplerbench.output_states(columns, samplerbench.boundary_times(params, first + 1, last))
    samples = states[:, 0] - 1j * states[:, 1]
    poles = np.linalg.eigvals(window_map.matrix)
    wanted, mirror, _, residual = lowif.tone_components(samples, samplerbench.tone_step(params), poles)
    return wanted, mirror, residual


def analyse(columns, params):
    """Running figures read three ways: from the record, from held charges and from running charges"""
    first_time, last_time = samplerbench.boundary_times(params, int(params["tone_from"]), int(params["free_from"]))[[0, -1]]
    tone = (columns["time"] >= first_time) & (columns["time"] <= last_time)
    amplitude = lowif.tone_amplitude(columns["time"][tone], columns["ifp"][tone] - columns["ifn"][tone],
                                     params["tone_hz"])
    heldbench.check_range(columns, first_time)

    window_map = samplerbench.free_map(columns, params)
    held, lag, _ = samplerbench.held_charges(columns, params)
    running, running_residual = running_charges(columns, params, window_map)
    step = samplerbench.tone_step(params)
    figures = {}

    # straight from the record
    wanted, mirror, residual = direct_components(columns, params, window_map)
    figures["gain_db"] = 20 * math.log10(abs(wanted) / amplitude)
    figures["sideband_db"] = 20 * math.log10(abs(wanted) / abs(mirror))
    figures["direct_residual_uv"] = residual * 1e6

    # from M with the held and with the running window charges
    for label, charges in (("held", held), ("run", running)):
        response = iirmap.tone_response(window_map.matrix, charges, step, lag)
        figures[f"gain_db_{label}"] = 20 * math.log10(abs(response.wanted) / amplitude)
        figures[f"sideband_db_{label}"] = response.sideband_db()
        figures[f"image_running_db_{label}"] = iirmap.image_rejection_db(window_map.matrix, charges, step, lag)
        ratio, phase = quadrature_error(charges)
        figures[f"q_ratio_{label}"] = ratio
        figures[f"q_phase_deg_{label}"] = phase
    figures["run_residual_uv"] = running_residual * 1e6

    centre, bandwidth = window_map.centre_and_bandwidth(params["window"])
    figures["centre_khz"] = centre / 1e3
    figures["bandwidth_khz"] = bandwidth / 1e3
    figures["map_sideband_db"] = iirmap.tone_response(
        window_map.matrix, np.array([held[0], 1j * held[0]]), step).sideband_db()
    return figures


def main(argv=None):
    samplerbench.post("runningbench", "running.dat", PARAMS, analyse, argv)


if __name__ == "__main__":
    main()
