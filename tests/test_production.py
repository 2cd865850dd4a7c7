"""Production trim procedure"""

import cmath
import math
import os

import numpy as np
import pytest

from putsinc import imbalance, production, reference
from putsinc.iirmap import matrix_from_parts
from putsinc.ringmodel import FIXED_CODE

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
MODEL_PARAMS = os.path.join(CASES, "model_nominal.params")
POLE = production.pole_from_capacitors(27.2e-12, 2.4e-12)
STRETCH_DB = 45.0


def synthetic_reader(gain_i, gain_q, pole=POLE, offset=(0.0, 0.0), windows=production.MIN_WINDOWS, needed=None):
    """Boundary samples of x[k+1] = M x[k] + q from a zero start, for window charges G_I and G_Q(code)"""
    matrix = matrix_from_parts(pole)

    def reader(code, phase_deg, sign):
        turn = cmath.exp(1j * math.radians(phase_deg))
        charge = sign * np.array([(gain_i * turn).real, (gain_q(code) * turn).real]) + np.asarray(offset)
        state = np.zeros(2)
        rows = []
        for _ in range(windows):
            state = matrix @ state + charge
            rows.append(state)
        rows = np.array(rows)
        return rows[:, 0], rows[:, 1]

    if needed is not None:
        reader.record_windows = needed
    return reader


def quadrature_of(gain_i, ratio, phase_deg):
    """G_Q of a pair whose Q is ratio times I and leads it by 90 degrees plus phase_deg"""
    return 1j * ratio * cmath.exp(1j * math.radians(phase_deg)) * gain_i


# Known answers on synthetic records
@pytest.mark.parametrize("ratio, phase_deg", [(1.02, 0.5), (0.98, -0.5), (1.0, 1.5), (1.05, 0.0)])
def test_measure_recovers_known_imbalance(ratio, phase_deg):
    gain_i = complex(0.8, 0.3)
    reader = synthetic_reader(gain_i, lambda code: quadrature_of(gain_i, ratio, phase_deg))
    result = production.measure(reader, FIXED_CODE, POLE)
    assert result.gain_ratio == pytest.approx(ratio, abs=1e-5)
    assert result.phase_error_deg == pytest.approx(phase_deg, abs=1e-3)
    assert result.irr_db == pytest.approx(imbalance.image_rejection_db(ratio, math.radians(phase_deg)), abs=0.01)


def test_charges_need_the_pole():
    # the settled state itself mixes gain and phase error through the angle of 1 - p
    gain_i = complex(0.8, 0.3)
    reader = synthetic_reader(gain_i, lambda code: quadrature_of(gain_i, 1.02, 0.0))
    without_pole = production.measure(reader, FIXED_CODE, 0j)
    assert abs(without_pole.gain_ratio - 1.02) > 0.01
    assert abs(without_pole.phase_error_deg) > 0.5


def test_offsets_cancel_between_inverted_tones():
    gain_i = complex(0.8, 0.3)
    reader = synthetic_reader(gain_i, lambda code: quadrature_of(gain_i, 1.01, -0.3), offset=(0.05, -0.02))
    result = production.measure(reader, FIXED_CODE, POLE)
    assert result.gain_ratio == pytest.approx(1.01, abs=1e-5)
    assert result.phase_error_deg == pytest.approx(-0.3, abs=1e-3)


def test_window_charge_of_a_settled_record():
    matrix = matrix_from_parts(POLE)
    charge = np.array([0.03, -0.02])
    settled = np.linalg.solve(np.eye(2) - matrix, charge)
    states = np.tile(settled, (production.SETTLED_WINDOWS + 1, 1))
    assert production.window_charge(states, POLE) == pytest.approx(charge, abs=1e-12)
    assert production.window_charge(states, POLE) == pytest.approx((np.eye(2) - matrix) @ settled, abs=1e-12)


# Short records from a zero start, as the transistor reader gives them
SHORT_WINDOWS = 4
SHORT_OFFSET = (0.004, -0.003)


@pytest.mark.parametrize("ratio, phase_deg", [(1.02, 0.5), (0.98, -0.5), (1.0, 1.5), (1.0, 0.0)])
def test_measure_short_records(ratio, phase_deg):
    gain_i = complex(0.8, 0.3)
    reader = synthetic_reader(gain_i, lambda code: quadrature_of(gain_i, ratio, phase_deg), offset=SHORT_OFFSET,
                              windows=SHORT_WINDOWS, needed=SHORT_WINDOWS)
    result = production.measure(reader, FIXED_CODE, POLE)
    assert result.gain_ratio == pytest.approx(ratio, abs=1e-9)
    assert result.phase_error_deg == pytest.approx(phase_deg, abs=1e-7)


def test_short_and_settled_records_agree():
    gain_i = complex(0.8, 0.3)
    gain_q = quadrature_of(gain_i, 1.013, -0.4)
    settled = production.measure(synthetic_reader(gain_i, lambda code: gain_q), FIXED_CODE, POLE)
    short = production.measure(synthetic_reader(gain_i, lambda code: gain_q, windows=SHORT_WINDOWS,
                                                needed=SHORT_WINDOWS), FIXED_CODE, POLE)
    for phase in (0, 90, 180, 270):
        assert short.windows[phase] == pytest.approx(settled.windows[phase], abs=1e-7)


@pytest.mark.parametrize("magnitude, angle_deg", [(1.01, 1.0), (0.99, -2.0), (1.0, 0.5), (1.002, 0.0)])
def test_short_records_keep_the_image_rejection_under_a_pole_error(magnitude, angle_deg):
    # a pole error that is a scalar on Z scales every charge by one complex factor, which
    # turns the gain and phase errors into each other but leaves their image untouched
    gain_i = complex(0.8, 0.3)
    ratio, phase_deg = 1.02, 0.5
    true_pole = POLE * magnitude * cmath.exp(1j * math.radians(angle_deg))
    reader = synthetic_reader(gain_i, lambda code: quadrature_of(gain_i, ratio, phase_deg), pole=true_pole,
                              offset=SHORT_OFFSET, windows=SHORT_WINDOWS, needed=SHORT_WINDOWS)
    result = production.measure(reader, FIXED_CODE, POLE)
    expected = imbalance.image_rejection_db(ratio, math.radians(phase_deg))
    print(f"production: pole off by {magnitude:g} at {angle_deg:+g} degrees: Q/I {result.gain_ratio:.5f}, "
          f"{result.phase_error_deg:+.3f} degrees, {result.irr_db:.3f} dB against {expected:.3f} dB", flush=True)
    assert result.irr_db == pytest.approx(expected, abs=1e-6)
    assert result.gain_ratio == pytest.approx(ratio, abs=0.01)


def test_trim_on_short_records():
    gain_i = complex(0.8, 0.3)
    reader = synthetic_reader(gain_i, lambda code: quadrature_of(gain_i, 0.975 + 0.0076 * (code - 8), -0.05),
                              offset=SHORT_OFFSET, windows=SHORT_WINDOWS, needed=SHORT_WINDOWS)
    result = production.trim(reader, POLE)
    assert result.step_per_code == pytest.approx(0.0076, rel=1e-6)
    assert result.code == 11
    assert result.trimmed.irr_db > 55


def test_measure_refuses_a_record_too_short():
    gain_i = complex(0.8, 0.3)
    reader = synthetic_reader(gain_i, lambda code: quadrature_of(gain_i, 1.0, 0.0), windows=SHORT_WINDOWS - 1,
                              needed=SHORT_WINDOWS)
    with pytest.raises(ValueError, match="at least 4"):
        production.measure(reader, FIXED_CODE, POLE)


@pytest.mark.parametrize("needed", [1, 0, 2.5, None])
def test_measure_refuses_a_reader_without_pairs(needed):
    gain_i = complex(0.8, 0.3)
    reader = synthetic_reader(gain_i, lambda code: quadrature_of(gain_i, 1.0, 0.0), windows=SHORT_WINDOWS)
    reader.record_windows = needed
    with pytest.raises(ValueError):
        production.measure(reader, FIXED_CODE, POLE)


def test_window_charge_refuses_too_few_samples():
    with pytest.raises(ValueError):
        production.window_charge(np.zeros((3, 2)), POLE, pairs=3)
    with pytest.raises(ValueError):
        production.window_charge(np.zeros((4, 3)), POLE, pairs=3)


def test_pole_from_capacitors():
    assert abs(POLE) == pytest.approx(0.9225, abs=1e-4)
    centre, bandwidth = reference.pole_centre_and_bandwidth(POLE, 160e-9)
    assert centre == pytest.approx(87.5e3, rel=0.01)
    assert bandwidth == pytest.approx(160.6e3, rel=0.01)
    with pytest.raises(ValueError):
        production.pole_from_capacitors(27.2e-12, 0.0)


def test_pole_from_netlist():
    pole = production.pole_from_netlist(os.path.join(ROOT, "spice", "core.spice"))
    assert abs(pole) == pytest.approx(0.9225, abs=2e-3)
    assert cmath.phase(pole) == pytest.approx(cmath.phase(POLE), rel=0.03)


@pytest.mark.parametrize("ratio, step, code", [
    (1.03, 0.0076, 4), (0.97, 0.0076, 12), (1.03, -0.0076, 12), (1.0, 0.0076, 8),
    (1.2, 0.0076, 0), (0.8, 0.0076, 15), (1.0116, 0.0076, 6), (1.0113, 0.0076, 7),
])
def test_code_for_gain(ratio, step, code):
    assert production.code_for_gain(ratio, step) == code


@pytest.mark.parametrize("ratio, step", [(1.0, 0.0), (1.0, 1e-6), (math.nan, 0.0076), (-1.0, 0.0076),
                                         (1.0, math.inf)])
def test_code_for_gain_refuses(ratio, step):
    with pytest.raises(ValueError):
        production.code_for_gain(ratio, step)


def test_trim_on_synthetic_records():
    gain_i = complex(0.8, 0.3)
    reader = synthetic_reader(gain_i, lambda code: quadrature_of(gain_i, 1.03 + 0.0076 * (code - 8), 0.1))
    result = production.trim(reader, POLE)
    assert result.step_per_code == pytest.approx(0.0076, rel=1e-3)
    assert result.code == 4
    assert result.pretrim.irr_db == pytest.approx(imbalance.image_rejection_db(1.03, math.radians(0.1)), abs=0.01)
    assert result.trimmed.irr_db > 55


# Missing or garbled input
@pytest.mark.parametrize("record", [
    None,
    (np.ones(production.MIN_WINDOWS - 1), np.ones(production.MIN_WINDOWS - 1)),
    (np.ones(production.MIN_WINDOWS), np.ones(production.MIN_WINDOWS + 1)),
    (np.full(production.MIN_WINDOWS, np.nan), np.ones(production.MIN_WINDOWS)),
    (np.ones((production.MIN_WINDOWS, 2)), np.ones((production.MIN_WINDOWS, 2))),
])
def test_measure_refuses_bad_records(record):
    with pytest.raises(ValueError):
        production.measure(lambda code, phase, sign: record, FIXED_CODE, POLE)


def test_measure_refuses_a_dead_channel():
    reader = synthetic_reader(complex(0.8, 0.3), lambda code: 0j)
    with pytest.raises(ValueError):
        production.measure(reader, FIXED_CODE, POLE)


def test_measure_refuses_swapped_channels():
    gain_i = complex(0.8, 0.3)
    reader = synthetic_reader(gain_i, lambda code: quadrature_of(gain_i, 1.0, 0.0))

    def swapped(code, phase, sign):
        in_phase, quadrature = reader(code, phase, sign)
        return quadrature, in_phase

    with pytest.raises(ValueError):
        production.measure(swapped, FIXED_CODE, POLE)


def test_read_record_refuses_garbled_files(tmp_path):
    with pytest.raises(ValueError):
        production.read_record(os.path.join(CASES, "production_garbled_record.dat"))
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(ValueError):
        production.read_record(str(empty))
    with pytest.raises(OSError):
        production.read_record(str(tmp_path / "missing.dat"))


def test_read_params_refuses_garbled_files():
    with pytest.raises(ValueError):
        production.read_params(os.path.join(CASES, "production_garbled.params"))
    params = production.read_params(MODEL_PARAMS)
    assert params["cf_farad"] == pytest.approx(27.2e-12)


# Trim of the real-number model in Icarus, with known Q gain and phase errors
MODEL_CASES = {
    "gain_minus_3": {"q_gain_error": -0.03, "q_skew_ps": 0.0},
    "gain_minus_1": {"q_gain_error": -0.01, "q_skew_ps": 0.0},
    "gain_plus_1": {"q_gain_error": 0.01, "q_skew_ps": 0.0},
    "gain_plus_3": {"q_gain_error": 0.03, "q_skew_ps": 0.0},
    "q_late_50ps": {"q_gain_error": 0.0, "q_skew_ps": 50.0},
    "q_early_50ps": {"q_gain_error": 0.0, "q_skew_ps": -50.0},
}

# Gain trim cannot remove a phase error, so these cases stay below the stretch figure
LISTED_MISSES = {
    "q_late_50ps": "43.3 dB after trim on the model: Q 0.78 degree late, which a gain trim cannot remove",
    "q_early_50ps": "41.1 dB after trim on the model: Q 1.01 degree early, which a gain trim cannot remove",
}

_results = {}


def model_trim(name, tmp_path_factory):
    if name not in _results:
        print(f"\nproduction: model case {name}", flush=True)
        folder = tmp_path_factory.mktemp(f"production_{name}")
        reader = production.ModelReader(MODEL_PARAMS, str(folder), overrides=MODEL_CASES[name])
        result = production.trim(reader, reader.pole())
        print(f"production: {name}: image rejection {result.pretrim.irr_db:.2f} dB before trim, "
              f"{result.trimmed.irr_db:.2f} dB after, code {result.code}", flush=True)
        _results[name] = result
    return _results[name]


def expected_code(case, trim_step):
    return production.code_for_gain(1.0 + case["q_gain_error"], trim_step)


def check_trimmed(result, case, trim_step):
    """What a good trim of a known case must show"""
    assert abs(result.code - expected_code(case, trim_step)) <= 1, f"code {result.code}"
    assert result.trimmed.irr_db >= result.pretrim.irr_db - 0.5
    assert abs(result.trimmed.gain_ratio - 1.0) <= 0.6 * abs(result.step_per_code)


@pytest.mark.parametrize("name", MODEL_CASES)
def test_model_trim(name, tmp_path_factory):
    case = MODEL_CASES[name]
    trim_step = production.read_params(MODEL_PARAMS)["trim_step"]
    result = model_trim(name, tmp_path_factory)

    # the pre-trim reading must show the planted error with its sign
    assert result.pretrim.gain_ratio == pytest.approx(1.0 + case["q_gain_error"], abs=0.003)
    # a late Q window turns G_Q forward by 2 pi f times the delay
    skew_deg = 360.0 * production.TONE_HZ * case["q_skew_ps"] * 1e-12
    assert result.pretrim.phase_error_deg == pytest.approx(skew_deg, abs=0.3)
    assert result.step_per_code == pytest.approx(trim_step, rel=0.05)
    check_trimmed(result, case, trim_step)


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(reason=LISTED_MISSES[name], strict=False))
    if name in LISTED_MISSES else name
    for name in MODEL_CASES
])
def test_model_trim_reaches_stretch(name, tmp_path_factory):
    result = model_trim(name, tmp_path_factory)
    assert result.trimmed.irr_db >= STRETCH_DB


def test_reversed_trim_fails(tmp_path_factory, monkeypatch):
    def reversed_code(gain_ratio, step_per_code, measured_code=FIXED_CODE):
        return int(min(max(round(measured_code - (1.0 - gain_ratio) / step_per_code), 0), 15))

    monkeypatch.setattr(production, "code_for_gain", reversed_code)
    case = MODEL_CASES["gain_plus_3"]
    trim_step = production.read_params(MODEL_PARAMS)["trim_step"]
    folder = tmp_path_factory.mktemp("production_reversed")
    reader = production.ModelReader(MODEL_PARAMS, str(folder), overrides=case)
    result = production.trim(reader, reader.pole())
    print(f"production: reversed trim: {result.pretrim.irr_db:.2f} dB before, {result.trimmed.irr_db:.2f} dB "
          f"after at code {result.code}", flush=True)
    monkeypatch.undo()
    with pytest.raises(AssertionError):
        check_trimmed(result, case, trim_step)
    assert result.trimmed.irr_db < STRETCH_DB
