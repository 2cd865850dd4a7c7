"""Rotation-held benches: window charges, range check and the trim bench's record"""

import math
import os

import numpy as np
import pytest

from putsinc import heldbench, imagetrim, imbalance
from putsinc.ringmodel import Ring


def held_record(charges_by_window, tone_on, window, start_offset=0.0, vcmo=0.6, gain=1 / 29.6e-12):
    """Outputs that step by the given (I, Q) charges in each window after tone_on"""
    time = np.arange(0, tone_on + (len(charges_by_window) + 1) * window, 0.25e-9)
    in_phase = np.zeros(time.size)
    quadrature = np.zeros(time.size)
    for index, (charge_i, charge_q) in enumerate(charges_by_window):
        after = time >= tone_on + (index + 1) * window - 1e-13
        in_phase[after] += charge_i * gain
        quadrature[after] += charge_q * gain
    return {
        "time": time,
        "oip": vcmo + start_offset + in_phase / 2, "oin": vcmo + start_offset - in_phase / 2,
        "oqp": vcmo + quadrature / 2, "oqn": vcmo - quadrature / 2,
        "vcmo": np.full(time.size, vcmo),
        "sip": np.full(time.size, 0.4), "sqp": np.full(time.size, 0.4),
        "sin": np.full(time.size, 0.4), "sqn": np.full(time.size, 0.4),
    }


def trim_record(ring, amplitude=0.1, start_offset=0.0):
    charges = []
    for phase in imagetrim.PHASES_DEG:
        charge = ring.held_window(50e6, math.radians(phase))
        charges += [(charge[0] * amplitude, charge[1] * amplitude)] * imagetrim.WINDOWS_PER_PHASE
    return held_record(charges, imagetrim.tone_on(), imagetrim.PARAMS["window"], start_offset)


def test_trim_record_gives_ring_imbalance():
    record = trim_record(Ring(q_gain=0.985, rotating=False))
    ratio, error = imbalance.imbalance(imagetrim.windows_from_record(record))
    assert ratio == pytest.approx(0.985, rel=1e-6)
    assert abs(error) < 1e-6


def test_large_tone_fails_range_check():
    # a 300 mV tone walks the outputs past vcmo +/- 0.36 V within the eight windows
    with pytest.raises(ValueError):
        imagetrim.windows_from_record(trim_record(Ring(rotating=False), amplitude=0.3 * 4))


def test_start_without_ic_fails():
    # an output railed at the start, as from an operating point without .ic
    with pytest.raises(ValueError):
        imagetrim.windows_from_record(trim_record(Ring(rotating=False), start_offset=0.5))


def test_alias_suppression_reads_second_windows():
    window = 160e-9
    charges = [(9e-12, 9e-12), (1e-12, 1e-12), (5e-12, 0.0), (0.1e-12, 0.0)]
    record = held_record(charges, 660e-9, window)
    expected = 20 * math.log10(math.hypot(1, 1) / 0.1)
    assert heldbench.alias_suppression(record, 660e-9, window) == pytest.approx(expected, abs=1e-6)
    # the alias charge larger than the wanted one reads negative
    swapped = held_record([charges[2], charges[3], charges[0], charges[1]], 660e-9, window)
    assert heldbench.alias_suppression(swapped, 660e-9, window) < 0


def test_charge_read_across_the_capacitor():
    # a summing node that still holds part of the charge at a boundary is counted
    window = 160e-9
    record = held_record([(0, 0), (4e-12, 0), (4e-12, 0)], 660e-9, window)
    late = record["time"] >= 660e-9 + 2 * window - 1e-13
    record["oip"] = record["oip"] - 0.001 * late
    record["sip"] = record["sip"] - 0.001 * late
    steps_i, _ = heldbench.window_steps(record, 660e-9 + window * np.arange(4))
    assert steps_i[1] == pytest.approx(steps_i[2], rel=1e-9)


def test_weight_sources_step_at_boundaries():
    text = imagetrim.weight_sources()
    assert text.count("PWL(") == 2
    assert "Vweight_cos" in text and "Vweight_sin" in text


def test_ngspice_run_passes_and_fails_loudly(tmp_path):
    # a one-resistor deck runs; a deck that ngspice rejects raises
    good = tmp_path / "divider.sp"
    good.write_text("* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    imagetrim.run_ngspice(str(good), str(tmp_path), "divider")
    assert "5.000000e-01" in (tmp_path / "divider.log").read_text()
    bad = tmp_path / "broken.sp"
    bad.write_text("* broken\nV1 a 0 1\nR1 a b 1k\n.control\nop\nprint v(nonexistent_node)\n.endc\n.end\n")
    with pytest.raises(RuntimeError):
        imagetrim.run_ngspice(str(bad), str(tmp_path), "broken")


def test_bench_file_inlines_the_phase_generator():
    text = imagetrim.bench_file("drive.inc")
    assert "$ROOT" not in text
    assert "d_cosim" in text
    assert 'sim_args=["./phasegen.vvp"]' in text
    assert os.path.join(imagetrim.ROOT, "build", "cosim") not in text


def test_ngspice_run_fails_without_the_logic(tmp_path):
    # d_cosim only warns when its Icarus file is missing, which must still fail
    deck = tmp_path / "nologic.sp"
    deck.write_text(
        "* missing logic\nVclk clk 0 PULSE(0 1 0 50p 50p 2.45n 5n)\n"
        ".model tobits adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)\n"
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{tmp_path}/absent.vvp\"] delay=1p\n"
        "Abits [clk] [clk_d] tobits\nAlogic [clk_d] [out_d] logic\n"
        ".control\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(RuntimeError):
        imagetrim.run_ngspice(str(deck), str(tmp_path), "nologic")
