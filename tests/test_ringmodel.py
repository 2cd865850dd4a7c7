"""Ring model, imbalance and trim"""

import math

import pytest

from putsinc import imbalance
from putsinc.ringmodel import Ring, kept_share
from putsinc.trim import pick_code


def held_windows(ring, phases=(0, 90, 180, 270)):
    return {phase: ring.held_window(50e6, math.radians(phase)) for phase in phases}


def test_ring_gain_matches_reference():
    wanted, mirror = Ring().z_components(50.0875e6)
    assert 20 * math.log10(abs(wanted)) == pytest.approx(14.05, abs=0.05)
    assert abs(mirror) < 1e-3 * abs(wanted)


def test_reversed_rotation_costs_gain():
    # a tone at the mirrored offset sees the pole from the wrong side
    wanted, _ = Ring().z_components(50.0875e6)
    wrong, _ = Ring().z_components(49.9125e6)
    assert 20 * math.log10(abs(wanted) / abs(wrong)) > 30


@pytest.mark.parametrize("error", [-0.02, -0.01, 0.01, 0.02])
def test_trim_recovers_image_rejection(error):
    ring = Ring(q_gain=1 + error, rotating=False)
    ratio, _ = imbalance.imbalance(held_windows(ring))
    code = pick_code(ratio)
    before = Ring(q_gain=1 + error).running_image_rejection_db()
    after = Ring(q_gain=1 + error, code=code).running_image_rejection_db()
    print(f"Q error {error:+.2%}: code {code}, running image {before:.1f} dB before, {after:.1f} dB after")
    assert after >= 45
    assert after > before + 10


def test_trim_direction():
    # Q high needs a lower code, Q low a higher one
    assert pick_code(1.02) < 8 < pick_code(0.98)
    assert pick_code(1.0) == 8
    assert kept_share(15) > kept_share(0)


def test_held_and_running_agree():
    for error in (-0.02, 0.015):
        held = imbalance.image_rejection_from_windows(held_windows(Ring(q_gain=1 + error, rotating=False)))
        running = Ring(q_gain=1 + error).running_image_rejection_db()
        assert held == pytest.approx(running, abs=1.0)


def test_offset_cancelled_by_inverted_tone():
    ring = Ring(q_gain=0.98, rotating=False)
    windows = held_windows(ring)
    shifted = {phase: (i, q + 0.2e-12) for phase, (i, q) in windows.items()}
    ratio, _ = imbalance.imbalance(shifted)
    assert ratio == pytest.approx(0.98, rel=1e-9)
    # without the inverted tones the offset reads as a gain error
    plain = {phase: shifted[phase] for phase in (0, 90)}
    ratio_plain, _ = imbalance.imbalance(plain)
    assert abs(ratio_plain - 0.98) > 1e-3


def test_phase_error_sign():
    gain_i = 1.0
    windows = {}
    for phase in (0, 90):
        theta = math.radians(phase)
        # Q leads I by 90 degrees plus 1 degree
        windows[phase] = (gain_i * math.cos(theta), math.cos(theta + math.radians(91)))
    ratio, error = imbalance.imbalance(windows)
    assert ratio == pytest.approx(1.0)
    assert math.degrees(error) == pytest.approx(1.0, abs=1e-6)
    windows_swapped = {phase: (i, -q) for phase, (i, q) in windows.items()}
    _, error_swapped = imbalance.imbalance(windows_swapped)
    assert abs(math.degrees(error_swapped)) > 170


def test_rejection_formula():
    assert imbalance.image_rejection_db(1.02, 0.0) == pytest.approx(40.1, abs=0.1)
    assert imbalance.image_rejection_db(1.0, math.radians(1)) == pytest.approx(41.2, abs=0.1)


def test_missing_phase_fails():
    with pytest.raises(KeyError):
        imbalance.imbalance({0: (1.0, 0.0)})


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        pick_code(float("nan"))
    with pytest.raises(ValueError):
        pick_code(-1.0)
    with pytest.raises(ValueError):
        kept_share(16)
    with pytest.raises(ValueError):
        imbalance.image_rejection_db(0.0, 0.0)
