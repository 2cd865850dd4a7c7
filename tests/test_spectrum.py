"""Tests of the tone amplitude and IM3 measurement"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from putsinc import spectrum

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def uneven_time(stop, step, seed=3):
    """Time points with uneven steps, as a transient run writes them"""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.0, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop + step]


def tones(time, parts, offset=0.0):
    """Sum of cosines, parts as (frequency, peak, phase in degrees)"""
    signal = np.full_like(time, offset)
    for freq, peak, phase in parts:
        signal += peak * np.cos(2 * math.pi * freq * time + math.radians(phase))
    return signal


def test_amplitude_and_phase():
    print("fit two tones with a DC offset on an uneven grid")
    time = uneven_time(1.3e-6, 10e-12)
    signal = tones(time, [(50e6, 0.7, 30.0), (51e6, 0.2, -120.0)], offset=0.05)
    found = spectrum.tone_amplitudes(time, signal, [50e6, 51e6], 0.2e-6, 1.2e-6)
    assert abs(found[0]) == pytest.approx(0.7, rel=1e-3)
    assert abs(found[1]) == pytest.approx(0.2, rel=1e-3)
    assert math.degrees(np.angle(found[0])) == pytest.approx(30.0, abs=0.2)
    assert math.degrees(np.angle(found[1])) == pytest.approx(-120.0, abs=0.2)


@pytest.mark.parametrize("lower,upper", [(0.01, 0.003), (0.003, 0.01)])
def test_im3_takes_the_larger_product(lower, upper):
    print(f"IM3 with products {lower} and {upper}")
    time = uneven_time(1.3e-6, 10e-12)
    signal = tones(time, [(50e6, 1.0, 0), (51e6, 1.0, 45), (49e6, lower, 10), (52e6, upper, 80)])
    im3_dbc, amplitudes = spectrum.two_tone_im3(time, signal, 50e6, 51e6, 0.2e-6, 1.2e-6)
    assert im3_dbc == pytest.approx(-40.0, abs=0.05)
    assert amplitudes[49e6] == pytest.approx(lower, rel=1e-2)


@pytest.mark.parametrize("first,second", [(1.0, 0.5), (0.5, 1.0)])
def test_im3_against_the_weaker_fundamental(first, second):
    print(f"IM3 with fundamentals {first} and {second}")
    time = uneven_time(1.3e-6, 10e-12)
    signal = tones(time, [(50e6, first, 0), (51e6, second, 0), (52e6, 0.01, 0)])
    im3_dbc, _ = spectrum.two_tone_im3(time, signal, 50e6, 51e6, 0.2e-6, 1.2e-6)
    assert im3_dbc == pytest.approx(-33.98, abs=0.05)


def test_partial_period_window_fails():
    print("a window of 0.95 us does not fit 1 MHz spacing")
    time = uneven_time(1.3e-6, 10e-12)
    signal = tones(time, [(50e6, 1.0, 0)])
    with pytest.raises(ValueError):
        spectrum.two_tone_im3(time, signal, 50e6, 51e6, 0.2e-6, 1.15e-6)


def test_window_outside_record_fails():
    print("a window past the end of the record")
    time = uneven_time(1.0e-6, 10e-12)
    with pytest.raises(ValueError):
        spectrum.tone_amplitudes(time, np.zeros_like(time), [50e6], 0.2e-6, 1.2e-6)


def test_read_transient_case():
    print("read a two-vector wrdata file")
    time, vectors = spectrum.read_transient(os.path.join(CASES, "spectrum_two_vectors.txt"),
                                            ["sump", "sumn"])
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert vectors["sump"][2] == pytest.approx(2e-6)
    assert vectors["sumn"][1] == pytest.approx(-2.5e-6)


@pytest.mark.parametrize("name", ["spectrum_short_row.txt", "no_such_file.txt"])
def test_bad_transient_file_fails(name):
    print(f"reading {name} must fail")
    with pytest.raises((ValueError, OSError)):
        spectrum.read_transient(os.path.join(CASES, name), ["sump", "sumn"])


def write_record(path, time, sump, sumn):
    with open(path, "w") as handle:
        for row in zip(time, sump, time, sumn):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "im3.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_post_script_reads_differential_current(tmp_path):
    print("post script on a synthetic record, product only in the difference")
    time = np.arange(0, 1.2e-6 + 1e-12, 20e-12)
    common = tones(time, [(52e6, 1e-6, 0)])
    wanted = tones(time, [(50e6, 8e-6, 0), (51e6, 8e-6, 0), (49e6, 8e-9, 0)])
    write_record(tmp_path / "im3.txt", time, common + wanted / 2, common - wanted / 2)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["im3_dbc"]) == pytest.approx(-60.0, abs=0.05)


def test_post_script_fails_without_record(tmp_path):
    print("post script with no record must exit non-zero")
    assert run_post(tmp_path).returncode != 0


def test_post_script_fails_on_garbled_record(tmp_path):
    print("post script with a garbled record must exit non-zero")
    (tmp_path / "im3.txt").write_text("0 1 0 2\n1e-9 x 1e-9 2\n")
    assert run_post(tmp_path).returncode != 0
