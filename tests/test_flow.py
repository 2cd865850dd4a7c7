"""Tests of the flow script's report readers"""

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("flowrun", os.path.join(ROOT, "flow", "run.py"))
flowrun = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flowrun)


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


# detailed router's report
def test_route_report_counts_each_violation():
    assert flowrun.route_violations(case("route_drc_eight.rpt")) == 8


def test_empty_route_report_is_clean():
    assert flowrun.route_violations("") == 0


def test_route_report_cut_short_fails():
    with pytest.raises(flowrun.FlowError):
        flowrun.route_violations(case("route_drc_garbled.rpt"))


@pytest.mark.parametrize("text", [
    "violation type: Short\n\tsrcs: net:a net:b\n",
    "violation type: Short\nviolation type: Short\n\tbbox = (1.0, 2.0) - (3.0, 4.0) on Layer Metal2\n",
    "\tsrcs: net:a\n",
    "no violations\n",
])
def test_route_report_with_unread_lines_fails(text):
    with pytest.raises(flowrun.FlowError):
        flowrun.route_violations(text)


def test_router_log_gives_last_iteration():
    assert flowrun.router_count(case("route_drt.log")) == 8


def test_router_log_without_count_fails():
    with pytest.raises(flowrun.FlowError):
        flowrun.router_count("[INFO DRT-0195] Start 0th optimization iteration.\n")


# timing session's log
def test_slacks_of_known_log():
    found = flowrun.slacks(case("flow_sta_fast.log"), "fast")
    assert found["setup"] == pytest.approx(2.5158, abs=1e-4)
    assert found["hold"] == pytest.approx(0.1141, abs=1e-4)


@pytest.mark.parametrize("setup, hold, worst", [
    ("0.3000", "0.1000", 0.1),
    ("0.1000", "0.3000", 0.1),
    ("-0.0500", "0.2000", -0.05),
    ("0.2000", "-0.0700", -0.07),
])
def test_worst_slack_takes_the_smaller_check(setup, hold, worst):
    text = case("flow_sta_fast.log")
    text = text.replace("setup_slack_ns = 2.5158", f"setup_slack_ns = {setup}")
    text = text.replace("hold_slack_ns = 0.1141", f"hold_slack_ns = {hold}")
    assert flowrun.worst_slack(text, "fast") == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("old, new", [
    ("hold_slack_ns = 0.1141", "hold_slack_ns = 0.11x41"),
    ("hold_slack_ns = 0.1141", ""),
    ("setup_slack_ns = 2.5158", "setup_slack_ns = 2.5158\nsetup_slack_ns = 2.5158"),
    ("setup_slack_ns = 2.5158", "setup_slack_ns = 100000000000000000000.0000"),
    ("setup_slack_ns = 2.5158", "setup_slack_ns = inf"),
    ("Found 0 unannotated drivers.", "Found 3 unannotated drivers."),
    ("Found 0 partially unannotated drivers.", ""),
    ("Startpoint: rot_en", "Warning: There is 1 unconstrained endpoint.\nStartpoint: rot_en"),
])
def test_garbled_timing_log_fails(old, new):
    text = case("flow_sta_fast.log")
    assert old in text
    with pytest.raises(flowrun.FlowError):
        flowrun.slacks(text.replace(old, new), "fast")


# run-time copies of platform files
PLATFORM_TRACKS = """\
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 3.48 -y_offset 0.0 -y_pitch 0.48
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
"""


def test_tracks_move_to_cell_grid():
    lines = flowrun.track_lines(PLATFORM_TRACKS).splitlines()
    for line in lines[:5]:
        assert "-x_pitch 0.48 " in line and line.endswith("-y_pitch 0.42")
    assert lines[5] == PLATFORM_TRACKS.splitlines()[5]


def test_tracks_without_metal5_fail():
    with pytest.raises(flowrun.FlowError):
        flowrun.track_lines(PLATFORM_TRACKS.replace("Metal5", "Metal6"))


def test_layer_adjustment_is_raised():
    text = "set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.05\n"
    assert flowrun.fastroute_lines(text).split()[-1] == "0.3"
    with pytest.raises(flowrun.FlowError):
        flowrun.fastroute_lines("set_routing_layers -signal Metal2-Metal5\n")
