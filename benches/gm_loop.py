#!/usr/bin/env python3
"""gm local loop phase margin from the double injection runs"""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

from putsinc import loopgain, records  # noqa: E402

SIDES = ("p", "n")
MATCH_V = 1e-3


def side_loop_gain(folder, side):
    """Loop gain of one side from its voltage and current injection runs"""
    freq, voltages = loopgain.read_ac(os.path.join(folder, f"loop_{side}_voltage.txt"),
                                      ["driver", "load"])
    freq_current, currents = loopgain.read_ac(os.path.join(folder, f"loop_{side}_current.txt"),
                                              ["probe"])
    if len(freq) != len(freq_current) or max(abs(freq - freq_current)) > 1e-6 * freq[-1]:
        raise ValueError(f"side {side}: the two runs have different frequencies")

    # the probe source carries the load current backwards; 1 A is injected
    load = -currents["probe"]
    driver = 1.0 - load
    t_voltage = loopgain.voltage_ratio(voltages["driver"], voltages["load"])
    t_current = loopgain.current_ratio(driver, load)
    return freq, loopgain.middlebrook(t_voltage, t_current)


def main():
    folder = os.environ["SIGNOFF_DIR"]

    # check the opened block sits where the closed one does
    levels = records.read_levels(os.path.join(folder, "loop_op.txt"), strict=False)
    for side in SIDES:
        probed, closed = levels[f"v(x{side})"], levels[f"v(refx{side})"]
        print(f"x_level_{side}_v = {probed:.4f}")
        if abs(probed - closed) > MATCH_V:
            sys.exit(f"gm_loop: x{side} at {probed:.4f} V opened but {closed:.4f} V closed")

    margins = []
    for side in SIDES:
        freq, gain = side_loop_gain(folder, side)
        margin, crossover = loopgain.phase_margin(freq, gain)
        margins.append(margin)
        print(f"dc_gain_{side}_db = {20 * math.log10(abs(gain[0])):.2f}")
        print(f"gain_50mhz_{side}_db = {20 * math.log10(loopgain.gain_at(freq, gain, 50e6)):.2f}")
        print(f"crossover_{side}_mhz = {crossover / 1e6:.1f}")
        print(f"pm_{side}_deg = {margin:.2f}")
    print(f"pm_deg = {min(margins):.2f}")


if __name__ == "__main__":
    main()
