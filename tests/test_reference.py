"""Reference response"""

import math

import pytest

from putsinc import reference
from putsinc.reference import Sampler


def test_known_answer():
    # 28.1 pF and 2.48 pF, 192 taps, 200 MHz clock
    sampler = Sampler(fixed_farad=28.1e-12, rotating_farad=2.48e-12, taps=192, clock_hz=200e6)
    centre, bandwidth = reference.centre_and_bandwidth(sampler)
    print(f"known answer: centre {centre:.1f} Hz, bandwidth {bandwidth:.1f} Hz")
    assert centre == pytest.approx(14.5e3, rel=0.05)
    assert bandwidth == pytest.approx(26.3e3, rel=0.05)


def test_plan_capacitors():
    centre, bandwidth = reference.centre_and_bandwidth(Sampler())
    assert centre == pytest.approx(87.5e3, rel=0.05)
    assert bandwidth == pytest.approx(160.6e3, rel=0.05)


def test_pole_formula_matches_response():
    sampler = Sampler()
    centre, bandwidth = reference.pole_centre_and_bandwidth(sampler.pole, sampler.window_seconds)
    assert centre == pytest.approx(87.54e3, rel=1e-3)
    assert bandwidth == pytest.approx(160.6e3, rel=2e-3)


def test_swapped_capacitors_move_the_centre():
    # a factor of 2 on CR nearly doubles the centre, so a swapped or scaled value shows
    double = Sampler(rotating_farad=4.8e-12)
    centre, _ = reference.centre_and_bandwidth(double)
    assert centre > 1.8 * 87.5e3


def test_pole_sign():
    # the pole sits above zero frequency on Z = I - jQ, and a reversed rotation costs 7.6 dB
    sampler = Sampler()
    ratio = abs(reference.response(sampler, 87.5e3)) / abs(reference.response(sampler, -87.5e3))
    assert 20 * math.log10(ratio) == pytest.approx(7.6, abs=0.2)


def test_conversion_gain():
    # 6.0 kohm, 193 of 200 LSB kept, 14.0 dB planned
    sampler = Sampler(transconductance=193 / 200 / 6.0e3)
    gain_db = 20 * math.log10(reference.conversion_gain(sampler, 50.0875e6))
    assert gain_db == pytest.approx(14.05, abs=0.05)


def test_window_charge_of_plan_tone():
    # 100 mV through 6 kohm gives about 1.2 pC a window
    charge = abs(reference.window_charge(Sampler(), 50e6, amplitude_volt=0.1))
    assert charge == pytest.approx(1.20e-12, rel=0.01)


def test_alias_suppression():
    suppression = reference.alias_suppression_db(Sampler(), 50.0875e6, 56.3375e6)
    assert 36 < suppression < 40


def test_pole_without_edge_fails():
    with pytest.raises(ValueError):
        reference.pole_centre_and_bandwidth(0.1 + 0.1j, 160e-9)
