"""Long running record against the held and running window charges"""

import math

import numpy as np
import pytest

from putsinc import iirmap, runningbench
from putsinc.reference import Sampler
from synthetic_records import BALANCED, PARAMS, synthetic_record

LONG = {**PARAMS, "start": 20e-9, "tone_from": 2, "free_from": 102, "cycles": 29}


def long_record(**options):
    return synthetic_record(params=LONG, settle=0.1e-6, **options)


def test_three_readings_agree_when_charges_agree():
    charges = np.array([0.03, 0.03j * 0.99])
    matrix = iirmap.matrix_from_parts(Sampler().pole, 0.0005)
    figures = runningbench.analyse(*long_record(matrix=matrix, charges=charges, offset=(1e-4, 0.0)))
    print("running figures:", {name: round(value, 4) for name, value in figures.items()})
    for label in ("held", "run"):
        assert figures[f"gain_db_{label}"] == pytest.approx(figures["gain_db"], abs=0.01)
        assert figures[f"sideband_db_{label}"] == pytest.approx(figures["sideband_db"], abs=0.1)
        assert figures[f"q_ratio_{label}"] == pytest.approx(0.99, abs=1e-6)
    assert figures["centre_khz"] == pytest.approx(87.54, rel=2e-3)


def test_running_charges_that_differ_from_held_ones_are_seen():
    # Q loses 1.5 % while rotation runs, which the held windows cannot show
    running = np.array([0.03, 0.03j * 0.985])
    figures = runningbench.analyse(*long_record(charges=BALANCED, running_charges=running))
    assert figures["q_ratio_held"] == pytest.approx(1.0, abs=1e-6)
    assert figures["q_ratio_run"] == pytest.approx(0.985, abs=1e-6)
    assert figures["sideband_db_run"] == pytest.approx(figures["sideband_db"], abs=0.1)
    assert figures["image_running_db_run"] == pytest.approx(20 * math.log10(1.985 / 0.015), abs=0.01)
    assert figures["sideband_db_held"] > 100


def test_phase_error_reads_with_its_sign():
    for error_deg in (0.5, -0.5):
        running = np.array([0.03, 0.03j * np.exp(1j * math.radians(error_deg))])
        figures = runningbench.analyse(*long_record(charges=running))
        assert figures["q_phase_deg_run"] == pytest.approx(error_deg, abs=1e-6)


def test_short_tone_fails():
    short = {**LONG, "free_from": 60, "cycles": 18}
    with pytest.raises(ValueError):
        runningbench.analyse(*synthetic_record(params=short, settle=0.1e-6))
