"""Threshold crossings and steering gate timing"""

import os
import sys

from putsinc import records


class MeasureError(Exception):
    """A record that cannot give the figure"""


def read_levels(path, names):
    """Read 'name = number' lines and return the requested values"""
    try:
        values = records.read_levels(path, names)
    except (OSError, ValueError, KeyError) as error:
        raise MeasureError(str(error)) from None
    return {name: values[name] for name in names}


def read_wrdata(path, count):
    """Read an ngspice wrdata file of count vectors on one scale"""
    try:
        data = records.read_table(path, 2 * count, minimum_rows=2)
    except (OSError, ValueError) as error:
        raise MeasureError(str(error)) from None
    return list(data[:, 0]), [list(data[:, 2 * index + 1]) for index in range(count)]


def crossings(time, values, level, direction):
    """Interpolated times where values cross level, rising (+1) or falling (-1)"""
    if direction not in (1, -1):
        raise ValueError("direction must be +1 or -1")
    found = []
    for index in range(1, len(time)):
        before = values[index - 1] - level
        after = values[index] - level
        if direction > 0 and before < 0 <= after or direction < 0 and before > 0 >= after:
            fraction = before / (before - after)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def last_pulse(time, values, level):
    """Rising and falling crossing of the last complete high pulse"""
    rises = crossings(time, values, level, 1)
    falls = crossings(time, values, level, -1)
    for rise in reversed(rises):
        later = [fall for fall in falls if fall > rise]
        if later:
            return rise, later[0]
    raise MeasureError(f"no complete pulse through {level:.3f} V")


def edge_time(time, values, low, high, start, direction):
    """Time from low to high crossing (or high to low) of the first edge after start"""
    first_level, second_level = (low, high) if direction > 0 else (high, low)
    first = [t for t in crossings(time, values, first_level, direction) if t >= start]
    if not first:
        raise MeasureError("edge not found")
    second = [t for t in crossings(time, values, second_level, direction) if t >= first[0]]
    if not second:
        raise MeasureError("edge does not finish")
    return second[0] - first[0]


def gate_timing(time, gates, phases, vdd, level):
    """Overlap, edges and I-to-Q skew of four steering gate lines

    gates and phases hold the gate lines and the bench phases 0 to 3. The
    switches conduct above level. Phases 0 and 2 steer into I, 1 and 3 into Q.
    """
    if len(gates) != 4 or len(phases) != 4:
        raise ValueError("four gate lines and four phases are needed")
    if not 0 < level < vdd:
        raise MeasureError(f"switch level {level} V outside the supply {vdd} V")

    # conduction windows of the switches and of the bench phases
    windows = [last_pulse(time, gate, level) for gate in gates]
    references = [last_pulse(time, phase, vdd / 2) for phase in phases]

    # overlap at each hand-over, the next switch's rise nearest the fall
    overlaps = []
    for index in range(4):
        fall = windows[index][1]
        rises = crossings(time, gates[(index + 1) % 4], level, 1)
        if not rises:
            raise MeasureError(f"gate {(index + 1) % 4} never rises")
        rise = min(rises, key=lambda value: abs(value - fall))
        overlap = fall - rise
        if abs(overlap) > 1e-9:
            raise MeasureError(f"hand-over {index} is {overlap * 1e12:.0f} ps off")
        overlaps.append(overlap)

    # 10-90 % edges of the measured pulses
    edges = []
    for gate, (rise, fall) in zip(gates, windows):
        margin = 0.5e-9
        edges.append(edge_time(time, gate, 0.1 * vdd, 0.9 * vdd, rise - margin, 1))
        edges.append(edge_time(time, gate, 0.1 * vdd, 0.9 * vdd, fall - margin, -1))

    # window centres against the bench phase centres
    offsets = [(start + stop) / 2 - (ref_start + ref_stop) / 2
               for (start, stop), (ref_start, ref_stop) in zip(windows, references)]
    skew = (offsets[1] + offsets[3]) / 2 - (offsets[0] + offsets[2]) / 2

    return {
        "overlaps": overlaps,
        "edges": edges,
        "offsets": offsets,
        "skew": skew,
    }


def phdrv_figures(folder):
    """Figures of the phdrv testbench from its run folder"""
    levels = read_levels(os.path.join(folder, "phdrv_levels.txt"),
                         ["vdd", "vgnd", "vth_i", "vth_q", "power_mw"])
    time, columns = read_wrdata(os.path.join(folder, "phdrv_wave.txt"), 8)
    # mismatch moves each threshold a little, a larger gap is a wrong device
    if abs(levels["vth_i"] - levels["vth_q"]) > 0.05:
        raise MeasureError("I and Q switches report thresholds 50 mV apart")
    level = levels["vgnd"] + (levels["vth_i"] + levels["vth_q"]) / 2
    timing = gate_timing(time, columns[:4], columns[4:], levels["vdd"], level)
    return {
        "switch_level_v": level,
        "overlap_min_ps": min(timing["overlaps"]) * 1e12,
        "overlap_max_ps": max(timing["overlaps"]) * 1e12,
        "edge_ps": max(timing["edges"]) * 1e12,
        "skew_ps": timing["skew"] * 1e12,
        "power_mw": levels["power_mw"],
    }


def print_figures(figures):
    """Print figures as 'name = number'"""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(name, function, argv=None):
    """Print a testbench's figures, or exit non-zero"""
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit(f"{name}: no run folder (SIGNOFF_DIR unset)")
    print(f"{name}: reading {folder}", file=sys.stderr)
    try:
        figures = function(folder)
    except MeasureError as error:
        sys.exit(f"{name}: {error}")
    print_figures(figures)


def main(argv=None):
    run("phdrv", phdrv_figures, argv)


if __name__ == "__main__":
    main()
