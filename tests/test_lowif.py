"""Low-IF fit and the sampler bench's figures"""

import math
import os

import numpy as np
import pytest

from putsinc import lowif, records, samplerbench
from putsinc.reference import Sampler

CASES = os.path.join(os.path.dirname(__file__), "cases")
WINDOW = 160e-9
STEP = 2 * math.pi * 87.5e3 * WINDOW


def sequence(count, wanted, mirror, offset, transient, pole):
    index = np.arange(count)
    return (wanted * np.exp(1j * STEP * index) + mirror * np.exp(-1j * STEP * index)
            + offset + transient * pole ** index)


def test_fit_recovers_known_sequence():
    pole = Sampler().pole
    samples = sequence(20, 0.5 * np.exp(0.3j), 0.005j, 0.01 - 0.02j, -0.4 + 0.1j, pole)
    fitted = lowif.fit(samples, STEP, 0.9 + 0.05j)
    print(f"fit: pole {fitted.pole:.6f}, residual {fitted.rms_residual:.2e}")
    assert fitted.pole == pytest.approx(pole, abs=1e-6)
    assert fitted.gain_db(0.1) == pytest.approx(20 * math.log10(5.0), abs=1e-4)
    assert fitted.sideband_db() == pytest.approx(40.0, abs=1e-3)
    centre, bandwidth = fitted.centre_and_bandwidth(WINDOW)
    assert centre == pytest.approx(87.54e3, rel=1e-3)
    assert bandwidth == pytest.approx(160.6e3, rel=2e-3)


def test_fit_tells_wanted_from_mirror():
    # swapping the tone and its mirror flips the sign of the sideband figure
    pole = Sampler().pole
    samples = sequence(20, 0.005, 0.5, 0.0, -0.5, pole)
    fitted = lowif.fit(samples, STEP, pole)
    assert fitted.sideband_db() == pytest.approx(-40.0, abs=1e-3)


def test_fit_finds_reversed_pole():
    # a pole below zero frequency is found as such, not pulled to the guess
    pole = np.conj(Sampler().pole)
    samples = sequence(24, 0.5, 0.0, 0.0, -0.5, pole)
    fitted = lowif.fit(samples, STEP, Sampler().pole)
    centre, _ = fitted.centre_and_bandwidth(WINDOW)
    assert centre == pytest.approx(-87.5e3, rel=0.01)


def test_fit_rejects_short_or_bad_records():
    with pytest.raises(ValueError):
        lowif.fit(np.ones(5), STEP, 0.9)
    bad = np.ones(20, dtype=complex)
    bad[3] = np.nan
    with pytest.raises(ValueError):
        lowif.fit(bad, STEP, 0.9)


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


def synthetic_record(wanted=0.5, mirror=0.005, pole=None, settle=1.0e-6, amplitude=0.1):
    """A sampler record whose boundary samples follow a known low-IF sequence"""
    pole = Sampler().pole if pole is None else pole
    params = {"start": 100e-9, "window": WINDOW, "windows": 34, "amplitude": amplitude, "tone_hz": 50.0875e6}
    time = np.arange(0, params["start"] + 34 * WINDOW + 3e-9, 0.25e-9)
    window_index = np.floor((time - params["start"]) / WINDOW + 1e-9).astype(int)
    window_index = np.clip(window_index, 0, None)
    z = sequence(40, wanted, mirror, 0.01, -wanted, pole)[window_index]
    vcmo = np.full(time.size, 0.6)
    common = 0.6 + 0.3 * np.exp(-time / 0.1e-6) * (time < settle)
    columns = {
        "time": time,
        "oip": common + z.real / 2, "oin": common - z.real / 2,
        "oqp": common - z.imag / 2, "oqn": common + z.imag / 2,
        "vcmo": vcmo,
        "ifp": 0.6 + amplitude / 2 * np.cos(2 * math.pi * params["tone_hz"] * time),
        "ifn": 0.6 - amplitude / 2 * np.cos(2 * math.pi * params["tone_hz"] * time),
    }
    return columns, params


def test_sampler_figures_from_synthetic_record():
    columns, params = synthetic_record()
    figures = samplerbench.analyse(columns, params)
    print("sampler figures:", {name: round(value, 3) for name, value in figures.items()})
    assert figures["gain_db"] == pytest.approx(20 * math.log10(5.0), abs=0.01)
    assert figures["sideband_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["centre_khz"] == pytest.approx(87.54, rel=2e-3)
    assert figures["bandwidth_khz"] == pytest.approx(160.6, rel=5e-3)
    assert figures["startup_ns"] < 1000


def test_sampler_gain_follows_amplitude():
    # half the output for the same input reads 6 dB lower
    columns, params = synthetic_record(wanted=0.25)
    assert samplerbench.analyse(columns, params)["gain_db"] == pytest.approx(20 * math.log10(2.5), abs=0.01)


def test_sampler_swapped_quadrature_reads_as_mirror():
    columns, params = synthetic_record()
    columns["oqp"], columns["oqn"] = columns["oqn"], columns["oqp"]
    figures = samplerbench.analyse(columns, params)
    assert figures["sideband_db"] == pytest.approx(-40.0, abs=0.1)
    assert figures["centre_khz"] == pytest.approx(-87.54, rel=2e-3)


def test_sampler_needs_start_up():
    columns, params = synthetic_record(settle=10e-6)
    columns["oip"] = columns["oip"] + 0.5 * (columns["time"] > 5.0e-6)
    with pytest.raises(ValueError):
        samplerbench.analyse(columns, params)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        records.read_columns(str(tmp_path / "none.dat"), samplerbench.OUTPUTS)
    with pytest.raises(ValueError):
        records.read_columns(os.path.join(CASES, "garbled.dat"), ("a", "b"))
    with pytest.raises(KeyError):
        records.read_params(os.path.join(CASES, "deck_without_params.sp"), ("start",))


def test_spice_numbers():
    assert records.spice_number("160n") == pytest.approx(160e-9)
    assert records.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert records.spice_number("1e-9") == pytest.approx(1e-9)
    assert records.spice_number("10M") == pytest.approx(10e-3)


def test_running_image_rejection():
    # the image leaks 0.5 mV onto +87.5 kHz against a 0.5 V wanted tone: 60 dB
    wanted = synthetic_record(wanted=0.5, mirror=0.005)
    image_columns, image_params = synthetic_record(wanted=0.0005, mirror=0.2)
    image_params["tone_hz"] = 49.9125e6
    rejection = samplerbench.running_image_rejection_db(wanted, (image_columns, image_params))
    assert rejection == pytest.approx(60.0, abs=0.05)
    # a record whose tone is not mirrored cannot serve as the image
    with pytest.raises(ValueError):
        samplerbench.running_image_rejection_db(wanted, wanted)
