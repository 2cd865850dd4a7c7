"""Reference response of the charge-domain sampler"""

import cmath
import math
from dataclasses import dataclass

import numpy as np

# Steering weights on Z = I - jQ for the four phases (I+, Q+, I-, Q- take outp)
PHASE_WEIGHTS = (1, -1j, -1, 1j)


@dataclass(frozen=True)
class Sampler:
    """Frequency plan and capacitors of one sampler"""

    fixed_farad: float = 27.2e-12
    rotating_farad: float = 2.4e-12
    taps: int = 32
    clock_hz: float = 200e6
    transconductance: float = 1 / 6.0e3

    @property
    def phase_seconds(self):
        return 1 / self.clock_hz

    @property
    def window_seconds(self):
        return self.taps * self.phase_seconds

    @property
    def output_rate_hz(self):
        return 1 / self.window_seconds

    @property
    def centre_carrier_hz(self):
        return self.clock_hz / 4

    @property
    def pole(self):
        """IIR pole p = (CF + j CR) / (CF + CR)"""
        total = self.fixed_farad + self.rotating_farad
        return complex(self.fixed_farad, self.rotating_farad) / total


def gated_integration(sampler, frequency_hz):
    """Charge of one phase for a unit-amplitude current exp(j 2 pi f t), phase starting at t = 0"""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    length = sampler.phase_seconds
    return length * np.sinc(frequency_hz * length) * np.exp(-1j * np.pi * frequency_hz * length)


def fir(sampler, frequency_hz):
    """Window charge on Z for a unit complex current exp(j 2 pi f t), window starting at t = 0"""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    total = np.zeros(frequency_hz.shape, dtype=complex)
    for tap in range(sampler.taps):
        weight = PHASE_WEIGHTS[tap % 4]
        total = total + weight * np.exp(2j * np.pi * frequency_hz * tap * sampler.phase_seconds)
    return total * gated_integration(sampler, frequency_hz)


def iir(sampler, output_hz):
    """Z voltage per window charge at the low-IF frequency: 1 / ((CF + CR) (1 - p z^-1))"""
    output_hz = np.asarray(output_hz, dtype=float)
    total = sampler.fixed_farad + sampler.rotating_farad
    delay = np.exp(-2j * np.pi * output_hz * sampler.window_seconds)
    return 1 / (total * (1 - sampler.pole * delay))


def window_charge(sampler, frequency_hz, amplitude_volt=1.0, phase_rad=0.0):
    """Z charge of one window for a differential input cosine, through the transconductance

    A real cosine is the sum of exp(+j...) and exp(-j...) halves. Both pass the FIR, and only
    the half near +fclk/4 lands near zero frequency on Z.
    """
    current = amplitude_volt * sampler.transconductance
    positive = 0.5 * current * cmath.exp(1j * phase_rad) * fir(sampler, frequency_hz)
    negative = 0.5 * current * cmath.exp(-1j * phase_rad) * fir(sampler, -frequency_hz)
    return complex(positive + negative)


def conversion_gain(sampler, input_hz):
    """Steady Z amplitude over the differential input amplitude for a tone at input_hz"""
    output_hz = input_hz - sampler.centre_carrier_hz
    charge = window_charge(sampler, input_hz)
    return abs(charge * iir(sampler, output_hz))


def response(sampler, offset_hz):
    """Complex response of Z at offset_hz from fclk/4, per unit complex input current"""
    offset_hz = np.asarray(offset_hz, dtype=float)
    input_hz = sampler.centre_carrier_hz + offset_hz
    return fir(sampler, input_hz) * iir(sampler, offset_hz)


def centre_and_bandwidth(sampler, points=4001):
    """Peak and 3-dB bandwidth of the whole response around fclk/4, in hertz"""
    rate = sampler.output_rate_hz
    span = 0.25 * rate
    offsets = np.linspace(-span, span, points)
    magnitude = np.abs(response(sampler, offsets))

    # refine the peak by a parabola through its neighbours
    peak = int(np.argmax(magnitude))
    if peak in (0, points - 1):
        raise ValueError("response peak lies at the edge of the search span")
    step = offsets[1] - offsets[0]
    left, middle, right = np.log(magnitude[peak - 1:peak + 2])
    shift = 0.5 * (left - right) / (left - 2 * middle + right)
    centre = offsets[peak] + shift * step
    peak_value = abs(response(sampler, centre))

    # find each 3-dB edge by bisection
    target = peak_value / math.sqrt(2)

    def edge(direction):
        inner, outer = centre, centre + direction * span
        if abs(response(sampler, outer)) > target:
            raise ValueError("3-dB edge lies outside the search span")
        for _ in range(80):
            middle_hz = 0.5 * (inner + outer)
            if abs(response(sampler, middle_hz)) > target:
                inner = middle_hz
            else:
                outer = middle_hz
        return 0.5 * (inner + outer)

    return float(centre), float(edge(1) - edge(-1))


def pole_centre_and_bandwidth(pole, window_seconds):
    """Centre and 3-dB bandwidth of the IIR alone, from its pole"""
    radius = abs(pole)
    centre = cmath.phase(pole) / (2 * math.pi * window_seconds)
    cosine = (1 + radius ** 2 - 2 * (1 - radius) ** 2) / (2 * radius)
    if not -1 < cosine < 1:
        raise ValueError(f"pole radius {radius} has no 3-dB edge")
    half = math.acos(cosine) / (2 * math.pi * window_seconds)
    return centre, 2 * half


def alias_suppression_db(sampler, wanted_hz, alias_hz):
    """Window charge at alias_hz below that at wanted_hz, in dB"""
    wanted = abs(window_charge(sampler, wanted_hz))
    alias = abs(window_charge(sampler, alias_hz))
    return 20 * math.log10(wanted / alias)
