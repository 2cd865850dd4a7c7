"""Tests of the loop bench figures"""

import math

import numpy as np
import pytest

from putsinc import loopbench

FREQ = np.logspace(0, 9, 181)
SOURCE_RATIO = 0.3 + 0.1j


def two_pole_loop(crossover_hz, margin_deg, dc_gain=1e4):
    """Loop gain with a low first pole and a second pole set for the margin"""
    second_pole = crossover_hz / math.tan(math.radians(90 - margin_deg))
    unity = crossover_hz * math.sqrt(1 + (crossover_hz / second_pole) ** 2)
    first_pole = unity / dc_gain
    return dc_gain / ((1 + 1j * FREQ / first_pole) * (1 + 1j * FREQ / second_pole))


def write_ac(path, columns):
    """Write complex columns the way ngspice wrdata does"""
    with open(path, "w") as handle:
        for index, freq in enumerate(FREQ):
            fields = []
            for column in columns:
                fields += [freq, column[index].real, column[index].imag]
            handle.write(" ".join(f"{value:.12e}" for value in fields) + "\n")


def write_probe(folder, case, loop):
    """Injection files whose Middlebrook combination gives the loop back"""
    open_loop = loop * (1 + SOURCE_RATIO)
    t_voltage = open_loop + SOURCE_RATIO
    t_current = (open_loop + 1) / SOURCE_RATIO
    ones = np.ones_like(FREQ, dtype=complex)
    write_ac(folder / f"loop_{case}_voltage.txt", [-t_voltage, ones])
    write_ac(folder / f"loop_{case}_current.txt", [t_current, ones])


def write_op(folder, levels, vcmo=0.6, vctl=None):
    """Operating point file as the decks write it"""
    lines = [f"{name} = {level}" for name, level in zip(loopbench.OUTPUTS, levels)]
    lines.append(f"vcmo = {vcmo}")
    if vctl is not None:
        lines.append(f"vctl = {vctl}")
    (folder / "op.txt").write_text("\n".join(lines) + "\n")


def test_known_margin_and_crossover(tmp_path):
    write_probe(tmp_path, "op0_cr", two_pole_loop(1e6, 60))
    results, worst = loopbench.worst_margin(tmp_path, ["op0_cr"])
    margin, crossover, low_gain_db = results[worst]
    assert margin == pytest.approx(60, abs=0.3)
    assert crossover == pytest.approx(1e6, rel=0.01)
    assert low_gain_db == pytest.approx(80, abs=0.1)


def test_worst_case_in_both_orders(tmp_path):
    write_probe(tmp_path, "op0_cr", two_pole_loop(1e6, 60))
    write_probe(tmp_path, "op2", two_pole_loop(2e6, 45))
    for cases in (["op0_cr", "op2"], ["op2", "op0_cr"]):
        results, worst = loopbench.worst_margin(tmp_path, cases)
        assert worst == "op2"
        assert results[worst][0] == pytest.approx(45, abs=0.3)
        assert results[worst][1] == pytest.approx(2e6, rel=0.01)


def test_positive_feedback_fails(tmp_path):
    write_probe(tmp_path, "op0_cr", -two_pole_loop(1e6, 60))
    with pytest.raises(ValueError):
        loopbench.worst_margin(tmp_path, ["op0_cr"])


def test_integrator_report(tmp_path, monkeypatch, capsys):
    for number, case in enumerate(loopbench.INTEGRATOR_CASES):
        write_probe(tmp_path, case, two_pole_loop(8e7, 70 - 5 * number))
    write_op(tmp_path, [0.60, 0.61, 0.59, 0.60])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loopbench.main(["integrator"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["pm_deg"]) == pytest.approx(55, abs=0.3)
    assert float(figures["crossover_hz"]) == pytest.approx(8e7, rel=0.01)


@pytest.mark.parametrize("levels", [[0.60, 0.97, 0.60, 0.60], [0.60, 0.60, 0.23, 0.60]])
def test_output_outside_swing_fails(tmp_path, monkeypatch, capsys, levels):
    for case in loopbench.INTEGRATOR_CASES:
        write_probe(tmp_path, case, two_pole_loop(8e7, 65))
    write_op(tmp_path, levels)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        loopbench.main(["integrator"])
    assert stop.value.code != 0
    assert "pm_deg" not in capsys.readouterr().out


def test_missing_probe_fails(tmp_path, monkeypatch):
    write_probe(tmp_path, "op0_cr", two_pole_loop(8e7, 65))
    write_op(tmp_path, [0.6] * 4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        loopbench.main(["integrator"])
    assert stop.value.code != 0


def test_garbled_operating_point_fails(tmp_path):
    (tmp_path / "op.txt").write_text("oip = 0.6\noqp 0.6\n")
    with pytest.raises(ValueError):
        loopbench.read_values(tmp_path / "op.txt")


def test_settle_time_known_answer():
    time = np.linspace(0, 5e-6, 5001)
    error = 0.1 * np.exp(-time / 1e-6)
    assert loopbench.settle_time(time, error) == pytest.approx(1e-6 * math.log(5), abs=2e-9)
    assert loopbench.settle_time(time, -error) == pytest.approx(1e-6 * math.log(5), abs=2e-9)


def test_settle_time_takes_the_last_excursion():
    time = np.linspace(0, 5e-6, 5001)
    error = np.where(time < 1e-6, 0.0, 0.03 * np.exp(-(time - 1e-6) / 1e-6))
    assert loopbench.settle_time(time, error) == pytest.approx(1e-6 + 1e-6 * math.log(1.5), abs=2e-9)


def test_settle_time_unsettled_fails():
    time = np.linspace(0, 5e-6, 501)
    with pytest.raises(ValueError):
        loopbench.settle_time(time, 0.05 + 0 * time)


def test_cmfb_report(tmp_path, monkeypatch, capsys):
    write_probe(tmp_path, "vctl", two_pole_loop(6e5, 72))
    write_op(tmp_path, [0.602] * 4, vctl=0.62)
    time = np.linspace(0, 5e-6, 501)
    mean = 0.6 - 0.5 * np.exp(-time / 0.5e-6)
    with open(tmp_path / "startup.txt", "w") as handle:
        for moment, level in zip(time, mean):
            handle.write(f"{moment:.9e} {level:.9e} {moment:.9e} 0.6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loopbench.main(["cmfb"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["pm_deg"]) == pytest.approx(72, abs=0.3)
    assert float(figures["crossover_hz"]) == pytest.approx(6e5, rel=0.01)
    assert float(figures["cm_error_mv"]) == pytest.approx(2.0, abs=1e-6)
    assert float(figures["startup_ns"]) == pytest.approx(0.5e3 * math.log(25), abs=10)
