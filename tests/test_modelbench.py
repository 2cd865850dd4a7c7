import math
import os

import numpy as np
import pytest

from putsinc import iirmap, modelbench
from putsinc.reference import Sampler, pole_centre_and_bandwidth

CASES = os.path.join(os.path.dirname(__file__), "cases")


def two_tone_record(gm, a3, amplitude=0.1, delay_s=0.3e-9):
    print(f"two tones into gm {gm * 1e6:.1f} uS, a3 {a3:+g}")
    time_s = np.arange(0, 1.3e-6, 25e-12)
    vin = amplitude * (np.cos(2 * math.pi * 50e6 * time_s) + np.cos(2 * math.pi * 51e6 * time_s))
    delayed = amplitude * (np.cos(2 * math.pi * 50e6 * (time_s - delay_s)) + np.cos(2 * math.pi * 51e6 * (time_s - delay_s)))
    return time_s, gm * (delayed + a3 * delayed ** 3), vin


@pytest.mark.parametrize("a3", [-0.2, 0.1])
def test_gm_and_third_order_term(a3):
    gm, found = modelbench.gm_from_tones(*two_tone_record(1.7e-4, a3))
    # compression of the fundamentals moves gm by 9/4 a3 A^2
    assert gm == pytest.approx(1.7e-4 * (1 + 9 / 4 * a3 * 0.01), rel=2e-3)
    assert found == pytest.approx(a3, rel=0.02)


def test_gm_without_input_fails():
    time_s, current, vin = two_tone_record(1.7e-4, -0.2)
    with pytest.raises(ValueError):
        modelbench.gm_from_tones(time_s, current, 0 * vin)


@pytest.mark.parametrize("error, skew_ps", [(0.01, 28.0), (-0.02, -14.0)])
def test_imbalance_parameters(error, skew_ps):
    print(f"window charges with Q gain {error:+.2%} and Q late by {skew_ps} ps")
    frequency = 50.0875e6
    gain_i = 3e-13 * np.exp(0.4j)
    gain_q = 1j * gain_i * modelbench.ideal_ratio(frequency) * (1 + error) * np.exp(2j * math.pi * frequency * skew_ps * 1e-12)
    found_error, found_skew = modelbench.imbalance_parameters([gain_i, gain_q], frequency)
    assert found_error == pytest.approx(error, abs=1e-9)
    assert found_skew == pytest.approx(skew_ps, abs=1e-6)


def test_ideal_ratio_is_quadrature_at_fclk_over_4():
    assert abs(modelbench.ideal_ratio(50e6) - 1) < 1e-9
    assert abs(modelbench.ideal_ratio(50.0875e6) - 1) > 1e-4


def test_imbalance_without_charge_fails():
    with pytest.raises(ValueError):
        modelbench.imbalance_parameters([1e-13, 0], 50e6)


def synthetic_transistor_record(charges, matrix, amplitude, frequency, offset=(3e-4, -2e-4)):
    """Boundary states of held windows, then the free response, on a 1 ns grid"""
    states = [np.zeros(2)]
    phases = [phase for phase in modelbench.HELD_PHASES_DEG for _ in range(modelbench.WINDOWS_PER_PHASE)] + [0]
    held = len(phases) - 1
    for index, phase in enumerate(phases):
        start = modelbench.START + (modelbench.TONE_FROM + index) * modelbench.WINDOW
        step = np.real(np.asarray(charges) * np.exp(1j * (2 * math.pi * frequency * start + math.radians(phase))))
        previous = states[-1] if index < held else matrix @ states[-1]
        states.append(previous + step + np.asarray(offset))
    while len(states) < modelbench.STOP_AT - modelbench.TONE_FROM + 1:
        states.append(matrix @ states[-1] + np.asarray(offset))
    time_s = np.arange(0, modelbench.START + modelbench.STOP_AT * modelbench.WINDOW + 2e-9, 1e-9)
    index = np.clip(np.floor((time_s - modelbench.START) / modelbench.WINDOW + 1e-6).astype(int)
                    - modelbench.TONE_FROM, 0, len(states) - 1)
    held = np.array(states)[index]
    zero = np.zeros_like(time_s)
    vin = amplitude * np.cos(2 * math.pi * frequency * time_s)
    return {"time": time_s, "oip": held[:, 0] / 2, "oin": -held[:, 0] / 2, "oqp": held[:, 1] / 2,
            "oqn": -held[:, 1] / 2, "vcmo": zero, "sip": zero, "sqp": zero, "sin": zero, "sqn": zero,
            "ifp": vin / 2, "ifn": -vin / 2}


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_transistor_gain_from_charges_and_map(scale):
    sampler = Sampler()
    frequency = modelbench.tone_hz(sampler)
    matrix = iirmap.matrix_from_parts(sampler.pole)
    charges = scale * np.array([2e-3, 2e-3j]) * np.exp(0.3j)
    amplitude = 0.098
    print(f"synthetic record, window charge {abs(charges[0]) * 1e3:.1f} mV")
    columns = synthetic_transistor_record(charges, matrix, amplitude, frequency)
    gain_db, found, window_map, found_amplitude = modelbench.transistor_gain(columns, frequency)
    step = math.remainder(2 * math.pi * frequency * modelbench.WINDOW, 2 * math.pi)
    expected = abs(iirmap.tone_response(matrix, charges, step).wanted) / amplitude
    assert found_amplitude == pytest.approx(amplitude, rel=1e-3)
    assert abs(window_map.pole - sampler.pole) < 1e-6
    assert gain_db == pytest.approx(20 * math.log10(expected), abs=0.01)


def test_transistor_record_out_of_range_fails():
    sampler = Sampler()
    frequency = modelbench.tone_hz(sampler)
    columns = synthetic_transistor_record(np.array([2.0, 2.0j]), iirmap.matrix_from_parts(sampler.pole), 0.1, frequency)
    with pytest.raises(ValueError):
        modelbench.transistor_gain(columns, frequency)


def test_map_with_known_offset():
    sampler = Sampler()
    matrix = iirmap.matrix_from_parts(sampler.pole, 0.002 - 0.001j)
    offset = np.array([1e-4, -3e-4])
    states = [np.array([0.02, -0.01])]
    for _ in range(10):
        states.append(matrix @ states[-1] + offset)
    states = np.array(states)
    found = modelbench.fit_map_with_offset(states[:-1], states[1:], offset)
    assert np.allclose(found.matrix, matrix, atol=1e-9)
    # the offset taken with the wrong sign must show
    wrong = modelbench.fit_map_with_offset(states[:-1], states[1:], -offset)
    assert abs(abs(wrong.pole) - abs(sampler.pole)) > 1e-3


def test_map_with_too_few_pairs_fails():
    states = np.ones((5, 2))
    with pytest.raises(ValueError):
        modelbench.fit_map_with_offset(states[:-1], states[1:], np.zeros(2))


def synthetic_z(amplitude_z, noise_rms, count=1400, seed=3):
    rng = np.random.default_rng(seed)
    period = 160e-9
    times = 1e-6 + period * np.arange(count)
    offset = 87.5e3
    tone = amplitude_z * np.exp(2j * math.pi * offset * times)
    mirror = 0.01 * amplitude_z * np.exp(-2j * math.pi * offset * times)
    noise = noise_rms / math.sqrt(2) * (rng.standard_normal(count) + 1j * rng.standard_normal(count))
    samples = tone + mirror + noise
    return times, samples.real, -samples.imag, 50e6 + offset


def test_model_figures_known_tone_and_noise():
    times, in_phase, quadrature, frequency = synthetic_z(0.5, 1e-3)
    gain_db, sndr_db = modelbench.model_figures(times, in_phase, quadrature, frequency, 0.1, (7e3, 167e3))
    # white noise: the band holds 160 kHz of the 6.25 MHz span
    expected = 10 * math.log10(0.25 / (1e-6 * 160e3 / 6.25e6))
    print(f"gain {gain_db:.3f} dB, SNDR {sndr_db:.2f} dB against {expected:.2f} dB")
    assert gain_db == pytest.approx(20 * math.log10(5), abs=0.01)
    assert sndr_db == pytest.approx(expected, abs=1.5)


def test_model_figures_short_record_fails():
    times, in_phase, quadrature, frequency = synthetic_z(0.5, 1e-3, count=100)
    with pytest.raises(ValueError):
        modelbench.model_figures(times, in_phase, quadrature, frequency, 0.1, (7e3, 167e3))


def test_model_figures_without_noise_fails():
    times, in_phase, quadrature, frequency = synthetic_z(0.5, 0.0)
    with pytest.raises(ValueError):
        modelbench.model_figures(times, 0 * in_phase, 0 * quadrature, frequency, 0.1, (7e3, 167e3))


def test_capacitor_units_skip_dummies():
    feedback, rotating, unit = modelbench.capacitor_units(f"{CASES}/model_core.spice")
    assert (feedback, rotating) == (2, 1)
    assert unit == pytest.approx((23.09e-6, 23.09e-6))


def test_capacitor_units_missing_rotating_fails():
    with pytest.raises(ValueError):
        modelbench.capacitor_units(f"{CASES}/model_core_missing.spice")
