"""Loop gain from a Middlebrook double injection"""

import math

import numpy as np

from putsinc import records


def read_ac(path, names):
    """Read an ngspice wrdata file of complex AC vectors

    wrdata writes, for every vector, a frequency column followed by the real
    and imaginary parts, so each vector takes three columns. Returns the
    frequency array and a dict of complex arrays keyed by the given names.
    """
    data = records.read_table(path, 3 * len(names), minimum_rows=2)
    freq = data[:, 0]
    vectors = {name: data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
               for index, name in enumerate(names)}
    return freq, vectors


def voltage_ratio(v_driver, v_load):
    """T_v of the voltage injection run, -v_driver / v_load"""
    return -np.asarray(v_driver) / np.asarray(v_load)


def current_ratio(i_driver, i_load):
    """T_i of the current injection run, i_driver / i_load

    Both currents leave the injection node, one into the driving side and
    one into the loaded side of the break.
    """
    return np.asarray(i_driver) / np.asarray(i_load)


def middlebrook(t_voltage, t_current):
    """Loop gain from the two injection ratios"""
    t_voltage = np.asarray(t_voltage)
    t_current = np.asarray(t_current)
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def phase_margin(freq, loop_gain):
    """Phase margin in degrees and the crossover frequency in hertz

    The loop gain is taken with the sign of negative feedback, so it is near
    0 degrees where the loop is strong. The first crossing of unit magnitude
    from above is used, interpolated in log frequency. Raises ValueError when
    the magnitude never falls through 1 or the loop is not negative feedback
    at the lowest frequency.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != loop_gain.shape or len(freq) < 2:
        raise ValueError("frequency and loop gain must be 1-D arrays of equal length")
    if not np.all(np.isfinite(loop_gain)) or not np.all(np.diff(freq) > 0):
        raise ValueError("loop gain must be finite and frequency increasing")

    magnitude = np.abs(loop_gain)
    phase = np.unwrap(np.angle(loop_gain))
    if magnitude[0] <= 1:
        raise ValueError("loop gain is below 1 at the lowest frequency")
    if abs(phase[0]) > math.pi / 2:
        raise ValueError("loop gain is not negative feedback at the lowest frequency")

    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise ValueError("loop gain magnitude never crosses 1")
    index = below[0]

    # interpolate the crossing in log frequency and log magnitude
    x0, x1 = math.log(freq[index - 1]), math.log(freq[index])
    y0, y1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    share = y0 / (y0 - y1) if y0 != y1 else 0.0
    crossover = math.exp(x0 + share * (x1 - x0))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    # The lag at the crossover is read in (-360, 0] degrees. A loop whose low-frequency
    # phase passes through a lead and back (an integrator whose summing node has a
    # resistive path, with the CMFB loop around it) unwraps a whole turn high.
    lag = (math.degrees(phase_at) % 360.0) - 360.0
    return 180.0 + lag, crossover


def gain_at(freq, loop_gain, target_hz):
    """Loop gain magnitude at one frequency, interpolated in log frequency"""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= target_hz <= freq[-1]:
        raise ValueError(f"{target_hz} Hz is outside the swept range")
    magnitude = np.log(np.abs(np.asarray(loop_gain)))
    return float(np.exp(np.interp(math.log(target_hz), np.log(freq), magnitude)))
