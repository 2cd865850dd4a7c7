"""Tone fits of sampled records"""

import math

import numpy as np
import pytest

from putsinc import lowif
from putsinc.reference import Sampler

STEP = 2 * math.pi * 87.5e3 * 160e-9


def test_tone_components_with_known_poles():
    pole = Sampler().pole
    index = np.arange(100)
    samples = 0.5 * np.exp(1j * STEP * index) + 0.005 * np.exp(-1j * STEP * index) + 0.01 - 0.5 * pole ** index
    wanted, mirror, offset, residual = lowif.tone_components(samples, STEP, [pole, pole.conjugate()])
    assert wanted == pytest.approx(0.5, abs=1e-9)
    assert mirror == pytest.approx(0.005, abs=1e-9)
    assert offset == pytest.approx(0.01, abs=1e-9)
    assert residual < 1e-9


def test_tone_components_tells_wanted_from_mirror():
    index = np.arange(100)
    samples = 0.005 * np.exp(1j * STEP * index) + 0.5 * np.exp(-1j * STEP * index)
    wanted, mirror, _, _ = lowif.tone_components(samples, STEP, [Sampler().pole])
    assert abs(mirror) / abs(wanted) == pytest.approx(100, rel=1e-6)


def test_tone_components_rejects_short_or_bad_records():
    with pytest.raises(ValueError):
        lowif.tone_components(np.ones(5), STEP, [0.9])
    bad = np.ones(20, dtype=complex)
    bad[3] = np.nan
    with pytest.raises(ValueError):
        lowif.tone_components(bad, STEP, [0.9])


def test_tone_amplitude():
    times = np.arange(4000) * 0.25e-9
    values = 0.1 * np.cos(2 * math.pi * 50.0875e6 * times + 0.4) + 0.6
    assert lowif.tone_amplitude(times, values, 50.0875e6) == pytest.approx(0.1, rel=1e-6)


def test_settle_time_picks_last_excursion():
    times = np.arange(10.0)
    values = np.array([0, 0.5, 0.61, 0.59, 0.7, 0.6, 0.6, 0.61, 0.6, 0.6])
    assert lowif.settle_time(times, values, 0.6, 0.02) == 5.0
    with pytest.raises(ValueError):
        lowif.settle_time(times, values[::-1], 0.6, 0.02)
