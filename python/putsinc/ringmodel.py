"""Charge-flow model of the four integrators"""

import math
from dataclasses import dataclass, field

import numpy as np

from putsinc.reference import Sampler

# Integrator indices and the ring order of the rotating capacitors
I_PLUS, Q_PLUS, I_MINUS, Q_MINUS = range(4)
RING = (I_PLUS, Q_MINUS, I_MINUS, Q_PLUS)

# Integrators that take outp and outn in each phase
STEERING = ((I_PLUS, I_MINUS), (Q_PLUS, Q_MINUS), (I_MINUS, I_PLUS), (Q_MINUS, Q_PLUS))

TRIM_LSB = 0.005
TRIM_MAIN_LSB = 185
TRIM_CODES = 16
FIXED_CODE = 8


def kept_share(code):
    """Share of a switch's current that reaches its integrator at a trim code"""
    if not 0 <= code < TRIM_CODES:
        raise ValueError(f"trim code {code} outside 0 to {TRIM_CODES - 1}")
    return (TRIM_MAIN_LSB + code) * TRIM_LSB


@dataclass
class Ring:
    """Four integrators with their steering, trim and rotating capacitors"""

    sampler: Sampler = field(default_factory=Sampler)
    code: int = FIXED_CODE
    q_gain: float = 1.0
    q_lengthening_s: float = 0.0
    rotating: bool = True
    fixed_farad: tuple = None
    rotating_farad: tuple = None

    def __post_init__(self):
        if self.fixed_farad is None:
            self.fixed_farad = (self.sampler.fixed_farad,) * 4
        if self.rotating_farad is None:
            self.rotating_farad = (self.sampler.rotating_farad,) * 4

    def tap_timing(self, tap):
        """Start and length of one tap; a lengthened Q phase starts early by half the change"""
        length = self.sampler.phase_seconds
        start = tap * length
        if tap % 2 == 1:
            start -= 0.5 * self.q_lengthening_s
            length += self.q_lengthening_s
        return start, length

    def tap_gain(self, tap):
        """Current share of one tap's switches"""
        if tap % 2 == 1:
            return self.q_gain * kept_share(self.code)
        return kept_share(FIXED_CODE)

    def window_charges(self, frequency_hz):
        """Charge phasor of each integrator in the first window, for a differential current exp(j 2 pi f t)"""
        charges = np.zeros(4, dtype=complex)
        omega = 2 * math.pi * frequency_hz
        for tap in range(self.sampler.taps):
            start, length = self.tap_timing(tap)
            if omega == 0:
                integral = length
            else:
                integral = (np.exp(1j * omega * (start + length)) - np.exp(1j * omega * start)) / (1j * omega)
            positive, negative = STEERING[tap % 4]
            share = 0.5 * self.tap_gain(tap) * self.sampler.transconductance * integral
            charges[positive] += share
            charges[negative] -= share
        return charges

    def rotation_matrix(self):
        """Integrator voltages after one rotation step, as a matrix on the voltages before it"""
        matrix = np.zeros((4, 4))
        for position, integrator in enumerate(RING):
            incoming = RING[position - 1]
            fixed = self.fixed_farad[integrator]
            rotating = self.rotating_farad[position]
            if not self.rotating:
                matrix[integrator, integrator] = 1.0
                continue
            matrix[integrator, integrator] = fixed / (fixed + rotating)
            matrix[integrator, incoming] = rotating / (fixed + rotating)
        return matrix

    def total_farad(self):
        """Feedback capacitance on each integrator while the capacitors stand still"""
        totals = np.zeros(4)
        for position, integrator in enumerate(RING):
            totals[integrator] = self.fixed_farad[integrator] + self.rotating_farad[position]
        return totals

    def steady_voltages(self, frequency_hz):
        """Steady boundary voltages for exp(j 2 pi f t); rotation must be running"""
        if not self.rotating:
            raise ValueError("held integrators have no steady state")
        advance = np.exp(2j * math.pi * frequency_hz * self.sampler.window_seconds)
        charges = self.window_charges(frequency_hz) / self.total_farad()
        return np.linalg.solve(advance * np.eye(4) - self.rotation_matrix(), advance * charges)

    def z_components(self, input_hz):
        """Z components at +|offset| and -|offset| from fclk/4 for a real differential cosine of unit amplitude"""
        # a real cosine is half of each exponential, and Z = I - jQ keeps them apart
        positive = 0.5 * z_of(self.steady_voltages(input_hz))
        negative = 0.5 * z_of(self.steady_voltages(-input_hz))
        if input_hz >= self.sampler.centre_carrier_hz:
            return positive, negative
        return negative, positive

    def running_image_rejection_db(self, offset_hz=87.5e3):
        """Wanted tone's gain over the image tone's leak onto the wanted channel, rotation running"""
        carrier = self.sampler.centre_carrier_hz
        wanted, _ = self.z_components(carrier + offset_hz)
        leak, _ = self.z_components(carrier - offset_hz)
        return 20 * math.log10(abs(wanted) / abs(leak))

    def mirror_db(self, offset_hz=87.5e3):
        """Wanted tone at +offset over its own mirror at -offset on Z, rotation running"""
        wanted, mirror = self.z_components(self.sampler.centre_carrier_hz + offset_hz)
        return 20 * math.log10(abs(wanted) / abs(mirror))

    def held_window(self, frequency_hz, phase_rad):
        """I and Q window charges for a real cosine with rotation held"""
        charges = self.window_charges(frequency_hz) * np.exp(1j * phase_rad)
        real = np.real(charges)
        return real[I_PLUS] - real[I_MINUS], real[Q_PLUS] - real[Q_MINUS]


def z_of(voltages):
    """Z = I - jQ from the four integrator voltages"""
    in_phase = voltages[I_PLUS] - voltages[I_MINUS]
    quadrature = voltages[Q_PLUS] - voltages[Q_MINUS]
    return in_phase - 1j * quadrature
