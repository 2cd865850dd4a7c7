"""Tone amplitudes over whole periods"""

import math

import numpy as np

from putsinc import records


def read_transient(path, names):
    """Read an ngspice wrdata file of real transient vectors

    wrdata repeats the time column before every vector. Returns the time
    array and a dict of arrays keyed by the given names.
    """
    data = records.read_table(path, 2 * len(names), minimum_rows=2)
    time = data[:, 0]
    if not np.all(np.diff(time) >= 0):
        raise ValueError(f"{path}: time does not increase")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def resample(time, signal, start, stop, count):
    """Signal on a uniform grid of count points over [start, stop)"""
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"window {start:g} to {stop:g} s is not inside the record "
                         f"({time[0]:g} to {time[-1]:g} s)")
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, time, np.asarray(signal, dtype=float))


def tone_amplitudes(time, signal, freqs, start, stop, points_per_period=64):
    """Complex peak amplitudes of the given tones, fitted with a DC term

    The window must hold a whole number of periods of every tone, within
    0.1 % of a period. A tone a*cos(2*pi*f*t + phi) returns a*exp(j*phi).
    """
    freqs = [float(freq) for freq in freqs]
    length = stop - start
    for freq in freqs:
        periods = freq * length
        if freq <= 0 or abs(periods - round(periods)) > 1e-3:
            raise ValueError(f"{freq:g} Hz does not fit a whole number of periods in {length:g} s")
    count = int(math.ceil(max(freqs) * length * points_per_period))
    grid, values = resample(time, signal, start, stop, count)

    columns = [np.ones(count)]
    for freq in freqs:
        columns.append(np.cos(2 * math.pi * freq * grid))
        columns.append(np.sin(2 * math.pi * freq * grid))
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return np.array([solution[1 + 2 * index] - 1j * solution[2 + 2 * index]
                     for index in range(len(freqs))])


def two_tone_im3(time, signal, f1, f2, start, stop):
    """Worst third-order product against the weaker fundamental, in dBc

    Returns (im3_dbc, amplitudes) where amplitudes maps each frequency
    (f1, f2, 2*f1 - f2, 2*f2 - f1) to its peak amplitude.
    """
    freqs = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    amplitudes = np.abs(tone_amplitudes(time, signal, freqs, start, stop))
    fundamental = min(amplitudes[0], amplitudes[1])
    if fundamental <= 0:
        raise ValueError("no fundamental in the record")
    product = max(amplitudes[2], amplitudes[3])
    im3_dbc = 20 * math.log10(max(product, 1e-30) / fundamental)
    return im3_dbc, dict(zip(freqs, amplitudes))
