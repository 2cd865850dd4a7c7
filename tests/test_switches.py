"""Tests of the rotation switch and trim slice measurements"""

import os
import subprocess
import sys

import pytest

from putsinc import edges, switches

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def sweep_points(vdd, peak_level, peak_tau, vgnd):
    """Triangle of time constants over the range, peaking at peak_level"""
    points = []
    level = 0.18
    while level <= vdd / 2 + 0.36 + 1e-9:
        points.append((round(level, 2), peak_tau * (1 - 0.5 * abs(level - peak_level))))
        level += 0.04
    points.append((vgnd, peak_tau * (1 - 0.5 * abs(vgnd - peak_level))))
    return points


@pytest.mark.parametrize("peak", [0.30, 0.78])
def test_worst_time_constant_found(peak):
    print(f"worst path time constant at {peak} V")
    points = sweep_points(1.08, peak, 10e-9, 0.36)
    tau, level = switches.path_time_constant(points, 1.08, 0.36)
    assert tau == pytest.approx(10e-9, rel=0.03)
    assert level == pytest.approx(peak, abs=0.03)


def test_points_outside_range_ignored():
    print("a point above the range does not count")
    points = sweep_points(1.08, 0.62, 5e-9, 0.36) + [(1.2, 50e-9)]
    tau, _ = switches.path_time_constant(points, 1.08, 0.36)
    assert tau == pytest.approx(5e-9, rel=0.01)


def test_vgnd_point_required():
    print("a sweep without the vgnd point fails")
    points = [point for point in sweep_points(1.08, 0.6, 5e-9, 0.36) if point[0] != 0.36]
    with pytest.raises(edges.MeasureError):
        switches.path_time_constant(points, 1.08, 0.36)


def test_short_sweep_fails():
    print("a sweep that stops at 0.7 V fails")
    points = [point for point in sweep_points(1.08, 0.6, 5e-9, 0.36) if point[0] < 0.7]
    with pytest.raises(edges.MeasureError):
        switches.path_time_constant(points, 1.08, 0.36)


def test_negative_time_constant_fails():
    print("a negative time constant fails")
    points = sweep_points(1.08, 0.6, 5e-9, 0.36)
    points[3] = (points[3][0], -1e-9)
    with pytest.raises(edges.MeasureError):
        switches.path_time_constant(points, 1.08, 0.36)


def step_waves(release, make, vdd=1.2, stop=2e-9, step=1e-12):
    """Old rotation line falling at release and new one rising at make"""
    time = [index * step for index in range(int(stop / step) + 1)]

    def edge(at, rising):
        values = []
        for now in time:
            share = min(max((now - at) / 40e-12 + 0.5, 0.0), 1.0)
            values.append(vdd * (share if rising else 1 - share))
        return values

    return time, edge(release, False), edge(make, True), edge(release, True), edge(make, False)


def test_break_before_make():
    print("break before make of 300 ps, and a make before break")
    time, rot_old, rot_new, rotb_old, rotb_new = step_waves(0.5e-9, 0.8e-9)
    assert switches.break_before_make(time, rot_old, rot_new, rotb_old, rotb_new, 1.2) == \
        pytest.approx(300e-12, abs=1e-12)
    time, rot_old, rot_new, rotb_old, rotb_new = step_waves(0.8e-9, 0.5e-9)
    assert switches.break_before_make(time, rot_old, rot_new, rotb_old, rotb_new, 1.2) == \
        pytest.approx(-300e-12, abs=1e-12)


def test_break_before_make_takes_worse_line():
    print("the later of rot and rotb sets the figure, in both orders")
    time, rot_old, rot_new, rotb_old, rotb_new = step_waves(0.5e-9, 0.8e-9)
    _, _, _, rotb_old_late, _ = step_waves(0.6e-9, 0.8e-9)
    assert switches.break_before_make(time, rot_old, rot_new, rotb_old_late, rotb_new, 1.2) == \
        pytest.approx(200e-12, abs=1e-12)
    _, rot_old_late, _, _, _ = step_waves(0.65e-9, 0.8e-9)
    assert switches.break_before_make(time, rot_old_late, rot_new, rotb_old, rotb_new, 1.2) == \
        pytest.approx(150e-12, abs=1e-12)


def ideal_shares(dumped_i=7):
    """Shares of an ideal 200 LSB switch, code c keeping 185 + c LSB"""
    return [(185 + code) / 200 for code in range(16)], (200 - dumped_i) / 200


def test_trim_known_answer():
    print("ideal division gives -4.15 % to +3.63 %")
    shares_q, share_i = ideal_shares()
    figures = switches.trim_figures(shares_q, share_i)
    assert figures["q_gain_code0_pct"] == pytest.approx(-8 / 193 * 100)
    assert figures["q_gain_code8_pct"] == pytest.approx(0, abs=1e-12)
    assert figures["q_gain_code15_pct"] == pytest.approx(7 / 193 * 100)
    assert figures["lsb_pct"] == pytest.approx(100 / 193)


def test_trim_steps_in_both_orders():
    print("a short step and a long step are both found")
    shares_q, share_i = ideal_shares()
    shares_q[5] += 0.002
    figures = switches.trim_figures(shares_q, share_i)
    assert figures["lsb_max_pct"] > figures["lsb_pct"] > figures["lsb_min_pct"]
    assert figures["lsb_min_pct"] == pytest.approx((0.005 - 0.002) / share_i * 100)
    assert figures["lsb_max_pct"] == pytest.approx((0.005 + 0.002) / share_i * 100)


def test_trim_rejects_wrong_sign_and_count():
    print("a negative share or a short code list fails")
    shares_q, share_i = ideal_shares()
    with pytest.raises(edges.MeasureError):
        switches.trim_figures(shares_q, -share_i)
    with pytest.raises(edges.MeasureError):
        switches.trim_figures(shares_q[:15], share_i)


def write_trim_case(folder, rdump_i, rdump_q, drop=None):
    """Write a trimslice level file from ideal shares"""
    shares_q, share_i = ideal_shares()
    lines = ["vdd = 1.2", f"share_i = {share_i}"]
    lines += [f"share_q{code} = {share}" for code, share in enumerate(shares_q)]
    lines += [f"rdump_i_ohm = {rdump_i}", f"rdump_q_ohm = {rdump_q}"]
    if drop:
        lines = [line for line in lines if not line.startswith(drop + " ")]
    (folder / "trimslice_levels.txt").write_text("\n".join(lines) + "\n")


def test_dump_path_takes_lower_in_both_orders(tmp_path):
    print("the lower dump path resistance is reported")
    write_trim_case(tmp_path, 12000, 15000)
    assert switches.trimslice_figures(str(tmp_path))["dump_path_kohm"] == pytest.approx(12)
    write_trim_case(tmp_path, 15000, 11000)
    assert switches.trimslice_figures(str(tmp_path))["dump_path_kohm"] == pytest.approx(11)


def test_missing_code_fails(tmp_path):
    print("a level file without code 15 fails")
    write_trim_case(tmp_path, 12000, 12000, drop="share_q15")
    with pytest.raises(edges.MeasureError):
        switches.trimslice_figures(str(tmp_path))


def test_rotswitch_post_on_recorded_case():
    print("rotswitch post script on a recorded case")
    figures = switches.rotswitch_figures(os.path.join(CASES, "rotswitch_ok"))
    assert figures["ron_cr_ns"] == pytest.approx(10.0, rel=1e-6)
    assert figures["ron_max_ohm"] == pytest.approx(10e-9 / 2.5e-12, rel=1e-6)
    assert figures["bbm_ps"] == pytest.approx(300, abs=2)


@pytest.mark.parametrize("script", ["rotswitch.py", "trimslice.py"])
def test_post_scripts_exit_nonzero_without_data(tmp_path, script):
    print(f"{script} with an empty run folder")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
