"""Phase margins of the integrator and CMFB loop benches"""

import math
import os
import sys

import numpy as np

from putsinc import loopgain, records

SWING_V = 0.36
SETTLE_V = 0.02
OUTPUTS = ("oip", "oqp", "oin", "oqn")
INTEGRATOR_CASES = ("op0", "op1", "op2", "op3")
CMFB_CASES = ("vctl",)


def read_values(path):
    """Read 'name = number' lines into a dict; any other line is an error"""
    return records.read_levels(path)


def check_outputs(values):
    """Raise unless every integrator output sits within vcmo +/- SWING_V"""
    centre = values["vcmo"]
    for name in OUTPUTS:
        level = values[name]
        if not math.isfinite(level) or abs(level - centre) > SWING_V:
            raise ValueError(f"output {name} at {level:.4f} V is outside {centre:.3f} +/- {SWING_V} V")


def probe_loop(folder, case):
    """Loop gain of one probe from its voltage and current injection files"""
    freq_v, voltage = loopgain.read_ac(os.path.join(folder, f"loop_{case}_voltage.txt"),
                                       ["driver", "load"])
    freq_i, current = loopgain.read_ac(os.path.join(folder, f"loop_{case}_current.txt"),
                                       ["driver", "load"])
    if len(freq_v) != len(freq_i) or not np.allclose(freq_v, freq_i, rtol=1e-9):
        raise ValueError(f"{case}: the two injection runs have different frequencies")
    t_voltage = loopgain.voltage_ratio(voltage["driver"], voltage["load"])
    t_current = loopgain.current_ratio(current["driver"], current["load"])
    return freq_v, loopgain.middlebrook(t_voltage, t_current)


def worst_margin(folder, cases):
    """Phase margin and crossover of every case, and the worst case's name"""
    results = {}
    for case in cases:
        freq, loop = probe_loop(folder, case)
        margin, crossover = loopgain.phase_margin(freq, loop)
        low_gain = loopgain.gain_at(freq, loop, freq[0])
        results[case] = (margin, crossover, 20 * math.log10(low_gain))
    worst = min(results, key=lambda case: results[case][0])
    return results, worst


def settle_time(time, error, tolerance=SETTLE_V):
    """Time after which the error stays within the tolerance"""
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(error, dtype=float))
    if len(time) < 2 or time.shape != error.shape or not np.all(np.isfinite(error)):
        raise ValueError("settling needs matching finite time and error arrays")
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        raise ValueError(f"error still {error[-1]:.4f} V at the end of the run")
    return float(time[last + 1])


def read_columns(path, count):
    """Time and value columns of an ngspice wrdata file of real vectors"""
    data = records.read_table(path, 2 * count, minimum_rows=2)
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def report_integrator(folder):
    """Figures of the integrator loop bench"""
    values = read_values(os.path.join(folder, "op.txt"))
    for name in OUTPUTS:
        print(f"{name}_v = {values[name]:.4f}")
    check_outputs(values)
    results, worst = worst_margin(folder, INTEGRATOR_CASES)
    for case, (margin, crossover, low_gain_db) in results.items():
        print(f"pm_{case}_deg = {margin:.2f}")
        print(f"crossover_{case}_hz = {crossover:.4g}")
        print(f"gain_{case}_db = {low_gain_db:.2f}")
    print(f"crossover_hz = {results[worst][1]:.4g}")
    print(f"pm_deg = {results[worst][0]:.2f}")


def report_cmfb(folder):
    """Figures of the CMFB loop bench"""
    values = read_values(os.path.join(folder, "op.txt"))
    mean = sum(values[name] for name in OUTPUTS) / len(OUTPUTS)
    print(f"vctl_v = {values['vctl']:.4f}")
    print(f"cm_error_mv = {1e3 * (mean - values['vcmo']):.3f}")
    check_outputs(values)
    time, (mean_wave, reference) = read_columns(os.path.join(folder, "startup.txt"), 2)
    print(f"startup_ns = {1e9 * settle_time(time, mean_wave - reference):.1f}")
    results, worst = worst_margin(folder, CMFB_CASES)
    print(f"crossover_hz = {results[worst][1]:.4g}")
    print(f"pm_deg = {results[worst][0]:.2f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("integrator", "cmfb"):
        sys.exit("usage: loopbench integrator|cmfb")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"loopbench: reading {argv[0]} loop data in {folder}", file=sys.stderr)
    try:
        if argv[0] == "integrator":
            report_integrator(folder)
        else:
            report_cmfb(folder)
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"loopbench: {error}")


if __name__ == "__main__":
    main()
