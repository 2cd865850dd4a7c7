"""Figures of the whole-sampler bench"""

import argparse
import math
import os
import sys

import numpy as np

from putsinc import lowif, records
from putsinc.reference import Sampler

OUTPUTS = ("oip", "oqp", "oin", "oqn", "vcmo", "ifp", "ifn")
PARAMS = ("start", "window", "windows", "amplitude", "tone_hz")
SAMPLE_DELAYS_NS = (0.0, 0.5, 1.0, 2.0)
STARTUP_TOLERANCE = 0.02
LINEAR_TOLERANCE = 0.1
SWING_LIMIT = 0.36
MIN_WINDOWS = 10


def boundary_values(columns, times):
    """Values of every column at the given times, which must lie on the record's grid"""
    time = columns["time"]
    step = time[1] - time[0]
    index = np.rint((times - time[0]) / step).astype(int)
    if index.min() < 0 or index.max() >= time.size:
        raise ValueError("a boundary lies outside the record")
    if np.max(np.abs(time[index] - times)) > 1e-3 * step:
        raise ValueError("a boundary falls between grid points of the record")
    return {name: values[index] for name, values in columns.items()}


def z_samples(values):
    """Z = I - jQ from the four outputs"""
    return (values["oip"] - values["oin"]) - 1j * (values["oqp"] - values["oqn"])


def fit_boundaries(columns, params):
    """Window boundaries once the integrators are linear: mean near vcmo and no output clipped"""
    time = columns["time"]
    start, window = params["start"], params["window"]
    mean = (columns["oip"] + columns["oqp"] + columns["oin"] + columns["oqn"]) / 4
    worst = np.max(np.abs(np.column_stack([columns[name] - columns["vcmo"] for name in OUTPUTS[:4]])), axis=1)
    clipped = (np.abs(mean - columns["vcmo"]) > LINEAR_TOLERANCE) | (worst > SWING_LIMIT)
    if clipped[-1]:
        raise ValueError("the record ends with an output outside its linear range")
    linear = float(time[np.nonzero(clipped)[0][-1] + 1]) if clipped.any() else float(time[0])
    count = int(round(params["windows"]))
    boundaries = start + window * np.arange(1, count + 1)
    boundaries = boundaries[boundaries >= linear + window]
    boundaries = boundaries[boundaries <= time[-1] - 2.5e-9]
    if boundaries.size < MIN_WINDOWS:
        raise ValueError(f"only {boundaries.size} windows after start-up, need {MIN_WINDOWS}")
    return boundaries


def tone_step(params):
    """Phase advance of the input tone over one window, wrapped to +/- pi"""
    return math.remainder(2 * math.pi * params["tone_hz"] * params["window"], 2 * math.pi)


def running_image_rejection_db(wanted, image, sampler=None):
    """Wanted tone's gain over the image tone's leak onto the wanted channel, both running

    wanted and image are (columns, params) of two sampler records, one with the tone above
    fclk/4 and one with it mirrored below. The image record's pole is held at the one fitted
    on the wanted record, because the image's own response hardly excites it.
    """
    sampler = sampler or Sampler()
    columns, params = wanted
    wanted_fit = lowif.fit(z_samples(boundary_values(columns, fit_boundaries(columns, params))),
                           tone_step(params), sampler.pole)
    image_columns, image_params = image
    if tone_step(image_params) * tone_step(params) >= 0:
        raise ValueError("the image record's tone is not mirrored about fclk/4")
    samples = z_samples(boundary_values(image_columns, fit_boundaries(image_columns, image_params)))
    coefficients, _ = lowif.linear_part(samples, tone_step(image_params), wanted_fit.pole)
    leak = abs(coefficients[1]) / image_params["amplitude"]
    gain = abs(wanted_fit.wanted) / params["amplitude"]
    return 20 * math.log10(gain / leak)


def analyse(columns, params, sampler=None):
    """Every figure of one sampler record, as a dict"""
    sampler = sampler or Sampler()
    time = columns["time"]
    window = params["window"]
    figures = {}

    # start-up of the outputs' mean
    mean = (columns["oip"] + columns["oqp"] + columns["oin"] + columns["oqn"]) / 4
    settled = lowif.settle_time(time, mean, columns["vcmo"], STARTUP_TOLERANCE)
    figures["startup_ns"] = settled * 1e9

    boundaries = fit_boundaries(columns, params)

    # input amplitude at the pins
    span = (time >= boundaries[0]) & (time <= boundaries[-1])
    differential = columns["ifp"][span] - columns["ifn"][span]
    amplitude = lowif.tone_amplitude(time[span], differential, params["tone_hz"])
    if abs(amplitude - params["amplitude"]) > 0.2 * params["amplitude"]:
        raise ValueError(f"input amplitude {amplitude:.4g} V is far from the deck's {params['amplitude']:.4g} V")

    # output swing after start-up
    swing = max(np.max(np.abs(columns[name][span] - columns["vcmo"][span])) for name in OUTPUTS[:4])
    figures["swing_max_v"] = float(swing)

    # fit at the boundary and just after it
    step = tone_step(params)
    for delay in SAMPLE_DELAYS_NS:
        values = boundary_values(columns, boundaries + delay * 1e-9)
        fitted = lowif.fit(z_samples(values), step, sampler.pole)
        suffix = "" if delay == 0 else "_" + f"{delay:g}ns".replace(".", "p")
        figures["gain_db" + suffix] = fitted.gain_db(amplitude)
        if delay == 0:
            figures["sideband_db"] = fitted.sideband_db()
            centre, bandwidth = fitted.centre_and_bandwidth(window)
            figures["centre_khz"] = centre / 1e3
            figures["bandwidth_khz"] = bandwidth / 1e3
            figures["fit_residual_mv"] = fitted.rms_residual * 1e3
            figures["fit_windows"] = float(boundaries.size)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=None, help="run folder (default: SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or records.run_folder()

    print(f"samplerbench: reading {folder}", file=sys.stderr, flush=True)
    params = records.read_params(os.path.join(folder, "run.sp"), PARAMS)
    columns = records.read_columns(os.path.join(folder, "sampler.dat"), OUTPUTS)
    for name, value in analyse(columns, params).items():
        records.print_figure(name, value)


if __name__ == "__main__":
    main()
