"""Dynamic-range estimate of the clocked sampler"""

import math
from dataclasses import dataclass

import numpy as np

from putsinc.reference import Sampler, window_charge

BOLTZMANN = 1.380649e-23


@dataclass
class NoiseInputs:
    """Densities and values taken from .noise and operating-point runs"""

    gm_input_density: float
    opamp_input_density: float
    dump_path_ohm: float
    temperature_c: float
    signal_amplitude: float = 0.1
    sampler: Sampler = None

    def __post_init__(self):
        if self.sampler is None:
            self.sampler = Sampler()
        for name in ("gm_input_density", "opamp_input_density", "dump_path_ohm"):
            value = getattr(self, name)
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be a positive number, got {value}")


def window_variances(inputs):
    """Variance of the Z window charge from each source, in C^2

    gm: white input noise near fclk/4 through the FIR, whose impulse response has unit weight
    over 32 taps, so the integral of |h|^2 is the window length (FIR folding included).
    opamp: its input noise drives current through the switches to the dump for two of the four
    phases of every cycle; each of the four integrators adds its own.
    kT/C: 2kT CR of charge noise per rotation on each of the four integrators.
    """
    sampler = inputs.sampler
    gm = sampler.transconductance
    kelvin = inputs.temperature_c + 273.15
    window = sampler.window_seconds
    on_time = window / 2
    variances = {
        "gm": gm ** 2 * inputs.gm_input_density ** 2 / 2 * window,
        "opamp": 4 * inputs.opamp_input_density ** 2 / 2 * on_time / inputs.dump_path_ohm ** 2,
        "ktc": 4 * 2 * BOLTZMANN * kelvin * sampler.rotating_farad,
    }
    return variances


def dynamic_range(inputs):
    """Dynamic range in dB and each source's share, for a tone at the IIR centre"""
    sampler = inputs.sampler
    signal = abs(window_charge(sampler, sampler.centre_carrier_hz, inputs.signal_amplitude))
    pole = abs(sampler.pole)

    # IIR gain of the tone at its centre against the noise gain over the whole band
    signal_power = (signal / (1 - pole)) ** 2
    variances = window_variances(inputs)
    noise_gain = 1 / (1 - pole ** 2)
    total = sum(variances.values()) * noise_gain
    shares = {name: 10 * math.log10(signal_power / (value * noise_gain)) for name, value in variances.items()}
    return 10 * math.log10(signal_power / total), shares


def fir_energy_seconds(sampler, span_hz=40e9, points=2_000_001):
    """Integral of |H_fir|^2 over frequency, numerically, for the test of the closed form"""
    from putsinc.reference import fir
    frequency = np.linspace(-span_hz, span_hz, points)
    values = np.abs(fir(sampler, frequency)) ** 2
    return float(np.trapezoid(values, frequency))
