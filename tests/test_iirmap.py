"""One-window map, window charges and their running response"""

import cmath
import math

import numpy as np
import pytest

from putsinc import iirmap, imbalance, reference
from putsinc.ringmodel import I_MINUS, I_PLUS, Q_MINUS, Q_PLUS, Ring
from putsinc.reference import Sampler

WINDOW = 160e-9
STEP = 2 * math.pi * 87.5e3 * WINDOW


def free_response(matrix, offset, start, count):
    states = [np.asarray(start, dtype=float)]
    for _ in range(count):
        states.append(matrix @ states[-1] + offset)
    return np.array(states)


def test_map_parts_round_trip():
    pole, mirror = 0.91 + 0.08j, 0.002 - 0.001j
    window_map = iirmap.WindowMap(iirmap.matrix_from_parts(pole, mirror), np.zeros(2), 0.0)
    assert window_map.pole == pytest.approx(pole, abs=1e-12)
    assert window_map.mirror == pytest.approx(mirror, abs=1e-12)


def test_map_acts_on_z_as_pole_and_mirror():
    # z' = alpha z + beta conj(z) with z = I - jQ
    pole, mirror = 0.9 + 0.1j, 0.01 + 0.02j
    matrix = iirmap.matrix_from_parts(pole, mirror)
    state = np.array([0.3, -0.2])
    z = complex(state[0], -state[1])
    after = matrix @ state
    assert complex(after[0], -after[1]) == pytest.approx(pole * z + mirror * z.conjugate(), abs=1e-12)


def test_fit_map_recovers_known_map():
    matrix = iirmap.matrix_from_parts(Sampler().pole, 0.003 + 0.001j)
    offset = np.array([1e-3, -2e-3])
    states = free_response(matrix, offset, [0.2, 0.0], 14)
    fitted = iirmap.fit_map(states[:-1], states[1:])
    print(f"fitted pole {fitted.pole:.6f}, mirror {fitted.mirror:.2e}")
    assert fitted.matrix == pytest.approx(matrix, abs=1e-9)
    assert fitted.offset == pytest.approx(offset, abs=1e-9)
    centre, bandwidth = fitted.centre_and_bandwidth(WINDOW)
    assert centre == pytest.approx(87.5e3, rel=2e-3)
    assert bandwidth == pytest.approx(160.6e3, rel=2e-3)


def test_fit_map_finds_reversed_pole():
    matrix = iirmap.matrix_from_parts(Sampler().pole.conjugate())
    states = free_response(matrix, np.zeros(2), [0.2, 0.0], 14)
    centre, _ = iirmap.fit_map(states[:-1], states[1:]).centre_and_bandwidth(WINDOW)
    assert centre == pytest.approx(-87.5e3, rel=2e-3)


def test_fit_map_rejects_short_flat_or_bad_records():
    matrix = iirmap.matrix_from_parts(Sampler().pole)
    states = free_response(matrix, np.zeros(2), [0.2, 0.0], 14)
    with pytest.raises(ValueError):
        iirmap.fit_map(states[:5], states[1:6])
    with pytest.raises(ValueError):
        iirmap.fit_map(np.zeros((12, 2)), np.zeros((12, 2)))
    bad = states.copy()
    bad[4, 1] = np.nan
    with pytest.raises(ValueError):
        iirmap.fit_map(bad[:-1], bad[1:])


def test_fit_tone_recovers_charges_and_offset():
    charges = np.array([0.03 + 0.01j, -0.01 + 0.029j])
    phases = np.radians([0, 90, 180, 270]) + 0.37
    values = np.real(np.outer(np.exp(1j * phases), charges)) + np.array([0.002, -0.001])
    fitted, offset, residual = iirmap.fit_tone(values, phases)
    assert fitted == pytest.approx(charges, abs=1e-12)
    assert offset == pytest.approx([0.002, -0.001], abs=1e-12)
    assert residual < 1e-12


def test_fit_tone_needs_separate_phases():
    with pytest.raises(ValueError):
        iirmap.fit_tone(np.ones((4, 2)), np.zeros(4))
    with pytest.raises(ValueError):
        iirmap.fit_tone(np.ones((2, 2)), np.radians([0, 90]))


def test_gain_matches_reference():
    sampler = Sampler()
    total = sampler.fixed_farad + sampler.rotating_farad
    charge = reference.window_charge(sampler, 50.0875e6)
    charges = np.array([charge, 1j * charge]) / total
    response = iirmap.tone_response(iirmap.matrix_from_parts(sampler.pole), charges, STEP)
    expected = reference.conversion_gain(sampler, 50.0875e6)
    assert abs(response.wanted) == pytest.approx(expected, rel=1e-9)
    assert abs(response.mirror) < 1e-12


def test_doubled_charge_reads_six_db():
    matrix = iirmap.matrix_from_parts(Sampler().pole)
    charges = np.array([0.03, 0.03j])
    single = iirmap.tone_response(matrix, charges, STEP)
    double = iirmap.tone_response(matrix, 2 * charges, STEP)
    assert 20 * math.log10(abs(double.wanted) / abs(single.wanted)) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("ratio, error_deg", [(0.98, 0.0), (1.015, 0.5), (1.0, -1.0)])
def test_image_rejection_equals_imbalance_formula(ratio, error_deg):
    # with no mirror in the map, the running image rejection is the imbalance's own
    error = math.radians(error_deg)
    charges = np.array([0.03, 0.03j * ratio * cmath.exp(1j * error)])
    matrix = iirmap.matrix_from_parts(Sampler().pole)
    running = iirmap.image_rejection_db(matrix, charges, STEP)
    assert running == pytest.approx(imbalance.image_rejection_db(ratio, error), abs=1e-9)


def test_mirror_of_map_lowers_sideband():
    charges = np.array([0.03, 0.03j])
    clean = iirmap.tone_response(iirmap.matrix_from_parts(Sampler().pole), charges, STEP)
    mirrored = iirmap.tone_response(iirmap.matrix_from_parts(Sampler().pole, 0.002), charges, STEP)
    assert clean.sideband_db() > 200
    # a mirror part of 0.002 against |1 - p e^(2j step)| of 0.186 gives about 39 dB
    assert mirrored.sideband_db() == pytest.approx(20 * math.log10(0.186 / 0.002), abs=0.3)


def ring_parts(ring, frequency_hz):
    """M and the window charges on [I, Q] of a ring model, in volts"""
    rotation = ring.rotation_matrix()
    totals = ring.total_farad()
    unit_i = np.zeros(4)
    unit_i[[I_PLUS, I_MINUS]] = (0.5, -0.5)
    unit_q = np.zeros(4)
    unit_q[[Q_PLUS, Q_MINUS]] = (0.5, -0.5)
    columns = []
    for unit in (unit_i, unit_q):
        after = rotation @ unit
        columns.append([after[I_PLUS] - after[I_MINUS], after[Q_PLUS] - after[Q_MINUS]])
    charges = ring.window_charges(frequency_hz) / totals
    return np.array(columns).T, np.array([charges[I_PLUS] - charges[I_MINUS], charges[Q_PLUS] - charges[Q_MINUS]])


@pytest.mark.parametrize("q_gain", [0.985, 1.0, 1.02])
def test_running_figures_match_ring_model(q_gain):
    ring = Ring(q_gain=q_gain)
    matrix, charges = ring_parts(ring, 50.0875e6)
    response = iirmap.tone_response(matrix, charges, STEP)
    wanted, mirror = ring.z_components(50.0875e6)
    assert abs(response.wanted) == pytest.approx(abs(wanted), rel=1e-6)
    if q_gain != 1.0:
        assert response.sideband_db() == pytest.approx(20 * math.log10(abs(wanted) / abs(mirror)), abs=0.01)
        # the image's charges are taken from the wanted tone's
        assert iirmap.image_rejection_db(matrix, charges, STEP) == pytest.approx(
            ring.running_image_rejection_db(), abs=0.1)
