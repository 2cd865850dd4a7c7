"""Image-rejection trim bench: code chosen at 27 C and 1.2 V, then held at the corner

The pre-trim figure is the tester's own reading at code 8, on the same die.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

from putsinc import heldbench, imbalance, records
from putsinc.ringmodel import FIXED_CODE
from putsinc.trim import pick_code

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
IMAGE = "build/cosim/phasegen.vvp"
IMAGE_LINK = "phasegen.vvp"
# d_cosim's words when it cannot load its image
LOAD_FAILURES = ("Unable to open input file", "mismatched XSPICE/co-simulator")
TESTER_VDD = 1.2
TESTER_TEMP = 27.0
PHASES_DEG = (0, 90, 180, 270)
WINDOWS_PER_PHASE = 2
SETTLE_WINDOWS = 2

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
    """Text of a shared bench file with the project root filled in and its own includes inlined

    ngspice lowercases the deck, the d_cosim image's path with it, so the image is named
    by its link in the run folder (link_image), as signoff names it in plain decks.
    """
    with open(os.path.join(ROOT, "benches", name)) as handle:
        text = handle.read()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/benches/"):
            lines.append(bench_file(words[1][len("$ROOT/benches/"):]))
        elif "sim_args" in line:
            if f'"$ROOT/{IMAGE}"' not in line:
                raise ValueError(f"benches/{name} names a d_cosim image other than $ROOT/{IMAGE}")
            lines.append(line.replace(f'"$ROOT/{IMAGE}"', f'"./{IMAGE_LINK}"'))
        else:
            lines.append(line.replace("$ROOT", ROOT))
    return "\n".join(lines) + "\n"


def link_image(folder, image=None):
    """Link the phase generator's image into a run folder under the name that the decks use"""
    target = os.path.abspath(image or os.path.join(ROOT, IMAGE))
    link = os.path.join(folder, IMAGE_LINK)
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(target, link)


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
* The phase generator's XSPICE devices lower trtol to 1 unless xtrtol sets it. 7, as
* in the other clocked benches, cut this bench's time by about 40 % with the faster
* opamp and moved the held Q/I by about 3e-4 (design notes, CPU time).
.options method=gear xtrtol=7
.end
"""


def check_images(deck, folder):
    """Fail unless every d_cosim image of the deck opens from the run folder as ngspice names it"""
    with open(os.path.join(folder, deck)) as handle:
        images = re.findall(r'sim_args\s*=\s*\[\s*"([^"]+)"', handle.read())
    for image in images:
        if image != image.lower():
            raise RuntimeError(f"the d_cosim image {image} of {deck} has capitals, which ngspice lowercases")
        if not os.path.isfile(os.path.join(folder, image)):
            target = os.path.realpath(os.path.join(folder, image))
            raise RuntimeError(f"the d_cosim image {image} of {deck} is missing ({target})")


def watch_ngspice(deck, folder, label):
    """Run ngspice on the deck in the run folder and copy its output to the log

    ngspice can wait with no end once d_cosim has failed to load its image, so the run is
    killed at the first line that reports it. Returns the exit code, the output and the log's path.
    """
    log_path = os.path.join(folder, f"{label}.log")
    lines = []
    failure = None
    with open(log_path, "w") as log, subprocess.Popen(
            ["ngspice", "-b", deck], cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, errors="replace") as process:
        for line in process.stdout:
            log.write(line)
            lines.append(line)
            failure = next((words for words in LOAD_FAILURES if words in line), None)
            if failure:
                process.kill()
                break
    if failure:
        raise RuntimeError(f"d_cosim could not load its image ('{line.strip()}'), ngspice stopped, see {log_path}")
    return process.returncode, "".join(lines), log_path


def run_ngspice(deck, folder, label):
    """One ngspice process; fail on an error in its log, else return the log"""
    check_images(deck, folder)
    returncode, text, log_path = watch_ngspice(deck, folder, label)
    if returncode != 0:
        raise RuntimeError(f"ngspice exited with {returncode}, see {log_path}")

    # a singular matrix that gmin stepping recovers is only a warning
    bad_words = ("Error", "error:", "aborted", "Timestep too small", "is not available",
                 "Unable to open", "mismatched XSPICE/co-simulator")
    for bad in bad_words:
        if bad in text:
            raise RuntimeError(f"ngspice reported '{bad}', see {log_path}")
    return text


def measure(folder, base_deck, vdd, temp, code, label):
    """One transient at the given supply, temperature and code; returns the window charges

    The phase generator in Icarus runs once a process, so each measurement is
    its own process. The header's fixed seed gives every process the same
    mismatch draw, as alterparam and reset would in one session.
    """
    alters = [f"alterparam vdd={vdd:.6g}"]
    alters += [f"alterparam trim_bit{bit}={(code >> bit) & 1}" for bit in range(4)]
    output = os.path.join(folder, f"{label}.dat")
    if os.path.exists(output):
        os.remove(output)
    control = "\n".join([".control"] + alters + [
        "reset",
        f"option temp={temp:.6g}",
        f"save {heldbench.SAVED}",
        f"tran 0.25n {stop_time():.6g}",
        f"linearize {heldbench.SAVED}",
        f"wrdata {label}.dat {heldbench.SAVED}",
        ".endc",
        ".end",
    ])
    deck = os.path.join(folder, f"{label}.sp")
    with open(deck, "w") as handle:
        handle.write(base_deck.replace(".end\n", control + "\n"))
    print(f"imagetrim: {label}: {vdd} V, {temp} C, code {code}", file=sys.stderr, flush=True)
    run_ngspice(deck, folder, label)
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
    base_deck = deck_text(header, netlist)
    link_image(folder)

    # choose the code as a tester would
    tester = measure(folder, base_deck, TESTER_VDD, TESTER_TEMP, FIXED_CODE, "tester")
    ratio, tester_rejection = report("tester, code 8", tester)
    code = pick_code(ratio)

    # hold it at the corner; at the tester's own conditions and code the run is the same
    at_tester = math.isclose(vdd, TESTER_VDD) and math.isclose(temp, TESTER_TEMP)
    if at_tester and code == FIXED_CODE:
        print("imagetrim: corner and code equal the tester's, its reading stands", file=sys.stderr)
        trimmed = tester_rejection
    else:
        _, trimmed = report(f"corner, code {code}", measure(folder, base_deck, vdd, temp, code, "trimmed"))

    records.print_figure("irr_db", trimmed)
    records.print_figure("irr_pretrim_db", tester_rejection)
    records.print_figure("code", float(code))


if __name__ == "__main__":
    main()
