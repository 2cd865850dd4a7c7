"""Tests of the crossing and gate timing measurements"""

import os
import subprocess
import sys

import pytest

from putsinc import edges

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
STEP = 1e-12


def ramp_wave(edges_list, vdd, stop):
    """Piecewise-linear wave sampled every STEP from (time, level) corners"""
    count = int(round(stop / STEP)) + 1
    time = [index * STEP for index in range(count)]
    values = []
    corner = 0
    for now in time:
        while corner + 1 < len(edges_list) and edges_list[corner + 1][0] <= now:
            corner += 1
        if corner + 1 == len(edges_list):
            values.append(edges_list[-1][1])
            continue
        (t0, v0), (t1, v1) = edges_list[corner], edges_list[corner + 1]
        values.append(v0 + (v1 - v0) * (now - t0) / (t1 - t0))
    return time, values


def pulse_corners(start, stop, rise, fall, vdd, fall_delay=0.0):
    """Corners of one high pulse whose edges are centred on start and stop"""
    return [(0.0, 0.0), (start - rise / 2, 0.0), (start + rise / 2, vdd),
            (stop + fall_delay - fall / 2, vdd), (stop + fall_delay + fall / 2, 0.0)]


def ring(vdd, fall_delay, edge, shifts=(0, 0, 0, 0), stop=6.5e-9):
    """Four gate lines and four bench phases of one 1 ns ring cycle

    Line 0 rises again at 5 ns and stays high, as in the testbench record.
    """
    gates, phases = [], []
    for index in range(4):
        start = 1e-9 + index * 1e-9
        corners = pulse_corners(start + shifts[index], start + 1e-9 + shifts[index],
                                edge, edge, vdd, fall_delay)
        reference = pulse_corners(start, start + 1e-9, 50e-12, 50e-12, vdd)
        if index == 0:
            corners += [(5e-9 + shifts[0] - edge / 2, 0.0), (5e-9 + shifts[0] + edge / 2, vdd)]
            reference += [(5e-9 - 25e-12, 0.0), (5e-9 + 25e-12, vdd)]
        gates.append(ramp_wave(corners, vdd, stop)[1])
        phases.append(ramp_wave(reference, vdd, stop)[1])
    time = ramp_wave([(0, 0), (1, 0)], vdd, stop)[0]
    return time, gates, phases


def test_crossings_rising_and_falling():
    print("crossings of a triangle")
    time = [0.0, 1.0, 2.0]
    values = [0.0, 1.0, 0.0]
    assert edges.crossings(time, values, 0.25, 1) == pytest.approx([0.25])
    assert edges.crossings(time, values, 0.25, -1) == pytest.approx([1.75])
    with pytest.raises(ValueError):
        edges.crossings(time, values, 0.25, 0)


def test_overlap_of_delayed_fall():
    print("overlap with a 60 ps late fall and 100 ps ramps")
    vdd = 1.2
    edge = 100e-12
    time, gates, phases = ring(vdd, 60e-12, edge)
    level = 0.9
    timing = edges.gate_timing(time, gates, phases, vdd, level)
    # the rise passes 0.9 V 12.5 ps after its centre, the late fall 12.5 ps before its own
    expected = 60e-12 - 2 * (level / vdd - 0.5) * edge
    for overlap in timing["overlaps"]:
        assert overlap == pytest.approx(expected, abs=1.5e-12)
    for edge_time in timing["edges"]:
        assert edge_time == pytest.approx(0.8 * edge, abs=1.5e-12)
    assert timing["skew"] == pytest.approx(0, abs=1e-12)


def test_gap_is_negative_overlap():
    print("break before make gives a negative overlap")
    vdd = 1.0
    time, gates, phases = ring(vdd, 0.0, 80e-12)
    timing = edges.gate_timing(time, gates, phases, vdd, 0.75)
    assert all(overlap == pytest.approx(-40e-12, abs=1.5e-12) for overlap in timing["overlaps"])


@pytest.mark.parametrize("late", [1, 3])
def test_skew_sign_follows_q(late):
    print(f"Q line {late} late by 8 ps")
    vdd = 1.2
    shifts = [0, 0, 0, 0]
    shifts[late] = 8e-12
    time, gates, phases = ring(vdd, 60e-12, 60e-12, tuple(shifts))
    timing = edges.gate_timing(time, gates, phases, vdd, 0.8)
    assert timing["skew"] == pytest.approx(4e-12, abs=0.5e-12)


def test_skew_sign_follows_i():
    print("I line 0 late by 8 ps")
    vdd = 1.2
    time, gates, phases = ring(vdd, 60e-12, 60e-12, (8e-12, 0, 0, 0))
    timing = edges.gate_timing(time, gates, phases, vdd, 0.8)
    assert timing["skew"] == pytest.approx(-4e-12, abs=0.5e-12)


def test_overlap_min_and_max_in_both_orders():
    print("unequal overlaps pick the right extremes")
    vdd = 1.2
    for late in (0, 2):
        shifts = [0, 0, 0, 0]
        shifts[late] = 20e-12
        time, gates, phases = ring(vdd, 60e-12, 60e-12, tuple(shifts))
        overlaps = edges.gate_timing(time, gates, phases, vdd, 0.6)["overlaps"]
        # a late line overlaps its successor more and its predecessor less
        assert overlaps[late] == pytest.approx(80e-12, abs=1.5e-12)
        assert overlaps[(late - 1) % 4] == pytest.approx(40e-12, abs=1.5e-12)
        assert min(overlaps) == pytest.approx(40e-12, abs=1.5e-12)
        assert max(overlaps) == pytest.approx(80e-12, abs=1.5e-12)


def test_line_that_never_reaches_level_fails():
    print("a gate below the switch level fails")
    vdd = 1.2
    time, gates, phases = ring(vdd, 60e-12, 60e-12)
    gates[2] = [0.5 * value for value in gates[2]]
    with pytest.raises(edges.MeasureError):
        edges.gate_timing(time, gates, phases, vdd, 0.8)


def test_levels_file_missing_and_garbled(tmp_path):
    print("missing, garbled and incomplete level files fail")
    with pytest.raises(edges.MeasureError):
        edges.read_levels(str(tmp_path / "absent.txt"), ["vdd"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("vdd = \n")
    with pytest.raises(edges.MeasureError):
        edges.read_levels(str(garbled), ["vdd"])
    partial = tmp_path / "partial.txt"
    partial.write_text("vdd = 1.2\n")
    with pytest.raises(edges.MeasureError):
        edges.read_levels(str(partial), ["vdd", "vgnd"])


def test_wrdata_wrong_columns(tmp_path):
    print("a wave file with the wrong column count fails")
    wave = tmp_path / "wave.txt"
    wave.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(edges.MeasureError):
        edges.read_wrdata(str(wave), 1)


def test_phdrv_post_on_recorded_case():
    print("post script on a recorded phdrv case")
    folder = os.path.join(CASES, "phdrv_ok")
    figures = edges.phdrv_figures(folder)
    assert figures["overlap_min_ps"] == pytest.approx(40.0, abs=1.5)
    assert figures["overlap_max_ps"] == pytest.approx(40.0, abs=1.5)
    assert figures["switch_level_v"] == pytest.approx(0.76)
    assert figures["power_mw"] == pytest.approx(0.09)


def test_phdrv_post_exits_nonzero_without_data(tmp_path):
    print("post script with an empty run folder")
    script = os.path.join(ROOT, "benches", "phdrv.py")
    result = subprocess.run([sys.executable, script, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "overlap" not in result.stdout
