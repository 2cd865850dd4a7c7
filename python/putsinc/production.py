"""Production trim of the Q gain"""

import math
import os
import subprocess
import tempfile
from dataclasses import dataclass

import numpy as np

from putsinc import imbalance, iirmap, netlist
from putsinc.ringmodel import FIXED_CODE, TRIM_CODES

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
PHASES_DEG = (0, 90)
SIGNS = (1, -1)
STEP_CODES = (0, TRIM_CODES - 1)
SETTLED_WINDOWS = 16
MIN_WINDOWS = 64 + SETTLED_WINDOWS
MIN_STEP = 1e-4
GAIN_RATIO_RANGE = (0.5, 2.0)
MAX_PHASE_ERROR_DEG = 30.0
TONE_HZ = 50e6
AMPLITUDE = 0.1


def pole_from_capacitors(fixed_farad, rotating_farad):
    """IIR pole p = (CF + j CR)/(CF + CR) of one rotation step on Z = I - jQ"""
    if not (fixed_farad > 0 and rotating_farad > 0):
        raise ValueError(f"capacitors {fixed_farad} F and {rotating_farad} F give no pole")
    return complex(fixed_farad, rotating_farad) / (fixed_farad + rotating_farad)


def pole_from_netlist(path):
    """Pole from the mean feedback and rotating capacitance of a core netlist"""
    feedback, rotating = netlist.core_capacitors(path)
    return pole_from_capacitors(float(np.mean(list(feedback.values()))), float(np.mean(list(rotating.values()))))


def record_windows(reader):
    """Boundary samples a record of this reader must hold, MIN_WINDOWS unless the reader sets record_windows"""
    needed = getattr(reader, "record_windows", MIN_WINDOWS)
    if not (isinstance(needed, int) and needed >= 2):
        raise ValueError(f"a reader that needs {needed!r} windows a record gives no pair of samples")
    return needed


def record_states(in_phase, quadrature, needed=MIN_WINDOWS):
    """I and Q of a record as an (n, 2) array, after checking that it is whole"""
    in_phase = np.asarray(in_phase, dtype=float)
    quadrature = np.asarray(quadrature, dtype=float)
    if in_phase.ndim != 1 or in_phase.shape != quadrature.shape:
        raise ValueError(f"I and Q records differ in shape: {in_phase.shape} and {quadrature.shape}")
    if in_phase.size < needed:
        raise ValueError(f"record of {in_phase.size} windows, at least {needed} needed")
    if not (np.all(np.isfinite(in_phase)) and np.all(np.isfinite(quadrature))):
        raise ValueError("a sample in the record is not finite")
    return np.column_stack([in_phase, quadrature])


def window_charge(states, pole, pairs=SETTLED_WINDOWS):
    """Charge of one window, in volts across the feedback: the mean of x[n+1] - M x[n] over the last pairs

    Each window adds the same charge q while the tone sits at fclk/4, so every pair gives
    q whatever state the record started from. On a settled record, where x = M x + q, this
    is (I - M) x.
    """
    states = np.asarray(states, dtype=float)
    if states.ndim != 2 or states.shape[1] != 2:
        raise ValueError(f"states must be an (n, 2) array, got {states.shape}")
    if pairs < 1 or states.shape[0] < pairs + 1:
        raise ValueError(f"{states.shape[0]} samples hold no {pairs} pairs")
    used = states[-(pairs + 1):]
    steps = used[1:] - used[:-1] @ iirmap.matrix_from_parts(pole).T
    return steps.mean(axis=0)


@dataclass
class Measurement:
    code: int
    gain_ratio: float
    phase_error_deg: float
    irr_db: float
    windows: dict


def measure(reader, code, pole):
    """Window charges at both input phases and both signs, and the imbalance they give"""
    needed = record_windows(reader)
    pairs = min(SETTLED_WINDOWS, needed - 1)
    windows = {}
    for phase in PHASES_DEG:
        for sign in SIGNS:
            print(f"production: code {code}, input phase {phase} degrees, sign {sign:+d}", flush=True)
            record = reader(code, phase, sign)
            if record is None or len(record) != 2:
                raise ValueError(f"reader gave no I and Q record at code {code}, phase {phase}, sign {sign}")
            charge = window_charge(record_states(*record, needed), pole, pairs)
            windows[phase if sign > 0 else phase + 180] = (float(charge[0]), float(charge[1]))
    gain_ratio, phase_error = imbalance.imbalance(windows)

    # refuse a reading that no trim code can mean, such as a dead or swapped channel
    if not (GAIN_RATIO_RANGE[0] < gain_ratio < GAIN_RATIO_RANGE[1]) or abs(math.degrees(phase_error)) > MAX_PHASE_ERROR_DEG:
        raise ValueError(f"Q/I of {gain_ratio:.4g} at {math.degrees(phase_error):+.1f} degrees at code {code} "
                         "is no imbalance that a trim can meet")
    irr = imbalance.image_rejection_db(gain_ratio, phase_error)
    print(f"production: code {code}: Q/I {gain_ratio:.5f}, phase error {math.degrees(phase_error):+.3f} degrees, "
          f"image rejection {irr:.2f} dB", flush=True)
    return Measurement(code, gain_ratio, math.degrees(phase_error), irr, windows)


def code_for_gain(gain_ratio, step_per_code, measured_code=FIXED_CODE):
    """Code that brings Q's gain to I's, for a gain that moves by step_per_code a code"""
    if not (math.isfinite(gain_ratio) and gain_ratio > 0):
        raise ValueError(f"gain ratio {gain_ratio} cannot be trimmed")
    if not (math.isfinite(step_per_code) and abs(step_per_code) >= MIN_STEP):
        raise ValueError(f"trim step of {step_per_code} a code is too small to trim with")
    ideal = measured_code + (1.0 - gain_ratio) / step_per_code
    return int(min(max(math.floor(ideal + 0.5), 0), TRIM_CODES - 1))


@dataclass
class TrimResult:
    code: int
    step_per_code: float
    pretrim: Measurement
    trimmed: Measurement


def trim(reader, pole):
    """Measure at code 8, measure the step per code at both ends, pick the code and measure again"""
    pretrim = measure(reader, FIXED_CODE, pole)

    # measure the step per code between the ends of the range
    low, high = (measure(reader, code, pole) for code in STEP_CODES)
    step = (high.gain_ratio - low.gain_ratio) / (high.code - low.code)
    print(f"production: measured step {100 * step:+.4f} % a code", flush=True)

    code = code_for_gain(pretrim.gain_ratio, step)
    print(f"production: code {code} chosen", flush=True)
    trimmed = measure(reader, code, pole)
    print(f"production: image rejection {pretrim.irr_db:.2f} dB at code {FIXED_CODE}, "
          f"{trimmed.irr_db:.2f} dB at code {code}", flush=True)
    return TrimResult(code, step, pretrim, trimmed)


# Icarus reader of the real-number model
def read_params(path):
    """Name and value of every line of a model parameter file; # starts a comment line"""
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 2:
                raise ValueError(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
            params[words[0]] = float(words[1])
    return params


def read_record(path):
    """I and Q columns of a boundary record written by the reader bench"""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if len(words) != 3:
                raise ValueError(f"{path}:{number}: expected 'time I Q', got {line.strip()!r}")
            rows.append([float(word) for word in words[1:]])
    if not rows:
        raise ValueError(f"{path} holds no sample")
    record = np.array(rows)
    return record[:, 0], record[:, 1]


class ModelReader:
    """Runs the real-number model with the phase generator in Icarus, one tone a call"""

    record_windows = MIN_WINDOWS

    def __init__(self, params_path, folder, overrides=None, windows=MIN_WINDOWS):
        self.params_path = os.path.abspath(params_path)
        self.params = read_params(self.params_path)
        self.overrides = dict(overrides or {})
        self.windows = windows
        self.folder = os.path.abspath(folder)
        os.makedirs(self.folder, exist_ok=True)
        sources = [os.path.join(ROOT, "tb", "trim_reader_tb.sv"), os.path.join(ROOT, "rtl", "phasegen.sv"),
                   os.path.join(ROOT, "model", "putsinc_model.sv")]
        for source in sources:
            if not os.path.isfile(source):
                raise FileNotFoundError(f"{source} is missing")
        self.image = os.path.join(self.folder, "trim_reader_tb.vvp")
        result = subprocess.run(["iverilog", "-g2012", "-o", self.image, *sources], capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"iverilog stopped with exit code {result.returncode}:\n{result.stdout}{result.stderr}")

    def pole(self):
        params = {**self.params, **self.overrides}
        return pole_from_capacitors(params["cf_farad"], params["cr_farad"])

    def __call__(self, code, phase_deg, sign):
        handle, record = tempfile.mkstemp(suffix=".dat", dir=self.folder)
        os.close(handle)
        plusargs = [f"+model_params={self.params_path}", f"+trim={code}", f"+phase_deg={phase_deg}",
                    f"+amplitude={sign * AMPLITUDE}", f"+tone_hz={TONE_HZ}", f"+windows={self.windows}",
                    f"+record={record}"]
        plusargs += [f"+{name}={value}" for name, value in self.overrides.items()]
        result = subprocess.run(["vvp", "-n", self.image, *plusargs], cwd=self.folder, capture_output=True, text=True)
        try:
            if result.returncode != 0 or "FATAL" in result.stdout.upper():
                raise RuntimeError(f"vvp stopped with exit code {result.returncode}:\n{result.stdout}{result.stderr}")
            return read_record(record)
        finally:
            os.remove(record)
