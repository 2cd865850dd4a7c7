"""Figures of the whole-sampler bench"""

import argparse
import math
import os
import sys

import numpy as np

from putsinc import heldbench, iirmap, imbalance, lowif, records

OUTPUTS = ("oip", "oqp", "oin", "oqn", "vcmo", "sip", "sqp", "sin", "sqn", "ifp", "ifn")
PARAMS = ("start", "window", "free_from", "cycles", "held_windows", "amplitude", "tone_hz")
HELD_PHASES_DEG = (0, 90, 180, 270)
WINDOWS_PER_PHASE = 2
SAMPLE_DELAYS_NS = (0.5, 1.0, 2.0)
ROTATION_STATES = 4
STARTUP_TOLERANCE = 0.02
AMPLITUDE_TOLERANCE = 0.2


def hold_boundary(params):
    """Boundary at which rotation stops, after whole cycles of four steps"""
    return 4 * int(params["cycles"])


def boundary_times(params, first, last):
    """Times of boundaries first to last, counted from start"""
    return params["start"] + params["window"] * np.arange(first, last + 1)


def tone_step(params):
    """Phase advance of the input tone over one window, wrapped to +/- pi"""
    return math.remainder(2 * math.pi * params["tone_hz"] * params["window"], 2 * math.pi)


def output_states(columns, times):
    """I and Q of the outputs themselves, as an (n, 2) array"""
    values = records.boundary_values(columns, times)
    return np.column_stack([values["oip"] - values["oin"], values["oqp"] - values["oqn"]])


def rotation_states(first, count):
    """Rotation state of windows first to first + count - 1

    The phase generator starts the rotation in state 0 at start and advances it at every
    boundary, so window k runs in state k mod 4. Each state makes and breaks its own
    switches, and so leaves its own offset.
    """
    return (first + np.arange(count)) % ROTATION_STATES


def free_map(columns, params, delay=0.0, pairs=None):
    """M and one offset per rotation state from the free response, skipping the window in
    which the tone stops

    With a delay, the map runs from the state at each boundary to the outputs delay later.
    pairs, a slice, picks some of the successive pairs of boundaries.
    """
    first = int(params["free_from"]) + 1
    times = boundary_times(params, first, hold_boundary(params))
    before = heldbench.across_states(columns, times[:-1])
    if delay == 0:
        after = heldbench.across_states(columns, times[1:])
    else:
        after = output_states(columns, times[:-1] + delay)
    states = rotation_states(first, len(times) - 1)
    if pairs is not None:
        before, after, states = before[pairs], after[pairs], states[pairs]
    return iirmap.fit_map(before, after, states)


def held_windows(params):
    """Start and end times and the tone's phases of the second held window at each input phase"""
    if int(params["held_windows"]) != len(HELD_PHASES_DEG) * WINDOWS_PER_PHASE:
        raise ValueError(f"the deck holds {params['held_windows']:g} windows, the bench reads "
                         f"{len(HELD_PHASES_DEG) * WINDOWS_PER_PHASE}")
    hold = hold_boundary(params)
    first = [hold + index * WINDOWS_PER_PHASE + WINDOWS_PER_PHASE - 1 for index in range(len(HELD_PHASES_DEG))]
    starts = params["start"] + params["window"] * np.array(first, dtype=float)
    ends = starts + params["window"]
    phases = 2 * math.pi * params["tone_hz"] * starts + np.radians(HELD_PHASES_DEG)
    return starts, ends, phases


def held_charges(columns, params):
    """G and S of the tone from the second held window at each input phase"""
    starts, ends, phases = held_windows(params)
    steps = heldbench.across_states(columns, ends) - heldbench.across_states(columns, starts)
    charges, _, residual = iirmap.fit_tone(steps, phases)
    lag, _, _ = iirmap.fit_tone(heldbench.lag_states(columns, ends), phases)
    return charges, lag, residual


def delayed_lag(columns, params, delay):
    """Part of the outputs delay after the boundary that follows the tone, beyond the
    state across the feedback capacitors at the boundary

    It holds what the summing nodes still owe and the first charge of the next window.
    """
    _, ends, phases = held_windows(params)
    moved = output_states(columns, ends + delay) - heldbench.across_states(columns, ends)
    lag, _, _ = iirmap.fit_tone(moved, phases)
    return lag


def startup_time(columns):
    """The outputs' mean and the time after which it stays near vcmo"""
    mean = (columns["oip"] + columns["oqp"] + columns["oin"] + columns["oqn"]) / 4
    return mean, lowif.settle_time(columns["time"], mean, columns["vcmo"], STARTUP_TOLERANCE)


def analyse(columns, params):
    """Every figure of one sampler record, as a dict"""
    time = columns["time"]
    figures = {}

    # start-up of the outputs' mean
    mean, settled = startup_time(columns)
    figures["startup_ns"] = settled * 1e9
    free_start = boundary_times(params, int(params["free_from"]), int(params["free_from"]))[0]
    if settled > free_start - params["window"]:
        raise ValueError(f"start-up ends at {settled * 1e9:.0f} ns, after the running segment")

    # input amplitude at the pins
    running = (time >= settled) & (time <= free_start)
    differential = columns["ifp"][running] - columns["ifn"][running]
    amplitude = lowif.tone_amplitude(time[running], differential, params["tone_hz"])
    if abs(amplitude - params["amplitude"]) > AMPLITUDE_TOLERANCE * params["amplitude"]:
        raise ValueError(f"input amplitude {amplitude:.4g} V is far from the deck's {params['amplitude']:.4g} V")

    # swing seen while the tone runs
    seen = max(np.max(np.abs(columns[name][running] - columns["vcmo"][running])) for name in OUTPUTS[:4])
    heldbench.check_range(columns, boundary_times(params, hold_boundary(params), hold_boundary(params))[0])

    # running response from the map and the window charges
    window_map = free_map(columns, params)
    charges, lag, held_residual = held_charges(columns, params)
    step = tone_step(params)
    response = iirmap.tone_response(window_map.matrix, charges, step, lag)
    figures["gain_db"] = 20 * math.log10(abs(response.wanted) / amplitude)
    figures["sideband_db"] = response.sideband_db()
    figures["image_running_db"] = iirmap.image_rejection_db(window_map.matrix, charges, step, lag)
    # the held figure of the same record: the window charges' own imbalance, as imagetrim reads it
    figures["image_held_db"] = imbalance.image_rejection_db(*imbalance.gain_imbalance(charges[0], charges[1]))
    # the part of the summing nodes' state at the boundary that follows the tone, against
    # each channel's own window step
    figures["lag_i_pct"] = 100 * abs(lag[0]) / abs(charges[0])
    figures["lag_q_pct"] = 100 * abs(lag[1]) / abs(charges[1])
    figures["lag_pct"] = max(figures["lag_i_pct"], figures["lag_q_pct"])
    # Q over I and the phase error of the wanted tone's state as sampled at the outputs
    ratio, error = imbalance.gain_imbalance(response.state[0], response.state[1])
    figures["pins_q_over_i"] = ratio
    figures["pins_phase_error_deg"] = math.degrees(error)
    balanced = np.array([charges[0], 1j * charges[0]])
    figures["map_sideband_db"] = iirmap.tone_response(window_map.matrix, balanced, step).sideband_db()
    centre, bandwidth = window_map.centre_and_bandwidth(params["window"])
    figures["centre_khz"] = centre / 1e3
    figures["bandwidth_khz"] = bandwidth / 1e3
    figures["pole_magnitude"] = abs(window_map.pole)

    # compare the centre fitted on the first and the last pairs
    early = free_map(columns, params, pairs=slice(0, iirmap.MIN_PAIRS))
    late = free_map(columns, params, pairs=slice(-iirmap.MIN_PAIRS, None))
    spread = early.centre_and_bandwidth(params["window"])[0] - late.centre_and_bandwidth(params["window"])[0]
    figures["centre_spread_khz"] = abs(spread) / 1e3
    figures["map_residual_uv"] = window_map.rms_residual * 1e6
    for state, (offset_i, offset_q) in enumerate(window_map.offsets()):
        figures[f"offset_i_state{state}_uv"] = offset_i * 1e6
        figures[f"offset_q_state{state}_uv"] = offset_q * 1e6
    figures["held_residual_uv"] = held_residual * 1e6

    # gain sampled after the boundary
    # The tone's charge in the first nanoseconds of the next window is left out, about
    # 0.1 % of the state.
    state = iirmap.steady_state(window_map.matrix, charges, step)
    # image rejection sampled after the boundary, with the rotation make in the map and the
    # tone's own part of the outputs at that instant
    for delay in SAMPLE_DELAYS_NS:
        delayed = free_map(columns, params, delay * 1e-9)
        wanted, _ = iirmap.z_parts(delayed.matrix @ state)
        label = f"{delay:g}ns".replace(".", "p")
        figures["gain_db_" + label] = 20 * math.log10(abs(wanted) / amplitude)
        figures["image_running_db_" + label] = iirmap.image_rejection_db(
            window_map.matrix, charges, step, delayed_lag(columns, params, delay * 1e-9), delayed.matrix)

    # steady swing: tone, one window's charge and the largest DC state, plus the mean's error
    offset = np.max(np.abs(window_map.steady_offset()), axis=0)
    common = abs(mean[running][-1] - columns["vcmo"][running][-1])
    steady = max(np.abs(response.state) + np.abs(charges) + offset) / 2 + common
    figures["swing_steady_v"] = float(steady)
    figures["swing_seen_v"] = float(seen)
    figures["swing_max_v"] = float(max(seen, steady))
    return figures


def post(label, data_name, param_names, analyse_record, argv=None):
    """Read one record of a running bench and print its figures"""
    parser = argparse.ArgumentParser(description=f"{label} figures")
    parser.add_argument("--folder", default=None, help="run folder (default: SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or records.run_folder()

    print(f"{label}: reading {folder}", file=sys.stderr, flush=True)
    params = records.read_params(os.path.join(folder, "run.sp"), param_names)
    columns = records.read_columns(os.path.join(folder, data_name), OUTPUTS)
    for name, value in analyse_record(columns, params).items():
        records.print_figure(name, value)


def analyse_startup(columns, params):
    """Start-up of the outputs' mean from a record of the supply ramp alone"""
    return {"startup_ns": startup_time(columns)[1] * 1e9}


def main(argv=None):
    post("samplerbench", "sampler.dat", PARAMS, analyse, argv)


def main_startup(argv=None):
    post("startup", "startup.dat", ("start", "window"), analyse_startup, argv)


if __name__ == "__main__":
    main()
