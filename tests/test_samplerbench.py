"""Sampler bench figures from synthetic records"""

import math
import os

import numpy as np
import pytest

from putsinc import iirmap, imbalance, records, samplerbench
from putsinc.reference import Sampler
from synthetic_records import BALANCED, PARAMS, synthetic_record

CASES = os.path.join(os.path.dirname(__file__), "cases")


def true_sideband_db(matrix, charges, lag=(0j, 0j), windows=4000):
    """Mirror of a long running recursion, fitted once its transient has gone"""
    step = 2 * math.pi * PARAMS["tone_hz"] * PARAMS["window"]
    state = np.zeros(2)
    z = []
    for k in range(windows):
        phase = step * k
        state = matrix @ state + np.real(charges * np.exp(1j * phase))
        sampled = state + np.real(np.asarray(lag) * np.exp(1j * phase))
        z.append(complex(sampled[0], -sampled[1]))
    index = np.arange(windows // 2, windows)
    step_wrapped = math.remainder(step, 2 * math.pi)
    basis = np.column_stack([np.exp(1j * step_wrapped * index), np.exp(-1j * step_wrapped * index)])
    (wanted, mirror), *_ = np.linalg.lstsq(basis, np.array(z)[index], rcond=None)
    return 20 * math.log10(abs(wanted) / abs(mirror)), abs(wanted)


def test_balanced_record_gives_reference_figures():
    columns, params = synthetic_record()
    figures = samplerbench.analyse(columns, params)
    print("sampler figures:", {name: round(value, 3) for name, value in figures.items()})
    expected = iirmap.tone_response(iirmap.matrix_from_parts(Sampler().pole), BALANCED,
                                    samplerbench.tone_step(params))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(abs(expected.wanted) / 0.1), abs=0.01)
    assert figures["sideband_db"] > 100
    assert figures["centre_khz"] == pytest.approx(87.54, rel=2e-3)
    assert figures["bandwidth_khz"] == pytest.approx(160.6, rel=5e-3)
    assert figures["startup_ns"] == pytest.approx(1000, abs=0.5)


@pytest.mark.parametrize("target_db", [30, 45, 60])
def test_mirror_from_charge_imbalance(target_db):
    # a Q gain error of 2 x 10^(-target/20) leaves a mirror near the target
    ratio = 1 + 2 * 10 ** (-target_db / 20)
    charges = np.array([0.03, 0.03j * ratio])
    matrix = iirmap.matrix_from_parts(Sampler().pole)
    truth, _ = true_sideband_db(matrix, charges)
    figures = samplerbench.analyse(*synthetic_record(matrix, charges, offset=(2e-4, -1e-4)))
    print(f"target {target_db} dB: truth {truth:.2f} dB, read {figures['sideband_db']:.2f} dB")
    assert figures["sideband_db"] == pytest.approx(truth, abs=0.1)
    assert abs(truth - target_db - 7.6) < 3
    # the held figure is the charges' own imbalance, which the map and the lag do not touch
    assert figures["image_held_db"] == pytest.approx(imbalance.image_rejection_db(ratio, 0.0), abs=1e-6)


@pytest.mark.parametrize("target_db", [30, 45, 60])
def test_mirror_from_map(target_db):
    # a mirror part beta of the map alone, with balanced charges
    mirror = 0.186 * 10 ** (-target_db / 20)
    matrix = iirmap.matrix_from_parts(Sampler().pole, mirror * np.exp(0.4j))
    truth, _ = true_sideband_db(matrix, BALANCED)
    figures = samplerbench.analyse(*synthetic_record(matrix))
    print(f"target {target_db} dB: truth {truth:.2f} dB, read {figures['sideband_db']:.2f} dB, "
          f"map alone {figures['map_sideband_db']:.2f} dB")
    assert figures["sideband_db"] == pytest.approx(truth, abs=0.1)
    assert figures["map_sideband_db"] == pytest.approx(truth, abs=0.1)
    assert truth == pytest.approx(target_db, abs=1.0)


def test_lag_at_the_boundary_counts():
    # a lag on Q alone is a Q gain error at the sample
    matrix = iirmap.matrix_from_parts(Sampler().pole)
    lag = (0j, 0.001j)
    truth, wanted = true_sideband_db(matrix, BALANCED, lag)
    figures = samplerbench.analyse(*synthetic_record(matrix, lag=lag))
    assert figures["sideband_db"] == pytest.approx(truth, abs=0.1)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(wanted / 0.1), abs=0.01)


def test_delayed_lag_at_the_boundary_is_the_lag():
    print("the outputs' tone part at no delay is the summing nodes' lag")
    columns, params = synthetic_record(lag=(0.02 + 0.01j, -0.015 + 0.005j))
    _, lag, _ = samplerbench.held_charges(columns, params)
    assert np.allclose(samplerbench.delayed_lag(columns, params, 0.0), lag, atol=1e-9)


def test_lag_pct_is_the_larger_channel():
    print("lag_pct takes the larger of the two channels' lags")
    figures = samplerbench.analyse(*synthetic_record(lag=(0.001j, 0.004)))
    assert figures["lag_pct"] == pytest.approx(max(figures["lag_i_pct"], figures["lag_q_pct"]))
    assert figures["lag_q_pct"] > figures["lag_i_pct"]


def test_doubled_charges_read_six_db_more():
    single = samplerbench.analyse(*synthetic_record())
    double = samplerbench.analyse(*synthetic_record(charges=2 * BALANCED))
    assert double["gain_db"] - single["gain_db"] == pytest.approx(6.02, abs=0.01)


def test_swapped_quadrature_reads_as_mirror():
    columns, params = synthetic_record(charges=np.array([0.03, 0.03j * 1.01]))
    columns["oqp"], columns["oqn"] = columns["oqn"], columns["oqp"]
    columns["sqp"], columns["sqn"] = columns["sqn"], columns["sqp"]
    figures = samplerbench.analyse(columns, params)
    assert figures["sideband_db"] < -20
    assert figures["centre_khz"] == pytest.approx(-87.54, rel=2e-3)


def test_swing_takes_the_worst_output():
    # a differential bump keeps the mean, so start-up stays where it was
    columns, params = synthetic_record(charges=0.01 * BALANCED)
    running = (columns["time"] > 3e-6) & (columns["time"] < 4e-6)
    for first, second in (("oip", "oqn"), ("oqn", "oip")):
        bumped = dict(columns)
        for name, size in ((first, 0.3), (second, 0.25)):
            partner = {"oip": "oin", "oqn": "oqp"}[name]
            bumped[name] = bumped[name] + size * running
            bumped[partner] = bumped[partner] - size * running
        seen = samplerbench.analyse(bumped, params)["swing_seen_v"]
        assert seen == pytest.approx(0.3, abs=0.005)


def test_late_start_up_fails():
    with pytest.raises(ValueError):
        samplerbench.analyse(*synthetic_record(settle=5.6e-6))


def test_held_output_out_of_range_fails():
    columns, params = synthetic_record()
    late = columns["time"] > params["start"] + 50 * params["window"]
    columns["oip"] = columns["oip"] + 0.5 * late
    with pytest.raises(ValueError):
        samplerbench.analyse(columns, params)


def test_deck_with_other_held_windows_fails():
    columns, params = synthetic_record()
    params["held_windows"] = 6
    with pytest.raises(ValueError):
        samplerbench.analyse(columns, params)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        records.read_columns(str(tmp_path / "none.dat"), samplerbench.OUTPUTS)
    with pytest.raises(ValueError):
        records.read_columns(os.path.join(CASES, "garbled.dat"), ("a", "b"))
    with pytest.raises(KeyError):
        records.read_params(os.path.join(CASES, "deck_without_params.sp"), samplerbench.PARAMS)


# offsets of the four rotation states, in volts a window on [I, Q]: the size and pattern that a
# free response of the drawn core showed at tt (+153 uV on Q, -61 on I, -107 on Q, +54 on I)
STATE_OFFSETS = np.array([[0.0, 153e-6], [-61e-6, 0.0], [0.0, -107e-6], [54e-6, 0.0]])


def mirror_misses_db(target_db):
    """Error of sideband_db and map_sideband_db against the truth, for a map mirror of target_db"""
    mirror = 0.186 * 10 ** (-target_db / 20)
    matrix = iirmap.matrix_from_parts(Sampler().pole, mirror * np.exp(0.4j))
    truth, _ = true_sideband_db(matrix, BALANCED)
    figures = samplerbench.analyse(*synthetic_record(matrix, offset=STATE_OFFSETS))
    print(f"target {target_db} dB: truth {truth:.2f} dB, read {figures['sideband_db']:.2f} dB, "
          f"map alone {figures['map_sideband_db']:.2f} dB, residual {figures['map_residual_uv']:.2f} uV")
    return abs(figures["sideband_db"] - truth), abs(figures["map_sideband_db"] - truth), figures


@pytest.mark.parametrize("target_db", [45, 60])
def test_mirror_with_rotation_state_offsets(target_db):
    sideband_miss, map_miss, figures = mirror_misses_db(target_db)
    assert sideband_miss < 0.5
    assert map_miss < 0.5
    for state, (offset_i, offset_q) in enumerate(STATE_OFFSETS):
        assert figures[f"offset_i_state{state}_uv"] == pytest.approx(offset_i * 1e6, abs=0.5)
        assert figures[f"offset_q_state{state}_uv"] == pytest.approx(offset_q * 1e6, abs=0.5)


@pytest.mark.parametrize("target_db", [45, 60])
def test_one_offset_for_all_states_misreads_the_mirror(target_db, monkeypatch):
    # the fit of the first cut, one offset for every window, reads the state pattern as a mirror
    monkeypatch.setattr(samplerbench, "rotation_states", lambda first, count: np.zeros(count, dtype=int))
    sideband_miss, map_miss, _ = mirror_misses_db(target_db)
    assert max(sideband_miss, map_miss) > 0.5
