"""I/Q imbalance and image rejection from window charges"""

import cmath
import math

# Input phases of the two-phase measurement, with their inverted copies
PHASES_DEG = (0, 90)
INVERTED_DEG = (180, 270)


def image_rejection_db(gain_ratio, phase_error_rad):
    """Image rejection of a quadrature pair with gain ratio g and phase error phi"""
    if gain_ratio <= 0 or not math.isfinite(gain_ratio) or not math.isfinite(phase_error_rad):
        raise ValueError(f"gain ratio {gain_ratio} and phase error {phase_error_rad} give no rejection")
    cross = 2 * gain_ratio * math.cos(phase_error_rad)
    wanted = 1 + cross + gain_ratio ** 2
    image = 1 - cross + gain_ratio ** 2
    if image <= 0:
        return math.inf
    return 10 * math.log10(wanted / image)


def channel_gains(windows):
    """Complex gains of I and Q from window charges at input phases 0 and 90 degrees

    windows maps an input phase in degrees to its (I, Q) window charge. Where the inverted
    tones (180 and 270 degrees) are there too, half the difference is taken, which removes
    any charge that does not follow the tone (opamp offsets through the dump path).
    """
    for phase in PHASES_DEG:
        if phase not in windows:
            raise KeyError(f"no window charge at input phase {phase} degrees")
    pairs = {}
    inverted = all(phase in windows for phase in INVERTED_DEG)
    for phase in PHASES_DEG:
        in_phase, quadrature = windows[phase]
        if inverted:
            opposite = windows[phase + 180]
            in_phase = 0.5 * (in_phase - opposite[0])
            quadrature = 0.5 * (quadrature - opposite[1])
        pairs[phase] = (in_phase, quadrature)

    # a cosine of phase theta gives Re(G exp(j theta)) on each channel
    gain_i = complex(pairs[0][0], -pairs[90][0])
    gain_q = complex(pairs[0][1], -pairs[90][1])
    if gain_i == 0 or gain_q == 0:
        raise ValueError("a channel shows no charge for the tone")
    return gain_i, gain_q


def gain_imbalance(gain_i, gain_q):
    """Gain ratio Q over I and phase error from quadrature, in radians, of complex gains"""
    ratio = gain_q / gain_i
    # Q leads I by 90 degrees for a tone above fclk/4, so Z = I - jQ keeps it
    error = cmath.phase(ratio / 1j)
    return abs(ratio), error


def imbalance(windows):
    """Gain ratio Q over I and phase error from quadrature, in radians"""
    return gain_imbalance(*channel_gains(windows))


def image_rejection_from_windows(windows):
    """Image rejection from the window charges of the two-phase measurement"""
    gain_ratio, phase_error = imbalance(windows)
    return image_rejection_db(gain_ratio, phase_error)
