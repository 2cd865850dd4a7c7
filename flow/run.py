#!/usr/bin/env python3
"""phasegen through the OpenROAD flow"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

SOURCE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(SOURCE)
SEED = 42
CORES = 2
STAGE = "results/ihp-sg13g2/phasegen/base"
REPORTS = "reports/ihp-sg13g2/phasegen/base"
LOGS = "logs/ihp-sg13g2/phasegen/base"
LIBERTY = {
    "slow": "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def track_lines(text):
    """Platform tracks with Metal1 to Metal5 moved onto the cells' 0.48 by 0.42 grid"""
    lines = []
    moved = set()
    for line in text.splitlines():
        match = re.match(r"make_tracks (Metal[1-5]) ", line)
        if match:
            moved.add(match.group(1))
            line = (f"make_tracks {match.group(1)} -x_offset 0.0 -x_pitch 0.48 "
                    "-y_offset 0.0 -y_pitch 0.42")
        lines.append(line)
    if len(moved) != 5:
        raise FlowError(f"platform tracks name {sorted(moved)}, not Metal1 to Metal5")
    return "\n".join(lines) + "\n"


def fastroute_lines(text):
    """Platform global route settings with a layer adjustment of 0.3"""
    pattern = r"(set_global_routing_layer_adjustment \S+) [0-9.]+"
    result, count = re.subn(pattern, r"\1 0.3", text)
    if count != 1:
        raise FlowError("platform fastroute.tcl has no single layer adjustment")
    return result


def route_violations(text):
    """Count of violations in the detailed router's DRC report

    The router writes one block a violation, each opened by a
    'violation type:' line and followed by its layer and bounds. An empty
    report is a clean route.
    """
    count = 0
    expect = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            if expect:
                raise FlowError(f"line {number}: violation without {expect}")
            count += 1
            expect = "bounds"
        elif expect and stripped.startswith("srcs:"):
            continue
        elif expect and stripped.startswith("bbox = "):
            if not re.match(r"bbox = \( *[-0-9.]+, *[-0-9.]+ *\) - \( *[-0-9.]+, *[-0-9.]+ *\) "
                            r"on Layer \S+$", stripped):
                raise FlowError(f"line {number}: unread bounds: {stripped}")
            expect = None
        else:
            raise FlowError(f"line {number}: unread line: {stripped}")
    if expect:
        raise FlowError("last violation has no bounds")
    return count


def router_count(log):
    """Violations that the detailed router's log gives after its last iteration"""
    counts = re.findall(r"^\[INFO DRT-\d+\]\s+Number of violations = (\d+)\.?$", log, re.M)
    if not counts:
        raise FlowError("detailed route log has no count of violations")
    return int(counts[-1])


def slacks(text, corner):
    """Worst setup and hold slack in ns from one timing session's log

    Every driver must carry routed parasitics, and a warning (an
    unconstrained endpoint, a missing cell) voids the figures.
    """
    for kind in ("unannotated", "partially unannotated"):
        counts = re.findall(rf"^Found (\d+) {kind} drivers\.$", text, re.M)
        if counts != ["0"]:
            raise FlowError(f"{corner}: {kind} drivers {counts or 'not reported'}")
    warnings = re.findall(r"^(?:Warning|\[WARNING).*$", text, re.M)
    if warnings:
        raise FlowError(f"{corner}: {warnings[0]}")
    found = {}
    for check in ("setup", "hold"):
        values = re.findall(rf"^{check}_slack_ns = (\S+)$", text, re.M)
        if len(values) != 1:
            raise FlowError(f"timing output has {len(values)} {check} slacks, not one")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"{check} slack is not a number: {values[0]}") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{check} slack is unconstrained: {values[0]}")
        found[check] = value
    return found


def worst_slack(text, corner):
    """Worst of setup and hold slack at one corner"""
    found = slacks(text, corner)
    print(f"flow: {corner} setup {found['setup']:.3f} ns, hold {found['hold']:.3f} ns",
          flush=True)
    return min(found.values())


def run(command, log, cwd, env=None):
    print(f"flow: {' '.join(command)}", flush=True)
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log) as stream:
            tail = stream.readlines()[-20:]
        sys.stderr.write("".join(tail))
        raise FlowError(f"{command[0]} failed with {result.returncode}, log in {log}")


def openroad(out, name, script):
    path = os.path.join(out, f"{name}.tcl")
    with open(path, "w") as stream:
        stream.write(script)
    log = os.path.join(out, f"{name}.log")
    run(["openroad", "-no_init", "-threads", str(CORES), "-exit", path], log, out)
    with open(log) as stream:
        text = stream.read()
    errors = re.findall(r"^\[ERROR .*$", text, re.M)
    if errors:
        raise FlowError(f"{name}: {errors[0]}")
    return text


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not installed")
    platform = os.path.join(flow_home, "platforms", "ihp-sg13g2")
    out = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))

    # start from an empty run folder
    for folder in ("results", "logs", "reports", "objects", "platform"):
        shutil.rmtree(os.path.join(out, folder), ignore_errors=True)
    os.makedirs(os.path.join(out, "platform"))

    # write run-time copies of the platform's tracks and global route settings
    with open(os.path.join(platform, "make_tracks.tcl")) as stream:
        tracks = track_lines(stream.read())
    with open(os.path.join(out, "platform", "make_tracks.tcl"), "w") as stream:
        stream.write(tracks)
    with open(os.path.join(platform, "fastroute.tcl")) as stream:
        fastroute = fastroute_lines(stream.read())
    with open(os.path.join(out, "platform", "fastroute.tcl"), "w") as stream:
        stream.write(fastroute)

    # run the flow up to the routed design
    command = [
        "make", "-f", os.path.join(flow_home, "Makefile"),
        f"DESIGN_CONFIG={os.path.join(SOURCE, 'config.mk')}",
        f"FLOW_HOME={flow_home}",
        f"WORK_HOME={out}",
        f"NUM_CORES={CORES}",
        f"OR_SEED={SEED}",
        f"OPENROAD_EXE={shutil.which('openroad')}",
        f"YOSYS_EXE={shutil.which('yosys')}",
        "route",
    ]
    start = time.monotonic()
    run(command, os.path.join(out, "flow.log"), out)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: routed in {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU",
          flush=True)

    # count what the detailed router left
    report = os.path.join(out, REPORTS, "5_route_drc.rpt")
    if not os.path.isfile(report):
        raise FlowError(f"no detailed route report at {report}")
    with open(report) as stream:
        violations = route_violations(stream.read())
    with open(os.path.join(out, LOGS, "5_2_route.log")) as stream:
        logged = router_count(stream.read())
    if logged != violations:
        raise FlowError(f"route report holds {violations} violations, its log {logged}")

    # extract the routed parasitics
    routed = os.path.join(out, STAGE, "5_route.odb")
    spef = os.path.join(out, "phasegen.spef")
    openroad(out, "extract", f"""\
read_db {routed}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {os.path.join(platform, 'rcx_patterns.rules')}
write_spef {spef}
""")
    if not os.path.isfile(spef):
        raise FlowError("extraction wrote no SPEF")

    # time each corner alone with its own Liberty
    figures = {}
    for corner, liberty in LIBERTY.items():
        text = openroad(out, f"sta_{corner}", f"""\
read_liberty {os.path.join(platform, liberty)}
read_db {routed}
read_sdc {os.path.join(SOURCE, 'constraint.sdc')}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -late 1.05
set_timing_derate -early 0.95
report_parasitic_annotation
check_setup
report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
""")
        figures[corner] = worst_slack(text, corner)

    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: done in {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU",
          flush=True)
    print(f"slack_slow_ns = {figures['slow']:.4f}")
    print(f"slack_fast_ns = {figures['fast']:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
