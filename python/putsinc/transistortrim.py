"""Production trim reader on the transistors"""

import concurrent.futures
import math
import os
import sys
import threading
import time

import numpy as np

from putsinc import heldbench, imagetrim, modelbench, production, records
from putsinc.imagetrim import bench_file
from putsinc.ringmodel import TRIM_CODES

# Each segment spans one cycle of the four rotation states, so that every segment reads
# its pairs in the same states and a state's own error is common to all four.
SEGMENTS = ((0, 1), (0, -1), (90, 1), (90, -1))
WINDOWS_PER_SEGMENT = 4
SETTLE_WINDOWS = 1
PROCESSES = 3

PARAMS = {
    "tone_hz": production.TONE_HZ,
    "amplitude": production.AMPLITUDE,
    "start": 20e-9,
    "window": 160e-9,
    "edge": 50e-12,
}


def log(text):
    print(f"transistortrim: {text}", file=sys.stderr, flush=True)


def input_phase(phase_deg, sign):
    return phase_deg if sign > 0 else phase_deg + 180


def boundary_count(segments=SEGMENTS):
    """Window boundaries from start to the end of the last segment"""
    return SETTLE_WINDOWS + len(segments) * WINDOWS_PER_SEGMENT + 1


def boundary_times(segments=SEGMENTS):
    return PARAMS["start"] + PARAMS["window"] * np.arange(boundary_count(segments))


def stop_time(segments=SEGMENTS):
    return boundary_times(segments)[-1] + 3e-9


def weight_sources(segments=SEGMENTS):
    """PWL weights of the tone's cos and sin parts, switched at the boundaries that open each segment"""
    points_cos = [(0.0, 0.0)]
    points_sin = [(0.0, 0.0)]
    for index, (phase, sign) in enumerate(segments):
        edge = PARAMS["start"] + (SETTLE_WINDOWS + index * WINDOWS_PER_SEGMENT) * PARAMS["window"]
        angle = math.radians(input_phase(phase, sign))

        # round the weights so that a zero is written as 0
        weight_cos, weight_sin = round(math.cos(angle), 9) + 0.0, round(math.sin(angle), 9) + 0.0
        points_cos += [(edge - 10e-12, points_cos[-1][1]), (edge + 10e-12, weight_cos)]
        points_sin += [(edge - 10e-12, points_sin[-1][1]), (edge + 10e-12, weight_sin)]

    def pwl(name, node, points):
        text = " ".join(f"{moment:.9g} {value:.6g}" for moment, value in points)
        return f"{name} {node} 0 PWL({text})"

    return "\n".join([pwl("Vweight_cos", "weight_cos", points_cos), pwl("Vweight_sin", "weight_sin", points_sin)])


def deck_text(header, netlist, code, stretch, record, segments=SEGMENTS):
    """One transient at one trim code: rotation running, the tone at each segment's input phase"""
    if not (isinstance(code, int) and 0 <= code < TRIM_CODES):
        raise ValueError(f"trim code {code!r} outside 0 to {TRIM_CODES - 1}")
    params = "\n".join(f".param {name}={value:.6g}" for name, value in PARAMS.items())
    bits = " ".join(f"trim_bit{bit}={(code >> bit) & 1}" for bit in range(4))
    return f"""* production trim bench, code {code}
.include {header}
.include {netlist}
{params}
.param supply_from={{vdd}}
.param vcm_in={{2*vdd/3}}
.param q_stretch={stretch:.6g}
.param {bits}

* tone as cos and sin parts, one input phase a segment
{weight_sources(segments)}
Bifp ifp_src 0 V = vcm_in + amplitude/2*(v(weight_cos)*cos(2*pi*tone_hz*time) - v(weight_sin)*sin(2*pi*tone_hz*time))
Bifn ifn_src 0 V = vcm_in - amplitude/2*(v(weight_cos)*cos(2*pi*tone_hz*time) - v(weight_sin)*sin(2*pi*tone_hz*time))
Rifp ifp_src ifp 50
Rifn ifn_src ifn 50

* rotation running from the start
Vrot_en rot_en 0 {{vdd}}

{bench_file("settled.inc")}
{bench_file("drive.inc")}
* The phase generator's XSPICE devices lower trtol to 1 unless xtrtol sets it. 7, as in
* imagetrim, cuts the time of a run and moved the held Q/I there by about 3e-4 (design
* notes, CPU time), against a trim step of 7e-3 a code.
.options method=gear xtrtol=7
.control
save {heldbench.SAVED}
tran 0.25n {stop_time(segments):.9g}
linearize {heldbench.SAVED}
wrdata {record} {heldbench.SAVED}
.endc
.end
"""


def segment_records(states, segments=SEGMENTS):
    """I and Q boundary samples of each segment, without the first window after its switch

    The tone's phase step at a boundary leaves a transient in the first tap of the window
    that follows, so that window's closing sample opens the record and no pair spans it.
    """
    states = np.asarray(states, dtype=float)
    if states.shape != (boundary_count(segments), 2):
        raise ValueError(f"expected {boundary_count(segments)} boundary states, got {states.shape}")
    result = {}
    for index, key in enumerate(segments):
        first = SETTLE_WINDOWS + index * WINDOWS_PER_SEGMENT + 1
        kept = states[first:first + WINDOWS_PER_SEGMENT]
        result[key] = (kept[:, 0].copy(), kept[:, 1].copy())
    return result


class TransistorReader:
    """Trim reader on the transistors, one ngspice process a code holding every segment

    d_cosim starts the phase generator in Icarus once a process, so each code is one
    transient and the four readings of a code share it. Codes run in parallel, at most
    PROCESSES at once.
    """

    record_windows = WINDOWS_PER_SEGMENT

    def __init__(self, header, netlist, folder, stretch=None, segments=SEGMENTS, processes=PROCESSES):
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise FileNotFoundError(f"{path} is missing")
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.folder = os.path.abspath(folder)
        self.stretch = imagetrim.q_stretch() if stretch is None else float(stretch)
        self.segments = tuple(segments)
        os.makedirs(self.folder, exist_ok=True)
        imagetrim.link_image(self.folder)
        self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=processes)
        self.runs = {}
        self.lock = threading.Lock()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)

    def pole(self):
        """Pole of one rotation step from the capacitors of the netlist that defines core"""
        return production.pole_from_netlist(modelbench.netlist_file_of(self.netlist))

    def start(self, codes):
        """Start the runs of these codes without waiting for them"""
        for code in codes:
            self.future(code)

    def future(self, code):
        with self.lock:
            if code not in self.runs:
                self.runs[code] = self.pool.submit(self.run, code)
            return self.runs[code]

    def run(self, code):
        """Segment records of one code from its own ngspice process"""
        label = f"code{code:02d}"
        record = f"{label}.dat"
        deck = os.path.join(self.folder, f"{label}.sp")
        output = os.path.join(self.folder, record)
        if os.path.exists(output):
            os.remove(output)
        with open(deck, "w") as handle:
            handle.write(deck_text(self.header, self.netlist, code, self.stretch, record, self.segments))
        log(f"code {code}: ngspice started, Q stretch {self.stretch * 1e12:+.0f} ps")
        began = time.monotonic()
        imagetrim.run_ngspice(deck, self.folder, label)
        log(f"code {code}: ngspice done after {(time.monotonic() - began) / 60:.1f} minutes")
        return self.read(output)

    def read(self, path):
        columns = records.read_columns(path, heldbench.OUTPUTS)
        heldbench.check_range(columns, PARAMS["start"])
        # read the outputs, as a tester must, so that the opamps' lag at the boundary counts
        states = heldbench.output_states(columns, boundary_times(self.segments))
        return segment_records(states, self.segments)

    def __call__(self, code, phase_deg, sign):
        segments = self.future(code).result()
        if (phase_deg, sign) not in segments:
            raise ValueError(f"the record of code {code} holds no segment at {phase_deg} degrees, sign {sign:+d}")
        return segments[(phase_deg, sign)]
