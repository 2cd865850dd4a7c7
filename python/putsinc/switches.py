"""Figures of the rotation switch and trim slice testbenches"""

import math
import os

from putsinc.edges import MeasureError, crossings, read_levels, read_wrdata

CODES = range(16)
SWING_V = 0.36
LOWEST_V = 0.18
HIGHEST_V = 0.90


def read_sweep(path):
    """Read 'level tau' pairs of the rotation sweep"""
    if not os.path.exists(path):
        raise MeasureError(f"missing file {path}")
    points = []
    with open(path) as handle:
        for line in handle:
            if not line.strip() or line.startswith("*"):
                continue
            fields = line.split()
            if len(fields) != 2:
                raise MeasureError(f"unparsed line in {path}: {line!r}")
            try:
                level, tau = float(fields[0]), float(fields[1])
            except ValueError:
                raise MeasureError(f"unparsed line in {path}: {line!r}") from None
            if not (math.isfinite(level) and math.isfinite(tau)):
                raise MeasureError(f"non-finite value in {path}: {line!r}")
            points.append((level, tau))
    if not points:
        raise MeasureError(f"no data in {path}")
    return points


def path_time_constant(points, vdd, vgnd):
    """Worst path time constant over the output range and at vgnd

    The range is 0.18 to 0.90 V widened to vdd/2 +/- 0.36 V at higher
    supplies. Returns the worst time constant and its level.
    """
    low = min(LOWEST_V, vdd / 2 - SWING_V)
    high = max(HIGHEST_V, vdd / 2 + SWING_V)
    tolerance = 1e-6
    used = [(level, tau) for level, tau in points
            if low - tolerance <= level <= high + tolerance or abs(level - vgnd) < tolerance]
    levels = [level for level, _ in used]
    if not any(abs(level - vgnd) < tolerance for level in levels):
        raise MeasureError(f"no point at vgnd = {vgnd} V")
    if min(levels) > low + 0.02 or max(levels) < high - 0.02:
        raise MeasureError(f"sweep does not cover {low:.2f} to {high:.2f} V")
    if max(b - a for a, b in zip(sorted(levels), sorted(levels)[1:])) > 0.05:
        raise MeasureError("sweep has a gap wider than 50 mV")
    for level, tau in used:
        if tau <= 0:
            raise MeasureError(f"time constant {tau} s at {level} V is not positive")
    worst = max(used, key=lambda point: point[1])
    return worst[1], worst[0]


def break_before_make(time, rot_old, rot_new, rotb_old, rotb_new, vdd):
    """Time from the old position's release to the new one's make, at half supply"""
    half = vdd / 2
    pairs = [
        (crossings(time, rot_old, half, -1), crossings(time, rot_new, half, 1)),
        (crossings(time, rotb_old, half, 1), crossings(time, rotb_new, half, -1)),
    ]
    gaps = []
    for released, made in pairs:
        if len(released) != 1 or len(made) != 1:
            raise MeasureError("expected exactly one rotation step in the record")
        gaps.append(made[0] - released[0])
    return min(gaps)


def rotswitch_figures(folder):
    """Figures of the rotswitch testbench from its run folder"""
    levels = read_levels(os.path.join(folder, "rotswitch_levels.txt"), ["vdd", "vgnd", "cr_f"])
    if not 1e-12 < levels["cr_f"] < 1e-11:
        raise MeasureError(f"rotating capacitor of {levels['cr_f']} F is implausible")
    points = read_sweep(os.path.join(folder, "rotswitch_sweep.txt"))
    tau, worst_level = path_time_constant(points, levels["vdd"], levels["vgnd"])
    time, waves = read_wrdata(os.path.join(folder, "rotswitch_wave.txt"), 4)
    bbm = break_before_make(time, waves[0], waves[1], waves[2], waves[3], levels["vdd"])
    return {
        "cr_pf": levels["cr_f"] * 1e12,
        "ron_max_ohm": tau / levels["cr_f"],
        "ron_worst_level_v": worst_level,
        "ron_cr_ns": tau * 1e9,
        "bbm_ps": bbm * 1e12,
    }


def trim_figures(shares_q, share_i):
    """Q gain against I in percent for every code, with the step sizes"""
    if len(shares_q) != 16:
        raise MeasureError("16 codes are needed")
    for share in list(shares_q) + [share_i]:
        if not 0 < share <= 1.0001:
            raise MeasureError(f"share {share} outside 0 to 1")
    gains = [(share / share_i - 1) * 100 for share in shares_q]
    steps = [b - a for a, b in zip(gains, gains[1:])]
    return {
        "q_gain_code0_pct": gains[0],
        "q_gain_code8_pct": gains[8],
        "q_gain_code15_pct": gains[15],
        "lsb_pct": (gains[15] - gains[0]) / 15,
        "lsb_min_pct": min(steps),
        "lsb_max_pct": max(steps),
    }


def trimslice_figures(folder):
    """Figures of the trimslice testbench from its run folder"""
    names = ["share_i"] + [f"share_q{code}" for code in CODES] + ["rdump_i_ohm", "rdump_q_ohm"]
    levels = read_levels(os.path.join(folder, "trimslice_levels.txt"), names)
    figures = trim_figures([levels[f"share_q{code}"] for code in CODES], levels["share_i"])
    for name in ("rdump_i_ohm", "rdump_q_ohm"):
        if levels[name] <= 0:
            raise MeasureError(f"{name} = {levels[name]} is not positive")
    figures["dump_path_kohm"] = min(levels["rdump_i_ohm"], levels["rdump_q_ohm"]) / 1e3
    return figures

