"""Production trim reader on the transistors"""

import cmath
import math
import os
import re
import subprocess
import sys
import threading
import time

import numpy as np
import pytest

from putsinc import heldbench, production, transistortrim
from putsinc.iirmap import matrix_from_parts
from putsinc.ringmodel import FIXED_CODE

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
POLE = production.pole_from_capacitors(27.2e-12, 2.4e-12)
GAIN_I = complex(0.03, -0.024)
VCMO = 0.6
VGND = 0.4


def quadrature_of(ratio, phase_deg):
    return 1j * ratio * cmath.exp(1j * math.radians(phase_deg)) * GAIN_I


def boundary_states(gain_q, pole=POLE, offset=(0.0, 0.0), switch_error=0.0):
    """States at every boundary of one code's record, the segments run one after another

    switch_error adds a share of the window charge to the first window after each switch,
    as the transient of the tone's phase step would.
    """
    matrix = matrix_from_parts(pole)
    state = np.zeros(2)
    states = [state]
    for window in range(transistortrim.boundary_count() - 1):
        charge = np.asarray(offset, dtype=float).copy()
        segment, place = divmod(window - transistortrim.SETTLE_WINDOWS, transistortrim.WINDOWS_PER_SEGMENT)
        if window >= transistortrim.SETTLE_WINDOWS:
            phase, sign = transistortrim.SEGMENTS[segment]
            turn = cmath.exp(1j * math.radians(transistortrim.input_phase(phase, sign)))
            tone = np.array([(GAIN_I * turn).real, (gain_q * turn).real])
            charge += tone * (1 + switch_error if place == 0 else 1)
        state = matrix @ state + charge
        states.append(state)
    return np.array(states)


def sequence_reader(states):
    segments = transistortrim.segment_records(states)

    def reader(code, phase_deg, sign):
        return segments[(phase_deg, sign)]

    reader.record_windows = transistortrim.TransistorReader.record_windows
    return reader


# Deck
def test_deck_runs_one_transient_with_rotation_and_the_code():
    deck = transistortrim.deck_text("/corner/header.spice", "/cells/cells.spice", 5, 1e-10, "code05.dat")
    control = deck[deck.index(".control"):deck.index(".endc")]
    commands = [line.split()[0].lower() for line in control.splitlines()[1:] if line.strip()]
    assert commands.count("tran") == 1
    assert "op" not in commands and "reset" not in commands
    assert ".param trim_bit0=1 trim_bit1=0 trim_bit2=1 trim_bit3=0" in deck
    assert ".param q_stretch=1e-10" in deck
    assert "Vrot_en rot_en 0 {vdd}" in deck
    assert "Vrot_en rot_en 0 0" not in deck
    assert ".ic v(xdut.sip)={vdd/3}" in deck
    assert 'sim_args=["./phasegen.vvp"]' in deck
    assert "$ROOT" not in deck
    assert f"wrdata code05.dat {heldbench.SAVED}" in deck
    stop = float(re.search(r"^tran 0\.25n (\S+)$", deck, re.MULTILINE).group(1))
    assert stop > transistortrim.boundary_times()[-1]


@pytest.mark.parametrize("code", [-1, 16, 8.0, None])
def test_deck_refuses_a_code_outside_the_range(code):
    with pytest.raises(ValueError):
        transistortrim.deck_text("/h", "/n", code, 0.0, "out.dat")


def pwl_value(deck, name, moment):
    words = re.search(rf"^{name} \S+ 0 PWL\((.*)\)$", deck, re.MULTILINE).group(1).split()
    points = np.array([float(word) for word in words]).reshape(-1, 2)
    return float(np.interp(moment, points[:, 0], points[:, 1]))


def test_tone_weights_switch_at_the_segment_boundaries():
    deck = transistortrim.deck_text("/h", "/n", FIXED_CODE, 0.0, "out.dat")
    times = transistortrim.boundary_times()
    window = transistortrim.PARAMS["window"]
    assert pwl_value(deck, "Vweight_cos", times[0] + window / 2) == 0
    assert pwl_value(deck, "Vweight_sin", times[0] + window / 2) == 0
    for index, (phase, sign) in enumerate(transistortrim.SEGMENTS):
        first = transistortrim.SETTLE_WINDOWS + index * transistortrim.WINDOWS_PER_SEGMENT
        angle = math.radians(transistortrim.input_phase(phase, sign))
        for moment in (times[first] + 20e-12, times[first + transistortrim.WINDOWS_PER_SEGMENT] - 20e-12):
            assert pwl_value(deck, "Vweight_cos", moment) == pytest.approx(math.cos(angle), abs=1e-9)
            assert pwl_value(deck, "Vweight_sin", moment) == pytest.approx(math.sin(angle), abs=1e-9)


def test_tone_phase_is_the_input_phase_at_every_boundary():
    # the weights set the phase at time zero, so each boundary must fall on whole tone periods
    periods = transistortrim.boundary_times() * transistortrim.PARAMS["tone_hz"]
    assert periods == pytest.approx(np.round(periods), abs=1e-9)


# Segments of one record
def test_segment_records_drop_the_first_window_after_each_switch():
    states = np.arange(2 * transistortrim.boundary_count(), dtype=float).reshape(-1, 2)
    segments = transistortrim.segment_records(states)
    assert list(segments) == list(transistortrim.SEGMENTS)
    for index, key in enumerate(transistortrim.SEGMENTS):
        first = transistortrim.SETTLE_WINDOWS + index * transistortrim.WINDOWS_PER_SEGMENT + 1
        in_phase, quadrature = segments[key]
        assert in_phase.size == transistortrim.TransistorReader.record_windows
        assert np.array_equal(in_phase, states[first:first + transistortrim.WINDOWS_PER_SEGMENT, 0])
        assert np.array_equal(quadrature, states[first:first + transistortrim.WINDOWS_PER_SEGMENT, 1])


def test_segment_records_refuse_a_record_of_another_length():
    with pytest.raises(ValueError):
        transistortrim.segment_records(np.zeros((transistortrim.boundary_count() - 1, 2)))


@pytest.mark.parametrize("ratio, phase_deg", [(1.02, 0.5), (0.985, -0.8), (1.0, 0.0)])
def test_measure_on_one_record(ratio, phase_deg):
    states = boundary_states(quadrature_of(ratio, phase_deg), offset=(0.0005, -0.0003), switch_error=0.02)
    result = production.measure(sequence_reader(states), FIXED_CODE, POLE)
    assert result.gain_ratio == pytest.approx(ratio, abs=1e-9)
    assert result.phase_error_deg == pytest.approx(phase_deg, abs=1e-7)


@pytest.mark.parametrize("magnitude, angle_deg, floor_db", [(1.001, 0.0, 70.0), (1.0, 0.05, 70.0),
                                                            (1.01, 1.0, 45.0)])
def test_pole_error_on_one_record(magnitude, angle_deg, floor_db):
    # Each segment starts from what the one before left, and a pole error reads part of that
    # state as charge of its own. The readout then carries an image of its own, about 80 dB
    # down for the 0.1 % that the transistors' pole differs from the capacitors'.
    true_pole = POLE * magnitude * cmath.exp(1j * math.radians(angle_deg))
    states = boundary_states(quadrature_of(1.0, 0.0), pole=true_pole, offset=(0.0005, -0.0003))
    result = production.measure(sequence_reader(states), FIXED_CODE, POLE)
    print(f"transistortrim: pole off by {magnitude:g} at {angle_deg:+g} degrees reads {result.irr_db:.1f} dB "
          "on a balanced pair", flush=True)
    assert result.irr_db > floor_db


# Reader
@pytest.fixture
def files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".include {os.path.join(ROOT, 'spice', 'core.spice')}\n")
    return str(header), str(netlist), str(tmp_path / "run")


def test_reader_runs_each_code_once_and_three_at_most(files, monkeypatch):
    active, most, runs = [0], [0], []
    lock = threading.Lock()
    states = boundary_states(quadrature_of(1.01, 0.2))

    def fake_run(self, code):
        with lock:
            runs.append(code)
            active[0] += 1
            most[0] = max(most[0], active[0])
        time.sleep(0.2)
        with lock:
            active[0] -= 1
        return transistortrim.segment_records(states)

    monkeypatch.setattr(transistortrim.TransistorReader, "run", fake_run)
    with transistortrim.TransistorReader(*files, stretch=0.0) as reader:
        reader.start([8, 0, 15, 3])
        for key in transistortrim.SEGMENTS:
            for code in (8, 0, 15, 3):
                assert np.array_equal(reader(code, *key)[0], transistortrim.segment_records(states)[key][0])
        with pytest.raises(ValueError):
            reader(8, 45, 1)
    assert sorted(runs) == [0, 3, 8, 15]
    assert most[0] == transistortrim.PROCESSES


def test_reader_fails_when_its_run_fails(files, monkeypatch):
    def failed_run(self, code):
        raise RuntimeError("ngspice reported 'Error'")

    monkeypatch.setattr(transistortrim.TransistorReader, "run", failed_run)
    with transistortrim.TransistorReader(*files, stretch=0.0) as reader:
        with pytest.raises(RuntimeError):
            production.measure(reader, FIXED_CODE, reader.pole())


def test_reader_refuses_missing_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        transistortrim.TransistorReader(str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"),
                                        str(tmp_path / "run"), stretch=0.0)


def test_reader_pole_from_the_netlist_that_defines_core(files):
    with transistortrim.TransistorReader(*files, stretch=0.0) as reader:
        assert reader.pole() == pytest.approx(production.pole_from_netlist(os.path.join(ROOT, "spice", "core.spice")))


def write_record(path, states, lags=None):
    """A wrdata file of the saved vectors whose boundary values hold the states given"""
    lags = np.zeros_like(states) if lags is None else lags
    times = transistortrim.boundary_times()
    time_axis = np.arange(0.0, transistortrim.stop_time(), 0.25e-9)
    index = np.clip(np.searchsorted(times, time_axis + 1e-12, side="right") - 1, 0, len(times) - 1)
    across, sums = states[index], lags[index]
    columns = {"vcmo": np.full(time_axis.size, VCMO)}
    for name, column, sign in (("ip", 0, 1), ("in", 0, -1), ("qp", 1, 1), ("qn", 1, -1)):
        columns["s" + name] = VGND + sign * sums[:, column] / 2
        columns["o" + name] = columns["s" + name] + (VCMO - VGND) + sign * across[:, column] / 2
    table = np.column_stack([part for name in heldbench.OUTPUTS for part in (time_axis, columns[name])])
    np.savetxt(path, table, fmt="%.12e")


def test_reader_reads_the_outputs_with_their_lag(files, tmp_path):
    states = boundary_states(quadrature_of(1.02, 0.5), offset=(0.0005, -0.0003))
    lags = 0.1 * np.roll(states, 1, axis=0)
    path = str(tmp_path / "record.dat")
    write_record(path, states, lags)
    with transistortrim.TransistorReader(*files, stretch=0.0) as reader:
        segments = reader.read(path)

    # the outputs hold the charge across the feedback plus the summing nodes' lag
    outputs = transistortrim.segment_records(states + lags)
    across = transistortrim.segment_records(states)
    for key, (in_phase, quadrature) in outputs.items():
        assert segments[key][0] == pytest.approx(in_phase, abs=1e-9)
        assert segments[key][1] == pytest.approx(quadrature, abs=1e-9)
        assert np.max(np.abs(segments[key][0] - across[key][0])) > 1e-4


def test_reader_refuses_an_output_out_of_range(files, tmp_path):
    states = boundary_states(quadrature_of(1.0, 0.0)) * 40
    path = str(tmp_path / "record.dat")
    write_record(path, states)
    with transistortrim.TransistorReader(*files, stretch=0.0) as reader:
        with pytest.raises(ValueError):
            reader.read(path)


# Bench script summary
def run_summary(*folders):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "production.py"), "--summary", *folders],
                          capture_output=True, text=True, cwd=ROOT)


def test_summary_prints_one_line_a_run(tmp_path):
    figures = {"q_stretch_ps": 100, "irr_pretrim_db": 38.5, "irr_db": 52.25, "code": 5, "step_pct": 0.76}
    folder = tmp_path / "plus"
    (folder / "spec" / "production" / "tt").mkdir(parents=True)
    text = "production: code 8\n" + "".join(f"{name} = {value}\n" for name, value in figures.items())
    (folder / "spec" / "production" / "tt" / "command.log").write_text(text)
    result = run_summary(str(folder))
    assert result.returncode == 0, result.stderr
    assert "38.50 dB at code 8, 52.25 dB at code 5, step +0.760 % a code" in result.stdout


def test_summary_fails_without_figures(tmp_path):
    folder = tmp_path / "minus"
    (folder / "spec" / "production" / "tt").mkdir(parents=True)
    (folder / "spec" / "production" / "tt" / "command.log").write_text("irr_db = 50\n")
    assert run_summary(str(folder)).returncode != 0
    assert run_summary(str(tmp_path / "missing")).returncode != 0
