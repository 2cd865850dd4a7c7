"""Image-rejection trim bench: code chosen at 27 C and 1.2 V, then held at the corner

The pre-trim figure is the tester's own reading at code 8, on the same die.
"""

import math
import os
import subprocess
import sys

import numpy as np

from putsinc import heldbench, imbalance, records
from putsinc.ringmodel import FIXED_CODE
from putsinc.trim import pick_code

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
TESTER_VDD = 1.2
TESTER_TEMP = 27.0
PHASES_DEG = (0, 90, 180, 270)
WINDOWS_PER_PHASE = 2
SETTLE_WINDOWS = 2
MARKER = "imagetrim_step_done"

PARAMS = {
    "tone_hz": 50e6,
    "amplitude": 0.1,
    "start": 20e-9,
    "window": 160e-9,
    "edge": 50e-12,
}


def q_stretch():
    """Lengthening of both Q phases from the bench's stimulus, zero unless a run sets it"""
    return float(os.environ.get("SIGNOFF_Q_STRETCH", "0"))


def tone_on():
    return PARAMS["start"] + SETTLE_WINDOWS * PARAMS["window"]


def stop_time():
    return tone_on() + len(PHASES_DEG) * WINDOWS_PER_PHASE * PARAMS["window"] + 3e-9


def weight_sources():
    """PWL weights of the tone's cos and sin parts, one input phase per pair of windows"""
    points_cos = [(0.0, 0.0)]
    points_sin = [(0.0, 0.0)]
    for index, phase in enumerate(PHASES_DEG):
        edge = tone_on() + index * WINDOWS_PER_PHASE * PARAMS["window"]
        previous_cos, previous_sin = points_cos[-1][1], points_sin[-1][1]
        points_cos += [(edge - 10e-12, previous_cos), (edge + 10e-12, math.cos(math.radians(phase)))]
        points_sin += [(edge - 10e-12, previous_sin), (edge + 10e-12, math.sin(math.radians(phase)))]

    def pwl(name, node, points):
        text = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
        return f"{name} {node} 0 PWL({text})"

    return "\n".join([pwl("Vweight_cos", "weight_cos", points_cos), pwl("Vweight_sin", "weight_sin", points_sin)])


def bench_file(name):
    """Text of a shared bench file with the project root filled in"""
    with open(os.path.join(ROOT, "benches", name)) as handle:
        return handle.read().replace("$ROOT", ROOT)


def deck_text(header, netlist):
    """The whole deck: corner header, cells, drive and the phase-stepped tone"""
    params = "\n".join(f".param {name}={value:.6g}" for name, value in PARAMS.items())
    bits = " ".join(f"trim_bit{bit}={(FIXED_CODE >> bit) & 1}" for bit in range(4))
    return f"""* image-rejection trim bench
.include {header}
.include {netlist}
{params}
.param supply_from={{vdd}}
.param vcm_in={{2*vdd/3}}
.param q_stretch={q_stretch():.6g}
.param {bits}

* tone as cos and sin parts, weighted per pair of windows
{weight_sources()}
Bifp ifp_src 0 V = vcm_in + amplitude/2*(v(weight_cos)*cos(2*pi*tone_hz*time) - v(weight_sin)*sin(2*pi*tone_hz*time))
Bifn ifn_src 0 V = vcm_in - amplitude/2*(v(weight_cos)*cos(2*pi*tone_hz*time) - v(weight_sin)*sin(2*pi*tone_hz*time))
Rifp ifp_src ifp 50
Rifn ifn_src ifn 50

{bench_file("held.inc")}
{bench_file("settled.inc")}
{bench_file("drive.inc")}
.options method=gear
.end
"""


class Session:
    """One ngspice process in pipe mode, so that the mismatch draw stays the same"""

    def __init__(self, deck, folder):
        self.folder = folder
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.log = open(os.path.join(folder, "ngspice.log"), "w")
        self.command("echo loaded")

    def command(self, text):
        """Send commands and wait for them to finish; fail on an ngspice error"""
        self.process.stdin.write(text + f"\necho {MARKER}\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            self.log.flush()
            # the prompt echoes the command itself, so only the bare marker counts
            if line.strip() == MARKER:
                break
            output.append(line)
        else:
            raise RuntimeError("ngspice stopped before finishing a step")
        text_out = "".join(output)
        # a singular matrix that gmin stepping recovers is only a warning
        for bad in ("Error", "error:", "aborted", "Timestep too small"):
            if bad in text_out:
                raise RuntimeError(f"ngspice reported '{bad}' in a step, see ngspice.log")
        return text_out

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.process.wait()
        self.log.close()


def measure(session, vdd, temp, code, label):
    """One transient at the given supply, temperature and code; returns the window charges"""
    alters = [f"alterparam vdd={vdd:.6g}"]
    alters += [f"alterparam trim_bit{bit}={(code >> bit) & 1}" for bit in range(4)]
    output = os.path.join(session.folder, f"{label}.dat")
    if os.path.exists(output):
        os.remove(output)
    print(f"imagetrim: {label}: {vdd} V, {temp} C, code {code}", file=sys.stderr, flush=True)
    session.command("\n".join(alters + [
        "reset",
        f"option temp={temp:.6g}",
        f"save {heldbench.SAVED}",
        f"tran 0.25n {stop_time():.6g}",
        f"linearize {heldbench.SAVED}",
        f"wrdata {label}.dat {heldbench.SAVED}",
    ]))
    columns = records.read_columns(output, heldbench.OUTPUTS)
    return windows_from_record(columns)


def windows_from_record(columns):
    """I and Q window steps at each input phase, from the second window of each pair"""
    boundaries = tone_on() + PARAMS["window"] * np.arange(len(PHASES_DEG) * WINDOWS_PER_PHASE + 1)
    heldbench.check_range(columns, tone_on() - PARAMS["window"])
    steps_i, steps_q = heldbench.window_steps(columns, boundaries)
    windows = {}
    for index, phase in enumerate(PHASES_DEG):
        used = index * WINDOWS_PER_PHASE + WINDOWS_PER_PHASE - 1
        windows[phase] = (float(steps_i[used]), float(steps_q[used]))
    return windows


def report(label, windows):
    """Print a measurement's imbalance to the log"""
    ratio, error = imbalance.imbalance(windows)
    rejection = imbalance.image_rejection_db(ratio, error)
    print(f"imagetrim: {label}: Q/I {ratio:.5f}, phase error {math.degrees(error):+.3f} deg, "
          f"image rejection {rejection:.2f} dB", file=sys.stderr, flush=True)
    return ratio, rejection


def main():
    folder = records.run_folder()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    deck = os.path.join(folder, "imagetrim.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(header, netlist))

    session = Session(deck, folder)
    try:
        # choose the code as a tester would
        tester = measure(session, TESTER_VDD, TESTER_TEMP, FIXED_CODE, "tester")
        ratio, tester_rejection = report("tester, code 8", tester)
        code = pick_code(ratio)

        # hold it at the corner; at the tester's own conditions and code the run is the same
        at_tester = math.isclose(vdd, TESTER_VDD) and math.isclose(temp, TESTER_TEMP)
        if at_tester and code == FIXED_CODE:
            print("imagetrim: corner and code equal the tester's, its reading stands", file=sys.stderr)
            trimmed = tester_rejection
        else:
            _, trimmed = report(f"corner, code {code}", measure(session, vdd, temp, code, "trimmed"))
    finally:
        session.close()

    records.print_figure("irr_db", trimmed)
    records.print_figure("irr_pretrim_db", tester_rejection)
    records.print_figure("code", float(code))


if __name__ == "__main__":
    main()
