"""Tests of the double injection loop gain and phase margin"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from putsinc import loopgain

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FREQ = np.logspace(5, 11, 481)


def model(freq, dc_gain=20.0, pole=40e6, second=1.5e9):
    """Amplifier of two poles with a finite source and a capacitive load

    The return source is -A * v_load behind zs, the load is zl. Returns the
    two injection records and the true loop gain A * zl / (zl + zs).
    """
    s = 2j * math.pi * freq
    gain = dc_gain / ((1 + s / (2 * math.pi * pole)) * (1 + s / (2 * math.pi * second)))
    zs = 2e3 / (1 + s * 2e3 * 20e-15)
    zl = 1 / (1e-6 + s * 60e-15)
    true = gain * zl / (zl + zs)

    # voltage injection, v_load - v_driver = 1
    v_load = 1 / (1 + gain + zs / zl)
    v_driver = v_load - 1

    # current injection of 1 A at the driver side
    v_node = 1 / (1 / zl + (1 + gain) / zs)
    i_load = v_node / zl
    return v_driver, v_load, i_load, true


def bisect_crossover(freq, loop):
    """Unit gain frequency by bisection on the model, a check independent of the code"""
    low, high = 1e5, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(np.array([middle]))[0]) > 1:
            low = middle
        else:
            high = middle
    return low


def test_middlebrook_recovers_true_gain():
    print("double injection on a loaded two-pole loop")
    v_driver, v_load, i_load, true = model(FREQ)
    t_voltage = loopgain.voltage_ratio(v_driver, v_load)
    t_current = loopgain.current_ratio(1 - i_load, i_load)
    found = loopgain.middlebrook(t_voltage, t_current)
    assert np.max(np.abs(found / true - 1)) < 1e-9

    # either injection alone is off where the source and load impedances meet
    assert np.max(np.abs(t_voltage / true - 1)) > 0.05


def test_phase_margin_known_answer():
    print("phase margin of a two-pole loop")
    _, _, _, true = model(FREQ)
    margin, crossover = loopgain.phase_margin(FREQ, true)
    expected_cross = bisect_crossover(FREQ, lambda f: model(f)[3])
    expected_margin = 180 + math.degrees(np.angle(model(np.array([expected_cross]))[3][0]))
    assert crossover == pytest.approx(expected_cross, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert 30 < margin < 80


def test_lead_and_back_reads_the_lag():
    print("a loop whose phase turns a whole lead below the crossover")
    _, _, _, true = model(FREQ)
    expected, _ = loopgain.phase_margin(FREQ, true)
    # a lead that grows by a whole turn in small steps between 100 kHz and 1 MHz, as an
    # integrator with a resistive summing node inside the CMFB loop shows
    turn = np.clip((np.log10(FREQ) - 5.0) / 1.0, 0.0, 1.0) * 2 * math.pi
    margin, _ = loopgain.phase_margin(FREQ, true * np.exp(1j * turn))
    assert margin == pytest.approx(expected, abs=1e-9)


def test_lag_past_half_turn_is_negative():
    print("a loop that lags more than 180 degrees at the crossover reads a negative margin")
    _, _, _, true = model(FREQ)
    margin, crossover = loopgain.phase_margin(FREQ, true)
    extra = np.exp(-1j * math.radians(margin + 20) * np.clip(FREQ / crossover, 0, 1))
    late, _ = loopgain.phase_margin(FREQ, true * extra)
    assert late == pytest.approx(-20, abs=0.5)


def test_positive_feedback_fails():
    print("a sign flip must not read as a margin")
    _, _, _, true = model(FREQ)
    with pytest.raises(ValueError):
        loopgain.phase_margin(FREQ, -true)


def test_no_crossing_fails():
    print("a loop that never falls through unity")
    _, _, _, true = model(FREQ)
    with pytest.raises(ValueError):
        loopgain.phase_margin(FREQ[:100], true[:100])


def test_read_ac_case():
    print("read a one-vector AC wrdata file")
    freq, vectors = loopgain.read_ac(os.path.join(CASES, "loopgain_one_vector.txt"), ["probe"])
    assert list(freq) == [1e5, 1e6]
    assert vectors["probe"][1] == pytest.approx(1.5 - 2j)


@pytest.mark.parametrize("name", ["loopgain_garbled.txt", "no_such_file.txt"])
def test_bad_ac_file_fails(name):
    print(f"reading {name} must fail")
    with pytest.raises((ValueError, OSError)):
        loopgain.read_ac(os.path.join(CASES, name), ["probe"])


def write_side(folder, side, dc_gain):
    v_driver, v_load, i_load, true = model(FREQ, dc_gain=dc_gain)
    with open(folder / f"loop_{side}_voltage.txt", "w") as handle:
        for row in zip(FREQ, v_driver, FREQ, v_load):
            handle.write(f"{row[0]:.12e} {row[1].real:.12e} {row[1].imag:.12e} "
                         f"{row[2]:.12e} {row[3].real:.12e} {row[3].imag:.12e}\n")
    with open(folder / f"loop_{side}_current.txt", "w") as handle:
        for freq, current in zip(FREQ, -i_load):
            handle.write(f"{freq:.12e} {current.real:.12e} {current.imag:.12e}\n")
    return loopgain.phase_margin(FREQ, true)[0]


def write_levels(folder, offset=0.0):
    (folder / "loop_op.txt").write_text(
        f"v(xp) = 0.7971\nv(xn) = 0.7972\nv(refxp) = {0.7971 + offset}\nv(refxn) = 0.7972\n")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "gm_loop.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("gains", [(20.0, 60.0), (60.0, 20.0)])
def test_post_script_prints_worst_side(tmp_path, gains):
    print(f"post script with loop gains {gains}")
    margins = [write_side(tmp_path, side, gain) for side, gain in zip("pn", gains)]
    write_levels(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert margins[0] != pytest.approx(margins[1], abs=1.0)
    assert float(figures["pm_deg"]) == pytest.approx(min(margins), abs=0.01)


def test_post_script_fails_on_moved_operating_point(tmp_path):
    print("post script when the assembled parts differ from the whole block")
    for side in "pn":
        write_side(tmp_path, side, 20.0)
    write_levels(tmp_path, offset=0.01)
    assert run_post(tmp_path).returncode != 0


def test_post_script_fails_without_current_run(tmp_path):
    print("post script with a missing injection run")
    write_side(tmp_path, "p", 20.0)
    write_side(tmp_path, "n", 20.0)
    write_levels(tmp_path)
    (tmp_path / "loop_n_current.txt").unlink()
    assert run_post(tmp_path).returncode != 0
