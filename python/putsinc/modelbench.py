"""Model bench: block runs, the model in Icarus, and the transistors' passband gain"""

import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

from putsinc import heldbench, iirmap, loopbench, loopgain, lowif, noisebench, records, spectrum
from putsinc import imagetrim
from putsinc.imagetrim import bench_file
from putsinc.reference import Sampler, pole_centre_and_bandwidth
from putsinc.ringmodel import FIXED_CODE, I_MINUS, I_PLUS, Q_MINUS, Q_PLUS, TRIM_LSB, Ring, kept_share

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
MODEL_SOURCES = ("model/model_run.sv", "model/putsinc_model.sv", "rtl/phasegen.sv")

IM3_TONES = (50e6, 51e6)
IM3_WINDOW = (0.2e-6, 1.2e-6)
IM3_TONE_AMPLITUDE = 0.1
LOOP_CASES = ("op0", "op1", "op2", "op3")
# the idle Q integrators: in phase 0 the I summing nodes see the dump path, which
# lowers their loop gain below 100 kHz
GAIN_CASES = ("op1", "op3")
OPAMP_GAIN_HZ = 1e4
ROTATION_MAKE_NS = 0.3

# transistor run, in windows after start
START = 20e-9
WINDOW = 160e-9
EDGE = 50e-12
AMPLITUDE = 0.1
HELD_PHASES_DEG = (0, 120, 240)
WINDOWS_PER_PHASE = 2
TONE_FROM = 0
RUN_FROM = TONE_FROM + WINDOWS_PER_PHASE * len(HELD_PHASES_DEG)
FREE_FROM = RUN_FROM + 1
STOP_AT = FREE_FROM + iirmap.MIN_PAIRS

# model run
MODEL_SETTLE = 160
MODEL_WINDOWS = 1024
MODEL_STEP_NS = 0.5


def log(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(deck, folder, label):
    """Run one deck in its own ngspice process and return its output; fail on any error

    d_cosim starts Icarus once a process, so each deck with the phase generator runs alone.
    """
    started = children_cpu()
    text = imagetrim.run_ngspice(deck, folder, label)
    log(f"{label} done, {children_cpu() - started:.0f} s of CPU")
    return text


def block_deck(name, header, netlist, replacements=()):
    """A block bench's deck with the corner and cells included after its title line"""
    with open(os.path.join(ROOT, "benches", name)) as handle:
        title, _, body = handle.read().partition("\n")
    for old, new in replacements:
        if old not in body:
            raise ValueError(f"benches/{name} no longer holds {old!r}")
        body = body.replace(old, new)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# transconductor

def gm_from_tones(time_s, current, vin, tones=IM3_TONES, window=IM3_WINDOW):
    """Transconductance and third-order coefficient a3 of i = gm (v + a3 v^3)

    gm is the current over the input at the pins for each tone, averaged. For two equal
    tones the products at 2 f1 - f2 and 2 f2 - f1 are 3/4 gm a3 A^3, in phase with
    I1^2 conj(I2), so a3 keeps its sign.
    """
    low, high = tones
    products = (2 * low - high, 2 * high - low)
    currents = spectrum.tone_amplitudes(time_s, current, tones + products, *window)
    voltages = spectrum.tone_amplitudes(time_s, vin, tones, *window)
    if np.any(np.abs(voltages) == 0) or np.any(np.abs(currents[:2]) == 0):
        raise ValueError("a tone is missing from the transconductor record")
    gains = currents[:2] / voltages
    gm = float(np.mean(np.abs(gains)))
    amplitude = float(np.mean(np.abs(voltages)))
    ratios = [currents[2] / (currents[0] ** 2 * np.conj(currents[1]) / abs(currents[0] * currents[1])),
              currents[3] / (currents[1] ** 2 * np.conj(currents[0]) / abs(currents[0] * currents[1]))]
    # the products carry some phase of their own, so the magnitude is kept and only the sign taken
    coefficients = [math.copysign(4 / 3 * abs(ratio) / amplitude ** 2, ratio.real) for ratio in ratios]
    return gm, float(np.mean(coefficients))


def transconductor(folder, header, netlist):
    deck = block_deck("im3.sp", header, netlist,
                      [("wrdata im3.txt i(vsump) i(vsumn)", "wrdata im3.txt i(vsump) i(vsumn) v(ifp) v(ifn)")])
    run_ngspice(write(folder, "im3.sp", deck), folder, "im3")
    time_s, columns = spectrum.read_transient(os.path.join(folder, "im3.txt"), ["sump", "sumn", "ifp", "ifn"])
    return gm_from_tones(time_s, columns["sump"] - columns["sumn"], columns["ifp"] - columns["ifn"])


# opamp

def opamp(folder, header, netlist):
    """DC gain and settling time constant of an integrator with CR attached"""
    run_ngspice(write(folder, "integrator_loop.sp", block_deck("integrator_loop.sp", header, netlist)),
                folder, "integrator_loop")
    loopbench.check_outputs(loopbench.read_values(os.path.join(folder, "op.txt")))
    gains, crossovers = [], []
    for case in LOOP_CASES:
        freq, loop = loopbench.probe_loop(folder, case)
        _, crossover = loopgain.phase_margin(freq, loop)
        if case in GAIN_CASES:
            gains.append(loopgain.gain_at(freq, loop, OPAMP_GAIN_HZ))
        crossovers.append(crossover)
    return min(gains), 1e9 / (2 * math.pi * min(crossovers))


# noise

def noise(folder, header, netlist):
    """Transconductor and opamp input densities and the dump path, from .noise"""
    text = run_ngspice(write(folder, "noise.sp", noisebench.deck_text(header, netlist)), folder, "noise")
    figures = noisebench.parse(text)
    return figures["gm_density"], figures["opamp_density"], 1e-3 / abs(figures["dump_current"])


# capacitors

def netlist_file_of(netlist, cell="core"):
    """File among the configuration's netlist includes that defines the cell"""
    pattern = re.compile(rf"^\s*\.subckt\s+{cell}\s", re.IGNORECASE | re.MULTILINE)
    with open(netlist) as handle:
        text = handle.read()
    candidates = [netlist] + re.findall(r"^\s*\.include\s+\"?([^\s\"]+)", text, re.IGNORECASE | re.MULTILINE)
    for path in candidates:
        with open(path) as handle:
            if pattern.search(handle.read()):
                return path
    raise ValueError(f"no netlist in {netlist} defines {cell}")


def capacitor_units(path, cell="core"):
    """Unit count and geometry of CF and CR, from the cap_cmim instances of the cell

    A capacitor with both plates on one node is a dummy and is left out.
    """
    from putsinc.netlist import FEEDBACK_PAIRS, subckt_lines
    feedback, rotating, geometry = {}, {}, set()
    for line in subckt_lines(path, cell):
        words = line.split()
        if "cap_cmim" not in words:
            continue
        plus, minus = words[1], words[2]
        if plus == minus:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        geometry.add((records.spice_number(params["w"]), records.spice_number(params["l"])))
        group = feedback if (plus, minus) in FEEDBACK_PAIRS else rotating
        group[(plus, minus)] = group.get((plus, minus), 0) + 1
    if len(feedback) != 4 or len(rotating) != 4 or len(geometry) != 1:
        raise ValueError(f"expected 4 feedback and 4 rotating capacitors of one unit, found "
                         f"{len(feedback)}, {len(rotating)} and {len(geometry)} unit sizes")
    return float(np.mean(list(feedback.values()))), float(np.mean(list(rotating.values()))), geometry.pop()


def unit_farad(folder, header, netlist, width, length):
    """One unit's capacitance at the corner, from its current at 1 MHz"""
    deck = f"""* unit capacitor at the corner
.include {header}
.include {netlist}
Vdrive top 0 dc 0 ac 1
Xunit top 0 cap_cmim w={width:.6g} l={length:.6g}
.control
ac lin 1 1meg 1meg
let farad = -imag(i(vdrive)) / (2 * pi * 1e6)
echo "unit_farad = $&farad"
.endc
.end
"""
    text = run_ngspice(write(folder, "unit.sp", deck), folder, "unit")
    match = re.search(r"^\s*unit_farad\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise ValueError("the unit capacitor deck printed no unit_farad")
    value = records.spice_number(match.group(1))
    if not 0 < value < 1e-9:
        raise ValueError(f"unit capacitance {value} F is not plausible")
    return value


# transistor run: held window charges, then the free response

def tone_hz(sampler):
    centre, _ = pole_centre_and_bandwidth(sampler.pole, sampler.window_seconds)
    return sampler.centre_carrier_hz + centre


def weight_sources():
    """Tone weights: two held windows at each phase, then one more at 0 degrees while rotation starts"""
    phases = [phase for phase in HELD_PHASES_DEG for _ in range(WINDOWS_PER_PHASE)] + [0]
    cosine, sine = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, phase in enumerate(phases + [None]):
        edge = START + (TONE_FROM + index) * WINDOW
        value_cos = 0.0 if phase is None else math.cos(math.radians(phase))
        value_sin = 0.0 if phase is None else math.sin(math.radians(phase))
        cosine += [(edge - 10e-12, cosine[-1][1]), (edge + 10e-12, value_cos)]
        sine += [(edge - 10e-12, sine[-1][1]), (edge + 10e-12, value_sin)]

    def pwl(name, node, points):
        return f"{name} {node} 0 PWL({' '.join(f'{t:.6g} {v:.6g}' for t, v in points)})"

    return pwl("Vweight_cos", "weight_cos", cosine) + "\n" + pwl("Vweight_sin", "weight_sin", sine)


def transistor_deck(header, netlist, frequency_hz):
    run_at = START + RUN_FROM * WINDOW
    stop = START + STOP_AT * WINDOW + 3e-9
    bits = " ".join(f"trim_bit{bit}={(FIXED_CODE >> bit) & 1}" for bit in range(4))
    saved = heldbench.SAVED + " v(ifp) v(ifn)"
    return f"""* model bench: held window charges, then the free response
.include {header}
.include {netlist}
.param tone_hz={frequency_hz:.9g} amplitude={AMPLITUDE:g} start={START:g} window={WINDOW:g} edge={EDGE:g}
.param supply_from={{vdd}}
.param vcm_in={{2*vdd/3}}
.param q_stretch=0
.param {bits}

* tone as cos and sin parts, one input phase per window
{weight_sources()}
Bifp ifp_src 0 V = vcm_in + amplitude/2*(v(weight_cos)*cos(2*pi*tone_hz*time) - v(weight_sin)*sin(2*pi*tone_hz*time))
Bifn ifn_src 0 V = vcm_in - amplitude/2*(v(weight_cos)*cos(2*pi*tone_hz*time) - v(weight_sin)*sin(2*pi*tone_hz*time))
Rifp ifp_src ifp 50
Rifn ifn_src ifn 50

* rotation held in state 0, then enabled half a window before run_at, so that
* the phase generator advances it at that boundary and at every one after
Vrot_en rot_en 0 PWL(0 0 {run_at - WINDOW / 2:.6g} 0 {run_at - WINDOW / 2 + EDGE:.6g} {{vdd}})

{bench_file("settled.inc")}
{bench_file("drive.inc")}
* The phase generator's XSPICE devices lower trtol to 1 unless xtrtol sets it.
* 7, the value of the analog benches, cut the CPU of the clocked decks by 35 to 43 %
* and moved their figures at tt by less than the design notes allow (CPU time).
.options method=gear xtrtol=7
.control
save {saved}
tran 0.25n {stop:.6g}
linearize {saved}
wrdata transistor.dat {saved}
.endc
.end
"""


def boundaries(first, last):
    return START + WINDOW * np.arange(first, last + 1)


def held_charges(columns, frequency_hz):
    """Window charges G of I and Q, the charge c that follows no tone, and the lag at the boundary

    Only the second window at each phase is used, because the tone's phase step at a
    boundary leaves a transient in the first tap, which is an I tap.
    """
    starts = boundaries(TONE_FROM, RUN_FROM)[WINDOWS_PER_PHASE - 1:-1:WINDOWS_PER_PHASE]
    ends = starts + WINDOW
    steps = heldbench.across_states(columns, ends) - heldbench.across_states(columns, starts)
    phases = 2 * math.pi * frequency_hz * starts + np.radians(HELD_PHASES_DEG)
    charges, offset, _ = iirmap.fit_tone(steps, phases)
    lag, _, _ = iirmap.fit_tone(heldbench.lag_states(columns, ends), phases)
    return charges, offset, lag


def fit_map_with_offset(before, after, offset):
    """M of after = M before + c with c known, by least squares

    Ten windows of free response turn the state by only 50 degrees, where a free c trades
    with M, so c is taken from the held windows, where the same charge follows no tone.
    """
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    if before.shape != after.shape or before.ndim != 2 or before.shape[1] != 2:
        raise ValueError(f"states must be two (n, 2) arrays, got {before.shape} and {after.shape}")
    if before.shape[0] < iirmap.MIN_PAIRS:
        raise ValueError(f"need at least {iirmap.MIN_PAIRS} pairs of states, got {before.shape[0]}")
    if np.linalg.matrix_rank(before) < 2:
        raise ValueError("the free response does not excite both I and Q")
    solution, *_ = np.linalg.lstsq(before, after - np.asarray(offset, dtype=float), rcond=None)
    residual = after - np.asarray(offset) - before @ solution
    return iirmap.WindowMap(matrix=solution.T.copy(), offset=np.asarray(offset, dtype=float).copy(),
                            rms_residual=float(np.sqrt(np.mean(residual ** 2))))


def ideal_ratio(frequency_hz, sampler=None):
    """Q over j I of the ideal window charges, which is not exactly 1 away from fclk/4"""
    charges = Ring(sampler=sampler or Sampler()).window_charges(frequency_hz)
    gain_i = charges[I_PLUS] - charges[I_MINUS]
    gain_q = charges[Q_PLUS] - charges[Q_MINUS]
    return complex(gain_q / (1j * gain_i))


def imbalance_parameters(charges, frequency_hz):
    """q_gain_error and q_skew_ps from the I and Q window charges

    Q ideally leads I by 90 degrees. A Q window late by s multiplies its charge by exp(j w s).
    """
    gain_i, gain_q = complex(charges[0]), complex(charges[1])
    if gain_i == 0 or gain_q == 0:
        raise ValueError("a channel shows no window charge")
    ratio = gain_q / (1j * gain_i) / ideal_ratio(frequency_hz)
    return abs(ratio) - 1, math.degrees(math.atan2(ratio.imag, ratio.real)) / (360 * frequency_hz) * 1e12


def transistor_gain(columns, frequency_hz):
    """Passband gain in dB from the held charges and the free-response map, with the window charges"""
    heldbench.check_range(columns, boundaries(TONE_FROM, TONE_FROM)[0])
    charges, offset, lag = held_charges(columns, frequency_hz)
    times = boundaries(FREE_FROM, STOP_AT)
    window_map = fit_map_with_offset(heldbench.across_states(columns, times[:-1]),
                                     heldbench.across_states(columns, times[1:]), offset)
    segment = (columns["time"] >= START + (TONE_FROM + 1) * WINDOW) & (columns["time"] <= START + (TONE_FROM + 2) * WINDOW)
    amplitude = lowif.tone_amplitude(columns["time"][segment], columns["ifp"][segment] - columns["ifn"][segment],
                                     frequency_hz)
    step = math.remainder(2 * math.pi * frequency_hz * WINDOW, 2 * math.pi)
    response = iirmap.tone_response(window_map.matrix, charges, step, lag)
    return 20 * math.log10(abs(response.wanted) / amplitude), charges, window_map, amplitude


# model run

def write_params(path, params):
    with open(path, "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} {value:.9g}\n")


def run_model(folder, params_path, frequency_hz, amplitude, windows, label, extra=()):
    """Compile and run the model's testbench; returns boundary times, I and Q"""
    binary = os.path.join(folder, "model_run.vvp")
    if not os.path.exists(binary):
        command = ["iverilog", "-g2012", "-o", binary] + [os.path.join(ROOT, name) for name in MODEL_SOURCES]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"iverilog failed: {result.stderr.strip()}")
    record = os.path.join(folder, f"{label}.txt")
    if os.path.exists(record):
        os.remove(record)
    command = ["vvp", "-n", binary, f"+model_params={params_path}", f"+tone_hz={frequency_hz:.9g}",
               f"+amplitude={amplitude:.9g}", f"+windows={windows}", f"+record={record}",
               f"+step_ns={MODEL_STEP_NS:g}"] + list(extra)
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder, f"{label}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError(f"the model run {label} failed, see {label}.log")
    table = records.read_table(record, 3, minimum_rows=windows)
    return table[:, 0] * 1e-9, table[:, 1], table[:, 2]


def model_held_windows(folder, params_path, frequency_hz, amplitude, phases=HELD_PHASES_DEG, extra=()):
    """I and Q steps of the model's second held window at each input phase, as imbalance.py takes them"""
    windows = {}
    for phase in phases:
        _, in_phase, quadrature = run_model(folder, params_path, frequency_hz, amplitude, 3, f"held_{phase}",
                                            ["+held", f"+phase_deg={phase:g}"] + list(extra))
        windows[phase] = (float(in_phase[2] - in_phase[1]), float(quadrature[2] - quadrature[1]))
    return windows


def model_free_map(folder, params_path, frequency_hz, amplitude, extra=()):
    """One-window map of the model from its free response after two windows of tone"""
    tone_windows = 2
    count = tone_windows + 2 + iirmap.MIN_PAIRS
    _, in_phase, quadrature = run_model(folder, params_path, frequency_hz, amplitude, count, "free",
                                        [f"+tone_windows={tone_windows}"] + list(extra))
    states = np.column_stack([in_phase, quadrature])[tone_windows + 1:]
    return iirmap.fit_map(states[:-1], states[1:])


def model_figures(times, in_phase, quadrature, frequency_hz, amplitude, band_hz, settle=MODEL_SETTLE):
    """Passband gain in dB and SNDR in dB in band_hz (low, high) on Z = I - jQ

    The tone and its mirror are fitted at the boundaries and the tone alone is removed. What
    is left in the band, noise and distortion, is read from a Hann-windowed periodogram.
    """
    if times.size < settle + 64:
        raise ValueError(f"the model record holds {times.size} boundaries, too few after {settle} to settle")
    times, samples = times[settle:], (in_phase - 1j * quadrature)[settle:]
    period = np.diff(times)
    if np.max(np.abs(period - period[0])) > 1e-12:
        raise ValueError("the model's boundaries are not evenly spaced")
    offset = frequency_hz - round(frequency_hz * period[0]) / period[0]
    index = np.arange(samples.size)
    step = 2 * math.pi * offset * period[0]
    wanted, _, _, _ = lowif.tone_components(samples, step, [])
    gain_db = 20 * math.log10(abs(wanted) / amplitude)

    residual = samples - wanted * np.exp(1j * step * index)
    taper = np.hanning(samples.size)
    spectrum_values = np.abs(np.fft.fft(residual * taper)) ** 2 / (samples.size * np.sum(taper ** 2))
    frequency = np.fft.fftfreq(samples.size, period[0])
    inside = (frequency >= band_hz[0]) & (frequency <= band_hz[1])
    if inside.sum() < 8:
        raise ValueError("fewer than 8 bins fall in the band")
    noise = float(np.sum(spectrum_values[inside]))
    if noise <= 0:
        raise ValueError("the band holds no noise, so the record has no noise sources")
    return gain_db, 10 * math.log10(abs(wanted) ** 2 / noise)


def main():
    folder = records.run_folder()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    imagetrim.link_image(folder)

    # block runs
    log("transconductor two-tone run")
    gm, a3 = transconductor(folder, header, netlist)
    log(f"gm {gm * 1e6:.2f} uS, a3 {a3:+.4g} 1/V^2")
    log("integrator loop")
    opamp_gain, opamp_tau_ns = opamp(folder, header, netlist)
    log(f"opamp gain {opamp_gain:.4g}, settling {opamp_tau_ns:.3f} ns")
    log(".noise of the transconductor and the opamp")
    gm_noise, opamp_noise, dump_ohm = noise(folder, header, netlist)
    log("unit capacitor")
    cf_units, cr_units, (width, length) = capacitor_units(netlist_file_of(netlist))
    unit = unit_farad(folder, header, netlist, width, length)
    sampler = Sampler(fixed_farad=cf_units * unit, rotating_farad=cr_units * unit)
    frequency = tone_hz(sampler)
    centre, bandwidth = pole_centre_and_bandwidth(sampler.pole, sampler.window_seconds)
    log(f"CF {sampler.fixed_farad * 1e12:.3f} pF, CR {sampler.rotating_farad * 1e12:.3f} pF, "
        f"centre {centre / 1e3:.2f} kHz, bandwidth {bandwidth / 1e3:.2f} kHz")

    # whole sampler, held then running
    log(f"transistor run at {frequency / 1e6:.6f} MHz")
    run_ngspice(write(folder, "transistor.sp", transistor_deck(header, netlist, frequency)), folder, "transistor")
    columns = records.read_columns(os.path.join(folder, "transistor.dat"), samplerbench_outputs())
    transistor_db, charges, window_map, amplitude = transistor_gain(columns, frequency)
    q_gain_error, q_skew_ps = imbalance_parameters(charges, frequency)
    log(f"transistors: gain {transistor_db:.3f} dB at {amplitude * 1e3:.2f} mV, "
        f"Q/I {1 + q_gain_error:.5f}, Q skew {q_skew_ps:+.2f} ps, |pole| {abs(window_map.pole):.5f}")

    # model
    params = {
        "gm_siemens": gm, "gm_a3": a3, "gm_noise": gm_noise, "steer_share": kept_share(FIXED_CODE),
        "cf_farad": sampler.fixed_farad, "cr_farad": sampler.rotating_farad,
        "opamp_gain": opamp_gain, "opamp_tau_ns": opamp_tau_ns, "opamp_noise": opamp_noise,
        "dump_ohm": dump_ohm, "temperature_c": temperature, "rotation_make_ns": ROTATION_MAKE_NS,
        "q_gain_error": q_gain_error, "q_skew_ps": q_skew_ps,
        "trim_step": TRIM_LSB / kept_share(FIXED_CODE), "seed": 1,
    }
    params_path = os.path.join(folder, "model_params.txt")
    write_params(params_path, params)
    log(f"model run, {MODEL_SETTLE + MODEL_WINDOWS} windows")
    times, in_phase, quadrature = run_model(folder, params_path, frequency, amplitude,
                                            MODEL_SETTLE + MODEL_WINDOWS, "model")
    band = (centre - bandwidth / 2, centre + bandwidth / 2)
    model_db, sndr = model_figures(times, in_phase, quadrature, frequency, amplitude, band)

    log(f"model gain {model_db:.3f} dB, SNDR {sndr:.2f} dB in {band[0] / 1e3:.1f} to {band[1] / 1e3:.1f} kHz, "
        f"{children_cpu():.0f} s of CPU in all")
    records.print_figure("gain_error_db", abs(model_db - transistor_db))
    records.print_figure("sndr_db", sndr)
    records.print_figure("model_gain_db", model_db)
    records.print_figure("transistor_gain_db", transistor_db)
    records.print_figure("q_gain_error_pct", 100 * q_gain_error)
    records.print_figure("q_skew_ps", q_skew_ps)
    records.print_figure("gm_us", gm * 1e6)
    records.print_figure("centre_khz", centre / 1e3)
    records.print_figure("bandwidth_khz", bandwidth / 1e3)


def samplerbench_outputs():
    return heldbench.OUTPUTS + ("ifp", "ifn")


if __name__ == "__main__":
    main()
